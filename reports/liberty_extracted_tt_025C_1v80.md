# Liberty characterisation at tt_025C_1v80

Written by `asqcrit liberty --corners tt_025C_1v80 --extracted build/extracted --sample clkinvkapwr_8 --pending signoff/pending` on 2026-12-25 01:46 UTC from commit 2afb829 into `build/sample_ext/tt_025C_1v80/asqcrit_lpflow_extracted__tt_025C_1v80.lib`, from the netlists that signoff extract wrote from the kit's layouts with Magic into build/extracted. 3584 points, 3584 of them from the cache, 0.0 core-minutes of ngspice and measurement, 1 s. Every run uses gmin = 1e-15 S.

| cell | related pin | sense | grid | slews added (ns) | loads added (pF) | middles checked | written |
|---|---|---|---|---|---|---|---|
| inputiso1p_1 | A | positive_unate | 8 x 7 | 1.07537 | none | 42 | yes |
| inputiso1p_1 | SLEEP | positive_unate | 8 x 7 | 1.07537 | none | 42 | yes |
| inputiso0n_1 | A | positive_unate | 7 x 7 | none | none | 36 | yes |
| inputiso0n_1 | SLEEP_B | positive_unate | 7 x 7 | none | none | 36 | yes |
| isobufsrc_1 | A | positive_unate | 7 x 7 | none | none | 36 | yes |
| isobufsrc_1 | SLEEP | negative_unate | 10 x 10 | 0.202392, 0.466527, 1.07537 | 0.0107247, 0.0251121, 0.0588007 | 81 | yes |
| isobufsrc_4 | A | positive_unate | 7 x 7 | none | none | 36 | yes |
| isobufsrc_4 | SLEEP | negative_unate | 10 x 10 | 0.202392, 0.466527, 1.07537 | 0.0215791, 0.0609762, 0.172301 | 82 | yes |
| clkinvkapwr_8 | A | negative_unate | 11 x 11 | 0.0878035, 0.202392, 0.466527, 1.07537 | 0.0168885, 0.0635884, 0.239421, 0.901462 | 100 | yes |
| inputisolatch_1 | D | positive_unate | 7 x 7 | none | none | 36 | yes |
| inputisolatch_1 | SLEEP_B | non_unate | 7 x 7 | none | none | 36 | yes |

isobufsrc_4 SLEEP: at the fixed check point (slew 0.03451 ns, load 0.0007612 pF) the worst table entry is the fall delay, 24.07 ps against 24.72 ps from ngspice, 0.32 of signoff's bound.

| cell | grid | last load (pF) | pin capacitance, rise / fall (fF) | leakage by state (pW) |
|---|---|---|---|---|
| inputiso1p_1 | kit | 0.164805 | A 1.614 / 1.582; SLEEP 1.618 / 1.599 | !A&!SLEEP 2.83; !A&SLEEP 0.364; A&!SLEEP 4.26; A&SLEEP 4.26 |
| inputiso0n_1 | kit | 0.158396 | A 1.627 / 1.626; SLEEP_B 1.625 / 1.597 | !A&!SLEEP_B 2.72; !A&SLEEP_B 2.77; A&!SLEEP_B 2.76; A&SLEEP_B 8.32 |
| isobufsrc_1 | kit | 0.082407 | A 1.602 / 1.602; SLEEP 2.395 / 2.411 | !A&!SLEEP 2.77; !A&SLEEP 2.76; A&!SLEEP 4.47; A&SLEEP 4.19 |
| isobufsrc_4 | kit | 0.254527 | A 2.510 / 2.507; SLEEP 9.302 / 9.430 | !A&!SLEEP 11; !A&SLEEP 11; A&!SLEEP 4.37; A&SLEEP 3.24 |
| clkinvkapwr_8 | kit | 1.42457 | A 22.122 / 22.058 | !A 0.464; A 32.5 |
| inputisolatch_1 | kit | 0.162058 | D 1.702 / 1.623; SLEEP_B 1.896 / 1.898 | !D&!SLEEP_B&!Q 8.11; !D&!SLEEP_B&Q 7.24; !D&SLEEP_B&!Q 8.1; D&!SLEEP_B&!Q 8.18; D&!SLEEP_B&Q 7.24; D&SLEEP_B&Q 7.2 |

Energies below zero are written only where the supplies took back more charge than they gave over the window (the cell returned charge). They are listed below.

| cell | group | table | entries below zero | least (fJ) | at slew (ns), load (pF) |
|---|---|---|---|---|---|
| inputiso1p_1 | A when SLEEP | rise_power | 7 of 7 | -0.705 | 0.0531329 |
| inputiso1p_1 | SLEEP when A | rise_power | 7 of 7 | -1.538 | 1.5 |
| inputiso0n_1 | A when !SLEEP_B | rise_power | 7 of 7 | -1.846 | 1.5 |
| inputiso0n_1 | SLEEP_B when !A | rise_power | 7 of 7 | -2.098 | 0.01 |
| isobufsrc_1 | SLEEP when !A | rise_power | 7 of 7 | -3.846 | 1.5 |
| isobufsrc_4 | X related to SLEEP | fall_power | 8 of 100 | -0.383 | 0.282311, 0.0005 |
| isobufsrc_4 | SLEEP when !A | rise_power | 7 of 7 | -14.242 | 1.5 |
| clkinvkapwr_8 | Y related to A | fall_power | 121 of 121 | -22.375 | 0.122474, 0.0005 |
| inputisolatch_1 | D when !SLEEP_B | rise_power | 7 of 7 | -2.710 | 1.5 |

inputisolatch_1: setup_falling and hold_falling on D against SLEEP_B (ps; rows: SLEEP_B slew 0.01, 0.5, 1.5 ns; columns: D slew 0.01, 0.5, 1.5 ns), from 640 runs at a load of 0.0005 pF

| table | 0.01 ns | 0.5 ns | 1.5 ns |
|---|---|---|---|
| setup_rise at 0.01 ns | -23.7 | 86.9 | 172.1 |
| setup_rise at 0.5 ns | -213.4 | -112.3 | -33.2 |
| setup_rise at 1.5 ns | -439.5 | -350.6 | -281.3 |
| setup_fall at 0.01 ns | 222.2 | 388.7 | 652.6 |
| setup_fall at 0.5 ns | 92.8 | 256.1 | 512.7 |
| setup_fall at 1.5 ns | -41.5 | 114.5 | 359.9 |
| hold_rise at 0.01 ns | 38.1 | -62.7 | -130.1 |
| hold_rise at 0.5 ns | 226.6 | 134.8 | 72.3 |
| hold_rise at 1.5 ns | 452.6 | 372.1 | 318.1 |
| hold_fall at 0.01 ns | -162.6 | -327.4 | -571.0 |
| hold_fall at 0.5 ns | -43.2 | -201.4 | -436.3 |
| hold_fall at 1.5 ns | 94.5 | -61.5 | -284.9 |

| min_pulse_width of SLEEP_B high | 0.01 ns | 0.5 ns | 1.5 ns |
|---|---|---|---|
| D = 1 | 101.3 | 187.0 | 177.7 |
| D = 0 | 224.1 | 251.0 | 284.2 |
| written (the greater) | 224.1 | 251.0 | 284.2 |

| check | slews (ns) | written (ps) | Q off its level there | 10% short (ps) | Q off there | held |
|---|---|---|---|---|---|---|
| setup rise | 0.5, 0.5 | -112.3 | 0.00% | -123.5 | 100.00% | yes |
| setup fall | 0.5, 0.5 | 256.1 | 0.00% | 230.5 | 100.00% | yes |
| hold rise | 0.5, 0.5 | 134.8 | 9.77% | 121.3 | 34.94% | yes |
| hold fall | 0.5, 0.5 | -201.4 | 9.86% | -221.6 | 30.83% | yes |
| pulse fall | 0.5, 0.5 | 251.0 | 0.00% | 225.9 | 100.00% | yes |
