# wiring table with a link that is no number (letter O for zero)
block darlington_amp
nets {
    tp 60.0
}
resistance {
    link.tp.main.XRF1P 5.O
}
