# o22_m95: q1u=6 q1nx=2 q2u=3 q2nx=8 mbng=32 mbw=320 RE=0.98 rew=200 RLA=136.8 RLB=62.57 RF1=199.53 RF2=142.7 cbw=1.14 across=rf2
block darlington_amp
spec specs/darlington_amp.tcl
bias self
q1 {units 6 nx 2}
q2 {units 3 nx 8}
mb {w 320u l 1u ng 32}
mref {w 30u l 1u ng 3}
rref {w 1u l 28.6u}
re {w 200u l 0.502u}
re_bypass none
rla {w 12u l 6.062u}
rlb {w 12u l 2.636u}
diode none
rf1 {w 2u l 1.283u}
rf2 {w 2u l 0.846u}
cb {w 1.14u l 1.14u across rf2}
