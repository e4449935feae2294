# IMPEL

IMPEL writes Liberty timing for static CMOS gates of sky130_fd_sc_hd without
simulating the cells. A compact device law is fitted once per corner to ngspice
DC sweeps of the transistors that the cells use. Each cell's transistor netlist
is read and reduced to its series-parallel pull-up and pull-down networks, and
the charge-based delay model of "Delay Model for Static CMOS Complex Gates" is
evaluated for every input, sensitising side-input vector, slew and load. The
leakage of every full input state is the DC balance of the channel, GIDL and
junction currents of every transistor, from the same fit. The
written tables are checked against fresh ngspice runs and against the kit's own
tables by the sign-off command.

## Build and test

Two commands set everything up on a fresh machine, from the repository's root:

```
make lib      # creates .venv, installs the package, fits the devices, writes build/lib/
make check    # unit tests, both libraries, signoff/pending, impel verify on every cell, signoff run, impel compare
```

The cells are listed in cells.txt: inv_8, nand4_1, nor3_2, nand2_1, nor2_1, a221oi_1,
o311ai_1 and a2111oi_2. A second library holds nand4_1 and a221oi_1 (cells_extracted.txt)
characterised on their layouts extracted by Magic, with every junction area and
perimeter and every wiring capacitor: `make extract fit-extracted extracted` writes
build/lib/tt_025C_1v80_extracted/ and build/lib/impel_sky130_fd_sc_hd__tt_025C_1v80_extracted.lib,
and signoff/impel_extracted.toml points signoff at the same extracted netlists.

`make lib` writes one Liberty file per cell in build/lib/tt_025C_1v80/ and the
merged library build/lib/impel_sky130_fd_sc_hd__tt_025C_1v80.lib. The merge
leaves out every cell and arc that signoff/pending lists. `make check` fails when
a unit test fails, when a `miss:` row of signoff/pending names one of our accuracy
gates, when `impel verify --spice` finds an arc of a cell in cells.txt that misses
its bound, when `impel verify --leakage` finds a state or an internal node that
misses its bound, or when `signoff run` fails, and the same for the extracted library,
whose own rows are `arc:extracted/CELL/PIN/EDGE/WHEN`, `leak:extracted/CELL` and
`miss:grid/extracted/CELL/PIN`. It also fails when the `miss:grid/` rows disagree with
the grid misses that `impel char` reports. The last step, `impel compare`, fails when
its median of our tables against the kit's differs from the one signoff reports. CI
runs `.ci/run`, which installs what it uses and then runs `make check`. Each step of
the run appends its CPU and wall time to build/ci-steps.txt, and `make check`
prints them as a table at its end.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 | device sweeps, reference transients |
| Magic 8.3.629 | extraction of the cells' layouts for the extracted netlist variant |
| `signoff` | the project's sign-off: reading, kit median, delay and slew against ngspice, faults |
| OpenSTA (`sta`), Yosys | reading the written Liberty (through `signoff`) |
| Python 3.11 | the package, with numpy, scipy, lmfit, liberty-parser, jinja2 and pytest, all served by PyPI |
| the sky130A PDK under `$PDK_ROOT` | models (libs.tech/combined), cell netlists, Liberty headers and grids, LEF |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that everything that failed stands on signoff/pending, which lists every
unmet figure and every part of the specification not built yet.

## Commands

| command | writes |
|---|---|
| `impel fit --pdk sky130A --lib tt --temp 25 --vdd 1.80 --netlist plain\|extracted --cells cells.txt` | build/fit/tt_025C_1v80/plain/devices.json (extracted/ for the extracted netlists, which need `impel extract` first), fit-report.txt, devices.sp; the report gives every law's error on its sweeps, each off-state term (channel, GIDL and GISL, junctions) at ngspice's own bias of every transistor in every input state of the listed cells, and every parameter with what it is for |
| `impel char cells.txt -o build/lib --corner tt_025C_1v80 [--netlist plain\|extracted]` | build/lib/tt_025C_1v80/CELL.lib (tt_025C_1v80_extracted/ for the extracted netlists) with the timing and one `leakage_power` group per input state, and char.json (CPU per pin and arc, and per cell the leakage states, mean and worst power in pW and leakage CPU) |
| `impel char cells.txt --leakage-only [--only CELL]` | the leakage groups and `cell_leakage_power` of CELL.lib rewritten in place, every other line kept; needs the files of a full `impel char` |
| `make char-leakage ONLY=CELL` | the same through make, as `make char-only ONLY=CELL` is for a full rebuild of one cell |
| `impel verify CELL --spice [--seed N] [--pin PIN] [--pending signoff/pending] [--netlist plain\|extracted]` | per-arc error histograms and worst points of the written Liberty against ngspice transients, with each arc's worst ratio to signoff's 5 % or 2 ps, build/verify/CORNER/CELL.json; exits 0 when every arc passes, 1 when an arc misses, or a left-out arc is worse than its row or meets 5 % or 2 ps at every point, 2 when the check stops before a verdict |
| `impel verify CELL --spice --point PIN:EDGE:SLEW:LOAD` | the Liberty value against one ngspice transient (slew in ns, load in pF) |
| `impel verify CELL --leakage [--pending signoff/pending]` | every leakage_power group and cell_leakage_power of the written Liberty against ngspice .op of every full input state, and every internal node against the leakage balance, build/verify/CORNER/CELL.leakage.json; exits 0 when everything passes, 1 when a state or node misses or a left-out cell is worse than its row, 2 when the check stops before a verdict |
| `python -m impel.pending signoff/pending [--char CHAR_JSON CELLS]...` | prints the pending list; exits 1 when a row is garbled, a `miss:` row names an accuracy gate, or, for each library given by its char.json and cell list, a `miss:grid/` row disagrees with the char.json or the char.json cannot be read; `make pending` and `make pending-extracted` give the two libraries |
| `impel extract CELL [-o build/extracted]` | build/extracted/CELL.spice, the cell's layout extracted by Magic with extract/extract.tcl, and Magic's log build/extracted/CELL.log |
| `make extract` | `impel extract` for every cell of cells_extracted.txt (nand4_1 and a221oi_1) |
| `impel compare --shipped tt_025C_1v80 [--config NAME] [--report FILE]` | FILE when given, and prints per cell and arc a histogram of the signed error of our tables against the kit's, with the median and the worst entry, and per configuration (default: impel and impel_extracted) the medians per cell and table kind and the five worst entries, all read from build/signoff/NAME as `signoff run` left it; exits 0 when the median over every entry agrees with signoff's figure within 0.001 percentage points, 1 when it does not, 2 when an input is missing or garbled |
| `make compare-report` | reports/compare-tt.md from `impel compare`, with reports/compare-notes.md as its analysis |
| `make reports` | reports/first-cells.md, reports/verify-tt.md and reports/leakage-tt.md |
| `make stack-bench` | reports/stack-bench.md: the stacked-device bench of the paper's Section III.C on sky130, our current balance of all three currents against ngspice .op |
| `python -m impel.liberty.difference BEFORE AFTER [-o FILE] [--note TEXT]` | every table of two builds of a per-cell Liberty (or a folder of them and the later files) compared at their shared grid points, naming each table that moved by more than 0.2 ps or 0.2 %, whichever is larger; exits 1 when one moved |
| `make bench` | reports/performance.md: per arc, the CPU of `impel char` per written table point against ngspice per transient on the shipped 7 x 7 grid, the CPU of `impel char` for the cell list and its projection to the eight first-release cells with the fault rebuilds, and the step table of the last `.ci/run` |

Every command needs `PDK_ROOT`. `IMPEL_JOBS` sets the number of worker processes
and ngspice sessions run at once (default: the number of cores), and each ngspice
runs with one thread.

While it runs, `impel char` prints a line as each pin and each cell's leakage is done,
and `impel verify --spice` as each ngspice session is done, with the count so far and
the seconds since the start. SIGINT (Ctrl-C, or to the process group) or SIGTERM to the
command alone ends every worker and every ngspice or Magic run, prints one line and exits
with 130 or 143. Outputs are written through a temporary name, so none is left
half-written. The run folders under build/runs and Magic's log are kept as they stand.

`impel extract` runs Magic on the kit's mag view in build/runs/extract-CELL with a copy of
the kit's magicrc. The netlist keeps every coupling and ground capacitor (`ext2spice
cthresh 0`) and no resistance, one line per drawn device (`merge none`), and every
device's own ad, as, pd and ps in um, as the kit's model library sets scale=1u. Magic
prints a capacitor below 1 aF as 0. Its capacitor order changes from run to run, so the
capacitors are sorted by their nodes and numbered again, which keeps the file and its
digest the same for the same layout. The command fails on a non-zero exit of Magic, on
any error or warning in its log other than the open-file limit of Tcl 8, on a missing
or empty netlist, and on a subckt that differs from the kit's SPICE netlist in its
ports, device count, models, w or l.

An arc that misses is left out of the merged library by an `arc:` row of
signoff/pending, keyed by cell, pin, output edge and the group's `when` exactly as
written (`-` for a pin without conditions), for example
`arc:sky130_fd_sc_hd__nor3_2/A/rise/!B&!C`. The merge removes that edge from that
vector's group, and from the pin's group without a condition wherever that vector
supplies one of its entries. The other vectors stay in.

`impel verify --spice --pending signoff/pending` still judges every arc that a row
leaves out. The arc fails when it is worse than the figure its row records. It also
fails when every point of every arc that the row leaves out, the default group
included, now meets signoff's own bound of 5 % or 2 ps, because signoff rejects a row
under which nothing fails. The failure line names the row to remove. An arc that still
misses 5 % or 2 ps somewhere stays LEFT OUT, even where it meets our class bound.

A pin whose written tables miss the interpolation rule (1 % or 0.4 ps at midpoints
and centres, with at most 15 points an axis) is recorded by `impel char` under
`grid_miss` in char.json, and must stand on signoff/pending as
`miss:grid/CELL/PIN` (`miss:grid/extracted/CELL/PIN` for the extracted library) with
the reason exactly as char.json's `text` gives it, for example

```
miss:grid/sky130_fd_sc_hd__inv_8/A  0:cell_fall misses the interpolation rule at slew 1.28769 ns and load 0.0186587 pF: error 1.356 ps against 0.4 ps with 15 x 15 points, and meeting it needs more than 15 on an axis
```

A note may follow after `; `. The table is named by its vector's number, counted from 0
in the order of the pin's `positions` in char.json, and its kind. The pending check fails on a grid miss without a row, on a
row for a pin that char reports no miss for, on a row whose text differs from char's,
and on a char.json that is missing, garbled or lacks a cell or input of the list.

A cell whose leakage misses is kept in the merged library without its
leakage_power groups and cell_leakage_power, by a `leak:CELL` row whose reason
records the worst state and the worst internal node in the form
`leak:CELL worst state E pW (P %) when WHEN, worst node NODE N mV when WHEN`.
E is |Liberty - ngspice| in pW with two decimals, P its signed share of ngspice in %
with one, and N is |model - ngspice| in mV with one. Each WHEN is a full input state
as the Liberty writes it. A cell without internal nodes ends the figures
with `no internal node`, and a note may follow after `; `. `impel verify CELL
--leakage --pending signoff/pending` still judges such a cell, and fails it when a
state or node misses by more than its row records.

The make targets run the package as `python -m impel.cli` from the repository, so a
patched copy of the project (signoff's faults check) runs its own code. The
console script `impel` does the same thing from an installed package.

## Layout

| path | contents |
|---|---|
| impel/device/ | device laws (strong, moderate and subthreshold channel, GIDL and GISL, junctions), the fit, terminal capacitance matrices |
| impel/cell/ | netlist readers, series-parallel networks, functions and vectors, the Magic extraction |
| extract/ | extract.tcl, the Magic script of `impel extract` |
| impel/solver/ | stack reduction, the DC balance of all three currents (initial nodes and leakage per state), integrated charge balance, closed forms |
| impel/liberty/ | shipped header and grids, writer, merge, grid refinement, the difference of two builds |
| impel/verify/ | transients and .op decks, the points of each arc, the judgement and the reports of `impel verify` |
| impel/decks/ | jinja2 SPICE deck templates |
| impel/pending.py | reading signoff/pending, the check that no `miss:` row names an accuracy gate, and the `miss:grid/` rows against char.json |
| signoff/ | impel.toml, the locked limits files, pending |
| tests/ | pytest; tests/cases/ holds inputs we wrote, tests/faults/ the planted faults |
| reports/ | short reports, each naming the command and date that made it |
| doc/ | design_review.rst |
