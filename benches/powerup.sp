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

* Every node of both plots. ngspice has no loop over the vectors of a plot, so wrdata writes each
* plot's node voltages as the word list of a foreach into a script of its own, which fills the
* vector node_levels with them. The first word is the plot's scale. echo substitutes a dollar
* sign on its own line, so the script's loop variable is written as {$dollar}level.
set dollar = "$"
set wr_singlescale
set appendwrite
foreach snapshot $op_plot $end_plot
  setplot $snapshot
  echo *ng_script > levels_{$snapshot}.cir
  echo let node_count = 0 >> levels_{$snapshot}.cir
  echo foreach level >> levels_{$snapshot}.cir
  echo -n + >> levels_{$snapshot}.cir
  wrdata levels_{$snapshot}.cir allv
  echo let node_count = node_count + 1 >> levels_{$snapshot}.cir
  echo end >> levels_{$snapshot}.cir
  echo let node_levels = vector(node_count) >> levels_{$snapshot}.cir
  echo let index = 0 >> levels_{$snapshot}.cir
  echo foreach level >> levels_{$snapshot}.cir
  echo -n + >> levels_{$snapshot}.cir
  wrdata levels_{$snapshot}.cir allv
  echo let node_levels[index] = {$dollar}level >> levels_{$snapshot}.cir
  echo let index = index + 1 >> levels_{$snapshot}.cir
  echo end >> levels_{$snapshot}.cir
end

* Each command of the scripts takes time in proportion to the vectors of all plots, about 5000 a
* plot on the extracted block. The plots are therefore written out and destroyed first, which
* takes a run at slow_hot from about 17 to 5 CPU seconds, and loaded again for diff.
unset appendwrite
set filetype=ascii
foreach snapshot $op_plot $end_plot
  setplot $snapshot
  write levels_{$snapshot}.raw allv
end
destroy all
source levels_{$op_plot}.cir
let op_levels = node_levels
unlet node_levels
source levels_{$end_plot}.cir
let end_levels = node_levels

* Largest difference over every node, the scale left out. The extraction's unconnected pieces
* are among them; benches/powerup.tcl judges the nodes with a DC path from the raw files.
let op_count = length(op_levels)
let end_count = length(end_levels)
if op_count <> end_count
  echo Error: the operating point holds $&op_count node voltages and the end of the power-up $&end_count
else
  let difference = abs(end_levels - op_levels)
  let difference[0] = 0
  let powerup_nodes = length(difference) - 1
  let powerup_all_mv = vecmax(difference) * 1e3
  print powerup_nodes powerup_all_mv

  * diff names every vector that differs by more than diff_vntol, here 0.1% under the largest
  let threshold = vecmax(difference) * 0.999
  set diff_reltol = 0
  set diff_abstol = 1e30
  set diff_vntol = $&threshold
  load levels_{$op_plot}.raw > levels_load.txt
  set op_copy = $curplot
  load levels_{$end_plot}.raw > levels_load.txt
  set end_copy = $curplot
  echo powerup: nodes at the largest difference
  diff $op_copy $end_copy
end
.endc

.end
