import pytest

from margin_atlas import AtlasError, proof_constraints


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


def test_brackets_sit_in_the_middle_of_every_interval_of_both_axes():
    checks = proof_constraints.bracket_points(Context, [setup_table(), PULSE_TABLE], "liberty", STATES)
    found = [(c["entry"]["timing_type"], c["edge"], c["slews"], c["value"]) for c in checks]
    # a middle value is the mean of its interval's corners
    assert found == [
        ("setup_rising", "rise", (22.5, 12.5), pytest.approx((1 + 2 + 3 + 7) / 4)),
        ("setup_rising", "rise", (180.0, 50.0), pytest.approx((7 + 12 + 18 + 30) / 4)),
        ("setup_rising", "rise", (180.0, 200.0), pytest.approx((12 + 20 + 30 + 50) / 4)),
        ("setup_rising", "fall", (22.5, 12.5), pytest.approx((-2 - 1 - 5 - 3) / 4)),
        ("setup_rising", "fall", (180.0, 50.0), pytest.approx((-3 + 1 - 4 + 2) / 4)),
        ("setup_rising", "fall", (180.0, 200.0), pytest.approx((1 + 6 + 2 + 11) / 4)),
        ("min_pulse_width", "rise", (22.5, None), pytest.approx(32.0)),
        ("min_pulse_width", "rise", (100.0, None), pytest.approx(39.5)),
        ("min_pulse_width", "rise", (240.0, None), pytest.approx(57.5)),
    ]
    assert all(c["source"] == "liberty" for c in checks)
    # 5% of 57.5 ps is the only bound over 2 ps
    assert [c["bound"] for c in checks] == [2.0] * 8 + [pytest.approx(2.875)]


def test_each_side_carries_its_own_sequence_and_matching_state():
    checks = proof_constraints.bracket_points(Context, [setup_table(), PULSE_TABLE], "liberty", STATES)
    sides = [[(side, sequence.levels, sequence.edges, state) for side, sequence, state in c["sides"]]
             for c in (checks[0], checks[3], checks[-1])]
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
        proof_constraints.bracket_points(Context, [setup_table()], "liberty", states)


def test_a_missing_table_fails_unless_it_stands_as_a_miss():
    table = setup_table(fall_constraint=None)
    with pytest.raises(AtlasError, match="setup_rising D has no fall_constraint table"):
        proof_constraints.bracket_points(Context, [table], "liberty", STATES)
    checks = proof_constraints.bracket_points(Context, [table], "liberty", STATES, {("setup_rising", "D", "fall")})
    assert [c["edge"] for c in checks] == ["rise"] * 3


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
        proof_constraints.bracket_points(Context, [setup_table(**change)], "liberty", STATES)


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
    found = proof_constraints.named_checks(NamedContext, [setup_table(), PULSE_TABLE], STATES,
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


def test_named_points_replace_the_first_and_last_bracket_points():
    checks = proof_constraints.bracket_points(Context, [setup_table()], "liberty", STATES)
    assert proof_constraints.chosen_checks(checks, []) == [checks[0], checks[-1]]
    named = proof_constraints.named_checks(NamedContext, [setup_table()], STATES, [row()])
    assert proof_constraints.chosen_checks(checks, named) == named


def test_a_named_pulse_width_takes_one_transition():
    found = proof_constraints.named_checks(
        NamedContext, [PULSE_TABLE], STATES,
        [row(timing_type="min_pulse_width", pin="CLK", edge="rise", slews=[100])])
    assert found[0]["slews"] == (100, None) and found[0]["value"] == pytest.approx(34 + 11 * 60 / 120)
    with pytest.raises(AtlasError, match="one transition for a pulse width"):
        proof_constraints.named_checks(NamedContext, [PULSE_TABLE], STATES,
                                       [row(timing_type="min_pulse_width", pin="CLK", edge="rise")])


@pytest.mark.parametrize("change, message", [
    ({"timing_type": "hold_rising"}, "holds no such table"),
    ({"edge": "rise", "slews": [400, 200]}, "outside the table"),
])
def test_a_named_point_off_the_library_fails(change, message):
    table = setup_table(rise_constraint=None) if change.get("edge") != "rise" else setup_table()
    with pytest.raises(AtlasError, match=message):
        proof_constraints.named_checks(NamedContext, [table], STATES, [row(**change)])


# the rounds of the bracket runs

class Recorder:
    """A runner that hands each job's name back as its plot, and keeps every batch."""

    def __init__(self):
        self.batches = []

    def run(self, jobs, label):
        self.batches.append((label, [job.name for job in jobs]))
        return [[job.name] for job in jobs]


def bracket_run(monkeypatch, fails_below):
    """One check of three side states, value 10 ps and bound 2 ps, on a stand-in runner:
    every side works at the far offset and above the value, and the sides in fails_below
    fail below it."""
    from margin_atlas import constraints
    from margin_atlas.jobs import Job

    monkeypatch.setattr(proof_constraints, "pulse_start", lambda context, mapping, state: state)
    monkeypatch.setattr(constraints, "far_offset", lambda *args: 100.0)

    def point_job(context, start, sequence, entry, edge, side, slews, offset, load, tag, step, deadline=None):
        return Job(f"{side}@{offset:g}{'' if deadline is None else ' short'}", ""), None, "here"

    def judge(plot, sequence, line, vdd, what):
        side, offset = plot.split(" ")[0].split("@")
        passed = not (float(offset) < 10.0 and int(side) in fails_below)
        return passed, 30.0 if passed else None

    monkeypatch.setattr(constraints, "point_job", point_job)
    monkeypatch.setattr(constraints, "judge", judge)
    monkeypatch.setattr(constraints, "settling_tail", lambda *args: 5.0)

    class Bench:
        vdd = 0.7
        cell = Cell()

    check = {"source": "liberty", "entry": PULSE, "edge": "rise", "slews": (40.0, None), "value": 10.0,
             "bound": 2.0, "sides": [(side, None, None) for side in range(3)]}
    runner = Recorder()
    broken = proof_constraints.run_brackets(Bench(), [check], runner, 0.72, None, 1.0)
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
