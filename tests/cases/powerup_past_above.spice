* Stand-in cell for the power-up bench: ports biased from vdd by dividers, one node that follows
* vdd through 1 kohm and 15.9 pF and one that vdd kicks up through 16 pF into 1 kohm
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 330
Rinp1 vdd inp 10k
Rinp2 inp vss 10k
Rinn1 vdd inn 10k
Rinn2 inn vss 10k
Rop1 vdd outp 10k
Rop2 outp vss 5k
Ron1 vdd outn 10k
Ron2 outn vss 5k
Ckick vdd kick 16p
Rkick kick vss 1k
Xfollow drive vss vdd follower
Rlag drive lag 1k
Clag lag vss 15.9p
.ends darlington_amp

* The ideal follower sits in a subcircuit of its own, because the cell holds only the instance,
* resistor and capacitor lines of an extracted netlist
.subckt follower output reference input
Efollow output reference input reference 1
.ends follower
