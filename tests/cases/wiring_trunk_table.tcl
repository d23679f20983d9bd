# wiring table with a trunk on the tap of half p and arms on RLB and RF1
block darlington_amp
nets {
    tp 60.0
}
resistance {
    trunk.tp 7.5
    XRLBP.tp 1.4
    XRF1P.tp 2.8
}
