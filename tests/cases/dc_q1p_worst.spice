* Stand-in cell for the dc bench: fixed inner levels, the largest VCE on Q1 of the p half
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 165
Rinp inp vss 10k
Rinn inn vss 10k
Vtp tp vss 2.45
Vb2p b2p vss 1.0
Vtn tn vss 2.1
Vb2n b2n vss 1.0
Vop outp vss 1.5
Ve2p e2p vss 0.3
Von outn vss 1.5
Ve2n e2n vss 0.2
.ends darlington_amp
