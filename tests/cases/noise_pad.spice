* Stand-in cell for the noise bench: a matched 6 dB T pad for 50 ohm from each input to its output
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 330
R1p inp midp 16.61394246
R3p midp vss 66.93104065
R2p midp outp 16.61394246
R1n inn midn 16.61394246
R3n midn vss 66.93104065
R2n midn outn 16.61394246
.ends darlington_amp
