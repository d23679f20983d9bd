# wiring table with a link to an instance that the block does not have
block darlington_amp
nets {
    tp 60.0
}
resistance {
    link.tp.main.XRLBP 6.5
    link.tp.main.XRLCP 3.0
}
