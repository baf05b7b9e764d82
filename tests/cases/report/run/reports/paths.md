# Whole path delays

OpenSTA (dmp_ceff_two_pole) against ngspice, bound 10 % of the ngspice path delay.
Made by `python -m worstarc.paths`.

| Path | Corner | Edge | OpenSTA ns | ngspice ns | Error % | Result |
|---|---|---|---|---|---|---|
| chain | typ_1p20V_25C | rise to rise | 1.0990 | 1.0684 | +2.9 | pass |
| three_state | typ_1p20V_25C | rise to rise | 0.3702 | 0.3292 | +12.4 | miss |

The worst path is three_state at typ_1p20V_25C, input rise.
