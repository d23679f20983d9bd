# darlington_amp spec with its limits given twice
block darlington_amp
limits signoff/darlington_amp.limits.toml
variables {
    q1.units    {integer 2 16}
    rla.l       {real 5u 8u}
}
limits tests/cases/limits_truncated.toml
