* Stand-in cell for the dc bench: fixed inner levels, unequal input port currents, the largest VCE on Q1 of the p half, negative VCB on Q2 of the p half, Q2's emitter of the n half 20 mV above the p half's
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 165
Rinp inp vss 5k
Rinn inn one 10k
Vone one vss 1.0
Vtp tp vss 3.15
Vb2p b2p vss 1.7
Vtn tn vss 2.1
Vb2n b2n vss 1.0
Vop outp vss 1.5
Ve2p e2p_1 vss 0.3
Von outn vss 1.5
Ve2n e2n_1 vss 0.32
.ends darlington_amp
