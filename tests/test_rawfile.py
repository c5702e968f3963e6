import re
from pathlib import Path

import numpy as np
import pytest

from margin_atlas import AtlasError
from margin_atlas.jobs import Job, Runner, entry_raw
from margin_atlas.rawfile import read_raw

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def raw(kit, tmp_path):
    runner = Runner(tmp_path / "build", kit.osdi, workers=1)
    runner.run([Job("rc", (CASES / "rc_lowpass.sp").read_text())])
    entry = next((tmp_path / "build" / "cache").rglob("*.entry"))
    path = tmp_path / "rc.raw"
    path.write_bytes(entry_raw(entry.read_bytes()))
    return path


def test_reads_the_saved_vectors(raw):
    plot = read_raw(raw)[0]
    assert plot.variables == ["time", "v(in)", "v(out)"]
    assert plot.scale[-1] == pytest.approx(50e-12)
    # RC of 10 ps: the output lags its input
    assert np.all(plot["v(out)"] <= plot["v(in)"] + 1e-9)


def test_truncated_file_fails(raw, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(AtlasError, match="truncated"):
        read_raw(cut)


def test_garbled_header_fails(raw, tmp_path):
    blob = raw.read_bytes().replace(b"No. Points:", b"No. Pints:")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(blob)
    with pytest.raises(AtlasError):
        read_raw(garbled)


def test_missing_file_fails(tmp_path):
    with pytest.raises(AtlasError):
        read_raw(tmp_path / "none.raw")


def test_unknown_vector_fails(raw):
    with pytest.raises(AtlasError, match="no vector"):
        read_raw(raw)[0]["v(nowhere)"]


def test_plot_with_no_points_fails(raw, tmp_path):
    # a raw file as a run cut short at its start leaves it
    blob = raw.read_bytes()
    head = blob[:blob.index(b"Binary:\n") + len(b"Binary:\n")]
    empty = tmp_path / "empty.raw"
    empty.write_bytes(re.sub(rb"No\. Points: *\d+", b"No. Points: 0", head))
    with pytest.raises(AtlasError, match="no points"):
        read_raw(empty)
