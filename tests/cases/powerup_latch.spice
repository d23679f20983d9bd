* Stand-in cell with two DC states: a cross-coupled pair of behavioural halves. The operating
* point is steered by .nodeset into the state with xa high, and the larger capacitor on xa keeps
* xa behind xb on the supply ramp, so the power-up ends in the state with xb high.
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 330
Rinp1 vdd inp 10k
Rinp2 inp vss 10k
Rinn1 vdd inn 10k
Rinn2 inn vss 10k
Rloada vdd xa 1k
Rloadb vdd xb 1k
Xcore xa xb outp outn vdd vss latch_core
Ca xa vss 2p
Cb xb vss 1p
.ends darlington_amp

* The behavioural pull-downs and output followers sit in a subcircuit of their own, because the
* cell holds only the instance, resistor and capacitor lines of an extracted netlist
.subckt latch_core xa xb outp outn vdd vss
Bpulla xa vss i = 1m * v(vdd) / 3.3 * (1 + tanh((v(xb) - v(xa)) / 0.1)) / 2
Bpullb xb vss i = 1m * v(vdd) / 3.3 * (1 + tanh((v(xa) - v(xb)) / 0.1)) / 2
Eoutp outp vss xa vss 0.5
Eoutn outn vss xb vss 0.5
.ends latch_core
.nodeset v(xdut.xa)=3.3 v(xdut.xb)=2.3
