# darlington_amp spec with a sink width of kind integer
block darlington_amp
limits signoff/darlington_amp.limits.toml
variables {
    mb.w        {integer 10u 400u}
}
