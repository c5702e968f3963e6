Design review
=============

The plan's review raised findings R1 to R12, and each is built into the project as
below or waits for the part that will carry it. Findings N1 to N6 came up while the
foundation was built, and S1 to S4 are the cases of the second review of the plan,
each run as a short probe on one cell at tt_0p70v_25c (S2 also at tt_0p55v_25c).
Case T1, the starting state of the timed runs, came from a random draw of constraint
points at review and T2 from signoff's arcs check, F1 to F8 from a probe and a mutation
draw on the trial-cost landing, and S10, S11 and U1 to U5 from the third round of
review, on the two start histories and the proof in two runs.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - finding and failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - A non-inverting stage swaps VOH and VOL (SDFLx1 SE through SEn gave NML and NMH
       of about -0.38 V instead of +0.28 V).
     - high
     - VIL and VIH are the lower and higher inputs of slope magnitude 1 in either sweep
       direction, VOH and VOL the higher and lower outputs there. The proof deck
       measures the absolute slope.
     - ``test_non_inverting_curve_reads_like_an_inverting_one``,
       ``test_downward_sweep_gives_the_same_figures``, and the SDFLx1 SE curves run in
       ``tests/test_margins.py``; SDFLx1 joins the margin proof in signoff with the
       cell (``plan:cell:SDFLx1_ASAP7_75t_R``)
   * - R2
     - Active-low set and reset pins give flat curves, because the storage loop holds
       SS and MH of DFFASRHQNx1.
     - high
     - Side inputs that do not follow the pin alone are held, with the stage's gates
       moved off the net, which opens the loop. Sweeps start at the inactive level. A
       curve without two unity-slope points is an error naming cell, pin, stage and
       side-input levels.
     - ``test_flat_curve_raises``, ``test_followers_open_the_loop_of_set_and_reset``
       (tracing of DFFASRHQNx1), the SETN and RESETN curves run in
       ``tests/test_margins.py``, and ``spec:margin_proof_dffasrhqnx1`` at each corner
   * - R3
     - Cached figures hide planted faults and stale code.
     - high
     - Only raw vectors are cached, keyed on the deck with its included files by
       content, the ``.spiceinit``, the OSDI binary and the ngspice version. Entries
       are written after a clean exit. Reduction always reruns, and a fault's build is
       ``python3 -m margin_atlas reduce``.
     - ``test_patched_reducer_with_warm_cache_changes_the_output``,
       ``test_failed_run_names_its_deck_and_leaves_no_cache_entry``,
       ``test_cache_key_follows_deck_and_included_file``; signoff's faults check
       on ``swap_vil_vih``
   * - R4
     - The glitch search returns its own upper limit as a height (DHLx1 D, narrow
       widths).
     - high
     - Not built yet. Glitch immunity carries the full-rail trial and the
       range-end error.
     - glitch immunity (``plan:glitch``)
   * - R5
     - Corner rules refuse the reference corner and cannot read the process.
     - medium
     - Corners are marked reference or new. The process comes from the file-name
       token, supply and temperature from ``nom_voltage`` and ``nom_temperature``.
     - ``tests/test_corners.py`` (reference accepted, 0.702 V and 26 C refused,
       reference with no match refused, no token refused, ``nokit`` refused, each
       tolerance just inside and just past its limit)
   * - R6
     - Propagated-glitch tables hold flips and numerical noise.
     - medium
     - Not built yet. The state rule is changed by S1 below.
     - propagated glitches (``plan:propagated``)
   * - R7
     - Constraint work alone is four times the budget.
     - high
     - Constraint tables start at 3 by 3 (5, 40 and 320 ps) and gain points only where
       the constraint proof misses. Each search starts from its finished neighbour, and
       every open search runs in one batch a round. The proof asked for points in every
       two-axis table and in five pulse widths, so constraints now take 2.9 to 3.7 times
       the planned runs and 6 to 9.7 times the planned core-seconds a corner.
     - ``tests/test_constraints.py``; the constraint proof at each corner; runs and
       core-seconds in ``reports/budget.md``
   * - R8
     - Noise work is three to four times the budget.
     - high
     - Not built yet.
     - glitch immunity, propagated glitches and the atlas
   * - R9
     - CI overruns 60 minutes on two cores.
     - open
     - CI rebuilds only the two-cell sample at tt_0p55v_25c and the margins of the
       three corners. Signoff judges the committed library, and the fault's build is
       ``reduce``. The clean-clone run of 2026-12-21 took 69 minutes on two cores, because the constraint points the proof asked for grew the sample to
       2,569 runs (1,387 s), signoff's arcs check to 674 s and the constraint proof
       benches. It stands on ``signoff/pending`` as ``ci:two_core_minutes``.
     - ``.ci/run`` prints its minutes; the clean-clone run is quoted in the README
   * - R10
     - Full-vector raw files overrun the disk.
     - medium
     - Decks save only the vectors their measurement reads.
     - ``test_curve_deck_saves_only_named_vectors``; ``.ci/run`` prints the build
       folder's size
   * - R11
     - DFFHQNx2's operating point is NaN without KLU; SDFLx1 stops with "timestep
       too small" at default tolerances.
     - medium
     - Every deck sets KLU, Gear, ``reltol=1e-3`` and ``trtol=0.15``. SDFLx1 needs more
       (C1 below) and stays out of the library for now.
     - ``test_dffhqnx2_operating_point_under_the_solver_options``; C1 and C2 below
   * - R12
     - A planted fault is invisible to checks that run another checkout's code or read
       only committed files.
     - high
     - Builds and benches run ``python3 -m margin_atlas`` from their own folder, and CI
       does not install the package at all. The margin proof reads ``build/`` beside
       the committed Liberty.
     - signoff's faults check: ``swap_vil_vih`` fails ``spec:margin_proof_dffhqnx2``

Findings while building the foundation
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - finding and failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - N1
     - 18 of the 106 Liberty files under the platform's ``lib/NLDM`` (the
       ``fakeram`` and ``fakeregfile`` memory models) have no process token, so the
       rule "a file name without a token is an error" refuses the kit itself.
     - medium
     - Files whose library is not a cell library of the kit (name not starting with
       ``asap7sc7p5t``) are listed apart as macro models and not read for corners. A
       cell library without a token is still an error.
     - ``margin-atlas corners`` output and ``reports/shipped_corners.md``;
       ``test_shipped_table_has_the_three_kit_corners``
   * - N2
     - ``.nodeset`` on a storage node is lost on these netlists: gmin stepping takes
       over and DFFHQNx2 settled to the same stored value for all four nodesets.
     - high
     - Stored values are forced by ``.ic`` during the initial operating point of a
       300 ps settling run and released at time zero.
     - ``test_both_stored_values_are_reached``
   * - N3
     - Forcing a held net at its pieces while its driver holds the rest: DHLx1's Q
       curve had no operating point (all gmin and source stepping failed).
     - high
     - The stage's gates on a held or swept net are moved onto a node of their own.
     - ``test_curve_deck_saves_only_named_vectors`` runs such a deck; every curve of
       the main run
   * - N4
     - With the solver's step control the slew of fast edges is off: DFFHQNx2 CLK to QN
       rise at 0.55 V, 5 ps, 0.72 fF gave 29.1 to 31.8 ps at 5 to 20 ps steps against
       27.6 ps at 0.2 ps.
     - high
     - The maximum step is a twentieth of the fastest output edge the point can have,
       at least 1 ps.
     - signoff's arcs check, 84 of 84 items within 5% or 2 ps at the three corners
   * - N5
     - The first cache key held absolute include paths, so the copy that signoff makes
       for a planted fault found no entry and the fault's build failed.
     - high
     - Included files enter the key by content.
     - signoff's faults check; ``test_patched_reducer_with_warm_cache_changes_the_output``
       runs in a copy of the project
   * - N6
     - The margin proof takes the list of curves from the result table, so a
       reduction that drops a kept curve is not caught by it.
     - medium
     - Open. Closing it means a second enumeration of reachable states in the proof.
       It is named in the README's known limits.
     - none yet

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case and what the probe showed
     - status
     - rule for the part
     - covered by
   * - S1
     - Propagated glitches measured with data equal to the stored value show almost
       nothing. DFFHQNx2, CLK low, stored 0, QN at 5.76 fF: a 50 ps CLK glitch fails at
       0.5975 V with D = 1, and at 99% of that height QN dips 135 mV with D = 1 against
       1.4 mV with D = 0 (no failure up to the rail with D = 0). A 40 ps glitch does
       not flip the cell at either D.
     - held; not built yet
     - Measure each arc in the state of largest output deviation, data unlike the
       stored value included, up to that state's immunity height, and mark entries
       above it as failures.
     - ``review:propagated_state`` on ``signoff/pending``
   * - S2
     - The static half-supply rule for an open latch could miss a glitch that a
       closing clock edge captures. DHLx1, CLK high, D = 0, D glitch, 0.72 fF, with a
       falling CLK edge stepped from -60 ps to +60 ps across it. At 0.70 V and 30 ps
       the static rule fails at 0.447 V and the closing edge needs at least 0.481 V.
       At 0.55 V the static rule fails at 0.429 V (30 ps) and 0.370 V (60 ps), the
       closing edge needs 0.481 V and 0.391 V. The static rule is the stricter one at
       every point run.
     - did not hold at the points run; the rule is kept as a check
     - The bracket bench also runs open-latch states with a closing edge stepped
       across the glitch, and the height is the least over both rules.
     - ``review:closing_edge`` on ``signoff/pending``
   * - S3
     - The Thevenin model has no input-slew dependence. ICGx1 CLK to GCLK, ENA = 1,
       0.72 fF: from CLK 50% to GCLK 10% takes 9.2, 16.0 and 31.2 ps for input
       transitions of 5, 40 and 320 ps (GCLK 10-90% 10.1 to 15.4 ps).
     - held; built
     - Fit edge start and edge time over input transitions and replay at unseen
       transitions and loads.
     - The fit runs at 5, 40, 160 and 320 ps and the replay at 20 and 240 ps
       (``margin_atlas.verify thevenin``, one bench per cell at each corner). In the
       library run of 2026-12-22 ICGx1's CLK to GCLK rise at tt_0p70v_25c has an edge
       start of 8.5, 9.1, 17.3 and 22.5 ps and an edge time of 1.3, 19.1, 25.7 and
       33.9 ps at those transitions, and its replay's worst ratio is 0.33.
   * - S4
     - A hyperbola in width alone cannot describe ICGx1's CLK immunity. With ENA
       latched at 1, a 40 ps CLK glitch fails at 0.391 V with 0.72 fF and not at
       all up to the rail with 46.08 fF (100 ps: 0.356 V and no failure).
     - held; not built yet
     - Fit the pin-level curve to the least height over loads and bracket it at that
       load. The load-dependent proof stays on the tables.
     - ``review:hyperbolic_load`` on ``signoff/pending``

The probes ran with the project's solver options and 1 ps steps. Stored values were set
by ``.ic`` on the storage nodes. For S1 a clean clock sequence gave an immunity height
6 mV higher (0.6029 V), because the master's floating stack nodes hold different charge
depending on how the state was reached.

Findings of the Thevenin driver and the secant search
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case and what was run
     - status
     - rule or fix
     - covered by
   * - T1
     - The linear move of E_O and R_O between two segments does not follow the netlist
       between the fitted loads on the flops' CLK edges. In the library run of
       2026-12-22 the replay kept 11, 10 and 8 of 18 edges at tt_0p70v_25c, tt_0p55v_25c
       and tt_0p70v_125c; the worst miss was DFFHQNx2 CLK to QN fall into the RC load at
       tt_0p70v_25c, 4.91 times its bound (slew 57.7 ps against 76.5 ps). A larger own
       capacitance or the 30% and 70% crossings in the fit did not bring it under.
     - open
     - An edge that misses is left out of the model file and listed with its ratio; the
       bound is not eased.
     - the ``miss:thevenin:`` rows on ``signoff/pending``; ``doc/method.rst``, Piecewise
       Thevenin driver
   * - T2
     - Five held low levels at tt_0p70v_125c miss the 10 mV bound by 0.1 to 0.7 mV under
       10 kohm to the supply, where three segments cut the knee of the low curve.
     - open
     - Their ``steady_state_resistance_low`` and ``_below_low`` are left out of that
       corner's Liberty and listed.
     - the ``miss:thevenin:`` rows named ``PIN-held-0``
   * - T3
     - The secant step is held inside the window from which bisection's count still
       closes the bracket. A first bracket of a power of two times the resolution (16 ps
       against 0.5 ps) leaves no window but the middle, so the search is a bisection
       there.
     - open
     - The guard stays, so a search never takes more runs than bisection.
     - ``test_on_a_smooth_curve_the_secant_step_takes_fewer_runs_than_bisection[8.0]``,
       a listed miss (``miss:test:secant_power_of_two_bracket``)
   * - T4
     - The fit and replay took each arc's first side state alone; DFFASRHQNx1's SETN
       and RESETN edges missed up to 4.2 times with CLK high.
     - fixed
     - Every side state fitted and replayed.
     - ``thevenin_replay`` rows;
       ``test_the_replay_runs_the_netlist_in_every_side_state_and_judges_each``

Repairs of the job layer
------------------------

These cases came from running the foundation on bad inputs and interruptions (DHLx1 at
tt_0p70v_25c on two workers). The tests named under J1 to J8 were run against the
foundation's code, where each failed or could not be collected. The four tests that
start an ngspice that never returns (watchdog, ``shell`` line, interrupt and second run)
were left out of that run, because the foundation's runner would wait on them forever. The J9 tests pass on that code
and fail on the mutations they were written for.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case
     - status
     - fix
     - test
   * - J1
     - Two identical ``run`` commands in one checkout shared and removed each other's
       run folders. They failed with unreadable raw files, and one left a cache entry of
       a plot with no points, after which every run ended in an ``IndexError`` that named
       no file.
     - fixed
     - A command holds the build folder by a lock and a second one is refused with the
       holder's PID and command. Run folders get unique names and are never removed by
       another job. Cache entries are renamed into place whole, and the raw reader
       refuses a plot with no points.
     - ``test_second_run_on_a_build_folder_in_use_is_refused``,
       ``test_build_folder_in_use_is_refused``,
       ``test_identical_decks_at_once_use_their_own_run_folders``,
       ``test_plot_with_no_points_fails``
   * - J2
     - A flipped exponent bit in a cached raw file moved DHLx1 Q's VIL from 312.2 mV to
       244.1 mV and ``voh`` to 0.698495 V, and every command exited 0. A cut entry stopped
       the run until it was removed.
     - fixed
     - Every entry carries the SHA-256 digest of its raw bytes. An entry that fails it is
       deleted and run again, and the run summary counts and names it. ``reduce`` deletes
       it and stops with an error.
     - ``test_damaged_entry_is_discarded_and_run_again`` (flipped bit and cut to half),
       ``test_damaged_entry_stops_reduce_and_is_removed``, ``test_entry_digest_limits``
   * - J3
     - A deck with ``shell sleep 3000`` hung the run with no message, and after Ctrl-C the
       pool started every queued job and ended in a traceback.
     - fixed
     - Each ngspice runs in its own session under a 10-minute watchdog. A process past it
       is killed with its children and the run fails naming the deck. Ctrl-C kills the
       running processes by PID, starts no new job, prints one line and exits with 130.
     - ``test_hanging_run_is_ended_by_the_watchdog`` and
       ``test_interrupt_ends_running_ngspice_and_starts_no_new_job`` (a stand-in
       ngspice in ``tests/cases/fake_ngspice``),
       ``test_shell_line_that_sleeps_is_ended_with_its_children`` (ngspice itself)
   * - J4
     - Empty cell, step and sample lists ran or published, and ``--publish`` rewrote files
       of corners the run did not build, from older tables under a header naming the
       new command.
     - fixed
     - Empty lists are errors. ``--publish`` needs every step of every cell at each corner
       of the run (or the sample cells with ``--sample``) and is refused before the run
       otherwise. A run writes outputs for its own corners only, and a file in
       ``build/`` whose tables come from several commands names each.
     - ``test_empty_list_is_refused``, ``test_empty_sample_list_is_refused``,
       ``test_publishing_what_the_run_does_not_build_is_refused``,
       ``test_whole_corner_is_published_and_nothing_else``,
       ``test_partial_run_is_refused_and_a_partial_header_names_both_commands``
   * - J5
     - A cut result table ended later commands in a ``JSONDecodeError`` that named no
       file, and a full disk left a Liberty file cut at 4096 bytes beside a new report.
     - fixed
     - Results, manifest, reports and Liberty files are written to a temporary file and
       renamed. A publish stages every file before the first rename, so it replaces all
       of them or none. An unreadable result table is an error that names it.
     - ``test_full_disk_replaces_no_published_file``,
       ``test_result_table_cut_short_is_named``
   * - J6
     - A build path with a space broke the cache key (and could read the file at the cut
       name), ``--jobs -1`` and a read-only build folder ended in tracebacks, and
       ``reduce`` wanted ngspice on PATH.
     - fixed
     - Quoted include paths enter the key whole. ``--jobs`` below 1 is refused by the
       argument parser, file errors print one line naming the file, and ``reduce`` takes
       the ngspice version from the manifest.
     - ``test_cache_key_reads_an_include_path_with_a_space``,
       ``test_worker_count_below_one_is_refused``,
       ``test_read_only_build_folder_is_a_clear_error``,
       ``test_reduce_publishes_without_ngspice_on_the_path``
   * - J7
     - ``make library`` on two workers printed nothing for about 3.5 minutes.
     - fixed
     - Each batch shows jobs done, cache hits, elapsed time and an estimate of the rest,
       redrawn on a terminal and as a plain line at every tenth of the batch elsewhere.
       The README's run times name their worker count.
     - ``test_progress_lines_off_a_terminal``, ``test_progress_redraws_one_line_on_a_terminal``
   * - J8
     - ``--jobs 0`` ran on the default count, the kit roots fell back to paths the README
       did not name, a missing kit file did not name its variable, and the RVT reference
       corner was reported as matching an LVT file.
     - fixed
     - ``--jobs 0`` is refused. The README names ``PDK_ROOT`` and ``FLOW_HOME`` with their
       defaults, ``corners`` prints where each root came from, a missing kit file names
       its variable, and matches of the library's own flavour are listed first. An OSDI
       path with whitespace is refused, because ngspice's ``osdi`` command splits it.
     - ``test_worker_count_below_one_is_refused``,
       ``test_corners_names_where_the_kit_roots_come_from`` and the kit-root and flavour
       tests in ``tests/test_cells.py`` and ``tests/test_corners.py``
   * - J9
     - Of twelve code mutations drawn with seed 20261220, two were caught only by a crash
       (``reduce_timing`` reading ``plots[1]``, and the stop time written as quiet time
       less settling time), and four Liberty-writer mutations only by ``[[rebuilt]]``.
     - fixed
     - A test of ``reduce_timing`` on fake runs with a decoy second plot, a deck test of
       the slowest grid point's stop time with a run that checks the output settles, and
       unit tests of the Liberty writer. The two survivors are planted faults whose own
       test must fail.
     - ``test_reduced_tables_hold_each_run_in_its_own_cell``,
       ``test_slowest_point_fits_in_the_transient``,
       ``test_slowest_point_settles_before_the_run_ends``, ``tests/test_liberty.py``;
       signoff's faults check on ``reduce_timing_second_plot`` and
       ``stop_time_minus_settle``
   * - J10
     - The interrupt message counted only the ngspice processes registered at the stop. A
       worker that had started one and not yet registered it killed it on registering,
       uncounted: in the clean-clone CI of 903858d on two cores the interrupt test read
       "ended 0 running ngspice processes" for its two stand-ins.
     - fixed
     - A process killed on registering after a stop is counted, and the message is written
       after every worker has ended.
     - ``test_interrupt_ends_running_ngspice_and_starts_no_new_job``

Findings while building the six cells
-------------------------------------

These came up while DLLx1, ICGx1, SDFLx1 and DFFASRHQNx1 were added, with constraints
and leakage, at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - finding and failing case
     - status
     - fix, or reason for none
     - test or run that covers it
   * - C1
     - SDFLx1 has no operating point in 28 of its 64 settling runs at tt_0p70v_25c
       ("timestep too small", with singular-matrix warnings on a piece of SEn). Its mux
       stack holds three nodes the extraction left out (``noxref_15``, ``noxref_17``,
       ``noxref_21``).
     - open
     - Its decks carry ``rshunt=1e10``, and then all 64 settle. Seven transients at
       tt_0p70v_25c still collapse, and the CLK capacitance run collapsed at its own
       step and with the step divided by 8 and by 16, so the cell stays out of the
       library (``plan:cell:SDFLx1_ASAP7_75t_R``). One change at a time on those seven
       decks, ``method=trap`` ran six, the Sparse solver four, ``maxord=1``,
       ``rshunt=1e9`` and ``uic`` three each, and no change ran all seven. The node
       ngspice names in the message is only the first of the matrix (a resistor placed
       ahead of the netlist moved the name). A copy of the model card with gate
       tunnelling off (``igcmod=0``) ran five of the seven, which points at the gate
       current, but signoff runs the kit's own card, so that is no remedy. A repeated
       option on the ``.option`` line is ignored by ngspice, so a changed setting must
       replace the value and not follow it.
     - the SDFLx1 margin tests in ``tests/test_margins.py``; the run that stopped on the
       capacitance run; the trials listed in ``doc/method.rst``
   * - C2
     - Transients of other cells collapse too, at single grid points (DLLx1 CLK to Q
       rise, 320 ps into 46.08 fF at tt_0p70v_125c).
     - fixed
     - A transient whose step collapses after time zero runs again with its maximum
       step divided by 8, then by 16, and its raw file is kept under the deck's key.
     - ``test_a_collapsed_step_is_run_again_with_a_smaller_one_and_cached_under_the_deck``,
       ``test_a_step_that_collapses_at_every_size_fails_naming_the_ladder``
   * - C3
     - DC sweeps without an operating point at single points (10 of 45 SDFLx1 decks and
       one DFFASRHQNx1 deck at tt_0p70v_25c), also on the plain netlist.
     - fixed
     - The transfer-curve and proof decks fall back on ngspice's transient operating
       point with a 10 ps step (``optran``). Side states in which the pin cannot switch
       the stage are dropped before they run.
     - ``tests/test_margins.py`` (SDFLx1 SE, DFFASRHQNx1 SETN and RESETN, switch level)
   * - C4
     - The VDD source current of an operating point is about 30 pA off KCL in 300 pA on
       the extracted netlists (DFFHQNx2 at tt_0p70v_25c).
     - fixed
     - Leakage is read from the current returned through VSS and the input pins.
     - ``test_power_is_the_returned_current_with_its_sign`` and the comparison of one
       state with an operating point in ``tests/test_power.py``
   * - C5
     - A settled leakage run is not repeatable. The DHLx1 state CLK=0, D=1 at
       tt_0p70v_25c moved 0.2% between the last two quarters of a 10 us run printed
       every 10 ps and 7.6% printed every 100 ps, and a DFFHQNx2 state moved 1.1%.
     - fixed
     - Leakage is the operating point of the state, started by ``.nodeset`` from a 1 ns
       settling run. Nodesets on the state nets alone lost four DFFASRHQNx1 states to
       the other stored value, so every node is set. The same DHLx1 state moved by
       0.03% with ``reltol`` and ``abstol`` tightened, and agreed with a 200 ns settled
       transient within 0.03%.
     - ``test_operating_point_does_not_move_with_solver_tolerances``,
       ``test_operating_point_matches_a_long_settled_transient``
Repairs of the six-cell landings
--------------------------------

These cases came from trying the landed code of 8c425dd as a new user and as a fault
injector would, and from twelve code mutations drawn with seed 20261221. The tests
named under E1 to E12 were run on a copy of 8c425dd, where each failed, except the
``budget`` case of ``test_a_mistyped_build_folder_is_refused_and_not_made``, which
passes there too because ``budget`` never made a folder. The tests under E13 to E15
and E17 were run on copies of the code with each mutation applied, where each failed.
All of them pass on the code as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case
     - status
     - fix
     - test
   * - E1
     - A cache entry copied over another entry's path passed its digest check. The ICGx1
       entry of ``dc/CLK S2`` under the DHLx1 key of ``dc/CLK S0`` moved the DHLx1 CLK row
       of ``margins.md`` (VIL 312.2 to 343.8 mV) with exit 0 and no word in the summary.
     - fixed
     - An entry's head holds its key, and its digest covers the key and the raw bytes. An
       entry under another key, with a garbled head or of the older head is discarded and
       run again by ``run``, which names it in the summary, and stops ``reduce`` with its
       name.
     - ``test_entry_under_another_key_is_discarded_and_run_again``,
       ``test_entry_under_another_key_stops_reduce_naming_it``,
       ``test_entry_digest_limits``, ``test_entry_of_the_older_format_is_run_again``,
       ``test_entry_with_a_garbled_head_is_refused``
   * - E2
     - ``run ... --build .`` rewrote ``reports/budget.md``, and with all cells at one
       corner ``reports/<corner>/margins.md``, without ``--publish``.
     - fixed
     - ``run``, ``reduce`` and ``budget`` refuse a build folder that is the project root,
       holds it, or holds or lies in ``liberty/`` or ``reports/``, before anything runs.
     - ``test_build_folder_over_the_project_is_refused`` (six places, three commands),
       ``test_build_folder_beside_the_published_ones_is_taken``
   * - E3
     - A job past the watchdog was killed, but its worker had taken the next job, so a
       hang cost two watchdog periods (12.4 s at 0.1 minute on one and two workers).
     - fixed
     - The first watchdog kill closes the batch: every running ngspice is ended by its
       process group, no worker starts another job, and the command fails naming the
       deck. Any failed job closes its batch in the worker before it takes another job.
       ``run --watchdog`` sets the period.
     - ``test_the_watchdog_ends_the_batch`` (one and two workers),
       ``test_the_watchdog_ends_a_command_after_one_period``,
       ``test_no_job_starts_after_a_failure``
   * - E4
     - SIGTERM and SIGHUP ended the command with -15 and -1, no message, and running
       ngspice processes (and ``shell`` children) left behind.
     - fixed
     - The command line turns both signals into the path of Ctrl-C: running process
       groups are ended, no new job starts, one line is printed and the exit code is 143
       or 129.
     - ``test_a_signal_ends_running_ngspice_like_an_interrupt`` (both signals)
   * - E5
     - ``ngspice -v`` had no time limit, so a hung ngspice hung the command at start-up.
     - fixed
     - The version probe runs in a session of its own under the watchdog.
     - ``test_the_version_probe_has_the_watchdog``,
       ``test_run_with_a_hung_version_probe_ends``
   * - E6
     - A stop time written in seconds (``.tran 5e-13 665.669 0 5e-13``) ran, and hung a
       test for two watchdog periods.
     - fixed
     - Every deck of a batch is checked before the batch starts: a transient stops by
       1 us, and a transient or DC sweep holds at most 100,000 points. The error names
       the job and the deck's title.
     - ``test_a_stop_time_in_seconds_is_refused_before_ngspice_starts``,
       ``test_deck_extent_limits`` (each limit just inside and just past),
       ``test_garbled_analysis_is_refused``
   * - E7
     - ``--jobs 100000`` was taken, and the summary reported 100000 workers and 0% of
       what they could give.
     - fixed
     - A pool holds at most the cores of the CPU affinity and the jobs of the batch. The
       summary and the budget report give the workers used, and the summary says why
       when fewer were used than asked.
     - ``test_workers_are_at_most_the_cores_and_the_jobs``,
       ``test_more_workers_than_cores_are_not_used_or_reported``
   * - E8
     - On a full disk the message was "No space left on device" with no path, and it hid
       the first failure (a cut raw file).
     - fixed
     - Writes in a run folder name their file. The batch reports the first failure in
       time, and a later one, of any kind, only follows it.
     - ``test_a_full_disk_names_the_file_it_could_not_write``,
       ``test_the_first_failure_is_reported_when_a_later_one_is_a_plain_error``
   * - E9
     - ``reduce --build MISTYPED`` made the folder and a lock in it before failing.
     - fixed
     - ``reduce`` and ``budget`` refuse a missing folder, or one with no manifest or run
       summary, and create nothing.
     - ``test_a_mistyped_build_folder_is_refused_and_not_made``
   * - E10
     - ``budget`` took no lock while a run held the build folder.
     - fixed
     - ``budget`` holds the lock like every other command.
     - ``test_budget_waits_for_the_build_folder``
   * - E11
     - A garbled ``manifest.json`` was reported without advice, and ``run`` and ``reduce``
       stayed stuck until it was deleted.
     - fixed
     - The error says to delete it and run again for the corners and cells the folder
       should hold, which loses nothing, because finished runs come back from the cache.
       A manifest entry that is not a corner, cell and step is refused the same way.
     - ``test_a_garbled_manifest_says_what_to_do`` (four texts, ``run`` and ``reduce``)
   * - E12
     - After the ngspice version changed, ``reduce`` said "no cached raw file ... run
       'margin-atlas run'", because a later ``run`` of some steps wrote its version over
       the manifest's.
     - fixed
     - The manifest keeps the version of every corner, cell and step. ``reduce`` refuses
       a folder made by two versions and names each with its steps, and ``run`` says so
       in its summary when it leaves such a folder.
     - ``test_reduce_names_another_ngspice_version`` (a stand-in ngspice of another
       version in ``tests/cases/other_version_ngspice``)
   * - E13
     - ``bracket_points`` of the constraint proof had no unit test, so swapping
       ``spec`` and ``where`` or ``states`` and ``sequence.levels`` was caught only by
       the bench crashing.
     - fixed
     - Tests on a fake cell with a table whose corners all differ. A ragged or
       non-numeric table now fails with an error naming it, where numpy's own error
       came out before.
     - ``tests/test_proof_constraints.py``: interval middles of both axes at once and the
       last interval, each side's own sequence and state, none or two matching states,
       a missing table, garbled tables
   * - E14
     - ``figures["rise"] <= 0`` changed to ``< 0`` in the capacitance reduction survived.
     - fixed
     - A test just past the limit: a charge of exactly 0 is refused on either edge.
     - ``test_capacitance_refuses_a_charge_of_zero``
   * - E15
     - ``found[-1]`` to ``found[0]`` in ``shunt_ohms`` and the stop time printed without
       its unit factor in ``judge`` survived, because no test read the messages.
     - fixed
     - Tests that read each message for the refused value in its unit.
     - ``test_the_last_shunt_value_counts_and_is_named_when_unreadable``,
       ``test_a_short_run_names_its_end_and_stop_in_seconds``
   * - E16
     - ``4.0 + 4.0 * load_ff`` to ``4.0 - 4.0 * load_ff`` in the step of ``timeline``
       moved the step at tt_0p55v_25c from 0.557 to 0.500 ps and no figure by more than
       0.001 ps at four DHLx1 points.
     - equivalent
     - None. The mutant only lowers the maximum step, and only below about 0.58 V and
       for ramps above about 11 ps, where the 0.5 ps floor does not hold it. A lower step
       can only cut truncation error, so a searched figure moves by at most one 0.5 ps
       step and only where a probe lies within about 0.001 ps of the cell's limit. The
       trial-cost issue replaces the rule with a measured one and tests it.
     - none
   * - E17
     - Two mutations (the ramp pin check in ``transition_job`` and the state match in
       ``plan_points``) were caught only by the flow failing inside the publish test's
       setup.
     - fixed
     - A direct test of each rule.
     - ``test_only_the_related_pin_may_ramp``,
       ``test_each_side_state_is_planned_from_its_own_sequence_and_state``
   * - E18
     - A probe of DFFASRHQNx1 SETN at tt_0p55v_25c read VIL 256.34 mV on curves with
       CLK=1 and net 9 high, where the Liberty's 258.86 mV matches the CLK=0 curves.
     - no fault
     - The state is reachable (20 states of 64 runs) and gets a curve of its own, because
       nets 4 and 6, which CLK drives, are side inputs of stage S5. With the project's DC
       deck it reads VIL 259.35 mV at net 11 and sets none of the pin's figures. A SETN
       ramp over 100 ns reads 256.59 mV on the same curve and one over 1 us 259.22 mV, so
       a sweep that is not yet static is one possible source of the probe's figure.
       ``doc/method.rst`` (Static noise margins) gives the devices and figures.
     - ``test_dffasrhqnx1_setn_curve_with_clk_high_is_run_and_sets_no_figure`` (passes on
       8c425dd too, and fails with nets 4 and 6 dropped from the side-state key)
   * - E19
     - Found by the second clean-clone CI of these repairs: ``make sample`` failed after
       its margins run, because the 32 curves at tt_0p70v_25c took 63.3 core-seconds on
       a slower host against the budget's 60, and the budget report refused a row over
       budget without a reason in ``[budget.why]``. A limit by seconds had gated CI.
     - fixed
     - A row over in its count of runs still needs a reason. A row over in core-seconds
       alone is reported with its mean core-seconds a run and does not stop the command.
     - ``test_an_overrun_of_runs_without_its_reason_raises``,
       ``test_an_overrun_of_core_seconds_alone_is_reported_without_a_reason``

Repairs of the trial-cost landing
---------------------------------

These cases came from a probe of bad input, twelve code mutations of what changed since
8c425dd (seed 20261223) and a margin read-out of SDFLx1 written apart from the project.
Every test named below was run on a copy of 91398c4 with the new tests, where each
failed except the F4 test and the two F3 tests on the report's table and on importing
the module, which pass there because the code was right and only its tests were
missing. The F2 test failed there on the wording of its message alone. The F2, F3 and
F4 tests were also run on copies of the present code with each mutation applied
(log read as empty, column delimiter dropped, write arguments swapped, bench parts
flipped), where each failed. All of them pass on the code as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case
     - status
     - fix
     - test
   * - F1
     - With ``setup_hold = 8.0`` in ``[timing.trial_step_ps]`` a DHLx1 timing run at
       tt_0p70v_25c ended with exit 0 and moved its D setup fall in 50 of 50 entries (up
       to 3.29 ps). A step of ``inf`` failed only later, as "'inf' is not a SPICE number".
     - fixed
     - ``run`` with the timing step and the constraint proof read ``reports/step_rule.md``
       before any ngspice run and refuse a step larger than the one chosen for its kind,
       naming the setting and the report. ``inf`` and ``nan`` are refused when the
       configuration is read.
     - ``test_a_trial_step_larger_than_the_step_rule_chose_is_refused_before_any_run``,
       ``test_a_step_larger_than_the_chosen_one_is_refused_and_a_smaller_one_is_not``,
       ``test_a_missing_report_fails``,
       ``test_an_infinite_step_is_refused_at_the_configuration_check``
   * - F2
     - Reading an ngspice log that cannot be read as empty survived every test, so a run
       that exits 0 with a raw file would be cached without its log searched.
     - tested
     - The job fails naming the log, and nothing is cached.
     - ``test_a_run_whose_log_cannot_be_read_fails_naming_the_log`` (an ngspice stand-in
       that removes its log)
   * - F3
     - No test ran the step-rule report or command: a dropped column delimiter of the
       point table and swapped arguments of the report's write survived, and an edited
       error figure in the committed report passed.
     - fixed
     - ``read_report`` recomputes each kind's worst errors and chosen step from the
       report's own points and refuses a ragged table. The command is tested with its
       measurement stubbed.
     - ``test_every_table_line_has_as_many_cells_as_its_header``,
       ``test_an_edited_or_garbled_report_fails``,
       ``test_main_writes_the_report_where_it_is_asked``,
       ``test_importing_the_module_runs_no_command``
   * - F4
     - A flipped match of the bench commands to their CI parts survived, because the
       test read only the set of parts.
     - tested
     - None in the code.
     - ``test_a_single_bench_gives_exactly_its_own_part``
   * - F5
     - ``--part`` with an unknown name gave "no count of ngspice runs", and ``--part
       margin_proof`` printed the bench's whole table as its count.
     - fixed
     - An unknown part is named with the valid ones (today ``sample`` alone, since the
       margins left the CI sample), and a bench part is said to have one count per cell
       and corner.
     - ``test_a_part_that_is_no_run_part_is_named_with_the_valid_ones``,
       ``test_a_ci_part_without_a_count_fails``
   * - F6
     - The CPU seconds in a cache entry's head lay outside its digest: an edited entry
       put 1,291 instead of 293 core-seconds into the budget.
     - fixed
     - The digest covers the key, the cost as written and the raw bytes. Entries of the
       older digest are discarded and run again.
     - ``test_an_entry_whose_cost_was_edited_fails_its_digest``
   * - F7
     - On SDFLx1's SE curves with D high and SI low the output moves 592 mV between two
       1 mV points at tt_0p70v_25c, and the cubic spline found 18 crossings of slope
       magnitude 1, its outermost about 1 mV outside the curve's own (a natural spline in
       the independent read-out moved VIL and VIH by up to about 2 mV).
     - fixed
     - The slope of a monotone cubic (PCHIP) is solved too, and it is used where it
       finds fewer crossings than the spline. It took over on nine of 147 curves and
       moved no pin's figure (``doc/method.rst``, Static noise margins).
     - ``test_a_curve_that_jumps_within_a_sweep_step_gives_exactly_its_two_unity_points``,
       ``test_a_smooth_curve_keeps_the_spline_points``,
       ``test_a_curve_with_four_crossings_in_both_interpolants_keeps_the_outermost``
   * - F8
     - ``.ci/run`` installed ``make`` and ``patch`` with no ``apt-get update`` before, so
       a fresh machine with empty package lists would fail there.
     - fixed
     - ``.ci/packages`` updates the lists once, then installs what is missing.
     - ``test_missing_packages_are_installed_after_the_package_lists_are_updated``,
       ``test_nothing_is_installed_when_the_tools_are_there``

Starting state of the timed runs
--------------------------------

This case came from a random draw of eight off-grid constraint points at review (seed
20261222), searched with decks and code written apart from the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case
     - status
     - fix
     - test
   * - T1
     - Constraint trials started from an operating point with only the storage nodes
       forced, which leaves the floating stack nodes of the flops near 0.52 V where a
       clock pulse leaves them near 0.17 V. Two ``setup_rising`` fall tables were
       optimistic: DFFHQNx2 at tt_0p55v_25c, 224.98 / 269.79 ps, -26.56 ps in the
       Liberty against -22.56 ps direct (2.00 of the bound), and DFFASRHQNx1 at
       tt_0p70v_25c, 248.67 / 212.32 ps, -8.16 against -4.66 ps (1.75). The constraint
       proof passed them because its brackets started the same way.
     - fixed
     - Every delay, slew, constraint and pulse-width run starts from the state a clock
       pulse leaves, saved node by node from one settling run per state
       (``margin_atlas/clocked.py``, ``doc/method.rst``, Clocked starts). The constraint
       proof loads its state by the same sequence in each bracket deck. The library was
       run again at the three corners.
     - ``test_the_points_the_random_draw_found_land_within_the_bound`` (searched from
       the operating-point start, the same points gave -26.78 and -8.68 ps, outside the
       bound), ``test_a_trial_from_the_saved_state_matches_one_after_a_pulse_in_its_deck``,
       ``test_the_saved_start_agrees_with_a_pulse_in_the_deck_at_a_half_picosecond_step``,
       and the proof's searched points at 240 / 240 ps and at the two drawn points
   * - T2
     - Found by signoff's arcs check on the library of the clocked start: four
       constraint tables let the cell fail in signoff's own runs, which reach the state
       without a clock pulse (DLLx1 D hold fall at tt_0p70v_125c, -16.38 ps in the table
       against a fail at -14.38 ps; the RESETN removal of DFFASRHQNx1 at tt_0p55v_25c
       and tt_0p70v_125c; its SETN removal at tt_0p70v_125c). Set against the
       operating-point start of f3da72a, 18 table edges of the clocked start lie lower
       by more than the bound.
     - fixed (S10 below)
     - Every constraint and pulse-width search runs from both starts and keeps the
       greater value; the edges were left out as misses until then. The three SDFLx1
       hold tables were not a matter of start: both starts gave the same values, and
       signoff's arcs check on the library of both starts (clean-clone CI of 9e28fcd)
       failed them again by the same 2.0 to 3.0 ps. Signoff reached the state with the
       unselected mux input at the other level (SI hold fall with D low, D hold fall with
       SI low), so the D and SI setup and hold of SDFLx1 now run that input at both
       levels as side states and keep the greater.
     - signoff's arcs check on the library of both starts; the comparison of the two
       libraries of f3da72a and 177959d was a probe, not a test

Start histories and the proof in two runs
-----------------------------------------

S10 and S11 are cases of the second review's table that the third round added, and U1
to U5 are the third round's. The third round checked its cases with a random draw (seed
20261223, 10 points off the grid and 5 fixed ones), each searched to 0.25 ps with decks
written apart from the project from a clocked start and from an operating point with
only the storage nodes forced. U1 was built by the CI-minutes landing (e6a8333); the
others by this one.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - case
     - status
     - fix
     - test or run that covers it
   * - S10
     - The clocked start alone is not the harder history everywhere. A cell behind a
       stopped clock gate relaxes to the DC state over microseconds, and 18 table edges
       of the clocked start lay lower than the DC start of f3da72a by more than the
       bound, up to 14.7 ps (DFFASRHQNx1 RESETN removal at tt_0p55v_25c); signoff's arcs
       check failed three SDFLx1 hold tables from its own start (those three proved a
       matter of side state, not of start: T2 above). The 23 tables stood out of the
       Liberty as misses.
     - fixed
     - Every constraint and pulse-width search runs from the saved clocked start and
       from the operating-point start, and the table keeps the greater value; the
       result tables record per entry which start set it (``doc/method.rst``, Start
       histories). The library was run again at three corners, and the 23 tables stand
       in it.
     - the library run of 2026-12-22 at three corners, whose whole proof held 266, 266 and 265 brackets with none broken and left no table out (``doc/method.rst``, Start histories, gives the entries each start set); ``test_the_greater_of_two_starts_sets_each_entry_in_both_orders``,
       ``test_a_second_start_under_the_first_is_recorded_as_such``,
       ``test_a_missing_or_garbled_second_result_fails``,
       ``test_a_dc_start_that_fails_at_the_far_offset_is_an_error_naming_the_table``,
       ``test_the_second_start_begins_at_the_first_one_value_and_runs_under_its_own_step``;
       the planted fault ``tests/faults/clocked_start_only.patch``; the relaxation
       probe ``doc/probes/relaxation.py``
   * - S11
     - A minimum pulse narrower than its two ramps had no written shape: summing the
       ramps (a flat top at the width over the ramp length) and following each ramp to
       its meeting point (a triangle) gave 279.5 ps and 188.9 ps for the DHLx1 CLK high
       pulse at tt_0p55v_25c and 320 ps in the review's draw.
     - fixed
     - The sum of the ramps is the definition (it was already what the decks ran), and
       ``doc/method.rst`` states it.
     - ``test_a_pulse_narrower_than_its_ramps_is_their_sum`` (three widths at 320 ps
       transitions: the top at the width over 400 ps, flat over 400 ps less the width,
       50% points the width apart, and none under half the ramp)
   * - U1
     - Two points a table in CI barely shrank the proof, so CI stayed near 55 minutes.
     - fixed in e6a8333
     - The whole proof runs in the main job with a digest per table in its report; CI
       checks the digests with no simulation and brackets the fresh sample and a short
       list.
     - the spec row ``proof_digests``; the CI minutes per part in the closing notes
   * - U2
     - "Fail below from the start that set it" cannot run on the committed library in
       CI, which holds no record of the start: DFFHQNx2 D setup fall at tt_0p55v_25c,
       240 / 240 ps, is set by the clocked start and the DC start works at the value
       less 2 ps.
     - fixed
     - A bracket works above the value from both starts and fails below from at least
       one; the start that set most of the four surrounding entries goes first where
       the result tables record it (the main job), the clocked start first in CI.
     - ``test_a_setup_fall_set_by_the_clocked_start_holds_though_the_dc_start_works_below``
       and ``test_a_setup_rise_set_by_the_dc_start_holds_though_the_clocked_start_works_below``
       (ngspice, the committed library, an empty build folder),
       ``test_a_failure_below_from_the_second_start_alone_holds_the_bracket``,
       ``test_the_recorded_start_runs_below_first``,
       ``test_the_start_recorded_around_a_point_goes_first``
   * - U3
     - The proof read each table only at the middles of its diagonal intervals, so the
       entries at 5 / 320 and 320 / 5 ps were never bracketed.
     - fixed in e6a8333
     - The whole proof also brackets the two off-diagonal corner cells of every
       two-axis table.
     - ``test_the_off_diagonal_corner_cell_of_a_dll_setup_rise_holds`` (DLLx1 D setup
       rise at tt_0p55v_25c, 22.5 / 240 ps, both starts, ngspice);
       ``test_brackets_sit_on_the_diagonal_middles_and_the_two_off_diagonal_corner_cells``
   * - U4
     - The main job's budget counted neither the second start nor the whole proof.
     - fixed
     - ``reports/budget.md`` has a row for each (``second start``, step ``second``;
       ``whole constraint proof``, steps ``bracket`` and ``search``).
     - the library run of 2026-12-22 (``make library JOBS=8`` from an empty ``build/``): 3,211 to 5,048 runs and 1,354 to 2,068 core-seconds a corner for the second start, 1,922 to 1,962 runs and 1,018 to 1,195 core-seconds for the whole proof
   * - U5
     - A pulse narrower than half its ramp never reaches half the supply and had no
       outcome, while the ICGx1 CLK low pulse at tt_0p70v_125c and 320 ps stood at
       187.9 ps, a top at 0.47 of the supply, and CI's lower trial at 180 ps fell under
       it too.
     - fixed
     - Such a width is not run and counts as a failure; an entry that the cell passes
       within the resolution above it is written as half the ramp and flagged in the
       proof report; a proof point whose lower trial falls under it is checked above
       alone.
     - ``test_a_clock_gate_low_pulse_under_half_its_ramp_is_written_at_it_and_checked_above_alone``
       (ngspice), ``test_a_pulse_under_half_its_ramp_is_not_run_and_fails``,
       ``test_a_pulse_point_whose_lower_trial_falls_under_half_the_ramp_is_checked_above_alone``
