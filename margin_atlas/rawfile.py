"""Reader for ngspice binary raw files."""

from pathlib import Path

import numpy as np

from margin_atlas import AtlasError


class Plot:
    def __init__(self, name, flags, variables, data):
        self.name = name
        self.flags = flags
        self.variables = variables
        self.data = data

    def __contains__(self, vector):
        return vector.lower() in self.variables

    def __getitem__(self, vector):
        key = vector.lower()
        if key not in self.variables:
            raise AtlasError(f"plot '{self.name}' has no vector {vector} (has {', '.join(self.variables)})")
        return self.data[:, self.variables.index(key)]

    @property
    def scale(self):
        return self.data[:, 0]

    def __len__(self):
        return self.data.shape[0]


def read_raw(path):
    """All plots of a binary raw file; a truncated or garbled file raises."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise AtlasError(f"raw file {path}: {error.strerror}") from None
    return parse_raw(blob, path)


def parse_raw(blob, path):
    """All plots of raw-file bytes; path only names the source in errors."""
    plots, offset = [], 0
    while offset < len(blob):
        header, variables, offset = _read_header(path, blob, offset)
        count, points, flags, name = header
        if points < 1:
            raise AtlasError(f"raw file {path}: plot '{name}' has no points")
        if "complex" in flags:
            raise AtlasError(f"raw file {path}: complex plot '{name}' is not read here")
        size = count * points * 8
        if offset + size > len(blob):
            raise AtlasError(f"raw file {path}: plot '{name}' is truncated ({len(blob) - offset} of {size} bytes)")
        data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=offset).reshape(points, count)
        if not np.all(np.isfinite(data)):
            raise AtlasError(f"raw file {path}: plot '{name}' holds NaN or infinite values")
        offset += size
        plots.append(Plot(name, flags, variables, data.copy()))
    if not plots:
        raise AtlasError(f"raw file {path}: no plot")
    return plots


def _read_header(path, blob, offset):
    fields, variables = {}, []
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise AtlasError(f"raw file {path}: header ends early")
        try:
            line = blob[offset:end].decode("ascii")
        except UnicodeDecodeError:
            raise AtlasError(f"raw file {path}: garbled header at byte {offset}") from None
        offset = end + 1
        if line.startswith("Binary:"):
            break
        if line.startswith("Values:"):
            raise AtlasError(f"raw file {path}: ASCII raw files are not read here")
        if line.startswith("Variables:"):
            count = _integer(path, fields, "No. Variables")
            for _ in range(count):
                end = blob.find(b"\n", offset)
                if end < 0:
                    raise AtlasError(f"raw file {path}: variable list ends early")
                parts = blob[offset:end].decode("ascii", errors="replace").split()
                offset = end + 1
                if len(parts) < 3 or parts[0] != str(len(variables)):
                    raise AtlasError(f"raw file {path}: garbled variable line {' '.join(parts)!r}")
                variables.append(parts[1].lower())
            continue
        if ":" not in line:
            raise AtlasError(f"raw file {path}: garbled header line {line!r}")
        key, value = line.split(":", 1)
        fields[key.strip()] = value.strip()
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise AtlasError(f"raw file {path}: header has no '{key}'")
    count = _integer(path, fields, "No. Variables")
    points = _integer(path, fields, "No. Points")
    if len(variables) != count:
        raise AtlasError(f"raw file {path}: {len(variables)} variables listed, {count} announced")
    return (count, points, fields["Flags"], fields["Plotname"]), variables, offset


def _integer(path, fields, key):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise AtlasError(f"raw file {path}: header field '{key}' is missing or not a number") from None
