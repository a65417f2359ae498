# Strike study: tables and playback

Made by `asqcrit study` (2026-12-24, 6 workers on 6 cores, 4.6 min wall time, 0 points simulated, 189338 taken from the cache and 6047 repeated within the run). Playback points are drawn with seed 20261222. Steps: dexp at a maximum step of 1 ps, bias at a maximum step of 1 ps with a time point every 0.25 ps for 20 ps from the strike.

The table below gives, for each corner, the cases (cell, state and struck junction), the tables (a case under one current model), the tables with no upset below LET 200 at any load, how many critical-charge and width tables were written, the latched upsets that have no width, and the worst playback error over its bound.

| corner | cases | tables | no upset | charge tables | width tables | latched | width points | worst width | charge points | worst charge |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 62 | 124 | 21 | 95 | 65 | 28 | 652 | 0.703 (u = 0.002, isobufsrc_4.A1_SLEEP0.a_419_21_p.bias) | 380 | 0.034 (random, inputisolatch_1.D0_SLEEP_B0_Q1.a_27_47_n.bias) |
| tt_025C_1v80 | 62 | 124 | 18 | 98 | 68 | 28 | 683 | 0.482 (last load interval, inputisolatch_1.D1_SLEEP_B0_Q0.q_p.bias) | 392 | 0.075 (random, inputisolatch_1.D0_SLEEP_B0_Q1.a_27_47_n.bias) |
| tt_125C_1v80 | 62 | 124 | 18 | 99 | 71 | 28 | 712 | 0.535 (off the grid, inputiso0n_1.A0_SLEEP_B1.a_59_75_n.dexp) | 396 | 0.025 (random, isobufsrc_4.A1_SLEEP1.a_27_297_p.dexp) |

Where the critical LETs of neighbouring columns differ by more than two, loads are inserted at their log midpoint (the gap rule), and every critical charge that drove its struck node past forward bias is checked at a quarter of its model's step. The table below counts both for each corner. The highest LET of any strike in the run was 200 (the ceiling is 200).

| corner | loads inserted by the gap rule | tables with inserted loads | forward-bias checks | checks failed | runs at a quarter of the step |
|---|---|---|---|---|---|
| tt_n40C_1v80 | 60 | 19 | 61 | 36 | 603 |
| tt_025C_1v80 | 60 | 19 | 130 | 33 | 708 |
| tt_125C_1v80 | 55 | 18 | 148 | 24 | 614 |

Tables that were not written stand on signoff/pending with the rows below.

    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.dexp.tt_n40C_1v80   width misses its midpoint at 34.5 fF after 5 levels by 1.97 of the bound at LET 0.6392 (u = 0.005), table 37.3 ps, direct 41.4 ps
    asqcrit:width_table:inputiso1p_1.A1_SLEEP0.a_68_297_p.dexp.tt_n40C_1v80   width misses its midpoint at 30.7 fF after 5 levels by 0.54 of the bound at LET 1.89 (u = 0.005), table 27.0 ps, direct 28.1 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.dexp.tt_n40C_1v80   width misses its midpoint at 38.6 fF after 5 levels by 1.00 of the bound at LET 1.359 (u = 0.005), table 32.6 ps, direct 34.6 ps
    asqcrit:charge_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.dexp.tt_n40C_1v80   forward-bias check at 35.46 fF failed (the upper point did not upset): it moves by +0.0791% at a quarter of the step, 0.89 of its window of 0.0884%
    asqcrit:charge_table:isobufsrc_1.A1_SLEEP1.a_74_47_p.dexp.tt_n40C_1v80   forward-bias check at 1 fF failed (the lower point upset): it moves by -1.8035% at a quarter of the step, 1.18 of its window of 1.5307%
    asqcrit:charge_table:isobufsrc_1.A1_SLEEP1.a_265_297_p.dexp.tt_n40C_1v80   forward-bias check at 1 fF failed (the upper point did not upset): it moves by +0.3857% at a quarter of the step, 2.88 of its window of 0.1338%
    asqcrit:width_table:isobufsrc_4.A0_SLEEP0.a_419_21_n.dexp.tt_n40C_1v80   width misses its midpoint at 40.9 fF after 5 levels by 0.60 of the bound at LET 2.294 (u = 0.005), table 25.5 ps, direct 26.7 ps
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp.tt_n40C_1v80   forward-bias check at 1 fF failed (the upper point did not upset): it moves by +1.1304% at a quarter of the step, 45.21 of its window of 0.0250%
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.dexp.tt_n40C_1v80   forward-bias check at 1 fF failed (the upper point did not upset): it moves by +0.3184% at a quarter of the step, 12.73 of its window of 0.0250%
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp.tt_n40C_1v80   forward-bias check at 1 fF failed (the lower point upset): it moves by -0.2744% at a quarter of the step, 10.98 of its window of 0.0250%
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.dexp.tt_n40C_1v80   forward-bias check at 1 fF failed (the upper point did not upset): it moves by +0.3174% at a quarter of the step, 12.70 of its window of 0.0250%
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp.tt_n40C_1v80   forward-bias check at 1 fF failed (the lower point upset): it moves by -1.1560% at a quarter of the step, 46.24 of its window of 0.0250%
    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.dexp.tt_025C_1v80   width misses its midpoint at 40.9 fF after 5 levels by 0.75 of the bound at LET 0.6906 (u = 0.005), table 31.5 ps, direct 33.0 ps
    asqcrit:charge_table:inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp.tt_025C_1v80   forward-bias check at 1 fF failed (the upper point did not upset): it moves by +0.2314% at a quarter of the step, 4.59 of its window of 0.0504%
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.dexp.tt_025C_1v80   width misses its midpoint at 43.3 fF after 5 levels by 0.84 of the bound at LET 1.319 (u = 0.005), table 31.3 ps, direct 32.9 ps
    asqcrit:charge_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.dexp.tt_025C_1v80   forward-bias check at 39.76 fF failed (the upper point did not upset): it moves by +0.0986% at a quarter of the step, 1.00 of its window of 0.0986%
    asqcrit:charge_table:isobufsrc_1.A1_SLEEP1.a_74_47_p.dexp.tt_025C_1v80   forward-bias check at 10 fF failed (the lower point upset): it moves by -0.1797% at a quarter of the step, 7.19 of its window of 0.0250%
    asqcrit:charge_table:isobufsrc_1.A1_SLEEP1.a_265_297_p.dexp.tt_025C_1v80   forward-bias check at 16.82 fF failed (the upper point did not upset): it moves by +0.0742% at a quarter of the step, 0.90 of its window of 0.0828%
    asqcrit:charge_table:isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp.tt_025C_1v80   forward-bias check at 1 fF failed (the lower point upset): it moves by -1.8921% at a quarter of the step, 75.68 of its window of 0.0250%
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp.tt_025C_1v80   forward-bias check at 1 fF failed (the upper point did not upset): it moves by +0.6758% at a quarter of the step, 27.03 of its window of 0.0250%
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp.tt_025C_1v80   forward-bias check at 1 fF failed (the lower point upset): it moves by -0.1865% at a quarter of the step, 7.46 of its window of 0.0250%
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp.tt_025C_1v80   forward-bias check at 1 fF failed (the lower point upset): it moves by -0.9727% at a quarter of the step, 38.91 of its window of 0.0250%
    asqcrit:charge_table:inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp.tt_125C_1v80   forward-bias check at 20 fF failed (the upper point did not upset): it moves by +0.0869% at a quarter of the step, 1.09 of its window of 0.0800%
    asqcrit:charge_table:isobufsrc_1.A1_SLEEP1.a_74_47_p.dexp.tt_125C_1v80   forward-bias check at 2 fF failed (the lower point upset): it moves by -1.4314% at a quarter of the step, 1.61 of its window of 0.8901%
    asqcrit:charge_table:isobufsrc_1.A1_SLEEP1.a_265_297_p.dexp.tt_125C_1v80   forward-bias check at 33.49 fF failed (the upper point did not upset): it moves by +0.0625% at a quarter of the step, 0.88 of its window of 0.0707%
    asqcrit:charge_table:isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp.tt_125C_1v80   forward-bias check at 1 fF failed (the lower point upset): it moves by -1.3420% at a quarter of the step, 53.68 of its window of 0.0250%
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp.tt_125C_1v80   forward-bias check at 1 fF failed (the upper point did not upset): it moves by +0.4180% at a quarter of the step, 16.72 of its window of 0.0250%
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp.tt_125C_1v80   forward-bias check at 1 fF failed (the lower point upset): it moves by -0.1143% at a quarter of the step, 4.57 of its window of 0.0250%
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp.tt_125C_1v80   forward-bias check at 1 fF failed (the lower point upset): it moves by -0.7373% at a quarter of the step, 29.49 of its window of 0.0250%

Latched upsets (critical charge only): inputisolatch_1.D0_SLEEP_B0_Q0.a_476_47_n, inputisolatch_1.D0_SLEEP_B0_Q0.a_575_47_n, inputisolatch_1.D0_SLEEP_B0_Q0.a_629_21_p, inputisolatch_1.D0_SLEEP_B0_Q1.a_27_47_n, inputisolatch_1.D0_SLEEP_B0_Q1.a_476_47_p, inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p, inputisolatch_1.D0_SLEEP_B0_Q1.a_629_21_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_193_47_p, inputisolatch_1.D1_SLEEP_B0_Q0.a_27_47_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_476_47_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_575_47_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_629_21_p, inputisolatch_1.D1_SLEEP_B0_Q1.a_476_47_p, inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p, inputisolatch_1.D1_SLEEP_B0_Q1.a_629_21_n.

No upset below LET 200 at any load from 1 to 50 fF (the lookup answers no upset): inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at tt_025C_1v80, inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at tt_125C_1v80, inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at tt_n40C_1v80, inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.bias at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.bias at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.bias at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.bias at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.bias at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.bias at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.dexp at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.dexp at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.dexp at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.bias at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.bias at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.bias at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.bias at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.bias at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.bias at tt_n40C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.bias at tt_025C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.bias at tt_125C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.bias at tt_n40C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.bias at tt_025C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.bias at tt_125C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.bias at tt_n40C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.dexp at tt_025C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.dexp at tt_125C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.dexp at tt_n40C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.bias at tt_025C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.bias at tt_125C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.bias at tt_n40C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.bias at tt_025C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.bias at tt_125C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.bias at tt_n40C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.dexp at tt_025C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.dexp at tt_125C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.dexp at tt_n40C_1v80, isobufsrc_1.A1_SLEEP1.a_265_297_p.bias at tt_025C_1v80, isobufsrc_1.A1_SLEEP1.a_265_297_p.bias at tt_125C_1v80, isobufsrc_1.A1_SLEEP1.a_265_297_p.bias at tt_n40C_1v80, isobufsrc_1.A1_SLEEP1.a_74_47_p.bias at tt_025C_1v80, isobufsrc_1.A1_SLEEP1.a_74_47_p.bias at tt_125C_1v80, isobufsrc_1.A1_SLEEP1.a_74_47_p.bias at tt_n40C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.bias at tt_025C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.bias at tt_125C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.bias at tt_n40C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.dexp at tt_025C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.dexp at tt_125C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.dexp at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_27_297_p.bias at tt_025C_1v80, isobufsrc_4.A1_SLEEP1.a_27_297_p.bias at tt_125C_1v80, isobufsrc_4.A1_SLEEP1.a_27_297_p.bias at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_27_297_p.dexp at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.bias at tt_025C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.bias at tt_125C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.bias at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_n40C_1v80.

No upset up to LET 100 above the last load of the critical-charge table, the last load that upsets below LET 200, above which the load grid or the load search for LET 100 found no upset below LET 200: isobufsrc_1.A0_SLEEP0.a_74_47_n.bias at tt_025C_1v80 above 33.25 fF, isobufsrc_1.A0_SLEEP0.a_74_47_n.bias at tt_125C_1v80 above 37.02 fF, isobufsrc_1.A0_SLEEP0.a_74_47_n.bias at tt_n40C_1v80 above 30.29 fF.

Critical charges that drove the struck node past VDD + 0.7 V or below -0.7 V before the output crossed VDD/2, where the junction would be forward-biased and would clamp the node in silicon (marked "past forward bias" in the side-by-side table and in the lookup files; the figures stand as simulated): inputiso1p_1.A1_SLEEP0.a_68_297_p.dexp at tt_n40C_1v80 (2.55 V at 50 fF); inputiso1p_1.A1_SLEEP1.a_68_297_p.dexp at tt_n40C_1v80 (2.52 V at 31.62 fF, 2.63 V at 39.76 fF, 2.78 V at 50 fF); inputiso0n_1.A0_SLEEP_B0.a_59_75_n.dexp at tt_n40C_1v80 (-0.72 V at 31.62 fF, -0.76 V at 35.46 fF, -0.81 V at 39.76 fF, -0.88 V at 44.59 fF, -0.98 V at 50 fF); inputiso0n_1.A0_SLEEP_B1.a_59_75_n.dexp at tt_n40C_1v80 (-0.72 V at 44.59 fF, -0.77 V at 50 fF); inputiso0n_1.A1_SLEEP_B0.a_59_75_n.dexp at tt_n40C_1v80 (-0.74 V at 50 fF); isobufsrc_1.A1_SLEEP0.a_74_47_p.dexp at tt_n40C_1v80 (2.51 V at 44.59 fF, 2.56 V at 50 fF); isobufsrc_1.A1_SLEEP1.a_74_47_p.dexp at tt_n40C_1v80 (10.94 V at 2 fF); isobufsrc_1.A1_SLEEP1.a_265_297_p.dexp at tt_n40C_1v80 (4.48 V at 2 fF); inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_n40C_1v80 (15.49 V at 2 fF); inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.dexp at tt_n40C_1v80 (5.41 V at 2 fF); inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_n40C_1v80 (15.73 V at 2 fF); inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.dexp at tt_n40C_1v80 (5.41 V at 2 fF); inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_n40C_1v80 (19.73 V at 2 fF); inputiso1p_1.A0_SLEEP0.a_68_297_n.dexp at tt_025C_1v80 (-0.71 V at 50 fF); inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp at tt_025C_1v80 (7.43 V at 2 fF); inputiso1p_1.A0_SLEEP1.a_68_297_p.dexp at tt_025C_1v80 (2.55 V at 44.59 fF, 2.58 V at 47.22 fF, 2.62 V at 50 fF); inputiso1p_1.A1_SLEEP0.a_68_297_p.dexp at tt_025C_1v80 (2.50 V at 35.46 fF, 2.54 V at 37.55 fF, 2.57 V at 39.76 fF, 2.62 V at 44.59 fF, 2.68 V at 50 fF); inputiso1p_1.A1_SLEEP1.a_68_297_p.dexp at tt_025C_1v80 (2.51 V at 25.15 fF, 2.58 V at 28.2 fF, 2.64 V at 31.62 fF, 2.77 V at 39.76 fF, 2.92 V at 50 fF); inputiso0n_1.A0_SLEEP_B0.a_59_75_n.dexp at tt_025C_1v80 (-0.72 V at 21.18 fF, -0.74 V at 22.43 fF, -0.76 V at 23.75 fF, -0.78 V at 25.15 fF, -0.81 V at 28.2 fF, -0.84 V at 31.62 fF, -0.88 V at 35.46 fF, -0.93 V at 39.76 fF, -0.99 V at 44.59 fF, -1.07 V at 50 fF); inputiso0n_1.A0_SLEEP_B1.a_59_75_n.dexp at tt_025C_1v80 (-0.71 V at 29.86 fF, -0.73 V at 31.62 fF, -0.75 V at 33.49 fF, -0.77 V at 35.46 fF, -0.81 V at 39.76 fF, -0.84 V at 44.59 fF, -0.89 V at 50 fF); inputiso0n_1.A1_SLEEP_B0.a_59_75_n.dexp at tt_025C_1v80 (-0.73 V at 37.55 fF, -0.76 V at 39.76 fF, -0.78 V at 42.11 fF, -0.80 V at 44.59 fF, -0.85 V at 50 fF); inputiso0n_1.A1_SLEEP_B0.a_145_75_n.dexp at tt_025C_1v80 (-0.71 V at 33.49 fF, -0.73 V at 35.46 fF, -0.74 V at 37.55 fF, -0.76 V at 39.76 fF, -0.77 V at 42.11 fF, -0.79 V at 44.59 fF, -0.80 V at 47.22 fF, -0.82 V at 50 fF); inputiso0n_1.A1_SLEEP_B1.a_59_75_p.dexp at tt_025C_1v80 (2.51 V at 50 fF); isobufsrc_1.A1_SLEEP0.a_74_47_p.dexp at tt_025C_1v80 (2.53 V at 35.46 fF, 2.59 V at 39.76 fF, 2.64 V at 44.59 fF, 2.69 V at 50 fF); isobufsrc_1.A1_SLEEP1.a_74_47_p.dexp at tt_025C_1v80 (9.92 V at 2 fF); isobufsrc_1.A1_SLEEP1.a_265_297_p.dexp at tt_025C_1v80 (2.63 V at 2 fF); isobufsrc_4.A1_SLEEP1.a_27_297_p.dexp at tt_025C_1v80 (2.64 V at 2 fF, 2.63 V at 1 fF, 2.66 V at 5 fF, 2.67 V at 10 fF, 2.70 V at 14.14 fF, 2.72 V at 20 fF, 2.79 V at 31.62 fF, 2.92 V at 50 fF); isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_025C_1v80 (8.03 V at 2 fF); inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_025C_1v80 (16.63 V at 2 fF); inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.dexp at tt_025C_1v80 (2.73 V at 2 fF, 2.73 V at 1 fF, 2.72 V at 5 fF, 2.72 V at 10 fF, 2.72 V at 20 fF, 2.72 V at 50 fF); inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_025C_1v80 (16.23 V at 2 fF); inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.dexp at tt_025C_1v80 (2.73 V at 2 fF, 2.73 V at 1 fF, 2.72 V at 5 fF, 2.72 V at 10 fF, 2.72 V at 20 fF, 2.72 V at 50 fF); inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_025C_1v80 (20.24 V at 2 fF); inputiso1p_1.A0_SLEEP0.a_68_297_n.dexp at tt_125C_1v80 (-0.73 V at 50 fF); inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp at tt_125C_1v80 (2.94 V at 2 fF); inputiso1p_1.A0_SLEEP1.a_68_297_p.dexp at tt_125C_1v80 (2.53 V at 39.76 fF, 2.67 V at 44.59 fF, 2.81 V at 50 fF); inputiso1p_1.A1_SLEEP0.a_68_297_p.dexp at tt_125C_1v80 (2.61 V at 35.46 fF, 2.68 V at 37.55 fF, 2.74 V at 39.76 fF, 2.79 V at 42.11 fF, 2.83 V at 44.59 fF, 2.90 V at 50 fF); inputiso1p_1.A1_SLEEP1.a_68_297_p.dexp at tt_125C_1v80 (2.51 V at 22.43 fF, 2.63 V at 25.15 fF, 2.69 V at 26.63 fF, 2.75 V at 28.2 fF, 2.84 V at 31.62 fF, 2.91 V at 35.46 fF, 2.98 V at 39.76 fF, 3.15 V at 50 fF); inputiso0n_1.A0_SLEEP_B0.a_59_75_n.dexp at tt_125C_1v80 (-0.74 V at 22.43 fF, -0.87 V at 25.15 fF, -0.98 V at 28.2 fF, -1.05 V at 31.62 fF, -1.07 V at 33.49 fF, -1.09 V at 35.46 fF, -1.14 V at 39.76 fF, -1.20 V at 44.59 fF, -1.27 V at 50 fF); inputiso0n_1.A0_SLEEP_B1.a_59_75_n.dexp at tt_125C_1v80 (-0.75 V at 31.62 fF, -0.89 V at 35.46 fF, -0.95 V at 37.55 fF, -0.99 V at 39.76 fF, -1.05 V at 44.59 fF, -1.11 V at 50 fF); inputiso0n_1.A1_SLEEP_B0.a_59_75_n.dexp at tt_125C_1v80 (-0.73 V at 37.55 fF, -0.81 V at 39.76 fF, -0.90 V at 42.11 fF, -0.97 V at 44.59 fF, -1.01 V at 47.22 fF, -1.05 V at 50 fF); inputiso0n_1.A1_SLEEP_B0.a_145_75_n.dexp at tt_125C_1v80 (-0.74 V at 33.49 fF, -0.80 V at 35.46 fF, -0.86 V at 37.55 fF, -0.92 V at 39.76 fF, -0.96 V at 42.11 fF, -0.99 V at 44.59 fF, -1.01 V at 47.22 fF, -1.03 V at 50 fF); inputiso0n_1.A1_SLEEP_B1.a_59_75_p.dexp at tt_125C_1v80 (2.52 V at 44.59 fF, 2.58 V at 47.22 fF, 2.64 V at 50 fF); isobufsrc_1.A0_SLEEP0.a_74_47_n.dexp at tt_125C_1v80 (-0.71 V at 11.89 fF, -0.80 V at 12.97 fF, -0.90 V at 14.14 fF, -0.97 V at 15.42 fF, -1.02 V at 16.82 fF, -1.06 V at 18.34 fF, -1.09 V at 20 fF, -1.10 V at 20.58 fF, -1.12 V at 21.18 fF, -1.14 V at 22.43 fF, -1.20 V at 25.15 fF, -1.28 V at 28.2 fF, -1.39 V at 31.62 fF, -1.46 V at 33.49 fF, -1.56 V at 35.46 fF, -1.82 V at 39.76 fF, -2.30 V at 44.59 fF, -2.69 V at 47.22 fF, -3.24 V at 50 fF); isobufsrc_1.A1_SLEEP0.a_74_47_p.dexp at tt_125C_1v80 (2.54 V at 31.62 fF, 2.66 V at 35.46 fF, 2.73 V at 37.55 fF, 2.78 V at 39.76 fF, 2.85 V at 44.59 fF, 2.91 V at 50 fF); isobufsrc_1.A1_SLEEP1.a_74_47_p.dexp at tt_125C_1v80 (9.93 V at 2 fF); isobufsrc_1.A1_SLEEP1.a_265_297_p.dexp at tt_125C_1v80 (2.57 V at 2 fF); isobufsrc_4.A1_SLEEP1.a_27_297_p.dexp at tt_125C_1v80 (2.72 V at 2 fF, 2.70 V at 1 fF, 2.76 V at 5 fF, 2.80 V at 10 fF, 2.85 V at 20 fF, 2.89 V at 31.62 fF, 2.93 V at 50 fF); isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_125C_1v80 (6.82 V at 2 fF); inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_125C_1v80 (18.66 V at 2 fF); inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.dexp at tt_125C_1v80 (2.79 V at 2 fF, 2.79 V at 1 fF, 2.79 V at 5 fF, 2.79 V at 10 fF, 2.79 V at 20 fF, 2.79 V at 50 fF); inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_125C_1v80 (16.97 V at 2 fF); inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.dexp at tt_125C_1v80 (2.79 V at 2 fF, 2.79 V at 1 fF, 2.79 V at 5 fF, 2.79 V at 10 fF, 2.79 V at 20 fF, 2.79 V at 50 fF); inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_125C_1v80 (21.12 V at 2 fF).

No width table, because the critical LET lies above 100 at every load (the lookup answers no upset below it): inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_n40C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_025C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_125C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_025C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_125C_1v80.
