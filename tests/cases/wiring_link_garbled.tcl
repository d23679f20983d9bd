# wiring table with a link that names one point only
block darlington_amp
nets {
    tp 60.0
}
resistance {
    link.tp.main.XRLBP 6.5
    link.tp.XCBP 13
}
