* Stand-in cell for the noise bench: 200 ohm from each input to a 1 V level, an ideal noiseless gain of 4 to each output
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 330
Vlevel level vss 1.0
Rshuntp inp level 200
Rshuntn inn level 200
Eoutp outp vss inp vss 4
Eoutn outn vss inn vss 4
.ends darlington_amp
