# Critical charge and generated pulse width under both current models

Made by `asqcrit study`. Load 2 fF, strike at 100 ps, collection depth 1.5 um.
Steps: dexp at a maximum step of 1 ps, bias at a maximum step of 1 ps with a time point every 0.25 ps for 20 ps from the strike.
Critical charge is the least deposited charge that moves the output across VDD/2.
The difference is that of the bias-dependent model from the double exponential.
The struck columns give the struck node's trough (n-hit) or peak (p-hit) in the run at the
critical charge, up to the output's crossing of VDD/2, marked "past forward bias" where the node went
past VDD + 0.7 V or below -0.7 V, where the struck junction would be forward-biased and would
clamp the node in silicon. The mark does not change the figure.

| cell | state | node | polarity | corner | bias_V | qcrit_dexp_fC | let_dexp | qcrit_bias_fC | let_bias | width10_dexp_ps | width10_bias_ps | width50_dexp_ps | width50_bias_ps | qcrit_difference_pct | struck_dexp_V | struck_bias_V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inputiso1p_1 | A0_SLEEP0 | a_68_297# | n | tt_n40C_1v80 | 1.800 | 6.813 | 0.439 | 6.803 | 0.438 | 547.2 | 481.9 | 661.1 | 597.4 | -0.15 | 0.479 | 0.479 |
| inputiso1p_1 | A0_SLEEP0 | X | p | tt_n40C_1v80 | 1.800 | 32.517 | 2.094 | 32.261 | 2.078 | 181.9 | 171.9 | 298.5 | 286.8 | -0.79 | 0.900 | 0.900 |
| inputiso1p_1 | A0_SLEEP1 | X | n | tt_n40C_1v80 | 1.800 | 13.290 | 0.856 | 13.252 | 0.854 | 281.4 | 266.3 | 395.9 | 380.1 | -0.28 | 0.900 | 0.900 |
| inputiso1p_1 | A0_SLEEP1 | a_150_297# | p | tt_n40C_1v80 | 1.158 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |  |  |
| inputiso1p_1 | A0_SLEEP1 | a_68_297# | p | tt_n40C_1v80 | 1.800 | 22.388 | 1.442 | 22.257 | 1.434 | 265.5 | 251.8 | 379.7 | 366.6 | -0.58 | 1.138 | 1.138 |
| inputiso1p_1 | A1_SLEEP0 | X | n | tt_n40C_1v80 | 1.800 | 13.290 | 0.856 | 13.252 | 0.854 | 281.4 | 266.3 | 395.9 | 380.1 | -0.28 | 0.900 | 0.900 |
| inputiso1p_1 | A1_SLEEP0 | a_68_297# | p | tt_n40C_1v80 | 1.800 | 22.283 | 1.435 | 22.153 | 1.427 | 258.9 | 247.9 | 373.0 | 362.7 | -0.58 | 1.146 | 1.147 |
| inputiso1p_1 | A1_SLEEP1 | X | n | tt_n40C_1v80 | 1.800 | 13.202 | 0.850 | 13.163 | 0.848 | 280.7 | 265.9 | 395.2 | 379.7 | -0.30 | 0.900 | 0.900 |
| inputiso1p_1 | A1_SLEEP1 | a_68_297# | p | tt_n40C_1v80 | 1.800 | 39.092 | 2.518 | 38.735 | 2.495 | 192.8 | 185.4 | 307.6 | 300.5 | -0.91 | 1.229 | 1.230 |
| inputiso0n_1 | A0_SLEEP_B0 | a_59_75# | n | tt_n40C_1v80 | 1.800 | 14.948 | 0.963 | 14.908 | 0.960 | 302.0 | 278.1 | 412.5 | 393.9 | -0.26 | 0.325 | 0.325 |
| inputiso0n_1 | A0_SLEEP_B0 | X | p | tt_n40C_1v80 | 1.800 | 31.260 | 2.014 | 31.030 | 1.999 | 179.7 | 171.6 | 294.4 | 285.5 | -0.73 | 0.900 | 0.900 |
| inputiso0n_1 | A0_SLEEP_B1 | a_59_75# | n | tt_n40C_1v80 | 1.800 | 9.566 | 0.616 | 9.547 | 0.615 | 397.4 | 361.9 | 507.7 | 477.5 | -0.20 | 0.405 | 0.404 |
| inputiso0n_1 | A0_SLEEP_B1 | X | p | tt_n40C_1v80 | 1.800 | 32.119 | 2.069 | 31.882 | 2.054 | 181.6 | 172.4 | 296.3 | 286.3 | -0.74 | 0.900 | 0.900 |
| inputiso0n_1 | A1_SLEEP_B0 | a_59_75# | n | tt_n40C_1v80 | 1.800 | 10.275 | 0.662 | 10.254 | 0.660 | 422.6 | 378.3 | 533.1 | 494.0 | -0.21 | 0.442 | 0.442 |
| inputiso0n_1 | A1_SLEEP_B0 | a_145_75# | n | tt_n40C_1v80 | 1.263 | 10.092 | 0.650 | 10.104 | 0.651 | 408.6 | 351.0 | 524.0 | 468.1 | +0.11 | 0.264 | 0.264 |
| inputiso0n_1 | A1_SLEEP_B0 | X | p | tt_n40C_1v80 | 1.800 | 32.119 | 2.069 | 31.882 | 2.054 | 181.6 | 172.4 | 296.3 | 286.3 | -0.74 | 0.900 | 0.900 |
| inputiso0n_1 | A1_SLEEP_B1 | X | n | tt_n40C_1v80 | 1.800 | 13.486 | 0.869 | 13.450 | 0.866 | 282.6 | 266.9 | 397.1 | 380.8 | -0.27 | 0.900 | 0.900 |
| inputiso0n_1 | A1_SLEEP_B1 | a_59_75# | p | tt_n40C_1v80 | 1.800 | 15.555 | 1.002 | 15.502 | 0.998 | 316.0 | 301.1 | 431.4 | 415.7 | -0.35 | 1.099 | 1.099 |
| isobufsrc_1 | A0_SLEEP0 | a_74_47# | n | tt_n40C_1v80 | 1.800 | 9.908 | 0.638 | 9.935 | 0.640 | 370.0 | 330.9 | 475.9 | 447.8 | +0.27 | 0.174 | 0.180 |
| isobufsrc_1 | A0_SLEEP0 | X | p | tt_n40C_1v80 | 1.800 | 32.715 | 2.107 | 32.495 | 2.093 | 183.7 | 173.9 | 298.5 | 287.9 | -0.67 | 0.900 | 0.900 |
| isobufsrc_1 | A0_SLEEP1 | a_74_47# | n | tt_n40C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |  |  |
| isobufsrc_1 | A0_SLEEP1 | X | p | tt_n40C_1v80 | 1.800 | 56.919 | 3.666 | 56.265 | 3.624 | 118.3 | 113.7 | 233.7 | 228.1 | -1.15 | 0.900 | 0.900 |
| isobufsrc_1 | A1_SLEEP0 | X | n | tt_n40C_1v80 | 1.800 | 9.610 | 0.619 | 9.592 | 0.618 | 389.2 | 355.5 | 503.7 | 469.5 | -0.18 | 0.900 | 0.900 |
| isobufsrc_1 | A1_SLEEP0 | a_74_47# | p | tt_n40C_1v80 | 1.800 | 22.173 | 1.428 | 22.029 | 1.419 | 289.3 | 278.1 | 403.2 | 392.8 | -0.65 | 1.180 | 1.180 |
| isobufsrc_1 | A1_SLEEP1 | a_74_47# | p | tt_n40C_1v80 | 1.800 | 1320.703 | 85.069 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 10.942 (past forward bias) |  |
| isobufsrc_1 | A1_SLEEP1 | a_265_297# | p | tt_n40C_1v80 | 1.161 | 1067.891 | 68.785 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 4.476 (past forward bias) |  |
| isobufsrc_1 | A1_SLEEP1 | X | p | tt_n40C_1v80 | 1.800 | 30.508 | 1.965 | 30.273 | 1.950 | 190.6 | 178.4 | 305.3 | 292.5 | -0.77 | 0.900 | 0.900 |
| isobufsrc_4 | A0_SLEEP0 | a_419_21# | n | tt_n40C_1v80 | 1.800 | 25.674 | 1.654 | 25.625 | 1.651 | 363.2 | 316.8 | 474.2 | 434.2 | -0.19 | 0.459 | 0.459 |
| isobufsrc_4 | A0_SLEEP0 | X | p | tt_n40C_1v80 | 1.800 | 120.859 | 7.785 | 119.473 | 7.696 | 54.8 | 54.7 | 187.7 | 180.2 | -1.15 | 0.900 | 0.900 |
| isobufsrc_4 | A0_SLEEP1 | a_419_21# | n | tt_n40C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |  |  |
| isobufsrc_4 | A0_SLEEP1 | X | p | tt_n40C_1v80 | 1.800 | 214.336 | 13.806 | 210.352 | 13.549 | no upset | no upset | 126.3 | 123.3 | -1.86 | 0.900 | 0.900 |
| isobufsrc_4 | A1_SLEEP0 | X | n | tt_n40C_1v80 | 1.800 | 30.928 | 1.992 | 30.864 | 1.988 | 243.2 | 223.7 | 359.0 | 338.8 | -0.21 | 0.900 | 0.900 |
| isobufsrc_4 | A1_SLEEP0 | a_419_21# | p | tt_n40C_1v80 | 1.800 | 43.140 | 2.779 | 42.966 | 2.768 | 255.6 | 239.7 | 374.8 | 357.5 | -0.40 | 0.974 | 0.974 |
| isobufsrc_4 | A1_SLEEP1 | a_27_297# | p | tt_n40C_1v80 | 1.161 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |  |  |
| isobufsrc_4 | A1_SLEEP1 | X | p | tt_n40C_1v80 | 1.800 | 107.852 | 6.947 | 106.455 | 6.857 | 68.0 | 65.2 | 194.4 | 185.1 | -1.29 | 0.900 | 0.900 |
| isobufsrc_4 | A1_SLEEP1 | a_419_21# | p | tt_n40C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |  |  |
| clkinvkapwr_8 | A0 | Y | n | tt_n40C_1v80 | 1.800 | 113.066 | 7.283 | 112.383 | 7.239 | 53.7 | 53.1 | 175.0 | 172.7 | -0.60 | 0.900 | 0.900 |
| clkinvkapwr_8 | A1 | Y | p | tt_n40C_1v80 | 1.800 | 132.754 | 8.551 | 131.016 | 8.439 | 38.1 | 39.6 | 165.3 | 162.2 | -1.31 | 0.900 | 0.900 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_575_47# | n | tt_n40C_1v80 | 1.285 | 8.877 | 0.572 | 8.873 | 0.572 | latched | latched | latched | latched | -0.05 | 0.271 | 0.268 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_476_47# | n | tt_n40C_1v80 | 1.800 | 8.960 | 0.577 | 8.948 | 0.576 | latched | latched | latched | latched | -0.14 | 0.440 | 0.433 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_27_47# | n | tt_n40C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |  |  |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | Q | p | tt_n40C_1v80 | 1.800 | 31.562 | 2.033 | 31.301 | 2.016 | 178.2 | 169.8 | 296.1 | 285.4 | -0.83 | 0.900 | 0.900 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_193_47# | p | tt_n40C_1v80 | 1.800 | 2067.188 | 133.152 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 15.492 (past forward bias) |  |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_629_21# | p | tt_n40C_1v80 | 1.800 | 32.776 | 2.111 | 32.405 | 2.087 | latched | latched | latched | latched | -1.13 | 1.880 | 1.829 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | Q | n | tt_n40C_1v80 | 1.800 | 13.416 | 0.864 | 13.378 | 0.862 | 281.9 | 266.5 | 396.4 | 380.4 | -0.28 | 0.900 | 0.900 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_629_21# | n | tt_n40C_1v80 | 1.800 | 19.875 | 1.280 | 23.473 | 1.512 | latched | latched | latched | latched | +18.10 | -0.387 | 0.036 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_27_47# | n | tt_n40C_1v80 | 1.800 | 14.991 | 0.966 | 29.575 | 1.905 | latched | latched | latched | latched | +97.28 | -0.432 | -0.047 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_560_413# | p | tt_n40C_1v80 | 1.158 | 561.563 | 36.171 | no upset below LET 200 |  | no upset | no upset | latched | no upset | no upset | 5.413 (past forward bias) |  |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_476_47# | p | tt_n40C_1v80 | 1.800 | 18.857 | 1.215 | 18.809 | 1.212 | latched | latched | latched | latched | -0.26 | 0.884 | 0.884 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_193_47# | p | tt_n40C_1v80 | 1.800 | 2111.406 | 136.000 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 15.734 (past forward bias) |  |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_575_47# | n | tt_n40C_1v80 | 1.285 | 8.877 | 0.572 | 8.873 | 0.572 | latched | latched | latched | latched | -0.05 | 0.271 | 0.268 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_476_47# | n | tt_n40C_1v80 | 1.800 | 8.960 | 0.577 | 8.948 | 0.576 | latched | latched | latched | latched | -0.14 | 0.441 | 0.433 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_27_47# | n | tt_n40C_1v80 | 1.800 | 11.226 | 0.723 | 11.207 | 0.722 | latched | latched | latched | latched | -0.17 | 0.279 | 0.280 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | Q | p | tt_n40C_1v80 | 1.800 | 31.562 | 2.033 | 31.301 | 2.016 | 178.2 | 169.8 | 296.1 | 285.4 | -0.83 | 0.900 | 0.900 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_193_47# | p | tt_n40C_1v80 | 1.800 | 23.777 | 1.532 | 25.103 | 1.617 | latched | latched | latched | latched | +5.58 | 1.917 | 1.708 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_629_21# | p | tt_n40C_1v80 | 1.800 | 32.776 | 2.111 | 32.405 | 2.087 | latched | latched | latched | latched | -1.13 | 1.837 | 1.828 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | Q | n | tt_n40C_1v80 | 1.800 | 13.416 | 0.864 | 13.378 | 0.862 | 281.9 | 266.5 | 396.4 | 380.4 | -0.28 | 0.900 | 0.900 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_629_21# | n | tt_n40C_1v80 | 1.800 | 19.877 | 1.280 | 23.473 | 1.512 | latched | latched | latched | latched | +18.09 | -0.387 | 0.036 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_27_47# | n | tt_n40C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |  |  |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_560_413# | p | tt_n40C_1v80 | 1.158 | 561.563 | 36.171 | no upset below LET 200 |  | no upset | no upset | latched | no upset | no upset | 5.413 (past forward bias) |  |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_476_47# | p | tt_n40C_1v80 | 1.800 | 18.857 | 1.215 | 18.809 | 1.212 | latched | latched | latched | latched | -0.26 | 0.884 | 0.884 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_193_47# | p | tt_n40C_1v80 | 1.800 | 2848.467 | 183.476 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 19.732 (past forward bias) |  |
| inputiso1p_1 | A0_SLEEP0 | a_68_297# | n | tt_025C_1v80 | 1.800 | 6.833 | 0.440 | 6.822 | 0.439 | 545.0 | 475.0 | 657.8 | 590.2 | -0.16 | 0.566 | 0.566 |
| inputiso1p_1 | A0_SLEEP0 | X | p | tt_025C_1v80 | 1.800 | 29.661 | 1.911 | 29.463 | 1.898 | 197.4 | 180.8 | 315.1 | 295.5 | -0.67 | 0.900 | 0.900 |
| inputiso1p_1 | A0_SLEEP1 | X | n | tt_025C_1v80 | 1.800 | 14.187 | 0.914 | 14.147 | 0.911 | 273.5 | 256.5 | 388.0 | 370.4 | -0.28 | 0.900 | 0.900 |
| inputiso1p_1 | A0_SLEEP1 | a_150_297# | p | tt_025C_1v80 | 1.304 | 907.578 | 58.459 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 7.430 (past forward bias) |  |
| inputiso1p_1 | A0_SLEEP1 | a_68_297# | p | tt_025C_1v80 | 1.800 | 21.071 | 1.357 | 20.964 | 1.350 | 274.4 | 256.7 | 387.5 | 371.5 | -0.50 | 1.122 | 1.122 |
| inputiso1p_1 | A1_SLEEP0 | X | n | tt_025C_1v80 | 1.800 | 14.187 | 0.914 | 14.147 | 0.911 | 273.5 | 256.5 | 388.0 | 370.4 | -0.28 | 0.900 | 0.900 |
| inputiso1p_1 | A1_SLEEP0 | a_68_297# | p | tt_025C_1v80 | 1.800 | 20.859 | 1.344 | 20.754 | 1.337 | 266.1 | 251.9 | 379.0 | 366.7 | -0.50 | 1.130 | 1.130 |
| inputiso1p_1 | A1_SLEEP1 | X | n | tt_025C_1v80 | 1.800 | 14.070 | 0.906 | 14.028 | 0.904 | 272.6 | 256.1 | 387.1 | 370.0 | -0.29 | 0.900 | 0.900 |
| inputiso1p_1 | A1_SLEEP1 | a_68_297# | p | tt_025C_1v80 | 1.800 | 36.396 | 2.344 | 36.106 | 2.326 | 197.7 | 188.2 | 311.4 | 303.3 | -0.80 | 1.218 | 1.219 |
| inputiso0n_1 | A0_SLEEP_B0 | a_59_75# | n | tt_025C_1v80 | 1.800 | 15.187 | 0.978 | 15.144 | 0.975 | 301.7 | 276.2 | 410.6 | 391.8 | -0.28 | 0.406 | 0.406 |
| inputiso0n_1 | A0_SLEEP_B0 | X | p | tt_025C_1v80 | 1.800 | 28.523 | 1.837 | 28.345 | 1.826 | 192.7 | 180.3 | 307.3 | 294.2 | -0.62 | 0.900 | 0.900 |
| inputiso0n_1 | A0_SLEEP_B1 | a_59_75# | n | tt_025C_1v80 | 1.800 | 9.612 | 0.619 | 9.592 | 0.618 | 396.3 | 358.9 | 505.0 | 474.2 | -0.21 | 0.490 | 0.490 |
| inputiso0n_1 | A0_SLEEP_B1 | X | p | tt_025C_1v80 | 1.800 | 29.294 | 1.887 | 29.111 | 1.875 | 196.1 | 181.1 | 310.8 | 295.0 | -0.63 | 0.900 | 0.900 |
| inputiso0n_1 | A1_SLEEP_B0 | a_59_75# | n | tt_025C_1v80 | 1.800 | 10.291 | 0.663 | 10.269 | 0.661 | 423.4 | 374.9 | 532.3 | 490.4 | -0.21 | 0.531 | 0.531 |
| inputiso0n_1 | A1_SLEEP_B0 | a_145_75# | n | tt_025C_1v80 | 1.370 | 10.108 | 0.651 | 10.128 | 0.652 | 409.8 | 343.7 | 524.7 | 460.8 | +0.20 | 0.229 | 0.233 |
| inputiso0n_1 | A1_SLEEP_B0 | X | p | tt_025C_1v80 | 1.800 | 29.294 | 1.887 | 29.111 | 1.875 | 196.1 | 181.1 | 310.8 | 295.0 | -0.63 | 0.900 | 0.900 |
| inputiso0n_1 | A1_SLEEP_B1 | X | n | tt_025C_1v80 | 1.800 | 14.432 | 0.930 | 14.393 | 0.927 | 275.1 | 257.2 | 389.5 | 371.0 | -0.27 | 0.900 | 0.900 |
| inputiso0n_1 | A1_SLEEP_B1 | a_59_75# | p | tt_025C_1v80 | 1.800 | 14.385 | 0.927 | 14.341 | 0.924 | 329.0 | 308.5 | 443.9 | 423.3 | -0.31 | 1.077 | 1.077 |
| isobufsrc_1 | A0_SLEEP0 | a_74_47# | n | tt_025C_1v80 | 1.800 | 10.001 | 0.644 | 9.988 | 0.643 | 370.0 | 330.8 | 474.4 | 447.3 | -0.12 | 0.261 | 0.262 |
| isobufsrc_1 | A0_SLEEP0 | X | p | tt_025C_1v80 | 1.800 | 29.866 | 1.924 | 29.695 | 1.913 | 198.4 | 182.7 | 313.3 | 296.7 | -0.57 | 0.900 | 0.900 |
| isobufsrc_1 | A0_SLEEP1 | a_74_47# | n | tt_025C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |  |  |
| isobufsrc_1 | A0_SLEEP1 | X | p | tt_025C_1v80 | 1.800 | 51.729 | 3.332 | 51.216 | 3.299 | 129.6 | 121.9 | 244.8 | 236.3 | -0.99 | 0.900 | 0.900 |
| isobufsrc_1 | A1_SLEEP0 | X | n | tt_025C_1v80 | 1.800 | 10.227 | 0.659 | 10.209 | 0.658 | 378.1 | 341.8 | 492.6 | 455.7 | -0.18 | 0.900 | 0.900 |
| isobufsrc_1 | A1_SLEEP0 | a_74_47# | p | tt_025C_1v80 | 1.800 | 20.789 | 1.339 | 20.671 | 1.331 | 292.0 | 277.6 | 404.8 | 392.4 | -0.56 | 1.165 | 1.165 |
| isobufsrc_1 | A1_SLEEP1 | a_74_47# | p | tt_025C_1v80 | 1.800 | 1132.500 | 72.947 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 9.924 (past forward bias) |  |
| isobufsrc_1 | A1_SLEEP1 | a_265_297# | p | tt_025C_1v80 | 1.321 | 42.747 | 2.753 | no upset below LET 200 |  | 144.4 | no upset | 264.7 | no upset | no upset | 2.628 (past forward bias) |  |
| isobufsrc_1 | A1_SLEEP1 | X | p | tt_025C_1v80 | 1.800 | 28.032 | 1.806 | 27.847 | 1.794 | 205.0 | 188.6 | 319.7 | 302.7 | -0.66 | 0.900 | 0.900 |
| isobufsrc_4 | A0_SLEEP0 | a_419_21# | n | tt_025C_1v80 | 1.800 | 26.233 | 1.690 | 26.184 | 1.687 | 354.4 | 306.6 | 464.3 | 422.9 | -0.19 | 0.546 | 0.546 |
| isobufsrc_4 | A0_SLEEP0 | X | p | tt_025C_1v80 | 1.800 | 109.580 | 7.058 | 108.477 | 6.987 | 69.7 | 66.2 | 202.4 | 188.3 | -1.01 | 0.900 | 0.900 |
| isobufsrc_4 | A0_SLEEP1 | a_419_21# | n | tt_025C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |  |  |
| isobufsrc_4 | A0_SLEEP1 | X | p | tt_025C_1v80 | 1.800 | 193.936 | 12.492 | 190.684 | 12.282 | no upset | no upset | 136.8 | 131.1 | -1.68 | 0.900 | 0.900 |
| isobufsrc_4 | A1_SLEEP0 | X | n | tt_025C_1v80 | 1.800 | 33.608 | 2.165 | 33.538 | 2.160 | 234.4 | 212.5 | 350.3 | 327.7 | -0.21 | 0.900 | 0.900 |
| isobufsrc_4 | A1_SLEEP0 | a_419_21# | p | tt_025C_1v80 | 1.800 | 40.420 | 2.604 | 40.281 | 2.595 | 267.3 | 245.8 | 386.5 | 363.1 | -0.34 | 0.956 | 0.957 |
| isobufsrc_4 | A1_SLEEP1 | a_27_297# | p | tt_025C_1v80 | 1.321 | 171.084 | 11.020 | no upset below LET 200 |  | no upset | no upset | 148.2 | no upset | no upset | 2.637 (past forward bias) |  |
| isobufsrc_4 | A1_SLEEP1 | X | p | tt_025C_1v80 | 1.800 | 98.516 | 6.346 | 97.397 | 6.274 | 82.5 | 76.1 | 207.2 | 194.7 | -1.14 | 0.900 | 0.900 |
| isobufsrc_4 | A1_SLEEP1 | a_419_21# | p | tt_025C_1v80 | 1.800 | 2782.737 | 179.242 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 8.032 (past forward bias) |  |
| clkinvkapwr_8 | A0 | Y | n | tt_025C_1v80 | 1.800 | 122.607 | 7.897 | 121.855 | 7.849 | 42.9 | 43.4 | 167.4 | 164.8 | -0.61 | 0.900 | 0.900 |
| clkinvkapwr_8 | A1 | Y | p | tt_025C_1v80 | 1.800 | 121.758 | 7.843 | 120.361 | 7.753 | 50.6 | 50.1 | 175.1 | 169.6 | -1.15 | 0.900 | 0.900 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_575_47# | n | tt_025C_1v80 | 1.392 | 8.871 | 0.571 | 8.871 | 0.571 | latched | latched | latched | latched | +0.01 | 0.239 | 0.240 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_476_47# | n | tt_025C_1v80 | 1.800 | 8.939 | 0.576 | 8.927 | 0.575 | latched | latched | latched | latched | -0.14 | 0.587 | 0.576 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_27_47# | n | tt_025C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |  |  |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | Q | p | tt_025C_1v80 | 1.800 | 28.826 | 1.857 | 28.621 | 1.844 | 192.2 | 178.7 | 311.2 | 294.1 | -0.71 | 0.900 | 0.900 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_193_47# | p | tt_025C_1v80 | 1.800 | 2226.719 | 143.428 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 16.634 (past forward bias) |  |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_629_21# | p | tt_025C_1v80 | 1.800 | 30.049 | 1.936 | 29.749 | 1.916 | latched | latched | latched | latched | -1.00 | 1.855 | 1.776 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | Q | n | tt_025C_1v80 | 1.800 | 14.340 | 0.924 | 14.299 | 0.921 | 274.3 | 256.8 | 388.8 | 370.6 | -0.28 | 0.900 | 0.900 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_629_21# | n | tt_025C_1v80 | 1.800 | 21.833 | 1.406 | 26.257 | 1.691 | latched | latched | latched | latched | +20.26 | -0.503 | 0.029 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_27_47# | n | tt_025C_1v80 | 1.800 | 15.818 | 1.019 | 29.385 | 1.893 | latched | latched | latched | latched | +85.77 | -0.438 | -0.040 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_560_413# | p | tt_025C_1v80 | 1.304 | 33.916 | 2.185 | no upset below LET 200 |  | latched | no upset | latched | no upset | no upset | 2.727 (past forward bias) |  |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_476_47# | p | tt_025C_1v80 | 1.800 | 17.318 | 1.115 | 17.278 | 1.113 | latched | latched | latched | latched | -0.23 | 0.866 | 0.867 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_193_47# | p | tt_025C_1v80 | 1.800 | 2156.719 | 138.919 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 16.230 (past forward bias) |  |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_575_47# | n | tt_025C_1v80 | 1.392 | 8.871 | 0.571 | 8.871 | 0.571 | latched | latched | latched | latched | +0.01 | 0.239 | 0.240 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_476_47# | n | tt_025C_1v80 | 1.800 | 8.939 | 0.576 | 8.927 | 0.575 | latched | latched | latched | latched | -0.14 | 0.590 | 0.577 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_27_47# | n | tt_025C_1v80 | 1.800 | 11.758 | 0.757 | 11.732 | 0.756 | latched | latched | latched | latched | -0.22 | 0.319 | 0.320 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | Q | p | tt_025C_1v80 | 1.800 | 28.826 | 1.857 | 28.621 | 1.844 | 192.2 | 178.7 | 311.2 | 294.1 | -0.71 | 0.900 | 0.900 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_193_47# | p | tt_025C_1v80 | 1.800 | 22.281 | 1.435 | 23.898 | 1.539 | latched | latched | latched | latched | +7.25 | 1.959 | 1.718 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_629_21# | p | tt_025C_1v80 | 1.800 | 30.049 | 1.936 | 29.749 | 1.916 | latched | latched | latched | latched | -1.00 | 1.849 | 1.772 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | Q | n | tt_025C_1v80 | 1.800 | 14.340 | 0.924 | 14.299 | 0.921 | 274.3 | 256.8 | 388.8 | 370.6 | -0.28 | 0.900 | 0.900 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_629_21# | n | tt_025C_1v80 | 1.800 | 21.833 | 1.406 | 26.257 | 1.691 | latched | latched | latched | latched | +20.26 | -0.503 | 0.029 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_27_47# | n | tt_025C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |  |  |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_560_413# | p | tt_025C_1v80 | 1.304 | 33.918 | 2.185 | no upset below LET 200 |  | latched | no upset | latched | no upset | no upset | 2.727 (past forward bias) |  |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_476_47# | p | tt_025C_1v80 | 1.800 | 17.319 | 1.116 | 17.278 | 1.113 | latched | latched | latched | latched | -0.24 | 0.893 | 0.866 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_193_47# | p | tt_025C_1v80 | 1.800 | 2891.843 | 186.270 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 20.243 (past forward bias) |  |
| inputiso1p_1 | A0_SLEEP0 | a_68_297# | n | tt_125C_1v80 | 1.800 | 6.932 | 0.447 | 6.921 | 0.446 | 525.1 | 463.6 | 637.1 | 578.6 | -0.16 | 0.666 | 0.666 |
| inputiso1p_1 | A0_SLEEP0 | X | p | tt_125C_1v80 | 1.800 | 26.096 | 1.681 | 25.952 | 1.672 | 221.4 | 193.0 | 339.5 | 307.5 | -0.55 | 0.900 | 0.900 |
| inputiso1p_1 | A0_SLEEP1 | X | n | tt_125C_1v80 | 1.800 | 15.300 | 0.986 | 15.256 | 0.983 | 263.3 | 245.6 | 377.8 | 359.5 | -0.29 | 0.900 | 0.900 |
| inputiso1p_1 | A0_SLEEP1 | a_150_297# | p | tt_125C_1v80 | 1.481 | 30.991 | 1.996 | no upset below LET 200 |  | 209.7 | no upset | 333.8 | no upset | no upset | 2.937 (past forward bias) |  |
| inputiso1p_1 | A0_SLEEP1 | a_68_297# | p | tt_125C_1v80 | 1.800 | 19.670 | 1.267 | 19.587 | 1.262 | 287.3 | 263.4 | 398.6 | 378.3 | -0.42 | 1.111 | 1.111 |
| inputiso1p_1 | A1_SLEEP0 | X | n | tt_125C_1v80 | 1.800 | 15.300 | 0.986 | 15.256 | 0.983 | 263.3 | 245.6 | 377.8 | 359.5 | -0.29 | 0.900 | 0.900 |
| inputiso1p_1 | A1_SLEEP0 | a_68_297# | p | tt_125C_1v80 | 1.800 | 19.196 | 1.236 | 19.114 | 1.231 | 276.2 | 257.2 | 387.3 | 372.0 | -0.43 | 1.120 | 1.120 |
| inputiso1p_1 | A1_SLEEP1 | X | n | tt_125C_1v80 | 1.800 | 15.134 | 0.975 | 15.090 | 0.972 | 262.1 | 245.2 | 376.6 | 359.1 | -0.29 | 0.900 | 0.900 |
| inputiso1p_1 | A1_SLEEP1 | a_68_297# | p | tt_125C_1v80 | 1.800 | 33.208 | 2.139 | 32.986 | 2.125 | 205.2 | 192.1 | 317.1 | 307.2 | -0.67 | 1.208 | 1.209 |
| inputiso0n_1 | A0_SLEEP_B0 | a_59_75# | n | tt_125C_1v80 | 1.800 | 15.547 | 1.001 | 15.503 | 0.999 | 298.0 | 272.4 | 405.7 | 387.6 | -0.28 | 0.516 | 0.516 |
| inputiso0n_1 | A0_SLEEP_B0 | X | p | tt_125C_1v80 | 1.800 | 25.151 | 1.620 | 25.022 | 1.612 | 211.4 | 192.3 | 325.9 | 306.2 | -0.51 | 0.900 | 0.900 |
| inputiso0n_1 | A0_SLEEP_B1 | a_59_75# | n | tt_125C_1v80 | 1.800 | 9.712 | 0.626 | 9.691 | 0.624 | 388.1 | 353.3 | 495.7 | 468.3 | -0.21 | 0.599 | 0.599 |
| inputiso0n_1 | A0_SLEEP_B1 | X | p | tt_125C_1v80 | 1.800 | 25.781 | 1.661 | 25.649 | 1.652 | 217.3 | 193.1 | 332.0 | 307.0 | -0.51 | 0.900 | 0.900 |
| inputiso0n_1 | A1_SLEEP_B0 | a_59_75# | n | tt_125C_1v80 | 1.800 | 10.372 | 0.668 | 10.350 | 0.667 | 416.1 | 368.7 | 523.8 | 483.8 | -0.21 | 0.639 | 0.639 |
| inputiso0n_1 | A1_SLEEP_B0 | a_145_75# | n | tt_125C_1v80 | 1.483 | 10.190 | 0.656 | 10.244 | 0.660 | 401.7 | 331.6 | 516.4 | 448.7 | +0.53 | 0.177 | 0.190 |
| inputiso0n_1 | A1_SLEEP_B0 | X | p | tt_125C_1v80 | 1.800 | 25.781 | 1.661 | 25.649 | 1.652 | 217.3 | 193.1 | 332.0 | 307.0 | -0.51 | 0.900 | 0.900 |
| inputiso0n_1 | A1_SLEEP_B1 | X | n | tt_125C_1v80 | 1.800 | 15.601 | 1.005 | 15.558 | 1.002 | 265.5 | 246.2 | 380.0 | 360.1 | -0.27 | 0.900 | 0.900 |
| inputiso0n_1 | A1_SLEEP_B1 | a_59_75# | p | tt_125C_1v80 | 1.800 | 13.175 | 0.849 | 13.141 | 0.846 | 345.2 | 317.3 | 459.1 | 432.0 | -0.26 | 1.066 | 1.066 |
| isobufsrc_1 | A0_SLEEP0 | a_74_47# | n | tt_125C_1v80 | 1.800 | 10.158 | 0.654 | 10.137 | 0.653 | 362.7 | 328.5 | 467.6 | 444.2 | -0.20 | 0.378 | 0.378 |
| isobufsrc_1 | A0_SLEEP0 | X | p | tt_125C_1v80 | 1.800 | 26.323 | 1.696 | 26.199 | 1.688 | 220.1 | 194.9 | 334.9 | 308.9 | -0.47 | 0.900 | 0.900 |
| isobufsrc_1 | A0_SLEEP1 | a_74_47# | n | tt_125C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |  |  |
| isobufsrc_1 | A0_SLEEP1 | X | p | tt_125C_1v80 | 1.800 | 45.342 | 2.921 | 44.973 | 2.897 | 147.0 | 133.3 | 262.7 | 247.6 | -0.81 | 0.900 | 0.900 |
| isobufsrc_1 | A1_SLEEP0 | X | n | tt_125C_1v80 | 1.800 | 11.003 | 0.709 | 10.983 | 0.707 | 359.4 | 326.0 | 473.9 | 440.0 | -0.18 | 0.900 | 0.900 |
| isobufsrc_1 | A1_SLEEP0 | a_74_47# | p | tt_125C_1v80 | 1.800 | 19.155 | 1.234 | 19.065 | 1.228 | 297.0 | 278.0 | 407.9 | 392.9 | -0.47 | 1.155 | 1.156 |
| isobufsrc_1 | A1_SLEEP1 | a_74_47# | p | tt_125C_1v80 | 1.800 | 933.984 | 60.160 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 9.935 (past forward bias) |  |
| isobufsrc_1 | A1_SLEEP1 | a_265_297# | p | tt_125C_1v80 | 1.479 | 26.982 | 1.738 | no upset below LET 200 |  | 189.2 | no upset | 304.8 | no upset | no upset | 2.571 (past forward bias) |  |
| isobufsrc_1 | A1_SLEEP1 | X | p | tt_125C_1v80 | 1.800 | 25.164 | 1.621 | 25.029 | 1.612 | 225.3 | 202.8 | 340.0 | 316.8 | -0.53 | 0.900 | 0.900 |
| isobufsrc_4 | A0_SLEEP0 | a_419_21# | n | tt_125C_1v80 | 1.800 | 27.000 | 1.739 | 26.948 | 1.736 | 343.0 | 296.3 | 452.7 | 412.2 | -0.19 | 0.640 | 0.640 |
| isobufsrc_4 | A0_SLEEP0 | X | p | tt_125C_1v80 | 1.800 | 95.459 | 6.149 | 94.678 | 6.098 | 91.2 | 80.0 | 224.7 | 199.4 | -0.82 | 0.900 | 0.900 |
| isobufsrc_4 | A0_SLEEP1 | a_419_21# | n | tt_125C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |  |  |
| isobufsrc_4 | A0_SLEEP1 | X | p | tt_125C_1v80 | 1.800 | 168.721 | 10.868 | 166.338 | 10.714 | no upset | no upset | 153.7 | 141.8 | -1.41 | 0.900 | 0.900 |
| isobufsrc_4 | A1_SLEEP0 | X | n | tt_125C_1v80 | 1.800 | 37.063 | 2.387 | 36.987 | 2.382 | 220.1 | 199.4 | 336.1 | 314.7 | -0.20 | 0.900 | 0.900 |
| isobufsrc_4 | A1_SLEEP0 | a_419_21# | p | tt_125C_1v80 | 1.800 | 37.424 | 2.411 | 37.317 | 2.404 | 284.9 | 255.1 | 403.5 | 372.1 | -0.29 | 0.953 | 0.953 |
| isobufsrc_4 | A1_SLEEP1 | a_27_297# | p | tt_125C_1v80 | 1.479 | 100.869 | 6.497 | no upset below LET 200 |  | 67.8 | no upset | 188.9 | no upset | no upset | 2.718 (past forward bias) |  |
| isobufsrc_4 | A1_SLEEP1 | X | p | tt_125C_1v80 | 1.800 | 87.549 | 5.639 | 86.738 | 5.587 | 102.0 | 89.9 | 224.9 | 207.7 | -0.93 | 0.900 | 0.900 |
| isobufsrc_4 | A1_SLEEP1 | a_419_21# | p | tt_125C_1v80 | 1.800 | 2119.375 | 136.514 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 6.825 (past forward bias) |  |
| clkinvkapwr_8 | A0 | Y | n | tt_125C_1v80 | 1.800 | 134.531 | 8.665 | 133.701 | 8.612 | 30.0 | 30.7 | 158.3 | 155.8 | -0.62 | 0.900 | 0.900 |
| clkinvkapwr_8 | A1 | Y | p | tt_125C_1v80 | 1.800 | 108.799 | 7.008 | 107.744 | 6.940 | 66.5 | 61.5 | 188.4 | 179.5 | -0.97 | 0.900 | 0.900 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_575_47# | n | tt_125C_1v80 | 1.499 | 9.076 | 0.585 | 9.094 | 0.586 | latched | latched | latched | latched | +0.20 | 0.183 | 0.196 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_476_47# | n | tt_125C_1v80 | 1.800 | 9.141 | 0.589 | 9.129 | 0.588 | latched | latched | latched | latched | -0.13 | 0.706 | 0.687 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_27_47# | n | tt_125C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |  |  |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | Q | p | tt_125C_1v80 | 1.800 | 25.430 | 1.638 | 25.281 | 1.628 | 213.3 | 191.0 | 333.1 | 306.3 | -0.59 | 0.900 | 0.900 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_193_47# | p | tt_125C_1v80 | 1.800 | 2515.312 | 162.017 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 18.661 (past forward bias) |  |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_629_21# | p | tt_125C_1v80 | 1.800 | 26.614 | 1.714 | 26.394 | 1.700 | latched | latched | latched | latched | -0.83 | 1.789 | 1.729 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | Q | n | tt_125C_1v80 | 1.800 | 15.460 | 0.996 | 15.415 | 0.993 | 264.7 | 245.7 | 379.2 | 359.6 | -0.29 | 0.900 | 0.900 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_629_21# | n | tt_125C_1v80 | 1.800 | 24.340 | 1.568 | 29.604 | 1.907 | latched | latched | latched | latched | +21.63 | -0.635 | 0.024 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_27_47# | n | tt_125C_1v80 | 1.800 | 16.776 | 1.081 | 29.004 | 1.868 | latched | latched | latched | latched | +72.89 | -0.446 | -0.031 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_560_413# | p | tt_125C_1v80 | 1.481 | 17.830 | 1.148 | no upset below LET 200 |  | latched | no upset | latched | no upset | no upset | 2.792 (past forward bias) |  |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_476_47# | p | tt_125C_1v80 | 1.800 | 16.086 | 1.036 | 16.053 | 1.034 | latched | latched | latched | latched | -0.20 | 0.886 | 0.912 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_193_47# | p | tt_125C_1v80 | 1.800 | 2216.250 | 142.754 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 16.968 (past forward bias) |  |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_575_47# | n | tt_125C_1v80 | 1.499 | 9.076 | 0.585 | 9.094 | 0.586 | latched | latched | latched | latched | +0.20 | 0.183 | 0.196 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_476_47# | n | tt_125C_1v80 | 1.800 | 9.141 | 0.589 | 9.129 | 0.588 | latched | latched | latched | latched | -0.13 | 0.707 | 0.688 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_27_47# | n | tt_125C_1v80 | 1.800 | 12.417 | 0.800 | 12.388 | 0.798 | latched | latched | latched | latched | -0.24 | 0.356 | 0.356 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | Q | p | tt_125C_1v80 | 1.800 | 25.430 | 1.638 | 25.281 | 1.628 | 213.3 | 191.0 | 333.1 | 306.3 | -0.59 | 0.900 | 0.900 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_193_47# | p | tt_125C_1v80 | 1.800 | 20.533 | 1.323 | 22.565 | 1.453 | latched | latched | latched | latched | +9.89 | 2.013 | 1.732 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_629_21# | p | tt_125C_1v80 | 1.800 | 26.614 | 1.714 | 26.394 | 1.700 | latched | latched | latched | latched | -0.83 | 1.788 | 1.720 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | Q | n | tt_125C_1v80 | 1.800 | 15.460 | 0.996 | 15.415 | 0.993 | 264.7 | 245.7 | 379.2 | 359.6 | -0.29 | 0.900 | 0.900 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_629_21# | n | tt_125C_1v80 | 1.800 | 24.340 | 1.568 | 29.607 | 1.907 | latched | latched | latched | latched | +21.64 | -0.635 | 0.024 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_27_47# | n | tt_125C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |  |  |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_560_413# | p | tt_125C_1v80 | 1.481 | 17.831 | 1.149 | no upset below LET 200 |  | latched | no upset | latched | no upset | no upset | 2.792 (past forward bias) |  |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_476_47# | p | tt_125C_1v80 | 1.800 | 16.086 | 1.036 | 16.053 | 1.034 | latched | latched | latched | latched | -0.20 | 0.879 | 0.910 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_193_47# | p | tt_125C_1v80 | 1.800 | 2970.613 | 191.344 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset | 21.123 (past forward bias) |  |
