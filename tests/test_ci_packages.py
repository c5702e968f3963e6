"""The package step of CI, run with a stand-in apt-get."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_packages(tmp_path, tools):
    """Run .ci/packages with only bash, the given tools and a logging apt-get on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    log = tmp_path / "apt.log"
    for tool in ("bash", *tools):
        os.symlink(subprocess.run(["bash", "-c", f"command -v {tool}"], capture_output=True, text=True,
                                  check=True).stdout.strip(), folder / tool)
    (folder / "apt-get").write_text(f'#!{folder}/bash\necho "$*" >> {log}\n')
    (folder / "apt-get").chmod(0o755)
    result = subprocess.run([str(folder / "bash"), str(ROOT / ".ci" / "packages")], env={"PATH": str(folder)},
                            capture_output=True, text=True, timeout=60)
    return result, log.read_text().splitlines() if log.exists() else []


def test_missing_packages_are_installed_after_the_package_lists_are_updated(tmp_path):
    result, calls = run_packages(tmp_path, [])
    assert result.returncode == 0, result.stderr
    assert calls == ["update -q", "install -y -q make patch"]


def test_nothing_is_installed_when_the_tools_are_there(tmp_path):
    result, calls = run_packages(tmp_path, ["make", "patch"])
    assert result.returncode == 0, result.stderr
    assert calls == []


def test_ci_runs_the_package_step_before_it_checks_the_tools():
    text = (ROOT / ".ci" / "run").read_text()
    assert "apt-get" not in text
    assert text.index("bash .ci/packages") < text.index("for tool in")
