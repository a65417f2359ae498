==========================
asqcrit Liberty datasheet
==========================

1 Design
========

``asqcrit liberty`` (``make liberty``) writes one Liberty file a corner to
``build/lib/CORNER/asqcrit_lpflow__CORNER.lib`` from its own ngspice runs. The plain library
holds the cells below, characterised from the kit's SPICE netlists
(``libs.ref/sky130_fd_sc_hd/spice``) and the device models of ``libs.tech/combined``, and the
stage from ``cells/asqcrit_stage.spice``. ``signoff/lpflow.toml`` judges the file of
tt_025C_1v80 in CI, after it has been characterised afresh. A second library,
``asqcrit_lpflow_extracted``, holds the six lpflow cells characterised from the netlists that
Magic extracts from the kit's layouts (section 8), and ``signoff/lpflow_extracted.toml`` judges
it. The header comment of each file names the command that writes the same tables when run from
the project's root. It leaves out the options that only place files or choose workers
(``--out``, ``--build``, ``--workers``) and writes every other path relative to that root, and
a path outside the root is refused.

.. list-table::
   :header-rows: 1

   * - cell
     - pins
     - function
     - arcs (related pin to output)
     - grid
   * - sky130_fd_sc_hd__lpflow_inputiso1p_1
     - A (isolation data), SLEEP (isolation enable), X
     - X = (A|SLEEP)
     - A, SLEEP to X
     - the kit's
   * - sky130_fd_sc_hd__lpflow_inputiso0n_1
     - A (isolation data), SLEEP_B (isolation enable), X
     - X = (A&SLEEP_B)
     - A, SLEEP_B to X
     - the kit's
   * - sky130_fd_sc_hd__lpflow_isobufsrc_1
     - A (isolation data), SLEEP (isolation enable), X
     - X = (A&!SLEEP)
     - A, SLEEP to X
     - the kit's
   * - sky130_fd_sc_hd__lpflow_isobufsrc_4
     - A (isolation data), SLEEP (isolation enable), X
     - X = (A&!SLEEP)
     - A, SLEEP to X
     - the kit's
   * - sky130_fd_sc_hd__lpflow_clkinvkapwr_8
     - A, Y, pulled up from KAPWR
     - Y = (!A)
     - A to Y
     - the kit's
   * - sky130_fd_sc_hd__lpflow_inputisolatch_1
     - D (isolation data), SLEEP_B (isolation enable, ``clock``), Q
     - ``latch ("IQ","IQ_N")``, data_in D, enable SLEEP_B; Q = IQ
     - D to Q (combinational, with SLEEP_B high), SLEEP_B to Q (rising_edge); setup_falling
       and hold_falling on D, min_pulse_width on SLEEP_B (section 4)
     - the kit's; the kit's 3 x 3 constraint index, with slews added to each table (section 4)
   * - asqcrit_stage
     - A, EN, EN_B, Y (readout Q left open)
     - Y = (!A) in the pass state, EN high and EN_B low
     - A to Y
     - its own

Each cell carries its pg_pin groups with the kit's pg_type (VPWR primary_power with bias pin
VPB, VGND primary_ground with bias pin VNB, VPB nwell, VNB pwell) and, on clkinvkapwr_8,
KAPWR as backup_power, with its signal pins related to KAPWR and ``always_on``. Every pin
names its related_power_pin and related_ground_pin, and every output its power_down_function.
The isolation cells carry ``is_isolation_cell`` and the isolation data and enable pin
attributes. The latch carries its ``latch`` group, ``clock : true`` on SLEEP_B and
``related_output_pin : "Q"`` on its pulse width, as the kit's does. The stage carries ``dont_use``. In its signoff entry it has ``legal = "EN &
!EN_B"`` and ``bias = {Q = "open"}``, since its readout Q is no Liberty pin, and in every
characterisation run Q is left open as well. Areas come from the kit's LEF (SIZE); the stage
has no layout and no area.

Only these values are read from the shipped ``sky130_fd_sc_hd__tt_025C_1v80`` Liberty, with
the liberty-parser package, at every corner: the units, the input and output delay
thresholds, the slew thresholds and ``slew_derate_from_library``, the normalized driver
waveform (``ramp``), ``default_max_transition``, and the index grid and max_capacitance of
each kit cell's output, and the index of the latch's setup, hold and pulse-width tables (the
related and constrained pin transitions 0.01, 0.5 and 1.5 ns). No table value is read from it. The voltage_map, the operating
conditions and the nom_* values are written from the corner (architecture section 2.1), so
that a file for ss_100C_1v60 states 1.6 V and 100 C.

2 Runs and tables
=================

Each edge of a related pin at one input slew and one load is a transient of its own. The
run starts from the operating point with the pin at its starting level and the other inputs
held in a state in which the pin moves the output (a side state), and the pin then moves
once along the library's driver waveform while the output follows and settles. The rising
and the falling edge therefore start from the same kind of DC solution as signoff's own
runs. A second edge run after the first within one transient started from a state that was
still settling: on isobufsrc_4 a stacked internal node moved it by up to 1.5% (design
review, finding 41). The load is a capacitor to ground, each supply has a source of its
own, and every run uses ``method=gear`` and gmin = 1e-15 S. At ngspice's default of
1e-12 S the conductance from every node to ground carries most of a cell's leakage (finding
40). A deck whose options do not set gmin to 1e-15 S exactly once is refused before it
runs, and an operating point that does not converge at that gmin fails its run with no
other gmin in its place. ``signoff/lpflow.toml``, ``lpflow_corners.toml`` and
``lpflow_extracted.toml`` set the same gmin in their ``[spice] options``, so that signoff's
own runs use it too.

- The settling time after an edge is 0.5 ns plus 8 times the output transition that a first
  run at the greatest load and slowest slew gave, scaled by the load. The run stops a whole
  number of maximum time steps after its last input edge. Where the time left after that edge
  came to a whole number and a half of steps, ngspice's last step came to about 1e-23 s and
  the run failed ("Timestep too small"): the latch's enable run at tt_n40C_1v80 (1.5 ns,
  0.162 pF) stopped 768.5 steps of 20 ps after its last edge. Moved by 10 ps either way,
  to a whole number of steps, it ends, while each stop an odd multiple of 10 ps after the edge
  failed (five tried) and six other fractions of a step ran. A run whose output is not within
  2% of a rail at its start and end fails, and no figure is put in its place.
- The maximum time step is 1/50 of the same scaled transition, at least 1 ps and at most
  20 ps. At a step of 20 ps, as a step taken from the input edge gave at slow slews, a 37.4 ps
  output fall read 40.7 ps (inputiso0n_1, SLEEP_B, 0.58 ns, 3.1 fF); at 1 ps it reads within
  0.02 ps of a 0.25 ps step.
- Where an arc has more than one side state, each table entry holds the slowest side state
  (the greatest delay, and separately the greatest transition), because the kit's arcs carry
  no ``when``. Every arc of these cells has one side state; the pick is tested on two.
- timing_sense follows the measured polarity of the output against the input over all side
  states: positive_unate, negative_unate, or non_unate where they disagree.

The latch's D arc is run in the same way with SLEEP_B held high, where the latch is open
and Q follows D. Its SLEEP_B arc is an edge, and each of its two senses is a run of its own.
The latch starts open from its operating point with D at the level that it is about to
leave, SLEEP_B falls (the latch stores that level), D moves to its new level, and SLEEP_B
rises again, so that Q moves to D's new level (rising in one run, falling in the other).
Every edge follows the driver waveform at the point's slew, and each edge that moves no
output is followed by 1 ns of quiet time. A run fails when Q leaves its stored level before
the latch opens, when the output does not go from one rail to the other after it opens, or
when an input does not move as planned. The timing group of SLEEP_B is ``rising_edge`` and
non_unate, by the same measured polarity.

Every input edge that moves no output is run as well, from its own operating point, at
every slew of the grid and the grid's least load, with 2 ns of settling: a side input's
edges in the state that blocks it (A of isobufsrc_4 with SLEEP high, SLEEP with A low), and
the latch's D edges while it holds and its closing edge of SLEEP_B, from the same runs as
the enable arc with the second opening left out. A run fails when the output is not within
2% of its level at the start and the end of the window or crosses VDD/2 in between. Their
energies are written as the input pin's internal_power (section 3).

Each arc starts on its cell's grid: the kit's 7 by 7 grid (input transition 0.01 to 1.5 ns,
load 0.0005 pF to the cell's max_capacitance) for the kit cells. The stage has a grid of its
own, seven loads spaced evenly on a log scale from 0.0005 pF to the load at which its output
transition at the fastest input slew reaches ``default_max_transition`` (1.5 ns), where Y
still crosses both slew thresholds. That load is found by scaling a first run at 0.1 pF by
the ratio of transitions until a run lands within 2% under 1.5 ns, and rounded down to three
digits (0.121 pF at tt_025C_1v80).

Points are added wherever a check between grid points needs them. Every arc is run at the
middle of every cell of its grid, and each delay and transition there is compared with the
table's bilinear lookup, as a timer reads it. isobufsrc_4's SLEEP arc is also checked at a
fixed point, slew 0.03451 ns and load 0.0007612 pF. There a score of the extracted library of
an earlier commit at 240 off-grid points found its rise delay 67.54 ps against 71.12 ps from
ngspice, 1.007 of the bound, with the table low at three more points near the grid's low
corner. Where one misses 0.7 of the bound that signoff judges the arcs by (3.5% or 1.4 ps),
the middle of the interval is added on the axis that
bends more there (both, where the other bends at least half as much), the new rows and
columns are run, and the check is made again, at most three times. An arc that still misses
is left out of the written file and printed with its worst error, and must stand on
``signoff/pending`` as ``asqcrit:liberty:arc:CELL/PIN/CORNER`` with that error: ``make
liberty`` (``--pending signoff/pending``) fails on an arc left out with no row and on a row
whose arc was written. None was left out at tt_025C_1v80.

The grids of tt_025C_1v80 are given below, from the run of section 5 (the kit's 7 by 7
grid, or the stage's own, and the points added; slews in ns, loads in pF).

.. list-table::
   :header-rows: 1

   * - cell, related pin
     - grid
     - slews added
     - loads added
   * - inputiso1p_1 A and SLEEP, inputiso0n_1 A and SLEEP_B, isobufsrc_1 A
     - 8 x 7
     - 1.07537
     - none
   * - isobufsrc_1 SLEEP
     - 10 x 10
     - 0.202392, 0.466527, 1.07537
     - 0.0107247, 0.0251121, 0.0588007
   * - isobufsrc_4 A
     - 7 x 7
     - none
     - none
   * - isobufsrc_4 SLEEP
     - 13 x 11
     - 0.0878035, 0.202392, 0.466527, 0.863056, 1.07537, 1.28768
     - 0.00763671, 0.0215791, 0.0609762, 0.172301
   * - clkinvkapwr_8 A
     - 12 x 14
     - 0.0878035, 0.202392, 0.466527, 0.863056, 1.07537
     - 0.00448544, 0.0119884, 0.0168885, 0.0451385, 0.0635884, 0.239421, 0.901462
   * - asqcrit_stage A (own loads 0.0005, 0.00124817, 0.00311584, 0.00777817, 0.0194169,
       0.0484711, 0.121)
     - 8 x 8
     - 1.07537
     - 0.0135975

``reports/liberty_tt_025C_1v80.md`` lists the points added to each grid.

3 Definitions
=============

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay (cell_rise, cell_fall)
     - from the input's crossing of input_threshold_pct of its edge to the output's crossing
       of output_threshold_pct of its edge (50% of VDD)
   * - transition (rise_transition, fall_transition)
     - time between the slew thresholds of the output's edge (20% and 80%), over
       slew_derate_from_library (1.0)
   * - pin capacitance (capacitance, rise_capacitance, fall_capacitance)
     - charge that the input's source gives from the start of its edge to the end of the
       run, less its settled current over that time, over VDD; rise and fall from the two
       edge runs at the least slew and load; capacitance is their mean
   * - EN and EN_B capacitance of the stage
     - the same charge over swing, from a run of their own in which both leave the pass
       state together at the least slew and come back, with A low
   * - SLEEP_B capacitance of the latch
     - rise: the charge over VDD of the opening edge of its two runs at the least slew and
       load (the greater); fall: that of the closing edge before it, which moves no output
       (the greater of the two runs)
   * - leakage_power, cell_leakage_power
     - power that every source gives, supplies and inputs, at the operating point of one
       input state, at gmin = 1e-15 S; one group for every state that the cell allows, and
       the cell's figure is their mean. The latch has six states: D and SLEEP_B with Q = D
       while it is open, and Q = 0 and Q = 1 for each D while it is closed. An operating point
       alone cannot choose the stored level, so a transient writes it first (SLEEP_B falls
       with D at the level to store, then D moves to its own level, with 2 ns of settling
       after each 10 ps edge), and the operating point starts from a ``.nodeset`` of every
       node of the cell at the transient's last voltages, which ngspice holds for a first
       pass and then releases. The point fails unless Q stands within 2% of VDD of the stored
       level there.
   * - rise_power, fall_power of an output
     - energy that every supply gives from the start of the input edge that moves the output
       in that sense to the end of its run, less the supplies' settled power over that time,
       less C_load VDD^2 where the output rises; taken from the side state whose delay the
       table holds. For the latch's SLEEP_B the window is the opening edge of each run.
   * - rise_power, fall_power of an input pin
     - the same energy, with no C_load term, of an input edge that moves no output, by input
       transition at the grid's least load; one group for each state of the other inputs in
       which the pin moves nothing, with that state as its ``when`` (A of isobufsrc_4:
       ``SLEEP``). The latch's D carries ``when : "!SLEEP_B"``, its rise from the run in which
       the latch holds 0 and its fall from the run in which it holds 1. SLEEP_B carries the
       closing edge alone (fall_power, the greater of the two stored levels), since its
       opening edge moves Q.
   * - energies below zero
     - written only where the supplies took back more charge than they gave over the window,
       that is where the cell returned charge to them. A negative energy whose supplies gave
       charge fails the library. Every such table is listed in ``characterisation.md``, and
       section 5 gives them at tt_025C_1v80.
   * - max_transition
     - 1.5 ns on every input (``default_max_transition`` of the shipped header, as the kit
       writes it), and on every output the greatest transition at max_capacitance, as a timer
       reads the tables there, over every arc, edge and input slew of the grid
   * - setup_falling of D against SLEEP_B (rise_constraint: D rises; fall_constraint: D falls)
     - the least time from D's 50% crossing to SLEEP_B's falling 50% crossing at which the
       latch stores D's new level: Q lies within 10% of VDD of it at every sample from 2 ns
       after the later of the two crossings to 0.5 ns after that. D starts at the other
       level with the latch open. Negative where D may come after SLEEP_B's crossing.
   * - hold_falling of D against SLEEP_B
     - the least time from SLEEP_B's falling 50% crossing to D's 50% crossing at which the
       latch keeps the level that D had: Q lies within 10% of VDD of it at every sample of
       the run, to 2.5 ns after the later crossing. Negative where D may move before
       SLEEP_B's crossing.
   * - min_pulse_width of SLEEP_B high (rise_constraint)
     - the least time from SLEEP_B's rising 50% crossing to its falling 50% crossing at which
       the latch, storing the other level, takes D's level and keeps it: Q lies within 10% of
       VDD of D's level at every sample from 2 ns after the falling crossing to 0.5 ns after
       that; the greater of D = 0 and D = 1. Where the two edges overlap, SLEEP_B follows the
       lower of them, smoothed over 1 mV (at most 0.5 mV off, where they meet), so that the
       source adds no corner of its own to the step control.
   * - constraint search
     - bisection on that time over a lattice of 2^13 steps of 0.244 ps across a bracket of -1 to
       +1 ns (pulse width: 0 to 2 ns), writing the least step that passed above one that failed,
       so the value lies at most 0.244 ps above the least passing time. A search at one of the
       kit's grid points starts from the whole bracket, whose end with more time must pass and
       the other fail, or the search fails and no library is written. A search at a point added
       between them starts from a window around the table's value there (section 4) and is
       moved and widened, twice as wide each time, until its ends fail and pass, so it lands
       on the step that a search from the whole bracket would give. A pulse-width search whose
       zero-width pulse already passes writes zero, the least width that two 50% crossings can
       bound, because that run shows every wider pulse to pass. It is not bisected, and
       ``characterisation.md`` names the slews and data levels where zero is written. Each run
       loads Q with 0.0005 pF (the delay grid's least load) and takes time steps of at most
       0.997 ps: at exactly 1 ps, edges placed whole picoseconds apart left ngspice's summed time
       1.25e-24 s short of an edge ("Timestep too small"). A search from the whole bracket takes
       15 runs.
   * - constraint check
     - at the grid's middle point (SLEEP_B and D at 0.5 ns), for setup and hold of both D edges
       and for the pulse width of the data level that sets the written value, a second simulation
       at a quarter of the time step (0.249 ps) passes by the criterion at the written value and
       fails 10% short of it (the value less 10% of its size: less time, whatever its sign). A
       pulse width written as zero has no shorter width, so its check is the run at zero alone,
       which must pass. A table whose check misses is left out of the file and must stand on
       ``signoff/pending`` as ``asqcrit:liberty:arc:CELL/PIN.KIND_EDGE/CORNER`` with its figures,
       as an arc does.
   * - constraint tables between grid points
     - each table (setup and hold of each D edge, and the pulse width) has an index of its own,
       the kit's at first. It is checked at the middle of every interval of its grid lines and
       at the middle of every cell against its lookup there, as a timer reads it (bilinear; the
       pulse width linear, on the greater of its two data levels). A check runs the two ends of
       a window around the lookup, inside which every value lies within 0.85 of the bound of
       section 4, and halves it until the runs show the value inside or outside. Where a check
       misses, the middle of its interval is added to the table's index (for the middle of a
       cell, on the index that bends more there, and on both where the other bends at least
       half as much), and the new grid is checked again, at most three times. A table that
       still misses is left out of the file and must stand on ``signoff/pending`` as an arc
       does, with the measured error of its worst miss.

The energy split between the two edges is the project's own; signoff compares their sum at
one point within a factor of 1.35. Pin capacitance and leakage are compared by signoff
within the same factor. signoff does not simulate the capacitance of EN and EN_B, and this
datasheet does not claim it as checked by signoff; ``tests/test_liberty.py`` compares their
charge with a run whose edges are ten times slower, integrated by ngspice's own ``meas``,
within 3%.

4 The latch
===========

sky130_fd_sc_hd__lpflow_inputisolatch_1 is open while SLEEP_B is high and stores D when
SLEEP_B falls. Its tables are those of section 3, and its constraints are searched and
checked as section 3 defines them. The figures below come from ``asqcrit liberty --corners
--sample inputisolatch_1 --pending signoff/pending`` (all five corners) on commit 749691f,
whose ``characterisation.md`` of tt_025C_1v80 is ``reports/liberty_tt_025C_1v80.md`` and holds
every table, and from ``signoff run signoff/lpflow.toml`` on the library of tt_025C_1v80
that the same commit writes, which ended SIGNOFF PASS.

The setup, hold and pulse-width tables are judged between their grid points against 10% of
the searched value or 4 ps, whichever is larger. That is twice the 5% or 2 ps of the delay
and transition tables, the one wider bound for a class of tables that the statement of work
allows with a measured reason. The reason is the grid that 5% or 2 ps needs. With the checks
of section 3 at 0.85 of 5% or 2 ps, the latch's constraints alone at tt_025C_1v80 came to
setup and hold tables of 9 x 9, 7 x 6, 9 x 9 and 7 x 6 points and a pulse width of 5 points
in 3676 runs, about as many as the rest of the library (3789 runs). At
10% or 4 ps they take the grids below in 1864 runs. The kit's 3 x 3 index took 640 runs and
read up to 12.6 ps short of the search between its points.

The grids of tt_025C_1v80 are given below (slews in ns). Every check between grid points
was met on the last grid, so every table is written.

.. list-table::
   :header-rows: 1

   * - table
     - grid (SLEEP_B by D)
     - SLEEP_B slews added
     - D slews added
     - middles checked on the last grid
   * - setup_falling, D rises
     - 6 x 7
     - 0.1325, 0.255, 1
     - 0.1325, 0.255, 0.75, 1
     - 101
   * - setup_falling, D falls
     - 5 x 3
     - 0.255, 1
     - none
     - 30
   * - hold_falling, D rises
     - 5 x 7
     - 0.1325, 0.255
     - 0.1325, 0.255, 0.75, 1
     - 82
   * - hold_falling, D falls
     - 4 x 4
     - 0.255
     - 0.255
     - 33
   * - min_pulse_width, SLEEP_B high
     - 4
     - 1
     - (no D index)
     - 3

The bench ``latch_between`` of ``signoff/lpflow.toml`` reads each table at points that no
check or grid point holds and searches each constraint there on signoff's netlist. Its 15
entries are given below (ps). The worst is 0.73 of the bound, on the safe side (the table
asks for more time than the latch needs). Against 5% or 2 ps the same entries come to at most
0.66, but for the pulse width at 0.2 ns (1.45). On the kit's index the bench read 1.66 of the
bound (the hold of a rising D at 0.2 and 0.9 ns, table -44.5 ps, search -37.8 ps).

.. list-table::
   :header-rows: 1

   * - table
     - SLEEP_B 0.3, D 0.03 ns
     - SLEEP_B 0.2, D 0.9 ns
     - SLEEP_B 1.2, D 1.2 ns
   * - setup_falling, D rises (table / search)
     - -97.0 / -98.6
     - 62.7 / 62.0
     - -155.1 / -155.0
   * - setup_falling, D falls
     - 106.8 / 107.2
     - 376.2 / 381.3
     - 305.4 / 311.3
   * - hold_falling, D rises
     - 105.6 / 106.9
     - -38.6 / -37.8
     - 174.7 / 180.7
   * - hold_falling, D falls
     - -73.9 / -74.5
     - -329.5 / -335.0
     - -259.2 / -262.0
   * - min_pulse_width at SLEEP_B 0.2, 0.9 and 1.2 ns
     - 163.7 / 152.6
     - 155.3 / 157.7
     - 143.5 / 145.5

The check of the written values at the first grid's middle point is given below.

.. list-table:: tt_025C_1v80, SLEEP_B and D slews of 0.5 ns (the check's grid point), ps
   :header-rows: 1

   * - constraint
     - written
     - Q off its level there (second simulation)
     - 10% short
     - Q off its level there
   * - setup_falling, D rises
     - -63.0
     - 0.00%
     - -69.3
     - 100.00%
   * - setup_falling, D falls
     - 229.7
     - 0.00%
     - 206.8
     - 100.00%
   * - hold_falling, D rises
     - 79.6
     - 9.62%
     - 71.6
     - 28.14%
   * - hold_falling, D falls
     - -192.6
     - 9.94%
     - -211.9
     - 38.33%
   * - min_pulse_width, SLEEP_B high (D = 0, the greater)
     - 158.4
     - 0.00%
     - 142.6
     - 100.00%

Every check holds: the latch passes by the criterion (at most 10% of VDD off) at the written
value and fails 10% short of it. The setups and the pulse width are a cliff: Q either takes
the level or keeps the other one. A hold is a glitch on Q that grows as D moves earlier, so
its written value passes by a hair (design review case CR). ``tests/test_latch_hand.py``
runs a bisection written by hand in ngspice's own control language on its own deck
(straight ramps, ``meas`` of the least Q over the window) for the setup of a rising D at
this point: it finds -63.477 ps, the same grid step as the search's. signoff judges one
grid point of each table: the cell worked at 1.05 times each written value and was disturbed
30% short of it, for the setup of a rising D at SLEEP_B 0.5 and D 0.01 ns (-155.0 ps), that
of a falling D at 0.5 and 0.5 ns (229.7 ps), the holds at 0.255 and 0.01 ns (99.1 ps) and at
0.255 and 0.5 ns (-228.5 ps), and the pulse width at 0.01 ns (167.0 ps). The constraints lie
21.3% from the kit's at the median, a figure that signoff reports and does not judge, since
the definitions differ (the kit's tables carry ``violation_delay_degrade_pct : 10``).

The pulse width at SLEEP_B slews of 0.01, 0.5, 1 and 1.5 ns is 56.4, 93.3, 64.7 and 17.1 ps
for D = 1 and 167.0, 158.4, 154.5 and 127.0 ps for D = 0, and the greater is written. At
1.5 ns the edges overlap, and a pulse whose crossings lie 17 ps apart still spends about
0.5 ns above 40% of VDD, which writes a 1.

Both arcs of the latch kept the kit's 7 by 7 grid with no point added. signoff's worst
latch item is the SLEEP_B to Q fall transition between grid points (0.2024 ns, 2.372 fF):
table 51.19 ps, ngspice 52.37 ps, 0.45 of the bound of 5% or 2 ps. Its delays and slews
lie 15.4% from the kit's at the median, the furthest of the seven cells (the kit is slower).

Leakage by state lies between 7.34 and 8.32 pW at gmin = 1e-15 S: about 7.4 pW where Q
is 1 and about 8.3 pW where it is 0, whatever D and SLEEP_B are. At ngspice's default gmin of
1e-12 S the solver's conductances across the junctions carried most of it, and signoff's own
runs read 31.39 pW for D, SLEEP_B and Q high at that gmin against 7.336 pW at 1e-15 S (design
review, cases CS and DH, and section 7). ``tests/test_latch_power.py`` holds the two states
that an operating point alone cannot keep (the latch closed on D's other level) in a
transient of its own for 1 ms and averages the power over its last 0.1 ms, which must agree
with the written figures within 1%. The average needs about 100 us to settle, because D's
edge pushes the node between two closed transistors past the rail, and it drains back
through leakage alone; the operating point has no such history. The same file integrates
the supply power of the enable run, and of the closing edge and D's edges while the latch
holds, with ngspice's own ``meas ... integ`` at a quarter of the time step, within 1%.
Pin capacitance is 1.291 / 1.261 fF on D (rise / fall, with the latch open) and
1.235 / 1.234 fF on SLEEP_B.

The latch's constraints take 1864 of the library's 5653 runs at tt_025C_1v80 (section 5).

5 Figures
=========

The figures below come from ``asqcrit liberty --corners tt_025C_1v80`` on commit 6c45fb0,
from a cold cache on four cores, and from ``signoff run signoff/lpflow.toml`` on the library
that the same tree writes, which ended SIGNOFF PASS. The characterisation is deterministic:
a later commit that changes no deck, measurement or grid rule gives the same tables.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - median error of delays and slews against the kit's tables at tt_025C_1v80
     - 12.4% over 3352 entries (bound 25%); inputisolatch_1 is furthest, at 15.4%. The kit's
       own tables are 14.1% off fresh ngspice on the same netlists (architecture section 5.2)
   * - worst arc item over its bound (5% or 2 ps)
     - 0.48: isobufsrc_4, A to X, fall transition between points (0.2024 ns, 2.703 fF):
       table 23.91 ps, ngspice 22.95 ps
   * - worst arc item at a grid point
     - 0.58% (0.12 of the bound): clkinvkapwr_8, A to Y, fall transition (0.2823 ns,
       45.14 fF). Before each edge ran from its own operating point it was 1.39% (0.28), on
       isobufsrc_4's rising X after SLEEP falls (design review, case DI)
   * - fixed check point of isobufsrc_4 SLEEP (0.03451 ns, 0.0007612 pF)
     - 0.27 of the bound at its worst entry, the fall delay (table 20.29 ps, ngspice
       20.82 ps)
   * - arc items
     - 151 of 151 passed (48 between grid points), with the latch's setups, holds, pulse
       width, capacitances, leakage and energy
   * - runs
     - 5653 transient and operating-point runs (two for each point of an arc, one for each
       edge; 1864 of them for the latch's constraints), 23.1 core-minutes, 348 s on eight
       cores, from a cold cache on commit 749691f (``asqcrit liberty --corners``)
   * - planted faults
     - isobufsrc_4's restoring PMOS at twice its length: caught by arcs (A to X rise at
       0.65 ns, 31.88 fF: table 499.4 ps, ngspice 309.8 ps); the latch's hold tables under
       each other's edge of D, written from the cache: caught by arcs (hold of a rising D at
       0.5 and 0.01 ns: the table gives -42.24 ps, and the cell still fails at -35.93 ps)

Energies below zero stand in the tables below, each written because the supplies took back
more charge than they gave over its window (section 3). Every quiet input edge that rises
returns charge, since the input's own edge couples into the cell's nodes and no output moves.

.. list-table::
   :header-rows: 1

   * - cell
     - table
     - entries below zero
     - least (fJ)
   * - inputiso1p_1
     - rise_power of A when SLEEP, and of SLEEP when A
     - 7 of 7 each
     - -0.517 and -1.355
   * - inputiso0n_1
     - rise_power of A when !SLEEP_B, and of SLEEP_B when !A
     - 7 of 7 each
     - -1.416 and -1.389
   * - isobufsrc_1
     - fall_power of X related to SLEEP; rise_power of SLEEP when !A
     - 94 of 100; 7 of 7
     - -0.927; -3.216
   * - isobufsrc_4
     - fall_power of X related to SLEEP; rise_power of SLEEP when !A
     - 128 of 143; 7 of 7
     - -3.765; -12.865
   * - clkinvkapwr_8
     - fall_power of Y related to A
     - 168 of 168
     - -26.977 (at 0.0878 ns and 0.0005 pF)
   * - inputisolatch_1
     - rise_power of D when !SLEEP_B
     - 7 of 7
     - -2.078

The grids with the points added, the pin capacitances, the leakage of every state and every
table below zero are in ``reports/liberty_tt_025C_1v80.md``. signoff's notes of the run:
the stage has no kit table to be compared with, the EN and EN_B capacitances and the
latch's SLEEP_B energy are not simulated by signoff ("no allowed input sequence shows
them"), and capacitance, leakage and energy are compared only roughly (a factor of 1.35).
``tests/test_latch_power.py`` compares the latch's closing edge and D's quiet edges with
ngspice's own integral at a quarter of the time step, within 1%.

6 Mapped design and its path
============================

After writing each library, ``asqcrit liberty`` maps the design
``tests/cases/asqcrit_path.v`` to it with ``synth/map.ys`` and reads the mapped netlist into
OpenSTA with ``sta/mapped_path.tcl``, into ``mapped/`` beside the library. The design is
y = !(((a | b) & c) & !d) | e, which holds OR, AND, AND-NOT and inverter logic four levels
deep. Yosys maps it with ABC's classic mapper (``abc -liberty LIB -script "+strash;map"``),
because the default ``&nf`` mapper aborts on a library with no buffer cell. The stage
carries ``dont_use`` and is never mapped. The step fails on Yosys's exit status (ABC's
among it), on a log that does not reach the script's end, on any warning by Yosys's own
count (ABC's note that it finds no buffer is not one), on any cell left unmapped or marked
``dont_use``, and on any OpenSTA warning. The mapped netlist is given below.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - connections
   * - _5_
     - clkinvkapwr_8
     - A = e, Y = _2_
   * - _6_
     - inputiso1p_1
     - A = a, SLEEP = b, X = _3_
   * - _7_
     - isobufsrc_1
     - A = c, SLEEP = d, X = _4_
   * - _8_
     - inputiso0n_1
     - A = _3_, SLEEP_B = _4_, X = _0_
   * - _9_
     - inputiso0n_1
     - A = _0_, SLEEP_B = _2_, X = _1_
   * - _10_
     - clkinvkapwr_8
     - A = _1_, Y = y

OpenSTA times the design from a virtual clock with zero input and output delay, an input
slew of 0.15 ns on every input and a load of 0.02 pF on y, both off the index grids. The
script reports the worst path and the worst path from each edge at its start, and fails
when a path crosses fewer cells than the mapped design's longest path (four). The same
path is run in ngspice on the kit's cell netlists (signoff's copy in sign-off), with every
power and bias port on VDD and every ground port on 0. The start moves along the library's
driver waveform for the same slew, first up and then down, with 2 ns of settling after each
edge and a time step of at most 1 ps, and the load is the same capacitor. The other inputs
are held at every level that moves the output of each cell on the path (here one state),
and the slowest is kept. The delay runs from the input's 50% crossing to the output's 50%
crossing. The spec row ``mapped_path`` of ``signoff/lpflow.toml`` bounds OpenSTA's error
against ngspice at the worse of the two edges to 10%.

The figures below come from ``signoff run signoff/lpflow.toml`` on the library of section 5,
which ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - edge at b
     - cells on the path
     - OpenSTA (ps)
     - ngspice (ps)
     - error
   * - rise
     - _6_ (SLEEP to X), _8_, _9_, _10_
     - 411.3
     - 422.6
     - 2.7%
   * - fall
     - _6_ (SLEEP to X), _8_, _9_, _10_
     - 498.3
     - 480.1
     - 3.8%

The side state of both runs is a = 0, c = 1, d = 0, e = 0. The row's figure is 3.80% at the
fall of b (bound 10%), against 3.17% before each edge of the library's arcs ran from its own
operating point. The mapping and the OpenSTA read take about 1 s a library, and the
bench about 4 s. A planted fault hands OpenSTA the load in fF where its commands take pF;
the row fails with it (3652%). The mapped path is judged at tt_025C_1v80 alone, because the
corner sample of CI holds clkinvkapwr_8 and isobufsrc_4, which the mapped design does not
use alone. At ff_n40C_1v95, ``asqcrit liberty --corners`` times the same path at 305.2 ps
from the rise of b and 358.4 ps from its fall, with no run in ngspice.

7 Kit tables and corners
========================

The kit ships sky130_fd_sc_hd tables at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 among
the project's corners, and none at tt_n40C_1v80 or tt_125C_1v80, so the reference check
judges those three corners only and has nothing to compare at the other two. The stage has
no kit table at any corner. ``asqcrit liberty --corners`` with no corner writes every cell
at all five corners of architecture section 2.1, with the tt header and the kit's grids, and
``make liberty-corners`` writes the corner sample that CI judges: clkinvkapwr_8 and
isobufsrc_4 at ss_100C_1v60 (``signoff/lpflow_corners.toml``). The same sample at
ff_n40C_1v95 is cut from CI by architecture section 6 (README, section 3). The other cells
at ss_100C_1v60, the latch's constraints there, every cell at ff_n40C_1v95 and the two tt
corners without kit tables stand on ``signoff/pending`` until the release configuration
judges them.

At ff_n40C_1v95 a pulse of SLEEP_B of zero width between its 50% crossings already lets the
latch take D for both data levels at SLEEP_B slews of 1.125 ns and more, so the pulse width
there is searched as zero (section 3). The width falls from 10.3 ps at 1 ns to that zero, and
the table misses its check between grid points after three rounds (5.1 ps against 1.5 ps
from the search at 1.0625 ns, 0.92 of the bound of section 4), so the pulse-width table is
left out of that corner's library. The falling hold of D at ff_n40C_1v95 is left out by its
own check (design review, case DR). Both stand on ``signoff/pending``. Every other
constraint table meets its checks between grid points at all five corners.

The runs of every corner are given below, from ``asqcrit liberty --corners`` from a cold cache
on eight cores on commit 749691f. The kit's figures come from ``signoff run
signoff/lpflow.toml`` on that commit's library of tt_025C_1v80 and from ``signoff run
signoff/lpflow_corners.toml`` on the libraries of commit 124366d, whose tables of
clkinvkapwr_8 and isobufsrc_4 749691f keeps, which all ended SIGNOFF PASS. An arc item's ratio is the table's distance from ngspice over
the bound of 5% or 2 ps, whichever is greater.

.. list-table::
   :header-rows: 1

   * - corner
     - runs, all cells
     - cells judged by signoff
     - median against the kit (bound 25%)
     - worst arc item over its bound
   * - tt_025C_1v80
     - 5653, 23.1 core-minutes
     - all six and the stage
     - 12.4% over 3352 entries
     - 0.48, isobufsrc_4 A to X fall transition between points
   * - ss_100C_1v60
     - 4843, 18.3 core-minutes
     - clkinvkapwr_8, isobufsrc_4 (1186 runs)
     - 21.6% over 1120 entries; isobufsrc_4 is furthest, at 22.3%
     - 0.41, isobufsrc_4 A to X fall delay between points (table 689.6 ps, ngspice
       704.1 ps)
   * - ff_n40C_1v95
     - 7282, 22.5 core-minutes
     - clkinvkapwr_8, isobufsrc_4 (1910 runs) on 124366d; none in CI since the cut
     - 8.03% over 1680 entries; clkinvkapwr_8 is furthest, at 8.91%
     - 0.42, isobufsrc_4 A to X fall transition between points (table 161.0 ps, ngspice
       157.8 ps)
   * - tt_n40C_1v80
     - 5613, 20.2 core-minutes
     - none
     - no kit table
     - not judged
   * - tt_125C_1v80
     - 5276, 19.6 core-minutes
     - none
     - no kit table
     - not judged

``asqcrit kit-compare`` (section 10) sets cell_leakage_power and each input pin's
capacitances beside the kit's Liberty of the same corner. The ratios below, ours over the
kit's, come from its run on commit 6b8e7c4 on the libraries of this section and of
section 8. The kit's values stay in the uncommitted report.

.. list-table::
   :header-rows: 1

   * - cell
     - leakage, plain, tt_025C_1v80
     - leakage, extracted, tt_025C_1v80
     - leakage, ss_100C_1v60
     - leakage, ff_n40C_1v95
     - pin capacitances, plain, tt_025C_1v80
     - pin capacitances, extracted, tt_025C_1v80
   * - inputiso1p_1
     - 1.609
     - 1.584
     - not in the sample
     - not in the sample
     - 0.697 to 0.793
     - 1.043 to 1.153
   * - inputiso0n_1
     - 1.574
     - 1.554
     - not in the sample
     - not in the sample
     - 0.687 to 0.761
     - 1.042 to 1.136
   * - isobufsrc_1
     - 1.649
     - 1.628
     - not in the sample
     - not in the sample
     - 0.706 to 0.896
     - 0.973 to 1.117
   * - isobufsrc_4
     - 1.042
     - 1.022
     - 0.002
     - 1.502
     - 0.831 to 0.987
     - 1.014 to 1.142
   * - clkinvkapwr_8
     - 2.419
     - 2.393
     - 0.001
     - 1.506
     - 0.833 to 0.943
     - 1.022 to 1.159
   * - inputisolatch_1
     - 1.126
     - 1.105
     - not in the sample
     - not in the sample
     - 0.713 to 0.806
     - 1.015 to 1.207

At ngspice's default gmin of 1e-12 S the same cells read 4.4 to 7.1 times the kit's
leakage (design review, case DH). At ss_100C_1v60 the kit's leakage is about a thousand
times ours (7.94 nW for isobufsrc_4 against 14.24 pW), while signoff's own runs at that
corner, at the same gmin, read isobufsrc_4's states at 3.77 to 37.31 pW and pass ours. The
kit's figure at that corner does not follow from these models at this gmin, and nothing here
explains it. The pin capacitances of the corner sample lie at 0.81 to 0.95 of the kit's at
ss_100C_1v60 and 0.84 to 1.00 at ff_n40C_1v95. On the plain netlists every pin reads below
the kit's, and on the extracted ones within 0.97 to 1.21 of it, with the coupling capacitance
of the cell's own wiring added by the extraction.

signoff's leakage items on the latch, the one cell whose two states differ by the level that
it stores, are given below from ``signoff run`` on the library of section 5 with
``gmin=1e-15`` (``signoff/lpflow.toml``) and from the same configuration without its
``[spice] options``, so at ngspice's default of 1e-12 S. The written figures are 7.336 and
8.318 pW.

.. list-table::
   :header-rows: 1

   * - state
     - ngspice at 1e-12 S (pW)
     - ngspice at 1e-15 S (pW)
   * - D, SLEEP_B, Q (open, Q = 1)
     - 31.39
     - 7.336
   * - D, !SLEEP_B, !Q (closed, holding 0 with D = 1)
     - 32.74
     - 8.318

One arc was run by ``asqcrit kit-compare`` under both of the kit's model sets: clkinvkapwr_8
A to Y at 0.0531329 ns and 0.0039923 pF, each edge a run of its own. The characteriser and
signoff load ``libs.tech/combined``.

.. list-table::
   :header-rows: 1

   * - corner
     - combined, rise / fall (ps)
     - ngspice, rise / fall (ps)
     - difference
   * - tt_025C_1v80
     - 29.63 / 25.09
     - 29.06 / 24.61
     - -1.9% / -1.9%
   * - ss_100C_1v60
     - 37.86 / 38.56
     - 40.17 / 41.98
     - +6.1% / +8.9%
   * - ff_n40C_1v95
     - 23.80 / 15.63
     - 22.22 / 13.19
     - -6.6% / -15.6%

The two model sets agree within 2% at tt_025C_1v80 and differ by up to 15.6% at the fast
corner, more than the arcs bound of 5%, so a library is only as good as its model set there.

8 Extracted netlists
====================

``make liberty-extracted`` runs ``signoff extract signoff/lpflow_extracted.toml``, which
extracts each of the six lpflow cells from the kit's layout with Magic (coupling
capacitance only, no resistance, the configuration's ``parasitics = "c"``), compares it with
the kit's netlist in netgen, and writes ``build/extracted/CELL.spice``. netgen found the
circuits to match uniquely for all six cells, and two extractions wrote the same files. It then runs
``asqcrit liberty --extracted build/extracted`` and writes
``build/lib_extracted/CORNER/asqcrit_lpflow_extracted__CORNER.lib``. The characteriser
simulates exactly those files, the same ones that signoff simulates in its own run. The
method, the grids and their refinement, and every definition are those of sections 2 to 4.
The stage has no layout and is not in this library. An extracted netlist holds the kit's
devices with Magic's internal net names (``a_74_47`` for the kit's ``a_74_47#``) and one
capacitor for each pair of nets that couple, 32 in isobufsrc_1 and 57 in the latch.

Before any simulation the characteriser checks each cell's file. The run fails, and names the
file, when a cell has no file, when the file holds no subcircuit of the cell's name or no
``.ends``, when the subcircuit's ports are not exactly the kit's (a port missing, renamed,
added or repeated), and when a line is neither a device instance nor a capacitor with a plain
non-negative value. An arc left out of this library stands on ``signoff/pending`` as
``asqcrit:liberty_extracted:arc:CELL/PIN/CORNER`` with its error, apart from the rows of the
plain library. None was left out at tt_025C_1v80.

The mapped design of section 6 is mapped to this library as well, and the bench
``python3 -m asqcrit bench mapped_path_extracted`` runs its worst path in ngspice on
signoff's extracted netlists. The bench fails when a cell's netlist holds no coupling
capacitor, so that a plain netlist cannot stand in for an extraction. The spec row
``mapped_path`` of ``signoff/lpflow_extracted.toml`` bounds the error at the worse edge to
10%. A planted fault hands the characteriser the kit's plain netlists after the extracted
files have passed their checks, and the reference check of the extracted library must fail
with it.

The figures below come from ``asqcrit liberty --corners tt_025C_1v80`` with and without
``--extracted build/extracted`` on commit 6c45fb0, each from a cold cache on four cores, and
from ``signoff run signoff/lpflow.toml`` and ``signoff run signoff/lpflow_extracted.toml`` on
the two libraries that the same tree writes, which both ended SIGNOFF PASS. The kit's own
floor is the error of the kit's tables against fresh ngspice on the same netlists
(architecture section 5.2). An arc item's error is the difference of table and ngspice over
the bound of 5% or 2 ps, whichever is greater.

.. list-table::
   :header-rows: 1

   * - figure
     - plain netlists
     - extracted netlists
   * - median error of delays and slews against the kit's tables at tt_025C_1v80
     - 12.4% over 3352 entries (bound 25%)
     - 6.03% over 2908 entries (bound 10%)
   * - the kit's own floor on the same netlists
     - 14.1%
     - 7.0%
   * - cell furthest from the kit's tables
     - inputisolatch_1, 15.4%
     - inputiso1p_1, 7.85%
   * - worst arc item over its bound
     - 0.48: isobufsrc_4, A to X, fall transition between points (0.2024 ns, 2.703 fF):
       table 23.91 ps, ngspice 22.95 ps
     - 0.58: clkinvkapwr_8, A to Y, fall delay between points (1.288 ns, 170 fF): table
       424.2 ps, ngspice 436.9 ps
   * - worst arc item at a grid point
     - 0.58% (0.12): clkinvkapwr_8, A to Y, fall transition
     - 0.59% (0.12): inputiso0n_1, SLEEP_B to X, fall transition
   * - fixed check point of isobufsrc_4 SLEEP (0.03451 ns, 0.0007612 pF)
     - 0.27: fall delay, table 20.29 ps, ngspice 20.82 ps
     - 0.32: fall delay, table 24.07 ps, ngspice 24.72 ps
   * - arc items passed
     - 151 of 151 (48 between grid points)
     - 138 of 138 (44 between grid points)
   * - mapped path, OpenSTA against ngspice at the rise and the fall of b
     - 411.3 / 422.6 ps and 498.3 / 480.1 ps, 3.80%
     - 558.2 / 565.7 ps and 685.2 / 659.9 ps, 3.84%
   * - runs, from a cold cache on eight cores on commit 749691f
     - 5653, 23.1 core-minutes, 348 s
     - 5128, 22.1 core-minutes, 338 s
   * - planted fault
     - (section 5)
     - the kit's netlists in place of the extracted ones: caught by reference (12.4%
       against 10%)

A score of the extracted library of an earlier commit at 240 off-grid points found
isobufsrc_4's SLEEP to X rise delay at the fixed check point 1.007 of the bound (table
67.54 ps, ngspice 71.12 ps). With each edge run from its own operating point, the point now
holds, and no row stands for it on ``signoff/pending``. The grids of the extracted library
kept the kit's 7 by 7 grid except for inputiso1p_1 A and SLEEP (8 x 7), isobufsrc_1 SLEEP and
isobufsrc_4 SLEEP (10 x 10) and clkinvkapwr_8 (11 x 11), and
``reports/liberty_extracted_tt_025C_1v80.md`` lists the points added. On the libraries of
commit 8f22b7b, over the 2786 entries of both libraries' common grid points whose plain value
lies above 20 ps, the extracted delays and transitions were 12% greater at the median, and up
to 2.2 times at the lightest loads, where the coupling capacitance of the cell's own nets
counts most. The latch's constraints at SLEEP_B and D slews of 0.5 ns move from -63.0 to
-112.3 ps (setup of a rising D), 229.7 to 256.1 ps (setup of a falling D), 79.6 to 134.8 ps
and -192.6 to -201.4 ps (holds), and 158.4 to 251.0 ps (pulse width), and lie 46.0% from the
kit's at the median on commit 749691f, a figure that signoff reports and does not judge
(section 4). Every constraint table of the extracted latch meets its checks between grid
points, on grids of 6 x 7, 6 x 5, 5 x 7 and 5 x 5 (setup and hold of a rising and a falling
D) and 3 (pulse width).

Before each edge ran from its own operating point, both libraries' worst grid-point item
was the rising X of isobufsrc_4 after SLEEP falls (1.39% on the kit's netlist and 2.40% on
the extracted one), because the second edge of one transient started while the node between
the two pull-up devices was still leaking towards its quiescent level (design review, cases
CV and DI). ``bench/settled_start.py`` ran that point with longer settling.


9 Ring oscillator
=================

A ring of 31 stages of ``cells/asqcrit_stage.spice`` correlates the stage's tables with the
transistors. Every stage holds EN high and EN_B low, its readout Q is left open, and its
output drives exactly the next stage's A, so each stage sees the load that the Liberty's A
capacitance gives it in OpenSTA. The ring is built twice, once in ngspice and once in
OpenSTA, and the two periods are compared.

The transistor ring starts from an initial condition that sets the odd stage outputs high
and the even ones low, because an odd ring also has a DC solution with every node at
mid-supply, where a transient from the operating point would sit. It runs under gear with
the characteriser's gmin and a maximum step of 1 ps for 56 ns, and its period is the mean
of cycles 3 to 8 between rising VDD/2 crossings at stage 16's output. The step is checked by
a second run at a quarter of it (0.25 ps, for 30 ns): the mean of cycles 3 and 4 must agree
within 0.1%. Each run may take at most ten times as many time points as its window holds
maximum steps (560000 and 1200000), and a run that reaches the count fails with it. A run
whose output does not oscillate, holds fewer than the cycles that it needs, or has a cycle
that does not swing below the library's lower slew threshold and above its upper one fails
with that reason and never yields a period. The two runs are two circuits (the title names
the step), so they run side by side.

``sta/ring_period.tcl`` reads the written library and a Verilog netlist of the closed ring,
which ``asqcrit/liberty/ring.py`` generates at run time and marks as generated. EN and EN_B
are top-level ports held by ``set_case_analysis``. The script breaks the loop at stage 1's A,
which moves to a new input port, because OpenSTA would otherwise break the closed ring at an
arc of its own choosing and time 30 stages. A stage instance of its own stays on the loop
net in place of stage 1's A, so that the last stage drives exactly one A pin, and the net
leaves by a new output port with no load. The input slew at the break, rising and falling,
is iterated to the ring's own output slews at stage 31 until neither moves by 0.1 ps or more,
at most five times. Slews are read only after a first ``report_checks``, because
``get_property`` of a slew or arrival as the first timing query ends OpenSTA 3.1.0 with a
segmentation fault. The period is the sum of the rising and the falling trip from the break
to the loop net. The script's lines are refused, and the period with them, unless each trip
holds exactly one A to Y arc of each of the 31 stages, each with a delay above zero, and the
slew has settled within five iterations.

The bench ``python3 -m asqcrit bench ring_period`` of ``signoff/lpflow.toml`` runs both at
tt_025C_1v80 on signoff's netlist of the stage and the library in ``build/lib``. Its
accuracy rows are ``ring_period`` (OpenSTA's period against ngspice's, at most 10%) and
``ring_step`` (the step check, at most 0.1%). The planted fault
``tests/faults/ring_one_trip.patch`` sums the rising trip alone, and ``ring_period`` must fail
with it. ``make ring`` writes the library at the three tt corners, runs the ring at each,
and writes ``reports/ring.md`` and its record ``reports/ring.json``, with the chain's stage
delay and path limits at the same corner from the chain benches over the CI capture list.

The figures below come from ``asqcrit ring --libraries build/lib_all`` on commit 6c45fb0,
with the libraries that ``asqcrit liberty --corners`` wrote on the same tree (section 7), which
wrote ``reports/ring.md``: 234 runs from a cold cache in 1022 s on two cores. Against the
libraries of commit a8b7a9a, only OpenSTA's period at tt_n40C_1v80 moved (5.7489 to 5.7508 ns).

.. list-table::
   :header-rows: 1

   * - figure
     - tt_n40C_1v80
     - tt_025C_1v80
     - tt_125C_1v80
   * - period by OpenSTA (ns)
     - 5.7508
     - 5.9494
     - 6.1448
   * - period by ngspice, cycles 3 to 8 (ns)
     - 5.8280
     - 6.0398
     - 6.2521
   * - error of OpenSTA (bound 10%)
     - 1.33%
     - 1.50%
     - 1.72%
   * - cycles 3 and 4 at 1 ps and at 0.25 ps (ns)
     - 5.82803 / 5.82767
     - 6.03983 / 6.03938
     - 6.25213 / 6.25184
   * - step check (bound 0.1%)
     - 0.0061%
     - 0.0075%
     - 0.0046%
   * - settled input slew at the break, rise and fall (ps)
     - 77.82 / 62.26
     - 79.24 / 74.97
     - 83.24 / 93.45
   * - period over 62 (ps)
     - 94.00
     - 97.42
     - 100.84
   * - the chain's stage delay (ps)
     - 94.00
     - 97.41
     - 100.84

OpenSTA's period lies 1.3 to 1.7% below ngspice's at every tt corner. The slew settled in two
iterations at each corner, because a stage's output slew hardly depends on its input slew
after a few stages. The stage delay that the ring implies (period over 62) lies within
0.01% of the chain's stage delay, which is measured on a stage inside the chain (chain
datasheet, section 4). Only tt_025C_1v80 is judged by a configuration; the ring at the other
two corners stands on ``signoff/pending`` until the release configuration judges it.

A hand calculation on the tables of the stage's sample of commit a8b7a9a
(``lib/asqcrit_lpflow__tt_025C_1v80.asqcrit_stage.lib``) stands beside OpenSTA's period: the
ring's own slews were found by iterating the rise and fall transitions at the A pin's rise and fall capacitance, and 31
times the sum of cell_rise and cell_fall there, each read bilinearly, gives 5.94936 ns,
against OpenSTA's 5.94936 ns (a test holds the two within 1%). At tt_025C_1v80 the run at
1 ps takes about 115 s of one core and the run at 0.25 ps about 250 s, so the bench takes
about 260 s on two cores, and the fault takes its runs from the cache.


10 Comparison with the kit
==========================

``asqcrit kit-compare`` sets each written library beside the kit's Liberty of the same
corner and writes ``reports/kit_compare.md``. The kit's file is
``libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__CORNER.lib``, never the ``_ccsnoise`` file of
the same library. For every lpflow cell that a written library holds, the report gives
cell_leakage_power and the capacitance, rise_capacitance and fall_capacitance of every input
pin, ours and the kit's, and their ratio. Each value is converted by its own library's
leakage_power_unit and capacitive_load_unit. The kit's file is read at run time for this
comparison only. No value from it goes into a written library, and
``reports/kit_compare.md``, which holds the kit's values, is kept out of the repository.

The command takes the options below. ``--library`` and ``--report`` can be repeated, and the
values given replace that option's defaults.

.. list-table::
   :header-rows: 1

   * - option
     - value
     - default
   * - ``--library FOLDER``
     - the corner folder of one written library
     - ``build/lib/tt_025C_1v80``, ``build/lib_corners/ss_100C_1v60`` and
       ``build/lib_extracted/tt_025C_1v80``
   * - ``--report FILE``
     - one ``report.json`` of signoff
     - ``build/signoff/lpflow/report.json``, ``build/signoff/lpflow_corners/report.json`` and
       ``build/signoff/lpflow_extracted/report.json``
   * - ``--arc-corners``
     - corners of the model-set arc
     - tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95
   * - ``--out``
     - the report
     - ``reports/kit_compare.md``

The name of a corner folder gives the corner, and the file in it gives the kind of library
(``asqcrit_lpflow__CORNER.lib`` is plain and ``asqcrit_lpflow_extracted__CORNER.lib`` is
extracted). A library need not hold all six lpflow cells. ``make liberty-corners`` writes
clkinvkapwr_8 and isobufsrc_4 alone, and the report names the four cells that such a library
does not hold. The stage has no kit cell and is not compared. At a corner where the kit
ships no Liberty (section 7), the library is still read, and the report says that nothing is
compared there. The report's header names the command as the written library's header does
(section 1).

For each library compared, the report gives signoff's reference median with its bound and
entry count, and the arcs item furthest over its bound (the table's distance from ngspice's
furthest value, over 5% of that value or 2 ps, whichever is greater). These come from the
one report whose reference check has the figure ``kit_median_error_CORNER_KIND_pct`` for the
library's corner and kind (KIND is plain or extracted). The bound and entry count come from
the reference item ``CORNER/KIND``, and an arcs item is ``CELL/CORNER/delay`` or ``slew`` with
its ``table_ps`` and ``ngspice_ps``. With the defaults, ``lpflow`` judges the plain library at
tt_025C_1v80, ``lpflow_corners`` the plain library at ss_100C_1v60, and ``lpflow_extracted``
the extracted library at tt_025C_1v80. A report that judges no library given is read and not
used. No configuration judges ff_n40C_1v95 since its sample was cut from CI, so a library of
that corner has no report to take its figures from.

Every input is read before the first simulation, and the command fails, naming the file,
when any of the following holds:

- a corner folder is missing, its name is not a corner, or it holds both libraries or neither
- two libraries of one corner and kind are given, or a path is given twice
- a library holds none of the six lpflow cells, or holds a cell that asqcrit does not know
- a compared cell or input pin is missing from either library, or one of the four attributes
  is missing or is not a number
- a unit cannot be read, or a library's nom_voltage and nom_temperature are not those of the
  corner within 5 mV and 0.5 C
- the kit's file is missing at a corner where the kit ships one
- a report is missing or is not JSON, or lacks a figure, item or section named above
- no report, or more than one, judges the corner and kind of a library compared
- a path lies outside the project's root

The characteriser reads the device models of ``libs.tech/combined``. ``kit_setup`` with
``models="ngspice"`` reads the same process section of ``libs.tech/ngspice/sky130.lib.spice``
instead. In both files the sections of tt, ss and ff hold only ``.param`` and ``.include``
lines, and no file that they include holds a ``.lib`` line, so one reader writes either
set's lines into the deck, and no deck names a whole library file with ``.lib``. The report
runs clkinvkapwr_8 A to Y under both sets at an input slew of 0.0531329 ns (a point of the
kit's slew index) and a load of 0.0039923 pF (which lies between the cell's kit loads
0.0018826 and 0.0070883 pF), at each corner and set, with the characteriser's arc deck. As
in section 2, each input edge is a run of its own from its own operating point, so each
corner and set takes two runs. cell_rise comes from the run whose input falls and cell_fall
from the run whose input rises, and the command fails when a run lacks its delay or edges,
or when the two runs do not give one output rise and one output fall. The figures below
come from a run of the command at tt_025C_1v80 alone (``--arc-corners tt_025C_1v80``), whose
four runs took 2 s.

.. list-table::
   :header-rows: 1

   * - corner
     - model set
     - rise delay (ps)
     - fall delay (ps)
     - difference
   * - tt_025C_1v80
     - combined
     - 29.63
     - 25.09
     - (reference)
   * - tt_025C_1v80
     - ngspice
     - 29.06
     - 24.61
     - rise -0.57 ps (-1.93%), fall -0.48 ps (-1.92%)

Under the ngspice set both edges are 1.9% faster. signoff simulates with
``libs.tech/combined``, as the characteriser does, so the written tables stay on that set.
