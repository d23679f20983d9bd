# darlington_amp result cut off inside RLB
block darlington_amp
spec specs/darlington_amp.tcl
bias self
q1 {units 6 nx 2}
q2 {units 5 nx 5}
mb {w 180u l 0.5u ng 36}
mref {w 15u l 0.5u ng 3}
rref {w 1u l 28.6u}
re {w 500u l 0.502u}
re_bypass none
rla {w 12u l 6.03u}
rlb {w 12u l
