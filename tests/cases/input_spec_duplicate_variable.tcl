# darlington_amp spec with the RLA length range given twice
block darlington_amp
limits signoff/darlington_amp.limits.toml
variables {
    q1.units    {integer 2 16}
    rla.l       {real 5u 8u}
    rlb.l       {real 2u 3.5u}
    # the second RLA range
    rla.l       {real 3u 8u}
}
