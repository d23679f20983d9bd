# darlington_amp, sized by lewtrim size from design/darlington_amp/study/moves/m3_nf45_spec.tcl; misses sdd21_min, nf_5ghz
# evaluation e0001 of 86, score -3.625
block darlington_amp
spec design/darlington_amp/study/t1_spec.tcl
bias tail
q1 {units 6 nx 2}
q2 {units 6 nx 4}
mb {w 100u l 0.5u ng 20}
mref {w 10u l 0.5u ng 2}
mt {units 4 w 311.95u l 0.5u ng 50}
re {w 1000u l 0.51u}
re_bypass none
rla {w 12u l 5.93u}
rlb {w 12u l 2.2u}
diode none
rf1 {w 2u l 0.5u}
rf2 {w 2u l 0.5u}
cb {w 4.08u l 3u across rf2}
cn {w 5.5u l 5u}
mp none
mpref none
