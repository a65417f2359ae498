# Liberty characterisation at tt_025C_1v80

Written by `asqcrit liberty --corners tt_025C_1v80 --out /tmp/libsample --build /tmp/genbuild --workers 4 --sample inputisolatch_1` on 2026-12-24 11:46 UTC from commit 8fdacc2 into `/tmp/libsample/tt_025C_1v80/asqcrit_lpflow__tt_025C_1v80.lib`. 2487 points, 0 of them from the cache, 8.5 core-minutes of ngspice and measurement, 176 s. Every run uses gmin = 1e-12 S.

| cell | related pin | sense | grid | slews added (ns) | loads added (pF) | middles checked | written |
|---|---|---|---|---|---|---|---|
| inputiso1p_1 | A | positive_unate | 8 x 7 | 1.07537 | none | 42 | yes |
| inputiso1p_1 | SLEEP | positive_unate | 8 x 7 | 1.07537 | none | 42 | yes |
| inputiso0n_1 | A | positive_unate | 8 x 7 | 1.07537 | none | 42 | yes |
| inputiso0n_1 | SLEEP_B | positive_unate | 8 x 7 | 1.07537 | none | 42 | yes |
| isobufsrc_1 | A | positive_unate | 8 x 7 | 1.07537 | none | 42 | yes |
| isobufsrc_1 | SLEEP | negative_unate | 10 x 10 | 0.202392, 0.466527, 1.07537 | 0.0107247, 0.0251121, 0.0588007 | 81 | yes |
| isobufsrc_4 | A | positive_unate | 7 x 7 | none | none | 36 | yes |
| isobufsrc_4 | SLEEP | negative_unate | 13 x 11 | 0.0878035, 0.202392, 0.466527, 0.863056, 1.07537, 1.28768 | 0.00763671, 0.0215791, 0.0609762, 0.172301 | 120 | yes |
| clkinvkapwr_8 | A | negative_unate | 12 x 14 | 0.0878035, 0.202392, 0.466527, 0.863056, 1.07537 | 0.00448544, 0.0119884, 0.0168885, 0.0451385, 0.0635884, 0.239421, 0.901462 | 143 | yes |
| asqcrit_stage | A | negative_unate | 8 x 8 | 1.07537 | 0.0135975 | 49 | yes |
| inputisolatch_1 | D | positive_unate | 7 x 7 | none | none | 36 | yes |
| inputisolatch_1 | SLEEP_B | non_unate | 7 x 7 | none | none | 36 | yes |

| cell | grid | last load (pF) | pin capacitance, rise / fall (fF) | leakage by state (pW) |
|---|---|---|---|---|
| inputiso1p_1 | kit | 0.164805 | A 1.090 / 1.086; SLEEP 1.075 / 1.073 | !A&!SLEEP 12.6; !A&SLEEP 11.5; A&!SLEEP 10.8; A&SLEEP 10.8 |
| inputiso0n_1 | kit | 0.158396 | A 1.091 / 1.088; SLEEP_B 1.066 / 1.045 | !A&!SLEEP_B 9.26; !A&SLEEP_B 9.28; A&!SLEEP_B 14.2; A&SLEEP_B 18.1 |
| isobufsrc_1 | kit | 0.082407 | A 1.091 / 1.089; SLEEP 2.023 / 2.018 | !A&!SLEEP 9.28; !A&SLEEP 9.28; A&!SLEEP 14.2; A&SLEEP 15.4 |
| isobufsrc_4 | kit | 0.254527 | A 2.058 / 2.053; SLEEP 8.092 / 8.066 | !A&!SLEEP 27.3; !A&SLEEP 27.3; A&!SLEEP 33.7; A&SLEEP 38.4 |
| clkinvkapwr_8 | kit | 1.42457 | A 18.032 / 17.923 | !A 26.5; A 71.6 |
| asqcrit_stage | own | 0.121 | A 3.591 / 3.586; EN 0.535 / 0.554; EN_B 1.431 / 1.448 | !A&EN&!EN_B 433; A&EN&!EN_B 1.09e+03 |
| inputisolatch_1 | kit | 0.162058 | D 1.285 / 1.247; SLEEP_B 1.235 / 1.234 | !D&!SLEEP_B&!Q 32.7; !D&!SLEEP_B&Q 31.4; !D&SLEEP_B&!Q 32.7; D&!SLEEP_B&!Q 32.7; D&!SLEEP_B&Q 31.4; D&SLEEP_B&Q 31.4 |

inputisolatch_1: setup_falling and hold_falling on D against SLEEP_B (ps; rows: SLEEP_B slew 0.01, 0.5, 1.5 ns; columns: D slew 0.01, 0.5, 1.5 ns), from 640 runs at a load of 0.0005 pF

| table | 0.01 ns | 0.5 ns | 1.5 ns |
|---|---|---|---|
| setup_rise at 0.01 ns | 4.6 | 110.1 | 171.9 |
| setup_rise at 0.5 ns | -155.5 | -63.5 | -2.2 |
| setup_rise at 1.5 ns | -333.0 | -252.4 | -196.0 |
| setup_fall at 0.01 ns | 172.4 | 333.0 | 572.5 |
| setup_fall at 0.5 ns | 71.5 | 229.2 | 459.7 |
| setup_fall at 1.5 ns | -22.0 | 117.4 | 337.9 |
| hold_rise at 0.01 ns | 4.4 | -91.3 | -139.4 |
| hold_rise at 0.5 ns | 163.1 | 79.8 | 32.7 |
| hold_rise at 1.5 ns | 338.9 | 267.8 | 224.9 |
| hold_fall at 0.01 ns | -132.8 | -289.6 | -511.5 |
| hold_fall at 0.5 ns | -42.0 | -192.1 | -405.0 |
| hold_fall at 1.5 ns | 49.6 | -81.3 | -284.2 |

| min_pulse_width of SLEEP_B high | 0.01 ns | 0.5 ns | 1.5 ns |
|---|---|---|---|
| D = 1 | 56.4 | 93.3 | 17.1 |
| D = 0 | 167.0 | 158.4 | 127.0 |
| written (the greater) | 167.0 | 158.4 | 127.0 |

| check | slews (ns) | written (ps) | Q off its level there | 10% short (ps) | Q off there | held |
|---|---|---|---|---|---|---|
| setup rise | 0.5, 0.5 | -63.5 | 0.00% | -69.8 | 100.00% | yes |
| setup fall | 0.5, 0.5 | 229.2 | 0.00% | 206.3 | 100.00% | yes |
| hold rise | 0.5, 0.5 | 79.8 | 9.92% | 71.9 | 28.62% | yes |
| hold fall | 0.5, 0.5 | -192.1 | 9.97% | -211.4 | 38.28% | yes |
| pulse fall | 0.5, 0.5 | 158.4 | 0.00% | 142.6 | 100.00% | yes |
