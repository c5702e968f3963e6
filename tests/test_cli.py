from pathlib import Path

import pytest

from margin_atlas import cli

ROOT = Path(__file__).resolve().parent.parent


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
