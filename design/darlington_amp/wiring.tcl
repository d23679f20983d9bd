# Wiring capacitance of darlington_amp in fF, each net's sum of the capacitors that touch it,
# written by lewtrim wiring from build/signoff/darlington_amp/netlists/darlington_amp.spice for design/darlington_amp/sizing.tcl
block darlington_amp
nets {
    b2n 87.8
    b2p 97.9
    e2n 83.9
    e2p 84.9
    fn 7.8
    fp 6.6
    inn 39.2
    inp 41.2
    nbias 132.2
    outn 50.3
    outp 45.8
    tn 49.1
    tp 52.5
}
