# darlington_amp spec with the sink width range in bare numbers, as specs gave um before
block darlington_amp
limits signoff/darlington_amp.limits.toml
variables {
    q1.units    {integer 2 16}
    mb.w        {real 10 400}
    mb.ng       {integer 1 40}
}
