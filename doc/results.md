# Results

Every figure on this page comes from one run: `.ci/run` (which runs `make check`) on a clean clone
of commit da72eb4, on this machine's 8 cores with `JOBS=8`, started at 18:40 UTC on 2026-12-22.
The whole run took 6 min 18 s of wall time.

## Sign-off

The last line of `signoff run signoff/worstarc.toml` was `SIGNOFF PASS worstarc: 6 passed; not
applicable: lock, spec, goals`. The lock is not applicable in a clone that has no shared lock
beside it. A run in the working tree, where the lock is present, passed it (2 of 2 items).

| Check | Items passed | Note |
|---|---|---|
| liberty | 38 of 38 | OpenSTA reads both libraries with no warning |
| logic | 10 of 10 | |
| reference | 2 of 2 | kit median below |
| arcs | 340 of 340 | grid points, one point between grid points and bends, at both corners |
| rebuilt | 1 of 1 | `lib/sample/` equals the inv_1 sample just built |
| faults | 2 of 2 | `a21oi_b1_length` and `xor2_when_inverted` |

| Corner | Kit median error of delays and slews |
|---|---|
| typ_1p20V_25C | 2.77 % |
| slow_1p08V_125C | 2.24 % |

## Build

Both corners of the five cells were built from an empty cache. No arc missed the bound between
points, so none is left out of the libraries.

| Corner | Cell | Transients | CPU s in ngspice | Mean per transient | Largest grid |
|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | 386 | 6.7 | 17 ms | 9 x 9 |
| typ_1p20V_25C | sg13g2_nand2_1 | 791 | 21.6 | 27 ms | 9 x 9 |
| typ_1p20V_25C | sg13g2_nor2_1 | 770 | 20.8 | 27 ms | 9 x 9 |
| typ_1p20V_25C | sg13g2_a21oi_1 | 1,946 | 92.9 | 48 ms | 9 x 9 |
| typ_1p20V_25C | sg13g2_xor2_1 | 1,498 | 99.6 | 66 ms | 9 x 9 |
| slow_1p08V_125C | sg13g2_inv_1 | 406 | 7.2 | 18 ms | 9 x 9 |
| slow_1p08V_125C | sg13g2_nand2_1 | 749 | 20.3 | 27 ms | 9 x 9 |
| slow_1p08V_125C | sg13g2_nor2_1 | 728 | 19.2 | 26 ms | 9 x 9 |
| slow_1p08V_125C | sg13g2_a21oi_1 | 1,820 | 81.1 | 45 ms | 9 x 9 |
| slow_1p08V_125C | sg13g2_xor2_1 | 1,330 | 84.9 | 64 ms | 8 x 9 |
| both | five cells | 10,424 | 454.4 | 43.6 ms | |

The build took 108 s of wall time on 8 workers, the longest single job being xor2 at typ (106 s).
The 454 CPU seconds are 7.6 minutes, against 20 minutes allowed for the five cells and a mean of
0.06 s a transient in the architecture's budget. A second `make lib` on the same build folder (in
the working tree, after the same build there) ran no transient and took 5 s.

The build of the landed code before the per-arc grids took 4,603 CPU seconds over 29,959
transients, with an xor2 fall grid of 49 x 17 and 316 midpoints still missing.

## Whole paths

`python -m worstarc.paths` times three paths with OpenSTA on the written libraries and the same
paths in ngspice on the kit netlists. The bound is 10 %.

| Path | Corner | Rise | Fall |
|---|---|---|---|
| chain | typ_1p20V_25C | +3.1 % | +1.2 % |
| fanout | typ_1p20V_25C | +1.5 % | +1.0 % |
| long_wire | typ_1p20V_25C | -1.7 % | -5.3 % |
| chain | slow_1p08V_125C | +3.1 % | +1.1 % |
| fanout | slow_1p08V_125C | +1.3 % | +1.0 % |
| long_wire | slow_1p08V_125C | -1.5 % | -5.2 % |

## Faults

The xor2 fault (inverted `when`) fails `liberty` as declared. The a21oi fault doubles the length of
the B1 NMOS. Its B1 fall tables then bend so sharply at the slowest slew and the smallest loads that
two rounds of midpoints do not meet the bound at slew 2.5074 ns and load 3.8 fF. The fault's build
in the same run printed delay errors of 11.5 % to 17.5 % at typ and 6.1 % to 6.8 % at slow over the
three side states. The build leaves B1->Y out of both libraries, so `arcs`
has no item of it to fail, and the fault is caught by the pending gate, which fails because the
omitted arc is not listed.
