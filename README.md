# margin-atlas

margin-atlas re-characterises ASAP7 sequential cells at corners that the kit's shipped
Liberty files lack. It runs ngspice on the kit's extracted cell netlists through
`bsimcmg.osdi`, reduces the waveforms to static noise margins (VIL, VIH, VOL, VOH, NML,
NMH for every pin), NLDM delay and slew tables, setup, hold, recovery, removal and
minimum pulse width tables, and leakage, and writes one Liberty file per corner that
OpenSTA and Yosys read. Every number comes from our own ngspice runs, and the
shipped Liberty files are read for their headers only. The method follows "Signal
Integrity and Radiated Emission of High-Speed Digital Systems", Chapter 2, and is
described in [doc/method.rst](doc/method.rst).

Today the library holds the six cells of the plan at three corners. Internal power,
the leakage of SDFLx1, the Thevenin driver model, glitch immunity, the atlas and the
other parts of the plan are listed in [signoff/pending](signoff/pending) until they
land.

## Commands

Set up and run the main job (all cells at all corners, outputs copied into `liberty/`
and `reports/`):

    make library

Set up and run the tests:

    make test

Both create `.venv` with the pinned NumPy, SciPy and pytest of `requirements.txt`. The
flow itself is `python3 -m margin_atlas` from the project root (or `margin-atlas`
where the package is installed), with five subcommands:

| command | what it does |
|---|---|
| `corners` | prints the kit roots, reads every Liberty header under the flow's ASAP7 `lib/NLDM`, prints the shipped corners, checks the configured ones and confirms the six planned cells in the kit's RVT netlist, then writes `reports/shipped_corners.md` |
| `run` | characterises cells at corners into `build/` (`--corners`, `--cells`, `--steps margins,timing`, `--sample`, `--jobs N`, `--build DIR`, `--publish`, `--watchdog MINUTES`, `--part NAME`) and ends with a run summary; the timing step holds delay, slew, capacitance, leakage and constraints; `--publish` proves each corner whole first; `--part sample` starts no more ngspice runs than `[ci.runs]` gives that CI part; with the timing step, a trial step in `[timing.trial_step_ps]` larger than the one `reports/step_rule.md` chose for its kind is refused before any run |
| `reduce` | rebuilds every result table, Liberty file and report in `build/` from the cached raw files, without starting ngspice (it needs no ngspice on PATH); with `--publish` it proves each corner again, which runs ngspice |
| `prove` | runs the whole constraint and margin proofs of Liberty files (`--liberty DIR`, default `build/liberty`; `--corners`, `--jobs N`, `--build DIR`) and writes `constraint_proof.md` and `margin_proof.md` per corner into `build/reports/`; `--publish` copies them into `reports/` when the files are the committed ones and no bracket broke |
| `budget` | rewrites `build/reports/budget.md` from the last run's job log (`--publish` copies it to `reports/`) |

`python3 -m margin_atlas.steprule` measures the largest time step of each kind of
constraint trial deck against a tight reference and writes
[reports/step_rule.md](reports/step_rule.md) (doc/method.rst, Trial cost), or the file
that `--report` names.

A run shows its progress on the terminal (jobs done of the total, cache hits, elapsed
time and an estimate of the rest), and prints a plain line at every tenth of a batch
when its output is not a terminal. Ctrl-C, SIGTERM and SIGHUP end the running ngspice
processes, start no new job and exit with 130, 143 and 129. An ngspice that runs past
the watchdog (10 minutes unless `--watchdog` says otherwise) is ended with every other
running one, and the command fails naming its deck. Runs that finished stay in the
cache, so the next run takes up from there. One command at a time may hold a build
folder, and a second one is refused until the first ends. `--jobs` must be 1 or more,
and no more workers are used than the cores the process may use or the jobs of a batch.
An empty `--cells`, `--corners` or `--steps` list is an error. A build folder may not be
the project root, hold it, or hold or lie in `liberty/` or `reports/`, and `reduce` and
`budget` create nothing when the folder they are given holds no run.

`--publish` copies into `liberty/` and `reports/` only what the run itself built: every
file of a corner when the run builds every step of every cell there, or the sample
Liberty file alone with `--sample`. Any other run with `--publish` is refused before it
starts. A corner is published only after its whole proofs: a table whose bracket breaks
is left out and listed on `signoff/pending`, and a proof that cannot run stops the
publish. The sample Liberty is published alone only when the committed reports of its
corner prove it. The files are written to temporary copies first and renamed together, so a
failed publish leaves the committed files as they were. In `build/`, a Liberty file or
report whose tables come from several commands names each of them in its header.

The kit is read from `$PDK_ROOT/asap7` (netlists, model cards and `bsimcmg.osdi`) and
from `$FLOW_HOME/platforms/asap7` (Liberty headers and LEF). When either variable is
unset or empty, the built-in default is used (`/opt/pdk` and `/opt/orfs/flow`), and
`corners` prints where each root came from. A missing kit file is named together with
the variable that placed it. The path of `bsimcmg.osdi` may hold no whitespace,
because ngspice's `osdi` command splits its argument at spaces even when it is
quoted. The build folder may be any path, spaces included.

`bash .ci/run` is the CI: it installs `make` and `patch` from Debian's packages where
they are missing (`.ci/packages`, which updates the package lists first), runs `make test`
(the unit tests on two pytest-xdist workers), builds the CI sample (DFFHQNx2 and DHLx1 at
tt_0p55v_25c, every step) afresh into `build/`, runs `signoff run signoff/margin_atlas.toml`
and prints `signoff/pending` and the minutes of each part (unit tests, sample, signoff,
and signoff's own time for each of its checks). It fails when a row there names an
accuracy check. The whole constraint and margin proofs run in the main job, where
`make library` proves every corner before it publishes, and CI checks the committed
Liberty against their reports' digests with no simulation. The proof benches in CI run
on the fresh sample whole and on the committed library at the short list of
`[[proof.searched]]` and `[proof.margin_pins]` (`doc/method.rst`, Proofs in two runs).
Each part that runs ngspice has a fixed count of runs in `[ci.runs]` of
`margin_atlas.toml` (the sample, and each proof bench per cell and corner). The sample
and the margin proof may not pass it, and the constraint proof prints its runs past it
for a spec row that must read 0. A unit test sums those counts at their measured
core-seconds a run against the minutes the design's CI table plans.

## Tools

| tool | use |
|---|---|
| ngspice 45 (with KLU and OSDI) | every simulation |
| OpenSTA (`sta`) and Yosys | read the Liberty files (through signoff) |
| `signoff` | the project's sign-off: it re-simulates the Liberty files and runs our benches. Only a last line of `SIGNOFF PASS` is signed off. |
| Python 3.11, NumPy, SciPy, pytest, pytest-xdist | the package and its tests (the tests on two workers) |
| the ASAP7 kit in `$PDK_ROOT/asap7` and the flow in `$FLOW_HOME` | netlists, model cards, `bsimcmg.osdi`, shipped Liberty headers, LEF sizes |

The plan names Dask for a distributed executor. That executor is not built yet, so
Dask is not installed and the local worker pool is the only executor.

## Cells and corners

| cell | behaviour | state |
|---|---|---|
| DFFHQNx2_ASAP7_75t_R | rising-edge flop, QN output | built |
| DHLx1_ASAP7_75t_R | latch, open while CLK is high | built |
| DLLx1_ASAP7_75t_R | latch, open while CLK is low | built |
| ICGx1_ASAP7_75t_R | clock gate (`latch_posedge_precontrol`) | built |
| SDFLx1_ASAP7_75t_R | falling-edge scan flop | built, with no leakage (its decks need shunts and a looser current tolerance) |
| DFFASRHQNx1_ASAP7_75t_R | rising-edge flop with set and reset | built |

The kit has no ASYNC_DFFHx1, so DFFASRHQNx1, its flop with asynchronous set and reset,
stands in for it. All six names are confirmed in `asap7sc7p5t_28_R.sp` on every run.

| corner | process | supply | temperature | role |
|---|---|---|---|---|
| tt_0p70v_25c | TT | 0.70 V | 25 C | reference, held against the kit's own tables |
| tt_0p55v_25c | TT | 0.55 V | 25 C | new, below every shipped corner |
| tt_0p70v_125c | TT | 0.70 V | 125 C | new, above every shipped corner |

The shipped corners are TT 0.70 V 25 C, SS 0.63 V 100 C and FF 0.77 V 0 C
([reports/shipped_corners.md](reports/shipped_corners.md)). The kit's 18 memory macro
models carry no process token in their file names and are listed apart.

## Outputs

| output | path |
|---|---|
| Liberty, one file per corner | `liberty/margin_atlas_rvt_<corner>.lib` |
| Liberty of the CI sample | `liberty/margin_atlas_rvt_sample_tt_0p55v_25c.lib` |
| noise margins | `reports/<corner>/margins.md` |
| whole proofs, a digest per table and pin | `reports/<corner>/constraint_proof.md`, `reports/<corner>/margin_proof.md` |
| runs and core-seconds of the main run against the budget | `reports/budget.md` |
| shipped corner table | `reports/shipped_corners.md` |
| result tables, cache, run folders | `build/` (not committed) |

## Results

Noise margins of the library, between the worst output pin and the worst input pin of
the six cells (`reports/<corner>/margins.md`, from the main run of 2026-12-21; SDFLx1
sets neither worst, so the figures are those of the five-cell runs of 2026-12-20 and
2026-12-21):

| corner | NML | NMH |
|---|---|---|
| tt_0p70v_25c | 271.2 mV | 260.5 mV |
| tt_0p55v_25c | 233.7 mV | 215.4 mV |
| tt_0p70v_125c | 234.9 mV | 214.5 mV |

The whole proofs of the committed library (`margin-atlas prove --liberty liberty --jobs 6
--publish` on 2026-12-22, whose bracket runs came from the cache of the same command run
once before on six cores while a clean-clone CI held the other two) held every bracket:
229, 198 and 234 points over 45, 39 and 46 table edges at tt_0p70v_25c, tt_0p55v_25c and
tt_0p70v_125c, the off-diagonal corner cells included, in 870, 776 and 880 runs of 751,
782 and 647 core-seconds. The 20 searched points lie within 0.5 of the bound of the table
(ICGx1 ENA hold rise and SDFLx1 D setup rise at 22.5 / 240 ps and tt_0p70v_125c are the
worst), and every margin pin within 0.053 (ICGx1 GCLK at tt_0p55v_25c) over 49 curves a
corner. The first whole run found every pin at tt_0p70v_125c 1.3 to 2.1 bounds off: the
margin proof's deck had taken its temperature from signoff's header, which sets `.temp`,
and ran at ngspice's default outside signoff. The deck now sets `.temp` itself.

`signoff run signoff/margin_atlas.toml` on the committed files of 3dd77b7, on six cores
of this machine while the clean-clone CI below ran on the other two, passed lock,
rebuilt, 66 liberty items, the reference (our delay and slew tables lie 3.57% from the
kit's at tt_0p70v_25c at the median, bar 25%; our constraint tables 15.2%, which signoff
prints and does not judge, because ours push the output 10% late), 18 of 18 logic items
and 18 of 18 spec items. Its arcs check passed 450 of 453 items: three hold tables of
SDFLx1 fail signoff's run, which starts without a clock pulse, by 2.0 to 3.0 ps, and
they are now left out of the Liberty as misses, like the 18 of the other cells that the
DC start puts higher. Its faults check passed 3 of 4: the bench of
`swap_constraint_edges` stopped at the run count of its runner, so that fault was not
seen, and the constraint proof now reports the runs past its count instead of stopping.
After the three tables were left out, `signoff run --only arcs,faults,rebuilt,liberty` on
the final library passed arcs 450 of 450, rebuilt and liberty. Its faults check passed 4 of 4 (1,672 s on six
cores): the bench of `swap_constraint_edges` at tt_0p55v_25c found 14 broken brackets
(139 runs, 19 past its count), and the clean run of every bench it compares with held
every bracket (0 broken), every searched point within 0.56 of the bound, every margin
proof within 0.053 of it, and no bench past its count. That run left out lock, logic,
reference and spec by `--only`, so it ended in `SIGNOFF PARTIAL`.

Our own benches in that run, at every corner:

| bench | figure | worst | bar |
|---|---|---|---|
| margin proof | worst VIL, VIH, VOL or VOH error over 5% or 10 mV | 0.053 (ICGx1, tt_0p55v_25c) | 1 |
| constraint proof | broken brackets between grid points | 0 | 0 |
| constraint proof | worst searched error over 5% or 2 ps | 0.557 (ICGx1 CLK low pulse, tt_0p70v_125c) | 1 |

An earlier spec run on the same library errored in the margin proofs of ICGx1, SDFLx1 and
DFFASRHQNx1: a race on `.spiceinit` between the bench's parallel decks, and the pins of
SDFLx1's `test_cell`, which carry no voltage group. Both were fixed before the run above.

Constraint tables start on 5, 40 and 320 ps, and the proof asked for more points in
rounds (`doc/method.rst`, Constraints). SDFLx1 took the points the other flops had
needed (160 ps on every two-axis entry, 20, 80 and 160 ps on its CLK pulse widths) after
the proof broke seven brackets of its 3 by 3 tables at tt_0p70v_25c. Twenty table edges
stand on `signoff/pending` as misses and are left out of the Liberty: the CLK high pulse
width of DFFHQNx2 at tt_0p55v_25c and of DFFASRHQNx1 at tt_0p70v_125c, which broke a
bracket, and 18 edges that the clocked start puts lower than the DC start of the library
of f3da72a by more than the bound (`doc/method.rst`, Clocked starts). Leakage is written
for every reachable state of five cells; SDFLx1 has none
(`plan:leakage:SDFLx1_ASAP7_75t_R`).

The main run's summary is the project's benchmark. The library of this landing was made
by three `margin-atlas run --publish` commands on 2026-12-21, with no other run of ours on the
machine but short unit tests beside the first (on the two cores it did not use) and
beside the third (on one of its cores, for two minutes): the six
cells at three corners with 6 workers in 76 min 50 s (31,824 ngspice runs of 25,274 CPU
seconds, job-control overhead 1.9%); SDFLx1's constraints again with its added index
points, 8 workers, 13 min 57 s; and every constraint search again after the short stop
was narrowed to trials whose reference edge is the last, 8 workers, 19 min 25 s
(9,776 runs of 7,756 CPU seconds), the rest coming from the cache.
[reports/budget.md](reports/budget.md) counts every job of the library against the
design's budget per corner and step, with the mean core-seconds a run: a constraint run
took 0.94 core-seconds at tt_0p55v_25c and 0.85 and 0.86 at the two 0.70 V corners,
against the 0.6 the trial-cost rules aim for (`budget:constraint_core_s_per_run`). Setups
and holds took 0.75 to 0.84, pulse widths 0.72 to 0.90, recovery 1.55 to 2.0 and removal
1.73 to 2.28 core-seconds a run. The library's constraint runs grew to 9,172 to 11,750 a
corner with SDFLx1's 14 tables.

`bash .ci/run` on a clean clone of ca9cb4b (this landing's first commit), held to two
cores with `taskset -c 0,1` and an empty HOME, failed in the unit tests after 11 minutes
(505 of 507 passed): the two interrupt tests of the job layer sent SIGINT to a run
started from a shell's background job, which inherits SIGINT ignored, and the tests now
start that run with SIGINT at its default. The same CI on a clean clone of 3dd77b7, two cores, an empty HOME, passed
the unit tests in 443 s (507 passed), built the CI sample in 876 s (2,588 runs of
1,647 CPU seconds, against 1,450 s and 2,804 CPU seconds for 2,590 runs on 5eb242a) and
the margins of every cell in 282 s (637 runs), with a signoff run on the other six
cores for part of that time. Its signoff part judged the library before the three SDFLx1 hold tables
were left out, and no clean-clone CI of the final commit ran to its end here.

The parts of CI that run ngspice have fixed counts in `[ci.runs]` of
`margin_atlas.toml`, and `tests/test_ci_budget.py` sums them at their measured cost: the
CI sample comes to 6.3 minutes on two cores against the 7 the design's CI table plans
(2,588 runs at 0.29 core-seconds), and our margin and constraint benches to 2.6 against 6
(790 constraint-proof runs at 0.36 core-seconds, half of them the reachable-state runs of
SDFLx1 and DFFASRHQNx1, and 53 margin-proof curves at 0.47). The costs come from the
clean-clone CI below.

`bash .ci/run` on a clean clone of e6a8333, two cores (`taskset -c 0,1`), an empty HOME
and no other run on the machine, passed in 16 minutes with SIGNOFF PASS: unit tests
2.8 min (576 passed in 155 s on two pytest-xdist workers), the CI sample 6.5 min (2,588
runs of 753 CPU seconds) and signoff 5.8 min, in which arcs took 4.7 min (450 of 450),
spec 4.6 (25 of 25, the digest check included), faults 1.1 (4 of 4) and logic 0.9 side by
side. Before this landing, the same CI of d1ba172 took 35 minutes with the margins of every
cell in the sample part (9.0 min) and the proofs whole in signoff, where arcs took
15.7 min beside a 19.4-minute spec, with other runs of ours on the other six cores for
most of it.

## Known limits

- The margin proof takes its list of curves from the result table, so a reduction that
  drops a kept curve is not caught by it (finding N6 in
  [doc/design_review.rst](doc/design_review.rst)).
- CI simulates the committed library again only at its short list (20 constraint points
  and six pins a corner). Every other committed table and pin is held by its digest
  against the whole proofs that the main job ran, so CI sees a changed table but not a
  kit or simulator that changed under an unchanged one.
- Twenty-three constraint table edges are left out of the Liberty and stand on
  `signoff/pending` as `miss:constraint:...` with their measured error: two pulse widths
  that broke a bracket of the constraint proof, 18 edges that a DC start puts higher than
  the clocked start by more than the bound, and three SDFLx1 hold tables that signoff's
  arcs check fails from its own start, until the searches take the worst of both starts
  (`plan:start_history`).
- Internal power is not built, and SDFLx1 has no leakage: its decks need shunts and
  `abstol=1e-10`, which bias a leakage figure low (`plan:leakage:SDFLx1_ASAP7_75t_R`).
- A constraint or pulse-width trial whose reference edge is not its last keeps the full
  window, so the short stop saves nothing on holds and pulse widths (doc/method.rst,
  Trial cost).
