* Stand-in cell for the noise bench: unequal input levels and port currents, an ideal gain of 4 to each output
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 330
Rinp inp one 10k
Vone one vss 1.0
Rinn inn vss 5k
Eoutp outp vss inp vss 4
Eoutn outn vss inn vss 4
.ends darlington_amp
