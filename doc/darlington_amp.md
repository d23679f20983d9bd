# darlington_amp

`darlington_amp` is a fully differential, DC-coupled Darlington feedback amplifier for a 3.3 V
supply and 100 ohm differential ports. It is made of two identical halves that share only the bias
reference, so the pair is pseudo-differential. The block in the repository is sized by
`lewtrim size` (`design/darlington_amp/sizing.tcl`), starting from the hand-sized first cut in
`design/darlington_amp/first_cut.tcl`. `lewtrim write` turns the result into the netlist,
schematic and symbol, and the layout script reads the netlist. `doc/sizing.md` tells how the
sizing was reached. Every row of the specification that the block does not meet stands in
`signoff/pending`.

## Circuit

In each half, Q1 drives Q2 as a Darlington pair. The feedback is taken from the tap `t` between the
two load resistors, not from the output. The feedback network then carries only Q1's base
current, so the input settles close to `t` and Q2's collector-emitter voltage is
VBE1 + VBE2 less the drop across RLB. RLB is sized so that this stays under 1.4 V at slow_cold while
Q2's collector-base voltage stays positive at fast_hot.

| device | connection | size | typical value |
| --- | --- | --- | --- |
| Q1 | base `inp`, collector `tp`, emitter `b2p` | 6 units of npn13G2 Nx=2 | 3.6 mA |
| Q2 | base `b2p`, collector `outp`, emitter `e2p` | 5 units of npn13G2 Nx=5 | 8.4 mA |
| MB | `b2p` to vss, Q1's emitter sink | sg13_hv_nmos 180/0.5 um, 36 fingers | 3.6 mA, 12 times the reference |
| RE | `e2p` to vss | rppd 200 x 0.502 um | 1.0 ohm |
| RLA | vdd to `tp` | rppd 12 x 6.03 um | 136 ohm |
| RLB | `tp` to `outp` | rppd 12 x 2.7 um | 64 ohm |
| RF1 | `tp` to `fp` | rppd 2 x 0.61 um | 112 ohm |
| RF2 | `fp` to `inp` | rppd 2 x 0.81 um | 138 ohm |
| CB | across RF1 | cap_cmim 3 x 3 um | 14 fF |
| RREF, MREF | vdd to `nbias`, diode-connected sink | rppd 1 x 28.6 um, sg13_hv_nmos 15/0.5 um, 3 fingers | 7.5 kohm, 0.3 mA |

The resistances and capacitances in the table are worked out by hand from the kit's models, and
the currents are the equation model's (`lewtrim predict --corner typical`). The n half is the same
with `inn`, `tn`, `b2n`, `e2n`, `fn` and `outn`. Each half is self-biased: it draws
(VDD - V(t))/RLA, which grows by about a fifth from typical to fast_hot. Every Q1 and Q2
unit is its own instance, both in the netlist and in the layout, so a Monte Carlo run draws the same
mismatch for the schematic as for the layout.

## Ports

| pin | direction | description |
| --- | --- | --- |
| inp, inn | input | differential input, DC level set by the block |
| outp, outn | output | differential output, DC level set by the block |
| vdd | supply | 3.3 V |
| vss | ground | 0 V, also the substrate |

The open-port levels printed by the dc bench in the run named below are 1.477 V (fast_hot) to
1.782 V (slow_cold) at the inputs and 0.852 V to 1.296 V at the outputs. The input level moves by
about 0.3 V over the corners, so a source that drives the block DC-coupled must present the
block's own level. Both benches therefore run an operating point with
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
| `q1_array`, `q2_array` | one row each in P N N P order, repeated, with a dummy at each end, inside `hbt_core` with its ptap ring |
| `rf_array` | RF1P RF2N RF2P RF1N between end dummies, CBP and CBN mirrored at its ends |
| `rl_array` | RLAP RLBN RLBP RLAN between end dummies |
| `mb_array` | REP, MBP, MREF, MBN, REN, with MREF on the centre line, inside `bias_core` with its ptap ring |

Q2 has an odd count of units per half (5), so its row cannot be exactly common-centroid. The
script then repeats P N N P, and the centroids of the two halves lie 0.2 unit pitches apart. The
device layers are mirror-symmetric about the centre line. The routing is symmetric only in its
risers, because each p and n pair runs on two full-width tracks at different heights. The MOS
section has a ptap ring but no ntap ring. The block covers 30630 um2 in the run named below.

## Figures

The figures below come from `signoff run signoff/darlington_amp.toml` (signoff 1.6c) in CI's
script on commit d6573b5, on 2026-12-23, on the extracted netlist with wiring capacitance. DRC,
LVS, extraction, the LEF and the rebuilt views passed in that run, and its verdict was SIGNOFF
OPEN.

| figure | limit | typical | typical_cold | typical_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| least Sdd21, dB | at least 18 | 15.49 | 16.08 | 14.60 | 15.52 | 13.85 | 16.57 | 15.22 |
| flatness, +/- dB | at most 1.5 | 0.55 | 0.48 | 0.72 | 0.64 | 0.95 | 0.34 | 0.51 |
| largest Sdd11, dB | at most -10 | -16.92 | -19.01 | -14.28 | -14.50 | -11.23 | -23.96 | -19.95 |
| largest Sdd22, dB | at most -10 | -11.26 | -11.18 | -11.06 | -10.71 | -10.31 | -11.00 | -11.50 |
| NF at 5 GHz, dB | at most 5 | 3.26 | 2.63 | 4.17 | 2.94 | 4.51 | 2.35 | 3.86 |
| supply current, mA | at most 30 | 24.32 | 22.88 | 26.44 | 20.73 | 23.88 | 25.44 | 29.45 |
| largest VCE, V | at most 1.4 | 1.11 | 1.28 | 0.86 | 1.29 | 0.88 | 1.27 | 0.84 |
| phase imbalance at 10 GHz, deg (stretch) | at most 3 | 0.09 | 0.01 | 0.22 | 0.08 | 0.32 | 0.06 | 0.13 |
| largest port DC current, uA (own row) | at most 10 | 0.30 | 0.11 | 0.26 | 0.12 | 0.12 | 0.24 | 0.32 |

Every binding row that the benches measure is met at every corner except the gain, which is short
at every corner and worst at slow_hot. `doc/sizing.md` shows why it is out of reach by sizing. The
untrimmed input-referred offset sigma over 40 samples at typical was 3.39 mV, against the stretch
row's 2 mV.

The review estimates that the trim DAC adds about 0.1 V to the largest VCE at an end code, which
would bring slow_cold to about 1.39 V, and the supply leaves 0.55 mA at fast_hot for the DAC and
its level shifters. Both are tight for the calibration part. The sizer's VCE check at codes 0, 32
and 63 has to hold them once the DAC exists.

## Equation model

`lewtrim predict` computes the block from a hybrid-pi model of the half circuit with the device
values of `char/tables`, the kit's resistor and capacitor models and the bias found by equations.
The sizer bench of sign-off compares it with ngspice on the extracted netlist at typical. In the
`signoff run` named above the largest differences were 0.12 dB in Sdd21 and 0.29 dB in Sdd11
over 1 to 10 GHz, and 0.26 dB in NF at 5 GHz, against 1.5 dB for each row. The
model reads NF low because it has no element for the VBIC card's parasitic base resistance rbp,
and the tabulated rb gives about 30% less base noise than ngspice's rbx and rbi.

## Not built yet

The calibration, p1db, scikit-rf and Verilog-A benches do not exist yet, so those rows are not
measured. The faults of the specification are not planted. The current density in the wide load
resistors (about 1 mA per um of width in RLA, by hand from the typical current) was not checked against the kit's rating, which
was not available here in text form.
