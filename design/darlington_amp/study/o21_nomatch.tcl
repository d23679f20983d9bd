# o21_nomatch: q1u=5 q1nx=2 q2u=5 q2nx=5 mbng=38 mbw=380 RE=0.98 rew=200 RLA=135.73 RLB=75.25 RF1=500 RF2=500 cbw=1.14 across=rf2
block darlington_amp
spec specs/darlington_amp.tcl
bias self
q1 {units 5 nx 2}
q2 {units 5 nx 5}
mb {w 380u l 1u ng 38}
mref {w 30u l 1u ng 3}
rref {w 1u l 28.6u}
re {w 200u l 0.502u}
re_bypass none
rla {w 12u l 6.013u}
rlb {w 12u l 3.222u}
diode none
rf1 {w 2u l 3.595u}
rf2 {w 2u l 3.595u}
cb {w 1.14u l 1.14u across rf2}
