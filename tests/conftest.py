import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from margin_atlas import config, flow, kit as kitlib  # noqa: E402


@pytest.fixture(scope="session")
def project():
    return config.load_project(ROOT)


@pytest.fixture(scope="session")
def kit(project):
    return kitlib.load_kit(project.kit, project.flavour)


@pytest.fixture(scope="session")
def shipped(kit):
    libraries, _ = kitlib.shipped_libraries(kit)
    return libraries


@pytest.fixture
def context_of(project, kit, tmp_path):
    def make(corner, cell, build=None):
        build = build or tmp_path / "build"
        return flow.prepare(project, kit, [project.corner(corner)], [cell], build)[0], build
    return make
