import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from margin_atlas import cli, files

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def configuration(tmp_path, old, new):
    path = tmp_path / "margin_atlas.toml"
    text = (ROOT / "margin_atlas.toml").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return str(path)


def test_unknown_cell_is_a_clear_error(tmp_path, capsys):
    assert cli.main(["run", "--cells", "NOPEx1_ASAP7_75t_R", "--build", str(tmp_path / "build")]) == 2
    assert "unknown cell 'NOPEx1_ASAP7_75t_R'" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("old, new, message", [
    ('kit = "asap7"', 'kit = "nokit"', "unknown kit 'nokit'"),
    ('role = "reference"', 'role = "new"', "covers it"),
    ('temp = 125\nrole = "new"', 'temp = 100\nrole = "new"', "does not match its conditions"),
])
def test_refused_configuration(tmp_path, capsys, old, new, message):
    path = configuration(tmp_path, old, new)
    assert cli.main(["--config", path, "corners", "--no-write"]) == 2
    assert message in capsys.readouterr().err


def test_corners_off_the_specification_are_refused(tmp_path, capsys):
    text = (ROOT / "margin_atlas.toml").read_text()
    block = '[[corner]]\nname = "tt_0p70v_125c"\nprocess = "tt"\nvdd = 0.70\ntemp = 125\nrole = "new"\n'
    assert block in text
    path = configuration(tmp_path, block, "")
    assert cli.main(["--config", path, "corners", "--no-write"]) == 2
    assert "differ from the specification" in capsys.readouterr().err


def test_reduce_without_a_run_is_refused(tmp_path, capsys):
    assert cli.main(["reduce", "--build", str(tmp_path / "build")]) == 2
    assert "run 'margin-atlas run' before 'reduce'" in capsys.readouterr().err


@pytest.mark.parametrize("option, value, message", [
    ("--cells", ",", "--cells ',' names no cell"),
    ("--cells", "", "--cells '' names no cell"),
    ("--steps", ",", "--steps ',' names no step"),
    ("--corners", " , ", "--corners ' , ' names no corner"),
])
def test_empty_list_is_refused(tmp_path, capsys, option, value, message):
    assert cli.main(["run", option, value, "--build", str(tmp_path / "build")]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("value", ["0", "-1", "two"])
def test_worker_count_below_one_is_refused(tmp_path, capsys, value):
    with pytest.raises(SystemExit) as stop:
        cli.main(["run", "--jobs", value, "--build", str(tmp_path / "build")])
    assert stop.value.code == 2
    assert "argument --jobs" in capsys.readouterr().err


def test_one_worker_is_accepted():
    assert cli.worker_count("1") == 1


def test_empty_sample_list_is_refused(tmp_path, capsys):
    path = configuration(tmp_path, 'cells = ["DFFHQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"]\n\n[timing]',
                         'cells = []\n\n[timing]')
    assert cli.main(["--config", path, "run", "--corners", "tt_0p70v_25c", "--steps", "margins", "--publish"]) == 2
    assert "sample.cells list is empty" in capsys.readouterr().err


def test_sample_with_its_own_cells_is_refused(tmp_path, capsys):
    assert cli.main(["run", "--sample", "--cells", "DHLx1_ASAP7_75t_R", "--build", str(tmp_path / "build")]) == 2
    assert "leave out --corners and --cells" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [
    ["--steps", "margins", "--corners", "tt_0p55v_25c"],
    ["--cells", "DHLx1_ASAP7_75t_R"],
    ["--sample", "--steps", "timing"],
])
def test_publishing_what_the_run_does_not_build_is_refused(tmp_path, capsys, arguments):
    before = {p: p.read_bytes() for p in (ROOT / "liberty").glob("*.lib")}
    assert cli.main(["run", *arguments, "--publish", "--build", str(tmp_path / "build")]) == 2
    assert "--publish refused" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()
    assert {p: p.read_bytes() for p in (ROOT / "liberty").glob("*.lib")} == before


def test_read_only_build_folder_is_a_clear_error(capsys):
    # /sys refuses new files even to root, where a chmod would not
    assert cli.main(["run", "--cells", "DHLx1_ASAP7_75t_R", "--build", "/sys/margin-atlas-build"]) == 2
    assert "build folder /sys/margin-atlas-build: " in capsys.readouterr().err


def test_build_folder_in_use_is_refused(tmp_path, capsys):
    build = tmp_path / "build"
    with files.build_lock(build, "margin-atlas run"):
        assert cli.main(["run", "--cells", "DHLx1_ASAP7_75t_R", "--build", str(build)]) == 2
    error = capsys.readouterr().err
    assert f"build folder {build} is in use by margin-atlas pid {os.getpid()} ('margin-atlas run')" in error
    # the lock ends with its holder
    with files.build_lock(build, "margin-atlas reduce"):
        pass


def stamp(command, run):
    return {"command": command, "run": run}


def test_header_names_the_one_command_of_its_tables():
    tables = [{"made_by": {"margins": stamp("margin-atlas run", "T1"), "timing": stamp("margin-atlas run", "T1")}}] * 2
    assert cli.made_by(tables, ["margins", "timing"]).startswith("Generated by 'margin-atlas run' (margin-atlas")


def test_header_names_every_command_of_its_tables():
    first = {"made_by": {"margins": stamp("margin-atlas run --steps margins", "T2"),
                         "timing": stamp("margin-atlas run --sample", "T1")}}
    second = {"made_by": {"margins": stamp("margin-atlas run --steps margins", "T2"),
                          "timing": stamp("margin-atlas run --sample", "T1")}}
    for tables in ([first, second], [second, first]):
        header = cli.made_by(tables, ["margins", "timing"])
        assert "tables of 2 commands: timing by 'margin-atlas run --sample' (run T1); " \
               "margins by 'margin-atlas run --steps margins' (run T2)" in header
    assert cli.made_by([first], ["margins"]).startswith("Generated by 'margin-atlas run --steps margins'")


def test_corners_names_where_the_kit_roots_come_from(capsys):
    assert cli.main(["corners", "--no-write"]) == 0
    out = capsys.readouterr().out
    assert "PDK_ROOT = " in out and "FLOW_HOME = " in out
    assert "matches asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz" in out


# build folders over the project

@pytest.mark.parametrize("place", [".", "..", "reports", "liberty", "reports/tt_0p70v_25c", "liberty/new"])
@pytest.mark.parametrize("command", [
    ["run", "--cells", "DHLx1_ASAP7_75t_R", "--corners", "tt_0p70v_25c", "--steps", "margins"],
    ["reduce"], ["budget"]])
def test_build_folder_over_the_project_is_refused(capsys, place, command):
    before = {p: p.read_bytes() for p in (ROOT / "reports").rglob("*") if p.is_file()}
    build = (ROOT / place).resolve() if place != ".." else ROOT.parent
    assert cli.main([*command, "--build", str(build)]) == 2
    assert f"build folder {build} is refused" in capsys.readouterr().err
    assert {p: p.read_bytes() for p in (ROOT / "reports").rglob("*") if p.is_file()} == before
    assert not (ROOT / "lock").exists() and not (ROOT / "reports" / "lock").exists()


def test_build_folder_beside_the_published_ones_is_taken(project, tmp_path):
    cli.check_build(project, ROOT / "build")
    cli.check_build(project, ROOT / "build" / "reports")
    cli.check_build(project, tmp_path / "reports")


# commands that read a build folder create nothing

@pytest.mark.parametrize("command", [["reduce"], ["budget"]])
def test_a_mistyped_build_folder_is_refused_and_not_made(tmp_path, capsys, command):
    build = tmp_path / "MISTYPED"
    assert cli.main([*command, "--build", str(build)]) == 2
    assert "run 'margin-atlas run'" in capsys.readouterr().err
    assert not build.exists()
    build.mkdir()
    assert cli.main([*command, "--build", str(build)]) == 2
    assert list(build.iterdir()) == []


def test_budget_waits_for_the_build_folder(tmp_path, capsys):
    build = tmp_path / "build"
    build.mkdir()
    (build / "run_summary.txt").write_text("margin-atlas run\nwhole command 1.0 s on 1 worker\n")
    with files.build_lock(build, "margin-atlas run"):
        assert cli.main(["budget", "--build", str(build)]) == 2
    assert f"build folder {build} is in use by margin-atlas pid {os.getpid()}" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["{", "[]", '{"ngspice": "ngspice-45", "entries": [3]}', "\udcff"])
@pytest.mark.parametrize("command", [["reduce"], ["run", "--cells", "DHLx1_ASAP7_75t_R", "--steps", "margins"]])
def test_a_garbled_manifest_says_what_to_do(tmp_path, capsys, text, command):
    build = tmp_path / "build"
    build.mkdir()
    (build / "manifest.json").write_text(text, errors="surrogateescape")
    assert cli.main([*command, "--build", str(build)]) == 2
    error = capsys.readouterr().err
    assert f"{build / 'manifest.json'}: " in error
    assert "delete it and run 'margin-atlas run' again for the corners and cells this folder should hold" in error


# ngspice versions and worker counts of real runs

def margin_atlas(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "margin_atlas", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def test_reduce_names_another_ngspice_version(tmp_path):
    build = str(tmp_path / "build")
    first = margin_atlas("run", "--cells", "DHLx1_ASAP7_75t_R", "--corners", "tt_0p70v_25c", "--steps", "margins",
                         "--build", build)
    assert first.returncode == 0, first.stderr
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "other_version_ngspice", folder / "ngspice")
    environment = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}", REAL_NGSPICE=shutil.which("ngspice"))
    second = margin_atlas("run", "--cells", "DHLx1_ASAP7_75t_R", "--corners", "tt_0p55v_25c", "--steps", "margins",
                          "--build", build, environment=environment)
    assert second.returncode == 0, second.stderr
    assert "also holds steps made by another ngspice version (margins of DHLx1_ASAP7_75t_R at tt_0p70v_25c)" \
        in second.stdout
    result = margin_atlas("reduce", "--build", build)
    assert result.returncode == 2
    assert "was made by 2 ngspice versions (ngspice-45: margins of DHLx1_ASAP7_75t_R at tt_0p70v_25c; " \
           "ngspice-99-stand-in: margins of DHLx1_ASAP7_75t_R at tt_0p55v_25c)" in result.stderr


def test_more_workers_than_cores_are_not_used_or_reported(tmp_path):
    cores = len(os.sched_getaffinity(0))
    build = tmp_path / "build"
    result = margin_atlas("run", "--cells", "DHLx1_ASAP7_75t_R", "--corners", "tt_0p70v_25c", "--steps", "margins",
                          "--jobs", "100000", "--build", str(build))
    assert result.returncode == 0, result.stderr
    used = min(cores, 8)
    assert f"workers: {used} used of 100000 asked, because the process may use {cores} cores" in result.stdout
    assert f"s on {used} worker" in result.stdout
    budget = (build / "reports" / "budget.md").read_text()
    assert f"on {used} worker" in budget and "100000 worker" not in budget


@pytest.mark.parametrize("old, new, message", [
    ('slews = [248.67, 212.32]', 'slews = []', "one or two positive numbers"),
    ('slews = [248.67, 212.32]', 'slews = [248.67, -1]', "one or two positive numbers"),
    ('slews = [248.67, 212.32]', 'slews = [1, 2, 3]', "one or two positive numbers"),
    ('slews = [248.67, 212.32]', 'slews = [248.67, 212.32]\nload = 1', "needs exactly"),
    ('cell = "DFFASRHQNx1_ASAP7_75t_R"\ntiming_type = "setup_rising"\npin = "D"\nedge = "fall"\nslews = [248.67',
     'cell = "NOPEx1_ASAP7_75t_R"\ntiming_type = "setup_rising"\npin = "D"\nedge = "fall"\nslews = [248.67',
     "a planned cell"),
    ('edge = "fall"\nslews = [248.67', 'edge = "down"\nslews = [248.67', "edge must be rise or fall"),
    ('ICGx1_ASAP7_75t_R = "ENA"', 'ICGx1_ASAP7_75t_R = "ENB"', "give a planned cell and one of its pins"),
    ('ICGx1_ASAP7_75t_R = "ENA"', 'NOPEx1_ASAP7_75t_R = "ENA"', "give a planned cell and one of its pins"),
    ('ICGx1_ASAP7_75t_R = "ENA"', 'ICGx1_ASAP7_75t_R = 1', "give a planned cell and one of its pins"),
])
def test_a_garbled_searched_point_is_refused(tmp_path, capsys, old, new, message):
    path = configuration(tmp_path, old, new)
    assert cli.main(["--config", path, "corners", "--no-write"]) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("part, message", [
    ("nopart", "unknown CI part 'nopart' (known: sample)"),
    ("margin_proof", "CI part 'margin_proof' names a bench part, with one count of runs per cell and corner; "
                     "a run's part is one of sample"),
    ("constraint_proof", "CI part 'constraint_proof' names a bench part"),
])
def test_a_part_that_is_no_run_part_is_named_with_the_valid_ones(tmp_path, capsys, part, message):
    assert cli.main(["run", "--sample", "--steps", "margins", "--part", part,
                     "--build", str(tmp_path / "build")]) == 2
    error = capsys.readouterr().err
    assert message in error
    # the bench's table of counts is not printed as if it were one count
    assert "DFFHQNx2" not in error and "no count" not in error
    assert not (tmp_path / "build").exists()


def test_a_trial_step_larger_than_the_step_rule_chose_is_refused_before_any_run(tmp_path, capsys):
    path = configuration(tmp_path, "setup_hold = 1.0\n", "setup_hold = 8.0\n")
    # no ngspice on PATH: a run that got as far as ngspice would fail on that instead
    environment = dict(os.environ, PATH=str(Path(sys.executable).parent))
    result = subprocess.run([sys.executable, "-m", "margin_atlas", "--config", path, "run", "--corners",
                             "tt_0p70v_25c", "--cells", "DHLx1_ASAP7_75t_R", "--steps", "timing", "--build",
                             str(tmp_path / "build")], cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 2
    assert ("[timing.trial_step_ps] setup_hold = 8 ps is larger than the 1 ps that the step rule chose in "
            f"{ROOT / 'reports' / 'step_rule.md'}") in result.stderr
    assert not (tmp_path / "build").exists()



def test_a_proof_of_a_missing_liberty_is_refused_by_name(tmp_path, capsys):
    build = tmp_path / "build"
    assert cli.main(["prove", "--corners", "tt_0p70v_25c", "--liberty", str(tmp_path / "none"),
                     "--build", str(build)]) == 2
    error = capsys.readouterr().err
    assert f"{tmp_path / 'none' / 'margin_atlas_rvt_tt_0p70v_25c.lib'} is missing" in error
    assert "Traceback" not in error
