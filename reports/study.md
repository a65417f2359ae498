# Strike study: tables and playback

Made by `asqcrit study` (2026-12-22). Its points were simulated by a first run on 6 cores (117.8 min wall time, 399 CPU-min), which stopped in the histogram writer on a failed playback point; this report comes from a second run of the same code with the fixed histogram writer, 8 workers on 8 cores, 15.8 min wall time, 75 points simulated and 239158 taken from the cache. Points that ran on without finishing were ended from outside the study, and their cases are listed below as failed. Playback points are drawn with seed 20261222.

The table below gives, for each corner, the cases (cell, state and struck junction), the tables (a case under one current model), how many critical-charge and width tables were written, the latched upsets that have no width, and the worst playback error over its bound.

| corner | cases | tables | charge tables | width tables | latched | width points | worst width | charge points | worst charge |
|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 62 | 124 | 105 | 47 | 28 | 423 | 0.526 (random, inputiso0n_1.A1_SLEEP_B0.x_p.bias) | 420 | 0.382 (random, isobufsrc_1.A1_SLEEP1.a_265_297_p.dexp) |
| tt_025C_1v80 | 62 | 124 | 104 | 47 | 28 | 423 | 0.539 (last load interval, inputiso1p_1.A1_SLEEP1.x_n.bias) | 420 | inf (off the grid, isobufsrc_4.A0_SLEEP1.a_419_21_n.dexp) |
| tt_125C_1v80 | 62 | 124 | 98 | 50 | 25 | 450 | 0.524 (last load interval, inputisolatch_1.D1_SLEEP_B0_Q1.q_n.dexp) | 392 | 0.476 (random, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp) |

Tables that were not written stand on signoff/pending with the rows below.

    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.dexp.tt_n40C_1v80   width misses its midpoint at 29.9 fF after 4 levels by 1.03 of the bound at LET 0.6114 (u = 0.005), table 63.2 ps, direct 60.1 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.bias.tt_n40C_1v80   width misses its midpoint at 17.6 fF after 4 levels by 0.62 of the bound at LET 0.6716 (u = 0.005), table 27.0 ps, direct 25.7 ps
    asqcrit:charge_table:inputiso1p_1.A0_SLEEP1.a_150_297_p.bias.tt_n40C_1v80   no upset below 82 pC at 1 fF
    asqcrit:width_table:inputiso1p_1.A0_SLEEP1.a_68_297_p.dexp.tt_n40C_1v80   width misses its midpoint at 37.6 fF after 4 levels by 0.83 of the bound at LET 2.07 (u = 0.01), table 34.4 ps, direct 36.1 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP1.a_68_297_p.bias.tt_n40C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 0.69 of the bound at LET 4.018 (u = 0.005), table 17.3 ps, direct 15.9 ps
    asqcrit:width_table:inputiso1p_1.A1_SLEEP0.a_68_297_p.dexp.tt_n40C_1v80   width misses its midpoint at 29.9 fF after 4 levels by 0.70 of the bound at LET 1.886 (u = 0.01), table 39.9 ps, direct 41.3 ps
    asqcrit:width_table:inputiso1p_1.A1_SLEEP0.a_68_297_p.bias.tt_n40C_1v80   width misses its midpoint at 21.2 fF after 4 levels by 0.67 of the bound at LET 2.053 (u = 0.005), table 19.3 ps, direct 17.9 ps
    asqcrit:width_table:inputiso1p_1.A1_SLEEP1.a_68_297_p.bias.tt_n40C_1v80   width misses its midpoint at u = 0.01044, 50 fF after 4 levels by 0.52 of the bound (1.0 ps)
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B0.a_59_75_n.dexp.tt_n40C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 1.02 of the bound at LET 4.61 (u = 0.005), table 14.0 ps, direct 12.0 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B0.a_59_75_n.bias.tt_n40C_1v80   width misses its midpoint at 14.8 fF after 4 levels by 0.73 of the bound at LET 2.248 (u = 0.005), table 12.1 ps, direct 10.6 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B1.a_59_75_n.dexp.tt_n40C_1v80   width misses its midpoint at 21.2 fF after 4 levels by 1.11 of the bound at LET 0.8395 (u = 0.01), table 42.1 ps, direct 44.6 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B1.a_59_75_n.bias.tt_n40C_1v80   width misses its midpoint at 14.8 fF after 4 levels by 0.99 of the bound at LET 1.115 (u = 0.005), table 17.6 ps, direct 15.6 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_59_75_n.dexp.tt_n40C_1v80   width misses its midpoint at 23.7 fF after 4 levels by 1.11 of the bound at LET 0.938 (u = 0.005), table 42.8 ps, direct 40.5 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_59_75_n.bias.tt_n40C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 0.80 of the bound at LET 11.15 (u = 0.01), table 21.3 ps, direct 22.9 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_145_75_n.dexp.tt_n40C_1v80   width misses its midpoint at 21.2 fF after 4 levels by 0.80 of the bound at LET 0.9027 (u = 0.005), table 40.4 ps, direct 38.8 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_145_75_n.bias.tt_n40C_1v80   width misses its midpoint at 9.58 fF after 4 levels by 0.71 of the bound at LET 0.9532 (u = 0.005), table 17.6 ps, direct 16.2 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.dexp.tt_n40C_1v80   width misses its midpoint at 37.6 fF after 4 levels by 1.11 of the bound at LET 1.355 (u = 0.01), table 48.4 ps, direct 51.3 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.bias.tt_n40C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 0.84 of the bound at LET 2.456 (u = 0.005), table 21.7 ps, direct 20.0 ps
    asqcrit:charge_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.dexp.tt_n40C_1v80   critical charge misses its midpoint at 47.2 fF after 4 levels by 0.54 of the bound
    asqcrit:width_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.bias.tt_n40C_1v80   width misses its midpoint at 17.6 fF after 4 levels by 0.90 of the bound at LET 9.654 (u = 0.005), table 12.0 ps, direct 10.2 ps
    asqcrit:charge_table:isobufsrc_1.A0_SLEEP1.a_74_47_n.bias.tt_n40C_1v80   no upset below 82 pC at 1 fF
    asqcrit:width_table:isobufsrc_1.A1_SLEEP0.a_74_47_p.dexp.tt_n40C_1v80   width misses its midpoint at 29.9 fF after 4 levels by 0.60 of the bound at LET 1.86 (u = 0.005), table 31.9 ps, direct 30.7 ps
    asqcrit:width_table:isobufsrc_1.A1_SLEEP0.a_74_47_p.bias.tt_n40C_1v80   width misses its midpoint at 21.2 fF after 4 levels by 0.75 of the bound at LET 2.068 (u = 0.005), table 21.0 ps, direct 19.5 ps
    asqcrit:charge_table:isobufsrc_1.A1_SLEEP1.a_74_47_p.bias.tt_n40C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:isobufsrc_1.A1_SLEEP1.a_265_297_p.bias.tt_n40C_1v80   no upset below 82 pC at 1 fF
    asqcrit:width_table:isobufsrc_4.A0_SLEEP0.a_419_21_n.dexp.tt_n40C_1v80   width misses its midpoint at 37.6 fF after 4 levels by 0.95 of the bound at LET 2.241 (u = 0.005), table 34.3 ps, direct 32.4 ps
    asqcrit:width_table:isobufsrc_4.A0_SLEEP0.a_419_21_n.bias.tt_n40C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 0.85 of the bound at LET 5.376 (u = 0.005), table 15.0 ps, direct 13.3 ps
    asqcrit:charge_table:isobufsrc_4.A0_SLEEP1.a_419_21_n.bias.tt_n40C_1v80   no upset below 82 pC at 1 fF
    asqcrit:width_table:isobufsrc_4.A1_SLEEP0.x_n.dexp.tt_n40C_1v80   width misses its midpoint at 21.2 fF after 4 levels by 0.54 of the bound at LET 3.55 (u = 0.005), table 23.2 ps, direct 22.1 ps
    asqcrit:width_table:isobufsrc_4.A1_SLEEP0.x_n.bias.tt_n40C_1v80   width misses its midpoint at 21.2 fF after 4 levels by 0.55 of the bound at LET 3.542 (u = 0.005), table 23.2 ps, direct 22.1 ps
    asqcrit:charge_table:isobufsrc_4.A1_SLEEP1.a_27_297_p.bias.tt_n40C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:isobufsrc_4.A1_SLEEP1.a_419_21_p.bias.tt_n40C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.dexp.tt_n40C_1v80   no upset below 82 pC at 10 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.bias.tt_n40C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.bias.tt_n40C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.bias.tt_n40C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp.tt_n40C_1v80   ngspice failed at 8.192e+04 fC (ngspice log: doAnalyses: TRAN:  Timestep too small; time = 1.00293e-10, timestep = 1.25e-24: trouble with node "m.xdut.x5.msky130_fd_pr__special_nfet_01v8#body" | tran simulation(s) aborted (run folder /tmp/study/build/run/7842730f189c-f8fa66f5)) at 50 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.bias.tt_n40C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.dexp.tt_n40C_1v80   ngspice failed at 8.192e+04 fC (ngspice log: doAnalyses: TRAN:  Timestep too small; time = 1.01409e-10, timestep = 1.25e-24: cause unrecorded. | tran simulation(s) aborted (run folder /tmp/study/build/run/c04ae609fa6b-8c2c5449)) at 50 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.bias.tt_n40C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.bias.tt_n40C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp.tt_n40C_1v80   ngspice failed at 6.144e+04 fC (ngspice log: doAnalyses: TRAN:  Timestep too small; time = 1.01209e-10, timestep = 1.25e-24: trouble with node "m.xdut.x5.msky130_fd_pr__special_nfet_01v8#body" | tran simulation(s) aborted (run folder /tmp/study/build/run/5970f591c3fd-ff148caf)) at 20 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.bias.tt_n40C_1v80   no upset below 82 pC at 1 fF
    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.dexp.tt_025C_1v80   width misses its midpoint at 33.5 fF after 4 levels by 0.51 of the bound at LET 0.6411 (u = 0.005), table 53.5 ps, direct 52.2 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.bias.tt_025C_1v80   width misses its midpoint at 21.2 fF after 4 levels by 0.55 of the bound at LET 0.747 (u = 0.005), table 21.6 ps, direct 20.6 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp.tt_025C_1v80   width misses its midpoint at 4.72 fF after 4 levels by 0.78 of the bound at LET 80.01 (u = 0.005), table 29.7 ps, direct 28.1 ps
    asqcrit:charge_table:inputiso1p_1.A0_SLEEP1.a_150_297_p.bias.tt_025C_1v80   no upset below 82 pC at 1 fF
    asqcrit:width_table:inputiso1p_1.A0_SLEEP1.a_68_297_p.dexp.tt_025C_1v80   width misses its midpoint at 47.2 fF after 4 levels by 0.78 of the bound at LET 2.2 (u = 0.005), table 22.8 ps, direct 21.2 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP1.a_68_297_p.bias.tt_025C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 0.74 of the bound at LET 4.256 (u = 0.005), table 16.2 ps, direct 14.8 ps
    asqcrit:width_table:inputiso1p_1.A1_SLEEP0.a_68_297_p.dexp.tt_025C_1v80   width misses its midpoint at 33.5 fF after 4 levels by 0.81 of the bound at LET 1.847 (u = 0.01), table 35.4 ps, direct 37.0 ps
    asqcrit:width_table:inputiso1p_1.A1_SLEEP0.a_68_297_p.bias.tt_025C_1v80   width misses its midpoint at 21.2 fF after 4 levels by 0.63 of the bound at LET 2.016 (u = 0.005), table 17.4 ps, direct 16.1 ps
    asqcrit:width_table:inputiso1p_1.A1_SLEEP1.a_68_297_p.bias.tt_025C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 0.70 of the bound at LET 9.304 (u = 0.005), table 13.4 ps, direct 12.0 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B0.a_59_75_n.dexp.tt_025C_1v80   width misses its midpoint at 21.2 fF after 4 levels by 0.55 of the bound at LET 1.425 (u = 0.01), table 19.8 ps, direct 20.9 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B0.a_59_75_n.bias.tt_025C_1v80   width misses its midpoint at 14.8 fF after 4 levels by 0.60 of the bound at LET 2.031 (u = 0.005), table 11.5 ps, direct 10.3 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B1.a_59_75_n.dexp.tt_025C_1v80   width misses its midpoint at 26.6 fF after 4 levels by 1.38 of the bound at LET 0.9166 (u = 0.01), table 30.3 ps, direct 33.0 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B1.a_59_75_n.bias.tt_025C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 0.61 of the bound at LET 9.131 (u = 0.005), table 14.2 ps, direct 13.0 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_59_75_n.dexp.tt_025C_1v80   width misses its midpoint at 33.5 fF after 4 levels by 1.88 of the bound at LET 1.082 (u = 0.01), table 29.3 ps, direct 33.1 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_59_75_n.bias.tt_025C_1v80   width misses its midpoint at 47.2 fF after 4 levels by 2.60 of the bound at LET 12.65 (u = 0.01), table 14.7 ps, direct 19.9 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_145_75_n.dexp.tt_025C_1v80   width misses its midpoint at 29.9 fF after 4 levels by 1.19 of the bound at LET 1.038 (u = 0.01), table 30.3 ps, direct 32.7 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_145_75_n.bias.tt_025C_1v80   width misses its midpoint at 14.8 fF after 4 levels by 1.02 of the bound at LET 1.52 (u = 0.005), table 14.9 ps, direct 12.8 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.dexp.tt_025C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 1.04 of the bound at LET 1.314 (u = 0.01), table 46.8 ps, direct 49.4 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.bias.tt_025C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 0.82 of the bound at LET 2.513 (u = 0.005), table 19.5 ps, direct 17.8 ps
    asqcrit:width_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.dexp.tt_025C_1v80   ngspice failed at 5.051e+04 fC, 50 fF (ngspice exited with -15 (run folder /tmp/study/build/run/796eeb978074-2349f5ff))
    asqcrit:width_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.bias.tt_025C_1v80   width misses its midpoint at 21.2 fF after 4 levels by 0.81 of the bound at LET 13.23 (u = 0.01), table 11.7 ps, direct 13.3 ps
    asqcrit:charge_table:isobufsrc_1.A0_SLEEP1.a_74_47_n.dexp.tt_025C_1v80   ngspice failed at 6.144e+04 fC (ngspice log: doAnalyses: TRAN:  Timestep too small; time = 1.53197e-10, timestep = 1.25e-24: trouble with node "m.xdut.x1.msky130_fd_pr__nfet_01v8#drain" | tran simulation(s) aborted (run folder /tmp/study/build/run/8ccece87f560-d76e1a8b)) at 50 fF
    asqcrit:charge_table:isobufsrc_1.A0_SLEEP1.a_74_47_n.bias.tt_025C_1v80   no upset below 82 pC at 1 fF
    asqcrit:width_table:isobufsrc_1.A1_SLEEP0.a_74_47_p.dexp.tt_025C_1v80   width misses its midpoint at 37.6 fF after 4 levels by 0.79 of the bound at LET 1.932 (u = 0.005), table 26.1 ps, direct 24.5 ps
    asqcrit:width_table:isobufsrc_1.A1_SLEEP0.a_74_47_p.bias.tt_025C_1v80   width misses its midpoint at 21.2 fF after 4 levels by 0.70 of the bound at LET 2.037 (u = 0.005), table 19.5 ps, direct 18.1 ps
    asqcrit:charge_table:isobufsrc_1.A1_SLEEP1.a_74_47_p.bias.tt_025C_1v80   no upset below 82 pC at 1 fF
    asqcrit:width_table:isobufsrc_1.A1_SLEEP1.a_265_297_p.dexp.tt_025C_1v80   width misses its midpoint at 10.4 fF after 4 levels by 0.83 of the bound at LET 7.572 (u = 0.005), table 12.3 ps, direct 10.7 ps
    asqcrit:charge_table:isobufsrc_1.A1_SLEEP1.a_265_297_p.bias.tt_025C_1v80   no upset below 82 pC at 1 fF
    asqcrit:width_table:isobufsrc_4.A0_SLEEP0.a_419_21_n.dexp.tt_025C_1v80   width misses its midpoint at 47.2 fF after 4 levels by 1.08 of the bound at LET 2.462 (u = 0.01), table 33.8 ps, direct 36.0 ps
    asqcrit:width_table:isobufsrc_4.A0_SLEEP0.a_419_21_n.bias.tt_025C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 0.65 of the bound at LET 4.585 (u = 0.005), table 12.9 ps, direct 11.6 ps
    asqcrit:charge_table:isobufsrc_4.A0_SLEEP1.a_419_21_n.dexp.tt_025C_1v80   critical-charge playback at 24.2 fF (off the grid) gave no charge
    asqcrit:charge_table:isobufsrc_4.A0_SLEEP1.a_419_21_n.bias.tt_025C_1v80   no upset below 82 pC at 1 fF
    asqcrit:width_table:isobufsrc_4.A1_SLEEP0.x_n.dexp.tt_025C_1v80   width misses its midpoint at 21.2 fF after 4 levels by 0.51 of the bound at LET 3.729 (u = 0.005), table 22.0 ps, direct 21.0 ps
    asqcrit:width_table:isobufsrc_4.A1_SLEEP0.x_n.bias.tt_025C_1v80   width misses its midpoint at 21.2 fF after 4 levels by 0.51 of the bound at LET 3.72 (u = 0.005), table 21.9 ps, direct 20.9 ps
    asqcrit:charge_table:isobufsrc_4.A1_SLEEP1.a_27_297_p.bias.tt_025C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:isobufsrc_4.A1_SLEEP1.a_419_21_p.bias.tt_025C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.dexp.tt_025C_1v80   no upset below 82 pC at 10 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.bias.tt_025C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.bias.tt_025C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.bias.tt_025C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp.tt_025C_1v80   ngspice failed at 8.192e+04 fC (ngspice exited with -15 (run folder /tmp/study/build/run/8f7c3c6568f5-a9243c81)) at 50 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.bias.tt_025C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.dexp.tt_025C_1v80   ngspice failed at 8.192e+04 fC (ngspice log: doAnalyses: TRAN:  Timestep too small; time = 1.01409e-10, timestep = 1.25e-24: cause unrecorded. | tran simulation(s) aborted (run folder /tmp/study/build/run/d1ec041be417-3fec20b4)) at 50 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.bias.tt_025C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.bias.tt_025C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp.tt_025C_1v80   ngspice failed at 4.096e+04 fC (ngspice log: doAnalyses: TRAN:  Timestep too small; time = 1.01356e-10, timestep = 1.25e-24: trouble with node "m.xdut.x5.msky130_fd_pr__special_nfet_01v8#body" | tran simulation(s) aborted (run folder /tmp/study/build/run/c74723fdb0cc-34246862)) at 20 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.bias.tt_025C_1v80   no upset below 82 pC at 1 fF
    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.dexp.tt_125C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 2.21 of the bound at LET 0.7317 (u = 0.01), table 36.2 ps, direct 40.7 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP0.a_68_297_n.bias.tt_125C_1v80   width misses its midpoint at 21.2 fF after 4 levels by 0.55 of the bound at LET 0.6846 (u = 0.005), table 20.8 ps, direct 19.7 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp.tt_125C_1v80   width misses its midpoint at 10.4 fF after 4 levels by 0.67 of the bound at LET 3.761 (u = 0.005), table 13.6 ps, direct 12.3 ps
    asqcrit:charge_table:inputiso1p_1.A0_SLEEP1.a_150_297_p.bias.tt_125C_1v80   no upset below 82 pC at 1 fF
    asqcrit:width_table:inputiso1p_1.A0_SLEEP1.a_68_297_p.dexp.tt_125C_1v80   width misses its midpoint at 47.2 fF after 4 levels by 0.61 of the bound at LET 2.063 (u = 0.005), table 22.2 ps, direct 21.0 ps
    asqcrit:width_table:inputiso1p_1.A0_SLEEP1.a_68_297_p.bias.tt_125C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 0.73 of the bound at LET 4.734 (u = 0.005), table 14.3 ps, direct 12.8 ps
    asqcrit:width_table:inputiso1p_1.A1_SLEEP0.a_68_297_p.dexp.tt_125C_1v80   width misses its midpoint at 33.5 fF after 4 levels by 0.51 of the bound at LET 1.751 (u = 0.005), table 27.9 ps, direct 26.9 ps
    asqcrit:width_table:inputiso1p_1.A1_SLEEP0.a_68_297_p.bias.tt_125C_1v80   width misses its midpoint at 21.2 fF after 4 levels by 0.66 of the bound at LET 1.991 (u = 0.005), table 14.8 ps, direct 13.4 ps
    asqcrit:width_table:inputiso1p_1.A1_SLEEP1.a_68_297_p.bias.tt_125C_1v80   width misses its midpoint at 33.5 fF after 4 levels by 0.81 of the bound at LET 7.08 (u = 0.005), table 12.0 ps, direct 10.4 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B0.a_59_75_n.dexp.tt_125C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 0.69 of the bound at LET 3.04 (u = 0.005), table 12.1 ps, direct 10.7 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B0.a_59_75_n.bias.tt_125C_1v80   width misses its midpoint at 14.8 fF after 4 levels by 0.51 of the bound at LET 1.858 (u = 0.005), table 10.8 ps, direct 9.8 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B1.a_59_75_n.dexp.tt_125C_1v80   width misses its midpoint at 26.6 fF after 4 levels by 0.51 of the bound at LET 0.9445 (u = 0.01), table 33.1 ps, direct 34.1 ps
    asqcrit:width_table:inputiso0n_1.A0_SLEEP_B1.a_59_75_n.bias.tt_125C_1v80   width misses its midpoint at 23.7 fF after 4 levels by 0.81 of the bound at LET 1.698 (u = 0.005), table 13.6 ps, direct 12.0 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_59_75_n.dexp.tt_125C_1v80   width misses its midpoint at 37.6 fF after 4 levels by 0.52 of the bound at LET 1.176 (u = 0.005), table 23.1 ps, direct 22.0 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_59_75_n.bias.tt_125C_1v80   width misses its midpoint at 23.7 fF after 4 levels by 0.85 of the bound at LET 1.572 (u = 0.005), table 15.0 ps, direct 13.3 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_145_75_n.dexp.tt_125C_1v80   width misses its midpoint at 33.5 fF after 4 levels by 1.16 of the bound at LET 1.15 (u = 0.005), table 22.7 ps, direct 20.4 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B0.a_145_75_n.bias.tt_125C_1v80   width misses its midpoint at 14.8 fF after 4 levels by 0.86 of the bound at LET 1.506 (u = 0.005), table 13.1 ps, direct 11.4 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.dexp.tt_125C_1v80   width misses its midpoint at 47.2 fF after 4 levels by 1.15 of the bound at LET 1.306 (u = 0.01), table 39.3 ps, direct 41.7 ps
    asqcrit:width_table:inputiso0n_1.A1_SLEEP_B1.a_59_75_p.bias.tt_125C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 0.85 of the bound at LET 2.694 (u = 0.005), table 16.4 ps, direct 14.7 ps
    asqcrit:charge_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.dexp.tt_125C_1v80   ngspice failed at 9.617 fC (ngspice exited with -15 (run folder /tmp/study/build/run/485bc5cec590-eb277ea8)) at 1 fF
    asqcrit:width_table:isobufsrc_1.A0_SLEEP0.a_74_47_n.bias.tt_125C_1v80   width misses its midpoint at 10.4 fF after 4 levels by 0.74 of the bound at LET 1.618 (u = 0.005), table 10.5 ps, direct 9.0 ps
    asqcrit:charge_table:isobufsrc_1.A0_SLEEP1.a_74_47_n.dexp.tt_125C_1v80   ngspice failed at 7680 fC (ngspice exited with -15 (run folder /tmp/study/build/run/485bc5cec590-eb277ea8)) at 1 fF
    asqcrit:charge_table:isobufsrc_1.A0_SLEEP1.a_74_47_n.bias.tt_125C_1v80   no upset below 82 pC at 1 fF
    asqcrit:width_table:isobufsrc_1.A1_SLEEP0.a_74_47_p.bias.tt_125C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 0.74 of the bound at LET 5.079 (u = 0.005), table 16.1 ps, direct 14.6 ps
    asqcrit:charge_table:isobufsrc_1.A1_SLEEP1.a_74_47_p.bias.tt_125C_1v80   no upset below 82 pC at 1 fF
    asqcrit:width_table:isobufsrc_1.A1_SLEEP1.a_265_297_p.dexp.tt_125C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 0.73 of the bound at LET 11.21 (u = 0.005), table 15.9 ps, direct 14.5 ps
    asqcrit:charge_table:isobufsrc_1.A1_SLEEP1.a_265_297_p.bias.tt_125C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:isobufsrc_4.A0_SLEEP0.a_419_21_n.dexp.tt_125C_1v80   ngspice failed at 26.6 fC (ngspice exited with -15 (run folder /tmp/study/build/run/fe67045906f5-c9278aa3)) at 1 fF
    asqcrit:width_table:isobufsrc_4.A0_SLEEP0.a_419_21_n.bias.tt_125C_1v80   width misses its midpoint at 42.1 fF after 4 levels by 0.53 of the bound at LET 3.87 (u = 0.005), table 11.9 ps, direct 10.8 ps
    asqcrit:charge_table:isobufsrc_4.A0_SLEEP1.a_419_21_n.dexp.tt_125C_1v80   ngspice failed at 2.048e+04 fC (ngspice exited with -15 (run folder /tmp/study/build/run/fe67045906f5-c9278aa3)) at 1 fF
    asqcrit:charge_table:isobufsrc_4.A0_SLEEP1.a_419_21_n.bias.tt_125C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:isobufsrc_4.A1_SLEEP1.a_27_297_p.bias.tt_125C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:isobufsrc_4.A1_SLEEP1.a_419_21_p.bias.tt_125C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.dexp.tt_125C_1v80   ngspice failed at 4480 fC (ngspice exited with -15 (run folder /tmp/study/build/run/ee83f293729f-f9264763)) at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q0.a_27_47_n.bias.tt_125C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp.tt_125C_1v80   ngspice failed at 2520 fC (ngspice exited with -15 (run folder /tmp/study/build/run/a80a76d63ba9-3443c8b1)) at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.bias.tt_125C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q1.a_27_47_n.dexp.tt_125C_1v80   ngspice failed at 16.67 fC (ngspice exited with -15 (run folder /tmp/study/build/run/ee83f293729f-f9264763)) at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p.bias.tt_125C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.dexp.tt_125C_1v80   ngspice failed at 1960 fC (ngspice exited with -15 (run folder /tmp/study/build/run/a80a76d63ba9-3443c8b1)) at 1 fF
    asqcrit:charge_table:inputisolatch_1.D0_SLEEP_B0_Q1.a_193_47_p.bias.tt_125C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q0.a_27_47_n.dexp.tt_125C_1v80   ngspice failed at 12.43 fC (ngspice exited with -15 (run folder /tmp/study/build/run/ee83f293729f-f9264763)) at 1 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q0.a_193_47_p.dexp.tt_125C_1v80   ngspice failed at 20.56 fC (ngspice exited with -15 (run folder /tmp/study/build/run/a80a76d63ba9-3443c8b1)) at 1 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.dexp.tt_125C_1v80   ngspice failed at 2.048e+04 fC (ngspice exited with -15 (run folder /tmp/study/build/run/ee83f293729f-f9264763)) at 1 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_27_47_n.bias.tt_125C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p.bias.tt_125C_1v80   no upset below 82 pC at 1 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.dexp.tt_125C_1v80   ngspice failed at 2720 fC (ngspice exited with -15 (run folder /tmp/study/build/run/a80a76d63ba9-3443c8b1)) at 1 fF
    asqcrit:charge_table:inputisolatch_1.D1_SLEEP_B0_Q1.a_193_47_p.bias.tt_125C_1v80   no upset below 82 pC at 1 fF

Latched upsets (critical charge only): inputisolatch_1.D0_SLEEP_B0_Q0.a_476_47_n, inputisolatch_1.D0_SLEEP_B0_Q0.a_575_47_n, inputisolatch_1.D0_SLEEP_B0_Q0.a_629_21_p, inputisolatch_1.D0_SLEEP_B0_Q1.a_27_47_n, inputisolatch_1.D0_SLEEP_B0_Q1.a_476_47_p, inputisolatch_1.D0_SLEEP_B0_Q1.a_560_413_p, inputisolatch_1.D0_SLEEP_B0_Q1.a_629_21_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_193_47_p, inputisolatch_1.D1_SLEEP_B0_Q0.a_27_47_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_476_47_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_575_47_n, inputisolatch_1.D1_SLEEP_B0_Q0.a_629_21_p, inputisolatch_1.D1_SLEEP_B0_Q1.a_476_47_p, inputisolatch_1.D1_SLEEP_B0_Q1.a_560_413_p, inputisolatch_1.D1_SLEEP_B0_Q1.a_629_21_n.

No width table, because the critical LET lies above 100 at every load (the lookup answers no upset below it): inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp at tt_n40C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_025C_1v80, inputisolatch_1.D0_SLEEP_B0_Q0.a_193_47_p.dexp at tt_n40C_1v80, isobufsrc_1.A0_SLEEP1.a_74_47_n.dexp at tt_n40C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.dexp at tt_025C_1v80, isobufsrc_4.A0_SLEEP1.a_419_21_n.dexp at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_27_297_p.dexp at tt_n40C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_025C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_125C_1v80, isobufsrc_4.A1_SLEEP1.a_419_21_p.dexp at tt_n40C_1v80.
