darlington_amp mixed-mode S-parameters

Vsupply vdd 0 {vdd}
Xdut inp inn outp outn vdd 0 darlington_amp

* ports 1 and 2 drive, 3 and 4 load
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
Vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
Vport4 port4 0 dc 0 ac 1 portnum 4 z0 50

* The feed resistors start at 1 Tohm, so the first op sees open ports, and
* are then altered to 1 mohm. A port source always keeps its own 50 ohm.
Rfeed1 port1 inp 1e12
Rfeed2 port2 inn 1e12
Rfeed3 port3 outp 1e12
Rfeed4 port4 outn 1e12

.control
set num_threads=1
* Under KLU an operating point of the extracted block fails at a few corners under one gmin and
* converges under another, in no order that we found. The deck starts at 1e-14 S, and the runner
* tries 1e-13 and 1e-12 S after a failed operating point, changing only this line.
option gmin=1e-14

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

op
let vsrc_in_diff_v = @vport1[dc] - @vport2[dc]
let vsrc_out_diff_v = @vport3[dc] - @vport4[dc]
let i_inp_ua = -i(vport1) * 1e6
let i_inn_ua = -i(vport2) * 1e6
let i_outp_ua = -i(vport3) * 1e6
let i_outn_ua = -i(vport4) * 1e6
print vsrc_in_diff_v vsrc_out_diff_v i_inp_ua i_inn_ua i_outp_ua i_outn_ua

sp lin 91 1e9 10e9

let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2) / 2
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2) / 2
let sdd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4) / 2
let sdd21_db = db(sdd21)
let sdd21_min_db = vecmin(sdd21_db)
let sdd21_ripple_db = (vecmax(sdd21_db) - sdd21_min_db) / 2
let sdd11_max_db = vecmax(db(sdd11))
let sdd22_max_db = vecmax(db(sdd22))

* outputs under differential drive, at the last point (10 GHz)
let wave_outp = s_3_1 - s_3_2
let wave_outn = s_4_1 - s_4_2
let last = length(frequency) - 1
let split_deg = 180 / pi * ph(wave_outp[last] / wave_outn[last])
let phase_imbalance_deg = abs(180 - abs(split_deg))
print sdd21_min_db sdd21_ripple_db sdd11_max_db sdd22_max_db phase_imbalance_deg
.endc

.end
