# s10_cb_rf2: across=rf2
block darlington_amp
spec specs/darlington_amp.tcl
bias self
q1 {units 4 nx 2}
q2 {units 4 nx 3}
mb {w 200u l 1u ng 20}
mref {w 30u l 1u ng 3}
rref {w 1u l 28.6u}
re {w 150u l 0.5u}
re_bypass none
rla {w 12u l 6.21u}
rlb {w 12u l 2.55u}
diode none
rf1 {w 2u l 1.272u}
rf2 {w 2u l 1.272u}
cb {w 3.3u l 3.3u across rf2}
