"""margin-atlas command line: corners, run and reduce."""

import argparse
import contextlib
import os
import re
import signal
import sys
import threading
import time
from pathlib import Path

from margin_atlas import (AtlasError, Interrupted, Signalled, __version__, config, files, flow, jobs, kit as kitlib,
                          liberty, margins, misses, proofs, report, steprule, stop_text, thevenin)
from margin_atlas.jobs import ngspice_version

# folders the publish step writes, which no build folder may hold or lie in
PUBLISHED = ("liberty", "reports", "models")


def parse(argv):
    parser = argparse.ArgumentParser(prog="margin-atlas", description=__doc__)
    parser.add_argument("--config", help="run configuration (default: margin_atlas.toml at the project root)")
    commands = parser.add_subparsers(dest="command", required=True)

    corners = commands.add_parser("corners", help="print the shipped corners and check the configured ones")
    corners.add_argument("--no-write", action="store_true", help="do not rewrite reports/shipped_corners.md")

    run = commands.add_parser("run", help="characterise cells at corners into build/")
    run.add_argument("--corners", help="comma-separated corner names (default: all configured)")
    run.add_argument("--cells", help="comma-separated cell names (default: all built cells)")
    run.add_argument("--steps", default=",".join(flow.STEPS), help="margins,timing")
    run.add_argument("--sample", action="store_true", help="the CI sample: its cells at its corner")
    run.add_argument("--part", default=None,
                     help="a CI part of [ci.runs]: the run starts no more ngspice runs than its configured count")
    run.add_argument("--jobs", type=worker_count, help="workers, one ngspice process each (default: one per core)")
    run.add_argument("--build", default="build", help="build folder (default: build)")
    run.add_argument("--publish", action="store_true", help="copy Liberty files and reports into the project")
    run.add_argument("--watchdog", type=minutes, default=jobs.WATCHDOG_MINUTES,
                     help="minutes after which a hung ngspice ends the command (default: %(default)g)")

    reduce_ = commands.add_parser("reduce", help="rebuild every figure and output from the cached raw files")
    reduce_.add_argument("--build", default="build")
    reduce_.add_argument("--publish", action="store_true")

    prove = commands.add_parser("prove", help="the whole constraint and margin proofs of Liberty files")
    prove.add_argument("--corners", help="comma-separated corner names (default: all configured)")
    prove.add_argument("--build", default="build", help="build folder, whose result tables hold the margins")
    prove.add_argument("--liberty", help="folder of the Liberty files to prove (default: liberty/ of the build folder)")
    prove.add_argument("--jobs", type=worker_count, help="workers, one ngspice process each (default: one per core)")
    prove.add_argument("--publish", action="store_true",
                       help="copy the reports into reports/; only for the committed Liberty files")
    prove.add_argument("--watchdog", type=minutes, default=jobs.WATCHDOG_MINUTES,
                       help="minutes after which a hung ngspice ends the command (default: %(default)g)")

    budget = commands.add_parser("budget", help="rewrite the budget report from the last run's job log")
    budget.add_argument("--build", default="build")
    budget.add_argument("--publish", action="store_true", help="copy it to reports/budget.md")
    return parser.parse_args(argv)


def worker_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be 1 or more, not {value}")
    return value


def minutes(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number of minutes") from None
    if not 0 < value < float("inf"):
        raise argparse.ArgumentTypeError(f"must be a positive number of minutes, not {text}")
    return value


@contextlib.contextmanager
def signals_raised():
    """SIGTERM and SIGHUP end the command as Ctrl-C does, while it runs."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return

    def raise_signal(number, frame):
        raise Signalled(number)

    before = {number: signal.signal(number, raise_signal) for number in (signal.SIGTERM, signal.SIGHUP)}
    try:
        yield
    finally:
        for number, handler in before.items():
            signal.signal(number, handler)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    with signals_raised():
        try:
            args = parse(argv)
            project = config.load_project(path=args.config)
            command = "margin-atlas " + " ".join(argv)
            if args.command == "corners":
                return corners(project, command, write=not args.no_write)
            if args.command == "run":
                return run(project, args, command)
            if args.command == "budget":
                return budget_again(project, args)
            if args.command == "prove":
                return prove(project, args, command)
            return reduce(project, args, command)
        except AtlasError as error:
            print(f"margin-atlas: error: {error}", file=sys.stderr)
            return 2
        except OSError as error:
            where = f"{error.filename}: " if error.filename else ""
            print(f"margin-atlas: error: {where}{error.strerror or error}", file=sys.stderr)
            return 2
        except Interrupted as error:
            print(f"margin-atlas: {error}", file=sys.stderr)
            return 128 + error.number
        except (KeyboardInterrupt, Signalled) as error:
            number = getattr(error, "number", signal.SIGINT)
            print(f"margin-atlas: {stop_text(number)}", file=sys.stderr)
            return 128 + number


def check_build(project, build):
    """Refuse a build folder that is or holds the project root or a published folder, or lies in one."""
    place = Path(build).resolve()
    root = project.root.resolve()
    published = [root / name for name in PUBLISHED]
    if root.is_relative_to(place) or any(p.is_relative_to(place) or place.is_relative_to(p) for p in published):
        raise AtlasError(f"build folder {build} is refused: a build writes liberty/ and reports/ of its own, so it "
                         f"may not be the project root, hold it, or hold or lie in "
                         f"{' or '.join(f'{name}/' for name in PUBLISHED)} of {root}")


def check_corners(project, kit):
    libraries, macros = kitlib.shipped_libraries(kit)
    checks = [kitlib.check_corner(corner, libraries, kit.flavour) for corner in project.corners]
    check_specification(project)
    return libraries, macros, checks


def check_specification(project):
    """The configured corners must be those of the locked specification, when it is present."""
    path = project.root / "signoff" / "margin_atlas.limits.toml"
    if not path.exists():
        return
    spec = config.read_toml(path)
    wanted = {(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in spec.get("corner", [])}
    have = {(c.name, c.process, c.vdd, c.temp) for c in project.corners}
    if wanted != have:
        raise AtlasError(f"configured corners differ from the specification in {path}")


def corners(project, command, write):
    kit = flow.open_kit(project)
    libraries, macros, checks = check_corners(project, kit)
    print("kit roots:")
    for line in kitlib.kit_roots(kit):
        print(f"  {line}")
    print("shipped corners (process, supply, temperature, files):")
    for process, vdd, temp, shipped in kitlib.shipped_corner_table(libraries):
        print(f"  {process.upper()}  {vdd:g} V  {temp:g} C  {len(shipped)} files")
    print(f"  memory macro models apart: {len(macros)} files")
    for corner, covering in zip(project.corners, checks):
        print(f"corner {corner.name}: {corner.role}, accepted" + (f" (matches {covering[0]})" if covering else ""))
    print(f"cells confirmed in {kit.netlist.name}: {', '.join(project.planned)}")
    if write:
        path = project.root / "reports" / "shipped_corners.md"
        source = generated(command, "the kit's Liberty headers")
        files.write_atomic(path, report.shipped_corners(source, libraries, macros, project.corners, checks))
        print(f"wrote {path.relative_to(project.root)}")
    return 0


def generated(command, source="ngspice runs on the kit netlist"):
    return f"Generated by '{command}' (margin-atlas {__version__}) from {source}; do not edit."


def made_by(tables, steps):
    """The header line of an output: the command that made its tables, or each command and its steps."""
    commands = {}
    for table in tables:
        for step in steps:
            stamp = table["made_by"][step]
            commands.setdefault((stamp["command"], stamp["run"]), set()).add(step)
    if len(commands) == 1:
        return generated(next(iter(commands))[0])
    parts = [f"{', '.join(sorted(chosen))} by '{command}' (run {run})"
             for (command, run), chosen in sorted(commands.items(), key=lambda item: item[0][1])]
    return (f"Generated by margin-atlas {__version__} from ngspice runs on the kit netlist, with tables of "
            f"{len(commands)} commands: {'; '.join(parts)}; do not edit.")


def names(text, known, what, option):
    if text is None:
        return list(known)
    chosen = [n.strip() for n in text.split(",") if n.strip()]
    if not chosen:
        raise AtlasError(f"{option} '{text}' names no {what}")
    for name in chosen:
        if name not in known:
            raise AtlasError(f"unknown {what} '{name}' (known: {', '.join(known)})")
    return chosen


def run(project, args, command):
    began = time.monotonic()
    if args.sample and (args.corners is not None or args.cells is not None):
        raise AtlasError("--sample takes its cells and corner from the configuration; "
                         "leave out --corners and --cells")
    if args.sample:
        corner_names, cells = [project.sample["corner"]], list(project.sample["cells"])
    else:
        corner_names = names(args.corners, [c.name for c in project.corners], "corner", "--corners")
        cells = names(args.cells, project.cells, "cell", "--cells")
    steps = names(args.steps, flow.STEPS, "step", "--steps")
    if "timing" in steps:
        steprule.check_steps(project)
    corners_ = [project.corner(n) for n in corner_names]
    publishing = {}
    if args.publish:
        publishing = {c.name: publishable(project, c, cells, steps) for c in corners_}
        refused = [name for name, kind in publishing.items() if kind is None]
        if refused:
            raise AtlasError(f"--publish refused: this run does not build every step of every cell at "
                             f"{', '.join(refused)}, so its Liberty files and reports would hold older tables")
    limit = None if args.part is None else project.ci_runs(args.part)
    build = Path(args.build)
    check_build(project, build)
    kit = flow.open_kit(project)
    check_corners(project, kit)
    with files.build_lock(build, command):
        if flow.manifest_path(build).exists():
            flow.read_manifest(build)
        version = ngspice_version(args.watchdog)
        stamp = stamp_of(command, version)
        contexts = flow.prepare(project, kit, corners_, cells, build)
        runner = flow.make_runner(kit, build, args.jobs, version=version, progress=jobs.Progress(),
                                  watchdog_minutes=args.watchdog, limit=limit)
        results = flow.characterise(contexts, runner, steps, project.timing, project.thevenin)
        flow.save_results(build, results, stamp)
        entries = flow.update_manifest(build, corners_, cells, steps, version)
        written = write_outputs(project, kit, build, corners_, publishing, lambda: runner, command)
        summary = runner.summary
        wall = time.monotonic() - began
        workers = max(runner.most_used, 1)
        lines = summary.lines() + runner.worker_lines() + flow.version_lines(entries, version)
        lines.append(f"whole command {wall:.1f} s on {workers} worker{'' if workers == 1 else 's'}")
        files.write_atomic(build / "run_summary.txt", f"{command}\n" + "\n".join(lines) + "\n")
        jobs.write_job_log(build / "job_log.csv", summary)
        budget = report.budget_report(generated(command, "the job log of its ngspice runs"), summary.records,
                                      workers, wall, project.budget_why)
        written.append(files.write_atomic(build / "reports" / "budget.md", budget))
        if publishing and all(kind == "corner" for kind in publishing.values()) and \
                {c.name for c in corners_} == {c.name for c in project.corners}:
            written += files.replace_all([(project.root / "reports" / "budget.md", budget)])
    for path in written:
        print(f"wrote {path}")
    print("run summary: " + "; ".join(lines))
    return 0


def stamp_of(command, version):
    """What a result table keeps of the command that made a step."""
    return {"command": command, "run": f"{time.strftime('%Y-%m-%dT%H:%M:%S')} pid {os.getpid()}",
            "version": __version__, "ngspice": version}


def publishable(project, corner, cells, steps):
    """What may be published at a corner whose given cells and steps one command built.

    A published file holds only tables made by the command that its header names, so the
    whole corner needs every step of every cell, and the sample library those of the
    sample cells. None when neither is built.
    """
    if not set(flow.STEPS) <= set(steps):
        return None
    if set(project.cells) <= set(cells):
        return "corner"
    if corner.name == project.sample["corner"] and set(project.sample["cells"]) <= set(cells):
        return "sample"
    return None


def reduce(project, args, command):
    began = time.monotonic()
    build = Path(args.build)
    check_build(project, build)
    kit = flow.open_kit(project)
    check_corners(project, kit)
    if not flow.manifest_path(build).is_file():
        raise AtlasError(f"{flow.manifest_path(build)} is missing: run 'margin-atlas run' before 'reduce'")
    with files.build_lock(build, command, create=False):
        version, entries = flow.read_manifest(build)
        flow.check_versions(build, entries)
        stamp = stamp_of(command, version)
        runner = flow.make_runner(kit, build, None, cache_only=True, version=version)
        steps = {}
        for entry in entries:
            steps.setdefault((entry["corner"], entry["cell"]), set()).add(entry["step"])
        groups = {}
        for (corner_name, cell), chosen in steps.items():
            groups.setdefault((corner_name, tuple(sorted(chosen))), []).append(cell)
        for (corner_name, chosen), cells in sorted(groups.items()):
            contexts = flow.prepare(project, kit, [project.corner(corner_name)], sorted(cells), build)
            results = flow.characterise(contexts, runner, list(chosen), project.timing, project.thevenin)
            flow.save_results(build, results, stamp)
        corners_ = [c for c in project.corners if any(e["corner"] == c.name for e in entries)]
        publishing = {}
        if args.publish:
            for corner in corners_:
                built = {(e["cell"], e["step"]) for e in entries if e["corner"] == corner.name}
                cells = [cell for cell in project.cells if all((cell, step) in built for step in flow.STEPS)]
                kind = publishable(project, corner, cells, flow.STEPS)
                if kind is None:
                    print(f"not published: {corner.name}, whose cells and steps the build folder does not "
                          f"hold in full")
                else:
                    publishing[corner.name] = kind
            if not publishing:
                raise AtlasError("--publish refused: the build folder holds no corner in full")
        written = write_outputs(project, kit, build, corners_, publishing,
                                lambda: flow.make_runner(kit, build, None, version=version), command)
    for path in written:
        print(f"wrote {path}")
    print(f"reduced {len(entries)} entries from {runner.summary.hits} cached runs in {time.monotonic() - began:.1f} s")
    return 0


def write_outputs(project, kit, build, corners, publishing, proof_runner=None, command=None):
    """Liberty and reports of the given corners in build/, and the published sets in the project.

    A file in build/ names every command its tables came from. A corner is published only
    after its whole proofs, without the tables whose bracket broke, which go on the pending
    list, and after the replay of its Thevenin models, without the edges and held levels that
    missed, whose rows replace the corner's earlier ones; a sample Liberty only when the
    committed reports of its corner prove it. Published
    files are staged together and renamed only when all of them are written, so a failure
    leaves the project's files as they were.
    """
    outputs = []
    areas = {}
    # the Thevenin edges and held levels that missed their replay in this run, by corner
    driver_left = {}
    for corner in corners:
        tables = [flow.load_results(build, corner.name, cell) for cell in project.cells]
        complete = [t for t in tables if t and all(step in t for step in flow.STEPS)]
        with_margins = [t for t in tables if t and "margins" in t]
        if len(with_margins) == len(project.cells):
            library = margins.library_margin([t["margins"] for t in with_margins])
            text = report.margins_report(made_by(with_margins, ["margins"]), corner, with_margins, library)
            outputs.append([corner.name, "corner", margins_path(corner.name), text, None])
        if len(complete) == len(project.cells):
            render = (lambda extra, corner=corner, complete=complete:
                      library_text(project, kit, corner, complete, made_by(complete, flow.STEPS), project.library,
                                   areas, extra, driver_left.get(corner.name)))
            outputs.append([corner.name, "corner", library_path(project, corner.name), render(()), render])
            # every edge in build/, where the replay of a publish reads them
            models = thevenin.model_files(corner, complete, made_by(complete, ["thevenin"]))
            for path in stale_models(build, Path("models") / "thevenin" / corner.name, models):
                path.unlink()
            for path, text in models:
                outputs.append([corner.name, "model", path, text, None])
        if corner.name == project.sample["corner"]:
            sample = [t for t in complete if t["cell"] in project.sample["cells"]]
            if len(sample) == len(project.sample["cells"]):
                render = (lambda extra, corner=corner, sample=sample:
                          library_text(project, kit, corner, sample, made_by(sample, flow.STEPS),
                                       project.library + "_sample", areas, extra, driver_left.get(corner.name)))
                outputs.append([corner.name, "sample", library_path(project, corner.name, sample=True), render(()),
                                render])
                models = thevenin.model_files(corner, sample, SAMPLE_MODELS,
                                              driver_misses(project, corner, driver_left), sample=True)
                for path in stale_models(build, Path("models") / "thevenin" / "sample" / corner.name, models):
                    path.unlink()
                for path, text in models:
                    outputs.append([corner.name, "sample model", path, text, None])

    written = [files.write_atomic(build / path, text) for _, _, path, text, _ in outputs]
    # model files are checked against the project's after the replay, which may leave edges out
    chosen = [path for corner_name, kind, path, _, _ in outputs if publishing.get(corner_name) in ("corner", kind)
              and kind not in ("model", "sample model")]
    wanted = [path for corner_name, kind in publishing.items() for path in published_files(project, corner_name, kind)]
    if sorted(wanted) != sorted(chosen):
        raise AtlasError(f"publishing: built {sorted(map(str, chosen))}, expected "
                         f"{sorted(map(str, wanted))}; nothing was published")
    if not publishing:
        return written

    # whole proofs of the corners to publish, before anything is published
    runner = None
    pending_rows, reports, stale = [], [], []
    replayed = set()
    for corner in corners:
        kind = publishing.get(corner.name)
        if kind == "sample":
            found = proofs.sample_unproven(project, build / library_path(project, corner.name, sample=True),
                                           corner.name)
            if found:
                raise AtlasError(f"--publish refused: the committed proof reports of {corner.name} do not prove "
                                 f"{len(found)} tables or pins of the sample Liberty (first: {found[0][0]}, "
                                 f"{found[0][1]}); publish the whole corner, which proves it again")
            continue
        if kind != "corner":
            continue
        runner = runner or proof_runner()
        proof = proofs.prove_corner(project, kit, build, corner, build / library_path(project, corner.name), runner,
                                    generated(command))
        if proof.margin_misses:
            raise AtlasError(f"--publish refused: the margin proof of {corner.name} fails at "
                             f"{'; '.join(proof.margin_misses)}; nothing was published")
        left_out = proofs.left_out_keys(proof)
        if left_out:
            for item in outputs:
                if item[0] == corner.name and item[4] is not None:
                    item[3] = item[4](left_out)
                    written.append(files.write_atomic(build / item[2], item[3]))
            pending_rows += proofs.miss_rows(proof, time.strftime("%Y-%m-%d"))
            print(f"left out of the published Liberty at {corner.name}, their brackets broken: "
                  f"{', '.join('/'.join(key[1:]) for key in sorted(left_out))}", file=sys.stderr)
        for name, text in (("constraint_proof.md", proof.constraint_text), ("margin_proof.md", proof.margin_text)):
            path = Path("reports") / corner.name / name
            written.append(files.write_atomic(build / path, text))
            reports.append((path, text))
        # the Thevenin replay of every edge and level built; what misses is left out and listed, and
        # the corner's earlier rows give way to this run's
        replay = thevenin.replay_corner(project, kit, build, corner, runner)
        missed = {(corner.name, cell, name): row for cell, (rows, _) in replay.items()
                  for name, row in thevenin.worst_rows(rows).items() if row["ratio"] > 1}
        driver_left[corner.name] = {key: "replay" for key in missed}
        replayed.add(corner.name)
        # the Liberty files of the corner again, with the steady-state resistances of the levels that missed left out
        for item in outputs:
            if item[0] == corner.name and item[4] is not None:
                item[3] = item[4](left_out)
                written.append(files.write_atomic(build / item[2], item[3]))
        pending_rows += [f"{thevenin.MISS_PREFIX}{'/'.join(key)}  "
                         f"{thevenin.miss_reason(row, time.strftime('%Y-%m-%d'))} (reports/{corner.name}/thevenin.md)"
                         for key, row in sorted(missed.items())]
        if missed:
            print(f"left out of the published models and Liberty at {corner.name}, their replay missed: "
                  f"{', '.join('/'.join(key[1:]) for key in sorted(missed))}", file=sys.stderr)
        complete = [flow.load_results(build, corner.name, cell) for cell in project.cells]
        left = driver_left[corner.name]
        models = thevenin.model_files(corner, complete, made_by(complete, ["thevenin"]), left)
        folder = Path("models") / "thevenin" / corner.name
        for path in stale_models(build, folder, models):
            path.unlink()
        written += [files.write_atomic(build / path, text) for path, text in models]
        reports += models
        stale += stale_models(project.root, folder, models)
        path = Path("reports") / corner.name / "thevenin.md"
        text = thevenin.report_text(generated(command), corner, thevenin.kept_steady_states(corner, complete, left),
                                    replay, left)
        written.append(files.write_atomic(build / path, text))
        reports.append((path, text))
    # the sample's model files, without the misses listed before this run and those it found
    for corner in corners:
        if publishing.get(corner.name) in ("corner", "sample") and corner.name == project.sample["corner"]:
            tables = [flow.load_results(build, corner.name, cell) for cell in project.sample["cells"]]
            left = driver_misses(project, corner, driver_left)
            models = thevenin.model_files(corner, tables, SAMPLE_MODELS, left, sample=True)
            folder = Path("models") / "thevenin" / "sample" / corner.name
            for path in stale_models(build, folder, models):
                path.unlink()
            written += [files.write_atomic(build / path, text) for path, text in models]
            reports += models
            stale += stale_models(project.root, folder, models)
    chosen = [(path, text) for corner_name, kind, path, text, _ in outputs
              if publishing.get(corner_name) in ("corner", kind) and kind not in ("model", "sample model")] + reports
    if pending_rows or replayed:
        pending = project.root / "signoff" / "pending"
        kept = [line for line in pending.read_text().splitlines()
                if not any(line.startswith(f"{thevenin.MISS_PREFIX}{name}/") for name in replayed)]
        chosen.append((Path("signoff") / "pending", "\n".join(kept + pending_rows) + "\n"))
    # a Liberty file written again without its broken tables is named once
    done = list(dict.fromkeys(written)) + files.replace_all([(project.root / path, text) for path, text in chosen])
    # a model file of a pin whose every edge now stands on the list goes
    for path in stale:
        path.unlink()
        print(f"removed {path}, whose edges all stand on signoff/pending")
    return done


# The CI sample's model files are held by [[rebuilt]] against the fresh ones, text for text, so their
# header names the command that CI runs, whichever command wrote them.
SAMPLE_MODELS = ("The CI sample's model file, as 'margin-atlas run --sample --part sample' makes it and "
                 "'margin-atlas run --publish' writes it, from ngspice runs on the kit netlist; do not edit.")


def driver_misses(project, corner, driver_left):
    """The Thevenin misses of a corner: this run's where it replayed the corner, else the list's."""
    if corner.name in driver_left:
        return driver_left[corner.name]
    return {key: reason for key, reason in thevenin.read_misses(project.root).items() if key[0] == corner.name}


def stale_models(root, folder, models):
    """Model files in root/folder that the new set does not hold."""
    kept = {Path(root) / path for path, _ in models}
    return [path for path in sorted((Path(root) / folder).glob("*.sp")) if path not in kept]


def prove(project, args, command):
    """The whole proofs of Liberty files, with reports in build/ and, for the committed files, in reports/."""
    steprule.check_steps(project)
    corners_ = [project.corner(n) for n in names(args.corners, [c.name for c in project.corners], "corner",
                                                   "--corners")]
    build = Path(args.build)
    check_build(project, build)
    kit = flow.open_kit(project)
    check_corners(project, kit)
    folder = Path(args.liberty) if args.liberty else build / "liberty"
    if args.publish:
        # reports go into reports/ only beside the files they prove, so any other file is refused before a run
        for corner in corners_:
            path = folder / f"{project.library}_{corner.name}.lib"
            committed = project.root / library_path(project, corner.name)
            if not path.is_file() or not committed.is_file() or path.read_bytes() != committed.read_bytes():
                raise AtlasError(f"--publish refused: {path} is not the committed Liberty of {corner.name}")
    with files.build_lock(build, command):
        version = ngspice_version(args.watchdog)
        runner = flow.make_runner(kit, build, args.jobs, version=version, progress=jobs.Progress(),
                                  watchdog_minutes=args.watchdog)
        staged, failures, lines = [], [], []
        for corner in corners_:
            path = folder / f"{project.library}_{corner.name}.lib"
            proof = proofs.prove_corner(project, kit, build, corner, path, runner, generated(command))
            for name, text in (("constraint_proof.md", proof.constraint_text), ("margin_proof.md", proof.margin_text)):
                report_path = Path("reports") / corner.name / name
                print(f"wrote {files.write_atomic(build / report_path, text)}")
                staged.append((project.root / report_path, text))
            failures += [f"bracket broken in {'/'.join(key)}" for key in sorted(proofs.left_out_keys(proof))]
            failures += proof.margin_misses
            lines.append(f"{corner.name}: {len(proof.broken)} broken brackets, {len(proof.margin_misses)} margin "
                         f"pins over the bound, {proof.runs:,} runs, {proof.core_seconds:,.1f} core-seconds")
        if args.publish:
            if failures:
                raise AtlasError(f"--publish refused ({'; '.join(failures)}); 'make library' leaves a broken table "
                                 f"out of the Liberty it publishes and lists it")
            for path in files.replace_all(staged):
                print(f"wrote {path}")
    print("proof summary: " + "; ".join(lines))
    return 0


SUMMARY_END = re.compile(r"^whole command ([0-9.]+) s on ([0-9]+) workers?$", re.MULTILINE)


def budget_again(project, args):
    """The budget report of the last run, from its job log and summary, with today's reasons."""
    build = Path(args.build)
    check_build(project, build)
    summary = build / "run_summary.txt"
    if not summary.is_file():
        raise AtlasError(f"{summary} is missing; run 'margin-atlas run' first")
    with files.build_lock(build, "margin-atlas budget", create=False):
        try:
            text = summary.read_text()
        except OSError as error:
            raise AtlasError(f"{summary}: {error.strerror}; run 'margin-atlas run' first") from None
        match = SUMMARY_END.search(text)
        if not match or not text.strip():
            raise AtlasError(f"{summary}: no 'whole command ... s on N workers' line")
        command = text.splitlines()[0]
        records = jobs.read_job_log(build / "job_log.csv")
        budget = report.budget_report(generated(command, "the job log of its ngspice runs"), records,
                                      int(match.group(2)), float(match.group(1)), project.budget_why)
        written = [files.write_atomic(build / "reports" / "budget.md", budget)]
        if args.publish:
            written += files.replace_all([(project.root / "reports" / "budget.md", budget)])
    for path in written:
        print(f"wrote {path}")
    return 0


def margins_path(corner_name):
    return Path("reports") / corner_name / "margins.md"


def library_path(project, corner_name, sample=False):
    return Path("liberty") / f"{project.library}{'_sample' if sample else ''}_{corner_name}.lib"


def published_files(project, corner_name, kind):
    sample = library_path(project, corner_name, sample=True)
    if kind == "sample":
        return [sample]
    paths = [margins_path(corner_name), library_path(project, corner_name)]
    return paths + ([sample] if corner_name == project.sample["corner"] else [])


def library_text(project, kit, corner, tables, generator, prefix, areas, extra_left_out=(), driver_left_out=None):
    for table in tables:
        if table["cell"] not in areas:
            width, height = kitlib.cell_size(kit.lef, table["cell"])
            areas[table["cell"]] = round(width * height, 6)
    descriptions = {t["cell"]: project.cell(t["cell"]) for t in tables}
    left_out = dict(misses.read_misses(project.root))
    left_out.update({key: "bracket broken in the whole proof" for key in extra_left_out})
    written = []
    for table in tables:
        timing = dict(table["timing"])
        timing["constraints"] = misses.kept_constraints(corner.name, table["cell"], timing.get("constraints", []),
                                                        left_out)
        written.append(dict(table, timing=timing))
    if driver_left_out is None:
        driver_left_out = {key: reason for key, reason in thevenin.read_misses(project.root).items()
                           if key[0] == corner.name}
    written = thevenin.kept_steady_states(corner, written, driver_left_out)
    return liberty.write_library(f"{prefix}_{corner.name}", corner, written, descriptions, areas, generator)
