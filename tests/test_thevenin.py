"""The piecewise Thevenin driver: segment fit, edge interpolation, pair choice, model text and misses."""

import itertools
import subprocess

import numpy as np
import pytest

from margin_atlas import AtlasError, thevenin

VDD = 0.7


def three_segments(breaks=(0.2, 0.45), resistances=(1000.0, 4000.0, 20000.0), points=141):
    """A continuous curve of three straight segments, and each segment's E_O and R_O computed from its knots."""
    volts = np.linspace(-0.2 * VDD, 1.2 * VDD, points)
    knots = [volts[0], *breaks, volts[-1]]
    currents = [volts[0] / resistances[0]]
    for k in range(3):
        currents.append(currents[-1] + (knots[k + 1] - knots[k]) / resistances[k])
    amps = np.interp(volts, knots, currents)
    # I = (V - E) / R through (knot, current): E = knot - current * R
    expected = [(knots[k] - currents[k] * resistances[k], resistances[k]) for k in range(3)]
    return volts, amps, expected


def test_the_fit_finds_each_segment_of_a_three_segment_curve():
    volts, amps, expected = three_segments()
    fit = thevenin.fit_segments(volts, amps, VDD, 0, "here")
    assert fit["breaks"] == pytest.approx([0.2, 0.45], abs=0.003)
    for segment, (e, r) in zip(fit["segments"], expected):
        assert segment["r"] == pytest.approx(r, rel=0.01)
        assert segment["e"] == pytest.approx(e, abs=0.003)
    assert [s["name"] for s in fit["segments"]] == ["L1", "L2", "L3"]
    assert fit["error_share"] < 0.001


def test_a_curve_with_a_kink_three_segments_cannot_follow_fails():
    volts = np.linspace(-0.2 * VDD, 1.2 * VDD, 141)
    # a zigzag of six segments
    amps = np.interp(volts, np.linspace(volts[0], volts[-1], 7), [0, 1, 0.2, 1.2, 0.4, 1.4, 0.6]) * 1e-4
    with pytest.raises(AtlasError, match=r"here: three segments miss the curve by .*% of its current range"):
        thevenin.fit_segments(volts, amps, VDD, 0, "here")


def test_a_fit_whose_breakpoints_end_out_of_order_fails(monkeypatch):
    volts, amps, _ = three_segments()
    monkeypatch.setitem(thevenin.START_BREAKS, 0, (0.9, 0.1))
    with pytest.raises(AtlasError, match="here: the fitted breakpoints are out of order"):
        thevenin.fit_segments(volts, amps, VDD, 0, "here")


@pytest.mark.parametrize("volts, amps, message", [
    (None, [1.0] * 20, "no sweep"),
    ([0.1] * 5, [1.0] * 5, "ten or more"),
    (list(range(20)), list(range(19)), "ten or more"),
    (["a"] * 20, [1.0] * 20, "not a list of numbers"),
    (list(range(20)), [float("nan")] + [1.0] * 19, "must rise and every value be a number"),
    (list(range(20))[::-1], list(range(20)), "must rise"),
])
def test_a_missing_or_garbled_sweep_fails(volts, amps, message):
    with pytest.raises(AtlasError, match=message):
        thevenin.fit_segments(volts, amps, VDD, 0, "here")


class Plot:
    def __init__(self, vectors, scale):
        self.vectors, self.scale = vectors, scale

    def __getitem__(self, name):
        return self.vectors[name]


class Context:
    vdd = VDD

    class corner:
        name = "tt_0p70v_25c"

    class cell:
        @staticmethod
        def storage_nodes():
            return []


def test_a_sweep_file_without_its_current_fails():
    times = thevenin.sweep_times()
    t = np.linspace(0, times["stop"] * 1e-12, 100)
    plot = Plot({"v(QN)": np.zeros(100)}, t)
    with pytest.raises(AtlasError, match="lacks a vector"):
        thevenin.read_sweep(plot, Context, {"pin": "QN", "what": "QN held at 0", "state": {}})
    plot = Plot({"v(QN)": np.zeros(100), "i(vsweep)": np.zeros(99)}, t)
    with pytest.raises(AtlasError, match="garbled"):
        thevenin.read_sweep(plot, Context, {"pin": "QN", "what": "QN held at 0", "state": {}})


POINTS = [(5.0, 10.0), (40.0, 14.0), (160.0, 30.0), (320.0, 37.0)]


def test_the_transition_interpolation_off_the_grid_in_the_last_interval_and_beyond_the_ends():
    # 20 ps: 10 + (20 - 5) / 35 x 4; 240 ps, the last interval: 30 + 80 / 160 x 7
    assert thevenin.interpolate_transition(POINTS, 20.0) == pytest.approx(10.0 + 15.0 / 35.0 * 4.0)
    assert thevenin.interpolate_transition(POINTS, 240.0) == pytest.approx(33.5)
    # held beyond both ends
    assert thevenin.interpolate_transition(POINTS, 1.0) == 10.0
    assert thevenin.interpolate_transition(POINTS, 900.0) == 37.0
    with pytest.raises(AtlasError, match="must rise"):
        thevenin.interpolate_transition(POINTS[::-1], 20.0)


def test_the_subcircuit_parameters_give_the_same_interpolation_in_ngspice(tmp_path):
    points = [{"transition_ps": t, "edge_start_ps": v, "edge_time_ps": 2 * v} for t, v in POINTS]
    expression = thevenin.transition_expression(points, "edge_start_ps")
    tins = [1.0, 20.0, 240.0, 900.0]
    lines = ["interpolation", f".subckt probe out tin=5e-12", f".param ts={{{expression}}}", "bts out 0 v=ts*1e12",
             "rout out 0 1k", ".ends"]
    lines += [f"x{k} n{k} probe tin={t * 1e-12:g}" for k, t in enumerate(tins)]
    lines += [".control", "op", *[f"print v(n{k})" for k in range(len(tins))], ".endc", ".end"]
    deck = tmp_path / "probe.sp"
    deck.write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60).stdout
    found = [float(line.split("=")[1]) for line in out.splitlines() if line.strip().startswith("v(n")]
    assert found == pytest.approx([thevenin.interpolate_transition(POINTS, t) for t in tins], rel=1e-5)


def test_the_pair_of_least_cost_is_chosen_in_both_orders():
    assert thevenin.choose_pair({(0, 2): 1.4, (1, 1): 0.9}) == (1, 1)
    assert thevenin.choose_pair({(1, 1): 1.4, (0, 2): 0.9}) == (0, 2)
    # a pair whose fit made no edge is never chosen, and none at all is an error
    assert thevenin.choose_pair({(0, 2): float("inf"), (1, 1): 5.0}) == (1, 1)
    with pytest.raises(AtlasError, match="no segment pair fits"):
        thevenin.choose_pair({(0, 2): float("inf")})


def fits_of(low_breaks=(0.2, 0.45), high_breaks=(0.25, 0.5)):
    low = thevenin.fit_segments(*three_segments(low_breaks)[:2], VDD, 0, "low")
    volts, amps, _ = three_segments(high_breaks, (20000.0, 4000.0, 1500.0))
    high = thevenin.fit_segments(volts, amps - np.interp(VDD, volts, amps), VDD, 1, "high")
    return [low, high]


def test_the_steady_state_resistances_are_the_segments_at_and_beyond_each_rail():
    fits = fits_of()
    found = thevenin.steady_state(fits, VDD)
    assert found["low"] == pytest.approx(1000.0, rel=0.01) and found["below_low"] == pytest.approx(1000.0, rel=0.01)
    assert found["high"] == pytest.approx(1500.0, rel=0.01) and found["above_high"] == pytest.approx(1500.0,
                                                                                                     rel=0.01)


@pytest.mark.parametrize("share, passes", [(0.149, True), (0.151, False)])
def test_a_steady_state_resistance_just_inside_and_just_past_its_share(share, passes):
    measured = {"high": 1500.0, "low": 1000.0}
    written = {"high": 1.5 * (1 + share), "low": 1.0 * (1 - share)}
    rows = thevenin.steady_state_rows(written, measured, "here")
    assert all((row["ratio"] <= 1) == passes for row in rows)


def test_a_high_and_low_swapped_fail_the_second_simulation():
    rows = thevenin.steady_state_rows({"high": 1.0, "low": 1.5}, {"high": 1500.0, "low": 1000.0}, "here")
    assert all(row["ratio"] > 1 for row in rows)
    # a level left out of the Liberty is not compared, and nothing to compare is an error
    assert [row["edge"] for row in thevenin.steady_state_rows({"high": 1.5}, {"high": 1500.0, "low": 1000.0},
                                                              "here")] == ["steady_state_resistance_high"]
    with pytest.raises(AtlasError, match="no steady_state_resistance_high or _low"):
        thevenin.steady_state_rows({}, {"high": 1500.0, "low": 1000.0}, "here")


def edge_of(fits, start_level=0, pair=("L1", "H3")):
    return {"name": "CELL_QN_CLK_rise", "pin": "QN", "related_pin": "CLK", "edge": "rise", "ramp": "R",
            "start_level": start_level, "pair": list(pair), "states": ["CLK=0 D=1 QN=0", "CLK=0 D=0 QN=0"],
            "points": [{"transition_ps": t, "edge_start_ps": v, "edge_time_ps": 2 * v, "fit_ratio": 0.5}
                       for t, v in POINTS]}


def test_the_model_text_holds_one_subcircuit_per_edge_with_its_ports_and_parameter():
    fits = fits_of()
    entry = {"levels": fits, "capacitance_ff": 2.0, "steady_state": thevenin.steady_state(fits, VDD)}

    class Corner:
        name = "tt_0p70v_25c"
        temp = 25.0

    text = thevenin.model_text("Generated by a test", Corner, "CELL", "QN", entry, [edge_of(fits)], VDD)
    assert ".subckt CELL_QN_CLK_rise CLK QN VDD VSS tin=5e-12" in text
    assert "* edge CELL_QN_CLK_rise: pin=QN related=CLK output=rise ramp=R" in text
    assert "* fitted and replayed in the side states CLK=0 D=1 QN=0; CLK=0 D=0 QN=0" in text
    one = thevenin.model_text("Generated by a test", Corner, "CELL", "QN", entry,
                              [dict(edge_of(fits), states=["CLK=0 D=1 QN=0"])], VDD)
    assert "* fitted and replayed in the side state CLK=0 D=1 QN=0\n" in one
    assert thevenin.model_edges(text, "here") == [{"name": "CELL_QN_CLK_rise", "pin": "QN", "related_pin": "CLK",
                                                  "edge": "rise", "ramp": "R"}]
    # behavioural sources and capacitors only
    devices = [line.split()[0][0].lower() for line in text.splitlines()
               if line and line[0] not in "*." and not line.startswith("+")]
    assert set(devices) <= {"b", "c"}
    with pytest.raises(AtlasError, match="differ"):
        thevenin.model_edges(text.replace("* edge CELL_QN_CLK_rise", "* edge OTHER"), "here")


def test_a_model_waveform_rises_from_the_low_level_to_the_high_one():
    fits = fits_of()
    t, v = thevenin.model_waveform(fits, 0, (0, 2), 10.0, 20.0, 5.0, 400.0)
    assert v[0] == pytest.approx(thevenin.equilibrium(fits[0]["segments"]), abs=1e-9)
    assert abs(v[-1] - thevenin.equilibrium(fits[1]["segments"])) < 0.002
    # nothing moves before the edge starts
    assert np.all(v[t < 10.0] == v[0])


def test_a_garbled_thevenin_miss_row_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("miss:thevenin:tt_0p70v_25c/CELL\n")
    with pytest.raises(AtlasError, match="a Thevenin miss must read"):
        thevenin.read_misses(tmp_path)
    (tmp_path / "signoff" / "pending").write_text("miss:thevenin:tt_0p70v_25c/CELL/CELL_QN_CLK_rise  replay 1.2\n")
    assert thevenin.read_misses(tmp_path) == {("tt_0p70v_25c", "CELL", "CELL_QN_CLK_rise"): "replay 1.2"}


def test_a_fit_just_past_the_five_percent_limit_fails_and_just_under_passes(monkeypatch):
    volts = np.linspace(-0.2 * VDD, 1.2 * VDD, 141)
    amps = np.interp(volts, [volts[0], 0.1, 0.3, 0.5, volts[-1]], [-1e-4, 0.5e-4, 1.6e-4, 1.8e-4, 2.0e-4])
    share = thevenin.fit_segments(volts, amps, VDD, 0, "here")["error_share"]
    assert 0.001 < share < thevenin.FIT_SHARE
    monkeypatch.setattr(thevenin, "FIT_SHARE", share * (1 - 1e-6))
    with pytest.raises(AtlasError, match="three segments miss the curve"):
        thevenin.fit_segments(volts, amps, VDD, 0, "here")
    monkeypatch.setattr(thevenin, "FIT_SHARE", share * (1 + 1e-6))
    thevenin.fit_segments(volts, amps, VDD, 0, "here")


def test_the_replay_bound_is_five_percent_or_two_ps_whichever_is_larger():
    # by hand: 5% of 30 ps is 1.5 ps, under the 2 ps floor; 5% of 60 ps is 3 ps
    assert thevenin.bound(30.0, thevenin.BOUND_PS) == 2.0
    assert thevenin.bound(60.0, thevenin.BOUND_PS) == pytest.approx(3.0)
    assert thevenin.bound(-60.0, thevenin.BOUND_PS) == pytest.approx(3.0)


def test_the_pin_capacitance_of_a_sweep_by_hand():
    # an up ramp carries C dV/dt more than the static current, a down ramp as much less
    grid = np.linspace(-0.2 * VDD, 1.2 * VDD, 141)
    rate = 1.4 * VDD / (thevenin.SWEEP_RAMP_PS * 1e-12)
    static = grid / 5e3
    found = thevenin.output_capacitance(grid, static + 2e-15 * rate, static - 2e-15 * rate, VDD)
    assert found == pytest.approx(2e-15)


# side states

ASR = "DFFASRHQNx1_ASAP7_75t_R"


class FakeCell:
    name = ASR
    inputs = ["CLK", "D", "SETN", "RESETN"]

    @staticmethod
    def output_ports():
        return ["QN"]

    @staticmethod
    def storage_nodes():
        return []

    @staticmethod
    def probe_node(net):
        return net


def asr_states():
    """CLK and D at either level with either stored value, and set asserted."""
    states = []
    for clk, d, qn in itertools.product((0, 1), repeat=3):
        states.append({"CLK": clk, "D": d, "SETN": 1, "RESETN": 1, "QN": qn})
        states.append({"CLK": clk, "D": d, "SETN": 0, "RESETN": 1, "QN": 0})
    return states


def asr_context(project):
    class Corner:
        name = "tt_0p70v_25c"
        temp = 25.0

    class FakeContext:
        cell = FakeCell
        corner = Corner
        vdd = VDD
        description = project.cell(ASR)

        @staticmethod
        def deck_values():
            return {"cell": ASR, "corner": Corner.name, "model": "card.pm", "netlist": "cell.sp", "temp": "25",
                    "vdd": f"{VDD:g}", "options": ""}

    return FakeContext


def test_every_side_state_of_the_set_and_reset_arcs_is_an_edge_side(project):
    context = asr_context(project)
    found = {(arc["related_pin"], edge): specs for arc, edge, specs, _ in thevenin.arc_edges(context)}
    assert sorted(found) == [("CLK", "fall"), ("CLK", "rise"), ("RESETN", "rise"), ("SETN", "fall")]
    sides = thevenin.edge_sides(context, asr_states(), found[("SETN", "fall")], "here")
    assert [(s["state"]["CLK"], s["state"]["D"], s["state"]["QN"]) for s in sides] == [
        (0, 0, 1), (0, 1, 1), (1, 0, 1), (1, 1, 1)]
    assert {s["ramp"] for s in sides} == {"F"}
    # a side state that ramps the related pin the other way, or that no reachable state holds, fails
    wrong = found[("SETN", "fall")] + [{"state": "CLK=0 D=0 SETN=0 RESETN=1 QN=0", "ramp": "SETN=R"}]
    with pytest.raises(AtlasError, match="ramp the related pin both ways"):
        thevenin.edge_sides(context, asr_states(), wrong, "here")
    with pytest.raises(AtlasError, match="no reachable state"):
        thevenin.edge_sides(context, asr_states()[:2], found[("SETN", "fall")], "here")


def model_targets(fits, ts, te, loads, shift=0.0):
    """The model's own delay and slew at each load, the delays moved by shift ps."""
    found = []
    for load in loads:
        t, v = thevenin.model_waveform(fits, 0, (0, 2), ts, te, load + 1.0, 600.0)
        figures = thevenin.edge_figures(t, v, VDD, True)
        found.append((load, {"delay": figures["delay"] + shift, "slew": figures["slew"]}))
    return found


def test_the_fit_of_edge_times_is_the_worst_over_every_side_state_in_both_orders():
    fits = fits_of()
    own = model_targets(fits, 10.0, 20.0, [1.0, 10.0])
    alone = thevenin.fit_edge_times(fits, 0, (0, 2), VDD, own, 1.0)[2]
    # a second side state 30 ps slower than the model can be: no one edge start serves both
    slower = model_targets(fits, 10.0, 20.0, [1.0, 10.0], shift=30.0)
    both = [thevenin.fit_edge_times(fits, 0, (0, 2), VDD, targets, 1.0)[2]
            for targets in (own + slower, slower + own)]
    assert alone < 1.0
    assert both[0] == pytest.approx(both[1]) and both[0] > 2.0


def test_a_fitted_edge_with_a_side_state_not_run_fails():
    class Corner:
        name = "tt_0p70v_25c"

    class FakeContext:
        cell = FakeCell
        corner = Corner
        vdd = VDD

    arc = {"pin": "QN", "related_pin": "SETN"}
    edge = {"arc": arc, "edge": "fall", "start_level": 1, "ramp": "F",
            "sides": [{"spec": {"state": "CLK=0 D=0 SETN=1 RESETN=1 QN=1"}}, {"spec": {"state": "CLK=1 D=0 SETN=1 "
                                                                                       "RESETN=1 QN=1"}}]}
    with pytest.raises(AtlasError, match="no run with CLK=0 D=0 SETN=1 RESETN=1 QN=1 at 5 ps and 0.72 fF"):
        thevenin.edge_targets(FakeContext, {}, edge, {}, [5.0], [0.72])


LOW, HIGH = "CLK=0 D=0 SETN=1 RESETN=1 QN=1", "CLK=1 D=0 SETN=1 RESETN=1 QN=1"


@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
def test_the_worst_replay_row_names_its_side_state_in_both_orders(order):
    slow = {LOW: {"delay": 64.9, "slew": 30.0}, HIGH: {"delay": 75.1, "slew": 30.0}}
    rows = thevenin.edge_rows("E", "40 ps, 5.76fF", [(state, slow[state]) for state in order],
                              {"delay": 63.5, "slew": 30.0})
    worst = thevenin.worst_rows(rows)["E"]
    # by hand: |63.5 - 75.1| over 5% of 75.1 (3.755 ps) is 3.089; |63.5 - 64.9| over 3.245 ps is 0.431
    assert worst["state"] == HIGH and worst["figure"] == "delay"
    assert worst["ratio"] == pytest.approx(11.6 / 3.755)
    assert min(row["ratio"] for row in rows if row["figure"] == "delay") == pytest.approx(1.4 / 3.245)
    assert "with CLK=1 D=0 SETN=1 RESETN=1 QN=1, 40 ps, 5.76fF, delay" in thevenin.miss_reason(worst, "today")


def test_a_replay_row_just_inside_and_just_past_its_bound():
    # 5% of 60 ps is 3 ps
    rows = thevenin.edge_rows("E", "p", [(LOW, {"delay": 60.0, "slew": 10.0})], {"delay": 62.99, "slew": 10.0})
    assert thevenin.worst_rows(rows)["E"]["ratio"] < 1
    rows = thevenin.edge_rows("E", "p", [(LOW, {"delay": 60.0, "slew": 10.0})], {"delay": 63.01, "slew": 10.0})
    assert thevenin.worst_rows(rows)["E"]["ratio"] > 1


def test_a_replay_point_without_a_clean_edge_fails_or_misses():
    with pytest.raises(AtlasError, match="with CLK=1 .*: the netlist's output makes no clean edge"):
        thevenin.edge_rows("E", "p", [(LOW, {"delay": 60.0, "slew": 10.0}), (HIGH, None)],
                           {"delay": 60.0, "slew": 10.0})
    rows = thevenin.edge_rows("E", "p", [(LOW, {"delay": 60.0, "slew": 10.0})], None)
    assert thevenin.worst_rows(rows)["E"]["ratio"] == float("inf")
    with pytest.raises(AtlasError, match="not a number"):
        thevenin.worst_rows([dict(rows[0], ratio=float("nan"))])


class StandInRunner:
    """Answers every replay job with a waveform: the netlist's SETN fall of QN is later with CLK high."""

    def __init__(self, delays):
        self.delays, self.jobs = delays, []

    def run(self, jobs, label):
        self.jobs += jobs
        return [[self.plot(job)] for job in jobs]

    def plot(self, job):
        t = np.linspace(0.0, 5e-9, 50001)
        if "held" in job.name:
            return Plot({"v(QN)": np.full_like(t, 0.05)}, t)
        ramp = (thevenin.QUIET_PS + np.array([0.0, 25.0])) * 1e-12
        setn = np.interp(t, ramp, [VDD, 0.0])
        side = job.name.split("/")[-2]
        delay = self.delays[int(side.split("-")[1]) if "-" in side else 0] if side.startswith("netlist") else 60.0
        middle = (thevenin.QUIET_PS + 12.5 + delay) * 1e-12
        qn = np.interp(t, [middle - 15e-12, middle + 15e-12], [VDD, 0.0])
        return Plot({"v(SETN)": setn, "v(QN)": qn, "v(far)": qn}, t)


def test_the_replay_runs_the_netlist_in_every_side_state_and_judges_each(project, tmp_path, monkeypatch):
    context = asr_context(project)
    name = f"{ASR}_QN_SETN_fall"
    model = tmp_path / "model.sp"
    model.write_text(f".subckt {name} SETN QN VDD VSS\n* edge {name}: pin=QN related=SETN output=fall ramp=F\n"
                     f".ends {name}\n")
    monkeypatch.setattr("margin_atlas.clocked.saved_starts",
                        lambda requests, runner: [None] * len(requests))
    points = {"replay_transition_ps": [20.0], "replay_load_ff": [2.0], "replay_rc": {"ohm": 1000, "ff": 11.52},
              "dc_load_kohm": 10}
    runner = StandInRunner([60.0, 61.0, 75.0, 74.0])
    rows, worst = thevenin.replay_cell(context, asr_states(), {}, runner, {"QN": model}, points)
    states = [row["state"] for row in rows if row["edge"] == name and row["figure"] == "delay"]
    assert sorted(set(states)) == sorted(s["state"] for s in project.cell(ASR)["arc"][1]["fall"])
    assert len(states) == 4 * 2
    # one model run a point, the netlist once a side state, and the two held levels twice
    assert len(runner.jobs) == 2 * (4 + 1) + 2 * 2
    worst_row = thevenin.worst_rows(rows)[name]
    assert worst_row["state"].startswith("CLK=1 D=0") and worst_row["ratio"] == pytest.approx(worst[name])
    assert worst[name] == pytest.approx(15.0 / (0.05 * 75.0), rel=1e-3)
