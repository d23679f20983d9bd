# wiring table written before wire resistance was extracted
block darlington_amp
nets {
    outp 50.0
    tp 60.0
}
