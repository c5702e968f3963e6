import math

import numpy as np
import pytest

from margin_atlas import AtlasError, margins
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
