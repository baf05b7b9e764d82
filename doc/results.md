# Results

Every figure on this page comes from one run unless it names another: `.ci/run` (which runs
`make check`) on a clean clone of commit d4085cb, pinned to the cores 2 to 7 with
`taskset -c 2-7`, started at 16:45 UTC on 2026-12-23, which took 21 min 33 s of wall time, and
the same on a clean clone of d4085cb pinned to two cores (`taskset -c 0,1`), started at 16:44 UTC,
which took 36 min 35 s and ended in the same sign-off line, the same item counts and the same
check results. The build table below comes from the two-core run of e814fb9 (started at 12:42 UTC),
which built the same 54,013 transients; the cells and the characterisation have not changed since.
235c2bb, which moves the net case folder into `worstarc/nets.py` and measures the solver's stop
window in one function, passed `.ci/run` on a clean clone pinned to two cores in 39 min 19 s
(started at 18:25 UTC, build 1,767 s) and on cores 2 to 7 in 27 min 17 s (started at 17:39 UTC,
while a second two-core run of it shared the machine and took 44 min 45 s), with the same sign-off
line and check results.
835b1e9, which repairs the kit cube comparison, the project root of the commands, the path decks
that ngspice stops on, the solver's receivers and the build's limits, passed `.ci/run` on a clean
clone pinned to two cores in 39 min 51 s (started at 23:09 UTC, build 1,723 s over the same 54,013
transients, tests 142 s with 529 passed and 1 xfailed, faults 209 s), while four other cores ran
builds of a working tree, with the same sign-off line. Its path and solver figures are given below
where they are new.
579d4bb, which disables the path check's arcs from constant pins, adds the `bus` path and writes the
driver's own turn-off in the disable groups, passed `.ci/run` on a clean clone pinned to two cores
in 39 min 12 s (started at 00:17 UTC on 2026-12-24, alone on the machine; build 1,707 s over 54,383
transients and 3,022 s of ngspice CPU, tests 124 s with 547 passed and 1 xfailed, faults 186 s),
with the same sign-off line. The disable arcs' new grids cost 370 transients more than 835b1e9
(ebufn_2 2,242 and 2,125, einvn_2 2,577 and 2,480 at typ and slow). The whole-path table below
comes from this run. 97f1223, which takes a disable point's turn-off from the third load before the
point is measured instead of after, passed `.ci/run` on a clean clone pinned to two cores in
42 min 5 s (started at 01:00 UTC, alone; build 1,846 s over the same 54,383 transients and 3,250 s
of ngspice CPU, tests 124 s with 548 passed and 1 xfailed, faults 186 s) with the same sign-off
line and the same path figures.
92720e4, which adds CCS playback on lumped loads (`worstarc playback` in `make check`), passed
`.ci/run` on a clean clone pinned to two cores in 45 min 54 s (started at 03:28 UTC; build 1,868 s
over the same 54,383 transients and 3,300 s of ngspice CPU, tests 115 s with 651 passed and
1 xfailed, playback 203 s, faults 214 s), while playback runs of a working tree took cores 2 to 7,
so its times are not those of a machine at rest. It ended in the same sign-off line. The playback
and current-vector figures below come from this run. 31befd9, the first playback commit, took
41 min 30 s in the same way (playback 139 s).
41ccfc6, which adds CCS playback on RC nets and NLDM through an effective capacitance, passed
`.ci/run` on a clean clone pinned to two cores in 52 min 38 s (started at 04:57 UTC, alone on the
machine; build 1,976 s over the same 54,383 transients and 3,501 s of ngspice CPU, tests 168 s with
696 passed and 1 xfailed, playback 369 s, faults 244 s). That is inside the 60 minutes of the
specification and above the architecture's 45 minutes with playback. It ended in the same
sign-off line. The RC playback figures below come from this run.
The figures of the nine-cell runs of the earlier issue (a9ae381 and before) are kept where this
page compares with them.

## Sign-off

The last line of `signoff run signoff/worstarc.toml` was `SIGNOFF OPEN worstarc (not signed off):
5 passed; open: arcs; not applicable: lock, spec, goals`. That is not a sign-off. `arcs` is open
only on 37 items of the two three-state cells, each under the `tool:` row of its cell in
`signoff/pending`: `signoff` places the whole `index_2` of `Z` as an outside capacitor, while
OpenSTA and the kit take it as the outside load plus the `Z` capacitance (design review findings
9 and 45). 15 of them are ebufn_2 items (8 of its enable arc) and 22 einvn_2 items (10 of its
enable arc). The lock is not applicable in a clone that has no shared lock beside it.

| Check | Items passed | Note |
|---|---|---|
| liberty | 74 of 74 | OpenSTA reads both libraries with no warning |
| logic | 22 of 22 | |
| reference | 2 of 2 | kit median below |
| arcs | 1,053 of 1,090 | the 37 others are ebufn_2 and einvn_2 items under the two `tool:` rows. `signoff` notes that it simulates no `receiver_capacitance`, `output_current` or `three_state_disable` entry |
| rebuilt | 1 of 1 | `lib/sample/` equals the inv_1 sample just built |
| faults | 5 of 5 | 254 s on six cores, 170 s on two |

| Corner | Kit median error of delays and slews | arc items passed |
|---|---|---|
| typ_1p20V_25C | 3.51 % | 529 of 545 (7 ebufn_2 and 9 einvn_2 open under the `tool:` rows) |
| slow_1p08V_125C | 3.12 % | 524 of 545 (8 ebufn_2 and 13 einvn_2 open under the `tool:` rows) |

The nine-cell build of a9ae381 had kit medians of 3.59 % and 3.19 %.

The `tool:` row of einvn_2 works three items through with one-off reads of the written library
at the index plus the `Z` capacitance of that edge (scripts in `/tmp`, not committed): at typ,
`A->Z` rise at 18.6 ps and 12.45 fF reads 42.93 ps from the table against 60.39 ps from `signoff`'s
ngspice, and 60.36 ps at 12.45 fF plus 5.724 fF; at slow, `A->Z` fall at 1.263 ns and 8.813 fF
reads 275.6 ps at 8.813 fF plus 4.950 fF against 277.4 ps; the enable rise at 1.107 ns and 16.74 fF
reads 217.3 ps at 16.74 fF plus 5.724 fF against 213.1 ps (2.0 %), and its slew 233.5 ps against
240.8 ps (3.0 %). For ebufn_2 the row gives the items of the earlier issue.

## Current vectors and receiver capacitance

| Corner | Vectors | Samples, mean | Samples, most | Rebuilt voltage, largest error | Charge, largest error | Liberty size |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 10,059 | 13.9 | 33 | 0.50 % of VDD | 0.999 % | 5,961,120 bytes (run of 97f1223) |
| slow_1p08V_125C | 10,049 | 13.6 | 33 | 0.50 % of VDD | 0.999 % | 5,534,958 bytes (run of 97f1223) |

No vector missed its bounds in the build. The 654 vectors of xor2 `B->X` at typ are left out
because `signoff/pending` lists the arc after playback (below), and `build.json` names it under
`vectors_omitted`. The xnor2 point that stopped the whole build on 3c9285c (`B->Y` falling at
`A`, 18.6 ps and 6.6 fF) now takes 22 samples at slow and 18 at typ, judged from its early turn on
(a one-off script over `CellJob.point` on the cached waveform, before the build).

`worstarc check ccs` read back 20,962 vectors (the two libraries and the 200 of the inv_1 sample)
and found no failure. Each vector rebuilt into its `index_2` gave the delay and transition of its
group's tables within 0.69 of the bound of 5 % or 2 ps, since the sampler now holds them to 0.9 of
it.

`worstarc check receiver` ran 1,344 off-grid cases with CI's seed and found none outside 0.2 fF
or 5 %. Two more draws with other seeds ran on the same clone's build after its run (`worstarc
check receiver --seed S`). The points of a cell are drawn from a seed of the seed, corner and
cell, so the nine earlier cells drew the same points as on a9ae381 and gave the same worst cases:

| Seed | Corner | Cases | Outside | Worst case | Ratio to bound |
|---|---|---|---|---|---|
| 20261222 (CI) | typ_1p20V_25C | 672 | 0 | mux2 `A0` falling, capacitance 2 at 502 ps and 8.53 fF: table 4.590 fF, ngspice 4.765 fF | 0.73 |
| 20261222 (CI) | slow_1p08V_125C | 672 | 0 | a221oi `A2` rising, `when A1&B1&!B2&!C1`, capacitance 2 at 56.2 ps and 18.6 fF: table 3.064 fF, ngspice 3.208 fF | 0.72 |
| 20261223 | typ_1p20V_25C | 672 | 0 | xor2 `B` rising, capacitance 2 at 1.788 ns and 44.8 fF: table 5.266 fF, ngspice 5.074 fF | 0.76 |
| 20261223 | slow_1p08V_125C | 672 | 0 | buf_8 `A` rising, capacitance 2 at 448 ps and 373 fF: table 12.46 fF, ngspice 12.97 fF | 0.79 |
| 20261224 | typ_1p20V_25C | 672 | 0 | a21oi `B1` rising, capacitance 2 at 427 ps and 6.0 fF: table 5.480 fF, ngspice 5.718 fF | 0.83 |
| 20261224 | slow_1p08V_125C | 672 | 0 | a221oi `A2` rising, capacitance 2 at 65.7 ps and 9.79 fF: table 3.165 fF, ngspice 3.311 fF | 0.73 |

On the build of 3c9285c the draw with seed 20261223 had found slow xor2 `B->X when !A`, `B`
rising, capacitance 2 at slew 0.494989 ns and load 0.0193868 pF at 1.02 of the bound. The new table
gives 7.2064 fF there, against 7.2436 fF from a fresh ngspice run (0.10 of the bound).

## CCS playback on lumped loads

`worstarc playback` played back four cases of every timing group and output edge of both
libraries (976, seed 20261222) and the two cases of `tests/cases/playback_probes.toml`, each
against a fresh ngspice run of the kit netlist at the same point and against the NLDM lookup. No
case missed. The ratios are each error over the bound of 5 % or 2 ps (the larger).

| Corner | Cases | Transients | ngspice CPU s | Solver steps | Solver CPU s | CCS against ngspice, median and worst | CCS against NLDM, median and worst | Disable tables against ngspice, worst |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 490 (26 on the listed arc) | 723 | 43.1 | 3,142,272 | 87.1 | delay 0.09 and 0.64, slew 0.16 and 0.59 | delay 0.05 and 0.14, slew 0.16 and 0.30 | 0.49 |
| slow_1p08V_125C | 488 | 722 | 51.9 | 4,860,224 | 165.6 | delay 0.08 and 0.75, slew 0.16 and 0.70 | delay 0.06 and 0.13, slew 0.15 and 0.57 | 0.37 |

The worst cases against ngspice are nand2 `A->Y` rising at typ and nor2 `A->Y` falling at slow.
The largest voltage difference over an edge is 7.1 % of VDD at typ and 21.4 % at slow. The 21.4 %
is the xor2 `A->X` default group falling at 1.09 ns and 5.46 fF, where the two states' slews are
81.5 and 224.5 ps and the difference is taken against the slowest state's waveform; its CCS slew
of 183.4 ps lies inside that range. A case takes 1.5 transients on average, since a group without
`when` runs every state and a disable point also runs the third load of its slew. Playback took
203 s of the two-core run, and about 250 s of CPU in the solver; the architecture's budget of
6 CPU minutes a corner holds.

The draw with seed 20261223 (`worstarc playback --draw --seed 20261223 --cases FILE`, then
`worstarc playback --cases FILE`, on the libraries of 97f1223 and the driver of 574cb39, which
that draw did not change) passed 974 of 976. Both misses are the xor2 `B->X` default group falling
at typ, where the grid points around the case take both side states (`A` and `!A`):

| Slew, load | ngspice, slowest state | States' slews | CCS | NLDM | Worst ratio |
|---|---|---|---|---|---|
| 0.617 ns, 10.38 fF | 253.2 ps | 62.2 to 181.2 ps | 242.6 ps, 133.3 ps | 254.1 ps, 146.2 ps | slew against NLDM 1.77 |
| 1.807 ns, 5.43 fF | 331.2 ps | 79.4 to 285.6 ps | 330.8 ps, 267.4 ps | 332.3 ps, 248.2 ps | slew against NLDM 1.54 |

The NLDM slew of a default group is each grid point's slowest state, so between points where that
state changes it is a blend of two states' slews, and playback blends the same vectors in another
way. Both CCS slews lie inside the states' range, and the `when` groups of the arc pass every case
of both draws. The two cases are kept in `tests/cases/playback_probes.toml`, and the arc stands in
`signoff/pending` as `own:ccs:sg13g2_xor2_1/typ_1p20V_25C/B->X`, so its vectors are left out of the
typ library and its cases are run in ngspice and against the NLDM lookup only.

The second simulation (`tests/test_playback_grid.py`) plays the inv_1 sample's `A->Y` fall group at
its own grid point (96.6 ps, 23.4 fF) and runs the lumped testbench there: ngspice gives 103.57 ps
and 76.04 ps, the table the same, and CCS 103.38 ps and 76.25 ps. The same vectors with the current
doubled give 74.69 ps and 40.16 ps, and the rise vectors on the fall never bring the node down.

## CCS playback on RC nets

Each RC case drives one net case from one timing group at an off-grid slew, with an inv_1 at every
far end, and is compared with the kit netlists in ngspice at the driver pin and at every far end
(run of 41ccfc6, 70 cases a corner and the three buf_8 cases of design review finding 20). No row
missed the bound of 5 % or 2 ps. The lumped cases of the same run gave the same worst ratios as
the lumped table above.

| Corner | Rows (a node each) | Transients | ngspice CPU s | Solver steps | Solver CPU s | Worst CCS against ngspice |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 162 | 82 | 8.6 | 940,800 | 62.3 | 0.93 of the bound (buf_8 `A->X` falling into `ladder_2mm_400ff`, driver pin) |
| slow_1p08V_125C | 156 | 75 | 6.7 | 1,362,688 | 72.5 | 0.64 (buf_8 `A->X` rising into `ladder_2mm_400ff`, driver pin) |

NLDM through the effective capacitance drives the same rows and is reported, not bounded. Errors
against ngspice in %, median and worst of their size:

| Corner | Node | Rows | CCS delay | CCS slew | NLDM through Ceff delay | NLDM through Ceff slew |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | driver pin | 69 | 0.44 and 2.45 | 0.85 and 4.65 | 0.49 and 5.57 | 1.70 and 89.67 |
| typ_1p20V_25C | far ends | 85 | 0.40 and 2.45 | 0.55 and 2.89 | 0.71 and 5.78 | 1.62 and 13.95 |
| slow_1p08V_125C | driver pin | 70 | 0.34 and 2.54 | 0.82 and 3.22 | 0.31 and 2.55 | 1.29 and 16.24 |
| slow_1p08V_125C | far ends | 86 | 0.33 and 2.54 | 0.69 and 2.32 | 0.39 and 2.55 | 1.15 and 12.41 |

Where the wire shields the driver, the ramp behind `R_d` cannot give the driver pin's fast start
and long tail, so NLDM's slews there part from ngspice's while CCS follows them.

The buf_8 cases of finding 20 (typ, rising at 135 ps, ngspice against CCS and against NLDM through
Ceff; the column without the output capacitance is a one-off run of the same three cases with it
held at zero):

| Net | Node | ngspice delay, slew | CCS | CCS error | Without the output capacitance | Ceff | NLDM through Ceff error |
|---|---|---|---|---|---|---|---|
| ladder_1mm | driver pin | 118.75 ps, 60.27 ps | 117.37 ps, 60.74 ps | -1.2 %, +0.8 % | +0.5 %, +6.3 % | 60.9 fF | -0.0 %, +5.1 % |
| ladder_1mm | far end | 144.96 ps, 70.85 ps | 143.65 ps, 71.05 ps | -0.9 %, +0.3 % | +0.4 %, +4.2 % | | -1.1 %, +4.4 % |
| ladder_2mm | driver pin | 121.11 ps, 94.91 ps | 120.28 ps, 95.25 ps | -0.7 %, +0.4 % | +1.6 %, +9.2 % | 68.5 fF | +0.6 %, +17.8 % |
| ladder_2mm | far end | 220.10 ps, 174.91 ps | 219.49 ps, 174.53 ps | -0.3 %, -0.2 % | +1.4 %, +2.3 % | | +0.6 %, +9.2 % |
| ladder_2mm_400ff | driver pin | 121.11 ps, 133.04 ps | 120.64 ps, 134.86 ps | -0.4 %, +1.4 % | +1.8 %, +20.7 % | 79.3 fF | +2.3 %, +76.0 % |
| ladder_2mm_400ff | far end | 578.26 ps, 846.61 ps | 578.39 ps, 845.68 ps | +0.0 %, -0.1 % | +1.2 %, +0.4 % | | +4.7 %, +9.0 % |

The output capacitance that the driver finds from buf_8's vectors is 16.0 fF rising and 25.9 fF
falling at typ. The draw with seed 20261223 (run on the libraries of 97f1223 with the driver of
aa06a97) passed every RC row as well; its worst was buf_8 `A->X` falling into `ladder_2mm` at typ
and 74.9 ps, where the driver pin's CCS slew of 58.3 ps lies 5.0 % below ngspice's 61.3 ps (0.998
of the bound). That is the nearest any RC row came to the bound, and it suggests that the falling
output capacitance of buf_8 is estimated a little high.

### OpenSTA on the same nets

OpenSTA times every RC row with `dmp_ceff_two_pole` and with `ccs_ceff` on the same net from SPEF,
with the same receivers (run of e02273e). Errors against ngspice in %, median and worst of their
size, with CCS playback and NLDM through Ceff of the same rows:

| Corner | Node | Rows | Figure | CCS playback | NLDM through Ceff | OpenSTA dmp_ceff_two_pole | OpenSTA ccs_ceff |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | driver pin | 69 | delay | 0.44 and 2.45 | 0.49 and 5.57 | 0.94 and 7.79 | 1.00 and 64.49 |
| typ_1p20V_25C | driver pin | 69 | slew | 0.85 and 4.65 | 1.70 and 89.67 | 2.25 and 132.90 | 5.43 and 153.63 |
| typ_1p20V_25C | far ends | 85 | delay | 0.40 and 2.45 | 0.71 and 5.78 | 1.25 and 15.35 | 1.54 and 11.15 |
| typ_1p20V_25C | far ends | 85 | slew | 0.55 and 2.89 | 1.62 and 13.95 | 3.65 and 132.60 | 6.39 and 154.48 |
| slow_1p08V_125C | driver pin | 70 | delay | 0.34 and 2.54 | 0.31 and 2.55 | 0.83 and 8.93 | 1.18 and 15.99 |
| slow_1p08V_125C | driver pin | 70 | slew | 0.82 and 3.22 | 1.29 and 16.24 | 1.84 and 168.02 | 4.94 and 185.69 |
| slow_1p08V_125C | far ends | 86 | delay | 0.33 and 2.54 | 0.39 and 2.55 | 1.20 and 9.98 | 1.67 and 9.41 |
| slow_1p08V_125C | far ends | 86 | slew | 0.69 and 2.32 | 1.15 and 12.41 | 3.65 and 167.80 | 7.13 and 186.19 |

The worst slews of both calculators are rows of a `when` group, and they do not come from the
calculators. In xor2 `A->X` with `!B`, falling into `fanout_200um` at slow, OpenSTA takes the delay
of the `!B` group (554.6 ps against ngspice's 548.3 ps), but the pin's slew of 481.5 ps is that of
the group without `when` beside it, whose `A` rising to `X` falling edge cannot occur with `B` low.
The `!B` group's own slew at that point is 187.0 ps in `report_dcalc`, and ngspice gives 179.6 ps.
A path through such a pin takes the larger slew into the next stage.

**Why `ccs_ceff` reads paths slower.** At the far ends, the pins that set the next stage's delay,
`ccs_ceff`'s slew is larger than `dmp_ceff_two_pole`'s on 84 of 85 rows at typ (median 6.8 points)
and on 84 of 86 at slow (4.9 points), while the two far-end delays differ by a median of 0.1
points. The next stage then sees a slower input, so every path reads slower. CCS playback, which
plays the same vectors with the same receiver tables into the same nets, gives far-end slews
within a median of 0.55 % (typ) and 0.69 % (slow) of ngspice, so the written data describe the
cells as ngspice does, and the cause is OpenSTA's calculator. Two more facts of OpenSTA 3.1.0 hold
this, both kept as `tests/test_sta_playback.py::test_opensta_reads_no_receiver_tables_and_falls_back_without_vectors`.
Removing every `receiver_capacitance` group from the library changes no figure of either
calculator, so OpenSTA loads a pin with its `capacitance` and the receiver tables cannot be the
cause. Removing the vectors makes `ccs_ceff` give `dmp_ceff_two_pole`'s driver pin, but its far-end
slew stays larger, so part of the difference lies in how `ccs_ceff` carries the driver waveform
through the wire. The 2 mm nets show both parts. buf_8 rising at 135 ps into `ladder_2mm` (typ):

| Figure | ngspice | CCS playback | NLDM through Ceff | dmp_ceff_two_pole | ccs_ceff | ccs_ceff, library without vectors |
|---|---|---|---|---|---|---|
| driver pin delay, slew (ps) | 121.11, 94.91 | 120.28, 95.25 | 121.84, 111.77 | 123.65, 79.64 | 131.31, 80.67 | 123.65, 79.64 |
| far end delay, slew (ps) | 220.10, 174.91 | 219.49, 174.53 | 221.34, 190.94 | 207.19, 122.69 | 207.84, 251.06 | 212.03, 193.42 |

Each RC case also has a lumped counterpart, the same driver into one capacitor of the net's wire
and receiver pin capacitance (clean-clone run of 4b1d43a, gap tables in `doc/report.md`). There
the two calculators give the same figure on every net, within a median of 1.2 % of ngspice in
delay and 3.0 % in slew, so `ccs_ceff` parts from `dmp_ceff_two_pole` only once the wire has
resistance. The same pair shows a second, smaller cause that both calculators share. On the net
`short` (15 Ω), where one receiver is most of the load, both read the far-end delay 4.6 to 4.9 %
slow at both corners, against −1.2 % and −0.8 % on the lumped counterpart. OpenSTA loads the net
with the receiver's `capacitance` (3.75 fF for inv_1 `A`), while the receiver draws about its
capacitance 1 (2.8 fF) while the net swings, as CCS playback assumes (−1.6 % and −1.4 %).

The last column is a one-off run of the run's benches on a copy of the typ library without
`output_current_rise` and `output_current_fall` groups. Into `ladder_2mm_400ff` the same case reads
182.0 ps at the driver pin under `ccs_ceff` against ngspice's 121.1 ps, and 1,182 ps of far-end slew
against 847 ps.

**Ceff against OpenSTA.** `report_dcalc` under `dmp_ceff_two_pole` gives OpenSTA's pi model and
`Ceff` for 95 cases (those whose arc has one timing group between its pins). Ours is below
OpenSTA's by a median of 4.7 % and at most 15.6 %. For buf_8 rising at 135 ps into `ladder_2mm`
(typ) the two pi models agree within 0.5 % (31.52 fF, 502.1 Ω and 157.30 fF against 31.67 fF,
504.6 Ω and 158.08 fF), so the gap of `Ceff`, 68.5 fF against OpenSTA's 79.4 fF (−13.7 %), lies in
the two iterations. Their far capacitances differ by about one receiver, because our reduction
takes the receiver's capacitance 1 (2.8 fF for inv_1 `A`) and OpenSTA the pin's `capacitance`
(3.75 fF). That accounts for the largest gaps, on the net `short`, where the receiver is most of
the load (buf_8 falling at slow, 5.53 fF against 6.56 fF). With its
larger `Ceff` `dmp_ceff_two_pole` reads that buf_8 case at +2.1 % and −16.1 % of ngspice (delay
and slew at the driver pin), and NLDM through our `Ceff` at +0.6 % and +17.8 %.

## Build

Both corners of all eleven cells were built from an empty cache in the two-core run of e814fb9.
The nine earlier cells took the same transients as on a9ae381. The six-core run of 0c7d056 built
the same 54,013 transients.

| Corner | Cell | Transients, a9ae381 | Transients | CPU s in ngspice | Mean per transient | Wall s | Largest grid |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_a21oi_1 | 2,783 | 2,783 | 93.3 | 34 ms | 110 | 13 x 10 |
| typ_1p20V_25C | sg13g2_a221oi_1 | 10,427 | 10,427 | 565.6 | 54 ms | 632 | 12 x 10 |
| typ_1p20V_25C | sg13g2_buf_8 | 428 | 428 | 13.4 | 31 ms | 16 | 8 x 10 |
| typ_1p20V_25C | sg13g2_ebufn_2 | 2,208 | 2,208 | 101.8 | 46 ms | 113 | 15 x 16 |
| typ_1p20V_25C | sg13g2_einvn_2 | new | 2,539 | 88.6 | 35 ms | 101 | 15 x 16 |
| typ_1p20V_25C | sg13g2_inv_1 | 568 | 568 | 9.1 | 16 ms | 13 | 11 x 10 |
| typ_1p20V_25C | sg13g2_mux2_1 | 2,568 | 2,568 | 221.3 | 86 ms | 240 | 8 x 10 |
| typ_1p20V_25C | sg13g2_nand2_1 | 1,058 | 1,058 | 26.6 | 25 ms | 33 | 13 x 10 |
| typ_1p20V_25C | sg13g2_nor2_1 | 1,046 | 1,046 | 25.7 | 25 ms | 32 | 11 x 10 |
| typ_1p20V_25C | sg13g2_xnor2_1 | new | 2,062 | 116.3 | 56 ms | 129 | 13 x 10 |
| typ_1p20V_25C | sg13g2_xor2_1 | 2,058 | 2,058 | 113.5 | 55 ms | 126 | 11 x 10 |
| typ_1p20V_25C | eleven cells | 23,144 (nine) | 27,745 | 1,375.2 | 49.6 ms | | |
| slow_1p08V_125C | sg13g2_a21oi_1 | 2,645 | 2,645 | 88.4 | 33 ms | 104 | 11 x 10 |
| slow_1p08V_125C | sg13g2_a221oi_1 | 10,014 | 10,014 | 549.4 | 55 ms | 613 | 11 x 10 |
| slow_1p08V_125C | sg13g2_buf_8 | 405 | 405 | 12.0 | 30 ms | 15 | 8 x 10 |
| slow_1p08V_125C | sg13g2_ebufn_2 | 1,976 | 1,976 | 90.0 | 46 ms | 100 | 14 x 17 |
| slow_1p08V_125C | sg13g2_einvn_2 | new | 2,331 | 81.1 | 35 ms | 93 | 14 x 17 |
| slow_1p08V_125C | sg13g2_inv_1 | 651 | 651 | 10.3 | 16 ms | 14 | 12 x 10 |
| slow_1p08V_125C | sg13g2_mux2_1 | 2,644 | 2,644 | 202.8 | 77 ms | 222 | 9 x 10 |
| slow_1p08V_125C | sg13g2_nand2_1 | 993 | 993 | 24.3 | 24 ms | 30 | 11 x 10 |
| slow_1p08V_125C | sg13g2_nor2_1 | 1,019 | 1,019 | 24.8 | 24 ms | 31 | 11 x 10 |
| slow_1p08V_125C | sg13g2_xnor2_1 | new | 1,804 | 98.4 | 55 ms | 109 | 11 x 10 |
| slow_1p08V_125C | sg13g2_xor2_1 | 1,786 | 1,786 | 96.4 | 54 ms | 107 | 10 x 10 |
| slow_1p08V_125C | eleven cells | 22,133 (nine) | 26,268 | 1,277.9 | 48.6 ms | | |
| both | eleven cells | 45,277 (nine) | 54,013 | 2,653.1 | 49.1 ms | | |

The build took 1,504 s of wall time on 2 workers.

### Budget

Issue 15 asked for at most 42,000 transients for the eleven cells at both corners. The build takes
54,013, so that budget is not met: xnor2_1 and einvn_2 add 8,736 to the 45,277 of the nine
cells, which were already over the 35,500 that the refinement issue asked for. On a9ae381 a
one-off count on the nine cells found 35 % of the transients on the final grids, 63 % in probes,
each the midpoint of an interval of a final grid at a point of the other axis (and a few
pin-level receiver midpoints), and 1 % in runs again at the step rule. A probe that misses becomes
a grid point, so every probe left judges an interval of the final grid at a point of the other
axis, which is what judging the grid everywhere needs; no cut was found that keeps that (design
review rows 40 and 47). The two new cells were not classified one by one.

### Time on two cores

The clean-clone run of 4b1d43a, pinned to two cores, took 40 min 19 s. Its tests took 140 s, the
build 1,539 s (2,721 s of ngspice CPU, 50.0 ms a transient), playback 270 s with 1,669 uncached
transients, and the faults 174 s; the other steps were not timed one by one. For its first nine
minutes another clean-clone run (of e02273e, 41 min 10 s) shared the machine on two other cores.
That is inside the 60 minutes of the specification and the architecture's 45 minutes for CI with
playback on two cores. The build's 45 minutes of ngspice CPU are inside the architecture's 48, and
playback's 93 s of ngspice and 322 s of solver CPU are inside its 6 CPU minutes a corner. The
build's 54,383 transients are 370 above the architecture's 54,013, for the disable runs of the
driver's own turn-off.

## Solver

`worstarc check solver` drove each of the six net cases at both corners with the PWL current
whose charge moves the net by VDD, in the solver and in ngspice. Both runs of d4085cb gave the
same figures; the worst difference of every ngspice sample at every node was 0.0156 % of VDD,
against a bound of 1 %.

| Net | Nodes | Steps | Worst, typ (% of VDD) | Worst, slow (% of VDD) | Node |
|---|---|---|---|---|---|
| short | 2 | 640 | 0.0006 | 0.0006 | driver |
| pi_300um | 2 | 640 | 0.0035 | 0.0035 | far |
| ladder_200um | 5 | 640 | 0.0026 | 0.0026 | driver |
| fanout_200um | 8 | 640 | 0.0026 | 0.0026 | driver |
| ladder_1mm | 11 | 768 | 0.0124 | 0.0122 | driver |
| ladder_2mm | 41 | 1,280 | 0.0156 | 0.0155 | driver |
| metal1_1500um (run of 835b1e9) | 31 | 1,024 | 0.0178 | 0.0185 | driver |
| ladder_2mm_400ff (run of 41ccfc6) | 41 | 3,392 | 0.0430 | 0.0431 | driver |

The step is 0.15 ps, 1/100 of the pulse's 15 ps rise. The worst differences lie at the driver
node during the pulse (ladder_2mm at 26 ps at typ). A one-off solver run of the same case put the
driver node's peak at 1.96 V at 53 ps, well above VDD, because the current enters faster than the
wire spreads it.
A step on ladder_2mm took 7.2 µs of wall time in the two-core run and 7.0 µs in the six-core run,
against the architecture's 20 µs; these are benchmarks, not gates. The figure moves with the load
on the machine: the runs of 235c2bb read 13.3 µs alone on two cores, and 20.7 µs on two cores
while the six-core run took the other six. The two-core run of 835b1e9 read 12.9 µs.

## ebufn_2 and einvn_2

| Cell | Corner | `Z` capacitance, driver off, rise | fall | largest grid |
|---|---|---|---|---|
| ebufn_2 | typ_1p20V_25C | 5.724 fF | 5.040 fF | 15 x 16 |
| ebufn_2 | slow_1p08V_125C | 5.669 fF | 4.961 fF | 14 x 17 |
| einvn_2 | typ_1p20V_25C | 5.724 fF | 5.033 fF | 15 x 16 |
| einvn_2 | slow_1p08V_125C | 5.671 fF | 4.950 fF | 14 x 17 |

einvn_2 is written with every arc at both corners: `A->Z`, the enable arc and the disable arc, each
with its receiver tables, and the enable and `A` arcs with current vectors. On 3c9285c its
enable arc and its `A->Z` receiver tables (capacitance 2 off by 7.4 to 7.8 %) were left out.

For ebufn_2:

The capacitance is the larger of the two states with `TE_B` high; with `A` low it was 4.329 fF rise
and 4.864 fF fall at typ (a one-off script over `CellJob.off_capacitance`, on an earlier build).
`signoff` compares pin capacitance only within a factor of 1.35, so
`test_z_capacitance_against_a_constant_current` charges `Z` from 0 V to VDD with 20 µA in a second
ngspice run: 5.646 fF against the ramp source's 5.724 fF at typ (1.4 %, bound 5 %), while the fall
edge's 5.040 fF differs by more than the bound. The enable and disable arcs are written at both
corners. `test_disable_point_against_a_second_pull_and_the_rc_discharge` runs one disable point
(typ, 0 to Z, slew 18.6 ps, index 0.6057 pF) with 10 kΩ and 20 kΩ: the delay moved by 640.9 ps
against 633.7 ps from R C ln((VDD − v0) / (0.9 VDD − v0)), and the 10 kΩ delay of 742.5 ps lies
between that RC term (711.2 ps) and the RC term plus the delay at the smallest load.

## Whole paths

`python -m worstarc.paths` times seven paths with OpenSTA on the written libraries and the same
paths in ngspice on the kit netlists, once with `dmp_ceff_two_pole` and once with `ccs_ceff`,
which reads the current vectors and receiver tables. The bound is 10 %. `named` runs buf_8, mux2,
a221oi and ebufn_2 into inv_1 over a short net (design review findings 9 and 12). `three_state`
runs xnor2_1 (`B` high) over `pi_300um` and einvn_2 into inv_1 over a short net; it misses the
bound and stays in as a listed miss (design review row 46), printed by the check and not failing
it. `bus` hands one net between two einvn_2 (below), and `metal1_select` is a slow select line.

| Path | Corner | `dmp_ceff_two_pole` rise | fall | `ccs_ceff` rise | fall |
|---|---|---|---|---|---|
| bus | typ_1p20V_25C | +0.3 % | -0.9 % | +0.2 % | -1.0 % |
| chain | typ_1p20V_25C | +2.9 % | +1.1 % | +4.1 % | +2.2 % |
| fanout | typ_1p20V_25C | +1.5 % | +1.0 % | +3.0 % | +2.2 % |
| long_wire | typ_1p20V_25C | -1.5 % | -5.1 % | -0.3 % | -3.9 % |
| metal1_select | typ_1p20V_25C | +0.6 % | -0.4 % | +1.0 % | +1.2 % |
| named | typ_1p20V_25C | -0.8 % | +3.3 % | -0.4 % | +4.1 % |
| bus | slow_1p08V_125C | -0.9 % | -7.5 % | -1.1 % | -7.7 % |
| chain | slow_1p08V_125C | +2.9 % | +1.0 % | +4.2 % | +2.0 % |
| fanout | slow_1p08V_125C | +1.8 % | +1.0 % | +2.9 % | +1.8 % |
| long_wire | slow_1p08V_125C | -1.3 % | -4.8 % | -0.5 % | -2.6 % |
| metal1_select | slow_1p08V_125C | +0.4 % | -0.0 % | +0.9 % | +1.3 % |
| named | slow_1p08V_125C | -0.6 % | +3.3 % | -0.1 % | +4.1 % |
| three_state (listed miss) | typ_1p20V_25C | +12.4 % | +3.3 % | +13.5 % | +4.0 % |
| three_state (listed miss) | slow_1p08V_125C | +13.9 % | +3.6 % | +14.7 % | +3.9 % |

The next paragraph describes the run of e814fb9's working tree, before the path check disabled the
arcs from constant pins. In `three_state` at typ, rising input, OpenSTA reads the `u2` stage (einvn_2, `A` rising, `Z`
falling) 98.0 ps against 70.7 ps in ngspice and the `u3` stage 96.2 ps against 60.5 ps
(`stages.md`). `report_checks -fields {slew}` and `report_dcalc` on the same design give the
causes. At `u2/A` OpenSTA carries a slew of 0.307 ns, which is the slew of xnor2's default arc
for `A` falling (the `!B` state), while ngspice has 0.159 ns; the kit library gives 0.305 ns there
too. At `u2/Z` it carries 0.1516 ns, the fall slew of einvn_2's disable arc `TE_B ^ -> Z 1Z`, while
`TE_B` is held low; the `A` arc gives 0.0743 ns. With the kit library the path reads 0.3544 ns
(+7.7 %): the kit writes no disable arc that ends on a fall of `Z`. These runs were one-off Tcl
scripts in `/tmp` on the build of e814fb9's working tree. In the run of 579d4bb, `u2/Z` carries the
`A` arc's slew and the path misses only through `u1/Y` (below).

`metal1_select` runs nand2_1 over 1.5 mm of
Metal1 into the select input of mux2_1, then 1 mm of Metal2 into nor2_1 and inv_1, at 0.3 ns and
3 fF. At the slow corner ngspice stopped at a `tmax` of 1 ps with `Timestep too small` on
`vvss#branch` at 9.167 ns, on the falling input ramp, and ran through at 0.97 ps, with both
calculators, in the runs of 835b1e9 and of 579d4bb. At typ it ran through at the first `tmax`.

### Three-state disable transitions

The path `bus` hands one net from one einvn_2 to the other on each edge of `en` (`u2` drives 1 while
`en` is low, `u3` drives 0 while it is high). It was timed with three contents of the disable
groups' transition tables. The arrival at `u4/A` agreed with ngspice in every run (0.1601 ns
against 0.1568 ns at typ, rising `en`), and the error comes from the slew that OpenSTA gives the
shared net (`dmp_ceff_two_pole`, in the last column). With the turn-off, that slew is the enabling
driver's own, as it is with no disable transition at all.

| Disable transition | Corner | `dmp_ceff_two_pole` rise | fall | `ccs_ceff` rise | fall | Net slew, rise, fall |
|---|---|---|---|---|---|---|
| pull resistor's RC edge | typ_1p20V_25C | +33.0 % | +29.5 % | +33.0 % | +29.6 % | 0.309, 0.313 ns |
| pull resistor's RC edge | slow_1p08V_125C | +22.5 % | +12.7 % | +22.7 % | +12.7 % | 0.302, 0.307 ns |
| none (warning 1210) | typ_1p20V_25C | +0.3 % | -0.1 % | +0.2 % | -0.2 % | 0.060, 0.091 ns |
| none (warning 1210) | slow_1p08V_125C | -0.9 % | -7.2 % | -1.1 % | -7.4 % | 0.098, 0.139 ns |
| driver's own turn-off | typ_1p20V_25C | +0.3 % | -0.9 % | +0.2 % | -1.0 % | 0.060, 0.091 ns |
| driver's own turn-off | slow_1p08V_125C | -0.9 % | -7.5 % | -1.1 % | -7.7 % | 0.098, 0.139 ns |

The first rows use the libraries of the build of ea0e06e (the tables of e43ba12) with the path
check of this issue. The second rows strip the transition tables from the disable groups of the
same libraries; OpenSTA then warns `missing rise_transition` and `missing fall_transition` (warning
1210) for each disable group, so `worstarc read` would fail, and the arrivals were read with a
one-off Tcl script; Yosys read the stripped library without a message, and `signoff` was not run
on it. The last rows come from a full build of this issue's working tree (all cells, cores 0 to 5,
on the waveform cache of that build) and the path check on it, and the clean-clone run of 579d4bb
gave the same figures. The turn-off that the last rows
write is 12.7 ps at the fastest `TE_B` edge and 0.98 ns at 2.5 ns for einvn_2's 1 to Z at typ
(9.5 ps and 0.159 ns for 0 to Z), and 20.0 ps and 1.11 ns at slow.

The same runs give the leak of design review row 57. On the `three_state` netlist with `set_load`
only (no SPEF) and the libraries of ea0e06e, OpenSTA gave `u2/Z` 0.1043 ns rising and 0.1085 ns
falling from einvn_2's disable arcs while `TE_B` was held low, and 0.0332 ns and 0.0296 ns (the `A`
arcs) once the path check's Tcl disabled the arcs from constant pins. `u1/Y` kept 0.0889 ns and
0.0626 ns either way: its slew comes from xnor2's default arc for `A` (the `!B` state), not from the
constant `B`. With the SPEF, the default arc's `A` fall gives `u1/Y` 0.307 ns where the when-`B` arc
gives 0.150 ns, and `sta_cond_default_arcs_enabled` at 0 changed no figure. With the Tcl change
alone, `three_state` read +12.4 % and +3.3 % at typ and +13.9 % and +3.6 % at slow, and `named`
-0.8 % and +3.3 % at typ and -0.6 % and +3.3 % at slow, with `dmp_ceff_two_pole`.

OpenSTA writes the `TE_B` arcs of ebufn_2 as a two-value `IOPATH` and does not read them back, so
the SDF run of `named` leaves `u4/TE_B -> u4/Z` without SDF; the path check allows only such
three-state arcs and names them in `stages.md`.

## Discovery

`doc/discovery.md` (from `make doc/discovery.md`) shows 0 misses over the eleven cells at both
corners. The differences are the four a221oi `C1` `when` cubes that the kit leaves out, and the
fall edges of einvn_2's enable and disable arcs, for which the kit writes no
`three_state_enable_fall` or `three_state_disable_fall` group.

## Faults

Each fault that builds characterises only the cell that it patches, at typ, and takes the ten
others from their stored results (`worstarc build --merge`). The five faults took 229 s in the
six-core run.

| Fault | Build | Caught by |
|---|---|---|
| `a21oi_b1_length` | a21oi | `arcs`: `sg13g2_a21oi_1/typ_1p20V_25C/delay/B1-Y@!A1&!A2/fall`, 99.37 ps in the table at slew 329.4 ps and 6.6 fF against 119.9 ps from ngspice on the kit netlist (-17.1 %) |
| `xor2_when_inverted` | xor2 | `liberty`: `sg13g2_xor2_1/typ_1p20V_25C/senses`, 4 arcs against the function |
| `a221oi_dropped_pmos` | none | `worstarc discover --cell sg13g2_a221oi_1`: `Y floats in 3 of 32 states where the kit drives 1` |
| `output_current_scaled` | inv_1 | `worstarc check ccs`: `from index_2 times the swing, more than 1%` |
| `mux2_vectors_swapped` | mux2 | `worstarc check ccs`: `a rise vector holds a negative current` |

With every interval judged until it passes, the doubled-length B1 arc of a21oi now meets the
bound between points and is written, so `arcs` judges it against the kit's own netlist and fails
on its values. Before, three rounds left it out and the pending gate caught the omission.
