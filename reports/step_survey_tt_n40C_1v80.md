# step_convergence survey at tt_n40C_1v80

Made by `python bench/step_survey.py --corner tt_n40C_1v80 --loads 1 2 10 50 --models dexp bias` (2026-12-23, 1836 points simulated, 1874 from the cache, 226 s).

| case | model | load fF | setting | qcrit fC | shift % | charge ratio | width ps | fine width ps | width ratio |
|---|---|---|---|---|---|---|---|---|---|
| clkinvkapwr_8.A0.y_n | dexp | 1 | maximum step 1 ps | 110.5975 | +0.0050 | 0.20 | 7.619 | 7.605 | 0.03 |
| clkinvkapwr_8.A0.y_n | dexp | 2 | maximum step 1 ps | 113.0725 | -0.0092 | 0.37 | 8.128 | 8.146 | 0.04 |
| clkinvkapwr_8.A0.y_n | dexp | 10 | maximum step 1 ps | 130.1978 | -0.0066 | 0.26 | 11.323 | 11.310 | 0.03 |
| clkinvkapwr_8.A0.y_n | dexp | 50 | maximum step 1 ps | 193.8562 | -0.0094 | 0.38 | 19.485 | 19.409 | 0.15 |
| clkinvkapwr_8.A0.y_n | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 109.8663 | +0.0061 | 0.24 | 7.575 | 7.601 | 0.05 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 112.3755 | +0.0038 | 0.15 | 8.124 | 8.144 | 0.04 |
| clkinvkapwr_8.A0.y_n | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 129.6423 | -0.0066 | 0.26 | 11.320 | 11.308 | 0.02 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 193.4131 | -0.0069 | 0.28 | 19.460 | 19.405 | 0.11 |
| clkinvkapwr_8.A1.y_p | dexp | 1 | maximum step 1 ps | 130.0232 | +0.0047 | 0.19 | 8.137 | 8.176 | 0.08 |
| clkinvkapwr_8.A1.y_p | dexp | 2 | maximum step 1 ps | 132.7441 | +0.0037 | 0.15 | 8.663 | 8.698 | 0.07 |
| clkinvkapwr_8.A1.y_p | dexp | 10 | maximum step 1 ps | 151.5735 | +0.0000 | 0.00 | 11.696 | 11.731 | 0.07 |
| clkinvkapwr_8.A1.y_p | dexp | 50 | maximum step 1 ps | 220.2893 | -0.0066 | 0.27 | 19.368 | 19.321 | 0.10 |
| clkinvkapwr_8.A1.y_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 128.1262 | +0.0057 | 0.23 | 8.072 | 8.101 | 0.06 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 131.0059 | +0.0047 | 0.19 | 8.629 | 8.641 | 0.02 |
| clkinvkapwr_8.A1.y_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 150.4419 | -0.0008 | 0.03 | 11.675 | 11.707 | 0.06 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 219.6265 | -0.0022 | 0.09 | 19.336 | 19.319 | 0.03 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | dexp | 1 | maximum step 1 ps | 6.5764 | -0.0116 | 0.46 | 45.332 | 45.079 | 0.45 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | dexp | 2 | maximum step 1 ps | 6.8141 | -0.0112 | 0.45 | 51.332 | 51.058 | 0.43 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | dexp | 10 | maximum step 1 ps | 7.8702 | -0.0116 | 0.47 | 70.630 | 70.301 | 0.37 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | dexp | 50 | maximum step 1 ps | 17.3802 | +0.0000 | 0.00 | 36.042 | 36.061 | 0.04 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 6.5656 | -0.0046 | 0.19 | 45.175 | 45.081 | 0.17 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 6.8031 | -0.0056 | 0.22 | 51.153 | 51.055 | 0.15 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 7.9267 | -0.0038 | 0.15 | 59.635 | 59.545 | 0.12 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 135.3162 | +0.0054 | 0.22 | 29.306 | 29.414 | 0.22 |
| inputiso1p_1.A0_SLEEP0.x_p | dexp | 1 | maximum step 1 ps | 30.2412 | -0.0015 | 0.06 | 9.034 | 9.058 | 0.05 |
| inputiso1p_1.A0_SLEEP0.x_p | dexp | 2 | maximum step 1 ps | 32.5159 | -0.0019 | 0.08 | 11.046 | 11.043 | 0.01 |
| inputiso1p_1.A0_SLEEP0.x_p | dexp | 10 | maximum step 1 ps | 46.2900 | -0.0073 | 0.29 | 19.243 | 19.195 | 0.10 |
| inputiso1p_1.A0_SLEEP0.x_p | dexp | 50 | maximum step 1 ps | 95.6335 | -0.0115 | 0.46 | 36.004 | 35.784 | 0.44 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 29.9014 | +0.0026 | 0.10 | 8.995 | 9.012 | 0.03 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 32.2589 | +0.0000 | 0.00 | 11.018 | 11.017 | 0.00 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 46.1517 | -0.0040 | 0.16 | 19.220 | 19.194 | 0.05 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 95.4840 | -0.0051 | 0.20 | 35.868 | 35.792 | 0.15 |
| inputiso1p_1.A0_SLEEP1.x_n | dexp | 1 | maximum step 1 ps | 11.6319 | -0.0039 | 0.16 | 12.735 | 12.723 | 0.02 |
| inputiso1p_1.A0_SLEEP1.x_n | dexp | 2 | maximum step 1 ps | 13.2902 | -0.0086 | 0.34 | 15.485 | 15.442 | 0.09 |
| inputiso1p_1.A0_SLEEP1.x_n | dexp | 10 | maximum step 1 ps | 23.8680 | -0.0115 | 0.46 | 27.802 | 27.642 | 0.32 |
| inputiso1p_1.A0_SLEEP1.x_n | dexp | 50 | maximum step 1 ps | 65.9723 | -0.0139 | 0.56 | 55.516 | 55.139 | 0.55 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 11.5906 | -0.0026 | 0.11 | 12.731 | 12.716 | 0.03 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 13.2521 | -0.0075 | 0.30 | 15.477 | 15.436 | 0.08 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 23.8280 | -0.0058 | 0.23 | 27.721 | 27.645 | 0.15 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 65.8875 | -0.0046 | 0.19 | 55.258 | 55.133 | 0.18 |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | dexp | 1 | maximum step 1 ps | inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp at 1 fF: no upset at the setting 1e-12/None/0.0 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | dexp | 2 | maximum step 1 ps | inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp at 2 fF: no upset at the setting 1e-12/None/0.0 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | dexp | 10 | maximum step 1 ps | inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp at 10 fF: no upset at the setting 1e-12/None/0.0 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | dexp | 50 | maximum step 1 ps | inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp at 50 fF: no upset at the setting 1e-12/None/0.0 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 1 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 10 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | dexp | 1 | maximum step 1 ps | 21.7685 | -0.0007 | 0.03 | 27.663 | 27.666 | 0.01 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | dexp | 2 | maximum step 1 ps | 22.3863 | +0.0014 | 0.05 | 29.948 | 29.970 | 0.05 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | dexp | 10 | maximum step 1 ps | 25.6140 | +0.0018 | 0.07 | 39.176 | 39.206 | 0.06 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | dexp | 50 | maximum step 1 ps | 38.1662 | +0.0064 | 0.26 | 29.403 | 29.496 | 0.19 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 21.6403 | +0.0021 | 0.08 | 27.600 | 27.641 | 0.08 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 22.2563 | +0.0034 | 0.14 | 29.882 | 29.942 | 0.12 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 25.5005 | +0.0018 | 0.07 | 37.906 | 37.936 | 0.06 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 82.2260 | +0.0096 | 0.39 | 22.239 | 22.365 | 0.25 |
| inputiso1p_1.A1_SLEEP0.x_n | dexp | 1 | maximum step 1 ps | 11.6318 | -0.0033 | 0.13 | 12.732 | 12.721 | 0.02 |
| inputiso1p_1.A1_SLEEP0.x_n | dexp | 2 | maximum step 1 ps | 13.2901 | -0.0086 | 0.34 | 15.482 | 15.439 | 0.09 |
| inputiso1p_1.A1_SLEEP0.x_n | dexp | 10 | maximum step 1 ps | 23.8680 | -0.0115 | 0.46 | 27.802 | 27.643 | 0.32 |
| inputiso1p_1.A1_SLEEP0.x_n | dexp | 50 | maximum step 1 ps | 65.9723 | -0.0139 | 0.56 | 55.516 | 55.139 | 0.55 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 11.5906 | -0.0026 | 0.11 | 12.732 | 12.717 | 0.03 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 13.2521 | -0.0081 | 0.32 | 15.478 | 15.437 | 0.08 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 23.8280 | -0.0058 | 0.23 | 27.722 | 27.646 | 0.15 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 65.8875 | -0.0046 | 0.19 | 55.259 | 55.133 | 0.18 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | dexp | 1 | maximum step 1 ps | 21.7171 | -0.0007 | 0.03 | 28.262 | 28.273 | 0.02 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | dexp | 2 | maximum step 1 ps | 22.2826 | +0.0000 | 0.00 | 31.555 | 31.571 | 0.03 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | dexp | 10 | maximum step 1 ps | 24.9001 | +0.0012 | 0.05 | 40.838 | 40.865 | 0.05 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | dexp | 50 | maximum step 1 ps | 39.3246 | +0.0062 | 0.25 | 29.270 | 29.368 | 0.20 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 21.5889 | +0.0021 | 0.08 | 28.202 | 28.248 | 0.09 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 22.1526 | +0.0021 | 0.08 | 31.499 | 31.549 | 0.10 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 24.8376 | +0.0025 | 0.10 | 36.658 | 36.721 | 0.13 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 85.3223 | +0.0086 | 0.34 | 22.671 | 22.803 | 0.26 |
| inputiso1p_1.A1_SLEEP1.x_n | dexp | 1 | maximum step 1 ps | 11.5177 | -0.0073 | 0.29 | 12.560 | 12.541 | 0.04 |
| inputiso1p_1.A1_SLEEP1.x_n | dexp | 2 | maximum step 1 ps | 13.2018 | -0.0058 | 0.23 | 15.365 | 15.325 | 0.08 |
| inputiso1p_1.A1_SLEEP1.x_n | dexp | 10 | maximum step 1 ps | 23.8193 | -0.0115 | 0.46 | 27.765 | 27.607 | 0.32 |
| inputiso1p_1.A1_SLEEP1.x_n | dexp | 50 | maximum step 1 ps | 65.9381 | -0.0130 | 0.52 | 55.492 | 55.116 | 0.55 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 11.4753 | -0.0080 | 0.32 | 12.560 | 12.536 | 0.05 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 13.1633 | -0.0075 | 0.30 | 15.368 | 15.324 | 0.09 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 23.7793 | -0.0064 | 0.26 | 27.689 | 27.609 | 0.16 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 65.8539 | -0.0046 | 0.19 | 55.260 | 55.136 | 0.18 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | dexp | 1 | maximum step 1 ps | 38.1345 | +0.0032 | 0.13 | 23.522 | 23.569 | 0.09 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | dexp | 2 | maximum step 1 ps | 39.0887 | +0.0047 | 0.19 | 26.303 | 26.375 | 0.14 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | dexp | 10 | maximum step 1 ps | 43.6438 | +0.0063 | 0.25 | 34.660 | 34.793 | 0.27 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | dexp | 50 | maximum step 1 ps | 77.2095 | +0.0111 | 0.44 | 25.385 | 25.537 | 0.30 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 37.7802 | +0.0016 | 0.06 | 23.473 | 23.506 | 0.07 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 38.7320 | +0.0032 | 0.13 | 26.273 | 26.303 | 0.06 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 44.4656 | -0.0021 | 0.08 | 23.748 | 23.711 | 0.07 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 179.1211 | +0.0129 | 0.52 | 18.277 | 18.407 | 0.26 |
