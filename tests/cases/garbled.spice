* Stand-in cell with a garbled device line
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss
Rinp inp vss 10k ohm fifty
X? inn
.ends darlington_amp
