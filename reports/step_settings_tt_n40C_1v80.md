# step_convergence survey at tt_n40C_1v80

Made by `python bench/step_survey.py --corner tt_n40C_1v80 --loads 2 50 --models bias --window bias=0.25:5,0.1:10,0.2:10,0.1:20` (2026-12-23, 0 points simulated, 4736 from the cache, 1 s).

| case | model | load fF | setting | qcrit fC | shift % | charge ratio | width ps | fine width ps | width ratio |
|---|---|---|---|---|---|---|---|---|---|
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 112.3755 | +0.0038 | 0.15 | 8.124 | 8.144 | 0.04 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 193.4131 | -0.0069 | 0.28 | 19.460 | 19.405 | 0.11 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 112.3669 | -0.0978 | 3.91 | 8.486 | 8.140 | 0.69 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 193.4106 | -0.0234 | 0.93 | 19.621 | 19.407 | 0.43 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 112.3718 | -0.0364 | 1.46 | 8.281 | 8.141 | 0.28 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 193.4119 | -0.0164 | 0.66 | 19.552 | 19.406 | 0.29 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 112.3712 | -0.0342 | 1.37 | 8.250 | 8.140 | 0.22 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 193.4119 | -0.0151 | 0.61 | 19.548 | 19.407 | 0.28 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 112.3761 | -0.0011 | 0.04 | 8.145 | 8.145 | 0.00 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 193.4131 | -0.0088 | 0.35 | 19.475 | 19.404 | 0.14 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 131.0059 | +0.0047 | 0.19 | 8.629 | 8.641 | 0.02 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 219.6265 | -0.0022 | 0.09 | 19.336 | 19.319 | 0.03 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 130.9998 | -0.0447 | 1.79 | 8.791 | 8.639 | 0.30 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 219.6216 | -0.0289 | 1.16 | 19.601 | 19.320 | 0.56 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 131.0034 | -0.0149 | 0.60 | 8.680 | 8.637 | 0.09 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 219.6240 | -0.0161 | 0.64 | 19.457 | 19.318 | 0.28 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 131.0046 | -0.0028 | 0.11 | 8.651 | 8.642 | 0.02 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 219.6240 | -0.0145 | 0.58 | 19.448 | 19.319 | 0.26 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 131.0046 | +0.0019 | 0.07 | 8.638 | 8.638 | 0.00 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 219.6265 | -0.0050 | 0.20 | 19.355 | 19.320 | 0.07 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 6.8031 | -0.0056 | 0.22 | 51.153 | 51.055 | 0.15 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 135.3162 | +0.0054 | 0.22 | 29.306 | 29.414 | 0.22 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 6.8030 | -0.0123 | 0.49 | 51.332 | 51.045 | 0.45 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 135.3149 | +0.0027 | 0.11 | 29.342 | 29.404 | 0.12 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 6.8030 | -0.0101 | 0.40 | 51.271 | 51.034 | 0.37 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 135.3162 | +0.0054 | 0.22 | 29.321 | 29.407 | 0.17 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 6.8030 | -0.0090 | 0.36 | 51.265 | 51.037 | 0.36 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 135.3162 | +0.0054 | 0.22 | 29.327 | 29.412 | 0.17 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 6.8031 | -0.0067 | 0.27 | 51.184 | 51.052 | 0.21 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 135.3162 | +0.0054 | 0.22 | 29.304 | 29.406 | 0.20 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 32.2589 | +0.0000 | 0.00 | 11.018 | 11.017 | 0.00 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 95.4840 | -0.0051 | 0.20 | 35.868 | 35.792 | 0.15 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 32.2571 | -0.0454 | 1.82 | 11.249 | 11.019 | 0.46 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 95.4834 | -0.0121 | 0.49 | 35.992 | 35.794 | 0.39 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 32.2580 | -0.0132 | 0.53 | 11.070 | 11.016 | 0.11 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 95.4834 | -0.0096 | 0.38 | 35.971 | 35.788 | 0.37 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 32.2586 | -0.0199 | 0.79 | 11.106 | 11.020 | 0.17 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 95.4834 | -0.0096 | 0.38 | 35.948 | 35.789 | 0.32 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 32.2586 | +0.0000 | 0.00 | 11.021 | 11.019 | 0.01 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 95.4840 | -0.0064 | 0.26 | 35.895 | 35.793 | 0.20 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 13.2521 | -0.0075 | 0.30 | 15.477 | 15.436 | 0.08 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 65.8875 | -0.0046 | 0.19 | 55.258 | 55.133 | 0.18 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 13.2517 | -0.0340 | 1.36 | 15.677 | 15.437 | 0.48 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 65.8875 | -0.0074 | 0.30 | 55.340 | 55.143 | 0.29 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 13.2520 | -0.0219 | 0.88 | 15.586 | 15.440 | 0.29 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 65.8875 | -0.0065 | 0.26 | 55.334 | 55.134 | 0.29 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 13.2519 | -0.0190 | 0.76 | 15.583 | 15.433 | 0.30 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 65.8875 | -0.0065 | 0.26 | 55.322 | 55.138 | 0.27 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 13.2521 | -0.0092 | 0.37 | 15.485 | 15.437 | 0.10 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 65.8875 | -0.0056 | 0.22 | 55.285 | 55.130 | 0.22 |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 1e-12/2.5e-13/5e-12 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 1e-12/2.5e-13/5e-12 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 1e-12/1e-13/1e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 1e-12/1e-13/1e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 1e-12/2e-13/1e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 1e-12/2e-13/1e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 1e-12/1e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 1e-12/1e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 22.2563 | +0.0034 | 0.14 | 29.882 | 29.942 | 0.12 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 82.2260 | +0.0096 | 0.39 | 22.239 | 22.365 | 0.25 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 22.2556 | -0.0295 | 1.18 | 30.324 | 29.939 | 0.77 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 82.2272 | +0.0186 | 0.74 | 22.149 | 22.368 | 0.44 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 22.2562 | -0.0096 | 0.38 | 30.045 | 29.946 | 0.20 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 82.2266 | +0.0096 | 0.39 | 22.227 | 22.366 | 0.28 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 22.2562 | -0.0082 | 0.33 | 30.038 | 29.946 | 0.19 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 82.2260 | +0.0119 | 0.48 | 22.232 | 22.362 | 0.26 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 22.2563 | +0.0007 | 0.03 | 29.916 | 29.948 | 0.06 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 82.2266 | +0.0089 | 0.36 | 22.244 | 22.367 | 0.25 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 13.2521 | -0.0081 | 0.32 | 15.478 | 15.437 | 0.08 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 65.8875 | -0.0046 | 0.19 | 55.259 | 55.133 | 0.18 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 13.2516 | -0.0334 | 1.34 | 15.674 | 15.434 | 0.48 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 65.8875 | -0.0074 | 0.30 | 55.340 | 55.143 | 0.29 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 13.2519 | -0.0213 | 0.85 | 15.583 | 15.437 | 0.29 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 65.8875 | -0.0065 | 0.26 | 55.334 | 55.134 | 0.29 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 13.2519 | -0.0190 | 0.76 | 15.584 | 15.435 | 0.30 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 65.8875 | -0.0065 | 0.26 | 55.323 | 55.138 | 0.27 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 13.2520 | -0.0086 | 0.35 | 15.482 | 15.434 | 0.10 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 65.8875 | -0.0056 | 0.22 | 55.285 | 55.130 | 0.22 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 22.1526 | +0.0021 | 0.08 | 31.499 | 31.549 | 0.10 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 85.3223 | +0.0086 | 0.34 | 22.671 | 22.803 | 0.26 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 22.1518 | -0.0317 | 1.27 | 31.979 | 31.545 | 0.87 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 85.3223 | +0.0165 | 0.66 | 22.583 | 22.795 | 0.42 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 22.1523 | -0.0090 | 0.36 | 31.658 | 31.543 | 0.23 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 85.3223 | +0.0093 | 0.37 | 22.671 | 22.796 | 0.25 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 22.1523 | -0.0083 | 0.33 | 31.639 | 31.542 | 0.19 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 85.3223 | +0.0100 | 0.40 | 22.665 | 22.801 | 0.27 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 22.1524 | +0.0000 | 0.00 | 31.528 | 31.543 | 0.03 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 85.3223 | +0.0086 | 0.34 | 22.672 | 22.798 | 0.25 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 13.1633 | -0.0075 | 0.30 | 15.368 | 15.324 | 0.09 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 65.8539 | -0.0046 | 0.19 | 55.260 | 55.136 | 0.18 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 13.1628 | -0.0342 | 1.37 | 15.565 | 15.322 | 0.49 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 65.8533 | -0.0065 | 0.26 | 55.317 | 55.120 | 0.29 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 13.1630 | -0.0191 | 0.77 | 15.471 | 15.326 | 0.29 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 65.8539 | -0.0074 | 0.30 | 55.335 | 55.138 | 0.29 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 13.1631 | -0.0226 | 0.90 | 15.479 | 15.325 | 0.31 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 65.8533 | -0.0065 | 0.26 | 55.298 | 55.115 | 0.26 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 13.1632 | -0.0075 | 0.30 | 15.376 | 15.325 | 0.10 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 65.8539 | -0.0056 | 0.22 | 55.286 | 55.134 | 0.22 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 38.7320 | +0.0032 | 0.13 | 26.273 | 26.303 | 0.06 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 179.1211 | +0.0129 | 0.52 | 18.277 | 18.407 | 0.26 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 38.7308 | -0.0260 | 1.04 | 26.635 | 26.297 | 0.68 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 179.1223 | +0.0143 | 0.57 | 18.261 | 18.412 | 0.30 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 38.7314 | -0.0047 | 0.19 | 26.349 | 26.303 | 0.09 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 179.1235 | +0.0136 | 0.55 | 18.278 | 18.412 | 0.27 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 38.7314 | -0.0032 | 0.13 | 26.324 | 26.295 | 0.06 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 179.1223 | +0.0116 | 0.46 | 18.276 | 18.412 | 0.27 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 38.7317 | +0.0008 | 0.03 | 26.300 | 26.302 | 0.00 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 179.1235 | +0.0116 | 0.46 | 18.289 | 18.412 | 0.25 |
