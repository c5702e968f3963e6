import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from margin_atlas import AtlasError
from margin_atlas.jobs import Job, Runner, Summary

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_failed_run_names_its_deck_and_leaves_no_cache_entry(kit, tmp_path):
    runner = Runner(tmp_path, kit.osdi, workers=1)
    with pytest.raises(AtlasError, match=r"deck\.sp"):
        runner.run([Job("broken", (CASES / "unknown_subcircuit.sp").read_text())])
    assert not list(tmp_path.glob("cache/**/*.raw"))
    # the run folder stays for inspection
    assert list((tmp_path / "runs").glob("broken-*/ngspice.log"))


def test_cache_only_runner_refuses_a_miss(kit, tmp_path):
    runner = Runner(tmp_path, kit.osdi, workers=1, cache_only=True)
    with pytest.raises(AtlasError, match="no cached raw"):
        runner.run([Job("rc", "cache miss\nr1 a 0 1\n.op\n.end\n")])


def test_cache_key_follows_deck_and_included_file(kit, tmp_path):
    runner = Runner(tmp_path, kit.osdi, workers=1)
    include = tmp_path / "part.sp"
    include.write_text("r1 a 0 1k\n")
    deck = f'key check\n.include "{include}"\nv1 a 0 1\n.op\n.end\n'
    first = runner.key(deck)
    assert runner.key(deck) == first
    include.write_text("r1 a 0 2k\n")
    assert runner.key(deck) != first
    assert runner.key(deck.replace("v1 a 0 1", "v1 a 0 2")) != runner.key(deck)


def test_overhead_against_hand_calculation():
    summary = Summary(runs=2, ngspice_wall=10.0, worker_wall=10.5)
    assert summary.overhead_pct == pytest.approx(5.0)


def copy_project(destination):
    for name in ("margin_atlas", "decks", "cells", "signoff", "tests"):
        shutil.copytree(ROOT / name, destination / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "margin_atlas.toml", destination)


def test_patched_reducer_with_warm_cache_changes_the_output(tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    copy_project(copy)
    run = [sys.executable, "-m", "margin_atlas"]
    subprocess.run(run + ["run", "--corners", "tt_0p70v_25c", "--cells", "DHLx1_ASAP7_75t_R",
                          "--steps", "margins", "--jobs", "2"], cwd=copy, check=True, capture_output=True)
    table = copy / "build" / "results" / "tt_0p70v_25c" / "DHLx1_ASAP7_75t_R.json"
    before = json.loads(table.read_text())["margins"]["pins"]["D"]
    subprocess.run(["patch", "-p1", "-i", str(copy / "tests" / "faults" / "swap_vil_vih.patch")],
                   cwd=copy, check=True, capture_output=True)
    result = subprocess.run(run + ["reduce"], cwd=copy, check=True, capture_output=True, text=True)
    after = json.loads(table.read_text())["margins"]["pins"]["D"]
    assert "cached runs" in result.stdout
    assert before["vil"] < before["vih"]
    # every curve now reads its higher unity-slope point as VIL
    assert after["vil"] > after["vih"]
    assert abs(after["vil"] - before["vil"]) > 0.03
