# Sizing of darlington_amp

The hard part of this block is the gain at slow_hot. The specification asks for at least 18 dB of
Sdd21 from 1 to 10 GHz at every corner, with at most 30 mA from the supply at every corner, and the
two pull against each other. A self-biased half draws (VDD - V(t))/RLA, so the current is largest
at fast_hot, where the resistors are low and VBE is small, while the gain is least at slow_hot,
where the transit time is longest. The match, noise and VCE rows then fence in what is left. This
page records how the block was sized, which levers moved which rows, and why the gain row is still
short. It is listed in `signoff/pending` as out of reach by sizing, with its best figure.

## How lewtrim size works

`lewtrim size` sizes the block from `specs/darlington_amp.tcl` in four stages, and every figure
that decides comes from ngspice. A candidate is written with `lewtrim write`, the wiring
capacitance of `design/darlington_amp/wiring.tcl` is added net by net, and the sp, dc and noise
benches run at the corners each stage needs, one ngspice run per core.

| stage | what it sets | from |
| --- | --- | --- |
| a | Q1's emitter size and the sink current | NF at slow_hot, least current that clears it by 0.2 dB |
| b | RLB and the RLA/RLB split | VCE at slow_cold and typical_cold, Q2's VCB at fast_hot |
| c | unit counts of Q1 and Q2 | 40-sample Monte Carlo of the untrimmed offset at every corner |
| d | Q2's shape, CB's section, then lengths of RLA, RLB, RF1, RF2, RE and CB's width | Nelder-Mead on the score below |

A row that the start sizing meets at every corner is held as a hard row for the rest of the
search, because a met row that is missed again fails sign-off. Hard rows must also clear their
limits by a guard band (0.2 dB, 0.2 mA or 20 mV), since the search sees the wiring only through the
table of the last extraction. The score is the least margin of the rows still missed, less the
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

## The block as sized

The block in the repository is `lewtrim size --start design/darlington_amp/hand_study.tcl`, where
the start is the study's candidate b3. The tool kept Q1 at 6 x Nx=2, changed Q2 from 3 x Nx=9 to
5 x Nx=5 in stage d, and left the other sizes within 0.01 um. With the wiring table rewritten from
that layout's own extraction, the search returns the same sizing. The figures below come from
`signoff run signoff/darlington_amp.toml` in CI's script on commit d6573b5, on 2026-12-23.

| figure | limit | typical | typical_cold | typical_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| least Sdd21, dB | at least 18 | 15.49 | 16.08 | 14.60 | 15.52 | 13.85 | 16.57 | 15.22 |
| flatness, +/- dB | at most 1.5 | 0.55 | 0.48 | 0.72 | 0.64 | 0.95 | 0.34 | 0.51 |
| largest Sdd11, dB | at most -10 | -16.92 | -19.01 | -14.28 | -14.50 | -11.23 | -23.96 | -19.95 |
| largest Sdd22, dB | at most -10 | -11.26 | -11.18 | -11.06 | -10.71 | -10.31 | -11.00 | -11.50 |
| NF at 5 GHz, dB | at most 5 | 3.26 | 2.63 | 4.17 | 2.94 | 4.51 | 2.35 | 3.86 |
| supply current, mA | at most 30 | 24.32 | 22.88 | 26.44 | 20.73 | 23.88 | 25.44 | 29.45 |
| largest VCE, V | at most 1.4 | 1.11 | 1.28 | 0.86 | 1.29 | 0.88 | 1.27 | 0.84 |

Every binding row that the benches measure is met at every corner but the gain. The untrimmed
input-referred offset sigma over 40 samples at typical was 3.39 mV, against the stretch row's
2 mV. The supply leaves 0.55 mA at fast_hot for the level shifters and the DAC's standing current,
which the calibration part must fit.

## Not built

The search has only the self-biased form. Biasing Q2 from an hv nmos sink at its emitter, which
the gain study points to, is not built. The layout draws neither the tracking diode nor the RE
bypass, so `lewtrim size` does not pick them unless it is given `--undrawn`, and the equation
model does not take the diode.
