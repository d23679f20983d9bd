# darlington_amp, sized by lewtrim size from design/darlington_amp/study/t0_spec.tcl
# evaluation e0070 of 70, score -8.062
# not drawable: the layout draws only the self-biased form, without the RE bypass and the tracking diode
block darlington_amp
spec design/darlington_amp/study/t0_spec.tcl
bias tail
q1 {units 6 nx 2}
q2 {units 10 nx 4}
mb {w 100u l 0.5u ng 20}
mref {w 10u l 0.5u ng 2}
mt {units 4 w 282.7u l 0.5u ng 50}
re {w 1000u l 0.51u}
re_bypass none
rla {w 12u l 5.98u}
rlb {w 12u l 1.75u}
diode none
rf1 {w 2u l 0.55u}
rf2 {w 2u l 0.74u}
cb {w 1.67u l 3u across rf1}
cn none
mp none
mpref none
