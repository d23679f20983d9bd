* typical, as signoff writes a command's header; the stand-in cells need no models
.option seed=1
.temp 27
.param vdd=3.3
.param vdd_lv=1.2
