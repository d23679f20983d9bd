# wiring table of the self-biased block with its tap as a mesh, CB across RF1
block darlington_amp
nets {
    tp 39.8
}
resistance {
    link.tp.main.XCBP 8.667
    link.tp.main.XRF1P 5
    link.tp.main.XRLBP 6.5
    link.tp.XCBP.XRLBP 13
    XCBP.fp 14.38
}
