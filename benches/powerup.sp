darlington_amp power-up from zero to the operating point of the dc bench

.param powerup_rise=100n
.param ibias_rise={powerup_rise}
.csparam powerup_rise={powerup_rise}

Vsupply vdd 0 dc {vdd} pwl(0 0 {powerup_rise} {vdd})
Xdut inp inn outp outn vdd 0 darlington_amp

* 100 ohm differential source and load, 50 ohm each side, as in the dc bench
Vsource1 source1 0 dc 0 pwl(0 0 {powerup_rise} 0)
Vsource2 source2 0 dc 0 pwl(0 0 {powerup_rise} 0)
Vsource3 source3 0 dc 0 pwl(0 0 {powerup_rise} 0)
Vsource4 source4 0 dc 0 pwl(0 0 {powerup_rise} 0)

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
print vcm_in_v vcm_out_v

* one level for each port pair, reached at the end of the ramp
alter vsource1 dc = $&vcm_in_v
alter vsource2 dc = $&vcm_in_v
alter vsource3 dc = $&vcm_out_v
alter vsource4 dc = $&vcm_out_v
alter @vsource1[pwl] = [ 0 0 $&powerup_rise $&vcm_in_v ]
alter @vsource2[pwl] = [ 0 0 $&powerup_rise $&vcm_in_v ]
alter @vsource3[pwl] = [ 0 0 $&powerup_rise $&vcm_out_v ]
alter @vsource4[pwl] = [ 0 0 $&powerup_rise $&vcm_out_v ]
alter rsource1 = 50
alter rsource2 = 50
alter rsource3 = 50
alter rsource4 = 50

* operating point of the dc bench
op
set op_plot = $curplot

* Power-up from an all-zero state. vdd, ibias and the port sources rise over 100 ns and are held
* for 100 ns, twenty times the HBTs' thermal time constant of about 5 ns. With interp and a start
* at 190 ns only the end point is kept.
option interp
tran 10n 200n 190n 1n uic
set end_plot = $curplot
let end_points = length(time)
if end_points <> 1
  echo Error: the power-up transient kept $&end_points points, not its end point alone
end

* Every node voltage of both plots, which benches/powerup.tcl compares
set filetype=ascii
foreach snapshot $op_plot $end_plot
  setplot $snapshot
  write levels_{$snapshot}.raw allv
end
.endc

.end
