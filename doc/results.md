# Results

Every figure on this page comes from one run unless it names another: `.ci/run` (which runs
`make check`) on a clean clone of commit 3bf4e10, on this machine's 8 cores with `JOBS=8`, started
at 22:12 UTC on 2026-12-22. The whole run took 12 min 24 s of wall time.

## Sign-off

The last line of `signoff run signoff/worstarc.toml` was `SIGNOFF OPEN worstarc (not signed off):
5 passed; open: arcs; not applicable: lock, spec, goals`. That is not a sign-off. `arcs` is open
only on the seven ebufn_2 items that stand under the `tool:` row of `signoff/pending`: `signoff`
places the whole `index_2` of `Z` as an outside capacitor, while OpenSTA and the kit take it as
the outside load plus the `Z` capacitance (design review finding 9). Read at the index plus the `Z`
capacitance, the table gives what its ngspice run gave: 152.2 ps against 152.4 ps (delay) and
96.7 ps against 96.82 ps (slew) at slow, slew 18.6 ps, index 17.41 fF. The lock is not applicable
in a clone that has no shared lock beside it.

| Check | Items passed | Note |
|---|---|---|
| liberty | 62 of 62 | OpenSTA reads both libraries with no warning |
| logic | 18 of 18 | |
| reference | 2 of 2 | kit median below |
| arcs | 883 of 890 | the 7 others are the ebufn_2 `A` to `Z` items under the `tool:` row; `three_state_disable` is not simulated by `signoff` |
| rebuilt | 1 of 1 | `lib/sample/` equals the inv_1 sample just built |
| faults | 3 of 3 | `a21oi_b1_length`, `xor2_when_inverted`, `a221oi_dropped_pmos` |

| Corner | Kit median error of delays and slews | arc items passed |
|---|---|---|
| typ_1p20V_25C | 3.02 % | 441 of 445 (4 open under the `tool:` row) |
| slow_1p08V_125C | 2.47 % | 442 of 445 (3 open under the `tool:` row) |

## Build

Both corners of all nine cells were built from an empty cache.

| Corner | Cell | Transients | CPU s in ngspice | Mean per transient | Largest grid |
|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_a21oi_1 | 1,946 | 70.7 | 36 ms | 9 x 9 |
| typ_1p20V_25C | sg13g2_a221oi_1 | 7,722 | 432.6 | 56 ms | 9 x 9 |
| typ_1p20V_25C | sg13g2_buf_8 | 322 | 9.2 | 29 ms | 7 x 9 |
| typ_1p20V_25C | sg13g2_ebufn_2 | 1,569 | 77.8 | 50 ms | 15 x 14 |
| typ_1p20V_25C | sg13g2_inv_1 | 386 | 6.3 | 16 ms | 9 x 9 |
| typ_1p20V_25C | sg13g2_mux2_1 | 1,932 | 153.1 | 79 ms | 7 x 9 |
| typ_1p20V_25C | sg13g2_nand2_1 | 791 | 21.0 | 27 ms | 9 x 9 |
| typ_1p20V_25C | sg13g2_nor2_1 | 770 | 20.7 | 27 ms | 9 x 9 |
| typ_1p20V_25C | sg13g2_xor2_1 | 1,498 | 84.7 | 57 ms | 9 x 9 |
| typ_1p20V_25C | nine cells | 16,936 | 876.2 | 51.7 ms | |
| slow_1p08V_125C | sg13g2_a21oi_1 | 1,820 | 65.9 | 36 ms | 9 x 9 |
| slow_1p08V_125C | sg13g2_a221oi_1 | 7,329 | 413.7 | 56 ms | 9 x 9 |
| slow_1p08V_125C | sg13g2_buf_8 | 336 | 9.3 | 28 ms | 7 x 10 |
| slow_1p08V_125C | sg13g2_ebufn_2 | 1,498 | 71.6 | 48 ms | 14 x 15 |
| slow_1p08V_125C | sg13g2_inv_1 | 406 | 6.1 | 15 ms | 9 x 9 |
| slow_1p08V_125C | sg13g2_mux2_1 | 2,016 | 146.7 | 73 ms | 8 x 9 |
| slow_1p08V_125C | sg13g2_nand2_1 | 749 | 19.5 | 26 ms | 9 x 9 |
| slow_1p08V_125C | sg13g2_nor2_1 | 728 | 20.2 | 28 ms | 9 x 9 |
| slow_1p08V_125C | sg13g2_xor2_1 | 1,330 | 72.8 | 55 ms | 8 x 9 |
| slow_1p08V_125C | nine cells | 16,212 | 825.9 | 50.9 ms | |
| both | nine cells | 33,148 | 1702.1 | 51.3 ms | |

The build took 460 s of wall time on 8 workers. The longest single job was
a221oi at typ: 7,722 transients, 432.6 CPU s and 457 s of wall time. The architecture's budget is
0.06 s a transient, 36 CPU minutes for both corners and 8 minutes for a221oi at one corner; the
build used 51.3 ms, 28.4 CPU minutes and 7.6 minutes.

The same build at commit 437e7cd, before each ngspice plot was freed, took 5,996 CPU s over the
same 33,148 transients (180.9 ms a transient), with a221oi at 2,573 CPU s at typ and 2,240 CPU s
at slow (`.ci/run` on a clean clone of 437e7cd, 49 min 54 s of wall time). ngspice keeps the plot
of every transient in a session, and each new transient gets slower as they pile up: in a session
of 1,500 a221oi transients, the last 250 took 139 ms each with the plots kept and 78 ms with them
freed (a one-off script, `CellJob.point` on C1->Y at slow). Two changes to the step rule were tried
on 196 a221oi and mux2 points and not kept: a PWL source whose breakpoints hold the step only
around the expected edge took 1.6 to 1.85 times the CPU time, and `tmax` at 1/20 of the expected
edge instead of 1/40 saved 23 to 33 % but moved slews by up to 2.2 %.

CI on a 2-core machine was not timed. The estimate from these figures: the two a221oi jobs run
first, side by side, for about 7.6 minutes; the other 1,702 − 846 = 856 CPU s take about 7.1 more
minutes on 2 workers; `signoff run` with its faults took 5.5 minutes here, mostly the a21oi fault's
rebuild on one worker, which does not shrink with cores, and the rest of `make check` under 2
minutes. That is about 23 minutes, inside 45, so CI builds the full library.

## ebufn_2

| Corner | `Z` capacitance, driver off, rise | fall | enable arc |
|---|---|---|---|
| typ_1p20V_25C | 5.724 fF | 5.040 fF | left out: rise misses 29 ps (235 %) between points at slew 2.5074 ns |
| slow_1p08V_125C | 5.669 fF | 4.961 fF | left out: rise misses 35 ps (17.4 %) between points at slew 2.5074 ns |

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
paths in ngspice on the kit netlists. The bound is 10 %. `named` runs buf_8, mux2, a221oi and
ebufn_2 into inv_1 over a short net (design review finding 9).

| Path | Corner | Rise | Fall |
|---|---|---|---|
| chain | typ_1p20V_25C | +3.1 % | +1.2 % |
| fanout | typ_1p20V_25C | +1.5 % | +1.0 % |
| long_wire | typ_1p20V_25C | -1.7 % | -5.3 % |
| named | typ_1p20V_25C | +6.7 % | +8.0 % |
| chain | slow_1p08V_125C | +3.1 % | +1.1 % |
| fanout | slow_1p08V_125C | +1.3 % | +1.0 % |
| long_wire | slow_1p08V_125C | -1.5 % | -5.2 % |
| named | slow_1p08V_125C | +3.6 % | +5.5 % |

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
slowest slew and the smallest loads that two rounds of midpoints do not meet the bound, the build
leaves B1->Y out, and the pending gate fails because the omitted arc is not listed.
