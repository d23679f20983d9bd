# o33_m9: q1u=5 q1nx=2 q2u=7 q2nx=3 mbng=35 mbw=350 RE=0.98 rew=200 RLA=134.57 RLB=66.74 RF1=117.78 RF2=178.69 cbw=1.14 across=rf1
block darlington_amp
spec specs/darlington_amp.tcl
bias self
q1 {units 5 nx 2}
q2 {units 7 nx 3}
mb {w 350u l 1u ng 35}
mref {w 30u l 1u ng 3}
rref {w 1u l 28.6u}
re {w 200u l 0.502u}
re_bypass none
rla {w 12u l 5.959u}
rlb {w 12u l 2.829u}
diode none
rf1 {w 2u l 0.654u}
rf2 {w 2u l 1.123u}
cb {w 1.14u l 1.14u across rf1}
