# wiring table with a link of 0 ohm, which would short two points
block darlington_amp
nets {
    tp 60.0
}
resistance {
    link.tp.main.XRLBP 0
}
