# Results

Every figure on this page comes from one run unless it names another: `.ci/run` (which runs
`make check`) on a clean clone of commit 16d4e47, pinned to two cores with `taskset -c 0,1`,
started at 07:28 UTC on 2026-12-23. The whole run took 29 min 36 s of wall time. A second clean
clone of the same commit ran `.ci/run` at the same time on the other six cores (`taskset -c 2-7`)
in 19 min 32 s; it built the same 45,277 transients, and every check gave the same result.
Commit cab30a5, which changes only the check of a waveform's time (a time written twice is no
longer refused) and one test, was run the same two ways: 29 min 32 s on two cores (build 1,353 s,
faults 181 s) and 18 min 53 s on six, with the same 45,277 transients and the same results of
every check.
Commit a9ae381, which shares one helper between the sampler's edge bound and the read-back and
changes nothing that is built, ran in 31 min 17 s on two cores (build 1,366 s, faults 177 s) and
20 min 12 s on six, again with 45,277 transients and the same results.

## Sign-off

The last line of `signoff run signoff/worstarc.toml` was `SIGNOFF OPEN worstarc (not signed off):
5 passed; open: arcs; not applicable: lock, spec, goals`. That is not a sign-off. `arcs` is open
only on 15 ebufn_2 items that stand under the `tool:` row of `signoff/pending`: `signoff` places
the whole `index_2` of `Z` as an outside capacitor, while OpenSTA and the kit take it as the
outside load plus the `Z` capacitance (design review finding 9). Eight of them are items of the
enable arc, which is now in the library. The lock is not applicable in a clone that has no shared
lock beside it.

| Check | Items passed | Note |
|---|---|---|
| liberty | 62 of 62 | OpenSTA reads both libraries with no warning |
| logic | 18 of 18 | |
| reference | 2 of 2 | kit median below |
| arcs | 891 of 906 | the 15 others are ebufn_2 items under the `tool:` row. `signoff` notes that it simulates no `receiver_capacitance`, `output_current` or `three_state_disable` entry |
| rebuilt | 1 of 1 | `lib/sample/` equals the inv_1 sample just built |
| faults | 5 of 5 | 165 s on two cores |

| Corner | Kit median error of delays and slews | arc items passed |
|---|---|---|
| typ_1p20V_25C | 3.59 % | 446 of 453 (7 open under the `tool:` row) |
| slow_1p08V_125C | 3.19 % | 445 of 453 (8 open under the `tool:` row) |

For the enable arc the `tool:` row gives one item worked through: at typ, `signoff` read
117.9 ps from the table at slew 2.041 ns and index 16.74 fF against 192.5 ps from ngspice, and the
table read at 16.74 fF plus the 5.724 fF of `Z` gives 200.3 ps (4.0 %). The enable arc's slow rise
at 2.5 ns, which three rounds could not meet, now has 14 x 17 points at typ and 13 x 13 at slow.

## Current vectors and receiver capacitance

| Corner | Vectors | Samples, mean | Samples, most | Rebuilt voltage, largest error | Charge, largest error | Liberty size |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 9,047 | 14.0 | 33 | 0.50 % of VDD | 0.999 % | 5,046,343 bytes |
| slow_1p08V_125C | 8,591 | 13.7 | 33 | 0.50 % of VDD | 0.999 % | 4,738,484 bytes |

`worstarc check ccs` read back 17,838 vectors (the two libraries and the 200 of the inv_1 sample)
and found no failure. Each vector rebuilt into its `index_2` gave the delay and transition of its
group's tables within 0.69 of the bound of 5 % or 2 ps, since the sampler now holds them to 0.9 of
it.

`worstarc check receiver` ran 1,152 off-grid cases with CI's seed and found none outside 0.2 fF
or 5 %. Two more draws with other seeds ran on the six-core clone's build (`worstarc check receiver
--seed S`):

| Seed | Corner | Cases | Outside | Worst case | Ratio to bound |
|---|---|---|---|---|---|
| 20261222 (CI) | typ_1p20V_25C | 576 | 0 | mux2 `A0` falling, capacitance 2 at 502 ps and 8.53 fF: table 4.590 fF, ngspice 4.765 fF | 0.73 |
| 20261222 (CI) | slow_1p08V_125C | 576 | 0 | a221oi `A2` rising, `when A1&B1&!B2&!C1`, capacitance 2 at 56.2 ps and 18.6 fF: table 3.064 fF, ngspice 3.208 fF | 0.72 |
| 20261223 | typ_1p20V_25C | 576 | 0 | xor2 `B` rising, capacitance 2 at 1.788 ns and 44.8 fF: table 5.266 fF, ngspice 5.074 fF | 0.76 |
| 20261223 | slow_1p08V_125C | 576 | 0 | buf_8 `A` rising, capacitance 2 at 448 ps and 373 fF: table 12.46 fF, ngspice 12.97 fF | 0.79 |
| 20261224 | typ_1p20V_25C | 576 | 0 | a21oi `B1` rising, capacitance 2 at 427 ps and 6.0 fF: table 5.480 fF, ngspice 5.718 fF | 0.83 |
| 20261224 | slow_1p08V_125C | 576 | 0 | a221oi `A2` rising, capacitance 2 at 65.7 ps and 9.79 fF: table 3.165 fF, ngspice 3.311 fF | 0.73 |

On the build of 3c9285c the draw with seed 20261223 had found slow xor2 `B->X when !A`, `B`
rising, capacitance 2 at slew 0.494989 ns and load 0.0193868 pF at 1.02 of the bound. The new table
gives 7.2064 fF there, against 7.2436 fF from a fresh ngspice run (0.10 of the bound).

## Build

Both corners of all nine cells were built from an empty cache. The transients of 3c9285c are
those of its clean-clone run.

| Corner | Cell | Transients, 3c9285c | Transients | CPU s in ngspice | Mean per transient | Wall s | Largest grid |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_a21oi_1 | 2,277 | 2,783 | 97.7 | 35 ms | 115 | 13 x 10 |
| typ_1p20V_25C | sg13g2_a221oi_1 | 9,189 | 10,427 | 611.7 | 59 ms | 684 | 12 x 10 |
| typ_1p20V_25C | sg13g2_buf_8 | 419 | 428 | 15.5 | 36 ms | 19 | 8 x 10 |
| typ_1p20V_25C | sg13g2_ebufn_2 | 1,778 | 2,208 | 104.8 | 47 ms | 117 | 15 x 16 |
| typ_1p20V_25C | sg13g2_inv_1 | 450 | 568 | 10.2 | 18 ms | 14 | 11 x 10 |
| typ_1p20V_25C | sg13g2_mux2_1 | 2,384 | 2,568 | 235.6 | 92 ms | 254 | 8 x 10 |
| typ_1p20V_25C | sg13g2_nand2_1 | 910 | 1,058 | 26.6 | 25 ms | 33 | 13 x 10 |
| typ_1p20V_25C | sg13g2_nor2_1 | 899 | 1,046 | 27.0 | 26 ms | 34 | 11 x 10 |
| typ_1p20V_25C | sg13g2_xor2_1 | 1,712 | 2,058 | 124.6 | 61 ms | 138 | 11 x 10 |
| typ_1p20V_25C | nine cells | 20,018 | 23,144 | 1,253.7 | 54.2 ms | | |
| slow_1p08V_125C | sg13g2_a21oi_1 | 2,156 | 2,645 | 94.9 | 36 ms | 112 | 11 x 10 |
| slow_1p08V_125C | sg13g2_a221oi_1 | 8,612 | 10,014 | 589.6 | 59 ms | 658 | 11 x 10 |
| slow_1p08V_125C | sg13g2_buf_8 | 401 | 405 | 13.3 | 33 ms | 16 | 8 x 10 |
| slow_1p08V_125C | sg13g2_ebufn_2 | 1,684 | 1,976 | 91.1 | 46 ms | 101 | 14 x 17 |
| slow_1p08V_125C | sg13g2_inv_1 | 468 | 651 | 11.4 | 17 ms | 16 | 12 x 10 |
| slow_1p08V_125C | sg13g2_mux2_1 | 2,576 | 2,644 | 221.2 | 84 ms | 240 | 9 x 10 |
| slow_1p08V_125C | sg13g2_nand2_1 | 859 | 993 | 24.6 | 25 ms | 30 | 11 x 10 |
| slow_1p08V_125C | sg13g2_nor2_1 | 858 | 1,019 | 25.7 | 25 ms | 32 | 11 x 10 |
| slow_1p08V_125C | sg13g2_xor2_1 | 1,554 | 1,786 | 103.9 | 58 ms | 116 | 10 x 10 |
| slow_1p08V_125C | nine cells | 19,168 | 22,133 | 1,175.7 | 53.1 ms | | |
| both | nine cells | 39,186 | 45,277 | 2,429.4 | 53.7 ms | | |

The build took 1,372 s of wall time on 2 workers. A rebuild on the warm cache of that clone ran no
transient and took 101 s on 2 workers, and a merge build of one cell (`worstarc build --merge`
at typ) took 5.6 s for inv_1 and 13.7 s for mux2.

### Budget

The issue asked for at most 35,500 transients for the nine cells at both corners. The build takes
45,277, so that budget is not met. A one-off count on the same code (a script that runs every cell
job on the warm cache and classifies each point) put them in three kinds:

| Kind | Transients | Share |
|---|---|---|
| points of the final grids | 15,993 | 35 % |
| other points: probes, each the midpoint of an interval of a final grid at a point of the other axis, and a few pin-level receiver midpoints (60 in the four cells at typ that were classified one by one) | 28,731 | 63 % |
| runs again at the step rule | 547 | 1 % |

A probe that misses becomes a grid point, so every probe that is left judges an interval of the
final grid at a point of the other axis, which is what judging the grid everywhere needs. What
was cut:

- The runs again. The expected edge of a new point was one neighbour scaled by the load ratio,
  which overstates the edge of a point between two loads, and 2,900 first runs were too coarse
  and thrown away. The edge is now interpolated (design review row 36), and 547 points run twice.
  A thrown-away run never reaches a table. The kept run of such a point now has the `tmax` of the
  estimate instead of its own rule, so values move: every table kept its grid, and the largest
  change was 0.70 % at typ and 0.75 % at slow, on ebufn_2's three-state arcs (two one-off builds
  at the whole receiver bound, with the old and the new estimate).
- The old pass at the whole bound after the third round, which judged the intervals of that round
  and could not change a grid. Rounds now go on until every interval passes.

In one-off counts with other receiver margins, the whole receiver bound took 43,908 transients,
0.9 (the final code) 45,279 and 0.8 47,790; the first was counted before the estimate carried on
from the two points below. With the old estimate, 0.75 took 6,100 more than the whole bound. The counts of the final code differ from the clean build by 2
transients (45,279 against 45,277).

### Time on two cores

The two-core run took 29 min 36 s, of which the build took 22 min 52 s and the faults 165 s;
the other steps were not timed one by one. The issue gave 55 min 27 s for 3c9285c on two cores,
with a build of 32 minutes at 88 ms a transient; this run measured 53.7 ms a transient, so the two
runs do not compare directly. At 88 ms a transient this build would take about 33 minutes on two
cores.

## ebufn_2

| Corner | `Z` capacitance, driver off, rise | fall | enable rise grid |
|---|---|---|---|
| typ_1p20V_25C | 5.724 fF | 5.040 fF | 14 x 17 |
| slow_1p08V_125C | 5.669 fF | 4.961 fF | 13 x 13 |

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

`python -m worstarc.paths` times four paths with OpenSTA on the written libraries and the same
paths in ngspice on the kit netlists, once with `dmp_ceff_two_pole` and once with `ccs_ceff`,
which reads the current vectors and receiver tables. The bound is 10 %. `named` runs buf_8, mux2,
a221oi and ebufn_2 into inv_1 over a short net (design review findings 9 and 12).

| Path | Corner | `dmp_ceff_two_pole` rise | fall | `ccs_ceff` rise | fall |
|---|---|---|---|---|---|
| chain | typ_1p20V_25C | +3.0 % | +1.2 % | +4.1 % | +2.2 % |
| fanout | typ_1p20V_25C | +1.5 % | +1.0 % | +3.0 % | +2.2 % |
| long_wire | typ_1p20V_25C | -1.5 % | -5.1 % | -0.3 % | -3.9 % |
| named | typ_1p20V_25C | +6.7 % | +8.4 % | +7.2 % | +8.8 % |
| chain | slow_1p08V_125C | +3.1 % | +1.1 % | +4.2 % | +2.0 % |
| fanout | slow_1p08V_125C | +1.8 % | +1.0 % | +2.9 % | +1.8 % |
| long_wire | slow_1p08V_125C | -1.3 % | -4.8 % | -0.5 % | -2.6 % |
| named | slow_1p08V_125C | +3.6 % | +6.0 % | +4.1 % | +6.4 % |

OpenSTA writes the `TE_B` arcs of ebufn_2 as a two-value `IOPATH` and does not read them back, so
the SDF run of `named` leaves `u4/TE_B -> u4/Z` without SDF; the path check allows only such
three-state arcs and names them in `stages.md`.

## Discovery

`doc/discovery.md` (from `make doc/discovery.md`) shows 0 misses over the nine cells at both
corners. The only differences are the four a221oi `C1` `when` cubes that the kit leaves out.

## Faults

Each fault that builds characterises only the cell that it patches, at typ, and takes the eight
others from their stored results (`worstarc build --merge`).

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
