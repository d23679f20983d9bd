# wiring table with a terminal that the block does not have
block darlington_amp
nets {
    outp 50.0
}
resistance {
    XRLBP.outp 15.0
    XRLCP.outp 3.0
}
