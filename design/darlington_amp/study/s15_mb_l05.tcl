# s15_mb_l05: mbw=100 mbl=0.5 mbng=10 mrefw=15 mrefl=0.5 mrefng=2
block darlington_amp
spec specs/darlington_amp.tcl
bias self
q1 {units 4 nx 2}
q2 {units 4 nx 3}
mb {w 100u l 0.5u ng 10}
mref {w 15u l 0.5u ng 2}
rref {w 1u l 28.6u}
re {w 150u l 0.5u}
re_bypass none
rla {w 12u l 6.21u}
rlb {w 12u l 2.55u}
diode none
rf1 {w 2u l 1.272u}
rf2 {w 2u l 1.272u}
cb {w 3.3u l 3.3u across rf1}
