# margin-atlas

margin-atlas re-characterises ASAP7 sequential cells at corners that the kit's shipped
Liberty files lack. It runs ngspice on the kit's extracted cell netlists through
`bsimcmg.osdi`, reduces the waveforms to static noise margins (VIL, VIH, VOL, VOH, NML,
NMH for every pin), NLDM delay and slew tables, setup, hold, recovery, removal and
minimum pulse width tables, leakage and a piecewise Thevenin driver model of every
output (an ngspice subcircuit per arc edge, and Liberty's steady-state resistances), and
writes one Liberty file per corner that OpenSTA and Yosys read. Every number comes from our own ngspice runs, and the
shipped Liberty files are read for their headers only. The method follows "Signal
Integrity and Radiated Emission of High-Speed Digital Systems", Chapter 2, and is
described in [doc/method.rst](doc/method.rst).

Today the library holds the six cells of the plan at three corners, and
`models/thevenin/<corner>/` the driver models whose replay against the netlist passed:
26 of the 54 arc edges, each fitted and replayed in every side state that its arc's
delay table covers, and 31 of the 36 held levels (`doc/method.rst`, Piecewise Thevenin
driver). The edges and levels that missed, with their measured errors,
internal power, the leakage of SDFLx1, glitch immunity, the atlas and the other parts of
the plan are listed in [signoff/pending](signoff/pending) until they land.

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
The Thevenin replay (`python3 -m margin_atlas.verify thevenin CELL`) runs whole in CI:
every edge of the committed model files in every side state of its arc and every level
at every corner, the fresh sample's model files, and a second simulation of the
committed steady-state resistances; the
sample's model files are also held against their committed copies by `[[rebuilt]]`.
Each part that runs ngspice has a fixed count of runs in `[ci.runs]` of
`margin_atlas.toml` (the sample, and each proof bench and Thevenin replay per cell and
corner). The sample
and the margin proof may not pass it, and the constraint proof and the Thevenin replay
print their runs past it for a spec row that must read 0. A unit test sums those counts at their measured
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

Every constraint and pulse-width table holds the greater value of two start histories,
the state a clock sequence leaves and the operating point with only the storage nodes
forced, which stands for a cell behind a clock that has been stopped for microseconds
(`doc/method.rst`, Start histories). In the library run of 2026-12-22 the DC start set
300, 351 and 224 of the 790 entries a corner at tt_0p70v_25c, tt_0p55v_25c and
tt_0p70v_125c, and exceeded the clocked start by up to 11.31, 16.92 and 5.38 ps (the
RESETN removal of DFFASRHQNx1). Every table of the six cells stands in the three Liberty
files, 51 table edges a corner; none is left out. Three SDFLx1 hold tables that signoff's
arcs check had failed were not a matter of start but of side state: the D and SI setup
and hold of SDFLx1 now run the unselected mux input at both levels.

The whole proofs of that run (before each corner was published) held every bracket from
both starts: 266, 266 and 265 points over the 51 table edges of tt_0p70v_25c,
tt_0p55v_25c and tt_0p70v_125c, the off-diagonal corner cells included, in 1,942, 1,962
and 1,922 runs of 1,061, 1,195 and 1,018 core-seconds. The 20 searched points lie within
0.5 of the bound of the table (ICGx1 ENA hold rise at tt_0p70v_125c and SDFLx1 D setup
rise at tt_0p70v_25c, both at 22.5 / 240 ps, are the worst), and every margin pin within 0.053 of
the bound (ICGx1 GCLK at tt_0p55v_25c) over 49 curves a corner. One pulse-width entry is
written as half its ramp, because the
cell passes within 0.5 ps of the narrowest pulse that reaches half the supply there:
the ICGx1 CLK low pulse at 320 ps and tt_0p70v_125c, 200 ps.

Constraint tables start on 5, 40 and 320 ps, and the proof asked for more points in
rounds (`doc/method.rst`, Constraints). The last round, in the library runs of 2026-12-22, gave the CLK pulse
widths of DFFHQNx2 a point at 120 ps, those of DFFASRHQNx1 one at 60 ps, and ICGx1's
CLK low pulse points at 80 and 160 ps. Leakage is written for every reachable state of
five cells; SDFLx1 has none (`plan:leakage:SDFLx1_ASAP7_75t_R`).

The main run's summary is the project's benchmark. The files of this landing come from
three runs of 2026-12-23 on a machine of eight cores. A cold run from an empty `build/`
(`margin-atlas run --jobs 6`, no publish) took 1 h 57 min: 47,587 runs and 37,911
core-seconds of ngspice, about twice the core-seconds a run of the library run of
2026-12-22. This machine is slower (it ran the CI sample at 0.51 core-seconds a run,
against 0.27 to 0.31 on the machine of that day), and other runs of ours (a trial of the
thevenin step on two workers, unit tests, and the replay bench on two cores) shared it
for part of the cold run. [reports/budget.md](reports/budget.md), which counts each job
at the cost of the run that made its cache entry, therefore reads high on core-seconds;
its counts of runs are exact. That
run gave every Liberty table of the three corners as committed before, the header lines
alone differing. `make library JOBS=8` then proved and replayed each corner and published
it (25 min 19 s, 6,648 runs and the rest from the cache), and a second `make library
JOBS=8` published the files as they stand after a change to the wording of one comment
line of the model files (5 min 53 s; its 276 runs were the replay's model runs, whose
decks include those files). The clocked constraint searches took 9,553, 10,091 and 9,536
runs at tt_0p70v_25c, tt_0p55v_25c and tt_0p70v_125c, 9.1 to 9.6 runs a search. The
Thevenin step adds 12 sweeps and 342 replay runs a corner (its fitted edge runs are
points of the delay tables and run once with them), since the replay runs the netlist in
every side state of an arc. `[budget.why]` gives the reason of each step over its
budget.

The parts of CI that run ngspice have fixed counts in `[ci.runs]` of
`margin_atlas.toml`, and `tests/test_ci_budget.py` sums them at their measured cost,
each taken from the clean-clone CI of 9cbf89e on 2026-12-23. On that machine the CI
sample comes to 11.8 minutes on two cores against the 7 the design's CI table plans
(2,769 runs at 0.51 core-seconds), our margin and constraint benches to 8.5 against 6,
and the Thevenin replay to 2.3 against 2 (1,126 runs at 0.25 core-seconds, since it runs
the netlist in every side state of an arc); the three stand on `signoff/pending` as
`ci:part:sample`, `ci:part:benches` and `ci:part:thevenin`. The same sample runs cost
0.27 to 0.31 core-seconds a run in the clean-clone CIs of 2026-12-22 on another machine,
where the sample came to 7.2 minutes and the benches to 4.1.

That CI (a clean clone of 9cbf89e, two cores by `taskset`, an empty HOME, no other run of
ours on the machine) took 46 minutes: unit tests 7.8, the CI sample 12.9 and signoff
24.4, within which `arcs` took 11.8, `spec` 14.2, `faults` 10.3 and `logic` 2.3 side by
side, ending in SIGNOFF PASS with the planted faults caught, 6 of 6. The clean-clone CIs
of eafe0b6, 93aa66b and 84408f9 on the machine of 2026-12-22 took 22 to 24 minutes.

## Known limits

- The piecewise Thevenin driver misses its bound (5% or 2 ps on delay and slew, 10 mV on
  a level) on about half of the arc edges, the flops' CLK edges above all, and on five
  held low levels at tt_0p70v_125c. DFFASRHQNx1's SETN and RESETN edges miss at every
  corner, because one model cannot follow both clock levels of their arcs. They are left
  out of the model files and the Liberty and listed with their ratios and the side state
  that set them (findings T1, T2 and T4 in [doc/design_review.rst](doc/design_review.rst)).
- A constraint search's secant step is held to bisection's count on its first bracket,
  so on a bracket of a power of two times the 0.5 ps resolution it is a bisection
  (finding T3), and the predicted starts of the search rules are not built yet.

- The margin proof takes its list of curves from the result table, so a reduction that
  drops a kept curve is not caught by it (finding N6 in
  [doc/design_review.rst](doc/design_review.rst)).
- CI simulates the committed library again only at its short list (20 constraint points
  and six pins a corner). Every other committed table and pin is held by its digest
  against the whole proofs that the main job ran, so CI sees a changed table but not a
  kit or simulator that changed under an unchanged one.
- A constraint table holds the greater of two start histories, a clocked start and an
  operating point after a long stopped clock; a history between them (a clock stopped for
  about a microsecond) is not searched, and the relaxation probe of `doc/method.rst`
  found it between the two at the points it ran.
- Internal power is not built, and SDFLx1 has no leakage: its decks need shunts and
  `abstol=1e-10`, which bias a leakage figure low (`plan:leakage:SDFLx1_ASAP7_75t_R`).
- A constraint or pulse-width trial whose reference edge is not its last keeps the full
  window, so the short stop saves nothing on holds and pulse widths (doc/method.rst,
  Trial cost).
