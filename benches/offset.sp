darlington_amp untrimmed offset, inputs terminated at the block's own common mode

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

* untrimmed offset
op
let vsrc_in_diff_v = @vsource1[dc] - @vsource2[dc]
let vsrc_out_diff_v = @vsource3[dc] - @vsource4[dc]
let offset_out_mv = (v(outp) - v(outn)) * 1e3
let i_inp_ua = -i(vsource1) * 1e6
let i_inn_ua = -i(vsource2) * 1e6
let i_outp_ua = -i(vsource3) * 1e6
let i_outn_ua = -i(vsource4) * 1e6
print vsrc_in_diff_v vsrc_out_diff_v offset_out_mv i_inp_ua i_inn_ua i_outp_ua i_outn_ua

* DC gain from the source voltage
* The gain is a central difference of two ops at +/-0.5 mV of differential source voltage,
* split evenly between the inputs. ngspice rounds $& to six digits, so the applied source
* voltages are read back from the sources, and each op's results are kept in variables
* because every op opens a new plot.
set offset_out = "$&offset_out_mv"
let source_high_v = @vsource1[dc] + 0.25e-3
let source_low_v = @vsource1[dc] - 0.25e-3
set source_high = "$&source_high_v"
set source_low = "$&source_low_v"

alter vsource1 dc = $source_high
alter vsource2 dc = $source_low
op
let vsrc_up_v = @vsource1[dc] - @vsource2[dc]
let vout_up_v = v(outp) - v(outn)
set vsrc_up = "$&vsrc_up_v"
set vout_up = "$&vout_up_v"

alter vsource1 dc = $source_low
alter vsource2 dc = $source_high
op
let vsrc_down_v = @vsource1[dc] - @vsource2[dc]
let vout_down_v = v(outp) - v(outn)
let gain_dc = (($vout_up) - vout_down_v) / (($vsrc_up) - vsrc_down_v)
let offset_in_mv = ($offset_out) / gain_dc
print gain_dc offset_in_mv
.endc

.end
