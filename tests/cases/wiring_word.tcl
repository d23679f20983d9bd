# wiring table with a resistance that is no number (letter O for zero)
block darlington_amp
nets {
    outp 50.0
}
resistance {
    XRLBP.outp 1O.5
}
