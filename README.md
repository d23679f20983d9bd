# lewtrim-sizer

lewtrim-sizer sizes inductorless resistive-feedback SiGe amplifiers on IHP SG13G2 from equations
and ngspice runs. It is a Tcl tool: tclsh drives ngspice 45 with `PDK=ihp-sg13g2`, and the kit's
`.spiceinit` is copied beside each deck. We prove it on one reference block, `darlington_amp`, a
fully differential DC-coupled Darlington feedback amplifier with 100 ohm differential ports and a
3.3 V supply. The block is laid out with Magic Tcl scripts and signed off over the corners and
mismatch of its specification, `signoff/darlington_amp.limits.toml`.

The tool is `bin/lewtrim`. Its first command characterises the device:

    bin/lewtrim characterise            full sweep of npn13G2, writes char/tables and char/report.md
    bin/lewtrim characterise --short    a few points, compared with the committed tables (run in CI)

The sweep covers Nx, collector current, the HBT corners and three temperatures, and extracts the
two-port noise parameters by the Z-parameter method. `char/report.md` gives the optimum collector
current for each frequency.

A sizing result (`design/darlington_amp/sizing.tcl`) holds every device size of the block. The
other commands work on it:

    bin/lewtrim write [RESULT] [--out DIR]    netlist, xschem schematic and symbol of the result
    bin/lewtrim check [RESULT]                operating point at every corner, rejects any VCE above 1.4 V
    bin/lewtrim predict [RESULT] [--corner NAME]   equation model: Sdd21, Sdd11, Sdd22 and NF at 5 GHz
    bin/lewtrim size [SPEC] [--start RESULT]  search over the corners, writes build/size/sizing.tcl
    bin/lewtrim wiring EXTRACTED_NETLIST      wiring table (capacitance and wire resistance) for the next search

`make netlist` writes the views into `build/design`, and sign-off holds the committed copies in
`design/darlington_amp/` equal to them. The Magic layout reads the written netlist.

The amplifier core is sized by `lewtrim size`, laid out, and goes through DRC, LVS and
extraction with wire resistance (`parasitics = "rc"`), on which every figure is measured. Every
binding row that the benches measure is met at every corner except the gain, which
`doc/sizing.md` shows to be out of reach by sizing on this architecture. The offset trim, the
remaining benches and views, and the faults of the specification are not built yet.
`signoff/pending` lists every row that is not met or not built, with its reason, and
`doc/darlington_amp.md` gives the block's figures.

## Set-up on a fresh machine

Build the reference block (netlist and layout), as root on a chip machine:

    make setup all

Run the tests:

    make setup test

`make setup` installs the Debian packages the tool uses (Tcl 8.6, tcllib, make, rsync, patch, gnuplot). The
EDA tools (ngspice, Magic, KLayout, Netgen, xschem) and the kit under `$PDK_ROOT` come with the
machine image, and `make setup` stops with a message if one is missing. Every package named in the
requirements is served here, so no substitute is used.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine. It runs the
kit's DRC, signoff's LVS and extraction, and our benches in `benches/` on the extracted netlist at
every corner of the specification:

    make signoff

Only a last line of `SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN` means that every
failing item is on the pending list, which is the state while rows are still open. CI
(`.ci/run`) runs the tests, builds everything from source, runs `signoff run` whole and prints
`signoff/pending`.

## Layout of the repository

| folder | contents |
| --- | --- |
| `bin/`, `lib/lewtrim/` | the tool and its Tcl package |
| `char/` | device tables, plots and report, made by `lewtrim characterise` |
| `design/darlington_amp/` | the block's netlist |
| `layout/` | Magic Tcl floorplan of the block, procedures shared by cell layouts (`cells.tcl`) and KLayout Python helpers |
| `benches/` | ngspice testbenches that signoff runs |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest suite, with our own inputs in `cases/` and outside files in `fixtures/` |
| `specs/` | block specs that the sizer reads |
| `doc/` | block page, sizing study, design review and the KLayout LVS record |
