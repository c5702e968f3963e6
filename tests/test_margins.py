import math
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import CubicSpline, PchipInterpolator

from margin_atlas import AtlasError, config, margins
from margin_atlas.jobs import Runner
from margin_atlas.margins import Curve

VDD = 0.7


def inverter(x, midpoint=0.35, gain=40.0):
    return VDD / 2 * (1 - np.tanh(gain * (x - midpoint)))


def hand_points(midpoint=0.35, gain=40.0):
    # |dy/dx| = (VDD gain / 2) sech^2(gain (x - m)) = 1
    offset = math.acosh(math.sqrt(VDD * gain / 2)) / gain
    vil, vih = midpoint - offset, midpoint + offset
    return vil, vih, float(inverter(vih)), float(inverter(vil))


SWEEP = np.linspace(0, VDD, 701)


def test_inverting_curve_against_hand_calculation():
    figures = margins.unity_points(SWEEP, inverter(SWEEP))
    vil, vih, vol, voh = hand_points()
    assert figures["vil"] == pytest.approx(vil, abs=1e-4)
    assert figures["vih"] == pytest.approx(vih, abs=1e-4)
    assert figures["vol"] == pytest.approx(vol, abs=1e-4)
    assert figures["voh"] == pytest.approx(voh, abs=1e-4)
    # a factor of two on the gain or a swapped edge moves these by far more than 1e-4
    assert vil < 0.35 < vih and vol < voh


def test_non_inverting_curve_reads_like_an_inverting_one():
    figures = margins.unity_points(SWEEP, VDD - inverter(SWEEP))
    vil, vih, vol, voh = hand_points()
    assert figures["vil"] == pytest.approx(vil, abs=1e-4)
    assert figures["vih"] == pytest.approx(vih, abs=1e-4)
    assert figures["vol"] == pytest.approx(VDD - voh, abs=1e-4)
    assert figures["voh"] == pytest.approx(VDD - vol, abs=1e-4)


def test_downward_sweep_gives_the_same_figures():
    upward = margins.unity_points(SWEEP, inverter(SWEEP))
    downward = margins.unity_points(SWEEP[::-1], inverter(SWEEP[::-1]))
    for key in upward:
        assert downward[key] == pytest.approx(upward[key], abs=1e-9)


# a non-inverting stage whose output moves about 590 mV within one 1 mV sweep step, as
# SDFLx1's SE curves with D high and SI low do at tt_0p70v_25c
STEEP_GAIN = 2460.0
STEEP_MIDPOINT = 0.3474


def test_a_curve_that_jumps_within_a_sweep_step_gives_exactly_its_two_unity_points():
    curve = VDD - inverter(SWEEP, STEEP_MIDPOINT, STEEP_GAIN)
    assert 0.55 < np.max(np.diff(curve)) < 0.60
    vil, vih, _, _ = hand_points(STEEP_MIDPOINT, STEEP_GAIN)
    # a cubic spline rings there and crosses slope 1 many times, further out than the curve
    spline = margins.slope_points(CubicSpline(SWEEP, curve))
    assert len(spline) > 10 and spline.min() < vil - 0.002 and spline.max() > vih + 0.002
    _, _, points = margins.unity_crossings(SWEEP, curve)
    assert len(points) == 2
    # the sweep resolves the curve to its step, so each point lies within half a step
    assert points[0] == pytest.approx(vil, abs=0.0005)
    assert points[1] == pytest.approx(vih, abs=0.0005)
    figures = margins.unity_points(SWEEP[::-1], curve[::-1])
    assert (figures["vil"], figures["vih"]) == (points[0], points[1])
    # the stage does not invert, so the low output stands at VIL
    assert figures["vol"] == pytest.approx(VDD - inverter(vil, STEEP_MIDPOINT, STEEP_GAIN), abs=0.001)
    assert figures["voh"] == pytest.approx(VDD - inverter(vih, STEEP_MIDPOINT, STEEP_GAIN), abs=0.001)


def test_a_smooth_curve_keeps_the_spline_points():
    curve = inverter(SWEEP)
    spline = np.sort(margins.slope_points(CubicSpline(SWEEP, curve)))
    monotone = np.sort(margins.slope_points(PchipInterpolator(SWEEP, curve)))
    # both find the two points, and they differ by far less than any bound
    assert len(spline) == len(monotone) == 2 and not np.array_equal(spline, monotone)
    _, _, points = margins.unity_crossings(SWEEP, curve)
    assert np.array_equal(points, spline)


def test_a_curve_with_four_crossings_in_both_interpolants_keeps_the_outermost():
    # two steps in series: the slope crosses magnitude 1 four times
    curve = 0.5 * (inverter(SWEEP, 0.25) + inverter(SWEEP, 0.45))
    _, _, points = margins.unity_crossings(SWEEP, curve)
    assert len(points) == 4
    figures = margins.unity_points(SWEEP, curve)
    assert (figures["vil"], figures["vih"]) == (points[0], points[-1])


def test_flat_curve_raises():
    with pytest.raises(AtlasError, match="slope magnitude 1"):
        margins.unity_points(SWEEP, np.full_like(SWEEP, 0.69998) + 1e-6 * SWEEP)


def test_garbled_curve_raises():
    with pytest.raises(AtlasError):
        margins.unity_points(SWEEP[:3], inverter(SWEEP[:3]))
    with pytest.raises(AtlasError, match="repeats"):
        margins.unity_points(np.zeros(10), np.zeros(10))


def unequal_pair():
    a = {"vil": 0.30, "vih": 0.40, "vol": 0.02, "voh": 0.66}
    b = {"vil": 0.31, "vih": 0.39, "vol": 0.03, "voh": 0.65}
    return a, b


def test_worst_of_in_both_orders():
    a, b = unequal_pair()
    for order in ([a, b], [b, a]):
        worst = margins.worst(order)
        assert worst["vil"] == 0.30 and worst["vih"] == 0.40
        assert worst["vol"] == 0.03 and worst["voh"] == 0.65
        assert worst["nml"] == pytest.approx(0.27) and worst["nmh"] == pytest.approx(0.25)


def test_worst_of_nothing_raises():
    with pytest.raises(AtlasError):
        margins.worst([])


def test_library_margin_against_hand_calculation():
    cell = {"pins": {
        "A": {"direction": "input", "vil": 0.30, "vih": 0.40},
        "B": {"direction": "input", "vil": 0.28, "vih": 0.37},
        "Y": {"direction": "output", "vol": 0.02, "voh": 0.66},
        "Z": {"direction": "output", "vol": 0.05, "voh": 0.68},
    }}
    library = margins.library_margin([cell])
    # worst receiver: VIL 0.28, VIH 0.40; worst driver: VOL 0.05, VOH 0.66
    assert library["nml"] == pytest.approx(0.28 - 0.05)
    assert library["nmh"] == pytest.approx(0.66 - 0.40)


class FakePlot:
    def __init__(self, vectors):
        self.vectors = vectors

    def __getitem__(self, name):
        return self.vectors[name]


class FakeContext:
    vdd = VDD

    class cell:
        name = "FAKE"


def curve():
    return Curve("A", "input", 0, "A", ("Y",), (), (), False)


@pytest.mark.parametrize("share, kept", [(0.899, False), (0.901, True)])
def test_swing_just_under_ninety_percent_is_dropped(share, kept):
    y = VDD / 2 + share * (inverter(SWEEP) - VDD / 2)
    swing = y.max() - y.min()
    assert (swing >= 0.9 * VDD) == kept
    plot = FakePlot({"v(a)": SWEEP, "v(y)": y})
    found = margins.reduce_curve(FakeContext, curve(), plot, "v(a)", ["v(y)"])
    assert bool(found) == kept


def test_short_sweep_raises():
    plot = FakePlot({"v(a)": SWEEP[:500], "v(y)": inverter(SWEEP[:500])})
    with pytest.raises(AtlasError, match="points"):
        margins.reduce_curve(FakeContext, curve(), plot, "v(a)", ["v(y)"])


@pytest.mark.parametrize("value, level", [(0.069, 0), (0.071, None), (0.629, None), (0.631, 1)])
def test_logic_level_limits(value, level):
    assert margins.logic_level(value, VDD) == level


def test_single_unity_point_names_the_curve():
    # slope 2x/VDD crosses 1 once, and the curve still swings the whole supply
    curve = Curve("SE", "input", 5, "SE", ("11",), (("CLK", 1), ("D", 1)), (("9", 1),), False)
    plot = FakePlot({"v(se)": SWEEP, "v(y)": SWEEP ** 2 / VDD})
    with pytest.raises(AtlasError, match=r"FAKE pin SE, stage S5 output 11, side inputs .*'CLK': 1.*'9': 1.*1 point"):
        margins.reduce_curve(FakeContext, curve, plot, "v(se)", ["v(y)"])


# switch-level control, no ngspice

@pytest.fixture(scope="module")
def sdflx1(project, kit):
    from margin_atlas import kit as kitlib, netlist
    return netlist.Cell("SDFLx1_ASAP7_75t_R", kitlib.cut_cell(kit.netlist, "SDFLx1_ASAP7_75t_R"))


@pytest.mark.parametrize("clock, switched", [({"4": 0, "9": 1}, ["11"]), ({"4": 1, "9": 0}, [])])
def test_se_switches_the_mux_only_while_the_master_is_open(sdflx1, clock, switched):
    mux = sdflx1.stages[5]
    levels = dict(clock, **{"10": 1, "D": 1, "SI": 0})
    assert sdflx1.controlled_outputs("SE", mux, levels) == switched


def test_se_does_not_switch_the_mux_when_d_equals_si(sdflx1):
    mux = sdflx1.stages[5]
    for level in (0, 1):
        assert sdflx1.controlled_outputs("SE", mux, {"4": 0, "9": 1, "10": 1, "D": level, "SI": level}) == []


def test_missing_side_level_raises(sdflx1):
    with pytest.raises(AtlasError, match="no level for SI"):
        sdflx1.controlled_outputs("SE", sdflx1.stages[5], {"4": 0, "9": 1, "10": 1, "D": 1})


# new cells at tt_0p70v_25c, a handful of decks

CURVES = {c["name"]: c for c in config.read_toml(Path(__file__).parent / "cases" / "new_cell_curves.toml")["curve"]}


def run_curves(context_of, kit, names):
    planned = []
    for name in names:
        entry = CURVES[name]
        context, build = context_of("tt_0p70v_25c", entry["cell"])
        stage = context.cell.stages[entry["stage"]]
        curve = Curve(entry["pin"], "input", entry["stage"], entry["pin"], stage.outputs,
                      tuple(entry["pins"].items()), tuple(entry["held"].items()), entry["descending"])
        planned.append((name, entry, context, curve, *margins.curve_job(context, curve)))
    results = Runner(build, kit.osdi, workers=3).run([job for _, _, _, _, job, _, _ in planned])
    figures = {}
    for (name, entry, context, curve, job, swept, measured), plots in zip(planned, results):
        plot = plots[0]
        vector = measured[curve.outputs.index(entry["output"])]
        found = [f for f in margins.reduce_curve(context, curve, plot, swept, measured) if f["output"] == entry["output"]]
        assert len(found) == 1, f"{name}: output {entry['output']} does not swing 90% of the supply"
        figures[name] = dict(found[0], x=plot[swept], y=plot[vector])
    return figures


def test_sdflx1_se_curve_is_non_inverting(context_of, kit):
    figures = run_curves(context_of, kit, ["sdflx1_se_mux_d1_si0", "sdflx1_se_mux_d0_si1", "sdflx1_se_inverter"])
    rising = figures["sdflx1_se_mux_d1_si0"]
    assert rising["y"][-1] - rising["y"][0] > 0.9 * VDD
    assert figures["sdflx1_se_mux_d0_si1"]["y"][0] - figures["sdflx1_se_mux_d0_si1"]["y"][-1] > 0.9 * VDD
    for name, entry in figures.items():
        assert entry["vil"] < entry["vih"] and entry["vol"] < entry["voh"], name
    pin = margins.worst(list(figures.values()))
    assert pin["nml"] == pytest.approx(0.28, abs=0.02)
    assert pin["nmh"] == pytest.approx(0.28, abs=0.02)


def test_dffasrhqnx1_set_and_reset_curves_have_two_unity_points(context_of, kit):
    figures = run_curves(context_of, kit, ["dffasrhqnx1_resetn_nand", "dffasrhqnx1_setn_slave"])
    for name, entry in figures.items():
        # swept down from the released level
        assert entry["x"][0] == pytest.approx(VDD) and entry["x"][-1] == pytest.approx(0.0), name
        assert 0.2 < entry["vil"] < entry["vih"] < 0.5, name
        assert entry["vol"] < 0.1 and entry["voh"] > 0.6, name


# DFFASRHQNx1 SETN with CLK high after a 0 is stored, at tt_0p55v_25c

def test_dffasrhqnx1_setn_curve_with_clk_high_is_run_and_sets_no_figure(context_of, kit):
    context, build = context_of("tt_0p55v_25c", "DFFASRHQNx1_ASAP7_75t_R")
    runner = Runner(build, kit.osdi, workers=4)
    states = margins.read_states(context, runner.run(margins.state_jobs(context)))
    assert any(s["CLK"] == 1 and s["RESETN"] == 1 and s["SETN"] == 1 and s["9"] == 1 and s["QN"] == 1
               for s in states)

    # CLK reaches S5 through nets 4 and 6, which are side inputs, so the state is not folded
    curves, _ = margins.plan_curves(context, states, context.active_low())
    setn = [c for c in curves if c.pin == "SETN"]
    clock_high = [c for c in setn if dict(c.held) == {"12": 1, "4": 0, "6": 1, "9": 1}]
    assert len(clock_high) == 1 and dict(clock_high[0].pins)["CLK"] == 1

    jobs = [margins.curve_job(context, c) for c in setn]
    high, low = [], []
    for curve, (_, swept, measured), plots in zip(setn, jobs, runner.run([j for j, _, _ in jobs])):
        found = margins.reduce_curve(context, curve, plots[0], swept, measured)
        (high if curve in clock_high else low).extend(found)
    at_11 = [f for f in high if f["output"] == "11"]
    assert len(at_11) == 1
    assert at_11[0]["vil"] == pytest.approx(0.25935, abs=5e-4)

    # VIH ties the CLK-low curves at net 7 (the same NAND), so allow 0.01 mV
    kept, every = margins.worst(low), margins.worst(low + high)
    assert kept["vil"] == pytest.approx(0.25886, abs=5e-4)
    for key in ("vil", "vih", "vol", "voh"):
        assert every[key] == pytest.approx(kept[key], abs=1e-5), key
