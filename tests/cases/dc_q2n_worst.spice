* Stand-in cell for the dc bench: fixed inner levels, unequal input port currents, the largest VCE on Q2 of the n half, negative VCB on Q2 of the n half, Q2's emitter of the p half 100 mV above the n half's
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 330
Rinp inp one 10k
Vone one vss 1.0
Rinn inn vss 5k
Vtp tp vss 2.0
Vb2p b2p vss 1.0
Vtn tn vss 2.1
Vb2n b2n vss 1.6
Vop outp vss 1.5
Ve2p e2p_1 vss 0.3
Von outn vss 1.5
Ve2n e2n_1 vss 0.2
.ends darlington_amp
