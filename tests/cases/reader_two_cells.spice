* two cells, the block second, with a continuation line and comments
.subckt other a b
XQ9 a b 0 0 npn13G2 Nx=9
.ends other

.SUBCKT darlington_amp inp inn outp outn vdd vss
* a comment inside the cell
XQ1P_1 tp inp b2p vss npn13G2
+ Nx=2
XRLAP vdd tp vss rppd w=12u l=6.03u b=0 m=1
Cw1 tp vss 1.5f
Rw1 tp tp__a 2.5
.ENDS darlington_amp
