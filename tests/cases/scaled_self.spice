* Stand-in cell without an ibias pin for the dc bench: 10 mA from vdd, fixed inner levels
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 330
Rinp inp vss 10k
Rinn inn vss 10k
Vtp tp vss 2.0
Vb2p b2p vss 1.2
Vtn tn vss 2.0
Vb2n b2n vss 1.2
Vop outp vss 1.5
Ve2p e2p_1 vss 0.3
Von outn vss 1.5
Ve2n e2n_1 vss 0.3
.ends darlington_amp
