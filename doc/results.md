# Results

Every figure on this page comes from one run unless its table names another: `.ci/run` on a clean
clone of commit 8aee40b, pinned to two cores with `taskset -c 0,1`, started at 22:51:05 UTC on
2026-12-24. It took 37 min 33 s of wall time and exited 0, and its last sign-off line was `SIGNOFF
OPEN worstarc (not signed off): 6 passed; open: arcs; not applicable: spec, goals`, which is not a
sign-off. The commits after 8aee40b up to b8ed3fa change the judge study's code and the documents,
not the build. The pin capacitance (the section of that name) has changed the written `capacitance`,
`rise_capacitance` and `fall_capacitance` of every input pin since, and nothing else in the
libraries, and the path check's ngspice runs now take a `tmax` of 4 ps. The sections whose figures
read either, the sign-off table, the whole paths and OpenSTA's columns of CCS playback, each name
the run they come from. The receiver check and every CCS playback figure against ngspice and NLDM do
not read either.

## Discovery

`doc/discovery.md` shows 0 misses over the eleven cells at both corners. Discovery finds every
function, `three_state` condition, arc and `when` of the kit. It also has four a221oi `C1` `when`
cubes that the kit leaves out (the four slowest of the nine side states), and the fall edges of
einvn_2's enable and disable arcs, for which the kit writes no `three_state_enable_fall` or
`three_state_disable_fall` group.

## Build

Both corners of the eleven cells were built from an empty cache on two workers in 1,254 s of
wall time. The grid's judge is the screen of `doc/design.md` (design review row 84). The columns
*before* are the two-core clean-clone run of 801c538, whose judge probed every interval at every
point of the other axis.

| Cell | Transients, typ, before | typ, now | slow, before | slow, now | ngspice CPU s, both, now | Mean a transient, now | Largest grid, now |
|---|---|---|---|---|---|---|---|
| a21oi_1 | 2,783 | 1,953 | 2,645 | 1,783 | 145.9 | 39 ms | 13 x 10, 11 x 10 |
| a221oi_1 | 10,427 | 7,340 | 10,014 | 6,762 | 929.5 | 66 ms | 12 x 10, 11 x 10 |
| buf_8 | 428 | 293 | 405 | 273 | 24.2 | 43 ms | 8 x 10, 8 x 10 |
| ebufn_2 | 2,242 | 1,386 | 2,125 | 1,336 | 175.6 | 65 ms | 16 x 16, 16 x 17 |
| einvn_2 | 2,577 | 1,589 | 2,480 | 1,537 | 147.7 | 47 ms | 16 x 16, 16 x 17 |
| inv_1 | 568 | 422 | 651 | 430 | 16.2 | 19 ms | 11 x 10, 12 x 10 |
| mux2_1 | 2,568 | 1,726 | 2,644 | 1,698 | 325.6 | 95 ms | 8 x 10, 9 x 10 |
| nand2_1 | 1,058 | 761 | 993 | 684 | 44.9 | 31 ms | 13 x 10, 11 x 10 |
| nor2_1 | 1,046 | 769 | 1,019 | 701 | 38.6 | 26 ms | 11 x 10, 11 x 10 |
| xnor2_1 | 2,062 | 1,376 | 1,804 | 1,192 | 192.2 | 75 ms | 13 x 10, 11 x 10 |
| xor2_1 | 2,058 | 1,337 | 1,786 | 1,154 | 163.7 | 66 ms | 11 x 10, 10 x 10 |
| all eleven | 27,817 | 18,952 | 26,566 | 17,550 | 2,204.3 | 60.4 ms | |

The 36,502 transients are 67 % of the 54,383 before, and 175.5 a state and edge (208 states and
edges over both corners) against 261.5. Of them, the grid points and probes of the timing grids
are 169.7 a state and edge in the judge study below; the rest are the pin capacitance and
pin-level receiver points, the `Z` capacitance runs and points that ran again with a longer
window. The architecture's goal of 150 a state and edge is not reached, and the study says why no
rule that reaches it was taken. Of the 108 grids, 107 have the shape of the run before; einvn_2's
disable arc rising at slow has 9 x 9 points against 10 x 9 (the interval of the study's 26 points
past the refinement bound).

The architecture's budget for CI on two cores is 45 minutes and the specification's limit is 60;
this run took 37 min 33 s. Of its wall time, the tests took 192 s, the build 1,254 s, playback
284 s and the faults 154 s. The other steps were not timed one by one. The build's ngspice CPU of
2,204.3 s (60.4 ms a transient) is inside the architecture's 48 CPU minutes. Before, the slowest
two-core clean-clone run (801c538) took 52 min 50 s, with a build of 1,938 s over 54,383
transients at 62.8 ms a transient; CPU seconds a transient move with the machine, so the counts
are the figure to compare. A second two-core clean clone, of 8086568 (the study's later changes
and these documents on top of 8aee40b), started at 23:34:13 UTC and passed in 41 min 36 s, with a
build of 1,427 s over the same 36,502 transients at 69.1 ms a transient, tests 175 s, playback
314 s and faults 184 s. It is the slowest measured run since the screen, so 41 min 36 s is the CI
figure.

The pin capacitance added four paths without wires and `make pinload`, and each path and corner now
runs ngspice once for both calculators: 22 path and corner runs with 22 ngspice runs, against 14
runs with 28 before. The clean clone of a1d77bd, pinned to cores 2 and 3, took 38 min 0 s: tests
175 s, the build 1,198 s over the same 36,502 transients (57.9 ms a transient), the paths 214 s
against 140 s for both calculators in the run of b8ed3fa, playback 315 s and faults 147 s.

The pin capacitance over the input ramp adds the points at 9.6 fF a drive that no grid holds, and
the four chains add eight path and corner runs. The clean clone of dcd4163 (6.6 fF a drive, 28 such
points), pinned to cores 0 and 1, passed in 33 min 29 s: tests 182 s, the build 1,029 s over 36,530
transients (49.7 ms a transient), the paths 235 s for 26 path and corner runs, playback 231 s and
faults 141 s. The clean clone of 1e38b55, pinned to cores 0 and 1 while the pin capacitance study
ran on cores 2 to 7 for its first 30 minutes, passed in 55 min 11 s: tests 264 s, the build 1,553 s
over 36,710 transients (74.6 ms a transient), the paths 708 s for 30 path and corner runs, playback
301 s and faults 214 s. That was the slowest measured run of that tree, past the architecture's 45
minutes and inside the specification's 60.

To part the heavy chains' cost from the machine's, clean clones of 2eaa844 (the documents on top of
1e38b55) and of b4832e0 (6.6 fF a drive, without the heavy chains) ran side by side from 07:35:04
UTC on 2026-12-26, pinned to cores 0 and 1 and to cores 2 and 3, with nothing else on the machine.
Both passed. 2eaa844 took 47 min 31 s and b4832e0 42 min 28 s. Their builds took 1,321 s and 1,320 s
(63.1 and 63.3 ms a transient, against 46.8 ms in an earlier two-core clean-clone run of b4832e0 the
same day), and their paths 626 s and 296 s. So the heavy chains cost about 5 minutes of the two-core
run, and the rest of the rise over that earlier run's 30 min 54 s is the machine. A clean clone of
e5b6cfe (these documents, the pending list and a test's tidying on top of 2eaa844), alone on cores 0
and 1 from 08:28:08 UTC, passed in 43 min 26 s: tests 196 s, the build 1,155 s over the same 36,710
transients (55.4 ms a transient), the paths 541 s, playback 292 s and faults 191 s. A heavy chain's
ngspice run at typ took 121 and 155 s of CPU in two timed runs on one core, against about 17 s of
wall time for a fanout-of-four chain in the study.

The chain with eighty inv_1 behind each side receiver (1,709 cells) and the slew that follows the
corner came with a `tmax` of 4 ps for the path check's ngspice runs (section Whole paths). The
clean clone of bd5e0c1, alone on cores 0 and 1 from 16:18:14 UTC on 2026-12-26, passed in 35 min
21 s: tests 161 s, the build 937 s over 36,722 transients (45.1 ms a transient), the paths 481 s for
32 path and corner runs, playback 230 s and faults 128 s. Clean clones of four later commits of the
same change (documents, tests and the heavy chains' generator, which writes the same netlists),
alone on cores 0 and 1, passed with the same figures:

| Commit | Started (UTC) | Wall time | Build | ms a transient | Paths |
|---|---|---|---|---|---|
| 6227396 | 17:01:20 | 36 min 36 s | 1,011 s | 48.3 | 480 s |
| 0b576c3 | 17:39:46 | 37 min 24 s | 1,043 s | 50.0 | 500 s |
| bb03cfe | 18:18:46 | 35 min 12 s | 964 s | 46.3 | 456 s |
| b171ac3 | 18:57:29 | 37 min 49 s | 1,031 s | 49.1 | 491 s |

37 min 49 s is the slowest measured run of this change, so it is the CI figure, inside the
architecture's 45 minutes. The machine has run the same build at 45 to 75 ms a transient on this
day, and in the contended run of 1e38b55 (74.6 ms a transient) the build alone took 1,553 s, about 8
minutes more than here.

### The judge study

The grid's judge was chosen on the points of the earlier judge, which simulated the midpoint of
every interval at every point of the other axis. `python -m worstarc.characterise.judge_study
record` rebuilt the eleven cells at both corners with that judge from the waveform cache of the
two-core clean-clone run of 801c538 (every transient was cached, so the points are that run's),
and `table` replayed each rule on the 53,610 points that it kept. A rule that needs a point which
the earlier judge never simulated (the centre of a grid cell) simulated it in the cell's own deck
with the recorded points as neighbours. Each rule's final tables were then looked up bilinearly at
every recorded point that the rule's grid does not hold, each state on its own table. A point past
the refinement bound (half the bound for delay and slew, 0.9 of it for receiver capacitance) is one
that the earlier judge would have split at; a point past the whole bound (5 % or 2 ps, 5 % or
0.2 fF) would leave a written table outside the specification between points. The state and edge
count is 208 (104 at each corner).

| Rule | Points simulated | Per state and edge | Reference points past the refinement bound | past the whole bound | Largest error / whole bound | Grids as the reference |
|---|---|---|---|---|---|---|
| reference | 53,610 | 257.7 | 0 | 0 | 0.90 (sg13g2_a221oi_1 typ_1p20V_25C B1->Y fall at !A1&A2&B2&!C1 receiver 2 at slew 1.8852, load 0.0234) | 108 of 108 |
| screen 0.25 | 40,406 | 194.3 | 0 | 0 | 0.90 (sg13g2_a221oi_1 typ_1p20V_25C B1->Y fall at !A1&A2&B2&!C1 receiver 2 at slew 1.8852, load 0.0234) | 108 of 108 |
| screen 0.35 | 36,552 | 175.7 | 0 | 0 | 0.90 (sg13g2_a221oi_1 typ_1p20V_25C B1->Y fall at !A1&A2&B2&!C1 receiver 2 at slew 1.8852, load 0.0234) | 108 of 108 |
| screen 0.4 | 35,290 | 169.7 | 26 | 0 | 0.90 (sg13g2_a221oi_1 typ_1p20V_25C B1->Y fall at !A1&A2&B2&!C1 receiver 2 at slew 1.8852, load 0.0234) | 107 of 108 |
| screen 0.45 | 34,137 | 164.1 | 46 | 0 | 0.90 (sg13g2_a221oi_1 typ_1p20V_25C B1->Y fall at !A1&A2&B2&!C1 receiver 2 at slew 1.8852, load 0.0234) | 106 of 108 |
| screen 0.5 | 33,154 | 159.4 | 48 | 2 | 1.35 (sg13g2_xor2_1 typ_1p20V_25C B->X fall at !A receiver 2 at slew 0.40725, load 0.001) | 105 of 108 |
| screen 0.4 with sign | 37,761 | 181.5 | 26 | 0 | 0.90 (sg13g2_a221oi_1 typ_1p20V_25C B1->Y fall at !A1&A2&B2&!C1 receiver 2 at slew 1.8852, load 0.0234) | 107 of 108 |
| screen 0.5 with sign | 37,051 | 178.1 | 26 | 0 | 0.90 (sg13g2_a221oi_1 typ_1p20V_25C B1->Y fall at !A1&A2&B2&!C1 receiver 2 at slew 1.8852, load 0.0234) | 107 of 108 |
| screen 0.25, one-sided ends | 35,992 | 173.0 | 0 | 0 | 0.90 (sg13g2_a221oi_1 typ_1p20V_25C B1->Y fall at !A1&A2&B2&!C1 receiver 2 at slew 1.8852, load 0.0234) | 108 of 108 |
| screen 0.3, one-sided ends | 33,303 | 160.1 | 40 | 20 | 1.17 (sg13g2_ebufn_2 typ_1p20V_25C TE_B->Z(three_state_disable) rise at !A slew at slew 0.033225, load 0.109524) | 107 of 108 |
| centre | 61,768 | 297.0 | 12 | 0 | 0.90 (sg13g2_a221oi_1 typ_1p20V_25C B1->Y rise at !A1&!A2&B2&!C1 receiver 2 at slew 0.4851, load 0.001) | 11 of 108 |
| screen 0.45 with centres | 38,067 | 183.0 | 75 | 2 | 1.09 (sg13g2_a221oi_1 slow_1p08V_125C C1->Y rise at !A1&!A2&!B1&!B2 slew at slew 0.0576, load 0.001) | 12 of 108 |

- *screen S*: an inner interval is probed where the larger of its two estimates D h² / 4, from the
  second divided differences at its nodes, of either sign, passes S of the refinement bound; the
  first and last interval of each axis always.
- *with sign*: also where the two estimates differ in sign or by more than a factor of 4, the
  larger past 0.25 of the bound (below that, the differences of a nearly straight line change sign
  with the simulation's noise; with no such floor the sign rule took 57.7 more points a state and
  edge at S = 0.25, in a one-off count of the study's first scripts).
- *one-sided ends*: the first and last interval judged by the second difference at their inner
  node instead of always probed.
- *centre*: one probe at the centre of a grid cell, against the bilinear lookup of its corners,
  where the second differences at the cell agree in sign along both axes (those below 0.1 of the
  bound taken as either sign), and the edge midpoints elsewhere. With every difference counted, the
  signs agreed in 0.4 % of the 8,363 cells of the earlier grids (delay alone 62 %, slew 28 %,
  receiver capacitance 21 % and 26 %), so the rule as the issue gives it would be the earlier judge.
- *screen 0.45 with centres*: the screen, with the picked midpoints of one interval on two
  neighbouring points of the other axis taken as that cell's centre where the signs agree.

The screen at 0.4 was taken: it is the largest share tried below the first one that passes a
point past the whole bound (0.5, two receiver capacitance 2 points of xor2_1 `B->X` falling at
`!A`, 1.35 of the bound), and the sign rule caught nothing past the whole bound at 0.4 that the
screen alone passes, while costing 11.8 points a state and edge. Its 26 points past the refinement
bound are the disable slew of einvn_2 at slow (`TE_B->Z` rising at `A`) in one slew interval at
every load, up to 0.61 of the whole bound. The one-sided ends at 0.3 pass 20 points of the disable
slew of ebufn_2 at typ (`TE_B->Z` rising at `!A`) in its first slew interval, up to 1.17 of the
whole bound, which is why the first and last interval stay probed. The centre rules need more
points than the screen: a centre that misses carries both axes' errors and splits one or both of
them, so the grids grow, and only 11 and 12 of the 108 grids keep the reference's shape.

No rule at or below 160 points a state and edge passed the study: the screen at 0.5 (159.4) and
the one-sided ends at 0.3 (160.1) each pass points past the whole bound. Under the screen at 0.4
the grid points alone are 92.3 a state and edge, and of its 92.9 judged midpoints a state and edge
(those that miss become grid points) 49.9 lie in the first and last intervals and 43.0 inside, in
a one-off count on the study's records; so 150 would need the inner probes nearly gone or the end
rule dropped, and the study shows the end rule is needed.

A merged cube: the two cubes of mux2_1 with a free input (`A0` with `A1` free, `A1` with `A0`
free), with the state that is slowest in delay at the template's four corners and centre taken
alone (the most often picked of the five):

| Cell | Corner | Arc | Edge | States | Slowest at the five screening points | Reference points where another state is slowest | Largest delay error / whole bound | Largest slew error / whole bound |
|---|---|---|---|---|---|---|---|---|
| sg13g2_mux2_1 | slow_1p08V_125C | A0->X | rise | !A1&!S, A1&!S | [0, 0, 0, 1, 0] | 5 of 80 | 0.06 | 0.92 |
| sg13g2_mux2_1 | slow_1p08V_125C | A0->X | fall | !A1&!S, A1&!S | [1, 0, 1, 0, 0] | 27 of 90 | 1.30 | 8.10 |
| sg13g2_mux2_1 | slow_1p08V_125C | A1->X | rise | !A0&S, A0&S | [0, 0, 0, 1, 0] | 5 of 80 | 0.07 | 0.93 |
| sg13g2_mux2_1 | slow_1p08V_125C | A1->X | fall | !A0&S, A0&S | [1, 0, 1, 0, 0] | 27 of 90 | 1.34 | 8.10 |
| sg13g2_mux2_1 | typ_1p20V_25C | A0->X | rise | !A1&!S, A1&!S | [0, 0, 0, 1, 0] | 5 of 80 | 0.12 | 1.28 |
| sg13g2_mux2_1 | typ_1p20V_25C | A0->X | fall | !A1&!S, A1&!S | [1, 0, 1, 0, 0] | 26 of 80 | 1.37 | 7.94 |
| sg13g2_mux2_1 | typ_1p20V_25C | A1->X | rise | !A0&S, A0&S | [0, 0, 0, 1, 0] | 5 of 80 | 0.12 | 1.28 |
| sg13g2_mux2_1 | typ_1p20V_25C | A1->X | fall | !A0&S, A0&S | [1, 0, 1, 0, 0] | 26 of 80 | 1.40 | 7.95 |

The two states cross inside the grid, so a table of one state reads the delay up to 1.40 of the
whole bound fast, and its slew, which the table takes from the slowest state, up to 8.10 of the
bound off. No rule that simulates one state of a merged cube was taken; every state is simulated
at every point, as before. None of the eleven cells has a merged cube whose states stay apart at
the screening points, so the rule that the whole kit needs for mux4_1 could not be measured here.

## Sign-off

These are the figures of `signoff run` in the two-core clean-clone run of dcd4163 (section Build).

| Check | Items passed | Note |
|---|---|---|
| lock | 2 of 2 | the clone had the shared lock beside it |
| liberty | 74 of 74 | OpenSTA and Yosys read both libraries |
| logic | 22 of 22 | |
| reference | 2 of 2 | kit medians below |
| arcs | 781 of 818 | the 37 others are ebufn_2 and einvn_2 items under their two `tool:` rows of `signoff/pending` |
| rebuilt | 1 of 1 | `lib/sample/` equals the inv_1 sample just built |
| faults | 5 of 5 | 168 s |

`signoff` notes that it simulates no `receiver_capacitance`, `output_current` or
`three_state_disable` entry, and that it compares pin capacitance only roughly.

| Corner | Kit median error of delays and slews | `arcs` items passed |
|---|---|---|
| typ_1p20V_25C | 3.56 % | 393 of 409 (16 ebufn_2 and einvn_2 items open under the `tool:` rows) |
| slow_1p08V_125C | 3.14 % | 388 of 409 (21 ebufn_2 and einvn_2 items open under the `tool:` rows) |

The `tool:` items fail because `signoff` places the whole `index_2` of `Z` as an outside capacitor,
while OpenSTA and the kit take it as the outside load plus the `Z` capacitance (design review
findings 9 and 45). The whole path `named` through ebufn_2 stands in for them (below).

`signoff` compares each pin capacitance with the charge over the whole swing within a factor of
1.35, and every capacitance item passes. In the two-core clean-clone run of bd5e0c1, inv_1 `A`
gives "capacitance is 3.212 fF; charge over swing in ngspice is 3.555 to 3.556 fF" at slow, and
"capacitance is 3.467 fF; charge over swing in ngspice is 3.749 fF" at typ. Every other figure of
this section is the same in that run, and its faults took 128 s.

## Current vectors and receiver capacitance

| Corner | Vectors | Samples, mean | Samples, most | Rebuilt voltage, largest error | Charge, largest error |
|---|---|---|---|---|---|
| typ_1p20V_25C | 10,059 | 13.9 | 33 | 0.50 % of VDD | 0.999 % |
| slow_1p08V_125C | 10,049 | 13.6 | 33 | 0.50 % of VDD | 0.999 % |

No vector missed its bounds in the build. The vectors of xor2 `B->X` at typ are left out because
`signoff/pending` lists the arc after playback. `worstarc check ccs` read back the 20,308 vectors
of the two libraries and the 200 of the inv_1 sample and found no failure.

`worstarc check receiver` ran two off-grid points of every receiver table pair with seed 20261222
and found none outside 0.2 fF or 5 %:

| Corner | Cases | Transients | Worst case | Ratio to bound |
|---|---|---|---|---|
| typ_1p20V_25C | 672 | 703 | mux2 `A0` falling, capacitance 2 at 502 ps and 8.53 fF: table 4.590 fF, ngspice 4.765 fF | 0.73 |
| slow_1p08V_125C | 672 | 721 | a221oi `A2` rising, `when A1&B1&!B2&!C1`, capacitance 2 at 56.2 ps and 18.6 fF: table 3.064 fF, ngspice 3.208 fF | 0.72 |

The `Z` capacitance with the driver off, from the written libraries:

| Cell | Corner | rise | fall |
|---|---|---|---|
| ebufn_2 | typ_1p20V_25C | 5.724 fF | 5.040 fF |
| ebufn_2 | slow_1p08V_125C | 5.669 fF | 4.961 fF |
| einvn_2 | typ_1p20V_25C | 5.724 fF | 5.033 fF |
| einvn_2 | slow_1p08V_125C | 5.671 fF | 4.950 fF |

`test_z_capacitance_against_a_constant_current` charges `Z` of ebufn_2 with 20 µA in a second
ngspice run and holds the rise value within 5 %.

## CCS playback

`worstarc playback` played back four lumped cases of every timing group and output edge (seed
20261222), the two cases of `tests/cases/playback_probes.toml` and the RC cases, each against a
fresh ngspice run of the kit netlists, and the lumped cases against the NLDM lookup too. No case
missed. The ratios are each error over the bound of 5 % or 2 ps (the larger).

| Corner | Loads | Rows | Transients | Worst CCS against ngspice | Worst CCS against NLDM | Worst disable table |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | lumped | 563 | 798 | 0.64 (nand2 `A->Y` rise) | 0.30 (ebufn_2 enable, fall) | 0.49 (einvn_2 disable, rise) |
| typ_1p20V_25C | RC | 162 | 82 | 0.93 (buf_8 `A->X` fall, `ladder_2mm_400ff`, driver pin) | | |
| slow_1p08V_125C | lumped | 558 | 794 | 0.75 (nor2 `A->Y` fall) | 0.57 (xor2 `A->X` fall) | 0.37 (einvn_2 disable, fall) |
| slow_1p08V_125C | RC | 156 | 75 | 0.64 (buf_8 `A->X` rise, `ladder_2mm_400ff`, driver pin) | | |

The 38 cases of the listed xor2 `B->X` arc run in ngspice and against the NLDM lookup only. Its
row in `signoff/pending` gives the two cases of the draw with seed 20261223 that it missed (0.617 ns
and 10.38 fF, 1.807 ns and 5.43 fF), where the grid points around the case take both side states.

On the RC nets NLDM through the effective capacitance and OpenSTA's two calculators time the same
rows, each on the same net from SPEF with the same receivers, and are reported, not bounded. Errors
against ngspice in %, median and worst of their size:

| Corner | Node | Rows | Figure | CCS playback | NLDM through Ceff | `dmp_ceff_two_pole` | `ccs_ceff` |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | driver pin | 69 | delay | 0.41, 2.45 | 0.49, 5.57 | 0.51, 7.60 | 0.79, 64.39 |
| typ_1p20V_25C | driver pin | 69 | slew | 0.82, 4.65 | 1.69, 89.67 | 3.01, 129.17 | 2.57, 149.72 |
| typ_1p20V_25C | far ends | 85 | delay | 0.36, 2.45 | 0.71, 5.78 | 0.50, 15.46 | 0.82, 11.27 |
| typ_1p20V_25C | far ends | 85 | slew | 0.57, 2.88 | 1.61, 13.95 | 4.38, 128.90 | 3.72, 150.55 |
| slow_1p08V_125C | driver pin | 70 | delay | 0.34, 2.54 | 0.31, 2.55 | 0.31, 2.52 | 0.59, 15.95 |
| slow_1p08V_125C | driver pin | 70 | slew | 0.82, 3.22 | 1.29, 16.24 | 2.27, 155.14 | 2.67, 173.70 |
| slow_1p08V_125C | far ends | 86 | delay | 0.33, 2.54 | 0.38, 2.55 | 0.32, 10.05 | 0.68, 6.67 |
| slow_1p08V_125C | far ends | 86 | slew | 0.68, 2.29 | 1.14, 12.41 | 2.76, 154.88 | 3.41, 174.04 |

This table is the clean-clone run of a1d77bd. The receivers at the far ends are inv_1, so its two OpenSTA columns read the
new pin capacitance: before it (the run of 8aee40b) `dmp_ceff_two_pole`'s median delay errors were
0.94 %, 1.25 %, 0.83 % and 1.20 % in the order of the table's delay rows, and `ccs_ceff`'s 1.00 %,
1.54 %, 1.17 % and 1.67 %. CCS playback and NLDM through Ceff use the receiver tables, which did
not change; their medians move in the last digit because the slews of the two runs' ngspice
references differ there.

Where the wire shields the driver, the ramp behind `R_d` cannot give the driver pin's fast start
and long tail, so the NLDM slews part from ngspice's while CCS follows them. The worst slews of
both OpenSTA calculators are rows of a `when` group: OpenSTA 3.1.0 takes the group's delay but
merges into the pin the slew of the group without `when` beside it (design review row 75). At the
far ends `ccs_ceff` gives a larger slew than `dmp_ceff_two_pole` on 86 of 89 rows at typ and
84 of 86 at slow, while the two delays differ by a median of 0.38 % and 0.33 % of ngspice's, so
paths read slower with it. CCS playback of the same vectors and receiver tables
follows ngspice there, and a library without receiver tables gives OpenSTA the same figures
(`tests/test_sta_playback.py::test_opensta_reads_no_receiver_tables_and_falls_back_without_vectors`), so the difference lies in OpenSTA's calculator. Our `Ceff` lies
below `report_dcalc`'s by a median of 1.56 % and at most 13.82 % (buf_8 falling into
`ladder_2mm_400ff` at slow, 122.31 fF against 141.92 fF). Our reduction takes the receiver's
capacitance 1 where OpenSTA takes the pin capacitance; before the pin capacitance was taken between
the slew thresholds (3.75 fF for inv_1 `A` then), the median was 4.7 % and the worst 15.6 %, on
`short`.

`doc/report.md` gives each RC case beside a capacitor of the net's whole capacitance (the
clean-clone run of a1d77bd). There the two OpenSTA calculators agree on every net, so `ccs_ceff`
parts from `dmp_ceff_two_pole` only once the wire has resistance.

### NLDM through Ceff on a long resistive net

einvn_2 `A->Z` falling at typ (slew 1.0651126 ns) into `metal2_narrow_3mm`, 3 mm of minimum-width
Metal2 in 60 segments to two inv_1 receivers through 20 Ω each, reduces to a pi model of 52.51 fF,
756.8 Ω and 237.19 fF. The table gives the Ceff map, the capacitance that each trial returns,
over that bracket. It was taken with a one-off script (not committed) that calls
`delivered_capacitance` on the libraries built from 433a996 in the working tree of this change,
before and after `R_d` was made continuous.

| Trial Ceff (fF) | `R_d`, interval slope (Ω) | Returns (fF) | `R_d`, interpolated slope (Ω) | Returns (fF) |
|---|---|---|---|---|
| 52.51 | 1,727.7 | 202.36 | 2,038.0 | 214.45 |
| 82.16 | 1,727.7 | 206.90 | 1,610.4 | 206.15 |
| 88.09 | 1,397.9 | 205.61 | 1,563.1 | 206.91 |
| 129.60 | 1,397.9 | 212.55 | 1,411.5 | 212.59 |
| 135.53 | 1,443.0 | 213.47 | 1,415.3 | 213.42 |
| 218.55 | 1,443.0 | 222.57 | 1,532.2 | 221.59 |
| 224.48 | 1,695.3 | 219.28 | 1,545.2 | 222.00 |
| 289.70 | 1,695.3 | 224.75 | 1,688.0 | 224.98 |

`R_d` taken from the slope of each load interval of the transition table is constant inside the
interval and jumps at every grid load, and the returned Ceff jumps with it, by up to 3.3 fF at the
grid load of 221.03 fF. There the map steps from above its diagonal to below it without crossing
it, so plain iteration cycled between 219.0 and 222.7 fF, and a bracketing solve on the old
`R_d` closes on 221.033 fF with returns of 222.79 and 218.95 fF at its ends. That is a fault of the
driver model rather than of the iteration alone. With each slope interpolated between interval
middles, the map is continuous and crosses its diagonal once, at 221.97 fF.

In `worstarc playback` on the same libraries (cores 2 to 7 of the working tree, not a clean clone),
the case now runs: ngspice gives 888.8 ps and 853.3 ps at the driver pin, CCS playback 885.8 ps and
864.0 ps, and NLDM through Ceff 903.4 ps and 884.0 ps; at the far ends ngspice gives 1,114.3 ps and
923.5 ps and CCS 1,110.0 ps and 925.5 ps. The run played 1,451 rows, and every row passed but two
cases of the draw with seed 20261229, which stand in `signoff/pending` (xnor2_1 `A->Y` rising at
typ, CCS slew 1.34 of the bound against the NLDM lookup, and buf_8 `A->X` falling into
`fanout_m1_1mm`, driver-pin slew 35.66 ps against ngspice's 38.11 ps, 1.23 of the bound).

The second simulation of `tests/test_playback_grid.py` plays the inv_1 sample's `A->Y` fall group
at its own grid point (96.6 ps, 23.4 fF): ngspice gives 103.57 ps and 76.04 ps, and CCS 103.38 ps
and 76.25 ps.

## The default group

An arc with several `when` groups had a group without `when` beside them that took the slowest
state at each point. Under case analysis OpenSTA read the slew of a `when` state wrongly on RC
nets, and the group could not be played back between points where the slowest state changes.
`python -m worstarc.studies.default_group` compared three forms of that group on the libraries
built from 433a996 in the working tree of this change (cores 2 to 7, not a clean clone). The
forms are the group as built (`slowest`), a copy of the tables and vectors of one state, the state
that is slowest at the most grid points of the typical corner, taken at both corners (`one_state`,
as the kit's xor2 `B->X`, whose group without `when` holds the values of its `when A` group), and
no such group, since the `when` groups cover every sensitising state (`none`). The RC benches are
the 24 RC cases of `when` groups at each corner with every other `when` group of the arc at the same
slew and net beside them (56 cases, 120 rows a corner). Without case analysis each arc is one bench
against the slowest of its states in ngspice (52 rows). A row is past the limit when OpenSTA's slew
lies more than 10 % from ngspice's.

| Measure | `slowest` | `one_state` | `none` |
|---|---|---|---|
| OpenSTA with case analysis, `dmp_ceff_two_pole`, typ: rows past 10 % in slew, worst delay and slew | 34 of 120, +1.5 %, +129.2 % | the same | the same |
| the same, `ccs_ceff`, typ | 40 of 120, +1.9 %, +150.6 % | the same | the same |
| the same, `dmp_ceff_two_pole`, slow | 32 of 120, -1.7 %, +161.7 % | the same | the same |
| the same, `ccs_ceff`, slow | 34 of 120, -2.0 %, +174.0 % | the same | the same |
| OpenSTA without case analysis against the slowest state, `dmp_ceff_two_pole`, typ: rows past 10 % in slew, fastest delay, slowest delay | 10 of 52, -1.1 %, +7.3 % | the same | the same |
| the same, slow | 6 of 52, -1.7 %, +67.4 % | the same | the same |
| `signoff` `liberty` | 74 of 74 | 74 of 74 | 74 of 74 |
| `signoff` `arcs` (the 38 fails are the three `tool:` rows) | 1,052 of 1,090 | 956 of 994 | 780 of 818 |
| path `three_state`, rising input, typ and slow, `dmp_ceff_two_pole` (`ccs_ceff`) | +8.7 and +9.6 % (+8.1 and +9.8 %) | the same | the same |
| every other path | within the bound | within the bound; `chain` falling moves by up to 0.6 points | within the bound; `chain` falling moves by up to 0.6 points and `adder_sum` falling by up to 1.0 (-4.3 % at slow) |
| OpenSTA reads both libraries, Yosys maps `small.v` | yes, 5 cells | yes, 5 cells | yes, 5 cells |
| lumped playback of the groups without `when` (180 cases, 19 on arcs whose vectors were left out) | 1 miss, 1.67 of the bound | 30 misses, worst 8.61 | no such group |

On the RC benches OpenSTA 3.1.0 gives the same figures under every form. With case analysis it takes the delay of the
`when` group that holds, but merges into the pin the largest slew over every group of the arc, the
other `when` groups included, so removing the group without `when` leaves the wrong slews where they
were. In a one-off run of xnor2_1 with `A` held at 1 by case analysis into 80 fF at a slew of
0.4 ns, `Y` rose with the `when A` group's delay (0.394 ns) and a slew of 0.678 ns, which is the
`when !A` group's slew, under `none` as under `slowest`. Design review row 75 said that the merge
came from the group without `when`; the study shows that it comes from every group of the arc.
Without case analysis OpenSTA takes the largest delay over the groups of the arc, so every form
times each arc at least as slow as its slowest state (-1.7 % at worst, inside the bound). The
largest over-estimate, +67.4 % at slow, is a21oi_1 `B1` falling into `ladder_200um` at the driver
pin, the same in every form; it was not examined further. A copy of one state fails the lumped
playback wherever another state is slower (xor2_1 `B->X` falling at slow, 8.61 of the bound on the
delay), and a copy chosen at each corner on its own made OpenSTA warn that the two corners' groups
differ (a221oi_1 `A2` and xor2_1 `B` chose other states at slow), so one state is taken at both.

The library now writes no group without `when` beside `when` groups (`none`). It removes the groups
that could not be played back, the listed xor2_1 `B->X` and xnor2_1 `A->Y` among them, and every
tool measured here reads the result, with every path inside its bound. The probes drawn for a removed group run
as one case of each `when` group of the arc at the same point, and the draw of
`tests/cases/playback.toml` was renewed with the project's seed, which leaves 800 lumped cases where
there were 976 and the RC cases as they were. In `worstarc playback` on the libraries so built
(working tree of 493eab2 with the rail-band fix of design review row 99, all eight cores), every one
of the 1,284 rows passed. In an earlier run on the same libraries with the old draw, 1,828 rows, the
xor2_1 `B->X`, xnor2_1 `A->Y` and xnor2_1 `B->Y` cases of the draws with seeds 20261223, 20261227 and
20261229 read 0.60 of the bound at most on their `when` groups.

## Solver

`worstarc check solver` drove each net case at both corners with a PWL current whose charge moves
the net by VDD, in the solver and in ngspice. The worst difference over every ngspice sample and
node was 0.0431 % of VDD, against a bound of 1 %. Both corners gave the same figures within
0.001 % of VDD.

| Net | Nodes | Steps | Worst, typ (% of VDD) | Worst, slow (% of VDD) | Node |
|---|---|---|---|---|---|
| short | 2 | 640 | 0.0006 | 0.0006 | driver |
| pi_300um | 2 | 640 | 0.0035 | 0.0035 | far |
| bus_100um | 4 | 640 | 0.0008 | 0.0008 | driver |
| ladder_200um | 5 | 640 | 0.0026 | 0.0026 | driver |
| fanout_200um | 8 | 640 | 0.0026 | 0.0026 | driver |
| ladder_1mm | 11 | 768 | 0.0124 | 0.0122 | driver |
| metal1_1500um | 31 | 1,024 | 0.0178 | 0.0185 | driver |
| ladder_2mm | 41 | 1,280 | 0.0156 | 0.0155 | driver |
| ladder_2mm_400ff | 41 | 3,392 | 0.0430 | 0.0431 | driver |

The step is 0.15 ps, 1/100 of the pulse's 15 ps rise. A step on `ladder_2mm` took 13.4 µs of
wall time, against the architecture's 20 µs. That figure is a benchmark, not a gate, and moves
with the load on the machine.

## Pin capacitance

Each input pin's `rise_capacitance` and `fall_capacitance` is the charge over the input ramp, over
VDD, with 9.6 fF times the drive on the output and an input slew of 130 ps times the corner's slew
ratio (130 ps at typ, 195 ps at slow), the largest over the pin's side states (Design, section
Characterisation). The figures, in fF, are those of the two-core clean-clone run of bd5e0c1:

| Pin | typ rise | typ fall | slow rise | slow fall |
|---|---|---|---|---|
| inv_1 `A` | 3.54 | 3.39 | 3.27 | 3.15 |
| nand2_1 `A` | 3.09 | 3.34 | 2.86 | 3.11 |
| nand2_1 `B` | 3.34 | 3.22 | 3.12 | 2.99 |
| nor2_1 `A` | 3.30 | 3.25 | 3.06 | 3.04 |
| nor2_1 `B` | 3.50 | 2.85 | 3.23 | 2.68 |
| a21oi_1 `A1` | 2.95 | 3.22 | 2.75 | 3.02 |
| a21oi_1 `A2` | 3.26 | 3.20 | 3.05 | 2.99 |
| a21oi_1 `B1` | 3.50 | 3.05 | 3.23 | 2.84 |
| xor2_1 `A` | 5.80 | 5.63 | 5.42 | 5.28 |
| xor2_1 `B` | 5.78 | 5.08 | 5.51 | 4.83 |
| a221oi_1 `A1` | 2.85 | 3.16 | 2.66 | 2.95 |
| a221oi_1 `A2` | 3.19 | 3.15 | 3.00 | 2.95 |
| a221oi_1 `B1` | 2.93 | 3.07 | 2.73 | 2.88 |
| a221oi_1 `B2` | 3.25 | 3.05 | 3.04 | 2.87 |
| a221oi_1 `C1` | 3.47 | 2.85 | 3.20 | 2.67 |
| mux2_1 `A0` | 3.19 | 2.95 | 2.99 | 2.78 |
| mux2_1 `A1` | 3.19 | 2.95 | 2.99 | 2.78 |
| mux2_1 `S` | 5.95 | 5.85 | 5.60 | 5.51 |
| ebufn_2 `A` | 3.26 | 3.19 | 3.08 | 3.01 |
| ebufn_2 `TE_B` | 6.52 | 6.70 | 6.17 | 6.33 |
| buf_8 `A` | 9.53 | 9.25 | 8.93 | 8.69 |
| xnor2_1 `A` | 5.64 | 5.64 | 5.28 | 5.29 |
| xnor2_1 `B` | 5.15 | 5.55 | 4.85 | 5.30 |
| einvn_2 `A` | 5.65 | 5.19 | 5.21 | 4.83 |
| einvn_2 `TE_B` | 5.36 | 5.51 | 5.06 | 5.20 |

The pin capacitance study (`python -m worstarc.checks.pin_study --cache build/cache --build build
--out STUDY --definition ramp --load 9.6d --jobs 3` with the eleven cells, once with `--kit` on the
five chains and once on the other eleven path cases, the code of bd5e0c1 on cores 2 to 7 on
2026-12-26, no transient beyond the build's waveform cache) compares the written slew with the
earlier one. It rewrote the libraries of a `make lib` build of 7e4307a's tree with the charge over
the ramp at the build's slew (`corner`) and at the template's third slew, 174 ps, at both corners
(`third`, the earlier definition), and timed every path case with both calculators, the case
analysis of the path check and its `tmax` of 4 ps. The table gives the largest error over both
corners, both edges and both calculators.

| Measuring slew | Fanout-of-four chains | Twenty inv_1 a side receiver | Eighty | receiver_pair | Every other path | Rows past 10 %, both calculators |
|---|---|---|---|---|---|---|
| 130 ps times the slew ratio (written) | -8.4 % | +7.2 % | +8.4 % | +6.1 % | -8.2 % | 0 |
| 174 ps at both corners | -9.7 % | +9.7 % | +10.9 % | +7.7 % | -8.4 % | 2 |

With one slew at both corners every path loaded by pins reads slower at typ than at slow: the
adders by about 4.8 points and the chains by 5 to 6. The receiver is 1.3 to 1.5 times slower at
slow, so inside a fixed ramp it draws less of its Miller charge there, while in a path the drivers'
edges slow down with it. The slow corner's slew ratio, 1.5, is the median over every built state of
the slow corner's output slew over the typical one's at the third slew with 9.6 fF a drive, which
the study prints (1.506). With it the light and the heavy chains read -7.1 and +8.4 % at typ and
-8.4 and +6.5 % at slow in the clean-clone run of bd5e0c1, and the adders -2.3 to +2.2 % at both
corners.

The nominal 130 ps was chosen from the capacitance at seven slews from 50 to 329 ps with 9.6 fF a
drive, written into the libraries of a `make lib` build of 6186ce9 and timed against that build's
path runs at a `tmax` of 1 ps (one-off scripts, not committed). With 1.5 times the slew at slow,
the path cases other than `heavy80_chain_300ps` read -10.2 to +5.3 % at 110 ps, -8.5 to +7.2 % at
130 ps and -8.1 to +8.4 % at 150 ps, and `heavy80_chain_300ps` reads about 1.2 points above
`heavy_chain_300ps`. 130 ps puts the light and the heavy chains about equally far from the bound.
The load, 9.6 fF a drive, comes from an earlier run of the study at the third slew on the libraries
of 1e38b55's tree (6.6 to 12.2 fF a drive), where a heavier load read the light chains faster and
a lighter one the heavy chains slower.

An earlier run of the study on the libraries of dcd4163's tree compared the charge between the
input's slew thresholds (`slew`) with `ramp` at the third load, 6.6 and 12.2 fF a drive, on the
thirteen path cases of then. `slew` read the fanout-of-four chains 1.2 to 5.5 points faster than
`ramp` at each load, and the third load (39 fF for inv_1) read them -17.1 % and more. A study
before that (the libraries of the two-core clean-clone run of b8ed3fa) compared four definitions at
the third load on the adders, `compare`, `chain` and `fanout`: the charge to the end of the window
read the adders up to +11.0 % slow, and the charge to the delay threshold up to -10.7 % fast.

## Whole paths

`python -m worstarc.checks.paths` times sixteen paths with OpenSTA on the written libraries and
the same paths in ngspice on the kit netlists, one ngspice run of each path and corner timed with
`dmp_ceff_two_pole` and with `ccs_ceff`. The bound is 10 %. `named` runs buf_8, mux2, a221oi and
ebufn_2 into inv_1 over a short net, `bus` hands one net between two einvn_2, `metal1_select` is a
slow select line over 1.5 mm of Metal1, and `three_state` runs xnor2_1 over `pi_300um`, then
einvn_2 into inv_1. `adder_carry`, `adder_sum`, `compare`, `receiver_pair`, the two fanout-of-four
chains and the three heavy chains have no wires, so their nets are loaded by pins alone (the
section Pin capacitance). These are the figures of the two-core clean-clone run of bd5e0c1, and
every row passes.

| Path | Corner | `dmp_ceff_two_pole` rise | fall | `ccs_ceff` rise | fall |
|---|---|---|---|---|---|
| adder_carry | typ_1p20V_25C | -0.6 % | +2.2 % | -0.6 % | +2.2 % |
| adder_sum | typ_1p20V_25C | -0.3 % | +1.9 % | -0.3 % | +1.9 % |
| bus | typ_1p20V_25C | -0.9 % | -1.5 % | -1.0 % | -1.6 % |
| chain | typ_1p20V_25C | -1.9 % | -0.9 % | -1.1 % | +0.1 % |
| compare | typ_1p20V_25C | -3.7 % | +0.5 % | -3.7 % | +0.5 % |
| fanout | typ_1p20V_25C | -0.6 % | -1.3 % | +0.9 % | -0.1 % |
| fo4_chain_20ps | typ_1p20V_25C | -4.3 % | -7.1 % | -4.3 % | -7.1 % |
| fo4_chain_300ps | typ_1p20V_25C | -2.7 % | -5.2 % | -2.7 % | -5.2 % |
| heavy80_chain_300ps | typ_1p20V_25C | +8.4 % | +6.6 % | +8.4 % | +6.6 % |
| heavy_chain_20ps | typ_1p20V_25C | +6.3 % | +4.0 % | +6.3 % | +4.0 % |
| heavy_chain_300ps | typ_1p20V_25C | +7.2 % | +5.1 % | +7.2 % | +5.1 % |
| long_wire | typ_1p20V_25C | -1.7 % | -5.3 % | -0.9 % | -4.1 % |
| metal1_select | typ_1p20V_25C | +0.2 % | -0.8 % | +0.6 % | +0.7 % |
| named | typ_1p20V_25C | -2.1 % | +0.8 % | -1.9 % | +1.5 % |
| receiver_pair | typ_1p20V_25C | +5.3 % | +6.1 % | +5.3 % | +6.1 % |
| three_state | typ_1p20V_25C | -0.2 % | +0.5 % | +0.4 % | +0.8 % |
| adder_carry | slow_1p08V_125C | -2.3 % | +0.5 % | -2.3 % | +0.5 % |
| adder_sum | slow_1p08V_125C | -2.3 % | +0.3 % | -2.3 % | +0.3 % |
| bus | slow_1p08V_125C | -2.1 % | -8.0 % | -2.3 % | -8.2 % |
| chain | slow_1p08V_125C | -2.2 % | -1.0 % | -1.3 % | -0.2 % |
| compare | slow_1p08V_125C | -5.2 % | -1.3 % | -5.2 % | -1.3 % |
| fanout | slow_1p08V_125C | -0.7 % | -1.7 % | +0.4 % | -0.9 % |
| fo4_chain_20ps | slow_1p08V_125C | -5.9 % | -8.4 % | -5.9 % | -8.4 % |
| fo4_chain_300ps | slow_1p08V_125C | -4.4 % | -6.7 % | -4.4 % | -6.7 % |
| heavy80_chain_300ps | slow_1p08V_125C | +6.5 % | +5.0 % | +6.5 % | +5.0 % |
| heavy_chain_20ps | slow_1p08V_125C | +4.6 % | +2.5 % | +4.6 % | +2.5 % |
| heavy_chain_300ps | slow_1p08V_125C | +5.3 % | +3.4 % | +5.3 % | +3.4 % |
| long_wire | slow_1p08V_125C | -1.6 % | -5.0 % | -0.9 % | -2.9 % |
| metal1_select | slow_1p08V_125C | -0.2 % | -0.6 % | +0.4 % | +0.7 % |
| named | slow_1p08V_125C | -1.9 % | +0.3 % | -1.5 % | +0.9 % |
| receiver_pair | slow_1p08V_125C | +5.0 % | +5.6 % | +5.0 % | +5.6 % |
| three_state | slow_1p08V_125C | -0.5 % | +0.5 % | -0.2 % | +0.8 % |

The largest errors are `heavy80_chain_300ps` rising at typ, +8.4 %, and `fo4_chain_20ps` falling
at slow, -8.4 %. The five chains hold the same figures with both calculators, since every net is
lumped, and OpenSTA gives the heavy chains exactly the delays of the fanout-of-four chains, because
it sees the same pins on every net. On the libraries of a `make lib` build of 6186ce9 (the third
slew at both corners) `heavy80_chain_300ps` read +10.9 % rising and +9.5 % falling at typ with both
calculators, past the bound, against ngspice runs at a `tmax` of 1 ps on cores 0 and 1 (one-off
script over the path check's code). `bus` falling at slow reads -8.0 % (-8.2 % with `ccs_ceff`).
`three_state` reads -0.5 to +0.8 %, because the path check disables xnor2's `when !B` group at
`u1/Y` (Design, section Checks).

The kit's own libraries (NLDM only) were timed on the chains by the pin capacitance study (section
Pin capacitance) on the same ngspice runs as its libraries at the written point, with
`dmp_ceff_two_pole` and no bound. Both calculators give the same figures on these lumped nets. The
study measures the capacitance again from the waveform cache, within 0.1 % of the written figures,
so four rows differ from the table above by a tenth of a point.

| Path | Corner | Written rise | Written fall | Kit rise | Kit fall |
|---|---|---|---|---|---|
| fo4_chain_20ps | typ_1p20V_25C | -4.3 % | -7.1 % | -5.8 % | -4.0 % |
| fo4_chain_300ps | typ_1p20V_25C | -2.7 % | -5.2 % | -5.4 % | -4.1 % |
| heavy_chain_20ps | typ_1p20V_25C | +6.3 % | +4.0 % | +4.6 % | +7.4 % |
| heavy_chain_300ps | typ_1p20V_25C | +7.2 % | +5.1 % | +4.2 % | +6.3 % |
| heavy80_chain_300ps | typ_1p20V_25C | +8.4 % | +6.7 % | +5.3 % | +7.9 % |
| fo4_chain_20ps | slow_1p08V_125C | -5.8 % | -8.4 % | -7.3 % | -5.3 % |
| fo4_chain_300ps | slow_1p08V_125C | -4.4 % | -6.7 % | -6.2 % | -4.6 % |
| heavy_chain_20ps | slow_1p08V_125C | +4.7 % | +2.5 % | +3.0 % | +5.9 % |
| heavy_chain_300ps | slow_1p08V_125C | +5.3 % | +3.4 % | +3.3 % | +5.7 % |
| heavy80_chain_300ps | slow_1p08V_125C | +6.6 % | +5.0 % | +4.5 % | +7.4 % |

The kit holds 10 % on these paths as well, so no wider bound is taken for a class of arcs.

The path check's ngspice runs take a `tmax` of 4 ps. Against 1 ps, on every path case at both
corners on the libraries of a `make lib` build of 6186ce9, no ngspice path delay moved by more
than 0.028 % (`compare` rising at typ, 0.27057 against 0.27065 ns), a chain by more than 0.012 %
and an RC case by more than 0.0015 % (one-off scripts, not committed). `heavy80_chain_300ps` took
194 s at typ and 262 s at slow at 4 ps, with three runs on three cores, and 657 s and 877 s at 1 ps
alone on a core.

`receiver_pair` times inv_1 into one receiver inv_1 whose output carries 9.6 fF, the load at which
the library measures the receiver's capacitance, with about 174 ps at the receiver's input at typ,
and reads +5.0 to +6.1 %: the figure holds the charge over the receiver's whole input ramp, more
than the driver delivers by its own delay threshold. With the load at 6.6 fF a drive the driver's
delay alone (`u1/Y`) read +11.4 and +13.0 % at typ and +7.9 and +9.3 % at slow with both
calculators, past the 10 % that a `[stage]` may have, so the pair has no stage. With inv_1 `A`
doubled it read +42.0 to +57.6 %, and halved -13.6 to -17.0 % (one-off copies of the libraries of
dcd4163, `dmp_ceff_two_pole`, not committed).

`make pinload` measures inv_1 `A` at the build's point in a fresh deck of the path check (a ramp of
130 ps at typ and 195 ps at slow, 9.6 fF on the output) and holds each written edge within 2 % of
it, and the written edges in its order where its edges lie more than 0.5 % apart. Figures of the
same run:

| Corner | Edge | Written fF | ngspice fF | Error |
|---|---|---|---|---|
| typ_1p20V_25C | rise | 3.5441 | 3.5433 | +0.02 % |
| typ_1p20V_25C | fall | 3.3903 | 3.3917 | -0.04 % |
| slow_1p08V_125C | rise | 3.2714 | 3.2712 | +0.01 % |
| slow_1p08V_125C | fall | 3.1528 | 3.1528 | +0.00 % |

The fresh run's edges lie 4.5 % apart at typ and 3.8 % at slow. The committed sample with its edges
swapped, or with both doubled or halved, fails the check (`tests/test_pin_load.py`).

### Three-state disable transitions

The path `bus` was timed with three contents of the disable groups' transition tables, in the runs
that this table names. The arrival at `u4/A` agreed with ngspice in each of them, and the error came
from the slew that OpenSTA gives the shared net, which is the largest over the arcs into it.

| Disable transition | Run | Corner | `dmp_ceff_two_pole` rise | fall | Net slew, rise, fall |
|---|---|---|---|---|---|
| pull resistor's RC edge | libraries of ea0e06e | typ_1p20V_25C | +33.0 % | +29.5 % | 0.309, 0.313 ns |
| pull resistor's RC edge | libraries of ea0e06e | slow_1p08V_125C | +22.5 % | +12.7 % | 0.302, 0.307 ns |
| none (warning 1210) | a one-off Tcl script on the same libraries, tables stripped | typ_1p20V_25C | +0.3 % | -0.1 % | 0.060, 0.091 ns |
| none (warning 1210) | a one-off Tcl script on the same libraries, tables stripped | slow_1p08V_125C | -0.9 % | -7.2 % | 0.098, 0.139 ns |
| driver's own turn-off | this page's run | typ_1p20V_25C | +0.3 % | -0.9 % | |
| driver's own turn-off | this page's run | slow_1p08V_125C | -0.9 % | -7.5 % | |

In the same work, with the libraries of ea0e06e and the `three_state` netlist, OpenSTA gave `u2/Z`
0.1043 ns rising and 0.1085 ns falling from einvn_2's disable arcs while `TE_B` was held low, and
0.0332 ns and 0.0296 ns (the `A` arcs) once the path check's Tcl disabled the arcs from constant
pins.

OpenSTA writes the `TE_B` arcs of ebufn_2 as a two-value `IOPATH` and does not read them back, so
the SDF run of `named` leaves `u4/TE_B -> u4/Z` without SDF. The path check allows only such
three-state arcs and names them in `stages.md`.

## Faults

Each fault that builds characterises only the cell that it patches, at typ, and takes the ten
others from their stored results (`worstarc build --merge`).

| Fault | Build | Caught by |
|---|---|---|
| `a21oi_b1_length` | a21oi | `arcs`: `sg13g2_a21oi_1/typ_1p20V_25C/delay/B1-Y@!A1&!A2/fall`, 99.37 ps in the table at slew 329.4 ps and 6.6 fF against 119.9 ps from ngspice on the kit netlist (-17.1 %) |
| `xor2_when_inverted` | xor2 | `liberty`: `sg13g2_xor2_1/typ_1p20V_25C/senses`, 4 arcs against the function |
| `a221oi_dropped_pmos` | none | `worstarc discover --cell sg13g2_a221oi_1`: `Y floats in 3 of 32 states where the kit drives 1` |
| `output_current_scaled` | inv_1 | `worstarc check ccs`: `from index_2 times the swing, more than 1%` |
| `mux2_vectors_swapped` | mux2 | `worstarc check ccs`: `a rise vector holds a negative current` |
