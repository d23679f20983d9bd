* Reference current into the ibias pin, as the bias generator must supply it
* (doc/darlington_amp.md, Bias generator): ibias_nominal at 27 C, times (T / 300.15 K) to the
* power ibias_law, within ibias_tolerance. A bench sets ibias_scale to 1 - tolerance, 1 and
* 1 + tolerance and keeps the worst figure. The current is drawn from vdd, so the supply
* current includes it.
* A bench that powers the block up sets ibias_rise, and the current then rises from 0 in a
* straight line over that time of a transient. Time 0 is left at the full current, so that every
* operating point sees the constant generator, and with ibias_rise at 0 the current never moves.
.param ibias_nominal=200u ibias_law=0.35 ibias_tolerance=0.03 ibias_scale=1 ibias_rise=0
Bibias vdd ibias i = {ibias_nominal*ibias_scale} * pow((temper + 273.15) / 300.15, {ibias_law})
+ * (time > 0 && time < {ibias_rise} ? time / {ibias_rise} : 1)
