"""Project configuration: margin_atlas.toml and the cell description it names."""

import dataclasses
import tomllib
from pathlib import Path

from margin_atlas import AtlasError
from margin_atlas.kit import Corner

ROOT = Path(__file__).resolve().parent.parent
PIN_ROLES = {"clock", "data", "enable", "set", "reset", "scan_in", "scan_enable", "output"}


@dataclasses.dataclass
class Project:
    root: Path
    kit: str
    flavour: str
    library: str
    planned: list
    cells: list
    corners: list
    sample: dict
    timing: dict
    description: dict
    budget_why: dict
    proof_searched: list = dataclasses.field(default_factory=list)
    proof_margin_pins: dict = dataclasses.field(default_factory=dict)
    step_rule: list = dataclasses.field(default_factory=list)
    ci: dict = dataclasses.field(default_factory=dict)
    thevenin: dict = dataclasses.field(default_factory=dict)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise AtlasError(f"unknown corner '{name}' (configured: {', '.join(c.name for c in self.corners)})")

    def ci_runs(self, part, cell=None, corner=None):
        """The configured count of ngspice runs a CI part may start ([ci.runs]); a bench's is per
        cell and corner."""
        benches = set(BENCH_PARTS.values())
        known = [p for p in CI_PARTS if (p in benches) == (cell is not None)]
        if cell is None and part in benches:
            raise AtlasError(f"CI part '{part}' names a bench part, with one count of runs per cell and corner; a "
                             f"run's part is one of {', '.join(known)}")
        if part not in known:
            raise AtlasError(f"unknown CI part '{part}' (known: {', '.join(known)})")
        runs = self.ci.get("runs", {}).get(part)
        where = f"[ci.runs] {part}"
        if cell is not None:
            runs = (runs or {}).get(cell, {}).get(corner) if isinstance(runs, dict) else None
            where += f" {cell} {corner}"
        if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
            raise AtlasError(f"{where}: the configuration gives no count of ngspice runs ({runs!r}); every CI "
                             f"part runs a fixed, configured count")
        return runs

    def cell(self, name):
        if name not in self.description:
            raise AtlasError(f"unknown cell '{name}': not in the cell description")
        return self.description[name]


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise AtlasError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise AtlasError(f"{path}: not valid TOML ({error})") from None


def load_project(root=ROOT, path=None):
    root = Path(root)
    path = Path(path) if path else root / "margin_atlas.toml"
    data = read_toml(path)
    try:
        corners = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]), c["role"])
                   for c in data["corner"]]
        project = Project(
            root=root, kit=data["kit"], flavour=data.get("flavour", "R"), library=data["library"],
            planned=list(data["planned"]), cells=list(data["cells"]), corners=corners,
            sample=dict(data["sample"]), timing=dict(data["timing"]),
            description=read_toml(root / data["cells_file"]),
            budget_why=dict(data.get("budget", {}).get("why", {})),
            proof_searched=list(data.get("proof", {}).get("searched", [])),
            proof_margin_pins=dict(data.get("proof", {}).get("margin_pins", {})),
            step_rule=list(data.get("step_rule", [])),
            ci=dict(data.get("ci", {})),
            thevenin=check_thevenin(data.get("thevenin")))
    except KeyError as error:
        raise AtlasError(f"{path}: missing key {error}") from None
    check_description(project)
    return project


def check_description(project):
    for what, names in (("planned", project.planned), ("cells", project.cells), ("corner", project.corners),
                        ("sample.cells", project.sample.get("cells"))):
        if not names:
            raise AtlasError(f"the configuration's {what} list is empty")
    for name in project.cells:
        if name not in project.planned:
            raise AtlasError(f"cell {name} is built but not one of the planned cells")
        cell = project.cell(name)
        pins = cell.get("pins", {})
        for pin, entry in pins.items():
            if entry.get("role") not in PIN_ROLES:
                raise AtlasError(f"{name} pin {pin}: unknown role {entry.get('role')!r}")
        for arc in cell.get("arc", []):
            for key in ("pin", "related_pin", "timing_type", "timing_sense"):
                if key not in arc:
                    raise AtlasError(f"{name}: an arc has no '{key}'")
            if "rise" not in arc and "fall" not in arc:
                raise AtlasError(f"{name}: arc {arc['related_pin']}->{arc['pin']} has neither 'rise' nor 'fall'")
        for entry in cell.get("constraint", []):
            for key in ("pin", "related_pin", "timing_type"):
                if key not in entry:
                    raise AtlasError(f"{name}: a constraint has no '{key}'")
            if "rise" not in entry and "fall" not in entry:
                raise AtlasError(f"{name}: constraint {entry['timing_type']} of {entry['pin']} has neither "
                                 f"'rise' nor 'fall'")
            for key in ("transition_ps", "related_transition_ps"):
                if key in entry:
                    check_index(entry[key], f"{name}: constraint {entry['timing_type']} of {entry['pin']} {key}")
    check_index(project.timing.get("constraint_transition_ps"), "[timing] constraint_transition_ps")
    from margin_atlas import constraints
    for kind in constraints.DECK_KINDS:
        constraints.trial_step(project.timing, kind)
    check_searched(project)
    for name, pin in project.proof_margin_pins.items():
        if name not in project.planned or not isinstance(pin, str) or pin not in project.cell(name).get("pins", {}):
            raise AtlasError(f"[proof.margin_pins] {name} = {pin!r}: give a planned cell and one of its pins")
    sample = project.sample
    if sample.get("corner") not in [c.name for c in project.corners]:
        raise AtlasError(f"sample corner {sample.get('corner')!r} is not a configured corner")
    for name in sample.get("cells", []):
        if name not in project.cells:
            raise AtlasError(f"sample cell {name} is not a built cell")


SEARCHED_KEYS = {"corner", "cell", "timing_type", "pin", "edge", "slews"}


def check_searched(project):
    """Each [[proof.searched]] point names a corner, a built cell, a table and one or two transitions."""
    for row in project.proof_searched:
        if not isinstance(row, dict) or set(row) != SEARCHED_KEYS:
            raise AtlasError(f"[[proof.searched]] {row!r} needs exactly {', '.join(sorted(SEARCHED_KEYS))}")
        if not isinstance(row["corner"], str) or row["cell"] not in project.planned:
            raise AtlasError(f"[[proof.searched]] {row!r}: corner must be a name and cell a planned cell")
        if row["edge"] not in ("rise", "fall"):
            raise AtlasError(f"[[proof.searched]] {row!r}: edge must be rise or fall")
        slews = row["slews"]
        if (not isinstance(slews, list) or len(slews) not in (1, 2)
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in slews)):
            raise AtlasError(f"[[proof.searched]] {row!r}: slews must be one or two positive numbers")


THEVENIN_KEYS = {"fit_transition_ps", "fit_load_ff", "replay_transition_ps", "replay_load_ff", "replay_rc",
                 "dc_load_kohm"}


def check_thevenin(table):
    """[thevenin]: the fitted transitions and loads, and the replay's fixed points, each of
    them off the fitted ones; the replay's transitions reach into the last interval."""
    where = "[thevenin]"
    if not isinstance(table, dict) or set(table) != THEVENIN_KEYS:
        raise AtlasError(f"{where} needs exactly {', '.join(sorted(THEVENIN_KEYS))}, not {table!r}")
    for key in ("fit_transition_ps", "fit_load_ff", "replay_transition_ps", "replay_load_ff"):
        check_index(table[key], f"{where} {key}") if key.startswith("fit") else None
        values = table[key]
        if not isinstance(values, list) or not values or not all(
                isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in values):
            raise AtlasError(f"{where} {key} must be positive numbers, not {values!r}")
    fit_t, fit_c = table["fit_transition_ps"], table["fit_load_ff"]
    for key, fitted in (("replay_transition_ps", fit_t), ("replay_load_ff", fit_c)):
        outside = [v for v in table[key] if v in fitted or not fitted[0] < v < fitted[-1]]
        if outside:
            raise AtlasError(f"{where} {key}: {outside} must lie between the fitted points and be none of them")
    if not any(fit_t[-2] < v < fit_t[-1] for v in table["replay_transition_ps"]):
        raise AtlasError(f"{where} replay_transition_ps must hold a point in the last interval of the fitted "
                         f"transitions ({fit_t[-2]} to {fit_t[-1]} ps)")
    rc = table["replay_rc"]
    if not isinstance(rc, dict) or set(rc) != {"ohm", "ff"} or not all(
            isinstance(rc[k], (int, float)) and not isinstance(rc[k], bool) and rc[k] > 0 for k in rc):
        raise AtlasError(f"{where} replay_rc must be {{ohm = R, ff = C}} with both positive, not {rc!r}")
    load = table["dc_load_kohm"]
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not load > 0:
        raise AtlasError(f"{where} dc_load_kohm must be a positive resistance in kohm, not {load!r}")
    return dict(table)


def check_index(values, where):
    """A table index: two or more positive numbers, rising."""
    if (not isinstance(values, list) or len(values) < 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in values)
            or any(b <= a for a, b in zip(values, values[1:]))):
        raise AtlasError(f"{where} must be two or more positive numbers, rising, not {values!r}")


# CI parts with a configured count of ngspice runs, and the row of the design's CI table
# whose minutes they share
CI_PARTS = {"sample": "sample", "margin_proof": "benches", "constraint_proof": "benches",
            "thevenin_replay": "thevenin"}
BENCH_PARTS = {"margin_atlas.verify margins": "margin_proof", "margin_atlas.proof_constraints": "constraint_proof",
               "margin_atlas.verify thevenin": "thevenin_replay"}
# benches that read files and start no ngspice run
NO_RUNS = ("margin_atlas.digests",)


def bench_parts(signoff_config):
    """(part, cell) of every [[bench]] of the signoff configuration that runs ngspice."""
    found = []
    for bench in read_toml(signoff_config).get("bench", []):
        command = bench.get("command", "")
        if any(command == f"python3 -m {text}" or command.startswith(f"python3 -m {text} ") for text in NO_RUNS):
            continue
        parts = [part for text, part in BENCH_PARTS.items() if f"-m {text} " in command]
        if len(parts) != 1 or not bench.get("cell"):
            raise AtlasError(f"{signoff_config}: bench {bench.get('name')!r} runs {command!r}, which is no CI part "
                             f"with a count of runs")
        found.append((parts[0], bench["cell"]))
    return found


def ci_minutes(project, benches):
    """Minutes of each row of the CI table on the configured cores: the configured count of
    runs of each part at its measured mean core-seconds a run. A bench runs at every corner."""
    cores = project.ci.get("cores")
    costs = project.ci.get("core_s_per_run", {})
    if isinstance(cores, bool) or not isinstance(cores, int) or cores < 1:
        raise AtlasError(f"[ci] cores = {cores!r} must be a whole number of cores")
    core_seconds = {}
    counted = [("sample", project.ci_runs("sample"))]
    counted += [(part, project.ci_runs(part, cell, corner.name)) for part, cell in benches
                for corner in project.corners]
    for part, runs in counted:
        cost = costs.get(part)
        if isinstance(cost, bool) or not isinstance(cost, (int, float)) or not cost > 0:
            raise AtlasError(f"[ci.core_s_per_run] {part} = {cost!r} must be the measured core-seconds a run")
        row = CI_PARTS[part]
        core_seconds[row] = core_seconds.get(row, 0.0) + runs * cost
    return {row: seconds / cores / 60.0 for row, seconds in core_seconds.items()}
