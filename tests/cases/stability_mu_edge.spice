* Stand-in cell for the stability bench: 50 ohm at every port, forward -0.2 S, reverse -2.01 mS
* through a bandpass of Q 1 at 400 GHz, so mu falls all the way to the top of the sweep
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 330
Rinp inp vss 50
Rop outp vss 50
Gforwardp outp vss inp vss -0.2
Ebufferp xp vss outp vss 1
Lbandp xp mp {1000/(2*3.14159265358979*400e9)}
Cbandp mp yp {1/(2*3.14159265358979*400e9*1000)}
Rbandp yp vss 1k
Greversep inp vss yp vss -2.01m
Rinn inn vss 50
Ron outn vss 50
Gforwardn outn vss inn vss -0.2
Ebuffern xn vss outn vss 1
Lbandn xn mn {1000/(2*3.14159265358979*400e9)}
Cbandn mn yn {1/(2*3.14159265358979*400e9*1000)}
Rbandn yn vss 1k
Greversen inn vss yn vss -2.01m
.ends darlington_amp
