# Moved specification m1_supply28 of the self-biased form: supply row tightened from 30 to 28 mA (7%)
block darlington_amp
limits design/darlington_amp/study/moves/m1_supply28.limits.toml
ports {inp inn outp outn vdd vss}
halves {p n}

# Each variable: kind and range, with a unit on every width and length. The load, feedback, RE
# and CB ranges are those where the hand study of doc/sizing.md kept VCE, current and match in
# reach.
variables {
    bias        {choice {self}}
    q1.units    {integer 2 16}
    q1.nx       {integer 1 10}
    q2.units    {integer 2 16}
    q2.nx       {integer 1 10}
    mb.w        {real 10u 400u}
    mb.ng       {integer 1 40}
    re.w        {real 1u 200u}
    re.l        {real 0.5u 1u}
    re_bypass   {choice {none cap}}
    rla.w       {real 1u 40u}
    rla.l       {real 5u 8u}
    rlb.w       {real 1u 40u}
    rlb.l       {real 2u 3.5u}
    diode       {choice {none npn}}
    rf1.l       {real 0.5u 3u}
    rf2.l       {real 0.5u 3u}
    cb.w        {real 1.14u 6u}
    cb.across   {choice {rf1 rf2}}
}

# Least currents of a block that amplifies, which lewtrim check holds at every corner and ibias
# scale: the supply, and the collector current of each unit of Q1, Q2 and the tracking diode QD.
# At 50 and 200 uA an npn13G2 of one emitter reaches an fT of 55 and 155 GHz at 27 C
# (char/tables/npn13g2_typ.csv). The committed sizing draws at least 18.5 mA, 0.30 mA in each Q1
# and 1.23 mA in each Q2.
least_current {supply 5m q1 50u q2 200u qd 200u}
