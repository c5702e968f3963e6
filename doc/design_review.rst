Design review
=============

The plan's review raised findings R1 to R12, and each is built into the project as
below or waits for the part that will carry it. Findings N1 to N6 came up while the
foundation was built, and S1 to S4 are the cases of the second review of the plan,
each run as a short probe on one cell at tt_0p70v_25c (S2 also at tt_0p55v_25c).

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
       ``test_downward_sweep_gives_the_same_figures``; SDFLx1 SE in the margin proof
       comes with SDFLx1 (``plan:cell:SDFLx1_ASAP7_75t_R``)
   * - R2
     - Active-low set and reset pins give flat curves, because the storage loop holds
       SS and MH of DFFASRHQNx1.
     - high
     - Side inputs that do not follow the pin alone are held, with the stage's gates
       moved off the net, which opens the loop. Sweeps start at the inactive level. A
       curve without two unity-slope points is an error naming cell, pin, stage and
       side-input levels.
     - ``test_flat_curve_raises``, ``test_followers_open_the_loop_of_set_and_reset``
       (tracing of DFFASRHQNx1); its SETN and RESETN curves come with that cell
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
     - Not built yet. Constraint tables start at 3 by 3.
     - constraints (``plan:constraints``) and the budget report of the six-cell issue
   * - R8
     - Noise work is three to four times the budget.
     - high
     - Not built yet.
     - glitch immunity, propagated glitches and the atlas
   * - R9
     - CI overruns 60 minutes on two cores.
     - high
     - CI rebuilds only the two-cell sample at tt_0p55v_25c and the margins of the
       three corners. Signoff judges the committed library, and the fault's build is
       ``reduce``.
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
     - Every deck sets KLU, Gear, ``reltol=1e-3`` and ``trtol=0.15``.
     - ``test_dffhqnx2_operating_point_under_the_solver_options``; the SDFLx1 transient
       comes with SDFLx1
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
     - held; not built yet
     - Fit edge start and edge time over input transitions and replay at unseen
       transitions and loads.
     - ``review:thevenin_slew`` on ``signoff/pending``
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
