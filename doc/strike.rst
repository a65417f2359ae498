============================
asqcrit strike study
============================

1 Design
========

The strike study finds, for each cell, input state and struck junction, the critical charge
and the generated pulse width at the cell output under two current models, the double
exponential and the bias-dependent model of Characterization of Single Event Transient
Effects in Standard Combinational Cells, section 3. A junction is struck when the operating
point reverse-biases it by at least VDD/2. The critical charge is bisected on deposited
charge, the widths are tabulated against the overdrive u = LET / LET_crit - 1 and the load,
and playback judges the tables at points that they never held. The README gives the commands
and the outputs, and ``reports/study.md`` the figures of the last full run.

2 Time step
===========

The time steps of the strike transients are given below. Every strike also carries a step
count limit of ten times the maximum steps of its window.

.. list-table::
   :header-rows: 1

   * - current model
     - maximum step
     - fine window
   * - double exponential
     - 1 ps
     - none
   * - bias-dependent
     - 1 ps
     - a time point every 0.25 ps for 20 ps from the strike

The fine window is a piecewise-linear source on a node of its own, whose corners ngspice
takes as breakpoints. It is needed because the bias-dependent model rises with a time
constant of 0.5 ps and hands its held charge to the junction with the same constant, which a
1 ps step does not follow. At a plain 1 ps step its critical charge came out up to 0.18% low
(inputiso1p_1, A = 0, SLEEP = 0, a_68_297#, n-hit, 50 fF, tt_025C_1v80), 7.3 times the
0.025% that the edge of the width table needs.

The ``step_convergence`` rows hold both settings. For each current model at each tt corner,
the bench searches the critical charge to 0.001% at the model's setting and at a quarter of
it (both steps cut to a quarter), and runs the width at u = 0.01 at both settings at the same
deposited charge, 1.01 times the critical charge at the quarter setting. The charge must
agree to 0.025% and the width to a quarter of the width bound (5% or 2 ps). The case is
inputiso1p_1 with A = 0 and SLEEP = 1, the n-hit on X, at 50 fF. Its edge is the steepest of
the CI sample: its width at u = 0.01 is the widest at 50 fF under both models at every tt
corner, within 0.01 ps of the same node in the states A = 1 (52.5 ps at tt_025C_1v80), so a
given shift of the critical charge moves its width by the most picoseconds. The figures of the CI run on de8cd9e are given below, each shift with its
ratio to the bound.

.. list-table::
   :header-rows: 1

   * - corner
     - dexp charge shift (%)
     - ratio
     - dexp width shift (%)
     - ratio
     - bias charge shift (%)
     - ratio
     - bias width shift (%)
     - ratio
   * - tt_n40C_1v80
     - -0.0139
     - 0.56
     - +0.68
     - 0.55
     - -0.0046
     - 0.19
     - +0.23
     - 0.18
   * - tt_025C_1v80
     - -0.0136
     - 0.54
     - +0.68
     - 0.54
     - -0.0045
     - 0.18
     - +0.23
     - 0.19
   * - tt_125C_1v80
     - -0.0141
     - 0.57
     - +0.68
     - 0.54
     - -0.0044
     - 0.18
     - +0.23
     - 0.19

``bench/step_survey.py`` runs the same comparison over every struck case of the CI sample.
Its reports are ``reports/step_survey_CORNER.md`` for the chosen settings at 1, 2, 10 and
50 fF, and ``reports/step_settings_CORNER.md`` for the settings of the bias-dependent model
that were tried, at 2 and 50 fF. The worst ratios of charge and width over every case are
given below. The case through a_150_297# (section 4) is left out of the double exponential's
figures. At the chosen settings the double exponential's worst cases are the n-hit on X at
50 fF, the bench's own node, and the bias-dependent model's is inputiso1p_1 with A = 1 and
SLEEP = 1, the p-hit on a_68_297#, at 50 fF.

.. list-table::
   :header-rows: 1

   * - setting
     - loads (fF)
     - tt_n40C_1v80 charge / width
     - tt_025C_1v80 charge / width
     - tt_125C_1v80 charge / width
   * - double exponential, 1 ps (chosen)
     - 1, 2, 10, 50
     - 0.56 / 0.55
     - 0.54 / 0.54
     - 0.57 / 0.55
   * - bias-dependent, 1 ps and 0.25 ps for 20 ps (chosen)
     - 1, 2, 10, 50
     - 0.52 / 0.26
     - 0.54 / 0.27
     - 0.60 / 0.25
   * - bias-dependent, plain 1 ps
     - 2, 50
     -
     - 7.30 / 4.52
     -
   * - bias-dependent, plain 0.5 ps
     - 2, 50
     -
     - 1.37 / 0.85
     -
   * - bias-dependent, plain 0.25 ps
     - 2, 50
     -
     - 0.35 / 0.22
     -
   * - bias-dependent, 1 ps and 0.25 ps for 5 ps
     - 2, 50
     - 3.91 / 0.87
     - 4.25 / 0.93
     - 4.57 / 0.88
   * - bias-dependent, 1 ps and 0.1 ps for 10 ps
     - 2, 50
     - 1.46 / 0.37
     - 1.58 / 0.40
     - 2.01 / 0.34
   * - bias-dependent, 1 ps and 0.2 ps for 10 ps
     - 2, 50
     - 1.37 / 0.36
     - 1.76 / 0.38
     - 2.23 / 0.34
   * - bias-dependent, 1 ps and 0.1 ps for 20 ps
     - 2, 50
     - 0.46 / 0.25
     - 0.49 / 0.25
     - 0.58 / 0.25

Each setting was judged by its worst case over every corner. Spans of 5 and 10 ps missed on
the critical charge, most at 2 fF and worst on clkinvkapwr_8 with A = 0 (the n-hit on Y),
and a plain step of 0.5 ps missed at 50 fF. A plain step of 0.25 ps
holds, but it cost 1.86 times the strike bench's time at tt_n40C_1v80, where the chosen
window costs 1.29 times (section 5).

3 Overdrive mark
================

Every strike records the highest and lowest voltage of the struck node up to the output's
crossing of VDD/2, or over the whole window when the output does not cross. A critical
charge whose struck node went past VDD + 0.7 V or below -0.7 V is marked "past forward bias"
in the side-by-side table, in the lookup files and in ``reports/study.md``. Past that voltage
the junction that the strike crosses is forward-biased and would clamp the node in silicon,
so the critical charge rests on a node voltage that the cell never reaches. The figure is
given as simulated.

The double exponential upsets inputiso1p_1 with A = 0 and SLEEP = 1 through a_150_297#
(p-hit), where the bias-dependent model gives no upset because it stops collecting as the
junction loses its reverse bias. The figures at 2 fF of the full study on de8cd9e
(``reports/side_by_side.md``) are given below. The study marks critical charges of 54 more
cases at one corner each, all under the double exponential, and ``reports/study.md`` lists
them with their loads. No critical charge of the bias-dependent model is marked.

.. list-table::
   :header-rows: 1

   * - corner
     - critical charge (fC)
     - critical LET (MeV cm2/mg)
     - struck-node peak (V)
   * - tt_n40C_1v80
     - no upset below LET 200
     -
     -
   * - tt_025C_1v80
     - 907.578
     - 58.459
     - 7.430 (past forward bias)
   * - tt_125C_1v80
     - 30.991
     - 1.996
     - 2.937 (past forward bias)

The struck-node peak was compared with ngspice's own ``meas tran max`` and ``meas tran min``
on the same deck (a_150_297# at 300 fC, below the critical charge, tt_025C_1v80) in
``test_struck_node_peak_matches_ngspice_meas_max``, which holds them within 1 mV.

4 Table edges
=============

No strike of the study goes above the charge of LET 200, and a strike asked above it fails
before any run. The width table keeps three rules at its edges, where the critical LET
climbs steeply with load.

- Where the critical LETs of two neighbouring loads differ by more than two, and the lower
  one upsets below LET 100, a load is inserted at their log midpoint and its critical
  charge is searched. A load with no upset below LET 200 counts as above 200. Insertion
  goes at most five levels of halving deep, and a gap that stays open leaves the width
  table out, on the pending list with the two critical LETs.
- Where LET 100 stops upsetting between two loads of the grid and the upper one has no
  upset, that load is found to 1% by bisection on load, and both ends of the bisection get
  a critical charge. The critical-charge table ends at the last load that upsets.
- The columns hold the loads whose critical LET lies below 100. The first load above them,
  whose critical LET lies between 100 and 200, closes the table with a column from u = 0.005
  up to its extension node (the overdrive where the column below it ends), so every query
  up to LET 100 between the two finds a column on both sides. The extension node lies at
  LET 100 times the ratio of the two critical LETs, at most LET 200. Playback adds a point
  at u = 0.007 between the last column below LET 100 and the load where u = 0.007 reaches
  LET 100.

Every critical charge that drove its struck node past forward bias (section 3) is checked at
a quarter of its model's step. The window is the charge shift that moves the width at
u = 0.005 by half its bound, 0.005 times the larger of 5% and 2 ps over that width (0.025%
for widths of 40 ps and more), and 0.025% where the table holds no width at that load. Two
runs lie the window less the search resolution (0.01%) below and above the charge, and the
lower must not upset while the upper must. A table with a charge that fails is not written.
That charge is searched again at the quarter step to 0.001%, and the table stands on the
pending list with the shift in percent and over its window.

The figures below come from the full study (``make study`` on commit 42dcde6, 2026-12-24,
4 workers on 4 cores, 70.8 min, 189338 points simulated and none from the cache). The
committed reports were written again from that run's cache by the next commit, whose report
writer adds the count of runs at a quarter of the step; every table, row and figure came out
the same. The width tables that could be written are those of the cases that upset, are not
latched and do not lie above LET 100 at every load. The study of bc19d1f, before these
rules, is given for comparison.

.. list-table::
   :header-rows: 1

   * - corner
     - width tables written, bc19d1f
     - width tables written, now
     - could be written
     - loads inserted (tables)
     - forward-bias checks
     - checks failed (tables left out)
   * - tt_n40C_1v80
     - 61
     - 65
     - 72
     - 60 (19)
     - 61
     - 36 (8)
   * - tt_025C_1v80
     - 66
     - 68
     - 74
     - 60 (19)
     - 130
     - 33 (8)
   * - tt_125C_1v80
     - 70
     - 71
     - 74
     - 55 (18)
     - 148
     - 24 (7)

The highest LET of any strike was 200, reached by critical-charge searches that end at the
ceiling with no upset; finding 33 of the second design review reports width nodes up to
LET 1896 in the study of bc19d1f (57 of 1367 columns above LET 200). Every gap
closed within five levels. Every table left out by the forward-bias check is a double
exponential table, and ``reports/study.md`` and ``signoff/pending`` list each with its shift.
The largest shifts lie on the latch (inputisolatch_1, a_193_47#, up to 1.16% at 1 fF, 46 of
a window of 0.025%) and on isobufsrc_4 with A = 1 and SLEEP = 1 (a_419_21#, 1.89% at 1 fF).
inputiso1p_1 with A = 0 and SLEEP = 1 through a_150_297# moves by 0.23% at 1 fF at
tt_025C_1v80 (4.59 of its window) and is left out. isobufsrc_1 with A = 0 and SLEEP = 0
through a_74_47#, whose table was lost to ngspice failures at 29 and 36 pC before, is now
written at tt_125C_1v80 and left out at tt_n40C_1v80 and tt_025C_1v80 by the check (0.89
and 1.00 of its window).

The checks ran 1925 strikes at a quarter of the step (603, 708 and 614 at the three
corners), 1.0% of the study's points, each with four times the time points of a strike at
the model's step. The full study grew from 178327 points (bc19d1f) to 189338.

5 Limits
========

A critical charge that fails the forward-bias check is not written, so only the marked
charges that hold at a quarter of the step stand in the tables. The check judges two points
of each charge, not the width columns above it, whose step error the step_convergence row
and playback bound on the unmarked cases only.

The chain's strikes keep a plain step of 1 ps under both models, so that its bench does not
lengthen. Its captures lie far above the critical edge, and the step's effect on its decoded
widths was not measured.

6 Cost
======

The cost was measured on the CI strike sample, as ``python3 -m asqcrit bench strike --cell
CELL --corner CORNER --workers 2`` pinned to two cores with a fresh build folder for each
setting, while other runs held the remaining six cores. The wall times in seconds are given
below. The plain 0.25 ps step and the 0.1 ps window were stopped after the runs shown,
once the cheaper window was found.

.. list-table::
   :header-rows: 1

   * - bench and corner
     - plain 1 ps (c6d48d7)
     - plain 0.25 ps
     - 0.1 ps for 20 ps
     - 0.25 ps for 20 ps (chosen)
   * - clkinvkapwr_8, tt_n40C_1v80
     - 99
     - 182
     - 139
     - 121
   * - inputiso1p_1, tt_n40C_1v80
     - 394
     - 737
     - 609
     - 515
   * - clkinvkapwr_8, tt_025C_1v80
     - 83
     - 201
     - 150
     - 137
   * - inputiso1p_1, tt_025C_1v80
     - 456
     -
     -
     - 504
   * - clkinvkapwr_8, tt_125C_1v80
     - 103
     -
     -
     - 130
   * - inputiso1p_1, tt_125C_1v80
     - 500
     -
     -
     - 608
   * - total
     - 1635
     -
     -
     - 2015

At tt_n40C_1v80 the plain 0.25 ps step cost 1.86 times the plain 1 ps step, the 0.1 ps
window 1.52 times and the chosen window 1.29 times, and over the three corners the chosen
window cost 1.23 times. The ``step_convergence`` bench took 32 s for one corner alone on two
cores. ``.ci/run`` on de8cd9e, pinned to two cores while other runs held the remaining six
cores, took 2656 s, of which sign-off's spec step took 2497 s.
