"""The trial cost rules against ngspice: each kind's step against the tight reference, and the
flow's search (its step and short stop) against the 0.5 ps step and the full window."""

from pathlib import Path

import pytest

from margin_atlas import clocked, constraints, margins, steprule
from margin_atlas.jobs import Runner

ROOT = Path(__file__).resolve().parent.parent
LOAD_FF = 0.72


@pytest.fixture(scope="module")
def shared(tmp_path_factory):
    """One build folder for this module, so that state and settling runs are shared."""
    return tmp_path_factory.mktemp("trials") / "build"


def report_rows():
    """(row, reference value in ps) of every point in reports/step_rule.md, in the order of the table."""
    found = []
    for line in (ROOT / "reports" / "step_rule.md").read_text().splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) == 7 + len(steprule.CANDIDATE_STEPS_PS) and cells[0] in constraints.DECK_KINDS:
            found.append((cells, float(cells[6])))
    return found


def reference_of(row):
    for cells, value in report_rows():
        if cells[:6] == [row["kind"], row["corner"], row["cell"], f"{row['timing_type']} {row['pin']}", row["edge"],
                         "/".join(f"{v:g}" for v in row["slews"])]:
            return value
    raise AssertionError(f"reports/step_rule.md has no line for {row}")


# the cheapest point of each kind, at 0.70 V and 25 C with 5 ps edges
SUITE_POINTS = [
    ("setup_hold", "DFFHQNx2_ASAP7_75t_R", "setup_rising", "D", "rise", [5, 5]),
    ("recovery_removal", "DFFASRHQNx1_ASAP7_75t_R", "recovery_rising", "RESETN", "rise", [5, 5]),
    ("pulse_width", "DFFHQNx2_ASAP7_75t_R", "min_pulse_width", "CLK", "rise", [5]),
    ("bracket", "DFFASRHQNx1_ASAP7_75t_R", "hold_rising", "D", "rise", [5, 5]),
]


@pytest.mark.parametrize("kind, cell, timing_type, pin, edge, slews", SUITE_POINTS)
def test_each_kind_at_its_step_lies_within_a_quarter_resolution_of_the_tight_reference(
        project, kit, shared, kind, cell, timing_type, pin, edge, slews):
    """A second simulation of the step rule: the value searched to 1/64 ps at the kind's step is
    bracketed by the reference (reltol=1e-4, 0.1 ps step), which must work 0.125 ps above it and
    fail 0.125 ps below it, each run over the full window."""
    row = {"kind": kind, "corner": "tt_0p70v_25c", "cell": cell, "timing_type": timing_type, "pin": pin,
           "edge": edge, "slews": slews}
    assert row in [{k: r[k] for k in row} for r in project.step_rule]
    runner = Runner(shared, kit.osdi, workers=2)
    step = constraints.trial_step(project.timing, kind)
    point = steprule.plan(project, kit, [row], runner, shared, settings=[steprule.Setting("chosen", step)],
                          guesses={0: reference_of(row)}, spread_ps=0.5)[0]
    constraints.run_searches([point], runner, tag="suite")
    value = point.search.value
    reference = steprule.with_options(point.context, steprule.REFERENCE_OPTIONS)
    made = [constraints.point_job(reference, point.start, point.sequence, point.entry, edge, 0, point.slews, offset,
                                  LOAD_FF, "suite-ref", steprule.REFERENCE_STEP_PS)
            for offset in (point.search.far, value + steprule.LIMIT_PS, value - steprule.LIMIT_PS)]
    plots = runner.run([job for job, _, _ in made], "reference")
    far, above, below = [constraints.judge(plot[0], point.sequence, line, reference.vdd, what)
                         for plot, (_, line, what) in zip(plots, made)]
    assert far[0]
    limit = (1.0 + constraints.PUSH_SHARE) * far[1] if far[1] is not None else None

    def passes(outcome):
        return outcome[0] and (limit is None or outcome[1] is None or outcome[1] <= limit)

    assert passes(above), f"the reference fails {steprule.LIMIT_PS} ps above {value:.3f} ps"
    assert not passes(below), f"the reference works {steprule.LIMIT_PS} ps below {value:.3f} ps"


def setup_of(context, runner, timing_type, pin, edge):
    settled = runner.run(margins.state_jobs(context))
    states, mapping = margins.read_states(context, settled), margins.state_map(context, settled)
    entry = [e for e in context.description["constraint"] if (e["timing_type"], e["pin"]) == (timing_type, pin)][0]
    sequence = constraints.parse_sequence(entry[edge], context.cell, "test")
    state = constraints.match_state(states, sequence.levels, "test")
    return entry, sequence, state, mapping


@pytest.mark.parametrize("corner, cell, timing_type, edge, slews", [
    ("tt_0p70v_25c", "DFFHQNx2_ASAP7_75t_R", "setup_rising", "fall", (240.0, 240.0)),
    ("tt_0p55v_25c", "DHLx1_ASAP7_75t_R", "setup_falling", "fall", (240.0, 240.0)),
    ("tt_0p70v_125c", "DFFHQNx2_ASAP7_75t_R", "hold_rising", "rise", (40.0, 40.0)),
])
def test_the_flow_search_agrees_with_the_half_picosecond_step_and_the_full_window_and_a_pulse_in_the_deck(
        project, context_of, kit, shared, corner, cell, timing_type, edge, slews):
    """One fixed point per corner. The flow's search (saved start, its kind's step, the stop its
    far run sets) against a search from the same start at the 0.5 ps step over the full window,
    and against a clock pulse in the deck at 0.5 ps, which must work 0.5 ps above the flow's
    value and fail 0.5 ps below it."""
    context, build = context_of(corner, cell, shared)
    runner = Runner(build, kit.osdi, workers=2)
    entry, sequence, state, mapping = setup_of(context, runner, timing_type, "D", edge)
    saved = clocked.saved_starts([(context, mapping, state)], runner)[0]
    far = constraints.far_offset(context, entry, slews, LOAD_FF)
    step = constraints.trial_step(project.timing, constraints.deck_kind(timing_type))
    flow_point = constraints.Point(context, 0, entry, edge, 0, sequence, state, 0, 0, slews, LOAD_FF,
                                   constraints.Search((0,), far, False), saved, step)
    constraints.run_searches([flow_point], runner, tag="flow")
    value = flow_point.search.value
    assert flow_point.search.deadline is not None
    full = constraints.Point(context, 0, entry, edge, 0, sequence, state, 0, 1, slews, LOAD_FF,
                             constraints.Search((1,), far, False), saved, 0.5, short_stop=False)
    full.search.start(value, 3.0)
    constraints.run_searches([full], runner, tag="full")
    assert abs(full.search.value - value) <= 0.5

    pulse = clocked.pulse_start(context, clocked.plan_load(context, mapping, state))
    made = [constraints.point_job(context, pulse, sequence, entry, edge, 0, slews, offset, LOAD_FF, "pulse", 0.5)
            for offset in (far, value + 0.5, value - 0.5)]
    plots = runner.run([job for job, _, _ in made], "pulse in the deck")
    outcomes = [constraints.judge(plot[0], sequence, line, context.vdd, what)
                for plot, (_, line, what) in zip(plots, made)]
    reference = outcomes[0][1]

    def passes(outcome):
        return outcome[0] and (outcome[1] is None or outcome[1] <= (1.0 + constraints.PUSH_SHARE) * reference)

    assert outcomes[0][0] and passes(outcomes[1]) and not passes(outcomes[2])


def test_a_pulse_whose_output_goes_back_late_fails_in_the_flow_deck(project, kit, shared):
    """A SETN low pulse of DFFASRHQNx1 at tt_0p55v_25c, 52.7 ps wide at 5 ps edges with CLK
    high: QN falls 10.5 ps after SETN rises and goes back 169 to 193 ps after it, because the
    master still holds the other value. With the deck the flow runs (the far run's deadline
    offered, the kind's step) the trial must fail; a stop at 1.1 D + 2 S past the last edge
    passed it, and the searched width came out 1.2 ps short in both CLK-high states."""
    row = {"kind": "pulse_width", "corner": "tt_0p55v_25c", "cell": "DFFASRHQNx1_ASAP7_75t_R",
           "timing_type": "min_pulse_width", "pin": "SETN", "edge": "fall", "slews": [5], "side": 2}
    runner = Runner(shared, kit.osdi, workers=2)
    step = constraints.trial_step(project.timing, "pulse_width")
    point = steprule.plan(project, kit, [row], runner, shared, settings=[steprule.Setting("flow", step)])[0]
    far_job, far_line, what = constraints.point_job(point.context, point.start, point.sequence, point.entry, "fall",
                                                    2, point.slews, point.search.far, LOAD_FF, "late", step)
    far_plot = runner.run([far_job])[0][0]
    passed, delay = constraints.judge(far_plot, point.sequence, far_line, 0.55, what)
    assert passed
    deadline = (delay, constraints.settling_tail(far_plot, point.sequence, far_line, 0.55))
    job, line, what = constraints.point_job(point.context, point.start, point.sequence, point.entry, "fall", 2,
                                            point.slews, 52.7, LOAD_FF, "late", step, deadline)
    assert constraints.judge(runner.run([job])[0][0], point.sequence, line, 0.55, what) == (False, None)
