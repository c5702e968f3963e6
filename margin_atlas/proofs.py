"""Whole proofs of a corner's Liberty in the main job, before it is published."""

import dataclasses
from pathlib import Path

from margin_atlas import AtlasError, constraints, digests, flow, margins, misses, proof_constraints, verify


@dataclasses.dataclass
class Proof:
    """The reports of one corner and what they found."""
    corner: str
    constraint_text: str
    margin_text: str
    broken: list
    margin_misses: list
    runs: int
    core_seconds: float


def prove_corner(project, kit, build, corner, liberty_file, runner, generator):
    """Bracket every constraint table of the Liberty file, search the [[proof.searched]]
    points, and run every kept transfer curve of the build's margins again."""
    liberty_file = Path(liberty_file)
    if not liberty_file.is_file():
        raise AtlasError(f"{liberty_file} is missing: the whole proof has no Liberty to read")
    contexts = flow.prepare(project, kit, [corner], project.cells, build)

    # reachable states, from the cache where the run made them
    jobs = [margins.state_jobs(c) for c in contexts]
    settled = runner.run([j for batch in jobs for j in batch], "reachable states")
    states, mappings, at = {}, {}, 0
    for c, batch in zip(contexts, jobs):
        states[c.cell.name] = margins.read_states(c, settled[at:at + len(batch)])
        mappings[c.cell.name] = margins.state_map(c, settled[at:at + len(batch)])
        at += len(batch)

    # constraint brackets and searches
    left_out = misses.read_misses(project.root)
    checks, searched, tables, records_of = [], [], [], {}
    for c in contexts:
        name = c.cell.name
        mine = proof_constraints.liberty_constraints(liberty_file, name)
        listed = {key[2:] for key in left_out if key[:2] == (corner.name, name)}
        # the result tables name the start that set each entry, which the brackets try first below
        results = flow.load_results(build, corner.name, name)
        recorded = (results or {}).get("timing", {}).get("constraints")
        if recorded is not None:
            records_of[name] = recorded
        checks += proof_constraints.whole_checks(c, mappings[name], mine, "liberty", states[name], listed, recorded)
        searched += proof_constraints.named_checks(c, mappings[name], mine, states[name], project.proof_searched,
                                                   recorded)
        tables += [(name, table) for table in mine]
    load = float(project.timing["constraint_load_ff"])
    step = constraints.trial_step(project.timing, "bracket")
    before = len(runner.summary.records)
    proof_constraints.run_brackets(checks, runner, load, step)
    if searched:
        proof_constraints.run_full_searches(searched, runner, load, step)
    # a cached run counts with the core-seconds of the run that made it, as in the budget report
    records = runner.summary.records[before:]
    runs = len(records)
    core_seconds = sum(r.made_cpu or 0.0 for r in records)
    constraint_text = digests.constraint_report(generator, corner.name, liberty_file.name, checks, searched, tables,
                                                runs, core_seconds, sum(r.hit for r in records),
                                                records_of if len(records_of) == len(contexts) else None)
    broken = [c for c in checks + searched if c["broken"]]

    # margins
    pins, curves, misses_, margin_runs, margin_core = prove_margins(project, kit, build, corner, contexts,
                                                                     liberty_file, runner.workers)
    margin_text = digests.margin_report(generator, corner.name, liberty_file.name, pins, curves, margin_runs,
                                        margin_core)
    return Proof(corner.name, constraint_text, margin_text, broken, misses_, runs + margin_runs,
                 core_seconds + margin_core)


def prove_margins(project, kit, build, corner, contexts, liberty_file, workers):
    """The margin proof of every cell at the corner, against the Liberty file and the result tables."""
    # absolute, because each deck runs in this folder and names its netlist by path
    folder = (Path(build) / "proofs" / corner.name / "margins").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work, tables = [], {}
    for c in contexts:
        name = c.cell.name
        table = flow.load_results(build, corner.name, name)
        if not table or "margins" not in table:
            raise AtlasError(f"{flow.result_path(build, corner.name, name)} holds no margins: run the margins "
                             f"step of {name} at {corner.name} before its proof")
        tables[name] = table["margins"]["pins"]
        curves = [("whole", pin, curve) for pin, record in sorted(tables[name].items())
                  for curve in record["curves"]]
        options = flow.spice_options(c.description)
        tasks = verify.curve_tasks(folder, name, c.cell, c.netlist_path, curves, corner,
                                   str(kit.model_card(corner.process)), options)
        work += [(c, curve, task) for curve, task in zip(curves, tasks)]
    done, core_seconds = verify.run_tasks(folder, [task for _, _, task in work], kit.osdi, workers)

    pins, listed, failed = [], [], []
    for c in contexts:
        name = c.cell.name
        committed = verify.liberty_voltages(liberty_file, name)
        items = [(pin, found) for (owner, (_, pin, _), _), found in zip(work, done) if owner is c]
        for pin, judged in verify.judged_pins(name, items, corner.vdd, committed, committed, tables[name]).items():
            pins.append((name, pin, committed[pin], judged["figures"], judged["curves"], judged["ratio"]))
            if judged["ratio"] > 1:
                failed.append(f"{name} pin {pin} at {corner.name}: ratio {judged['ratio']:.3f}")
        listed += [(name, pin, curve) for (owner, (_, pin, curve), _) in work if owner is c]
    return pins, listed, failed, len(work), core_seconds


def miss_rows(proof, made):
    """signoff/pending rows for the tables whose bracket broke, which the published Liberty leaves out."""
    rows = {}
    for check in proof.broken:
        entry = check["entry"]
        key = f"{proof.corner}/{check['context'].cell.name}/{entry['timing_type']}/{entry['pin']}/{check['edge']}"
        text = (f"bracket broken at {digests.slews(check).replace(' ', '')} ps in the whole proof of {made} "
                f"(table {check['value']:.2f} ps, bound {check['bound']:.2f} ps)")
        rows.setdefault(f"{misses.PREFIX}{key}", text)
    return [f"{key}  {text}" for key, text in rows.items()]


def left_out_keys(proof):
    return {(proof.corner, c["context"].cell.name, c["entry"]["timing_type"], c["entry"]["pin"], c["edge"])
            for c in proof.broken}


def sample_unproven(project, sample_file, corner):
    """What a sample Liberty holds that the committed reports of its corner do not prove."""
    folder = project.root / "reports" / corner
    constraint_rows = digests.read_constraint_report(folder / "constraint_proof.md")
    margin_rows = digests.read_margin_report(folder / "margin_proof.md")["pins"]
    found, _ = digests.unproven([sample_file], constraint_rows, margin_rows)
    return found
