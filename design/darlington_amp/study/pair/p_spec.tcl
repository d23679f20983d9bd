# Study p of the output pair: the committed tail block with the pair and the whole supply current
block darlington_amp
limits signoff/darlington_amp.limits.toml
ports {inp inn outp outn vdd vss ibias}
halves {p n}

# Q2 may grow to about twice the self-biased block's emitter count. The tail sink sets Q2's current
# through its unit width, and CN is held at or below Q2's collector-base capacitance by a hard row.
# The cross-coupled pair at the outputs cancels part of the load's conductance; its sink width
# trades gain against the match rows and mu.
variables {
    bias        {choice {tail}}
    q1.units    {integer 2 16}
    q1.nx       {integer 1 10}
    q2.units    {integer 2 20}
    q2.nx       {integer 1 10}
    mb.w        {real 10u 400u}
    mb.ng       {integer 1 40}
    mt.w        {real 20u 400u}
    re.w        {real 1u 2000u}
    re.l        {real 0.5u 1u}
    re_bypass   {choice {none}}
    rla.w       {real 8u 24u}
    rla.l       {real 3u 8u}
    rlb.w       {real 8u 24u}
    rlb.l       {real 1u 3.5u}
    diode       {choice {none}}
    rf1.l       {real 0.5u 3u}
    rf2.l       {real 0.5u 3u}
    cb.w        {real 1.14u 6u}
    cb.across   {choice {rf1 rf2}}
    cn          {choice {cap}}
    cn.w        {real 1.14u 14u}
    mp          {choice {none}}
    mp.w        {real 2u 100u}
    pair        {choice {npn}}
    pair.nx     {integer 1 2}
    mpair.w     {real 2u 80u}
}
tuned {rla.w rla.l rlb.w rlb.l rf1.l rf2.l cb.w re.l mt.w cn.w mpair.w}
q2_shapes {{8 5} {12 4} {10 4} {6 8} {5 5}}

# Least currents of a block that amplifies, which lewtrim check holds at every corner and ibias
# scale: the supply, and the collector current of each unit of Q1, Q2, the tracking diode QD and
# each device of the output pair QX.
# At 50 and 200 uA an npn13G2 of one emitter reaches an fT of 55 and 155 GHz at 27 C
# (char/tables/npn13g2_typ.csv). The committed sizing draws at least 18.5 mA, 0.30 mA in each Q1
# and 1.23 mA in each Q2.
least_current {supply 5m q1 50u q2 200u qd 200u qx 50u}
