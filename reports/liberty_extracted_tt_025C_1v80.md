# Liberty characterisation at tt_025C_1v80

Written by `asqcrit liberty --corners tt_025C_1v80 --extracted build/extracted --out /tmp/libx --build /tmp/genbuildx --workers 6 --sample clkinvkapwr_8` on 2026-12-24 15:10 UTC from commit be80736 into `/tmp/libx/tt_025C_1v80/asqcrit_lpflow_extracted__tt_025C_1v80.lib`, from the netlists that signoff extract wrote from the kit's layouts with Magic into build/extracted. 2063 points, 0 of them from the cache, 7.4 core-minutes of ngspice and measurement, 109 s. Every run uses gmin = 1e-12 S.

| cell | related pin | sense | grid | slews added (ns) | loads added (pF) | middles checked | written |
|---|---|---|---|---|---|---|---|
| inputiso1p_1 | A | positive_unate | 8 x 7 | 1.07537 | none | 42 | yes |
| inputiso1p_1 | SLEEP | positive_unate | 8 x 7 | 1.07537 | none | 42 | yes |
| inputiso0n_1 | A | positive_unate | 7 x 7 | none | none | 36 | yes |
| inputiso0n_1 | SLEEP_B | positive_unate | 7 x 7 | none | none | 36 | yes |
| isobufsrc_1 | A | positive_unate | 7 x 7 | none | none | 36 | yes |
| isobufsrc_1 | SLEEP | negative_unate | 10 x 10 | 0.202392, 0.466527, 1.07537 | 0.0107247, 0.0251121, 0.0588007 | 81 | yes |
| isobufsrc_4 | A | positive_unate | 7 x 7 | none | none | 36 | yes |
| isobufsrc_4 | SLEEP | negative_unate | 10 x 10 | 0.202392, 0.466527, 1.07537 | 0.0215791, 0.0609762, 0.172301 | 81 | yes |
| clkinvkapwr_8 | A | negative_unate | 11 x 11 | 0.0878035, 0.202392, 0.466527, 1.07537 | 0.0168885, 0.0635884, 0.239421, 0.901462 | 100 | yes |
| inputisolatch_1 | D | positive_unate | 7 x 7 | none | none | 36 | yes |
| inputisolatch_1 | SLEEP_B | non_unate | 7 x 7 | none | none | 36 | yes |

| cell | grid | last load (pF) | pin capacitance, rise / fall (fF) | leakage by state (pW) |
|---|---|---|---|---|
| inputiso1p_1 | kit | 0.164805 | A 1.614 / 1.578; SLEEP 1.618 / 1.592 | !A&!SLEEP 12.5; !A&SLEEP 11.4; A&!SLEEP 10.7; A&SLEEP 10.7 |
| inputiso0n_1 | kit | 0.158396 | A 1.627 / 1.626; SLEEP_B 1.618 / 1.594 | !A&!SLEEP_B 9.23; !A&SLEEP_B 9.24; A&!SLEEP_B 14.2; A&SLEEP_B 18 |
| isobufsrc_1 | kit | 0.082407 | A 1.602 / 1.602; SLEEP 2.395 / 2.394 | !A&!SLEEP 9.24; !A&SLEEP 9.24; A&!SLEEP 14.2; A&SLEEP 15.3 |
| isobufsrc_4 | kit | 0.254527 | A 2.510 / 2.507; SLEEP 9.302 / 9.301 | !A&!SLEEP 27.2; !A&SLEEP 27.2; A&!SLEEP 33.5; A&SLEEP 38.1 |
| clkinvkapwr_8 | kit | 1.42457 | A 22.122 / 22.022 | !A 26.4; A 71.4 |
| inputisolatch_1 | kit | 0.162058 | D 1.694 / 1.608; SLEEP_B 1.896 / 1.898 | !D&!SLEEP_B&!Q 32.6; !D&!SLEEP_B&Q 31.3; !D&SLEEP_B&!Q 32.6; D&!SLEEP_B&!Q 32.6; D&!SLEEP_B&Q 31.3; D&SLEEP_B&Q 31.2 |

inputisolatch_1: setup_falling and hold_falling on D against SLEEP_B (ps; rows: SLEEP_B slew 0.01, 0.5, 1.5 ns; columns: D slew 0.01, 0.5, 1.5 ns), from 640 runs at a load of 0.0005 pF

| table | 0.01 ns | 0.5 ns | 1.5 ns |
|---|---|---|---|
| setup_rise at 0.01 ns | -24.4 | 85.9 | 170.7 |
| setup_rise at 0.5 ns | -214.1 | -113.3 | -34.7 |
| setup_rise at 1.5 ns | -440.2 | -351.6 | -282.7 |
| setup_fall at 0.01 ns | 221.4 | 387.7 | 651.6 |
| setup_fall at 0.5 ns | 92.3 | 255.1 | 511.7 |
| setup_fall at 1.5 ns | -42.2 | 113.3 | 358.9 |
| hold_rise at 0.01 ns | 38.8 | -61.8 | -128.7 |
| hold_rise at 0.5 ns | 227.3 | 135.7 | 74.0 |
| hold_rise at 1.5 ns | 453.6 | 373.0 | 319.8 |
| hold_fall at 0.01 ns | -162.4 | -326.4 | -570.1 |
| hold_fall at 0.5 ns | -42.5 | -200.4 | -435.5 |
| hold_fall at 1.5 ns | 95.5 | -60.1 | -283.9 |

| min_pulse_width of SLEEP_B high | 0.01 ns | 0.5 ns | 1.5 ns |
|---|---|---|---|
| D = 1 | 101.3 | 187.0 | 177.7 |
| D = 0 | 224.1 | 251.0 | 284.2 |
| written (the greater) | 224.1 | 251.0 | 284.2 |

| check | slews (ns) | written (ps) | Q off its level there | 10% short (ps) | Q off there | held |
|---|---|---|---|---|---|---|
| setup rise | 0.5, 0.5 | -113.3 | 0.00% | -124.6 | 100.00% | yes |
| setup fall | 0.5, 0.5 | 255.1 | 0.00% | 229.6 | 100.00% | yes |
| hold rise | 0.5, 0.5 | 135.7 | 9.84% | 122.2 | 35.11% | yes |
| hold fall | 0.5, 0.5 | -200.4 | 9.86% | -220.5 | 30.67% | yes |
| pulse fall | 0.5, 0.5 | 251.0 | 0.00% | 225.9 | 100.00% | yes |
