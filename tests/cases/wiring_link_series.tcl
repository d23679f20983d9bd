# wiring table with a series entry on a net that its links already wire
block darlington_amp
nets {
    tp 60.0
}
resistance {
    link.tp.main.XRLBP 6.5
    XRF1P.tp 5.0
}
