# a3_diode10_rlb5_rf15_sch: q1u=6 q1nx=2 q2u=3 q2nx=9 mbng=36 mbw=360 RE=0.98 rew=200 RLA=136.09 cbw=3.472 across=rf1 diode=10 RLB=4.9 rlbw=40 RF1=186.3 RF2=229.7
block darlington_amp
spec specs/darlington_amp.tcl
bias self
q1 {units 6 nx 2}
q2 {units 3 nx 9}
mb {w 360u l 1u ng 36}
mref {w 30u l 1u ng 3}
rref {w 1u l 28.6u}
re {w 200u l 0.502u}
re_bypass none
rla {w 12u l 6.03u}
rlb {w 40u l 0.502u}
diode {nx 10}
rf1 {w 2u l 1.182u}
rf2 {w 2u l 1.515u}
cb {w 3.472u l 3.472u across rf1}
