import numpy as np
import pytest

from margin_atlas import AtlasError, timing

VDD = 0.7
PS = 1e-12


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
