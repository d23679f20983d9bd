# darlington_amp, sized by lewtrim size from specs/darlington_amp.tcl
# evaluation e0200 of 200, score -4.660
block darlington_amp
spec specs/darlington_amp.tcl
bias self
q1 {units 4 nx 4}
q2 {units 6 nx 2}
mb {w 200u l 1u ng 20}
mref {w 30u l 1u ng 3}
rref {w 1u l 28.6u}
re {w 150u l 0.51u}
re_bypass none
rla {w 12u l 5.93u}
rlb {w 12u l 2.45u}
diode none
rf1 {w 2u l 1.83u}
rf2 {w 2u l 0.91u}
cb {w 3.04u l 3.3u across rf2}
