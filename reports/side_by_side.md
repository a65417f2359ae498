# Critical charge and generated pulse width under both current models

Made by `asqcrit study`. Load 2 fF, strike at 100 ps, collection depth 1.5 um.
Critical charge is the least deposited charge that moves the output across VDD/2.
The difference is that of the bias-dependent model from the double exponential.

| cell | state | node | polarity | corner | bias_V | qcrit_dexp_fC | let_dexp | qcrit_bias_fC | let_bias | width10_dexp_ps | width10_bias_ps | width50_dexp_ps | width50_bias_ps | qcrit_difference_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clkinvkapwr_8 | A0 | Y | n | tt_025C_1v80 | 1.800 | 122.812 | 7.911 | 121.875 | 7.850 | 42.9 | 43.4 | 167.4 | 164.9 | -0.76 |
| clkinvkapwr_8 | A1 | Y | p | tt_025C_1v80 | 1.800 | 121.875 | 7.850 | 120.312 | 7.750 | 50.6 | 50.1 | 175.1 | 169.7 | -1.28 |
| inputiso1p_1 | A0_SLEEP0 | a_68_297# | n | tt_025C_1v80 | 1.800 | 6.836 | 0.440 | 6.836 | 0.440 | 545.0 | 475.1 | 657.8 | 590.6 | +0.00 |
| inputiso1p_1 | A0_SLEEP0 | X | p | tt_025C_1v80 | 1.800 | 29.688 | 1.912 | 29.453 | 1.897 | 197.4 | 180.8 | 315.1 | 295.7 | -0.79 |
| inputiso1p_1 | A0_SLEEP1 | X | n | tt_025C_1v80 | 1.800 | 14.219 | 0.916 | 14.141 | 0.911 | 273.5 | 256.6 | 388.0 | 370.7 | -0.55 |
| inputiso1p_1 | A0_SLEEP1 | a_150_297# | p | tt_025C_1v80 | 1.304 | 910.000 | 58.615 | no upset below 82 pC |  | no upset | no upset | no upset | no upset |  |
| inputiso1p_1 | A0_SLEEP1 | a_68_297# | p | tt_025C_1v80 | 1.800 | 21.094 | 1.359 | 21.016 | 1.354 | 274.4 | 256.7 | 387.5 | 371.7 | -0.37 |
| inputiso1p_1 | A1_SLEEP0 | X | n | tt_025C_1v80 | 1.800 | 14.219 | 0.916 | 14.141 | 0.911 | 273.5 | 256.6 | 388.0 | 370.7 | -0.55 |
| inputiso1p_1 | A1_SLEEP0 | a_68_297# | p | tt_025C_1v80 | 1.800 | 20.859 | 1.344 | 20.781 | 1.339 | 266.1 | 251.9 | 379.0 | 366.9 | -0.37 |
| inputiso1p_1 | A1_SLEEP1 | X | n | tt_025C_1v80 | 1.800 | 14.102 | 0.908 | 14.023 | 0.903 | 272.6 | 256.2 | 387.1 | 370.3 | -0.55 |
| inputiso1p_1 | A1_SLEEP1 | a_68_297# | p | tt_025C_1v80 | 1.800 | 36.406 | 2.345 | 36.094 | 2.325 | 197.7 | 188.3 | 311.4 | 303.5 | -0.86 |
