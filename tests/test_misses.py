import pytest

from margin_atlas import AtlasError, misses

TABLES = [
    {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "rise_constraint": [[1.0]],
     "fall_constraint": [[2.0]]},
    {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "fall_constraint": [3.0]},
]


def write(tmp_path, text):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "pending").write_text(text)
    return tmp_path


def test_listed_edges_are_left_out_and_the_rest_kept(tmp_path):
    root = write(tmp_path, "plan:power   not built yet\n"
                           "miss:constraint:tt/CELL/setup_rising/D/fall  bracket broken at 180/180 ps\n"
                           "miss:constraint:tt/CELL/min_pulse_width/CLK/fall  searched 1 ps against 2 ps\n")
    found = misses.read_misses(root)
    assert found[("tt", "CELL", "setup_rising", "D", "fall")] == "bracket broken at 180/180 ps"
    kept = misses.kept_constraints("tt", "CELL", TABLES, found)
    assert kept == [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "rise_constraint": [[1.0]]}]
    # another corner and another cell keep everything
    assert misses.kept_constraints("ss", "CELL", TABLES, found) == TABLES
    assert misses.kept_constraints("tt", "OTHER", TABLES, found) == TABLES


@pytest.mark.parametrize("row, message", [
    ("miss:constraint:tt/CELL/setup_rising/D/both  x\n", "must read"),
    ("miss:constraint:tt/CELL/setup_rising/D/fall\n", "must read"),
    ("miss:constraint:tt/CELL/setup_rising/D/fall  x\nmiss:constraint:tt/CELL/setup_rising/D/fall  y\n", "twice"),
])
def test_garbled_or_repeated_rows_fail(tmp_path, row, message):
    with pytest.raises(AtlasError, match=message):
        misses.read_misses(write(tmp_path, row))


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(AtlasError, match="pending"):
        misses.read_misses(tmp_path)
