* Stand-in cell for the power-up bench: the inside case, with a piece of metal that only a 1 pF
* capacitor from vdd and the extraction's 1e15 ohm tie reach, one behind exactly 1e12 ohm, which is
* no DC path either, and one behind 0.99e12 ohm, which is judged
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
Ckick vdd kick 15.9p
Rkick kick vss 1k
Xfollow drive vss vdd follower
Rlag drive lag 1k
Clag lag vss 15.9p
Cpiece vdd piece 1p
Rfloat piece vss 1e15
Rweak outp held 0.99e12
Rtie outn edge 1e12
.ends darlington_amp

* The ideal follower sits in a subcircuit of its own, because the cell holds only the instance,
* resistor and capacitor lines of an extracted netlist
.subckt follower output reference input
Efollow output reference input reference 1
.ends follower
