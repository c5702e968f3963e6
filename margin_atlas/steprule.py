"""The largest time step of each kind of trial deck, from a test against a tight reference.

    python3 -m margin_atlas.steprule [--jobs N] [--build build] [--report reports/step_rule.md]

The method is in doc/method.rst (Trial cost). The report it writes is read back here,
and run and the constraint proof refuse a step in [timing.trial_step_ps] larger than the
one it chose.
"""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

from margin_atlas import AtlasError, clocked, config, constraints, flow, margins
from margin_atlas.files import write_atomic
from margin_atlas.jobs import Runner

REFERENCE_STEP_PS = 0.1
REFERENCE_OPTIONS = "reltol=1e-4"
CANDIDATE_STEPS_PS = (0.5, 1.0, 2.0, 4.0)
FINE_PS = 1.0 / 64.0
SPREAD_PS = 1.5
LIMIT_PS = constraints.RESOLUTION_PS / 4.0
POINT_KEYS = {"kind", "corner", "cell", "timing_type", "pin", "edge", "slews"}


def check_points(rows, project):
    """Each [[step_rule]] row: a kind, a corner, a built cell's table, an edge and its transitions."""
    if not rows:
        raise AtlasError("margin_atlas.toml has no [[step_rule]] points")
    for row in rows:
        if not isinstance(row, dict) or set(row) - {"side"} != POINT_KEYS:
            raise AtlasError(f"[[step_rule]] {row!r} needs exactly {', '.join(sorted(POINT_KEYS))} (and may "
                             f"give side)")
        if row["kind"] not in constraints.DECK_KINDS:
            raise AtlasError(f"[[step_rule]] {row!r}: kind must be one of {', '.join(constraints.DECK_KINDS)}")
        project.corner(row["corner"])
        if row["cell"] not in project.cells:
            raise AtlasError(f"[[step_rule]] {row!r}: {row['cell']} is not a built cell")
        if row["kind"] != "bracket" and constraints.deck_kind(row["timing_type"]) != row["kind"]:
            raise AtlasError(f"[[step_rule]] {row!r}: a {row['timing_type']} point is not of kind {row['kind']}")
        if row["edge"] not in ("rise", "fall"):
            raise AtlasError(f"[[step_rule]] {row!r}: edge must be rise or fall")
        pulse = row["timing_type"] == "min_pulse_width"
        if len(row["slews"]) != (1 if pulse else 2):
            raise AtlasError(f"[[step_rule]] {row!r}: give one transition for a pulse width, two otherwise")


def chosen_step(errors_by_step):
    """The largest candidate step whose worst error, and that of every smaller step, is within the limit.

    errors_by_step: {step: [absolute error in ps at each point]}; a step with a missing
    point is not allowed.
    """
    allowed = None
    for step in sorted(errors_by_step):
        errors = errors_by_step[step]
        if not errors or any(e is None for e in errors) or max(errors) > LIMIT_PS:
            break
        allowed = step
    return allowed


@dataclasses.dataclass
class Setting:
    label: str
    step_ps: float
    options: str = ""


SETTINGS = [Setting("reference", REFERENCE_STEP_PS, REFERENCE_OPTIONS)] + \
    [Setting(f"{s:g} ps", s) for s in CANDIDATE_STEPS_PS]


def with_options(context, options):
    """The same cell and corner, its decks run with more .option settings."""
    if not options:
        return context
    description = dict(context.description)
    description["spice_options"] = (description.get("spice_options", "") + " " + options).strip()
    return dataclasses.replace(context, description=description)


def plan(project, kit, rows, runner, build, settings=SETTINGS, guesses=None, spread_ps=SPREAD_PS):
    """Search points of every row at every setting, started around the flow's value there."""
    contexts, points = {}, []
    for number, row in enumerate(rows):
        key = (row["corner"], row["cell"])
        if key not in contexts:
            context = flow.prepare(project, kit, [project.corner(row["corner"])], [row["cell"]], build)[0]
            settled = runner.run(margins.state_jobs(context), "reachable states")
            contexts[key] = (context, margins.read_states(context, settled), margins.state_map(context, settled))
        context, states, mapping = contexts[key]
        entries = [e for e in context.description.get("constraint", [])
                   if (e["timing_type"], e["pin"]) == (row["timing_type"], row["pin"])]
        if len(entries) != 1:
            raise AtlasError(f"[[step_rule]] {row!r}: {len(entries)} described constraints match")
        entry = entries[0]
        specs = constraints.sequences(entry, row["edge"])
        side = int(row.get("side", 0))
        if not 0 <= side < len(specs):
            raise AtlasError(f"[[step_rule]] {row!r}: the table has {len(specs)} side states")
        where = f"{row['cell']} {row['timing_type']} {row['pin']} {row['edge']}"
        sequence = constraints.parse_sequence(specs[side], context.cell, where)
        state = constraints.match_state(states, sequence.levels, where)
        slews = tuple(row["slews"]) + ((None,) if len(row["slews"]) == 1 else ())
        load = float(project.timing["constraint_load_ff"])
        if row["kind"] == "bracket":
            start = clocked.pulse_start(context, clocked.plan_load(context, mapping, state))
        else:
            start = clocked.saved_starts([(context, mapping, state)], runner)[0]
        guess = (guesses or {}).get(number)
        for index, setting in enumerate(settings):
            mine = with_options(context, setting.options)
            far = constraints.far_offset(mine, entry, slews, load)
            search = constraints.Search((number, index), far, constraints.is_pulse(entry), FINE_PS)
            point = constraints.Point(mine, number, entry, row["edge"], side, sequence, state, 0, index, slews,
                                      load, search, start, setting.step_ps, short_stop=False)
            point.row, point.setting = row, setting
            if guess is not None:
                search.start(guess, spread_ps)
            points.append(point)
    return points


def first_guesses(project, kit, rows, runner, build):
    """Each row's value from a search at the flow's own resolution and step rule, to start the fine ones."""
    coarse = plan(project, kit, rows, runner, build, settings=[Setting("flow", None)])
    constraints.run_searches(coarse, runner, tag="steprule")
    return {p.entry_index: p.search.value for p in coarse}


def measure(project, kit, rows, runner, build):
    """{row number: {setting label: searched value}}."""
    guesses = first_guesses(project, kit, rows, runner, build)
    points = plan(project, kit, rows, runner, build, guesses=guesses)
    constraints.run_searches(points, runner, tag="steprule")
    found = {}
    for point in points:
        found.setdefault(point.entry_index, {})[point.setting.label] = point.search.value
    return found


def summarise(rows, found):
    """Per kind: the worst error of each candidate step and the step chosen."""
    kinds = {}
    for number, row in enumerate(rows):
        values = found[number]
        reference = values["reference"]
        for setting in SETTINGS[1:]:
            kinds.setdefault(row["kind"], {}).setdefault(setting.step_ps, []).append(
                abs(values[setting.label] - reference))
    return {kind: (errors, chosen_step(errors)) for kind, errors in kinds.items()}


def report(rows, found, command):
    lines = [f"<!-- generated by `{command}`; do not edit -->", "",
             "# Largest time step of each kind of trial deck", "",
             f"Each point is searched to 1/64 ps with the reference settings ({REFERENCE_OPTIONS}, "
             f"{REFERENCE_STEP_PS:g} ps step) and at each candidate step, over the full window. A step is allowed "
             f"for a kind when every point of that kind lies within {LIMIT_PS:g} ps (a quarter of the "
             f"{constraints.RESOLUTION_PS:g} ps resolution) of the reference, and so does every smaller step.", "",
             "| kind | corner | cell | table | edge | transitions (ps) | reference (ps) | "
             + " | ".join(f"{s:g} ps error" for s in CANDIDATE_STEPS_PS) + " |",
             "|---|---|---|---|---|---|---|" + "---|" * len(CANDIDATE_STEPS_PS)]
    for number, row in enumerate(rows):
        values = found[number]
        reference = values["reference"]
        errors = [f"{values[s.label] - reference:+.3f}" for s in SETTINGS[1:]]
        lines.append(f"| {row['kind']} | {row['corner']} | {row['cell']} | {row['timing_type']} {row['pin']} | "
                     f"{row['edge']} | {'/'.join(f'{v:g}' for v in row['slews'])} | {reference:.3f} | "
                     + " | ".join(errors) + " |")
    lines += ["", "| kind | " + " | ".join(f"worst at {s:g} ps" for s in CANDIDATE_STEPS_PS) + " | chosen step |",
              "|---|" + "---|" * (len(CANDIDATE_STEPS_PS) + 1)]
    for kind, (errors, chosen) in summarise(rows, found).items():
        worst = [f"{max(errors[s]):.3f}" for s in CANDIDATE_STEPS_PS]
        lines.append(f"| {kind} | " + " | ".join(worst) + f" | {'none' if chosen is None else f'{chosen:g} ps'} |")
    return "\n".join(lines) + "\n"


REPORT = Path("reports") / "step_rule.md"


def table_blocks(text, where):
    """Every Markdown table of the text as (header cells, body rows); a ragged line is named."""
    blocks, lines = [], text.splitlines()
    at = 0
    while at < len(lines):
        if not lines[at].startswith("|"):
            at += 1
            continue
        first = at
        while at < len(lines) and lines[at].startswith("|"):
            at += 1
        rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines[first:at]]
        for number, row in enumerate(rows[1:], start=first + 2):
            if len(row) != len(rows[0]):
                raise AtlasError(f"{where} line {number}: {len(row)} cells under a header of {len(rows[0])}")
        if len(rows) < 2 or any(set(cell) - {"-", ":"} for cell in rows[1]):
            raise AtlasError(f"{where} line {first + 1}: a table header with no separator line under it")
        blocks.append((rows[0], rows[2:]))
    return blocks


def step_columns(header, pattern, where):
    steps = []
    for cell in header:
        match = re.fullmatch(pattern, cell)
        if match:
            steps.append(float(match.group(1)))
    if not steps:
        raise AtlasError(f"{where}: the table headed {' | '.join(header)} names no step")
    return steps


def read_report(text, where=REPORT):
    """{kind: chosen step in ps, or None} of a step-rule report, recomputed from its own points.

    The summary's worst error and chosen step of every kind must follow from the point
    table, so a report whose figures do not support its choice is refused.
    """
    blocks = table_blocks(text, where)
    points = [b for b in blocks if b[0][:2] == ["kind", "corner"]]
    summaries = [b for b in blocks if b[0][:1] == ["kind"] and b[0][-1:] == ["chosen step"]]
    if len(points) != 1 or len(summaries) != 1:
        raise AtlasError(f"{where}: needs one table of points and one of chosen steps, found "
                         f"{len(points)} and {len(summaries)}")
    (header, rows), (summary_header, summary_rows) = points[0], summaries[0]
    steps = step_columns(header, r"([0-9.]+) ps error", where)
    if step_columns(summary_header, r"worst at ([0-9.]+) ps", where) != steps:
        raise AtlasError(f"{where}: the two tables give different steps")
    first = len(header) - len(steps)

    errors = {}
    for row in rows:
        try:
            values = [abs(float(cell)) for cell in row[first:]]
        except ValueError:
            raise AtlasError(f"{where}: point row {' | '.join(row)} holds an error that is not a number") from None
        for step, value in zip(steps, values):
            errors.setdefault(row[0], {}).setdefault(step, []).append(value)

    chosen = {}
    for row in summary_rows:
        kind, stated = row[0], row[-1]
        if kind not in errors or kind in chosen:
            problem = "no points" if kind not in errors else "two rows"
            raise AtlasError(f"{where}: the chosen step of {kind} has {problem}")
        worst = [f"{max(errors[kind][step]):.3f}" for step in steps]
        if worst != row[1:-1]:
            raise AtlasError(f"{where}: {kind} states worst errors {', '.join(row[1:-1])} ps, and its points give "
                             f"{', '.join(worst)} ps")
        step = chosen_step(errors[kind])
        if stated != ("none" if step is None else f"{step:g} ps"):
            raise AtlasError(f"{where}: {kind} states a chosen step of {stated}, and its points allow "
                             f"{'none' if step is None else f'{step:g} ps'}")
        chosen[kind] = step
    if set(chosen) != set(errors):
        raise AtlasError(f"{where}: no chosen step for {', '.join(sorted(set(errors) - set(chosen)))}")
    return chosen


def check_steps(project):
    """Refuse a configured trial step larger than the one the step-rule report chose for its kind."""
    path = Path(project.root) / REPORT
    try:
        text = path.read_text()
    except OSError as error:
        raise AtlasError(f"step-rule report {path}: {error.strerror}; make it with "
                         f"'python3 -m margin_atlas.steprule'") from None
    chosen = read_report(text, path)
    for kind in constraints.DECK_KINDS:
        step = constraints.trial_step(project.timing, kind)
        if kind not in chosen:
            raise AtlasError(f"{path} chooses no step for {kind} decks")
        if chosen[kind] is None and step > REFERENCE_STEP_PS:
            raise AtlasError(f"[timing.trial_step_ps] {kind} = {step:g} ps: the step rule allowed no candidate "
                             f"step in {path}, so no step above the reference's {REFERENCE_STEP_PS:g} ps")
        if chosen[kind] is not None and step > chosen[kind]:
            raise AtlasError(f"[timing.trial_step_ps] {kind} = {step:g} ps is larger than the {chosen[kind]:g} ps "
                             f"that the step rule chose in {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m margin_atlas.steprule")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--build", default="build")
    parser.add_argument("--report", default="reports/step_rule.md")
    args = parser.parse_args(argv)
    try:
        project = config.load_project()
        rows = project.step_rule
        check_points(rows, project)
        kit = flow.open_kit(project)
        runner = flow.make_runner(kit, args.build, args.jobs)
        found = measure(project, kit, rows, runner, args.build)
        text = report(rows, found, "python3 -m margin_atlas.steprule")
        write_atomic(Path(project.root) / args.report, text)
        print(text)
    except AtlasError as error:
        print(f"step rule: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
