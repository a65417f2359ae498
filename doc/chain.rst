==========================
asqcrit pulse-capture chain
==========================

1 Design
========

The chain follows On Chip Characterization of Single Event Transient Pulse Widths,
Chapter III (Pulse Capture Circuit), with the delayed trigger that the chapter proposes for
heavy-ion tests. It holds 20 stages of ``cells/asqcrit_stage.spice`` and one more stage as
the load of the last. The chain input is held low, so odd stages rest high. A strike is placed
on the inverter output of stage 2 (node ``m``, the drain of its off PMOS), and the readout of
stage 11 triggers the hold. Every device is a sky130_fd_pr__nfet_01v8 or
sky130_fd_pr__pfet_01v8 at L = 0.15 um with the diffusion of one contacted finger (0.29 um)
on each drain and source. No own subcircuit carries ``m=``.

A stage is an inverter, a pass gate on EN and EN_B, a hold loop of a feedback inverter and a
second pass gate from the feedback inverter back to the stage input, and a readout buffer of
two inverters on the inverter output. In the pass state (EN high) the stage output Y follows
the inverse of its input A. In the hold state the pass gate opens and the hold gate closes, so
the inverter and the feedback inverter latch the stage input, and Q keeps the stage's value.

The trigger ``cells/asqcrit_trigger.spice`` is an SR latch of two NAND gates. The readout Q of
stage 11 sets it when it falls, and RESET_B low holds the latch output ``sb`` high, which
holds the pass state. The trigger's latch comes up in the hold state at power-up, so RESET_B
must be held low through power-up, or pulsed low after it and after any loss of supply, before
the chain can capture. The trigger delay is two stages of the chain held in the pass state, so
that it follows the stage delay over temperature, and a gate load of five devices of 3.01 um
on ``sb`` sets the phase of the hold by the rule of section 3. EN is driven from the last
delay tap through two inversions and EN_B through three, so that both change within one small
inverter delay.

2 Device sizes
==============

The device sizes are given below. The inverter PMOS is sized for equal rise and fall
transition times of the stage output at tt_025C_1v80 (80.1 ps and 79.3 ps, 20% to 80%).

.. list-table::
   :header-rows: 1

   * - gate
     - NMOS W (um)
     - PMOS W (um)
   * - stage inverter, bare inverter
     - 0.42
     - 2.10
   * - pass gate
     - 0.42
     - 0.84
   * - feedback inverter, hold gate
     - 0.42
     - 0.42
   * - readout buffer, two inverters
     - 0.42
     - 0.84
   * - NAND of the SR latch (each device)
     - 0.84
     - 0.84
   * - hold driver, first inverter of three
     - 0.42
     - 0.84
   * - hold driver, second inverter
     - 0.84
     - 1.68
   * - hold driver, output (two devices each)
     - 2 x 1.26
     - 2 x 2.52
   * - gate load on ``sb`` (five devices, ``trim_w``)
     - 5 x 3.01
     -

The measured edges of stage 6 inside the chain and of a bare inverter of the same sizes
driving the next one are given below for tt_025C_1v80. The stage delays are unequal
because the PMOS is sized for equal transition times, and the decoder uses their mean.

.. list-table::
   :header-rows: 1

   * - edge
     - stage delay (ps)
     - stage transition (ps)
     - inverter delay (ps)
     - inverter transition (ps)
   * - rise
     - 83.5
     - 80.1
     - 27.5
     - 20.9
   * - fall
     - 111.3
     - 79.3
     - 37.7
     - 29.8

3 Sizing of the trigger delay, the stage count and the hold phase
=================================================================

The trigger delay D (from the trigger stage's output at VDD/2 to EN at VDD/2) must be at least
the widest struck-node width of the captures, and the chain must hold the leading edge at the
hold with two stages to spare. The widest capture is the double exponential at LET 100, and
the leading edge lies at stage 17 at every tt corner, so 20 stages leave three. The figures
are given below (D is the least over the captures).

.. list-table::
   :header-rows: 1

   * - corner
     - D (ps)
     - widest capture (ps)
     - D over widest
     - overflow limit (ps)
     - spare stages
   * - tt_n40C_1v80
     - 575.2
     - 466.8
     - 1.23
     - 1383
     - 3
   * - tt_025C_1v80
     - 597.8
     - 477.9
     - 1.25
     - 1440
     - 3
   * - tt_125C_1v80
     - 622.8
     - 490.5
     - 1.27
     - 1505
     - 3

The overflow limit is the struck-node width at which the pulse still holds the struck stage
at the hold. Neither current model comes near it below LET 100 (the pulse grows with the
logarithm of the charge), so the two captures beside it are made by a held current of 1 mA at
the struck node for the limit less one stage delay and the limit plus one. The first decodes
and the second is reported as overflow at every corner.

Hold phase
----------

Within a stage delay, the hold's timing sets how a width is counted. Let the leading edge at
the hold have gone a share p of a stage delay d past the latch threshold of the last stage
that it reaches. A pulse that the chain carries with width W then latches ceil(W / d - p)
stages, so the count times d lies between W - p d and W + (1 - p) d. The carried pulse is
wider than the struck-node pulse by a broadening b, which is about zero near the path limit
(smaller pulses are read by the limit, section 5) and greatest for the widest pulse. Over
broadenings from 0 to b, the error of the count against the struck-node width lies between
-p d and b + (1 - p) d, and it is centred when

    p = 1/2 + b / (2 d)

The rule is written in those terms, and each figure comes from a bench of its own, none of
which decodes a judged capture:

* p: a rising step at the chain input is held by the trigger. The trim width is raised by
  bisection until the step reaches one more stage, which gives the trigger delay D1 of the
  next threshold; p = 1 - (D1 - D) / d, with D the step's trigger delay at the cell's trim.
* b: a strike of each current model at LET 100 on the chain in the pass state; the mean of
  its widths at the outputs of stages 16 and 17 (which evens out the unequal rise and fall
  delays) less its struck-node width; the greater of the two models (the double
  exponential at every corner).
* the rule's trim width at each corner: the trim, found by bisection, at which the step's
  trigger delay is D1 - (1 - p) d for the rule's p.
* the cell's trim width: midway between the least and the greatest of the three corners'
  own, so that the phase lies as far from the rule's at the corner where it runs early as at
  the one where it runs late. The phase at a fixed trim runs later with temperature while
  the rule's runs earlier, because the broadening falls.

The rule gave 3.248, 3.114 and 2.767 um at tt_n40C_1v80, tt_025C_1v80 and tt_125C_1v80 from
the cell at 2.84 um, and so 3.007 um, which the cell holds as 3.01 um. The run of the cell at
3.01 um (section 6) gives the figures below; its own midpoint is 3.011 um.

.. list-table::
   :header-rows: 1

   * - corner
     - p of the cell
     - b (ps)
     - p of the rule
     - the corner's own trim (um)
   * - tt_n40C_1v80
     - 0.820
     - 77.9
     - 0.914
     - 3.255
   * - tt_025C_1v80
     - 0.838
     - 74.3
     - 0.881
     - 3.122
   * - tt_125C_1v80
     - 0.916
     - 63.6
     - 0.815
     - 2.767

4 Figures
=========

The figures of each corner are given below. The transition ratio is the claim of about 2.5
in On Chip Characterization of Single Event Transient Pulse Widths, Chapter III, recomputed
for this stage. The path limit is the least struck-node width, found by bisection of the LET,
whose pulse crosses the path from the struck stage to the stage that the leading edge reaches
at the hold (stage 17 at every tt corner, found from the captures) with its width within one
stage delay, for each current model. The worst decode ratio is given over the CI list and over
the whole list (section 5).

.. list-table::
   :header-rows: 1

   * - corner
     - stage delay (ps)
     - inverter delay (ps)
     - transition ratio
     - path limit, dexp / bias (ps)
     - worst decode ratio, CI list
     - worst decode ratio, whole list
   * - tt_n40C_1v80
     - 94.0
     - 31.1
     - 3.19
     - 179.7 / 193.3
     - 0.876 (dexp check 20, LET 32.73)
     - 0.982 (dexp check 19, LET 28.46)
   * - tt_025C_1v80
     - 97.4
     - 32.6
     - 3.15
     - 195.9 / 208.1
     - 0.761 (dexp LET 40)
     - 0.805 (dexp check 21, LET 37.64)
   * - tt_125C_1v80
     - 100.8
     - 34.6
     - 3.10
     - 220.0 / 235.7
     - 0.813 (bias check 22, LET 43.29)
     - 0.911 (bias check 23, LET 49.78)

The delay through stages 6 to 10 over five agrees with the stage delay to 0.01 ps at every
corner (``five_stage_delay`` rows). The capture table of each corner is ``reports/chain.md``.

5 Decode accuracy
=================

The decoder counts the changed stages against the rest pattern. A run of at least one stage
decodes to the greater of the count times the stage delay and the path limit of the capture's
current model (the greater of the two limits for the held current). A pulse that is latched
in at least one stage has crossed the whole path from the struck stage to the hold, and
pulses much narrower than the limit die on that path, so the limit is the least width that a
latched run can stand for. Near the limit the count alone reads up to 2.2 stage delays short,
because such a pulse shrinks on its way: at tt_025C_1v80 a bias-model pulse of 200 ps at
LET 4.626 keeps its width within a stage delay for ten stages and is gone by stage 16. A pattern that is not one run is
reported and not decoded. A run that reaches the struck stage or the last stage is reported
as overflow, with the count times the stage delay as a lower bound. A pattern with no changed
stage decodes to zero. Captures below their model's path limit are listed and not judged.
A capture of a current model that overflows is a miss, which leaves ``decode_error`` out and
fails the row, since it shows a chain sized too short; only the held-current captures beside
the overflow limit may overflow.

The decoded width does not measure the struck-node width exactly. The carried pulse is wider
than the struck node's pulse at VDD/2 by up to 0.83 stage delays for full pulses, because the
strike's leading edge is abrupt and its trailing edge slow, and the count errs by up to the
share of a stage that section 3 gives. The worst ratio therefore depends on the hold phase,
which the rule of section 3 sets.

A judged capture must decode to within one stage delay of its struck-node width, and the
decode ratio of section 4 is its error over the stage delay. The bound of one stage delay is
met at the three tt corners at 1.8 V with nominal devices. At the fast corners at 1.95 V
(ff_n40C_1v95 and ff_125C_1v95), and with device mismatch at tt_025C_1v80, the decode error
passes one stage delay, and rescaling from a ring frequency (section 7) does not correct it.

The capture list of each model holds 12 charges (LET 1.5 to 100) and 28 check LETs at
2 x 1.15^k for k = 0 to 27. CI judges the 12 charges and the 14 check LETs with k even (52
captures a corner and the two held-current captures); ``asqcrit chain`` judges all 40 of each
model. The check LET of k = 0 equals the charge of LET 2, and both stand in the list. At each
corner 40 of the 54 captures of the CI list are judged; the other 14 are listed (below their
limit, no upset at the struck node, or the held current above the overflow limit). Of the 82
captures of the whole list 63, 63 and 62 are judged.

Phase robustness
----------------

The whole list was run again with the trim width moved so that the step's trigger delay
changes by a quarter of a stage delay either way, with the stage reached and the path limits
measured again at each. This figure is not a gate and is not run in CI.

.. list-table::
   :header-rows: 1

   * - corner
     - hold a quarter stage earlier
     - hold a quarter stage later
   * - tt_n40C_1v80
     - 1.194 (trim 2.373 um, dexp check 17, LET 21.52)
     - 1.724 (trim 3.653 um, dexp LET 40)
   * - tt_025C_1v80
     - 1.112 (trim 2.393 um, dexp check 18, LET 24.75)
     - 1.601 (trim 3.634 um, dexp check 23, LET 49.78)
   * - tt_125C_1v80
     - 0.921 (trim 2.413 um, dexp check 20, LET 32.73)
     - 1.429 (trim 3.624 um, dexp check 25, LET 65.84)

The bound holds within less than a quarter of a stage delay of the rule's phase. The error
spans the quantisation of one stage plus the spread of the broadening (0 to 0.83 stage
delays), about 1.8 stage delays, against a band of 2.0 that the bound allows, so the phase
may move by about 0.1 stage delays either way. At a fixed trim the phase moves later by
0.10 stage delays from tt_n40C_1v80 to tt_125C_1v80, which uses most of that band.

6 Runs
======

Every figure of sections 2 to 5 comes from ``asqcrit chain`` on the code of commit ef84e0e
(run from its working tree before the commit was made), with the cell at 3.01 um (2026-12-23, 969 points, 3083 s on eight cores), which wrote ``reports/chain.md``.
The corners' own trim widths from the cell at 2.84 um (section 3) come from a script outside
the package that called the package's ``hold_phase`` at each corner on the same code. The
CI figures come from ``python3 -m asqcrit bench chain`` inside ``signoff run
signoff/set.toml`` in ``.ci/run`` on the same commit, and they equal the CI list's figures of
that run. The edge delays and transitions of the stage in section 2 are that bench's figures
at tt_025C_1v80. The bare inverter's rise and fall delays there come from the first build of
the chain (commit eb436ed), whose delay deck is unchanged; this run prints only their mean,
32.6 ps, the same.
The planted fault ``tests/faults/decoder_inverter_delay.patch`` feeds the decoder the bare
inverter delay and must fail ``decode_error``. It reruns no simulation: the latched patterns
come from the cache, whose key leaves out the decoder and the paths of included files.

7 Width axis from a ring frequency
==================================

A chain on silicon is read out against a ring oscillator of the same stages (Liberty
datasheet, section 9). ``asqcrit.rescale.rescale_widths(captures, ring_frequency_hz, corner,
model)`` takes the decoder's records, or runs given as their changed stage numbers, and
returns each width by the decoder's rule of section 5 with every time of that corner scaled
by the ring's simulated frequency over the given one. The chain's measured stage delay and
the named model's path limit are both multiplied by that ratio, and a run decodes to the
greater of its count times the scaled stage delay and the scaled limit. A ring that runs 5%
slow on silicon therefore moves every width by exactly 5%, and at the simulated frequency
the widths are exactly the decoder's. The rescaled widths keep the bound of one stage delay
only where section 5 states it, so a ring frequency does not extend the bound to the fast
corners or to a chip with device mismatch.

The simulated frequency, the stage delay and both path limits of each corner are read from
``reports/ring.json``, which ``make ring`` writes. The two current models have their own
path limits, and a capture on silicon matches neither model's pulse shape, so ``model`` is
required: ``dexp`` or ``bias`` takes that model's limit, and ``both`` returns the pair of
widths under the two limits. The records that the decoder does not decode stay so.

.. list-table::
   :header-rows: 1

   * - run
     - returned
   * - no changed stage
     - no capture
   * - more than one run
     - not decoded
   * - reaches the struck stage or the last stage
     - overflow, with the count times the scaled stage delay as its lower bound
   * - otherwise
     - the greater of the count times the scaled stage delay and the scaled limit

At tt_n40C_1v80 (``reports/ring.json``) a run of one stage gives 179.7 ps under ``dexp`` and
193.3 ps under ``bias``, and a run of two gives 188.0 ps and 193.3 ps, since two stage delays
of 94.0 ps lie between the two limits. A frequency that is zero, negative or not finite, an
unknown model, a corner that the ring report does not hold, a missing or garbled report,
and a record that is not rising stage numbers of 1 to 20 each fail with a clear error. The
tests use made-up frequencies only: at half and twice the simulated frequency every width,
the floor among them, comes back times 2 and 0.5.
