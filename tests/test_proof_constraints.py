from pathlib import Path

import pytest

from margin_atlas import AtlasError, constraints, proof_constraints

CASES = Path(__file__).parent / "cases"


class Cell:
    name = "FAKE"
    inputs = ["CLK", "D", "RESETN"]

    def output_ports(self):
        return ["QN"]


SETUP_RISE = {"state": "CLK=0 D=0 RESETN=1 QN=1", "edges": "D=R@-t CLK=R@0", "expect": "QN=F after CLK=R"}
SETUP_FALL = {"state": "CLK=0 D=1 RESETN=1 QN=0", "edges": "D=F@-t CLK=R@0", "expect": "QN=R after CLK=R"}
PULSE_HIGH = {"state": "CLK=0 D=1 RESETN=1 QN=1", "edges": "CLK=R@0 CLK=F@t", "expect": "QN=F after CLK=R"}
PULSE_LOW = {"state": "CLK=0 D=0 RESETN=1 QN=0", "edges": "CLK=R@0 CLK=F@t", "expect": "QN=R after CLK=R"}

SETUP = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "rise": SETUP_RISE, "fall": SETUP_FALL}
PULSE = {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "rise": [PULSE_HIGH, PULSE_LOW]}

# reachable states; the first matches no side
STATES = [
    {"CLK": 1, "D": 0, "RESETN": 1, "QN": 1, "9": 0},
    {"CLK": 0, "D": 0, "RESETN": 1, "QN": 0, "9": 1},
    {"CLK": 0, "D": 1, "RESETN": 1, "QN": 1, "9": 0},
    {"CLK": 0, "D": 0, "RESETN": 1, "QN": 1, "9": 0},
    {"CLK": 0, "D": 1, "RESETN": 1, "QN": 0, "9": 1},
]


class Context:
    cell = Cell()
    description = {"constraint": [SETUP, PULSE]}


def setup_table(**change):
    table = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
             "index_1": [5, 40, 320], "index_2": [5, 20, 80, 320],
             "rise_constraint": [[1, 2, 4, 8], [3, 7, 12, 20], [10, 18, 30, 50]],
             "fall_constraint": [[-2, -1, 0, 3], [-5, -3, 1, 6], [-9, -4, 2, 11]]}
    table.update(change)
    return {k: v for k, v in table.items() if v is not None}


PULSE_TABLE = {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
               "index_1": [5, 40, 160, 320], "rise_constraint": [30, 34, 45, 70]}


def whole(tables, states=STATES, left_out=()):
    return proof_constraints.whole_checks(Context, None, tables, "liberty", states, left_out)


def test_brackets_sit_on_the_diagonal_middles_and_the_two_off_diagonal_corner_cells():
    checks = whole([setup_table(), PULSE_TABLE])
    found = [(c["entry"]["timing_type"], c["edge"], c["slews"], c["value"]) for c in checks]
    # a middle value is the mean of its interval's corners
    assert found == [
        ("setup_rising", "rise", (22.5, 12.5), pytest.approx((1 + 2 + 3 + 7) / 4)),
        ("setup_rising", "rise", (180.0, 50.0), pytest.approx((7 + 12 + 18 + 30) / 4)),
        ("setup_rising", "rise", (180.0, 200.0), pytest.approx((12 + 20 + 30 + 50) / 4)),
        ("setup_rising", "rise", (22.5, 200.0), pytest.approx((4 + 8 + 12 + 20) / 4)),
        ("setup_rising", "rise", (180.0, 12.5), pytest.approx((3 + 7 + 10 + 18) / 4)),
        ("setup_rising", "fall", (22.5, 12.5), pytest.approx((-2 - 1 - 5 - 3) / 4)),
        ("setup_rising", "fall", (180.0, 50.0), pytest.approx((-3 + 1 - 4 + 2) / 4)),
        ("setup_rising", "fall", (180.0, 200.0), pytest.approx((1 + 6 + 2 + 11) / 4)),
        ("setup_rising", "fall", (22.5, 200.0), pytest.approx((0 + 3 + 1 + 6) / 4)),
        ("setup_rising", "fall", (180.0, 12.5), pytest.approx((-5 - 3 - 9 - 4) / 4)),
        ("min_pulse_width", "rise", (22.5, None), pytest.approx(32.0)),
        ("min_pulse_width", "rise", (100.0, None), pytest.approx(39.5)),
        ("min_pulse_width", "rise", (240.0, None), pytest.approx(57.5)),
    ]
    assert all(c["source"] == "liberty" for c in checks)
    # 5% of 57.5 ps is the only bound over 2 ps
    assert [c["bound"] for c in checks] == [2.0] * 12 + [pytest.approx(2.875)]


def test_the_point_lists_of_a_small_liberty_whose_corners_all_differ():
    path = CASES / "proof_points.lib"
    tables = {t["timing_type"]: t for t in proof_constraints.liberty_constraints(path, "POINTS")}
    four = tables["setup_rising"]
    assert proof_constraints.whole_points(four["index_1"], four["index_2"]) == [
        (12.5, 7.5), (60.0, 30.0), (240.0, 120.0), (12.5, 120.0), (240.0, 7.5)]
    one = tables["hold_rising"]
    assert proof_constraints.whole_points(one["index_1"], one["index_2"]) == [(22.5, 22.5)]
    pulse = tables["min_pulse_width"]
    assert proof_constraints.whole_points(pulse["index_1"]) == [(22.5, None), (100.0, None), (240.0, None)]
    # the off-diagonal corner cell at 12.5 / 120 ps reads the entries of its own four corners
    value = proof_constraints.interpolate(four["rise_constraint"], four["index_1"], four["index_2"], 12.5, 120.0)
    assert value == pytest.approx((13.0 + 17.0 + 23.0 + 29.0) / 4)


def test_each_side_carries_its_own_sequence_and_matching_state():
    checks = whole([setup_table(), PULSE_TABLE])
    sides = [[(side, sequence.levels, sequence.edges, state) for side, sequence, state in c["sides"]]
             for c in (checks[0], checks[5], checks[-1])]
    assert sides == [
        [(0, {"CLK": 0, "D": 0, "RESETN": 1, "QN": 1}, (("D", "R", -1), ("CLK", "R", 0)), STATES[3])],
        [(0, {"CLK": 0, "D": 1, "RESETN": 1, "QN": 0}, (("D", "F", -1), ("CLK", "R", 0)), STATES[4])],
        [(0, {"CLK": 0, "D": 1, "RESETN": 1, "QN": 1}, (("CLK", "R", 0), ("CLK", "F", 1)), STATES[2]),
         (1, {"CLK": 0, "D": 0, "RESETN": 1, "QN": 0}, (("CLK", "R", 0), ("CLK", "F", 1)), STATES[1])],
    ]


@pytest.mark.parametrize("states, message", [
    (STATES[:3] + STATES[4:], "no reachable state has"),
    (STATES + [dict(STATES[3], **{"9": 1})], "2 reachable states have"),
])
def test_a_side_state_that_none_or_two_states_match_fails(states, message):
    with pytest.raises(AtlasError, match=message):
        whole([setup_table()], states)


def test_a_missing_table_fails_unless_it_stands_as_a_miss():
    table = setup_table(fall_constraint=None)
    with pytest.raises(AtlasError, match="setup_rising D has no fall_constraint table"):
        whole([table])
    checks = whole([table], left_out={("setup_rising", "D", "fall")})
    assert [c["edge"] for c in checks] == ["rise"] * 5


@pytest.mark.parametrize("change, message", [
    ({"rise_constraint": [[1, 2, 4, 8], [3, 7, 12, 20]]}, "values on indexes of 3 by 4"),
    ({"index_2": [5, 80, 20, 320]}, "two or more rising values"),
    ({"index_1": [5]}, "two or more rising values"),
    ({"timing_type": "hold_rising"}, "0 described constraints match hold_rising"),
    ({"rise_constraint": [[1, 2, 4, 8], [3, 7, 12], [5, 9, 14, 24]]}, "ragged"),
    ({"rise_constraint": [[1, 2, 4, 8], [3, 7, "x", 20], [5, 9, 14, 24]]}, "not a table of numbers"),
])
def test_a_garbled_table_fails(change, message):
    with pytest.raises(AtlasError, match=message):
        whole([setup_table(**change)])


# points searched in full

class NamedContext(Context):
    class corner:
        name = "tt_0p70v_25c"


def row(**change):
    found = {"corner": "tt_0p70v_25c", "cell": "FAKE", "timing_type": "setup_rising", "pin": "D",
             "edge": "fall", "slews": [240, 200]}
    found.update(change)
    return found


def test_a_named_point_is_read_off_the_table_in_the_last_interval_of_both_axes():
    found = proof_constraints.named_checks(NamedContext, None, [setup_table(), PULSE_TABLE], STATES,
                                           [row(), row(corner="tt_0p55v_25c"), row(cell="OTHER")])
    # only the row of this cell and corner
    assert len(found) == 1
    check = found[0]
    # the last interval of both axes: corners 1, 2 (at 80 ps) and 6, 11 (at 320 ps) of the fall table
    u, w = (240 - 40) / 280, (200 - 80) / 240
    expected = (1 - u) * (1 - w) * 1 + u * (1 - w) * 2 + (1 - u) * w * 6 + u * w * 11
    assert check["slews"] == (240, 200) and check["value"] == pytest.approx(expected)
    assert check["bound"] == 2.0 and check["edge"] == "fall"
    assert [side for side, _, _ in check["sides"]] == [0]


def test_a_named_pulse_width_takes_one_transition():
    found = proof_constraints.named_checks(
        NamedContext, None, [PULSE_TABLE], STATES,
        [row(timing_type="min_pulse_width", pin="CLK", edge="rise", slews=[100])])
    assert found[0]["slews"] == (100, None) and found[0]["value"] == pytest.approx(34 + 11 * 60 / 120)
    with pytest.raises(AtlasError, match="one transition for a pulse width"):
        proof_constraints.named_checks(NamedContext, None, [PULSE_TABLE], STATES,
                                       [row(timing_type="min_pulse_width", pin="CLK", edge="rise")])


@pytest.mark.parametrize("change, message", [
    ({"timing_type": "hold_rising"}, "holds no such table"),
    ({"edge": "rise", "slews": [400, 200]}, "outside the table"),
])
def test_a_named_point_off_the_library_fails(change, message):
    table = setup_table(rise_constraint=None) if change.get("edge") != "rise" else setup_table()
    with pytest.raises(AtlasError, match=message):
        proof_constraints.named_checks(NamedContext, None, [table], STATES, [row(**change)])


# the rounds of the bracket runs

class Recorder:
    """A runner that hands each job's name back as its plot, and keeps every batch."""

    def __init__(self):
        self.batches = []

    def run(self, jobs, label):
        self.batches.append((label, [job.name for job in jobs]))
        return [[job.name] for job in jobs]


class Bench:
    vdd = 0.7
    cell = Cell()
    corner = NamedContext.corner


def stand_in_runs(monkeypatch, passes):
    """Trials on a stand-in runner: each job's name carries its side state, start ('c' for
    the clocked one, 'd' for the operating point) and offset, and passes(side, start,
    offset) judges it."""
    from margin_atlas.jobs import Job

    monkeypatch.setattr(proof_constraints, "start_for", lambda check, state, name: name[0])
    monkeypatch.setattr(constraints, "far_offset", lambda *args: 100.0)

    def point_job(context, start, sequence, entry, edge, side, slews, offset, load, tag, step, deadline=None):
        return Job(f"{side}{start}@{offset:g}{'' if deadline is None else ' short'}", ""), None, "here"

    def judge(plot, sequence, line, vdd, what):
        pair, offset = plot.split(" ")[0].split("@")
        passed = passes(int(pair[:-1]), pair[-1], float(offset))
        return passed, 30.0 if passed else None

    monkeypatch.setattr(constraints, "point_job", point_job)
    monkeypatch.setattr(constraints, "judge", judge)
    monkeypatch.setattr(constraints, "settling_tail", lambda *args: 5.0)


def bracket_check(entry=None, slews=(40.0, 40.0), value=10.0, bound=2.0, sides=3, starts=("clocked", "dc")):
    entry = entry or SETUP
    return {"source": "liberty", "context": Bench(), "mapping": None, "entry": entry, "edge": "rise",
            "slews": slews, "value": value, "bound": bound, "sides": [(side, None, None) for side in range(sides)],
            "starts": list(starts), "floor": constraints.least_width(entry, slews)}


def bracket_run(monkeypatch, fails_below, starts=("clocked", "dc"), check=None):
    """One check of three side states, value 10 ps and bound 2 ps, on a stand-in runner:
    every side works at the far offset and above the value from both starts, and the
    (side, start) pairs in fails_below fail below it."""
    stand_in_runs(monkeypatch, lambda side, start, offset: not (offset < 10.0 and (side, start) in fails_below))
    runner = Recorder()
    broken = proof_constraints.run_brackets([check or bracket_check(starts=starts)], runner, 0.72, 1.0)
    return broken, runner.batches


def test_the_side_states_run_below_the_value_only_until_one_fails(monkeypatch):
    broken, batches = bracket_run(monkeypatch, fails_below={(1, "c")})
    assert broken == 0
    assert batches == [
        ("constraint brackets, far runs", ["0c@100", "1c@100", "2c@100", "0d@100", "1d@100", "2d@100"]),
        # the runs after the far ones stop where the far run's delay and tail say
        ("constraint brackets, round 1", ["0c@12 short", "0c@8 short", "1c@12 short", "2c@12 short",
                                          "0d@12 short", "1d@12 short", "2d@12 short"]),
        ("constraint brackets, round 2", ["1c@8 short"])]


def test_a_bracket_that_fails_below_in_no_side_runs_every_side_and_start_and_breaks(monkeypatch):
    broken, batches = bracket_run(monkeypatch, fails_below=set())
    assert broken == 1
    assert [names for _, names in batches[2:]] == [["1c@8 short"], ["2c@8 short"], ["0d@8 short"], ["1d@8 short"],
                                                   ["2d@8 short"]]
    broken, batches = bracket_run(monkeypatch, fails_below={(0, "c"), (2, "d")})
    assert broken == 0 and len(batches) == 2


def test_a_failure_below_from_the_second_start_alone_holds_the_bracket(monkeypatch):
    # DFFHQNx2 D setup rise at tt_0p55v_25c is set by the DC start: the clocked start works below it
    broken, batches = bracket_run(monkeypatch, fails_below={(2, "d")})
    assert broken == 0 and batches[-1][1] == ["2d@8 short"]


def test_the_recorded_start_runs_below_first(monkeypatch):
    broken, batches = bracket_run(monkeypatch, fails_below={(0, "d")}, starts=("dc", "clocked"))
    assert broken == 0 and len(batches) == 2
    assert batches[1][1][:2] == ["0d@12 short", "0d@8 short"]


@pytest.mark.parametrize("failing", [(0, "c"), (2, "d")])
def test_a_side_or_start_that_fails_above_breaks_the_bracket(monkeypatch, failing):
    stand_in_runs(monkeypatch, lambda side, start, offset: offset >= 100.0 or
                  ((side, start) != failing and offset >= 10.0))
    broken = proof_constraints.run_brackets([bracket_check()], Recorder(), 0.72, 1.0)
    assert broken == 1


def test_a_start_that_fails_at_the_far_offset_is_an_error(monkeypatch):
    stand_in_runs(monkeypatch, lambda side, start, offset: start == "c")
    with pytest.raises(AtlasError, match="setup_rising D rise fails at the far offset"):
        proof_constraints.run_brackets([bracket_check()], Recorder(), 0.72, 1.0)


def test_a_pulse_point_whose_lower_trial_falls_under_half_the_ramp_is_checked_above_alone(monkeypatch):
    """The ICGx1 CLK low pulse at tt_0p70v_125c, 180 ps: half the ramp is 112.5 ps."""
    stand_in_runs(monkeypatch, lambda side, start, offset: offset >= 114.0)
    monkeypatch.setattr(constraints, "far_offset", lambda *args: 1000.0)
    # a value of 114 ps and bound 5.7 ps: the lower trial at 108.3 ps falls under 112.5 ps
    check = bracket_check(entry=PULSE, slews=(180.0, None), value=114.0, bound=5.7, sides=1)
    assert proof_constraints.upper_only(check)
    runner = Recorder()
    assert proof_constraints.run_brackets([check], runner, 0.72, 1.0) == 0
    assert [name for _, names in runner.batches for name in names if "@108.3" in name] == []
    # just past it, the lower trial at 112.6 ps runs and must fail
    check = bracket_check(entry=PULSE, slews=(180.0, None), value=118.3, bound=5.7, sides=1)
    assert not proof_constraints.upper_only(check)
    runner = Recorder()
    assert proof_constraints.run_brackets([check], runner, 0.72, 1.0) == 0
    assert "0c@112.6 short" in runner.batches[1][1]
    # above alone, a failure above still breaks it
    stand_in_runs(monkeypatch, lambda side, start, offset: offset >= 120.0)
    monkeypatch.setattr(constraints, "far_offset", lambda *args: 1000.0)
    check = bracket_check(entry=PULSE, slews=(180.0, None), value=114.0, bound=5.7, sides=1)
    assert proof_constraints.run_brackets([check], Recorder(), 0.72, 1.0) == 1


def test_the_bracket_rule_asks_for_a_run_on_each_side():
    assert proof_constraints.bracket_rule([True], [False]) and not proof_constraints.bracket_rule([True], [True])
    assert proof_constraints.bracket_rule([True], [], upper_alone=True)
    with pytest.raises(AtlasError, match="no run below"):
        proof_constraints.bracket_rule([True], [])
    with pytest.raises(AtlasError, match="no run above"):
        proof_constraints.bracket_rule([], [False])


@pytest.mark.parametrize("records, first", [
    (None, None),
    ([{"timing_type": "setup_rising", "pin": "D", "related_pin": "CLK", "index_1": [5, 40, 320],
       "index_2": [5, 20, 80, 320],
       "rise_start": [["dc", "dc", "clocked", "clocked"], ["dc", "clocked", "clocked", "clocked"],
                      ["dc", "dc", "dc", "clocked"]]}], ["dc", "clocked", "clocked", "clocked", "dc"]),
])
def test_the_start_recorded_around_a_point_goes_first(records, first):
    checks = proof_constraints.whole_checks(Context, None, [setup_table(fall_constraint=None)], "liberty", STATES,
                                            {("setup_rising", "D", "fall")}, records)
    # at (22.5, 12.5) three of four corners are dc; at (180, 50) two and two, a tie the clocked start takes
    assert [c["starts"][0] for c in checks] == (first or ["clocked"] * 5)


# points searched in full from the table value

def searched(monkeypatch, boundaries, value=10.0):
    """One check whose side states and starts pass from their own boundary up, on a
    stand-in runner; boundaries[(side, start)]."""
    stand_in_runs(monkeypatch, lambda side, start, offset: offset >= boundaries[(side, start)])
    sides = 1 + max(side for side, _ in boundaries)
    check = bracket_check(value=value, sides=sides)
    return proof_constraints.run_full_searches([check], Recorder(), 0.72, 1.0)[0]


def both(first, second):
    return {(0, "c"): first[0], (1, "c"): first[1], (0, "d"): second[0], (1, "d"): second[1]}


@pytest.mark.parametrize("boundaries", [both((9.3, 11.2), (8.0, 8.5)), both((11.2, 9.3), (8.0, 8.5)),
                                        both((8.0, 8.5), (9.3, 11.2)), both((8.0, 8.5), (11.2, 9.3))])
def test_a_search_keeps_the_greatest_side_state_and_start_in_either_order(monkeypatch, boundaries):
    check = searched(monkeypatch, boundaries)
    # the search ends on a pass within 0.5 ps above the boundary of the later side state and start
    assert 11.2 <= check["searched"] <= 11.7
    assert check["set_by"] == ("clocked" if max(boundaries[(0, "c")], boundaries[(1, "c")]) > 11 else "dc")
    assert check["ratio"] == pytest.approx((check["searched"] - 10.0) / 2.0)
    assert not check["broken"]


def test_the_bracket_is_read_off_the_first_round_of_the_searches(monkeypatch):
    # just past the upper end: a side state that fails at the value plus the bound from one start
    check = searched(monkeypatch, both((9.0, 8.0), (8.0, 12.01)))
    assert check["broken"] and check["ratio"] > 1.0
    # just past the lower end: no side state fails at the value less the bound from either start
    check = searched(monkeypatch, both((7.99, 7.5), (7.5, 7.99)))
    assert check["broken"] and 7.99 <= check["searched"] <= 8.0
    # just inside both ends: one failure below, from the second start
    check = searched(monkeypatch, both((7.5, 7.9), (8.01, 12.0)))
    assert not check["broken"] and check["ratio"] <= 1.0 and check["set_by"] == "dc"


def test_the_short_list_holds_a_point_of_every_cell_at_every_corner_and_a_pin_of_every_cell(project):
    for corner in project.corners:
        for cell in project.cells:
            rows = [r for r in project.proof_searched if (r["corner"], r["cell"]) == (corner.name, cell)]
            assert rows, f"[[proof.searched]] names no point of {cell} at {corner.name}"
    assert set(project.proof_margin_pins) == set(project.cells)


def test_the_short_list_point_agrees_with_the_whole_proof_at_the_same_point(project, kit, tmp_path, monkeypatch,
                                                                             capsys):
    """A second simulation of one committed table: the CI bench's search of DLLx1's D hold
    rise at 240 / 22.5 ps, on the kit's cell cut as the flow cuts it, against the row of the
    whole proof in reports/tt_0p70v_25c/constraint_proof.md."""
    from margin_atlas import digests

    corner = project.corner("tt_0p70v_25c")
    columns = ("cell", "timing_type", "pin", "edge", "transitions (ps)", "table (ps)", "clocked (ps)", "DC (ps)",
               "searched (ps)", "bound (ps)", "ratio", "bracket")
    report = Path(__file__).resolve().parent.parent / "reports" / corner.name / "constraint_proof.md"
    rows = [row for _, row in digests.table_rows(report, columns)
            if (row["cell"], row["timing_type"], row["pin"], row["edge"], row["transitions (ps)"])
            == ("DLLx1_ASAP7_75t_R", "hold_rising", "D", "rise", "240 / 22.5")]
    assert len(rows) == 1
    from margin_atlas import kit as kitlib

    cells = tmp_path / "cells.spice"
    cells.write_text(kitlib.cut_cell(kit.netlist, "DLLx1_ASAP7_75t_R"))
    for name, value in (("SIGNOFF_CORNER", corner.name), ("SIGNOFF_VDD", f"{corner.vdd:g}"),
                        ("SIGNOFF_HEADER", str(kit.model_card(corner.process))),
                        ("SIGNOFF_NETLIST", str(cells)), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    proof_constraints.prove("DLLx1_ASAP7_75t_R", tmp_path / "build", "liberty", "margin_atlas_rvt", 2)
    captured = capsys.readouterr()
    found = [line for line in captured.err.splitlines() if "hold_rising D rise at 240/22.5 ps: searched" in line]
    assert len(found) == 1, captured.err
    searched = float(found[0].split("searched ")[1].split(" ps")[0])
    table = float(found[0].split("table ")[1].split(" ps")[0])
    assert table == pytest.approx(float(rows[0]["table (ps)"]), abs=0.005)
    # both end on a pass no more than the 0.5 ps resolution above a fail
    assert searched == pytest.approx(float(rows[0]["searched (ps)"]), abs=0.5)
    assert "broken = 0" in captured.out
