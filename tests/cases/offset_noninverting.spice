* Stand-in cell for the offset bench with an input offset of -3 mV and a gain of +6, 950 ohm inputs, 50 ohm outputs
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 330
Rinp inp bias 950
Rinn inn bias 950
Vbias bias vss 1.6
Bdrivep drivep vss v = 1.2 + (6 / 2) * (v(inp) - v(inn) + -3e-3)
Bdriven driven vss v = 1.2 - (6 / 2) * (v(inp) - v(inn) + -3e-3)
Routp drivep outp 50
Routn driven outn 50
.ends darlington_amp
