import itertools
import re

import numpy as np
import pytest

from margin_atlas import AtlasError, margins, timing
from margin_atlas.jobs import Runner

VDD = 0.7
PS = 1e-12
SETTLED = 0.02


def test_crossings_interpolate_between_points():
    t = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    v = np.array([0.0, 0.2, 0.6, 0.7])
    (rise,) = timing.crossings(t, v, 0.35, True)
    assert rise == pytest.approx(13.75 * PS)
    assert len(timing.crossings(t, v, 0.35, False)) == 0
    # last interval
    (late,) = timing.crossings(t, v, 0.65, True)
    assert late == pytest.approx(25.0 * PS)


class Plot:
    def __init__(self, t, vectors):
        self.scale = t
        self.vectors = {k.lower(): v for k, v in vectors.items()}

    def __getitem__(self, name):
        return self.vectors[name.lower()]


ARC = {"pin": "Q", "related_pin": "D"}


def ramp(t, start, length, low, high):
    return low + (high - low) * np.clip((t - start) / length, 0, 1)


def test_delay_and_slew_against_hand_calculation():
    t = np.linspace(0, 400, 4001) * PS
    v_in = ramp(t, 10 * PS, 50 * PS, 0, VDD)        # 50% at 35 ps
    v_out = ramp(t, 60 * PS, 100 * PS, 0, VDD)      # 50% at 110 ps, 10-90% in 80 ps
    meta = {"start_ps": 10.0, "stop_ps": 400.0, "what": "hand"}
    figures = timing.measure_transition(Plot(t, {"v(d)": v_in, "v(q)": v_out}), ARC, "rise", VDD, meta)
    assert figures["delay"] == pytest.approx(75.0, abs=0.01)
    assert figures["slew"] == pytest.approx(80.0, abs=0.01)
    falling = timing.measure_transition(Plot(t, {"v(d)": VDD - v_in, "v(q)": VDD - v_out}), ARC, "fall", VDD, meta)
    assert falling == pytest.approx(figures)


@pytest.mark.parametrize("end, settled", [(0.99, True), (0.981, True), (0.979, False)])
def test_unsettled_output_raises(end, settled):
    t = np.linspace(0, 400, 4001) * PS
    v_in = ramp(t, 10 * PS, 50 * PS, 0, VDD)
    v_out = ramp(t, 60 * PS, 100 * PS, 0, VDD * end)
    meta = {"start_ps": 10.0, "stop_ps": 400.0, "what": "hand"}
    plot = Plot(t, {"v(d)": v_in, "v(q)": v_out})
    if settled:
        timing.measure_transition(plot, ARC, "rise", VDD, meta)
    else:
        with pytest.raises(AtlasError, match="not settled"):
            timing.measure_transition(plot, ARC, "rise", VDD, meta)


def test_run_that_stops_early_raises():
    t = np.linspace(0, 300, 3001) * PS
    meta = {"start_ps": 10.0, "stop_ps": 400.0, "what": "hand"}
    plot = Plot(t, {"v(d)": ramp(t, 10 * PS, 50 * PS, 0, VDD), "v(q)": ramp(t, 60 * PS, 100 * PS, 0, VDD)})
    with pytest.raises(AtlasError, match="ended"):
        timing.measure_transition(plot, ARC, "rise", VDD, meta)


def test_capacitance_against_hand_calculation():
    # 1 fF charged by a source over 20 ps and discharged later: i = -C dv/dt while rising
    t = np.linspace(0, 400, 4001) * PS
    v = ramp(t, 100 * PS, 20 * PS, 0, VDD) - ramp(t, 250 * PS, 20 * PS, 0, VDD)
    current = -1e-15 * np.gradient(v, t)
    meta = {"rise_ps": 90.0, "fall_ps": 240.0, "stop_ps": 400.0, "what": "hand"}
    figures = timing.measure_capacitance(Plot(t, {"i(va)": current}), "A", VDD, meta)
    assert figures["rise"] == pytest.approx(1.0, rel=1e-3)
    assert figures["fall"] == pytest.approx(1.0, rel=1e-3)


def test_capacitance_takes_the_greatest_state_in_both_orders(monkeypatch):
    values = {"X=0": {"rise": 0.40, "fall": 0.52}, "X=1": {"rise": 0.45, "fall": 0.50}}
    monkeypatch.setattr(timing, "measure_capacitance", lambda plot, pin, vdd, meta: values[meta["state"]])

    class Context:
        vdd = VDD

    for order in (["X=0", "X=1"], ["X=1", "X=0"]):
        metas = [{"pin": "A", "state": s, "what": s} for s in order]
        pins = timing.reduce_capacitance(Context, metas, [[None], [None]])
        assert pins["A"]["rise"] == 0.45 and pins["A"]["fall"] == 0.52


@pytest.mark.parametrize("rise, fall, kept", [
    (0.0, 0.5, False),
    (1e-6, 0.5, True),
    (0.5, 0.0, False),
    (0.5, 1e-6, True),
])
def test_capacitance_refuses_a_charge_of_zero(monkeypatch, rise, fall, kept):
    monkeypatch.setattr(timing, "measure_capacitance", lambda plot, pin, vdd, meta: {"rise": rise, "fall": fall})

    class Context:
        vdd = VDD

    metas = [{"pin": "A", "state": "X=0", "what": "hand"}]
    if kept:
        assert timing.reduce_capacitance(Context, metas, [[None]])["A"]["rise"] == rise
    else:
        with pytest.raises(AtlasError, match="non-positive charge"):
            timing.reduce_capacitance(Context, metas, [[None]])


@pytest.mark.parametrize("spec, message", [
    ({"state": "CLK=0 D=0", "ramp": "CLK=R"}, None),
    ({"state": "CLK=0", "ramp": "CLK=R"}, "leaves D unset"),
    ({"state": "CLK=1 D=0", "ramp": "CLK=R"}, "starts from the level"),
    ({"state": "CLK=0 D=2", "ramp": "CLK=R"}, "level 0 or 1"),
    ({"state": "CLK=0 D=0", "ramp": "E=R"}, "must be PIN=R"),
    ({"state": "CLK=0 D=0"}, "exactly"),
])
def test_edge_description(spec, message):
    class Cell:
        inputs = ["CLK", "D"]

        @staticmethod
        def output_ports():
            return ["Q"]

    if message is None:
        assert timing.parse_edge(spec, Cell, "test") == ({"CLK": 0, "D": 0}, "CLK", "R")
    else:
        with pytest.raises(AtlasError, match=message):
            timing.parse_edge(spec, Cell, "test")


def test_state_match_needs_exactly_one_state():
    states = [{"CLK": 0, "D": 0, "Q": 0}, {"CLK": 0, "D": 0, "Q": 1}]
    assert timing.match_state(states, {"CLK": 0, "D": 0, "Q": 1}, "t") == states[1]
    with pytest.raises(AtlasError, match="2 reachable states"):
        timing.match_state(states, {"CLK": 0, "D": 0}, "t")
    with pytest.raises(AtlasError, match="no reachable state"):
        timing.match_state(states, {"CLK": 1}, "t")


class RampContext:
    vdd = VDD

    class cell:
        name = "FAKE"
        inputs = ["CLK", "D"]

        @staticmethod
        def output_ports():
            return ["QN"]

        @staticmethod
        def storage_nodes():
            return ["9"]

        @staticmethod
        def probe_node(net):
            return f"N_{net}"

    class corner:
        name = "tt"

    @staticmethod
    def deck_values():
        return {"cell": "FAKE", "corner": "tt", "model": "card.pm", "netlist": "fake.sp", "temp": "25",
                "vdd": "0.7", "options": ""}


def test_only_the_related_pin_may_ramp():
    arc = {"pin": "QN", "related_pin": "CLK"}
    state = {"9": 1}
    job, _ = timing.transition_job(RampContext, state, arc, "fall", 10.0, 1.0, {"state": "CLK=0 D=0", "ramp": "CLK=R"})
    assert re.search(r"^vCLK CLK 0 pwl\(", job.deck, re.MULTILINE)
    assert re.search(r"^vD D 0 0$", job.deck, re.MULTILINE)
    with pytest.raises(AtlasError, match="FAKE CLK->QN fall: the ramp must be on CLK"):
        timing.transition_job(RampContext, state, arc, "fall", 10.0, 1.0, {"state": "CLK=0 D=0", "ramp": "D=R"})


# table reduction from fake runs

GRID = {"input_transition_ps": [10, 40], "output_load_ff": [1.0, 2.0, 4.0]}
EDGE = {"state": "CLK=0 D=0", "ramp": "CLK=R"}
TABLE_ARCS = [
    {"pin": "QN", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
     "rise": EDGE, "fall": EDGE},
    {"pin": "QN", "related_pin": "D", "timing_type": "combinational", "timing_sense": "positive_unate",
     "when": "CLK", "input_transition_ps": [15, 60], "output_load_ff": [0.5, 1.5, 4.5], "rise": EDGE, "fall": EDGE},
]


def hand_figures(arc_index, edge, i, j):
    """Delay and output slew in ps, distinct for every arc, edge, slew and load."""
    falling = edge == "fall"
    return 60 + 100 * arc_index + 40 * falling + 10 * i + 3 * j, 20 + 50 * arc_index + 25 * falling + 5 * i + 2 * j


def fake_run(arc, edge, slew_ps, delay_ps, out_slew_ps, start_ps, stop_ps):
    # both ramps are straight, so their 10-90% time is 0.8 of their length
    t = np.linspace(0, stop_ps, int(stop_ps * 10) + 1) * PS
    in_length, out_length = slew_ps / 0.8, out_slew_ps / 0.8
    v_in = ramp(t, start_ps * PS, in_length * PS, 0, VDD)
    out_begin = start_ps + in_length / 2 + delay_ps - out_length / 2
    v_out = ramp(t, out_begin * PS, out_length * PS, 0, VDD)
    if edge == "fall":
        v_out = VDD - v_out
        if arc["timing_sense"] == "positive_unate":
            v_in = VDD - v_in
    return Plot(t, {f"v({arc['related_pin']})": v_in, f"v({arc['pin']})": v_out})


def fake_runs():
    metas, results = [], []
    for arc_index, arc in enumerate(TABLE_ARCS):
        slews, loads = timing.arc_grid(arc, GRID)
        for edge in ("rise", "fall"):
            for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
                delay, out_slew = hand_figures(arc_index, edge, i, j)
                meta = {"arc": arc_index, "edge": edge, "slew": slew, "load": load,
                        "start_ps": 10.0, "stop_ps": 500.0, "what": f"fake {arc_index} {edge} {i} {j}"}
                # the second plot is a decoy that must never be read
                plots = [fake_run(arc, edge, slew, delay, out_slew, 10.0, 500.0),
                         fake_run(arc, edge, slew, delay + 17, out_slew + 9, 10.0, 500.0)]
                metas.append(meta)
                results.append(plots)
    # runs arrive in any order
    return metas[::-1], results[::-1]


def test_reduced_tables_hold_each_run_in_its_own_cell():
    class Context:
        vdd = VDD

    metas, results = fake_runs()
    tables = timing.reduce_timing(Context, TABLE_ARCS, GRID, metas, results)
    assert len(tables) == 2
    for arc_index, (arc, entry) in enumerate(zip(TABLE_ARCS, tables)):
        slews, loads = timing.arc_grid(arc, GRID)
        assert entry["index_1"] == slews and entry["index_2"] == loads
        assert (entry["pin"], entry["related_pin"]) == (arc["pin"], arc["related_pin"])
        assert entry.get("when") == arc.get("when")
        for edge in ("rise", "fall"):
            delays, out_slews = entry[f"cell_{edge}"], entry[f"{edge}_transition"]
            assert len(delays) == len(out_slews) == 2
            assert all(len(row) == 3 for row in delays + out_slews)
            for i, j in itertools.product(range(2), range(3)):
                delay, out_slew = hand_figures(arc_index, edge, i, j)
                assert delays[i][j] == pytest.approx(delay, abs=0.01)
                assert out_slews[i][j] == pytest.approx(out_slew, abs=0.01)


def test_reduced_tables_by_hand():
    class Context:
        vdd = VDD

    metas, results = fake_runs()
    first, second = timing.reduce_timing(Context, TABLE_ARCS, GRID, metas, results)
    assert first["index_1"] == [10, 40] and first["index_2"] == [1.0, 2.0, 4.0]
    assert np.allclose(first["cell_rise"], [[60, 63, 66], [70, 73, 76]], atol=0.01)
    assert np.allclose(first["rise_transition"], [[20, 22, 24], [25, 27, 29]], atol=0.01)
    assert np.allclose(first["cell_fall"], [[100, 103, 106], [110, 113, 116]], atol=0.01)
    assert np.allclose(first["fall_transition"], [[45, 47, 49], [50, 52, 54]], atol=0.01)
    assert second["index_1"] == [15, 60] and second["index_2"] == [0.5, 1.5, 4.5]
    assert np.allclose(second["cell_rise"], [[160, 163, 166], [170, 173, 176]], atol=0.01)
    assert np.allclose(second["fall_transition"], [[95, 97, 99], [100, 102, 104]], atol=0.01)


# the slowest grid point on the kit netlist

SLOWEST = ("tt_0p55v_25c", "DFFHQNx2_ASAP7_75t_R", 320.0, 46.08)


def test_slowest_point_fits_in_the_transient(context_of):
    corner, cell, slew_ps, load_ff = SLOWEST
    context, _ = context_of(corner, cell)
    arc = context.description["arc"][0]
    state = dict.fromkeys(context.cell.storage_nodes(), 0)
    job, meta = timing.transition_job(context, state, arc, "rise", slew_ps, load_ff, arc["rise"])

    # 10 ps quiet, a 400 ps ramp and 1.25 * 400 + (0.7 / 0.55)^2 * (100 + 20 * 46.08) ps to settle
    quiet, ramp_end = 10.0, 10.0 + 400.0
    settled = quiet + 500.0 + (0.7 / 0.55) ** 2 * 1021.6
    assert settled == pytest.approx(2164.82, abs=0.01)
    (tran,) = re.findall(r"^\.tran (.*)$", job.deck, re.MULTILINE)
    stop_ps = float(tran.split()[1]) / PS
    assert stop_ps == pytest.approx(settled, rel=1e-5)
    assert stop_ps > ramp_end
    assert meta["stop_ps"] == pytest.approx(settled)
    (source,) = re.findall(r"^vCLK CLK 0 pwl\((.*)\)$", job.deck, re.MULTILINE)
    points = [float(x) for x in source.split()]
    assert points[-2] / PS == pytest.approx(ramp_end)


def test_slowest_point_settles_before_the_run_ends(context_of, kit):
    corner, cell, slew_ps, load_ff = SLOWEST
    context, build = context_of(corner, cell)
    runner = Runner(build, kit.osdi, workers=1)
    states = margins.read_states(context, runner.run([j for j in margins.state_jobs(context) if "CLK=0" in j.name]))
    grid = {"input_transition_ps": [slew_ps], "output_load_ff": [load_ff]}
    jobs, metas = timing.timing_jobs(context, states, context.description["arc"], grid)
    assert [m["edge"] for m in metas] == ["rise", "fall"]
    vdd = context.vdd
    for job, meta in zip(jobs, metas):
        (plot,) = runner.run([job])[0]
        t, out = plot.scale, plot["v(QN)"]
        assert t[-1] == pytest.approx(meta["stop_ps"] * PS, rel=1e-4)
        rail = vdd if meta["edge"] == "rise" else 0.0
        assert abs(out[0] - (vdd - rail)) < SETTLED * vdd
        late = t >= 0.9 * t[-1]
        assert late.sum() > 1
        assert np.all(np.abs(out[late] - rail) < SETTLED * vdd)


def test_tables_keep_the_slowest_side_state_at_each_point():
    class Context:
        vdd = VDD

        class cell:
            name = "FAKE"

    arc = dict(TABLE_ARCS[1], rise=[EDGE, EDGE], fall=None)
    del arc["fall"]
    metas, results = [], []
    for side, shift in ((0, (7, -7)), (1, (-7, 7))):
        for (i, slew), (j, load) in itertools.product(enumerate([15, 60]), enumerate([0.5, 1.5, 4.5])):
            delay, out_slew = hand_figures(1, "rise", i, j)
            # side state 0 is slower in the first row, side state 1 in the second
            extra = shift[i]
            metas.append({"arc": 0, "edge": "rise", "side": side, "slew": slew, "load": load,
                          "start_ps": 10.0, "stop_ps": 500.0, "what": f"fake {side} {i} {j}"})
            results.append([fake_run(arc, "rise", slew, delay + extra, out_slew + extra, 10.0, 500.0)])
    entry = timing.reduce_timing(Context, [arc], GRID, metas, results)[0]
    assert "cell_fall" not in entry and entry["rise_side_states"] == 2
    for i, j in itertools.product(range(2), range(3)):
        delay, out_slew = hand_figures(1, "rise", i, j)
        assert entry["cell_rise"][i][j] == pytest.approx(delay + 7, abs=0.01)
        assert entry["rise_transition"][i][j] == pytest.approx(out_slew + 7, abs=0.01)

    # a side state with a point missing is an error, not a smaller table
    with pytest.raises(AtlasError, match="not run"):
        timing.reduce_timing(Context, [arc], GRID, metas[:-1], results[:-1])
