# worstarc-finder

worstarc-finder characterises cells of IHP's sg13g2_stdcell kit from their transistor netlists
alone. It reads the kit's CDL and SPICE netlists, rebuilds the pull-up and pull-down networks of
every stage, derives the Liberty function and every timing arc with its sense and `when`
conditions, simulates the arcs in ngspice and writes a Liberty library for each corner. The
shipped Liberty of the kit serves only for its header (units, thresholds, index template) and as
the reference that discovery and the tables are compared with. No number is taken from its
tables.

## Setting up and running

You need Python 3.11, ngspice 45, OpenSTA (`sta`), Yosys, the sign-off command `signoff` and the
ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`). Two commands set up a fresh machine:

| Command | What it does |
|---|---|
| `make lib` | creates the virtual environment `.venv`, installs the package and builds both corners' Liberty into `build/lib/<corner>/` |
| `make check` | runs the tests, checks that each stage of the package imports only from the stages before it (`lint-imports`), builds the libraries, compares discovery with the kit, reads every library in OpenSTA, maps a small design with Yosys, times whole paths against ngspice, checks the transient solver against ngspice on the RC nets, checks the current vectors and the receiver capacitance, plays the current vectors back into lumped loads and RC nets against ngspice and the NLDM tables, runs `signoff run signoff/worstarc.toml`, writes the report and checks `signoff/pending` |

`signoff` is a tool that the project needs. It simulates the written tables again, compares them
with the kit's tables and reads the libraries in OpenSTA and Yosys. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the
pending list, which is not a sign-off.

## Corners

| Corner | Models | VDD | Temperature | Kit library compared with |
|---|---|---|---|---|
| typ_1p20V_25C | `cornerMOSlv.lib mos_tt` | 1.20 V | 25 °C | sg13g2_stdcell_typ_1p20V_25C |
| slow_1p08V_125C | `cornerMOSlv.lib mos_ss` | 1.08 V | 125 °C | sg13g2_stdcell_slow_1p08V_125C |

1.20 V is the kit's nominal core supply. The reduced supply is 1.08 V, 10 % below nominal. It is
taken at the slow process corner and 125 °C because the kit ships a library for exactly that
condition, so every corner has kit tables to be compared with.

## Commands

Run the commands from the project root, either through the virtual environment
(`.venv/bin/worstarc build`, `.venv/bin/python -m worstarc.checks.paths`) or as written once you have
activated it with `source .venv/bin/activate`. The cases below `tests/cases/` and the scripts in
`sta/` and `yosys/` are read from the current folder, and a command that is run anywhere else stops
with an error that names the folder it looked in. `make lib` installs the package in editable
mode, so the console script runs the source tree and a change to the source needs no reinstall.
Only a change to `pyproject.toml` installs it again.

| Command | Output |
|---|---|
| `worstarc discover [--summary FILE]` | `build/reports/discovery.md` for all eleven cells at both corners (and the short summary; `make doc/discovery.md` renews the committed one); exits non-zero on a function, three_state, arc or `when` that the kit has and discovery does not |
| `worstarc build [-j N]` | `build/lib/<corner>/worstarc_sg13g2_<corner>.lib`, the one-cell sample in `build/lib/sample/` and `build/reports/build.json` |
| `worstarc build --cell C [--corner K]` | a partial library in `build/lib/partial/<corner>/` and `build/reports/build_partial.json`, leaving the corner libraries and `build.json` alone (any build of fewer cells or corners is partial) |
| `worstarc build --merge --cell C --corner K` | characterises C at K, takes every other cell from its stored result in `build/results/` and writes the whole corner library and its entry in `build.json` (the faults build this way) |
| `worstarc read` | OpenSTA reads every written library; any line with `Warning` or `Error` fails |
| `worstarc map` | Yosys maps `tests/cases/designs/small.v` with each library, and OpenSTA times the result |
| `python -m worstarc.checks.paths [--calculator C]` (formerly `worstarc.paths`) | whole paths timed by OpenSTA against ngspice within 10 %, one ngspice run of each path and corner timed with `dmp_ceff_two_pole` (`build/reports/paths.md`) and with `ccs_ceff` (`build/reports/paths_ccs_ceff.md`); a case's `[stage]` pin is judged on its own bound |
| `python -m worstarc.checks.pin_load` | inv_1 `A`'s `rise_capacitance` and `fall_capacitance` against the same measure (the charge over the input ramp at 130 ps times the corner's slew ratio with 9.6 fF on the output) in a fresh ngspice run of `tests/cases/pin_load/receiver.toml`, within 2 % and in the fresh run's order; `build/reports/pin_load.md` |
| `make path-designs` | maps `tests/cases/designs/adder.v` and `compare.v` with `yosys/map_path.ys` onto the built typical library into the committed `tests/cases/paths/*_mapped.v` |
| `python -m worstarc.checks.pin_study --cache DIR --build DIR --out DIR --cell C [--cell C ...] [--definition D ...] [--load L ...] [--slew S ...] [--kit] [--path P ...] [--jobs N]` | the pin capacitance study of `doc/results.md`: each input pin's capacitance by each definition (`settled`, `ramp`, `slew`, `delay`) with the measured cell's output at each load (`first`, `3.8d`, `5.2d`, `6.6d`, `8d`, `9d`, `9.6d`, `10d`, `12.2d`, `second`, `third`, where `Nd` is N fF times the drive) and each input slew (`corner`, the build's; `third`, the template's third at every corner), the build's libraries rewritten with each candidate, and the study's paths timed by OpenSTA against one ngspice run each, with `--kit` the kit's own library too (`table.md`, which also gives each corner's median output slew over the nominal corner's); the paths are the path check's cases |
| `worstarc check ccs` | reads every written library back and checks each current vector's sign, start, end, grid coverage, charge against `index_2` times the swing, and the delay and transition that it gives rebuilt into `index_2` against the group's tables; prints every vector that fails |
| `worstarc check solver [--list]` | drives every net case in `tests/cases/nets/` at both corners with a PWL current in the transient solver and in ngspice, and holds every ngspice sample at every node within 1 % of VDD; `build/reports/solver.md`, and the time a step on `ladder_2mm` (`--list` prints the net cases and runs none) |
| `worstarc check receiver [-j N] [--seed S]` | runs two off-grid points of every receiver table pair afresh in ngspice (seed 20261222 unless `--seed` draws others) against the interpolated tables, within 0.2 fF or 5 %; `build/reports/receiver.md`, or `receiver_S.md` for another seed |
| `worstarc playback [-j N] [--cases FILE]` | plays each timing group's current vectors back in the transient solver at the off-grid points of `tests/cases/playback.toml` and `tests/cases/playback_probes.toml`, into a capacitor and into the RC net cases with an inv_1 at every far end, and holds delay and slew within 5 % or 2 ps (the larger) of a fresh ngspice run of the kit netlists (`worstarc/characterise/decks/net.sp`) at the driver pin and every far end, and on a capacitor of the NLDM lookup too; it reports NLDM through an effective capacitance and OpenSTA's `dmp_ceff_two_pole` and `ccs_ceff` (one run a corner, `sta/playback.tcl`) on the same RC cases beside them; a case that cannot run is a miss with its reason, and the run goes on with the other cases, writes every report and exits non-zero; `build/reports/playback.md` and `playback.csv` |
| `worstarc playback --draw [--seed S]` | draws the lumped and RC case lists afresh from the written grids (seed 20261222 unless `--seed` draws others) into `tests/cases/playback.toml`, or into `--cases FILE`, and runs none |
| `worstarc report` | error histograms by arc class and corner against the kit tables and direct ngspice runs, the gap between each RC net and a capacitor of its whole capacitance for CCS, NLDM through Ceff and both OpenSTA calculators, and the whole paths; fails on a missing, empty or unreadable input or an empty class; `build/reports/report.md` with its PNGs and `gap.csv` |
| `make doc/report.md RUN="..."` | writes that page for one named run into `doc/report.md` and `doc/report/` |
| `python -m worstarc.characterise.judge_study record --cache DIR --out DIR --cell C [--cell C ...] [--jobs N]`, then `... table --records DIR --out FILE [--cache DIR] [--rule R ...] [--jobs N]` | the judge study of `doc/results.md`: `record` builds the cells at both corners with the earlier judge (every interval at every point of the other axis; from the waveform cache where it holds the runs) and keeps every point; `table` replays each rule of refinement on those points, simulates the points that the centre rules need (with `--cache`), and writes the table of points used and reference points past the refinement bound and the whole bound, with the merged-cube table |
| `python -m worstarc.studies.default_group [--build DIR] [--out DIR] [--jobs N]` | the default group study of `doc/results.md`: the built libraries rewritten with three forms of the group without `when` beside `when` groups, each timed by OpenSTA on the RC benches of the `when` groups with and without case analysis against ngspice, read by `signoff` (`liberty` and `arcs`), OpenSTA and Yosys, and used for every path and the lumped playback of those groups (`build/studies/default_group/table.md`) |
| `python -m worstarc.kit.pending signoff/pending --build-report build/reports/build.json` (formerly `worstarc.pending`) | prints the pending list, and fails on an accuracy gate in it or on an arc that the build left out and the list does not name |

The build runs one ngspice process for each cell and corner, with one worker process a core. Raw
waveforms are cached in `build/cache/`, keyed by the deck, the `.spiceinit`, every model file that
the corner loads, the OSDI binaries and the ngspice version. Measurement always runs again on the
cached waveforms, so a change to a threshold or to the grid rule takes effect without a stale
result. A second build of the same cells runs no transient. A failed simulation stops the build
with the cell, corner, arc and point, and no library is written. An arc whose tables still miss the
bound between points after refinement is left out of the library and printed with its error. A current
vector that misses its bounds leaves out that arc's vectors only, and the build goes on.

## Cells

The library holds the six cells that the specification names, the three that ABC needs besides
them to map a design, and two more kinds:

| Cell | Why it is in | Arcs (when arcs) | Three-state |
|---|---|---|---|
| sg13g2_inv_1 | ABC maps with it | 1 (0) | |
| sg13g2_nand2_1 | ABC maps with it | 2 (0) | |
| sg13g2_nor2_1 | ABC maps with it | 2 (0) | |
| sg13g2_a21oi_1 | named by the specification | 3 (3) | |
| sg13g2_xor2_1 | named by the specification | 2 (4) | |
| sg13g2_a221oi_1 | named by the specification | 5 (21) | |
| sg13g2_mux2_1 | named by the specification | 3 (2) | |
| sg13g2_ebufn_2 | named by the specification | 3 (0) | `Z`, enabled by `TE_B` low |
| sg13g2_buf_8 | named by the specification | 1 (0) | |
| sg13g2_xnor2_1 | the non-unate arcs of xor2 with the other sense | 2 (4) | |
| sg13g2_einvn_2 | the inverting three-state buffer | 3 (0) | `Z`, enabled by `TE_B` low |

Arcs counts enable and disable as two arcs. Every timing group holds NLDM delay and transition
tables, CCS `output_current_rise` and `output_current_fall` vectors and two-segment receiver
capacitance, and every input pin a pin-level `receiver_capacitance` group; every cell has its
`pg_pin` groups. ebufn_2 and einvn_2 have their `Z` capacitance with the driver off, their enable
arcs (with current vectors) and their disable arcs (with receiver tables and no current vectors).
The kit writes einvn_2's three-state arcs as `three_state_enable_rise` and
`three_state_disable_rise` groups with only the `Z` rise edge; the comparison with the kit reads
such a group as one edge of the enable or disable arc. An arc whose current vectors miss their
bounds keeps its NLDM and receiver tables, loses its vectors, and stands in `signoff/pending` as
`own:ccs:CELL/CORNER/ARC` with its measured error. The same holds for an arc whose vectors miss in
playback: the build leaves out the vectors of every arc that such a row names, and `worstarc
playback` judges every vector that is written. Every part of the specification not built
yet stands in `signoff/pending` with its reason.

`signoff run` ends in `SIGNOFF OPEN`, not `SIGNOFF PASS`: its `arcs` check places the whole load
index of a three-state `Z` as an outside capacitor, while OpenSTA and the kit count the pin's own
capacitance in that index, so ebufn_2 and einvn_2 items stand open under two `tool:` rows. A
whole-path check through ebufn_2 stands in, and the path through einvn_2 reads within the bound
by a small margin (+9.8 % at most; design review row 46). The design and its rules are in `doc/design.md`, the design
review in `doc/design_review.rst`, measured figures in `doc/results.md` and the error histograms
and the RC-against-lumped gap of one run in [`doc/report.md`](doc/report.md).

## Notes

ABC prints `genlib library reader cannot detect the buffer gate` for a library without a buffer
cell that it can use. The mapping check lets that one line pass and
fails on every other warning or error. The default ABC script crashes on such a library, so
`yosys/map.ys` maps with `amap`.

Every package that the specification names is served by PyPI (liberty-parser 0.0.29 among them).
