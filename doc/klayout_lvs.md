# KLayout LVS of darlington_amp

The layout of `darlington_amp` is checked by signoff's LVS (Magic extraction and Netgen), which is
the LVS of record and passes. Review item R10 asked for one run of the kit's own KLayout LVS deck on
the same layout, outside CI, with its outcome written down. This page records that run. It ran on
2026-12-23 at 03:54:53 UTC.

## Run

The deck is `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py` with `sg13g2.lvs` in the
kit under `/opt/pdk`. It carries no version number of its own. The kit's CHANGELOG begins with
"[Unreleased] - 2024-10-14", and its `versions.txt` names KLayout 0.30.3. The SHA-256 of
`run_lvs.py` begins 1962fea8dcd8a96b and that of `sg13g2.lvs` begins e01bcb1ec5858e80. The deck ran
under KLayout 0.30.8. The layout was `build/layout/darlington_amp.gds` as `make layout` builds it
(SHA-256 beginning fb73f264ccf5afde).

The deck reads a CDL netlist with primitive elements, so the schematic netlist was converted first.
Each kit subcircuit call became its element (Q for npn13G2, R for rppd, C for cap_cmim, M for
sg13_hv_nmos) with nodes and parameters unchanged. Every npn13G2 was given le=0.9u, we=0.07u and m=1
beside its own Nx, because the deck compares le and we and reads a missing value as 0. The
converted copy is `build/klayout_lvs/darlington_amp.cdl`, written by
`layout/klayout_lvs/spice_to_cdl.py`. From the top of the repository the run was

    python3 layout/klayout_lvs/spice_to_cdl.py design/darlington_amp/darlington_amp.spice build/klayout_lvs/darlington_amp.cdl
    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
        --layout=build/layout/darlington_amp.gds --netlist=build/klayout_lvs/darlington_amp.cdl \
        --topcell=darlington_amp --run_dir=build/klayout_lvs/run --run_mode=deep

All other options were left at their defaults, so both netlists were simplified (parallel devices
combined) and the ports were compared in strict mode.

## Outcome

The deck reported "Netlists don't match" (status FAIL, one error, no warnings). The six ports
matched. Q1 and Q2 of both halves, MB, MREF, RREF, RLA, RLB, RF1, RF2 and CB matched in connection
and parameters. The four npn13G2 units of each transistor were combined into one device with m=4
on both sides, with Nx kept at 2 for Q1 and 3 for Q2, so that merging caused no difference. The
mismatches have the two causes below, and neither is a fault in the layout.

| difference | devices and nets | cause |
| --- | --- | --- |
| Dummies kept | The npn13G2 dummies DUMMY_Q1_L and DUMMY_Q1_R (Nx=2) and DUMMY_Q2_L and DUMMY_Q2_R (Nx=3), and the rppd dummies DUMMY_RL_L and DUMMY_RL_R (12 x 6.21 um) and DUMMY_RF_L and DUMMY_RF_R (2 x 1.27 um). Every terminal is on vss. They appear as four layout devices with no schematic partner (two npn13G2 and two rppd, each with m=2), and vss is reported as a mismatched net. | The deck keeps a device whose terminals are all on one net. Signoff's LVS drops such dummies. |
| RE drawn in segments | REP and REN. The layout draws each as eight parallel rppd of 18.75 x 0.5 um, which the deck combines into w=18.75u m=8. The schematic has w=150u m=1. The devices are paired with differing parameters, and e2p and e2n are reported as mismatched nets. | Parameter convention. The deck combines parallel rppd by adding m and compares w per segment, so it does not see 8 x 18.75 um as 150 um. |

The result database was compared once more with KLayout's netlist comparer, outside the deck.
As extracted it gives the same mismatches as the deck. With the eight all-vss dummies removed and
REP and REN restated as w=150u m=1, the layout and the schematic match. The script is
`layout/klayout_lvs/recompare.py`, which reads the deck's result database from `build/klayout_lvs/run`.

## Not run or not resolved

The deck was run once, in deep mode, and was not run in flat mode or with `--no_simplify` or
`--no_parallel_res`. The deck has no waiver for dummies, so its FAIL stands as recorded. It would
pass only against a schematic that lists the dummies and draws RE as eight segments, and the
design netlist was not changed for that. The kit's xschem symbol for npn13G2 writes its CDL with
m set to Nx and no Nx parameter, while the deck's extractor gives Nx as the emitter count and m=1.
A CDL written by xschem would therefore not match. This was read from the kit's files and was not
run. Signoff was not run for this check.
