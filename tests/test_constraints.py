import dataclasses
import itertools
from pathlib import Path

import numpy as np
import pytest

from margin_atlas import AtlasError, constraints, proof_constraints
from margin_atlas.clocked import Start
from margin_atlas.constraints import Search

PS = 1e-12
VDD = 0.7
CASES = Path(__file__).parent / "cases"
STEPS = {kind: 1.0 for kind in constraints.DECK_KINDS}


class Cell:
    name = "FAKE"
    inputs = ["CLK", "D", "RESETN"]

    def output_ports(self):
        return ["QN"]


class Plot:
    def __init__(self, t, vectors):
        self.scale = t
        self.vectors = vectors

    def __getitem__(self, name):
        return self.vectors[name]


SETUP = {"state": "CLK=0 D=0 RESETN=1 QN=1", "edges": "D=R@-t CLK=R@0", "expect": "QN=F after CLK=R"}
SETUP_ENTRY = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"}
PULSE_ENTRY = {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width"}


# sequences

def test_a_setup_sequence_is_read():
    sequence = constraints.parse_sequence(SETUP, Cell(), "here")
    assert sequence.edges == (("D", "R", -1), ("CLK", "R", 0))
    assert (sequence.output, sequence.target, sequence.after) == ("QN", 0, ("CLK", "R"))
    held = constraints.parse_sequence(dict(SETUP, expect="QN=1"), Cell(), "here")
    assert held.holds_level and held.target == 1


@pytest.mark.parametrize("change, message", [
    ({"edges": "D=F@-t CLK=R@0"}, "starts from the level"),
    ({"edges": "X=R@-t CLK=R@0"}, "on an input"),
    ({"edges": "D=R@-2t CLK=R@0"}, "on an input"),
    ({"edges": "D=R@0 CLK=R@0"}, "no edge moves with t"),
    ({"expect": "QN=F after D=F"}, "not among the edges"),
    ({"expect": "QN=R after CLK=R"}, "starts at the level"),
    ({"expect": "Q=1"}, "not an output"),
    ({"expect": "QN falls"}, "must be"),
    ({"state": "CLK=0 D=0 QN=1"}, "leaves RESETN unset"),
])
def test_garbled_sequences_fail(change, message):
    with pytest.raises(AtlasError, match=message):
        constraints.parse_sequence(dict(SETUP, **change), Cell(), "here")


def test_a_sequence_needs_its_three_keys():
    with pytest.raises(AtlasError, match="exactly"):
        constraints.parse_sequence({"state": SETUP["state"], "edges": SETUP["edges"]}, Cell(), "here")


# waveforms

def test_a_wide_pulse_reaches_the_rail_and_a_narrow_one_is_a_triangle():
    wide = constraints.pin_waveform(0, [(10.0, 40.0, 1), (110.0, 40.0, -1)], VDD)
    assert max(v for _, v in wide) == pytest.approx(VDD)
    assert wide[-1][1] == pytest.approx(0.0)
    # 50% points 20 ps apart with 40 ps ramps: the pulse peaks at half the supply
    narrow = constraints.pin_waveform(0, [(10.0, 40.0, 1), (30.0, 40.0, -1)], VDD)
    assert max(v for _, v in narrow) == pytest.approx(0.5 * VDD)
    times = [t for t, _ in narrow]
    assert times == sorted(times)


def test_edges_are_placed_at_their_fifty_percent_points():
    class Context:
        vdd = VDD

        class cell:
            inputs = ["CLK", "D", "RESETN"]

    sequence = constraints.parse_sequence(SETUP, Cell(), "here")
    entry = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"}
    start = Start("saved", (), (("CLK", 0), ("D", 0), ("RESETN", 1)), (), 0.0)
    line = constraints.timeline(Context, sequence, entry, (40.0, 8.0), 30.0, 0.72, start)
    # D ramps over 50 ps, CLK over 10 ps; the D ramp starts at the quiet time
    assert line.marks[("D", "R")] == pytest.approx(constraints.QUIET_PS + 25.0)
    assert line.marks[("CLK", "R")] - line.marks[("D", "R")] == pytest.approx(30.0)
    assert line.stop_ps > line.marks[("CLK", "R")] + 5.0


@pytest.mark.parametrize("width", [150.0, 250.0, 399.0])
def test_a_pulse_narrower_than_its_ramps_is_their_sum(width):
    """A CLK high pulse at 320 ps transitions (400 ps ramps) in the deck: its 50% points lie
    the searched width apart and its top is flat at the width over the ramp length, clipped
    at no rail; under half the ramp it never reaches half the supply."""
    class Context:
        vdd = VDD

        class cell:
            name = "FAKE"
            inputs = ["CLK", "D", "RESETN"]

    high = {"state": "CLK=0 D=1 RESETN=1 QN=1", "edges": "CLK=R@0 CLK=F@t", "expect": "QN=F after CLK=R"}
    sequence = constraints.parse_sequence(high, Cell(), "here")
    start = Start("dc", (), (("CLK", 0), ("D", 1), ("RESETN", 1)), (), 0.0)
    line = constraints.timeline(Context, sequence, PULSE_ENTRY, (320.0, None), width, 0.72, start)
    clk = [source for source in line.sources if source.startswith("vCLK")][0]
    numbers = [float(v) for v in clk.split("pwl(")[1].rstrip(")").split()]
    t, v = np.array(numbers[0::2]) / PS, np.array(numbers[1::2])
    top = v.max()
    assert top == pytest.approx(VDD * width / 400.0, rel=1e-5)
    # the top is flat from the end of the rising ramp's overlap to the start of the falling one
    flat = t[np.isclose(v, top, rtol=1e-6)]
    assert flat.max() - flat.min() == pytest.approx(400.0 - width, rel=1e-5)
    dense = np.linspace(t[0], t[-1], 200001)
    wave = np.interp(dense, t, v)
    above = dense[wave >= 0.5 * VDD]
    if width < 200.0:
        assert len(above) == 0
        return
    assert above.min() == pytest.approx(line.marks[("CLK", "R")], abs=0.01)
    assert above.max() - above.min() == pytest.approx(width, abs=0.01)


def test_a_loading_sequence_in_the_deck_comes_before_the_trial():
    class Context:
        vdd = VDD

        class cell:
            name = "FAKE"
            inputs = ["CLK", "D", "RESETN"]

    sequence = constraints.parse_sequence(SETUP, Cell(), "here")
    entry = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"}
    # D high while CLK pulses, then D falls: the trial's state has D low
    ramps = (("CLK", ((100.0, 20.0, 1), (300.0, 20.0, -1))), ("D", ((500.0, 20.0, -1),)))
    start = Start("pulse", (), (("CLK", 0), ("D", 1), ("RESETN", 1)), ramps, 1000.0)
    line = constraints.timeline(Context, sequence, entry, (40.0, 8.0), 30.0, 0.72, start)
    assert line.begin_ps == 1000.0
    assert line.marks[("D", "R")] == pytest.approx(1000.0 + constraints.QUIET_PS + 25.0)
    clk = [s for s in line.sources if s.startswith("vCLK")][0]
    # the loading pulse, then the trial's edge, on one source
    assert clk.count(" 0.7") >= 3 and "1e-10 0" in clk
    # a start that leaves a pin at another level than the sequence needs is refused
    wrong = Start("pulse", (), (("CLK", 0), ("D", 1), ("RESETN", 1)), ramps[:1], 1000.0)
    with pytest.raises(AtlasError, match="leaves D at 1"):
        constraints.timeline(Context, sequence, entry, (40.0, 8.0), 30.0, 0.72, wrong)


# judging one run

def falling_output(delay_ps, mark_ps=50.0, stop_ps=400.0, end=0.0):
    t = np.linspace(0, stop_ps, 4001) * PS
    at = (mark_ps + delay_ps) * PS
    v = np.where(t < at - 5 * PS, VDD, np.where(t > at + 5 * PS, end, VDD / 2 - (t - at) / (10 * PS) * VDD))
    return Plot(t, {"v(QN)": np.clip(v, min(0.0, end), VDD)})


def line_for(mark_ps=50.0, stop_ps=400.0):
    return constraints.Timeline([], {("CLK", "R"): mark_ps, ("D", "R"): 20.0}, stop_ps, 1.0)


def test_an_output_edge_is_timed_from_its_reference_edge():
    sequence = constraints.parse_sequence(SETUP, Cell(), "here")
    passed, delay = constraints.judge(falling_output(23.0), sequence, line_for(), VDD, "here")
    assert passed and delay == pytest.approx(23.0, abs=0.05)


def test_an_output_that_does_not_settle_fails():
    sequence = constraints.parse_sequence(SETUP, Cell(), "here")
    passed, _ = constraints.judge(falling_output(23.0, end=0.2), sequence, line_for(), VDD, "here")
    assert not passed


def test_a_held_level_fails_when_the_output_crosses_half_the_supply():
    sequence = constraints.parse_sequence(dict(SETUP, expect="QN=1"), Cell(), "here")
    t = np.linspace(0, 400, 4001) * PS
    dip = VDD - 0.6 * VDD * np.exp(-(((t / PS) - 100.0) / 10.0) ** 2)
    assert not constraints.judge(Plot(t, {"v(QN)": dip}), sequence, line_for(), VDD, "here")[0]
    small = VDD - 0.4 * VDD * np.exp(-(((t / PS) - 100.0) / 10.0) ** 2)
    assert constraints.judge(Plot(t, {"v(QN)": small}), sequence, line_for(), VDD, "here") == (True, None)


def test_a_short_or_wrongly_started_run_is_an_error():
    sequence = constraints.parse_sequence(SETUP, Cell(), "here")
    with pytest.raises(AtlasError, match="ended"):
        constraints.judge(falling_output(23.0, stop_ps=300.0), sequence, line_for(), VDD, "here")
    low = falling_output(23.0)
    low.vectors["v(QN)"] = np.zeros_like(low.scale)
    with pytest.raises(AtlasError, match="starts at"):
        constraints.judge(low, sequence, line_for(), VDD, "here")


def test_a_run_with_a_loading_sequence_is_judged_from_where_the_trial_begins():
    sequence = constraints.parse_sequence(SETUP, Cell(), "here")
    # QN is low while the sequence loads it, rises at 200 ps and falls 23 ps after CLK at 550 ps
    plot = falling_output(23.0, mark_ps=550.0, stop_ps=900.0)
    plot.vectors["v(QN)"][plot.scale < 200 * PS] = 0.0
    line = constraints.Timeline([], {("CLK", "R"): 550.0, ("D", "R"): 520.0}, 900.0, 1.0, 500.0)
    passed, delay = constraints.judge(plot, sequence, line, VDD, "here")
    assert passed and delay == pytest.approx(23.0, abs=0.05)
    # judged from time zero, the same run starts at the wrong level
    with pytest.raises(AtlasError, match="starts at 0.0000 V"):
        constraints.judge(plot, sequence, dataclasses.replace(line, begin_ps=0.0), VDD, "here")
    # and a trial that begins before the loading sequence has set QN is refused as well
    with pytest.raises(AtlasError, match="starts at 0.0000 V"):
        constraints.judge(plot, sequence, dataclasses.replace(line, begin_ps=150.0), VDD, "here")


def test_a_short_run_names_its_end_and_stop_in_seconds():
    sequence = constraints.parse_sequence(SETUP, Cell(), "here")
    with pytest.raises(AtlasError, match=r"here: transient ended at 3e-10 s, before 4e-10 s$"):
        constraints.judge(falling_output(23.0, stop_ps=300.0), sequence, line_for(), VDD, "here")


# searches

def drive(search, limit_ps, reference=30.0, slope=0.0):
    """Run a search against a cell that works from limit_ps up, with a delay growing near it."""
    while not search.done:
        outcomes = {}
        for offset in search.probes():
            passed = offset >= limit_ps
            delay = reference + (slope / max(offset - limit_ps, 1e-3) if passed else 0.0)
            outcomes[offset] = (passed, delay if passed else None)
        search.record(outcomes, "here")
    return search.value


@pytest.mark.parametrize("limit", [-37.3, -0.2, 0.0, 12.34, 151.0])
def test_a_search_ends_within_its_resolution_above_the_limit(limit):
    search = Search("key", 200.0, pulse=False)
    search.start()
    value = drive(search, limit)
    assert limit <= value <= limit + constraints.RESOLUTION_PS


def test_a_search_started_from_a_neighbour_widens_both_ways():
    for limit in (-80.0, 3.0, 150.0):
        search = Search("key", 200.0, pulse=False)
        search.start(guess=10.0, spread=5.0)
        assert limit <= drive(search, limit) <= limit + constraints.RESOLUTION_PS


def test_a_delay_just_past_ten_percent_fails_and_just_under_passes():
    search = Search("key", 100.0, pulse=False)
    search.pending = [100.0, 20.0, 10.0]
    search.record({100.0: (True, 50.0), 20.0: (True, 54.9), 10.0: (True, 55.1)}, "here")
    assert (search.passing, search.failing) == (20.0, 10.0)


def test_a_search_that_never_fails_or_fails_at_the_far_offset_is_an_error():
    search = Search("key", 100.0, pulse=False)
    search.start()
    with pytest.raises(AtlasError, match="no failing offset"):
        drive(search, -1e9)
    search = Search("key", 100.0, pulse=False)
    search.start()
    with pytest.raises(AtlasError, match="far offset"):
        search.record({100.0: (False, None), -100.0: (False, None)}, "here")
    search = Search("key", 100.0, pulse=True)
    search.start()
    with pytest.raises(AtlasError, match="zero width"):
        search.record({100.0: (True, 10.0), 0.0: (True, 10.0)}, "here")


def test_a_pass_below_a_fail_is_an_error():
    search = Search("key", 100.0, pulse=False)
    search.start(guess=10.0, spread=5.0)
    with pytest.raises(AtlasError, match="not one edge"):
        search.record({100.0: (True, 20.0), 5.0: (True, 20.0), 15.0: (False, None)}, "here")


def test_each_side_state_is_planned_from_its_own_sequence_and_state():
    low = dict(SETUP, state="CLK=0 D=0 RESETN=0 QN=1")
    held = {"state": "CLK=0 D=1 RESETN=1 QN=0", "edges": "D=F@-t CLK=R@0", "expect": "QN=R after CLK=R"}

    class Context:
        vdd = VDD
        cell = Cell()
        description = {"constraint": [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                                       "rise": [SETUP, low], "fall": held}]}

    # the first state matches no side
    states = [{"CLK": 0, "D": 1, "RESETN": 1, "QN": 1, "9": 0}, {"CLK": 0, "D": 0, "RESETN": 0, "QN": 1, "9": 0},
              {"CLK": 0, "D": 0, "RESETN": 1, "QN": 1, "9": 0}, {"CLK": 0, "D": 1, "RESETN": 1, "QN": 0, "9": 1}]
    points = constraints.plan_points(Context, states, {"constraint_transition_ps": [5, 40], "constraint_load_ff": 0.72, "trial_step_ps": STEPS})
    # each point from the clocked start, and from the operating point after it
    assert [(p.edge, p.side, p.slews, p.start_name) for p in points] == [
        (edge, side, slews, start) for edge, side in (("rise", 0), ("rise", 1), ("fall", 0))
        for slews in ((5, 5), (5, 40), (40, 5), (40, 40)) for start in ("clocked", "dc")]
    assert all(dc.after is clocked and dc.tag == "second" and clocked.after is None and clocked.tag is None
               for clocked, dc in zip(points[0::2], points[1::2]))
    chosen = {(p.edge, p.side): (p.sequence.levels, p.state) for p in points}
    assert chosen == {("rise", 0): ({"CLK": 0, "D": 0, "RESETN": 1, "QN": 1}, states[2]),
                      ("rise", 1): ({"CLK": 0, "D": 0, "RESETN": 0, "QN": 1}, states[1]),
                      ("fall", 0): ({"CLK": 0, "D": 1, "RESETN": 1, "QN": 0}, states[3])}
    with pytest.raises(AtlasError, match="setup_rising D fall: no reachable state has"):
        constraints.plan_points(Context, states[:3], {"constraint_transition_ps": [5], "constraint_load_ff": 0.72, "trial_step_ps": STEPS})


def table_points(values, beneath=None, ruled=None):
    """Points of a 2 by 2 setup table with two side states: values[(side, start)] gives
    each one's four entries; beneath and ruled the searches so marked."""
    sides = max(side for side, _ in values) + 1

    class Context:
        class cell:
            name = "FAKE"

        class corner:
            name = "tt_0p70v_25c"

        description = {"constraint": [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                                       "rise": [SETUP] * sides}]}

    points = []
    for (side, start), entries in values.items():
        for (i, j), value in zip(itertools.product(range(2), range(2)), entries):
            search = Search((0, "rise", side, start, i, j), 100.0, False)
            search.value = value
            search.runs = 7
            search.beneath = (side, start, i, j) in (beneath or ())
            search.ruled = (side, start, i, j) in (ruled or ())
            points.append(constraints.Point(Context, 0, Context.description["constraint"][0], "rise", side, None,
                                            None, i, j, (0, 0), 0.72, search, start_name=start))
    return Context, points


def test_tables_keep_the_greatest_side_state_at_each_point():
    # side state 0 needs more in the first row, side state 1 in the second; the DC start is lower
    context, points = table_points({(0, "clocked"): [3.0, 4.0, 7.0, 8.0], (1, "clocked"): [-3.0, -2.0, 13.0, 14.0],
                                    (0, "dc"): [1.0, 2.0, 5.0, 6.0], (1, "dc"): [-5.0, -4.0, 11.0, 12.0]})
    table = constraints.constraint_tables(context, points, {"constraint_transition_ps": [5, 40]})[0]
    assert table["rise_constraint"] == [[3.0, 4.0], [13.0, 14.0]]
    assert table["rise_start"] == [["clocked"] * 2] * 2
    assert "fall_constraint" not in table and table["runs"] == 112
    with pytest.raises(AtlasError, match="not searched from both starts"):
        constraints.constraint_tables(context, points[:-1], {"constraint_transition_ps": [5, 40]})


@pytest.mark.parametrize("higher", ["clocked", "dc"])
def test_the_greater_of_two_starts_sets_each_entry_in_both_orders(higher):
    lower = "dc" if higher == "clocked" else "clocked"
    context, points = table_points({(0, higher): [10.0, 20.0, 30.0, 40.0], (0, lower): [9.0, 21.5, 29.0, 40.0]})
    table = constraints.constraint_tables(context, points, {"constraint_transition_ps": [5, 40]})[0]
    assert table["rise_constraint"] == [[10.0, 21.5], [30.0, 40.0]]
    # a tie goes to the clocked start, which ran first
    assert table["rise_start"] == [[higher, lower], [higher, "clocked"]]
    assert table["rise_by_start"][higher] == [[10.0, 20.0], [30.0, 40.0]]
    assert table["rise_by_start"][lower] == [[9.0, 21.5], [29.0, 40.0]]
    assert table["rise_half_ramp"] == []


def test_a_second_start_under_the_first_is_recorded_as_such():
    # the DC start passed at the clocked value at (0, 1): its own value lies at or under it
    context, points = table_points({(0, "clocked"): [10.0, 20.0, 30.0, 40.0], (0, "dc"): [12.0, 20.0, 30.5, 40.0]},
                                   beneath={(0, "dc", 0, 1), (0, "dc", 1, 1)})
    table = constraints.constraint_tables(context, points, {"constraint_transition_ps": [5, 40]})[0]
    assert table["rise_constraint"] == [[12.0, 20.0], [30.5, 40.0]]
    assert table["rise_start"] == [["dc", "clocked"], ["dc", "clocked"]]
    assert table["rise_by_start"]["dc"] == [[12.0, None], [30.5, None]]


def test_an_entry_at_half_the_ramp_is_flagged_by_the_start_that_set_it():
    context, points = table_points({(0, "clocked"): [10.0, 20.0, 30.0, 40.0], (0, "dc"): [9.0, 25.0, 30.0, 40.0]},
                                   ruled={(0, "clocked", 0, 1), (0, "dc", 0, 0), (0, "clocked", 1, 0)})
    table = constraints.constraint_tables(context, points, {"constraint_transition_ps": [5, 40]})[0]
    # (0, 1) was set by the DC start, which was not ruled; (0, 0) by the clocked one, which was not either
    assert table["rise_half_ramp"] == [[1, 0]]


@pytest.mark.parametrize("value, message", [(None, "search did not finish"), (float("nan"), "the search gave no value")])
def test_a_missing_or_garbled_second_result_fails(value, message):
    context, points = table_points({(0, "clocked"): [10.0, 20.0, 30.0, 40.0], (0, "dc"): [9.0, 25.0, 30.0, 40.0]})
    points[-1].search.value = value
    with pytest.raises(AtlasError, match=f"at 0/0 ps from the dc start: {message}"):
        constraints.constraint_tables(context, points, {"constraint_transition_ps": [5, 40]})
    # a second start missing altogether
    context, points = table_points({(0, "clocked"): [10.0, 20.0, 30.0, 40.0]})
    with pytest.raises(AtlasError, match="4 points were not searched from both starts"):
        constraints.constraint_tables(context, points, {"constraint_transition_ps": [5, 40]})
    # a start of another name
    context, points = table_points({(0, "clocked"): [10.0, 20.0, 30.0, 40.0], (0, "noon"): [9.0, 25.0, 30.0, 40.0]})
    with pytest.raises(AtlasError, match="no start history named 'noon'"):
        constraints.constraint_tables(context, points, {"constraint_transition_ps": [5, 40]})


# the second start's search

def second_search(limit, first_value=20.0, spread=2.0):
    """A second start's search after a first one that ended at first_value, on a cell that
    passes from limit up; its value and runs."""
    first = Search("first", 200.0, pulse=False)
    first.value = first.passing = first_value
    search = Search("second", 200.0, pulse=False)
    search.start_above(first, spread)
    assert search.probes() == [200.0, first_value]
    return search, drive(search, limit)


def test_a_second_start_that_passes_at_the_first_value_takes_two_runs():
    search, value = second_search(19.3)
    assert value == 20.0 and search.beneath and search.runs == 2


def test_a_second_start_that_fails_at_the_first_value_searches_above_it():
    # within the bound above: far, the first value, the value plus the bound, then bisection
    search, value = second_search(21.2)
    assert 21.2 <= value <= 21.7 and not search.beneath and search.runs <= 2 + 1 + 3
    # past the bound: it goes on towards the far offset
    search, value = second_search(33.0)
    assert 33.0 <= value <= 33.5 and not search.beneath


def test_a_second_start_cannot_begin_before_the_first_ends():
    with pytest.raises(AtlasError, match="before the first one ended"):
        Search("second", 200.0, pulse=False).start_above(Search("first", 200.0, pulse=False), 2.0)


# the least pulse width that is run

def test_a_pulse_under_half_its_ramp_is_not_run_and_fails():
    # 320 ps transitions: a 400 ps ramp, half of it 200 ps
    floor = constraints.least_width(PULSE_ENTRY, (320, None))
    assert floor == pytest.approx(200.0) and constraints.least_width(SETUP_ENTRY, (320, 5)) is None
    search = Search("key", 900.0, pulse=True, floor_ps=floor)
    search.start(guess=187.9, spread=18.8)
    # the lower trial is a failure by rule and is not run
    assert search.probes() == [900.0, pytest.approx(187.9 + 18.8)]
    assert list(search.judged.values()) == [False] and list(search.judged) == [pytest.approx(187.9 - 18.8)]
    assert search.failing == floor
    value = drive(search, 150.0)
    # the cell would pass below the floor: the entry is written as half the ramp, flagged
    assert value == floor and search.ruled
    assert all(offset > floor for offset in search.judged if search.judged[offset])


def test_a_pulse_that_fails_above_half_its_ramp_is_searched_as_usual():
    search = Search("key", 900.0, pulse=True, floor_ps=200.0)
    search.start()
    assert search.probes() == [900.0]
    value = drive(search, 231.4)
    assert 231.4 <= value <= 231.9 and not search.ruled


# the proof bench

def test_interpolation_between_and_beyond_the_middle_of_a_table_whose_corners_differ():
    index_1, index_2 = [5, 40, 320], [5, 40, 320]
    table = [[1.0, 2.0, 7.0], [3.0, 5.0, 11.0], [13.0, 17.0, 29.0]]
    # middle of the first interval in both axes
    assert proof_constraints.interpolate(table, index_1, index_2, 22.5, 22.5) == pytest.approx(2.75)
    # last interval in both axes, off the middle
    u, w = (180 - 40) / 280, (250 - 40) / 280
    hand = (1 - u) * (1 - w) * 5 + u * (1 - w) * 17 + (1 - u) * w * 11 + u * w * 29
    assert proof_constraints.interpolate(table, index_1, index_2, 180, 250) == pytest.approx(hand)
    # one axis on the grid, the other off it
    assert proof_constraints.interpolate(table, index_1, index_2, 40, 180) == pytest.approx(8.0)
    assert proof_constraints.interpolate([2.0, 6.0, 20.0], index_1, None, 180) == pytest.approx(13.0)
    with pytest.raises(AtlasError, match="outside"):
        proof_constraints.interpolate(table, index_1, index_2, 400, 22.5)
    with pytest.raises(AtlasError, match="values on indexes"):
        proof_constraints.interpolate(table[:2], index_1, index_2, 22.5, 22.5)


def test_off_grid_points_are_the_middle_of_every_interval():
    assert proof_constraints.off_grid([5, 40, 320]) == [22.5, 180.0]
    assert proof_constraints.off_grid([5, 40, 160, 320]) == [22.5, 100.0, 240.0]
    assert proof_constraints.off_grid([5, 40]) == [22.5]


def test_paired_points_reach_the_last_interval_of_both_axes():
    assert proof_constraints.paired([22.5, 180.0], [22.5, 100.0, 240.0]) == [
        (22.5, 22.5), (180.0, 100.0), (180.0, 240.0)]
    assert proof_constraints.paired([22.5, 100.0, 240.0], [22.5, 180.0]) == [
        (22.5, 22.5), (100.0, 180.0), (240.0, 180.0)]
    assert proof_constraints.paired([22.5, 180.0], [None]) == [(22.5, None), (180.0, None)]


@pytest.mark.parametrize("index", [[5], [5, 40, 40], [40, 5]])
def test_off_grid_refuses_an_index_that_does_not_rise(index):
    with pytest.raises(AtlasError):
        proof_constraints.off_grid(index)


def test_the_bound_is_five_percent_or_two_ps():
    assert proof_constraints.bound(39.0) == pytest.approx(2.0)
    assert proof_constraints.bound(-41.0) == pytest.approx(2.05)


def test_a_bracket_holds_only_when_every_side_works_above_and_one_fails_below():
    far, works, fails = (True, 30.0), (True, 31.0), (False, None)
    slow = (True, 33.5)
    held = proof_constraints.bracket_held
    assert held([(far, works, fails), (far, works, works)], "here")
    assert held([(far, works, works), (far, works, fails)], "here")
    assert not held([(far, works, works), (far, works, works)], "here")
    assert not held([(far, works, fails), (far, fails, fails)], "here")
    assert not held([(far, fails, fails), (far, works, fails)], "here")
    # a delay pushed past 10% counts as a failure on either side
    assert not held([(far, slow, fails)], "here")
    assert held([(far, works, slow)], "here")
    with pytest.raises(AtlasError, match="far offset"):
        held([((False, None), works, fails)], "here")
    # a side state not run below, because an earlier one failed there, counts for nothing
    assert held([(far, works, fails), (far, works, None)], "here")
    assert not held([(far, works, works), (far, works, None)], "here")
    assert not held([(far, works, fails), (far, slow, None)], "here")


def test_liberty_constraint_tables_are_read_and_garbled_ones_fail(tmp_path):
    tables = proof_constraints.liberty_constraints(CASES / "constraint_tables.lib", "FAKE")
    setup = [t for t in tables if t["timing_type"] == "setup_rising"][0]
    assert setup["index_1"] == [5, 40] and setup["index_2"] == [5, 40, 320]
    assert setup["rise_constraint"] == [[1.5, 2.5, 3.5], [4.5, 5.5, 6.5]]
    assert setup["fall_constraint"] == [[-1.0, -2.0, -3.0], [-4.0, -5.0, -6.0]]
    pulse = [t for t in tables if t["timing_type"] == "min_pulse_width"][0]
    assert pulse["fall_constraint"] == [30.0, 40.0, 70.0] and "index_2" not in pulse
    text = (CASES / "constraint_tables.lib").read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace('"4.5, 5.5, 6.5"', '"4.5, 5.5"'))
    with pytest.raises(AtlasError, match="do not fill"):
        proof_constraints.liberty_constraints(garbled, "FAKE")
    garbled.write_text(text.replace('"1.5, 2.5, 3.5"', '"1.5, x, 3.5"'))
    with pytest.raises(AtlasError, match="other than numbers"):
        proof_constraints.liberty_constraints(garbled, "FAKE")
    with pytest.raises(AtlasError, match="missing"):
        proof_constraints.liberty_constraints(tmp_path / "none.lib", "FAKE")
    with pytest.raises(AtlasError, match="0 cells"):
        proof_constraints.liberty_constraints(CASES / "constraint_tables.lib", "OTHER")


def test_an_output_must_end_within_ten_percent_of_its_rail():
    sequence = constraints.parse_sequence(SETUP, Cell(), "here")
    assert constraints.judge(falling_output(23.0, end=0.069), sequence, line_for(), VDD, "here")[0]
    assert not constraints.judge(falling_output(23.0, end=0.071), sequence, line_for(), VDD, "here")[0]


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert proof_constraints.main(["DFFHQNx2_ASAP7_75t_R"]) == 1
    assert "run under signoff" in capsys.readouterr().err


# both starts in the rounds of a search

def stand_in_pair(monkeypatch, passes):
    """A clocked point and its DC twin on a stand-in runner; passes(start, offset) judges."""
    from margin_atlas.jobs import Job

    class Context:
        vdd = VDD

        class cell:
            name = "FAKE"

        class corner:
            name = "tt_0p70v_25c"

    def point_job(context, start, sequence, entry, edge, side, slews, offset, load, tag, step, deadline=None):
        return Job(f"{tag}/{start}@{offset:g}", ""), None, "here"

    def judge(plot, sequence, line, vdd, what):
        start, offset = plot.split("/")[1].split("@")
        passed = passes(start, float(offset))
        return passed, 30.0 if passed else None

    class Runner:
        def __init__(self):
            self.names = []

        def run(self, jobs, label):
            self.names += [job.name for job in jobs]
            return [[job.name] for job in jobs]

    monkeypatch.setattr(constraints, "point_job", point_job)
    monkeypatch.setattr(constraints, "judge", judge)
    monkeypatch.setattr(constraints, "settling_tail", lambda *args: 5.0)
    clocked = constraints.Point(Context, 0, SETUP_ENTRY, "rise", 0, None, None, 0, 0, (40.0, 40.0), 0.72,
                                Search((0, "rise", 0, 0, 0), 100.0, False), "clocked")
    dc = constraints.Point(Context, 0, SETUP_ENTRY, "rise", 0, None, None, 0, 0, (40.0, 40.0), 0.72,
                           Search((0, "rise", 0, 0, 0, "dc"), 100.0, False), "dc", start_name="dc", after=clocked,
                           tag="second")
    return clocked, dc, Runner()


def test_a_dc_start_that_fails_at_the_far_offset_is_an_error_naming_the_table(monkeypatch):
    clocked, dc, runner = stand_in_pair(monkeypatch, lambda start, offset: start == "clocked" and offset >= 12.0)
    with pytest.raises(AtlasError, match="tt_0p70v_25c FAKE setup_rising D by CLK rise at 40/40 ps from the dc "
                                         "start: the cell fails even at the far offset 100.0 ps"):
        constraints.run_searches([clocked, dc], runner)


@pytest.mark.parametrize("clocked_limit, dc_limit", [(12.3, 11.0), (11.0, 12.3)])
def test_the_second_start_begins_at_the_first_one_value_and_runs_under_its_own_step(monkeypatch, clocked_limit,
                                                                                  dc_limit):
    limits = {"clocked": clocked_limit, "dc": dc_limit}
    clocked, dc, runner = stand_in_pair(monkeypatch, lambda start, offset: offset >= limits[start])
    constraints.run_searches([clocked, dc], runner)
    # the DC search's first round is its far run and the clocked value, under the step 'second'
    first_dc = [name for name in runner.names if name.startswith("second/")][:2]
    assert first_dc == ["second/dc@100", f"second/dc@{clocked.search.value:g}"]
    assert clocked_limit <= clocked.search.value <= clocked_limit + 0.5
    if dc_limit < clocked_limit:
        assert dc.search.beneath and dc.search.runs == 2 and dc.search.value == clocked.search.value
    else:
        assert not dc.search.beneath and dc_limit <= dc.search.value <= dc_limit + 0.5


# safeguarded secant steps

def run_curve(search, curve):
    """Drive a search with curve(offset) -> (passed, delay or None); its value and runs."""
    while not search.done:
        search.record({offset: curve(offset) for offset in search.probes()}, "here")
    return search.value, search.runs


def bisected(guess, spread, curve):
    """The same search with every step at the middle of the bracket, as bisection takes it."""
    search = Search("bisection", 200.0, pulse=False)
    search.start(guess, spread)
    search._step = lambda: 0.5 * (search.passing + search.failing)
    return run_curve(search, curve)


def smooth(limit, push=2.0, reference=30.0):
    """A delay that grows as the inverse of the offset's distance from limit - push; the
    failure point (10% past the far delay) lies at limit, and no edge comes under limit - push."""
    scale = 0.1 * reference * push

    def curve(offset):
        if offset <= limit - push:
            return False, None
        delay = reference + scale / (offset - (limit - push))
        return delay <= 1.1 * reference + 1e-9, delay
    return curve


def jump(limit, reference=30.0):
    """A flop that captures the wrong value under limit: no measurable edge there, a flat delay above."""
    return lambda offset: (True, reference + 0.01) if offset >= limit else (False, None)


@pytest.mark.parametrize("limit", [3.3, 7.9, 11.2])
def test_the_secant_step_ends_within_the_resolution_and_never_takes_more_runs_than_bisection(limit):
    for curve in (smooth(limit), smooth(limit, push=6.0), jump(limit)):
        search = Search("key", 200.0, pulse=False)
        search.start(6.0, 8.0)
        value, runs = run_curve(search, curve)
        reference, bisection_runs = bisected(6.0, 8.0, curve)
        assert limit - 1e-9 <= value <= limit + constraints.RESOLUTION_PS
        assert abs(value - reference) <= constraints.RESOLUTION_PS
        assert runs <= bisection_runs


@pytest.mark.parametrize("spread", [
    7.0,
    # a listed miss (signoff/pending, miss:test:secant_power_of_two_bracket): a first bracket of
    # 16 ps is 32 times the resolution, so bisection's count leaves the guard no run to spare
    # and every step is the middle
    pytest.param(8.0, marks=pytest.mark.xfail(strict=True, reason="a first bracket of a power of two "
                                                                    "times the resolution leaves no run to spare")),
])
def test_on_a_smooth_curve_the_secant_step_takes_fewer_runs_than_bisection(spread):
    curve = smooth(7.9, push=6.0)
    search = Search("key", 200.0, pulse=False)
    search.start(6.0, spread)
    _, runs = run_curve(search, curve)
    _, bisection_runs = bisected(6.0, spread, curve)
    assert runs < bisection_runs


def test_a_flat_curve_that_never_fails_is_an_error():
    search = Search("key", 200.0, pulse=False)
    search.start(6.0, 8.0)
    with pytest.raises(AtlasError, match="no failing offset"):
        run_curve(search, lambda offset: (True, 30.0))


def test_a_missing_measure_halves():
    # a failing end with no edge and one passing delay: no line through two trials, so the middle
    assert constraints.secant_offset(0.0, 10.0, {10.0: 2.0}) is None
    # a passing trial with no measure (a held level) gives nothing to step on either
    assert constraints.secant_offset(0.0, 10.0, {}) is None
    search = Search("key", 200.0, pulse=False)
    search.start(6.0, 8.0)
    search.record({200.0: (True, 30.0), -2.0: (False, None), 14.0: (True, None)}, "here")
    assert search.probes() == [6.0]


def test_the_secant_offset_by_hand_in_both_orders_of_the_ends():
    # interpolation between a passing end at 10 (distance 4) and a failing end at 0 (distance -1): 2
    assert constraints.secant_offset(0.0, 10.0, {0.0: -1.0, 10.0: 4.0}) == pytest.approx(2.0)
    # extrapolation from two passing trials, 10 (distance 2) and 14 (distance 6): slope 1, so 8
    assert constraints.secant_offset(0.0, 10.0, {10.0: 2.0, 14.0: 6.0}) == pytest.approx(8.0)
    # a line that falls towards the failing end, or a point outside the bracket, is refused
    assert constraints.secant_offset(0.0, 10.0, {10.0: 6.0, 14.0: 2.0}) is None
    assert constraints.secant_offset(9.0, 10.0, {10.0: 2.0, 14.0: 6.0}) is None
    # the distance: reference / (delay - reference) less 1 / 0.1, 0 at 10% past the far delay
    found = constraints.failure_distance({1.0: 33.0, 2.0: 30.3, 3.0: None}, 30.0)
    assert found == {1.0: pytest.approx(0.0)}


def test_a_first_bracket_that_fails_at_both_ends_steps_up_by_its_width_and_doubles():
    search = Search("key", 200.0, pulse=False)
    search.start(6.0, 8.0)
    search.record({200.0: (True, 30.0), -2.0: (False, None), 14.0: (False, None)}, "here")
    assert search.probes() == [30.0]
    search.record({30.0: (False, None)}, "here")
    assert search.probes() == [62.0]


def test_a_first_bracket_that_passes_at_both_ends_steps_down_by_its_width_and_doubles():
    search = Search("key", 200.0, pulse=False)
    search.start(6.0, 8.0)
    search.record({200.0: (True, 30.0), -2.0: (True, 30.0), 14.0: (True, 30.0)}, "here")
    assert search.probes() == [-18.0]
    search.record({-18.0: (True, 30.0)}, "here")
    assert search.probes() == [-50.0]
