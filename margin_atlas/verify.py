"""Margin proof: every kept transfer curve again, slope points from ngspice's own meas."""

import argparse
import concurrent.futures
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from margin_atlas import AtlasError, config, flow, kit as kitlib, netlist
from margin_atlas.decks import number, render
from margin_atlas.jobs import spiceinit

BOUND_SHARE = 0.05
BOUND_VOLTS = 0.010
SWING_SHARE = 0.9
SWEEP_STEP = 0.001
PROOF_LINE = re.compile(r"^proof (\w+) = (\S+)\s*$", re.MULTILINE)


def bound(reference):
    return max(BOUND_SHARE * abs(reference), BOUND_VOLTS)


def worst_of(figures):
    """The least VIL and VOH and the greatest VIH and VOL over a pin's proven curves."""
    return {"vil": min(f["vil"] for f in figures), "vih": max(f["vih"] for f in figures),
            "vol": max(f["vol"] for f in figures), "voh": min(f["voh"] for f in figures)}


def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise AtlasError(f"run under signoff: {', '.join(missing)} not set")
    return {n: os.environ[n] for n in names}


def cell_text(path, cell):
    """The cell and its parasitic subcircuits from signoff's netlist."""
    text = Path(path).read_text()
    keep, inside = [], False
    for line in netlist.join_continuations(text.splitlines()):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1] == cell or fields[1].startswith(f"PM_{cell}%")
        if inside:
            keep.append(line)
        if fields and fields[0].lower() == ".ends":
            inside = False
    if not keep:
        raise AtlasError(f"{path} holds no subcircuit {cell}")
    return "\n".join(keep) + "\n"


def groups(text, kind):
    """(name, body) of every Liberty group of a kind at the top of text, braces matched."""
    found = []
    for match in re.finditer(r"\b%s\s*\(\s*([^)]*?)\s*\)\s*\{" % kind, text):
        depth, at = 1, match.end()
        while depth and at < len(text):
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        if depth:
            raise AtlasError(f"Liberty group {kind} ({match.group(1)}) is not closed")
        found.append((match.group(1), text[match.end():at - 1]))
    return found


def cell_body(text, cell, where):
    """The body of the one cell group of that name in Liberty text, without its test_cell
    group, where a scan cell repeats its pins with no voltage groups and no timing."""
    bodies = [body for name, body in groups(text, "cell") if name == cell]
    if len(bodies) != 1:
        raise AtlasError(f"{where} has {len(bodies)} cells named {cell}")
    body = bodies[0]
    for _, test_body in groups(body, "test_cell"):
        body = body.replace(test_body, "")
    return body


def liberty_voltages(path, cell):
    """vil, vih, vol and voh of each pin of the cell, through its voltage groups."""
    try:
        text = re.sub(r"/\*.*?\*/", "", Path(path).read_text(), flags=re.DOTALL)
    except OSError:
        raise AtlasError(f"the committed Liberty {path} is missing") from None
    levels = {}
    for kind in ("input_voltage", "output_voltage"):
        for name, body in groups(text, kind):
            levels[name] = {k: float(v) for k, v in re.findall(r"\b(vil|vih|vol|voh)\s*:\s*([-0-9.eE+]+)", body)}
    body = cell_body(text, cell, path)
    pins = {}
    for pin, body in groups(body, "pin"):
        reference = re.search(r"\b(?:input|output)_voltage\s*:\s*(\w+)\s*;", body)
        if not reference or reference.group(1) not in levels:
            raise AtlasError(f"{path}: pin {pin} of {cell} refers to no voltage group")
        pins[pin] = levels[reference.group(1)]
    if not pins:
        raise AtlasError(f"{path}: cell {cell} has no pins")
    return pins


def proof_deck(cell, traced, curve, vdd, temp, header, netlist_path, corner, options=""):
    """A DC sweep of one curve with the figures left to ngspice's meas."""
    stage = find_stage(traced, curve)
    sources, gates = [], {}
    for pin, level in curve["pins"].items():
        if pin != curve["swept"]:
            sources.append(f"v{pin} {pin} 0 {number(level * vdd)}")
    for net, level in curve["held"].items():
        sources.append(f"vhold_{net} hold_{net} 0 {number(level * vdd)}")
        gates.update({d.name: f"hold_{net}" for d in stage.devices if d.gate == net})
    if curve["swept"] in traced.inputs:
        sources.append(f"v{curve['swept']} {curve['swept']} 0 0")
        source = f"v{curve['swept']}"
        output = f"v({traced.probe_node(curve['output'])})"
    else:
        sources.append("vsweep sweep 0 0")
        gates.update({d.name: "sweep" for d in stage.devices if d.gate == curve["swept"]})
        source = "vsweep"
        output = f"v({curve['output']})"
    start, stop, step = (vdd, 0.0, -SWEEP_STEP) if curve["descending"] else (0.0, vdd, SWEEP_STEP)
    return render("margin_proof.sp", cell=cell, corner=corner, what=f"{curve['swept']} to {curve['output']}",
                  header=header, netlist=str(netlist_path), vdd=number(vdd), temp=f"{temp:g}",
                  sources="\n".join(sources), sweep=f"{source} {number(start)} {number(stop)} {number(step)}",
                  output=output, options=options), gates


def find_stage(traced, curve):
    found = [s for s in traced.stages if curve["swept"] in s.inputs and curve["output"] in s.outputs]
    if len(found) != 1:
        raise AtlasError(f"{traced.name}: no single stage takes {curve['swept']} to {curve['output']}")
    return found[0]


def run_proof(folder, name, deck):
    """One proof deck in the folder, whose .spiceinit the caller wrote before any deck ran."""
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    found = {k: v for k, v in PROOF_LINE.findall(result.stdout)}
    if result.returncode != 0 or len(found) != 5:
        raise AtlasError(f"proof deck {folder / name}.sp failed or its meas found no unity-slope point")
    try:
        return {k: float(v) for k, v in found.items()}
    except ValueError:
        raise AtlasError(f"proof deck {folder / name}.sp printed a figure that is not a number") from None


def curve_tasks(folder, cell, traced, flat, curves, corner, header, options):
    """(name, deck) of each (tag, pin, curve); a curve that holds a node writes its own netlist."""
    tasks = []
    for index, (tag, pin, curve) in enumerate(curves):
        deck, gates = proof_deck(cell, traced, curve, corner.vdd, corner.temp, header, flat, corner.name, options)
        name = f"{cell}.{tag}.{pin}.{index}"
        if gates:
            variant = folder / f"{name}.sp"
            variant.write_text(netlist.open_gates(flat.read_text(), gates))
            deck = deck.replace(str(flat), str(variant))
        tasks.append((f"{name}.proof", deck))
    return tasks


def run_tasks(folder, tasks, osdi, workers=None):
    """Every proof deck, one ngspice process per worker; the found figures and the core-seconds."""
    workers = max(1, min(workers or len(os.sched_getaffinity(0)), len(tasks)))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # written once: decks running side by side must never read it half written
    (folder / ".spiceinit").write_text(spiceinit(osdi))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(lambda task: run_proof(folder, *task), tasks))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return done, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def proven_pins(cell, items, vdd):
    """{pin: worst figures} over the proven curves of each pin; items are (pin, found)."""
    figures = {}
    for pin, found in items:
        if found["swing"] < SWING_SHARE * vdd:
            raise AtlasError(f"{cell} pin {pin}: a kept curve swings only {found['swing']:.4f} V")
        inputs = (found["first_input"], found["last_input"])
        outputs = (found["first_output"], found["last_output"])
        figures.setdefault(pin, []).append({"vil": min(inputs), "vih": max(inputs), "vol": min(outputs),
                                            "voh": max(outputs)})
    return {pin: worst_of(found) for pin, found in figures.items()}


def pin_ratio(proven, reference, where):
    """The worst error of one pin's figures against the proof, over the bound, and its lines."""
    worst, lines = 0.0, []
    for key, value in proven.items():
        if key not in reference:
            continue
        ratio = abs(reference[key] - value) / bound(value)
        worst = max(worst, ratio)
        lines.append(f"{where} {key}: proof {value:.5f} V, against {reference[key]:.5f} V, ratio {ratio:.3f}")
    return worst, lines


def judged_pins(cell, items, vdd, committed, pins, table=None):
    """{pin: figures, curve count, worst ratio and its lines} of the proven pins, against the
    Liberty levels and, when given, the result table's figures. items are (pin, found); pins
    are those that must be proven, and no other may be."""
    proven = proven_pins(cell, items, vdd)
    if set(proven) != set(pins):
        raise AtlasError(f"{cell}: pins {sorted(set(pins) - set(proven))} have no proven curve, and "
                         f"{sorted(set(proven) - set(pins))} are proven but not asked for")
    judged = {}
    for pin, figures in sorted(proven.items()):
        if pin not in committed:
            raise AtlasError(f"the Liberty has no pin {pin} of {cell}")
        references = [("Liberty", committed[pin])]
        if table is not None:
            missing = [key for key in figures if key not in table.get(pin, {})]
            if missing:
                raise AtlasError(f"the result table of {cell} gives pin {pin} no {', '.join(missing)}")
            references.append(("result table", table[pin]))
        worst, lines = 0.0, []
        for name, reference in references:
            ratio, found = pin_ratio(figures, reference, f"{pin} ({name})")
            worst, lines = max(worst, ratio), lines + found
        judged[pin] = {"figures": figures, "curves": sum(1 for p, _ in items if p == pin), "ratio": worst,
                       "lines": lines}
    return judged


def fresh_margins(build, corner, cell):
    table_path = Path(build) / "results" / corner / f"{cell}.json"
    if not table_path.exists():
        raise AtlasError(f"{table_path} is missing: the fresh margins of {cell} at {corner} are not built")
    try:
        return json.loads(table_path.read_text())["margins"]["pins"]
    except (OSError, ValueError, KeyError, TypeError):
        raise AtlasError(f"{table_path} holds no margins") from None


def margins(cell, build, liberty_dir, library, reports="reports"):
    """The CI bench: the fresh sample whole and the committed library at its short-list pin."""
    from margin_atlas import digests

    env = environment()
    project = config.load_project()
    corner = project.corner(env["SIGNOFF_CORNER"])
    vdd = corner.vdd
    if abs(vdd - float(env["SIGNOFF_VDD"])) > 1e-6:
        raise AtlasError(f"signoff's supply {env['SIGNOFF_VDD']} V differs from {corner.name}")
    if os.environ.get("SIGNOFF_TEMP") and abs(corner.temp - float(os.environ["SIGNOFF_TEMP"])) > 1e-6:
        raise AtlasError(f"signoff's temperature {os.environ['SIGNOFF_TEMP']} C differs from {corner.name}")
    committed = liberty_voltages(Path(liberty_dir) / f"{library}_{corner.name}.lib", cell)
    short_pin = project.proof_margin_pins.get(cell)
    if short_pin is None:
        raise AtlasError(f"[proof.margin_pins] names no pin of {cell}, and the short list needs one for every cell")
    if short_pin not in committed:
        raise AtlasError(f"[proof.margin_pins] {cell} = {short_pin!r}: the committed Liberty has no such pin")

    curves = []
    fresh = None
    if corner.name == project.sample["corner"] and cell in project.sample["cells"]:
        fresh = fresh_margins(build, corner.name, cell)
        curves += [("build", pin, curve) for pin, record in sorted(fresh.items()) for curve in record["curves"]]
    report = digests.read_margin_report(Path(reports) / corner.name / "margin_proof.md")
    listed = [curve for (name, pin), found in report["curves"].items() if (name, pin) == (cell, short_pin)
              for curve in found]
    if not listed:
        raise AtlasError(f"{Path(reports) / corner.name / 'margin_proof.md'} lists no curve of {cell} pin "
                         f"{short_pin}")
    curves += [("liberty", short_pin, curve) for curve in listed]

    text = cell_text(env["SIGNOFF_NETLIST"], cell)
    traced = netlist.Cell(cell, text)
    folder = (Path(env["SIGNOFF_DIR"]) / "margins").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flat = folder / f"{cell}.sp"
    flat.write_text(netlist.flatten(text, cell))
    options = flow.spice_options(project.cell(cell))
    limit = project.ci_runs("margin_proof", cell, corner.name)
    tasks = curve_tasks(folder, cell, traced, flat, curves, corner, env["SIGNOFF_HEADER"], options)
    if len(tasks) > limit:
        raise AtlasError(f"{cell} at {corner.name}: {len(tasks)} proof decks, past this bench's configured limit of "
                         f"{limit} ngspice runs: make it cheaper or change its count in margin_atlas.toml [ci]")
    done, core_seconds = run_tasks(folder, tasks, find_osdi())

    worst = {"build": 0.0, "liberty": 0.0}
    for source, pins, table in (("build", committed if fresh is not None else [], fresh),
                                ("liberty", [short_pin], None)):
        items = [(pin, found) for (tag, pin, _), found in zip(curves, done) if tag == source]
        if not pins:
            continue
        for pin, judged in judged_pins(cell, items, vdd, committed, pins, table).items():
            worst[source] = max(worst[source], judged["ratio"])
            print("\n".join(f"{source} {line}" for line in judged["lines"]), file=sys.stderr)
    print(f"curves = {len(tasks)}")
    print(f"core_seconds = {core_seconds:.1f}")
    if fresh is not None:
        print(f"build_ratio = {worst['build']:.4f}")
    print(f"liberty_ratio = {worst['liberty']:.4f}")
    print(f"error_ratio = {max(worst.values()):.4f}")


def find_osdi():
    pdk = kitlib.kit_root("PDK_ROOT")
    path = kitlib.osdi_path("asap7", pdk)
    kitlib.require("asap7", path, pdk)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m margin_atlas.verify")
    commands = parser.add_subparsers(dest="command", required=True)
    proof = commands.add_parser("margins", help="prove a cell's noise margins at signoff's corner")
    proof.add_argument("cell")
    proof.add_argument("--build", default="build")
    proof.add_argument("--liberty", default="liberty")
    proof.add_argument("--library", default="margin_atlas_rvt")
    replay = commands.add_parser("thevenin", help="replay a cell's Thevenin driver models at signoff's corner")
    replay.add_argument("cell")
    replay.add_argument("--build", default="build")
    replay.add_argument("--liberty", default="liberty")
    replay.add_argument("--library", default="margin_atlas_rvt")
    replay.add_argument("--jobs", type=int, default=None,
                        help="workers (default: one per core this process may use)")
    args = parser.parse_args(argv)
    if args.command == "thevenin":
        from margin_atlas import thevenin
        try:
            thevenin.bench(args.cell, args.build, ".", args.liberty, args.library, args.jobs)
        except AtlasError as error:
            print(f"Thevenin replay: error: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        margins(args.cell, args.build, args.liberty, args.library)
    except AtlasError as error:
        print(f"margin proof: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
