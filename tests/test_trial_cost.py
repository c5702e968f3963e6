"""The cost of one trial: its step per deck kind, its stop time, and the fixed run counts of CI."""

import copy
from pathlib import Path

import numpy as np
import pytest

from margin_atlas import AtlasError, config, constraints, steprule
from margin_atlas.clocked import Start
from margin_atlas.jobs import Job, Runner
from margin_atlas.timing import slowness

from test_constraints import SETUP, VDD, Cell, Plot

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PS = 1e-12


def sequence(**change):
    return constraints.parse_sequence(dict(SETUP, **change), Cell(), "here")


# the stop time

def full_window(last_ps, vdd=VDD, load_ff=0.72):
    return last_ps + 2.0 * slowness(vdd) * (100.0 + 20.0 * load_ff)


def test_a_far_run_shortens_the_stop_to_its_delay_and_tail():
    # 100 ps + 1.1 x 30 ps + 2 x 5 ps, against a full window of 100 + 2 x 114.4 ps
    assert constraints.stop_ps(VDD, 0.72, 100.0, sequence(), (30.0, 5.0)) == pytest.approx(143.0)
    assert constraints.stop_ps(VDD, 0.72, 100.0, sequence()) == pytest.approx(328.8)
    # the window never grows past the full one: 1.1 x 180 + 2 x 10 = 218 is just past 228.8 - 100 - 10.8
    assert constraints.stop_ps(VDD, 0.72, 100.0, sequence(), (190.0, 10.0)) == pytest.approx(328.8)
    assert constraints.stop_ps(VDD, 0.72, 100.0, sequence(), (188.0, 10.0)) == pytest.approx(326.8)


def test_a_held_level_keeps_the_full_window():
    held = sequence(expect="QN=1")
    assert constraints.stop_ps(VDD, 0.72, 100.0, held, (30.0, 5.0)) == pytest.approx(full_window(100.0))


def test_the_timeline_takes_the_deadline():
    class Context:
        vdd = VDD

        class cell:
            inputs = ["CLK", "D", "RESETN"]

    entry = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"}
    start = Start("saved", (), (("CLK", 0), ("D", 0), ("RESETN", 1)), (), 0.0)
    full = constraints.timeline(Context, sequence(), entry, (40.0, 8.0), 30.0, 0.72, start)
    short = constraints.timeline(Context, sequence(), entry, (40.0, 8.0), 30.0, 0.72, start, (20.0, 4.0))
    last = full.marks[("CLK", "R")] + 5.0
    assert full.stop_ps == pytest.approx(full_window(last))
    assert short.stop_ps == pytest.approx(last + 22.0 + 8.0)


def test_the_settling_tail_is_from_the_crossing_to_within_ten_percent():
    # a straight fall from 0.7 V over 40 ps through 0.35 V at 100 ps: 0.07 V is reached at 116 ps
    t = np.linspace(0.0, 300.0, 3001) * PS
    v = np.clip(VDD * (1.0 - (t / PS - 80.0) / 40.0), 0.0, VDD)
    line = constraints.Timeline([], {("CLK", "R"): 50.0}, 300.0, 1.0)
    tail = constraints.settling_tail(Plot(t, {"v(QN)": v}), sequence(), line, VDD)
    assert tail == pytest.approx(16.0, abs=0.15)
    never = Plot(t, {"v(QN)": np.full_like(t, VDD)})
    with pytest.raises(AtlasError, match="never crosses"):
        constraints.settling_tail(never, sequence(), line, VDD)
    hanging = Plot(t, {"v(QN)": np.clip(v, 0.2, VDD)})
    with pytest.raises(AtlasError, match="does not settle"):
        constraints.settling_tail(hanging, sequence(), line, VDD)


def test_a_trial_that_settles_late_fails_in_the_short_window():
    """The far run crossed 30 ps after CLK and settled 5 ps later, so the trial stops at the
    end of its last edge + 43 ps. An output that crosses later than 1.1 x 30 ps fails, seen or not,
    and one that crosses in time but is still on its way to the rail at the stop fails too."""
    mark = 50.0
    stop = constraints.stop_ps(VDD, 0.72, mark, sequence(), (30.0, 5.0))
    assert stop == pytest.approx(mark + 43.0)
    line = constraints.Timeline([], {("CLK", "R"): mark, ("D", "R"): 20.0}, stop, 1.0)
    t = np.linspace(0.0, stop, int(stop * 10) + 1) * PS

    def edge(cross, length):
        return Plot(t, {"v(QN)": np.clip(VDD * (0.5 - (t / PS - cross) / length), 0.0, VDD)})

    search = constraints.Search("key", 200.0, pulse=False)
    search.reference, search.passing = 30.0, 200.0
    # crossing 34 ps after CLK, inside the window: its delay fails the 10% rule
    passed, delay = constraints.judge(edge(mark + 34.0, 6.0), sequence(), line, VDD, "here")
    assert passed and delay == pytest.approx(34.0, abs=0.1)
    search.record({5.0: (passed, delay)}, "here")
    assert search.failing == 5.0
    # crossing after the stop: never seen, so it fails
    assert constraints.judge(edge(mark + 45.0, 6.0), sequence(), line, VDD, "here") == (False, None)
    # crossing in time (31 ps) but slow: still 0.1 V above its rail at the stop, so it fails
    assert not constraints.judge(edge(mark + 31.0, 40.0), sequence(), line, VDD, "here")[0]
    # the same crossing with its usual edge has settled and passes
    assert constraints.judge(edge(mark + 31.0, 6.0), sequence(), line, VDD, "here")[0]


def test_only_a_trial_whose_reference_edge_ends_last_takes_the_deadline():
    class Context:
        vdd = VDD

        class cell:
            inputs = ["CLK", "D", "RESETN"]

    start = Start("saved", (), (("CLK", 0), ("D", 0), ("RESETN", 1)), (), 0.0)
    setup = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"}
    # a setup with the data 30 ps before the clock: CLK ends last and the stop is short
    short = constraints.timeline(Context, sequence(), setup, (40.0, 8.0), 30.0, 0.72, start, (20.0, 4.0))
    assert short.stop_ps == pytest.approx(short.marks[("CLK", "R")] + 5.0 + 30.0)
    # the data 2 ps after the clock: D ends last, so the full window
    late = constraints.timeline(Context, sequence(), setup, (40.0, 8.0), -2.0, 0.72, start, (20.0, 4.0))
    assert late.stop_ps == pytest.approx(full_window(late.marks[("D", "R")] + 25.0))
    # a hold and a pulse width: an edge follows the reference edge, so the full window
    hold = sequence(edges="CLK=R@0 D=R@t")
    line = constraints.timeline(Context, hold, dict(setup, timing_type="hold_rising"), (40.0, 8.0), 30.0, 0.72,
                                start, (20.0, 4.0))
    assert line.stop_ps == pytest.approx(full_window(line.marks[("D", "R")] + 25.0))
    pulse = constraints.parse_sequence({"state": "CLK=0 D=0 RESETN=1 QN=1", "edges": "CLK=R@0 CLK=F@t",
                                        "expect": "QN=F after CLK=R"}, Cell(), "here")
    entry = {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width"}
    line = constraints.timeline(Context, pulse, entry, (8.0, None), 50.0, 0.72, start, (20.0, 4.0))
    assert line.stop_ps == pytest.approx(full_window(line.marks[("CLK", "F")] + 5.0))


def test_a_search_keeps_its_deadline_only_once_the_far_run_and_its_tail_are_known():
    search = constraints.Search("key", 200.0, pulse=False)
    assert search.deadline is None
    search.reference = 30.0
    assert search.deadline is None
    search.tail = 5.0
    assert search.deadline == (30.0, 5.0)


# the step of each kind of deck

def test_each_timing_type_has_its_kind_of_deck():
    assert constraints.deck_kind("setup_rising") == "setup_hold"
    assert constraints.deck_kind("hold_falling") == "setup_hold"
    assert constraints.deck_kind("recovery_rising") == "recovery_removal"
    assert constraints.deck_kind("removal_rising") == "recovery_removal"
    assert constraints.deck_kind("min_pulse_width") == "pulse_width"
    with pytest.raises(AtlasError, match="no trial deck kind"):
        constraints.deck_kind("skew_rising")


@pytest.mark.parametrize("steps, message", [
    (None, "gives no step for setup_hold"),
    ({"bracket": 1.0}, "gives no step for setup_hold"),
    ({"setup_hold": 0}, "must be a positive, finite number"),
    ({"setup_hold": -1.0}, "must be a positive, finite number"),
    ({"setup_hold": "2"}, "must be a positive, finite number"),
    ({"setup_hold": True}, "must be a positive, finite number"),
    ({"setup_hold": float("inf")}, "setup_hold = inf must be a positive, finite number"),
    ({"setup_hold": float("nan")}, "setup_hold = nan must be a positive, finite number"),
])
def test_a_missing_or_garbled_step_fails(steps, message):
    defaults = {} if steps is None else {"trial_step_ps": steps}
    with pytest.raises(AtlasError, match=message):
        constraints.trial_step(defaults, "setup_hold")


@pytest.mark.parametrize("value", ["inf", "nan", "+inf"])
def test_an_infinite_step_is_refused_at_the_configuration_check(tmp_path, value):
    path = tmp_path / "margin_atlas.toml"
    text = (ROOT / "margin_atlas.toml").read_text()
    assert text.count("pulse_width = 1.0\n") == 1
    path.write_text(text.replace("pulse_width = 1.0\n", f"pulse_width = {value}\n"))
    with pytest.raises(AtlasError, match=r"\[timing.trial_step_ps\] pulse_width = (inf|nan) must be a positive, "
                                         r"finite number of ps"):
        config.load_project(ROOT, path)


def test_the_chosen_step_is_the_largest_within_a_quarter_of_the_resolution():
    limit = steprule.LIMIT_PS
    assert limit == pytest.approx(0.125)
    assert steprule.chosen_step({0.5: [0.01, 0.02], 1.0: [0.05, limit], 2.0: [limit + 0.001, 0.0]}) == 1.0
    # the worst point decides, in either order
    assert steprule.chosen_step({0.5: [0.0], 1.0: [0.2, 0.01]}) == 0.5
    assert steprule.chosen_step({0.5: [0.0], 1.0: [0.01, 0.2]}) == 0.5
    # a larger step that happens to pass behind one that fails is not taken
    assert steprule.chosen_step({0.5: [0.0], 1.0: [0.3], 2.0: [0.01]}) == 0.5
    # no step at all, or a point without a value
    assert steprule.chosen_step({0.5: [0.2]}) is None
    assert steprule.chosen_step({0.5: [0.01, None], 1.0: [0.01]}) is None


def test_the_step_rule_points_cover_every_kind_corner_and_both_transitions(project):
    steprule.check_points(project.step_rule, project)
    for kind in constraints.DECK_KINDS:
        rows = [r for r in project.step_rule if r["kind"] == kind]
        assert {r["corner"] for r in rows} == {c.name for c in project.corners}
        assert {min(r["slews"]) for r in rows} >= {5}
        assert max(max(r["slews"]) for r in rows) == 320
        if kind != "recovery_removal":
            assert {r["edge"] for r in rows} == {"rise", "fall"}


@pytest.mark.parametrize("change, message", [
    ({"kind": "glitch"}, "kind must be one of"),
    ({"kind": "pulse_width"}, "is not of kind pulse_width"),
    ({"cell": "NOKIT_CELL"}, "is not a built cell"),
    ({"corner": "nokit_0p70v"}, "unknown corner"),
    ({"edge": "up"}, "edge must be rise or fall"),
    ({"slews": [5]}, "two otherwise"),
    ({"stray": 1}, "needs exactly"),
])
def test_a_garbled_step_rule_point_fails(project, change, message):
    row = dict(project.step_rule[0], **change)
    with pytest.raises(AtlasError, match=message):
        steprule.check_points([row], project)
    with pytest.raises(AtlasError, match="no \\[\\[step_rule\\]\\] points"):
        steprule.check_points([], project)


# fixed run counts

def test_a_runner_starts_no_more_runs_than_its_limit(kit, tmp_path):
    deck = (CASES / "rc_lowpass.sp").read_text()
    jobs = [Job("rc", deck), Job("rc 2", deck.replace("1k", "2k"))]
    assert len(Runner(tmp_path / "a", kit.osdi, workers=1, limit=2).run(jobs)) == 2
    with pytest.raises(AtlasError, match="past this part's configured limit of 1 runs"):
        Runner(tmp_path / "b", kit.osdi, workers=1, limit=1).run(jobs)
    # runs taken from the cache are not ngspice runs
    assert len(Runner(tmp_path / "a", kit.osdi, workers=1, limit=1).run(jobs)) == 2
    for bad in (0, -1, 1.5, True, "3"):
        with pytest.raises(AtlasError, match="limit of ngspice runs"):
            Runner(tmp_path, kit.osdi, workers=1, limit=bad)


def test_a_ci_part_without_a_count_fails(project):
    broken = copy.deepcopy(project)
    broken.ci = {"runs": {"sample": 0, "margin_proof": {"X": {"tt": "many"}},
                          "constraint_proof": {"X": {"tt": True}}}}
    for part, cell, corner in (("sample", None, None), ("margin_proof", "X", "tt"),
                               ("constraint_proof", "X", "tt"), ("constraint_proof", "Y", "tt")):
        with pytest.raises(AtlasError, match="no count of ngspice runs"):
            broken.ci_runs(part, cell, corner)
    with pytest.raises(AtlasError, match=r"unknown CI part 'absent' \(known: sample\)"):
        broken.ci_runs("absent")
    with pytest.raises(AtlasError, match=r"unknown CI part 'sample' \(known: margin_proof, constraint_proof, thevenin_replay\)"):
        broken.ci_runs("sample", "X", "tt")
