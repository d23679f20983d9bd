# o13_m8: q1u=3 q1nx=3 q2u=5 q2nx=4 mbng=30 mbw=300 RE=0.98 rew=200 RLA=134.34 RLB=67.76 RF1=178.41 RF2=205.89 cbw=1.513 across=rf1
block darlington_amp
spec specs/darlington_amp.tcl
bias self
q1 {units 3 nx 3}
q2 {units 5 nx 4}
mb {w 300u l 1u ng 30}
mref {w 30u l 1u ng 3}
rref {w 1u l 28.6u}
re {w 200u l 0.502u}
re_bypass none
rla {w 12u l 5.949u}
rlb {w 12u l 2.876u}
diode none
rf1 {w 2u l 1.121u}
rf2 {w 2u l 1.332u}
cb {w 1.513u l 1.513u across rf1}
