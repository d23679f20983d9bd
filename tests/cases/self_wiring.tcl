# Wiring of the self-biased block as committed before the tail form, from its RC extraction, kept as a test input
# nets: each net's sum of the capacitors that touch it, in fF
# resistance: series wire resistance of each terminal in ohm, where it stands for the net exactly,
# and of RLA and RREF from vdd's label; trunk.NET is the path that a net's terminals share
block darlington_amp
nets {
    b2n 89.7
    b2p 90.1
    e2n_1 41.0
    e2n_2 41.3
    e2n_3 48.3
    e2n_4 41.3
    e2n_5 40.8
    e2p_1 40.9
    e2p_2 41.3
    e2p_3 48.4
    e2p_4 41.3
    e2p_5 41.0
    fn 7.4
    fp 6.2
    inn 23.1
    inp 28.6
    nbias 100.3
    outn 49.4
    outp 52.4
    tn 38.9
    tp 39.8
}
resistance {
    trunk.tn 7.523
    trunk.tp 7.507
    XCBN.fn 14.67
    XCBN.tn 0.2413
    XCBP.fp 14.38
    XCBP.tp 0.235
    XMBN.b2n 7.476
    XMBP.b2p 7.528
    XREN_1.e2n_1 0.5673
    XREN_2.e2n_2 0.5673
    XREN_3.e2n_3 0.5673
    XREN_4.e2n_4 0.5673
    XREN_5.e2n_5 0.5673
    XREP_1.e2p_1 0.5673
    XREP_2.e2p_2 0.5673
    XREP_3.e2p_3 0.5673
    XREP_4.e2p_4 0.5673
    XREP_5.e2p_5 0.5673
    XRF1N.fn 3.982
    XRF1N.tn 2.705
    XRF1P.fp 3.841
    XRF1P.tp 2.862
    XRF2N.fn 4.566
    XRF2N.inn 9.065
    XRF2P.fp 4.425
    XRF2P.inp 9.206
    XRLAN.vdd 1.565
    XRLAP.vdd 1.565
    XRLBN.outn 9.295
    XRLBN.tn 1.249
    XRLBP.outp 9.258
    XRLBP.tp 1.259
    XRREF.vdd 15.08
}
