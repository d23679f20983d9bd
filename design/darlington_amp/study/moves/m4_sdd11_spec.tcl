# Moved specification m4_sdd11 of the tail form: input match row tightened from -10 to -11.5 dB (15%)
block darlington_amp
limits design/darlington_amp/study/moves/m4_sdd11.limits.toml
ports {inp inn outp outn vdd vss ibias}
halves {p n}

# Q2 may grow to about twice the self-biased block's emitter count. The tail sink sets Q2's current
# through its unit width, and CN is held at or below Q2's collector-base capacitance by a hard row.
variables {
    bias        {choice {tail}}
    q1.units    {integer 2 16}
    q1.nx       {integer 1 10}
    q2.units    {integer 2 20}
    q2.nx       {integer 1 10}
    mb.w        {real 10 400}
    mb.ng       {integer 1 40}
    mt.w        {real 20 400}
    re.w        {real 1 2000}
    re.l        {real 0.5 1}
    re_bypass   {choice {none}}
    rla.l       {real 3 8}
    rlb.l       {real 1 3.5}
    diode       {choice {none}}
    rf1.l       {real 0.5 3}
    rf2.l       {real 0.5 3}
    cb.w        {real 1.14 6}
    cb.across   {choice {rf1 rf2}}
    cn          {choice {none cap}}
    cn.w        {real 1.14 14}
    mp          {choice {none pmos}}
    mp.w        {real 2 100}
}
tuned {rla.l rlb.l rf1.l rf2.l cb.w re.l mt.w cn.w mp.w}
q2_shapes {{8 5} {12 4} {10 4} {6 8} {5 5}}
