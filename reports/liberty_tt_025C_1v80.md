# Liberty characterisation at tt_025C_1v80

Written by `asqcrit liberty --corners tt_025C_1v80 --out /tmp/libsample --build /tmp/b16 --workers 6 --sample clkinvkapwr_8` on 2026-12-24 03:19 UTC from commit c3b0c55 into `/tmp/libsample/tt_025C_1v80/asqcrit_lpflow__tt_025C_1v80.lib`. 1663 points, 216 of them from the cache, 4.5 core-minutes of ngspice and measurement, 72 s. Every run uses gmin = 1e-12 S.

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

| cell | grid | last load (pF) | pin capacitance, rise / fall (fF) | leakage by state (pW) |
|---|---|---|---|---|
| inputiso1p_1 | kit | 0.164805 | A 1.090 / 1.086; SLEEP 1.075 / 1.073 | !A&!SLEEP 12.6; !A&SLEEP 11.5; A&!SLEEP 10.8; A&SLEEP 10.8 |
| inputiso0n_1 | kit | 0.158396 | A 1.091 / 1.088; SLEEP_B 1.066 / 1.045 | !A&!SLEEP_B 9.26; !A&SLEEP_B 9.28; A&!SLEEP_B 14.2; A&SLEEP_B 18.1 |
| isobufsrc_1 | kit | 0.082407 | A 1.091 / 1.089; SLEEP 2.023 / 2.018 | !A&!SLEEP 9.28; !A&SLEEP 9.28; A&!SLEEP 14.2; A&SLEEP 15.4 |
| isobufsrc_4 | kit | 0.254527 | A 2.058 / 2.053; SLEEP 8.092 / 8.066 | !A&!SLEEP 27.3; !A&SLEEP 27.3; A&!SLEEP 33.7; A&SLEEP 38.4 |
| clkinvkapwr_8 | kit | 1.42457 | A 18.032 / 17.923 | !A 26.5; A 71.6 |
| asqcrit_stage | own | 0.121 | A 3.591 / 3.586; EN 0.535 / 0.554; EN_B 1.431 / 1.448 | !A&EN&!EN_B 433; A&EN&!EN_B 1.09e+03 |
