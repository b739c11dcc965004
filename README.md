# TONIC

    make          # builds the SKY130 VCT from source and signs it off
    make test     # runs the package's tests

Both commands start from a fresh checkout on a machine that has the tools
below. `.ci/run` does the same in CI and installs the Debian packages it
needs first.

TONIC is a Tcl package that sizes, lays out, characterises and trims a
low-voltage bulk-driven transconductor (VCT) on SKY130 and SG13G2. This
release holds the SKY130 VCT cell with its constant-gm bias, start-up,
replica and 4-bit trim string, and with the input devices' sources held
by flipped voltage followers, drawn in Magic and run through sign-off.

## 1 Tools

The flow needs the following programs on PATH and the process kits under
`$PDK_ROOT`.

| tool     | used for                                                  |
|----------|-----------------------------------------------------------|
| tclsh    | the package, benches and tests (Tcl 8.6 with tcltest)     |
| ngspice  | every simulation                                          |
| xschem   | schematic netlists                                        |
| magic    | layout, with the kit's device generators                  |
| netgen   | layout against schematic, run by `signoff`                |
| signoff  | the project's sign-off                                    |

`signoff` is the machine's sign-off command, and the project needs it.
`make` ends with `signoff run signoff/vct_sky130.toml`, and only its last
line SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that
every failing item is on the open list in `signoff/pending`, which CI
prints. The project fetches no package from any registry.

## 2 Use

The cell `vct` has the ports listed below, in the order of its
subcircuit.

| port       | direction | function                                            |
|------------|-----------|-----------------------------------------------------|
| vdd, vss   | supply    | 1.8 V supply and ground                             |
| inp, inn   | input     | differential input on the bulks of M1 and M2        |
| out        | output    | output current, Gm (inp - inn), into 0.35 to 0.62 V |
| trim3..0   | input     | 4-bit trim code, trim3 the most significant         |
| ibias_en   | input     | bias enable, high active                            |

The load must hold the output between 0.35 and 0.62 V. That range is
what the two blocks that use the cell impose. The gyrator's nodes are
the outputs of one cell and the inputs of the other, so it holds them at
a common mode of 0.60 V, the lowest that the inputs accept, and its
signal moves each node by at most 20 mV. The ramp charges its capacitor
from a reset level of 0.35 V and is compared up to 0.60 V. The vct bench
holds the output at 0.485 V for every figure except CMRR. It prints
`cmrr_db`, CMRR at 1 kHz as the least over the outputs 0.35, 0.485 and
0.62 V and both ends of the input common-mode range, with the point
where it was found (`cmrr_out_v`, `cmrr_cm_v`), and `cin_pf` and
`cout_pf`, the capacitance at inp and at out at 10 kHz with each port
driven alone.

The inputs must sit at a common mode of 0.60 to 0.70 V. Two chains of
1.33 Mohm each at tt, from inp and from inn, give the replica their
average, so the cell loads a driving source with 2.65 Mohm between the
inputs.
The gates of the input devices follow the same average one VGS below
it, so Gm moves with the common mode by about 0.8 % per 10 mV at
ss_cold and ss_cold_rlow and 0.3 % per 10 mV at tt (signoff run of
commit b9a5a7d). A block should still
drive both inputs in antiphase about a fixed common mode.

A session in tclsh, xschem's console or Magic's console loads the package
and chooses a kit.

    lappend auto_path tcl
    package require tonic
    tonic::kit sky130A
    tonic::emit xschem vct

The commands of this release are listed below.

| command                 | reads                                  | writes                         |
|-------------------------|----------------------------------------|--------------------------------|
| `tonic::kit NAME`       | `kits/NAME.tcl`                        | the kit in force               |
| `tonic::emit xschem vct`| `designs/KIT/vct.sizes`, `xschem/KIT/vct.sch` | `build/xschem/vct.sch` and `vct.spice` |
| `tonic::spice::run`     | an ngspice deck                        | a run folder under `build/runs/` |
| `tonic::trim::pick`     | a table of Gm over the 16 codes        | the trimmed code               |
| `tonic::trim::walk`     | Gm of codes walked toward the target   | the trimmed code               |
| `tonic::corners::header`| a corner of the limits file            | the model header of that corner |
| `tonic::extracted::devices` | an extracted netlist               | its devices with their nets    |
| `tonic::extracted::nets`| an extracted netlist                   | its nodes, wire pieces included |
| `tonic::extracted::breakGate` | a netlist and transistor instances | the netlist with their gates on a loop probe |
| `tonic::hand::loopGain` | operating-point parameters of a column | the source regulation's loop gain |
| `tonic::pex::write vct` | `build/pex/vct.rc.spice` and `vct.c.spice` | `build/pex/vct.spice`, checked against both |
| `tonic::pex::canonical` | Magic's resistance pass and `vct_flat.res.ext` | the pass with every piece named from its terminals or position |
| `tonic::pex::check`     | a merged netlist and Magic's two passes | its figures, or the fault found |

A trim code holds Gm within +-3 % of 20 uS only at the process,
temperature and supply at which it was picked. At a fixed code Gm moves
by a ratio of 1.148 from -40 to 85 C and 1.053 from 1.71 to 1.89 V at tt
(sizing report, section 9), so the code is picked again for each
temperature and supply.

Every row is judged on the project's own Magic RC extraction, which
signoff/vct_sky130.toml names as the cell's `extracted` netlist. `make
build` writes it. layout/extract.tcl reads the layout's GDS into Magic
and extracts it twice, once for capacitance and once for wire resistance
with vdd and vss left out (`extresist ignore`). `tonic::pex::write`
then names every piece again from the device terminals it carries or
its position, because Magic numbers the pieces differently on every
run, so that one layout always gives the same netlist. It keeps the
signal nets' wire networks, eliminating exactly each piece that no
device touches wherever that adds no more links than it removes, and
spreads each of Magic's capacitors over up to four pieces of its two
nets. The result is checked against Magic's two passes: every device on
the pieces that Magic gave it, wire resistance on every signal net that
has it in Magic's pass, the same node voltages as Magic's unreduced
networks when ngspice solves both, and the capacitance of each pair of
nets within 1 %. The capacitance check guards the bookkeeping of the
merge, which keeps every capacitor by construction. signoff holds the
netlist to the schematic and to Magic's capacitance in its pex check.

This way was taken rather than redrawing the supply wiring because the
cost sat in the supply meshes and nothing else. signoff's full
extraction of the cell has 14,532 wire resistors, 10,752 of them on vss
and 645 on vdd. Without those two meshes the solver's fill-in at tt fell
from 107,023 to 31,759 non-zeros, and the 16-code Gm table from 63 s to
8.5 s on one core (the table decks of the sizing report at tt, commit
8a75078), while Gm moved by at most 0.08 % at tt and ss_cold. A redraw
would have had to remove thousands of pieces of guard ring and tap
wiring that Magic splits at every contact, and the same extraction
would still have sat in every bench run. Section 8 of
doc/sizing_sky130.rst compares the two netlists at tt and ss_cold in
every run of the report.

Each bench run first takes the operating point of the schematic netlist
at the same corner and seeds the extracted netlist with it through
`.nodeset`. The same run solves the code with every bit flipped, and the
nets that move by more than half the supply between the two codes (the
trim inverters' outputs) are left out of the nodeset, because held at
the seed code's levels they made every other code of a run take up to
790 Newton iterations, most with gmin stepping, against about 12 without
them
(doc/design_review.rst, finding 71). The operating points behind Gm are
solved with `reltol=1e-5` and the supply ramps with ngspice's default
of 1e-3 (finding 72). Gm is read from `.ac` at 1 Hz. A supply ramp that ends with
an inner net more than 0.1 V outside the supply where the bias is read
has jumped to a false solution, and runs once more with steps ten times
shorter (doc/design_review.rst, finding 49).

`make check` runs benches/sizing.tcl on the same netlist at the seven
sign-off corners, in parallel tasks (`JOBS`, the core count by default),
and writes build/sizing_check.rst. It gives the trimmed Gm with a hand
check, every column device's headroom at the trimmed code over the
output range and both input common-mode ends and at the top code, the
current budget, the two source loops broken together in antiphase and
in phase with their gain and phase margin, Gm's phase lag at 1 and
2 MHz, and a 20 mV differential step at ss_cold and ff_hot. It fails
where a phase margin is under 60 degrees, where a cross-check disagrees
(the loop gain by hand, Gm's lag from a 1 MHz sine in a transient, the
step's final current against Gm, its rise time against a second-order
loop), and where a column device is out of saturation while
signoff/pending does not hold the cmrr row that its saturation serves.
CI runs it after `signoff run`.

`make report` runs the same sections with the study and writes
doc/sizing_sky130.rst, which is committed with the run that made it and
written again at each change of the design. The study adds the trim
steps over temperature, the window with the res_xhigh_po card's
coefficient by hand and its check by a second simulation, the
comparison with the netlist that `signoff extract` writes with the
supply meshes (`-D extracted=`), which fails where a figure that
sign-off reads differs by more than 0.5 %, and the spread budget. It
stays out of CI because it takes about 6 minutes on two cores, more
than half of its CPU time on the full extraction (369 s for its 36
tasks on commit ab2214b, of which the two runs on the full extraction
took 202 and 224 s).

Besides the locked rows, signoff/vct_sky130.toml holds one row of the
project's own, gm_common_mode, which judges Gm at the trimmed code at
both ends of the input common-mode range against 20 uS with the same
+-3 % as gm_trimmed, so the trim error counts in it. It is a binding row
and stays on the open list while it is missed (see doc/design_review.rst,
sections 3 and 10).

Two longer runs stand outside CI and are repeated at each design
review. `make crossings` runs `signoff sim` on the vct bench at the 34
crossings of the specification's ranges that are not sign-off corners
(processes tt, ss, ff, sf and fs, -40 and 85 C, 1.71 and 1.89 V,
passives low and high). The crossings are the corners of
signoff/vct_sky130_crossings.toml, which signoff/crossings.tcl writes.
Each crossing is a run of its own,
`signoff sim signoff/vct_sky130_crossings.toml vct --samples 0 --corner NAME -j 1 --out build/crossings/NAME`,
and benches/crossings.tcl starts at most `JOBS` of them at a time. It
keeps each run's exit status and printed lines in its folder (`status`
and `sim.log`), so a failed run leaves the other crossings whole. The
report writer in the same file then copies each crossing's values.csv,
its testbench line and the rows that its table.md gives the status
missed, with signoff's worst value and limit, into
doc/crossings_sky130.rst, and judges nothing itself. A run that failed
is listed with the first lines it printed, and crossings that were not
run are named. The report ends with one `tonic:crossing:NAME` row for
each crossing with a missed row, built from the statuses and values
that signoff wrote, for signoff/pending. `make crossings
CROSSINGS="NAME ..." CROSSINGS_REPORT=build/FILE` runs some crossings
only and leaves the committed report alone. The command fails after
writing the report when a run failed.
The mismatch run is
`signoff sim signoff/vct_sky130.toml vct --corner tt --samples 300`.
Each crossing and each sample beyond the 40 sign-off seeds that misses
a row stands on the open list as a `tonic:crossing:` or `tonic:mc:` row.

The ngspice runner reads figures from standard output alone and keeps
standard error in its own log (deck.err), which it searches for faults,
because a note on standard error can otherwise land inside a figure
line.

## 3 Repository

The folders are listed below.

| folder          | holds                                                    |
|-----------------|----------------------------------------------------------|
| `tcl/tonic/`    | the package                                              |
| `kits/`         | one file of facts a kit                                  |
| `designs/KIT/`  | sizes files                                              |
| `xschem/KIT/`   | schematics, the net table and the schematic generator    |
| `layout/`       | Magic Tcl generators and the RC extraction script        |
| `benches/`      | ngspice decks and the Tcl drivers that `signoff` runs    |
| `signoff/`      | configurations, the locked limits copies and `pending`   |
| `tests/`        | tcltest suites, `cases/`, `fixtures/` and `faults/`      |
| `doc/`          | the sizing report and the design review table            |

Build output goes to `build/`, which is not committed.

## 4 CI time budget

CI must end within 60 minutes on two cores. Each kit's `signoff run`
holds at most 15 minutes with all of its blocks, samples and faults, and
each block gets a line in the following table before its bench or its
sizing check is added to CI. The measured times come from `.ci/run` on
a fresh clone of commit c965cd8 with CI=true, an empty HOME and
`taskset -c 2,3`, with no other simulation on the machine.

| stage                                                         | budget (min) | measured (min) |
|---------------------------------------------------------------|--------------|----------------|
| views and tests                                               | 5            | 0.2            |
| SKY130 `signoff run`: drc, lvs, pex, the vct bench at seven corners with 280 samples, fault no_startup | 10 | 9.2 |
| SKY130 gyrator and ramp benches, faults half_width_input, bulk_source_short, open_trim_tap and trim_minmax_swap | 5 | not built |
| SKY130 sizing check                                           | 3            | 0.8            |
| SG13G2 `signoff run`: the VCT, gyrator and ramp with five faults | 15        | not built      |
| SG13G2 sizing check                                           | 3            | not built      |
| total                                                         | 41           | 10.2           |

In that run the vct bench took 445 s of `signoff run` and the fault
104 s. On one core a mismatch sample takes 2.6 s at tt, where the walk
solves three codes, and 3.6 to 3.9 s at ss_cold_rlow, where it solves
nine. A nominal corner takes 17 s at tt and 23 s at ss_cold_rlow, of
which the two supply ramps take about 9 s. The study of `make report`
stays out of CI.
