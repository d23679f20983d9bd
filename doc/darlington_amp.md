# darlington_amp

`darlington_amp` is a fully differential, DC-coupled Darlington feedback amplifier for a 3.3 V
supply and 100 ohm differential ports. It is made of two identical halves that share only the bias
reference, so the pair is pseudo-differential. The block in the repository is sized by
`lewtrim size` (`design/darlington_amp/sizing.tcl`) on the wiring of its own RC extraction. The
search started from the hand-sized first cut in `design/darlington_amp/first_cut.tcl` and was
repeated after each change of the layout. `lewtrim write` turns the result into the netlist,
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
| Q2 | base `b2p`, collector `outp`, emitter `e2p_1` to `e2p_5` | 5 units of npn13G2 Nx=5 | 8.4 mA |
| MB | `b2p` to vss, Q1's emitter sink | sg13_hv_nmos 180/0.5 um, 36 fingers | 3.6 mA, 12 times the reference |
| RE | `e2p_k` to vss, one for each Q2 unit | 5 x rppd 100 x 0.502 um | 2.0 ohm each, 0.40 ohm for the half |
| RLA | vdd to `tp` | rppd 12 x 6.03 um | 136 ohm |
| RLB | `tp` to `outp` | rppd 12 x 2 um | 49 ohm |
| RF1 | `tp` to `fp` | rppd 2 x 0.61 um | 114 ohm |
| RF2 | `fp` to `inp` | rppd 2 x 0.81 um | 140 ohm |
| CB | across RF1 | cap_cmim 3 x 3 um | 14 fF |
| RREF, MREF | vdd to `nbias`, diode-connected sink | rppd 1 x 28.6 um, sg13_hv_nmos 15/0.5 um, 3 fingers | 7.5 kohm, 0.3 mA |

The resistances and capacitances in the table come from the kit's models at the typical corner, as
the equation model reads them, and the currents are the equation model's
(`lewtrim predict --corner typical`). The n half is the same with `inn`, `tn`, `b2n`, `e2n_k`, `fn`
and `outn`. Each half is self-biased: it draws
(VDD - V(t))/RLA, which grows by about a fifth from typical to fast_hot. Every Q1 and Q2
unit is its own instance, both in the netlist and in the layout, so a Monte Carlo run draws the same
mismatch for the schematic as for the layout.

Each Q2 unit has its own emitter net and its own share of RE. The units are in parallel, so this is
the same circuit as one RE for the half, but no emitter current runs along a shared track. The
first layout collected the emitters on one Metal2 track of up to 144 um, which put about 14 ohm in
series with an RE of 1 ohm once wire resistance was extracted, and took the least Sdd21 at slow_hot
to 5.0 dB.

## Ports

| pin | direction | description |
| --- | --- | --- |
| inp, inn | input | differential input, DC level set by the block |
| outp, outn | output | differential output, DC level set by the block |
| vdd | supply | 3.3 V |
| vss | ground | 0 V, also the substrate |

The open-port levels printed by the dc bench in the run named below are 1.484 V (fast_hot) to
1.787 V (slow_cold) at the inputs and 0.916 V to 1.359 V at the outputs. The input level moves by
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
netlist at build time. It holds the floorplan. The procedures that any cell's layout needs (netlist
reading, device templates, rows with dummies, wires and via arrays, guard rings, labels and the
short check) are in `layout/cells.tcl`. The npn13G2 cells are the kit's KLayout PCells, written by
`layout/npn13g2_cells.py` and read into Magic as read-only GDS. The other devices come from Magic's
IHP generators, and `layout/add_extblock.py` adds the EXTBlock layer that Magic leaves out of rppd.

| group | arrangement |
| --- | --- |
| `q1_array` | Q1 of both halves in one row, P N N P order repeated, a dummy at each end, inside `hbt_core` with its ptap ring |
| `q2_array` | Q2 likewise, turned over so that its base faces Q1's emitter in one channel |
| `re_array` | under each Q2 unit, its RE as a column of 10 x 10 um segments, inside `hbt_core` |
| `rf_array` | RF1P RF2N RF2P RF1N between end dummies, CBP and CBN mirrored at its ends |
| `rl_array` | RLAP RLBN RLBP RLAN between end dummies |
| `mb_array` | MBP, MREF, MBN, with MREF on the centre line, inside `bias_core` with its ptap ring |

Rows are joined through channels of Metal2 tracks. The nets of one half that go from one channel to
another (`inp`, `outp`, `b2p` and `tp`) rise on Metal4 spines a few um left of the centre line, and
those of half n on the mirrored spines to the right. The script places each spine as near the
centre line as the Metal3 in its landing channels and the MIM via stacks allow, with at least 1 um
between spines. The gap matters. With only 0.25 um between the output spine and the input spine,
Sdd22 at slow_hot was 0.65 dB worse and Sdd21 0.35 dB lower. The shared nets `vdd` and `nbias` use
Metal3 risers outside the rings. The dummies are tied sideways to their ring, so the HBT channels
carry no ground track.

Each Q2 emitter leaves its Metal2 plate through a Via2 array onto a Metal3 strap. The strap narrows
to 3 um where it crosses the output tracks, keeping to the plate's outer edge, and widens again over
the unit's RE column. The segments of a column face each other in pairs, so every other contact row
is an emitter row with Via1 and Via2 arrays up to the strap, and the ground rows reach the ring
through Metal1 bars on both sides of the column. Via1 arrays are kept to three rows, because larger
arrays need wider spacing (V1.b1).

RC extraction ties every npn13G2 terminal of a net to the net's own node, which lies at its label.
The ports and the inner nets that join HBTs are therefore labelled on the track that joins the HBT
terminals, at the centre of those terminals, and `vdd` on the centre line between the two RLA. An
earlier label on the left riser gave the two halves different supply paths (8.2 and 7.4 ohm to RLA)
and a 3.6 mV output offset, and the centre label took it to 0.3 mV.

Q2 has an odd count of units per half (5), so its row cannot be exactly common-centroid. The
script then repeats P N N P, and the centroids of the two halves lie 0.2 unit pitches apart. The
device layers and the spines are mirror-symmetric about the centre line. The channel tracks are
not, because each p and n pair runs on two tracks at different heights. The MOS section has a ptap
ring but no ntap ring. The block covers 26059 um2 in the run named below.

### Emitter path by hand

The emitter path of one Q2 unit, from the label on the emitter plate to the emitter contacts of
its ten RE segments, is worked out below with the sheet and via values of the kit's Magic
technology file (88 mohm per square on Metal3, 9 ohm per Via1 or Via2 cut).

| part | size | resistance |
| --- | --- | --- |
| plate, label to the neck | 3.4 um of Metal3, 1.36 um wide | 0.22 ohm |
| neck | 8.1 um of Metal3, 3 um wide | 0.24 ohm |
| strap over the column and 5 emitter rows | 2 um, then 5.4 um steps of 9.8 um wide Metal3; 72 Via2 and 72 Via1 cuts a row | 0.11 ohm |
| total | | 0.57 ohm |

The extraction in the run named below gives 0.567 ohm (`lewtrim wiring`, XREP_1.e2p_1). Against the
unit's RE of 2.0 ohm the wiring adds 28%, which the sizer and the equation model both carry.

### Tail form

A netlist of the tail form (one with tail sink units `XMT_k`) is drawn by
`layout/darlington_amp_tail.tcl`, which the Makefile picks by the netlist. It keeps the resistor
core and the channel and spine scheme of the self-biased layout and changes the HBT and MOS cores.

| group | arrangement |
| --- | --- |
| `q1_array` | as in the self-biased layout, its bases and emitters facing a channel of their own |
| `q2_array` | Q2 in two rows turned towards each other, each row in common-centroid order and the lower one with the halves exchanged, so every column holds one unit of each half; bases and collectors share the channel between the rows |
| `re_array` | each Q2 unit's RE as a column of segments on the row's outer side, its tail-node bars running onto a 5 um Metal2 tail track beyond the column |
| `cn_array` | CNP and CNN on the centre line over the shared channel, CNN turned a half turn, so the pair is symmetric through the channel's centre |
| `mb_array`, `mt_array` | MBP, MREF and MBN in one row, the tail sink units in the row below, inside `bias_core` |

The npn13G2 cell has its collector bar on one side and its base bar on the other, so each Q2
unit brings its collector to the base side on two Metal3 risers at the ends of the bar, over the
emitter plate, and its emitter leaves the other way on a strap between them. The units of the two
rows stand at the same x, so the lower row sets its risers 1.3 um in from the bar's ends and its
base stub to the other side of the middle, which keeps the stubs of the two rows apart in the
channel. The channel's tracks run b2p, outn, outp, b2n from top to bottom, so each base track lies
beside the other half's collector track, where their coupling adds to CN. The tail node `s` rises
to the tail sinks on 5 um Metal3 risers outside the rings, and `ibias` is labelled on its track
between the two MOS rows. The Metal4 spines keep off every other net's Metal3 along their whole
length, because a spine over the emitter straps of an RE column coupled 13 fF to one emitter. The
tail-form sizing `design/darlington_amp/study/u2_result.tcl` is drawn in 55156 um2, clean in DRC
and LVS, and its figures after RC extraction are in `doc/sizing.md` (The tail form drawn and
re-sized). It is not the committed block, for the reason given there.

## Figures

The figures below come from `signoff run signoff/darlington_amp.toml` (signoff 1.6c) on commit
80eb216, on 2026-12-23, on the netlist extracted with wire resistance and capacitance
(`parasitics = "rc"`). DRC, LVS, extraction, the
LEF and the rebuilt views passed in that run, and its verdict was SIGNOFF OPEN.

| figure | limit | typical | typical_cold | typical_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| least Sdd21, dB | at least 18 | 15.93 | 16.56 | 15.00 | 15.97 | 14.25 | 17.08 | 15.65 |
| flatness, +/- dB | at most 1.5 | 0.55 | 0.48 | 0.71 | 0.63 | 0.93 | 0.35 | 0.52 |
| largest Sdd11, dB | at most -10 | -18.46 | -21.57 | -15.08 | -16.05 | -11.91 | -22.93 | -21.02 |
| largest Sdd22, dB | at most -10 | -10.95 | -10.79 | -10.83 | -10.44 | -10.20 | -10.58 | -11.19 |
| NF at 5 GHz, dB | at most 5 | 3.20 | 2.58 | 4.10 | 2.89 | 4.44 | 2.29 | 3.78 |
| supply current, mA | at most 30 | 23.71 | 22.30 | 25.79 | 20.25 | 23.35 | 24.72 | 28.64 |
| largest VCE, V | at most 1.4 | 1.17 | 1.33 | 0.92 | 1.35 | 0.95 | 1.31 | 0.90 |
| phase imbalance at 10 GHz, deg (stretch) | at most 3 | 0.82 | 0.81 | 0.82 | 0.84 | 0.83 | 0.76 | 0.79 |
| largest port DC current, uA (own row) | at most 10 | 2.44 | 2.32 | 2.59 | 1.92 | 2.15 | 2.82 | 3.02 |
| Q2 emitter difference, mV (own row) | at most 3 | 0.22 | 0.20 | 0.26 | 0.18 | 0.24 | 0.21 | 0.28 |

Every binding row that the benches measure is met at every corner except the gain, which is short
at every corner and worst at slow_hot. `doc/sizing.md` shows why it is out of reach by sizing. The
untrimmed input-referred offset sigma over 40 samples at typical was 3.62 mV, against the stretch
row's 2 mV.

### Stability

Our own stability rows come from `benches/stability.sp`. The ports are held at the block's own
levels through 50 ohm. mu is the Edwards-Sinsky factor of the differential two-port and the
common-mode reflection the larger of |Scc11| and |Scc22|, both over 0.1 to 200 GHz. The step is
5 mV differential. Its residual is read 19 to 20 ns after the edge against the DC final value, and
its ringing ratio is that departure over the largest one 0.5 to 1.5 ns after the edge. The
window is that long because the step response of the block has no ringing but a monotonic tail of
about 5 ns from the HBTs' self-heating, which a 3 to 4 ns window read as a 2.8% residual. The
figures below come from `signoff sim -j 2 signoff/darlington_amp.toml stability` on the committed
layout with the bench of commit 5cb115c, on 2026-12-23, RC-extracted.

| figure | limit | typical | typical_cold | typical_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| least mu, 0.1 to 200 GHz | at least 1 | 1.115 | 1.073 | 1.181 | 1.079 | 1.189 | 1.068 | 1.170 |
| frequency of least mu, GHz | | 18.8 | 20.0 | 16.8 | 16.8 | 199.5 | 23.7 | 20.0 |
| largest CM reflection, dB | at most 0 | -1.73 | -1.73 | -1.70 | -1.72 | -1.67 | -1.75 | -1.72 |
| step residual, % | at most 1 | 0.097 | 0.139 | 0.044 | 0.139 | 0.052 | 0.138 | 0.035 |
| step ringing ratio | at most 1 | 0.030 | 0.032 | 0.055 | 0.032 | 0.050 | 0.031 | 0.062 |

Every row is met at every corner, with mu closest to its limit at the cold corners near 20 GHz.
The largest common-mode reflection sits at the top of the sweep at every corner. The block's own
schematic without wiring reads a least mu of 0.939 at typical near 30 GHz (the stability bench on
`design/darlington_amp/darlington_amp.spice` at typical, bench of commit af4a147), so the wiring capacitance of the layout is part of this margin. The tail form
must meet the same rows.

### What the extraction leaves out

Magic gives no resistance to the wires of an npn13G2 terminal. It ties every such terminal to its
net's labelled node, so the track between the label and each HBT is not in the extracted netlist.
With the labels at the centre of the HBT terminals the hidden part is a track of up to 60 um on
each side. By hand, with 88 mohm per square of the 1 um Metal2 track and the stub vias, it comes to
1.9 to 7.7 ohm for each Q1 or Q2 terminal. A study run outside CI put those values into the
extracted netlist of the run above, unit by unit, and ran the sp, noise and dc benches again:

| figure | corner | as extracted | with the hidden wiring |
| --- | --- | --- | --- |
| least Sdd21, dB | slow_hot | 14.25 | 14.02 |
| largest Sdd11, dB | slow_hot | -11.91 | -11.52 |
| largest Sdd22, dB | slow_hot | -10.20 | -10.14 |
| NF at 5 GHz, dB | slow_hot | 4.44 | 4.64 |
| largest port DC current, uA | typical | 2.44 | 8.74 |

Every row stays met, but the signed-off figures are optimistic by about these amounts. No pending
row is kept for it, because no sign-off item fails, and `signoff`'s rules say that a pending row
under which nothing fails must be removed. The row `emitter_difference` stands in for the failure that the old layout showed,
an emitter path charged to one half only.

The review estimates that the trim DAC adds about 0.1 V to the largest VCE at an end code, which
would bring slow_cold to about 1.45 V, and the supply leaves 1.36 mA at fast_hot for the DAC and
its level shifters. The VCE budget no longer holds the DAC, so the calibration part must recover
it (RLB shorter, or the DAC's standing current carved out of Q1's sink as in row G1 of the second
review). The sizer's VCE check at codes 0, 32 and 63 has to hold it once the DAC exists.

## Equation model

`lewtrim predict` computes the block from a hybrid-pi model of the half circuit with the device
values of `char/tables`, the kit's resistor and capacitor models and the bias found by equations.
With `--parasitics` it adds the extracted capacitors and the wire resistance in series with each
device terminal (`lib/lewtrim/wires.tcl`). A net whose terminals share their path, such as the tap
from Q1's collectors along the spine to RLA, RLB, RF1 and CB, gets a trunk as long as the nearest
terminal's path and an arm for the rest of each path. The sizer bench of sign-off compares the
model with ngspice on the extracted netlist at typical. In the `signoff run` named above the
largest differences were 0.07 dB in Sdd21 and 1.01 dB in Sdd11 over 1 to 10 GHz, and 0.33 dB in
NF at 5 GHz, against 1.5 dB for each row. The Sdd11 difference is largest at 1 GHz, where Sdd11 is
-28 dB and 1.1 dB stands for about 1 ohm of input resistance. The model reads NF low because it
has no element for the VBIC card's parasitic base resistance rbp, and the tabulated rb gives about
30% less base noise than ngspice's rbx and rbi.

## Tail form

The gain row is out of reach by sizing the self-biased halves (`doc/sizing.md`), so the tool also
writes, models, checks, sizes and lays out a second form of the block, `bias tail`. The committed
block stays in the self-biased form until the tail block's sign-off fits in CI.

| device | connection | role |
| --- | --- | --- |
| RE | `e2p_k` and `e2n_k` to the shared tail node `s`, one for each Q2 unit | emitter degeneration; `s` is a virtual ground for the differential signal |
| MT | `s` to vss, repeated sg13_hv_nmos units | tail sink, which sets the sum of both Q2 currents |
| MREF | `ibias`, diode-connected | reference of every sink |
| MB | `b2p` and `b2n` to vss, gate on `ibias` | Q1's emitter sink, as before but mirrored from the pin |
| CN | `outn` to `b2p` and `outp` to `b2n`, cap_cmim | cross-coupled neutralisation of Q2's collector-base capacitance |
| MP | vdd to `tp` and `tn`, sg13_hv_pmos, gate on `pbias` (optional) | current source into the tap, which lets RLA grow |
| MPREF, MPFEED | `pbias` diode to vdd, fed from `ibias` by an nmos of MREF's size | reference of the pmos sources |

Q2 may grow to about twice its emitter count, with RE of the half near 0.2 ohm. CN must stay at or
below Q2's collector-base capacitance, which the sizer holds as a hard row (`cn_over_cbc`). Q2's
Cbc there is the sum of VBIC's intrinsic and extrinsic base-collector junctions at the operating
point and the card's constant overlap (2.95 fF per Nx=5 unit). For the ten Nx=5 units of the tail
trial at typical, the equation model gives 89.2 fF and ngspice's operating point 89.3 fF (test
`model-tail-cbc`, commit 044298d).

The sinks of the tail form take their reference from a seventh pin, `ibias`, which the chip's bias
generator drives. That generator must meet the following requirement.

| item | requirement |
| --- | --- |
| current into `ibias` at 27 C | 200 uA |
| temperature law | 200 uA times (T / 300.15 K) to the power 0.35, which is 183.1 uA at -40 C and 220.8 uA at 125 C |
| tolerance | +/-3% about the law, process and supply included |
| source | a current into the pin from the 3.3 V supply; the pin sits at MREF's gate-source voltage |

The tilt is a stated requirement of the generator and not a choice of the bench. It is the PTAT part
that the gain closure study found worth about 0.7 dB, and a flat current could not meet Sdd11 at
slow_hot and Sdd22 at fast_cold together in the second review. `benches/ibias.inc` is the one
description of this law. `lewtrim check`, `lewtrim size`, the tests' bench decks and the sign-off
benches (`benches/scaled.tcl`) include it for any cell with an `ibias` pin and run each bench at
0.97, 1 and 1.03 times the law, keeping the worst figure of the three for every row (the search
runs its stability bench at nominal only). The current is drawn from vdd, so the supply current
includes it, and the supply row therefore holds at +3%. The trim DAC's full scale (0.66 mA) will
be carved out of MB, so that MB plus the DAC is the sizing's MB and the supply is unchanged at
code 32.

The tail form sits higher than the self-biased block, because the Q2 current no longer sets the
drop across RLA. A source of another block held at a fixed level drives current into or out of the
inputs. `lewtrim check --input-level 1.9` holds the inputs of a tail-form sizing at 1.9 V, and the
tail trial of `tests/cases/write_tail.tcl` then fails (tool as in commit 51a42ad) both the port current row (up to 0.76 mA through
a port) and the VCE row (1.47 V at fast_cold). The transimpedance front end of the next release
must therefore shift its output level to the block's own input common mode, which `lewtrim size`
prints for its pick.

## Not built yet

The calibration, p1db, scikit-rf and Verilog-A benches do not exist yet, so those rows are not
measured. Of the faults of the specification only "both shunt feedback resistors halved" is
planted, as two `[[fault]]` entries of `signoff/darlington_amp.toml` with the patch
`tests/faults/halved_feedback.patch`. With it Sdd22 fails at fast_cold, -8.71 dB after RC extraction
(`signoff run --only faults` on this commit's working tree, 2026-12-23), which
`halved_feedback_match` catches. `halved_feedback_gain` catches nothing while
the gain row is pending (14.42 dB without the fault and 12.52 dB with it at slow_hot), and it is
listed as pending. The current density in the wide load
resistors (about 1 mA per um of width in RLA, by hand from the typical current) was not checked
against the kit's rating, which was not available here in text form.
