# step_convergence survey at tt_125C_1v80

Made by `python bench/step_survey.py --corner tt_125C_1v80 --loads 1 2 10 50 --models dexp bias` (2026-12-23, 1850 points simulated, 1910 from the cache, 210 s).

| case | model | load fF | setting | qcrit fC | shift % | charge ratio | width ps | fine width ps | width ratio |
|---|---|---|---|---|---|---|---|---|---|
| clkinvkapwr_8.A0.y_n | dexp | 1 | maximum step 1 ps | 132.0667 | -0.0055 | 0.22 | 6.696 | 6.717 | 0.04 |
| clkinvkapwr_8.A0.y_n | dexp | 2 | maximum step 1 ps | 134.5374 | -0.0109 | 0.44 | 7.192 | 7.186 | 0.01 |
| clkinvkapwr_8.A0.y_n | dexp | 10 | maximum step 1 ps | 151.9006 | +0.0008 | 0.03 | 9.993 | 9.957 | 0.07 |
| clkinvkapwr_8.A0.y_n | dexp | 50 | maximum step 1 ps | 217.4731 | -0.0090 | 0.36 | 17.287 | 17.217 | 0.14 |
| clkinvkapwr_8.A0.y_n | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 131.1792 | +0.0028 | 0.11 | 6.691 | 6.711 | 0.04 |
| clkinvkapwr_8.A0.y_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 133.6963 | +0.0018 | 0.07 | 7.181 | 7.184 | 0.01 |
| clkinvkapwr_8.A0.y_n | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 151.2463 | -0.0032 | 0.13 | 9.999 | 9.957 | 0.08 |
| clkinvkapwr_8.A0.y_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 216.9751 | -0.0101 | 0.41 | 17.288 | 17.216 | 0.14 |
| clkinvkapwr_8.A1.y_p | dexp | 1 | maximum step 1 ps | 106.3074 | +0.0006 | 0.02 | 8.282 | 8.308 | 0.05 |
| clkinvkapwr_8.A1.y_p | dexp | 2 | maximum step 1 ps | 108.7988 | -0.0039 | 0.16 | 8.861 | 8.864 | 0.01 |
| clkinvkapwr_8.A1.y_p | dexp | 10 | maximum step 1 ps | 126.1072 | -0.0019 | 0.08 | 12.080 | 12.078 | 0.00 |
| clkinvkapwr_8.A1.y_p | dexp | 50 | maximum step 1 ps | 190.1819 | -0.0096 | 0.39 | 20.362 | 20.279 | 0.17 |
| clkinvkapwr_8.A1.y_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 105.1385 | +0.0046 | 0.19 | 8.235 | 8.271 | 0.07 |
| clkinvkapwr_8.A1.y_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 107.7368 | +0.0040 | 0.16 | 8.806 | 8.835 | 0.06 |
| clkinvkapwr_8.A1.y_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 125.4211 | -0.0010 | 0.04 | 12.062 | 12.068 | 0.01 |
| clkinvkapwr_8.A1.y_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 189.7278 | -0.0051 | 0.21 | 20.320 | 20.273 | 0.09 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | dexp | 1 | maximum step 1 ps | 6.7167 | -0.0136 | 0.55 | 34.351 | 34.130 | 0.44 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | dexp | 2 | maximum step 1 ps | 6.9330 | -0.0132 | 0.53 | 36.681 | 36.437 | 0.49 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | dexp | 10 | maximum step 1 ps | 8.1829 | -0.0121 | 0.48 | 49.423 | 49.102 | 0.52 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | dexp | 50 | maximum step 1 ps | 13.7756 | -0.0083 | 0.33 | 31.158 | 31.032 | 0.25 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 6.7056 | -0.0046 | 0.18 | 34.198 | 34.127 | 0.14 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 6.9215 | -0.0044 | 0.18 | 36.510 | 36.432 | 0.16 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 8.1727 | -0.0047 | 0.19 | 48.690 | 48.578 | 0.18 |
| inputiso1p_1.A0_SLEEP0.a_68_297_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 70.5487 | +0.0052 | 0.21 | 21.386 | 21.454 | 0.14 |
| inputiso1p_1.A0_SLEEP0.x_p | dexp | 1 | maximum step 1 ps | 24.0213 | +0.0019 | 0.08 | 9.266 | 9.285 | 0.04 |
| inputiso1p_1.A0_SLEEP0.x_p | dexp | 2 | maximum step 1 ps | 26.0970 | -0.0058 | 0.23 | 11.405 | 11.388 | 0.03 |
| inputiso1p_1.A0_SLEEP0.x_p | dexp | 10 | maximum step 1 ps | 38.8379 | -0.0086 | 0.35 | 20.296 | 20.211 | 0.17 |
| inputiso1p_1.A0_SLEEP0.x_p | dexp | 50 | maximum step 1 ps | 85.8691 | -0.0121 | 0.48 | 38.982 | 38.739 | 0.48 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 23.8278 | +0.0038 | 0.15 | 9.260 | 9.267 | 0.01 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 25.9521 | -0.0053 | 0.21 | 11.387 | 11.379 | 0.01 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 38.7485 | -0.0055 | 0.22 | 20.255 | 20.208 | 0.09 |
| inputiso1p_1.A0_SLEEP0.x_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 85.7471 | -0.0050 | 0.20 | 38.830 | 38.734 | 0.19 |
| inputiso1p_1.A0_SLEEP1.x_n | dexp | 1 | maximum step 1 ps | 13.6356 | -0.0062 | 0.25 | 11.543 | 11.519 | 0.05 |
| inputiso1p_1.A0_SLEEP1.x_n | dexp | 2 | maximum step 1 ps | 15.3004 | -0.0080 | 0.32 | 13.870 | 13.832 | 0.08 |
| inputiso1p_1.A0_SLEEP1.x_n | dexp | 10 | maximum step 1 ps | 26.1311 | -0.0123 | 0.49 | 24.839 | 24.708 | 0.26 |
| inputiso1p_1.A0_SLEEP1.x_n | dexp | 50 | maximum step 1 ps | 69.0350 | -0.0141 | 0.57 | 49.931 | 49.595 | 0.54 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 13.5882 | -0.0079 | 0.31 | 11.544 | 11.527 | 0.03 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 15.2570 | -0.0065 | 0.26 | 13.888 | 13.834 | 0.11 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 26.0870 | -0.0064 | 0.26 | 24.785 | 24.707 | 0.16 |
| inputiso1p_1.A0_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 68.9459 | -0.0044 | 0.18 | 49.698 | 49.583 | 0.19 |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | dexp | 1 | maximum step 1 ps | 28.4445 | +0.0064 | 0.26 | 16.099 | 16.190 | 0.18 |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | dexp | 2 | maximum step 1 ps | 30.9924 | -0.0059 | 0.24 | 17.061 | 16.903 | 0.32 |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | dexp | 10 | maximum step 1 ps | 56.2610 | -0.0157 | 0.63 | 17.497 | 17.300 | 0.39 |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | dexp | 50 | maximum step 1 ps | 764.1992 | -0.1521 | 6.08 | 21.856 | 20.309 | 3.10 |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 1 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 2 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 10 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_150_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | inputiso1p_1.A0_SLEEP1.a_150_297_p.bias at 50 fF: no upset at the setting 1e-12/2.5e-13/2e-11 (s) | | | | | |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | dexp | 1 | maximum step 1 ps | 18.9490 | -0.0032 | 0.13 | 21.609 | 21.587 | 0.04 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | dexp | 2 | maximum step 1 ps | 19.6707 | -0.0023 | 0.09 | 24.216 | 24.200 | 0.03 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | dexp | 10 | maximum step 1 ps | 22.9884 | -0.0027 | 0.11 | 33.703 | 33.664 | 0.08 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | dexp | 50 | maximum step 1 ps | 33.1796 | +0.0000 | 0.00 | 27.582 | 27.586 | 0.01 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 18.8675 | +0.0016 | 0.06 | 21.556 | 21.576 | 0.04 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 19.5871 | +0.0016 | 0.06 | 24.167 | 24.199 | 0.06 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 22.9147 | +0.0013 | 0.05 | 32.550 | 32.561 | 0.02 |
| inputiso1p_1.A0_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 104.4940 | +0.0117 | 0.47 | 17.836 | 17.935 | 0.20 |
| inputiso1p_1.A1_SLEEP0.x_n | dexp | 1 | maximum step 1 ps | 13.6355 | -0.0056 | 0.22 | 11.540 | 11.517 | 0.05 |
| inputiso1p_1.A1_SLEEP0.x_n | dexp | 2 | maximum step 1 ps | 15.3004 | -0.0080 | 0.32 | 13.872 | 13.833 | 0.08 |
| inputiso1p_1.A1_SLEEP0.x_n | dexp | 10 | maximum step 1 ps | 26.1311 | -0.0123 | 0.49 | 24.840 | 24.710 | 0.26 |
| inputiso1p_1.A1_SLEEP0.x_n | dexp | 50 | maximum step 1 ps | 69.0350 | -0.0141 | 0.57 | 49.931 | 49.596 | 0.54 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 13.5881 | -0.0073 | 0.29 | 11.542 | 11.524 | 0.04 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 15.2569 | -0.0060 | 0.24 | 13.886 | 13.833 | 0.11 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 26.0870 | -0.0064 | 0.26 | 24.786 | 24.708 | 0.16 |
| inputiso1p_1.A1_SLEEP0.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 68.9459 | -0.0044 | 0.18 | 49.699 | 49.584 | 0.19 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | dexp | 1 | maximum step 1 ps | 18.6304 | -0.0041 | 0.16 | 22.673 | 22.628 | 0.09 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | dexp | 2 | maximum step 1 ps | 19.1959 | -0.0048 | 0.19 | 25.087 | 25.023 | 0.13 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | dexp | 10 | maximum step 1 ps | 22.0099 | -0.0021 | 0.08 | 34.022 | 33.982 | 0.08 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | dexp | 50 | maximum step 1 ps | 34.1010 | +0.0018 | 0.07 | 25.142 | 25.159 | 0.03 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 18.5495 | +0.0016 | 0.07 | 22.601 | 22.625 | 0.05 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 19.1127 | +0.0016 | 0.06 | 24.997 | 25.015 | 0.03 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 22.0123 | +0.0021 | 0.08 | 29.204 | 29.248 | 0.09 |
| inputiso1p_1.A1_SLEEP0.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 109.7229 | +0.0139 | 0.56 | 17.588 | 17.700 | 0.23 |
| inputiso1p_1.A1_SLEEP1.x_n | dexp | 1 | maximum step 1 ps | 13.4247 | -0.0045 | 0.18 | 11.180 | 11.167 | 0.03 |
| inputiso1p_1.A1_SLEEP1.x_n | dexp | 2 | maximum step 1 ps | 15.1353 | -0.0091 | 0.36 | 13.644 | 13.612 | 0.06 |
| inputiso1p_1.A1_SLEEP1.x_n | dexp | 10 | maximum step 1 ps | 26.0454 | -0.0117 | 0.47 | 24.784 | 24.653 | 0.26 |
| inputiso1p_1.A1_SLEEP1.x_n | dexp | 50 | maximum step 1 ps | 68.9795 | -0.0142 | 0.57 | 49.913 | 49.575 | 0.55 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 13.3753 | -0.0023 | 0.09 | 11.174 | 11.164 | 0.02 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 15.0908 | -0.0101 | 0.40 | 13.647 | 13.608 | 0.08 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 26.0013 | -0.0070 | 0.28 | 24.725 | 24.650 | 0.15 |
| inputiso1p_1.A1_SLEEP1.x_n | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 68.8904 | -0.0044 | 0.18 | 49.677 | 49.564 | 0.18 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | dexp | 1 | maximum step 1 ps | 32.2156 | +0.0009 | 0.04 | 19.270 | 19.276 | 0.01 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | dexp | 2 | maximum step 1 ps | 33.2059 | +0.0009 | 0.04 | 21.248 | 21.272 | 0.05 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | dexp | 10 | maximum step 1 ps | 37.9730 | +0.0024 | 0.10 | 28.793 | 28.837 | 0.09 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | dexp | 50 | maximum step 1 ps | 68.0304 | +0.0072 | 0.29 | 20.650 | 20.745 | 0.19 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 1 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 31.9962 | +0.0048 | 0.19 | 19.221 | 19.251 | 0.06 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 2 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 32.9822 | +0.0046 | 0.19 | 21.184 | 21.222 | 0.08 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 10 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 39.4083 | +0.0031 | 0.12 | 17.996 | 18.014 | 0.04 |
| inputiso1p_1.A1_SLEEP1.a_68_297_p | bias | 50 | maximum step 1 ps and 0.25 ps for 20 ps from the strike | 235.4736 | +0.0150 | 0.60 | 14.697 | 14.822 | 0.25 |
