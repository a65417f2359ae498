# asqcrit

asqcrit characterises single-event transients (SET) in six sky130 low-power cells. For every
input state it finds the reverse-biased junctions from the operating point and, under two
current models (the double exponential and the bias-dependent model), searches the critical
charge of each against the output load and tabulates the generated pulse width against LET
and load. The tables are refined at their midpoints and played back against fresh runs at
points they never held. Every figure comes from the project's own ngspice runs on the kit's
netlists and device models.

The study holds sky130_fd_sc_hd__lpflow_inputiso1p_1, inputiso0n_1, isobufsrc_1,
isobufsrc_4, clkinvkapwr_8 and inputisolatch_1 (struck only in its hold state) at
tt_n40C_1v80, tt_025C_1v80 and tt_125C_1v80. The parts of the design that are not built yet,
and every table that missed, are listed with their reasons in `signoff/pending`.

A self-triggered pulse-capture chain after On Chip Characterization of Single Event
Transient Pulse Widths, Chapter III (Pulse Capture Circuit), is built from sky130_fd_pr
devices in `cells/`. It captures a strike at stage 2 and decodes the latched pattern into a
width: the count of changed stages times the stage delay, and never less than the path limit
of the strike's current model, since a latched pulse has crossed the whole path to the hold.
The decoded width is judged against the struck-node width. Its datasheet is `doc/chain.rst`.

## 1 Tools

The tools below must be on the machine.

| tool | use |
|---|---|
| Python 3.11 (`python3.11`) | the package, in a virtual environment made by `make` |
| ngspice 45 (`ngspice`) | every simulation, in batch mode |
| sky130A at `$PDK_ROOT` | device models (libs.tech/combined) and cell netlists (libs.ref/sky130_fd_sc_hd) |
| Yosys 0.69 (`yosys`, with `yosys-abc`) | maps a small design to every written library (`synth/map.ys`) |
| OpenSTA 3.1.0 (`sta`) | times the mapped design's worst path (`sta/mapped_path.tcl`) |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Magic 8.3 (`magic`) and netgen 1.5 (`netgen`) | called by `signoff extract`, which extracts the lpflow cells from the kit's layouts |
| make, patch, git | set-up and the planted faults |

The Python packages (numpy, scipy, spicelib, matplotlib, distributed, liberty-parser, pytest)
are installed from PyPI by `make` into `.venv/`.

## 2 Set-up and use

Each of the two commands below does its own set-up on a fresh machine.

| command | what it does |
|---|---|
| `make study` | runs the main study on the embedded default: all six cells at the three tt corners on a local process pool |
| `make test` | passes the unit and simulation tests |
| `make liberty` | characterises the six lpflow cells (inputiso1p_1, inputiso0n_1, isobufsrc_1, isobufsrc_4, clkinvkapwr_8, and the latch inputisolatch_1 with its setup, hold and pulse-width constraints) and the chain stage at tt_025C_1v80 and writes `build/lib/tt_025C_1v80/asqcrit_lpflow__tt_025C_1v80.lib`, with `characterisation.md` and `.json` beside it (doc/liberty.rst), then maps `tests/cases/asqcrit_path.v` to the library with Yosys and times it in OpenSTA (into `mapped/` beside the library); it fails when the mapping or OpenSTA fails or warns, when an arc left out of the file has no row `asqcrit:liberty:arc:CELL/PIN/CORNER` in `signoff/pending`, or such a row names an arc that was written (a latch constraint table left out by its check at the grid's middle point or between its grid points counts as an arc: `asqcrit:liberty:arc:inputisolatch_1/D.hold_rise/CORNER`) |
| `make liberty-corners` | characterises clkinvkapwr_8 and isobufsrc_4 at ss_100C_1v60 into `build/lib_corners/ss_100C_1v60/asqcrit_lpflow__ss_100C_1v60.lib`, the corner sample that CI judges (architecture section 5.6; the sample at ff_n40C_1v95 is cut, section 3); `.venv/bin/asqcrit liberty --corners` with no corner writes every cell at all five corners of architecture section 2.1 |
| `make liberty-extracted` | runs `signoff extract signoff/lpflow_extracted.toml`, which writes the Magic extraction of each of the six lpflow cells to `build/extracted/CELL.spice`, and characterises exactly those files into `build/lib_extracted/tt_025C_1v80/asqcrit_lpflow_extracted__tt_025C_1v80.lib` (no stage, since it has no layout), with the same reports and mapping; it fails before the first simulation when a cell's file is missing or garbled, and on the pending list it reads the rows `asqcrit:liberty_extracted:arc:CELL/PIN/CORNER` |
| `make ring` | writes the Liberty at the three tt corners, then at each runs the 31-stage ring of chain stages in ngspice (the mean of cycles 3 to 8, with the step checked against a quarter of it) and times it in OpenSTA from the written library (`sta/ring_period.tcl`), runs the chain benches over the CI capture list for the chain's stage delay and path limits, and writes `reports/ring.md` and its record `reports/ring.json` |
| `.venv/bin/asqcrit kit-compare` | after `make liberty`, `make liberty-corners`, `make liberty-extracted` and the three signoff runs, compares cell_leakage_power and each input pin's capacitances of every lpflow cell that a written library holds with the kit's Liberty of the same corner, naming the lpflow cells that the library does not hold, takes each library's reference median and worst arcs item from the one signoff report that judges its corner and kind, runs clkinvkapwr_8 A to Y under both of the kit's model sets (`libs.tech/combined` and `libs.tech/ngspice`), one run for each input edge, and writes `reports/kit_compare.md`, which holds the kit's values and is never committed. `--library FOLDER` names a library's corner folder and `--report FILE` a signoff report, and each can be repeated (default: the corner folders `build/lib/tt_025C_1v80`, `build/lib_corners/ss_100C_1v60` and `build/lib_extracted/tt_025C_1v80`, and `report.json` of `build/signoff/lpflow`, `lpflow_corners` and `lpflow_extracted`), and `--arc-corners` the corners of the model-set arc (doc/liberty.rst, section 10) |
| `make chain` | runs the chain benches at the three tt corners over the whole capture list (12 charges and 28 check LETs for each model), measures the hold phase against its sizing rule and the decode error with the hold moved a quarter of a stage delay either way, and writes `reports/chain.md` |

The main study writes the outputs below. The reports are small and committed; the lookup
files are results and are not.

| output | content |
|---|---|
| `reports/study.md` | tables written, latched upsets, worst playback error per corner, and the tables that missed |
| `reports/side_by_side.md`, `.csv` | critical charge and LET under both models at 2 fF, widths at LET 10 and 50, model difference, and the struck node's trough (n-hit) or peak (p-hit) at each critical charge with its overdrive mark |
| `reports/width_playback.png`, `charge_playback.png`, `model_difference.png` | histograms of the playback error over its bound and of the difference between the models |
| `reports/run_record.json` | command, date, seed, corners, cells, point count, cache hits, points repeated within the run, garbled cache entries, wall time and cores |
| `tables/CORNER/CASE.json` | critical charge against load, with the struck node's peak, trough and overdrive mark at each, and width against overdrive and load, for both models |

A lookup file answers a query by LET (MeV cm2/mg) and load (fF) for one current model
(`--model`, default `dexp`, the double exponential), and the answer names the model and the
corner. Below the critical LET the answer is "no upset":

    .venv/bin/asqcrit lookup tables/tt_025C_1v80/inputiso1p_1.A0_SLEEP0.a_68_297_n.json --model bias --let 20 --load 3

The critical charge is searched up to the charge of LET 200 (twice the study's highest LET),
and a load with no upset there is a result. No strike of the study goes above that charge.
Loads with no upset lie above the ones that upset, because the critical LET rises with load.
Where the critical LET passes 100 between two loads of the grid and the upper one has no
upset, the load where LET 100 stops upsetting is found to 1%, and both ends of that search get
a critical charge. The critical-charge table ends at the last load that upsets, and the lookup
answers "no upset" above it. The width columns hold the loads whose critical LET lies below
100, and the first load above them, whose critical LET lies between 100 and 200, closes the
table with a column from u = 0.005 up to the overdrive where the column below it ends. Where
the critical LETs of two neighbouring columns differ by more than two, loads are inserted at
their log midpoint, at most five levels deep, so that no column's nodes lie above LET 200; a
table whose gap stays open is not written. A case with no
upset below LET 200 at any load answers "no upset" everywhere, and a case whose critical LET
lies above 100 at every load has a critical-charge table only, so its lookup answers "no
upset" up to LET 100. Between the nodes the critical charge is interpolated as log Q against
log load. Just above the critical LET the width grows as the square root of the overdrive
u = LET / LET_crit - 1, so below the first node (u = 0.005) the lookup answers with that
node's width times the square root of u / 0.005 and marks the answer as at the critical edge.

Every strike records the highest and lowest voltage of the struck node up to the output's
crossing of VDD/2 (the whole window when the output does not cross). A critical charge whose
struck node went past VDD + 0.7 V or below -0.7 V is marked "past forward bias" in the
side-by-side table, in the lookup file (`past_forward_bias` at each load of the charge
table) and in `reports/study.md`. Such a node lies beyond the forward bias of the junction
that the strike crosses, which would clamp it in silicon, so the critical charge rests on a
node voltage that the cell would never reach. The figure itself is given as simulated. Every
marked critical charge is checked at a quarter of its model's step with two runs, just below
and just above it by the charge shift that would move the width at u = 0.005 by half its
bound, and a table whose check fails is not written (doc/strike.rst, section 4). The double exponential does this on inputiso1p_1 with A = 0 and
SLEEP = 1 through a_150_297#, where the bias-dependent model, which stops collecting as the
junction loses its reverse bias, gives no upset.

The double exponential runs at a maximum step of 1 ps. The bias-dependent model runs at
1 ps with a time point every 0.25 ps for the first 20 ps of the strike, because its published
rise and collection time of 0.5 ps are not followed at a plain 1 ps step. Both settings are
held by the `step_convergence` row (doc/strike.rst, section 2).

Every strike point may take at most ten times as many time points as its window holds
maximum steps (21000 for the 2.1 ns window), and a point that reaches that count fails with
that reason. A table that misses a midpoint after five levels or misses its playback, and a
case with a point that ngspice could not finish, are left out of the lookup files and named
in `reports/study.md` with the measured error or ngspice's reason.

The study keeps one run folder for each batch under `build/run/` and caches the figures of
every point under `build/cache/`, so a second run takes every point from the cache. The
summary line and the run record count a point asked for again within one run as repeated,
not as taken from the cache. Other
cells, corners or models are chosen on the command line, for example
`.venv/bin/asqcrit study --cells inputiso1p_1 --corners tt_025C_1v80 --models dexp`.
`--workers N` sets the number of ngspice processes (default: the core count), `--build DIR`
the folder of run folders and the cache (both may stand before or after the command), and
`--scheduler tcp://HOST:PORT` sends the batches to a running Dask distributed cluster in
place of the local pool. The workers of such a cluster must hold the same asqcrit, ngspice
and kit as the client.

The study checks its arguments and folders before the first simulation. Every cell and
corner must be known and named once, `--workers` must be at least 1, and `--build`,
`--reports` and `--tables` must name folders, or paths where folders can be made. The two
output folders must be separate and must not hold the working folder or the build folder,
and a linked output folder is written behind its link. A fault of the set-up, such as
ngspice missing, ends the study with one line and exit status 1. The reports and lookup
files are written to staging folders and put in place only when the study has finished, so
a failed or stopped study leaves the previous ones whole. SIGINT or SIGTERM stops the study:
its batches are cancelled, the pool's workers and their ngspice processes are ended, and it
exits with 128 plus the signal number. Points that finished stay in the cache. A cache entry
that lacks a figure of its kind of point is removed and run again, and the run record counts
such entries.

The chain's width axis can be read against a ring frequency measured on silicon.
`asqcrit.rescale.rescale_widths(captures, ring_frequency_hz, corner, model)` takes the
decoder's records (or runs given as stage numbers) and returns their widths with the chain's
stage delay and the named model's path limit both scaled by the ring's simulated frequency
over the given one, read from `reports/ring.json`. `model` is `dexp`, `bias`, or `both` for
the pair of widths under the two limits. An empty run comes back as no capture and a run that
reaches the struck or the last stage as an overflow with its lower bound; at the simulated
frequency the widths are exactly the decoder's.

    from asqcrit.rescale import rescale_widths
    rescale_widths([(16, 17)], 1.62e8, "tt_025C_1v80", "both")

## 3 Sign-off

`signoff run signoff/set.toml` is the sign-off of the strike study, run with `.venv/bin` on
`PATH` because its benches call `python3 -m asqcrit bench`. Only a last line of
`SIGNOFF PASS` is signed off. It runs clkinvkapwr_8 at the three tt corners and
inputiso1p_1 at tt_025C_1v80, once, inside its benches. inputiso1p_1 ran at all three tt
corners until the Liberty sign-off joined CI; `.ci/run` then took 57.2 minutes on two cores on
an idle machine (commit f1f4bdc), past the 54 minutes at which architecture section 6 cuts
the CI sample, so its strike rows (playback and recorded critical charges) carry
`corners = ["tt_025C_1v80"]` with that reason, and its other two corners stand on
`signoff/pending` until `signoff/release.toml` judges them. Its junction-bias row and the
`step_convergence` rows still run at every tt corner, and clkinvkapwr_8 keeps every accuracy
row of the strike study at every tt corner for both current models. `.ci/run` then took
60.8 minutes on commit 58eccb6, when the latch's constraint tables were refined between their
grid points, so the next two cuts of architecture section 6 apply: the corner sample at
ff_n40C_1v95 (below), and inputiso1p_1's struck cases other than its output X and the NOR
output a_68_297#. Its strike bench runs with `--nodes X 'a_68_297#'`, which leaves out the
case through a_150_297# (the CI sample's forward-bias ladder), and `python3 -m asqcrit rows`
writes the rows of the nodes struck. Both cuts stand on `signoff/pending` until the release
configuration judges them. Its spec rows are the playback gates `width_playback` and
`charge_playback` of each cell (worst error over its bound at most 1.0), the hand checks
`let_to_charge` and `bias_model_charge`, the junction bias `struck_junction_bias` of each
cell, and one recorded row for the critical charge of every struck case
(`signoff/set.strike.toml`, written by `python3 -m asqcrit rows`). The bench
`python3 -m asqcrit bench step_convergence` adds the accuracy rows `step_convergence` of
each current model at each tt corner: on inputiso1p_1 (A = 0, SLEEP = 1, X, n-hit) at
50 fF, the critical charge, each searched to 0.001%, and the width at u = 0.01 at the
model's steps against a quarter of them, within 0.025% and within a quarter of the width
bound. The chain bench
(`python3 -m asqcrit bench chain`) adds the accuracy row `decode_error` (at most 1.0 stage
delay, at the three tt corners, over the 12 charges and the 14 check LETs 2 x 1.15^k with k
even for each model; a capture of that list that overflows or is missed leaves the figure out,
and the row fails), the sizing rows `trigger_over_widest`, `spare_stages` and `overflow_pair`,
and recorded rows for the stage delay, inverter delay, transition ratio, the stage reached at
the hold, the path limit, trigger delay and widest capture. Three planted faults in
`tests/faults/` must each fail their row. The decoder fault reruns no simulation: the cache
key holds the deck, the contents of its included files (not their paths, which differ in
signoff's copy) and the code that measures a point, and the decoder reads the cached latched
pattern.

`signoff run signoff/lpflow.toml` is the sign-off of the Liberty at tt_025C_1v80, run after
`make liberty`. signoff simulates the cells again and judges the logic, the Liberty's reading
by OpenSTA and Yosys, every delay and transition table at a grid point and between points
(5% or 2 ps), the latch's setup, hold and pulse width at one grid point (the cell works at
each and is disturbed 30% short of it), pin capacitance, leakage and energy (a factor of
1.35), and the median error against the kit's own tables (at most 25%). The project's own
bounds on the latch's constraints, leakage and energy are tested as the Liberty datasheet, section 4,
gives them. Its first planted fault doubles the length of the
restoring PMOS of isobufsrc_4 in the characteriser and characterises again in signoff's copy,
where the other cells come from the cache; the arcs of isobufsrc_4 must fail. Its bench
`mapped_path` maps `tests/cases/asqcrit_path.v` afresh, times the worst path in OpenSTA from
both edges at its start and runs the same path in ngspice on signoff's netlists; OpenSTA's
delay must lie within 10% of ngspice's at the worse edge, and a second planted fault, which
hands OpenSTA the load in fF, must fail that row. A third writes the latch's hold tables
under each other's edge of D, from the cache, and the latch's hold must fail. Its bench
`ring_period` times the 31-stage ring in OpenSTA from the library (the rising and the falling
trip around the ring, each of exactly 31 stage arcs, with the input slew at the break iterated
to the ring's own) and runs the transistor ring in ngspice on signoff's netlist of the stage.
The accuracy row `ring_period` bounds OpenSTA's period against ngspice's to 10%, and
`ring_step` bounds the ring's period of cycles 3 and 4 at its 1 ps step against a quarter of
it to 0.1%. A fourth planted fault sums the rising trip alone, and `ring_period` must fail.
The ring is judged at tt_025C_1v80 alone; `make ring` measures it at the other two tt corners.
Its bench `latch_between` reads the latch's setup, hold and pulse-width tables of the written
library between their grid points, as a timer reads them, at SLEEP_B and D slews of 0.3 and
0.03, 0.2 and 0.9, and 1.2 and 1.2 ns (the pulse width at SLEEP_B slews of 0.2, 0.9 and
1.2 ns), and searches each there by the datasheet's definitions on signoff's netlist of the
latch; the accuracy row `latch_between` bounds the worst error to the constraint class's
bound of 10% or 4 ps (Liberty datasheet, section 4), and the bench prints each error against
the arcs' 5% or 2 ps as well. A fifth planted fault takes every check of the latch's tables
between grid points as met, so that they keep the kit's 3 by 3 index, and `latch_between`
must fail.
Every characterisation run and every signoff run of the Liberty uses gmin = 1e-15 S (the
configurations' `[spice] options`), at which the devices and not the solver's conductance to
ground carry the leakage.

`signoff run signoff/lpflow_corners.toml` is the sign-off of clkinvkapwr_8 and isobufsrc_4 at
ss_100C_1v60, run after `make liberty-corners`, with the same checks and the kit's median
bound of 25%. Its sample at ff_n40C_1v95 is cut (above). The other four cells at
ss_100C_1v60, the latch's constraints there, every cell at ff_n40C_1v95, and the two tt
corners at -40 C and 125 C are written by `.venv/bin/asqcrit liberty --corners` and stand on
`signoff/pending` until the release configuration judges them.

`signoff run signoff/lpflow_extracted.toml` is the sign-off of the library from extracted
netlists, run after `make liberty-extracted`. signoff extracts the cells again in its own
folder and judges the same checks on those netlists, with the kit's median bound of 10%. Its
bench `mapped_path_extracted` times the mapped design's worst path on this library and runs
it in ngspice on the extracted netlists, within 10% at the worse edge, and fails on a netlist
with no coupling capacitor. Its planted fault hands the characteriser the kit's plain
netlists after the extracted files have passed their checks, and the reference check must
fail. The figures of both libraries side by side are in the Liberty datasheet, section 8.

`.ci/run` installs what it uses, runs `make test`, runs `make liberty` and
`signoff run signoff/lpflow.toml`, `make liberty-corners` and
`signoff run signoff/lpflow_corners.toml`, `make liberty-extracted` and
`signoff run signoff/lpflow_extracted.toml`, then `signoff run signoff/set.toml`, prints
`signoff/pending`, and fails when any of the four sign-offs fails or when an accuracy row (`width_playback`,
`charge_playback`, `step_convergence`, `decode_error`, `mapped_path`, `ring_period`, `ring_step`, `latch_between`, an arcs or reference item) stands on
the pending list.

Pinned to two cores (`taskset -c 0,1`) on a clean clone with an empty HOME on an idle
machine, `.ci/run` took 3647 s (60.8 minutes) on commit 58eccb6: set-up 28 s, `make test`
156 s, `make liberty` 603 s, `signoff run signoff/lpflow.toml` 436 s, `make liberty-corners`
204 s (ss_100C_1v60 74 s, ff_n40C_1v95 128 s), its sign-off 5 s, the extraction and
`make liberty-extracted` 690 s, their sign-off 21 s, and `signoff run signoff/set.toml`
1502 s. The same host took 439 s for the `make liberty` of the commit before the latch's
constraint tables were refined, and hosts differ: commit ba39ae0 took 2254 s on another. That run passed 54 minutes, so the CI sample is cut by architecture section 6 as
section 3 gives, with the corner sample at ff_n40C_1v95 and inputiso1p_1's case through
a_150_297#; those are all the cuts that section lists. With both cuts, `.ci/run` took 3541 s
(59.0 minutes) on commit c6c236d on the same host, pinned and idle in the same way: set-up
29 s, `make test` 148 s, `make liberty` 612 s, `signoff run signoff/lpflow.toml` 395 s,
`make liberty-corners` 72 s and its sign-off 3 s, the extraction and `make liberty-extracted`
677 s and their sign-off 22 s, and `signoff run signoff/set.toml` 1579 s, where the chain
bench, which runs beside the strike benches, ends last. That is still past 54 minutes, and no
further cut is written in architecture section 6.

## 4 Files

| path | content |
|---|---|
| asqcrit/ | the package: kit, deck, ngspice, raw, measure, strike, search, table, tables, corner, cache, executor, signals, study, chain, rescale, bench, report, ring_report, publish, plots, commands, cli, and `liberty/` (cells, header, characterise, constraint, latch_grid, between, measure, grid, write, mapping, ring, kit_compare, command) |
| synth/, sta/ | `map.ys`, the Yosys script that maps a design to a written library, `mapped_path.tcl`, which times the mapped design's worst path in OpenSTA, and `ring_period.tcl`, which times the ring of stages (its Verilog is generated by `asqcrit/liberty/ring.py` at run time) |
| cells/ | the chain's own subcircuits: `asqcrit_stage.spice` (stage and bare inverter) and `asqcrit_trigger.spice` (SR latch, trigger delay, hold drivers) |
| asqcrit/templates/ | SPICE deck templates, the bias-dependent subcircuit and the Liberty templates (`liberty_*.lib`) |
| bench/ | `points_per_second.py` (a batch deck against one ngspice process per point), `edge_sensitivity.py` (critical charge and width near the edge of one case), `step_survey.py` (the `step_convergence` figures over every case of the CI sample), `heldout_edge.py` (two points of a score near the edge against finer decks) and `settled_start.py` (an arc's second edge against longer settling) |
| signoff/ | the sign-off configurations (`set.toml`, `lpflow.toml`, `lpflow_extracted.toml`), the generated strike rows, and the pending list |
| tests/ | unit and simulation tests, `cases/` for own decks, the made-up Liberty header, the mapped design `asqcrit_path.v` and the mapping cases (a made-up library `map_cells.lib` and small designs), `faults/` for planted faults, and `fixtures/extracted/` for isobufsrc_1 as `signoff extract` writes it |
| doc/ | the strike-study, chain and Liberty datasheets and the design review table |
| lib/ | committed samples of the written Liberty (clkinvkapwr_8, the latch and the stage from the plain netlists, clkinvkapwr_8 from the extracted ones, one cell each), whose first line names its command and commit; the ring's tests time the stage's sample in OpenSTA |
| reports/ | the reports of the main study, `chain.md`, `ring.md` and `ring.json` (written by `make ring`; `rescale_widths` reads the second), `liberty_tt_025C_1v80.md` and `liberty_extracted_tt_025C_1v80.md` (copied from the `characterisation.md` of the run that their first lines name), and the reports of `bench/step_survey.py` (`step_survey_*.md`, `step_settings_*.md`) and `bench/heldout_edge.py` (`heldout_edge.md`) |
