"""Start histories: the state a clock pulse leaves, and the operating point with only the storage nodes forced.

doc/method.rst (Clocked starts, Start histories) gives the plan of the loading sequence and why
constraints are searched from both.
"""

import dataclasses
import itertools

from margin_atlas import AtlasError
from margin_atlas.constraints import pin_waveform
from margin_atlas.decks import number, pwl, render
from margin_atlas.jobs import Job
from margin_atlas.margins import state_nets
from margin_atlas.power import check_state, seed_voltages
from margin_atlas.timing import PS, slowness

# times of the loading sequence; all but the ramp scale with slowness(vdd)
RAMP_PS = 20.0
FIRST_EDGE_PS = 100.0
EDGE_GAP_PS = 200.0
REST_PS = 200.0
STEP_PS = 0.5
KEPT_PS = 2.0


@dataclasses.dataclass(frozen=True)
class Load:
    """A loading sequence: input levels before it, the loop values forced at its start, its edges."""
    start: tuple
    forced: tuple
    edges: tuple
    target: tuple

    def label(self):
        levels = " ".join(f"{p}={v}" for p, v in self.start)
        return f"{levels} then {' '.join(f'{p}={d}' for p, d in self.edges)}"


@dataclasses.dataclass(frozen=True)
class Start:
    """How a trial reaches its state: .ic lines, start levels, and ramps before the trial's own."""
    how: str
    initial: tuple
    levels: tuple
    ramps: tuple
    begin_ps: float

    def level(self, pin):
        return dict(self.levels)[pin]

    def ramps_of(self, pin):
        return list(dict(self.ramps).get(pin, ()))


def clock_pin(context):
    pins = context.description.get("pins", {})
    clocks = [p for p, entry in pins.items() if entry.get("role") == "clock"]
    if len(clocks) != 1 or clocks[0] not in context.cell.inputs:
        raise AtlasError(f"{context.cell.name}: a clocked start needs exactly one input pin with role "
                         f"'clock', the description has {clocks or 'none'}")
    return clocks[0]


def key_of(state):
    return tuple(sorted(state.items()))


def walk(mapping, inputs, loops, vectors, stored):
    """The state the cell ends in after each vector in turn, from forced loop values; None if lost."""
    state = None
    for vector in vectors:
        state = mapping.get((tuple(vector[p] for p in inputs), stored))
        if state is None:
            raise AtlasError(f"the logic map lacks input vector {vector} with stored values {stored}")
        stored = tuple(state[n] for n in loops)
        if None in stored:
            return None
    return state


def plan_load(context, mapping, target):
    """The clock sequence that loads the target state (doc/method.rst, Clocked starts)."""
    cell = context.cell
    clock = clock_pin(context)
    inputs = list(cell.inputs)
    loops = [loop[2] for loop in cell.storage_loops()]
    final = {p: target[p] for p in inputs}
    if None in final.values() or any(target.get(n) is None for n in loops):
        raise AtlasError(f"{cell.name} at {context.corner.name}: state {describe(target)} has a pin or "
                         f"stored value between the rails")
    wanted = tuple(target[n] for n in loops)
    opposite = tuple(1 - v for v in wanted)
    others = [p for p in inputs if p != clock]
    rest = final[clock]
    pulse = [(clock, "R" if rest == 0 else "F"), (clock, "F" if rest == 0 else "R")]

    def distance(values):
        return sum(v != final[p] for v, p in zip(values, others)), values

    for values in sorted(itertools.product((0, 1), repeat=len(others)), key=distance):
        before = dict(zip(others, values))
        vectors = [dict(before, **{clock: rest}), dict(before, **{clock: 1 - rest}), dict(before, **{clock: rest})]
        edges = list(pulse)
        for pin in others:
            if vectors[-1][pin] != final[pin]:
                vectors.append(dict(vectors[-1], **{pin: final[pin]}))
                edges.append((pin, "R" if final[pin] else "F"))
        if all(walk(mapping, inputs, loops, vectors, stored) == target for stored in (opposite, wanted)):
            return Load(tuple((p, vectors[0][p]) for p in inputs),
                        opposite, tuple(edges), key_of(target))
    raise AtlasError(f"{cell.name} at {context.corner.name}: no pulse of {clock} loads the state "
                     f"{describe(target)} from both stored values")


def describe(state):
    return " ".join(f"{n}={v}" for n, v in state.items())


def sequence_ramps(load, vdd):
    """Ramps (start, length, sign) of each pin of the loading sequence, and the time it ends."""
    scale = slowness(vdd)
    ramps = {}
    at = FIRST_EDGE_PS * scale
    for k, (pin, direction) in enumerate(load.edges):
        begin = at + k * EDGE_GAP_PS * scale
        ramps.setdefault(pin, []).append((begin, RAMP_PS, 1 if direction == "R" else -1))
    last = at + (len(load.edges) - 1) * EDGE_GAP_PS * scale + RAMP_PS
    return ramps, last + REST_PS * scale


def forced_lines(context, load):
    loops = [loop[2] for loop in context.cell.storage_loops()]
    return tuple(f".ic v({context.cell.probe_node(n)})={number(v * context.vdd)}"
                 for n, v in zip(loops, load.forced))


def pulse_start(context, load):
    """The loading sequence in front of the trial, in the trial's own deck."""
    ramps, end = sequence_ramps(load, context.vdd)
    return Start("pulse", forced_lines(context, load), load.start,
                 tuple((p, tuple(r)) for p, r in ramps.items()), end)


def settle_meta(context, load):
    """What the settling run must end in, and when."""
    cell = context.cell
    _, end = sequence_ramps(load, context.vdd)
    return {"what": f"{cell.name} at {context.corner.name}, clocked start {describe(dict(load.target))}",
            "state": dict(load.target), "end_ps": end,
            "probes": {n: cell.probe_node(n) for n in state_nets(cell)}}


def settle_job(context, load):
    """The loading sequence alone, every node saved over its last picoseconds."""
    cell = context.cell
    ramps, end = sequence_ramps(load, context.vdd)
    levels = dict(load.start)
    sources = []
    for pin in cell.inputs:
        if pin in ramps:
            sources.append(f"v{pin} {pin} 0 {pwl(pin_waveform(levels[pin], ramps[pin], context.vdd))}")
        else:
            sources.append(f"v{pin} {pin} 0 {number(levels[pin] * context.vdd)}")
    deck = render("clocked_settle.sp", state=f"{describe(dict(load.target))} by {load.label()}",
                  sources="\n".join(sources), initial="\n".join(forced_lines(context, load)),
                  tran=f"{number(STEP_PS * PS)} {number(end * PS)} {number((end - KEPT_PS) * PS)} "
                       f"{number(STEP_PS * PS)}", **context.deck_values())
    target = dict(load.target)
    label = " ".join(f"{p}={target[p]}" for p in cell.inputs)
    label += "".join(f" {loop[2]}~{target[loop[2]]}" for loop in cell.storage_loops())
    name = f"{context.corner.name}/{cell.name}/clocked/{label}"
    return Job(name, deck), settle_meta(context, load)


def saved_start(context, load, plot, meta):
    """Every node of the settling run's last point, given back by .ic; the state is checked first."""
    if plot.scale[-1] < (meta["end_ps"] - 0.1) * PS:
        raise AtlasError(f"{meta['what']}: the settling run ended at {plot.scale[-1]:.4g} s, before "
                         f"{meta['end_ps'] * PS:.4g} s")
    check_state(plot, meta, context.vdd, -1, "clocked settling run")
    held = {"vdd", "vss"} | {p.lower() for p in context.cell.inputs}
    try:
        seeds = seed_voltages(plot, held)
    except AtlasError as error:
        raise AtlasError(f"{meta['what']}: {error}") from None
    lines = tuple(f".ic v({node})={number(volts)}" for node, volts in seeds.items())
    return Start("saved", lines, tuple((p, dict(load.target)[p]) for p in context.cell.inputs), (), 0.0)


def dc_start(context, state):
    """The operating-point start: only the storage nodes forced by .ic, every other node
    where the DC solution puts it, which stands for a cell whose clock has been stopped for
    microseconds (doc/method.rst, Start histories)."""
    cell = context.cell
    missing = [net for net in cell.storage_nodes() if state.get(net) is None]
    if missing or any(state.get(p) is None for p in cell.inputs):
        raise AtlasError(f"{cell.name} at {context.corner.name}: state {describe(state)} has a pin or stored "
                         f"value between the rails, so it has no operating-point start")
    lines = tuple(f".ic v({cell.probe_node(net)})={number(state[net] * context.vdd)}" for net in cell.storage_nodes())
    return Start("dc", lines, tuple((p, state[p]) for p in cell.inputs), (), 0.0)


def start_of_point(point, saved):
    """The Start of a constraint point: the saved clocked start or the operating-point start."""
    if point.start_name == "clocked":
        return saved
    if point.start_name == "dc":
        return dc_start(point.context, point.state)
    raise AtlasError(f"{point.where()}: no start history named {point.start_name!r}")


def saved_starts(requests, runner):
    """Saved starts for (context, mapping, target state) requests, one settling run per distinct state."""
    plans, order = {}, []
    for context, mapping, target in requests:
        key = (id(context), key_of(target))
        if key not in plans:
            load = plan_load(context, mapping, target)
            job, meta = settle_job(context, load)
            plans[key] = (context, load, job, meta)
            order.append(key)
    outputs = runner.run([plans[k][2] for k in order], "clocked starts") if order else []
    made = {}
    for key, plots in zip(order, outputs):
        context, load, _, meta = plans[key]
        if not plots:
            raise AtlasError(f"{meta['what']}: the settling run left no plot")
        made[key] = saved_start(context, load, plots[0], meta)
    return [made[(id(context), key_of(target))] for context, _, target in requests]
