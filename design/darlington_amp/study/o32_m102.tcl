# o32_m102: q1u=6 q1nx=2 q2u=3 q2nx=9 mbng=36 mbw=360 RE=0.98 rew=200 RLA=136.09 RLB=66.55 RF1=124.17 RF2=153.14 cbw=3.472 across=rf1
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
rlb {w 12u l 2.82u}
diode none
rf1 {w 2u l 0.704u}
rf2 {w 2u l 0.926u}
cb {w 3.472u l 3.472u across rf1}
