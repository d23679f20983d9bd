# darlington_amp result with a bias form that is not built
block darlington_amp
spec specs/darlington_amp.tcl
bias mirror
q1 {units 2 nx 2}
q2 {units 3 nx 4}
mb {w 200u l 1u ng 20}
mref {w 30u l 1u ng 3}
rref {w 1u l 28.6u}
re {w 150u l 0.5u}
re_bypass {w 20u l 15u}
rla {w 12u l 6.21u}
rlb {w 12u l 1.5u}
diode {nx 2}
rf1 {w 2u l 1.27u}
rf2 {w 2u l 2.4u}
cb {w 3.3u l 3.3u across rf2}
