* parasitics: capacitors of 0 F only, as an extraction without wiring would give
.subckt darlington_amp inp inn outp outn vdd vss
C1 tp tn 0
C2 tp vss 0
C3 outp vss 0
.ends darlington_amp
