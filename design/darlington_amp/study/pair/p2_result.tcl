# darlington_amp, sized by lewtrim size from design/darlington_amp/study/pair/p_spec.tcl; misses sdd21_min, stability_mu
# evaluation e0200 of 200, score -2.249
# not drawable: the layouts draw neither the RE bypass, the tracking diode, the tail form's pmos sources nor its output pair
block darlington_amp
spec design/darlington_amp/study/pair/p_spec.tcl
bias tail
q1 {units 6 nx 2}
q2 {units 6 nx 4}
mb {w 120u l 0.5u ng 24}
mref {w 10u l 0.5u ng 2}
mt {units 4 w 271.82u l 0.5u ng 50}
re {w 1000u l 0.51u}
re_bypass none
rla {w 18.43u l 5.96u}
rlb {w 16.62u l 2.46u}
diode none
rf1 {w 2u l 0.57u}
rf2 {w 2u l 0.69u}
cb {w 4.76u l 3u across rf2}
cn {w 5.15u l 5u}
mp none
mpref none
pair {nx 1}
mpair {w 11.2u l 0.5u ng 2}
