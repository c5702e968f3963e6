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
where the package is installed), with four subcommands:

| command | what it does |
|---|---|
| `corners` | prints the kit roots, reads every Liberty header under the flow's ASAP7 `lib/NLDM`, prints the shipped corners, checks the configured ones and confirms the six planned cells in the kit's RVT netlist, then writes `reports/shipped_corners.md` |
| `run` | characterises cells at corners into `build/` (`--corners`, `--cells`, `--steps margins,timing`, `--sample`, `--jobs N`, `--build DIR`, `--publish`, `--watchdog MINUTES`, `--part NAME`) and ends with a run summary; the timing step holds delay, slew, capacitance, leakage and constraints; `--part` starts no more ngspice runs than `[ci.runs]` gives that CI part |
| `reduce` | rebuilds every result table, Liberty file and report in `build/` from the cached raw files, without starting ngspice (it needs no ngspice on PATH) |
| `budget` | rewrites `build/reports/budget.md` from the last run's job log (`--publish` copies it to `reports/`) |

`python3 -m margin_atlas.steprule` measures the largest time step of each kind of
constraint trial deck against a tight reference and writes
[reports/step_rule.md](reports/step_rule.md) (doc/method.rst, Trial cost).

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
starts. The files are written to temporary copies first and renamed together, so a
failed publish leaves the committed files as they were. In `build/`, a Liberty file or
report whose tables come from several commands names each of them in its header.

The kit is read from `$PDK_ROOT/asap7` (netlists, model cards and `bsimcmg.osdi`) and
from `$FLOW_HOME/platforms/asap7` (Liberty headers and LEF). When either variable is
unset or empty, the built-in default is used (`/opt/pdk` and `/opt/orfs/flow`), and
`corners` prints where each root came from. A missing kit file is named together with
the variable that placed it. The path of `bsimcmg.osdi` may hold no whitespace,
because ngspice's `osdi` command splits its argument at spaces even when it is
quoted. The build folder may be any path, spaces included.

`bash .ci/run` is the CI: it runs `make test`, builds the CI sample (DFFHQNx2 and DHLx1
at tt_0p55v_25c, every step, and the margins of every cell at all three corners) afresh
into `build/`, runs `signoff run signoff/margin_atlas.toml` and prints `signoff/pending`
and the minutes of each part (unit tests, sample, signoff, and signoff's own time for
each of its checks). It fails when a row there names an accuracy check. Each part that
runs ngspice has a fixed count of runs in `[ci.runs]` of `margin_atlas.toml` (the
sample, the margins, and each proof bench per cell and corner), which it may not pass,
and a unit test sums those counts at their measured core-seconds a run against the
minutes the design's CI table plans.

## Tools

| tool | use |
|---|---|
| ngspice 45 (with KLU and OSDI) | every simulation |
| OpenSTA (`sta`) and Yosys | read the Liberty files (through signoff) |
| `signoff` | the project's sign-off: it re-simulates the Liberty files and runs our benches. Only a last line of `SIGNOFF PASS` is signed off. |
| Python 3.11, NumPy, SciPy, pytest | the package and its tests |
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
| runs and core-seconds of the main run against the budget | `reports/budget.md` |
| shipped corner table | `reports/shipped_corners.md` |
| result tables, cache, run folders | `build/` (not committed) |

## Results

Noise margins of the library, between the worst output pin and the worst input pin of
the five cells (`reports/<corner>/margins.md`, from the main run of 2026-12-20 and the
same in that of 2026-12-21):

| corner | NML | NMH |
|---|---|---|
| tt_0p70v_25c | 271.2 mV | 260.5 mV |
| tt_0p55v_25c | 233.7 mV | 215.4 mV |
| tt_0p70v_125c | 234.9 mV | 214.5 mV |

`signoff run signoff/margin_atlas.toml` on the committed files, in the clean-clone CI run
of 5eb242a quoted below, passed 15 of 15 logic items, 375 of 375 arcs items (delay,
slew, capacitance, leakage, and setup, hold, recovery, removal and pulse width at a grid
point), 57 liberty items, 15 of 15 spec items, 4 of 4 planted faults and the rebuilt
sample, and ended in `SIGNOFF PASS`. The median error of our delay and slew tables
against the kit's own at tt_0p70v_25c is 3.54% (bar: 25%, from signoff's reference
table of that run). Our constraint tables lie 16.6% from the kit's at the median, which
signoff prints and does not judge, because the definitions differ (ours push the output
10% late).

Our own benches, in a signoff run of 2026-12-21 on the clocked-start library of 177959d
(`signoff run signoff/margin_atlas.toml --only spec,arcs` on six cores, before the 19
misses below were left out):

| bench | figure | worst | bar |
|---|---|---|---|
| margin proof | worst VIL, VIH, VOL or VOH error over 5% or 10 mV | 0.053 (ICGx1, tt_0p55v_25c) | 1 |
| constraint proof | broken brackets between grid points | 1 (DFFASRHQNx1 CLK high pulse at 60 ps, tt_0p70v_125c) | 0 |
| constraint proof | worst searched error over 5% or 2 ps | 0.557 (ICGx1 CLK low pulse, tt_0p70v_125c) | 1 |

Every bracket and searched run of the constraint proof loads its state by a clock pulse
in its own deck. The D setup fall tables of both flops, searched that way at 240 / 240 ps
at every corner, differ from the Liberty by 0.08 to 0.26 of the bound, and the two points
at which a random draw found the old start optimistic now agree with the values
searched apart from the project: DFFHQNx2 at tt_0p55v_25c, 224.98 / 269.79 ps, -23.09 ps
in the Liberty against -22.56 ps, and DFFASRHQNx1 at tt_0p70v_25c, 248.67 / 212.32 ps,
-4.26 against -4.66 ps.

Constraint tables start on 5, 40 and 320 ps, and the proof asked for more points in
three rounds (`doc/method.rst`, Constraints). Twenty table edges stand on
`signoff/pending` as misses and are left out of the Liberty: the CLK high pulse width of
DFFHQNx2 at tt_0p55v_25c and of DFFASRHQNx1 at tt_0p70v_125c, which break a bracket, and
18 edges that the clocked start puts lower than the DC start of the library of f3da72a
by more than the bound (`doc/method.rst`, Clocked starts). Four of those 18 failed
signoff's arcs check, which reaches its states without a clock pulse. Leakage is
written for every reachable state of the five cells, and signoff's arcs check compares
three states a cell with its own runs. The planted faults (`swap_vil_vih`,
`swap_constraint_edges` and the two code mutations of the timing reduction) each turned
their row from pass to fail in the CI run quoted below.

The main run's summary is the project's benchmark. `margin-atlas run --publish --jobs 7`
of 2026-12-21 (commit 177959d, every timed run from a clocked start) built the five
cells at the three corners from an empty cache in 98 min 32 s of wall time with 7
workers: 25,773 ngspice runs of 38,156 CPU seconds summed, job-control overhead 1.1%.
Tests of the same change ran beside it for part of that time on the eighth core.
[reports/budget.md](reports/budget.md) counts every job of the library against the
plan's budget per corner and step: constraints take 2.9 to 3.8 times the runs and 5.4
to 9.1 times the core-seconds of the plan, because the tables grew and a search costs
more than planned. A constraint trial cost 1.5 to 2.0 core-seconds a run in that run.
A single trial deck of DFFHQNx2 at tt_0p55v_25c, run alone, took 0.76 s from the saved
clocked start and 0.90 s from the old operating-point start (1.30 s and 1.64 s at
320 / 320 ps), so the clocked start itself makes a trial cheaper.

`bash .ci/run` on a clean clone of 5eb242a (the clocked starts), held to two cores with
`taskset -c 0,1` and an empty HOME, ended in `SIGNOFF PASS` in 110 minutes, far over the
60-minute limit: unit tests 381 s (466 passed), the CI sample 1,450 s for 2,590 runs of
2,804 CPU seconds, the margins 90 s, and signoff's arcs 3,806 s, our benches 3,925 s and
planted faults 684 s side by side. The proof benches now load each state by a clock
pulse in every bracket deck. Nothing else of ours ran on the machine during it.

`bash .ci/run` on a clean clone of 2026-12-21 (commit f545e36, the repairs of the job
layer), held to two cores of this machine with `taskset -c 0,1` and an empty HOME, with
nothing else running, ended in `SIGNOFF PASS` with exit 0 in 57 minutes (3,390 s). The
unit tests took 163 s (428 passed), the CI sample 1,158 s for 2,569 ngspice runs of
2,249 CPU seconds on 2 workers, and the margins of every cell at the three corners 77 s
for 400 runs. Signoff's checks ran side by side in the remaining 33 minutes (its own
timings: arcs 1,232 s, our benches 1,651 s, planted faults 318 s, logic 101 s). The
same sample took 1,797 CPU seconds in a quiet run of the code before these repairs
(8c425dd), so the host ran about a quarter slower that day. A later run of commit
f655b5e under the same conditions also ended in `SIGNOFF PASS` but took 66 minutes
(3,955 s), over the limit: unit tests 226 s (429 passed), CI sample 1,299 s
(2,525 CPU seconds), margins 80 s, and signoff's arcs check 1,896 s on the same
committed Liberty, so the host's speed varied by half between the runs. A third run,
of commit 2db56ba, passed in 71 minutes (4,253 s: unit tests 275 s, CI sample 1,518 s,
margins 98 s, arcs 1,539 s, benches 2,001 s, faults 323 s). Every run overruns the
architecture's CI table (`ci:two_core_minutes` in `signoff/pending`).

## Known limits

- The margin proof takes its list of curves from the result table, so a reduction that
  drops a kept curve is not caught by it (finding N6 in
  [doc/design_review.rst](doc/design_review.rst)).
- Twenty constraint table edges are left out of the Liberty and stand on
  `signoff/pending` as `miss:constraint:...` with their measured error: two pulse widths
  that break a bracket of the constraint proof, and 18 edges that a DC start puts higher
  than the clocked start by more than the bound, until the searches take the worst of
  both starts (`plan:start_history`).
- Internal power is not built, and SDFLx1 has no leakage: its decks need shunts and
  `abstol=1e-10`, which bias a leakage figure low (`plan:leakage:SDFLx1_ASAP7_75t_R`).
- A constraint or pulse-width trial whose reference edge is not its last keeps the full
  window, so the short stop saves nothing on holds and pulse widths (doc/method.rst,
  Trial cost).
