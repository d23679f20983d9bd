# wiring table with a negative resistance
block darlington_amp
nets {
    outp 50.0
}
resistance {
    XRLBP.outp 15.0
    XRF2P.inp -2.0
}
