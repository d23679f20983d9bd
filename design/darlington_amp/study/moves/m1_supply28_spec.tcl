# Moved specification m1_supply28 of the self-biased form: supply row tightened from 30 to 28 mA (7%)
block darlington_amp
limits design/darlington_amp/study/moves/m1_supply28.limits.toml
ports {inp inn outp outn vdd vss}
halves {p n}

# Each variable: kind and range. Lengths and widths are in um. The load, feedback, RE and CB
# ranges are those where the hand study of doc/sizing.md kept VCE, current and match in reach.
variables {
    bias        {choice {self}}
    q1.units    {integer 2 16}
    q1.nx       {integer 1 10}
    q2.units    {integer 2 16}
    q2.nx       {integer 1 10}
    mb.w        {real 10 400}
    mb.ng       {integer 1 40}
    re.w        {real 1 200}
    re.l        {real 0.5 1}
    re_bypass   {choice {none cap}}
    rla.w       {real 1 40}
    rla.l       {real 5 8}
    rlb.w       {real 1 40}
    rlb.l       {real 2 3.5}
    diode       {choice {none npn}}
    rf1.l       {real 0.5 3}
    rf2.l       {real 0.5 3}
    cb.w        {real 1.14 6}
    cb.across   {choice {rf1 rf2}}
}
