darlington_amp supply current and collector-emitter voltages

Vsupply vdd 0 {vdd}
Xdut inp inn outp outn vdd 0 darlington_amp

* 100 ohm differential source and load, 50 ohm each side
Vsource1 source1 0 dc 0
Vsource2 source2 0 dc 0
Vsource3 source3 0 dc 0
Vsource4 source4 0 dc 0

* The 50 ohm resistors start at 1 Tohm, so the first op sees open ports.
Rsource1 source1 inp 1e12
Rsource2 source2 inn 1e12
Rsource3 source3 outp 1e12
Rsource4 source4 outn 1e12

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
let vout_open_mv = (v(outp) - v(outn)) * 1e3
print vcm_in_v vcm_out_v vout_open_mv

* one level for each port pair
alter vsource1 dc = $&vcm_in_v
alter vsource2 dc = $&vcm_in_v
alter vsource3 dc = $&vcm_out_v
alter vsource4 dc = $&vcm_out_v
alter rsource1 = 50
alter rsource2 = 50
alter rsource3 = 50
alter rsource4 = 50

op
let vsrc_in_diff_v = @vsource1[dc] - @vsource2[dc]
let vsrc_out_diff_v = @vsource3[dc] - @vsource4[dc]
let i_inp_ua = -i(vsource1) * 1e6
let i_inn_ua = -i(vsource2) * 1e6
let i_outp_ua = -i(vsource3) * 1e6
let i_outn_ua = -i(vsource4) * 1e6
print vsrc_in_diff_v vsrc_out_diff_v i_inp_ua i_inn_ua i_outp_ua i_outn_ua
* compose would read a negative entry as a subtraction, so the vectors are filled by index
let port_all = vector(4)
let port_all[0] = i_inp_ua
let port_all[1] = i_inn_ua
let port_all[2] = i_outp_ua
let port_all[3] = i_outn_ua
let i_port_max_ua = vecmax(abs(port_all))
print i_port_max_ua

let idd_ma = -i(vsupply) * 1e3
let vce_q1p_v = v(xdut.tp) - v(xdut.b2p)
let vce_q1n_v = v(xdut.tn) - v(xdut.b2n)
* Every Q2 unit has its own emitter net, and the units carry equal currents at every corner,
* so unit 1 stands for its half here. lewtrim check reads every unit.
let vce_q2p_v = v(outp) - v(xdut.e2p_1)
let vce_q2n_v = v(outn) - v(xdut.e2n_1)
let vcb_q2p_v = v(outp) - v(xdut.b2p)
let vcb_q2n_v = v(outn) - v(xdut.b2n)
let vce_all = vector(4)
let vce_all[0] = vce_q1p_v
let vce_all[1] = vce_q1n_v
let vce_all[2] = vce_q2p_v
let vce_all[3] = vce_q2n_v
let vce_max_v = vecmax(vce_all)
let vcb_q2_all = vector(2)
let vcb_q2_all[0] = vcb_q2p_v
let vcb_q2_all[1] = vcb_q2n_v
let vcb_q2_min_v = vecmin(vcb_q2_all)
print vce_q1p_v vce_q1n_v vce_q2p_v vce_q2n_v vcb_q2_min_v vce_max_v idd_ma

* Q2's emitters of the two halves. An extraction that charged one half's emitter wiring to the
* other once put them tens of mV apart, so an own row holds them together.
let ve2_difference_mv = abs(v(xdut.e2p_1) - v(xdut.e2n_1)) * 1e3
print ve2_difference_mv
.endc

.end
