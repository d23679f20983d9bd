* parasitics: a mirror pair, one to ground and one inside half p
.subckt darlington_amp inp inn outp outn vdd vss
C1 tp tn 1f
C2 tp vss 1f
C3 tp fp 1f
.ends darlington_amp
