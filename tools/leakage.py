"""Leakage of the built cells from their state, settling and operating-point runs alone."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from margin_atlas import config, flow, kit as kitlib, margins, power  # noqa: E402
from margin_atlas.jobs import Runner  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", required=True, help="scratch build folder")
    parser.add_argument("--corners", help="comma-separated corner names (default: all configured)")
    parser.add_argument("--cells", help="comma-separated cell names (default: all built cells)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice workers")
    args = parser.parse_args()

    project = config.load_project(ROOT)
    kit = kitlib.load_kit(project.kit, project.flavour)
    corners = [project.corner(name) for name in args.corners.split(",")] if args.corners else project.corners
    cells = args.cells.split(",") if args.cells else project.cells
    contexts = [c for c in flow.prepare(project, kit, corners, cells, args.build)
                if not c.description.get("no_leakage")]
    runner = Runner(args.build, kit.osdi, workers=args.jobs)

    # reachable states
    batches = [margins.state_jobs(c) for c in contexts]
    flat = runner.run([j for batch in batches for j in batch], "reachable states")
    states, at = [], 0
    for batch in batches:
        states.append(flat[at:at + len(batch)])
        at += len(batch)
    states = [margins.read_states(c, runs) for c, runs in zip(contexts, states)]

    # settling runs, then operating points
    settling = [power.settle_jobs(c, s) for c, s in zip(contexts, states)]
    flat = runner.run([j for jobs, _ in settling for j in jobs], "settling runs")
    points, at = [], 0
    for c, (jobs, metas) in zip(contexts, settling):
        points.append(power.point_jobs(c, metas, flat[at:at + len(jobs)]))
        at += len(jobs)
    flat = runner.run([j for batch in points for j in batch], "operating points")

    print("| corner | cell | states | when entries | mean pW | least entry pW | greatest entry pW |")
    print("|---|---|---|---|---|---|---|")
    at = 0
    for c, (jobs, metas) in zip(contexts, settling):
        leakage = power.reduce_leakage(c, metas, flat[at:at + len(jobs)])
        at += len(jobs)
        powers = [e["power"] for e in leakage["states"]]
        print(f"| {c.corner.name} | {c.cell.name} | {len(jobs)} | {len(powers)} | {leakage['mean']:.2f} | "
              f"{min(powers):.2f} | {max(powers):.2f} |")

    totals = {}
    for record in runner.summary.records:
        corner, _, step, label = record.name.split("/", 3)
        kind = "settle" if label.startswith("settle ") else step
        entry = totals.setdefault((corner, kind), [0, 0.0])
        entry[0] += 1
        entry[1] += record.made_cpu or 0.0
    for (corner, kind), (runs, cpu) in sorted(totals.items()):
        print(f"{corner} {kind}: {runs} runs, {cpu:.1f} CPU s")
    print("\n".join(runner.summary.lines()))


if __name__ == "__main__":
    main()
