"""Rows of signoff/pending that leave a part out of what is written: constraint tables whose proof
missed, and (through read_rows) the Thevenin edges and levels whose replay missed."""

import re
from pathlib import Path

from margin_atlas import AtlasError

PREFIX = "miss:constraint:"
ROW = re.compile(r"^miss:constraint:(\w+)/(\w+)/(\w+)/(\w+)/(rise|fall)\s+(\S.*)$")


def read_misses(root):
    """{(corner, cell, timing_type, pin, edge): reason} from the pending list."""
    return read_rows(root, PREFIX, ROW, f"'{PREFIX}CORNER/CELL/TIMING_TYPE/PIN/EDGE  reason'", "a constraint miss")


def read_rows(root, prefix, pattern, form, what):
    """{key fields: reason} of the pending list's rows that begin with prefix; a row that
    does not match pattern, or a key listed twice, is an error."""
    path = Path(root) / "signoff" / "pending"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AtlasError(f"{path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.startswith(prefix):
            continue
        match = pattern.match(line)
        if not match:
            raise AtlasError(f"{path} line {number}: {what} must read {form}")
        *key, reason = match.groups()
        if tuple(key) in found:
            raise AtlasError(f"{path} line {number}: {'/'.join(key)} is listed twice")
        found[tuple(key)] = reason
    return found


def kept_constraints(corner, cell, tables, misses):
    """The constraint tables of a cell at a corner without the edges that missed."""
    kept = []
    for table in tables:
        entry = dict(table)
        for edge in ("rise", "fall"):
            if (corner, cell, table["timing_type"], table["pin"], edge) in misses:
                entry.pop(f"{edge}_constraint", None)
        if "rise_constraint" in entry or "fall_constraint" in entry:
            kept.append(entry)
    return kept
