darlington_amp stability factor, common-mode reflection and differential step

Vsupply vdd 0 {vdd}
Xdut inp inn outp outn vdd 0 darlington_amp

* ports 1 and 2 drive, 3 and 4 load
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
Vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
Vport4 port4 0 dc 0 ac 1 portnum 4 z0 50

* 5 mV differential input step, held at 0 V by its dc value in every op
Vstep1 step1 port1 dc 0 pulse(0 2.5m 100p 10p 10p 1 2)
Vstep2 step2 port2 dc 0 pulse(0 -2.5m 100p 10p 10p 1 2)

* The feed resistors start at 1 Tohm, so the first op sees open ports, and
* are then altered to 1 mohm. A port source keeps its own 50 ohm in the op,
* the sp and the transient, so it is also the step's source and load.
Rfeed1 step1 inp 1e12
Rfeed2 step2 inn 1e12
Rfeed3 port3 outp 1e12
Rfeed4 port4 outn 1e12

.control
set num_threads=1
* Under KLU an operating point of the extracted block fails at a few corners under one gmin and
* converges under another, in no order that we found. The deck starts at 1e-14 S, and the runner
* tries 1e-13 and 1e-12 S after a failed operating point, changing only this line.
option gmin=1e-14
set numdgt=10

* open-port levels
op
let vcm_in_v = (v(inp) + v(inn)) / 2
let vcm_out_v = (v(outp) + v(outn)) / 2
print vcm_in_v vcm_out_v

* one level for each port pair
alter vport1 dc = $&vcm_in_v
alter vport2 dc = $&vcm_in_v
alter vport3 dc = $&vcm_out_v
alter vport4 dc = $&vcm_out_v
alter rfeed1 = 1e-3
alter rfeed2 = 1e-3
alter rfeed3 = 1e-3
alter rfeed4 = 1e-3

* Levels are carried between plots by plot name, because $& keeps only six digits
op
set before_plot = $curplot
let vod_v = v(outp) - v(outn)
let i_inp_ua = -i(vport1) * 1e6
let i_inn_ua = -i(vport2) * 1e6
let i_outp_ua = -i(vport3) * 1e6
let i_outn_ua = -i(vport4) * 1e6
print i_inp_ua i_inn_ua i_outp_ua i_outn_ua

* final level of the step
alter vstep1 dc = 2.5m
alter vstep2 dc = -2.5m
op
set final_plot = $curplot
let vod_v = v(outp) - v(outn)
alter vstep1 dc = 0
alter vstep2 dc = 0

* The decade grid has no point at 200 GHz (199.5 GHz, then 211.3 GHz). The sweep runs to the
* point past it, and the band's edge is read by interpolation in log frequency between the two.
sp dec 40 100e6 212e9
let frequency_ghz = real(frequency) / 1e9
let in_band = frequency_ghz le 200.000001
let edge = mean(in_band) * length(in_band) - 1
let edge_weight = (log10(200) - log10(frequency_ghz[edge])) / (log10(frequency_ghz[edge + 1]) - log10(frequency_ghz[edge]))

* mixed-mode terms
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2) / 2
let sdd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4) / 2
let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2) / 2
let sdd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4) / 2
let scc11 = (s_1_1 + s_1_2 + s_2_1 + s_2_2) / 2
let scc22 = (s_3_3 + s_3_4 + s_4_3 + s_4_4) / 2

* Edwards-Sinsky mu of the differential two-port
let delta = sdd11 * sdd22 - sdd12 * sdd21
let mu = (1 - mag(sdd11) * mag(sdd11)) / (mag(sdd22 - delta * conj(sdd11)) + mag(sdd12 * sdd21))
let mu_edge = mu[edge] + edge_weight * (mu[edge + 1] - mu[edge])
let mu_in_band = vecmin(mu + 1e6 * (1 - in_band))
let mu_least = vector(2)
let mu_least[0] = mu_in_band
let mu_least[1] = mu_edge
let mu_min = vecmin(mu_least)
* Points off the least are pushed past the sweep, so the lowest frequency of a tie is kept
let at_least = (mu le mu_min) and in_band
let mu_min_ghz = vecmin(frequency_ghz + 1e6 * (1 - at_least))
let mu_min_ghz = mu_min_ghz * (mu_in_band le mu_edge) + 200 * (mu_in_band gt mu_edge)
print mu_min mu_min_ghz

* common-mode reflection, input and output pairs
let cm_in = mag(scc11)
let cm_out = mag(scc22)
let cm_worst = cm_in * (cm_in ge cm_out) + cm_out * (cm_in lt cm_out)
let cm_in_edge = cm_in[edge] + edge_weight * (cm_in[edge + 1] - cm_in[edge])
let cm_out_edge = cm_out[edge] + edge_weight * (cm_out[edge + 1] - cm_out[edge])
let cm_in_largest = vector(2)
let cm_in_largest[0] = vecmax(cm_in * in_band)
let cm_in_largest[1] = cm_in_edge
let cm_out_largest = vector(2)
let cm_out_largest[0] = vecmax(cm_out * in_band)
let cm_out_largest[1] = cm_out_edge
let cm_largest = vector(2)
let cm_largest[0] = vecmax(cm_in_largest)
let cm_largest[1] = vecmax(cm_out_largest)
let cm_reflection_in_max_db = db(vecmax(cm_in_largest))
let cm_reflection_out_max_db = db(vecmax(cm_out_largest))
let cm_reflection_max_db = db(vecmax(cm_largest))
let cm_band_worst = vecmax(cm_worst * in_band)
let at_worst = (cm_worst ge cm_band_worst) and in_band
let cm_reflection_max_ghz = vecmin(frequency_ghz + 1e6 * (1 - at_worst))
let cm_edge_worst = vecmax(cm_largest)
let cm_reflection_max_ghz = cm_reflection_max_ghz * (cm_band_worst ge cm_edge_worst) + 200 * (cm_band_worst lt cm_edge_worst)
print cm_reflection_in_max_db cm_reflection_out_max_db cm_reflection_max_db cm_reflection_max_ghz

* sweep point nearest 10 GHz, for a check by hand
let distance = abs(log10(frequency_ghz / 10))
let at_check = distance le vecmin(distance)
let check = 0
let index = 0
while index < length(frequency_ghz)
  if at_check[index] > 0.5
    let check = index
  end
  let index = index + 1
end
let check_ghz = frequency_ghz[check]
let check_sdd11_re = real(sdd11[check])
let check_sdd11_im = imag(sdd11[check])
let check_sdd12_re = real(sdd12[check])
let check_sdd12_im = imag(sdd12[check])
let check_sdd21_re = real(sdd21[check])
let check_sdd21_im = imag(sdd21[check])
let check_sdd22_re = real(sdd22[check])
let check_sdd22_im = imag(sdd22[check])
let check_mu = mu[check]
print check_ghz check_sdd11_re check_sdd11_im check_sdd12_re check_sdd12_im
print check_sdd21_re check_sdd21_im check_sdd22_re check_sdd22_im check_mu

* The edge is at 100 ps. The early window (0.5 to 1.5 ns after it) starts well after the
* block's own response of some tens of ps, so that it holds only ringing or a slow tail. The
* late window is the last nanosecond, 19 to 20 ns after the edge, and also gives the residual.
* The final op holds the HBTs' self-heating at its end value, which the transient reaches with
* a time constant of about 5 ns, so the window runs to four of them. Steps of up to 10 ps read a
* ringing peak at 5 GHz up to 1.2% low, which moves the ratio by less than that because both
* windows are read alike.
tran 1p 20.1n 0 10p
let vod_before_v = {$before_plot}.vod_v
let vod_final_v = {$final_plot}.vod_v
let step_dc_mv = (vod_final_v - vod_before_v) * 1e3
print vod_before_v vod_final_v step_dc_mv

let vod = v(outp) - v(outn)
let deviation_pct = abs(vod - vod_final_v) / abs(vod_final_v - vod_before_v) * 100
let early = (time ge 0.6n) and (time le 1.6n)
let late = time ge 19.1n
let step_residual_pct = vecmax(deviation_pct * late)

* deviations under 0.1% of the step count as 0.1%
let early_floor = vector(2)
let early_floor[0] = vecmax(deviation_pct * early)
let early_floor[1] = 0.1
let late_floor = vector(2)
let late_floor[0] = step_residual_pct
let late_floor[1] = 0.1
let step_ring_ratio = vecmax(late_floor) / vecmax(early_floor)

* overshoot in the direction of the step, 0 for a monotonic response
let response = (vod - vod_before_v) / (vod_final_v - vod_before_v)
let overshoot = vector(2)
let overshoot[0] = (vecmax(response) - 1) * 100
let overshoot[1] = 0
let step_overshoot_pct = vecmax(overshoot)
print step_residual_pct step_ring_ratio step_overshoot_pct
.endc

.end
