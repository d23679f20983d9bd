* Stand-in cell with a garbled device line
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 330
Rinp inp vss 50 ohm
Gforwardp outp vss inp
Rinn inn vss 50
.ends darlington_amp
