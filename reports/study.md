# Strike study: tables and playback

Made by `asqcrit study --workers 6` (2026-12-23, 6 workers on 6 cores, 65.5 min wall time, 179864 points simulated, 0 taken from the cache and 6047 repeated within the run). Playback points are drawn with seed 20261222.

The table below gives, for each corner, the cases (cell, state and struck junction), the tables (a case under one current model), the tables with no upset below LET 200 at any load, how many critical-charge and width tables were written, the latched upsets that have no width, and the worst playback error over its bound.

| corner | cases | tables | no upset | charge tables | width tables | latched | width points | worst width | charge points | worst charge |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 62 | 124 | 21 | 103 | 56 | 28 | 562 | 0.684 (u = 0.002, isobufsrc_4.A1_SLEEP0.a_419_21_p.bias) | 412 | 0.137 (last load interval, inputiso0n_1.A1_SLEEP_B1.a_59_75_p.bias) |
| tt_025C_1v80 | 62 | 124 | 18 | 106 | 63 | 28 | 633 | 0.481 (last load interval, inputisolatch_1.D1_SLEEP_B0_Q0.q_p.bias) | 424 | 0.145 (random, isobufsrc_1.A1_SLEEP1.a_265_297_p.dexp) |
| tt_125C_1v80 | 62 | 124 | 18 | 106 | 67 | 28 | 671 | 0.534 (off the grid, inputiso0n_1.A0_SLEEP_B1.a_59_75_n.dexp) | 424 | 0.172 (last load interval, inputiso0n_1.A1_SLEEP_B1.a_59_75_p.bias) |

Tables that were not written stand on signoff/pending with the rows below.

    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.dexp.tt_n40C_1v80   width misses its midpoint at 34.5 fF after 5 levels by 1.97 of the bound at LET 0.6392 (u = 0.005), table 37.3 ps, direct 41.4 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.bias.tt_n40C_1v80   width misses its midpoint at 40.9 fF after 5 levels by 0.80 of the bound at LET 4.047 (u = 0.005), table 22.4 ps, direct 20.8 ps
    asqcrit:width_table:inputiso1p_1.A1_SLEEP0.a_68_297_p.dexp.tt_n40C_1v80   width misses its midpoint at 30.7 fF after 5 levels by 0.54 of the bound at LET 1.89 (u = 0.005), table 27.0 ps, direct 28.1 ps
    asqcrit:width_table:inputiso1p_1.A1_SLEEP1.a_68_297_p.bias.tt_n40C_1v80   width misses its midpoint at u = 0.01067, 50 fF after 5 levels by 0.53 of the bound (1.1 ps)
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B0.a_59_75_n.bias.tt_n40C_1v80   width misses its midpoint at 32.5 fF after 5 levels by 0.60 of the bound at LET 11.58 (u = 0.005), table 11.9 ps, direct 10.7 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B1.a_59_75_n.dexp.tt_n40C_1v80   width misses its midpoint at 21.8 fF after 5 levels by 0.55 of the bound at LET 0.8425 (u = 0.005), table 29.0 ps, direct 30.1 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B1.a_59_75_n.bias.tt_n40C_1v80   width misses its midpoint at 40.9 fF after 5 levels by 1.08 of the bound at LET 10.92 (u = 0.005), table 16.8 ps, direct 14.7 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_59_75_n.bias.tt_n40C_1v80   width misses its midpoint at 40.9 fF after 5 levels by 0.63 of the bound at LET 10.16 (u = 0.02), table 30.9 ps, direct 32.1 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_145_75_n.dexp.tt_n40C_1v80   width misses its midpoint at 24.4 fF after 5 levels by 0.69 of the bound at LET 0.9472 (u = 0.005), table 25.9 ps, direct 27.3 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_145_75_n.bias.tt_n40C_1v80   width misses its midpoint at 29 fF after 5 levels by 0.61 of the bound at LET 7.163 (u = 0.005), table 16.1 ps, direct 14.9 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.dexp.tt_n40C_1v80   width misses its midpoint at 38.6 fF after 5 levels by 1.00 of the bound at LET 1.359 (u = 0.005), table 32.6 ps, direct 34.6 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.bias.tt_n40C_1v80   width misses its midpoint at 30.7 fF after 5 levels by 0.56 of the bound at LET 1.7 (u = 0.005), table 22.0 ps, direct 20.9 ps
    asqcrit:width_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.dexp.tt_n40C_1v80   width misses its midpoint at 20.6 fF after 5 levels by 0.62 of the bound at LET 3.273 (u = 0.005), table 12.2 ps, direct 11.0 ps
    asqcrit:width_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.bias.tt_n40C_1v80   width misses its midpoint at 16.5 fF after 5 levels by 0.52 of the bound at LET 7.829 (u = 0.005), table 11.2 ps, direct 10.2 ps
    asqcrit:width_table:isobufsrc_4.A0_SLEEP0.a_419_21_n.dexp.tt_n40C_1v80   width misses its midpoint at 40.9 fF after 5 levels by 0.60 of the bound at LET 2.294 (u = 0.005), table 25.5 ps, direct 26.7 ps
    asqcrit:width_table:isobufsrc_4.A0_SLEEP0.a_419_21_n.bias.tt_n40C_1v80   width misses its midpoint at 25.9 fF after 5 levels by 0.50 of the bound at LET 2.738 (u = 0.02), table 30.6 ps, direct 29.6 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.dexp.tt_025C_1v80   width misses its midpoint at 40.9 fF after 5 levels by 0.75 of the bound at LET 0.6906 (u = 0.005), table 31.5 ps, direct 33.0 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.bias.tt_025C_1v80   width misses its midpoint at 40.9 fF after 5 levels by 0.77 of the bound at LET 3.07 (u = 0.005), table 18.9 ps, direct 17.4 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP1.a_68_297_p.bias.tt_025C_1v80   width misses its midpoint at 25.9 fF after 5 levels by 0.54 of the bound at LET 2.41 (u = 0.05), table 48.3 ps, direct 47.0 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B0.a_59_75_n.bias.tt_025C_1v80   width misses its midpoint at 40.9 fF after 5 levels by 0.76 of the bound at LET 18.77 (u = 0.005), table 11.7 ps, direct 10.2 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B1.a_59_75_n.bias.tt_025C_1v80   width misses its midpoint at 32.5 fF after 5 levels by 0.57 of the bound at LET 4.32 (u = 0.05), table 42.1 ps, direct 40.9 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_145_75_n.dexp.tt_025C_1v80   width misses its midpoint at 40.9 fF after 5 levels by 0.50 of the bound at LET 1.636 (u = 0.05), table 50.8 ps, direct 52.1 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_145_75_n.bias.tt_025C_1v80   width misses its midpoint at 40.9 fF after 5 levels by 1.89 of the bound at LET 19.48 (u = 0.005), table 17.3 ps, direct 13.5 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.dexp.tt_025C_1v80   width misses its midpoint at 43.3 fF after 5 levels by 0.84 of the bound at LET 1.319 (u = 0.005), table 31.3 ps, direct 32.9 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.bias.tt_025C_1v80   width misses its midpoint at 30.7 fF after 5 levels by 0.52 of the bound at LET 1.671 (u = 0.005), table 19.6 ps, direct 18.6 ps
    asqcrit:width_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.dexp.tt_025C_1v80   ngspice failed at 2.86e+04 fC, 50 fF (ngspice log: doAnalyses: TRAN:  Timestep too small; time = 1.42589e-10, timestep = 1.25e-24: cause unrecorded. | tran simulation(s) aborted (run folder /tmp/study3/build/run/ed31020cf287-7c771358))
    asqcrit:width_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.bias.tt_025C_1v80   width misses its midpoint at 14.5 fF after 5 levels by 0.81 of the bound at LET 4.03 (u = 0.005), table 10.9 ps, direct 9.3 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP1.a_68_297_p.bias.tt_125C_1v80   width misses its midpoint at 25.9 fF after 5 levels by 0.50 of the bound at LET 2.433 (u = 0.05), table 43.2 ps, direct 42.1 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B0.a_59_75_n.bias.tt_125C_1v80   width misses its midpoint at 45.9 fF after 5 levels by 0.76 of the bound at LET 20.9 (u = 0.005), table 11.0 ps, direct 9.5 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B1.a_59_75_n.bias.tt_125C_1v80   width misses its midpoint at 30.7 fF after 5 levels by 0.56 of the bound at LET 2.854 (u = 0.005), table 12.9 ps, direct 11.7 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_145_75_n.bias.tt_125C_1v80   width misses its midpoint at 23.1 fF after 5 levels by 0.65 of the bound at LET 3.357 (u = 0.005), table 12.8 ps, direct 11.5 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.bias.tt_125C_1v80   width misses its midpoint at 30.7 fF after 5 levels by 0.51 of the bound at LET 1.678 (u = 0.005), table 16.3 ps, direct 15.3 ps
    asqcrit:width_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.dexp.tt_125C_1v80   ngspice failed at 3.634e+04 fC, 50 fF (ngspice log: asqcrit step count limit of 21000 time points reached (run folder /tmp/study3/build/run/789779cf47f0-10a48c7a))
    asqcrit:width_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.bias.tt_125C_1v80   width misses its midpoint at 10.2 fF after 5 levels by 0.57 of the bound at LET 1.564 (u = 0.005), table 10.0 ps, direct 8.9 ps

Latched upsets (critical charge only): inputisolatch_1.D0_SLEEP_B0_Q0.a_476_47_n, inputisolatch_1.D0_SLEEP_B0_Q0.a_575_47_n, inputisolatch_1.D0_SLEEP_B0_Q0.a_629_21_p, inputisolatch_1.D0_SLEEP_B0_Q1.a_27_47_n, inputisolatch_1.D0_SLEEP_B0_Q1.a_476_47_p, inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p, inputisolatch_1.D0_SLEEP_B0_Q1.a_629_21_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_193_47_p, inputisolatch_1.D1_SLEEP_B0_Q0.a_27_47_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_476_47_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_575_47_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_629_21_p, inputisolatch_1.D1_SLEEP_B0_Q1.a_476_47_p, inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p, inputisolatch_1.D1_SLEEP_B0_Q1.a_629_21_n.

No upset below LET 200 at any load from 1 to 50 fF (the lookup answers no upset): inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at tt_025C_1v80, inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at tt_125C_1v80, inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at tt_n40C_1v80, inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.bias at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.bias at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.bias at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.bias at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.bias at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.bias at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.dexp at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.dexp at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.dexp at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.bias at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.bias at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.bias at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.bias at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.bias at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.bias at tt_n40C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.bias at tt_025C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.bias at tt_125C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.bias at tt_n40C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.bias at tt_025C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.bias at tt_125C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.bias at tt_n40C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.dexp at tt_025C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.dexp at tt_125C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.dexp at tt_n40C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.bias at tt_025C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.bias at tt_125C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.bias at tt_n40C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.bias at tt_025C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.bias at tt_125C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.bias at tt_n40C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.dexp at tt_025C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.dexp at tt_125C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.dexp at tt_n40C_1v80, isobufsrc_1.A1_SLEEP1.a_265_297_p.bias at tt_025C_1v80, isobufsrc_1.A1_SLEEP1.a_265_297_p.bias at tt_125C_1v80, isobufsrc_1.A1_SLEEP1.a_265_297_p.bias at tt_n40C_1v80, isobufsrc_1.A1_SLEEP1.a_74_47_p.bias at tt_025C_1v80, isobufsrc_1.A1_SLEEP1.a_74_47_p.bias at tt_125C_1v80, isobufsrc_1.A1_SLEEP1.a_74_47_p.bias at tt_n40C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.bias at tt_025C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.bias at tt_125C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.bias at tt_n40C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.dexp at tt_025C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.dexp at tt_125C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.dexp at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_27_297_p.bias at tt_025C_1v80, isobufsrc_4.A1_SLEEP1.a_27_297_p.bias at tt_125C_1v80, isobufsrc_4.A1_SLEEP1.a_27_297_p.bias at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_27_297_p.dexp at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.bias at tt_025C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.bias at tt_125C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.bias at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_n40C_1v80.

No upset up to LET 100 above the last load of the critical-charge table, which is the load where LET 100 stops upsetting (to 1%) or a load whose critical LET lies above 100: inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp at tt_025C_1v80 above 10 fF, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_025C_1v80 above 5 fF, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_125C_1v80 above 5 fF, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_n40C_1v80 above 10 fF, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_025C_1v80 above 2 fF, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_125C_1v80 above 2 fF, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_n40C_1v80 above 2 fF, isobufsrc_1.A0_SLEEP0.a_74_47_n.bias at tt_025C_1v80 above 33.01 fF, isobufsrc_1.A0_SLEEP0.a_74_47_n.bias at tt_125C_1v80 above 36.75 fF, isobufsrc_1.A0_SLEEP0.a_74_47_n.bias at tt_n40C_1v80 above 30.08 fF, isobufsrc_1.A1_SLEEP1.a_265_297_p.dexp at tt_n40C_1v80 above 10 fF, isobufsrc_1.A1_SLEEP1.a_74_47_p.dexp at tt_025C_1v80 above 10 fF, isobufsrc_1.A1_SLEEP1.a_74_47_p.dexp at tt_125C_1v80 above 10 fF, isobufsrc_1.A1_SLEEP1.a_74_47_p.dexp at tt_n40C_1v80 above 10 fF, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_025C_1v80 above 2 fF, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_125C_1v80 above 10 fF.

No width table, because the critical LET lies above 100 at every load (the lookup answers no upset below it): inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_125C_1v80, inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp at tt_n40C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_025C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_125C_1v80, inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_025C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_125C_1v80.
