==============================
asqcrit design review findings
==============================

1 Scope
=======

The table below holds every failing case found in the design, most serious first within
each group. The first ten come from the review of the architecture before any work. Cases
A to E come from a second reading of the plan and the specification, and each was checked
against the build with the shortest run that shows it. Cases F to J were found while the
strike method was built, and cases K to V while the tables, playback and the other four cells
were built. Cases W to AC were found by running the study with bad inputs, ngspice faults,
damaged cache entries and signals, and cases AD to AH, AI to AM and AN to AR by three
further probes of the repair. Cases AS to AY were found while the pulse-capture chain was
built, cases AZ to BF while the edge of the width tables was rebuilt, cases BG to BL
while the chain's decoder, hold phase and capture list were rebuilt, cases BM to BR
while the strike step and the overdrive mark were built, cases BS to CA while the
Liberty of the five lpflow cells and the stage was built, and cases CB to CF while the
mapping of a design to the written library and its timed path were built, and cases CG to
CM, findings 33 to 39 of the second review, while the edges of the strike tables were
repaired, cases CN to CU while the latch joined the Liberty, and cases CV to CX while the
library from extracted netlists was built, cases CY to DG while the ring and the rescale
of the chain's width axis were built (CY to DB are findings 42 to 45 of the fifth review of
the architecture), and cases DH to DS while the library was built at the kit's three corners
with leakage at gmin = 1e-15 S (DH to DJ are findings 40, 41 and 53 of the fifth review). A case whose part is not built yet carries its rule here and stands on
``signoff/pending`` until the part exists.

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
     - The width table is held against the overdrive u = LET / LET_crit(load) - 1, and
       playback holds points at u = 0.007 and u = 0.03 on every table. Built.
     - spec rows ``width_playback.*`` at the three tt corners;
       ``test_just_above_the_critical_let_answers_at_the_edge``
   * - 6
     - A latch model of the stage gave OpenSTA no path through the ring.
     - high
     - The stage is written as a combinational Y = !A with EN and EN_B under case
       analysis, and OpenSTA's ring period is refused unless each trip holds 31 stage arcs,
       each with a delay above zero. Built.
     - spec row ``ring_period`` of ``signoff/lpflow.toml``; ``test_thirty_stage_arcs_fail``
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
       key. A Dask worker runs each batch as one task in the same way. Fixed.
     - ``test_complete_run_passes``, ``test_dask_figures_match_local_pool``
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
     - Sign-off judges clkinvkapwr_8 and inputiso1p_1 at the three tt corners. The study
       holds all six cells and leaves out every table that misses its own playback (row R),
       but the other four cells stand on the pending list until ``signoff/release.toml``
       judges them.
     - pending ``asqcrit:cells:*``, ``asqcrit:release``, ``asqcrit:liberty:*``
   * - D
     - The width lookup must answer beyond the last overdrive node at high load and below
       u = 0.02, where a cubic in log u has no limit.
     - medium
     - Every load's column ends at a node at LET 100 (with the node of row M), the first
       node is u = 0.005, below which the lookup answers at the edge, and playback holds
       points at u = 0.007, u = 0.03 and in the last interval of the highest load. Built.
     - ``test_lookup_near_the_top_uses_the_extension_node``,
       ``test_just_above_the_critical_let_answers_at_the_edge``, spec rows
       ``width_playback.*``
   * - E
     - A pulse longer than the strike-to-trigger distance is decoded as a shorter one with
       no warning.
     - medium
     - The trigger delay is at least the widest capture, the chain holds the leading edge
       with three stages to spare, the decoder reports overflow when the run reaches the
       struck stage or the last stage, and two held-current captures lie on each side of
       the overflow limit. Built.
     - ``test_a_run_that_reaches_the_struck_or_last_stage_overflows``,
       ``test_full_chain_is_overflow_with_a_lower_bound``; spec rows ``overflow_pair``,
       ``trigger_over_widest``, ``spare_stages`` and ``decode_error`` in
       ``signoff run signoff/set.toml``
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
   * - K
     - The width rises steeply just above the critical LET, so a critical charge searched
       to 0.5% of its upper end moved the width at u = 0.005 by several times its bound. On
       inputiso1p_1, state A0_SLEEP1, p-hit on a_68_297#, double exponential, 47.2 fF, the
       width is 19.0 ps at u = 0.004, 21.1 ps at 0.005 and 23.0 ps at 0.006.
     - high
     - Bisection stops below 0.01% of the upper end or 0.1 aC, in place of the 0.5% and
       0.02 fC of the asqcrit architecture, section 3.3. The first node stays at u = 0.005.
     - ``test_bracket_narrower_than_resolution_stops``,
       ``test_bracket_just_wider_takes_one_more_round``; ``bench/edge_sensitivity.py``
   * - L
     - A fast strike whose output crossed VDD/2 inside the time step that holds the strike
       was read as no upset, because crossings were counted from the first sample after
       the strike.
     - high
     - Crossings are counted from the last sample at or before the strike. Fixed.
     - ``test_crossing_in_the_step_that_holds_the_strike_counts``
   * - M
     - A lookup near LET 100 at a load between two columns lay above the top node of the
       higher load's column, because that column ends lower in u.
     - medium
     - Every column but the first also holds a node at the top overdrive of the next lower
       load's column. Fixed.
     - ``test_lookup_near_the_top_uses_the_extension_node``
   * - N
     - Load midpoints judged at equal overdrive passed refinement, while playback by LET
       on inputiso1p_1 at tt_025C_1v80, in the strike bench of an earlier build, missed by
       8.8 times its bound near the edge. Critical charge bends with load (0.2
       fC/fF between 32 and 40 fF, 0.54 fC/fF between 47 and 50 fF on the case of row K),
       so the interpolated critical LET errs by about 0.1% and moves u at the edge.
     - high
     - A load midpoint is judged as the lookup answers it, by LET, against direct runs. A
       table whose edge still misses after five levels (four before row BA) is left out and
       listed.
     - ``test_refinement_stops_at_the_fifth_level``; pending ``asqcrit:width_table:*``
   * - O
     - A transient took 0.15 to 0.45 s against the 0.1 s assumed, so the CI sample at
       three corners would not end within an hour on two cores.
     - high
     - A search point stops at the upset, a width point at the return, and the searches
       at load midpoints and playback points start from a bracket around the table's
       estimate. The CI wall time is given with each landing.
     - ``test_early_end_gives_the_width_of_the_full_window``,
       ``test_run_cut_short_away_from_its_crossing_fails``,
       ``test_bracket_near_an_estimate_simulates_both_ends``
   * - P
     - A strike that flips inputisolatch_1 in its hold state never returns, so a width
       search would run to its last window and call the case unrecovered.
     - medium
     - The first node of every column is run first. When the output does not return, the
       case is a latched upset with its critical charge and no width table.
     - ``test_latch_holds_either_stored_level_and_flips_for_good``
   * - Q
     - Under the bias-dependent model at tt_n40C_1v80, a strike of 41 pC on a_150_297# of
       inputiso1p_1 stopped with "Timestep too small", because the model's collection
       cut-off is stiff.
     - high
     - The bias-dependent model runs with Gear integration. A run of every inputiso1p_1
       case at tt_025C_1v80 and 2 fF under both methods moved critical charges by at most
       0.05% and widths at LET 2.5 to 50 by at most 0.3%.
     - ``test_bias_model_strike_of_41_pc_at_minus_40_c_completes``,
       ``test_gear_and_trapezoidal_agree_on_a_bias_model_width``
   * - R
     - A table that missed its playback was still written to the lookup files.
     - high
     - Such a table is left out and stands on the pending list with its error. The spec
       rows still fail for the sign-off cells. Fixed.
     - ``test_width_table_that_misses_playback_is_left_out``,
       ``test_charge_table_that_misses_playback_is_left_out``
   * - S
     - One point that ngspice could not finish stopped the whole study. On inputisolatch_1
       at tt_n40C_1v80, strikes of 30 to 82 pC under the double exponential end in
       "Timestep too small", and changing the integration method or tolerances only moved
       the failures to other points of the same batch.
     - high
     - A failed point ends its search or width as failed, with ngspice's reason, and is
       never cached. Its table is left out and stands on the pending list, and the rest of
       the study goes on. A failed playback point fails its gate.
     - ``test_tolerant_runner_returns_failures_and_caches_none``,
       ``test_failed_trial_ends_the_search_with_no_charge``,
       ``test_failed_search_leaves_the_case_out_with_its_reason``,
       ``test_failed_playback_point_fails_the_table``
   * - T
     - Under the double exponential at tt_n40C_1v80, the p-hit on a_150_297# of inputiso1p_1
       in state A0_SLEEP1 has its critical LET above 100 at every load, so its width table
       had no column and the study stopped on the empty table.
     - medium
     - Such a case writes its critical-charge table only and is named in the study report.
       Its lookup answers "no upset" up to LET 100. A table with one column is played back
       along that column.
     - ``test_case_above_let_100_at_every_load_has_charge_table_only``,
       ``test_table_with_one_column_is_played_back``
   * - U
     - A midpoint that passed was never judged again, but a monotone cubic's node slopes
       follow the nodes inserted beside them. In the sign-off run at tt_125C_1v80, inserts
       at 10.9, 11.9 and 14.1 fF moved the critical LET of inputiso1p_1, A1_SLEEP0, n-hit on
       X, bias-dependent model, at 8.16 fF to 0.46% above the direct value, and width
       playback at u = 0.03 missed by 1.32 times its bound.
     - high
     - Once a table's checks are closed, every passed midpoint is judged again on the final
       table, and a miss is inserted as before, up to four levels.
     - ``test_every_passed_midpoint_holds_on_the_final_table``; spec rows
       ``width_playback.*``
   * - V
     - An ngspice run can grind on at tiny steps without failing, and no count limits it.
       In the full study at tt_125C_1v80, points at 20 to 82 pC on inputisolatch_1,
       isobufsrc_1 and isobufsrc_4, and one at 23.7 fC on inputisolatch_1 (n-hit on
       a_27_47#, 2 fF), ran for 3 to 18 min each without finishing. Their processes were
       ended with SIGTERM from outside the study so that it could finish, and the runner
       failed every point of those batches and left their cases out, as for row S.
     - high
     - Every strike point carries ``stop after`` at ten times the maximum steps of its
       window (21000 time points for 2.1 ns), and a run that reaches it prints a line that
       fails its point with that reason. Such a point is never cached. Built with row BC.
     - ``test_ngspice_ends_a_run_at_its_step_count_limit``,
       ``test_a_point_that_reaches_its_step_count_limit_fails_and_is_never_cached``
   * - W
     - SIGINT while a batch ran left the study waiting for ever in the pool's shutdown on
       its running ngspice processes, and SIGTERM ended the study at once and left the pool
       workers and their ngspice running with parent 1.
     - high
     - SIGINT and SIGTERM raise a stop in the main thread. The runner cancels its futures,
       stops and then kills the local pool's workers and every process below them by
       process id, and the study exits with 128 plus the signal number and writes no
       report. Points that finished stay in the cache. On a Dask cluster the futures are
       cancelled and the client closed, but ngspice runs that have started on a worker
       go on to their end.
     - ``test_a_signal_ends_the_study_its_workers_and_its_ngspice_runs``,
       ``test_sigterm_ends_the_workers_and_their_children_and_keeps_finished_points``
   * - X
     - A cache entry of valid JSON that lacked a figure crashed every later run with a
       KeyError and was never removed.
     - high
     - Each entry is checked against the fields and types of its kind of point (strike,
       charge, operating point, whose entry must hold every net that the study reads). An
       entry that fails is removed and run again, and ``run_record.json`` counts such
       entries as ``garbled_cache_entries``.
     - ``test_entries_lacking_a_figure_are_removed_and_run_again``,
       ``test_figures_missing_or_mistyped_fail_their_check``
   * - Y
     - ``--workers 0`` used every core without a word, and ``--workers -1`` ended in a
       traceback.
     - medium
     - A worker count below 1 is refused when the arguments are parsed.
     - ``test_workers_below_one_are_refused``, ``test_one_worker_is_taken``
   * - Z
     - ``--models dexp dexp`` ended in a SearchError whose message named an open trial of
       None, and ``--corners`` with one corner twice wrote every row twice.
     - medium
     - A cell (by short or full name), corner or model named twice is refused when the
       arguments are parsed. A result that comes after its search has closed is reported
       as such.
     - ``test_a_name_given_twice_is_refused``,
       ``test_result_after_done_raises_without_naming_none``
   * - AA
     - An unknown corner after a known one failed only once the first corner had been
       simulated.
     - medium
     - Every cell and corner is checked when the arguments are parsed, and every corner's
       set-up and strike circuits are built before the first simulation.
     - ``test_an_unknown_name_after_a_known_one_fails_before_any_simulation``
   * - AB
     - ``--build`` or ``--reports`` naming a file, and ngspice missing after its version
       was read, ended in tracebacks, the reports one only after the whole study.
     - medium
     - ``--build``, ``--reports`` and ``--tables`` are checked before the first simulation.
       A batch that cannot start ngspice stops the study, and OSError and RuntimeError
       reach the user as one line with exit status 1.
     - ``test_a_folder_option_naming_a_file_fails_in_one_line_before_simulating``,
       ``test_a_folder_option_below_a_file_fails_in_one_line``,
       ``test_ngspice_vanishing_after_its_version_fails_in_one_line``
   * - AC
     - A failed study left the previous reports with nothing to mark them stale, and the
       report files were written one by one, so a failure among them left a mix of two
       runs.
     - medium
     - Reports and lookup files are written to staging folders beside their targets and
       put in place by rename only when all are written. Files of the target that the
       study does not write (such as another command's report) are carried over, and a
       study file that this run did not write again (such as a histogram with no values)
       is dropped.
     - ``test_reports_that_fail_halfway_leave_the_previous_ones_whole``,
       ``test_published_reports_replace_the_study_files_and_keep_the_rest``,
       ``test_publish_drops_owned_files_not_written_again_and_keeps_others``,
       ``test_a_failed_study_leaves_the_previous_reports_whole``
   * - AD
     - A second signal 3 to 10 ms after the first raised again inside the stop, between
       stopping and killing the pool's workers, so the study hung and left its workers and
       ngspice with parent 1. A study killed with SIGKILL also left its workers running.
     - high
     - After the first stop signal, SIGINT and SIGTERM are ignored, and the pool is always
       shut down once its processes are killed. Each pool worker asks the kernel for
       SIGTERM when the main process dies, and then kills its own ngspice runs and exits.
     - ``test_a_signal_ends_the_study_its_workers_and_its_ngspice_runs`` (two signals in
       either order), ``test_workers_and_their_ngspice_runs_end_with_a_killed_study``,
       ``test_a_second_signal_while_stopping_is_ignored``
   * - AE
     - Publication had faults of its own. A signal between the two folders' renames left new
       lookup files beside old reports and said that nothing was written. A failed second
       rename was not undone, and the folders came back with mode 0700. A linked reports
       folder was replaced by a plain one. ``--reports .`` swapped the working folder, and
       staging folders left by SIGKILL stayed for ever.
     - medium
     - The renames of both folders, and the removal of the old ones, run with stop
       signals held, and a signal that came meanwhile is raised afterwards with its own
       message. A fault undoes every rename. A staging folder takes its target's mode.
       Output folders are resolved, so a link is kept. An output folder that holds the
       working folder, the build folder or the other output folder is refused.
       Leftovers of processes that no longer run are removed.
     - ``test_a_signal_while_deferred_is_raised_after_the_block``,
       ``test_a_failed_second_move_puts_the_first_target_back``,
       ``test_staging_folder_takes_the_mode_of_its_target``,
       ``test_a_linked_output_folder_is_replaced_behind_its_link``,
       ``test_output_folders_that_would_swallow_others_are_refused``,
       ``test_leftovers_of_ended_processes_are_cleared_and_others_kept``
   * - AF
     - A cache entry nested deeper than the JSON parser allows, and a folder in the place
       of an entry, failed every later run and were never removed.
     - medium
     - Both are garbled entries, removed and run again. A write that fails leaves no
       temporary file.
     - ``test_entry_nested_past_the_parser_depth_is_garbled``,
       ``test_folder_in_place_of_an_entry_is_removed_and_the_entry_written``
   * - AG
     - A cache folder that is a file, a reports folder whose parent cannot be written, and a
       ``rows --out`` that names a folder or lies in a missing one were found only after
       simulating.
     - medium
     - All are checked before the first simulation.
     - ``test_a_cache_folder_that_is_a_file_fails_in_one_line_before_simulating``,
       ``test_an_output_folder_whose_parent_cannot_be_written_is_refused``,
       ``test_rows_output_that_cannot_be_written_is_refused_before_simulating``
   * - AH
     - ``--workers`` and ``--build`` were taken only before the command, and after it they
       ended in "unrecognized arguments".
     - low
     - Both are taken before or after the command.
     - ``test_workers_and_build_may_follow_the_command``
   * - AI
     - A filesystem mounted inside ``--reports`` was emptied into a plain folder on
       publication, and a mount point given as ``--reports`` failed only after the
       simulations.
     - high
     - An output folder that is or holds a mount point is refused before the first
       simulation, and publication refuses it again.
     - ``test_an_output_folder_that_is_or_holds_a_mount_is_refused_before_simulating``,
       ``test_publish_refuses_a_target_that_holds_a_mount``
   * - AJ
     - Carrying over the files of the old folder dropped linked and empty folders and gave
       folders the default mode, so a setgid bit was lost and private files became
       readable.
     - medium
     - Links are copied as links, and every folder is made with the mode of the old one.
     - ``test_carry_over_keeps_links_empty_folders_and_modes``
   * - AK
     - A lookup file of a case that the study no longer finds stayed beside the new ones.
     - low
     - The study owns every lookup file of each cell and corner that it ran, so such a file
       goes.
     - ``test_a_lookup_file_of_a_case_no_longer_found_goes``,
       ``test_every_lookup_file_of_a_cell_and_corner_that_ran_is_owned``
   * - AL
     - Signals every 2 to 3 ms around publication ended the study by signal, some with a
       traceback or a false message, because a held signal restored the handler that
       raises and the exit restored the default ones. SIGINT while the commands loaded
       gave a KeyboardInterrupt traceback, and bench and rows said that no report was
       written.
     - medium
     - Once a stop is raised, held or not, both signals stay ignored through the exit. The
       handlers go in before the commands are imported, and each command says what a stop
       left.
     - ``test_after_a_stop_both_signals_stay_ignored_through_the_exit``,
       ``test_after_a_deferred_signal_both_signals_are_ignored``,
       ``test_a_signal_while_the_commands_load_is_a_clean_stop``,
       ``test_each_command_says_what_a_stop_left``
   * - AM
     - Two studies that write the same reports folder at once are not kept apart. Each
       publication is whole, and the later one replaces the other's.
     - low
     - None. A lock would add job control for a use the study does not have.
     - probe of 28 pairs of warm studies, each ending with exit 0 and no leftovers
   * - AN
     - A stop that landed while matplotlib loaded for the histograms left it half made, and
       the interpreter aborted at exit (3 of 86 tries).
     - medium
     - Every module that the commands need, matplotlib too, is imported before the first
       simulation, and a signal during those imports is held until they end.
     - ``test_a_signal_while_the_commands_load_is_a_clean_stop``
   * - AO
     - A signal in the 0.2 s of interpreter exit after a finished study ended the process
       by that signal with nothing said, although everything had been published.
     - low
     - The process entry ignores both signals once its command has ended.
     - ``test_the_process_entry_ignores_signals_once_its_command_has_ended``
   * - AP
     - For a user other than root, a folder in the reports that could not be listed was
       carried over empty without a word, a file that could not be read failed the study
       after every simulation, and a read-only folder left its old copy beside the
       reports on every run.
     - medium
     - An entry of an output folder that cannot be read is refused before the first
       simulation, and publication refuses it again. The old folder is removed with its
       read-only folders made writable first.
     - ``test_an_unreadable_entry_of_an_output_folder_is_refused_before_simulating``,
       ``test_publish_refuses_a_folder_that_cannot_be_listed``,
       ``test_an_old_folder_with_a_read_only_folder_is_removed``
   * - AQ
     - After SIGKILL between a folder's two renames, the next run removed the old folder,
       which then held the only copy of the files that the study does not write.
     - low
     - An old folder whose target is missing is put back before staging.
     - ``test_an_old_folder_left_between_the_renames_is_put_back``
   * - AR
     - ``--reports=~/rep`` made a folder named "~", and the options after the command had
       no help text.
     - low
     - Output paths are expanded, and every study option has a help text.
     - ``test_output_paths_under_home_are_expanded``; the help texts were read from
       ``asqcrit study --help``
   * - AS
     - The decoded width exceeded the struck-node width by up to 1.65 stage delays. The
       carried pulse is 0.2 to 0.9 stage delays wider than the struck node's pulse at VDD/2,
       and the count adds the share of a stage that the leading edge has not crossed at the
       hold.
     - high
     - The inverter PMOS is sized for equal transition times, the trigger delay is made of
       chain stages, a latched run decodes to no less than the path limit (row BG), and the
       gate load on ``sb`` is set by the sizing rule of row BH. The first build chose the
       phase by a scan over the judged captures, and met 1.0 at two corners only.
     - spec row ``decode_error`` at the three tt corners; doc/chain.rst, section 5
   * - AT
     - RESET_B reset only one side of the SR latch, so the operating point could rest in the
       hold state. The bias-model captures at tt_n40C_1v80 started with the chain held.
     - high
     - The hold drivers follow ``sb``, which RESET_B low holds high, so reset forces the
       pass state.
     - the capture measurement fails a chain that does not rest with its odd stages high;
       every capture of ``bench chain``
   * - AU
     - EN and EN_B taken from two delay taps one stage apart were 96 ps out of step, and
       every capture decoded to an odd count.
     - high
     - Both come from the last tap, through two and three inversions.
     - ``bench chain`` captures at the three tt corners
   * - AV
     - A trigger delay of inverters drifted against the stage delay by 0.15 stage delays
       from tt_n40C_1v80 to tt_125C_1v80, which moved the hold phase.
     - medium
     - The trigger delay is two chain stages held in the pass state. The trigger delay
       over the stage delay is 6.06, 6.07 and 6.11 at the three tt corners.
     - ``trigger_delay`` and ``stage_delay`` rows of ``bench chain``
   * - AW
     - A propagation limit found with pulses at the chain input let in strike pulses that
       die before the trigger (bias model at LET 4, 207.9 ps, at tt_125C_1v80 decoded to
       nothing).
     - medium
     - The limit is found with strikes of each current model at the struck node, by
       bisection of the LET, and each capture is judged against its model's limit.
     - ``propagation_limit`` rows; ``test_below_limit_and_unstruck_captures_are_listed_not_judged``
   * - AX
     - The architecture sized the chain for a bias-model pulse of 1.8 ns at LET 50. The
       widest capture is 0.49 ns, and neither model reaches the overflow limit below LET 100.
     - low
     - The trigger delay is sized from the measured widest capture, and the captures beside
       the overflow limit use a held current of 1 mA.
     - ``widest_capture`` and ``overflow_pair`` rows
   * - AY
     - A bias-model pulse just above its propagation limit passes the 10 stages of the
       limit bench but shrinks or dies before the hold reaches it at stages 13 to 17, and
       decodes short by up to 2.18 stage delays at LETs outside the gate's set.
     - medium
     - Fixed by row BG: the limit is taken over the path to the stage that the leading
       edge reaches at the hold, and a latched run decodes to no less than it.
     - spec row ``decode_error`` over the check LETs; doc/chain.rst, section 5
   * - AZ
     - The lookup took u from the critical charge interpolated by PCHIP of Q on log load,
       which was 0.45% off at 47.2 fF on inputiso0n_1, A1_SLEEP_B0, n-hit on a_59_75#,
       bias-dependent model. Near the edge the width grows as the square root of u, so
       the lookup read u = 0.00546 for 0.01 and missed by 2.60 of the bound, and about
       half of the width tables of the full study were left out.
     - high
     - The critical charge is interpolated as PCHIP of log Q on log load, in the lookup
       and in the bracket estimate of every search. Fixed.
     - ``test_log_q_holds_a_steep_last_interval_where_pchip_of_q_misses``,
       ``test_charge_off_the_grid_and_in_last_interval``; the full study's count of
       written width tables (``reports/study.md``)
   * - BA
     - A load midpoint that missed by LET only through the interpolated critical charge
       got a whole column, and refinement stopped after four levels with such misses left.
     - high
     - A midpoint whose width misses by LET and holds at the directly searched u gets a
       charge node and no column. One that misses at the direct u too gets a column as
       before. Refinement runs to five levels.
     - ``test_miss_through_the_charge_alone_inserts_a_charge_node``,
       ``test_miss_at_the_direct_overdrive_inserts_a_column``,
       ``test_midpoint_that_holds_inserts_nothing``
   * - BB
     - Below the first node (u = 0.005) the lookup answered with that node's width, 10%
       high at u = 0.0041 on inputiso1p_1, A1_SLEEP1, n-hit on X, double exponential,
       20.0 fF (24.80 ps against 22.36 ps direct, 1.22 of the bound), in a score of 104
       points near the edge (seed 20261224).
     - medium
     - Below the first node the width is that node's width times the square root of
       u / 0.005, still marked as at the critical edge. Every table is played back at
       u = 0.002 on a column's load, and the point of the score is a fixed playback
       point of its table.
     - ``test_below_the_first_node_by_hand``,
       ``test_just_above_the_critical_let_answers_at_the_edge``; the points
       ``u = 0.002`` and ``edge score point at LET 2.3455`` of ``width_playback.*``
   * - BC
     - The search ceiling of 82 pC drove struck nodes hundreds of volts past the rail, and
       a case with no upset below it at one load stood on the pending list as a miss,
       although the critical LET rises with load and such loads lie above those that
       upset.
     - high
     - The ceiling is the charge of LET 200 at the case's depth (3.105 pC). A load with no
       upset there is a result. The charge table runs over the loads that upset. Where the
       last of them lies below LET 100, the load where LET 100 stops upsetting is found by
       bisection on load to 1% and closes the table with its own critical charge. The
       lookup answers "no upset" above the table's last load. A
       case with no upset at any load answers "no upset" everywhere, and a load with no
       upset below one that upsets fails its case.
     - ``test_case_that_upsets_at_1_ff_only_ends_where_let_100_stops_upsetting``,
       ``test_case_with_no_upset_at_any_load_answers_no_upset_from_its_file``,
       ``test_no_upset_below_an_upset_fails_the_case``,
       ``test_load_search_for_let_100_stops_at_one_percent``,
       ``test_no_upset_up_to_ceiling``
   * - BD
     - Every search around an estimate started from a spread of 10% and every grid load
       from 5 fC, where log Q gives the estimate to a few hundredths of a percent and the
       side-by-side search at 2 fF already brackets the others.
     - medium
     - A search at a load midpoint or playback load starts at 0.5% around the table's
       value, a grid load at 50% around the 2 fF charge times (load / 2 fF) to the power
       0.2, and an end that misses moves out by four times its last spread. A scratch run
       of the strike bench's study of inputiso1p_1 at tt_025C_1v80 pinned to two cores
       took 388 s with brackets of 10% and 318 s with these.
     - ``test_bracket_near_an_estimate_widens_upwards``,
       ``test_lower_end_that_upsets_moves_down_then_bisects_from_zero``,
       ``test_lower_end_that_holds_after_moving_down_bisects_between``
   * - BE
     - ``asqcrit lookup`` gave the range of a charge table in farads while ``--load``
       takes fF, called a folder given as the table file garbled, and the study's summary
       line counted a point asked for again within a first run as taken from the cache.
     - low
     - The range is given in fF, a folder is named as one, and a point that the runner
       already gave in this run counts as repeated and not as a cache hit. Fixed.
     - ``test_charge_outside_its_loads_names_them_in_femtofarads``,
       ``test_a_folder_given_as_the_table_file_is_named_a_folder``,
       ``test_a_point_asked_twice_counts_once_and_as_repeated``
   * - BF
     - A query at a load between the last load that holds a column and the load where
       the critical LET reaches 100 raises "lies outside the columns", because a node whose
       column would end below u = 0.005 holds no column. Found by working the rule of row
       BC through, on a table with critical LET 60, 90 and 99.8 at 1, 2 and 3 fF.
     - medium
     - The first column at or above LET 100 closes the table with the grid from u = 0.005
       up to its extension node, and playback adds a point at u = 0.007 in that interval
       (row CJ).
     - ``test_a_load_between_the_last_column_and_let_100_answers``,
       ``test_a_load_next_to_the_closing_column_answers_at_the_edge``
   * - BG
     - The propagation limit was measured over 10 stages, but the hold reaches the leading
       edge at stage 17. Bias-model pulses just above that limit shrink or die on the last
       stages, and a count of one or two stages read them up to 2.18 stage delays short at
       every tt corner (finding 16 of the architecture's review).
     - high
     - The path limit is measured by each model's strikes from the struck stage to the stage
       that the leading edge reaches at the hold, found from the captures at each corner
       (17 at every tt corner), and a latched run decodes to the greater of the count times
       the stage delay and that limit. Path limits 179.7 / 193.3, 195.9 / 208.1 and
       220.0 / 235.7 ps (dexp / bias).
     - ``test_one_changed_stage_decodes_to_the_path_limit``,
       ``test_a_count_below_the_limit_takes_the_limit_and_one_above_takes_the_count``,
       ``test_each_model_takes_its_own_limit_in_either_order``,
       ``test_a_pulse_that_crosses_ten_stages_but_dies_before_the_hold_stage_is_below_the_path_limit``;
       spec row ``decode_error``
   * - BH
     - The gate load on ``sb`` was chosen by a scan over the same 24 captures that
       ``decode_error`` judges, so its pass at two corners was no check at unseen charges
       (finding 17).
     - high
     - The trim width is set by a written rule (doc/chain.rst, section 3): the phase that
       centres the count error over broadenings from zero to that of the widest pulse,
       p = 1/2 + b / 2d, from a step bench and a pass-state strike at LET 100, with the trim
       midway between the three corners' own (3.01 um). The list holds 28 check LETs for
       each model beside the 12 charges, and CI judges 14 of them. Worst ratio over the CI
       list 0.876, 0.761 and 0.813, over the whole list 0.982, 0.805 and 0.911.
     - spec row ``decode_error`` at the three tt corners; the hold phase rows of
       ``reports/chain.md``; ``test_the_phase_and_the_rule_by_hand``,
       ``test_the_rule_trim_lies_midway_between_the_corners_own_in_either_order``,
       ``test_the_trim_bisection_finds_the_delay_within_its_tolerance``
   * - BI
     - With the hold moved a quarter of a stage delay earlier or later, the whole list
       misses at five of the six runs (1.194 / 1.724, 1.112 / 1.601, 0.921 / 1.429 at
       tt_n40C_1v80, tt_025C_1v80 and tt_125C_1v80). The count's quantisation and the
       spread of the broadening (0 to 0.83 stage delays) leave about 0.2 stage delays of
       phase, and at a fixed trim the phase moves by 0.10 from tt_n40C_1v80 to
       tt_125C_1v80. At tt_n40C_1v80 the whole list passes by 0.018.
     - medium
     - None yet. The figure is reported and is no gate. A stage with equal rise and fall
       delays, which would remove the alternation of the carried width between stages, is
       the change that could widen the band; it was not tried.
     - the phase-robustness rows of ``reports/chain.md``; doc/chain.rst, section 5
   * - BJ
     - A capture of a current model that overflowed inside the capture list was listed and
       not judged, so CI could pass while pulses above the limit were never decoded
       (finding 24).
     - high
     - Such an overflow is a miss, which leaves ``decode_error`` out, so the row fails;
       only the held-current captures beside the overflow limit may overflow.
     - ``test_an_overflow_inside_the_capture_list_is_a_miss_and_a_held_one_is_listed``,
       ``test_an_overflow_inside_the_list_leaves_decode_error_out_and_a_held_overflow_does_not``
   * - BK
     - The decoder fault ran every chain point again in signoff's copy (246 s for two
       corners). The cache key held a digest of every module of the package, the decoder's
       too, and the deck's include paths, which differ in the copy (another project root,
       and a header under another run folder).
     - medium
     - The key holds the deck with its include paths left out, the contents of every
       included file, and a digest of the measurement code only (``MEASUREMENT_CODE`` in
       deck.py: cache, deck, measure, ngspice, raw, and the templates). The three faults
       took 24 s in ``.ci/run`` on ef84e0e and 35 s on 5545830.
     - ``test_circuit_key_leaves_out_include_paths``,
       ``test_circuit_key_follows_an_include_dropped_or_added``,
       ``test_measurement_code_covers_every_measurement_and_the_run``,
       ``test_code_version_follows_a_measurement_module``; the faults step of ``.ci/run``
   * - BL
     - The chain bench's time-out of 20 minutes was set before its capture list doubled
       (finding 21).
     - medium
     - One corner of the CI list took 234 s alone on two cores with a fresh build folder
       (tt_125C_1v80, on the code of ef84e0e), and 341 to 471 s inside ``.ci/run`` on
       5545830, where two benches share the cores; 20 minutes keeps more than twice both.
     - ``.ci/run`` pinned to two cores
   * - BM
     - At a plain 1 ps step the bias-dependent model's critical charge came out up to 0.18%
       low against a quarter of the step (inputiso1p_1, A = 0, SLEEP = 0, a_68_297#, n-hit,
       50 fF, tt_025C_1v80), 7.3 of the 0.025% bound, and its width at u = 0.01 up to 9%
       high, 4.5 of a quarter of the width bound. Table and playback share the step, so
       playback could not see it (findings 20 and 25).
     - high
     - A time point every 0.25 ps for 20 ps from the strike, held by ``step_convergence``
       at the three tt corners and by ``bench/step_survey.py`` over every case of the CI
       sample (doc/strike.rst, section 2). A plain 0.5 ps step missed (1.37), and a plain
       0.25 ps step held at a higher cost.
     - ``step_convergence``; ``reports/step_survey_*.md``
   * - BN
     - Fine windows of 5 and 10 ps held the bound on the three cases at 50 fF on which they
       were first tried and missed it elsewhere, most at 2 fF (up to 4.6 and 2.2 of the charge
       bound at tt_125C_1v80). A choice judged on those cases alone would have passed the
       bench case and failed elsewhere.
     - high
     - The window runs for 20 ps, and every setting is judged over every case of the CI
       sample at 1, 2, 10 and 50 fF at the three tt corners before it is chosen.
     - ``reports/step_survey_*.md``
   * - BO
     - The double exponential's critical charge through inputiso1p_1's a_150_297# (A = 0,
       SLEEP = 1, p-hit) does not converge with the step: from 1 ps to 0.25 ps it moves by
       0.23, 0.80 and 0.15% at 1, 2 and 10 fF at tt_025C_1v80 (and by 1.24% from 0.5 ps to
       0.125 ps at 2 fF), and by 0.15% at 50 fF at tt_125C_1v80. The struck node is driven far
       past the junction's forward bias.
     - medium
     - The figure is marked past forward bias, and a finer step does not settle it. Every
       marked critical charge is now checked at a quarter of its step, and a table whose
       check fails is left out and stands pending with its shift (row CH).
     - ``reports/step_survey_tt_025C_1v80.md``, ``reports/step_survey_tt_125C_1v80.md``;
       ``test_forward_bias_check_outcomes``; ``signoff/pending``
   * - BP
     - The convergence bench judges one case, the steepest edge of the design, which is not
       the case where the bias-dependent model's setting moves the charge most (inputiso1p_1,
       A = 1, SLEEP = 1, a_68_297#, p-hit, at 50 fF: 0.60 of the bound at tt_125C_1v80,
       against 0.18 on the bench's case).
     - medium
     - The row keeps the case of the design, and the survey gives the worst case of every
       corner at the chosen settings; it is run again whenever a setting changes.
     - ``bench/step_survey.py``
   * - BQ
     - A cache key built from the step alone gave the same name to the bias-dependent model
       at 1 ps with and without its fine window, so the survey read plain 1 ps figures as
       those of the window.
     - medium
     - Settings are named by maximum step, fine step and span.
     - ``test_settings_of_one_step_with_and_without_a_fine_window_are_kept_apart``
   * - BR
     - A strike whose raw file lacks the struck node's trace would have given no peak, and a
       peak that is not a number would have read as no mark.
     - medium
     - The strike fails with the missing trace named, the cache check requires both
       extremes, and the mark raises on a value that is not a finite number.
     - ``test_missing_struck_trace_fails_the_strike``,
       ``test_overdrive_mark_of_a_missing_peak_raises``
   * - BS
     - The kit's 7 by 7 grids do not hold a bilinear lookup within the arcs bound between
       their points, even with every entry exact: on clkinvkapwr_8 the middles of the cells
       miss by up to 1.91 of the bound (fall delay, 1.075 ns, 0.0169 pF) and by more than 1
       in 11 of the 36 cells of the fall delay table.
     - high
     - Every arc is run at the middle of every grid cell and a point is added on the axis
       that bends more wherever one misses 0.7 of the bound, for at most three levels; an
       arc that still misses is left out and listed.
     - ``arcs`` of ``signoff/lpflow.toml`` in CI; ``test_the_axis_that_bends_is_split``,
       ``test_within_just_inside_and_past_each_limit``
   * - BT
     - A time step taken from the input edge (1/40 of it, at most 20 ps) sampled fast output
       edges at slow input slews too coarsely: a 37.4 ps fall read 40.7 ps (inputiso0n_1,
       SLEEP_B, 0.58 ns, 3.1 fF), and the noise kept the between-point check from settling,
       so 6 of the 10 arcs were left out after three levels.
     - high
     - The step follows the output transition that the first run scaled to the load (1/50 of
       it, from 1 ps to 20 ps).
     - ``test_time_step_follows_the_output_transition_within_its_limits``; ``arcs`` in CI
   * - BU
     - The stage's last-load search compared a transition in seconds with
       default_max_transition in the library's nanoseconds, and asked for a load of
       121 uF.
     - medium
     - The transition is taken in the library's time unit.
     - ``test_stage_last_load_lands_just_under_the_max_transition``,
       ``test_stage_last_load_that_is_never_reached_fails``
   * - BV
     - The thresholds went to the measurement as percentages, so the delay was sought at
       90 V.
     - medium
     - They are passed as shares of VDD.
     - ``test_delay_and_transition_against_ngspice_meas``
   * - BW
     - The capacitive load unit ("pf") was read with the prefix and the unit mixed up, and
       failed on the shipped header.
     - low
     - The unit is read as a prefix of farads.
     - ``test_shipped_header_reads``, ``test_header_values_of_the_case``
   * - BX
     - The test that every measurement sits in a digested module named modules by their
       dotted path, so a measurement in the liberty subpackage could never be found in the
       digest and the test failed.
     - low
     - Module paths are compared as file paths.
     - ``test_measurement_code_covers_every_measurement_and_the_run``
   * - BY
     - An arc whose middles missed only where the load axis bends was taken as passing,
       because the level loop looked for intervals to split on the slew axis alone. It
       would have been written with no load added and no miss reported. Found by reading;
       the tables of tt_025C_1v80 came out the same with the repair.
     - high
     - A miss on either axis adds its points and goes on to the next level.
     - ``test_a_miss_that_bends_in_load_alone_adds_loads_and_goes_on``,
       ``test_a_miss_at_the_last_level_leaves_the_arc_out``,
       ``test_a_bilinear_arc_passes_between_its_points``
   * - BZ
     - An arc left out of the written file for a between-point miss stood nowhere: signoff
       only notes a missing arc in kind models, so CI would pass with the arc gone and no
       row on the pending list. Found by reasoning.
     - high
     - ``make liberty`` checks the pending list for a row of every arc left out, with its
       measured error, and for no row of an arc that was written.
     - ``test_an_arc_left_out_needs_its_row_and_a_written_arc_none``,
       ``test_a_garbled_or_missing_pending_list_fails``
   * - CA
     - With the Liberty sign-off in CI (characterisation 150 s, its sign-off with the planted
       fault about 90 s), ``.ci/run`` took 57.2 minutes on two cores on an idle machine
       (commit f1f4bdc). The unchanged strike benches also ran longer than in the run of
       bc19d1f (clkinvkapwr_8 256 to 266 s a corner against about 190 s, inputiso1p_1 1129
       to 1222 s against 865 to 1034 s), and the unit tests 122 s against 72 s. Under the
       load factor of 1.106 that is 63 minutes, past the 60 allowed.
     - high
     - The first cut of architecture section 6: the strike rows of inputiso1p_1 hold at
       tt_025C_1v80 alone in CI, and its other two corners stand on the pending list. No
       bound, gate or playback point changed.
     - ``.ci/run`` pinned to two cores; the CI time in the issue's closing note
   * - CB
     - A library whose tables hold two loads made ABC abort with status 6 (its assertion
       ``Delay > 0`` fails), because ABC takes a gate's delay slope from the first and the
       last but one load, which are then the same point. Found with the first made-up test
       library.
     - low
     - The test library holds three loads in every table; the written library holds at
       least seven.
     - ``test_the_design_maps_to_the_case_library``
   * - CC
     - OpenSTA frees a path end at the next path search or report, so reading the worst
       path after the searches from each edge crashed sta (status 139). Found by a probe.
     - medium
     - ``sta/mapped_path.tcl`` reads each path end as soon as it is found; a crash fails
       the step as any non-zero status does.
     - ``test_the_path_in_opensta_and_one_cell_past_the_depth``; ``make liberty``
   * - CD
     - Yosys's JSON kept ABC's long instance names while ``write_verilog`` gave short ones,
       so the cells of OpenSTA's path were not found in the netlist that the ngspice run
       and its side states are built from. Found by a probe.
     - medium
     - ``synth/map.ys`` renames the instances once (``rename -enumerate``) before both
       netlists are written.
     - ``test_the_design_maps_to_the_case_library``
   * - CE
     - A load handed to OpenSTA in fF, whose commands take pF, would time the path into a
       load a thousand times too large, and no unit test of either side shows it. Found by
       reasoning.
     - high
     - Planted fault ``mapped_path_load_unit.patch``; the row mapped_path fails with it
       (3652% against 10%).
     - the fault of ``signoff/lpflow.toml``
   * - CF
     - OpenSTA's arc of a cell holds its slowest side state, while one ngspice run of the
       path holds one state of the other inputs, so a faster state would make OpenSTA look
       pessimistic. Found by reasoning.
     - medium
     - The path is run from every state of the other inputs that moves each cell on it,
       and the slowest is kept (one state for this design).
     - ``test_the_only_sensitizing_state_of_a_chain``; the bench mapped_path
   * - CG
     - A width column's extension node lies at LET 100 times the ratio of two neighbouring
       critical LETs; 57 of 1367 written columns struck above LET 200, up to LET 1896, and
       two tables of isobufsrc_1 were lost to ngspice failures at 29 and 36 pC (finding 33).
     - high
     - No strike goes above the charge of LET 200, and a strike asked above it fails before
       any run. Where neighbouring critical LETs differ by more than two, a load is inserted
       at the log midpoint.
     - ``test_gap_just_under_and_just_over_two``,
       ``test_a_strike_above_let_200_is_refused_and_never_run``,
       ``test_a_column_whose_extension_lies_above_let_200_is_refused``; the highest LET of
       the full study in ``reports/study.md``
   * - CH
     - The step was judged on one case, and tables whose struck node is driven past forward
       bias were written while they missed decks at a quarter of the step by up to 2.91 of
       the bound (finding 34).
     - high
     - Every marked critical charge is checked at a quarter of its model's step by two
       runs, and a table whose check fails is not written.
     - ``test_forward_bias_check_outcomes``; the checks of the full study in
       ``reports/study.md``. The held-out score at seed 20261226 was not run again here.
   * - CI
     - The ratio rule had no answer beside a load with no upset below LET 200, and five
       insertions could not close a wall whose critical LET climbs from 10 to 77 between
       20 and 31.6 fF (finding 35).
     - high
     - The rule applies only where the lower column upsets below LET 100, a load with no
       upset counts as above 200, and insertion stops after five levels of halving; a gap
       that stays open leaves the width table out with its ratio.
     - ``test_a_wall_is_closed_within_five_levels``,
       ``test_a_wall_next_to_a_load_with_no_upset_stays_pending``
   * - CJ
     - A column above the load where LET 100 stops upsetting held only its extension node,
       so a query at LET 100 between it and the last column read up to 1.8 of the bound
       (finding 36).
     - high
     - Both ends of the load search for LET 100 get a critical charge, the first column at
       or above LET 100 holds the grid from u = 0.005 up to its extension node, and
       playback adds u = 0.007 in that interval.
     - ``test_table_closed_by_its_second_column_is_played_back_below_let_100``,
       ``test_case_that_upsets_at_1_ff_only_ends_where_let_100_stops_upsetting``
   * - CK
     - A run with other cores busy took 1.106 times as long as on an idle machine, so the
       CI sample cut waiting for 55 minutes idle could pass 60 under load (finding 37).
     - medium
     - The sample is cut once an idle run passes 54 minutes, and the study edges are
       measured in CI.
     - ``.ci/run`` pinned to two cores on an idle machine; the CI time in the closing note
   * - CL
     - A failed forward-bias check would have been listed as a failure with no measured
       error (finding 38).
     - medium
     - The failed charge is searched again at the quarter step to 0.001%, and the pending
       row gives the shift in percent and over its window.
     - ``test_forward_bias_check_outcomes``; the ``asqcrit:charge_table`` rows of
       ``signoff/pending``
   * - CM
     - Check points 0.025% either side of a charge searched to 0.01% let a shift of 0.035%
       pass, and a fixed 0.025% would drop narrow tables that the 2 ps floor keeps within
       their bound (finding 39).
     - medium
     - The window is 0.005 times the larger of 5% and 2 ps over the width at u = 0.005, and
       the points lie the window less the search resolution from the charge.
     - ``test_forward_bias_window``
   * - CN
     - A DC sweep from the open latch, meant to carry its stored level into each closed
       leakage state, lost it: ngspice's sweep points fell to either state (Q read 1.8 V and
       0 V in turn along one sweep), so two of six states failed their stored-level check.
     - high
     - A transient writes each state, and the state's operating point starts from a
       ``.nodeset`` of every node of the cell at the transient's last voltages. The point
       fails unless Q stands at the stored level.
     - ``test_a_leakage_point_holding_the_wrong_level_fails``; the leakage tests of
       ``tests/test_latch_power.py``
   * - CO
     - A ``.nodeset`` of the open latch's voltages (D at the level to store) did not hold
       either: released, the first Newton steps flipped the loop in both states that store 0.
     - high
     - As CN: the nodeset takes the voltages of a transient that reached the state itself.
     - as CN
   * - CP
     - Constraint runs with edges whole picoseconds apart and a largest step of exactly 1 ps
       failed with "Timestep too small" (1.25e-24 s) at the end of an edge, for the pulse
       width at a 1.5 ns slew; the failure moved with the edge and went away when the ramp
       was 0.1 fs longer, so ngspice's summed time fell a sliver short of the edge.
     - medium
     - The searches take steps of at most 0.997 ps and the check 0.249 ps, which divide no
       gap between edges. A run that fails still fails its search, with no value.
     - the 640 constraint runs of ``make liberty``; ``test_ten_percent_short_check_at_one_point``
   * - CQ
     - The pulse width's SLEEP_B must follow the lower of a rising and a falling edge where
       they overlap (a 1.5 ns slew with a pulse under 2.5 ns), which one PWL source cannot
       give with times set by parameters.
     - medium
     - Two PWL sources and a behavioural source that takes the lower of them, smoothed over
       1 mV (at most 0.5 mV off where they meet).
     - ``test_the_pulse_is_w_wide_between_its_crossings``; the pulse-width searches
   * - CR
     - The written hold is the least passing time within 0.244 ps, so the check's second
       simulation passes at it by a hair: Q came 9.92% and 9.97% of VDD off its level at the
       written holds of tt_025C_1v80, against the limit of 10%. Another corner may fall just
       over and leave its table out.
     - low
     - None: the criterion is the datasheet's, and a guard added to the written value would
       no longer be the value that the search found. A table that misses is left out and
       listed, never widened.
     - the constraint check of ``make liberty``
   * - CS
     - The project's leakage is taken at gmin = 1e-12 S, and for the latch that conductance
       carries most of it: signoff's run gives 31.39 pW for D, SLEEP_B and Q high at that
       gmin and 7.336 pW at 1e-15 S; the kit's table holds 4.08 pW there.
     - medium
     - None in this change: the definition holds for every cell, signoff compares it at its
       configured gmin, and a change of gmin is a change of every cell's leakage, to be
       made with its own review. Stated in the Liberty datasheet, section 4.
     - signoff's leakage items of ``signoff/lpflow.toml``, which print both gmins
   * - CT
     - An input edge that moves no output spends energy in no table: the latch's closing
       edge of SLEEP_B, and likewise the side inputs of the combinational cells. The kit
       writes such energy as input-pin internal power.
     - medium
     - None in this change: internal power is written as for the combinational cells (one
       table a related pin and output edge). Stated in the Liberty datasheet, section 3.
     - none; a row for input-pin power is to come with that table
   * - CU
     - ``pytest.approx`` keeps its default absolute tolerance of 1e-12 beside any ``rel``, so
       78 comparisons of times, charges, energies and powers in the tests (a held pin's
       charge of 2 fC among them) passed whatever the value; a doubled energy passed a
       first draft of the latch's energy test. Found by that test's own fault trials.
     - high
     - Every such comparison names ``abs=0`` (or a tiny absolute tolerance) beside its
       ``rel``, which is left as it was; none failed once tightened.
     - the tests themselves: a factor of 2 in a charge of 2e-15 C now fails
   * - CV
     - Each arc run lets the output settle for 0.5 ns plus 8 transitions between its two
       edges, and a stacked internal node is then still leaking towards its quiescent level.
       isobufsrc_4's X rises 1.5% sooner than from an operating point (391.3 against
       397.3 ps on the extracted netlist at 1.075 ns and 11.28 fF), and this is the worst
       grid-point item of both libraries (0.28 and 0.48 of the bound) and most of the worst
       between-point item of the extracted one (0.77).
     - medium
     - None in this change: starting each edge from its own operating point changes every
       table of both libraries and the runs behind them, and is to be made with its own
       review. Stated in the Liberty datasheet, section 8.
     - ``bench/settled_start.py``; signoff's arcs items of isobufsrc_4, SLEEP to X
   * - CW
     - A file in ``build/extracted`` that is not the extraction of the cell (left from an
       earlier kit, edited, or with its ports renamed) would be characterised as if it were.
     - medium
     - ``make liberty-extracted`` extracts afresh every time, and the characteriser checks
       every file before the first run: the subcircuit's name, ``.ends``, exactly the kit's
       ports, and only instances and capacitors. signoff simulates its own extraction, so a
       table from another netlist misses there.
     - ``tests/test_extracted.py`` (a cell absent, nine garbled files)
   * - CX
     - The kit's plain netlists could stand in for the extracted ones unseen: in the
       characteriser after its checks, or in the path bench, which takes whatever netlist
       signoff hands it.
     - high
     - The path bench fails when a cell's netlist holds no coupling capacitor. A planted fault
       hands the characteriser the plain netlists, and the reference check fails (12.4%
       against 10%).
     - ``test_the_extracted_path_bench_refuses_plain_netlists``; fault
       ``extracted_plain_netlists`` of ``signoff/lpflow_extracted.toml``
   * - CY
     - The rescale took the chain's stage delay as the ring's period over 62, while the ring's
       stage drives one A pin at its own slew and the chain's stage delay is measured on a
       stage inside the chain, so any difference would pass into every rescaled width
       (architecture review, finding 42).
     - medium
     - ``rescale_widths`` multiplies the chain's measured stage delay and the model's path
       limit by the ring's simulated frequency over the given one, so at the simulated
       frequency it returns the decoder's widths exactly. ``reports/ring.md`` gives period
       over 62 beside the chain's stage delay at each tt corner.
     - ``test_at_the_simulated_frequency_the_widths_are_the_decoders``,
       ``test_half_and_twice_the_frequency_scale_every_width``; ``make ring``
   * - CZ
     - A rescale with no current model cannot give the decoder's widths for both models at
       counts 1 and 2 (179.7 and 193.3 ps are the two path limits at tt_n40C_1v80), and a
       silicon capture, which has no model, would have no floor (finding 43).
     - medium
     - ``model`` is required: ``dexp`` or ``bias`` takes that model's limit, and ``both``
       returns the pair of widths.
     - ``test_counts_1_and_2_under_each_model_at_tt_n40c``, ``test_an_unknown_model_fails``
   * - DA
     - A rescale of counts turned an empty run into the path limit and a run of 16 stages,
       which reaches the struck stage, into a definite width (finding 44).
     - high
     - The rescale takes the decoder's records and applies the decoder's own rule
       (``run_status`` of the chain): an empty run is no capture, a split run is not decoded,
       and a run that reaches the struck or the last stage is an overflow with its lower bound.
     - ``test_runs_of_0_1_15_and_16_stages``, ``test_a_split_run_is_not_decoded``
   * - DB
     - A release needed an empty pending list, while the next release's rows stay on it until
       that release is built (finding 45).
     - medium
     - ``asqcrit:propagated_width`` and ``asqcrit:sg13g2`` stand in a group of their own at
       the end of ``signoff/pending``. ``make release-check`` and the release configurations
       are not built in this change, so the rule that it fails on any other row is not yet
       tested; ``asqcrit:release`` stays on the list.
     - none yet; the group in ``signoff/pending``
   * - DC
     - Broken at stage 1's A, the loop net drives no pin in OpenSTA, and a ``set_load`` of the
       A pin's ``capacitance`` in its place (0.003591 pF) differs from the rise and fall
       capacitances that every other stage's load carries (0.00359109 and 0.00358562 pF).
     - low
     - ``sta/ring_period.tcl`` keeps a stage instance of its own on the loop net in place of
       stage 1's A, so the last stage drives exactly one A pin; the net leaves by a port with
       no load of its own.
     - ``test_opensta_period_matches_the_tables_summed_by_hand`` (OpenSTA against the sum of
       the tables, within 1.5e-7 on the committed sample)
   * - DD
     - The ring's two runs share one circuit, and the executor splits a circuit's points into
       batches only above 36, so both would run in one batch one after the other: about 360 s
       on one core where the quarter step alone takes 250 s.
     - medium
     - The deck's title names its maximum step, so each step is a circuit and a batch of its
       own, and both run side by side; ``asqcrit ring`` runs every corner's runs together.
     - ``test_each_run_has_ten_times_its_maximum_steps_as_its_time_point_limit`` (the two
       circuit keys differ)
   * - DE
     - A time-point limit existed only for runs that end early on the output's crossing, so a
       plain transient such as the ring's had no count to end it.
     - medium
     - A point with a step count and no early end runs its transient under ``stop after``, and
       a run that reaches the count fails with that reason.
     - ``test_a_plain_transient_that_reaches_its_time_point_limit_fails``,
       ``test_a_time_point_limit_needs_a_transient``
   * - DF
     - The ring's window is fixed (56 ns for cycles 1 to 8, 30 ns for cycles 1 to 4 at the
       quarter step). A corner whose period passes about 6.8 ns holds fewer than eight cycles.
     - low
     - None: the ring runs at the tt corners, whose periods are 5.8 to 6.3 ns, and a run with
       fewer cycles fails with their count, never with a period.
     - ``test_seven_cycles_fail``
   * - DG
     - The cache key left out the include paths of the deck but hashed each included file
       whole, paths inside it among them. signoff's netlist file for the ring bench includes
       the project's stage by its path, which differs in a fault's copy of the project, so the
       planted fault ``ring_one_trip`` ran both ring runs again: 226 s of the 253 s of the
       faults of ``signoff/lpflow.toml`` in ``.ci/run`` on 3c67cb2.
     - medium
     - Each included file is hashed with its own include paths left out, as the deck is; the
       files that it includes are followed by their contents as before.
     - ``test_circuit_key_leaves_out_include_paths_inside_included_files``; the fault's time
       in ``.ci/run``
   * - DH
     - Every cell's cell_leakage_power was 4.4 to 7.1 times the kit's at tt_025C_1v80
       (clkinvkapwr_8 49 pW against 6.9 pW), because ngspice's default gmin of 1e-12 S from
       every node to ground carried most of it. signoff's own runs of the latch read 31.39 and
       32.74 pW for two states at that gmin and 7.336 and 8.318 pW at 1e-15 S.
     - high
     - gmin = 1e-15 S in every characterisation deck, and a deck that does not set it exactly
       once is refused. The three Liberty configurations set it in ``[spice] options``, so
       signoff's runs use it too. An operating point that fails at that gmin fails its run.
     - ``test_every_characterisation_deck_sets_gmin``,
       ``test_a_deck_without_gmin_of_1e_15_is_refused``; leakage against the kit in the
       Liberty datasheet, section 7
   * - DI
     - The falling edge of an arc ran after the rising one in the same transient, from a state
       that was still settling, and moved isobufsrc_4's second edge by up to 1.5%.
     - medium
     - Each edge is a transient of its own from the operating point with the pin at its
       starting level, as signoff's runs start.
     - ``test_the_two_edges_are_runs_of_their_own_from_different_levels``; arcs of
       ``signoff/lpflow.toml``
   * - DJ
     - The CI budget mixed hosts, and a corner sample with the latch would add about
       7 core-minutes a corner.
     - medium
     - The corner sample in CI is clkinvkapwr_8 and isobufsrc_4 at ss_100C_1v60 and
       ff_n40C_1v95 (``signoff/lpflow_corners.toml``). The latch and the other cells at those
       corners stand on ``signoff/pending`` for the release configuration, and the cut rule is
       judged on the host that runs CI.
     - ``.ci/run`` pinned to two cores, with each step's time in the closing note
   * - DK
     - With each edge from its own operating point, ``asqcrit liberty`` at tt_n40C_1v80 failed:
       the latch's enable run at 1.5 ns and 0.162 pF stopped 768.5 steps of 20 ps after its
       last edge, and ngspice's last step came to 2.5e-23 s ("Timestep too small"). Five stops
       an odd multiple of 10 ps after the edge failed, and every other stop tried ran.
     - high
     - Every edge, quiet and enable run stops a whole number of maximum steps after its last
       input edge, at least the settling time after it.
     - ``test_stop_times_a_whole_number_of_steps_after_the_last_edge``,
       ``test_the_latch_run_that_ended_half_a_step_short_runs_to_its_stop``; ``asqcrit
       liberty --corners`` over all five corners
   * - DL
     - A score of the extracted library at 240 off-grid points found isobufsrc_4's SLEEP to X
       rise delay at slew 0.03451 ns and load 0.0007612 pF 1.007 of the bound (table 67.54 ps,
       ngspice 71.12 ps), with the table low at three more points near the grid's low corner.
     - medium
     - That point is a fixed check of the arc in both libraries, beside the middles of the
       grid's cells, and refines the grid like any other check.
     - ``test_the_fixed_point_is_checked_and_splits_its_cell_of_the_grid``,
       ``test_a_fixed_point_outside_the_grid_fails``; ``make liberty-extracted``
   * - DM
     - At ff_n40C_1v95 a zero-width pulse of SLEEP_B on 1.5 ns edges already opens the latch,
       so the pulse-width search found no failing end and ``asqcrit liberty --corners
       ff_n40C_1v95`` failed.
     - high
     - Such a search writes zero, since that run shows every wider pulse to pass, and the
       datasheet names where. A search whose widest pulse still fails fails as before.
     - ``test_a_pulse_whose_zero_width_passes_writes_zero_unbisected``,
       ``test_a_pulse_whose_widest_end_fails_fails``; ``asqcrit liberty --corners``
   * - DN
     - The header of every written Liberty named the command with its scratch folders
       (``--out /tmp/libsample --build /tmp/genbuild``), and the study, chain and ring reports
       record their command in the same way (``reports/chain.md`` names ``/tmp/chainbuild``).
     - low
     - The Liberty header names the command from the project's root with paths relative to
       it and without the options that only place files or choose workers, and refuses a path
       outside the root. The other reports leave out ``--build``, ``--workers``,
       ``--scheduler`` and ``--out``. ``reports/chain.md`` keeps its line until the chain is
       run again (3083 s on eight workers).
     - ``test_options_that_place_files_are_left_out_of_the_header``,
       ``test_a_path_outside_the_root_is_refused``,
       ``test_a_recorded_command_leaves_out_the_placing_options``
   * - DO
     - A negative internal_power reads as an error to a power engineer unless the cell really
       returned charge. clkinvkapwr_8's fall_power and every quiet input's rise_power are
       below zero.
     - medium
     - A negative energy is written only where the supplies took back more charge than they
       gave over the window, and the library fails otherwise. ``characterisation.md`` lists
       each table below zero with its least entry.
     - ``test_a_negative_energy_stands_only_with_charge_returned``
   * - DP
     - signoff does not simulate the latch's SLEEP_B energy ("no allowed input sequence shows
       them"), so the closing edge's internal_power is not judged by signoff.
     - low
     - None in signoff. The project's own test compares the closing edge's and D's quiet
       energies with ngspice's integral at a quarter of the step.
     - ``test_closing_and_data_edge_energy_against_ngspice_integ_at_a_quarter_step``
   * - DQ
     - The commit of a written library's header is read by git in the current folder, so a
       command run from outside the project names another tree or none.
     - low
     - git runs in the project's root.
     - ``test_the_commit_is_read_in_the_project_root``
   * - DR
     - The check of a hold table at a quarter of the time step is decided where Q's excursion
       crosses the 10% of VDD that the search judges by, and that excursion grows smoothly with
       the time, so a change of hundredths of a percent decides it. At ff_n40C_1v95 the falling
       hold of D (-142.1 ps at 0.5 and 0.5 ns) reads 10.01% at a quarter of the step.
     - medium
     - None yet: the table is left out of that corner's library and stands on
       ``signoff/pending`` with its figures. The latch's constraints at ff_n40C_1v95 are left
       to the release configuration, and CI does not characterise them.
     - ``asqcrit liberty --corners`` at ff_n40C_1v95
   * - DS
     - The pending check of ``asqcrit liberty`` took a row of a cell that the run did not
       characterise for an arc that was written, so ``make liberty-corners`` (``--cells
       clkinvkapwr_8 isobufsrc_4``) failed in ``.ci/run`` on 84a78ab on the latch's row at
       ff_n40C_1v95.
     - high
     - A row is judged as written only when its cell was characterised in that run.
     - ``test_an_arc_left_out_needs_its_row_and_a_written_arc_none``; ``make liberty-corners``
       in ``.ci/run``
   * - DT
     - Latch constraint tables kept the kit's 3 x 3 index, unchecked between points: a hold
       was 12.6 ps optimistic.
     - high
     - Refined at grid-line and cell middles to 10% or 4 ps (Liberty datasheet,
       section 4).
     - bench ``latch_between``, fault ``latch_kit_grid``
   * - DU
     - The chain datasheet omitted the reset at power-up, as the trigger's latch comes up in
       hold, and that the decode bound fails at 1.95 V and with mismatch.
     - medium
     - Sections 1, 5 and 7 state both.
     - None: documents only.
