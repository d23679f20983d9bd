# darlington_amp spec with a range whose least is above its most
block darlington_amp
limits signoff/darlington_amp.limits.toml
variables {
    q1.units    {integer 2 16}
    rla.l       {real 40u 0.5u}
}
