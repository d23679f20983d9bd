# darlington_amp spec with a length that is no number
block darlington_amp
limits signoff/darlington_amp.limits.toml
variables {
    rla.l       {real 0.5u 4O}
}
