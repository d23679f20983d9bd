# wiring table with the tap of half p as a mesh, the junction of wiring_mesh.spice eliminated, and
# RLB's output terminal behind a series wire; RLA is named by no link
block darlington_amp
nets {
    tp 60.0
}
resistance {
    link.tp.main.XCBP 8.667
    link.tp.main.XRF1P 5
    link.tp.main.XRLBP 6.5
    link.tp.XCBP.XRLBP 13
    XRLBP.outp 15.0
}
