* parasitics of another block
.subckt other_amp inp inn outp outn vdd vss
C1 tp vss 1f
.ends other_amp
