# darlington_amp spec with an unclosed variable list
block darlington_amp
limits signoff/darlington_amp.limits.toml
variables {
    q1.units    {integer 2 16}
    q1.nx       {integer 1 10
