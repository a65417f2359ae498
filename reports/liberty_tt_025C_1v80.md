# Liberty characterisation at tt_025C_1v80

Written by `asqcrit liberty --corners tt_025C_1v80 tt_n40C_1v80 tt_125C_1v80 ss_100C_1v60 ff_n40C_1v95 --sample inputisolatch_1 --pending signoff/pending` on 2026-12-25 12:38 UTC from commit 749691f into `build/lib_all/tt_025C_1v80/asqcrit_lpflow__tt_025C_1v80.lib`, from the kit's SPICE netlists. 5653 points, 0 of them from the cache, 23.1 core-minutes of ngspice and measurement, 348 s. Every run uses gmin = 1e-15 S.

| cell | related pin | sense | grid | slews added (ns) | loads added (pF) | middles checked | written |
|---|---|---|---|---|---|---|---|
| inputiso1p_1 | A | positive_unate | 8 x 7 | 1.07537 | none | 42 | yes |
| inputiso1p_1 | SLEEP | positive_unate | 8 x 7 | 1.07537 | none | 42 | yes |
| inputiso0n_1 | A | positive_unate | 8 x 7 | 1.07537 | none | 42 | yes |
| inputiso0n_1 | SLEEP_B | positive_unate | 8 x 7 | 1.07537 | none | 42 | yes |
| isobufsrc_1 | A | positive_unate | 8 x 7 | 1.07537 | none | 42 | yes |
| isobufsrc_1 | SLEEP | negative_unate | 10 x 10 | 0.202392, 0.466527, 1.07537 | 0.0107247, 0.0251121, 0.0588007 | 81 | yes |
| isobufsrc_4 | A | positive_unate | 7 x 7 | none | none | 36 | yes |
| isobufsrc_4 | SLEEP | negative_unate | 13 x 11 | 0.0878035, 0.202392, 0.466527, 0.863056, 1.07537, 1.28768 | 0.00763671, 0.0215791, 0.0609762, 0.172301 | 121 | yes |
| clkinvkapwr_8 | A | negative_unate | 12 x 14 | 0.0878035, 0.202392, 0.466527, 0.863056, 1.07537 | 0.00448544, 0.0119884, 0.0168885, 0.0451385, 0.0635884, 0.239421, 0.901462 | 143 | yes |
| asqcrit_stage | A | negative_unate | 8 x 8 | 1.07537 | 0.0135975 | 49 | yes |
| inputisolatch_1 | D | positive_unate | 7 x 7 | none | none | 36 | yes |
| inputisolatch_1 | SLEEP_B | non_unate | 7 x 7 | none | none | 36 | yes |

isobufsrc_4 SLEEP: at the fixed check point (slew 0.03451 ns, load 0.0007612 pF) the worst table entry is the fall delay, 20.29 ps against 20.82 ps from ngspice, 0.27 of signoff's bound.

| cell | grid | last load (pF) | pin capacitance, rise / fall (fF) | leakage by state (pW) |
|---|---|---|---|---|
| inputiso1p_1 | kit | 0.164805 | A 1.090 / 1.088; SLEEP 1.075 / 1.081 | !A&!SLEEP 2.88; !A&SLEEP 0.427; A&!SLEEP 4.3; A&SLEEP 4.3 |
| inputiso0n_1 | kit | 0.158396 | A 1.091 / 1.090; SLEEP_B 1.072 / 1.046 | !A&!SLEEP_B 2.77; !A&SLEEP_B 2.8; A&!SLEEP_B 2.83; A&SLEEP_B 8.37 |
| isobufsrc_1 | kit | 0.082407 | A 1.091 / 1.089; SLEEP 2.023 / 2.037 | !A&!SLEEP 2.8; !A&SLEEP 2.8; A&!SLEEP 4.52; A&SLEEP 4.25 |
| isobufsrc_4 | kit | 0.254527 | A 2.058 / 2.053; SLEEP 8.092 / 8.151 | !A&!SLEEP 11.1; !A&SLEEP 11.1; A&!SLEEP 4.53; A&SLEEP 3.44 |
| clkinvkapwr_8 | kit | 1.42457 | A 18.032 / 17.949 | !A 0.605; A 32.7 |
| asqcrit_stage | own | 0.121 | A 3.591 / 3.586; EN 0.537 / 0.554; EN_B 1.431 / 1.447 | !A&EN&!EN_B 407; A&EN&!EN_B 1.06e+03 |
| inputisolatch_1 | kit | 0.162058 | D 1.291 / 1.261; SLEEP_B 1.235 / 1.234 | !D&!SLEEP_B&!Q 8.27; !D&!SLEEP_B&Q 7.38; !D&SLEEP_B&!Q 8.26; D&!SLEEP_B&!Q 8.32; D&!SLEEP_B&Q 7.37; D&SLEEP_B&Q 7.34 |

Energies below zero are written only where the supplies took back more charge than they gave over the window (the cell returned charge). They are listed below.

| cell | group | table | entries below zero | least (fJ) | at slew (ns), load (pF) |
|---|---|---|---|---|---|
| inputiso1p_1 | A when SLEEP | rise_power | 7 of 7 | -0.517 | 0.0230506 |
| inputiso1p_1 | SLEEP when A | rise_power | 7 of 7 | -1.355 | 1.5 |
| inputiso0n_1 | A when !SLEEP_B | rise_power | 7 of 7 | -1.416 | 1.5 |
| inputiso0n_1 | SLEEP_B when !A | rise_power | 7 of 7 | -1.389 | 0.01 |
| isobufsrc_1 | X related to SLEEP | fall_power | 94 of 100 | -0.927 | 0.202392, 0.0005 |
| isobufsrc_1 | SLEEP when !A | rise_power | 7 of 7 | -3.216 | 1.5 |
| isobufsrc_4 | X related to SLEEP | fall_power | 128 of 143 | -3.765 | 0.202392, 0.0005 |
| isobufsrc_4 | SLEEP when !A | rise_power | 7 of 7 | -12.865 | 1.5 |
| clkinvkapwr_8 | Y related to A | fall_power | 168 of 168 | -26.977 | 0.0878035, 0.0005 |
| inputisolatch_1 | D when !SLEEP_B | rise_power | 7 of 7 | -2.078 | 1.5 |

inputisolatch_1: setup_falling and hold_falling on D against SLEEP_B and min_pulse_width of SLEEP_B high (ps; rows: SLEEP_B slew in ns; columns: D slew in ns), from 1864 runs at a load of 0.0005 pF

| setup_rise | 0.01 | 0.1325 | 0.255 | 0.5 | 0.75 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|
| 0.01 | 5.1 | 42.0 | 71.8 | 110.6 | 135.7 | 152.8 | 172.4 |
| 0.1325 | -47.1 | -12.9 | 14.9 | 53.2 | 78.4 | 95.5 | 115.5 |
| 0.255 | -90.6 | -57.4 | -30.8 | 6.1 | 31.3 | 48.6 | 68.6 |
| 0.5 | -155.0 | -123.3 | -98.1 | -63.0 | -39.3 | -22.2 | -1.7 |
| 1 | -252.4 | -223.4 | -200.2 | -167.2 | -144.5 | -128.4 | -108.6 |
| 1.5 | -332.3 | -305.4 | -283.7 | -252.0 | -230.0 | -214.6 | -195.6 |

| setup_fall | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | 172.6 | 333.5 | 572.8 |
| 0.255 | 106.7 | 267.1 | 501.5 |
| 0.5 | 71.8 | 229.7 | 460.0 |
| 1 | 21.5 | 170.2 | 394.8 |
| 1.5 | -21.5 | 118.2 | 338.4 |

| hold_rise | 0.01 | 0.1325 | 0.255 | 0.5 | 0.75 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|
| 0.01 | 4.2 | -31.3 | -57.9 | -91.8 | -112.8 | -126.2 | -139.9 |
| 0.1325 | 56.4 | 23.2 | -2.0 | -34.9 | -55.9 | -69.6 | -83.5 |
| 0.255 | 99.1 | 67.1 | 43.0 | 11.2 | -9.5 | -23.2 | -37.4 |
| 0.5 | 162.6 | 132.6 | 110.1 | 79.6 | 59.8 | 46.4 | 32.2 |
| 1.5 | 338.4 | 313.7 | 294.4 | 267.3 | 249.3 | 237.3 | 224.4 |

| hold_fall | 0.01 | 0.255 | 0.5 | 1.5 |
|---|---|---|---|---|
| 0.01 | -133.1 | -217.0 | -290.0 | -512.0 |
| 0.255 | -72.8 | -156.7 | -228.5 | -445.3 |
| 0.5 | -42.2 | -122.3 | -192.6 | -405.5 |
| 1.5 | 49.1 | -20.8 | -82.0 | -284.7 |

| min_pulse_width of SLEEP_B high | 0.01 | 0.5 | 1 | 1.5 |
|---|---|---|---|---|
| D = 1 | 56.4 | 93.3 | 64.7 | 17.1 |
| D = 0 | 167.0 | 158.4 | 154.5 | 127.0 |
| written (the greater) | 167.0 | 158.4 | 154.5 | 127.0 |

Between the grid points, each table was checked at the middle of every interval of its grid lines and of every cell. The grids and the checks of the last grid are given below.

| table | grid | SLEEP_B slews added (ns) | D slews added (ns) | middles checked | worst miss left (of the bound) | written |
|---|---|---|---|---|---|---|
| setup_rise | 6 x 7 | 0.1325, 0.255, 1 | 0.1325, 0.255, 0.75, 1 | 101 | none | yes |
| setup_fall | 5 x 3 | 0.255, 1 | none | 30 | none | yes |
| hold_rise | 5 x 7 | 0.1325, 0.255 | 0.1325, 0.255, 0.75, 1 | 82 | none | yes |
| hold_fall | 4 x 4 | 0.255 | 0.255 | 33 | none | yes |
| pulse_rise | 4 | 1 | none | 3 | none | yes |

| check | slews (ns) | written (ps) | Q off its level there | 10% short (ps) | Q off there | held |
|---|---|---|---|---|---|---|
| setup rise | 0.5, 0.5 | -63.0 | 0.00% | -69.3 | 100.00% | yes |
| setup fall | 0.5, 0.5 | 229.7 | 0.00% | 206.8 | 100.00% | yes |
| hold rise | 0.5, 0.5 | 79.6 | 9.62% | 71.6 | 28.14% | yes |
| hold fall | 0.5, 0.5 | -192.6 | 9.94% | -211.9 | 38.33% | yes |
| pulse fall | 0.5, 0.5 | 158.4 | 0.00% | 142.6 | 100.00% | yes |
