# wiring table with RE's ground return, which both halves share
block darlington_amp
nets {
    outp 50.0
}
resistance {
    XREP_1.vss 0.7
}
