"""Constraint proof of a corner's Liberty: brackets between grid points and a few full searches."""

import argparse
import dataclasses
import json
import re
import sys
from pathlib import Path

import numpy as np

from margin_atlas import AtlasError, clocked, config, constraints, flow, margins, misses, netlist, steprule
from margin_atlas.jobs import Runner
from margin_atlas.verify import cell_text, environment, find_osdi, groups

NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"
bound = constraints.bound


def interpolate(table, index_1, index_2, x, y=None):
    """Bilinear (or linear, for a 1-D table) value at x, y inside the grid."""
    try:
        values = np.asarray(table, dtype=float)
        first = np.asarray(index_1, dtype=float)
        second = None if values.ndim == 1 else np.asarray(index_2, dtype=float)
    except (TypeError, ValueError) as error:
        shape = "ragged rows" if "inhomogeneous" in str(error) else "an entry that is not a number"
        raise AtlasError(f"not a table of numbers ({shape}): {table!r}") from None
    if values.ndim == 1:
        if values.shape != first.shape:
            raise AtlasError(f"a table of {values.shape} values on an index of {len(first)}")
        return float(np.interp(x, first, values, left=np.nan, right=np.nan))
    if values.shape != (len(first), len(second)):
        raise AtlasError(f"a table of {values.shape} values on indexes of {len(first)} by {len(second)}")
    if not (first[0] <= x <= first[-1] and second[0] <= y <= second[-1]):
        raise AtlasError(f"({x}, {y}) lies outside the table")
    i = min(max(np.searchsorted(first, x) - 1, 0), len(first) - 2)
    j = min(max(np.searchsorted(second, y) - 1, 0), len(second) - 2)
    u = (x - first[i]) / (first[i + 1] - first[i])
    w = (y - second[j]) / (second[j + 1] - second[j])
    return float((1 - u) * (1 - w) * values[i, j] + u * (1 - w) * values[i + 1, j]
                 + (1 - u) * w * values[i, j + 1] + u * w * values[i + 1, j + 1])


def off_grid(index):
    """The middle of every interval of an axis, the last one included."""
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise AtlasError(f"index {list(index)} must hold two or more rising values")
    return [0.5 * (a + b) for a, b in zip(index, index[1:])]


def paired(first, second):
    """Points that step both axes at once; the shorter axis stays on its last middle."""
    count = max(len(first), len(second))
    return [(first[min(k, len(first) - 1)], second[min(k, len(second) - 1)]) for k in range(count)]


def whole_points(index_1, index_2=None):
    """The points a whole proof brackets in one table.

    A pulse width takes the middle of each interval. A two-axis table takes the middles of
    its diagonal intervals and the two off-diagonal corner cells, because the entries at the
    fast end of one axis and the slow end of the other lie in no other bracketed cell.
    """
    first = off_grid(index_1)
    if index_2 is None:
        return [(x, None) for x in first]
    second = off_grid(index_2)
    points = paired(first, second)
    for corner in ((first[0], second[-1]), (first[-1], second[0])):
        if corner not in points:
            points.append(corner)
    return points


# Liberty reading

def liberty_constraints(path, cell):
    """Constraint tables of a cell in the committed Liberty, keyed like the result tables."""
    try:
        text = re.sub(r"/\*.*?\*/", "", Path(path).read_text(), flags=re.DOTALL)
    except OSError:
        raise AtlasError(f"the committed Liberty {path} is missing") from None
    text = text.replace("\\\n", " ")
    bodies = [body for name, body in groups(text, "cell") if name == cell]
    if len(bodies) != 1:
        raise AtlasError(f"{path} has {len(bodies)} cells named {cell}")
    tables = []
    for pin, pin_body in groups(bodies[0], "pin"):
        for _, body in groups(pin_body, "timing"):
            kind = re.search(r"\btiming_type\s*:\s*(\w+)\s*;", body)
            if not kind or not (kind.group(1).startswith(("setup", "hold", "recovery", "removal"))
                                or kind.group(1) == "min_pulse_width"):
                continue
            related = re.search(r'\brelated_pin\s*:\s*"?(\w+)"?\s*;', body)
            if not related:
                raise AtlasError(f"{path}: a {kind.group(1)} group of {cell} pin {pin} has no related_pin")
            table = {"pin": pin, "related_pin": related.group(1), "timing_type": kind.group(1)}
            for edge in ("rise", "fall"):
                found = groups(body, f"{edge}_constraint")
                if not found:
                    continue
                table.update(read_table(found[0][1], edge, f"{path}: {cell} {pin} {kind.group(1)} {edge}", table))
            if "rise_constraint" not in table and "fall_constraint" not in table:
                raise AtlasError(f"{path}: {cell} pin {pin} {kind.group(1)} holds no constraint table")
            tables.append(table)
    return tables


def read_table(body, edge, where, table):
    def numbers(name):
        match = re.search(r"\b%s\s*\(\s*\"([^\"]*)\"\s*\)" % name, body)
        if not match:
            return None
        try:
            return [float(v) for v in match.group(1).split(",")]
        except ValueError:
            raise AtlasError(f"{where}: {name} holds something other than numbers") from None

    first, second = numbers("index_1"), numbers("index_2")
    rows = re.search(r"\bvalues\s*\(([^)]*)\)", body)
    if first is None or rows is None:
        raise AtlasError(f"{where}: the table has no index_1 or no values")
    try:
        values = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', rows.group(1))]
    except ValueError:
        raise AtlasError(f"{where}: values hold something other than numbers") from None
    out = {"index_1": first}
    if second is None:
        if len(values) != 1 or len(values[0]) != len(first):
            raise AtlasError(f"{where}: a 1-D table needs one row of {len(first)} values")
        out[f"{edge}_constraint"] = values[0]
    else:
        if len(values) != len(first) or any(len(row) != len(second) for row in values):
            raise AtlasError(f"{where}: values do not fill {len(first)} by {len(second)}")
        out["index_2"] = second
        out[f"{edge}_constraint"] = values
    for key in ("index_1", "index_2"):
        if key in table and key in out and table[key] != out[key]:
            raise AtlasError(f"{where}: rise and fall tables have different indexes")
    return out


# the bench

@dataclasses.dataclass
class BenchContext:
    """A cell at signoff's corner, on signoff's netlist, as the constraint decks need it."""
    cell: object
    corner: object
    description: dict
    header: str
    netlist_path: Path

    @property
    def vdd(self):
        return self.corner.vdd

    def deck_values(self):
        return {"cell": self.cell.name, "corner": self.corner.name, "model": self.header,
                "netlist": str(self.netlist_path), "temp": f"{self.corner.temp:g}",
                "vdd": f"{self.corner.vdd:g}", "options": flow.spice_options(self.description)}


def described_entry(context, table):
    entries = context.description.get("constraint", [])
    matching = [e for e in entries if (e["pin"], e["related_pin"], e["timing_type"])
                == (table["pin"], table["related_pin"], table["timing_type"])]
    if len(matching) != 1:
        raise AtlasError(f"{context.cell.name}: {len(matching)} described constraints match "
                         f"{table['timing_type']} of {table['pin']} by {table['related_pin']}")
    return matching[0]


def make_check(context, mapping, entry, table, edge, source, states, x, y, first_start=None):
    """One point of a table to bracket or search: its value there, every side state and the
    order of the starts below the value (the start the result tables record first, where
    they record one)."""
    value = interpolate(table[f"{edge}_constraint"], table["index_1"], table.get("index_2"), x, y)
    sides = []
    for side, spec in enumerate(constraints.sequences(entry, edge)):
        where = f"{context.cell.name} {entry['timing_type']} {entry['pin']} {edge}"
        sequence = constraints.parse_sequence(spec, context.cell, where)
        state = constraints.match_state(states, sequence.levels, where)
        sides.append((side, sequence, state))
    starts = list(constraints.STARTS)
    if first_start is not None:
        if first_start not in starts:
            raise AtlasError(f"{context.cell.name}: no start history named {first_start!r}")
        starts.remove(first_start)
        starts.insert(0, first_start)
    return {"source": source, "context": context, "mapping": mapping, "entry": entry, "edge": edge,
            "slews": (x, y), "value": value, "bound": bound(value), "sides": sides, "starts": starts,
            "floor": constraints.least_width(entry, (x, y))}


def upper_only(check):
    """A pulse-width point whose lower trial falls at or under the least width that is run
    is checked on its upper side alone."""
    return check["floor"] is not None and check["value"] - check["bound"] <= check["floor"]


def recorded_start(records, table, edge, x, y):
    """The start that set most of the entries around (x, y) in the result tables, the first
    of STARTS on a tie; None where the result tables hold no record of this table."""
    if records is None:
        return None
    for record in records:
        if ((record["timing_type"], record["pin"], record["related_pin"])
                == (table["timing_type"], table["pin"], table["related_pin"])
                and record["index_1"] == table["index_1"] and record.get("index_2") == table.get("index_2")
                and f"{edge}_start" in record):
            names = record[f"{edge}_start"]
            break
    else:
        return None
    first = table["index_1"]
    i = min(max(int(np.searchsorted(first, x)) - 1, 0), len(first) - 2)
    if y is None:
        around = [names[i], names[i + 1]]
    else:
        second = table["index_2"]
        j = min(max(int(np.searchsorted(second, y)) - 1, 0), len(second) - 2)
        around = [names[a][b] for a in (i, i + 1) for b in (j, j + 1)]
    counts = [around.count(name) for name in constraints.STARTS]
    return constraints.STARTS[counts.index(max(counts))]


def whole_checks(context, mapping, tables, source, states, left_out=(), records=None):
    """Every point a whole proof brackets in a cell's tables.

    left_out holds the (timing_type, pin, edge) that stand on signoff/pending as misses;
    records, the cell's result tables, name the start that set each entry.
    """
    checks = []
    for table in tables:
        entry = described_entry(context, table)
        pulse = constraints.is_pulse(entry)
        for edge in ("rise", "fall"):
            specs = constraints.sequences(entry, edge)
            if f"{edge}_constraint" not in table:
                if specs and (entry["timing_type"], entry["pin"], edge) not in left_out:
                    raise AtlasError(f"{source}: {context.cell.name} {entry['timing_type']} {entry['pin']} "
                                     f"has no {edge}_constraint table")
                continue
            for x, y in whole_points(table["index_1"], None if pulse else table["index_2"]):
                checks.append(make_check(context, mapping, entry, table, edge, source, states, x, y,
                                         recorded_start(records, table, edge, x, y)))
    return checks


def pulse_start(context, mapping, state):
    return clocked.pulse_start(context, clocked.plan_load(context, mapping, state))


def start_for(check, state, name):
    """A bracket's start: a clock sequence in its own deck, or the operating point."""
    if name == "clocked":
        return pulse_start(check["context"], check["mapping"], state)
    if name == "dc":
        return clocked.dc_start(check["context"], state)
    raise AtlasError(f"{describe(check)}: no start history named {name!r}")


def run_brackets(checks, runner, load_ff, step_ps):
    """Count the broken brackets, in rounds. The far runs go first, because their delay and
    settling tail set the stop of the runs above and below the value (constraints.stop_ps).
    Then every side state runs above the value from both starts, and the pairs of side
    state and start run below it one at a time, the check's first start before the other
    and side states in the order of the description, until one fails: one failure below is
    all a bracket asks for. A pulse-width point whose lower trial falls under the least
    width that is run is checked above alone."""
    far_work = []
    for check in checks:
        context = check["context"]
        far = constraints.far_offset(context, check["entry"], check["slews"], load_ff)
        for name in check["starts"]:
            for side, sequence, state in check["sides"]:
                start = start_for(check, state, name)
                job, line, what = constraints.point_job(context, start, sequence, check["entry"], check["edge"],
                                                        side, check["slews"], far, load_ff, "bracket", step_ps)
                far_work.append((check, (side, name), sequence, start, job, line, what))
    far_outputs = runner.run([item[4] for item in far_work], "constraint brackets, far runs")
    found, plans = {}, {}
    for (check, pair, sequence, start, _, line, what), plots in zip(far_work, far_outputs):
        passed, delay = constraints.judge(plots[0], sequence, line, check["context"].vdd, what)
        deadline = None
        if passed and delay is not None:
            deadline = (delay, constraints.settling_tail(plots[0], sequence, line, check["context"].vdd))
        found[(id(check), pair)] = {"far": (passed, delay)}
        plans[(id(check), pair)] = (sequence, start, deadline)

    def trial(check, pair, offset):
        sequence, start, deadline = plans[(id(check), pair)]
        job, line, what = constraints.point_job(check["context"], start, sequence, check["entry"], check["edge"],
                                                pair[0], check["slews"], offset, load_ff, "bracket", step_ps,
                                                deadline)
        return job, (line, what, sequence)

    def pairs(check):
        return [(side, name) for name in check["starts"] for side, _, _ in check["sides"]]

    # every pair above the value, and the first pair below it
    work = []
    for check in checks:
        for index, pair in enumerate(pairs(check)):
            work.append((check, pair, "above", *trial(check, pair, check["value"] + check["bound"])))
            if index == 0 and not upper_only(check):
                work.append((check, pair, "below", *trial(check, pair, check["value"] - check["bound"])))
    round_index = 1
    while work:
        outputs = runner.run([item[3] for item in work], f"constraint brackets, round {round_index}")
        for (check, pair, where, _, (line, what, sequence)), plots in zip(work, outputs):
            found[(id(check), pair)][where] = constraints.judge(plots[0], sequence, line, check["context"].vdd,
                                                                what)
        work = []
        for check in checks:
            if upper_only(check):
                continue
            order = pairs(check)
            tried = [pair for pair in order if "below" in found[(id(check), pair)]]
            failed = any(not passes(found[(id(check), pair)]["below"], found[(id(check), pair)]["far"][1])
                         for pair in tried if found[(id(check), pair)]["far"][0])
            if not failed and len(tried) < len(order):
                pair = order[len(tried)]
                work.append((check, pair, "below", *trial(check, pair, check["value"] - check["bound"])))
        round_index += 1

    broken = 0
    for check in checks:
        where = describe(check)
        sides = [(found[(id(check), pair)]["far"], found[(id(check), pair)]["above"],
                  found[(id(check), pair)].get("below")) for pair in pairs(check)]
        check["broken"] = not bracket_held(sides, where, upper_only(check))
        # the verdict below the value of each (side state, start) run there, in the order run
        check["below"] = {pair: passes(found[(id(check), pair)]["below"], found[(id(check), pair)]["far"][1])
                          for pair in pairs(check) if "below" in found[(id(check), pair)]}
        broken += check["broken"]
        print(f"{describe(check)} at {slews_text(check)} ps: value {check['value']:.2f} ps, "
              f"bound {check['bound']:.2f} ps{', above alone' if upper_only(check) else ''}, "
              f"{'BROKEN' if check['broken'] else 'held'}", file=sys.stderr)
    return broken


def bracket_held(sides, where, upper_alone=False):
    """Every side state works above the value from both starts, and at least one pair of
    side state and start fails below it.

    sides: per side state and start, the (passed, delay) of the far run, the run above and
    the run below, which is None for a pair not run below because an earlier one failed.
    upper_alone: the lower trial falls under the least pulse width that is run, so no
    failure below is asked for.
    """
    for far, _, _ in sides:
        if not far[0]:
            raise AtlasError(f"{where} fails at the far offset")
    return bracket_rule([passes(above, far[1]) for far, above, _ in sides],
                        [passes(below, far[1]) for far, _, below in sides if below is not None], upper_alone)


def bracket_rule(above, below, upper_alone=False):
    """Every pair works above the value and at least one fails below it, from the pass
    verdicts of the runs above and below; with upper_alone the runs above decide."""
    if not above:
        raise AtlasError("a bracket with no run above its value")
    if upper_alone:
        return all(above)
    if not below:
        raise AtlasError("a bracket with no run below its value")
    return all(above) and not all(below)


def passes(outcome, reference):
    passed, delay = outcome
    if passed and delay is not None and delay > (1.0 + constraints.PUSH_SHARE) * reference:
        return False
    return passed


def describe(check):
    return (f"{check['source']}: {check['context'].cell.name} {check['entry']['timing_type']} "
            f"{check['entry']['pin']} {check['edge']}")


def slews_text(check):
    return "/".join(f"{s:g}" for s in check["slews"] if s is not None)


def named_checks(context, mapping, tables, states, rows, records=None):
    """The [[proof.searched]] points of this cell and corner, read off its tables."""
    found = []
    for row in rows:
        if (row["corner"], row["cell"]) != (context.corner.name, context.cell.name):
            continue
        picked = [t for t in tables if (t["timing_type"], t["pin"]) == (row["timing_type"], row["pin"])]
        if len(picked) != 1 or f"{row['edge']}_constraint" not in picked[0]:
            raise AtlasError(f"[proof] searched point {row}: the Liberty of {context.cell.name} at "
                             f"{context.corner.name} holds no such table")
        entry = described_entry(context, picked[0])
        slews = list(row["slews"]) + [None] * (2 - len(row["slews"]))
        if constraints.is_pulse(entry) != (slews[1] is None):
            raise AtlasError(f"[proof] searched point {row}: give one transition for a pulse width, two otherwise")
        found.append(make_check(context, mapping, entry, picked[0], row["edge"], "liberty", states, *slews,
                                recorded_start(records, picked[0], row["edge"], *slews)))
    return found


def run_full_searches(checks, runner, load_ff, step_ps):
    """Search each point to the resolution in every side state from both starts, from the
    table value.

    A search's first round runs the far offset and the value less and plus the bound, so
    it holds the point's bracket too. check["searched"] is the greatest value over side
    states and starts, as a table entry is, check["by_start"] each start's greatest and
    check["set_by"] the start that set it; check["ratio"] is its distance from the table
    over the bound.
    """
    points = []
    for number_, check in enumerate(checks):
        context = check["context"]
        far = constraints.far_offset(context, check["entry"], check["slews"], load_ff)
        for name in constraints.STARTS:
            for side, sequence, state in check["sides"]:
                search = constraints.Search((number_, side, name), far, constraints.is_pulse(check["entry"]),
                                            floor_ps=check["floor"])
                search.start(check["value"], check["bound"])
                points.append(constraints.Point(context, number_, check["entry"], check["edge"], side, sequence,
                                                state, 0, 0, check["slews"], load_ff, search,
                                                start_for(check, state, name), step_ps, start_name=name))
    constraints.run_searches(points, runner, tag="search")
    for number_, check in enumerate(checks):
        mine = [p for p in points if p.entry_index == number_]
        check["by_start"] = {name: max(p.search.value for p in mine if p.start_name == name)
                             for name in constraints.STARTS}
        check["searched"] = max(check["by_start"].values())
        check["set_by"] = max(constraints.STARTS, key=lambda name: (check["by_start"][name],
                                                                     -constraints.STARTS.index(name)))
        check["broken"] = not search_bracket_held([p.search for p in mine], upper_only(check))
        check["ratio"] = abs(check["searched"] - check["value"]) / check["bound"]
        print(f"{describe(check)} at {slews_text(check)} ps: searched {check['searched']:.2f} ps "
              f"({', '.join(f'{n} {v:.2f}' for n, v in check['by_start'].items())}), table "
              f"{check['value']:.2f} ps, ratio {check['ratio']:.3f}, bracket "
              f"{'BROKEN' if check['broken'] else 'held'}", file=sys.stderr)
    return checks


def search_bracket_held(searches, upper_alone=False):
    """The bracket read off the first round of each search (side state and start): every
    one works at the value plus the bound and at least one fails at the value less it."""
    return bracket_rule([s.judged[s.first[1]] for s in searches], [s.judged[s.first[0]] for s in searches],
                        upper_alone)


def sample_sources(build, corner, cell, left_out):
    """The fresh constraint tables of a CI sample cell in build/, without the listed misses."""
    path = Path(build) / "results" / corner.name / f"{cell}.json"
    try:
        table = json.loads(path.read_text())
        fresh = table["timing"]["constraints"]
    except (OSError, ValueError, KeyError, TypeError):
        raise AtlasError(f"{path}: no fresh constraint tables of the CI sample") from None
    # the fresh tables lose what the written library leaves out
    return misses.kept_constraints(corner.name, cell, fresh, left_out)


def prove(cell, build, liberty_dir, library, workers):
    """The CI bench: the fresh sample whole and the committed library at its short list."""
    env = environment()
    project = config.load_project()
    steprule.check_steps(project)
    corner = project.corner(env["SIGNOFF_CORNER"])
    if abs(corner.vdd - float(env["SIGNOFF_VDD"])) > 1e-6:
        raise AtlasError(f"signoff's supply {env['SIGNOFF_VDD']} V differs from {corner.name}")
    description = project.cell(cell)
    load = float(project.timing["constraint_load_ff"])

    committed = liberty_constraints(Path(liberty_dir) / f"{library}_{corner.name}.lib", cell)
    left_out = misses.read_misses(project.root)
    listed = [key for key in left_out if key[:2] == (corner.name, cell)]
    for key in listed:
        if any((t["timing_type"], t["pin"]) == key[2:4] and f"{key[4]}_constraint" in t for t in committed):
            raise AtlasError(f"{'/'.join(key)} is listed as a miss but stands in the committed Liberty")
    fresh = None
    if corner.name == project.sample["corner"] and cell in project.sample["cells"]:
        fresh = sample_sources(build, corner, cell, left_out)

    folder = Path(env["SIGNOFF_DIR"]) / "constraints"
    folder.mkdir(parents=True, exist_ok=True)
    text = cell_text(env["SIGNOFF_NETLIST"], cell)
    flat = folder / f"{cell}.sp"
    flat.write_text(netlist.flatten(text, cell))
    context = BenchContext(netlist.Cell(cell, text), corner, description, env["SIGNOFF_HEADER"], flat.resolve())
    # the configured count is held after the bench, not as a limit of its runner: a planted
    # fault changes the tables and so the searches, and its bench must still end
    limit = project.ci_runs("constraint_proof", cell, corner.name)
    runner = Runner(folder / "work", find_osdi(), workers=workers)
    settled = runner.run(margins.state_jobs(context), "reachable states")
    states, mapping = margins.read_states(context, settled), margins.state_map(context, settled)

    short = named_checks(context, mapping, committed, states, project.proof_searched)
    if not short:
        raise AtlasError(f"[[proof.searched]] names no point of {cell} at {corner.name}, and the short list "
                         f"needs one for every cell and corner")
    whole = []
    if fresh is not None:
        whole = whole_checks(context, mapping, fresh, "build", states, {key[2:] for key in listed}, fresh)
    step = constraints.trial_step(project.timing, "bracket")
    broken = run_brackets(whole, runner, load, step) if whole else 0
    run_full_searches(short, runner, load, step)
    broken += sum(check["broken"] for check in short)
    print(f"left_out = {len(listed)}")
    print(f"brackets = {len(whole) + len(short)}")
    print(f"searched = {len(short)}")
    print(f"broken = {broken}")
    print(f"runs = {runner.summary.runs}")
    print(f"runs_over = {max(0, runner.summary.runs - limit)}")
    print(f"core_seconds = {runner.summary.ngspice_cpu:.1f}")
    print(f"error_ratio = {max(check['ratio'] for check in short):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m margin_atlas.proof_constraints")
    parser.add_argument("cell")
    parser.add_argument("--build", default="build")
    parser.add_argument("--liberty", default="liberty")
    parser.add_argument("--library", default="margin_atlas_rvt")
    parser.add_argument("--jobs", type=int, default=None,
                        help="workers (default: one per core this process may use)")
    args = parser.parse_args(argv)
    try:
        prove(args.cell, args.build, args.liberty, args.library, args.jobs)
    except AtlasError as error:
        print(f"constraint proof: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
