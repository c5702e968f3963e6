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
    """Trials on a stand-in runner: each job's name carries its side state and offset, and
    passes(side, offset) judges it."""
    from margin_atlas.jobs import Job

    monkeypatch.setattr(proof_constraints, "pulse_start", lambda context, mapping, state: state)
    monkeypatch.setattr(constraints, "far_offset", lambda *args: 100.0)

    def point_job(context, start, sequence, entry, edge, side, slews, offset, load, tag, step, deadline=None):
        return Job(f"{side}@{offset:g}{'' if deadline is None else ' short'}", ""), None, "here"

    def judge(plot, sequence, line, vdd, what):
        side, offset = plot.split(" ")[0].split("@")
        passed = passes(int(side), float(offset))
        return passed, 30.0 if passed else None

    monkeypatch.setattr(constraints, "point_job", point_job)
    monkeypatch.setattr(constraints, "judge", judge)
    monkeypatch.setattr(constraints, "settling_tail", lambda *args: 5.0)


def bracket_run(monkeypatch, fails_below):
    """One check of three side states, value 10 ps and bound 2 ps, on a stand-in runner:
    every side works at the far offset and above the value, and the sides in fails_below
    fail below it."""
    stand_in_runs(monkeypatch, lambda side, offset: not (offset < 10.0 and side in fails_below))
    check = {"source": "liberty", "context": Bench(), "mapping": None, "entry": PULSE, "edge": "rise",
             "slews": (40.0, None), "value": 10.0, "bound": 2.0, "sides": [(side, None, None) for side in range(3)]}
    runner = Recorder()
    broken = proof_constraints.run_brackets([check], runner, 0.72, 1.0)
    return broken, runner.batches


def test_the_side_states_run_below_the_value_only_until_one_fails(monkeypatch):
    broken, batches = bracket_run(monkeypatch, fails_below={1})
    assert broken == 0
    assert batches == [
        ("constraint brackets, far runs", ["0@100", "1@100", "2@100"]),
        # the runs after the far ones stop where the far run's delay and tail say
        ("constraint brackets, round 1", ["0@12 short", "0@8 short", "1@12 short", "2@12 short"]),
        ("constraint brackets, round 2", ["1@8 short"])]


def test_a_bracket_that_fails_below_in_no_side_runs_every_side_and_breaks(monkeypatch):
    broken, batches = bracket_run(monkeypatch, fails_below=set())
    assert broken == 1
    assert [names for _, names in batches[2:]] == [["1@8 short"], ["2@8 short"]]
    broken, batches = bracket_run(monkeypatch, fails_below={0, 2})
    assert broken == 0 and len(batches) == 2


# points searched in full from the table value

def searched(monkeypatch, boundaries, value=10.0):
    """One check whose side states pass from their own boundary up, on a stand-in runner."""
    stand_in_runs(monkeypatch, lambda side, offset: offset >= boundaries[side])
    check = {"source": "liberty", "context": Bench(), "mapping": None, "entry": SETUP, "edge": "rise",
             "slews": (40.0, 40.0), "value": value, "bound": 2.0,
             "sides": [(side, None, None) for side in range(len(boundaries))]}
    return proof_constraints.run_full_searches([check], Recorder(), 0.72, 1.0)[0]


@pytest.mark.parametrize("boundaries", [(9.3, 11.2), (11.2, 9.3)])
def test_a_search_keeps_the_greatest_side_state_in_either_order(monkeypatch, boundaries):
    check = searched(monkeypatch, boundaries)
    # the search ends on a pass within 0.5 ps above the boundary of the later side state
    assert 11.2 <= check["searched"] <= 11.7
    assert check["ratio"] == pytest.approx((check["searched"] - 10.0) / 2.0)
    assert not check["broken"]


def test_the_bracket_is_read_off_the_first_round_of_the_searches(monkeypatch):
    # just past the upper end: a side state that fails at the value plus the bound
    check = searched(monkeypatch, (9.0, 12.01))
    assert check["broken"] and check["ratio"] > 1.0
    # just past the lower end: no side state fails at the value less the bound
    check = searched(monkeypatch, (7.99, 7.5))
    assert check["broken"] and 7.99 <= check["searched"] <= 8.0
    # just inside both ends
    check = searched(monkeypatch, (8.01, 12.0))
    assert not check["broken"] and check["ratio"] <= 1.0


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
    columns = ("cell", "timing_type", "pin", "edge", "transitions (ps)", "table (ps)", "searched (ps)", "bound (ps)",
               "ratio", "bracket")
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
