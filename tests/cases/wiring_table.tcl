# wiring table with resistance: the output and the input of half p and two of Q2's RE units,
# against the first cut with four units; e2p is a table of one emitter net per half
block darlington_amp
nets {
    outp 50.0
    e2p 40.0
}
resistance {
    XRLBP.outp 15.0
    XRF2P.inp 12.0
    XREP_1.e2p_1 8.0
    XREP_2.e2p_2 10.0
    XMBP.b2p 0
}
