.subckt darlington_amp inp inn outp outn vdd vss
XRLAP vdd tp vss rppd w=12u l 6.03u
.ends darlington_amp
