# Two points of the score near the edge against finer decks

Made by `python bench/heldout_edge.py` (2026-12-23, 4 points simulated, 6811 from the cache, 27 s). Tables of the bias-dependent model at its setting (maximum step 1 ps and 0.25 ps for 20 ps from the strike), tt_025C_1v80. The ratio is the error over the width bound (5% or 2 ps).

| case | load fF | u | LET | table ps | direct at maximum step 0.25 ps | ratio | direct at maximum step 0.25 ps and 0.0625 ps for 20 ps from the strike | ratio |
|---|---|---|---|---|---|---|---|---|
| inputiso1p_1.A0_SLEEP0.x_p | 6.01 | 0.00408 | 2.3776 | 10.374 | 10.846 | 0.24 | 10.788 | 0.21 |
| inputiso1p_1.A0_SLEEP1.x_n | 30.4 | 0.00537 | 3.0662 | 30.932 | 30.851 | 0.04 | 30.770 | 0.08 |
