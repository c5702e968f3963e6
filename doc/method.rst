Method
======

margin-atlas runs ngspice on the kit's extracted cell netlists and reduces the
waveforms to noise margins, NLDM tables and constraints. This page describes the method
as it is built today for the six cells (DFFHQNx2, DHLx1, DLLx1, ICGx1, SDFLx1 and
DFFASRHQNx1, all ``_ASAP7_75t_R``), and the rules that the parts still on
``signoff/pending`` must follow when they land. The method follows
"Signal Integrity and Radiated Emission of High-Speed Digital Systems", Chapter 2:
noise margins from the transfer curve (Section 2.1.1) and delay and 10-90% transition
times (Section 2.2).

Netlist and tracing
-------------------

A cell is cut from ``asap7sc7p5t_28_R.sp`` together with its ``PM_`` parasitic
subcircuits. Devices are renamed from ``M0`` to ``NM0`` so that ngspice hands them to
the OSDI model, and the ``W=`` parameter is dropped because BSIM-CMG takes ``nfin``.
The body is then flattened to the top level of the include file, because a source in a
deck cannot reach a node inside a subcircuit instance.

Each ``x_PM_`` instance joins the pieces of one electrical net, so the union over those
instances gives the nets (nodes left out of the extraction, such as ``noxref_15`` in
SDFLx1, are nets of one piece). Devices that share a source or drain net other than a
supply form a stage. A stage's outputs are the nets it drives that reach a gate or a
cell output, and two stages that drive each other form a storage loop. On DFFHQNx2 this
gives six stages and two loops (master and slave), on DHLx1 five stages and one loop.

Reachable states
----------------

Every combination of input levels and stored values is run as a short transient
(300 ps) whose initial operating point holds one net of each storage loop at 0 or at
the supply through ``.ic``. The hold is released at time zero and the cell settles, so
a forced value that the inputs overwrite simply disappears. The nets at the end of the
run, rounded to logic levels (within 10% of a rail), form the cell's reachable states.

``.nodeset`` was tried first and does not work here. Plain Newton iteration fails on
these netlists (they hold floating stack nodes), gmin stepping takes over and the
nodeset is lost, so every stored value came out the same.

SDFLx1 needs more. Its mux stack holds three nodes that the extraction left out
(``noxref_15``, ``noxref_17`` and ``noxref_21``), which float when the stack is off, and
28 of its 64 settling runs at tt_0p70v_25c stopped with "timestep too small". Its
decks therefore carry ``rshunt=1e10``, a 10 Gohm shunt from every node to ground,
given as ``spice_options`` in the cell description. With it all 64 runs settle.
A failed gmin or source stepping is not an error by itself, because ngspice goes on to a
transient operating point and reports an error only when that fails too.

The shunts were not enough for the transients of SDFLx1, and for a time the cell stayed
out of ``cells``. We ran its timing step at tt_0p70v_25c with the cell put back. All 64 state
runs settled, and seven decks of the curve, transition and capacitance batch collapsed
at their own step. Six of them then ran at an eighth of the step. The CLK capacitance
run with SE, D and SI low collapsed at 10 ps, before CLK moves, and again at an eighth
and a sixteenth, which stopped the flow after at least 382 of the 424 jobs of that batch.
The constraint searches were never reached. The node that ngspice names (``n_m0_g``) is
only the first node of the matrix. A 1e15 ohm resistor from ``n_m15_d`` to ground placed
ahead of the netlist moved the message to ``n_m15_d`` at the same time point, so the
name does not say where the solution fails.

We ran the seven decks again with ``ngspice -b``, outside the flow, at their own step,
each time with one change to the deck, and counted the decks that ran through. Not every change was tried on every deck.

=================================  ============
Change                             Ran through
=================================  ============
none                               0 of 7
``method=trap``                    6 of 7
``maxord=1``                       3 of 7
``rshunt=1e9``                     3 of 7
``rshunt=1e8``                     3 of 4
``reltol=1e-4``                    2 of 6
``gmin=1e-10``                     1 of 5
``gmin=1e-15``                     1 of 4
``noopiter``                       0 of 1
``uic`` on the ``.tran`` line      3 of 4
print step divided by 10           2 of 3
``sparse`` in place of ``klu``     4 of 7
supply ramped from 0 V over 20 ps  0 of 1
``method=trap`` with ``sparse``    5 of 7
=================================  ============

No change ran all seven. The CLK to QN rise at 320 ps into 5.76 fF collapsed with every
change tried on it except the Sparse solver, and with ``method=trap`` and ``uic``
together. It ran with ``sparse`` and ``method=trap`` together. That pair then ran five
of the seven, each with QN ending at its expected rail, and the other two (the CLK to QN
fall at 320 ps into 0.72 fF, and the CLK capacitance run) were still crawling at steps
near 1e-17 s when their 600 s limit stopped them. The CLK capacitance run with ``sparse`` was stopped unfinished after
240 s and is counted as failed. ``uic`` would not do in any case, because every node
without an ``.ic`` then starts at 0 V and the stored value is no longer the one the deck
sets. A copy of the model card with the gate-to-channel tunnelling current turned off
(``igcmod=0``) ran 5 of the 7. That points at the gate current of the BSIM-CMG model,
but it is no remedy, because signoff runs the kit's own card.

A later probe found the collapse to be a Newton failure on the source branch currents,
with the circuit at rest: ``trtol``, ``itl4`` and ``vntol`` did not move it, and a
700 kohm resistor from VDD to VSS let both failing decks run while one from VDD to
ground did not. With ``abstol=1e-10`` (100 pA, against the default 1 pA) added to the
cell's ``spice_options``, all 32 capacitance decks and 389 of the 392 transition decks at
tt_0p70v_25c ran at their own step and the other 3 at an eighth of it, and QN delays
moved by at most 0.026 ps and capacitance by 0.003 fF in that probe. SDFLx1 is
in the library since the main run of 2026-12-21 with ``rshunt=1e10 abstol=1e-10``: its
state runs, curves, transitions, capacitance and constraint searches ran at all three
corners, and none of its decks was run again at a smaller step. Because the current
tolerance is looser than the nA-level leakage and the shunts pull the nodes that only
leakage holds, no leakage of SDFLx1 is written (``no_leakage`` in the cell description,
``plan:leakage:SDFLx1_ASAP7_75t_R``). Its SE curves take about 50 s each at 0.70 V and
0.55 V, against under 2 s for the other cells' curves.

Clocked starts
--------------

A delay or slew run starts from the state a running clock leaves
(``margin_atlas/clocked.py``), and a constraint or pulse-width search runs from that
state and again from an operating point with only the storage nodes forced (Start
histories below). The two differ in the floating nodes between series devices. In DFFHQNx2
the node between M17 and M18 sits at 0.524 V at DC and at 0.168 V after a clock pulse,
and the node between M8 and M9 at 0.521 V and 0.378 V. After a pulse they relax towards
DC over microseconds (Start histories below), so a flop in a running design does not
reach the DC state, while one behind a clock gate that has been off for microseconds
does. A random draw of eight off-grid constraint points at review, searched with decks written
apart from the project and each stored value loaded by a real CLK pulse, found the
``setup_rising`` fall tables of DFFHQNx2 and DFFASRHQNx1 optimistic by up to twice the
bound (DFFHQNx2 at tt_0p55v_25c, 224.98 / 269.79 ps: -26.56 ps in the Liberty of
f3da72a against -22.56 ps direct; DFFASRHQNx1 at tt_0p70v_25c, 248.67 / 212.32 ps: -8.16
against -4.66 ps).

The loading sequence is planned on the cell's logic at DC, which the settling runs of
the reachable states already give: from any stored values and input vector, the state
the cell settles to. The clock pin (role ``clock`` in the cell description) makes one
full pulse that ends at the run's clock level, with the other inputs at the levels that
load the wanted state, those nearest the run's own levels first; then each other input
moves to its run level, in pin order. A plan must load the state from the opposite
stored values and from the same ones, and the loading run starts from the opposite
ones, so the clock writes the value. The setup fall of DFFHQNx2 (``CLK=0 D=1 QN=0``)
loads by ``CLK=R CLK=F`` with D high. Its hold rise (``CLK=0 D=0 QN=0``) loads with D
high and then lowers D. A state that no pulse loads is an error naming it.

Each edge of the sequence is a 20 ps ramp. The first starts at 100 ps, the next ones
200 ps apart, and the run ends 200 ps after the last edge, all but the ramp scaled by
(0.7 V / VDD)^2 (``decks/clocked_settle.sp``, at most 0.5 ps steps). The rest after the
last edge was 500 ps until the trial-cost rules below. A probe of 2026-12-21 searched
four points to 1/64 ps at a 0.5 ps step after a rest of 500 and of 200 ps: the D setup
fall of DFFHQNx2 at 240 / 240 ps moved by -0.106 ps at tt_0p55v_25c and by -0.012 ps in
the proof's own deck at tt_0p70v_25c, and the RESETN removal (320 / 5 ps) and recovery
(320 / 320 ps) of DFFASRHQNx1 at tt_0p55v_25c by -0.010 and -0.008 ps, each within a
quarter of the search's resolution, while each deck of the constraint proof, which
carries the sequence, got 300 ps times (0.7 V / VDD)^2 shorter. The state is checked
at the end like the leakage settling runs (every net of the state on its side of half
the supply), and every node voltage of the last point is given back to each run of that
state by ``.ic``, the supplies and input pins left out. One settling run serves every
run of its state, so the sequence costs nothing per trial: the flow runs them in a batch
of their own after the reachable states (99 runs for the five cells at three corners).

Given every node, the start is the same as a pulse in the run's own deck. A CLK-to-QN
delay of DFFHQNx2 at tt_0p70v_25c at a setup of 15 ps, 40 / 40 ps, agrees to 0.1 ps
either way (``test_a_trial_from_the_saved_state_matches_one_after_a_pulse_in_its_deck``),
and at three fixed points, one per corner, a deck that holds the pulse at a 0.5 ps step
works 0.5 ps above the flow's searched value and fails 0.5 ps below it
(``test_the_flow_search_agrees_with_the_half_picosecond_step_and_the_full_window_and_a_pulse_in_the_deck``,
Trial cost below). The two points of the random draw, searched from the saved start, land
within the bound of the direct values in the suite; with the 500 ps rest and a 0.5 ps step
they landed at -23.33 ps and -4.70 ps, and from the old start the same searches gave
-26.78 and -8.68 ps (probe of 2026-12-21 on this machine).

The clocked start moved these figures against the library of f3da72a (a comparison of
the two Liberty files of every corner, entry by entry):

=============  ========================  =======================  ===========================
corner         delay, largest move       slew, largest move       constraint, largest move
=============  ========================  =======================  ===========================
tt_0p70v_25c   +1.02 ps (DHLx1 CLK-Q)    +0.32 ps (DFFASRHQNx1)   +13.40 ps (DFFASRHQNx1
                                                                  RESETN recovery)
tt_0p55v_25c   +2.52 ps (DFFASRHQNx1     +0.54 ps (DFFASRHQNx1)   +36.35 ps (DFFASRHQNx1
               CLK-QN fall, of 382 ps)                            RESETN recovery)
tt_0p70v_125c  +0.56 ps (DHLx1 CLK-Q)    +0.17 ps (DFFASRHQNx1)   +5.65 ps (DFFASRHQNx1
                                                                  D setup fall)
=============  ========================  =======================  ===========================

No delay moved by more than 2.2% (DFFASRHQNx1 CLK to QN fall at tt_0p55v_25c, 94.67 to
96.75 ps at 5 ps and 0.72 fF) and no slew by more than 1.3%. Of the 110 constraint
table edges, 88 moved by more than 0.5 ps somewhere. The D setup fall tables of both
flops rose by 3.4 to 6.0 ps, as the random draw foretold. Pin capacitance, leakage and
the noise margins did not move.

Start histories
---------------

The clocked start is not the only history a cell can have. A flop held by a stopped
clock (behind a clock gate that has been off for a while) or by an asynchronous pin
relaxes towards the DC state, and it takes microseconds, not nanoseconds. A probe of
2026-12-22 (``doc/probes/relaxation.py``, the long rests at a largest step of 10 ps)
searched one point from the clocked start, after the same sequence and a stopped clock
of 400 ns and of 4 us, and from the operating point with only the storage nodes forced:

=====================================  =================  ================  ================  ================
point                                  clocked            after 400 ns      after 4 us        DC start
=====================================  =================  ================  ================  ================
DLLx1 D hold fall, tt_0p55v_25c,       -64.43 ps          -64.73 ps         -62.11 ps         -61.82 ps
240 / 22.5 ps; node M12-M13            0.131 V            0.179 V           0.502 V           0.524 V
DFFHQNx2 D setup fall, tt_0p70v_25c,   10.94 ps           10.94 ps          8.92 ps           8.35 ps
240 / 100 ps; node M17-M18             0.152 V            0.208 V           0.587 V           0.671 V
=====================================  =================  ================  ================  ================

The DC start therefore stands for a cell whose clock has been stopped for microseconds
or more, which is common behind a clock gate, and either history can be the harder one.
Every constraint and pulse-width search runs from both, and the table keeps the greater
value. The clocked search runs first, as above. The DC search (step ``second`` in the
job names, ``-dc`` in their labels) starts from the operating point that ``.ic`` on the
storage nodes gives (``clocked.dc_start``): it runs its own far offset and one trial at
the clocked search's least passing offset. A pass there ends it, because its own value
lies at or under the clocked one, which sets the entry. A failure goes on to that offset
plus the bound (5% or 2 ps, whichever is larger) and bisects to 0.5 ps as any search
does, widening towards the far offset where it must. A run that fails at the far offset
from either start is an error naming the table, the point and the start. The result
tables record beside each edge's table the start that set each entry
(``EDGE_start``), each start's greatest value over side states (``EDGE_by_start``, null
for the DC start where it passed at the clocked value) and the entries written as half
the ramp (``EDGE_half_ramp``); a tie goes to the clocked start.

The library run of 2026-12-22 (``make library JOBS=8``: ``margin-atlas run --publish
--jobs 8`` from an empty ``build/``; the figures are those of ``reports/budget.md`` and
the start sections of ``reports/CORNER/constraint_proof.md`` that it wrote) set the 790 entries
of the 51 table edges of each corner this way:

=============  ===============  ===========  ====================================  =============================
corner         set by clocked   set by DC    edges where DC is over by the bound   largest DC over clocked
=============  ===============  ===========  ====================================  =============================
tt_0p70v_25c   490              300          8                                     11.31 ps
tt_0p55v_25c   439              351          14                                    16.92 ps
tt_0p70v_125c  566              224          3                                     5.38 ps
=============  ===============  ===========  ====================================  =============================

The largest differences are all on the RESETN removal of DFFASRHQNx1. The DC start set
every entry of DLLx1's D hold fall, ICGx1's ENA and SE hold rise and DFFASRHQNx1's
RESETN and SETN removal at tt_0p70v_125c, and the clocked start every entry of the D
setup fall of DFFHQNx2, whose DC start works 2.6 to 3.7 ps lower at the searched points
of the proof. The second start took 4,041, 5,048 and 3,211 runs (1,716, 2,068 and 1,354
core-seconds) at tt_0p70v_25c, tt_0p55v_25c and tt_0p70v_125c, against 10,573, 13,408 and
10,378 runs of the clocked start: 1,051 searches a corner, of which 687, 614 and 786 ended
in two runs, 3.1 to 4.8 runs a search on the mean. The whole proof with both starts took
1,942, 1,962 and 1,922 runs.

Three pulse widths broke a bracket in the proof of the first library run of both starts
(2026-12-22, before this one) and were given index points,
as Constraints below describes: the CLK high pulse of DFFHQNx2 at 120 ps
(tt_0p55v_25c), that of DFFASRHQNx1 at 60 ps (tt_0p70v_125c, on the list since
2026-12-21), and the ICGx1 CLK low pulse at 180 ps (tt_0p70v_125c), where writing the
320 ps entry as half its ramp (200 ps where 187.9 ps had passed) raised the middle of
the 40 to 320 ps interval by more than the bound over the cell. With 120 ps, 60 ps, and
80 and 160 ps added, every bracket of the three corners held.

A minimum pulse is the sum of its two ramps, each its transition over 0.8 long, so its
50% points lie the searched width apart at any width, and a pulse narrower than its two
ramps has a flat top at the width over the ramp length (a 250 ps pulse at 320 ps
transitions tops out at 0.625 of the supply). This is the shape the decks have always
run (``constraints.pin_waveform``); following each ramp until it meets the next gives a
triangle instead, which the third review found to move the DHLx1 CLK high pulse at
tt_0p55v_25c and 320 ps from 279.5 to 188.9 ps, so the shape is part of the table's
definition. A width under half the ramp never reaches half the supply and has no 50%
width: it is not run and counts as a failure (``constraints.least_width``). An entry
that the cell passes within the 0.5 ps resolution above it is written as half the ramp
and listed under "half ramp" in the proof report.

Pin capacitance and leakage keep their own starts. A capacitance run toggles its pin
twice before the measured edges and holds no stored value, and a leakage run is a DC
operating point. A probe of 2026-12-21 ran every capacitance deck of DFFHQNx2 and DHLx1
at tt_0p55v_25c again with every node started from the saved clocked start of each
matching state: the charge moved by at most 0.0006 fF (0.15%, D of DFFHQNx2 with CLK
high and D of DHLx1 with CLK low, in one stored value each), and the greatest value over
states, which the Liberty takes, did not move at 0.0001 fF. It is a probe, not a test of
the suite. Leakage was not compared.

Static noise margins
--------------------

A pin's transfer curve is the DC curve of a stage it drives, swept in 1 mV steps from
the pin's inactive level (the supply for an active-low pin) to the other rail. Side
inputs of the stage that are functions of the pin alone (through stages whose every
input follows the pin) follow it. All other side inputs are held at the levels of a
reachable state, one curve per distinct set of side-input levels. A held net is not
forced at its pieces. Instead the gates of the stage's devices on that net are moved
onto a node of their own, driven by the source. Forcing the pieces while the net's own
driver holds the rest of it left ngspice without an operating point on DHLx1 (dynamic
and true gmin stepping and source stepping all failed), and moving the gates also opens
any storage loop through the stage.

For an output pin the input net of its driving stage is taken off that stage the same
way and swept, and the figures are read at the pin.

A side state is run only when the pin switches the stage in it at switch level, with
the nets that follow the pin (SEn from SE in SDFLx1) taken at the pin's level. On
SDFLx1 with CLK low, for example, the master is closed and SE cannot move the mux
output, so that state is listed under ``dropped_states`` and not run. The curves of
SDFLx1's SE on the mux stage rise with SE where D is high and SI low, and the same
reading of VIL, VIH, VOL and VOH serves them. DFFASRHQNx1's RESETN and SETN curves come
from states with the storage loop opened by the held gates (SS = NAND(SH, RESETN) with
SH held high) and are swept down from the supply.

Side states are told apart by the levels of every gate net of the stage, so a pin that
reaches the stage only through other stages is told apart by the nets it drives there.
CLK is not an input of DFFASRHQNx1's stage S5, but nets 4 and 6 are. With CLK high,
NM9 and NM27 form a transmission gate that joins net 7 to net 11, and NM10 and NM26 cut
off the slave feedback, so SETN drives net 11 through the NAND of NM7, NM8, NM23 and
NM28. With CLK low, SETN drives net 11 through NM10 to NM12 and NM25 instead. The state
that the cell holds with CLK high after a 0 is stored (net 9 high, QN high) therefore
gets a curve of its own. At tt_0p55v_25c that curve reads VIL 259.35 mV at net 11,
against the 258.86 mV of the CLK-low curve that sets the pin's VIL, and it sets none of
the pin's four figures. Its VIH ties that of the CLK-low curves at net 7, which pass
through the same NAND. ``test_dffasrhqnx1_setn_curve_with_clk_high_is_run_and_sets_no_figure``
runs these curves. Pins off the stage take their levels from the first state with the
stage's side levels. In the same decks those levels moved SETN's VIL at net 11 by up to
0.77 mV with ``reltol=1e-3`` and by 0.01 mV with ``reltol=3e-4``, so they move the
solver's tolerance and not the cell. A transient check needs a slow ramp, because a
100 ns ramp of SETN read 256.59 mV on the CLK-high curve and a 1 us ramp read 259.22 mV.

Where Newton iteration finds no operating point at a sweep point, the deck falls back
on ngspice's transient operating point (``optran 1 1 1 10p 10n 0``). The default 100 ns
step of that fallback is what failed on SDFLx1, and with 10 ps every one of the eleven
failing decks ran.

Curves whose stage output swings less than 90% of the supply are left out (a closed
tristate stage, for example). On each kept curve the slope of a cubic spline through
the sweep is solved for magnitude 1. A spline rings beside an output that jumps within
one sweep step: SDFLx1's mux stage, swept on SE with D high and SI low, moves its output
by 592 mV between two 1 mV points at tt_0p70v_25c, and the spline's slope crosses
magnitude 1 eighteen times there, the outermost about 1 mV outside the curve's own
points. So the slope of a monotone cubic (SciPy's PCHIP, which cannot overshoot the
sweep) is solved as well, and it is used wherever it finds fewer crossings than the
spline. Where both find the same number the spline is kept, because it is the more
exact of the two on a smooth curve. In a margins run of every cell at the three corners
on 2026-12-22 (``margin-atlas run --steps margins``, 147 kept curves) PCHIP took over on
nine curves, each with two crossings where the spline had 6 to 18: SDFLx1's two SE
curves with D high and ICGx1's CLK curve of stage S2 with ENA and SE low, at every
corner. No pin's figure moved, because none of those curves sets one. The lower and higher of those inputs are VIL and
VIH, and the higher and lower outputs there are VOH and VOL, so an inverting and a
non-inverting stage read alike, in either sweep direction. A curve without two such
points is an error naming cell, pin, stage and side-input levels. A pin takes the worst
of its curves: the least VIL and VOH and the greatest VIH and VOL. Then NML = VIL - VOL
and NMH = VOH - VIH. The library margin of a corner is taken between the worst output
pin (driver) and the worst input pin (receiver).

In Liberty every input pin refers to an ``input_voltage`` group with its ``vil`` and
``vih``, and every output pin to an ``output_voltage`` group with ``vol`` and ``voh``.

NLDM timing
-----------

Each arc edge in ``cells/asap7_rvt.toml`` names the state before the measured ramp
(outputs included where they pick the stored value) and the ramped pin, for example
``{ state = "CLK=0 D=0 QN=0", ramp = "CLK=R" }`` for the QN rise of DFFHQNx2. The state
is looked up among the reachable states and must be unique. An edge may list several
states, and the table then holds the slowest of them at each point, because an arc
with no ``when`` may be timed in any of them (ICGx1's CLK to GCLK in every level of ENA
and SE that opens or holds the gate, SDFLx1's CLK to QN in every level of SE, D and SI
that stores the value). The preset and clear arcs of DFFASRHQNx1 have one edge each. The deck starts in the
state's saved clocked start (Clocked starts, above) and ramps the related pin after 10 ps. The ramp is a
straight line whose 10-90% time is the table index, so the Liberty file declares no
driver waveform. Delay runs from the input's 50% crossing to the output's last 50%
crossing, and the slew is the output's 10% to 90% time around that crossing. An output
that has not settled within 2% of its rail before the ramp or at the end of the run is
an error.

The maximum time step is a twentieth of the fastest output edge the point can have, and
never less than 1 ps. With the solver's own step control (trtol 0.15) and steps of 5 to
20 ps, the slew of the CLK to QN rise of DFFHQNx2 at 0.55 V, 5 ps and 0.72 fF came out
29.1 to 31.8 ps against 27.6 ps at 0.2 ps steps. At the chosen steps it is 27.6 ps.

The index grids start from the kit's values (5 ps to 320 ps, 0.72 fF to 46.08 fF, seven
points each).

Pin capacitance is charge over swing. The pin is ramped up, down, up and down in 20 ps
with the other inputs static, and the source's charge over the third and fourth edges is
divided by the supply. The first cycle leaves the cell in the state the static inputs
give, so its own switching charge is not counted. Each input takes the greatest value
over the levels of the other inputs.

Constraints
-----------

A constraint is found as the least time t at which a short sequence still works. The
cell starts in a reachable state, from its saved clocked start and from its operating
point (Start histories above), and each edge of the
sequence has its 50% point at 0, t or -t. The setup of D on DFFHQNx2, for example, is
``{ state = "CLK=0 D=0 QN=1", edges = "D=R@-t CLK=R@0", expect = "QN=F after CLK=R" }``.
Hold, recovery and removal put the moving edge after or before the clock the same way,
and a pulse width moves the second edge of a pulse on one pin. The constrained pin
ramps with the first index and the related pin with the second, and a pulse width has
the one index of its pin.

An expected output edge passes when the output ends at its new level and its last 50%
crossing comes no later than 10% past the delay of the same sequence at a far offset,
at which the cell has long settled between the edges. An expected level (``QN=1``, as
in a removal or the setup of a disabling ENA on ICGx1) passes when the output never
crosses half the supply. The output carries 0.72 fF.

The search ends on a passing and a failing trial no more than 0.5 ps apart, and the value
kept is the passing end, so the cell works at every table value. The first point of a
table starts from a bracket of the far offset either way (0 for a pulse width), and each
other point from its finished neighbour, with a bracket of 4 ps plus 15% of the step in
transition either way. Where both ends of that bracket pass, the next trial steps down
from it by its width, and each further step is twice the one before; where both fail,
the trials step up the same way until one passes or the step reaches the far offset. A
fail above a pass is an error, as is a run that fails at the far offset.

Inside a bracket the next trial is a safeguarded secant step. A trial's distance from
the failure point is ``d_far / (d - d_far) - 10``, with ``d`` its output delay and
``d_far`` the far offset's: 0 at the push of 10%, positive where it passes, negative where a
delay past the push failed it, and a straight line in the offset for a delay that grows
as the inverse of the offset's distance from a limit. Only delays at least 2% past the
far one are read, so that the distance is not the difference of two nearly equal
delays. The step interpolates between the two ends of the bracket where both are
measured, and extrapolates from the two least passing offsets where the failing end
has no measure (a flop that captures the old value has no output edge). A trial within
0.5 ps of an end is moved to 0.5 ps from it, so that an outcome on the expected side
closes the bracket. The search halves instead where no line can be drawn (a held level
gives no delay, as in a latch hold), where the line does not fall towards the failing
end, or where it points outside the bracket. Each step is also held inside the window
from which bisection's count of runs on the same bracket still closes it, so a search
never takes more runs than bisection from its bracket; where that bracket is a power of
two times the resolution the window is the middle alone, and the search is a bisection
(``tests/test_constraints.py`` lists that case as a miss that it runs and expects to
fail). On the CI sample (DFFHQNx2 and DHLx1 at tt_0p55v_25c, 182 clocked searches) the
clocked start took 2,066 runs with the secant steps alone and 1,725 with the outward steps
as well, against 2,243 by bisection, in our runs of 2026-12-22 into build folders of
their own. Predicted starts from two finished neighbours are not built yet. Every open search runs one probe per round, and the
rounds run all cells and corners together. A pin whose constraint has several
sequences (SDFLx1's SE storing either level, and its D and SI with the unselected mux
input at either level) takes the greatest value. Signoff's arcs check found the second
case: on the library of both starts (clean-clone CI of 9e28fcd) it failed the SI hold fall
of SDFLx1 at tt_0p70v_25c and tt_0p55v_25c and its D hold fall at tt_0p70v_125c by 2.0
to 3.0 ps, from states with the other mux input at the level opposite to ours, which
both of our starts had left alone.

Constraint tables start on 5, 40 and 320 ps in both axes. Where the constraint proof
below misses, an index point is added to that axis (to both axes of a two-axis table),
and the cell description gives the entry its own ``transition_ps``. The points were
added in three rounds, each judged by a signoff run of the constraint proof on the
rewritten library:

.. list-table::
   :header-rows: 1

   * - index of the entries that missed
     - table edges missed
     - where
   * - 5, 40, 320 ps (every entry)
     - 69 of 111
     - 180/180 ps, or 22.5 ps for a pulse width
   * - 160 ps added to every two-axis entry of the five cells, 20 ps to five pulse widths
     - 13 of 111
     - 100/100 ps, and 180 ps for two pulse widths
   * - 80 ps added to six two-axis entries, 160 ps to two pulse widths
     - 5 of 111
     - 100 ps, the CLK high pulse of DFFHQNx2 and DFFASRHQNx1
   * - 80 ps added to those two pulse widths
     - 1 of 111
     - 120 ps, the CLK high pulse of DFFHQNx2 at tt_0p55v_25c
   * - both starts, with SDFLx1 (the whole proof of each corner)
     - 3 of 153
     - 120 ps (DFFHQNx2 CLK high, tt_0p55v_25c), 60 ps (DFFASRHQNx1 CLK high,
       tt_0p70v_125c), 180 ps (ICGx1 CLK low, tt_0p70v_125c)
   * - 120 ps added to the CLK pulse widths of DFFHQNx2, 60 ps to those of
       DFFASRHQNx1, 80 and 160 ps to ICGx1's
     - 0 of 153
     -

The first row comes from the signoff run of 2026-12-20, the next three from those of
2026-12-21, and the last two from the whole proofs of the library run of 2026-12-22. A table edge that still misses is left out of that corner's Liberty and
stands on ``signoff/pending`` as ``miss:constraint:CORNER/CELL/TIMING_TYPE/PIN/EDGE``
with its measured error. The writer and the proof read that list, so the committed
library and the fresh sample leave out the same tables.

The CLK pulse widths of the two flops show why. The high pulse of DFFHQNx2 at
tt_0p70v_25c stays near 53 ps up to 40 ps of transition (55.4 ps at 40 ps), and from
there it grows with the transition, to 68.1 ps at 80 ps, 126.3 ps at 160 ps and
238.5 ps at 320 ps. A straight line over 40 to 320 ps or 40 to 160 ps misses that bend.

Trial cost
----------

Constraint and pulse-width trials are most of the library's runs, so the cost of one
trial is set by two rules, each with a test, and neither moves a table by more than a
fraction of the search's 0.5 ps resolution.

The largest time step of a trial deck is set per kind of deck: setup and hold,
recovery and removal, pulse width, and the constraint proof's bracket deck, which loads
its state by a clock pulse in the deck itself. ``python3 -m margin_atlas.steprule``
searches each of 24 fixed points (``[[step_rule]]`` in ``margin_atlas.toml``, six a
kind: all three corners, the 5 ps and the 320 ps transitions, both edges where the
table has both) to 1/64 ps once with a tight reference (``reltol=1e-4`` and a 0.1 ps
step) and once at each of 0.5, 1, 2 and 4 ps, every search over the full window and
with its own far-offset run. A step is allowed for a kind when every point of that kind
lies within 0.125 ps of the reference (a quarter of the resolution), and so does every
smaller step. ``reports/step_rule.md`` holds every point; the worst errors were:

================  =========  =========  =========  =========  ===========
kind              at 0.5 ps  at 1 ps    at 2 ps    at 4 ps    chosen step
================  =========  =========  =========  =========  ===========
setup and hold    0.012 ps   0.082 ps   0.340 ps   1.324 ps   1 ps
recovery and      0.047 ps   0.164 ps   0.387 ps   0.715 ps   0.5 ps
removal
pulse width       0.012 ps   0.047 ps   0.188 ps   0.621 ps   1 ps
proof bracket     0.012 ps   0.035 ps   0.176 ps   0.703 ps   1 ps
================  =========  =========  =========  =========  ===========

The recovery and removal decks keep 0.5 ps because the RESETN removal of DFFASRHQNx1 at
tt_0p55v_25c, 5 / 5 ps, moved by 0.164 ps at 1 ps. The steps stand in
``[timing.trial_step_ps]``. Before ``run`` (with the timing step) or the constraint
proof starts any ngspice run, it reads the report, recomputes each kind's worst errors
and chosen step from the report's own points, and refuses a configured step larger than
the chosen one, naming the setting and the report. A report whose figures do not support
its choice, or one that is missing, stops the command too. A step of ``inf`` or ``nan``
is refused when the configuration is read. A second
simulation stays in the suite (``test_each_kind_at_its_step_lies_within_a_quarter_resolution_of_the_tight_reference``):
at the cheapest point of each kind, 0.70 V and 5 ps edges, the value searched to 1/64 ps
at the kind's step must be bracketed by the reference, which works 0.125 ps above it and
fails 0.125 ps below it. The error control does not set the cost: on a DFFHQNx2 setup
trial at tt_0p70v_25c ``trtol`` 0.15, 1 and 7 took the same 1,664 iterations at the
0.5 ps step (probe of 2026-12-21 on 8c425dd).

A trial runs only as long as its judge reads. The full window runs twice the settling
time past the end of the last edge (``2 (0.7 V / VDD)^2 (100 + 20 C_load / fF)`` ps). A
search's far-offset run gives the output's delay D and its settling tail S, from its
last 50% crossing to its last moment outside 10% of the supply from the rail it ends at.
A later trial whose reference edge (the edge its output is timed from) is also its last
edge stops at the end of that edge plus 1.1 D plus 2 S, never later than the full window
(``constraints.stop_ps``): a setup or a recovery with the data before the clock. A
passing output has crossed by 1.1 D past the reference edge and has settled within the
tail. A later crossing fails the pass rule in any window, seen or not, and an output
still on its way to the rail at the stop fails as not settled
(``test_a_trial_that_settles_late_fails_in_the_short_window``).

Every other trial keeps the full window: the far run and the first trial beside it,
a sequence that holds its level (a removal, a latch hold, a disabling ENA), whose judge
reads the whole window for a move, and a sequence in which an edge follows the
reference edge (a hold, a pulse width, a setup with the data after the clock), because
that edge can undo the output late. The first library run under these rules gave the
short stop to every trial whose output moves, and the SETN low pulse width of
DFFASRHQNx1 at tt_0p55v_25c came out 1.36 ps lower at 5 ps. Searched both ways in the
two CLK-high states, it was 52.12 and 52.37 ps with the short stop and 53.29 and
53.61 ps with the full window: a 52.7 ps pulse sets QN 10.5 ps after SETN rises, and QN
goes back 169 to 193 ps after it, because the master still holds the other value. That
trial must now fail in the flow's deck
(``test_a_pulse_whose_output_goes_back_late_fails_in_the_flow_deck``). What the short
stop of a setup cannot see is an output that crosses in time and leaves its rail again
past the stop with no later edge to cause it, which only a master still resolving at
the clock edge could do.

At three fixed points, one per corner, the flow's search (saved start, the kind's step,
the short stop) agrees to 0.5 ps with a search from the same start at the 0.5 ps step
over the full window, and a deck that loads the state by its own clock pulse at
0.5 ps works 0.5 ps above the flow's value and fails 0.5 ps below it
(``test_the_flow_search_agrees_with_the_half_picosecond_step_and_the_full_window_and_a_pulse_in_the_deck``).

Leakage
-------

Leakage is taken in every reachable state in which every net sits at a rail, as the DC
operating point of that state. A stored state is a stable equilibrium, so Newton lands
on it when it starts close enough. Each state gets two runs. A 1 ns settling run holds
the inputs on DC sources and forces the storage nodes by ``.ic`` until time zero, and it
keeps only its last 20 ps (``decks/leakage_settle.sp``). The operating point
(``decks/leakage.sp``) then sets every node of the netlist by ``.nodeset`` to its final
voltage in the settling run and runs ``.op``. The run is an error when any net of the
state (inputs, traced internal nets and outputs) ends on the wrong side of half the
supply in either run, and an operating point that does not converge leaves no output and
fails in the job layer.

We first set only the state nets by ``.nodeset``, at their rails. That held 152 of the
156 states of the five built cells at the three corners. The other four were DFFASRHQNx1
states with CLK=0, SETN=1, RESETN=1 and the slave's true node high, in which Newton fell
into the other stored value (one at tt_0p70v_25c, one at tt_0p55v_25c, two at
tt_0p70v_125c). Raising ``itl1`` to 500 saved the one at tt_0p70v_25c only. In one of
them, setting the stack nodes between series devices as well, at their voltages in a
settled run, was enough. Starting every node from the settling run held all 156 states,
so that is what the flow does.

We take the current that the cell returns through VSS and the input pins, and not the
current of the VDD source. By KCL the two are the same, but on the extracted netlists
the VDD branch current is off by about 30 pA in 300 pA. On DFFHQNx2 at tt_0p70v_25c the
operating point gave 315.6 pA from VDD against 283.4 pA returned through VSS and the
pins. Raising the netlist's three 1e-5 ohm resistors to 1e-2 ohm moved the VDD figure
to 283.9 pA and left the returned current where it was, so we read the returned current.
Leakage power is that current times the supply, in pW.

The figure does not depend on how ngspice steps, which is why the earlier settled
transient was dropped. That transient, 10 us long, moved the DHLx1 state CLK=0, D=1 at
tt_0p70v_25c by 7.6% between its last two quarters with a 100 ps print step and by 0.2%
with 10 ps. The operating point of the same state (121.44 pW) moves by 0.023% with
``reltol=1e-4`` instead of 1e-3 and by 0.008% with ``abstol=1e-14`` instead of 1e-12. A
200 ns transient of both stored values of that input vector, stepped every 10 ps, gives
121.47 pW and 147.27 pW over its second half, against 121.44 pW and 147.27 pW from the
operating points. ``tests/test_power.py`` holds both checks, with bounds of 0.1% and 2%.

Liberty's ``when`` sees only pins, and two reachable states can share their input
levels and differ in the stored value. Every input vector is therefore written once,
with the mean of its stored states, and the result table keeps the least and greatest
beside it. The cell's leakage (``cell_leakage_power``) is the plain mean over the
written vectors. The table below gives ``cell_leakage_power`` of the Liberty files
written by ``margin-atlas run --publish --jobs 7`` of 2026-12-21.

=============  ===============  ===============  ===============
cell           tt_0p70v_25c     tt_0p55v_25c     tt_0p70v_125c
=============  ===============  ===============  ===============
DFFHQNx2       204.066 pW       124.719 pW       11764 pW
DHLx1          138.41 pW        84.8702 pW       8036.68 pW
DLLx1          138.418 pW       84.8836 pW       8036.69 pW
ICGx1          228.665 pW       139.509 pW       12983.3 pW
DFFASRHQNx1    208.87 pW        127.251 pW       12050.1 pW
=============  ===============  ===============  ===============

Per corner that took 112 state runs (shared with the other steps), 52 settling runs of
16 to 22 CPU seconds in all and 52 operating points of about 3 CPU seconds in all.

A cell run with ``rshunt`` (SDFLx1) has a shunt from every node to ground. The shunts
return their current to ground and not to VSS, so the returned current leaves them out.
A pin held high feeds the shunts of its own net, which is a whole number of shunt
currents (23 on the D net of DFFHQNx2), and the rest is the pin's gate current. The
shunts still pull on nodes that only leakage holds, so a shunted run reads low. With
``rshunt=1e10`` at tt_0p70v_25c the eight states of DFFHQNx2 read between 2.5% and
12.7% below the same runs without shunts (5.9% on the mean), and the twenty states of
DFFASRHQNx1 between 1.4% and 28.3% below (11.1% on the mean). Those figures came from
settled transients. SDFLx1 therefore keeps ``no_leakage`` in its cell description and
is written without leakage.

Jobs and the cache
------------------

A job is one rendered deck from ``decks/``, run by one ngspice process with one thread
in a run folder of its own. The folder is made afresh for each run with a unique name,
so two workers never share one, even for identical decks. The folder's ``.spiceinit``
loads ``bsimcmg.osdi``, and every deck sets KLU, Gear, ``reltol=1e-3`` and
``trtol=0.15``. A deck saves only the vectors its measurement reads. A worker pool, one
worker per core by default, runs the jobs in batches: the state runs, the clocked
settling runs, then curves, transitions, capacitance and leakage settling runs, then the
leakage operating points, and last the constraint searches, one batch a round.

The raw file, and nothing reduced from it, is cached under a hash of the ngspice
version, the ``.spiceinit`` text, the OSDI binary, and the deck in which every included
file is replaced by the hash of its content (quoted paths may hold spaces). Paths
therefore do not enter the key, so a copy of the project (as signoff makes for a
planted fault) finds the same entries. An entry is written only after ngspice exits
cleanly with a raw file that reads back whole, and a plot with no points is refused.
The entry's first line holds its own key, the CPU seconds of the run that made it, and
the SHA-256 digest of the key, those seconds as written and the raw bytes that follow,
so that an edited cost fails like a damaged entry and cannot swell the budget report.
The entry is written to
a temporary file and renamed into place. On read, an entry that names another key,
fails its digest or has a garbled head is deleted and the job runs again, and the run
summary counts and names such entries. An entry copied over another's path is caught
this way, because before the key was in the head a digest of the raw bytes alone let
the ICGx1 entry of ``dc/CLK S2`` pass as the DHLx1 entry of ``dc/CLK S0``. Entries made
before the key was in the head are refused the same way and run again.
``margin-atlas reduce`` starts no ngspice, so there a refused entry is deleted and the
command stops with an error that names it and asks for a new ``run``.

The manifest of a build folder lists every corner, cell and step it holds, each with
the ngspice version of its runs (from ``ngspice -v`` when ``run`` made it). ``reduce``
keys its cache look-ups on that version, and it refuses a folder whose steps were run by
two versions, naming each, because a later ``run`` under a new ngspice remakes only the
steps it was asked for. ``run`` says so in its summary when it leaves such a folder.

The runner keeps a log of every job: its name, whether it came from the cache, the CPU
and wall seconds of its ngspice process (0 for a cache hit) and the CPU seconds of the
run that made its raw file. ``jobs.write_job_log`` writes it as ``build/job_log.csv``,
and ``report.budget_report`` sums it per corner and step against the budget rows of the
design (``dc`` for margins, ``tran`` for delay and slew, ``cons`` and ``clocked`` for
constraints and pulse widths, ``state``, ``cap`` and ``leak`` for capacitance and
leakage, ``second`` for the second start of every constraint search, and ``bracket``
and ``search`` for the whole constraint proof), with the mean
core-seconds a run of each row. The margin proof's decks run outside the runner and are
counted in its own report. A row whose
count of runs is over its budget needs a reason under ``[budget.why]`` in the
configuration, and ``run`` fails without one. A row over in core-seconds alone is
reported with its mean core-seconds a run and does not stop the command, because
core-seconds follow the host. The margins of every corner in CI took 146.2 CPU seconds
for 400 runs in one clean-clone run of 2026-12-21 and 204.6 in the next on the same
code, where the 32 curves at tt_0p70v_25c took 63.3 core-seconds against the 60 of the
budget and failed CI before this rule.

A runner may be given a limit by count: it refuses to start an ngspice run past it and
names the job, while the runs already made stay in the cache. CI gives each of its parts
that runs ngspice a fixed count from ``[ci.runs]`` in ``margin_atlas.toml``: ``run
--sample --part sample`` in ``make sample``, and the margin proof for its cell and corner,
while the constraint proof reports the runs past its count (Constraint proof, below). ``tests/test_ci_budget.py`` sums those counts
at the mean core-seconds a run of ``[ci.core_s_per_run]`` against the minutes that the
design's CI table plans on two cores, and a part over its plan must stand on
``signoff/pending`` as ``ci:part:ROW`` with its minutes.

A transient whose time step collapses after time zero ("timestep too small; time =")
is run again with its maximum step divided by 8, and then by 16. The ladder is fixed, so
a deck always ends the same way, and its raw file is kept under the deck's own key. The
run summary names every job run again. The outcome is not monotonic in the step. The
SDFLx1 CLK to QN rise at 320 ps into 5.76 fF at tt_0p70v_25c collapsed at its own step
of 1.35 ps and at a tenth of it, ran in about 70 s at an eighth and a sixth, and at a
quarter was still running after 10 minutes. An operating point that fails is not run
again.

Before a batch starts, every deck's analysis is checked against what a measurement
here can need: a transient stops by 1 us and a transient or DC sweep holds at most
100,000 points (the longest run is the 200 ns leakage cross-check of the tests, at
20,000 points). A deck past either limit, such as a stop time written in seconds where
picoseconds were meant, is an error naming the job and the deck's title, and no ngspice
starts.

A failed run raises an error naming its deck and keeps its folder, and no worker starts
another job of the batch, while jobs already running finish and keep their entries. The
first failure is the one reported, and a file that cannot be written, as on a full
disk, is named in it. Every ngspice process runs in a session of its own under a
watchdog of 10 minutes of wall time (``run --watchdog`` sets another), more than a
thousand times the mean run of ``make library JOBS=8`` of 2026-12-20 (0.43 CPU seconds).
A process past the watchdog is killed together with any child of a ``shell`` line, the
other running processes of the batch are killed the same way, no new job starts, and the
command fails naming the deck, so a hung kit costs one watchdog period. ``ngspice -v``
runs under the same watchdog. An interrupt (Ctrl-C), SIGTERM or SIGHUP kills the running
processes the same way, lets no worker start another job, prints one line and ends the
command with exit code 130, 143 or 129. Each process is waited for without reaping
first, so its PID cannot be reused while the watchdog or a signal may still reach it.
A pool never holds more workers than the cores the process may use (its CPU affinity)
or the jobs of the batch, and the run summary says so when ``--jobs`` asked for more.

A command holds the build folder through an advisory lock on ``build/lock`` and a second
command on the same folder is refused, ``budget`` included. ``reduce`` and ``budget``
refuse a build folder that does not exist, or holds no manifest or run summary, and
create nothing in it. A build folder that is the project root, holds it, or holds or
lies in ``liberty/`` or ``reports/`` is refused before anything runs, because a build
writes ``liberty/`` and ``reports/`` of its own (``--build .`` once rewrote
``reports/budget.md``). Result tables, the manifest, reports and Liberty files are
written to a temporary file and renamed, so a kill or a full disk leaves the old file or
the new one and never a cut one. A garbled manifest stops ``run`` and ``reduce`` with
the advice to delete it and run again, which loses nothing, because finished runs come
back from the cache. Each step of a result table records the command that made it, and
a Liberty file or report names every command its tables came from. Reduction always
runs again, and ``margin-atlas reduce`` rebuilds every result table and output from the
cache.

Proofs in two runs
------------------

A proof runs whole in the main job and in part in CI. ``make library`` (``run
--publish``) writes each corner's Liberty into ``build/``, runs the constraint proof and
the margin proof of that file whole, and publishes only then. A table whose bracket
breaks is left out of the published Liberty, and its row goes on ``signoff/pending`` as
``miss:constraint:CORNER/CELL/TIMING_TYPE/PIN/EDGE`` with the point, the table value and
the bound. A proof that cannot run, or a margin pin over its bound, stops the publish.
``reduce --publish`` proves again the same way, and ``run --sample --publish`` publishes
the sample Liberty only when the committed reports of its corner already prove every
table and pin of it. ``margin-atlas prove`` runs the same proofs on any Liberty files
(``--liberty DIR``) and writes the reports into ``build/reports/``, and with
``--publish`` copies them into ``reports/`` when the files it proved are the committed
ones and nothing broke.

Each whole proof writes its report beside the margin report,
``reports/<corner>/constraint_proof.md`` and ``margin_proof.md``, with the command that
made it in the first line. Every constraint table edge and every margin pin has a row
with a digest, the first 16 hex digits of the SHA-256 of its index and values (or of the
pin's levels) as they read back from the Liberty, so a value written with more or fewer
digits gives the same digest and any changed value another. The constraint rows give the
points bracketed, the broken brackets and the full searches with their worst ratio. The
margin rows give the pin's four figures from the proof and the worst ratio, and a second
table lists every curve (swept pin, output, sweep direction, input levels and held
nodes), from which CI runs the short list again.

In CI, ``python3 -m margin_atlas.digests`` runs under signoff at each corner with no
simulation. It reads the committed Liberty files of the corner (the sample Liberty too at
tt_0p55v_25c) and both reports, and counts the table edges and pins whose digest is not
listed, differs, has a broken bracket or a ratio over 1. A spec row holds that count at
0, so a table reaches the committed Liberty only proven, and a later edit of one fails
CI. The two proof benches then run on the fresh CI sample whole and on the committed
library at a short list from the configuration: the ``[[proof.searched]]`` points, at
least one per cell and corner, and for the margin proof the pin of each cell that
``[proof.margin_pins]`` names.

Margin proof
------------

The proof cuts the cell from the netlist (the kit's in the main job, signoff's under
signoff), runs each kept curve again as a DC sweep, and lets ngspice's ``meas`` find
where the absolute slope (``abs(deriv(...))``, a finite difference) crosses 1. It takes
the worst of each pin's curves with its own code and compares VIL, VIH, VOL and VOH with
the Liberty and with the result table. The ratio is the worst error over its bound, 5%
of the value or 10 mV, whichever is larger. The proof shares no code with
``margins.py``. The whole proof takes its curves from the result tables in ``build/``.
``python3 -m margin_atlas.verify margins CELL`` in CI runs every curve of the fresh
sample (from ``build/``) and the short-list pin's curves (from the committed
``margin_proof.md``), and prints ``error_ratio``. A curve that the reduction drops is not
seen by either run. Its decks run one ngspice process per core the bench may use, and it
refuses to start when the curves are more than ``[ci.runs]`` gives it for the cell and
corner.

Constraint proof
----------------

The proof finds the cell's reachable states again and reads its constraint tables by
bilinear interpolation. A two-axis table is bracketed at the middle of each diagonal
interval, in both axes at once, and at its two off-diagonal corner cells (the first
interval of one axis with the last of the other), because the entries at 5 / 320 and
320 / 5 ps lie in no other bracketed cell. On the 5, 40, 160, 320 ps index these points
are 22.5/22.5, 100/100, 240/240, 22.5/240 and 240/22.5 ps, and a table of one interval
gets one point. Where the two axes differ in length, the diagonal stays on the shorter
one's last middle. A pulse-width table is bracketed at the middle of each interval. The
bound is 5% of the value or 2 ps, whichever is larger. A point holds when the cell works
at the value plus the bound in every side state from both starts and fails at the value
less the bound in at least one side state from at least one start, by the same pass rule
as the search, with the far offset run again from each start for its delay. A failure
below is asked from at least one start and not from the one that set the entry, because
CI holds no record of that start for the committed library, and either start alone would
break a correct table (DFFHQNx2 D setup fall at tt_0p55v_25c is set by the clocked start
and the DC start works below it; its D setup rise is set the other way). The runs go in
rounds: the far runs first, whose delay and settling tail set the stop of the others
(Trial cost, above), then every side state above the value from both starts and the
first pair of side state and start below it, then each further pair below it only while
none has failed there: the start that set most of the four entries around the point
first where the build's result tables record it (the main job), the clocked start first
otherwise (CI), and side states in the order of the description. A pulse-width point
whose lower trial falls at or under half its ramp is checked above alone, because such a
width is not run (Start histories). Every run takes the bracket deck's step (1 ps).

The ``[[proof.searched]]`` points (the D setup fall of both flops at 240 / 240 ps at every
corner, the two points of the random draw, and one point of every other cell at every
corner in an off-diagonal corner cell) are searched to 0.5 ps in every side state from
both starts, starting from the table value with a bracket of the bound either way, and
the greatest value over side states and starts is held against the table; the report
gives each start's value. The first round of such a search
runs the far offset and both ends of the bracket, so it decides the point's bracket as
well. The whole proof brackets every table and searches these points, and its report
gives the error of each. In CI, ``python3 -m margin_atlas.proof_constraints CELL``
brackets the fresh sample's tables whole at tt_0p55v_25c and searches the cell's
short-list points of the corner on the committed Liberty. It prints the broken brackets
(``broken``, which must be 0), the worst searched error over the bound (``error_ratio``,
at most 1), its count of ngspice runs and their core-seconds, and ``runs_over``, the runs
past the count that ``[ci.runs]`` gives it for the cell and corner, which a spec row holds
at 0. It does not stop at that count, because a planted fault changes the tables and so
the searches: a limit on its runner stopped the bench of the ``swap_constraint_edges``
fault at its 121st run, so the fault was never seen.

Every bracket and searched run from the clocked start loads its state by the clock
sequence of Clocked starts at the front of its own deck, where the flow's search starts
its trials from the saved state. The proof so shares the plan of the sequence with the
search, but not the way the state is carried into the trial. Its DC start is the same
operating point as the search's. The whole proof's report lists, per table edge, how
many entries each start set, the largest amount by which the DC start exceeded the
clocked one, and the entries written as half the ramp.

The planted fault ``swap_constraint_edges`` files each constraint table under the other
edge in the reduction, and ``clocked_start_only`` keeps the clocked start's value alone;
the DFFHQNx2 bracket row must fail under each (for the second, its D setup rise at
tt_0p55v_25c, which the DC start sets).

Piecewise Thevenin driver
-------------------------

Each output pin is modelled as in Section 2.3.3 of "Signal Integrity and Radiated
Emission of High-Speed Digital Systems" (``margin_atlas/thevenin.py``, step
``thevenin``). For each level the pin can hold, the first reachable state with the pin at
that level is set as in the state runs (inputs static, storage nodes by ``.ic``), and a
source on the pin runs down to -0.2 times the supply, up to 1.2 times it over 4 ns and
down again over 4 ns. The current into the pin is the mean of the upward and downward
ramps at each of 141 voltages, so that the pin's capacitive current cancels, and half
their difference over the ramp's rate is the pin's own capacitance (its median over 10%
to 90% of the supply). A sweep whose storage nodes end on the other level is an error.

Each curve is fitted by three continuous straight segments with free breakpoints (L1 to
L3 for the low level, H1 to H3 for the high, in rising voltage), by SciPy's
``least_squares`` on the two breakpoints from fixed start values (0.25 and 0.6 of the
supply for the low level, 0.4 and 0.75 for the high), with the currents at the ends and
breakpoints solved by linear least squares at each step. Each segment is the line
``I_O = (V_O - E_O) / R_O``. A fit whose worst current error exceeds 5% of the curve's
current range, whose breakpoints end out of order, or that has a segment that does not
rise, is an error that names cell, pin, level and corner. On the kit's cells the worst
error was 2.2% to 3.8% of the range in the library run of 2026-12-22.

``steady_state_resistance_low`` is R_O of the segment that holds 0 V,
``below_low`` that of the segment at -0.1 of the supply, ``high`` that of the segment
that holds the supply and ``above_high`` that at 1.1 of it, written in kohm on every
timing group of the pin. In this kit's curves the segment that holds a rail also holds
the region beyond it, so each pair is equal.

During an output edge E_O and R_O move linearly from one segment of the starting level
to one of the final level over the edge time, which begins the edge start after the
related pin's 50% crossing (Figure 2.13c of the reference). Before the edge the current
follows the segment of the starting level's curve that holds the present voltage, and
after it the final level's. Edge start and edge time are fitted at input transitions of
5, 40, 160 and 320 ps to the transistor netlist's delay and slew at 0.72, 5.76 and
46.08 fF (``[thevenin]`` in ``margin_atlas.toml``; these runs are points of the delay
tables and run once with them), from the same clocked start as the delay tables, in
every side state that the arc's delay table covers, and the replay judges each of them.
The figure fitted is the worst error of delay or slew over its bound (5% or 2 ps) over
those loads and side states. One edge model serves every state of its arc, as the arc's
Liberty condition allows any of them, so an edge whose states differ by more than the
bound allows cannot be fitted to all of them. On DFFASRHQNx1 at tt_0p70v_25c, 20 ps and
17 fF, the netlist's SETN to QN fall took 99.0 ps with CLK low and 109.7 ps with CLK
high, and its RESETN to QN rise 125.5 and 141.2 ps (``reports/tt_0p70v_25c/thevenin.md``,
library run of 2026-12-23). Each of the nine pairs of segments is fitted at each
transition on a grid of eight edge starts by eight edge times; the three pairs whose
worst ratio over the four transitions is least are refined by Nelder-Mead from their best grid
points, and the pair that refines to the least worst ratio is kept. The model's waveform
is integrated in Python by exact exponential steps towards each step's E_O with the time
constant R_O C, a twentieth of the edge time or a tenth of the fastest time constant
during the edge and a quarter of it after, and the pin's own capacitance stands beside
each load. The fits run in a pool of worker processes.
Between the fitted transitions edge start and edge time are linear in the input
transition, and they are held beyond the ends (second review, case 3).

The model file ``models/thevenin/<corner>/<cell>_<pin>.sp`` holds one subcircuit per arc
edge, ``<cell>_<pin>_<related pin>_<rise|fall>``, with ports ``(<related pin> <pin> VDD
VSS)`` and the parameter ``tin``, the related pin's 10-90% transition in seconds. A
behavioural current source carries the current; a timer, a behavioural source charging
a 1 fF capacitor at one volt a nanosecond from the moment the related pin crosses half
the supply, gives the time since the crossing, and a capacitor stands for the pin's own
capacitance. ngspice's ``ddt()`` in a behavioural source, tried first for the timer,
stopped the transient with "Timestep too small" in our run of 2026-12-22. The
subcircuit needs no transistor and no model card, so it runs in any ngspice deck with
the corner's supply, for example::

    .include "models/thevenin/tt_0p70v_25c/ICGx1_ASAP7_75t_R_GCLK.sp"
    xgate CLK GCLK VDD VSS ICGx1_ASAP7_75t_R_GCLK_CLK_rise tin=40e-12

The replay runs the model and the transistor netlist from the same start and input
ramp, at input transitions of 20 ps and 240 ps (the last interval of the fitted axis),
into 2 and 17 fF (between the fitted loads) and into 1 kohm with 11.52 fF at its far end,
whose waveform is read there; and each held level under 10 kohm to the other rail. The
netlist runs in every side state of the edge's arc, and the model, which has no state,
once a point. Delay and slew are held to 5% or 2 ps in each side state, a level to
10 mV. ``make library`` replays every edge and level before it publishes, and an edge or
level over its bound is left out (the edge from the model file, the level's two
resistances from the Liberty) and goes on ``signoff/pending`` as
``miss:thevenin:CORNER/CELL/EDGE`` or ``.../PIN-held-LEVEL`` with its worst ratio and
the side state, point and figure that set it; the corner's earlier rows give way to the
run's. The report ``reports/<corner>/thevenin.md`` gives the segments, the side states,
the edge starts and edge times and every replay row.

The library run of 2026-12-23 (``make library JOBS=8``, its steps from the cache of a
cold run of the same day and its proofs and replay run afresh) kept these edges and
levels:

=============  ==============  ===============  =================  =======================
corner         edges kept      levels kept      worst kept ratio   worst ratio of a miss
=============  ==============  ===============  =================  =======================
tt_0p70v_25c   9 of 18         12 of 12         0.93               4.98
tt_0p55v_25c   9 of 18         12 of 12         0.93               3.97
tt_0p70v_125c  8 of 18         7 of 12          0.96               4.68
=============  ==============  ===============  =================  =======================

DFFASRHQNx1's SETN and RESETN edges miss at every corner, because one model cannot serve
both clock levels (SETN to QN fall 2.89, 3.72 and 3.92 times the bound, with CLK high,
at tt_0p70v_25c, tt_0p55v_25c and tt_0p70v_125c). ICGx1's CLK to GCLK edges hold in all
of their three and four side states (worst 0.33 to 0.72), and so does SDFLx1's CLK to QN
rise at tt_0p55v_25c in its four (0.75).

The model misses most on the flops' CLK edges. There the fit itself stays just over its
bound at the fitted loads (worst fit ratio 1.14 to 1.38 on DFFHQNx2's two CLK edges at
tt_0p70v_25c), and between them the waveform's growth with load is not the netlist's: on
DFFHQNx2 CLK to QN fall at tt_0p70v_25c and 20 ps the model's slew at 17 fF was 69.6 ps
against the netlist's 79.9 ps, and into the RC load 57.8 ps against 76.5 ps (library
run of 2026-12-23). Two probes of ours on that cell on 2026-12-22, fitting the nine pairs at 20 ps to the delay tables'
values at 0.72, 5.76 and 46.08 fF and judging the four grid loads between them, did not
bring those loads under the bound: with the own capacitance at 1, 1.5, 2 and 3 times the
measured 2.2 fF the worst of them stayed at 1.4 to 5.0 times it on one edge or the other, and holding the 30% and 70% crossings
in the fit as well made the replay worse. The held levels that miss at tt_0p70v_125c do
so by 0.1 to 0.7 mV past the 10 mV, where the three segments cut the knee of the low
curve at the level that the 10 kohm load sets (about 0.14 V).

In CI, ``python3 -m margin_atlas.verify thevenin CELL`` runs at each corner under signoff
with its header and netlist. It replays every edge of the committed model files in
every side state of its arc and every level, and the fresh sample's model files where
the cell is a sample cell, and fails on an edge in a model file that the list names or
an edge neither in it nor on the list. A pin whose every edge stands on the list has no
model file, so CI does not replay its held levels; the main job's replay before
publishing does. It also compares the committed Liberty's
``steady_state_resistance_high`` and ``_low`` of the cell's first output pin with a second simulation, the small-signal
resistance between two points 5 mV either side of the held level: each must lie within
15% of its own level's and nearer to it than to the other level's, which catches a
factor of 2 and, where the two levels differ by more than the 15%, a swap. On
DFFHQNx2 at tt_0p70v_25c the written 1.097 and 1.392 kohm lay within 4.7% of the
small-signal values in our run of the bench on 2026-12-22. The sample's model files are
held against their committed copies by ``[[rebuilt]]``, and the planted fault
``tests/faults/swap_thevenin_rise_fall.patch`` gives each edge the segment pair of the
opposite edge in the model writer, which the fresh sample's DHLx1 replay must catch.

Parts not built yet
-------------------

These parts stand on ``signoff/pending``. The rules below come from the second review of
the plan and from the probes run for it (``doc/design_review.rst``, cases S1 to S4), and
bind the parts when they are built.

Propagated glitches
   Each arc is measured in the state of largest output deviation, including data
   unlike the stored value, up to that state's immunity height, and table entries above
   it are marked as failures. The bench runs in those states. The state the plan named
   (data equal to the stored value) shows almost nothing. For a 50 ps CLK glitch at 99%
   of its immunity height on DFFHQNx2 at 0.70 V, QN moved by 1.4 mV in that state and by
   135 mV with data unlike the stored value.

Glitch immunity on open latches
   The bracket bench also runs each open-latch state with a closing clock edge stepped
   across the glitch and fails on a wrong stored value. The searched height is the
   least over the static rule and those alignments. On DHLx1 the static rule was the
   lower of the two at every point probed (0.70 V with 30 ps, 0.55 V with 30 and
   60 ps). The check stays because the trip point of the loop moves with corner and
   width, and the probes covered only these three points.

Hyperbolic noise curves
   A pin-level curve is fitted to the least height over all loads and bracketed at that
   load, and the cell must survive below it at every other load. The load-dependent
   accuracy proof stays on the ``noise_immunity`` tables. On ICGx1 with the enable
   latched, a 40 ps CLK glitch fails at 0.391 V with 0.72 fF but not even at the rail
   with 46.08 fF.
