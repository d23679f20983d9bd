* Stand-in cell for the stability bench: 100 ohm at every port, and an output of twice the
* differential input plus twice the voltage of a 1 nH, 1 pF tank fed 1 mS of that input, whose
* -0.005 mS loss makes the ringing grow at 0.0025 per ns
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 330
Rinp inp vss 100
Rinn inn vss 100
Einput d vss inp inn 1
Gdrive vss tank d vss 1m
Ltank tank vss 1n
Ctank tank vss 1p
Gloss tank vss tank vss -0.005m
Edirect zp tp d vss 2
Etank tp vss tank vss 2
Eopposite zn vss zp vss -1
Rop zp outp 100
Ron zn outn 100
.ends darlington_amp
