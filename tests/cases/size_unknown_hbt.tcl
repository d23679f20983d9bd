# darlington_amp spec with a corner on an HBT section that the kit does not have
block darlington_amp
limits tests/cases/limits_unknown_hbt.toml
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
