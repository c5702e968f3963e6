"""Constraint tables whose proof missed, read from signoff/pending and left out of the Liberty."""

import re
from pathlib import Path

from margin_atlas import AtlasError

PREFIX = "miss:constraint:"
ROW = re.compile(r"^miss:constraint:(\w+)/(\w+)/(\w+)/(\w+)/(rise|fall)\s+(\S.*)$")


def read_misses(root):
    """{(corner, cell, timing_type, pin, edge): reason} from the pending list."""
    path = Path(root) / "signoff" / "pending"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AtlasError(f"{path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.startswith(PREFIX):
            continue
        match = ROW.match(line)
        if not match:
            raise AtlasError(f"{path} line {number}: a constraint miss must read "
                             f"'{PREFIX}CORNER/CELL/TIMING_TYPE/PIN/EDGE  reason'")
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
