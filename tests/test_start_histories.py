"""Both start histories on the committed library, in ngspice, with an empty build folder.

CI holds no record of the start that set an entry of the committed Liberty, so its brackets
try both starts below the value: each test here brackets one point as the CI bench does.
"""

from pathlib import Path

import pytest

from margin_atlas import constraints, digests, margins, netlist, proof_constraints
from margin_atlas import kit as kitlib
from margin_atlas.jobs import Runner
from margin_atlas.verify import find_osdi

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "margin_atlas_rvt"


def bench_checks(project, kit, folder, cell, corner_name, rows):
    """The checks of rows (timing_type, pin, edge, slews) of one cell on the committed
    Liberty, on the kit's cell cut as the flow cuts it, with no result tables."""
    corner = project.corner(corner_name)
    text = kitlib.cut_cell(kit.netlist, cell)
    flat = folder / f"{cell}.sp"
    flat.write_text(netlist.flatten(text, cell))
    context = proof_constraints.BenchContext(netlist.Cell(cell, text), corner, project.cell(cell),
                                             str(kit.model_card(corner.process)), flat.resolve())
    runner = Runner(folder / "work", find_osdi(), workers=2)
    settled = runner.run(margins.state_jobs(context), "reachable states")
    states, mapping = margins.read_states(context, settled), margins.state_map(context, settled)
    committed = proof_constraints.liberty_constraints(ROOT / "liberty" / f"{LIBRARY}_{corner.name}.lib", cell)
    named = [{"corner": corner.name, "cell": cell, "timing_type": kind, "pin": pin, "edge": edge, "slews": slews}
             for kind, pin, edge, slews in rows]
    return proof_constraints.named_checks(context, mapping, committed, states, named), runner


def bracket(project, kit, tmp_path, cell, corner, row, starts=None):
    checks, runner = bench_checks(project, kit, tmp_path, cell, corner, [row])
    if starts:
        checks[0]["starts"] = list(starts)
    step = constraints.trial_step(project.timing, "bracket")
    proof_constraints.run_brackets(checks, runner, float(project.timing["constraint_load_ff"]), step)
    return checks[0]


def test_a_setup_fall_set_by_the_clocked_start_holds_though_the_dc_start_works_below(project, kit, tmp_path):
    """DFFHQNx2 D setup fall at tt_0p55v_25c, 240 / 240 ps (design review U2): the DC start
    works at the value less the bound, so a proof that asked it to fail would break a
    correct table; the clocked start fails there."""
    check = bracket(project, kit, tmp_path, "DFFHQNx2_ASAP7_75t_R", "tt_0p55v_25c",
                    ("setup_rising", "D", "fall", [240, 240]), starts=("dc", "clocked"))
    assert not check["broken"]
    assert check["below"] == {(0, "dc"): True, (0, "clocked"): False}


def test_a_setup_rise_set_by_the_dc_start_holds_though_the_clocked_start_works_below(project, kit, tmp_path):
    """DFFHQNx2 D setup rise at tt_0p55v_25c, 240 / 240 ps, with no record, as in CI: the
    clocked start goes first and works below the value, the DC start fails there."""
    check = bracket(project, kit, tmp_path, "DFFHQNx2_ASAP7_75t_R", "tt_0p55v_25c",
                    ("setup_rising", "D", "rise", [240, 240]))
    assert check["starts"] == ["clocked", "dc"]
    assert not check["broken"]
    assert check["below"] == {(0, "clocked"): True, (0, "dc"): False}


def test_the_off_diagonal_corner_cell_of_a_dll_setup_rise_holds(project, kit, tmp_path):
    """DLLx1 D setup rise at tt_0p55v_25c, 22.5 / 240 ps (design review U3): the cell of the
    5 / 320 ps entry, where the two starts differed by 12.9 ps."""
    check = bracket(project, kit, tmp_path, "DLLx1_ASAP7_75t_R", "tt_0p55v_25c",
                    ("setup_rising", "D", "rise", [22.5, 240]))
    assert not check["broken"]


def test_a_clock_gate_low_pulse_under_half_its_ramp_is_written_at_it_and_checked_above_alone(project, kit,
                                                                                             tmp_path):
    """ICGx1 CLK low pulse at tt_0p70v_125c (design review U5): the 320 ps entry passes under
    half its 400 ps ramp, so it is written as 200 ps and flagged in the proof report, and the
    proof point at 180 ps, whose lower trial falls under 112.5 ps, is checked above alone."""
    corner = "tt_0p70v_125c"
    tables = proof_constraints.liberty_constraints(ROOT / "liberty" / f"{LIBRARY}_{corner}.lib",
                                                   "ICGx1_ASAP7_75t_R")
    pulse = [t for t in tables if t["timing_type"] == "min_pulse_width"][0]
    assert "fall_constraint" in pulse and pulse["index_1"][-1] == 320.0
    assert pulse["fall_constraint"][-1] == pytest.approx(200.0)
    report = ROOT / "reports" / corner / "constraint_proof.md"
    rows = [row for _, row in digests.table_rows(report, digests.START_COLUMNS)
            if (row["cell"], row["timing_type"], row["pin"], row["edge"])
            == ("ICGx1_ASAP7_75t_R", "min_pulse_width", "CLK", "fall")]
    assert len(rows) == 1 and "320 ps" in rows[0]["half ramp"]
    check = bracket(project, kit, tmp_path, "ICGx1_ASAP7_75t_R", corner, ("min_pulse_width", "CLK", "fall", [180]))
    assert check["floor"] == pytest.approx(112.5)
    assert proof_constraints.upper_only(check)
    assert check["below"] == {} and not check["broken"]
