# hence-aged

hence-aged characterises IHP SG13G2 standard cells in ngspice, once fresh and once after NBTI
ageing under a stated mission profile, and writes NLDM Liberty that OpenSTA and Yosys read.
Each PMOS gets its own threshold shift from its own stress duty cycle, taken from operating
points of every input vector, and the shift sits in a copy of the kit's transistor netlist as a
series gate source. Rise arcs therefore slow by amounts that depend on stack position and duty.

## 1 Commands

Two commands do all set-up. Both create the virtual environment `.venv` and install the package.

| Command        | What it does |
|----------------|--------------|
| `make library` | Builds fresh and aged Liberty for the eight cells at typ_1p20V_25C under the embedded default profile `profiles/10y_uniform.toml` |
| `make check`   | Builds the CI sample and its late and early libraries, reads them with Yosys and OpenSTA, times designs/compare4.v on them and checks its paths in ngspice, sizes sg13g2_nor3_1, runs CharLib on sg13g2_inv_1 and sg13g2_nand2_1 and prints the comparison, gives the stress and leakage of the 15 IO cells (`make io`), runs the own power and capacitance checks and the test suite, and runs `signoff run signoff/sample.toml` |

`make check` is what `.ci/run` calls. `JOBS=N` sets the number of worker processes, one per
core by default. On the CI sample, `make merge` writes the late and early libraries, `make
readers` reads them with Yosys and OpenSTA, `make sta` times designs/compare4.v and checks its
longest and shortest paths, `make size` sizes sg13g2_nor3_1, `make peer` runs CharLib on
sg13g2_inv_1 and sg13g2_nand2_1 at typ_1p20V_25C, `make checks` runs the power and
capacitance checks, `make reference` the aged reference check and `make chain` the inverter
chain check of Section 3. `make sample-report` writes `reports/sample/<corner>.md` after
`signoff run signoff/sample.toml`.

The eight cells at every kit corner, and at typ_1p20V_25C under both profiles of `profiles/`,
have targets of their own, which CI does not run. The following table lists them.

| Command                | What it does |
|------------------------|--------------|
| `make corners`         | Builds the eight cells at the six kit corners in turn into `build/corners`, fresh and aged under the default profile |
| `make corners-checks`  | Runs the power and capacitance checks on the twelve libraries of `build/corners` |
| `make corners-signoff` | Builds, checks and runs `signoff run signoff/library.toml` |
| `make corners-merge`   | Writes the late and early libraries of each corner in `build/corners` and reads them with Yosys and OpenSTA |
| `make corners-report`  | Merges, then writes `reports/<corner>.md` and its histograms for each corner from the build and the sign-off |
| `make typ`             | Builds the fresh library and one aged library per profile into `build/typ`, on one shared grid |
| `make typ-checks`      | Runs the power and capacitance checks on the three libraries of `build/typ` |
| `make typ-signoff`     | Builds, checks and runs `signoff run signoff/typ.toml` |
| `make typ-merge`       | Writes the late and early libraries of each profile in `build/typ` and reads them with Yosys and OpenSTA |
| `make paths`           | Times designs/compare4.v, designs/mission_path.v and designs/xnor_chain8.v on the libraries of `build/typ` under both profiles and checks their paths |
| `make paths-report`    | Writes `reports/paths.md` from the path summaries of `build/sample` and `build/typ` |
| `make sizing`          | Solves the PMOS width factor of the six mission cells at typ_1p20V_25C under both profiles into `build/sizing` |
| `make sizing-report`   | Writes `reports/sizing.md` from the sizing summaries |
| `make typ-report`      | Merges, then writes `reports/typ_1p20V_25C_profiles.md` and its histograms from that build and sign-off |
| `make typ-samples`     | Builds and copies the fresh and `aged_10y_skewed` libraries into `libraries/` |
| `make bench`           | Builds the eight cells at typ_1p20V_25C from the kit grids into `build/bench`, runs CharLib on them on the same jobs, writes `reports/peer.md` and `reports/benchmark.md`, and fails when a ratio target is missed |
| `make peer-report`     | The same as `make bench` |
| `make io-report`       | Runs `make io` and writes `reports/io.md`, the stress and leakage of the 15 IO cells at typ_1p2V_3p3V_25C against the kit |
| `make io-study`        | Runs the IO pad transient study of `doc/io_study.rst` into `build/io_study` |

`make stress-corners` classifies every PMOS of the eight cells at all six kit corners against
the hand-derived stressed sets of `tests/cases/stressed_sets.toml` and prints each device's
stress margin and the least margin of each corner.

## 2 The build

`hence-aged build [--corner C] [--profile P ...] [--cells ...] [--jobs N] [--out DIR]` writes
the following, with `DIR` defaulting to `build`. Each profile adds one aged state, and every
state of the build shares one index grid. `--corner all` builds the six kit corners in turn into
the same folder, each with its own grids, stress reports and build report. A corner that fails
keeps its error in its build report, the other corners are still built, and the command ends
with status 1.

| Path | Contents |
|------|----------|
| `DIR/lib/sg13g2_stdcell_<corner>_<state>.lib` | Liberty per state, `fresh` and `aged_<profile>` |
| `DIR/data/<library>/<cell>.json` | stored record of each cell and state, with the fastest side state of every default group |
| `build/netlists/<library>/<cell>.sp` | fresh copy and aged copy of each subcircuit |
| `DIR/stress/<library>.csv` | duty cycle, shift and stress margin of every PMOS, aged libraries only |
| `DIR/grid/<corner>/<cell>.json` | refined index grid, the starting grid of later builds |
| `DIR/report/<corner>_<aged states>.json` | the one build report of all states: mode, runs, transients and wall time per stage, grids, misses, failed runs and aged over fresh per table |
| `DIR/report/checks.json`, `checks.txt` | results of `hence-aged check` on the libraries it was given |
| `DIR/runs/w<N>/` | decks and logs of each worker |

Every build simulates the interval centres of every table and leaves out an arc that still
misses its bound, also where a stored grid was its start. A failed ngspice run leaves its cell
out of every state, because the states share one grid, and the build names the deck and the
log on the terminal and in the report and goes on with the other cells.

`--rebuild CELL` characterises only that cell's aged state on its stored grid, without
simulating the interval centres, and rewrites the aged library from the stored records of the
other cells. It exists for the planted-fault rebuilds. The library it writes says in its header
comment that its grid was taken from a stored build and its centres were not checked, and the
build report gives the same mode.

`hence-aged merge --build DIR --corner C --profile P` writes the late and early libraries
of one corner and profile from the fresh and aged libraries of the build and its stored
records. The worst delay of an entry can fall in either state, so one timing run with the late
library read `-max` and the early one `-min` covers the whole life of the part. The rules are
given in the following table.

| Group | Late | Early |
|-------|------|-------|
| cell_rise, cell_fall, rise_transition, fall_transition of a when group | larger of fresh and aged, entry by entry | smaller, entry by entry |
| The same tables of a default group | larger of the slowest side state of each | smaller of the fastest side state of each |
| Pin capacitance and its ranges | larger | smaller |
| Internal power and leakage | larger | larger |

The build keeps the fastest side state of every default group in its stored records for this,
on the grid of the slowest and checked against the same bound. A cell or arc missing from one
state is left out of both merged libraries and listed with its reason. An input without
sg13g2_inv_1 or sg13g2_nand2_1, which Yosys needs to map, or a shared arc whose grids differ
stops the merge, and nothing is written. Each merged library is named after its file,
`sg13g2_stdcell_<corner>_late_<profile>.lib` and `..._early_<profile>.lib`, because OpenSTA
warns when two libraries of one run share a name. The merge writes its counts per arc type to
`DIR/report/merge_<corner>_<profile>.json`. `hence-aged readers` maps designs/compare4.v onto
each late library with Yosys and links it in OpenSTA with the late library read `-max` and the
early one `-min`, and fails on any error or warning. signoff judges no merged library, because
none is a model of one netlist.

`hence-aged sta --design D ... [--top T] --build DIR --corner C ... --profile P` times each
design in OpenSTA three times, with the fresh library, with the aged library, and with the late
library read `-max` and the early one `-min`. D is a Verilog file, or compare4, mission_path or
xnor_chain8 of `designs/`. Its top module is the file's stem unless `--top` names another. A
top module whose instances are all cells that the file does not define is timed as written, and
any other is mapped by Yosys onto the library first. A missing file, a top module that the file
lacks, two designs with one top module, and a structural netlist naming a cell that a library
lacks are refused before any run. Each run sets a virtual clock of 10 ns, zero input and output
delays, a 50 ps input transition, a 10 fF output load and no wire load, and reports the longest
and the shortest path. OpenSTA then writes SDF with six digits and prints the delay of every
arc in the same run. Each IOPATH without COND of a non_unate group is replaced by one IOPATH
per input edge, `(posedge B)` and `(negedge B)`, with the values that OpenSTA printed for that
edge, because an IOPATH without an edge holds one value per output edge where OpenSTA's
non-unate arc holds one per input edge as well. Entries without COND stay ahead of the COND
entries. The SDF is read back onto the same netlist and the design is timed again. Every arc
must be annotated, and every path, unate or not, must keep its arrival within the printed
precision. Any error or warning from either tool fails.

Each longest and shortest path is then rebuilt in ngspice from the transistor netlists of its
cells, fresh or aged as the library is, with every net loaded by its real fanout cells and
the 10 fF of every output port on it, and the side inputs at the slowest state that keeps the
path's edges for a longest path and the fastest for a shortest one. OpenSTA times the same
circuit alone, each path net with the same fanout cells and output-port loads, a primary output
in the middle of the path included, with its side inputs held by case analysis and one timing
group kept per stage. On a shortest path through the fresh or the aged library, a stage on a
default group takes the fastest side state's tables from the build's stored records, because
the written group holds the slowest. The early library holds them already. That arrival must
lie within the specification's 10% for whole timed paths of the ngspice delay. The late path is held to the
larger of its fresh and aged runs and the early path to the smaller. A miss fails. The figures
go to `DIR/report/paths_<corner>_<top>_<profile>.json`, which also records the design's file,
and `hence-aged paths-report` writes them into `reports/paths.md`. It works out every stored
error and verdict again from the stored figures, checks that each reference is the larger or
the smaller of the ngspice runs, and refuses a summary that differs.

`hence-aged size --cell NAME --corner C --profile P` finds by bisection, to 0.005, the factor
on every PMOS width and junction area at which the cell's worst aged rise
delay over its rise arcs and side states equals its fresh rise delay at the centre of the kit
grid. The junction perimeters follow the kit's rule at the wider finger (each diffusion region
one finger wide and 0.34 um long at the row's ends or 0.38 um between fingers), so they grow by
twice the added finger width a region and are not multiplied. A PMOS whose kit figures do not
follow that rule is refused. It reports the leakage, internal energy, input capacitance, fall delays and area that the
factor costs, and checks the factor a second way, with the fresh kit netlist whose widths and
threshold shifts are set by `alter` and delvto, within the specification's 5% or 2 ps. A miss
fails. CI runs it on sg13g2_nor3_1 at typ_1p20V_25C under `profiles/10y_skewed.toml`.

`hence-aged peer --corner C --cells ... --lib LIB --build DIR` runs CharLib on the same fresh
kit netlists, model section, supply, temperature, thresholds and kit index grid as the project,
and compares its tables with the project's fresh library `LIB`. CharLib's slew is the whole 0%
to 100% ramp, so the kit's 20% to 80% slew index is given to it divided by 0.6. Every negation
and operation of a cell function is put in parentheses, because CharLib reads `!` as Python's
`not`, and CharLib's reading is checked against the kit function on every row before the run.
Each cell runs in a CharLib process of its own on one ngspice thread, `--jobs` at a time. The
comparison takes each CharLib entry against the project's default arc at the same kit index
point, which the refined grid holds, and prints the median and worst relative difference per
arc type. Every arc whose median difference exceeds 10%, and every arc whose worst entry alone
does, is listed by name with the side state each tool used and run once more in ngspice at its
worst entry under both side states, which says whose figure the netlist gives. CharLib's
figures pass or fail nothing. A CharLib that cannot run, an output that is missing or garbled,
and a cell function that CharLib reads differently from the kit all fail the command. A cell
that CharLib does not characterise is listed with CharLib's message, and the command then
fails. The times a transient of both tools go to `DIR/peer/<corner>/speed.json`, which
`hence-aged bench --peer` needs to judge its ratios.

`hence-aged bench --build DIR --out reports --peer SPEED` judges the build's speed only by
ratios taken in one run, because this machine is shared and an absolute time of one build moved
by 2.6 times between two runs. The job overhead, one less the summed ngspice CPU time over the
wall time times the jobs, must stay below 5%. The eight-cell fresh and aged build must take at
most 0.5 of CharLib's wall time for the fresh eight cells on the same jobs, and a project
transient at most 0.4 of a CharLib transient in CPU time. The absolute times, the points a run
against the kit grid's 49, and the machine's cores and load are printed as information. A
missing or garbled CharLib figure fails the benchmark. Each missed ratio is printed as a row for
`signoff/pending`, and the command then ends with status 1.

The CI sample is sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor3_1 and sg13g2_buf_8 under
`profiles/10y_skewed.toml` at typ_1p20V_25C and at slow_1p08V_125C and fast_1p65V_m40C, the
corners of the lowest and the highest supply, built into `build/sample`. Its six libraries and
their six late and early libraries are committed in `libraries/sample/` by `make samples`, and
signoff checks them against each CI build. The eight-cell libraries in `libraries/` come from `make typ-samples`, and `make typ-signoff`
checks them against its build.

The IO cells of the kit's sg13g2_io library have no arcs yet, because no pad transient
converges in ngspice 45 with the kit's diode models (`doc/io_study.rst`). `hence-aged io
[--corner C] [--profile P] [--cells ...] [--jobs N] [--out DIR]` gives what needs no
transient. It flattens each IO cell with every device named by its instance path and the rppd
resistors' `sub!` tied to iovss, classifies every PMOS against half of the supply its bulk ties
to, and runs the operating points of every held state in the fresh copy, the aged copy and a
diagnosis copy without the protection diodes. `DIR` defaults to `build/io`, and
`DIR/<corner>/io_<profile>.json` holds the record, `DIR/<corner>/stress_<profile>.csv` the
duty cycles, and `DIR/<corner>/runs/w<N>/<cell>/` the flat netlists, decks and logs. An
operating point that needed ngspice's gmin or source stepping fails its cell.
`hence-aged io-report --record FILE` writes `reports/io.md` from the record.

Every ngspice transient of the project, CharLib's included, stops after 200,000 accepted time
points (`spice.POINT_LIMIT`), about six times the largest run of the present cells, and a run
that reaches that count fails with its deck and log named, so a stalled transient cannot hold
a build or CI. A deck whose transient the count cannot hold, a `.tran` card, a transient that
starts recording late or the `interp` option, is refused before it runs.

## 3 Sign-off

The project needs the machine's `signoff` command, which judges the written libraries against
fresh ngspice runs and the kit's tables. Only `SIGNOFF PASS` on the last line of its output is
signed off. `signoff/pending` lists every part of the library that is not built or not met yet,
and CI prints it.

The project's own checks cover what signoff does not simulate, and hold to exact bounds what
signoff compares only within a factor of 1.35. `hence-aged check` compares each written
library with direct ngspice runs of its own netlists: internal energy at three off-grid points
of every table within 0.5 fJ for drives _1 and _2 and 3 fJ for drives _4 and up, pin
capacitance within 5% of transient runs of its switching and holding states at an off-grid slew, pin capacitance within 40% of an
AC analysis at the low rail as a screen for a factor of 2, and the leakage of every input
state within 5% of a second operating point. Before any run it holds each cell's internal_power
groups and tables to the kit cell's, and its leakage states to the input vectors, each once.
`hence-aged reference` checks the aged library against a second simulation of the fresh kit
netlist with the hand-calculated shifts set as the PSP parameter delvto. `hence-aged chain` times eight sg13g2_inv_1 in a row in
ngspice against the sum of the library's table delays, which shows that the written pin
capacitance serves timing. `tests/test_held_receivers.py` times six-stage paths whose fan-out
receivers are held or switch, on the committed libraries, against ngspice, to the class bound
of 18% that Section 7 of `doc/datasheet.rst` derives from their measured spread.

`tests/faults/` holds five patches, each a deliberate test bug. Three are the `[[fault]]`
entries of `signoff/sample.toml`, which rebuild one aged cell and must make the reference check
report a named arc. `no_second_alter.patch` is applied to a copy by `tests/test_reference.py`
and must make the reference check fail on its printed delvto. `merge_min_max_swapped.patch` is
applied to a copy by `tests/test_merge.py` and must make the merge rule tests fail.

## 4 Tools and packages

The build needs ngspice 45, Yosys, OpenSTA (`sta`), the IHP SG13G2 kit under `$PDK_ROOT`,
`patch` and Python 3.11. The package imports liberty-parser 0.0.29 (which brings numpy, sympy
and lark), tqdm 4.70.2, and pandas 3.1.2 and matplotlib 3.11.2 for the report, and the tests
import pytest 9.2.0, each pinned in `pyproject.toml` and installed from PyPI by name. A package
joins `pyproject.toml` only with the code that imports it, so scipy comes with the fitting
stages.

The peer comparison runs CharLib 1.0.0 and PySpice 1.5 in a virtual environment of its own,
`.venv-peer`, which `make peer` creates from the pinned `peer-requirements.txt`. CharLib pins
its own numpy and liberty-parser, which differ from the project's, so the two environments
share no package and the project starts CharLib as a separate process. Two files in
`hence_aged/charlib/` mend what stopped CharLib on this machine. `osdi.spi` loads the kit's OSDI
models into CharLib's shared ngspice, which reads no `.spiceinit`. `pyspice_patch.py` reads
the measurement lines that ngspice 45 prints, where PySpice 1.5 finds no result, and lets
ngspice's notes on standard error pass. The corner's section of the kit's `cornerMOSlv.lib` is
given to CharLib as a flat file with absolute includes, written into the run folder, because
the ngspice 45 shared library takes longer over each `.lib` call than over the one before and
CharLib loads one deck a point.

Every source and configuration file opens with a ruled banner, except
`signoff/sample.limits.toml` and `signoff/library.limits.toml`. Those are copies of the locked
limits, which `signoff lock` requires to be unchanged.

## 5 Documents

`doc/datasheet.rst` describes the libraries, their measurement and their measured accuracy.
`doc/design_review.rst` lists the review findings and where each is handled.
`doc/io_study.rst` gives the IO pad transient study, its smallest failing deck, the remedies tried
and the darea variants' spread.
