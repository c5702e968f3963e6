"""Proof reports with a digest per table and pin, and the CI check of the committed Liberty against them."""

import argparse
import hashlib
import json
import os
import re
import sys
from pathlib import Path

from margin_atlas import AtlasError, config

DIGEST = re.compile(r"^[0-9a-f]{16}$")
CONSTRAINT_COLUMNS = ("cell", "timing_type", "pin", "related_pin", "edge", "digest", "points", "broken",
                      "searched", "worst ratio")
MARGIN_COLUMNS = ("cell", "pin", "digest", "curves", "vil", "vih", "vol", "voh", "ratio")
CURVE_COLUMNS = ("cell", "pin", "stage", "swept", "output", "sweep", "inputs", "held")
START_COLUMNS = ("cell", "timing_type", "pin", "edge", "entries", "set by clocked", "set by DC",
                 "largest DC over clocked (ps)", "half ramp")


def digest(record):
    text = json.dumps(record, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def constraint_digest(cell, table, edge):
    """What a constraint proof proved of one table edge: its index and values as Liberty holds them."""
    return digest({"cell": cell, "timing_type": table["timing_type"], "pin": table["pin"],
                   "related_pin": table["related_pin"], "edge": edge, "index_1": table["index_1"],
                   "index_2": table.get("index_2"), "values": table[f"{edge}_constraint"]})


def margin_digest(cell, pin, levels):
    return digest({"cell": cell, "pin": pin, "levels": levels})


# reading the reports

def table_rows(path, columns):
    """The rows of the table whose header holds exactly these columns; a garbled line fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise AtlasError(f"{path}: {error.strerror}") from None
    header = "| " + " | ".join(columns) + " |"
    starts = [number for number, line in enumerate(lines) if line.strip() == header]
    if len(starts) != 1:
        raise AtlasError(f"{path}: {len(starts)} tables headed {header}, where one is needed")
    begin = starts[0]
    if begin + 1 >= len(lines) or not re.fullmatch(r"\|(?:-{3,}\|)+", lines[begin + 1].strip()):
        raise AtlasError(f"{path} line {begin + 2}: no separator line under the header")
    rows = []
    for number in range(begin + 2, len(lines)):
        line = lines[number].strip()
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.endswith("|") or len(cells) != len(columns):
            raise AtlasError(f"{path} line {number + 1}: {len(cells)} cells where the header has {len(columns)}")
        rows.append((number + 1, dict(zip(columns, cells))))
    return rows


def whole_number(text, where):
    if not re.fullmatch(r"[0-9]+", text):
        raise AtlasError(f"{where}: '{text}' is not a whole number")
    return int(text)


def ratio_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise AtlasError(f"{where}: '{text}' is not a ratio") from None
    if not 0 <= value < float("inf"):
        raise AtlasError(f"{where}: '{text}' is not a ratio")
    return value


def read_constraint_report(path):
    """{(cell, timing_type, pin, related_pin, edge): {digest, points, broken}} of a constraint proof."""
    found = {}
    for number, row in table_rows(path, CONSTRAINT_COLUMNS):
        where = f"{path} line {number}"
        if not DIGEST.match(row["digest"]) or row["edge"] not in ("rise", "fall"):
            raise AtlasError(f"{where}: a row needs a 16-digit digest and an edge of rise or fall")
        key = tuple(row[name] for name in CONSTRAINT_COLUMNS[:5])
        if key in found:
            raise AtlasError(f"{where}: {'/'.join(key)} is listed twice")
        points = whole_number(row["points"], where)
        if points < 1:
            raise AtlasError(f"{where}: a table proven at no point")
        found[key] = {"digest": row["digest"], "points": points, "broken": whole_number(row["broken"], where),
                      "searched": whole_number(row["searched"], where)}
    if not found:
        raise AtlasError(f"{path}: the report lists no table")
    return found


def read_margin_report(path):
    """{"pins": {(cell, pin): {digest, ratio}}, "curves": {(cell, pin): [curve]}} of a margin proof."""
    pins = {}
    for number, row in table_rows(path, MARGIN_COLUMNS):
        where = f"{path} line {number}"
        if not DIGEST.match(row["digest"]):
            raise AtlasError(f"{where}: a row needs a 16-digit digest")
        key = (row["cell"], row["pin"])
        if key in pins:
            raise AtlasError(f"{where}: {'/'.join(key)} is listed twice")
        if whole_number(row["curves"], where) < 1:
            raise AtlasError(f"{where}: a pin proven by no curve")
        pins[key] = {"digest": row["digest"], "ratio": ratio_of(row["ratio"], where)}
    curves = {}
    for number, row in table_rows(path, CURVE_COLUMNS):
        where = f"{path} line {number}"
        if row["sweep"] not in ("up", "down"):
            raise AtlasError(f"{where}: sweep must be up or down")
        curve = {"stage": row["stage"], "swept": row["swept"], "output": row["output"],
                 "descending": row["sweep"] == "down", "pins": levels_of(row["inputs"], where),
                 "held": {} if row["held"] == "-" else levels_of(row["held"], where)}
        curves.setdefault((row["cell"], row["pin"]), []).append(curve)
    if not pins or set(curves) - set(pins):
        raise AtlasError(f"{path}: the report lists no pin, or curves of a pin it does not list")
    return {"pins": pins, "curves": curves}


def levels_of(text, where):
    levels = {}
    for item in text.split():
        match = re.fullmatch(r"(\w+)=([01](?:\.[0-9]+)?)", item)
        if not match or match.group(1) in levels:
            raise AtlasError(f"{where}: '{item}' is not a pin or node at a level of the supply")
        levels[match.group(1)] = float(match.group(2))
    if not levels:
        raise AtlasError(f"{where}: no levels")
    return levels


def levels_text(levels):
    return " ".join(f"{name}={value:g}" for name, value in levels.items()) or "-"


# writing them

def constraint_report(generator, corner, liberty_name, checks, searched, tables, runs, core_seconds, hits=0,
                      records=None):
    """reports/CORNER/constraint_proof.md from a whole proof.

    tables: (cell, table) of every table proven; checks and searched: the bracketed and
    the searched points, each a check of proof_constraints; records: {cell: result
    constraint tables} of the build, which name the start that set each entry.
    """
    lines = [f"<!-- {generator} -->", "", f"# Constraint proof at {corner}", "",
             f"Every constraint table of `{liberty_name}` was bracketed at the middle of each diagonal interval "
             f"in both axes at once and at its two off-diagonal corner cells (a pulse width at the middle of "
             f"each interval). The cell must work at the interpolated value plus the bound (5% or 2 ps, "
             f"whichever is larger) in every side state from both starts (a clock sequence in the deck, and "
             f"the operating point with only the storage nodes forced) and fail at the value less the bound in "
             f"at least one side state from at least one start; a pulse-width point whose lower trial falls "
             f"under half its ramp is checked above alone. The points of `[[proof.searched]]` were also "
             f"searched to 0.5 ps from the table value from both starts. The proof "
             f"took {runs:,} ngspice runs of {core_seconds:,.1f} core-seconds"
             + (f" ({hits:,} of them from the cache, counted at the cost of the run that made them)" if hits else "")
             + ".", "",
             "| " + " | ".join(CONSTRAINT_COLUMNS) + " |", "|" + "---|" * len(CONSTRAINT_COLUMNS)]
    for cell, table in tables:
        for edge in ("rise", "fall"):
            if f"{edge}_constraint" not in table:
                continue
            mine = [c for c in checks if same_table(c, cell, table, edge)]
            found = [c for c in searched if same_table(c, cell, table, edge)]
            broken = sum(c["broken"] for c in mine + found)
            worst = f"{max(c['ratio'] for c in found):.3f}" if found else "-"
            lines.append(f"| {cell} | {table['timing_type']} | {table['pin']} | {table['related_pin']} | {edge} | "
                         f"{constraint_digest(cell, table, edge)} | {len(mine) + len(found)} | {broken} | "
                         f"{len(found)} | {worst} |")
    lines += ["", "## Full searches", ""]
    if searched:
        lines += ["| cell | timing_type | pin | edge | transitions (ps) | table (ps) | clocked (ps) | DC (ps) | "
                  "searched (ps) | bound (ps) | ratio | bracket |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for c in searched:
            lines.append(f"| {c['context'].cell.name} | {c['entry']['timing_type']} | {c['entry']['pin']} | "
                         f"{c['edge']} | {slews(c)} | {c['value']:.2f} | {c['by_start']['clocked']:.2f} | "
                         f"{c['by_start']['dc']:.2f} | {c['searched']:.2f} | {c['bound']:.2f} | "
                         f"{c['ratio']:.3f} | {'broken' if c['broken'] else 'held'} |")
    else:
        lines.append("No point of this corner is named in `[[proof.searched]]`.")
    lines += start_lines(tables, records)
    broken = [c for c in checks + searched if c["broken"]]
    lines += ["", "## Broken brackets", ""]
    if broken:
        lines += ["| cell | timing_type | pin | edge | transitions (ps) | table (ps) | bound (ps) |",
                  "|---|---|---|---|---|---|---|"]
        lines += [f"| {c['context'].cell.name} | {c['entry']['timing_type']} | {c['entry']['pin']} | {c['edge']} | "
                  f"{slews(c)} | {c['value']:.2f} | {c['bound']:.2f} |" for c in broken]
    else:
        lines.append("None.")
    return "\n".join(lines) + "\n"


def start_lines(tables, records):
    """The section of a constraint proof that says which start set the entries of each table
    and which entries are written as half the ramp, from the build's result tables."""
    lines = ["", "## Start histories", ""]
    if records is None:
        return lines + ["The proof ran without the build's result tables, so the starts that set the entries "
                        "are not listed."]
    lines += ["Each entry is the greater of the searches from the clocked start and from the operating point "
              "with only the storage nodes forced. Where the second search passed at the first one's value, "
              "the DC start lies at or under the clocked one and is not searched further, so the largest "
              "difference is taken over the entries the DC start set.", "",
              "| " + " | ".join(START_COLUMNS) + " |", "|" + "---|" * len(START_COLUMNS)]
    for cell, table in tables:
        for edge in ("rise", "fall"):
            if f"{edge}_constraint" not in table:
                continue
            record = matching_record(records.get(cell, []), table, edge)
            if record is None:
                lines.append(f"| {cell} | {table['timing_type']} | {table['pin']} | {edge} | - | - | - | - | - |")
                continue
            names = flat(record[f"{edge}_start"])
            clocked = flat(record[f"{edge}_by_start"]["clocked"])
            dc = flat(record[f"{edge}_by_start"]["dc"])
            over = [d - c for d, c, n in zip(dc, clocked, names) if n == "dc" and d is not None]
            half = record.get(f"{edge}_half_ramp", [])
            lines.append(f"| {cell} | {table['timing_type']} | {table['pin']} | {edge} | {len(names)} | "
                         f"{names.count('clocked')} | {names.count('dc')} | "
                         f"{f'{max(over):.2f}' if over else '-'} | "
                         f"{', '.join(index_text(record, i) for i in half) or '-'} |")
    return lines


def matching_record(records, table, edge):
    for record in records:
        if ((record["timing_type"], record["pin"], record["related_pin"])
                == (table["timing_type"], table["pin"], table["related_pin"])
                and f"{edge}_start" in record and record["index_1"] == table["index_1"] and record.get("index_2") == table.get("index_2")):
            return record
    return None


def flat(rows):
    return [v for row in rows for v in (row if isinstance(row, list) else [row])]


def index_text(record, at):
    values = [record["index_1"][at[0]]] + ([record["index_2"][at[1]]] if len(at) > 1 else [])
    return " / ".join(f"{v:g}" for v in values) + " ps"


def same_table(check, cell, table, edge):
    entry = check["entry"]
    return (check["context"].cell.name == cell and check["edge"] == edge
            and (entry["timing_type"], entry["pin"], entry["related_pin"])
            == (table["timing_type"], table["pin"], table["related_pin"]))


def slews(check):
    return " / ".join(f"{s:g}" for s in check["slews"] if s is not None)


def margin_report(generator, corner, liberty_name, pins, curves, runs, core_seconds):
    """reports/CORNER/margin_proof.md from a whole proof.

    pins: (cell, pin, Liberty levels, proof figures, curve count, ratio); curves: (cell, pin, curve).
    """
    lines = [f"<!-- {generator} -->", "", f"# Margin proof at {corner}", "",
             f"Every kept transfer curve of every pin was run again as a DC sweep whose unity-slope points "
             f"ngspice's own `meas` finds on the absolute slope. The pin's VIL and VOH are the least and its VIH "
             f"and VOL the greatest over its curves, and the ratio is the worst error of `{liberty_name}` and of "
             f"the result table against them, over 5% or 10 mV. The proof ran {runs:,} ngspice runs, "
             f"{core_seconds:,.1f} core-seconds.", "",
             "| " + " | ".join(MARGIN_COLUMNS) + " |", "|" + "---|" * len(MARGIN_COLUMNS)]
    for cell, pin, levels, figures, count, ratio in pins:
        lines.append(f"| {cell} | {pin} | {margin_digest(cell, pin, levels)} | {count} | "
                     + " | ".join(f"{figures[key]:.4f}" for key in ("vil", "vih", "vol", "voh"))
                     + f" | {ratio:.3f} |")
    lines += ["", "## Curves", "",
              "The CI short list runs these curves again for the pins that `[proof.margin_pins]` names.", "",
              "| " + " | ".join(CURVE_COLUMNS) + " |", "|" + "---|" * len(CURVE_COLUMNS)]
    for cell, pin, curve in curves:
        lines.append(f"| {cell} | {pin} | {curve.get('stage', '-')} | {curve['swept']} | {curve['output']} | "
                     f"{'down' if curve['descending'] else 'up'} | {levels_text(curve['pins'])} | "
                     f"{levels_text(curve['held'])} |")
    return "\n".join(lines) + "\n"


# the CI check

def liberty_cells(path):
    from margin_atlas.verify import groups
    try:
        text = re.sub(r"/\*.*?\*/", "", Path(path).read_text(), flags=re.DOTALL)
    except OSError:
        raise AtlasError(f"the committed Liberty {path} is missing") from None
    names = [name.strip('"') for name, _ in groups(text, "cell")]
    if not names:
        raise AtlasError(f"{path} holds no cell")
    return names


def unproven(liberty_files, constraint_rows, margin_rows):
    """(what, why) of every constraint table edge and margin pin of the files that the
    reports do not list as proven: missing, with another digest, a broken bracket or a
    ratio over 1."""
    from margin_atlas.proof_constraints import liberty_constraints
    from margin_atlas.verify import liberty_voltages

    found, counted = [], {"constraint_tables": 0, "margin_pins": 0}
    for path in liberty_files:
        for cell in liberty_cells(path):
            for table in liberty_constraints(path, cell):
                for edge in ("rise", "fall"):
                    if f"{edge}_constraint" not in table:
                        continue
                    counted["constraint_tables"] += 1
                    key = (cell, table["timing_type"], table["pin"], table["related_pin"], edge)
                    row = constraint_rows.get(key)
                    what = f"{Path(path).name}: {'/'.join(key)}"
                    if row is None:
                        found.append((what, "not in the constraint proof"))
                    elif row["digest"] != constraint_digest(cell, table, edge):
                        found.append((what, "its values differ from those proven"))
                    elif row["broken"]:
                        found.append((what, f"{row['broken']} broken bracket{'s' if row['broken'] > 1 else ''}"))
            for pin, levels in liberty_voltages(path, cell).items():
                counted["margin_pins"] += 1
                row = margin_rows.get((cell, pin))
                what = f"{Path(path).name}: {cell}/{pin}"
                if row is None:
                    found.append((what, "not in the margin proof"))
                elif row["digest"] != margin_digest(cell, pin, levels):
                    found.append((what, "its levels differ from those proven"))
                elif row["ratio"] > 1:
                    found.append((what, f"proven with a ratio of {row['ratio']:.3f}"))
    return found, counted


def check(corner, liberty_dir="liberty", reports_dir="reports", project=None):
    project = project or config.load_project()
    corner = project.corner(corner).name
    files = [Path(liberty_dir) / f"{project.library}_{corner}.lib"]
    if corner == project.sample["corner"]:
        files.append(Path(liberty_dir) / f"{project.library}_sample_{corner}.lib")
    constraint_rows = read_constraint_report(Path(reports_dir) / corner / "constraint_proof.md")
    margin_rows = read_margin_report(Path(reports_dir) / corner / "margin_proof.md")["pins"]
    found, counted = unproven(files, constraint_rows, margin_rows)
    for what, why in found:
        print(f"unproven {what}: {why}", file=sys.stderr)
    for name, count in counted.items():
        print(f"{name} = {count}")
    print(f"unproven = {len(found)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m margin_atlas.digests")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner (default: signoff's SIGNOFF_CORNER)")
    parser.add_argument("--liberty", default="liberty")
    parser.add_argument("--reports", default="reports")
    args = parser.parse_args(argv)
    try:
        if not args.corner:
            raise AtlasError("give --corner, or run under signoff")
        check(args.corner, args.liberty, args.reports)
    except AtlasError as error:
        print(f"digest check: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
