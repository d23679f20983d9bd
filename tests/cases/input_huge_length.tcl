# darlington_amp result with an RLA length of 1Meg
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
rla {w 12u l 1Meg}
rlb {w 12u l 2u}
diode none
rf1 {w 2u l 0.61u}
rf2 {w 2u l 0.81u}
cb {w 3u l 3u across rf1}
