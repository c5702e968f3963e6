"""Markdown reports: shipped corners, noise margins per corner and the run budget."""

from margin_atlas import AtlasError, kit as kitlib
from margin_atlas.jobs import clock


def millivolts(value):
    return f"{1000 * value:.1f}"


def shipped_corners(generator, libraries, macros, corners, checks):
    lines = [f"<!-- {generator} -->", "", "# Shipped corners", "",
             "Corners of the kit's cell libraries, read from `nom_voltage` and `nom_temperature` of every "
             "Liberty header and from the process token of the file name.", "",
             "| process | supply (V) | temperature (C) | files |", "|---|---|---|---|"]
    for process, vdd, temp, files in kitlib.shipped_corner_table(libraries):
        lines.append(f"| {process.upper()} | {vdd:g} | {temp:g} | {len(files)} |")
    lines += ["", f"The memory macro models ({len(macros)} files, such as `{macros[0][0]}`) have no process token "
              "and are not cell corners, so they are listed apart and not checked." if macros else "", "",
              "## Configured corners", "",
              "| corner | process | supply (V) | temperature (C) | role | shipped match |", "|---|---|---|---|---|---|"]
    for corner, covering in zip(corners, checks):
        match = f"`{covering[0]}` and {len(covering) - 1} more" if covering else "none"
        lines.append(f"| {corner.name} | {corner.process.upper()} | {corner.vdd:g} | {corner.temp:g} | "
                     f"{corner.role} | {match} |")
    return "\n".join(line for line in lines) + "\n"


def margins_report(generator, corner, cells, library):
    lines = [f"<!-- {generator} -->", "", f"# Noise margins at {corner.name}", "",
             f"Supply {corner.vdd:g} V, {corner.temp:g} C, process {corner.process.upper()}. "
             "Each pin takes the worst of its curves: the least VIL and VOH and the greatest VIH and VOL. "
             "Figures in mV.", ""]
    for cell in cells:
        pins = cell["margins"]["pins"]
        lines += [f"## {cell['cell']}", "",
                  "| pin | direction | VIL | VIH | VOL | VOH | NML | NMH | curves |", "|---|---|---|---|---|---|---|---|---|"]
        for pin in sorted(pins, key=lambda p: (pins[p]["direction"], p)):
            f = pins[pin]
            lines.append(f"| {pin} | {f['direction']} | {millivolts(f['vil'])} | {millivolts(f['vih'])} | "
                         f"{millivolts(f['vol'])} | {millivolts(f['voh'])} | {millivolts(f['nml'])} | "
                         f"{millivolts(f['nmh'])} | {len(f['curves'])} |")
        dropped = cell.get("dropped_states", [])
        if dropped:
            lines += ["", "Side-input states left out, with the reason:", ""]
            lines += [f"- {d}" for d in dropped]
        lines.append("")
    lines += ["## Library margin", "",
              "Between the worst driver (output pins) and the worst receiver (input pins) of the cells above.", "",
              "| VIL | VIH | VOL | VOH | NML | NMH |", "|---|---|---|---|---|---|",
              f"| {millivolts(library['vil'])} | {millivolts(library['vih'])} | {millivolts(library['vol'])} | "
              f"{millivolts(library['voh'])} | {millivolts(library['nml'])} | {millivolts(library['nmh'])} |", ""]
    return "\n".join(lines)


# run budget

# budget row, steps of the job names it covers, runs and core-seconds per corner, as the
# design's "Budgets" table gives them for six cells; the reachable-state runs, which every
# step starts from, are counted with capacitance and leakage
BUDGET = (
    ("margins", ("dc",), 200, 60),
    ("delay and slew", ("tran",), 1600, 800),
    ("constraints and pulse widths", ("cons", "clocked"), 5900, 2950),
    ("capacitance and leakage", ("state", "cap", "leak"), 240, 170),
    ("second start", ("second",), 2950, 1475),
    ("whole constraint proof", ("bracket", "search"), 860, 1500),
    # the edges' fitted runs are grid points of the delay tables, one job with them, counted there
    ("Thevenin sweeps, edges and replay", ("thevenin", "replay"), 260, 200),
)
STEP_ROW = {step: row for row, steps, _, _ in BUDGET for step in steps}


def row_means(totals):
    """(budget row, mean core-seconds a run over every corner) of the rows that ran."""
    means = []
    for row, steps, _, _ in BUDGET:
        found = [t for (_, step), t in totals.items() if step in steps]
        runs = sum(t["runs"] - t["unknown"] for t in found)
        if runs:
            means.append((row, sum(t["core"] for t in found) / runs))
    return means


def step_totals(records):
    """Runs, core-seconds and jobs of unknown cost per (corner, step).

    A cached job counts with the CPU seconds of the run that made its raw file.
    """
    totals = {}
    for record in records:
        parts = record.name.split("/")
        if len(parts) < 4 or not parts[0] or not parts[2]:
            raise AtlasError(f"job {record.name!r} is not named corner/cell/step/label")
        corner, step = parts[0], parts[2]
        if step not in STEP_ROW:
            raise AtlasError(f"job {record.name!r}: step '{step}' has no budget row "
                             f"(known: {', '.join(STEP_ROW)})")
        entry = totals.setdefault((corner, step), {"runs": 0, "core": 0.0, "unknown": 0})
        entry["runs"] += 1
        if record.made_cpu is None:
            entry["unknown"] += 1
        else:
            entry["core"] += record.made_cpu
    return totals


def ratio(value, budget):
    return value / budget


def over_text(value, budget, unit):
    return f"{value:,.0f} {unit} against {budget:,} ({100 * (ratio(value, budget) - 1):.0f}% over)"


def budget_report(generator, rows, workers, wall_seconds, why=None):
    """reports/budget.md from the job log of one command."""
    totals = step_totals(rows)
    if not totals:
        raise AtlasError("the job log holds no job, so there is no budget to report")
    ran = [r for r in rows if not r.hit]
    cpu = sum(r.cpu for r in ran)
    lines = [f"<!-- {generator} -->", "", "# Run budget", "",
             "Runs and core-seconds are counted per corner from the job log and set against the budget "
             "of the design. A job taken from the cache counts with the CPU seconds of the run that made "
             "its raw file, so a warm cache reports the same cost as a cold one.", "",
             f"The command took {clock(wall_seconds)} of wall time on {workers} worker"
             f"{'' if workers == 1 else 's'}. It ran {len(ran)} of its {len(rows)} jobs and took the rest "
             f"from the cache, and its own ngspice runs used {cpu:,.1f} core-seconds"
             + (f", {100 * cpu / (workers * wall_seconds):.0f}% of what the workers could give in that time."
                if wall_seconds > 0 else "."), ""]
    overruns, gaps, over_rows, counted = [], [], set(), set()
    for corner in sorted({c for c, _ in totals}):
        lines += [f"## {corner}", "",
                  "| budget row | steps | runs | budget | ratio | core-seconds | budget | ratio | "
                  "core-seconds a run |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for row, steps, budget_runs, budget_core in BUDGET:
            found = [(s, totals[(corner, s)]) for s in steps if (corner, s) in totals]
            if not found:
                lines.append(f"| {row} | not run | | {budget_runs:,} | | | {budget_core:,} | | |")
                continue
            runs = sum(t["runs"] for _, t in found)
            core = sum(t["core"] for _, t in found)
            unknown = sum(t["unknown"] for _, t in found)
            detail = ", ".join(f"{s} {t['runs']:,}" for s, t in found)
            core_text = f"{core:,.1f}" + (f" and {unknown} of unknown cost" if unknown else "")
            known = runs - unknown
            mean = f"{core / known:.2f}" if known else "unknown"
            lines.append(f"| {row} | {detail} | {runs:,} | {budget_runs:,} | {ratio(runs, budget_runs):.2f} | "
                         f"{core_text} | {budget_core:,} | {ratio(core, budget_core):.2f} | {mean} |")
            over = []
            if runs > budget_runs:
                over.append(over_text(runs, budget_runs, "runs"))
                counted.add(row)
            if core > budget_core:
                over.append(over_text(core, budget_core, "core-seconds"))
            if over:
                overruns.append(f"At {corner}, {row} is over budget: {' and '.join(over)}.")
                over_rows.add(row)
            if unknown:
                gaps.append(f"At {corner}, {unknown} cached job{'s' if unknown > 1 else ''} of {row} "
                                f"came from cache entries without a CPU figure, so its core-seconds are a "
                                f"lower bound.")
        lines.append("")
    if gaps:
        lines += gaps + [""]
    lines += ["## Over budget", ""]
    lines += overruns or ["Every step of every corner ran within its budget of runs and core-seconds."]
    lines.append("")
    # A count of runs over its budget needs a written reason. Core-seconds alone follow the
    # host, so an overrun of them without a reason is reported and does not stop the command.
    why = why or {}
    order = [row for row, _, _, _ in BUDGET if row in over_rows]
    reasons = [f"{row[0].upper()}{row[1:]}: {why[row]}" for row in order if row in why]
    missing = [row for row in order if row not in why and row in counted]
    if missing:
        raise AtlasError(f"the budget report gives no reason for the overrun of {', '.join(missing)}; "
                         f"add it under [budget.why] in the configuration")
    reasons += [f"{row[0].upper()}{row[1:]}: over in core-seconds alone, for which the configuration gives no "
                f"reason; core-seconds depend on the host, and these runs took {mean:.2f} core-seconds each on "
                f"the mean."
                for row, mean in row_means(totals) if row in over_rows and row not in why]
    if reasons:
        lines += ["## Why", ""] + reasons + [""]
    return "\n".join(lines)
