"""The fixed run counts of the CI parts, summed at their measured cost against the design's CI table."""

import copy
from pathlib import Path

import pytest

from margin_atlas import AtlasError, config

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff" / "margin_atlas.toml"


def fake(project):
    other = copy.deepcopy(project)
    other.corners = project.corners[:2]
    first, second = (c.name for c in other.corners)
    other.ci = {"cores": 2,
                "core_s_per_run": {"sample": 0.5, "margin_proof": 0.2, "constraint_proof": 1.5},
                "runs": {"sample": 600, "margin_proof": {"A": {first: 10, second: 10}},
                         "constraint_proof": {"A": {first: 100, second: 60}}}}
    return other


def test_the_minutes_of_each_part_by_hand(project):
    minutes = config.ci_minutes(fake(project), [("margin_proof", "A"), ("constraint_proof", "A")])
    # 600 x 0.5 / 2 cores / 60 s, and (2 x 10 x 0.2 + (100 + 60) x 1.5) / 2 / 60
    assert minutes["sample"] == pytest.approx(2.5)
    assert minutes["benches"] == pytest.approx(244.0 / 120.0)


@pytest.mark.parametrize("change, message", [
    (lambda ci: ci.update(cores=0), "whole number of cores"),
    (lambda ci: ci["core_s_per_run"].pop("margin_proof"), "core_s_per_run\\] margin_proof"),
    (lambda ci: ci["core_s_per_run"].update(sample=-1), "core_s_per_run\\] sample"),
    (lambda ci: ci["runs"]["constraint_proof"]["A"].popitem(), "no count of ngspice runs"),
    (lambda ci: ci["runs"].pop("sample"), "no count of ngspice runs"),
])
def test_a_missing_or_garbled_count_or_cost_fails(project, change, message):
    other = fake(project)
    change(other.ci)
    with pytest.raises(AtlasError, match=message):
        config.ci_minutes(other, [("margin_proof", "A"), ("constraint_proof", "A")])


def test_every_bench_is_a_counted_part_but_the_digest_check(tmp_path):
    found = config.bench_parts(SIGNOFF)
    cells = {cell for _, cell in found}
    assert {part for part, _ in found} == {"margin_proof", "constraint_proof", "thevenin_replay"} and len(cells) == 6
    commands = [bench["command"] for bench in config.read_toml(SIGNOFF)["bench"]]
    assert commands.count("python3 -m margin_atlas.digests") == 1 and len(commands) == len(found) + 1
    odd = tmp_path / "odd.toml"
    odd.write_text('[[bench]]\nname = "x"\ncommand = "python3 -m other_tool X"\ncell = "X"\n')
    with pytest.raises(AtlasError, match="no CI part"):
        config.bench_parts(odd)
    # a module whose name only begins like the digest check's is no exception
    odd.write_text('[[bench]]\nname = "x"\ncommand = "python3 -m margin_atlas.digests_more X"\ncell = "X"\n')
    with pytest.raises(AtlasError, match="no CI part"):
        config.bench_parts(odd)


@pytest.mark.parametrize("command, part", [
    ("python3 -m margin_atlas.verify margins X", "margin_proof"),
    ("python3 -m margin_atlas.verify thevenin X", "thevenin_replay"),
    ("python3 -m margin_atlas.proof_constraints X", "constraint_proof"),
])
def test_a_single_bench_gives_exactly_its_own_part(tmp_path, command, part):
    single = tmp_path / "single.toml"
    single.write_text(f'[[bench]]\nname = "one"\ncommand = "{command}"\ncell = "X"\n')
    assert config.bench_parts(single) == [(part, "X")]


def listed_overruns():
    """{CI table row: reason} of the ci:part: rows of signoff/pending."""
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.startswith("ci:part:"):
            key, _, reason = line.partition(" ")
            rows[key[len("ci:part:"):]] = reason.strip()
    return rows


def test_the_configured_counts_fit_the_minutes_the_design_plans_or_stand_on_the_list(project):
    """The design's CI table plans 7 minutes for the CI sample and 6 for our margin and
    constraint benches, on two cores. A part over its plan stands on
    signoff/pending as ci:part:ROW with its minutes, as a listed miss, until it is made
    cheaper; a row for a part within its plan must go."""
    minutes = config.ci_minutes(project, config.bench_parts(SIGNOFF))
    planned = project.ci["planned_minutes"]
    assert project.ci["cores"] == 2 and set(minutes) == set(planned)
    listed = listed_overruns()
    for row, value in minutes.items():
        if value > planned[row]:
            assert row in listed, f"{row} takes {value:.1f} minutes against {planned[row]} planned, unlisted"
            assert f"{value:.1f} minutes" in listed[row], f"ci:part:{row} does not give {value:.1f} minutes"
        else:
            assert row not in listed, f"ci:part:{row} is listed, but takes {value:.1f} of {planned[row]} minutes"
