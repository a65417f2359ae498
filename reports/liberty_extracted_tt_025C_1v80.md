# Liberty characterisation at tt_025C_1v80

Written by `asqcrit liberty --corners tt_025C_1v80 --extracted build/extracted --pending signoff/pending` on 2026-12-25 13:07 UTC from commit 749691f into `build/lib_extracted/tt_025C_1v80/asqcrit_lpflow_extracted__tt_025C_1v80.lib`, from the netlists that signoff extract wrote from the kit's layouts with Magic into build/extracted. 5128 points, 0 of them from the cache, 22.1 core-minutes of ngspice and measurement, 338 s. Every run uses gmin = 1e-15 S.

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

inputisolatch_1: setup_falling and hold_falling on D against SLEEP_B and min_pulse_width of SLEEP_B high (ps; rows: SLEEP_B slew in ns; columns: D slew in ns), from 2184 runs at a load of 0.0005 pF

| setup_rise | 0.01 | 0.1325 | 0.255 | 0.5 | 0.75 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|
| 0.01 | -23.7 | 11.5 | 42.2 | 86.9 | 118.4 | 141.4 | 172.1 |
| 0.1325 | -76.4 | -40.5 | -11.0 | 32.2 | 63.2 | 86.2 | 116.7 |
| 0.255 | -129.9 | -93.8 | -65.2 | -23.4 | 6.6 | 29.3 | 59.3 |
| 0.5 | -213.4 | -178.2 | -151.4 | -112.3 | -83.7 | -62.3 | -33.2 |
| 1 | -338.9 | -306.2 | -280.8 | -245.4 | -218.8 | -199.0 | -171.9 |
| 1.5 | -439.5 | -408.0 | -384.3 | -350.6 | -325.7 | -306.9 | -281.3 |

| setup_fall | 0.01 | 0.1325 | 0.255 | 0.5 | 1.5 |
|---|---|---|---|---|---|
| 0.01 | 222.2 | 267.3 | 308.1 | 388.7 | 652.6 |
| 0.255 | 140.9 | 186.0 | 227.1 | 306.9 | 567.6 |
| 0.5 | 92.8 | 137.7 | 177.5 | 256.1 | 512.7 |
| 1 | 20.8 | 66.2 | 104.0 | 178.7 | 429.2 |
| 1.25 | -11.0 | 35.2 | 72.5 | 145.5 | 393.3 |
| 1.5 | -41.5 | 5.6 | 43.0 | 114.5 | 359.9 |

| hold_rise | 0.01 | 0.1325 | 0.255 | 0.5 | 0.75 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|
| 0.01 | 38.1 | 2.9 | -24.4 | -62.7 | -89.1 | -107.4 | -130.1 |
| 0.1325 | 90.8 | 55.2 | 28.6 | -8.8 | -34.7 | -53.0 | -75.4 |
| 0.255 | 144.0 | 108.4 | 82.8 | 46.4 | 21.5 | 3.4 | -18.8 |
| 0.5 | 226.6 | 192.9 | 168.5 | 134.8 | 110.8 | 93.8 | 72.3 |
| 1.5 | 452.6 | 422.6 | 401.1 | 372.1 | 351.8 | 336.7 | 318.1 |

| hold_fall | 0.01 | 0.1325 | 0.255 | 0.5 | 1.5 |
|---|---|---|---|---|---|
| 0.01 | -162.6 | -208.0 | -248.8 | -327.4 | -571.0 |
| 0.255 | -87.4 | -132.3 | -172.6 | -250.5 | -489.5 |
| 0.5 | -43.2 | -87.9 | -126.2 | -201.4 | -436.3 |
| 1 | 29.3 | -17.8 | -54.9 | -125.2 | -354.0 |
| 1.5 | 94.5 | 44.9 | 6.8 | -61.5 | -284.9 |

| min_pulse_width of SLEEP_B high | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| D = 1 | 101.3 | 187.0 | 177.7 |
| D = 0 | 224.1 | 251.0 | 284.2 |
| written (the greater) | 224.1 | 251.0 | 284.2 |

Between the grid points, each table was checked at the middle of every interval of its grid lines and of every cell. The grids and the checks of the last grid are given below.

| table | grid | SLEEP_B slews added (ns) | D slews added (ns) | middles checked | worst miss left (of the bound) | written |
|---|---|---|---|---|---|---|
| setup_rise | 6 x 7 | 0.1325, 0.255, 1 | 0.1325, 0.255, 0.75, 1 | 101 | none | yes |
| setup_fall | 6 x 5 | 0.255, 1, 1.25 | 0.1325, 0.255 | 69 | none | yes |
| hold_rise | 5 x 7 | 0.1325, 0.255 | 0.1325, 0.255, 0.75, 1 | 82 | none | yes |
| hold_fall | 5 x 5 | 0.255, 1 | 0.1325, 0.255 | 56 | none | yes |
| pulse_rise | 3 | none | none | 2 | none | yes |

| check | slews (ns) | written (ps) | Q off its level there | 10% short (ps) | Q off there | held |
|---|---|---|---|---|---|---|
| setup rise | 0.5, 0.5 | -112.3 | 0.00% | -123.5 | 100.00% | yes |
| setup fall | 0.5, 0.5 | 256.1 | 0.00% | 230.5 | 100.00% | yes |
| hold rise | 0.5, 0.5 | 134.8 | 9.77% | 121.3 | 34.94% | yes |
| hold fall | 0.5, 0.5 | -201.4 | 9.86% | -221.6 | 30.83% | yes |
| pulse fall | 0.5, 0.5 | 251.0 | 0.00% | 225.9 | 100.00% | yes |
