==============================
asqcrit design review findings
==============================

1 Scope
=======

The table below holds every failing case found in the design, most serious first within
each group. The first ten come from the review of the architecture before any work. Cases
A to E come from a second reading of the plan and the specification, and each was checked
against the build with the shortest run that shows it. Cases F to J were found while the
strike method was built. A case whose part is not built yet carries its rule here and stands
on ``signoff/pending`` until the part exists.

2 Findings
==========

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - 1
     - The bias_model_charge row expected 0.1479 pC, but ngspice's EXP keeps its rise term
       after the second delay, so the faithful port delivers 0.15543 pC and failed its row
       by 4%.
     - high
     - Hand value 0.15525 x 71 / 67.54 x 2000 / 2100 = 0.15543 pC, bounds 0.1539 to
       0.1570 pC. The subcircuit stays as published.
     - spec row ``bias_model_charge`` (0.155562 pC at tt_025C_1v80);
       ``test_hand_value_of_bias_model``; the other corners are pending
       (``asqcrit:corners:*``)
   * - 2
     - A ``.lib`` call on sky130.lib.spice parses every section, so model loading
       dominated the strike time.
     - high
     - Decks carry the section's ``.param`` and ``.include`` lines, read at run time. A
       group is split into batches of at least 36 points, and every point ends with
       ``destroy all``.
     - ``test_decks_hold_no_lib_and_bias_instances_set_start``; ``Circuit.build``
       refuses ``.lib``; ``bench/points_per_second.py``
   * - 3
     - The bias-dependent subcircuit's default start of 1 us made every point simulate
       1 us at a 1 ps step.
     - high
     - Every instance sets ``see_start_time`` to 100 ps. The subcircuit's defaults stay as
       published.
     - ``test_decks_hold_no_lib_and_bias_instances_set_start``; bench times in the CI log
   * - 4
     - A timestep failure inside the ``.control`` loop exits 0 and leaves a truncated
       raw file, which read as "no upset".
     - high
     - A point fails on an error line, "simulation(s) aborted" or "Timestep too small" in
       its own segment of the log, on a missing or unreadable raw file, and on a raw file
       that ends short of the stop time.
     - ``test_timestep_abort_fails_every_point``, ``test_singular_operating_point_fails``,
       ``test_raw_short_of_stop_time_fails``, ``tests/test_raw.py``
   * - 5
     - The critical LET rises with load, so a rectangular LET grid held nodes with no
       upset and PCHIP missed a direct run by 4.9 times its bound near the onset.
     - high
     - The width table is held against the overdrive u = LET / LET_crit(load) - 1, with a
       playback point just above the edge. Not built yet.
     - pending ``asqcrit:width_table``, ``asqcrit:playback``
   * - 6
     - A latch model of the stage gave OpenSTA no path through the ring.
     - high
     - The stage is written as a combinational Y = !A with EN and EN_B under case
       analysis. Not built yet.
     - pending ``asqcrit:ring``
   * - 7
     - Yosys ``abc -liberty`` aborted in ``&nf`` on a library with no buffer cell.
     - high
     - ``synth/map.ys`` uses the classic mapper and fails on ABC's exit status. Not built
       yet.
     - pending ``asqcrit:liberty:mapping``
   * - 8
     - CI ran the strike sample twice and was budgeted on 8 cores only.
     - high
     - Each study runs once, as signoff's benches, and the hand checks and the junction
       bias have small benches of their own.
     - CI wall time of each build, in the closing note
   * - 9
     - The extracted configuration listed the stage, which has no layout.
     - medium
     - The extracted library holds the six lpflow cells only. Not built yet.
     - pending ``asqcrit:liberty:lpflow_extracted``
   * - 10
     - Two batches in one Dask worker could read each other's raw files.
     - medium
     - Every batch runs in a fresh folder of its own, and raw files are named by point
       key. The folders are built; the Dask path is not.
     - ``test_complete_run_passes``; pending ``asqcrit:dask``
   * - A
     - The cache key hashed the deck text only, so a netlist or model file changed in
       place at the same path returned the old figures.
     - high
     - The key also covers the contents of every included file, followed down, and a
       digest of the package sources and templates. Fixed.
     - ``test_included_file_change_changes_key``, ``tests/test_cache.py``
   * - B
     - Striking only diffusion nodes of off devices misses the output junction of a
       series stack. In inputiso1p_1, state A0_SLEEP1, that rule strikes only a_150_297#
       for p-hits (910 fC under the double exponential, no upset below 82 pC under the
       bias-dependent model), while the output-side node a_68_297# upsets at 21.1 fC.
     - high
     - Every diffusion node reverse-biased by at least VDD/2 is struck, whatever the state
       of its gate. Fixed.
     - ``test_series_stack_output_junction_is_struck`` (inputiso0n_1, A1_SLEEP_B0);
       ``tests/test_strike_units.py``; ``reports/side_by_side.md`` from ``make study``
   * - C
     - Sign-off judges the strike tables of two cells and one corner, so tables of other
       cells and corners written by the study could ship unjudged.
     - high
     - The study's default and the sign-off benches hold the same cells at the same corner.
       A cell or corner that the study can write but no row judges stands on the pending
       list. Held for the plan; handled in this build.
     - pending ``asqcrit:cells:*``, ``asqcrit:corners:*``, ``asqcrit:liberty:*``
   * - D
     - The width lookup must answer beyond the last overdrive node at high load and below
       u = 0.02, where a cubic in log u has no limit.
     - medium
     - Every load's column must end at a node at LET 100, the range below u = 0.02 must be
       simulated, and playback must hold points in both regions. Not built yet.
     - pending ``asqcrit:width_table:lookup_range``
   * - E
     - A pulse longer than the strike-to-trigger distance is decoded as a shorter one with
       no warning.
     - medium
     - The strike-to-trigger distance must be sized for the widest pulse of the study, the
       decoder must report overflow when the struck stage is still changed at the hold,
       and a capture must lie on each side of that limit. Not built yet.
     - pending ``asqcrit:chain:overflow``
   * - F
     - A garbled cache entry that is valid JSON but not a table of figures was returned
       as figures.
     - high
     - An entry that is not an object with a table of figures is deleted and run again.
       Fixed.
     - ``test_garbled_entry_is_a_miss``
   * - G
     - Included files were hashed once per modification time and size, so a same-size
       rewrite with its old time restored kept the old key within one process.
     - medium
     - The stamp also holds the inode and the change time. Fixed.
     - ``test_digest_follows_same_size_edit_with_kept_mtime``
   * - H
     - A signoff corner with VDD of NaN was accepted, and no junction would then be struck.
     - medium
     - A corner with a VDD that is not a positive finite number is refused. Fixed.
     - ``test_signoff_garbled_vdd_raises``
   * - I
     - A planted fault in the measuring code would read figures cached before the fault,
       because the fault copy holds the build folder.
     - medium
     - The key holds a digest of the package sources, so any change to the code runs every
       point again.
     - the faults check of ``signoff run signoff/set.toml``
   * - J
     - Under the bias-dependent model, the p-hit on a_150_297# of inputiso1p_1 in state
       A0_SLEEP1 gives no upset below 82 pC. The model stops collecting once the node nears
       the n-well potential, and a node held there does not move the output across VDD/2.
     - low
     - None: this is the model's result and is reported as such, never as a number.
     - pending ``asqcrit:no_upset:inputiso1p_1.A0_SLEEP1.a_150_297_p.bias``
