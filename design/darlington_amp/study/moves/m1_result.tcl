# darlington_amp, sized by lewtrim size from design/darlington_amp/study/moves/m1_supply28_spec.tcl; misses sdd21_min
# evaluation e0069 of 195, score -4.200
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
rla {w 12u l 7.24u}
rlb {w 12u l 2.4u}
diode none
rf1 {w 2u l 0.61u}
rf2 {w 2u l 0.81u}
cb {w 1.23u l 3u across rf1}
