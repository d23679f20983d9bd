# Wiring capacitance of darlington_amp in fF, each net's sum of the capacitors that touch it,
# written by lewtrim wiring from build/signoff/darlington_amp/netlists/darlington_amp.spice for design/darlington_amp/sizing.tcl
block darlington_amp
nets {
    b2n 121.1
    b2p 134.8
    e2n 111.2
    e2p 111.5
    fn 6.0
    fp 4.9
    inn 39.3
    inp 42.8
    nbias 110.9
    outn 58.1
    outp 52.6
    tn 60.3
    tp 64.7
}
