# darlington_amp spec whose limits file is garbled
block darlington_amp
limits tests/cases/garbled.toml
variables {
    q1.units    {integer 2 16}
}
