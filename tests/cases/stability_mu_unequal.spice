* Stand-in cell for the stability bench: 25 ohm at the inputs, 100 ohm at the outputs, forward
* -0.2 S and reverse -1 mS in each half, with no frequency dependence
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 330
Rinp inp vss 25
Rop outp vss 100
Gforwardp outp vss inp vss -0.2
Greversep inp vss outp vss -1m
Rinn inn vss 25
Ron outn vss 100
Gforwardn outn vss inn vss -0.2
Greversen inn vss outn vss -1m
.ends darlington_amp
