# o31_m102: q1u=6 q1nx=2 q2u=5 q2nx=5 mbng=36 mbw=360 RE=0.98 rew=200 RLA=137.13 RLB=62.98 RF1=129.31 RF2=146.05 cbw=2.882 across=rf1
block darlington_amp
spec specs/darlington_amp.tcl
bias self
q1 {units 6 nx 2}
q2 {units 5 nx 5}
mb {w 360u l 1u ng 36}
mref {w 30u l 1u ng 3}
rref {w 1u l 28.6u}
re {w 200u l 0.502u}
re_bypass none
rla {w 12u l 6.078u}
rlb {w 12u l 2.655u}
diode none
rf1 {w 2u l 0.743u}
rf2 {w 2u l 0.872u}
cb {w 2.882u l 2.882u across rf1}
