# lewtrim-sizer

lewtrim-sizer sizes inductorless resistive-feedback SiGe amplifiers on IHP SG13G2 from equations
and ngspice runs. It is a Tcl tool: tclsh drives ngspice 45 with `PDK=ihp-sg13g2`, and the kit's
`.spiceinit` is copied beside each deck. We prove it on one reference block, `darlington_amp`, a
fully differential DC-coupled Darlington feedback amplifier with 100 ohm differential ports and a
3.3 V supply. The block is laid out with Magic Tcl scripts and signed off over the corners and
mismatch of its specification, `signoff/darlington_amp.limits.toml`.

The amplifier core is sized by `lewtrim size`, laid out, and goes through DRC, LVS and
extraction with wire resistance (`parasitics = "rc"`), on which every figure is measured. The
committed block is the tail form of the gain-closure plan: the output stages of both halves return
through their emitter resistors to a shared tail sink. The sinks take their gate from a mirror of
the reference current on a seventh pin, `ibias`, and the tail sink runs in triode. It replaced the
self-biased block that came first. Its layout is a macro with its pins on the edges, and every DC
path is drawn within the kit's current density, which `make density` checks. Every binding row that
the benches measure is met at every corner except the gain, which the sizing page, *Sizing of
darlington_amp*, shows to be out of reach by sizing on either circuit. The offset trim, the
remaining benches and views, and three of the four faults of the specification are not built yet.
`signoff/pending` lists every row that is not met or not built, with its reason, and the block
page, *darlington_amp*, gives the block's figures.

The tool is `bin/lewtrim`. It reads the kit from the environment, and every command refuses to
start when `PDK` is unset or names a kit that is not installed under `PDK_ROOT`, or any kit other
than `ihp-sg13g2`. `PDK_ROOT` defaults to `/opt/pdk`. The Makefile sets both when they are
unset and stops on any other kit, and the tests run on `ihp-sg13g2` whatever the shell names.

    export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2

## Set-up on a fresh machine

Build the reference block (netlist and layout), as root on a chip machine:

    make setup all

Run the tests:

    make setup test

A passing run ends with the listed misses of `signoff/pending` and the totals, and exits with 0:

    miss: twoport-ft (...)
    miss: halved-feedback-gain (...)
    miss: stability-ring-growing (...)
    3 listed misses
    569 passed, 0 failed

The run prints some lines that are no fault. tcltest writes `env array elements created:
OMP_NUM_THREADS` after each file that starts ngspice, because every batch sets it to 1. It names
the files of the listed misses under `Files with failing tests`, and under `Warning: files left
behind` the run folders and outputs that the tests keep in `build/tests` to be looked at. On
stderr, the layout tests print the overlaps that `layout/cells.tcl` finds in their planted cases,
such as `m3: outp 0.0 0.0 1.0 10.0 against b2p -1.0 4.0 2.0 5.0`.

`make setup` installs the Debian packages the tool uses (Tcl 8.6, tcllib, make, rsync, patch,
python3, gnuplot). Python 3.11 or later is needed, because the limits are read with its `tomllib`,
and `make setup` stops with a message on an older one. The EDA tools (ngspice, Magic, KLayout,
Netgen, xschem) and the kit under `$PDK_ROOT` come with the machine image, and `make setup` stops
with a message if one is missing. Every package named in the
requirements is served here, so no substitute is used.

## Commands

Paths given on the command line are taken from the current folder. Every default path is in the
project, so the tool can be run from any folder.

The two tables below are printed by `bin/lewtrim help --markdown`, and a test holds the README
equal to them. `bin/lewtrim help COMMAND` and `bin/lewtrim COMMAND --help` print one command's
synopsis and options from the same table. RESULT defaults to `design/darlington_amp/sizing.tcl`
and SPEC to `specs/darlington_amp_tail.tcl`.

| command | what it does |
| --- | --- |
| `characterise [--short] [--jobs N]` | full sweep of npn13G2 into `char/tables`, `char/plots` and `char/report.md`; with `--short`, a few points compared with the committed tables (run in CI) |
| `write [RESULT] [--out DIR]` | SPICE netlist, xschem schematic and symbol of a sizing result |
| `check [RESULT] [--jobs N] [--input-level V] [--no-wiring]` | operating point at every corner, rejects any VCE above the `vce_max` row (1.4 V), any port current above our `port_dc_current` row (10 uA) and a block whose supply or collector currents fall below the block spec's `least_current` |
| `predict [RESULT] [--corner NAME] [--parasitics NETLIST] [--tables DIR] [--step GHZ] [--ibias-scale S]` | equation model of the block |
| `size [SPEC] [--out RESULT] [--start RESULT] [--wiring TABLE] [--budget N] [--jobs N] [--undrawn]` | search of a sizing over the corners, every figure from ngspice |
| `wiring EXTRACTED_NETLIST [--result RESULT] [--out TABLE]` | wiring table (capacitance and wire resistance) of an extracted netlist for the next search |
| `density [RESULT] [--paths FILE] [--jobs N]` | current of every rppd body and of every track, via and contact array that the layout lists on a DC path, the largest of any corner and ibias scale, against the kit's limits |
| `help [COMMAND]` | this text, or one command's synopsis and options; `--help` after any command does the same |

| option | commands | meaning | default |
| --- | --- | --- | --- |
| `--jobs N` | characterise, check, size, density | ngspice runs at a time, each on one thread, at least 1 | the core count |
| `--input-level V` | check | holds both inputs at V, from 0 to the supply, through 50 ohm instead of their own open level, as a source of another block would | the open level |
| `--no-wiring` | check | leaves out the wiring table of the last extraction (`design/darlington_amp/wiring.tcl`) | the table is put in |
| `--ibias-scale S` | predict | the tail form's ibias as a multiple of the generator's nominal | 1 |
| `--short` | characterise | the short comparison instead of the full sweep | off |
| `--out DIR` | write | folder of the three views | `design/darlington_amp` |
| `--corner NAME` | predict | corner of the limits file | `typical` |
| `--parasitics NETLIST` | predict | extracted netlist whose capacitance and wire resistance are added | none |
| `--tables DIR` | predict | device tables of `characterise` | `char/tables` |
| `--step GHZ` | predict | frequency step, from 0.01 to 9 GHz, so at most 901 frequencies from 1 to 10 GHz | 1 |
| `--out RESULT` | size | result file, not a folder, with `evaluations.txt` beside it | `build/size/sizing.tcl` |
| `--start RESULT` | size | sizing that the search starts from | the committed sizing |
| `--wiring TABLE` | size | wiring table of the layout that the search sizes for, such as a study layout's | `design/darlington_amp/wiring.tcl` |
| `--budget N` | size | most evaluations of the search, at least the stages' own need | 200 |
| `--undrawn` | size | lets the pick use the RE bypass, the tracking diode or the tail form's pmos sources, which the layouts do not draw | off |
| `--paths FILE` | density | the layout's list of the tracks, via and contact arrays on DC paths, written by `make layout` | `build/layout/darlington_amp.paths` |
| `--result RESULT` | wiring | sizing whose netlist names the terminals | the committed sizing |
| `--out TABLE` | wiring | table file, not a folder; the committed table is replaced only when named here | `build/wiring/wiring.tcl` |

The corners are those of `signoff/darlington_amp.limits.toml`: `typical`, `typical_cold`,
`typical_hot`, `slow_cold`, `slow_hot`, `fast_cold` and `fast_hot`. The cold corners are at -40 C
and the hot ones at 125 C.

Note that plain `lewtrim write` overwrites the committed views in `design/darlington_amp/`.
`make netlist` writes them into `build/design` instead, and sign-off holds the committed copies
equal to them. The Magic layout reads the committed netlist
(`design/darlington_amp/darlington_amp.spice`), not the one in `build/design`.

`predict` prints Sdd21, Sdd11 and Sdd22 from 1 to 10 GHz in steps of `--step`, the noise figure at
5 GHz with the share of each noise source, the bias point, the least stability factor mu over its
grid and Q2's collector-base capacitance, each figure also as a `name = value` line.

A sizing result is in one of two forms. The committed block is `bias tail`, the gain-closure circuit
(*darlington_amp*, Circuit and Tail form): RE of both halves returns to a shared node on a tail
sink, the sinks take their gate from a mirror of the reference current on a seventh pin `ibias` (the
tail sink runs in triode), and the result may add neutralisation capacitors (`cn`) and pmos sources
into the taps (`mp`, `mpref`). The committed sizing has CN and no pmos sources. Its block spec is
`specs/darlington_amp_tail.tcl`. `bias self` is the self-biased form that came first: each half is
self-biased and the sinks mirror a reference from RREF, with the block spec
`specs/darlington_amp.tcl`. Every command takes both forms. For the tail form, `check`, `size`, the
tests' bench decks and the sign-off benches drive `ibias` from `benches/ibias.inc` at the
generator's nominal current and at both ends of its tolerance, and keep the worst figure of the
three.

Every width and length of a sizing result, and of a range in a block spec, carries a unit or an
exponent (`12u` or `12e-6`), because ngspice reads a bare 12 as 12 m. Each size is held to the
kit's layout rules for its device and to the project's largest size of 2000 um:

| device | keys | least size |
| --- | --- | --- |
| rppd | `re`, `rla`, `rlb`, `rf1`, `rf2`, `rref` | 0.5 um wide (Rppd.a) and long (Rppd.e) |
| cap_cmim | `cb`, `cn`, `re_bypass` | 1.14 um a side (MIM.a), 1.3 to 5625 um2 (MIM.f, MIM.g) |
| sg13_hv_nmos | `mb`, `mref`, `mt` | 0.45 um long (Gat.a3), 0.15 um a finger (Act.a) |
| sg13_hv_pmos | `mp`, `mpref` | 0.4 um long (Gat.a4), 0.15 um a finger (Act.a) |

Nx of an npn13G2 runs from 1 to 10. A key, a device's field or a spec variable given twice is
refused with both line numbers, and so is a row or corner of a limits file given twice. A row with
its min above its max is refused, as is a row whose figure its bench does not print, before any
run. A block spec also gives `least_current`, the least supply current and the least collector
current of each unit of Q1, Q2 and the tracking diode. `check` holds them at every corner and ibias
scale, so that a block that does not amplify fails even when its VCE and port currents pass.

`lewtrim wiring` takes the netlist that `make signoff` extracts,
`build/signoff/darlington_amp/netlists/darlington_amp.spice`, and writes `build/wiring/wiring.tcl`.
The committed `design/darlington_amp/wiring.tcl` is replaced only when `--out` names it. A netlist
that holds no extracted capacitor, such as the schematic netlist, is refused, and so is an
extraction whose nets all read 0 fF. A net whose terminals share their paths,
such as the tap, is written as `link.NET.A.B` entries, the resistances left between its terminals
and its own node once the rest of its wiring is eliminated, and the sizer inserts them. Tables of
earlier versions, which gave such a net a `trunk.NET` entry, are still read.

## Sizing

The default `bin/lewtrim size` (the tail spec from the committed sizing and wiring, a budget of
200) took 6 min 59 s on 2 cores for 95 evaluations and exited with 3, the gain row missed at
14.83 dB. That run was pinned to two cores with `taskset`, so `--jobs` took 2, on the working tree
of 2026-12-24 that added the `rppd_density` row and the RLA and RLB widths to the tail spec. Every stage prints a
progress line at least every 5 s of runs, with the evaluations done of the budget. The result and `evaluations.txt` are written under other names
during the run and renamed together when it has finished. A run that fails leaves the last good
result and its `evaluations.txt` as they were, says so, and keeps its own evaluations in
`evaluations.txt.partial`. An interrupted run leaves the same `.partial` file, and the next run
says so.

The search runs in two phases. When the start misses a hard row (supply, VCE, Q2's VCB, CN
against Cbc or a stability row), phase one first lowers the sum of every row's normalised
shortfall, a row that the start met weighing ten times its loss, by moving each tuned variable up
and down in rounds on at most a third of the budget. Phase two then runs the stages from the best
of phase one, with every row it meets held. The report ends with a verdict on each missed row: its
best figure over the evaluations, the met rows that sat inside their guard band there, the rows
that evaluation gave up, and the variables that differ from the result there. A row that the start
met and the result misses is printed as given up, with the rows it was traded for. A sizing with
any npn13G2 above the VCE row at any corner is never written. When the pick is above it, the best
sizing measured at every corner that holds it is taken, and failing that up to three evaluations
that held it at their own corners are measured at every corner.

Two rows are held tighter by the search than by sign-off. The supply is held 0.3 mA under its
row, which the comparator's preamplifier draws while the block calibrates, and then 0.2 mA more as
its guard band, so a pick draws at most 29.5 mA at fast_hot and +3% ibias. mu is held at 1.05 or
more at every corner and ibias scale, because the output pair's negative conductance grows when
cold and at +3% ibias, and the next layout moves mu too. Every bench of an evaluation, the
stability bench included, runs at the three ibias scales. A candidate whose operating point does
not converge at a corner fails as a whole, and it is never scored on the corners that ran.

The tail spec offers a cross-coupled npn13G2 pair at the outputs (`pair {nx N}`), with its
collectors on `outp` and `outn`, its bases on the opposite outputs and its emitters on an hv nmos
sink mirrored from `ibias` (`mpair {w W l L ng N}`). It is a negative conductance for the
differential signal, which cancels part of the load's, and a diode-like load for the common mode.
Its sink width trades gain against the match rows and mu. The layout does not draw the pair yet,
so the search takes it only with `--undrawn`.

| exit code | meaning |
| --- | --- |
| 0 | a result is written and meets every row |
| 1 | no result is written, for the reason printed (bad input, a failed run, a spent budget, or no evaluated sizing that holds the VCE row, with the least VCE found and where) |
| 2 | unknown command |
| 3 | a result is written but misses rows, which its first line names and the report's verdict explains |

Two `lewtrim size` runs must not share one work tree at a time, because both use `build/runs/size`.

A result is adopted by copying it over the committed sizing, writing the views from it and
checking it, then laying it out and signing it off:

    cp build/size/sizing.tcl design/darlington_amp/sizing.tcl
    bin/lewtrim write
    bin/lewtrim check
    make signoff
    bin/lewtrim wiring build/signoff/darlington_amp/netlists/darlington_amp.spice --out design/darlington_amp/wiring.tcl

The new wiring table is then the input of the next search.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine. It runs the
kit's DRC, signoff's LVS and extraction, and our benches in `benches/` on the extracted netlist at
every corner of the specification:

    make signoff

Only a last line of `SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN` means that every
failing item is on the pending list, which is the state while rows are still open. CI
(`.ci/run`) runs the tests, builds everything from source, runs `signoff run` whole and prints
`signoff/pending`.

signoff does not run our decks directly. Each bench of `signoff/darlington_amp.toml` is the command
`tclsh benches/scaled.tcl NAME`, which puts the body of `benches/NAME.sp` on signoff's header and
cell netlist. For a cell with an `ibias` pin it adds the pin and the generator and runs the deck at
0.97, 1 and 1.03 times the generator's law; a cell without the pin runs once. It then prints each
figure once: a figure that a row of the limits or of our configuration judges at its worst scale,
any other at nominal. A mismatch sample comes from the seed in signoff's header, so its three runs
share one draw. The command fails when a run fails, when a figure is missing at one scale, or when
a `name = value` line holds no finite number. Each scale's deck and log are in the run's folder
under `ibias_SCALE`. `benches/sizer.tcl` compares `lewtrim predict --ibias-scale` with the
simulation at each scale in the same way and prints the largest error. The power-up bench runs
through `benches/powerup.tcl`, which wraps the same runs and then compares the end of the power-up
with the operating point over every node that has a DC path to a port, leaving out and counting
the extraction's unconnected pieces of metal (*darlington_amp*, Power-up).

Simulations run on KLU, because Sparse spends most of a run factoring the extracted netlist.
Sign-off sets `[spice] options = "klu"` in `signoff/darlington_amp.toml`, and the tool's runner
(`lib/lewtrim/run.tcl`) puts `.options klu` on every deck it starts. ngspice 45 refuses `.noise`
under KLU, so the noise analyses set `option sparse` first. The two-port deck of `characterise`,
which runs sp with noise, stays on Sparse as well, because its noise correlation came out wrong
under KLU (Rn off by about a factor of 100). With KLU the whole `signoff run` of the committed block
took 4 min 45 s on 8 cores (29 CPU minutes, working tree of commit eebb5f7, 2026-12-24), where its
first sign-off on Sparse took 74 min 40 s (496 CPU minutes) and the stability bench timed out at
three corners. Under KLU the operating point of the extracted block fails at a few corners under
one gmin and converges under another, so each bench deck starts at `option gmin=1e-14`, and after a
failed operating point the runner tries 1e-13, 1e-12, 1e-11 and then 1e-10 S, changing only that
line, keeps each failed try's log as `run_gmin_VALUE.log`, and `benches/scaled.tcl` prints a note.
The last two steps came with the redrawn block, whose noise deck at typical_cold and 0.97 times
the ibias law failed its operating point under 1e-14 to 1e-11 S and converged under 1e-10 S.

## Current density

`make density` runs `lewtrim density` on the committed block and fails naming every path past the
kit's limit. It takes the operating point at every corner and ibias scale with a 0 V source in
series with every terminal of every device, so each terminal's current is read directly. A net
carries at most the larger of the current its devices draw from it and the current they push into
it, which bounds every piece of its wiring and counts a supply's pin. The layout script lists each
track, via array and contact array that it draws on a DC path in
`build/layout/darlington_amp.paths`, one a line with its net, layer, width in um or cut count,
and whether it carries the net's current or only one instance's terminal. Contacts inside the
kit's npn13G2 cell are the kit's device design and are not listed. Every rppd body of the netlist
is judged by its width. The limits are the kit's (SG13G2 Process Specification, section 2.15
Maximum Current Densities, and IMRPPD of section 2.8), which hold for 11 years at 105 C, and the
check applies them at the hot corners' 125 C as they stand.

| layer | limit |
| --- | --- |
| Metal1 | 1 mA/um (0.36 mA up to 0.36 um wide) |
| Metal2 to Metal5 | 2 mA/um (0.6 mA up to 0.3 um wide) |
| TopMetal1, TopMetal2 | 15 and 16 mA/um |
| Contact | 0.3 mA a cut |
| Via1 to Via4 | 0.4 mA a cut |
| TopVia1, TopVia2 | 1.4 and 10 mA a cut |
| rppd | 1.2 mA/um of width |

The search holds the rppd bodies too, as the hard row `rppd_density`: RLB carries Q2's collector
current, RLA adds Q1's collectors and the base current that RF1 and RF2 carry, and RE carries one
Q2 unit's emitter current, each from the dc bench's first units. The tail spec gives the widths of
RLA and RLB as tuned variables.

## Layout of the repository

| folder | contents |
| --- | --- |
| `bin/`, `lib/lewtrim/` | the tool and its Tcl package, whose number parser and netlist reader (`spice.tcl`) the layout uses too |
| `char/` | device tables, plots and report, made by `lewtrim characterise` |
| `design/darlington_amp/` | the block's sizing, netlist, schematic, symbol and wiring table, and the sizing studies in `study/` |
| `layout/` | Magic Tcl floorplans of the block's two forms (`darlington_amp.tcl`, `darlington_amp_tail.tcl`, which the Makefile picks by the netlist), procedures shared by cell layouts (`cells.tcl`), the npn13G2 emitter counts of the netlist (`emitter_counts.tcl`) and KLayout Python helpers |
| `benches/` | ngspice testbenches, the command through which signoff runs them (`scaled.tcl`), the power-up bench's judge (`powerup.tcl`), the sizer bench and the ibias generator of the tail form (`ibias.inc`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest suite, with our own inputs in `cases/`, outside files in `fixtures/` and the patches of the `[[fault]]` entries in `faults/` |
| `specs/` | block specs that the sizer reads |
| `doc/` | block page, sizing study, design review and the KLayout LVS record |
