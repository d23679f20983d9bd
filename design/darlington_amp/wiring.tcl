# Wiring of darlington_amp, written by lewtrim wiring from build/signoff/darlington_amp/netlists/darlington_amp.spice for design/darlington_amp/sizing.tcl
# nets: each net's sum of the capacitors that touch it, in fF
# resistance: series wire resistance of each terminal in ohm, where it stands for the net exactly,
# and of RLA and RREF from vdd's label
block darlington_amp
nets {
    b2n 90.0
    b2p 93.9
    e2n_1 18.4
    e2n_2 18.7
    e2n_3 18.7
    e2n_4 18.7
    e2n_5 18.5
    e2p_1 18.5
    e2p_2 18.7
    e2p_3 18.7
    e2p_4 18.7
    e2p_5 18.7
    fn 6.0
    fp 4.9
    inn 36.6
    inp 41.2
    nbias 106.5
    outn 64.2
    outp 67.4
    tn 59.2
    tp 61.2
}
resistance {
    XCBN.fn 14.67
    XCBP.fp 14.38
    XMBN.b2n 22.44
    XMBP.b2p 22.49
    XREN_1.e2n_1 0.7055
    XREN_2.e2n_2 0.7055
    XREN_3.e2n_3 0.7055
    XREN_4.e2n_4 0.7055
    XREN_5.e2n_5 0.7055
    XREP_1.e2p_1 0.7055
    XREP_2.e2p_2 0.7055
    XREP_3.e2p_3 0.7055
    XREP_4.e2p_4 0.7055
    XREP_5.e2p_5 0.7055
    XRF1N.fn 3.982
    XRF1P.fp 3.841
    XRF2N.fn 4.566
    XRF2N.inn 15.21
    XRF2P.fp 4.425
    XRF2P.inp 15.35
    XRLAN.vdd 1.565
    XRLAP.vdd 1.565
    XRLBN.outn 15.2
    XRLBP.outp 15.17
    XRREF.vdd 15.08
}
