# wiring table with a negative trunk
block darlington_amp
nets {
    tp 60.0
}
resistance {
    trunk.tp -7.5
}
