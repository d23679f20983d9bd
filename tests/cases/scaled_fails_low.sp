ibias stand-in that fails below nominal ibias

Vsupply vdd 0 {vdd}
Xdut inp inn outp outn vdd 0 darlington_amp

.control
set num_threads=1
op
* The stand-in's pin sits at ibias times 1 kohm, 194 mV at 3% low
let pin_mv = v(ibias) * 1e3
if pin_mv < 197
  let broken = no_such_vector
end
let idd_ma = -i(vsupply) * 1e3
print pin_mv idd_ma
.endc

.end
