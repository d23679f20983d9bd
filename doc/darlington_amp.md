# darlington_amp

`darlington_amp` is a fully differential, DC-coupled Darlington feedback amplifier for a 3.3 V
supply and 100 ohm differential ports. It is made of two identical halves that share only the bias
reference, so the pair is pseudo-differential. This page describes the first cut, which is sized by
hand in `design/darlington_amp/sizing.tcl`. `lewtrim write` turns that result into the netlist,
schematic and symbol, and the layout script reads the netlist. The sizer, the offset trim and the remaining views come later, and every row of the
specification that this cut does not meet stands in `signoff/pending`.

## Circuit

In each half, Q1 drives Q2 as a Darlington pair. The feedback is taken from the tap `t` between the
two load resistors, not from the output. The feedback network then carries only Q1's base
current, so the input settles close to `t` and Q2's collector-emitter voltage is
VBE1 + VBE2 less the drop across RLB. RLB is sized so that this stays under 1.4 V at slow_cold while
Q2's collector-base voltage stays positive at fast_hot.

| device | connection | first-cut size | typical value, by hand |
| --- | --- | --- | --- |
| Q1 | base `inp`, collector `tp`, emitter `b2p` | 4 units of npn13G2 Nx=2 | |
| Q2 | base `b2p`, collector `outp`, emitter `e2p` | 4 units of npn13G2 Nx=3 | |
| MB | `b2p` to vss, Q1's emitter sink | sg13_hv_nmos 200/1 um, 20 fingers | about 2 mA, 6.7 times the reference |
| RE | `e2p` to vss | rppd 150 x 0.5 um | 1.3 ohm |
| RLA | vdd to `tp` | rppd 12 x 6.21 um | 140 ohm |
| RLB | `tp` to `outp` | rppd 12 x 2.55 um | 61 ohm |
| RF1 | `tp` to `fp` | rppd 2 x 1.27 um | 200 ohm |
| RF2 | `fp` to `inp` | rppd 2 x 1.27 um | 200 ohm |
| CB | across RF1 | cap_cmim 3.3 x 3.3 um | 16 fF |
| RREF, MREF | vdd to `nbias`, diode-connected sink | rppd 1 x 28.6 um, sg13_hv_nmos 30/1 um | 7.5 kohm, 0.3 mA |

The n half is the same with `inn`, `tn`, `b2n`, `e2n`, `fn` and `outn`. Each half is self-biased:
it draws (VDD - V(t))/RLA, which grows by about a fifth from typical to fast_hot. Every Q1 and Q2
unit is its own instance, both in the netlist and in the layout, so a Monte Carlo run draws the same
mismatch for the schematic as for the layout.

## Ports

| pin | direction | description |
| --- | --- | --- |
| inp, inn | input | differential input, DC level set by the block |
| outp, outn | output | differential output, DC level set by the block |
| vdd | supply | 3.3 V |
| vss | ground | 0 V, also the substrate |

The open-port levels printed by the dc bench in the run named below are 1.515 V (fast_hot) to
1.811 V (slow_cold) at the inputs and 0.864 V to 1.286 V at the outputs. The input level moves by
about 0.3 V over the corners, so a source that drives the block
DC-coupled must present the block's own level. Both benches therefore run an operating point with
the ports open first, then hold both inputs at the mean of the open `inp` and `inn` levels and both
outputs at the mean of `outp` and `outn`. Using one level for each pair matters. A source that
copied each port's own open level would hold the block's offset as a differential voltage and hide
it. The benches print the differential source voltages and the port DC currents. Two rows of our
own hold them in sign-off: `source_differential_dc` (the input source's differential voltage, which
must be zero) and `port_dc_current` (at most 10 uA into any port).

## Layout

The layout is drawn by `layout/darlington_amp.tcl`, which reads every size and unit count from the
netlist at build time. The npn13G2 cells are the kit's KLayout PCells, written by
`layout/npn13g2_cells.py` and read into Magic as read-only GDS. The other devices come from Magic's
IHP generators, and `layout/add_extblock.py` adds the EXTBlock layer that Magic leaves out of rppd.

| group | arrangement |
| --- | --- |
| `q1_array`, `q2_array` | one row each, P N N P N P P N with a dummy at each end, inside `hbt_core` with its ptap ring |
| `rf_array` | RF1P RF2N RF2P RF1N between end dummies, CBP and CBN mirrored at its ends |
| `rl_array` | RLAP RLBN RLBP RLAN between end dummies |
| `mb_array` | REP, MBP, MREF, MBN, REN, with MREF on the centre line, inside `bias_core` with its ptap ring |

The device layers are mirror-symmetric about the centre line. The routing is symmetric only in its
risers, because each p and n pair runs on two full-width tracks at different heights. The MOS
section has a ptap ring but no ntap ring. The block measures 150.4 x 149.8 um (22530 um2).

## Figures of the first cut

The figures below come from `signoff run signoff/darlington_amp.toml` (signoff 1.6c) on commit
560e2e9, on 2026-12-23, on the extracted netlist with wiring capacitance. DRC, LVS, extraction and
the LEF check passed in that run, and its verdict was SIGNOFF OPEN.

| figure | limit | typical | typical_cold | typical_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| least Sdd21, dB | at least 18 | 15.57 | 16.07 | 14.71 | 15.28 | 13.79 | 16.86 | 15.57 |
| flatness, +/- dB | at most 1.5 | 0.53 | 0.45 | 0.72 | 0.56 | 0.90 | 0.35 | 0.55 |
| largest Sdd11, dB | at most -10 | -8.94 | -9.64 | -7.89 | -7.83 | -6.49 | -12.51 | -9.97 |
| largest Sdd22, dB | at most -10 | -12.17 | -12.33 | -11.81 | -10.94 | -10.55 | -13.65 | -13.33 |
| supply current, mA | at most 30 | 23.19 | 21.85 | 25.14 | 19.77 | 22.69 | 24.34 | 28.04 |
| largest VCE, V | at most 1.4 | 1.11 | 1.25 | 0.87 | 1.27 | 0.90 | 1.24 | 0.85 |
| phase imbalance at 10 GHz, deg (stretch) | at most 3 | 0.14 | 0.07 | 0.25 | 0.12 | 0.30 | 0.03 | 0.19 |
| largest port DC current, uA (own row) | at most 10 | 0.26 | 0.18 | 0.23 | 0.17 | 0.31 | 0.26 | 0.22 |

The noise bench came later. In `signoff run` on commit 43cc1df, on 2026-12-23, the differential
noise figure at 5 GHz from a 100 ohm source was as follows, with the limit at most 5 dB.

| figure | typical | typical_cold | typical_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| NF at 5 GHz, dB | 3.83 | 3.12 | 4.85 | 3.54 | 5.30 | 2.72 | 4.42 |

Flatness, Sdd22, supply current and VCE are met at every corner. Sdd21 is short at every corner,
Sdd11 is met only at fast_cold, and NF misses only at slow_hot, all three worst at slow_hot. The
review traced the slow_hot noise to Q1's base resistance, so Q1's size and current are to be set
from the noise row first. The review found the same trade for the
first estimate: at slow_hot the 10 GHz gain follows the transit time, and more current buys little
of it. Closing these two rows is the work of the sizer search.

The review estimates that the trim DAC adds about 0.1 V to the largest VCE at an end code, which
would bring slow_cold to about 1.37 V. The sizer's VCE check at codes 0, 32 and 63 has to hold that.

## Equation model

`lewtrim predict` computes the block from a hybrid-pi model of the half circuit with the device
values of `char/tables`, the kit's resistor and capacitor models and the bias found by equations.
The sizer bench of sign-off compares it with ngspice on the extracted netlist at typical. In the
`signoff run` on commit c0ffb6e (2026-12-23) the largest differences were 0.19 dB in Sdd21 and
0.14 dB in Sdd11 over 1 to 10 GHz, and 0.47 dB in NF at 5 GHz, against 1.5 dB for each row. The
model reads NF low because it has no element for the VBIC card's parasitic base resistance rbp,
and the tabulated rb gives about 30% less base noise than ngspice's rbx and rbi.

## Not built yet

The offset, calibration, p1db, scikit-rf and Verilog-A benches do not exist yet, so those rows are
not measured, and mismatch was not simulated. The faults of the specification are
not planted. The current density in the wide load resistors (about 1.2 mA per um of width in RLA)
was not checked against the kit's rating, which was not available here in text form.
