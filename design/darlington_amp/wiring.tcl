# Wiring of darlington_amp from the extraction of its layout build/signoff/darlington_amp/netlists/darlington_amp.spice,
# written by lewtrim wiring for design/darlington_amp/sizing.tcl
# nets: each net's sum of the capacitors that touch it, in fF
# resistance: series wire resistance in ohm of each terminal that stands for its net exactly, and
# of RLA and RREF from vdd's label. link.NET.A.B is the resistance between two points of a net
# whose terminals share their paths, each point an instance or main (the net's own node).
block darlington_amp
nets {
    b2n 86.2
    b2p 94.2
    e2n_1 69.9
    e2n_2 67.1
    e2n_3 69.0
    e2n_4 67.6
    e2n_5 67.0
    e2n_6 66.9
    e2p_1 69.0
    e2p_2 67.1
    e2p_3 69.9
    e2p_4 66.9
    e2p_5 66.9
    e2p_6 67.5
    fn 9.6
    fp 8.4
    ibias 238.2
    inn 32.9
    inp 36.7
    outn 70.9
    outp 70.1
    s 1300.7
    tn 35.9
    tp 37.3
}
resistance {
    link.b2n.main.XCNN 13.81
    link.b2n.main.XMBN 13.37
    link.b2n.XCNN.XMBN 1366
    link.b2p.main.XCNP 13.81
    link.b2p.main.XMBP 13.8
    link.b2p.XCNP.XMBP 1410
    link.inn.main.XCBN 30.17
    link.inn.main.XRF2N 10.4
    link.inn.XCBN.XRF2N 53.71
    link.inp.main.XCBP 29.49
    link.inp.main.XRF2P 10.59
    link.inp.XCBP.XRF2P 53.76
    link.outn.main.XCNP 6.083
    link.outn.main.XRLBN 15.63
    link.outp.main.XCNN 6.085
    link.outp.main.XRLBP 15.6
    link.tn.main.XRF1N 12.92
    link.tn.main.XRLAN 18.52
    link.tn.main.XRLBN 15.16
    link.tn.XRF1N.XRLAN 40.61
    link.tn.XRF1N.XRLBN 33.25
    link.tn.XRLAN.XRLBN 4.832
    link.tp.main.XRF1P 13.17
    link.tp.main.XRLAP 18.38
    link.tp.main.XRLBP 15.1
    link.tp.XRF1P.XRLAP 41.25
    link.tp.XRF1P.XRLBP 33.9
    link.tp.XRLAP.XRLBP 4.799
    XCBN.fn 6.321
    XCBP.fp 6.299
    XREN_1.e2n_1 0.2881
    XREN_2.e2n_2 0.288
    XREN_3.e2n_3 0.2881
    XREN_4.e2n_4 0.3874
    XREN_5.e2n_5 0.3873
    XREN_6.e2n_6 0.3874
    XREP_1.e2p_1 0.2881
    XREP_2.e2p_2 0.288
    XREP_3.e2p_3 0.2881
    XREP_4.e2p_4 0.3874
    XREP_5.e2p_5 0.3873
    XREP_6.e2p_6 0.3874
    XRF1N.fn 4.268
    XRF1P.fp 4.127
    XRF2N.fn 4.859
    XRF2P.fp 4.718
    XRLAN.vdd 1.592
    XRLAP.vdd 1.592
}
