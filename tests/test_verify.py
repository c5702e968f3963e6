from pathlib import Path

import pytest

from margin_atlas import AtlasError, verify

LIBERTY = (Path(__file__).resolve().parent / "cases" / "voltage_groups.lib").read_text()


@pytest.mark.parametrize("reference, expected", [(0.19, 0.010), (0.20, 0.010), (0.21, 0.0105), (-0.3, 0.015)])
def test_bound_is_five_percent_or_ten_millivolts(reference, expected):
    assert verify.bound(reference) == pytest.approx(expected)


def test_worst_of_in_both_orders():
    a = {"vil": 0.30, "vih": 0.40, "vol": 0.02, "voh": 0.66}
    b = {"vil": 0.31, "vih": 0.39, "vol": 0.03, "voh": 0.65}
    for order in ([a, b], [b, a]):
        assert verify.worst_of(order) == {"vil": 0.30, "vih": 0.40, "vol": 0.03, "voh": 0.65}


def test_liberty_voltages_follow_pin_references(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(LIBERTY)
    assert verify.liberty_voltages(path, "C") == {"A": {"vil": 0.30, "vih": 0.40}, "Y": {"vol": 0.02, "voh": 0.68}}


def test_the_pins_of_a_scan_cells_test_cell_are_not_read(tmp_path):
    # a test_cell repeats the pins with no voltage groups, as the writer gives SDFLx1
    path = tmp_path / "x.lib"
    path.write_text(LIBERTY.replace("  cell (C) {\n", "  cell (C) {\n    test_cell () { pin (A) { direction : input; } "
                                                     "ff (IQ, IQN) { clocked_on : \"A\"; } }\n"))
    assert "test_cell" in path.read_text()
    assert verify.liberty_voltages(path, "C") == {"A": {"vil": 0.30, "vih": 0.40}, "Y": {"vol": 0.02, "voh": 0.68}}


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(AtlasError, match="missing"):
        verify.liberty_voltages(tmp_path / "none.lib", "C")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(LIBERTY.replace("input_voltage : C_A;", "input_voltage : C_B;"))
    with pytest.raises(AtlasError, match="no voltage group"):
        verify.liberty_voltages(path, "C")
    path.write_text(LIBERTY[:-4])
    with pytest.raises(AtlasError, match="not closed"):
        verify.liberty_voltages(path, "C")


def test_unknown_cell_in_liberty_fails(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(LIBERTY)
    with pytest.raises(AtlasError, match="0 cells"):
        verify.liberty_voltages(path, "D")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert verify.main(["margins", "DHLx1_ASAP7_75t_R"]) == 1
    assert "not set" in capsys.readouterr().err


def found(vil, vih, vol, voh, swing=0.7):
    # a curve's meas lines: the inputs and outputs at its two unity-slope points
    return {"first_input": vil, "last_input": vih, "first_output": voh, "last_output": vol, "swing": swing}


LEVELS = {"A": {"vil": 0.30, "vih": 0.40}, "Y": {"vol": 0.02, "voh": 0.68}}
FIGURES = {"vil": 0.30, "vih": 0.40, "vol": 0.02, "voh": 0.68}


@pytest.mark.parametrize("liberty_vil, table_vil", [(0.305, 0.32), (0.32, 0.305)])
def test_a_pin_takes_the_worse_of_the_liberty_and_the_table_in_either_order(liberty_vil, table_vil):
    items = [("A", found(0.30, 0.40, 0.02, 0.68)), ("Y", found(0.30, 0.40, 0.02, 0.68))]
    committed = {"A": {"vil": liberty_vil, "vih": 0.40}, "Y": LEVELS["Y"]}
    table = {"A": dict(FIGURES, vil=table_vil), "Y": FIGURES}
    judged = verify.judged_pins("C", items, 0.7, committed, committed, table)
    # 20 mV off a 0.30 V figure, whose bound is 5% of it (15 mV)
    assert judged["A"]["ratio"] == pytest.approx(0.020 / 0.015) and judged["Y"]["ratio"] == 0.0
    assert judged["A"]["curves"] == 1


def test_a_pin_without_a_proven_curve_or_one_not_asked_for_fails():
    items = [("A", found(0.30, 0.40, 0.02, 0.68))]
    with pytest.raises(AtlasError, match=r"pins \['Y'\] have no proven curve"):
        verify.judged_pins("C", items, 0.7, LEVELS, LEVELS)
    with pytest.raises(AtlasError, match=r"\['A'\] are proven but not asked for"):
        verify.judged_pins("C", items + [("Y", found(0.3, 0.4, 0.02, 0.68))], 0.7, LEVELS, ["Y"])


def test_a_result_table_missing_a_figure_fails():
    items = [("A", found(0.30, 0.40, 0.02, 0.68))]
    table = {"A": {"vil": 0.30, "vih": 0.40, "vol": 0.02}}
    with pytest.raises(AtlasError, match="gives pin A no voh"):
        verify.judged_pins("C", items, 0.7, LEVELS, ["A"], table)


def test_a_curve_that_swings_too_little_fails():
    with pytest.raises(AtlasError, match="swings only"):
        verify.judged_pins("C", [("A", found(0.3, 0.4, 0.02, 0.68, swing=0.62))], 0.7, LEVELS, ["A"])
