# step_convergence survey at tt_125C_1v80

Made by `python bench/step_survey.py --corner tt_125C_1v80 --loads 2 50 --models bias --window bias=0.25:5,0.1:10,0.2:10,0.1:20` (2026-12-23, 0 points simulated, 4696 from the cache, 1 s).

| case | model | load fF | setting | qcrit fC | shift % | charge ratio | width ps | fine width ps | width ratio |
|---|---|---|---|---|---|---|---|---|---|
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 133.6963 | +0.0018 | 0.07 | 7.181 | 7.184 | 0.01 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 216.9751 | -0.0101 | 0.41 | 17.288 | 17.216 | 0.14 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 133.6804 | -0.1141 | 4.57 | 7.524 | 7.179 | 0.69 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 216.9678 | -0.0259 | 1.04 | 17.420 | 17.215 | 0.41 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 133.6902 | -0.0502 | 2.01 | 7.325 | 7.179 | 0.29 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 216.9690 | -0.0163 | 0.65 | 17.357 | 17.213 | 0.29 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 133.6902 | -0.0557 | 2.23 | 7.353 | 7.181 | 0.34 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 216.9702 | -0.0186 | 0.74 | 17.362 | 17.216 | 0.29 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 133.6975 | -0.0009 | 0.04 | 7.189 | 7.181 | 0.01 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 216.9714 | -0.0090 | 0.36 | 17.282 | 17.214 | 0.14 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 107.7368 | +0.0040 | 0.16 | 8.806 | 8.835 | 0.06 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 189.7278 | -0.0051 | 0.21 | 20.320 | 20.273 | 0.09 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 107.7277 | -0.0663 | 2.65 | 9.101 | 8.827 | 0.55 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 189.7241 | -0.0238 | 0.95 | 20.505 | 20.272 | 0.47 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 107.7344 | -0.0170 | 0.68 | 8.873 | 8.832 | 0.08 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 189.7266 | -0.0174 | 0.69 | 20.439 | 20.278 | 0.32 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 107.7338 | -0.0176 | 0.70 | 8.893 | 8.828 | 0.13 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 189.7266 | -0.0148 | 0.59 | 20.432 | 20.278 | 0.31 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 107.7356 | +0.0011 | 0.05 | 8.818 | 8.831 | 0.03 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 189.7278 | -0.0071 | 0.28 | 20.336 | 20.276 | 0.12 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 6.9215 | -0.0044 | 0.18 | 36.510 | 36.432 | 0.16 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 70.5487 | +0.0052 | 0.21 | 21.386 | 21.454 | 0.14 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 6.9215 | -0.0110 | 0.44 | 36.647 | 36.444 | 0.40 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 70.5481 | -0.0138 | 0.55 | 21.577 | 21.458 | 0.24 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 6.9215 | -0.0088 | 0.35 | 36.606 | 36.438 | 0.34 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 70.5493 | +0.0052 | 0.21 | 21.394 | 21.457 | 0.13 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 6.9215 | -0.0088 | 0.35 | 36.600 | 36.439 | 0.32 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 70.5487 | +0.0061 | 0.24 | 21.391 | 21.451 | 0.12 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 6.9215 | -0.0055 | 0.22 | 36.533 | 36.432 | 0.20 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 70.5493 | +0.0052 | 0.21 | 21.392 | 21.455 | 0.13 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 25.9521 | -0.0053 | 0.21 | 11.387 | 11.379 | 0.01 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 85.7471 | -0.0050 | 0.20 | 38.830 | 38.734 | 0.19 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 25.9503 | -0.0653 | 2.61 | 11.707 | 11.377 | 0.66 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 85.7471 | -0.0093 | 0.37 | 38.922 | 38.745 | 0.35 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 25.9509 | -0.0200 | 0.80 | 11.474 | 11.377 | 0.19 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 85.7471 | -0.0085 | 0.34 | 38.901 | 38.738 | 0.32 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 25.9514 | -0.0212 | 0.85 | 11.483 | 11.375 | 0.22 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 85.7471 | -0.0085 | 0.34 | 38.900 | 38.741 | 0.32 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 25.9514 | -0.0035 | 0.14 | 11.373 | 11.376 | 0.00 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 85.7477 | -0.0064 | 0.26 | 38.868 | 38.749 | 0.24 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 15.2570 | -0.0065 | 0.26 | 13.888 | 13.834 | 0.11 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 68.9459 | -0.0044 | 0.18 | 49.698 | 49.583 | 0.19 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 15.2566 | -0.0335 | 1.34 | 14.079 | 13.835 | 0.49 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 68.9459 | -0.0071 | 0.28 | 49.768 | 49.591 | 0.29 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 15.2567 | -0.0260 | 1.04 | 13.981 | 13.833 | 0.30 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 68.9459 | -0.0071 | 0.28 | 49.762 | 49.583 | 0.29 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 15.2567 | -0.0240 | 0.96 | 13.983 | 13.834 | 0.30 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 68.9459 | -0.0071 | 0.28 | 49.758 | 49.587 | 0.28 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 15.2570 | -0.0095 | 0.38 | 13.898 | 13.834 | 0.13 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 68.9459 | -0.0053 | 0.21 | 49.722 | 49.580 | 0.23 |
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
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 19.5871 | +0.0016 | 0.06 | 24.167 | 24.199 | 0.06 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 104.4940 | +0.0117 | 0.47 | 17.836 | 17.935 | 0.20 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 19.5865 | -0.0335 | 1.34 | 24.594 | 24.195 | 0.80 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 104.4952 | +0.0158 | 0.63 | 17.796 | 17.941 | 0.29 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 19.5869 | -0.0078 | 0.31 | 24.283 | 24.198 | 0.17 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 104.4952 | +0.0123 | 0.49 | 17.828 | 17.936 | 0.22 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 19.5869 | -0.0055 | 0.22 | 24.276 | 24.197 | 0.16 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 104.4946 | +0.0123 | 0.49 | 17.822 | 17.939 | 0.23 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 19.5871 | -0.0008 | 0.03 | 24.196 | 24.200 | 0.01 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 104.4952 | +0.0105 | 0.42 | 17.843 | 17.938 | 0.19 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 15.2569 | -0.0060 | 0.24 | 13.886 | 13.833 | 0.11 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 68.9459 | -0.0044 | 0.18 | 49.699 | 49.584 | 0.19 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 15.2565 | -0.0330 | 1.32 | 14.077 | 13.833 | 0.49 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 68.9459 | -0.0071 | 0.28 | 49.768 | 49.591 | 0.29 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 15.2567 | -0.0265 | 1.06 | 13.982 | 13.834 | 0.30 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 68.9459 | -0.0071 | 0.28 | 49.763 | 49.584 | 0.29 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 15.2567 | -0.0240 | 0.96 | 13.985 | 13.836 | 0.30 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 68.9459 | -0.0071 | 0.28 | 49.758 | 49.587 | 0.28 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 15.2569 | -0.0090 | 0.36 | 13.896 | 13.832 | 0.13 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 68.9459 | -0.0053 | 0.21 | 49.722 | 49.580 | 0.23 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 19.1127 | +0.0016 | 0.06 | 24.997 | 25.015 | 0.03 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 109.7229 | +0.0139 | 0.56 | 17.588 | 17.700 | 0.23 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 19.1119 | -0.0351 | 1.41 | 25.448 | 25.007 | 0.88 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 109.7229 | +0.0189 | 0.76 | 17.551 | 17.698 | 0.29 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 19.1124 | -0.0080 | 0.32 | 25.116 | 25.008 | 0.22 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 109.7235 | +0.0117 | 0.47 | 17.583 | 17.696 | 0.23 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 19.1124 | -0.0080 | 0.32 | 25.103 | 25.008 | 0.19 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 109.7229 | +0.0117 | 0.47 | 17.586 | 17.700 | 0.23 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 19.1127 | +0.0000 | 0.00 | 25.022 | 25.016 | 0.01 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 109.7241 | +0.0128 | 0.51 | 17.592 | 17.702 | 0.22 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 15.0908 | -0.0101 | 0.40 | 13.647 | 13.608 | 0.08 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 68.8904 | -0.0044 | 0.18 | 49.677 | 49.564 | 0.18 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 15.0903 | -0.0389 | 1.56 | 13.839 | 13.610 | 0.46 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 68.8904 | -0.0071 | 0.28 | 49.750 | 49.573 | 0.29 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 15.0905 | -0.0253 | 1.01 | 13.767 | 13.609 | 0.32 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 68.8904 | -0.0071 | 0.28 | 49.744 | 49.565 | 0.29 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 15.0905 | -0.0238 | 0.95 | 13.778 | 13.607 | 0.34 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 68.8904 | -0.0071 | 0.28 | 49.737 | 49.568 | 0.27 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 15.0908 | -0.0121 | 0.49 | 13.659 | 13.608 | 0.10 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 68.8904 | -0.0053 | 0.21 | 49.701 | 49.561 | 0.23 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 32.9822 | +0.0046 | 0.19 | 21.184 | 21.222 | 0.08 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 235.4736 | +0.0150 | 0.60 | 14.697 | 14.822 | 0.25 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 32.9807 | -0.0361 | 1.44 | 21.611 | 21.222 | 0.78 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 5 ps from the strike | 235.4736 | +0.0171 | 0.68 | 14.685 | 14.823 | 0.28 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 32.9819 | -0.0046 | 0.19 | 21.277 | 21.226 | 0.10 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 10 ps from the strike | 235.4761 | +0.0145 | 0.58 | 14.700 | 14.826 | 0.25 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 32.9819 | -0.0037 | 0.15 | 21.268 | 21.224 | 0.09 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.2 ps for 10 ps from the strike | 235.4736 | +0.0181 | 0.73 | 14.708 | 14.821 | 0.23 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 32.9822 | +0.0019 | 0.07 | 21.210 | 21.225 | 0.03 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.1 ps for 20 ps from the strike | 235.4749 | +0.0145 | 0.58 | 14.700 | 14.823 | 0.25 |
