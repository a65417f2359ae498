# step_convergence survey at tt_025C_1v80

Made by `python bench/step_survey.py --corner tt_025C_1v80 --loads 1 2 10 50 --models dexp bias` (2026-12-23, 1526 points simulated, 2296 from the cache, 162 s).

| case | model | load fF | setting | qcrit fC | shift % | charge ratio | width ps | fine width ps | width ratio |
|---|---|---|---|---|---|---|---|---|---|
| clkinvkapwr_8.A0.y_n | dexp | 1 | maximum step 1 ps | 120.1251 | +0.0025 | 0.10 | 7.171 | 7.189 | 0.03 |
| clkinvkapwr_8.A0.y_n | dexp | 2 | maximum step 1 ps | 122.6147 | -0.0110 | 0.44 | 7.687 | 7.701 | 0.03 |
| clkinvkapwr_8.A0.y_n | dexp | 10 | maximum step 1 ps | 139.9268 | -0.0044 | 0.17 | 10.693 | 10.685 | 0.02 |
| clkinvkapwr_8.A0.y_n | dexp | 50 | maximum step 1 ps | 204.5972 | -0.0095 | 0.38 | 18.468 | 18.398 | 0.14 |
| clkinvkapwr_8.A0.y_n | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 119.3207 | +0.0051 | 0.20 | 7.154 | 7.182 | 0.06 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 121.8494 | +0.0050 | 0.20 | 7.687 | 7.695 | 0.02 |
| clkinvkapwr_8.A0.y_n | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 139.3250 | -0.0035 | 0.14 | 10.686 | 10.686 | 0.00 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 204.1284 | -0.0084 | 0.33 | 18.455 | 18.398 | 0.11 |
| clkinvkapwr_8.A1.y_p | dexp | 1 | maximum step 1 ps | 119.1382 | +0.0026 | 0.10 | 8.228 | 8.246 | 0.04 |
| clkinvkapwr_8.A1.y_p | dexp | 2 | maximum step 1 ps | 121.7554 | +0.0010 | 0.04 | 8.744 | 8.776 | 0.06 |
| clkinvkapwr_8.A1.y_p | dexp | 10 | maximum step 1 ps | 139.9084 | -0.0017 | 0.07 | 11.856 | 11.885 | 0.06 |
| clkinvkapwr_8.A1.y_p | dexp | 50 | maximum step 1 ps | 206.5491 | -0.0077 | 0.31 | 19.803 | 19.730 | 0.15 |
| clkinvkapwr_8.A1.y_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 117.5934 | +0.0052 | 0.21 | 8.145 | 8.184 | 0.08 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 120.3467 | +0.0056 | 0.22 | 8.695 | 8.730 | 0.07 |
| clkinvkapwr_8.A1.y_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 139.0002 | -0.0009 | 0.04 | 11.837 | 11.869 | 0.06 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 205.9924 | -0.0030 | 0.12 | 19.760 | 19.730 | 0.06 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | dexp | 1 | maximum step 1 ps | 6.5906 | -0.0093 | 0.37 | 37.325 | 37.161 | 0.33 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | dexp | 2 | maximum step 1 ps | 6.8330 | -0.0089 | 0.36 | 41.375 | 41.187 | 0.37 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | dexp | 10 | maximum step 1 ps | 7.9808 | -0.0115 | 0.46 | 59.479 | 59.141 | 0.46 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | dexp | 50 | maximum step 1 ps | 13.8786 | -0.0055 | 0.22 | 33.856 | 33.776 | 0.16 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 6.5800 | -0.0046 | 0.19 | 37.242 | 37.161 | 0.16 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 6.8221 | -0.0045 | 0.18 | 41.299 | 41.204 | 0.18 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 7.9868 | -0.0038 | 0.15 | 55.682 | 55.575 | 0.15 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 97.6605 | +0.0056 | 0.22 | 24.325 | 24.408 | 0.17 |
| inputiso1p_1.A0_SLEEP0.x_p | dexp | 1 | maximum step 1 ps | 27.4756 | -0.0011 | 0.04 | 9.144 | 9.166 | 0.04 |
| inputiso1p_1.A0_SLEEP0.x_p | dexp | 2 | maximum step 1 ps | 29.6614 | -0.0026 | 0.10 | 11.202 | 11.198 | 0.01 |
| inputiso1p_1.A0_SLEEP0.x_p | dexp | 10 | maximum step 1 ps | 42.9773 | -0.0078 | 0.31 | 19.692 | 19.619 | 0.15 |
| inputiso1p_1.A0_SLEEP0.x_p | dexp | 50 | maximum step 1 ps | 91.2933 | -0.0120 | 0.48 | 37.212 | 36.988 | 0.45 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 27.2073 | +0.0011 | 0.04 | 9.123 | 9.133 | 0.02 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 29.4608 | +0.0000 | 0.00 | 11.173 | 11.181 | 0.02 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 42.8638 | -0.0028 | 0.11 | 19.651 | 19.614 | 0.07 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 91.1572 | -0.0054 | 0.21 | 37.083 | 36.990 | 0.19 |
| inputiso1p_1.A0_SLEEP1.x_n | dexp | 1 | maximum step 1 ps | 12.5194 | -0.0049 | 0.20 | 12.177 | 12.141 | 0.07 |
| inputiso1p_1.A0_SLEEP1.x_n | dexp | 2 | maximum step 1 ps | 14.1875 | -0.0070 | 0.28 | 14.723 | 14.682 | 0.08 |
| inputiso1p_1.A0_SLEEP1.x_n | dexp | 10 | maximum step 1 ps | 24.8996 | -0.0116 | 0.47 | 26.425 | 26.274 | 0.30 |
| inputiso1p_1.A0_SLEEP1.x_n | dexp | 50 | maximum step 1 ps | 67.3853 | -0.0136 | 0.54 | 52.864 | 52.507 | 0.54 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 12.4751 | -0.0055 | 0.22 | 12.156 | 12.136 | 0.04 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 14.1468 | -0.0081 | 0.32 | 14.726 | 14.677 | 0.10 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 24.8576 | -0.0055 | 0.22 | 26.346 | 26.272 | 0.15 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 67.2986 | -0.0045 | 0.18 | 52.628 | 52.505 | 0.19 |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | dexp | 1 | maximum step 1 ps | 775.0977 | -0.2337 | 9.35 | 31.103 | 27.588 | 7.03 |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | dexp | 2 | maximum step 1 ps | 914.8633 | -0.8038 | 32.15 | 43.092 | 30.351 | 25.48 |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | dexp | 10 | maximum step 1 ps | 1846.3086 | -0.1544 | 6.18 | 52.003 | 47.570 | 7.46 |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | dexp | 50 | maximum step 1 ps | inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp at 50 fF: no upset at the setting 1e-12/None/0.0 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 1 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 10 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | dexp | 1 | maximum step 1 ps | 20.3758 | -0.0007 | 0.03 | 24.707 | 24.703 | 0.01 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | dexp | 2 | maximum step 1 ps | 21.0699 | -0.0014 | 0.06 | 26.499 | 26.498 | 0.00 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | dexp | 10 | maximum step 1 ps | 24.4009 | -0.0006 | 0.03 | 36.735 | 36.730 | 0.01 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | dexp | 50 | maximum step 1 ps | 35.4929 | +0.0034 | 0.14 | 28.572 | 28.623 | 0.10 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 20.2716 | +0.0030 | 0.12 | 24.652 | 24.687 | 0.07 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 20.9636 | +0.0022 | 0.09 | 26.441 | 26.479 | 0.07 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 24.3080 | +0.0013 | 0.05 | 35.476 | 35.498 | 0.04 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 89.7125 | +0.0095 | 0.38 | 20.359 | 20.482 | 0.25 |
| inputiso1p_1.A1_SLEEP0.x_n | dexp | 1 | maximum step 1 ps | 12.5193 | -0.0043 | 0.17 | 12.175 | 12.139 | 0.07 |
| inputiso1p_1.A1_SLEEP0.x_n | dexp | 2 | maximum step 1 ps | 14.1874 | -0.0070 | 0.28 | 14.721 | 14.679 | 0.08 |
| inputiso1p_1.A1_SLEEP0.x_n | dexp | 10 | maximum step 1 ps | 24.8996 | -0.0116 | 0.47 | 26.426 | 26.275 | 0.30 |
| inputiso1p_1.A1_SLEEP0.x_n | dexp | 50 | maximum step 1 ps | 67.3853 | -0.0136 | 0.54 | 52.865 | 52.507 | 0.54 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 12.4751 | -0.0061 | 0.24 | 12.157 | 12.138 | 0.04 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 14.1468 | -0.0081 | 0.32 | 14.728 | 14.679 | 0.10 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 24.8576 | -0.0055 | 0.22 | 26.347 | 26.272 | 0.15 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 67.2986 | -0.0045 | 0.18 | 52.629 | 52.505 | 0.19 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | dexp | 1 | maximum step 1 ps | 20.2664 | -0.0015 | 0.06 | 25.481 | 25.475 | 0.01 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | dexp | 2 | maximum step 1 ps | 20.8597 | -0.0015 | 0.06 | 28.363 | 28.356 | 0.01 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | dexp | 10 | maximum step 1 ps | 23.5713 | -0.0006 | 0.03 | 38.005 | 38.002 | 0.00 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | dexp | 50 | maximum step 1 ps | 36.4963 | +0.0033 | 0.13 | 27.619 | 27.677 | 0.12 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 20.1624 | +0.0015 | 0.06 | 25.428 | 25.460 | 0.06 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 20.7535 | +0.0015 | 0.06 | 28.304 | 28.341 | 0.07 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 23.5432 | +0.0026 | 0.10 | 33.362 | 33.418 | 0.11 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 93.5437 | +0.0098 | 0.39 | 20.574 | 20.692 | 0.24 |
| inputiso1p_1.A1_SLEEP1.x_n | dexp | 1 | maximum step 1 ps | 12.3675 | -0.0068 | 0.27 | 11.908 | 11.895 | 0.03 |
| inputiso1p_1.A1_SLEEP1.x_n | dexp | 2 | maximum step 1 ps | 14.0702 | -0.0070 | 0.28 | 14.569 | 14.531 | 0.08 |
| inputiso1p_1.A1_SLEEP1.x_n | dexp | 10 | maximum step 1 ps | 24.8373 | -0.0123 | 0.49 | 26.384 | 26.237 | 0.29 |
| inputiso1p_1.A1_SLEEP1.x_n | dexp | 50 | maximum step 1 ps | 67.3431 | -0.0136 | 0.54 | 52.845 | 52.489 | 0.54 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 12.3220 | -0.0068 | 0.27 | 11.922 | 11.896 | 0.05 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 14.0291 | -0.0054 | 0.22 | 14.570 | 14.529 | 0.08 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 24.7954 | -0.0055 | 0.22 | 26.308 | 26.231 | 0.15 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 67.2565 | -0.0045 | 0.18 | 52.607 | 52.485 | 0.19 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | dexp | 1 | maximum step 1 ps | 35.3952 | +0.0017 | 0.07 | 21.472 | 21.503 | 0.06 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | dexp | 2 | maximum step 1 ps | 36.3937 | +0.0025 | 0.10 | 23.925 | 23.958 | 0.07 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | dexp | 10 | maximum step 1 ps | 41.0242 | +0.0052 | 0.21 | 32.134 | 32.221 | 0.17 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | dexp | 50 | maximum step 1 ps | 72.4066 | +0.0110 | 0.44 | 23.347 | 23.463 | 0.23 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 35.1083 | +0.0026 | 0.10 | 21.436 | 21.470 | 0.07 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 36.1032 | +0.0017 | 0.07 | 23.887 | 23.917 | 0.06 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 42.1185 | -0.0014 | 0.06 | 21.132 | 21.123 | 0.02 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 197.9834 | +0.0136 | 0.54 | 16.771 | 16.904 | 0.27 |
