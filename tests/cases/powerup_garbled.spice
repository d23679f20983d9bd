* Stand-in cell for the power-up bench with a resistor that has no value
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss
Rinp inp vss 10k
Rinn inn vss 10k
Rop outp vss 10k
Ron outn vss 10k
.ends darlington_amp
