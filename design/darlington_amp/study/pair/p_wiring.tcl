# Study wiring of the output pair: the committed block's table with 10 fF more on outp and outn
# for the pair's collector and base tracks in the output channel, which is not drawn yet
# Wiring of darlington_amp from the extraction of its layout build/signoff/darlington_amp/netlists/darlington_amp.spice,
# written by lewtrim wiring for design/darlington_amp/sizing.tcl
# nets: each net's sum of the capacitors that touch it, in fF
# resistance: series wire resistance in ohm of each terminal that stands for its net exactly, and
# of RLA and RREF from vdd's label. link.NET.A.B is the resistance between two points of a net
# whose terminals share their paths, each point an instance or main (the net's own node).
block darlington_amp
nets {
    b2n 95.2
    b2p 103.9
    e2n_1 70.0
    e2n_2 67.9
    e2n_3 70.8
    e2n_4 69.4
    e2n_5 67.5
    e2n_6 69.8
    e2p_1 70.8
    e2p_2 67.2
    e2p_3 70.0
    e2p_4 69.8
    e2p_5 67.0
    e2p_6 69.4
    fn 8.4
    fp 7.5
    ibias 245.0
    inn 44.6
    inp 47.9
    outn 103.0
    outp 99.9
    s 1547.7
    tn 66.7
    tp 64.8
}
resistance {
    link.b2n.main.XCNN 9.426
    link.b2n.main.XMBN 9.126
    link.b2n.XCNN.XMBN 1147
    link.b2p.main.XCNP 9.421
    link.b2p.main.XMBP 9.699
    link.b2p.XCNP.XMBP 1219
    link.inn.main.XCBN 38.53
    link.inn.main.XRF2N 18.52
    link.inn.XCBN.XRF2N 50.75
    link.inp.main.XCBP 37.79
    link.inp.main.XRF2P 18.77
    link.inp.XCBP.XRF2P 50.59
    link.outn.main.XCNP 0.1046
    link.outn.main.XRLBN 2.802
    link.outp.main.XCNN 0.1036
    link.outp.main.XRLBP 2.807
    link.tn.main.XRF1N 16.32
    link.tn.main.XRLAN 3.172
    link.tn.main.XRLBN 2.983
    link.tn.XRF1N.XRLAN 37.58
    link.tn.XRF1N.XRLBN 35.33
    link.tn.XRLAN.XRLBN 3.808
    link.tp.main.XRF1P 17.2
    link.tp.main.XRLAP 3.213
    link.tp.main.XRLBP 3.04
    link.tp.XRF1P.XRLAP 37.69
    link.tp.XRF1P.XRLBP 35.67
    link.tp.XRLAP.XRLBP 3.72
    XCBN.fn 6.321
    XCBP.fp 6.299
    XREN_1.e2n_1 0.2958
    XREN_2.e2n_2 0.2957
    XREN_3.e2n_3 0.2958
    XREN_4.e2n_4 0.4925
    XREN_5.e2n_5 0.4924
    XREN_6.e2n_6 0.4925
    XREP_1.e2p_1 0.2958
    XREP_2.e2p_2 0.2957
    XREP_3.e2p_3 0.2958
    XREP_4.e2p_4 0.4925
    XREP_5.e2p_5 0.4924
    XREP_6.e2p_6 0.4925
    XRF1N.fn 4.268
    XRF1P.fp 4.127
    XRF2N.fn 4.859
    XRF2P.fp 4.718
    XRLAN.vdd 0.8736
    XRLAP.vdd 0.8677
}
