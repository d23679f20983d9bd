* Stand-in cell for the stability bench: 100 ohm arms from each port to a centre tap, an LC
* tank of 100 ohm characteristic impedance at each tap with a loss of -0.1 mS at the inputs (1 GHz)
* and -0.05 mS at the outputs (100 GHz), and a unilateral differential core without common mode
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 330
Rinp inp tapin 100
Rinn inn tapin 100
Ltankin tapin vss {100/(2*3.14159265358979*1e9)}
Ctankin tapin vss {1/(2*3.14159265358979*1e9*100)}
Gtankin tapin vss tapin vss -0.1m
Rop outp tapout 100
Ron outn tapout 100
Ltankout tapout vss {100/(2*3.14159265358979*100e9)}
Ctankout tapout vss {1/(2*3.14159265358979*100e9*100)}
Gtankout tapout vss tapout vss -0.05m
Gcorep outp vss inp inn -0.1
Gcoren outn vss inp inn 0.1
.ends darlington_amp
