# Critical charge and generated pulse width under both current models

Made by `asqcrit study --workers 6`. Load 2 fF, strike at 100 ps, collection depth 1.5 um.
Critical charge is the least deposited charge that moves the output across VDD/2.
The difference is that of the bias-dependent model from the double exponential.

| cell | state | node | polarity | corner | bias_V | qcrit_dexp_fC | let_dexp | qcrit_bias_fC | let_bias | width10_dexp_ps | width10_bias_ps | width50_dexp_ps | width50_bias_ps | qcrit_difference_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inputiso1p_1 | A0_SLEEP0 | a_68_297# | n | tt_n40C_1v80 | 1.800 | 6.813 | 0.439 | 6.798 | 0.438 | 547.2 | 482.3 | 661.1 | 598.1 | -0.22 |
| inputiso1p_1 | A0_SLEEP0 | X | p | tt_n40C_1v80 | 1.800 | 32.517 | 2.094 | 32.251 | 2.077 | 181.9 | 172.0 | 298.5 | 287.1 | -0.82 |
| inputiso1p_1 | A0_SLEEP1 | X | n | tt_n40C_1v80 | 1.800 | 13.290 | 0.856 | 13.245 | 0.853 | 281.4 | 266.4 | 395.9 | 380.6 | -0.34 |
| inputiso1p_1 | A0_SLEEP1 | a_150_297# | p | tt_n40C_1v80 | 1.158 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputiso1p_1 | A0_SLEEP1 | a_68_297# | p | tt_n40C_1v80 | 1.800 | 22.388 | 1.442 | 22.252 | 1.433 | 265.5 | 252.1 | 379.7 | 367.0 | -0.61 |
| inputiso1p_1 | A1_SLEEP0 | X | n | tt_n40C_1v80 | 1.800 | 13.290 | 0.856 | 13.245 | 0.853 | 281.4 | 266.4 | 395.9 | 380.6 | -0.34 |
| inputiso1p_1 | A1_SLEEP0 | a_68_297# | p | tt_n40C_1v80 | 1.800 | 22.283 | 1.435 | 22.147 | 1.427 | 258.9 | 248.1 | 373.0 | 363.1 | -0.61 |
| inputiso1p_1 | A1_SLEEP1 | X | n | tt_n40C_1v80 | 1.800 | 13.202 | 0.850 | 13.156 | 0.847 | 280.7 | 266.0 | 395.2 | 380.2 | -0.35 |
| inputiso1p_1 | A1_SLEEP1 | a_68_297# | p | tt_n40C_1v80 | 1.800 | 39.092 | 2.518 | 38.735 | 2.495 | 192.8 | 185.5 | 307.6 | 300.8 | -0.91 |
| inputiso0n_1 | A0_SLEEP_B0 | a_59_75# | n | tt_n40C_1v80 | 1.800 | 14.948 | 0.963 | 14.901 | 0.960 | 302.0 | 278.4 | 412.5 | 394.5 | -0.31 |
| inputiso0n_1 | A0_SLEEP_B0 | X | p | tt_n40C_1v80 | 1.800 | 31.260 | 2.014 | 31.021 | 1.998 | 179.7 | 171.7 | 294.4 | 285.9 | -0.77 |
| inputiso0n_1 | A0_SLEEP_B1 | a_59_75# | n | tt_n40C_1v80 | 1.800 | 9.566 | 0.616 | 9.540 | 0.615 | 397.4 | 362.3 | 507.7 | 478.2 | -0.27 |
| inputiso0n_1 | A0_SLEEP_B1 | X | p | tt_n40C_1v80 | 1.800 | 32.119 | 2.069 | 31.873 | 2.053 | 181.6 | 172.5 | 296.3 | 286.7 | -0.77 |
| inputiso0n_1 | A1_SLEEP_B0 | a_59_75# | n | tt_n40C_1v80 | 1.800 | 10.275 | 0.662 | 10.248 | 0.660 | 422.6 | 378.6 | 533.1 | 494.5 | -0.27 |
| inputiso0n_1 | A1_SLEEP_B0 | a_145_75# | n | tt_n40C_1v80 | 1.263 | 10.092 | 0.650 | 10.096 | 0.650 | 408.6 | 351.3 | 524.0 | 468.3 | +0.04 |
| inputiso0n_1 | A1_SLEEP_B0 | X | p | tt_n40C_1v80 | 1.800 | 32.119 | 2.069 | 31.873 | 2.053 | 181.6 | 172.5 | 296.3 | 286.7 | -0.77 |
| inputiso0n_1 | A1_SLEEP_B1 | X | n | tt_n40C_1v80 | 1.800 | 13.486 | 0.869 | 13.441 | 0.866 | 282.6 | 267.1 | 397.1 | 381.2 | -0.33 |
| inputiso0n_1 | A1_SLEEP_B1 | a_59_75# | p | tt_n40C_1v80 | 1.800 | 15.555 | 1.002 | 15.493 | 0.998 | 316.0 | 301.2 | 431.4 | 416.2 | -0.40 |
| isobufsrc_1 | A0_SLEEP0 | a_74_47# | n | tt_n40C_1v80 | 1.800 | 9.908 | 0.638 | 9.930 | 0.640 | 370.0 | 331.5 | 475.9 | 448.7 | +0.22 |
| isobufsrc_1 | A0_SLEEP0 | X | p | tt_n40C_1v80 | 1.800 | 32.715 | 2.107 | 32.485 | 2.092 | 183.7 | 173.9 | 298.5 | 288.3 | -0.70 |
| isobufsrc_1 | A0_SLEEP1 | a_74_47# | n | tt_n40C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| isobufsrc_1 | A0_SLEEP1 | X | p | tt_n40C_1v80 | 1.800 | 56.919 | 3.666 | 56.250 | 3.623 | 118.3 | 113.7 | 233.7 | 228.5 | -1.18 |
| isobufsrc_1 | A1_SLEEP0 | X | n | tt_n40C_1v80 | 1.800 | 9.610 | 0.619 | 9.586 | 0.617 | 389.2 | 355.7 | 503.7 | 469.8 | -0.25 |
| isobufsrc_1 | A1_SLEEP0 | a_74_47# | p | tt_n40C_1v80 | 1.800 | 22.173 | 1.428 | 22.025 | 1.419 | 289.3 | 278.2 | 403.2 | 393.3 | -0.67 |
| isobufsrc_1 | A1_SLEEP1 | a_74_47# | p | tt_n40C_1v80 | 1.800 | 1320.703 | 85.069 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| isobufsrc_1 | A1_SLEEP1 | a_265_297# | p | tt_n40C_1v80 | 1.161 | 1067.891 | 68.785 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| isobufsrc_1 | A1_SLEEP1 | X | p | tt_n40C_1v80 | 1.800 | 30.508 | 1.965 | 30.266 | 1.950 | 190.6 | 178.5 | 305.3 | 292.9 | -0.79 |
| isobufsrc_4 | A0_SLEEP0 | a_419_21# | n | tt_n40C_1v80 | 1.800 | 25.674 | 1.654 | 25.610 | 1.650 | 363.2 | 317.0 | 474.2 | 434.8 | -0.25 |
| isobufsrc_4 | A0_SLEEP0 | X | p | tt_n40C_1v80 | 1.800 | 120.859 | 7.785 | 119.414 | 7.692 | 54.8 | 54.6 | 187.7 | 180.5 | -1.20 |
| isobufsrc_4 | A0_SLEEP1 | a_419_21# | n | tt_n40C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| isobufsrc_4 | A0_SLEEP1 | X | p | tt_n40C_1v80 | 1.800 | 214.336 | 13.806 | 210.234 | 13.542 | no upset | no upset | 126.3 | 123.4 | -1.91 |
| isobufsrc_4 | A1_SLEEP0 | X | n | tt_n40C_1v80 | 1.800 | 30.928 | 1.992 | 30.845 | 1.987 | 243.2 | 223.7 | 359.0 | 339.2 | -0.27 |
| isobufsrc_4 | A1_SLEEP0 | a_419_21# | p | tt_n40C_1v80 | 1.800 | 43.140 | 2.779 | 42.949 | 2.766 | 255.6 | 239.7 | 374.8 | 357.8 | -0.44 |
| isobufsrc_4 | A1_SLEEP1 | a_27_297# | p | tt_n40C_1v80 | 1.161 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| isobufsrc_4 | A1_SLEEP1 | X | p | tt_n40C_1v80 | 1.800 | 107.852 | 6.947 | 106.436 | 6.856 | 68.0 | 65.1 | 194.4 | 185.4 | -1.31 |
| isobufsrc_4 | A1_SLEEP1 | a_419_21# | p | tt_n40C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| clkinvkapwr_8 | A0 | Y | n | tt_n40C_1v80 | 1.800 | 113.066 | 7.283 | 112.305 | 7.234 | 53.7 | 53.1 | 175.0 | 172.9 | -0.67 |
| clkinvkapwr_8 | A1 | Y | p | tt_n40C_1v80 | 1.800 | 132.754 | 8.551 | 130.996 | 8.438 | 38.1 | 39.5 | 165.3 | 162.4 | -1.32 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_575_47# | n | tt_n40C_1v80 | 1.285 | 8.877 | 0.572 | 8.866 | 0.571 | latched | latched | latched | latched | -0.12 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_476_47# | n | tt_n40C_1v80 | 1.800 | 8.960 | 0.577 | 8.941 | 0.576 | latched | latched | latched | latched | -0.21 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_27_47# | n | tt_n40C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | Q | p | tt_n40C_1v80 | 1.800 | 31.562 | 2.033 | 31.296 | 2.016 | 178.2 | 169.9 | 296.1 | 285.7 | -0.84 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_193_47# | p | tt_n40C_1v80 | 1.800 | 2067.188 | 133.152 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_629_21# | p | tt_n40C_1v80 | 1.800 | 32.776 | 2.111 | 32.405 | 2.087 | latched | latched | latched | latched | -1.13 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | Q | n | tt_n40C_1v80 | 1.800 | 13.416 | 0.864 | 13.370 | 0.861 | 281.9 | 266.7 | 396.4 | 380.8 | -0.34 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_629_21# | n | tt_n40C_1v80 | 1.800 | 19.875 | 1.280 | 23.440 | 1.510 | latched | latched | latched | latched | +17.93 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_27_47# | n | tt_n40C_1v80 | 1.800 | 14.991 | 0.966 | 29.543 | 1.903 | latched | latched | latched | latched | +97.07 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_560_413# | p | tt_n40C_1v80 | 1.158 | 561.563 | 36.171 | no upset below LET 200 |  | no upset | no upset | latched | no upset | no upset |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_476_47# | p | tt_n40C_1v80 | 1.800 | 18.857 | 1.215 | 18.798 | 1.211 | latched | latched | latched | latched | -0.32 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_193_47# | p | tt_n40C_1v80 | 1.800 | 2111.406 | 136.000 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_575_47# | n | tt_n40C_1v80 | 1.285 | 8.877 | 0.572 | 8.866 | 0.571 | latched | latched | latched | latched | -0.12 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_476_47# | n | tt_n40C_1v80 | 1.800 | 8.960 | 0.577 | 8.941 | 0.576 | latched | latched | latched | latched | -0.21 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_27_47# | n | tt_n40C_1v80 | 1.800 | 11.226 | 0.723 | 11.201 | 0.721 | latched | latched | latched | latched | -0.22 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | Q | p | tt_n40C_1v80 | 1.800 | 31.562 | 2.033 | 31.296 | 2.016 | 178.2 | 169.9 | 296.1 | 285.7 | -0.84 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_193_47# | p | tt_n40C_1v80 | 1.800 | 23.777 | 1.532 | 25.110 | 1.617 | latched | latched | latched | latched | +5.61 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_629_21# | p | tt_n40C_1v80 | 1.800 | 32.776 | 2.111 | 32.405 | 2.087 | latched | latched | latched | latched | -1.13 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | Q | n | tt_n40C_1v80 | 1.800 | 13.416 | 0.864 | 13.370 | 0.861 | 281.9 | 266.7 | 396.4 | 380.8 | -0.34 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_629_21# | n | tt_n40C_1v80 | 1.800 | 19.877 | 1.280 | 23.440 | 1.510 | latched | latched | latched | latched | +17.93 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_27_47# | n | tt_n40C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_560_413# | p | tt_n40C_1v80 | 1.158 | 561.563 | 36.171 | no upset below LET 200 |  | no upset | no upset | latched | no upset | no upset |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_476_47# | p | tt_n40C_1v80 | 1.800 | 18.857 | 1.215 | 18.798 | 1.211 | latched | latched | latched | latched | -0.32 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_193_47# | p | tt_n40C_1v80 | 1.800 | 2848.467 | 183.476 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputiso1p_1 | A0_SLEEP0 | a_68_297# | n | tt_025C_1v80 | 1.800 | 6.833 | 0.440 | 6.818 | 0.439 | 545.0 | 475.3 | 657.8 | 590.8 | -0.22 |
| inputiso1p_1 | A0_SLEEP0 | X | p | tt_025C_1v80 | 1.800 | 29.661 | 1.911 | 29.448 | 1.897 | 197.4 | 180.9 | 315.1 | 295.9 | -0.72 |
| inputiso1p_1 | A0_SLEEP1 | X | n | tt_025C_1v80 | 1.800 | 14.187 | 0.914 | 14.139 | 0.911 | 273.5 | 256.7 | 388.0 | 370.8 | -0.34 |
| inputiso1p_1 | A0_SLEEP1 | a_150_297# | p | tt_025C_1v80 | 1.304 | 907.578 | 58.459 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputiso1p_1 | A0_SLEEP1 | a_68_297# | p | tt_025C_1v80 | 1.800 | 21.071 | 1.357 | 20.957 | 1.350 | 274.4 | 256.9 | 387.5 | 371.9 | -0.54 |
| inputiso1p_1 | A1_SLEEP0 | X | n | tt_025C_1v80 | 1.800 | 14.187 | 0.914 | 14.139 | 0.911 | 273.5 | 256.7 | 388.0 | 370.8 | -0.34 |
| inputiso1p_1 | A1_SLEEP0 | a_68_297# | p | tt_025C_1v80 | 1.800 | 20.859 | 1.344 | 20.747 | 1.336 | 266.1 | 252.1 | 379.0 | 367.1 | -0.54 |
| inputiso1p_1 | A1_SLEEP1 | X | n | tt_025C_1v80 | 1.800 | 14.070 | 0.906 | 14.021 | 0.903 | 272.6 | 256.3 | 387.1 | 370.4 | -0.35 |
| inputiso1p_1 | A1_SLEEP1 | a_68_297# | p | tt_025C_1v80 | 1.800 | 36.396 | 2.344 | 36.101 | 2.325 | 197.7 | 188.4 | 311.4 | 303.6 | -0.81 |
| inputiso0n_1 | A0_SLEEP_B0 | a_59_75# | n | tt_025C_1v80 | 1.800 | 15.187 | 0.978 | 15.135 | 0.975 | 301.7 | 276.5 | 410.6 | 392.3 | -0.34 |
| inputiso0n_1 | A0_SLEEP_B0 | X | p | tt_025C_1v80 | 1.800 | 28.523 | 1.837 | 28.333 | 1.825 | 192.7 | 180.4 | 307.3 | 294.6 | -0.67 |
| inputiso0n_1 | A0_SLEEP_B1 | a_59_75# | n | tt_025C_1v80 | 1.800 | 9.612 | 0.619 | 9.586 | 0.617 | 396.3 | 359.2 | 505.0 | 474.9 | -0.27 |
| inputiso0n_1 | A0_SLEEP_B1 | X | p | tt_025C_1v80 | 1.800 | 29.294 | 1.887 | 29.099 | 1.874 | 196.1 | 181.2 | 310.8 | 295.4 | -0.67 |
| inputiso0n_1 | A1_SLEEP_B0 | a_59_75# | n | tt_025C_1v80 | 1.800 | 10.291 | 0.663 | 10.262 | 0.661 | 423.4 | 375.1 | 532.3 | 490.9 | -0.27 |
| inputiso0n_1 | A1_SLEEP_B0 | a_145_75# | n | tt_025C_1v80 | 1.370 | 10.108 | 0.651 | 10.120 | 0.652 | 409.8 | 344.0 | 524.7 | 460.9 | +0.12 |
| inputiso0n_1 | A1_SLEEP_B0 | X | p | tt_025C_1v80 | 1.800 | 29.294 | 1.887 | 29.099 | 1.874 | 196.1 | 181.2 | 310.8 | 295.4 | -0.67 |
| inputiso0n_1 | A1_SLEEP_B1 | X | n | tt_025C_1v80 | 1.800 | 14.432 | 0.930 | 14.386 | 0.927 | 275.1 | 257.3 | 389.5 | 371.5 | -0.32 |
| inputiso0n_1 | A1_SLEEP_B1 | a_59_75# | p | tt_025C_1v80 | 1.800 | 14.385 | 0.927 | 14.332 | 0.923 | 329.0 | 308.7 | 443.9 | 423.7 | -0.36 |
| isobufsrc_1 | A0_SLEEP0 | a_74_47# | n | tt_025C_1v80 | 1.800 | 10.001 | 0.644 | 9.983 | 0.643 | 370.0 | 331.4 | 474.4 | 448.2 | -0.18 |
| isobufsrc_1 | A0_SLEEP0 | X | p | tt_025C_1v80 | 1.800 | 29.866 | 1.924 | 29.683 | 1.912 | 198.4 | 182.8 | 313.3 | 297.1 | -0.61 |
| isobufsrc_1 | A0_SLEEP1 | a_74_47# | n | tt_025C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| isobufsrc_1 | A0_SLEEP1 | X | p | tt_025C_1v80 | 1.800 | 51.729 | 3.332 | 51.196 | 3.298 | 129.6 | 122.0 | 244.8 | 236.6 | -1.03 |
| isobufsrc_1 | A1_SLEEP0 | X | n | tt_025C_1v80 | 1.800 | 10.227 | 0.659 | 10.202 | 0.657 | 378.1 | 341.9 | 492.6 | 456.2 | -0.24 |
| isobufsrc_1 | A1_SLEEP0 | a_74_47# | p | tt_025C_1v80 | 1.800 | 20.789 | 1.339 | 20.667 | 1.331 | 292.0 | 277.7 | 404.8 | 392.9 | -0.59 |
| isobufsrc_1 | A1_SLEEP1 | a_74_47# | p | tt_025C_1v80 | 1.800 | 1132.500 | 72.947 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| isobufsrc_1 | A1_SLEEP1 | a_265_297# | p | tt_025C_1v80 | 1.321 | 42.747 | 2.753 | no upset below LET 200 |  | 144.4 | no upset | 264.7 | no upset | no upset |
| isobufsrc_1 | A1_SLEEP1 | X | p | tt_025C_1v80 | 1.800 | 28.032 | 1.806 | 27.839 | 1.793 | 205.0 | 188.7 | 319.7 | 303.1 | -0.69 |
| isobufsrc_4 | A0_SLEEP0 | a_419_21# | n | tt_025C_1v80 | 1.800 | 26.233 | 1.690 | 26.167 | 1.685 | 354.4 | 306.7 | 464.3 | 423.5 | -0.25 |
| isobufsrc_4 | A0_SLEEP0 | X | p | tt_025C_1v80 | 1.800 | 109.580 | 7.058 | 108.418 | 6.983 | 69.7 | 66.1 | 202.4 | 188.6 | -1.06 |
| isobufsrc_4 | A0_SLEEP1 | a_419_21# | n | tt_025C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| isobufsrc_4 | A0_SLEEP1 | X | p | tt_025C_1v80 | 1.800 | 193.936 | 12.492 | 190.508 | 12.271 | no upset | no upset | 136.8 | 131.3 | -1.77 |
| isobufsrc_4 | A1_SLEEP0 | X | n | tt_025C_1v80 | 1.800 | 33.608 | 2.165 | 33.516 | 2.159 | 234.4 | 212.5 | 350.3 | 328.0 | -0.28 |
| isobufsrc_4 | A1_SLEEP0 | a_419_21# | p | tt_025C_1v80 | 1.800 | 40.420 | 2.604 | 40.261 | 2.593 | 267.3 | 245.8 | 386.5 | 363.3 | -0.39 |
| isobufsrc_4 | A1_SLEEP1 | a_27_297# | p | tt_025C_1v80 | 1.321 | 171.084 | 11.020 | no upset below LET 200 |  | no upset | no upset | 148.2 | no upset | no upset |
| isobufsrc_4 | A1_SLEEP1 | X | p | tt_025C_1v80 | 1.800 | 98.516 | 6.346 | 97.373 | 6.272 | 82.5 | 76.0 | 207.2 | 195.0 | -1.16 |
| isobufsrc_4 | A1_SLEEP1 | a_419_21# | p | tt_025C_1v80 | 1.800 | 2782.737 | 179.242 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| clkinvkapwr_8 | A0 | Y | n | tt_025C_1v80 | 1.800 | 122.607 | 7.897 | 121.758 | 7.843 | 42.9 | 43.4 | 167.4 | 165.0 | -0.69 |
| clkinvkapwr_8 | A1 | Y | p | tt_025C_1v80 | 1.800 | 121.758 | 7.843 | 120.332 | 7.751 | 50.6 | 50.0 | 175.1 | 169.8 | -1.17 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_575_47# | n | tt_025C_1v80 | 1.392 | 8.871 | 0.571 | 8.865 | 0.571 | latched | latched | latched | latched | -0.07 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_476_47# | n | tt_025C_1v80 | 1.800 | 8.939 | 0.576 | 8.921 | 0.575 | latched | latched | latched | latched | -0.20 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_27_47# | n | tt_025C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | Q | p | tt_025C_1v80 | 1.800 | 28.826 | 1.857 | 28.611 | 1.843 | 192.2 | 178.8 | 311.2 | 294.6 | -0.75 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_193_47# | p | tt_025C_1v80 | 1.800 | 2226.719 | 143.428 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_629_21# | p | tt_025C_1v80 | 1.800 | 30.049 | 1.936 | 29.746 | 1.916 | latched | latched | latched | latched | -1.01 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | Q | n | tt_025C_1v80 | 1.800 | 14.340 | 0.924 | 14.291 | 0.921 | 274.3 | 256.9 | 388.8 | 371.1 | -0.34 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_629_21# | n | tt_025C_1v80 | 1.800 | 21.833 | 1.406 | 26.221 | 1.689 | latched | latched | latched | latched | +20.09 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_27_47# | n | tt_025C_1v80 | 1.800 | 15.818 | 1.019 | 29.358 | 1.891 | latched | latched | latched | latched | +85.60 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_560_413# | p | tt_025C_1v80 | 1.304 | 33.916 | 2.185 | no upset below LET 200 |  | latched | no upset | latched | no upset | no upset |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_476_47# | p | tt_025C_1v80 | 1.800 | 17.318 | 1.115 | 17.268 | 1.112 | latched | latched | latched | latched | -0.29 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_193_47# | p | tt_025C_1v80 | 1.800 | 2156.719 | 138.919 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_575_47# | n | tt_025C_1v80 | 1.392 | 8.871 | 0.571 | 8.865 | 0.571 | latched | latched | latched | latched | -0.07 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_476_47# | n | tt_025C_1v80 | 1.800 | 8.939 | 0.576 | 8.921 | 0.575 | latched | latched | latched | latched | -0.20 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_27_47# | n | tt_025C_1v80 | 1.800 | 11.758 | 0.757 | 11.726 | 0.755 | latched | latched | latched | latched | -0.27 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | Q | p | tt_025C_1v80 | 1.800 | 28.826 | 1.857 | 28.611 | 1.843 | 192.2 | 178.8 | 311.2 | 294.6 | -0.75 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_193_47# | p | tt_025C_1v80 | 1.800 | 22.281 | 1.435 | 23.901 | 1.540 | latched | latched | latched | latched | +7.27 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_629_21# | p | tt_025C_1v80 | 1.800 | 30.049 | 1.936 | 29.746 | 1.916 | latched | latched | latched | latched | -1.01 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | Q | n | tt_025C_1v80 | 1.800 | 14.340 | 0.924 | 14.291 | 0.921 | 274.3 | 256.9 | 388.8 | 371.1 | -0.34 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_629_21# | n | tt_025C_1v80 | 1.800 | 21.833 | 1.406 | 26.223 | 1.689 | latched | latched | latched | latched | +20.11 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_27_47# | n | tt_025C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_560_413# | p | tt_025C_1v80 | 1.304 | 33.918 | 2.185 | no upset below LET 200 |  | latched | no upset | latched | no upset | no upset |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_476_47# | p | tt_025C_1v80 | 1.800 | 17.319 | 1.116 | 17.268 | 1.112 | latched | latched | latched | latched | -0.30 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_193_47# | p | tt_025C_1v80 | 1.800 | 2891.843 | 186.270 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputiso1p_1 | A0_SLEEP0 | a_68_297# | n | tt_125C_1v80 | 1.800 | 6.932 | 0.447 | 6.917 | 0.446 | 525.1 | 463.8 | 637.1 | 579.2 | -0.22 |
| inputiso1p_1 | A0_SLEEP0 | X | p | tt_125C_1v80 | 1.800 | 26.096 | 1.681 | 25.938 | 1.671 | 221.4 | 193.1 | 339.5 | 307.9 | -0.61 |
| inputiso1p_1 | A0_SLEEP1 | X | n | tt_125C_1v80 | 1.800 | 15.300 | 0.986 | 15.248 | 0.982 | 263.3 | 245.8 | 377.8 | 359.9 | -0.34 |
| inputiso1p_1 | A0_SLEEP1 | a_150_297# | p | tt_125C_1v80 | 1.481 | 30.991 | 1.996 | no upset below LET 200 |  | 209.7 | no upset | 333.8 | no upset | no upset |
| inputiso1p_1 | A0_SLEEP1 | a_68_297# | p | tt_125C_1v80 | 1.800 | 19.670 | 1.267 | 19.580 | 1.261 | 287.3 | 263.6 | 398.6 | 378.7 | -0.46 |
| inputiso1p_1 | A1_SLEEP0 | X | n | tt_125C_1v80 | 1.800 | 15.300 | 0.986 | 15.248 | 0.982 | 263.3 | 245.8 | 377.8 | 359.9 | -0.34 |
| inputiso1p_1 | A1_SLEEP0 | a_68_297# | p | tt_125C_1v80 | 1.800 | 19.196 | 1.236 | 19.105 | 1.231 | 276.2 | 257.5 | 387.3 | 372.5 | -0.47 |
| inputiso1p_1 | A1_SLEEP1 | X | n | tt_125C_1v80 | 1.800 | 15.134 | 0.975 | 15.082 | 0.971 | 262.1 | 245.3 | 376.6 | 359.5 | -0.35 |
| inputiso1p_1 | A1_SLEEP1 | a_68_297# | p | tt_125C_1v80 | 1.800 | 33.208 | 2.139 | 32.976 | 2.124 | 205.2 | 192.3 | 317.1 | 307.6 | -0.70 |
| inputiso0n_1 | A0_SLEEP_B0 | a_59_75# | n | tt_125C_1v80 | 1.800 | 15.547 | 1.001 | 15.494 | 0.998 | 298.0 | 272.6 | 405.7 | 388.2 | -0.34 |
| inputiso0n_1 | A0_SLEEP_B0 | X | p | tt_125C_1v80 | 1.800 | 25.151 | 1.620 | 25.010 | 1.611 | 211.4 | 192.5 | 325.9 | 306.7 | -0.56 |
| inputiso0n_1 | A0_SLEEP_B1 | a_59_75# | n | tt_125C_1v80 | 1.800 | 9.712 | 0.626 | 9.686 | 0.624 | 388.1 | 353.5 | 495.7 | 468.9 | -0.27 |
| inputiso0n_1 | A0_SLEEP_B1 | X | p | tt_125C_1v80 | 1.800 | 25.781 | 1.661 | 25.635 | 1.651 | 217.3 | 193.2 | 332.0 | 307.4 | -0.57 |
| inputiso0n_1 | A1_SLEEP_B0 | a_59_75# | n | tt_125C_1v80 | 1.800 | 10.372 | 0.668 | 10.344 | 0.666 | 416.1 | 368.9 | 523.8 | 484.4 | -0.27 |
| inputiso0n_1 | A1_SLEEP_B0 | a_145_75# | n | tt_125C_1v80 | 1.483 | 10.190 | 0.656 | 10.237 | 0.659 | 401.7 | 331.9 | 516.4 | 448.9 | +0.46 |
| inputiso0n_1 | A1_SLEEP_B0 | X | p | tt_125C_1v80 | 1.800 | 25.781 | 1.661 | 25.635 | 1.651 | 217.3 | 193.2 | 332.0 | 307.4 | -0.57 |
| inputiso0n_1 | A1_SLEEP_B1 | X | n | tt_125C_1v80 | 1.800 | 15.601 | 1.005 | 15.549 | 1.002 | 265.5 | 246.3 | 380.0 | 360.5 | -0.33 |
| inputiso0n_1 | A1_SLEEP_B1 | a_59_75# | p | tt_125C_1v80 | 1.800 | 13.175 | 0.849 | 13.132 | 0.846 | 345.2 | 317.4 | 459.1 | 432.5 | -0.32 |
| isobufsrc_1 | A0_SLEEP0 | a_74_47# | n | tt_125C_1v80 | 1.800 | 10.158 | 0.654 | 10.131 | 0.653 | 362.7 | 329.0 | 467.6 | 445.2 | -0.26 |
| isobufsrc_1 | A0_SLEEP0 | X | p | tt_125C_1v80 | 1.800 | 26.323 | 1.696 | 26.184 | 1.687 | 220.1 | 195.0 | 334.9 | 309.3 | -0.53 |
| isobufsrc_1 | A0_SLEEP1 | a_74_47# | n | tt_125C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| isobufsrc_1 | A0_SLEEP1 | X | p | tt_125C_1v80 | 1.800 | 45.342 | 2.921 | 44.949 | 2.895 | 147.0 | 133.4 | 262.7 | 248.0 | -0.87 |
| isobufsrc_1 | A1_SLEEP0 | X | n | tt_125C_1v80 | 1.800 | 11.003 | 0.709 | 10.976 | 0.707 | 359.4 | 326.2 | 473.9 | 440.4 | -0.25 |
| isobufsrc_1 | A1_SLEEP0 | a_74_47# | p | tt_125C_1v80 | 1.800 | 19.155 | 1.234 | 19.058 | 1.228 | 297.0 | 278.2 | 407.9 | 393.4 | -0.51 |
| isobufsrc_1 | A1_SLEEP1 | a_74_47# | p | tt_125C_1v80 | 1.800 | 933.984 | 60.160 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| isobufsrc_1 | A1_SLEEP1 | a_265_297# | p | tt_125C_1v80 | 1.479 | 26.982 | 1.738 | no upset below LET 200 |  | 189.2 | no upset | 304.8 | no upset | no upset |
| isobufsrc_1 | A1_SLEEP1 | X | p | tt_125C_1v80 | 1.800 | 25.164 | 1.621 | 25.020 | 1.612 | 225.3 | 202.9 | 340.0 | 317.2 | -0.57 |
| isobufsrc_4 | A0_SLEEP0 | a_419_21# | n | tt_125C_1v80 | 1.800 | 27.000 | 1.739 | 26.931 | 1.735 | 343.0 | 296.5 | 452.7 | 412.8 | -0.25 |
| isobufsrc_4 | A0_SLEEP0 | X | p | tt_125C_1v80 | 1.800 | 95.459 | 6.149 | 94.604 | 6.094 | 91.2 | 79.9 | 224.7 | 199.7 | -0.90 |
| isobufsrc_4 | A0_SLEEP1 | a_419_21# | n | tt_125C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| isobufsrc_4 | A0_SLEEP1 | X | p | tt_125C_1v80 | 1.800 | 168.721 | 10.868 | 166.152 | 10.702 | no upset | no upset | 153.7 | 142.0 | -1.52 |
| isobufsrc_4 | A1_SLEEP0 | X | n | tt_125C_1v80 | 1.800 | 37.063 | 2.387 | 36.963 | 2.381 | 220.1 | 199.5 | 336.1 | 315.1 | -0.27 |
| isobufsrc_4 | A1_SLEEP0 | a_419_21# | p | tt_125C_1v80 | 1.800 | 37.424 | 2.411 | 37.295 | 2.402 | 284.9 | 255.1 | 403.5 | 372.5 | -0.35 |
| isobufsrc_4 | A1_SLEEP1 | a_27_297# | p | tt_125C_1v80 | 1.479 | 100.869 | 6.497 | no upset below LET 200 |  | 67.8 | no upset | 188.9 | no upset | no upset |
| isobufsrc_4 | A1_SLEEP1 | X | p | tt_125C_1v80 | 1.800 | 87.549 | 5.639 | 86.704 | 5.585 | 102.0 | 89.8 | 224.9 | 208.0 | -0.96 |
| isobufsrc_4 | A1_SLEEP1 | a_419_21# | p | tt_125C_1v80 | 1.800 | 2119.375 | 136.514 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| clkinvkapwr_8 | A0 | Y | n | tt_125C_1v80 | 1.800 | 134.531 | 8.665 | 133.584 | 8.604 | 30.0 | 30.7 | 158.3 | 156.0 | -0.70 |
| clkinvkapwr_8 | A1 | Y | p | tt_125C_1v80 | 1.800 | 108.799 | 7.008 | 107.695 | 6.937 | 66.5 | 61.5 | 188.4 | 179.7 | -1.01 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_575_47# | n | tt_125C_1v80 | 1.499 | 9.076 | 0.585 | 9.087 | 0.585 | latched | latched | latched | latched | +0.12 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_476_47# | n | tt_125C_1v80 | 1.800 | 9.141 | 0.589 | 9.122 | 0.588 | latched | latched | latched | latched | -0.21 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_27_47# | n | tt_125C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | Q | p | tt_125C_1v80 | 1.800 | 25.430 | 1.638 | 25.269 | 1.628 | 213.3 | 191.2 | 333.1 | 306.7 | -0.63 |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_193_47# | p | tt_125C_1v80 | 1.800 | 2515.312 | 162.017 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputisolatch_1 | D0_SLEEP_B0_Q0 | a_629_21# | p | tt_125C_1v80 | 1.800 | 26.614 | 1.714 | 26.387 | 1.700 | latched | latched | latched | latched | -0.85 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | Q | n | tt_125C_1v80 | 1.800 | 15.460 | 0.996 | 15.406 | 0.992 | 264.7 | 245.9 | 379.2 | 360.1 | -0.35 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_629_21# | n | tt_125C_1v80 | 1.800 | 24.340 | 1.568 | 29.573 | 1.905 | latched | latched | latched | latched | +21.50 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_27_47# | n | tt_125C_1v80 | 1.800 | 16.776 | 1.081 | 28.982 | 1.867 | latched | latched | latched | latched | +72.76 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_560_413# | p | tt_125C_1v80 | 1.481 | 17.830 | 1.148 | no upset below LET 200 |  | latched | no upset | latched | no upset | no upset |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_476_47# | p | tt_125C_1v80 | 1.800 | 16.086 | 1.036 | 16.044 | 1.033 | latched | latched | latched | latched | -0.27 |
| inputisolatch_1 | D0_SLEEP_B0_Q1 | a_193_47# | p | tt_125C_1v80 | 1.800 | 2216.250 | 142.754 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_575_47# | n | tt_125C_1v80 | 1.499 | 9.076 | 0.585 | 9.087 | 0.585 | latched | latched | latched | latched | +0.12 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_476_47# | n | tt_125C_1v80 | 1.800 | 9.141 | 0.589 | 9.122 | 0.588 | latched | latched | latched | latched | -0.21 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_27_47# | n | tt_125C_1v80 | 1.800 | 12.417 | 0.800 | 12.382 | 0.798 | latched | latched | latched | latched | -0.29 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | Q | p | tt_125C_1v80 | 1.800 | 25.430 | 1.638 | 25.269 | 1.628 | 213.3 | 191.2 | 333.1 | 306.7 | -0.63 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_193_47# | p | tt_125C_1v80 | 1.800 | 20.533 | 1.323 | 22.566 | 1.454 | latched | latched | latched | latched | +9.90 |
| inputisolatch_1 | D1_SLEEP_B0_Q0 | a_629_21# | p | tt_125C_1v80 | 1.800 | 26.614 | 1.714 | 26.387 | 1.700 | latched | latched | latched | latched | -0.85 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | Q | n | tt_125C_1v80 | 1.800 | 15.460 | 0.996 | 15.406 | 0.992 | 264.7 | 245.9 | 379.2 | 360.1 | -0.35 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_629_21# | n | tt_125C_1v80 | 1.800 | 24.340 | 1.568 | 29.575 | 1.905 | latched | latched | latched | latched | +21.51 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_27_47# | n | tt_125C_1v80 | 1.800 | no upset below LET 200 |  | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_560_413# | p | tt_125C_1v80 | 1.481 | 17.831 | 1.149 | no upset below LET 200 |  | latched | no upset | latched | no upset | no upset |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_476_47# | p | tt_125C_1v80 | 1.800 | 16.086 | 1.036 | 16.044 | 1.033 | latched | latched | latched | latched | -0.27 |
| inputisolatch_1 | D1_SLEEP_B0_Q1 | a_193_47# | p | tt_125C_1v80 | 1.800 | 2970.613 | 191.344 | no upset below LET 200 |  | no upset | no upset | no upset | no upset | no upset |
