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
