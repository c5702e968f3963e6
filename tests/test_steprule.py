"""The step-rule report, its reader and its command, with the measurement stubbed."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from margin_atlas import AtlasError, config, constraints, flow, steprule

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "reports" / "step_rule.md"

# two kinds: setup_hold allows 1 ps (0.125 ps just within the limit), pulse_width allows
# 0.5 ps (0.126 ps at 1 ps, just past it)
ROWS = [
    {"kind": "setup_hold", "corner": "tt_0p70v_25c", "cell": "A", "timing_type": "setup_rising", "pin": "D",
     "edge": "rise", "slews": [5, 5]},
    {"kind": "setup_hold", "corner": "tt_0p55v_25c", "cell": "A", "timing_type": "hold_rising", "pin": "D",
     "edge": "fall", "slews": [320, 320]},
    {"kind": "pulse_width", "corner": "tt_0p70v_25c", "cell": "B", "timing_type": "min_pulse_width", "pin": "CLK",
     "edge": "rise", "slews": [5]},
]
ERRORS = [(0.0, -0.125, 0.3, 1.0), (0.01, 0.05, -0.2, -0.9), (0.02, 0.126, 0.01, 0.5)]


def fake_found(rows=ROWS, errors=ERRORS, reference=10.0):
    found = {}
    for number, row in enumerate(rows):
        values = {"reference": reference + number}
        for setting, error in zip(steprule.SETTINGS[1:], errors[number]):
            values[setting.label] = reference + number + error
        found[number] = values
    return found


def tables(text):
    """Lines of each Markdown table, split into cells."""
    blocks, block = [], []
    for line in text.splitlines() + [""]:
        if line.startswith("|"):
            block.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif block:
            blocks.append(block)
            block = []
    return blocks


def test_every_table_line_has_as_many_cells_as_its_header():
    text = steprule.report(ROWS, fake_found(), "python3 -m margin_atlas.steprule")
    blocks = tables(text)
    assert len(blocks) == 2
    points, summary = blocks
    assert len(points) == 2 + len(ROWS) and len(points[0]) == 7 + len(steprule.CANDIDATE_STEPS_PS)
    assert len(summary) == 2 + 2 and len(summary[0]) == 2 + len(steprule.CANDIDATE_STEPS_PS)
    for block in blocks:
        assert all(len(line) == len(block[0]) for line in block)
    assert points[2][-4:] == ["+0.000", "-0.125", "+0.300", "+1.000"]


def test_the_reader_recomputes_each_chosen_step_from_the_points():
    text = steprule.report(ROWS, fake_found(), "python3 -m margin_atlas.steprule")
    assert steprule.read_report(text) == {"setup_hold": 1.0, "pulse_width": 0.5}
    # the summary states the same steps and worst errors
    summary = tables(text)[1]
    assert summary[2] == ["setup_hold", "0.010", "0.125", "0.300", "1.000", "1 ps"]
    assert summary[3] == ["pulse_width", "0.020", "0.126", "0.010", "0.500", "0.5 ps"]


def test_a_kind_with_no_step_within_the_limit_chooses_none():
    errors = [(0.2, 0.3, 0.4, 0.5)] * 3
    text = steprule.report(ROWS, fake_found(errors=errors), "python3 -m margin_atlas.steprule")
    assert steprule.read_report(text) == {"setup_hold": None, "pulse_width": None}
    assert "| none |" in text


def test_the_committed_report_supports_its_choice_and_the_configured_steps(project):
    chosen = steprule.read_report(COMMITTED.read_text(), COMMITTED)
    assert set(chosen) == set(constraints.DECK_KINDS)
    for kind in constraints.DECK_KINDS:
        assert constraints.trial_step(project.timing, kind) == chosen[kind]
    steprule.check_steps(project)


@pytest.mark.parametrize("old, new, message", [
    # an edited error figure of a setup_hold point, which its summary row no longer follows
    ("| -0.059 | -0.258 | -0.820 |", "| -0.159 | -0.258 | -0.820 |", "setup_hold states worst errors"),
    # the same edit in the summary too: the chosen step of 1 ps is then past the limit
    ("| 0.012 | 0.082 | 0.340 | 1.324 | 1 ps |", "| 0.012 | 0.182 | 0.340 | 1.324 | 1 ps |",
     "setup_hold states worst errors"),
    ("| 0.176 | 0.703 | 1 ps |", "| 0.176 | 0.703 | 2 ps |", "bracket states a chosen step of 2 ps"),
    ("| pulse_width | 0.012 | 0.047 | 0.188 | 0.621 | 1 ps |", "| pulse_width | 0.012 | 0.047 | 0.188 | 0.621 1 ps |",
     "cells under a header"),
    ("| +0.000 | -0.059 |", "| +0.000 | fast |", "not a number"),
    ("| kind | worst at 0.5 ps", "| kind | at 0.5 ps", "the two tables give different steps"),
    ("| 4 ps error |", "| 4 ps |", "the two tables give different steps"),
    (" | 0.5 ps error | 1 ps error | 2 ps error | 4 ps error |", " | a | b | c | d |", "names no step"),
])
def test_an_edited_or_garbled_report_fails(old, new, message):
    text = COMMITTED.read_text()
    assert text.count(old) == 1
    with pytest.raises(AtlasError, match=message):
        steprule.read_report(text.replace(old, new))


def test_a_report_without_its_summary_fails():
    text = COMMITTED.read_text()
    with pytest.raises(AtlasError, match="one table of points and one of chosen steps"):
        steprule.read_report(text[:text.index("| kind | worst at")])


def with_steps(project, **steps):
    other = config.load_project(project.root)
    other.timing = dict(other.timing, trial_step_ps=dict(other.timing["trial_step_ps"], **steps))
    return other


def test_a_step_larger_than_the_chosen_one_is_refused_and_a_smaller_one_is_not(project):
    with pytest.raises(AtlasError, match=r"\[timing.trial_step_ps\] setup_hold = 2 ps is larger than the 1 ps "
                                         r"that the step rule chose in .*reports/step_rule.md"):
        steprule.check_steps(with_steps(project, setup_hold=2.0))
    with pytest.raises(AtlasError, match=r"recovery_removal = 0.51 ps is larger than the 0.5 ps"):
        steprule.check_steps(with_steps(project, recovery_removal=0.51))
    steprule.check_steps(with_steps(project, setup_hold=0.5, recovery_removal=0.25))


def test_a_kind_that_allowed_no_step_takes_nothing_above_the_reference(project, tmp_path):
    rows = project.step_rule
    errors = [(0.2, 0.3, 0.4, 0.5) if row["kind"] == "pulse_width" else (0.0, 0.01, 0.2, 0.5) for row in rows]
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "step_rule.md").write_text(
        steprule.report(rows, fake_found(rows, errors), "python3 -m margin_atlas.steprule"))
    other = with_steps(project, pulse_width=0.1)
    other.root = tmp_path
    steprule.check_steps(other)
    other = with_steps(project, pulse_width=0.11)
    other.root = tmp_path
    with pytest.raises(AtlasError, match=r"pulse_width = 0.11 ps: the step rule allowed no candidate step"):
        steprule.check_steps(other)


def test_a_missing_report_fails(project, tmp_path):
    other = config.load_project(project.root)
    other.root = tmp_path
    with pytest.raises(AtlasError, match="step-rule report .*step_rule.md: No such file"):
        steprule.check_steps(other)


def test_main_writes_the_report_where_it_is_asked(project, monkeypatch, tmp_path):
    rows = project.step_rule
    errors = [(0.0, 0.01, 0.2, 0.5)] * len(rows)
    monkeypatch.setattr(steprule, "measure", lambda *arguments: fake_found(rows, errors))
    monkeypatch.setattr(flow, "open_kit", lambda project: None)
    monkeypatch.setattr(flow, "make_runner", lambda *arguments, **keywords: None)
    before = COMMITTED.stat().st_mtime_ns
    target = tmp_path / "step_rule.md"
    assert steprule.main(["--report", str(target), "--build", str(tmp_path / "build")]) == 0
    text = target.read_text()
    assert text == steprule.report(rows, fake_found(rows, errors), "python3 -m margin_atlas.steprule")
    assert steprule.read_report(text) == {kind: 1.0 for kind in constraints.DECK_KINDS}
    assert COMMITTED.stat().st_mtime_ns == before


def test_importing_the_module_runs_no_command(tmp_path):
    # no ngspice on PATH and an empty folder: a command would fail or write a report
    environment = dict(os.environ, PATH=str(Path(sys.executable).parent), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-c", "import margin_atlas.steprule"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert (result.returncode, result.stdout, result.stderr) == (0, "", "")
    assert list(tmp_path.iterdir()) == []
