# darlington_amp spec with an RLA length range that starts below Rppd.e
block darlington_amp
limits signoff/darlington_amp.limits.toml
variables {
    q1.units    {integer 2 16}
    rla.l       {real 0.49u 8u}
}
