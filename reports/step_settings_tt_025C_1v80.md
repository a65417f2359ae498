# step_convergence survey at tt_025C_1v80

Made by `python bench/step_survey.py --corner tt_025C_1v80 --loads 2 50 --models bias --plain bias=1,0.5,0.25 --window bias=0.25:5,0.1:10,0.2:10,0.1:20` (2026-12-23, 1 points simulated, 7140 from the cache, 3 s).

| case | model | load fF | setting | qcrit fC | shift % | charge ratio | width ps | fine width ps | width ratio |
|---|---|---|---|---|---|---|---|---|---|
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 121.8494 | +0.0050 | 0.20 | 7.687 | 7.695 | 0.02 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 204.1284 | -0.0084 | 0.33 | 18.455 | 18.398 | 0.11 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps | 121.8420 | -0.0691 | 2.77 | 7.986 | 7.691 | 0.59 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps | 204.1223 | -0.0640 | 2.56 | 18.979 | 18.394 | 1.17 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 0.5 ps | 121.8457 | -0.0135 | 0.54 | 7.749 | 7.693 | 0.11 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 0.5 ps | 204.1272 | -0.0126 | 0.50 | 18.508 | 18.398 | 0.22 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 0.25 ps | 121.8469 | -0.0040 | 0.16 | 7.706 | 7.694 | 0.02 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 0.25 ps | clkinvkapwr_8.A0.y_n.bias at 50 fF: ngspice failed at 5 fC (ngspice log: doAnalyses: TRAN:  Timestep too small; time = 3.29643e-21, timestep = 7.8125e-26: trouble with node "vin_a#branch" | tran simulation(s) aborted (run folder /tmp/exp15/sbuild6/run/f5c95ba7236c-fe2e1ad3)) at the setting 6.25e-14/None/2e-11 (s) | | | | | |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 121.8396 | -0.1062 | 4.25 | 8.034 | 7.693 | 0.68 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 204.1235 | -0.0239 | 0.96 | 18.600 | 18.393 | 0.41 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 121.8451 | -0.0396 | 1.58 | 7.856 | 7.692 | 0.33 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 204.1260 | -0.0179 | 0.72 | 18.547 | 18.395 | 0.30 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 121.8451 | -0.0441 | 1.76 | 7.812 | 7.692 | 0.24 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 204.1260 | -0.0155 | 0.62 | 18.539 | 18.397 | 0.28 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 121.8506 | +0.0005 | 0.02 | 7.709 | 7.696 | 0.03 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 204.1284 | -0.0102 | 0.41 | 18.469 | 18.394 | 0.15 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 120.3467 | +0.0056 | 0.22 | 8.695 | 8.730 | 0.07 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 205.9924 | -0.0030 | 0.12 | 19.760 | 19.730 | 0.06 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps | 120.3430 | -0.0152 | 0.61 | 8.772 | 8.731 | 0.08 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps | 205.9875 | -0.0587 | 2.35 | 20.294 | 19.729 | 1.13 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 0.5 ps | 120.3448 | -0.0076 | 0.30 | 8.753 | 8.731 | 0.04 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 0.5 ps | 205.9912 | -0.0107 | 0.43 | 19.836 | 19.728 | 0.22 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 0.25 ps | 120.3448 | -0.0015 | 0.06 | 8.738 | 8.730 | 0.02 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 0.25 ps | 205.9924 | -0.0024 | 0.09 | 19.752 | 19.730 | 0.04 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 120.3394 | -0.0543 | 2.17 | 8.931 | 8.726 | 0.41 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 205.9875 | -0.0261 | 1.04 | 19.985 | 19.728 | 0.52 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 120.3442 | -0.0056 | 0.22 | 8.746 | 8.728 | 0.04 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 205.9900 | -0.0178 | 0.71 | 19.896 | 19.729 | 0.34 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 120.3442 | -0.0137 | 0.55 | 8.767 | 8.726 | 0.08 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 205.9900 | -0.0166 | 0.66 | 19.873 | 19.730 | 0.29 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 120.3461 | +0.0015 | 0.06 | 8.711 | 8.731 | 0.04 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 205.9924 | -0.0053 | 0.21 | 19.782 | 19.731 | 0.10 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 6.8221 | -0.0045 | 0.18 | 41.299 | 41.204 | 0.18 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 97.6605 | +0.0056 | 0.22 | 24.325 | 24.408 | 0.17 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps | 6.8219 | -0.0705 | 2.82 | 42.651 | 41.188 | 2.84 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps | 97.6532 | -0.1825 | 7.30 | 26.662 | 24.402 | 4.52 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 0.5 ps | 6.8221 | -0.0134 | 0.54 | 41.484 | 41.188 | 0.57 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 0.5 ps | 97.6593 | -0.0344 | 1.37 | 24.827 | 24.401 | 0.85 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 0.25 ps | 6.8221 | -0.0034 | 0.13 | 41.259 | 41.202 | 0.11 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 0.25 ps | 97.6617 | -0.0087 | 0.35 | 24.510 | 24.402 | 0.22 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 6.8221 | -0.0112 | 0.45 | 41.442 | 41.196 | 0.48 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 97.6599 | +0.0012 | 0.05 | 24.372 | 24.405 | 0.07 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 6.8221 | -0.0101 | 0.40 | 41.391 | 41.186 | 0.40 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 97.6605 | +0.0062 | 0.25 | 24.325 | 24.402 | 0.15 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 6.8221 | -0.0089 | 0.36 | 41.384 | 41.189 | 0.38 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 97.6605 | +0.0050 | 0.20 | 24.328 | 24.407 | 0.16 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 6.8221 | -0.0056 | 0.22 | 41.325 | 41.203 | 0.24 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 97.6611 | +0.0056 | 0.22 | 24.329 | 24.408 | 0.16 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 29.4608 | +0.0000 | 0.00 | 11.173 | 11.181 | 0.02 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 91.1572 | -0.0054 | 0.21 | 37.083 | 36.990 | 0.19 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps | 29.4585 | -0.0394 | 1.57 | 11.372 | 11.179 | 0.39 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps | 91.1548 | -0.0737 | 2.95 | 38.353 | 36.994 | 2.72 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 0.5 ps | 29.4589 | -0.0088 | 0.35 | 11.221 | 11.180 | 0.08 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 0.5 ps | 91.1572 | -0.0154 | 0.62 | 37.272 | 36.988 | 0.57 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 0.25 ps | 29.4592 | -0.0026 | 0.10 | 11.194 | 11.183 | 0.02 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 0.25 ps | 91.1584 | -0.0040 | 0.16 | 37.069 | 36.992 | 0.15 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 29.4588 | -0.0554 | 2.22 | 11.480 | 11.181 | 0.60 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 91.1566 | -0.0107 | 0.43 | 37.182 | 36.990 | 0.38 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 29.4595 | -0.0161 | 0.64 | 11.244 | 11.179 | 0.13 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 91.1566 | -0.0087 | 0.35 | 37.150 | 36.984 | 0.33 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 29.4601 | -0.0207 | 0.83 | 11.275 | 11.180 | 0.19 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 91.1566 | -0.0087 | 0.35 | 37.146 | 36.986 | 0.32 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 29.4600 | +0.0026 | 0.10 | 11.161 | 11.180 | 0.04 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 91.1572 | -0.0067 | 0.27 | 37.107 | 36.992 | 0.23 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 14.1468 | -0.0081 | 0.32 | 14.726 | 14.677 | 0.10 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 67.2986 | -0.0045 | 0.18 | 52.628 | 52.505 | 0.19 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps | 14.1464 | -0.0572 | 2.29 | 15.091 | 14.676 | 0.83 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps | 67.2968 | -0.0780 | 3.12 | 54.540 | 52.509 | 3.10 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 0.5 ps | 14.1467 | -0.0119 | 0.47 | 14.760 | 14.678 | 0.16 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 0.5 ps | 67.2986 | -0.0154 | 0.62 | 52.924 | 52.509 | 0.63 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 0.25 ps | 14.1468 | -0.0027 | 0.11 | 14.696 | 14.679 | 0.03 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 0.25 ps | 67.2992 | -0.0036 | 0.15 | 52.606 | 52.517 | 0.14 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 14.1464 | -0.0351 | 1.40 | 14.926 | 14.678 | 0.50 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 67.2986 | -0.0073 | 0.29 | 52.704 | 52.513 | 0.29 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 14.1467 | -0.0205 | 0.82 | 14.829 | 14.678 | 0.30 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 67.2986 | -0.0073 | 0.29 | 52.694 | 52.505 | 0.29 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 14.1466 | -0.0237 | 0.95 | 14.828 | 14.676 | 0.31 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 67.2986 | -0.0073 | 0.29 | 52.684 | 52.509 | 0.27 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 14.1468 | -0.0097 | 0.39 | 14.738 | 14.675 | 0.13 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 67.2986 | -0.0054 | 0.22 | 52.654 | 52.501 | 0.23 |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 1 ps | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 1e-12/None/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 1 ps | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 1e-12/None/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 0.5 ps | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 5e-13/None/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 0.5 ps | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 5e-13/None/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 0.25 ps | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 2.5e-13/None/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 0.25 ps | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 2.5e-13/None/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 1e-12/2.5e-13/5e-12 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 1e-12/2.5e-13/5e-12 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 1e-12/1e-13/1e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 1e-12/1e-13/1e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 1e-12/2e-13/1e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 1e-12/2e-13/1e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 1e-12/1e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 1e-12/1e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 20.9636 | +0.0022 | 0.09 | 26.441 | 26.479 | 0.07 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 89.7125 | +0.0095 | 0.38 | 20.359 | 20.482 | 0.25 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps | 20.9631 | -0.0306 | 1.22 | 26.826 | 26.472 | 0.71 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps | 89.7144 | -0.0422 | 1.69 | 20.901 | 20.480 | 0.84 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 0.5 ps | 20.9634 | -0.0058 | 0.23 | 26.539 | 26.471 | 0.13 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 0.5 ps | 89.7137 | +0.0027 | 0.11 | 20.460 | 20.485 | 0.05 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 0.25 ps | 20.9634 | -0.0015 | 0.06 | 26.490 | 26.471 | 0.04 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 0.25 ps | 89.7131 | +0.0014 | 0.05 | 20.467 | 20.486 | 0.04 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 20.9627 | -0.0342 | 1.37 | 26.866 | 26.471 | 0.79 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 89.7131 | +0.0170 | 0.68 | 20.286 | 20.479 | 0.39 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 20.9633 | -0.0087 | 0.35 | 26.557 | 26.476 | 0.16 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 89.7137 | +0.0109 | 0.44 | 20.374 | 20.486 | 0.22 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 20.9633 | -0.0066 | 0.26 | 26.542 | 26.477 | 0.13 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 89.7131 | +0.0095 | 0.38 | 20.367 | 20.484 | 0.24 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 20.9636 | -0.0007 | 0.03 | 26.470 | 26.478 | 0.02 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 89.7131 | +0.0095 | 0.38 | 20.367 | 20.481 | 0.23 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 14.1468 | -0.0081 | 0.32 | 14.728 | 14.679 | 0.10 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 67.2986 | -0.0045 | 0.18 | 52.629 | 52.505 | 0.19 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps | 14.1464 | -0.0572 | 2.29 | 15.093 | 14.677 | 0.83 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps | 67.2968 | -0.0780 | 3.12 | 54.541 | 52.509 | 3.10 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 0.5 ps | 14.1467 | -0.0113 | 0.45 | 14.758 | 14.676 | 0.16 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 0.5 ps | 67.2986 | -0.0154 | 0.62 | 52.925 | 52.509 | 0.63 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 0.25 ps | 14.1467 | -0.0022 | 0.09 | 14.693 | 14.677 | 0.03 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 0.25 ps | 67.2992 | -0.0036 | 0.15 | 52.606 | 52.517 | 0.14 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 14.1463 | -0.0345 | 1.38 | 14.923 | 14.675 | 0.50 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 67.2986 | -0.0073 | 0.29 | 52.705 | 52.514 | 0.29 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 14.1467 | -0.0210 | 0.84 | 14.830 | 14.679 | 0.30 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 67.2986 | -0.0073 | 0.29 | 52.694 | 52.505 | 0.29 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 14.1466 | -0.0237 | 0.95 | 14.830 | 14.677 | 0.31 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 67.2986 | -0.0073 | 0.29 | 52.684 | 52.509 | 0.27 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 14.1468 | -0.0097 | 0.39 | 14.739 | 14.677 | 0.13 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 67.2986 | -0.0054 | 0.22 | 52.655 | 52.502 | 0.23 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 20.7535 | +0.0015 | 0.06 | 28.304 | 28.341 | 0.07 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 93.5437 | +0.0098 | 0.39 | 20.574 | 20.692 | 0.24 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps | 20.7530 | -0.0316 | 1.26 | 28.726 | 28.335 | 0.78 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps | 93.5449 | -0.0620 | 2.48 | 21.249 | 20.696 | 1.10 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 0.5 ps | 20.7535 | -0.0066 | 0.26 | 28.421 | 28.337 | 0.17 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 0.5 ps | 93.5449 | -0.0033 | 0.13 | 20.722 | 20.698 | 0.05 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 0.25 ps | 20.7535 | -0.0022 | 0.09 | 28.365 | 28.342 | 0.05 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 0.25 ps | 93.5443 | +0.0007 | 0.03 | 20.690 | 20.697 | 0.01 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 20.7526 | -0.0360 | 1.44 | 28.796 | 28.333 | 0.93 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 93.5443 | +0.0150 | 0.60 | 20.518 | 20.693 | 0.35 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 20.7532 | -0.0096 | 0.38 | 28.442 | 28.339 | 0.20 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 93.5449 | +0.0091 | 0.37 | 20.581 | 20.697 | 0.23 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 20.7532 | -0.0074 | 0.29 | 28.426 | 28.339 | 0.17 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 93.5443 | +0.0104 | 0.42 | 20.573 | 20.697 | 0.25 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 20.7535 | -0.0015 | 0.06 | 28.338 | 28.339 | 0.00 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 93.5449 | +0.0085 | 0.34 | 20.585 | 20.698 | 0.23 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 14.0291 | -0.0054 | 0.22 | 14.570 | 14.529 | 0.08 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 67.2565 | -0.0045 | 0.18 | 52.607 | 52.485 | 0.19 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps | 14.0285 | -0.0609 | 2.44 | 14.950 | 14.531 | 0.84 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps | 67.2546 | -0.0780 | 3.12 | 54.522 | 52.491 | 3.09 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 0.5 ps | 14.0287 | -0.0109 | 0.44 | 14.614 | 14.529 | 0.17 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 0.5 ps | 67.2565 | -0.0154 | 0.62 | 52.906 | 52.490 | 0.63 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 0.25 ps | 14.0289 | -0.0033 | 0.13 | 14.555 | 14.532 | 0.05 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 0.25 ps | 67.2571 | -0.0036 | 0.15 | 52.588 | 52.493 | 0.15 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 14.0285 | -0.0326 | 1.31 | 14.767 | 14.530 | 0.47 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 67.2565 | -0.0073 | 0.29 | 52.686 | 52.495 | 0.29 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 14.0286 | -0.0239 | 0.96 | 14.682 | 14.526 | 0.31 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 67.2565 | -0.0073 | 0.29 | 52.674 | 52.487 | 0.28 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 14.0288 | -0.0239 | 0.96 | 14.697 | 14.530 | 0.33 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 67.2565 | -0.0064 | 0.25 | 52.665 | 52.490 | 0.27 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 14.0290 | -0.0071 | 0.28 | 14.576 | 14.531 | 0.09 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 67.2565 | -0.0054 | 0.22 | 52.633 | 52.483 | 0.23 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 36.1032 | +0.0017 | 0.07 | 23.887 | 23.917 | 0.06 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 197.9834 | +0.0136 | 0.54 | 16.771 | 16.904 | 0.27 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps | 36.1023 | -0.0076 | 0.30 | 23.980 | 23.913 | 0.13 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps | 197.9883 | -0.1622 | 6.49 | 18.302 | 16.902 | 2.80 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 0.5 ps | 36.1023 | -0.0017 | 0.07 | 23.925 | 23.912 | 0.03 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 0.5 ps | 197.9858 | -0.0037 | 0.15 | 16.923 | 16.908 | 0.03 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 0.25 ps | 36.1029 | -0.0017 | 0.07 | 23.933 | 23.916 | 0.04 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 0.25 ps | 197.9846 | +0.0018 | 0.07 | 16.886 | 16.904 | 0.04 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 36.1017 | -0.0313 | 1.25 | 24.253 | 23.912 | 0.68 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 197.9834 | +0.0160 | 0.64 | 16.752 | 16.902 | 0.30 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 36.1026 | -0.0042 | 0.17 | 23.958 | 23.911 | 0.10 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 197.9846 | +0.0117 | 0.47 | 16.787 | 16.901 | 0.23 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 36.1026 | -0.0042 | 0.17 | 23.960 | 23.908 | 0.10 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 197.9834 | +0.0136 | 0.54 | 16.786 | 16.901 | 0.23 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 36.1029 | +0.0000 | 0.00 | 23.904 | 23.910 | 0.01 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 197.9846 | +0.0123 | 0.49 | 16.778 | 16.901 | 0.25 |
