* Stand-in cell for the stability bench: 100 ohm arms from each port to a centre tap, 25 ohm from
* the input tap to ground (Scc of the inputs 0.5 at every frequency), an LC tank of 100 ohm
* characteristic impedance at 400 GHz with a loss of -0.1 mS at the output tap, and a unilateral
* differential core without common mode
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 330
Rinp inp tapin 100
Rinn inn tapin 100
Rtapin tapin vss 25
Rop outp tapout 100
Ron outn tapout 100
Ltankout tapout vss {100/(2*3.14159265358979*400e9)}
Ctankout tapout vss {1/(2*3.14159265358979*400e9*100)}
Gtankout tapout vss tapout vss -0.1m
Gcorep outp vss inp inn -0.1
Gcoren outn vss inp inn 0.1
.ends darlington_amp
