# darlington_amp

`darlington_amp` is a fully differential, DC-coupled Darlington feedback amplifier for a 3.3 V
supply and 100 ohm differential ports. The output stages of its two halves return through their
emitter resistors to one shared tail sink. The sinks take their gate from a mirror of the reference
current that the chip's bias generator drives into a seventh pin, `ibias`, and the tail sink runs in
triode. The block in the repository (`design/darlington_amp/sizing.tcl`) is this tail form as
`lewtrim size` sized it on the wiring of its own RC extraction. It is the result of the third
attempt in *Sizing of darlington_amp* (The tail form drawn and re-sized), the same as the study file
`design/darlington_amp/study/u2_result.tcl`. `lewtrim write` turns the sizing into the netlist,
schematic and symbol, and the layout script reads the netlist. The tail block replaced the
self-biased block, which is described near the end of this page. Every row of the specification that
the block does not meet stands in `signoff/pending`.

## Circuit

In each half, Q1 drives Q2 as a Darlington pair. The feedback is taken from the tap `t` between the
two load resistors, not from the output. The feedback network then carries only Q1's base
current, so the input settles close to `t` and Q2's collector-emitter voltage is
VBE1 + VBE2 less the drop across RLB. RLB is sized so that this stays under 1.4 V at slow_cold while
Q2's collector-base voltage stays positive at fast_hot.

Each Q2 unit returns through its own RE to the tail node `s`, which the tail sink units MT hold. For
the differential signal `s` is a virtual ground, so each half sees only its own RE. The tail sets
the sum of the two Q2 currents and MB sets Q1's emitter current. MB mirrors MREF on `ibias`. MT
shares MREF's gate but runs in triode, with `s` at 0.20 V, so the tail current follows vdd and the
load resistors' corner more than the reference. CN couples each output to the other half's `b2` and
cancels part of Q2's collector-base capacitance. The sizer holds CN at or below that capacitance as
a hard row (`cn_over_cbc`), because for a common-mode signal a cross-coupled capacitor adds to Q2's
Cbc (*Sizing of darlington_amp*, Which levers moved which rows in the tail form).

| device | connection | size | typical value |
| --- | --- | --- | --- |
| Q1 | base `inp`, collector `tp`, emitter `b2p` | 6 units of npn13G2 Nx=2 | 2.01 mA |
| Q2 | base `b2p`, collector `outp`, emitter `e2p_1` to `e2p_6` | 6 units of npn13G2 Nx=4 | 8.89 mA |
| RE | `e2p_k` to `s`, one for each Q2 unit | 6 x rppd 166.665 x 0.51 um | 1.22 ohm each, 0.20 ohm for the half |
| MB | `b2p` to vss, gate on `ibias` | sg13_hv_nmos 100/0.5 um, 20 fingers | 2.00 mA, ten times the reference |
| RLA | vdd to `tp` | rppd 12 x 5.93 um | 134 ohm |
| RLB | `tp` to `outp` | rppd 12 x 2.2 um | 53.5 ohm |
| RF1 | `tp` to `fp` | rppd 2 x 0.5 um | 99.6 ohm |
| RF2 | `fp` to `inp` | rppd 2 x 0.5 um | 99.6 ohm |
| CB | across RF2 | cap_cmim 4.08 x 3 um | 18.9 fF |
| CN | `outn` to `b2p` | cap_cmim 5.5 x 5 um | 42.1 fF, against 43.0 fF of Q2's Cbc |
| MREF | `ibias`, diode-connected, shared | sg13_hv_nmos 10/0.5 um, 2 fingers | 200 uA |
| MT | `s` to vss, gate on `ibias`, shared | 4 units of sg13_hv_nmos 311.95/0.5 um, 50 fingers each | 17.8 mA for both halves, `s` at 0.20 V |

The typical values are the equation model's at the typical corner on the schematic, without
wiring (`lewtrim predict` with no options). The currents, the tail node's level and Q2's Cbc are
those it prints, and the resistances and capacitances are the kit's models as the model reads them.
The n half is the same with `inn`, `tn`, `b2n`, `e2n_k`, `fn` and `outn`, and its CN runs from
`outp` to `b2n`. Every Q1 and Q2 unit is its own instance, both in the netlist and in the layout, so
a Monte Carlo run draws the same mismatch for the schematic as for the layout.

Each Q2 unit has its own emitter net and its own share of RE, placed beside the unit in the layout,
so no emitter current runs along a shared track before its resistor. The first layout of the
self-biased block collected the emitters on one track and lost most of its gain there (Self-biased
block, below).

## Ports

| pin | direction | description |
| --- | --- | --- |
| inp, inn | input | differential input, DC level set by the block |
| outp, outn | output | differential output, DC level set by the block |
| ibias | input | reference current from the chip's bias generator (Bias generator, below) |
| vdd | supply | 3.3 V +/- 5 % |
| vss | ground | 0 V, also the substrate |

The block is a macro of 224.36 by 313.45 um with a prBoundary around it, and every pin sits on its
edge (x from the centre line, y from the top edge, in um, from `lef/darlington_amp.lef`):

| pin | edge | layer | place |
| --- | --- | --- | --- |
| inp, inn | top | Metal4 | x -34.25 to -32.25 and 32.25 to 34.25, 2.06 deep |
| outp, outn | bottom | TopMetal2 | x -36.6 to -34.1 and 34.1 to 36.6, the lead from y -179.46 down to the edge |
| vdd | top | TopMetal1 | strap across the whole edge, 6 um |
| vss | bottom | TopMetal1 | strap across the whole edge, 6 um |
| ibias | right | Metal4 | y -269.3 to -267.3 |

Each pair is mirrored about the centre line. The left edge is kept free for the trim pins
(`trim[5:0]` and `vdd_lv`), with Metal4 and Metal5 free within 16.5 um of it. The LEF puts no
obstruction over a pin on its own layer, so each pin is reached on its layer from outside.

The open-port levels that the dc bench printed at nominal ibias in the run of record (Figures,
below) are 1.685 V (slow_hot) to 1.991 V (fast_cold) at the inputs and 1.160 V (slow_hot) to
1.534 V (fast_cold) at the outputs, with 1.847 V and 1.355 V at typical. The input level moves by
about 0.3 V over the corners, so a source that drives the block DC-coupled must present the
block's own level. Every bench therefore runs an operating point with the ports open first, then
holds both inputs at the mean of the open `inp` and `inn` levels and both outputs at the mean of
`outp` and `outn`. Using one level for each pair matters. A source that copied each port's own open
level would hold the block's offset as a differential voltage and hide it. The benches print the
differential source voltages and the port DC currents. Two rows of our own hold them in sign-off:
`source_differential_dc` (the input source's differential voltage, which must be zero) and
`port_dc_current` (at most 10 uA into any port).

The tail form sits higher than the self-biased block, because the Q2 current no longer sets the
drop across RLA. A source of another block held at a fixed level drives current into or out of the
inputs. `lewtrim check --input-level 1.9` holds the inputs of a tail-form sizing at 1.9 V, and the
tail trial of `tests/cases/write_tail.tcl` then fails (tool as in commit 51a42ad) both the port
current row (up to 0.76 mA through a port) and the VCE row (1.47 V at fast_cold). These figures are
the trial's, not the committed sizing's. The transimpedance front end of the next release must
shift its output level to the block's own input common mode, which `lewtrim size` prints for its
pick.

## Bias generator

The sinks take their reference from `ibias`, which the chip's bias generator drives. That generator
must meet the following requirement.

| item | requirement |
| --- | --- |
| current into `ibias` at 27 C | 200 uA |
| temperature law | 200 uA times (T / 300.15 K) to the power 0.35, which is 183.1 uA at -40 C and 220.8 uA at 125 C |
| tolerance | +/-3% about the law, process and supply included |
| source | a current into the pin from the 3.3 V supply; the pin sits at MREF's gate-source voltage |

The tilt is a stated requirement of the generator and not a choice of the bench. The law was set for
the gain-closure study's candidate, which needed the tilt. The committed block's tail sink runs in
triode, so its figures depend far less on the tilt. `benches/ibias.inc` is the one description of
this law. `lewtrim check`, `lewtrim size`, the tests' bench decks and the sign-off benches
(`benches/scaled.tcl`) include it for any cell with an `ibias` pin and run each bench at 0.97, 1 and
1.03 times the law, keeping the worst figure of the three for every row (the search runs its
stability bench at nominal only). The current is drawn from vdd, so the supply current includes it,
and the supply row therefore holds at +3%. The trim DAC's full scale (0.66 mA) will be carved out of
MB, so that MB plus the DAC is the sizing's MB and the supply is unchanged at code 32.

## Layout

The layout is drawn by `layout/darlington_amp_tail.tcl`, which the Makefile picks for a netlist
with tail sink units (`XMT_k`). It reads every size and unit count from the netlist at build time.
The procedures that any cell's layout needs (netlist reading, device templates, rows with dummies,
wires and via arrays, guard rings, labels and the short check) are in `layout/cells.tcl`, which the
self-biased layout shares. The npn13G2 cells are the kit's KLayout PCells, written by
`layout/npn13g2_cells.py` and read into Magic as read-only GDS. The other devices come from Magic's
IHP generators, and `layout/add_extblock.py` adds the EXTBlock layer that Magic leaves out of rppd.

The block is three cores, each in its own guard ring: the resistor core at the top, the HBT core
in the middle and the bias core at the bottom. Each tail sink unit is one diffusion of 50
fingers, whose middle lies more than 20 um from the ring, while every part of N+ Activ must lie
within 20 um of a substrate tie (LU.b). A tie strip therefore runs across the bias core just
above the tail sinks, from one side of the ring to the other: Activ in pSD with contacts under
Metal1, split where each sink's gate stub crosses it and joined over the stub by a Metal2 jumper.
It carries no DC.

| group | core | arrangement |
| --- | --- | --- |
| `rl_array` | resistor | RLAP RLBP RLBN RLAN between end dummies, each RLB beside its own RLA so the tap between them stays short |
| `rf_array` | resistor | RF1P RF2N RF2P RF1N between end dummies, CBP and CBN mirrored at its ends |
| `q1_array` | HBT | Q1 of both halves in one row, P N N P order repeated, a dummy at each end, its bases and emitters facing a channel of their own |
| `q2_array` | HBT | Q2 in two rows turned towards each other, each row in common-centroid order and the lower one with the halves exchanged, so every column holds one unit of each half; bases and collectors share the channel between the rows |
| `re_array` | HBT | each Q2 unit's RE as a column of segments on the row's outer side, its tail-node bars running onto an 11 um Metal2 tail track beyond the column |
| `cn_array` | HBT | CNP over the upper Q2 row and CNN under the lower one beside the shared channel, a half turn apart, so the pair is symmetric through the channel's centre |
| `mb_array` | bias | MBP, MREF and MBN in one row |
| `mt_array` | bias | the four tail sink units in the row below, under the tie strip |

Rows are joined through channels of Metal2 tracks. The nets of one half that go from one channel to
another (`inp`, `outp`, `b2p` and `tp`) rise on spines just left of the centre line, and those of
half n on the mirrored spines to the right, with at least 1 um between spines. The output and tap
spines and their tracks in the resistor channels and between the Q2 rows run on TopMetal1, the
others on Metal4. The spines
keep off every other net's Metal3 along their whole length, because a spine over the emitter straps
of an RE column coupled 13 fF to one emitter. Shared nets that leave their core, such as the tail
node `s`, use Metal3 risers outside the rings, 11 um wide for `s`. The dummies are tied sideways to
their ring, so the HBT channels carry no ground track.

The npn13G2 cell has its collector bar on one side and its base bar on the other, so each Q2
unit brings its collector to the base side on two Metal3 risers at the ends of the bar, over the
emitter plate, and its emitter leaves the other way on a strap between them. The units of the two
rows stand at the same x, so the lower row sets its risers 1.3 um in from the bar's ends and its
base stub to the other side of the middle, which keeps the stubs of the two rows apart in the
channel. The channel's tracks run b2p, outn, outp, b2n from top to bottom, so each base track lies
beside the other half's collector track, where their coupling adds to CN.

Each Q2 emitter leaves its plate through a Via2 array onto the Metal3 strap, which runs on over the
unit's RE column. The segments of a column face each other in pairs, so every other contact row is
an emitter row with Via1 and Via2 arrays up to the strap, and the tail rows join Metal1 bars down
both sides of the column, which run onto the tail track. Via1 arrays are kept to three rows,
because larger arrays need wider spacing (V1.b1). The committed wiring table
(`design/darlington_amp/wiring.tcl`, written by `lewtrim wiring` from the extraction of this
layout) gives 0.296 ohm between the label of `e2p_1` and its RE, against the unit's RE of 1.22 ohm.

RC extraction ties every npn13G2 terminal of a net to the net's own node, which lies at its label.
The ports and the inner nets that join HBTs are therefore labelled on the track that joins the HBT
terminals, at the centre of those terminals. `vdd` is labelled on the centre line between the two
RLA, each Q2 emitter net on its emitter plate, `s` on the centre line of the lower tail track and
`ibias` on its track between the two MOS rows. The block covers 70326 um2 and was clean in DRC and
LVS in the run of record.

### Current density

Every track, via array and contact array on a DC path is drawn for the largest current of any
corner and ibias scale, and `make density` holds the layout to the kit's limits (*lewtrim-sizer*,
Current density). The kit qualifies those limits for 11 years at 105 C. The check applies them at
the hot corners' 125 C as they stand, and the lifetime at a continuous 125 C is left to the
product's mission profile. The supply enters on a 6 um TopMetal1 strap along the top edge, and
each RLA rises to it on a Metal2 strap of its own with a via stack. The ground return leaves on a
6 um TopMetal1 strap along the bottom edge, and every transistor's vss track is a piece of its own
with a via stack up to TopMetal1 rails that join that strap, so no piece carries another
transistor's current. The outputs and the taps run on TopMetal1, which carries 15 mA/um far
above the substrate, and the tail node on 11 um of Metal2 and Metal3. The rppd heads bind first.
The kit's generator draws one contact row a head, because Rppd.c fixes the contacts 0.2 um from
the SalBlock, and at 12 um that row holds 35 cuts, 10.5 mA, against RLA's 12.6 mA. RLA and RLB
are therefore 16 and 14 um wide, their lengths scaled to keep each resistance, and RLB's heads get
two rows of Via1 of our own.

The path file lists 609 elements, and `lewtrim density` adds the 20 rppd bodies. Where alike
elements share one instance's current, such as the two collector risers of a Q2 unit or the
segments of an RE column, the file lists one of them at its size divided by its share, which its
description names. Every largest current is at fast_hot and +3% ibias. The three smallest margins
(`make density` on the committed block and its wiring table, 2026-12-24) are the tap track in the
Q1 channel (Metal2, 6.6 um, 12.85 of 13.2 mA, 97%), the tail tracks and risers (Metal2 and Metal3,
11 um, 21.17 of 22 mA, 96%) and the b2 tracks (Metal2, 1.2 um, 2.28 of 2.4 mA, 95%). The RLA heads
carry 12.85 of 14.1 mA (91%). The Q1-channel tap track carries only Q1's current in fact, about
2.7 mA, but the file can name only the net or one instance, so it is drawn for the net's whole
current.

## Figures

The figures below come from `signoff run signoff/darlington_amp.toml` (signoff 1.6c) on the
working tree that added the bias core's tie strip, on 2026-12-25, on the netlist extracted
with wire resistance and capacitance (`parasitics = "rc"`). This page calls it the run of record.
Every bench ran at 0.97, 1 and 1.03 times the ibias law, and each row's figure is the worst of the
three. Lock, LEF, the rebuilt views, LVS, DRC and extraction passed. The spec check failed only on
the pending rows `sdd21_min`, `offset_calibrated`, `skrf_agreement` and `model_gain_error`, and the
faults check only on the pending `halved_feedback_gain`, so the verdict was SIGNOFF OPEN.

| figure | limit | typical | typical_cold | typical_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| least Sdd21, dB | at least 18 | 15.83 | 16.49 | 14.81 | 16.02 | 14.19 | 16.86 | 15.31 |
| flatness, +/- dB | at most 1.5 | 0.30 | 0.25 | 0.43 | 0.36 | 0.60 | 0.15 | 0.29 |
| largest Sdd11, dB | at most -10 | -17.48 | -18.96 | -14.29 | -16.75 | -11.68 | -14.44 | -17.03 |
| largest Sdd22, dB | at most -10 | -13.49 | -12.60 | -13.68 | -13.16 | -12.36 | -10.45 | -13.46 |
| NF at 5 GHz, dB | at most 5 | 3.62 | 2.92 | 4.59 | 3.20 | 4.86 | 2.66 | 4.34 |
| supply current, mA | at most 30 | 21.97 | 20.58 | 23.77 | 19.05 | 21.87 | 22.15 | 25.83 |
| largest VCE, V | at most 1.4 | 1.14 | 1.29 | 0.92 | 1.31 | 0.96 | 1.28 | 0.90 |
| phase imbalance at 10 GHz, deg (stretch) | at most 3 | 0.19 | 0.25 | 0.11 | 0.18 | 0.03 | 0.31 | 0.18 |
| largest port DC current, uA (own row) | at most 10 | 0.47 | 0.48 | 0.48 | 0.43 | 0.45 | 0.54 | 0.53 |
| Q2 emitter difference, mV (own row) | at most 3 | 0.24 | 0.22 | 0.27 | 0.21 | 0.24 | 0.24 | 0.29 |

The rows are held at 3.3 V +/- 5 %. At 3.3 V +/- 10 % the VCE row fails at slow_cold and the low
supply, and Sdd22 fails at fast_cold and the high supply, because the tail current follows vdd.
These supply figures come from runs of the benches on the RC extraction of the block at commit
fd80373, each corner the worst of the three ibias scales. Sign-off runs at 3.3 V only.

Every binding row that the benches measure is met at every corner except the gain, which is short
at every corner and worst at slow_hot. The redraw for current density cost 0.39 dB there (14.19 dB
against 14.58 dB before it) and brought Sdd22 at fast_cold from -12.21 to -10.45 dB.
*Sizing of darlington_amp* shows why the row is out of reach by sizing on either circuit, and what
the redrawn layout's wiring allows. The untrimmed input-referred offset sigma over 40 samples at
typical was 3.31 mV, against the stretch row's 2 mV. The area, 70326 um2, meets its
stretch row. The sizer bench's differences are 0.27 dB (gain), 1.00 dB (Sdd11) and
0.40 dB (NF).

### Stability

Our own stability rows come from `benches/stability.sp`. The ports are held at the block's own
levels through 50 ohm. mu is the Edwards-Sinsky factor of the differential two-port and the
common-mode reflection the larger of |Scc11| and |Scc22|, both over 0.1 to 200 GHz. The sweep's
decade grid has no point at 200 GHz (199.5 GHz, then 211.3 GHz), so the sweep runs to the point past
it and both figures at the band's edge are read by interpolation in log frequency between the two.
The step is 5 mV differential. Its residual is read 19 to 20 ns after the edge against the DC final
value, and its ringing ratio is that departure over the largest one 0.5 to 1.5 ns after the edge.
The window is that long because the step response has a monotonic tail of about 5 ns from the
HBTs' self-heating, which a 3 to 4 ns window read on the self-biased block as a 2.8% residual. The
figures below are from the run of record.

| figure | limit | typical | typical_cold | typical_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| least mu, 0.1 to 200 GHz | at least 1 | 1.046 | 1.045 | 1.047 | 1.047 | 1.049 | 1.044 | 1.046 |
| largest CM reflection, dB | at most 0 | -0.95 | -0.99 | -0.90 | -0.97 | -0.87 | -1.01 | -0.93 |
| step residual, % | at most 1 | 0.104 | 0.144 | 0.056 | 0.139 | 0.059 | 0.151 | 0.053 |
| step ringing ratio | at most 1 | 0.030 | 0.032 | 0.048 | 0.032 | 0.046 | 0.032 | 0.050 |

Every row is met at every corner. mu is closest to its limit at fast_cold, 0.044 above it, where the
layout before the redraw had 0.122. None of the 231 decks of the run of record needed the
runner's gmin ladder (*lewtrim-sizer*, Sign-off): each ran under its first gmin, 1e-14 S.

### Power-up

The power-up bench (`benches/powerup.sp`, judged by `benches/powerup.tcl`) finds the operating
point of the dc bench, then starts the block from an all-zero state with `uic`. vdd, the ibias
generator and the port levels rise from 0 over 100 ns and are held for 100 ns, twenty times the
HBTs' self-heating time constant of about 5 ns. At the end every node of the extracted netlist that
has a DC path to a port, the device models' internal nodes included, is compared with the
operating point, and our own row `powerup_error` holds the largest difference to 1 mV. A pair, tail
or feedback loop with a second DC state would end the ramp in it and read hundreds of mV off (a
latch stand-in reads 1000 mV in `tests/powerup.test`).

In the run of record the extraction leaves 252 unconnected pieces of metal in the block's netlist, which
reach nothing but coupling capacitors and the extraction's 1e15 ohm ties to ground. Their level at
the operating point is the ties' 0 V, while the ramp charges them to 0.78 to 0.92 V through their capacitors,
and a piece of 0.24 fF on a 1e15 ohm tie keeps its charge for about 0.24 s. They are counted (`powerup_floating_nets`) and left out. The largest
difference over all nodes, these pieces included, is printed as `powerup_all_mv`. The figures
below are from the run of record, each the worst of the three ibias scales.

| figure | limit | typical | typical_cold | typical_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| largest difference at the end of power-up, uV | at most 1000 | 1.5 | 2.5 | 1.0 | 76.2 | 0.7 | 3.4 | 1.3 |

4723 nodes were judged in each run. The largest differences sit on internal collector and thermal
nodes of Q2 units, whose self-heating has almost settled. One run of the deck at slow_hot took 3.8
and 4.7 CPU s in two repeats pinned to one core (2026-12-24), so the 21 runs of a sign-off take
under 2 CPU minutes.

### What the extraction leaves out

Magic gives no resistance to the wires of an npn13G2 terminal, which signoff notes in the
extraction step of the run of record. It ties every such terminal to its net's labelled node, so
the track between the label and each HBT is not in the extracted netlist. The study below was run
outside CI on the self-biased block, on the extraction of the `signoff run` on commit 80eb216, and
has not been repeated on the tail block. With the labels at the centre of the HBT terminals, the
hidden part of that layout was a track of up to 60 um on each side. By hand, with 88 mohm per
square of the 1 um Metal2 track and the stub vias, it came to 1.9 to 7.7 ohm for each Q1 or Q2
terminal. The study put those values into the extracted netlist, unit by unit, and ran the sp,
noise and dc benches again:

| figure | corner | as extracted | with the hidden wiring |
| --- | --- | --- | --- |
| least Sdd21, dB | slow_hot | 14.25 | 14.02 |
| largest Sdd11, dB | slow_hot | -11.91 | -11.52 |
| largest Sdd22, dB | slow_hot | -10.20 | -10.14 |
| NF at 5 GHz, dB | slow_hot | 4.44 | 4.64 |
| largest port DC current, uA | typical | 2.44 | 8.74 |

On the self-biased block every row stayed met, and the signed-off figures were optimistic by about
these amounts. The hidden tracks of the tail layout have not been worked out, so the size of this
error on the committed block is not known. No pending row is kept for it, because no sign-off item
fails, and `signoff`'s rules say that a pending row under which nothing fails must be removed. The
row `emitter_difference` stands in for the failure that the first self-biased layout showed, an
emitter path charged to one half only.

## Equation model

`lewtrim predict` computes the block from a hybrid-pi model of the half circuit with the device
values of `char/tables`, the kit's resistor and capacitor models and the bias found by equations.
Each HBT stage follows the VBIC card in three ways:

- gm comes from VBIC's normalised base charge qb = (q1 + sqrt(q1^2 + 4 q2)) / 2 with q1 included.
  The classic knee, which takes q1 as 1, read Q2's gm about 1% low.
- The base resistance is split into rbx and rbi, with the parasitic base-collector junction (cjep)
  at the node between them.
- The collector resistance is rcx plus rci.

With `--parasitics` the model adds the extracted capacitors and the wire resistance of each device
terminal (`lib/lewtrim/wires.tcl`). A net whose terminals share their paths (the tap, the input,
the output and `b2`) is given as the exact reduction of its wiring to the resistances between its
terminals and its main node, called links, in place of the trunk and arms of earlier versions. The
wiring table carries the same links as `link.NET.A.B` entries, which the sizer inserts.

The sizer bench of sign-off compares the model with ngspice on the extracted netlist at typical, at
each ibias scale. In the run of record the largest differences were 0.27 dB in Sdd21 and 1.00 dB in
Sdd11 over 1 to 10 GHz, and 0.40 dB in NF at 5 GHz, each against the specification's 1.5 dB. On the
tail block's first sign-off, before the changes above, the Sdd11 difference was 3.59 dB (*Sizing of
darlington_amp*, The tail form drawn and re-sized). Sdd11 sits near -28 dB at typical, where 1 dB
stands for about 0.4 ohm of input resistance, and the remaining difference is largest around 3 GHz.
The model reads NF low: `lewtrim predict --parasitics` on the extracted netlist of the sign-off
before the redraw gave 3.26 dB at typical, where the noise bench read 3.63 dB at nominal ibias.

## Tail form

The gain row is out of reach by sizing the self-biased halves (*Sizing of darlington_amp*, Three
attempts at the gain row), so the tool also writes, models, checks, sizes and lays out a second
form of the block, `bias tail`. The committed block is of this form. The form also allows pmos
current sources into the taps, which the committed sizing does not use (`mp none`) and the layout
does not draw, so `lewtrim size` picks them only with `--undrawn`.

| device | connection | role |
| --- | --- | --- |
| MP | vdd to `tp` and `tn`, sg13_hv_pmos, gate on `pbias` | current source into the tap, which lets RLA grow |
| MPREF, MPFEED | `pbias` diode to vdd, fed from `ibias` by an nmos of MREF's size | reference of the pmos sources |

Q2's Cbc in the model is the sum of VBIC's intrinsic and extrinsic base-collector junctions at the
operating point and the card's constant overlap. The test `model-tail-cbc` holds it within 2% of
ngspice's operating point for the tail trial `tests/cases/tail_start.tcl` (ten Nx=5 units of Q2 a
half). At commit 044298d the two read 89.2 fF and 89.3 fF at typical.

## Self-biased block

The committed block was the self-biased form (`bias self`) until commit eebb5f7. Its sizing is
kept as the test input `tests/cases/self_block.tcl`, with its spec `specs/darlington_amp.tcl`, and
its sizing history is in *Sizing of darlington_amp*. Each half drew (VDD - V(t))/RLA through its
own load, which grows by about a fifth from typical to fast_hot. Q2 had five Nx=5 units with their
RE to vss, Q1's sink mirrored a reference that RREF set from vdd, and the block had six pins,
without `ibias`.

Its last sign-off, `signoff run signoff/darlington_amp.toml` on commit 80eb216 on 2026-12-23 with
RC extraction, met every binding row but the gain. At slow_hot it read 14.25 dB of least Sdd21,
-11.91 dB of Sdd11 and -10.20 dB of Sdd22, its supply was 28.64 mA at fast_hot, and the untrimmed
offset sigma was 3.62 mV at typical. The full table is in *Sizing of darlington_amp*, The
self-biased block as sized. Its stability rows were met at every corner (least mu 1.068 at
fast_cold) in a run of `signoff sim -j 2 signoff/darlington_amp.toml stability` with the bench of
commit 5cb115c, which read up to 199.5 GHz.

### Layout of the self-biased block

`layout/darlington_amp.tcl` draws the self-biased form, and the Makefile picks it for a netlist
without tail sink units. It has one Q2 row, turned over so that its bases face Q1's emitters in one
channel, with each unit's RE as a column of 10 x 10 um segments under it, and one MOS row of MBP,
MREF and MBN. Q2 had an odd count of units per half (5), so its row could not be exactly
common-centroid, and the centroids of the two halves lay 0.2 unit pitches apart. The block covered
26059 um2 in the run on commit 80eb216. The tail layout keeps three lessons of this one:

- The first layout collected the Q2 emitters on one Metal2 track of up to 144 um. Once wire
  resistance was extracted, that put about 14 ohm in series with an RE of 1 ohm and took the least
  Sdd21 at slow_hot to 5.0 dB, so each Q2 unit got its own emitter net and RE.
- A `vdd` label on the left riser gave the two halves different supply paths (8.2 and 7.4 ohm to
  RLA) and a 3.6 mV output offset. The label on the centre line took it to 0.3 mV.
- With only 0.25 um between the output spine and the input spine, Sdd22 at slow_hot was 0.65 dB
  worse and Sdd21 0.35 dB lower, so spines keep at least 1 um apart.

### Emitter path by hand

The emitter path of one Q2 unit of the self-biased layout, from the label on the emitter plate to
the emitter contacts of its ten RE segments, is worked out below with the sheet and via values of
the kit's Magic technology file (88 mohm per square on Metal3, 9 ohm per Via1 or Via2 cut).

| part | size | resistance |
| --- | --- | --- |
| plate, label to the neck | 3.4 um of Metal3, 1.36 um wide | 0.22 ohm |
| neck | 8.1 um of Metal3, 3 um wide | 0.24 ohm |
| strap over the column and 5 emitter rows | 2 um, then 5.4 um steps of 9.8 um wide Metal3; 72 Via2 and 72 Via1 cuts a row | 0.11 ohm |
| total | | 0.57 ohm |

The extraction of the run on commit 80eb216 gives 0.567 ohm (`lewtrim wiring`, XREP_1.e2p_1).
Against that unit's RE of 2.0 ohm the wiring added 28%, which the sizer and the equation model
both carry. The path has not been worked out by hand for the tail layout.

## Not built yet

The calibration, p1db, scikit-rf and Verilog-A benches do not exist yet, so those rows are not
measured. Of the faults of the specification only "both shunt feedback resistors halved" is
planted from the specification, as two `[[fault]]` entries of `signoff/darlington_amp.toml` with the patch
`tests/faults/halved_feedback.patch`, which halves RF1 and RF2 of each half. In the run of record,
`halved_feedback_match` caught the fault: Sdd22 failed at four corners, worst at fast_cold with
-6.93 dB against the clean block's -10.45 dB. `halved_feedback_gain` catches nothing while the gain
row is pending (the least Sdd21 at slow_hot falls from 14.19 dB to 12.45 dB with the fault), and it
is listed as pending. A third entry of our own, `narrow_output_track`, draws the output tracks
between the Q2 rows on 1 um of Metal2 (`tests/faults/narrow_output_track.patch`), and `make density`
caught it in the run of record.

The review estimates that the trim DAC adds about 0.1 V to the largest VCE at an end code. The
largest VCE of the tail block is 1.31 V at slow_cold, so that estimate stays under the 1.4 V row,
by less than before the redraw (1.23 V).
The sizer's VCE check at codes 0, 32 and 63 has to hold it once the DAC exists.

