# wiring table with RLA's own branch from vdd
block darlington_amp
nets {
    outp 50.0
}
resistance {
    XRLAP.vdd 6.2
}
