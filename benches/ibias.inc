* Reference current into the ibias pin, as the bias generator must supply it
* (doc/darlington_amp.md, Bias generator): ibias_nominal at 27 C, times (T / 300.15 K) to the
* power ibias_law, within ibias_tolerance. A bench sets ibias_scale to 1 - tolerance, 1 and
* 1 + tolerance and keeps the worst figure. The current is drawn from vdd, so the supply
* current includes it.
.param ibias_nominal=200u ibias_law=0.35 ibias_tolerance=0.03 ibias_scale=1
Bibias vdd ibias i = {ibias_nominal*ibias_scale} * pow((temper + 273.15) / 300.15, {ibias_law})
