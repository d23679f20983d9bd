# Start of study p2: the committed block with the whole-current levers of the third review (RLA
# and RLB shortened, the tail sink at 390 um, RF1 = RF2 = 0.66 um, MB at 120 um) and the output
# pair on a 10 um sink, the e0007 and e0004 candidates of p_levers_report.txt together
block darlington_amp
spec design/darlington_amp/study/pair/p_spec.tcl
bias tail
q1 {units 6 nx 2}
q2 {units 6 nx 4}
mb {w 120u l 0.5u ng 24}
mref {w 10u l 0.5u ng 2}
mt {units 4 w 390u l 0.5u ng 50}
re {w 1000u l 0.51u}
re_bypass none
rla {w 16u l 6.93u}
rlb {w 14u l 2.16u}
diode none
rf1 {w 2u l 0.66u}
rf2 {w 2u l 0.66u}
cb {w 4.08u l 3u across rf2}
cn {w 5.5u l 5u}
mp none
mpref none
pair {nx 1}
mpair {w 10u l 0.5u ng 2}
