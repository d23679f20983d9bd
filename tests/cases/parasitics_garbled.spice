* garbled parasitics: a capacitor without a value
.subckt darlington_amp inp inn outp outn vdd vss
Cw0 b2n b2p 6.13302e-15
Cw1 tp vss
.ends darlington_amp
