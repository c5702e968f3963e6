"""The proof reports and the CI check of the committed Liberty against their digests."""

from pathlib import Path

import pytest

from margin_atlas import AtlasError, digests, proof_constraints, verify

LIBERTY = Path(__file__).resolve().parent / "cases" / "proven.lib"


class Cell:
    name = "PROVEN"


class Context:
    cell = Cell()


def check_of(table, edge, broken=False, ratio=None):
    found = {"context": Context(), "entry": table, "edge": edge, "slews": (22.5, 180.0), "value": 3.0,
             "bound": 2.0, "broken": broken}
    if ratio is not None:
        searched = 3.0 + 2.0 * ratio
        found.update(searched=searched, ratio=ratio, by_start={"clocked": searched - 1.0, "dc": searched},
                     set_by="dc")
    return found


def reports(folder, liberty=LIBERTY, broken=(), margin_ratio=0.2):
    """Both reports of a whole proof of the Liberty, as the writers make them."""
    tables = proof_constraints.liberty_constraints(liberty, "PROVEN")
    checks, searched = [], []
    for table in tables:
        for edge in ("rise", "fall"):
            if f"{edge}_constraint" in table:
                checks.append(check_of(table, edge, (table["timing_type"], edge) in broken))
    searched.append(check_of(tables[0], "fall", ratio=0.25))
    constraint = folder / "constraint_proof.md"
    constraint.write_text(digests.constraint_report("made by a test", "tt", liberty.name, checks, searched,
                                                    [("PROVEN", t) for t in tables], 12, 3.5))
    pins = []
    for pin, levels in verify.liberty_voltages(liberty, "PROVEN").items():
        figures = {"vil": 0.3, "vih": 0.41, "vol": 0.02, "voh": 0.68}
        pins.append(("PROVEN", pin, levels, figures, 1, margin_ratio))
    curve = {"stage": "S1", "swept": "D", "output": "n1", "descending": False, "pins": {"CLK": 0, "D": 0.0},
             "held": {}}
    margin = folder / "margin_proof.md"
    margin.write_text(digests.margin_report("made by a test", "tt", liberty.name, pins,
                                            [("PROVEN", "D", curve)], 1, 0.4))
    return constraint, margin


def count(liberty, constraint, margin):
    found, counted = digests.unproven([liberty], digests.read_constraint_report(constraint),
                                      digests.read_margin_report(margin)["pins"])
    return found, counted


def start_record(table, edge, names, clocked, dc, half=()):
    record = {key: table[key] for key in ("timing_type", "pin", "related_pin", "index_1", "index_2") if key in table}
    record.update({f"{edge}_constraint": table[f"{edge}_constraint"], f"{edge}_start": names,
                   f"{edge}_by_start": {"clocked": clocked, "dc": dc}, f"{edge}_half_ramp": [list(i) for i in half]})
    return record


def test_the_report_says_which_start_set_the_entries_of_each_table():
    tables = proof_constraints.liberty_constraints(LIBERTY, "PROVEN")
    two = [t for t in tables if "index_2" in t and "rise_constraint" in t][0]
    rows, columns = len(two["index_1"]), len(two["index_2"])
    names = [["dc" if (i + j) % 2 else "clocked" for j in range(columns)] for i in range(rows)]
    clocked = [[10.0 * i + j for j in range(columns)] for i in range(rows)]
    # the DC start is higher where it set the entry, by 0.5 ps and more, the most at the last entry
    dc = [[clocked[i][j] + 0.5 * (i + j) if names[i][j] == "dc" else None for j in range(columns)]
          for i in range(rows)]
    record = start_record(two, "rise", names, clocked, dc, half=[(rows - 1, 0)])
    other = dict(record, index_1=[1.0, 2.0])
    lines = digests.start_lines([("PROVEN", two)], {"PROVEN": [other, record]})
    found = [line for line in lines if line.startswith("| PROVEN |") and "| rise |" in line]
    expected_dc = sum(n == "dc" for row in names for n in row)
    largest = max(0.5 * (i + j) for i in range(rows) for j in range(columns) if names[i][j] == "dc")
    assert found == [f"| PROVEN | {two['timing_type']} | {two['pin']} | rise | {rows * columns} | "
                     f"{rows * columns - expected_dc} | {expected_dc} | {largest:.2f} | "
                     f"{two['index_1'][-1]:g} / {two['index_2'][0]:g} ps |"]
    # no record of the table, and no result tables at all
    assert digests.start_lines([("PROVEN", two)], {"PROVEN": [other]})[-1].endswith("| - | - | - | - | - |")
    assert "are not listed" in digests.start_lines([("PROVEN", two)], None)[-1]


def test_a_proven_liberty_has_nothing_unproven(tmp_path):
    found, counted = count(LIBERTY, *reports(tmp_path))
    assert found == [] and counted == {"constraint_tables": 3, "margin_pins": 3}
    rows = digests.read_constraint_report(tmp_path / "constraint_proof.md")
    # the searched point counts among the points of its table
    assert rows[("PROVEN", "setup_rising", "D", "CLK", "fall")] == {
        "digest": rows[("PROVEN", "setup_rising", "D", "CLK", "fall")]["digest"], "points": 2, "broken": 0,
        "searched": 1}


def test_a_table_with_one_value_changed_fails(tmp_path):
    constraint, margin = reports(tmp_path)
    changed = tmp_path / "changed.lib"
    changed.write_text(LIBERTY.read_text().replace('"-4, -5, -6"', '"-4, -5.01, -6"'))
    found, _ = count(changed, constraint, margin)
    assert found == [("changed.lib: PROVEN/setup_rising/D/CLK/fall", "its values differ from those proven")]


def test_an_index_changed_fails_too(tmp_path):
    constraint, margin = reports(tmp_path)
    changed = tmp_path / "changed.lib"
    changed.write_text(LIBERTY.read_text().replace('index_1 ("5, 40, 320");', 'index_1 ("5, 40, 321");'))
    found, _ = count(changed, constraint, margin)
    assert [why for _, why in found] == ["its values differ from those proven"]


def test_a_table_the_report_does_not_list_fails(tmp_path):
    constraint, margin = reports(tmp_path)
    lines = [line for line in constraint.read_text().splitlines() if "min_pulse_width" not in line]
    constraint.write_text("\n".join(lines) + "\n")
    found, _ = count(LIBERTY, constraint, margin)
    assert found == [("proven.lib: PROVEN/min_pulse_width/CLK/CLK/fall", "not in the constraint proof")]


def test_a_row_with_a_broken_bracket_fails(tmp_path):
    found, _ = count(LIBERTY, *reports(tmp_path, broken={("min_pulse_width", "fall")}))
    assert found == [("proven.lib: PROVEN/min_pulse_width/CLK/CLK/fall", "1 broken bracket")]


def test_a_margin_pin_just_over_its_bound_fails_and_one_at_it_does_not(tmp_path):
    found, _ = count(LIBERTY, *reports(tmp_path, margin_ratio=1.0))
    assert found == []
    found, _ = count(LIBERTY, *reports(tmp_path, margin_ratio=1.001))
    assert len(found) == 3 and all("ratio of 1.001" in why for _, why in found)


def test_a_margin_pin_whose_level_changed_fails(tmp_path):
    constraint, margin = reports(tmp_path)
    changed = tmp_path / "changed.lib"
    changed.write_text(LIBERTY.read_text().replace("vol : 0.02;", "vol : 0.021;"))
    found, _ = count(changed, constraint, margin)
    assert found == [("changed.lib: PROVEN/QN", "its levels differ from those proven")]


def test_the_curves_come_back_as_the_margin_proof_reads_them(tmp_path):
    _, margin = reports(tmp_path)
    curves = digests.read_margin_report(margin)["curves"]
    assert curves == {("PROVEN", "D"): [{"stage": "S1", "swept": "D", "output": "n1", "descending": False,
                                         "pins": {"CLK": 0.0, "D": 0.0}, "held": {}}]}


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "0 tables headed"),
    (lambda text: text.replace("| PROVEN | setup_rising | D | CLK | rise |", "| PROVEN | setup_rising | D | rise |"),
     "cells where the header has 10"),
    (lambda text: text.replace("| 0 | 0 | - |", "| 0 | x | - |"), "'x' is not a whole number"),
    (lambda text: text.replace("|---|---|---|---|---|---|---|---|---|---|\n", "", 1), "no separator line"),
    (lambda text: text + text, "2 tables headed"),
])
def test_a_garbled_constraint_report_fails(tmp_path, edit, message):
    constraint, _ = reports(tmp_path)
    constraint.write_text(edit(constraint.read_text()))
    with pytest.raises(AtlasError, match=message):
        digests.read_constraint_report(constraint)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(AtlasError, match="No such file"):
        digests.read_constraint_report(tmp_path / "none.md")
    with pytest.raises(AtlasError, match="No such file"):
        digests.read_margin_report(tmp_path / "none.md")


@pytest.mark.parametrize("old, new, message", [
    ("| 0.200 |", "| nan |", "not a ratio"),
    ("| up |", "| sideways |", "sweep must be up or down"),
    ("| CLK=0 D=0 |", "| CLK=2 D=0 |", "not a pin or node at a level"),
])
def test_a_garbled_margin_report_fails(tmp_path, old, new, message):
    _, margin = reports(tmp_path)
    text = margin.read_text()
    assert old in text
    margin.write_text(text.replace(old, new, 1))
    with pytest.raises(AtlasError, match=message):
        digests.read_margin_report(margin)


def test_the_check_of_a_corner_reads_both_files_of_the_sample_corner(tmp_path, project, capsys):
    corner = project.sample["corner"]
    folder = tmp_path / "reports" / corner
    folder.mkdir(parents=True)
    reports(folder)
    liberty = tmp_path / "liberty"
    liberty.mkdir()
    (liberty / f"{project.library}_{corner}.lib").write_text(LIBERTY.read_text())
    with pytest.raises(AtlasError, match="sample.*is missing"):
        digests.check(corner, liberty, tmp_path / "reports", project)
    (liberty / f"{project.library}_sample_{corner}.lib").write_text(
        LIBERTY.read_text().replace('"30, 40, 70"', '"30, 40, 71"'))
    found = digests.check(corner, liberty, tmp_path / "reports", project)
    assert [what for what, _ in found] == [f"{project.library}_sample_{corner}.lib: PROVEN/min_pulse_width/CLK/CLK/fall"]
    out = capsys.readouterr().out
    assert "constraint_tables = 6" in out and "margin_pins = 6" in out and "unproven = 1" in out
