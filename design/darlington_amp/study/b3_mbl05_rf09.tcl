# b3_mbl05_rf09: q1u=6 q1nx=2 q2u=3 q2nx=9 mbng=36 mbw=180 mbl=0.5 mrefw=15 mrefl=0.5 RE=0.98 rew=200 RLA=136.09 RLB=64 RF1=112 RF2=138 cbw=3.0
block darlington_amp
spec specs/darlington_amp.tcl
bias self
q1 {units 6 nx 2}
q2 {units 3 nx 9}
mb {w 180u l 0.5u ng 36}
mref {w 15u l 0.5u ng 3}
rref {w 1u l 28.6u}
re {w 200u l 0.502u}
re_bypass none
rla {w 12u l 6.03u}
rlb {w 12u l 2.702u}
diode none
rf1 {w 2u l 0.61u}
rf2 {w 2u l 0.81u}
cb {w 3u l 3u across rf1}
