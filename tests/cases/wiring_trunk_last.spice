* hand-written RC extraction of wiring_schematic.spice with a tap of trunk and arms, its lines in the other order
* tp: CB sits 4 ohm from the main node, where RLB (2 ohm on) and RF1 (3 ohm on) branch, so the
* trunk is 4 ohm and the arms 0, 2 and 3 ohm, exactly.
* tn: the branch point is 6 ohm out and CB 0.5 ohm beyond it, RF1 1 ohm and RLB 2 ohm. The
* nearest terminal is CB at 6.5 ohm, so the trunk is taken as 6.5 ohm and RF1 and RLB keep arms
* of 0.5 and 1.5 ohm, their paths from the main node being 7 and 8 ohm.
.subckt darlington_amp inp inn outp outn vdd vss
X0 tp inp b2p vss npn13g2 nx=2
X1 tp inp b2p vss npn13g2 nx=2
X2 outp b2p e2p_1 vss npn13g2 nx=5
X3 outp b2p e2p_2 vss npn13g2 nx=5
X4 e2p_1 vss vss rppd l=0.502u w=40u
X5 vss e2p_2 vss rppd l=0.502u w=40u
X6 tp__a1xt0 outp vss rppd l=2.7u w=12u
X7 fp inp vss rppd l=0.81u w=2u
X10 tp__a1xt1 fp vss rppd l=0.61u w=2u
X11 tp__a1xt2 fp cap_cmim l=3u w=3u
X12 tn inn b2n vss npn13g2 nx=2
X13 tn inn b2n vss npn13g2 nx=2
X14 outn b2n e2n_1 vss npn13g2 nx=5
X15 outn b2n e2n_2 vss npn13g2 nx=5
X16 e2n_1 vss vss rppd l=0.502u w=40u
X17 vss e2n_2 vss rppd l=0.502u w=40u
X18 tn__a2xt0 outn vss rppd l=2.7u w=12u
X19 fn inn vss rppd l=0.81u w=2u
X20 tn__a2xt1 fn vss rppd l=0.61u w=2u
X21 tn__a2xt2 fn cap_cmim l=3u w=3u
Rw7 tn__a2xn0 tn__a2xt2 0.5
Rw6 tn__a2xn0 tn__a2xt0 2
Rw5 tn__a2xn0 tn__a2xt1 1
Rw4 tn tn__a2xn0 6
Rw2 tp__a1xt2 tp__a1xt1 3
Rw1 tp__a1xt2 tp__a1xt0 2
Rw0 tp tp__a1xt2 4
.ends darlington_amp
