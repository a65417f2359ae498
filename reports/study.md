# Strike study: tables and playback

Made by `asqcrit study --workers 6` (2026-12-23, 6 workers on 6 cores, 34.6 min wall time, 89031 points simulated, 89296 taken from the cache and 6047 repeated within the run). Playback points are drawn with seed 20261222. Steps: dexp at a maximum step of 1 ps, bias at a maximum step of 1 ps with a time point every 0.25 ps for 20 ps from the strike.

The table below gives, for each corner, the cases (cell, state and struck junction), the tables (a case under one current model), the tables with no upset below LET 200 at any load, how many critical-charge and width tables were written, the latched upsets that have no width, and the worst playback error over its bound.

| corner | cases | tables | no upset | charge tables | width tables | latched | width points | worst width | charge points | worst charge |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 62 | 124 | 21 | 103 | 61 | 28 | 613 | 0.703 (u = 0.002, isobufsrc_4.A1_SLEEP0.a_419_21_p.bias) | 412 | 0.136 (last load interval, inputiso0n_1.A1_SLEEP_B1.a_59_75_p.bias) |
| tt_025C_1v80 | 62 | 124 | 18 | 106 | 66 | 28 | 664 | 0.482 (last load interval, inputisolatch_1.D1_SLEEP_B0_Q0.q_p.bias) | 424 | 0.146 (last load interval, inputiso1p_1.A0_SLEEP1.a_68_297_p.bias) |
| tt_125C_1v80 | 62 | 124 | 18 | 106 | 70 | 28 | 701 | 0.534 (off the grid, inputiso0n_1.A0_SLEEP_B1.a_59_75_n.dexp) | 424 | 0.168 (last load interval, inputiso1p_1.A0_SLEEP1.a_68_297_p.bias) |

Tables that were not written stand on signoff/pending with the rows below.

    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.dexp.tt_n40C_1v80   width misses its midpoint at 34.5 fF after 5 levels by 1.97 of the bound at LET 0.6392 (u = 0.005), table 37.3 ps, direct 41.4 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.bias.tt_n40C_1v80   width misses its midpoint at 24.4 fF after 5 levels by 0.53 of the bound at LET 1.055 (u = 0.005), table 23.3 ps, direct 22.3 ps
    asqcrit:width_table:inputiso1p_1.A1_SLEEP0.a_68_297_p.dexp.tt_n40C_1v80   width misses its midpoint at 30.7 fF after 5 levels by 0.54 of the bound at LET 1.89 (u = 0.005), table 27.0 ps, direct 28.1 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B1.a_59_75_n.dexp.tt_n40C_1v80   width misses its midpoint at 21.8 fF after 5 levels by 0.55 of the bound at LET 0.8425 (u = 0.005), table 29.0 ps, direct 30.1 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_59_75_n.bias.tt_n40C_1v80   width misses its midpoint at 24.4 fF after 5 levels by 0.57 of the bound at LET 2.337 (u = 0.005), table 17.3 ps, direct 16.2 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_145_75_n.dexp.tt_n40C_1v80   width misses its midpoint at 24.4 fF after 5 levels by 0.69 of the bound at LET 0.9472 (u = 0.005), table 25.9 ps, direct 27.3 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.dexp.tt_n40C_1v80   width misses its midpoint at 38.6 fF after 5 levels by 1.00 of the bound at LET 1.359 (u = 0.005), table 32.6 ps, direct 34.6 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.bias.tt_n40C_1v80   width misses its midpoint at 30.7 fF after 5 levels by 0.53 of the bound at LET 1.701 (u = 0.005), table 22.0 ps, direct 20.9 ps
    asqcrit:width_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.dexp.tt_n40C_1v80   width misses its midpoint at 20.6 fF after 5 levels by 0.62 of the bound at LET 3.273 (u = 0.005), table 12.2 ps, direct 11.0 ps
    asqcrit:width_table:isobufsrc_4.A0_SLEEP0.a_419_21_n.dexp.tt_n40C_1v80   width misses its midpoint at 40.9 fF after 5 levels by 0.60 of the bound at LET 2.294 (u = 0.005), table 25.5 ps, direct 26.7 ps
    asqcrit:width_table:isobufsrc_4.A0_SLEEP0.a_419_21_n.bias.tt_n40C_1v80   width misses its midpoint at 25.9 fF after 5 levels by 0.52 of the bound at LET 2.74 (u = 0.02), table 30.6 ps, direct 29.6 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.dexp.tt_025C_1v80   width misses its midpoint at 40.9 fF after 5 levels by 0.75 of the bound at LET 0.6906 (u = 0.005), table 31.5 ps, direct 33.0 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.bias.tt_025C_1v80   width misses its midpoint at 40.9 fF after 5 levels by 0.72 of the bound at LET 3.074 (u = 0.005), table 18.8 ps, direct 17.3 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP1.a_68_297_p.bias.tt_025C_1v80   width misses its midpoint at 25.9 fF after 5 levels by 0.53 of the bound at LET 2.41 (u = 0.05), table 48.3 ps, direct 47.1 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_59_75_n.bias.tt_025C_1v80   width misses its midpoint at 29 fF after 5 levels by 0.52 of the bound at LET 2.949 (u = 0.05), table 45.5 ps, direct 44.3 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_145_75_n.dexp.tt_025C_1v80   width misses its midpoint at 40.9 fF after 5 levels by 0.50 of the bound at LET 1.636 (u = 0.05), table 50.8 ps, direct 52.1 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.dexp.tt_025C_1v80   width misses its midpoint at 43.3 fF after 5 levels by 0.84 of the bound at LET 1.319 (u = 0.005), table 31.3 ps, direct 32.9 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.bias.tt_025C_1v80   width misses its midpoint at 30.7 fF after 5 levels by 0.53 of the bound at LET 1.672 (u = 0.005), table 19.7 ps, direct 18.6 ps
    asqcrit:width_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.dexp.tt_025C_1v80   ngspice failed at 2.86e+04 fC, 50 fF (ngspice log: doAnalyses: TRAN:  Timestep too small; time = 1.42589e-10, timestep = 1.25e-24: cause unrecorded. | tran simulation(s) aborted (run folder /tmp/study15/build/run/5cb1eaf538f6-29861895))
    asqcrit:width_table:inputiso1p_1.A0_SLEEP1.a_68_297_p.bias.tt_125C_1v80   width misses its midpoint at 25.9 fF after 5 levels by 0.52 of the bound at LET 2.434 (u = 0.05), table 43.2 ps, direct 42.1 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_59_75_n.bias.tt_125C_1v80   width misses its midpoint at 25.9 fF after 5 levels by 0.58 of the bound at LET 1.906 (u = 0.05), table 42.6 ps, direct 41.4 ps
    asqcrit:width_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.dexp.tt_125C_1v80   ngspice failed at 3.634e+04 fC, 50 fF (ngspice log: asqcrit step count limit of 21000 time points reached (run folder /tmp/study15/build/run/64222a23db8f-b45897cd))
    asqcrit:width_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.bias.tt_125C_1v80   width misses its midpoint at 10.2 fF after 5 levels by 0.53 of the bound at LET 1.565 (u = 0.005), table 10.0 ps, direct 8.9 ps

Latched upsets (critical charge only): inputisolatch_1.D0_SLEEP_B0_Q0.a_476_47_n, inputisolatch_1.D0_SLEEP_B0_Q0.a_575_47_n, inputisolatch_1.D0_SLEEP_B0_Q0.a_629_21_p, inputisolatch_1.D0_SLEEP_B0_Q1.a_27_47_n, inputisolatch_1.D0_SLEEP_B0_Q1.a_476_47_p, inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p, inputisolatch_1.D0_SLEEP_B0_Q1.a_629_21_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_193_47_p, inputisolatch_1.D1_SLEEP_B0_Q0.a_27_47_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_476_47_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_575_47_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_629_21_p, inputisolatch_1.D1_SLEEP_B0_Q1.a_476_47_p, inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p, inputisolatch_1.D1_SLEEP_B0_Q1.a_629_21_n.

No upset below LET 200 at any load from 1 to 50 fF (the lookup answers no upset): inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at tt_025C_1v80, inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at tt_125C_1v80, inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at tt_n40C_1v80, inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.bias at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.bias at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.bias at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.bias at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.bias at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.bias at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.dexp at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.dexp at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.dexp at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.bias at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.bias at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.bias at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.bias at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.bias at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.bias at tt_n40C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.bias at tt_025C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.bias at tt_125C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.bias at tt_n40C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.bias at tt_025C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.bias at tt_125C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.bias at tt_n40C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.dexp at tt_025C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.dexp at tt_125C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.dexp at tt_n40C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.bias at tt_025C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.bias at tt_125C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.bias at tt_n40C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.bias at tt_025C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.bias at tt_125C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.bias at tt_n40C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.dexp at tt_025C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.dexp at tt_125C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.dexp at tt_n40C_1v80, isobufsrc_1.A1_SLEEP1.a_265_297_p.bias at tt_025C_1v80, isobufsrc_1.A1_SLEEP1.a_265_297_p.bias at tt_125C_1v80, isobufsrc_1.A1_SLEEP1.a_265_297_p.bias at tt_n40C_1v80, isobufsrc_1.A1_SLEEP1.a_74_47_p.bias at tt_025C_1v80, isobufsrc_1.A1_SLEEP1.a_74_47_p.bias at tt_125C_1v80, isobufsrc_1.A1_SLEEP1.a_74_47_p.bias at tt_n40C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.bias at tt_025C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.bias at tt_125C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.bias at tt_n40C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.dexp at tt_025C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.dexp at tt_125C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.dexp at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_27_297_p.bias at tt_025C_1v80, isobufsrc_4.A1_SLEEP1.a_27_297_p.bias at tt_125C_1v80, isobufsrc_4.A1_SLEEP1.a_27_297_p.bias at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_27_297_p.dexp at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.bias at tt_025C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.bias at tt_125C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.bias at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_n40C_1v80.

No upset up to LET 100 above the last load of the critical-charge table, which is the load where LET 100 stops upsetting (to 1%) or a load whose critical LET lies above 100: inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp at tt_025C_1v80 above 10 fF, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_025C_1v80 above 5 fF, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_125C_1v80 above 5 fF, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_n40C_1v80 above 10 fF, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_025C_1v80 above 2 fF, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_125C_1v80 above 2 fF, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_n40C_1v80 above 2 fF, isobufsrc_1.A0_SLEEP0.a_74_47_n.bias at tt_025C_1v80 above 33.01 fF, isobufsrc_1.A0_SLEEP0.a_74_47_n.bias at tt_125C_1v80 above 36.75 fF, isobufsrc_1.A0_SLEEP0.a_74_47_n.bias at tt_n40C_1v80 above 30.08 fF, isobufsrc_1.A1_SLEEP1.a_265_297_p.dexp at tt_n40C_1v80 above 10 fF, isobufsrc_1.A1_SLEEP1.a_74_47_p.dexp at tt_025C_1v80 above 10 fF, isobufsrc_1.A1_SLEEP1.a_74_47_p.dexp at tt_125C_1v80 above 10 fF, isobufsrc_1.A1_SLEEP1.a_74_47_p.dexp at tt_n40C_1v80 above 10 fF, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_025C_1v80 above 2 fF, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_125C_1v80 above 10 fF.

Critical charges that drove the struck node past VDD + 0.7 V or below -0.7 V before the output crossed VDD/2, where the junction would be forward-biased and would clamp the node in silicon (marked "past forward bias" in the side-by-side table and in the lookup files; the figures stand as simulated): inputiso1p_1.A1_SLEEP0.a_68_297_p.dexp at tt_n40C_1v80 (2.55 V at 50 fF); inputiso1p_1.A1_SLEEP1.a_68_297_p.dexp at tt_n40C_1v80 (2.52 V at 31.62 fF, 2.63 V at 39.76 fF, 2.78 V at 50 fF); inputiso0n_1.A0_SLEEP_B0.a_59_75_n.dexp at tt_n40C_1v80 (-0.72 V at 31.62 fF, -0.76 V at 35.46 fF, -0.81 V at 39.76 fF, -0.88 V at 44.59 fF, -0.98 V at 50 fF); inputiso0n_1.A0_SLEEP_B1.a_59_75_n.dexp at tt_n40C_1v80 (-0.72 V at 44.59 fF, -0.77 V at 50 fF); inputiso0n_1.A1_SLEEP_B0.a_59_75_n.dexp at tt_n40C_1v80 (-0.74 V at 50 fF); isobufsrc_1.A0_SLEEP0.a_74_47_n.dexp at tt_n40C_1v80 (-0.78 V at 20 fF, -0.81 V at 21.18 fF, -0.85 V at 22.43 fF, -0.95 V at 25.15 fF, -1.10 V at 28.2 fF, -1.35 V at 31.62 fF, -1.76 V at 35.46 fF, -2.51 V at 39.76 fF, -4.04 V at 44.59 fF, -5.44 V at 47.22 fF, -7.76 V at 50 fF); isobufsrc_1.A1_SLEEP0.a_74_47_p.dexp at tt_n40C_1v80 (2.51 V at 44.59 fF, 2.56 V at 50 fF); isobufsrc_1.A1_SLEEP1.a_74_47_p.dexp at tt_n40C_1v80 (10.94 V at 2 fF, 9.88 V at 1 fF, 16.25 V at 5 fF, 24.24 V at 10 fF); isobufsrc_1.A1_SLEEP1.a_265_297_p.dexp at tt_n40C_1v80 (4.48 V at 2 fF, 4.20 V at 1 fF, 4.80 V at 3.162 fF, 5.31 V at 5 fF, 6.76 V at 10 fF); inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_n40C_1v80 (15.49 V at 2 fF, 15.55 V at 1 fF, 15.43 V at 5 fF, 15.39 V at 10 fF, 15.38 V at 20 fF, 15.37 V at 50 fF); inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.dexp at tt_n40C_1v80 (5.41 V at 2 fF, 5.45 V at 1 fF, 5.36 V at 5 fF, 5.32 V at 10 fF, 5.30 V at 20 fF, 5.29 V at 50 fF); inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_n40C_1v80 (15.73 V at 2 fF, 14.68 V at 1 fF, 17.89 V at 5 fF, 20.33 V at 10 fF); inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.dexp at tt_n40C_1v80 (5.41 V at 2 fF, 5.45 V at 1 fF, 5.36 V at 5 fF, 5.32 V at 10 fF, 5.30 V at 20 fF, 5.29 V at 50 fF); inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_n40C_1v80 (19.73 V at 2 fF, 17.93 V at 1 fF); inputiso1p_1.A0_SLEEP0.a_68_297_n.dexp at tt_025C_1v80 (-0.71 V at 50 fF); inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp at tt_025C_1v80 (7.43 V at 2 fF, 6.72 V at 1 fF, 7.02 V at 1.414 fF, 7.77 V at 2.515 fF, 8.19 V at 3.162 fF, 8.71 V at 3.976 fF, 9.00 V at 4.459 fF, 9.33 V at 5 fF, 12.36 V at 10 fF); inputiso1p_1.A0_SLEEP1.a_68_297_p.dexp at tt_025C_1v80 (2.55 V at 44.59 fF, 2.58 V at 47.22 fF, 2.62 V at 50 fF); inputiso1p_1.A1_SLEEP0.a_68_297_p.dexp at tt_025C_1v80 (2.50 V at 35.46 fF, 2.54 V at 37.55 fF, 2.57 V at 39.76 fF, 2.62 V at 44.59 fF, 2.68 V at 50 fF); inputiso1p_1.A1_SLEEP1.a_68_297_p.dexp at tt_025C_1v80 (2.51 V at 25.15 fF, 2.58 V at 28.2 fF, 2.64 V at 31.62 fF, 2.77 V at 39.76 fF, 2.92 V at 50 fF); inputiso0n_1.A0_SLEEP_B0.a_59_75_n.dexp at tt_025C_1v80 (-0.72 V at 21.18 fF, -0.74 V at 22.43 fF, -0.78 V at 25.15 fF, -0.81 V at 28.2 fF, -0.84 V at 31.62 fF, -0.88 V at 35.46 fF, -0.93 V at 39.76 fF, -0.99 V at 44.59 fF, -1.07 V at 50 fF); inputiso0n_1.A0_SLEEP_B1.a_59_75_n.dexp at tt_025C_1v80 (-0.71 V at 29.86 fF, -0.73 V at 31.62 fF, -0.77 V at 35.46 fF, -0.81 V at 39.76 fF, -0.84 V at 44.59 fF, -0.89 V at 50 fF); inputiso0n_1.A1_SLEEP_B0.a_59_75_n.dexp at tt_025C_1v80 (-0.73 V at 37.55 fF, -0.76 V at 39.76 fF, -0.78 V at 42.11 fF, -0.80 V at 44.59 fF, -0.85 V at 50 fF); inputiso0n_1.A1_SLEEP_B0.a_145_75_n.dexp at tt_025C_1v80 (-0.71 V at 33.49 fF, -0.73 V at 35.46 fF, -0.74 V at 37.55 fF, -0.76 V at 39.76 fF, -0.77 V at 42.11 fF, -0.79 V at 44.59 fF, -0.80 V at 47.22 fF, -0.82 V at 50 fF); inputiso0n_1.A1_SLEEP_B1.a_59_75_p.dexp at tt_025C_1v80 (2.51 V at 50 fF); isobufsrc_1.A0_SLEEP0.a_74_47_n.dexp at tt_025C_1v80 (-0.73 V at 11.89 fF, -0.78 V at 14.14 fF, -0.83 V at 16.82 fF, -0.89 V at 20 fF, -1.26 V at 31.62 fF, -1.93 V at 39.76 fF, -4.41 V at 50 fF); isobufsrc_1.A1_SLEEP0.a_74_47_p.dexp at tt_025C_1v80 (2.53 V at 35.46 fF, 2.59 V at 39.76 fF, 2.64 V at 44.59 fF, 2.69 V at 50 fF); isobufsrc_1.A1_SLEEP1.a_74_47_p.dexp at tt_025C_1v80 (9.92 V at 2 fF, 8.74 V at 1 fF, 15.10 V at 5 fF, 23.03 V at 10 fF); isobufsrc_1.A1_SLEEP1.a_265_297_p.dexp at tt_025C_1v80 (2.63 V at 2 fF, 2.60 V at 1 fF, 2.61 V at 1.414 fF, 2.66 V at 3.162 fF, 2.70 V at 5 fF, 2.74 V at 7.071 fF, 2.81 V at 10 fF, 2.86 V at 11.89 fF, 2.93 V at 14.14 fF, 3.02 V at 16.82 fF, 3.07 V at 18.34 fF, 3.10 V at 19.15 fF, 3.14 V at 20 fF, 6.15 V at 50 fF); isobufsrc_4.A1_SLEEP1.a_27_297_p.dexp at tt_025C_1v80 (2.64 V at 2 fF, 2.63 V at 1 fF, 2.66 V at 5 fF, 2.67 V at 10 fF, 2.70 V at 14.14 fF, 2.72 V at 20 fF, 2.79 V at 31.62 fF, 2.92 V at 50 fF); isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_025C_1v80 (8.03 V at 2 fF, 7.81 V at 1 fF); inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_025C_1v80 (16.63 V at 2 fF, 16.69 V at 1 fF, 16.56 V at 5 fF, 16.53 V at 10 fF, 16.50 V at 20 fF, 16.48 V at 50 fF); inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.dexp at tt_025C_1v80 (2.73 V at 2 fF, 2.73 V at 1 fF, 2.72 V at 5 fF, 2.72 V at 10 fF, 2.72 V at 20 fF, 2.72 V at 50 fF); inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_025C_1v80 (16.23 V at 2 fF, 15.06 V at 1 fF, 18.65 V at 5 fF); inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.dexp at tt_025C_1v80 (2.73 V at 2 fF, 2.73 V at 1 fF, 2.72 V at 5 fF, 2.72 V at 10 fF, 2.72 V at 20 fF, 2.72 V at 50 fF); inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_025C_1v80 (20.24 V at 2 fF, 18.32 V at 1 fF); inputiso1p_1.A0_SLEEP0.a_68_297_n.dexp at tt_125C_1v80 (-0.73 V at 50 fF); inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp at tt_125C_1v80 (2.94 V at 2 fF, 2.92 V at 1 fF, 2.93 V at 1.414 fF, 2.97 V at 3.162 fF, 3.00 V at 5 fF, 3.05 V at 7.071 fF, 3.08 V at 8.409 fF, 3.13 V at 10 fF, 3.15 V at 10.91 fF, 3.18 V at 11.89 fF, 3.25 V at 14.14 fF, 3.35 V at 16.82 fF, 3.49 V at 20 fF, 3.76 V at 25.15 fF, 4.26 V at 31.62 fF, 4.64 V at 35.46 fF, 5.17 V at 39.76 fF, 5.90 V at 44.59 fF, 6.95 V at 50 fF); inputiso1p_1.A0_SLEEP1.a_68_297_p.dexp at tt_125C_1v80 (2.53 V at 39.76 fF, 2.67 V at 44.59 fF, 2.81 V at 50 fF); inputiso1p_1.A1_SLEEP0.a_68_297_p.dexp at tt_125C_1v80 (2.61 V at 35.46 fF, 2.68 V at 37.55 fF, 2.74 V at 39.76 fF, 2.79 V at 42.11 fF, 2.83 V at 44.59 fF, 2.90 V at 50 fF); inputiso1p_1.A1_SLEEP1.a_68_297_p.dexp at tt_125C_1v80 (2.51 V at 22.43 fF, 2.63 V at 25.15 fF, 2.69 V at 26.63 fF, 2.75 V at 28.2 fF, 2.84 V at 31.62 fF, 2.91 V at 35.46 fF, 2.98 V at 39.76 fF, 3.15 V at 50 fF); inputiso0n_1.A0_SLEEP_B0.a_59_75_n.dexp at tt_125C_1v80 (-0.74 V at 22.43 fF, -0.87 V at 25.15 fF, -0.98 V at 28.2 fF, -1.05 V at 31.62 fF, -1.09 V at 35.46 fF, -1.14 V at 39.76 fF, -1.20 V at 44.59 fF, -1.27 V at 50 fF); inputiso0n_1.A0_SLEEP_B1.a_59_75_n.dexp at tt_125C_1v80 (-0.75 V at 31.62 fF, -0.89 V at 35.46 fF, -0.95 V at 37.55 fF, -0.99 V at 39.76 fF, -1.05 V at 44.59 fF, -1.11 V at 50 fF); inputiso0n_1.A1_SLEEP_B0.a_59_75_n.dexp at tt_125C_1v80 (-0.73 V at 37.55 fF, -0.81 V at 39.76 fF, -0.90 V at 42.11 fF, -0.97 V at 44.59 fF, -1.01 V at 47.22 fF, -1.05 V at 50 fF); inputiso0n_1.A1_SLEEP_B0.a_145_75_n.dexp at tt_125C_1v80 (-0.74 V at 33.49 fF, -0.80 V at 35.46 fF, -0.86 V at 37.55 fF, -0.92 V at 39.76 fF, -0.96 V at 42.11 fF, -0.99 V at 44.59 fF, -1.01 V at 47.22 fF, -1.03 V at 50 fF); inputiso0n_1.A1_SLEEP_B1.a_59_75_p.dexp at tt_125C_1v80 (2.52 V at 44.59 fF, 2.58 V at 47.22 fF, 2.64 V at 50 fF); isobufsrc_1.A0_SLEEP0.a_74_47_n.dexp at tt_125C_1v80 (-0.90 V at 14.14 fF, -1.09 V at 20 fF, -1.39 V at 31.62 fF, -3.24 V at 50 fF); isobufsrc_1.A1_SLEEP0.a_74_47_p.dexp at tt_125C_1v80 (2.54 V at 31.62 fF, 2.66 V at 35.46 fF, 2.73 V at 37.55 fF, 2.78 V at 39.76 fF, 2.85 V at 44.59 fF, 2.91 V at 50 fF); isobufsrc_1.A1_SLEEP1.a_74_47_p.dexp at tt_125C_1v80 (9.93 V at 2 fF, 7.56 V at 1 fF, 14.76 V at 5 fF, 22.55 V at 10 fF); isobufsrc_1.A1_SLEEP1.a_265_297_p.dexp at tt_125C_1v80 (2.57 V at 2 fF, 2.50 V at 1 fF, 2.65 V at 3.162 fF, 2.74 V at 5 fF, 2.80 V at 7.071 fF, 2.83 V at 8.409 fF, 2.86 V at 10 fF, 2.88 V at 11.89 fF, 2.91 V at 14.14 fF, 2.93 V at 16.82 fF, 2.96 V at 20 fF, 2.97 V at 21.18 fF, 2.98 V at 22.43 fF, 3.02 V at 25.15 fF, 3.08 V at 31.62 fF, 3.17 V at 39.76 fF, 3.35 V at 50 fF); isobufsrc_4.A1_SLEEP1.a_27_297_p.dexp at tt_125C_1v80 (2.72 V at 2 fF, 2.70 V at 1 fF, 2.76 V at 5 fF, 2.80 V at 10 fF, 2.85 V at 20 fF, 2.89 V at 31.62 fF, 2.93 V at 50 fF); isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_125C_1v80 (6.82 V at 2 fF, 6.54 V at 1 fF, 8.86 V at 5 fF, 11.33 V at 10 fF); inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_125C_1v80 (18.66 V at 2 fF, 18.73 V at 1 fF, 18.58 V at 5 fF, 18.55 V at 10 fF, 18.52 V at 20 fF, 18.49 V at 50 fF); inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.dexp at tt_125C_1v80 (2.79 V at 2 fF, 2.79 V at 1 fF, 2.79 V at 5 fF, 2.79 V at 10 fF, 2.79 V at 20 fF, 2.79 V at 50 fF); inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_125C_1v80 (16.97 V at 2 fF, 15.59 V at 1 fF, 19.74 V at 5 fF); inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.dexp at tt_125C_1v80 (2.79 V at 2 fF, 2.79 V at 1 fF, 2.79 V at 5 fF, 2.79 V at 10 fF, 2.79 V at 20 fF, 2.79 V at 50 fF); inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_125C_1v80 (21.12 V at 2 fF, 18.94 V at 1 fF).

No width table, because the critical LET lies above 100 at every load (the lookup answers no upset below it): inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_n40C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_025C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_125C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_025C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_125C_1v80.
