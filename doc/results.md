# Results

Every figure on this page comes from one run unless it names another: `.ci/run` (which runs
`make check`) on a clean clone of commit f89bbd6, on this machine's 8 cores with `JOBS=8`, started
at 01:36 UTC on 2026-12-23. The whole run took 20 min 49 s of wall time.

## Sign-off

The last line of `signoff run signoff/worstarc.toml` was `SIGNOFF OPEN worstarc (not signed off):
5 passed; open: arcs; not applicable: lock, spec, goals`. That is not a sign-off. `arcs` is open
only on the seven ebufn_2 items that stand under the `tool:` row of `signoff/pending`: `signoff`
places the whole `index_2` of `Z` as an outside capacitor, while OpenSTA and the kit take it as
the outside load plus the `Z` capacitance (design review finding 9). The lock is not applicable
in a clone that has no shared lock beside it.

| Check | Items passed | Note |
|---|---|---|
| liberty | 62 of 62 | OpenSTA reads both libraries with no warning |
| logic | 18 of 18 | |
| reference | 2 of 2 | kit median below |
| arcs | 883 of 890 | the 7 others are the ebufn_2 `A` to `Z` items under the `tool:` row. `signoff` notes that it simulates no `receiver_capacitance`, `output_current` or `three_state_disable` entry |
| rebuilt | 1 of 1 | `lib/sample/` equals the inv_1 sample just built |
| faults | 5 of 5 | `a21oi_b1_length`, `xor2_when_inverted`, `a221oi_dropped_pmos`, `output_current_scaled`, `mux2_vectors_swapped` (406 s) |

| Corner | Kit median error of delays and slews | arc items passed |
|---|---|---|
| typ_1p20V_25C | 3.36 % | 441 of 445 (4 open under the `tool:` row) |
| slow_1p08V_125C | 2.78 % | 442 of 445 (3 open under the `tool:` row) |

## Current vectors and receiver capacitance

| Corner | Vectors | Samples, mean | Samples, most | Rebuilt voltage, largest error | Charge, largest error | Liberty size |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 7,991 | 13.87 | 34 | 0.50 % of VDD | 0.998 % | 4,460,085 bytes |
| slow_1p08V_125C | 7,500 | 13.52 | 34 | 0.50 % of VDD | 0.996 % | 4,131,408 bytes |

`worstarc build` prints these figures and keeps them in `build/reports/build.json`. The sampler
stops at the first sample count that meets both bounds, so the largest errors sit just inside them.
`worstarc check ccs` read back 15,661 vectors (the two libraries and the 170 of the inv_1 sample)
and found no failure. Its largest charge error was 1.00 % of `index_2` times the swing, as written
to six digits, and each vector rebuilt into its `index_2` gave the delay and transition of its
group's tables within 0.39 of the bound of 5 % or 2 ps. That is the lumped-load agreement at grid
points only; off the grid it needs the solver's playback, which stands in `signoff/pending`.

`worstarc check receiver` ran 1,144 off-grid cases (572 a corner, seed 20261222) and found none
outside 0.2 fF or 5 %:

| Corner | Cases | Transients | Worst case | Ratio to bound |
|---|---|---|---|---|
| typ_1p20V_25C | 572 | 629 | a221oi `B1` falling, `when A1&!A2&B2&!C1`, capacitance 2 at 950 ps and 3.5 fF: table 4.939 fF, ngspice 5.159 fF | 0.85 |
| slow_1p08V_125C | 572 | 649 | xor2 `B` rising, capacitance 2 at 422 ps and 45.4 fF: table 6.974 fF, ngspice 7.252 fF | 0.77 |

The reading of the current data by OpenSTA was checked once against the fault library: with the
writer's current scaled by 1000 (the `output_current_scaled` patch, built from the same cache),
the `ccs_ceff` paths at typ read 36 to 75 % fast against ngspice, where the unpatched library
reads within 8.8 % (a one-off run of `run_paths` with `ccs_ceff` on the patched library).

## Build

Both corners of all nine cells were built from an empty cache.

| Corner | Cell | Transients | CPU s in ngspice | Mean per transient | Wall s | Largest grid |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_a21oi_1 | 2,277 | 85.7 | 38 ms | 99 | 10 x 10 |
| typ_1p20V_25C | sg13g2_a221oi_1 | 9,189 | 582.4 | 63 ms | 646 | 11 x 10 |
| typ_1p20V_25C | sg13g2_buf_8 | 419 | 13.1 | 31 ms | 16 | 8 x 10 |
| typ_1p20V_25C | sg13g2_ebufn_2 | 1,778 | 89.0 | 50 ms | 98 | 15 x 15 |
| typ_1p20V_25C | sg13g2_inv_1 | 450 | 7.7 | 17 ms | 10 | 9 x 10 |
| typ_1p20V_25C | sg13g2_mux2_1 | 2,384 | 208.7 | 88 ms | 225 | 8 x 10 |
| typ_1p20V_25C | sg13g2_nand2_1 | 910 | 26.0 | 29 ms | 32 | 10 x 10 |
| typ_1p20V_25C | sg13g2_nor2_1 | 899 | 26.2 | 29 ms | 32 | 10 x 10 |
| typ_1p20V_25C | sg13g2_xor2_1 | 1,712 | 106.5 | 62 ms | 119 | 9 x 10 |
| typ_1p20V_25C | nine cells | 20,018 | 1,145.5 | 57.2 ms | | |
| slow_1p08V_125C | sg13g2_a21oi_1 | 2,156 | 86.6 | 40 ms | 99 | 9 x 10 |
| slow_1p08V_125C | sg13g2_a221oi_1 | 8,612 | 535.4 | 62 ms | 593 | 9 x 10 |
| slow_1p08V_125C | sg13g2_buf_8 | 401 | 11.2 | 28 ms | 14 | 8 x 10 |
| slow_1p08V_125C | sg13g2_ebufn_2 | 1,684 | 83.1 | 49 ms | 92 | 14 x 16 |
| slow_1p08V_125C | sg13g2_inv_1 | 468 | 8.1 | 17 ms | 11 | 9 x 10 |
| slow_1p08V_125C | sg13g2_mux2_1 | 2,576 | 211.2 | 82 ms | 228 | 9 x 10 |
| slow_1p08V_125C | sg13g2_nand2_1 | 859 | 23.4 | 27 ms | 28 | 9 x 10 |
| slow_1p08V_125C | sg13g2_nor2_1 | 858 | 24.6 | 29 ms | 30 | 9 x 10 |
| slow_1p08V_125C | sg13g2_xor2_1 | 1,554 | 95.5 | 61 ms | 106 | 9 x 9 |
| slow_1p08V_125C | nine cells | 19,168 | 1,079.0 | 56.3 ms | | |
| both | nine cells | 39,186 | 2,224.5 | 56.8 ms | | |

The build took 649 s of wall time on 8 workers, set by a221oi at typ (646 s). The architecture's
budgets are 0.06 s a transient, 36 CPU minutes for both corners and 8 minutes for a221oi at one
corner: the build used 56.8 ms, 37.1 CPU minutes and 10.8 minutes, so the last two are exceeded
(design review row 32). Commit f917c5b, whose build differs only in how a vector's first samples
are chosen, ran the same 39,186 transients in 2,622.6 CPU s under `.ci/run` while other work shared
the machine, so these CPU figures move by about
15 % with the load on the machine. Against the build of 3bf4e10 (33,148 transients, 1,702 CPU s),
the step check added about 8 % of transients (a221oi at typ went from 7,722 to 8,358 in a one-off
`worstarc build --cell sg13g2_a221oi_1 --corner typ_1p20V_25C` into an empty folder, before the
receiver refinement), and the receiver refinement with its third round about 10 % more (3,728
transients in two one-off builds on that cache).

CI on a 2-core machine was not timed. The estimate from these figures: the two a221oi jobs run
first, side by side, for about 11 minutes; the other 2,225 − 1,118 = 1,107 CPU s take about 9
more minutes on 2 workers; `signoff run` with its faults took about 7 minutes here (406 s for the faults), mostly the a21oi
fault's rebuild on one worker; the receiver check is 129 CPU s, the two path runs about 4 minutes
on 2 cores and the tests 30 s. That is about 35 minutes, inside 60, so CI builds the full
library.

## ebufn_2

| Corner | `Z` capacitance, driver off, rise | fall | enable arc |
|---|---|---|---|
| typ_1p20V_25C | 5.724 fF | 5.040 fF | left out: rise misses 9.3 ps (181.9 %) between points at slew 1.8852 ns and index 9.586 fF |
| slow_1p08V_125C | 5.669 fF | 4.961 fF | left out: rise misses 14.1 ps (12.5 %) between points at slew 2.5074 ns and index 9.532 fF |

The capacitance is the larger of the two states with `TE_B` high; with `A` low it was 4.329 fF rise
and 4.864 fF fall at typ (a one-off script over `CellJob.off_capacitance`). `signoff` compares pin
capacitance only within a factor of 1.35, so `test_z_capacitance_against_a_constant_current`
charges `Z` from 0 V to VDD with 20 µA in a second ngspice run: 5.646 fF against the ramp source's
5.724 fF at typ (1.4 %, bound 5 %), while the fall edge's 5.040 fF differs by more than the bound. The disable arcs are
written at both corners. `test_disable_point_against_a_second_pull_and_the_rc_discharge` runs one
disable point (typ, 0 to Z, slew 18.6 ps, index 0.6057 pF) with 10 kΩ and 20 kΩ: the delay moved
by 640.9 ps against 633.7 ps from R C ln((VDD − v0) / (0.9 VDD − v0)), and the 10 kΩ delay of
742.5 ps lies between that RC term (711.2 ps) and the RC term plus the delay at the smallest load.

## Whole paths

`python -m worstarc.paths` times four paths with OpenSTA on the written libraries and the same
paths in ngspice on the kit netlists, once with `dmp_ceff_two_pole` and once with `ccs_ceff`,
which reads the current vectors and receiver tables. The bound is 10 %. `named` runs buf_8, mux2,
a221oi and ebufn_2 into inv_1 over a short net (design review findings 9 and 12).

| Path | Corner | `dmp_ceff_two_pole` rise | fall | `ccs_ceff` rise | fall |
|---|---|---|---|---|---|
| chain | typ_1p20V_25C | +3.0 % | +1.2 % | +4.1 % | +2.2 % |
| fanout | typ_1p20V_25C | +1.5 % | +1.0 % | +3.0 % | +2.1 % |
| long_wire | typ_1p20V_25C | -1.4 % | -5.1 % | -0.5 % | -3.9 % |
| named | typ_1p20V_25C | +6.7 % | +8.4 % | +7.2 % | +8.8 % |
| chain | slow_1p08V_125C | +3.1 % | +1.1 % | +4.2 % | +2.1 % |
| fanout | slow_1p08V_125C | +1.3 % | +1.0 % | +2.6 % | +2.1 % |
| long_wire | slow_1p08V_125C | -1.3 % | -5.0 % | -0.6 % | -3.1 % |
| named | slow_1p08V_125C | +3.6 % | +6.0 % | +4.1 % | +6.4 % |

OpenSTA writes the `TE_B` arcs of ebufn_2 as a two-value `IOPATH` and does not read them back, so
the SDF run of `named` leaves `u4/TE_B -> u4/Z` without SDF; the path check allows only such
three-state arcs and names them in `stages.md`.

## Discovery

`doc/discovery.md` (from `make doc/discovery.md`) shows 0 misses over the nine cells at both
corners. The only differences are the four a221oi `C1` `when` cubes that the kit leaves out.

## Faults

The xor2 fault (inverted `when`) fails `liberty` as declared. The a221oi fault drops one PMOS after
parsing and fails `worstarc discover` with `Y floats in 3 of 32 states where the kit drives 1`. The
a21oi fault doubles the length of the B1 NMOS; its B1 fall tables then bend so sharply at the
slowest slew and the smallest loads that three rounds of midpoints do not meet the bound (35.4 %
at 2.5074 ns and 2.4 fF at typ), the build leaves B1->Y out, and the pending gate fails because
the omitted arc is not listed. The scaled-current fault fails `worstarc check ccs` on every
vector's charge (`+100078.48% from index_2 times the swing` at a21oi `A1` rising, 18.6 ps, 1 fF),
and the mux2 swap on its sign (`a rise vector holds a negative current (-34.57)`).
