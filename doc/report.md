# Accuracy of the written libraries

Generated file: `worstarc report --doc --run "clean-clone run of a1d77bd"` writes it from the build of the clean-clone run of a1d77bd. Do not edit it by hand; run the command again.

The build (`worstarc build`) characterised 11 cells with 36,502 ngspice transients (18,952 at typ_1p20V_25C, 17,550 at slow_1p08V_125C) in 2,111.8 s of ngspice CPU.

## Errors by arc class

Every class is compared at each corner with the kit's tables and with direct ngspice runs of the kit netlists. Errors are in percent. Against the kit, each written table is read at the kit's index points, and the error is 100 (own - kit) / kit. Against ngspice, a delay is held to the slowest side state, 100 (table - slowest) / slowest. A slew that lies within the range of the side states has no error, and one outside it is taken against the nearer end. A capacitance error is 100 (table - ngspice) / ngspice. The worst point is the one of largest magnitude, given with its sign.

| Class | Against the kit | Against ngspice |
|---|---|---|
| Combinational arcs without when | `signoff`'s reference tables | `signoff`'s `arcs` items, and the lumped playback cases of `A->Z` of ebufn_2 and einvn_2 (NLDM lookup) |
| when states | `signoff`'s reference tables | `signoff`'s `arcs` items |
| Default arcs (the group without `when` of an arc that has `when` groups) | `signoff`'s reference tables | `signoff`'s `arcs` items |
| Three-state enable | `signoff`'s reference tables | the lumped playback cases (NLDM lookup) |
| Three-state disable | the written disable tables read at the index points of the kit's disable tables | the lumped playback cases (NLDM lookup) |
| Receiver capacitance | none | the off-grid points of `worstarc check receiver` |
| CCS playback on lumped loads | none | the lumped playback cases |
| CCS playback on RC nets | none | the RC playback cases, at the driver pin and every far end |

The kit holds no current vectors and no receiver capacitance tables, so the CCS playback and receiver classes have only the ngspice histogram. The lumped cases that stand beside each RC case on the net's total capacitance serve the gap below and no histogram. A playback case without a figure (a disable arc has no current vectors, and an arc on the pending list has its vectors left out) gives no point. The kit's disable tables hold another figure than ours: its delay does not grow with the load, while ours runs until `Z` has moved 10 % of its swing against the pull resistor, and its transition is not the driver's own turn-off (Design, Three-state outputs). The disable histogram against the kit therefore shows how far the two definitions lie apart, and the one against ngspice the error of the model. An enable delay can be negative at the slowest input slews, where `Z` crosses its threshold before the input does, so its error against a small positive kit delay exceeds 100 %.

| Class | Corner | Against | Points | Median % | Worst % | Worst point |
|---|---|---|---|---|---|---|
| Combinational arcs without when | typ_1p20V_25C | the kit | 4196 | -1.67 | +41.34 | sg13g2_einvn_2/A-Z cell_fall [11 2]: 222.6 ps against 157.5 ps (delay) |
| Combinational arcs without when | typ_1p20V_25C | ngspice | 112 | -0.24 | -2.36 | sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise/between (delay) |
| Combinational arcs without when | slow_1p08V_125C | the kit | 4224 | -1.45 | +42.70 | sg13g2_einvn_2/A-Z fall_transition [0 1]: 28.92 ps against 20.26 ps (slew) |
| Combinational arcs without when | slow_1p08V_125C | ngspice | 112 | -0.13 | -2.31 | sg13g2_inv_1/slow_1p08V_125C/delay/A-Y/rise/between (delay) |
| when states | typ_1p20V_25C | the kit | 12192 | -1.28 | +45.87 | sg13g2_a221oi_1/C1-Y@A1&!A2&B1&!B2 rise_transition [0 0]: 83.01 ps against 56.91 ps (slew) |
| when states | typ_1p20V_25C | ngspice | 272 | -0.13 | -2.78 | sg13g2_xnor2_1/typ_1p20V_25C/slew/A-Y@!B/rise/between (slew) |
| when states | slow_1p08V_125C | the kit | 11430 | -0.98 | +44.71 | sg13g2_a221oi_1/C1-Y@A1&!A2&B1&!B2 rise_transition [0 0]: 126.7 ps against 87.56 ps (slew) |
| when states | slow_1p08V_125C | ngspice | 272 | -0.12 | -2.53 | sg13g2_xnor2_1/slow_1p08V_125C/slew/B-Y@!A/rise/between (slew) |
| Default arcs | typ_1p20V_25C | the kit | 3758 | -1.44 | -70.79 | sg13g2_xnor2_1/A-Y rise_transition [7 0]: 72.55 ps against 248.3 ps (slew) |
| Default arcs | typ_1p20V_25C | ngspice | 136 | +0.00 | +2.37 | sg13g2_a221oi_1/typ_1p20V_25C/slew/C1-Y/fall/between (slew) |
| Default arcs | slow_1p08V_125C | the kit | 3476 | -1.09 | -69.30 | sg13g2_xnor2_1/A-Y rise_transition [6 0]: 96.55 ps against 314.5 ps (slew) |
| Default arcs | slow_1p08V_125C | ngspice | 136 | -0.00 | +3.23 | sg13g2_a221oi_1/slow_1p08V_125C/delay/C1-Y/rise/between (delay) |
| Three-state enable | typ_1p20V_25C | the kit | 1080 | -3.49 | -307.11 | sg13g2_einvn_2/TE_B-Z cell_rise [13 0]: -188 ps against 90.78 ps (delay) |
| Three-state enable | typ_1p20V_25C | ngspice | 32 | -0.13 | -2.46 | typ_1p20V_25C/sg13g2_ebufn_2/TE_B->Z(three_state_enable)/fall/4 (delay) |
| Three-state enable | slow_1p08V_125C | the kit | 788 | -4.41 | -103.14 | sg13g2_ebufn_2/TE_B-Z cell_rise [12 0]: -5.615 ps against 178.6 ps (delay) |
| Three-state enable | slow_1p08V_125C | ngspice | 32 | -0.01 | -2.07 | slow_1p08V_125C/sg13g2_einvn_2/TE_B->Z(three_state_enable)/rise/1 (delay) |
| Three-state disable | typ_1p20V_25C | the kit | 294 | +17.33 | +2767.88 | sg13g2_ebufn_2/TE_B->Z disable cell_fall at slew 0.0186 ns, load 0.607404 pF: 790.7 ps against 27.57 ps (delay) |
| Three-state disable | typ_1p20V_25C | ngspice | 32 | -0.07 | +2.62 | typ_1p20V_25C/sg13g2_ebufn_2/TE_B->Z(three_state_disable)/fall/1 (slew) |
| Three-state disable | slow_1p08V_125C | the kit | 294 | -2.30 | -2925.38 | sg13g2_ebufn_2/TE_B->Z disable cell_fall at slew 2.5074 ns, load 0.00838324 pF: -1133 ps against 40.11 ps (delay) |
| Three-state disable | slow_1p08V_125C | ngspice | 32 | -0.12 | +13.03 | slow_1p08V_125C/sg13g2_einvn_2/TE_B->Z(three_state_disable)/fall/4 (delay) |
| Receiver capacitance | typ_1p20V_25C | ngspice | 672 | -0.04 | -3.86 | sg13g2_a221oi_1/A2->Y when A1&!B1&B2&!C1, A2 rising capacitance 2 at slew 0.0415772 ns, load 0.0159781 pF (capacitance) |
| Receiver capacitance | slow_1p08V_125C | ngspice | 672 | -0.04 | -4.47 | sg13g2_a221oi_1/A2->Y when A1&B1&!B2&!C1, A2 rising capacitance 2 at slew 0.056206 ns, load 0.0186177 pF (capacitance) |
| CCS playback on lumped loads | typ_1p20V_25C | ngspice | 896 | +0.26 | +5.51 | typ_1p20V_25C/sg13g2_inv_1/A->Y/fall/4 (slew) |
| CCS playback on lumped loads | slow_1p08V_125C | ngspice | 944 | +0.27 | -3.77 | slow_1p08V_125C/sg13g2_nor2_1/A->Y/fall/2 (delay) |
| CCS playback on RC nets | typ_1p20V_25C | ngspice | 308 | +0.06 | -4.65 | typ_1p20V_25C/sg13g2_buf_8/A->X/fall/ladder_2mm_400ff/driver (slew) |
| CCS playback on RC nets | slow_1p08V_125C | ngspice | 312 | +0.17 | +3.22 | slow_1p08V_125C/sg13g2_buf_8/A->X/rise/ladder_2mm_400ff/driver (slew) |

### Combinational arcs without when

![Combinational arcs without when at typ_1p20V_25C](report/combinational_typ_1p20V_25C.png)
![Combinational arcs without when at slow_1p08V_125C](report/combinational_slow_1p08V_125C.png)

### when states

![when states at typ_1p20V_25C](report/when_typ_1p20V_25C.png)
![when states at slow_1p08V_125C](report/when_slow_1p08V_125C.png)

### Default arcs

![Default arcs at typ_1p20V_25C](report/default_typ_1p20V_25C.png)
![Default arcs at slow_1p08V_125C](report/default_slow_1p08V_125C.png)

### Three-state enable

![Three-state enable at typ_1p20V_25C](report/enable_typ_1p20V_25C.png)
![Three-state enable at slow_1p08V_125C](report/enable_slow_1p08V_125C.png)

### Three-state disable

![Three-state disable at typ_1p20V_25C](report/disable_typ_1p20V_25C.png)
![Three-state disable at slow_1p08V_125C](report/disable_slow_1p08V_125C.png)

### Receiver capacitance

![Receiver capacitance at typ_1p20V_25C](report/receiver_typ_1p20V_25C.png)
![Receiver capacitance at slow_1p08V_125C](report/receiver_slow_1p08V_125C.png)

### CCS playback on lumped loads

![CCS playback on lumped loads at typ_1p20V_25C](report/ccs_lumped_typ_1p20V_25C.png)
![CCS playback on lumped loads at slow_1p08V_125C](report/ccs_lumped_slow_1p08V_125C.png)

### CCS playback on RC nets

![CCS playback on RC nets at typ_1p20V_25C](report/ccs_rc_typ_1p20V_25C.png)
![CCS playback on RC nets at slow_1p08V_125C](report/ccs_rc_slow_1p08V_125C.png)

### Sign-off items left out

The `arcs` items of `Z` of ebufn_2 and einvn_2 are left out of the ngspice histograms. `signoff` places the whole load index of a three-state `Z` outside the cell, while the kit and OpenSTA index `Z` by the outside load plus the pin's own capacitance, and it simulates no disable entry (the design review of the architecture, finding 18). Those arcs take their ngspice points from the lumped playback cases instead. The items that carry a `tool:` pending reason are marked.

| Item | Result | Pending |
|---|---|---|
| sg13g2_ebufn_2/typ_1p20V_25C/delay/A-Z/rise | pass |  |
| sg13g2_ebufn_2/typ_1p20V_25C/slew/A-Z/rise | pass |  |
| sg13g2_ebufn_2/typ_1p20V_25C/delay/TE_B-Z~neg/fall/between | pass |  |
| sg13g2_ebufn_2/typ_1p20V_25C/slew/TE_B-Z~neg/fall/between | pass |  |
| sg13g2_ebufn_2/typ_1p20V_25C/delay/TE_B-Z~neg/rise | pass |  |
| sg13g2_ebufn_2/typ_1p20V_25C/slew/TE_B-Z~neg/rise | pass |  |
| sg13g2_ebufn_2/typ_1p20V_25C/delay/A-Z/fall | fail | tool: |
| sg13g2_ebufn_2/typ_1p20V_25C/slew/A-Z/fall | fail | tool: |
| sg13g2_ebufn_2/typ_1p20V_25C/delay/A-Z/fall/between | pass |  |
| sg13g2_ebufn_2/typ_1p20V_25C/slew/A-Z/fall/between | fail | tool: |
| sg13g2_ebufn_2/typ_1p20V_25C/delay/A-Z/rise/between | pass |  |
| sg13g2_ebufn_2/typ_1p20V_25C/slew/A-Z/rise/between | fail | tool: |
| sg13g2_ebufn_2/typ_1p20V_25C/delay/TE_B-Z~neg/fall | pass |  |
| sg13g2_ebufn_2/typ_1p20V_25C/slew/TE_B-Z~neg/fall | fail | tool: |
| sg13g2_ebufn_2/typ_1p20V_25C/delay/TE_B-Z~neg/rise/between | fail | tool: |
| sg13g2_ebufn_2/typ_1p20V_25C/slew/TE_B-Z~neg/rise/between | fail | tool: |
| sg13g2_ebufn_2/slow_1p08V_125C/delay/A-Z/fall/between | pass |  |
| sg13g2_ebufn_2/slow_1p08V_125C/slew/A-Z/fall/between | pass |  |
| sg13g2_ebufn_2/slow_1p08V_125C/delay/A-Z/rise | pass |  |
| sg13g2_ebufn_2/slow_1p08V_125C/slew/A-Z/rise | pass |  |
| sg13g2_ebufn_2/slow_1p08V_125C/delay/TE_B-Z~neg/fall/between | pass |  |
| sg13g2_ebufn_2/slow_1p08V_125C/slew/TE_B-Z~neg/fall/between | pass |  |
| sg13g2_ebufn_2/slow_1p08V_125C/delay/A-Z/fall | fail | tool: |
| sg13g2_ebufn_2/slow_1p08V_125C/slew/A-Z/fall | fail | tool: |
| sg13g2_ebufn_2/slow_1p08V_125C/delay/A-Z/rise/between | pass |  |
| sg13g2_ebufn_2/slow_1p08V_125C/slew/A-Z/rise/between | fail | tool: |
| sg13g2_ebufn_2/slow_1p08V_125C/delay/TE_B-Z~neg/fall | pass |  |
| sg13g2_ebufn_2/slow_1p08V_125C/slew/TE_B-Z~neg/fall | fail | tool: |
| sg13g2_ebufn_2/slow_1p08V_125C/delay/TE_B-Z~neg/rise | fail | tool: |
| sg13g2_ebufn_2/slow_1p08V_125C/slew/TE_B-Z~neg/rise | fail | tool: |
| sg13g2_ebufn_2/slow_1p08V_125C/delay/TE_B-Z~neg/rise/between | fail | tool: |
| sg13g2_ebufn_2/slow_1p08V_125C/slew/TE_B-Z~neg/rise/between | fail | tool: |
| sg13g2_einvn_2/typ_1p20V_25C/delay/A-Z/fall | pass |  |
| sg13g2_einvn_2/typ_1p20V_25C/slew/A-Z/fall | pass |  |
| sg13g2_einvn_2/typ_1p20V_25C/delay/A-Z/rise/between | pass |  |
| sg13g2_einvn_2/typ_1p20V_25C/slew/A-Z/rise/between | pass |  |
| sg13g2_einvn_2/typ_1p20V_25C/delay/TE_B-Z~neg/fall/between | pass |  |
| sg13g2_einvn_2/typ_1p20V_25C/slew/TE_B-Z~neg/fall/between | pass |  |
| sg13g2_einvn_2/typ_1p20V_25C/delay/A-Z/fall/between | fail | tool: |
| sg13g2_einvn_2/typ_1p20V_25C/slew/A-Z/fall/between | fail | tool: |
| sg13g2_einvn_2/typ_1p20V_25C/delay/A-Z/rise | fail | tool: |
| sg13g2_einvn_2/typ_1p20V_25C/slew/A-Z/rise | fail | tool: |
| sg13g2_einvn_2/typ_1p20V_25C/delay/TE_B-Z~neg/fall | fail | tool: |
| sg13g2_einvn_2/typ_1p20V_25C/slew/TE_B-Z~neg/fall | fail | tool: |
| sg13g2_einvn_2/typ_1p20V_25C/delay/TE_B-Z~neg/rise | pass |  |
| sg13g2_einvn_2/typ_1p20V_25C/slew/TE_B-Z~neg/rise | fail | tool: |
| sg13g2_einvn_2/typ_1p20V_25C/delay/TE_B-Z~neg/rise/between | fail | tool: |
| sg13g2_einvn_2/typ_1p20V_25C/slew/TE_B-Z~neg/rise/between | fail | tool: |
| sg13g2_einvn_2/slow_1p08V_125C/delay/TE_B-Z~neg/fall/between | pass |  |
| sg13g2_einvn_2/slow_1p08V_125C/slew/TE_B-Z~neg/fall/between | pass |  |
| sg13g2_einvn_2/slow_1p08V_125C/delay/A-Z/fall | fail | tool: |
| sg13g2_einvn_2/slow_1p08V_125C/slew/A-Z/fall | fail | tool: |
| sg13g2_einvn_2/slow_1p08V_125C/delay/A-Z/fall/between | fail | tool: |
| sg13g2_einvn_2/slow_1p08V_125C/slew/A-Z/fall/between | fail | tool: |
| sg13g2_einvn_2/slow_1p08V_125C/delay/A-Z/rise | fail | tool: |
| sg13g2_einvn_2/slow_1p08V_125C/slew/A-Z/rise | fail | tool: |
| sg13g2_einvn_2/slow_1p08V_125C/delay/A-Z/rise/between | fail | tool: |
| sg13g2_einvn_2/slow_1p08V_125C/slew/A-Z/rise/between | fail | tool: |
| sg13g2_einvn_2/slow_1p08V_125C/delay/TE_B-Z~neg/fall | pass |  |
| sg13g2_einvn_2/slow_1p08V_125C/slew/TE_B-Z~neg/fall | fail | tool: |
| sg13g2_einvn_2/slow_1p08V_125C/delay/TE_B-Z~neg/rise | fail | tool: |
| sg13g2_einvn_2/slow_1p08V_125C/slew/TE_B-Z~neg/rise | fail | tool: |
| sg13g2_einvn_2/slow_1p08V_125C/delay/TE_B-Z~neg/rise/between | fail | tool: |
| sg13g2_einvn_2/slow_1p08V_125C/slew/TE_B-Z~neg/rise/between | fail | tool: |

Left out: 64 items, 37 of them pending.

## RC nets against lumped loads

Each RC case drives a net case with a receiver at every far end, and the same driver is run again into a lumped capacitor of the net's total capacitance (wire plus the receivers' pin capacitance). Each cell gives the median error against ngspice over the net's cases and far ends, then the median on the lumped load, where the driver pin is the far end and the NLDM lookup at the total capacitance stands for NLDM through Ceff. The ngspice columns give the range over the far ends. The figures of every case are in `build/reports/gap.csv`.

Far-end delay error % at typ_1p20V_25C, on the net / on the lumped load:

| Net | Cases | Far ends | ngspice delay ps | CCS playback | NLDM through Ceff | OpenSTA dmp_ceff_two_pole | OpenSTA ccs_ceff |
|---|---|---|---|---|---|---|---|
| fanout_200um | 8 | 24 | 170.5 to 580.8 | -0.84 / -0.98 | -0.63 / -0.99 | -0.04 / -0.99 | -0.22 / -0.99 |
| ladder_1mm | 9 | 9 | 145.0 to 1011.4 | -0.02 / -0.16 | -0.03 / -0.02 | +0.28 / -0.02 | +0.01 / -0.02 |
| ladder_200um | 8 | 8 | 114.7 to 465.7 | -0.79 / -0.75 | -0.70 / -0.78 | -0.48 / -0.78 | -0.61 / -0.78 |
| ladder_2mm | 11 | 11 | 209.5 to 1821.5 | -0.09 / +0.11 | +0.73 / -0.16 | -0.06 / -0.16 | +0.35 / -0.16 |
| ladder_2mm_400ff | 7 | 7 | 555.0 to 2204.7 | +0.13 / +0.09 | +2.56 / -0.17 | -2.32 / -0.17 | -0.83 / -0.17 |
| metal1_1500um | 10 | 10 | 301.2 to 1278.6 | -0.31 / -0.28 | +0.50 / -0.07 | -0.04 / -0.07 | +0.14 / -0.07 |
| pi_300um | 12 | 12 | 93.3 to 449.1 | -0.39 / -0.34 | -0.22 / -0.30 | -0.05 / -0.30 | +0.06 / -0.30 |
| short | 8 | 8 | 42.1 to 174.6 | -1.57 / -1.48 | -1.26 / -1.20 | -0.35 / -1.20 | -0.66 / -1.20 |

Far-end slew error % at typ_1p20V_25C, on the net / on the lumped load:

| Net | Cases | Far ends | ngspice slew ps | CCS playback | NLDM through Ceff | OpenSTA dmp_ceff_two_pole | OpenSTA ccs_ceff |
|---|---|---|---|---|---|---|---|
| fanout_200um | 8 | 24 | 96.6 to 462.7 | -0.41 / +0.79 | -0.64 / +0.03 | -4.24 / +0.20 | +3.10 / +0.20 |
| ladder_1mm | 9 | 9 | 70.8 to 820.2 | +0.58 / +1.03 | +1.70 / +0.22 | -2.15 / +0.22 | +3.34 / +0.22 |
| ladder_200um | 8 | 8 | 74.1 to 340.5 | +0.71 / +0.91 | +0.21 / +0.20 | +0.38 / +0.24 | +3.45 / +0.24 |
| ladder_2mm | 11 | 11 | 148.3 to 2377.3 | +0.36 / +0.81 | +3.63 / +0.00 | -4.03 / +0.20 | +2.87 / +0.20 |
| ladder_2mm_400ff | 7 | 7 | 766.4 to 2703.5 | +0.48 / +0.88 | +8.97 / -0.00 | -10.01 / -0.00 | +6.26 / -0.00 |
| metal1_1500um | 10 | 10 | 324.2 to 1390.9 | +0.56 / +1.12 | +3.04 / +0.08 | -4.11 / +0.08 | +4.72 / +0.08 |
| pi_300um | 12 | 12 | 24.6 to 371.7 | +1.03 / +1.36 | +0.34 / +0.29 | +0.41 / +3.03 | +6.90 / +3.03 |
| short | 8 | 8 | 14.7 to 153.5 | -0.26 / -0.13 | -1.41 / -0.41 | -2.80 / -0.41 | +1.13 / -0.41 |

![Gap at typ_1p20V_25C](report/gap_typ_1p20V_25C.png)

Far-end delay error % at slow_1p08V_125C, on the net / on the lumped load:

| Net | Cases | Far ends | ngspice delay ps | CCS playback | NLDM through Ceff | OpenSTA dmp_ceff_two_pole | OpenSTA ccs_ceff |
|---|---|---|---|---|---|---|---|
| fanout_200um | 8 | 24 | 183.4 to 759.9 | -0.52 / -0.55 | -0.28 / -0.42 | -0.13 / -0.42 | -0.08 / -0.42 |
| ladder_1mm | 8 | 8 | 486.5 to 1263.6 | +0.06 / -0.06 | +0.25 / -0.02 | +0.12 / -0.02 | +0.34 / -0.02 |
| ladder_200um | 8 | 8 | 120.4 to 750.5 | -0.33 / -0.29 | -0.42 / -0.43 | -0.36 / -0.43 | -0.15 / -0.43 |
| ladder_2mm | 10 | 10 | 338.9 to 2958.5 | +0.03 / +0.04 | +0.34 / -0.14 | -0.04 / -0.14 | +0.28 / -0.14 |
| ladder_2mm_400ff | 6 | 6 | 909.3 to 3771.9 | +0.14 / -0.10 | +1.57 / -0.10 | -0.80 / -0.10 | +0.02 / -0.10 |
| metal1_1500um | 10 | 10 | 471.0 to 1751.8 | -0.21 / -0.26 | +0.04 / -0.02 | +0.20 / -0.02 | +0.20 / -0.02 |
| pi_300um | 12 | 12 | 107.4 to 635.8 | -0.10 / -0.15 | -0.10 / -0.11 | -0.03 / -0.11 | +0.19 / -0.11 |
| short | 8 | 8 | 82.4 to 459.8 | -1.44 / -1.47 | -1.13 / -1.16 | -0.94 / -1.16 | -1.25 / -1.16 |

Far-end slew error % at slow_1p08V_125C, on the net / on the lumped load:

| Net | Cases | Far ends | ngspice slew ps | CCS playback | NLDM through Ceff | OpenSTA dmp_ceff_two_pole | OpenSTA ccs_ceff |
|---|---|---|---|---|---|---|---|
| fanout_200um | 8 | 24 | 140.2 to 382.3 | +0.74 / +1.35 | +0.13 / +0.29 | -2.34 / +0.89 | +3.80 / +0.89 |
| ladder_1mm | 8 | 8 | 453.6 to 1260.4 | +0.93 / +1.08 | +1.06 / +0.01 | -0.64 / +0.01 | +3.84 / +0.01 |
| ladder_200um | 8 | 8 | 114.8 to 563.7 | +0.80 / +0.99 | +0.17 / +0.02 | +0.64 / +0.17 | +2.73 / +0.17 |
| ladder_2mm | 10 | 10 | 184.2 to 3658.3 | +0.54 / +0.73 | +2.28 / +0.01 | -1.16 / +0.26 | +3.41 / +0.26 |
| ladder_2mm_400ff | 6 | 6 | 835.8 to 3970.4 | +0.71 / +0.92 | +7.68 / +0.01 | -4.59 / +0.01 | +4.30 / +0.01 |
| metal1_1500um | 10 | 10 | 510.3 to 2130.8 | +0.79 / +1.06 | +2.09 / +0.10 | -1.93 / +0.10 | +3.39 / +0.10 |
| pi_300um | 12 | 12 | 39.1 to 557.6 | +0.62 / +0.82 | +0.16 / +0.02 | +0.32 / +0.94 | +5.20 / +0.94 |
| short | 8 | 8 | 37.7 to 343.6 | -0.44 / -0.60 | -1.40 / -1.23 | -3.67 / -1.23 | +1.29 / -1.23 |

![Gap at slow_1p08V_125C](report/gap_slow_1p08V_125C.png)

## Whole paths

Whole paths timed by OpenSTA against ngspice, error of the path delay in % by calculator. A path that misses the bound is marked (miss).

| Path | Edge | typ_1p20V_25C dmp_ceff_two_pole | typ_1p20V_25C ccs_ceff | slow_1p08V_125C dmp_ceff_two_pole | slow_1p08V_125C ccs_ceff |
|---|---|---|---|---|---|
| adder_carry | rise to rise | -4.8 | -4.8 | -7.0 | -7.0 |
| adder_carry | fall to fall | -2.4 | -2.4 | -4.7 | -4.7 |
| adder_sum | rise to fall | -4.5 | -4.5 | -7.1 | -7.1 |
| adder_sum | fall to rise | -1.3 | -1.3 | -3.4 | -3.4 |
| bus | rise to rise | -0.7 | -0.7 | -2.6 | -2.8 |
| bus | fall to fall | -2.1 | -2.2 | -9.4 | -9.6 |
| chain | rise to rise | +2.0 | +3.3 | +2.0 | +3.2 |
| chain | fall to fall | +0.3 | +1.4 | +0.0 | +1.0 |
| compare | rise to rise | -5.4 | -5.4 | -7.2 | -7.2 |
| compare | fall to fall | -0.7 | -0.7 | -2.8 | -2.8 |
| fanout | rise to fall | -2.6 | -1.2 | -3.0 | -2.0 |
| fanout | fall to rise | -2.9 | -1.8 | -3.5 | -2.8 |
| long_wire | rise to fall | -1.9 | -1.6 | -1.8 | -1.1 |
| long_wire | fall to rise | -5.2 | -4.2 | -5.2 | -3.0 |
| metal1_select | rise to fall | -0.2 | +0.2 | -0.8 | -0.3 |
| metal1_select | fall to rise | -1.2 | +0.4 | -1.2 | +0.1 |
| named | rise to rise | -2.2 | -1.8 | -2.5 | -2.0 |
| named | fall to fall | +2.6 | +3.3 | +2.1 | +2.6 |
| receiver_pair | rise to rise | +1.5 | +1.5 | +0.5 | +0.5 |
| receiver_pair | fall to fall | +0.6 | +0.6 | -0.3 | -0.3 |
| three_state | rise to rise | +8.7 | +9.1 | +9.6 | +9.8 |
| three_state | fall to fall | -0.5 | -0.4 | -0.5 | -0.7 |

- dmp_ceff_two_pole at typ_1p20V_25C: 22 paths, median -1.2 %, worst +8.7 % (three_state, rise to rise).
- dmp_ceff_two_pole at slow_1p08V_125C: 22 paths, median -2.5 %, worst +9.6 % (three_state, rise to rise).
- ccs_ceff at typ_1p20V_25C: 22 paths, median -0.9 %, worst +9.1 % (three_state, rise to rise).
- ccs_ceff at slow_1p08V_125C: 22 paths, median -2.0 %, worst +9.8 % (three_state, rise to rise).
