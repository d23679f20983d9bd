# the committed tail block with a cross-coupled pair at the outputs on a 22 um sink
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
rla {w 16u l 7.91u}
rlb {w 14u l 2.57u}
diode none
rf1 {w 2u l 0.5u}
rf2 {w 2u l 0.5u}
cb {w 4.08u l 3u across rf2}
cn {w 5.5u l 5u}
mp none
mpref none
pair {nx 1}
mpair {w 22u l 0.5u ng 4}
