# darlington_amp spec with an RE width range that ends above the project's largest size
block darlington_amp
limits signoff/darlington_amp.limits.toml
variables {
    q1.units    {integer 2 16}
    re.w        {real 1u 2001u}
}
