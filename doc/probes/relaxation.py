"""Probe: how far a stopped clock lets a cell relax towards the DC start, and what it does to one constraint.

Run from the project folder with the project's Python:

    python3 doc/probes/relaxation.py DLLx1_ASAP7_75t_R tt_0p55v_25c hold_rising D fall 240 22.5 n_m13_s
    python3 doc/probes/relaxation.py DFFHQNx2_ASAP7_75t_R tt_0p70v_25c setup_rising D fall 240 100 n_m18_s

It searches one constraint point (to 0.5 ps, at the bracket decks' step) from four starts:
the state a clock sequence leaves (the flow's clocked start), the same sequence followed
by a stopped clock of 400 ns and of 4 us, and the operating point with only the storage
nodes forced (the flow's DC start). The runs with a long rest take a largest step of 10 ps
throughout, the flow's settling run 0.5 ps. It prints each start's value and the watched node's
voltage where the trial begins. The figures of doc/method.rst (Start histories) came from
this probe; it is a probe, not a test, and its build folder is its own.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from margin_atlas import clocked, config, constraints, flow, jobs, margins, proof_constraints  # noqa: E402
from margin_atlas.decks import number, render  # noqa: E402
from margin_atlas.jobs import Job  # noqa: E402
from margin_atlas.timing import PS  # noqa: E402

RESTS_NS = (400.0, 4000.0)
LONG_STEP_PS = 50.0
LONG_MAX_STEP_PS = 10.0
# the flow refuses a run past 1 us or 100,000 steps; this probe's 4 us rest is the one run that needs more
jobs.MAX_STOP_S = 5e-6
jobs.MAX_POINTS = 500_000


def rest_job(context, load, rest_ps):
    """The loading sequence and a stopped clock of rest_ps, every node saved at its end."""
    job, meta = clocked.settle_job(context, load)
    end = meta["end_ps"] + rest_ps
    old = job.deck.splitlines()
    tran = [i for i, line in enumerate(old) if line.startswith(".tran")]
    old[tran[0]] = (f".tran {number(LONG_STEP_PS * PS)} {number(end * PS)} "
                    f"{number((end - 1000.0) * PS)} {number(LONG_MAX_STEP_PS * PS)}")
    meta = dict(meta, end_ps=end, what=f"{meta['what']} and a rest of {rest_ps / 1000:g} ns")
    return Job(f"{job.name}/rest{number(rest_ps)}", "\n".join(old) + "\n"), meta


def dc_node_job(context, state, node):
    """The DC start alone: its operating point, read at the first point of a short run."""
    start = clocked.dc_start(context, state)
    sources = [f"v{p} {p} 0 {number(state[p] * context.vdd)}" for p in context.cell.inputs]
    deck = render("clocked_settle.sp", state=f"DC start of {clocked.describe(state)}", sources="\n".join(sources),
                  initial="\n".join(start.initial), tran=f"{number(0.5 * PS)} {number(2 * PS)}",
                  **context.deck_values())
    return Job(f"{context.corner.name}/{context.cell.name}/clocked/dc-node", deck)


def main(cell, corner_name, timing_type, pin, edge, constrained, related, node):
    project = config.load_project()
    kit = flow.open_kit(project)
    corner = project.corner(corner_name)
    build = Path("build/probe_relaxation")
    context = flow.prepare(project, kit, [corner], [cell], build)[0]
    runner = flow.make_runner(kit, build, None)
    settled = runner.run(margins.state_jobs(context), "reachable states")
    states, mapping = margins.read_states(context, settled), margins.state_map(context, settled)
    tables = [{"timing_type": timing_type, "pin": pin, "related_pin": "CLK", "index_1": [1.0, 1000.0],
               "index_2": [1.0, 1000.0], f"{edge}_constraint": [[0.0, 0.0], [0.0, 0.0]]}]
    row = {"corner": corner_name, "cell": cell, "timing_type": timing_type, "pin": pin, "edge": edge,
           "slews": [constrained, related]}
    check = proof_constraints.named_checks(context, mapping, tables, states, [row])[0]
    side, sequence, state = check["sides"][0]
    load = clocked.plan_load(context, mapping, state)

    starts = {}
    jobs = [clocked.settle_job(context, load)] + [rest_job(context, load, r * 1000.0) for r in RESTS_NS]
    outputs = runner.run([job for job, _ in jobs], "starts")
    names = ["clocked"] + [f"after {r:g} ns" for r in RESTS_NS]
    for name, (job, meta), plots in zip(names, jobs, outputs):
        starts[name] = (clocked.saved_start(context, load, plots[0], meta), float(plots[0][f"v({node})"][-1]))
    dc_plot = runner.run([dc_node_job(context, state, node)], "DC start")[0][0]
    starts["DC start"] = (clocked.dc_start(context, state), float(dc_plot[f"v({node})"][0]))

    load_ff = float(project.timing["constraint_load_ff"])
    step = constraints.trial_step(project.timing, "bracket")
    far = constraints.far_offset(context, check["entry"], check["slews"], load_ff)
    points = []
    for number_, (name, (start, _)) in enumerate(starts.items()):
        search = constraints.Search((number_,), far, constraints.is_pulse(check["entry"]))
        points.append(constraints.Point(context, number_, check["entry"], edge, side, sequence, state, 0, 0,
                                        check["slews"], load_ff, search, start, step, start_name=name))
    constraints.run_searches(points, runner, tag="search")
    print(f"{cell} {timing_type} {pin} {edge} at {corner_name}, {constrained} / {related} ps, node {node}:")
    for point, (name, (_, volts)) in zip(points, starts.items()):
        print(f"  {name:>16}: {point.search.value:8.2f} ps, {node} at {volts:.3f} V")


if __name__ == "__main__":
    args = sys.argv[1:]
    main(args[0], args[1], args[2], args[3], args[4], float(args[5]), float(args[6]), args[7])
