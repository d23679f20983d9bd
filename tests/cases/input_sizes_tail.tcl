# darlington_amp result in the tail form with every size in range, the base of the variants that
# move a pmos source to a bound
block darlington_amp
spec specs/darlington_amp_tail.tcl
bias tail
q1 {units 6 nx 2}
q2 {units 10 nx 5}
mb {w 100u l 0.5u ng 20}
mref {w 10u l 0.5u ng 2}
mt {units 4 w 250u l 0.5u ng 50}
re {w 1000u l 0.502u}
re_bypass none
rla {w 12u l 6.03u}
rlb {w 12u l 2u}
diode none
rf1 {w 2u l 0.61u}
rf2 {w 2u l 0.81u}
cb {w 3u l 3u across rf1}
cn {w 5u l 5u}
mp {w 20u l 0.5u ng 4}
mpref {w 10u l 0.5u ng 2}
