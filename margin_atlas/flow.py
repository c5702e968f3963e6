"""The characterisation flow: kit and tracing, jobs in two batches, reduction to result tables."""

import dataclasses
import hashlib
import json
from pathlib import Path

from margin_atlas import AtlasError, clocked, constraints, kit as kitlib, margins, netlist, power, thevenin, timing
from margin_atlas.files import write_atomic
from margin_atlas.jobs import WATCHDOG_MINUTES, Runner

STEPS = ("margins", "timing", "thevenin")


@dataclasses.dataclass
class Context:
    """One cell at one corner."""
    kit: object
    corner: object
    cell: object
    netlist_path: Path
    description: dict

    @property
    def vdd(self):
        return self.corner.vdd

    def deck_values(self):
        return {"cell": self.cell.name, "corner": self.corner.name,
                "model": str(self.kit.model_card(self.corner.process)),
                "netlist": str(self.netlist_path), "temp": f"{self.corner.temp:g}",
                "vdd": f"{self.corner.vdd:g}", "options": spice_options(self.description)}

    def variant(self, gates):
        """The netlist with some gates moved onto hold nodes, stored by its content."""
        text = netlist.open_gates(self.netlist_path.read_text(), gates)
        digest = hashlib.sha256(text.encode()).hexdigest()[:12]
        path = self.netlist_path.with_name(f"{self.cell.name}.{digest}.sp")
        if not path.exists():
            write_atomic(path, text)
        return path

    def active_low(self):
        pins = self.description.get("pins", {})
        return {p for p, entry in pins.items() if entry.get("active_low")}


def spice_options(description):
    """Extra .option settings a cell's description asks for, with a leading space."""
    extra = description.get("spice_options", "")
    if not isinstance(extra, str) or any(c in extra for c in "\n$"):
        raise AtlasError(f"spice_options {extra!r} must be one line of name=value settings")
    return f" {extra}" if extra.strip() else ""


def open_kit(project):
    kit = kitlib.load_kit(project.kit, project.flavour)
    kitlib.confirm_cells(kit, project.planned)
    return kit


def prepare(project, kit, corners, cells, build):
    folder = Path(build) / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    traced = {}
    for name in cells:
        description = project.cell(name)
        text = kitlib.cut_cell(kit.netlist, name)
        cell = netlist.Cell(name, text)
        declared = set(description.get("pins", {}))
        if declared != set(cell.inputs) | set(cell.output_ports()):
            raise AtlasError(f"{name}: described pins {sorted(declared)} differ from the netlist's "
                             f"{sorted(set(cell.inputs) | set(cell.output_ports()))}")
        path = folder / f"{name}.sp"
        flat = f"* {name} from {kit.netlist}, cut and flattened by margin-atlas\n" + netlist.flatten(text, name)
        if not path.exists() or path.read_text() != flat:
            write_atomic(path, flat)
        traced[name] = (cell, path.resolve(), description)
    return [Context(kit, corner, *traced[name]) for corner in corners for name in cells]


def characterise(contexts, runner, steps, timing_defaults, thevenin_defaults=None):
    """Result tables keyed by (corner, cell)."""
    results = {(c.corner.name, c.cell.name): {"corner": c.corner.name, "cell": c.cell.name} for c in contexts}

    # first batch: reachable states
    state_batches, logic = [], []
    if steps:
        jobs = [margins.state_jobs(c) for c in contexts]
        flat = runner.run([j for batch in jobs for j in batch], "reachable states")
        at = 0
        for c, batch in zip(contexts, jobs):
            state_batches.append(margins.read_states(c, flat[at:at + len(batch)]))
            logic.append(margins.state_map(c, flat[at:at + len(batch)]))
            at += len(batch)

    # transition runs start from the state a clock sequence leaves, saved once per state; constraint
    # runs from it and from the operating point with the storage nodes forced
    cons_points, start_of, driver_plans = {}, {}, {}
    if "timing" in steps or "thevenin" in steps:
        requests = []
        for index, c in enumerate(contexts):
            wanted = []
            if "timing" in steps:
                cons_points[index] = constraints.plan_points(c, state_batches[index], timing_defaults)
                wanted += timing.arc_states(c, state_batches[index], c.description.get("arc", []))
                wanted += [point.state for point in cons_points[index]]
            if "thevenin" in steps:
                driver_plans[index] = thevenin.plan(c, state_batches[index])
                wanted += [side["state"] for edge in driver_plans[index][2] for side in edge["sides"]]
            requests += [(c, logic[index], state) for state in wanted]
        for (c, _, state), start in zip(requests, clocked.saved_starts(requests, runner)):
            start_of[(id(c), clocked.key_of(state))] = start
        for index, c in enumerate(contexts):
            for point in cons_points.get(index, []):
                point.start = clocked.start_of_point(point, start_of[(id(c), clocked.key_of(point.state))])

    # second batch: transfer curves, transitions, capacitance
    work = []
    for index, c in enumerate(contexts):
        if "margins" in steps:
            curves, dropped = margins.plan_curves(c, state_batches[index], c.active_low())
            for curve in curves:
                job, swept, measured = margins.curve_job(c, curve)
                work.append((c, "curve", job, (curve, swept, measured)))
            results[(c.corner.name, c.cell.name)]["dropped_states"] = dropped
        if "timing" in steps:
            arcs = c.description.get("arc", [])
            jobs, metas = timing.timing_jobs(c, state_batches[index], arcs, timing_defaults,
                                             lambda state, c=c: start_of[(id(c), clocked.key_of(state))])
            work += [(c, "transition", j, m) for j, m in zip(jobs, metas)]
            jobs, metas = timing.capacitance_jobs(c)
            work += [(c, "capacitance", j, m) for j, m in zip(jobs, metas)]
            if not c.description.get("no_leakage"):
                jobs, metas = power.settle_jobs(c, state_batches[index])
                work += [(c, "settle", j, m) for j, m in zip(jobs, metas)]
        if "thevenin" in steps:
            jobs, metas, edges = driver_plans[index]
            work += [(c, "sweep", j, m) for j, m in zip(jobs, metas)]
            # the edges' runs at the fitted transitions and loads in every side state, which are grid
            # points of the delay tables, so that a run that also builds them is one job
            for number_, edge in enumerate(edges):
                for side, entry in enumerate(edge["sides"]):
                    start = start_of[(id(c), clocked.key_of(entry["state"]))]
                    for tin in thevenin_defaults["fit_transition_ps"]:
                        for load in thevenin_defaults["fit_load_ff"]:
                            job, _ = timing.transition_job(c, entry["state"], edge["arc"], edge["edge"], tin, load,
                                                           entry["spec"], side, start)
                            work.append((c, "edge", job, (number_, side, tin, load)))
    # a Thevenin edge's run that is also a delay-table point is run once
    unique, index_of = [], {}
    for item in work:
        if item[2].deck not in index_of:
            index_of[item[2].deck] = len(unique)
            unique.append(item[2])
    ran = runner.run(unique, "curves, transitions and capacitance")
    outputs = [ran[index_of[item[2].deck]] for item in work]

    # leakage operating points, started from the settled states
    points = []
    for c in contexts:
        settled = [(meta, plots) for (owner, kind, _, meta), plots in zip(work, outputs)
                   if owner is c and kind == "settle"]
        if settled:
            metas = [meta for meta, _ in settled]
            jobs = power.point_jobs(c, metas, [plots for _, plots in settled])
            points += [(c, meta, job) for meta, job in zip(metas, jobs)]
    point_outputs = runner.run([job for _, _, job in points], "leakage operating points") if points else []

    problems = []
    for index, c in enumerate(contexts):
        entry = results[(c.corner.name, c.cell.name)]
        mine = [(kind, meta, plots) for (owner, kind, _, meta), plots in zip(work, outputs) if owner is c]
        if "margins" in steps:
            entry["margins"] = reduce_margins(c, [(m, p) for k, m, p in mine if k == "curve"])
        if "timing" in steps:
            arcs = c.description.get("arc", [])
            entry["timing"] = {
                "arcs": timing.reduce_timing(c, arcs, timing_defaults,
                                             [m for k, m, p in mine if k == "transition"],
                                             [p for k, m, p in mine if k == "transition"]),
                "capacitance": timing.reduce_capacitance(c, [m for k, m, p in mine if k == "capacitance"],
                                                         [p for k, m, p in mine if k == "capacitance"]),
            }
            if not c.description.get("no_leakage"):
                held = [(meta, plots) for (owner, meta, _), plots in zip(points, point_outputs) if owner is c]
                leakage = power.reduce_leakage(c, [m for m, p in held], [p for m, p in held])
                leakage["dropped"] = power.dropped_states(c, state_batches[index])
                entry["timing"]["leakage"] = leakage

        if "thevenin" in steps:
            edges = driver_plans[index][2]
            pins = thevenin.reduce_static(c, [m for k, m, p in mine if k == "sweep"],
                                          [p for k, m, p in mine if k == "sweep"])
            for number_, edge in enumerate(edges):
                runs = {m[1:]: p[0] for k, m, p in mine if k == "edge" and m[0] == number_}
                problems.append((index, thevenin.edge_targets(c, pins, edge, runs,
                                                              thevenin_defaults["fit_transition_ps"],
                                                              thevenin_defaults["fit_load_ff"])))
            entry["thevenin"] = {"pins": pins, "edges": []}
    if problems:
        for (index, _), fitted in zip(problems, thevenin.fit_edges([p for _, p in problems], runner.workers)):
            c = contexts[index]
            results[(c.corner.name, c.cell.name)]["thevenin"]["edges"].append(fitted)

    # third part: constraint searches, in rounds over every cell and corner
    if "timing" in steps:
        constraints.run_searches([p for batch in cons_points.values() for p in batch], runner)
        for index, c in enumerate(contexts):
            results[(c.corner.name, c.cell.name)]["timing"]["constraints"] = constraints.constraint_tables(
                c, cons_points[index], timing_defaults)
    return results


def reduce_margins(context, runs):
    pins = {}
    for (curve, swept, measured), plots in runs:
        found = margins.reduce_curve(context, curve, plots[0], swept, measured)
        record = pins.setdefault(curve.pin, {"direction": curve.kind, "curves": []})
        for figures in found:
            record["curves"].append(dict(figures, stage=curve.stage, swept=curve.swept, descending=curve.descending,
                                         pins=dict(curve.pins), held=dict(curve.held)))
    for pin in context.cell.inputs + context.cell.output_ports():
        if pin not in pins or not pins[pin]["curves"]:
            raise AtlasError(f"{context.cell.name} at {context.corner.name}: pin {pin} has no curve that "
                             f"swings 90% of the supply")
        pins[pin].update(margins.worst(pins[pin]["curves"]))
    return {"pins": pins}


# result tables on disk

def result_path(build, corner, cell):
    return Path(build) / "results" / corner / f"{cell}.json"


def save_results(build, results, stamp):
    """Merge fresh steps into each table; every step keeps the stamp of the command that made it."""
    for (corner, cell), entry in results.items():
        path = result_path(build, corner, cell)
        table = load_results(build, corner, cell) or {}
        made_by = table.setdefault("made_by", {})
        for step in STEPS:
            if step in entry:
                made_by[step] = stamp
        table.update(entry)
        write_atomic(path, json.dumps(table, indent=1, sort_keys=True) + "\n")


def load_results(build, corner, cell):
    path = result_path(build, corner, cell)
    try:
        text = path.read_text()
    except FileNotFoundError:
        return None
    except OSError as error:
        raise AtlasError(f"{path}: unreadable result table ({error.strerror})") from None
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise AtlasError(f"{path}: unreadable result table ({error}); remove it and run again") from None
    if not isinstance(table, dict) or table.get("cell") != cell or table.get("corner") != corner:
        raise AtlasError(f"{path}: not the result table of {cell} at {corner}; remove it and run again")
    unstamped = [step for step in STEPS if step in table and step not in table.get("made_by", {})]
    if unstamped:
        raise AtlasError(f"{path}: {', '.join(unstamped)} not stamped with the command that made it "
                         f"(an older margin-atlas); remove the build folder and run again")
    return table


def manifest_path(build):
    return Path(build) / "manifest.json"


def update_manifest(build, corners, cells, steps, version):
    """Every (corner, cell, step) the build folder holds, each with the ngspice version of its runs."""
    path = manifest_path(build)
    entries = read_manifest(build)[1] if path.exists() else []
    for corner in corners:
        for cell in cells:
            for step in steps:
                item = {"corner": corner.name, "cell": cell, "step": step}
                entries = [e for e in entries if {k: e[k] for k in item} != item]
                entries.append(dict(item, ngspice=version))
    write_atomic(path, json.dumps({"ngspice": version, "entries": entries}, indent=1) + "\n")
    return entries


REMEDY = ("delete it and run 'margin-atlas run' again for the corners and cells this folder should hold; "
          "finished runs come back from the cache")


def read_manifest(build):
    """The last run's ngspice version and the entries; an entry of an older manifest takes the top version."""
    path = manifest_path(build)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise AtlasError(f"{path} is missing: run 'margin-atlas run' before 'reduce'") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise AtlasError(f"{path}: unreadable ({error}); {REMEDY}") from None
    if not isinstance(data, dict) or not isinstance(data.get("entries"), list) or \
            not isinstance(data.get("ngspice"), str):
        raise AtlasError(f"{path}: not a manifest of this margin-atlas; {REMEDY}")
    entries = []
    for entry in data["entries"]:
        if not isinstance(entry, dict) or not all(isinstance(entry.get(k), str) for k in ("corner", "cell", "step")):
            raise AtlasError(f"{path}: entry {entry!r} is not a corner, cell and step; {REMEDY}")
        entries.append(dict(entry, ngspice=entry.get("ngspice", data["ngspice"])))
    return data["ngspice"], entries


def describe(entries):
    shown = ", ".join(f"{e['step']} of {e['cell']} at {e['corner']}" for e in entries[:2])
    return shown + (f" and {len(entries) - 2} more" if len(entries) > 2 else "")


def check_versions(build, entries):
    """Refuse to reduce a build folder whose steps were run by more than one ngspice."""
    groups = {}
    for entry in entries:
        groups.setdefault(entry["ngspice"], []).append(entry)
    if len(groups) > 1:
        parts = "; ".join(f"{version}: {describe(found)}" for version, found in sorted(groups.items()))
        raise AtlasError(f"the cache in {build} was made by {len(groups)} ngspice versions ({parts}); run "
                         f"'margin-atlas run' again with one ngspice for every corner and cell, or use a build "
                         f"folder of its own")


def version_lines(entries, version):
    """A summary line for steps of the build folder that another ngspice version made."""
    older = [e for e in entries if e["ngspice"] != version]
    if not older:
        return []
    return [f"the build folder also holds steps made by another ngspice version ({describe(older)}), which "
            f"'reduce' refuses until they are run again with {version}"]


def make_runner(kit, build, workers, cache_only=False, version=None, progress=None,
                watchdog_minutes=WATCHDOG_MINUTES, limit=None):
    return Runner(build, kit.osdi, workers=workers, cache_only=cache_only, version=version, progress=progress,
                  watchdog_minutes=watchdog_minutes, limit=limit)
