# Sizing of darlington_amp

The hard part of this block is the gain at slow_hot. The specification asks for at least 18 dB of
Sdd21 from 1 to 10 GHz at every corner, with at most 30 mA from the supply at every corner, and the
two pull against each other. A self-biased half draws (VDD - V(t))/RLA, so the current is largest
at fast_hot, where the resistors are low and VBE is small, while the gain is least at slow_hot,
where the transit time is longest. The match, noise and VCE rows then fence in what is left. This
page records how the block was sized, which levers moved which rows, and why the gain row is still
short. It is listed in `signoff/pending` as out of reach by sizing, with its best figure.

## How lewtrim size works

`lewtrim size` sizes the block from a block spec (`specs/darlington_amp_tail.tcl` for the
committed tail form, `specs/darlington_amp.tcl` for the self-biased one) in four stages, and every
figure that decides comes from ngspice. A candidate is written with `lewtrim write`, the wiring of
`design/darlington_amp/wiring.tcl` is added to it, and the sp, dc, noise and stability benches run
at the corners each stage needs, one ngspice run per core. The wiring is each net's capacitance to
ground and each device terminal's series wire resistance from the net's own node, as the RC
extraction gives them. On a net whose terminals share parts of their paths, such as the tap, the
table gives the resistance left between each pair of terminals and the net's own node once every
other piece of the wiring is eliminated, and the sizer inserts that mesh (see the block page,
Equation model). Tables written before this took the shared part as one trunk resistor, which put
the feedback tap behind the load current's drop. RLA's branch from the vdd label is inserted too, because the two halves have their own
branches. The ground return of RE is shared by both halves and is left out.

| stage | what it sets | from |
| --- | --- | --- |
| a | Q1's emitter size and the sink current | NF at slow_hot, least current that clears it by 0.2 dB |
| b | RLB and the RLA/RLB split | VCE at slow_cold and typical_cold, Q2's VCB at fast_hot |
| c | unit counts of Q1 and Q2 | 40-sample Monte Carlo of the untrimmed offset at every corner |
| d | Q2's shape, CB's section, then lengths of RLA, RLB, RF1, RF2, RE and CB's width | Nelder-Mead on the score below |

The supply, VCE and Q2-VCB rows are always hard rows of the search, and so are our own stability
rows of sign-off (`stability_mu`, `cm_reflection`, `step_residual` and `step_ringing`) and CN
against Q2's collector-base capacitance (`cn_over_cbc`, tail form only). A candidate of the tail
form runs every bench at 0.97, 1 and 1.03 times the ibias law and is judged on the worst of the
three, so the supply row holds at +3%. Two rows are held tighter than sign-off holds them. The
supply is held 0.3 mA under its row, which the comparator's preamplifier may draw during
calibration (review row H4), and mu is held at 1.05 or more at every corner and scale (row H5).
Q2's VCB is held at or above 0 at every corner. A row that the start sizing meets at every corner is held as a hard row
for the rest of the search, because a met row that is missed again fails sign-off. Hard rows must also clear their
limits by a guard band (0.2 dB, 0.2 mA or 20 mV, none for mu, whose 1.05 is its band), since the search sees the wiring only through the
table of the last extraction. A row that the start clears by less than the guard band is held at
the start's own margin instead, and the start is kept when the search's pick scores no better.
Without this a start inside a guard band was scored infeasible, and the search returned the
candidate least inside its guard bands, which was 0.7 dB lower in gain. The score is the least margin of the rows still missed, less the
shortfalls of the others. The wiring table is written by `lewtrim wiring` from signoff's extracted
netlist, so sizing and layout are iterated: size, lay out, extract, write the table, size again.

Stage c cannot meet the only offset limit the specification gives, the stretch row of 2 mV input
sigma, so it keeps the start's counts and prints the miss. The trim DAC of the calibration part
must cover the resulting spread.

The search is bounded at 200 evaluations. On this machine (8 cores) on 2026-12-23, the second pass
from the first cut (`lewtrim size --start` with the pass-one sizing, tool as in commit 759aea3)
took 200 evaluations in 1 min 46 s with `--jobs 6`. The run from the hand study's start (tool as
in commit d6573b5) took 86 evaluations in 53 s with `--jobs 7`, where the simplex stopped on its
tolerance.

## The study

The first cut (`design/darlington_amp/first_cut.tcl`) was sized by hand. After extraction it gave
13.79 dB at slow_hot, Sdd11 of -6.49 dB and NF of 5.30 dB, with flatness, Sdd22, current and VCE met
(signoff run on commit 43cc1df). Two passes of `lewtrim size` from it met NF and left gain and match
about where they were (13.59 dB and -6.24 dB after extraction, in the signoff run on commit
759aea3). Its score then was the least margin plus a tenth of the other shortfalls, so with the gain
row 4 dB short the match row had little weight, and its Q2 shapes did not reach the region found
below. A hand study was run next, on extracted layouts, to learn what the circuit can reach. The
score, the Q2 shapes and the variable ranges were then changed to what this page describes.

Each study candidate is kept in `design/darlington_amp/study/` under its name, with its changes in
its first line, except c00_firstcut, which is `design/darlington_amp/first_cut.tcl`, and b3, which
is `design/darlington_amp/hand_study.tcl`. Every one was run on 2026-12-23 as `lewtrim write`, `make layout` and
`signoff sim signoff/darlington_amp.toml sp noise dc --corner slow_hot,fast_hot,slow_cold`, on the
extracted netlist unless marked sch (run with `--schematic`). The figures are at slow_hot, with the
supply current at fast_hot and the largest VCE at slow_cold.

| candidate | change from the first cut | Sdd21 | flat | Sdd11 | Sdd22 | NF | mA | VCE |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| c00_firstcut | none | 13.79 | 0.90 | -6.49 | -10.55 | 5.30 | 28.04 | 1.274 |
| s01_re1 | RE 1.3 to 0.98 ohm | 14.01 | 0.93 | -6.64 | -10.69 | 5.28 | 28.09 | 1.273 |
| s02_rf500 | RF 400 to 500 ohm | 14.18 | 1.00 | -5.41 | -9.48 | 5.11 | 28.04 | 1.275 |
| s03_rla125 | RLA 140 to 125 ohm | 14.09 | 0.93 | -6.53 | -10.68 | 5.28 | 31.17 | 1.208 |
| s04_mb1 | sink about 1 mA | 12.90 | 1.44 | -5.67 | -10.37 | 5.88 | 28.35 | 1.197 |
| s05_mb4 | sink about 4 mA | 13.61 | 0.65 | -6.32 | -10.37 | 4.99 | 27.80 | 1.409 |
| s06_q2_4x2 | Q2 4 x Nx=2 | 12.99 | 0.66 | -5.91 | -10.50 | 5.63 | 27.68 | 1.302 |
| s07_q2_6x3 | Q2 6 x Nx=3 | 13.96 | 1.31 | -6.58 | -9.33 | 5.05 | 28.36 | 1.252 |
| s08_q1_4x4 | Q1 4 x Nx=4 | 13.41 | 1.12 | -6.83 | -10.53 | 4.65 | 28.45 | 1.249 |
| s09_nocb | CB at its least size | 13.91 | 0.84 | -6.27 | -10.49 | 5.29 | 28.04 | 1.274 |
| s10_cb_rf2 | CB across RF2 | 13.79 | 0.90 | -6.38 | -10.59 | 5.30 | 28.04 | 1.274 |
| s11_rlb45 | RLB 61 to 45 ohm | 13.50 | 0.85 | -6.92 | -10.98 | 5.30 | 28.07 | 1.408 |
| s12_q2_4x5 | Q2 4 x Nx=5 | 14.00 | 1.40 | -6.69 | -9.23 | 5.00 | 28.44 | 1.247 |
| s15_mb_l05 | sink and reference at L 0.5 um | 13.98 | 0.80 | -6.66 | -10.11 | 5.30 | 28.05 | 1.269 |
| o13_m8 | equation-model search, Sdd11 at -8 dB | 14.82 | 1.12 | -7.18 | -9.42 | 4.62 | 29.51 | 1.228 |
| o22_m95 | same, Sdd11 at -9.5 dB | 14.41 | 1.21 | -8.08 | -9.89 | 4.27 | 29.33 | 1.275 |
| o21_nomatch | same, Sdd11 free, RF 1000 ohm | 15.92 | 1.71 | -3.31 | -6.27 | 3.72 | 29.33 | 1.229 |
| o31_m102 | same with wiring, Q2 5 x Nx=5 | 13.83 | 1.09 | -10.07 | -10.52 | 4.42 | 29.22 | 1.299 |
| o32_m102 | same with wiring, Q2 3 x Nx=9 | 13.90 | 1.20 | -10.07 | -10.38 | 4.38 | 29.50 | 1.264 |
| o33_m9 | same with wiring, Sdd11 at -9 dB | 14.21 | 0.98 | -9.07 | -10.54 | 4.63 | 29.51 | 1.268 |
| a2_o32_sch | o32, sch | 14.47 | 0.90 | -12.03 | -9.82 | 4.45 | 29.50 | 1.264 |
| a2_byp60_sch | o32 with a 60 x 60 um RE bypass, sch | 14.65 | 0.81 | -12.17 | -9.28 | 4.45 | 29.50 | 1.264 |
| a2_re3_byp60_sch | RE 3 ohm with the bypass, RF x 0.9, sch | 14.17 | 0.14 | -11.89 | -8.34 | 4.67 | 29.20 | 1.271 |
| a2_mbl05 | o32, sink at L 0.5 um | 14.11 | 1.10 | -10.22 | -9.69 | 4.36 | 29.50 | 1.265 |
| b3_mbl05_rf09 | a2_mbl05 with RLB 64 ohm, RF 112 + 138 ohm, CB 3 um | 13.86 | 1.00 | -11.40 | -10.24 | 4.48 | 29.51 | 1.285 |
| a3_diode10_rlb5_sch | o32 with the tracking diode, RLB 5 ohm, sch | 12.90 | 0.71 | -17.36 | -8.65 | 4.45 | 29.48 | 0.888 |
| a3_diode10_rlb5_rf15_sch | the same with RF x 1.5, sch | 14.10 | 0.95 | -10.83 | -7.85 | 4.01 | 29.47 | 0.889 |

The o candidates came from a local search on the equation model outside the tool, and were then
run like the others. With both tracking-diode candidates, Q2's collector-base junction is forward
biased at fast_hot (VCB about -0.10 V).

Four of these files, s09_nocb, o21_nomatch, o22_m95 and o33_m9, give CB as 1.14 by 1.14 um. That
is 1.2996 um2, just under the kit's least MIM area of 1.3 um2 (MIM.f), so `lewtrim` now refuses
them. They stay as the record of those runs, and none of them was carried further.

## Which levers move which rows

- Q2's emitter resistance sets most of the gain. The wcs card gives about 36 ohm per emitter, 3 ohm
  for twelve emitters, and removing it in the equation model gains 2.6 dB. More emitters lower it,
  but each adds about 2 fF of Cmu, whose Miller effect costs 1.7 dB at 10 GHz with 30 emitters. In
  the layouts, going from 12 to 20 emitters gained 0.2 dB and cost flatness and Sdd22.
- The current bound limits gm. RLA from 140 to 125 ohm bought 0.3 dB for 3.1 mA and broke the
  30 mA row. About a fifth of the current ratio between fast_hot and slow_hot comes from rppd's
  sheet-resistance corner alone, so Q2 gets at most about 9 mA at slow_hot.
- The sink sets Q1's current. Halving it cost 0.9 dB of gain and 0.6 dB of NF, and doubling it
  gave no gain and pushed VCE to 1.409 V. About 3 mA on 10 to 12 Q1 emitters clears NF with margin.
  A sink at L 0.5 um has half the drain capacitance on `b2` and gave 0.2 dB.
- The feedback trades gain for match one for one. RF from 400 to 500 ohm gave 0.4 dB and cost
  1.1 dB of both Sdd11 and Sdd22.
- RLB sets VCE. The usable window of Q2's current times RLB is about 0.58 to 0.68 V, between
  1.4 V of VCE at slow_cold and a positive VCB at fast_hot.
- RE is already near 1 ohm, and CB changes the gain by at most 0.1 dB. The layout wiring costs
  about 0.75 dB at 10 GHz and 1.6 dB of Sdd11, a third of each from `b2` (about 110 fF).

## Three attempts at the gain row

1. Current density and device sizing (Q1 and Q2 units and Nx, the sink current, RLA at the
   current bound). The best with every other row met was o32 at 13.90 dB. It stops because the
   effective gm of Q2 is held near 0.15 S by the current bound and by the trade between Q2's
   emitter resistance and its Cmu. The equation model puts the ceiling at 17.4 dB without wiring
   and 16.1 dB with it, even with the match rows given up.
2. Bandwidth extension by an RE bypass, CB and a smaller sink. At most 0.2 dB. RE is about 1 ohm,
   and bypassing 1 ohm at a few GHz needs far more capacitance than the 7200 um2 tried. A larger RE
   with a bypass is flatter (0.14 dB) but lower everywhere.
3. Feedback and load split (RF up, RLB at the VCB limit, RLA at the current bound, the tracking
   diode). The best was o21 at 15.92 dB, with Sdd11 at -3.31 dB, Sdd22 at -6.27 dB and flatness at
   1.71 dB, so it breaks three rows that are met. The diode lowers the gain and forward-biases Q2's
   base-collector junction at fast_hot.

The gain row is therefore out of reach by sizing on this architecture. Closing it needs a change
outside the sizing, such as biasing Q2 from an hv nmos sink, which does not scale with the resistor
corner and would recover about a fifth of the current at slow_hot, or a layout with less
capacitance on `b2`, the inputs and the outputs.

## After RC extraction

Sign-off extracts wire resistance since the RC issue (`parasitics = "rc"`). The block of the
previous section, drawn as it was, fell to 5.0 dB of least Sdd21 at slow_hot, with Sdd11 at -4.7 dB,
Sdd22 at -6.4 dB and 741 to 1042 uA into the ports. Q2's emitters reached RE through about 14 ohm
of track and vias, against an RE of 1 ohm. The layout was re-drawn (block page, Layout of the self-biased block), and
`lewtrim wiring` now gives the sizer and the model the wire resistance as well. Each step below was
run as `lewtrim write`, `make layout` and `signoff run --only drc,lvs,pex,spec` at every corner,
on 2026-12-23, on working trees between commits 860efa0 and 80eb216 (the second row on a copy of
860efa0 with `parasitics = "rc"`, the last on 80eb216). The figures are at slow_hot.

| step | Sdd21 | Sdd11 | Sdd22 | note |
| --- | --- | --- | --- | --- |
| C-only block, old layout | 13.85 | -11.23 | -10.31 | commit d6573b5, C only |
| same sizing, old layout, RC | 4.95 | -4.69 | -6.44 | 741 to 1042 uA into the ports |
| RE at each Q2 unit | 13.51 | -9.34 | -9.40 | emitter path 0.7 ohm a unit |
| vdd and b2 labelled on the centre line | 13.85 | met | -9.47 | output offset 3.6 to 0.3 mV |
| dummies tied to the ring, no ground tracks in the HBT channels | 13.90 | met | -9.47 | |
| RE 200 to 300 um, RLB 2.7 to 2 um | 13.97 | -11.09 | -9.99 | |
| RE 400 um, RLB 1.7 um | 13.98 | -11.64 | -10.10 | largest VCE 1.351 V |
| no Metal4 on the port risers | 14.07 | -11.49 | -10.34 | |
| RE 500 um, RLB 1.85 um, no Metal4 on any riser | 14.21 | -11.46 | -10.26 | start of the re-sizing |
| `lewtrim size` from that start: RLB 2 um | 14.26 | -11.29 | -10.20 | largest VCE 1.302 V |
| HBT nets labelled at their devices | 14.68 | -9.63 | -10.03 | the tap's wiring now seen, 22 to 28 ohm |
| Metal4 spines beside the centre line | 14.26 | -11.92 | -10.18 | the tap's wiring 7.7 to 10.5 ohm |

RE and the output capacitance were the levers. A wider RE lowers Q2's emitter degeneration, which
the study of the previous sections found worth about 0.2 dB per 0.3 ohm, and it gains gain and
match together. RLB trades Sdd22 against gain and VCE. A Metal4 strap on the 1 um risers cost
0.24 dB of Sdd22 by its fringe capacitance. Moving the labels to the devices made the extraction
see the path from Q1's collectors to the resistor rows, which ran out to risers at the block's edge
and back, about 250 um by hand. The spines cut that path to a third.

The sizer's view of the final block at slow_hot, with the wiring table from its own extraction,
is 14.42 dB, -12.10 dB and -10.08 dB, against 14.25, -11.91 and -10.20 dB from sign-off. The last
`lewtrim size --start design/darlington_amp/sizing.tcl --jobs 7`, on this machine (8 cores) with
the tool as in commit 80eb216, took 115 evaluations in 2 min 12 s and kept the start.

## The self-biased block as sized

The self-biased block, which was the committed block until the tail block of the last section
replaced it, is the output of `lewtrim size`, run from the start named in the table
above (RE 500 um, RLB 1.85 um) on the wiring of that layout's RC extraction. The tool changed RLB
to 2 um in stage b, and a run from its own result on the final layout's wiring keeps it. The
figures below come from `signoff run signoff/darlington_amp.toml` on commit 80eb216, on
2026-12-23, with wire resistance and capacitance extracted.

| figure | limit | typical | typical_cold | typical_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| least Sdd21, dB | at least 18 | 15.93 | 16.56 | 15.00 | 15.97 | 14.25 | 17.08 | 15.65 |
| flatness, +/- dB | at most 1.5 | 0.55 | 0.48 | 0.71 | 0.63 | 0.93 | 0.35 | 0.52 |
| largest Sdd11, dB | at most -10 | -18.46 | -21.57 | -15.08 | -16.05 | -11.91 | -22.93 | -21.02 |
| largest Sdd22, dB | at most -10 | -10.95 | -10.79 | -10.83 | -10.44 | -10.20 | -10.58 | -11.19 |
| NF at 5 GHz, dB | at most 5 | 3.20 | 2.58 | 4.10 | 2.89 | 4.44 | 2.29 | 3.78 |
| supply current, mA | at most 30 | 23.71 | 22.30 | 25.79 | 20.25 | 23.35 | 24.72 | 28.64 |
| largest VCE, V | at most 1.4 | 1.17 | 1.33 | 0.92 | 1.35 | 0.95 | 1.31 | 0.90 |

Every binding row that the benches measure is met at every corner but the gain, and the least
Sdd21 at slow_hot is 0.4 dB above the C-only block's. The gain row stays in `signoff/pending` with
this figure. The three attempts above were made on the C-only block. They bound the gain by the
transit time and the current at slow_hot, which the RC re-draw does not change, so they stand. The
untrimmed input-referred offset sigma over 40 samples at typical was 3.62 mV, against the stretch
row's 2 mV. The supply leaves 1.36 mA at fast_hot for the level shifters and the DAC, and the
largest VCE leaves 55 mV at slow_cold, which is less than the review's estimate of what the DAC
adds. The calibration part has to win it back.

## Tail form at schematic level

The tail form (block page, Tail form) was sized by `lewtrim size` in three variants, each with its
own block spec in `design/darlington_amp/study/`: t0 with the tail sink alone, t1 with the tail
sink and CN, and t2 with the pmos sources into the taps as well. Each started from the tail trial
of `tests/cases/write_tail.tcl` (Q2 of 10 units of Nx=5, RE of 0.2 ohm for the half, 4 tail units
of 250 um, CN of 5 x 5 um in t1 and t2), with the self-biased layout's wiring table and a budget of
70 evaluations. The nets that only the tail form has (`s`, the tail sink, CN and the pmos sources)
carry no wiring in that table. Each run took about 31 min with `--jobs 3` on this machine (8
cores, with the other two runs beside it), tool as in commit 89f0d72, on 2026-12-23. The results
and size reports are `t0_result.tcl` to `t2_result.tcl` and `t0_report.txt` to `t2_report.txt`
there. Every figure below is the worst of the three ibias scales at its corner (stability at
nominal only).

| run, evaluation | least Sdd21, dB | flatness, +/-dB | Sdd11, dB | Sdd22, dB | NF, dB | supply, mA | mu | CM reflection, dB | CN / Cbc |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| t0, e0070 (pick) | 13.22 slow_hot | 1.67 | -10.79 | -6.89 slow_cold | 4.55 | 25.25 | 1.085 | -0.68 | none |
| t1, e0001 (pick, the start) | 13.52 slow_hot | 1.77 | -9.17 | -7.65 slow_cold | 4.43 | 24.17 | 1.032 | -0.21 | 0.44 |
| t1, e0070 | 14.40 slow_hot | 1.27 | -10.39 | -9.46 slow_hot | 4.53 | 26.01 | 1.032 | -0.58 | 0.59 |
| t2, e0001 (pick, the start) | 13.66 slow_hot | 1.77 | -9.15 | -7.62 slow_cold | 4.42 | 24.87 | 1.033 | -0.19 | 0.44 |
| t2, e0070 | 14.61 slow_hot | 1.31 | -10.20 | -9.25 slow_hot | 4.47 | 26.84 | 1.032 | -0.47 | 0.59 |

Each figure is the worst over the seven corners, at the corner given where it matters. Per corner,
the least Sdd21 of t2's e0070 is 16.66 (typical), 17.53 (typical_cold), 15.34 (typical_hot), 16.98
(slow_cold), 14.61 (slow_hot), 17.95 (fast_cold) and 15.95 dB (fast_hot), and its mu is 1.032 to
1.037. VCE stays at or under 1.32 V and Q2's VCB above 0.12 V in every row. In t1 and t2 the final
evaluation e0070 was better than the start in every missed row and met every limit. The search
still kept the start, because mu at slow_hot fell below the start's own 1.032 by less than 0.001,
and the start's margin is what a hard row under its guard band is held at. That rule kept the
committed block from drifting, but here it threw away 0.9 dB. It stands as it is, and is named
here as a weakness of the rule for starts that sit close to a limit.

No variant meets the match rows at schematic level, and the best least Sdd21, 14.6 dB, is about
the self-biased block's. This is short of the review's 17.2 dB with neutralisation for two reasons
that the lever scan below shows. CN stayed at 0.44 to 0.59 of Q2's Cbc, and CN near Cbc lifts the
common-mode reflection above 0 dB at fast_cold, so the search cannot go there. And the wiring
table charges b2 with the 90 fF of the self-biased layout, which the review's decks did not have.

### Which levers moved which rows in the tail form

`design/darlington_amp/study/levers.tcl` changes one variable of t1's start at a time and runs the
sp, dc and stability benches at every corner (tool as in commit 89f0d72). Its output is
`levers_report.txt`.

| change from t1's start | least Sdd21 at slow_hot, dB | Sdd11, dB | Sdd22, dB | mu | CM reflection, dB |
| --- | --- | --- | --- | --- | --- |
| none | 13.52 | -9.17 | -7.65 | 1.032 | -0.21 |
| CN 5 x 5 um to 11 x 5 um (0.44 to 0.96 of Cbc) | 14.82 | -8.32 | -9.40 | 1.014 | +0.10 |
| no CN | 12.55 | -9.61 | -5.78 | 1.075 | -0.59 |
| tail units 250 to 300 um (about 20% more current) | 13.66 | -9.30 | -7.57 | 1.033 | -0.36 |
| RE of the half 0.2 to 0.1 ohm | 13.60 | -9.25 | -7.62 | 1.033 | -0.16 |
| Q2 of 10 to 14 units | 11.94 | -8.46 | -5.59 | 1.029 | +0.12 |
| RLA 6.03 to 7 um long | 13.04 | -8.98 | -7.81 | 1.031 | -0.45 |
| RF1 and RF2 1.4 times longer | 13.98 | -7.51 | -6.96 | 1.032 | +0.09 |
| pmos sources of 10 um | 13.59 | -9.17 | -7.63 | 1.033 | -0.20 |
| CN to 0.96 of Cbc, RE 0.1 ohm and RF 1.4 times | 15.38 | -6.99 | -8.40 | 1.014 | +0.53 |

CN is the strongest lever of the gain and of Sdd22 (1.3 dB and 1.8 dB from 0.44 to 0.96 of Cbc), and it is
also what takes the common-mode reflection over 0 dB, because a cross-coupled capacitor adds to
Q2's Cbc for a common-mode signal instead of cancelling it. A larger RF buys 0.5 dB and costs
1.7 dB of Sdd11 and common-mode margin. More Q2 units cost 1.6 dB through their own capacitance,
which CN at its present size does not cancel. The tail current, RE and the pmos sources move the
gain by 0.15 dB or less here. The combination of the three strongest levers reaches 15.4 dB at
slow_hot with Sdd11 at -7.0 dB and the common-mode reflection at +0.5 dB, so it is no candidate.
On this circuit, with the self-biased layout's wiring, the gain row stays out of reach, and it
stays pending with the self-biased block's 14.25 dB after RC extraction. The next issue draws the
tail form with the b2 and output budget of the review (G5), which is the lever left.

## The tail form drawn and re-sized

The tail form now has a layout of its own (`layout/darlington_amp_tail.tcl`, block page, Layout),
and three attempts were made on this circuit, each drawn, RC-extracted and measured on its own
extraction. Their inputs and reports are the `u1_*` and `u2_*` files in
`design/darlington_amp/study/`. The runs were made on 2026-12-23 on this machine (8 cores), on
working trees after commit 9dfb4d7 with the tool and layout scripts of the commit that adds those
files. The sizing of attempt 3 is the committed block (`design/darlington_amp/sizing.tcl`).

### Wiring against the budget

Row G5 of the second review allows the b2 and output nets about 20 fF more wiring than the first
layout, even though Q2 doubles and CN crosses between the halves. The table gives each net's sum
of extracted capacitors (`lewtrim wiring`), in fF, for the self-biased layout and the two tail-form
layouts.

| layout | b2p | b2n | outp | outn |
| --- | --- | --- | --- | --- |
| self-biased block, one Q2 row of 5 Nx=5 units a half (`tests/cases/self_wiring.tcl`) | 90.1 | 89.7 | 52.4 | 49.4 |
| tail form, Q2 of 10 Nx=5 units a half in two rows (`u1_wiring.tcl`) | 114.2 | 105.3 | 95.7 | 96.3 |
| tail form, Q2 of 6 Nx=4 units a half in two rows (`u2_wiring.tcl`) | 94.2 | 86.2 | 70.1 | 70.9 |

The first tail layout was well over the budget on the outputs. About 23 fF of its outp sum is
coupling to the Q2 emitters (the collector risers run over each unit's emitter plate), 12.7 fF is
coupling between the two output tracks, which lie side by side in the shared channel, and 10.4 fF
is coupling to b2n, which works with CN rather than against it. Two faults of the layout script
were found and fixed on the way. The CN pair joins the halves, so the outputs were first taken for
shared nets and routed on risers outside the rings, which put 33 fF between outp and outn. And the
script's own short check compared a wire drawn from its far end as if it were empty, so a collector
riser ran through a b2 landing pad unseen, which LVS caught (`tests/layout.test` holds both cases
of the check). The final layout has 6 units a half, and its Metal4 spines keep off other nets'
Metal3, such as the emitter straps of the RE columns, which had put 13 fF between b2p and one
emitter. Its b2 nets are within 4.1 fF of the first layout and its outputs 17.7 and 21.5 fF over.

### Attempts

1. **t1's start drawn** (Q2 of 10 Nx=5 units a half, CN 5 x 5 um, RF1 0.61 um and RF2 0.81 um).
   On the extraction of its first drawing, whose outputs still ran on risers outside the rings,
   the sp bench at slow_hot read 13.20 dB of least Sdd21, flatness +/-1.86 dB, Sdd11 -8.19 dB and
   Sdd22 -7.09 dB (`signoff sim ... sp --corner slow_hot`, at nominal ibias).
2. **`lewtrim size` on that wiring** (`u1_wiring.tcl`, spec `t1_spec.tcl`, start t1's, 70
   evaluations in 11 min 42 s with `--jobs 5`). The pick `u1_result.tcl` reached 14.22 dB at
   slow_hot with Q2 of 10 Nx=4 units and a wider CN, but missed Sdd11 (-9.90 dB) and Sdd22
   (-8.88 dB), because the score traded them against the gain, which is short anyway
   (`u1_report.txt`). At fast_cold the output sat at 50 ohm differential at every frequency, so
   the miss there is resistive, and at slow_hot it grows toward 10 GHz, where the output
   capacitance tells. The lever scan `u2_levers.tcl` (`u2_levers_report.txt`) then showed that
   shorter feedback resistors mend Sdd11 and fewer Q2 units with CN scaled to their Cbc mend Sdd22:
   6 units of Nx=4 with RLB at 2.2 um met both at every corner, at 14.56 dB. That sizing is
   `u2_start.tcl`.
3. **That sizing drawn and re-sized on its own extraction.** `lewtrim size` from `u2_start.tcl`
   on the wiring of its layout (`u2_wiring.tcl`, 46 evaluations in 5 min 40 s with `--jobs 6`)
   kept its start, since every row but the gain was met and held, and no candidate raised the gain
   inside the held margins of NF (4.976 dB at slow_hot), Q2's VCB (28 mV at fast_hot) and CN
   against Cbc (0.996). The result is `u2_result.tcl` (`u2_report.txt`). Its layout is 55156 um2
   and clean in DRC and LVS, and `signoff run` on it (RC extraction, every bench at the three ibias
   scales) gave the figures below.

| figure | limit | typical | typical_cold | typical_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| least Sdd21, dB | at least 18 | 16.27 | 16.96 | 15.21 | 16.50 | 14.58 | 17.31 | 15.71 |
| flatness, +/- dB | at most 1.5 | 0.18 | 0.13 | 0.32 | 0.22 | 0.47 | 0.05 | 0.19 |
| largest Sdd11, dB | at most -10 | -17.57 | -20.35 | -14.23 | -16.45 | -11.55 | -16.39 | -17.52 |
| largest Sdd22, dB | at most -10 | -17.37 | -15.25 | -17.70 | -17.80 | -14.50 | -12.21 | -16.08 |
| NF at 5 GHz, dB | at most 5 | 3.65 | 2.95 | 4.63 | 3.23 | 4.89 | 2.69 | 4.38 |
| supply current, mA | at most 30 | 20.93 | 19.53 | 22.73 | 18.21 | 21.01 | 20.80 | 24.54 |
| largest VCE, V | at most 1.4 | 1.06 | 1.21 | 0.83 | 1.23 | 0.87 | 1.20 | 0.80 |
| largest port DC current, uA | at most 10 | 1.65 | 1.59 | 1.72 | 1.36 | 1.47 | 1.78 | 1.98 |
| least mu | at least 1 | 1.128 | not read | not read | 1.129 | not read | 1.122 | 1.128 |
| largest CM reflection, dB | at most 0 | -1.54 | not read | not read | -1.37 | not read | -0.95 | -1.64 |
| step residual, % | at most 1 | 0.094 | not read | not read | 0.130 | not read | 0.142 | 0.042 |
| step ringing ratio | at most 1 | 0.032 | not read | not read | 0.032 | not read | 0.032 | 0.062 |

Every binding row but the gain is met at every corner, and the least Sdd21 at slow_hot, 14.58 dB,
is 0.33 dB above the self-biased block's. The stability bench finished at four corners, where its
rows are met with mu at 1.12 or more. At typical_cold, typical_hot and slow_hot it had not finished
after signoff's 30 minutes and gave no value in that run. The next section gives them at every
corner. The untrimmed offset sigma over 40 samples at typical was 3.11 mV (stretch row, 2 mV), and
the sizer bench's Sdd11 difference was 3.59 dB against its 1.5 dB in that run, which the model's
changes of the next section brought to 0.89 dB.

Across the three attempts the least Sdd21 at slow_hot moved between 13.2 and 14.8 dB, about the
self-biased block's 14.25 dB, and each change of the scan that kept Q2's VCB positive moved it by 0.5 dB or less. Once the match
rows are held, the rows that bind the best sizing are NF at slow_hot (within 0.03 dB of its
limit, so the feedback resistors cannot grow), Q2's VCB at fast_hot (so RLB cannot grow) and CN
at Cbc (so the neutralisation cannot grow). The gain row stays pending with the best figure of
attempt 3, and the analysis of the self-biased attempts above, which bounds the 10 GHz gain at
slow_hot by the transit time and the current, stands for the tail form as well.

### The tail block in the repository

The sizing of attempt 3 is the committed block. Its study run above took 74 min 40 s on 8 cores and
496 CPU minutes, and three stability runs timed out, because every simulation ran on ngspice's
default Sparse 1.3 solver, which spends most of a run factoring the RC netlist (5284 resistors,
2990 capacitors and 527 devices). Every run now uses KLU, and the noise analyses switch to Sparse
just before `noise`, which ngspice 45 refuses under KLU. `signoff run signoff/darlington_amp.toml`
on the working tree of commit eebb5f7, on 2026-12-24, took 4 min 45 s on 8 cores and 29 CPU
minutes, with every bench at the three ibias scales. Its sp, noise and dc figures equal those of the
table above to the digits shown, and it measured the stability rows at every corner.

| figure | limit | typical | typical_cold | typical_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| least mu, 0.1 to 200 GHz | at least 1 | 1.128 | 1.125 | 1.130 | 1.129 | 1.133 | 1.122 | 1.128 |
| largest CM reflection, dB | at most 0 | -1.55 | -1.11 | -1.70 | -1.37 | -1.67 | -0.95 | -1.64 |
| step residual, % | at most 1 | 0.094 | 0.135 | 0.046 | 0.130 | 0.051 | 0.142 | 0.042 |
| step ringing ratio | at most 1 | 0.032 | 0.032 | 0.057 | 0.032 | 0.053 | 0.032 | 0.062 |

mu is least at 200 GHz at every corner, so the stability margin is 0.12 at the top of the band
(fast_cold). The bench reads that edge by interpolation between its grid points of 199.5 and
211.3 GHz. Under KLU the operating point of one run (stability at slow_hot, ibias at +3%) failed
under the deck's gmin of 1e-14 S and converged under 1e-13 S, which the runner tries next.

The sizer bench's Sdd11 difference fell from 3.59 to 0.89 dB in that run, and the gain and NF
differences are 0.32 and 0.37 dB. Sdd11 sits near -28 dB at 1 GHz at typical, where 1 dB is about
0.4 ohm of input resistance, so the model had to be made exact in three places. Q2's gm now comes
from VBIC's normalised base charge with its Early term, which the old knee left out (1% low). The
base resistance is split as VBIC splits it, with the parasitic base-collector junction between the
parts, and rci is in series with the collector. A net whose terminals share parts of their paths
is given as the reduced wiring between them, where the trunk had put RF1 behind the drop of the
whole load current on the tap. The wiring table of the sizer carries the same links.

## Drawn for current density

The layout was redrawn so that every DC path carries at most the kit's current density
(*darlington_amp*, Current density). Outputs, taps and supplies moved to TopMetal1, the tail to
11 um of Metal2 and Metal3, and the pins to the block's edges. The rppd heads then bound first.
The kit's generator draws one contact row a head, and at 12 um that row holds 35 cuts, 10.5 mA,
against RLA's 12.6 mA at fast_hot and +3% ibias. The search holds this as the hard row
`rppd_density`, the lesser of the body's and the heads' limit, and the tail spec makes the RLA and
RLB widths tuned variables, whose lengths follow them in proportion so that a width moves the
density and the capacitance but not the resistance.

Three searches ran on the wiring of the redrawn layout, each with the default budget of 200 on
2026-12-24, with `--jobs 6` or 7 on this machine.

| run | start | sizer's figures of the result | outcome |
| --- | --- | --- | --- |
| v1 | the sizing before, RLA and RLB 12 um | 15.64 dB at slow_hot, 28.87 mA, rppd_density 1.116 | phase one did not reach rppd_density, because a wider RLA at its old length drew more current; the lengths did not follow the widths yet |
| v2 | the same, with the lengths following the widths | 15.72 dB, 29.70 mA, rppd_density 1.151 | phase one reached 0.882 in e0167, but phase two traded it for current, since a row the start misses is not held |
| v3 | RLA 16 um and RLB 14 um, lengths scaled | 15.67 dB, 29.05 mA, every other row met (Sdd22 -10.40 dB, Sdd11 -10.48 dB, mu 1.036) | draws more current than the drawn tracks carry: `lewtrim density` finds the b2 tracks at 151% and the Q1-channel tap track at 109%, because the layout's Metal2 widths are constants set for the committed currents; with Q2 at Nx=5 the layout also has ten Metal1 spacing errors (M1.b) at the Q2 rows |

A full `signoff run` of v3 on that layout, outside the repository, gave 15.36 dB at slow_hot after
RC extraction (16.75 dB at typical) with 29.19 mA at fast_hot, Sdd22 at -10.01 dB (slow_hot), mu at
1.043 and the sizer's Sdd11 difference at 3.69 dB, past its 1.5 dB row, besides the DRC errors.

The committed block is therefore the sizing before with only RLA and RLB widened to 16 and 14 um,
their lengths scaled to keep each resistance (7.91 and 2.57 um), which is the start of v3. The
sign-off of that block on the redrawn layout (working tree of 2026-12-24) met every binding row
but the gain, as does the run of record of *darlington_amp*, on that layout with a tie strip
added. The redraw cost 0.39 dB of gain at slow_hot (14.19 dB against 14.58 dB) and brought Sdd22
to -10.45 dB at fast_cold and mu to 1.044. v3 shows
about a dB more in the sizer's figures at the full current budget, which needs the layout's track
widths taken from the currents of the sizing instead of constants. That is left for the next step
with the output pair.

## The output pair and the whole current

The block as drawn for current density draws 25.8 mA at fast_hot and reaches 14.19 dB at
slow_hot after RC extraction (the run of record of *darlington_amp*). Two levers were left: the rest of the current budget, and a
cross-coupled npn13G2 pair at the outputs. The pair has its collectors on `outp` and `outn`, its
bases on the opposite outputs and its emitters on an hv nmos sink mirrored from `ibias`. For the
differential signal it is a negative conductance of about -gm of one device on each output, which
cancels part of the shunting of RLB and RF, and for the common mode it is a diode-like load.

### The bound of the gain row

With both ports matched and no load, Sdd21 is about 1 - G Z0 for a half whose transconductance is
G = |y21 - y12|, with Z0 = 50 ohm. The 18 dB row therefore needs

    |Sdd21| = 10^(18/20) = 7.943,   G = (7.943 + 1) / 50 ohm = 0.179 S

at 10 GHz, before the load, the match and the output capacitance take their share.
`design/darlington_amp/study/half_gm.tcl` reads G from the block with the ports held at its own
levels, the inputs driven in antiphase and the outputs AC-shorted (and the reverse for y12). The
output pair does not change G, because it sits across the output, which the measurement shorts.
It lowers the output conductance that G works into instead.

| netlist of the committed block | corner | G at 10 GHz | share of 0.179 S | 1 - G Z0 | supply |
| --- | --- | --- | --- | --- | --- |
| schematic | slow_hot | 0.1481 S | 83% | 16.21 dB | 22.10 mA |
| schematic | typical | 0.1992 S | 111% | 19.07 dB | 22.15 mA |
| schematic | fast_cold | 0.2590 S | 145% | 21.56 dB | 22.11 mA |
| RC extraction | slow_hot | 0.1395 S | 78% | 15.67 dB | 21.77 mA |
| RC extraction | typical | 0.1879 S | 105% | 18.54 dB | 21.83 mA |
| RC extraction | fast_cold | 0.2441 S | 137% | 21.01 dB | 21.88 mA |

The figures are from `design/darlington_amp/study/half_gm_report.txt` (2026-12-24, copy of the
tree at commit 7ffa4af, ibias at nominal). At 0.1 GHz on the extraction at slow_hot, half p gives
G = 0.1510 S against gm/(1 + gm RE) = 0.1550 S by hand, with gm = 0.212 S the sum of the six Q2
units' op values and RE = 1.735 ohm the parallel value of each unit's own emitter resistance
(8.0 ohm at its temperature) and its resistor and wiring (2.3 to 2.5 ohm). The hand figure is
2.6% high: Q1's follower gain of 0.9815 takes 1.85% of that, and the self-heating that has not
settled at 0.1 GHz about 0.7% (checked with self-heating off on the schematic). The report gives
each unit's line.

At slow_hot the extracted block reaches 78% of the bound, and a matched half with no load would
give 15.67 dB. The transistors' own emitter resistance dominates RE, so G grows more slowly than
Q2's current. By the hand formula the missing 28% needs about 43% more gm, some 7 mA more Q2
current at slow_hot, which at the block's fast_hot to slow_hot current ratio puts fast_hot near
34.5 mA against its 30 mA row. That is an extrapolation of the formula, not a simulation. At
typical and fast_cold G clears the bound, yet the run of record reads 15.83 and 16.86 dB there,
because the load and the match cost 2.7 to 4.2 dB on top of 1 - G Z0. The bound is necessary but
not sufficient, and at slow_hot the block misses it before any of those losses count.

### Which levers move which rows

Each change below is from the committed block on the study's wiring table
(`design/darlington_amp/study/pair/p_wiring.tcl`, the committed table with 10 fF more on each
output for the pair's tracks, which are not drawn yet), with the sizer's netlist and benches at
every ibias scale (`p_levers.tcl`, report `p_levers_report.txt`, 2026-12-24, tool at commit
627183d). The RLA and RLB lengths are the review's 5.2 and 1.85 um at 12 um, scaled to the
drawn widths of 16 and 14 um.

| change from the committed block | Sdd21 slow_hot | typical | fast_cold | least mu | supply at fast_hot | rows missed |
| --- | --- | --- | --- | --- | --- | --- |
| none | 14.59 dB | 16.28 | 17.36 | 1.032 | 25.93 mA | gain |
| RLA 6.93 um | 15.03 | 16.62 | 17.57 | 1.032 | 27.98 | gain |
| tail sink 390 um a unit | 14.73 | 16.44 | 17.58 | 1.032 | 27.06 | gain |
| pair of Nx 1 on a 10 um sink | 14.98 | 16.81 | 17.96 | 1.029 | 26.00 | gain |
| pair on a 22 um sink | 15.39 | 17.32 | 18.54 | 0.896 | 26.08 | gain, Sdd22 (-9.78 dB), mu |
| pair on a 40 um sink | 15.87 | 17.96 | 19.30 | 0.630 | 26.19 | gain, Sdd11 (-8.05 dB), Sdd22 (-8.20 dB), mu |
| whole current: RLA 6.93 um, RLB 2.16 um, tail 390 um, RF1 = RF2 = 0.66 um, MB 120 um | 15.29 | 16.91 | 18.00 | 1.033 | 29.88 | gain |
| whole current and the pair on 22 um | 16.04 | 17.88 | 19.10 | 1.004 | 29.99 | gain, Sdd22 (-9.72 dB), mu |

The current gives about 0.2 dB per mA at slow_hot. The pair gives 0.4 dB on a 10 um sink and 1.3 dB
on a 40 um one, but past about 0.4 dB it trades gain against both match rows and mu about one for
one. On a 22 um sink mu falls to 0.90 at 28 GHz at fast_cold, where the pair's negative
conductance is largest. Without the pair, and with it on a 10 um sink, mu is least at the 200 GHz
edge of its band at every corner, where it reads 1.029 to 1.038 on the sizer's netlist for every
candidate. The RC extraction of the committed block reads 1.044 there.

### The study

Two searches ran with `lewtrim size`, the pair offered and the supply and mu held as the review
asks (at most 29.5 mA at fast_hot and +3% ibias, mu at least 1.05), on the study's wiring table,
with `--undrawn` because the layout does not draw the pair yet. Both ran on 2026-12-24 with the
tool at commit 627183d on this machine (8 cores), with the study spec
`design/darlington_amp/study/pair/p_spec.tcl`, which offers the pair only and takes CN as drawn.

| run | start | evaluations, time | outcome |
| --- | --- | --- | --- |
| p1 | the committed block | 171, 17 min 8 s with `--jobs 4` | the start misses mu (1.032 at fast_cold in the lever run) and CN against Cbc at slow_cold; phase one brought CN under Cbc but moved mu no nearer 1.05; every candidate with the pair fell under the start's mu, so the start of phase two was kept, without the pair: 14.87 dB at slow_hot |
| p2 | the committed block with the whole-current levers and the pair on a 10 um sink (`p2_start.tcl`) | 200, 14 min 57 s with `--jobs 5` | phase one brought the supply from 29.93 to 29.08 mA; phase two reached 15.75 dB at slow_hot with every row met but the gain and mu, which it held at the start's own 1.030 |

Neither run could meet the 1.05 of mu. No candidate of either run went above 1.038 at any corner,
and all of them are least at 200 GHz, where the network is close to lossless and mu close to 1.
The lumped wiring table puts each net's capacitance at the net's node, which leaves out the loss
of the distributed RC wiring, and the extraction of the committed block reads 1.044 there against
the sizer's 1.032. Since the start misses the row, phase two holds mu at the start's own margin,
as it does for any hard row that the start of that phase misses, and the pair is kept only where
it does not lower the band-edge mu. mu therefore stays listed as missed by the search, at 1.030.

The result of p2 (`p2_result.tcl`, figures per corner in `p2_corners.txt`) is the sizing that the
next step draws. Its figures are the sizer's, schematic with the study's wiring table, each the
worst of the three ibias scales:

| figure | limit | typical | typical_cold | typical_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| least Sdd21, dB | at least 18 | 17.16 | 17.79 | 16.20 | 17.40 | 15.75 | 18.11 | 16.52 |
| largest Sdd11, dB | at most -10 | -16.37 | -18.51 | -13.52 | -15.55 | -11.25 | -15.41 | -16.28 |
| largest Sdd22, dB | at most -10 | -11.82 | -11.62 | -11.63 | -11.20 | -10.56 | -11.27 | -12.18 |
| NF at 5 GHz, dB | at most 5 | 3.42 | 2.77 | 4.32 | 3.05 | 4.59 | 2.51 | 4.07 |
| supply, mA | at most 30 | 25.84 | 23.59 | 28.51 | 22.95 | 27.43 | 24.19 | 29.42 |
| largest VCE, V | at most 1.4 | 1.191 | 1.343 | 0.965 | 1.337 | 0.969 | 1.354 | 0.973 |
| least mu | at least 1 | 1.033 | 1.032 | 1.035 | 1.035 | 1.038 | 1.030 | 1.032 |

Against the committed block on the same table (the first row of the lever table) it gains 1.16 dB
at slow_hot, 0.88 dB at typical and 0.75 dB at fast_cold, and draws 29.42 mA at fast_hot. It
takes RLA to 18.43 by 5.96 um and RLB to 16.62 by 2.46 um, so their heads carry the larger
current, the tail sink to 271.82 um a unit, MB to 120 um, and the pair's sink to 11.2 um of two
fingers. Its inputs sit at 1.96 to 2.35 V and its outputs at 1.42 to 1.95 V over the corners, about
0.3 V above the committed block's. In stage c one Monte Carlo sample of its offset run failed its
transient operating point at typical_hot, so the unit counts stayed where they were. That run is
not a power-up check, and the power-up row of sign-off judges the drawn block.

## When a limit moves

A designer re-sizes the block whenever a row of the specification moves, so the search must first
find what can be met. When the start misses a hard row (supply, VCE, Q2's VCB, CN against Cbc or a
stability row), the usual score rates every candidate as infeasible, and the search used to
return whatever was least inside its guard bands. It now runs in two phases. Phase one lowers the
sum of the normalised shortfalls of every row, a hard row counted from its guard band and a row
that the start met weighted ten times, so that a met row is given up only where nothing else
closes the short rows. It moves each tuned variable up and down by 20% of its value in rounds of one
batch, halving the step after a round without a better move down to 2%, on at most a third of the
budget, and its best is measured at every corner. Phase two is the search described above, from
that point, with every row it meets held. The report ends with a verdict on each missed row: its
best figure over all evaluations, the met rows that sat inside their guard band there, the rows that
evaluation gave up, and the variables that differ from the result. A result that misses rows says
so in its first line and the command exits with 3. A sizing above the VCE row is never written.
When no sizing measured at every corner holds it, up to three evaluations that held it at their
own corners (drawable ones, unless `--undrawn`), least shortfall first, are measured at every
corner, and with none left the command exits with 1 and names the least VCE found and where.

Five moved specifications were sized with the tool as committed with this page, each from a copy of
the locked limits with one row moved (inputs, results and reports in
`design/darlington_amp/study/moves/`). Each ran with `--jobs 4` (m2 with 7) and the default budget of 200 on
this machine (8 cores, two runs at a time), on 2026-12-24. The first is the case that showed the
fault: the self-biased block (`tests/cases/self_block.tcl` on `tests/cases/self_wiring.tcl`) with
the supply row at 28 mA. The others start from the committed tail block on its own wiring table.

| run | moved row | evaluations, time | outcome |
| --- | --- | --- | --- |
| m1 | supply 30 to 28 mA (self-biased start at 29.18 mA) | 195, 5 min 21 s | phase one reached 24.73 mA with Sdd11 at -10.75 dB and Sdd22 at -10.21 dB kept, at the cost of 0.62 dB of gain (13.80 dB); exit 3, gain missed |
| m2 | VCE 1.4 to 1.2 V (start 1.209 V) | 174, 4 min 21 s with `--jobs 7` | phase one lowered the shortfall but left VCE at 1.209 V, and no sizing measured at every corner held it; of the evaluations that held it at their corners, e0155 held it everywhere (1.198 V) with every other row met and the gain at 15.23 dB; exit 3 for the gain |
| m3 | NF 5 to 4.5 dB (start 4.95 dB) | 86, 3 min 14 s | start kept; NF best 3.92 dB in e0045, which gave up flatness and Sdd22 with Q1 of Nx=4 and 12 Q2 units; exit 3 |
| m4 | Sdd11 -10 to -11.5 dB (start -11.85 dB) | 82, 2 min 42 s | start kept, every moved row met; exit 3 for the gain |
| m5 | gain 18 to 15.3 dB (start 14.83 dB) | 82, 2 min 41 s | start kept, gain short by 0.47 dB, bound by NF, mu and CN at their guard bands; exit 3 |

The committed tail block sits inside the guard band of four held rows at once (NF 0.05 dB, mu
0.06, CN at 0.996 of Cbc and Q2's VCB at 26 mV), so no phase-two candidate of m3 to m5 scored as
feasible and each run kept its start. The verdicts name those rows as what binds the gain. In m1
the descent's first step of 20% on RLA left the supply 3 mA under its row, and a finer first step
was not tried. In m2 the rows that the start met weighed so much that phase one kept VCE at
1.209 V. The sizing taken at the end holds every row, so the weighting held back more than the
conflict required there. An earlier run of m2, before the search measured such evaluations at
every corner, wrote no result and named 1.207 V at slow_cold as the least VCE. The reports of m1,
m3, m4 and m5 were printed before one line of the verdict was reworded ("that evaluation is the
result itself at fewer corners", now "no variable differs from the result there") and before the
VCE fallback above was added, which none of those runs needed.

## Not built

The layouts draw neither the tracking diode, the RE bypass nor the tail form's pmos sources, so
`lewtrim size` does not pick them unless it is given `--undrawn`. The equation model does not take
the diode.
