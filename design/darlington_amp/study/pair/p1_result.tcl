# darlington_amp, sized by lewtrim size from design/darlington_amp/study/pair/p_spec.tcl; misses sdd21_min, stability_mu
# evaluation e0069 of 171, score -3.127
block darlington_amp
spec design/darlington_amp/study/t1_spec.tcl
bias tail
q1 {units 6 nx 2}
q2 {units 6 nx 4}
mb {w 100u l 0.5u ng 20}
mref {w 10u l 0.5u ng 2}
mt {units 4 w 311.95u l 0.5u ng 50}
re {w 1000u l 0.5u}
re_bypass none
rla {w 16u l 7.91u}
rlb {w 14u l 3.08u}
diode none
rf1 {w 2u l 0.5u}
rf2 {w 2u l 0.5u}
cb {w 3.26u l 3u across rf2}
cn {w 5.5u l 5u}
mp none
mpref none
pair none
mpair none
