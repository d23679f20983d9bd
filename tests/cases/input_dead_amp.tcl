# The committed sizing with a 2 mm RLA of 2 um width: every transistor all but cut off
block darlington_amp
spec specs/darlington_amp_tail.tcl
bias tail
q1 {units 6 nx 2}
q2 {units 6 nx 4}
mb {w 100u l 0.5u ng 20}
mref {w 10u l 0.5u ng 2}
mt {units 4 w 311.95u l 0.5u ng 50}
re {w 1000u l 0.51u}
re_bypass none
rla {w 2u l 2000u}
rlb {w 12u l 2.2u}
diode none
rf1 {w 2u l 0.5u}
rf2 {w 2u l 0.5u}
cb {w 4.08u l 3u across rf2}
cn {w 5.5u l 5u}
mp none
mpref none
