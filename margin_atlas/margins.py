"""Static noise margins from DC transfer curves of the stages each pin drives.

A pin's curve is the static curve of a stage it drives. Side inputs of that stage that
are not functions of the pin alone are held by sources at the levels of a reachable
state of the cell, which also opens any storage loop through the stage. VIL and VIH are
the lower and higher inputs at which the slope has magnitude 1; VOH and VOL are the
higher and lower outputs there, so inverting and non-inverting stages read alike.
"""

import dataclasses
import itertools

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator

from margin_atlas import AtlasError
from margin_atlas.decks import number, render
from margin_atlas.jobs import Job

SWING_SHARE = 0.9
LOGIC_SHARE = 0.1
SWEEP_STEP = 0.001


# reachable states

def state_jobs(context):
    """A short settling run for every input vector and stored value.

    The stored value is forced by .ic during the initial operating point and released
    at time zero; .nodeset is not kept by gmin stepping on these netlists.
    """
    cell = context.cell
    loops = cell.storage_loops()
    jobs = []
    for pins, stored in state_vectors(cell):
        label = " ".join(f"{p}={v}" for p, v in pins.items())
        label += "".join(f" {loop[2]}~{s}" for loop, s in zip(loops, stored))
        sources = "\n".join(f"v{p} {p} 0 {number(v * context.vdd)}" for p, v in pins.items())
        initial = "\n".join(
            f".ic v({cell.probe_node(loop[2])})={number(s * context.vdd)}" for loop, s in zip(loops, stored))
        deck = render("state.sp", state=label, sources=sources, initial=initial,
                      vectors=" ".join(f"v({cell.probe_node(n)})" for n in state_nets(cell)),
                      **context.deck_values())
        jobs.append(Job(f"{context.corner.name}/{cell.name}/state/{label}", deck))
    return jobs


def state_vectors(cell):
    """(input levels, forced values of the storage loops) of every settling run, in run order."""
    loops = cell.storage_loops()
    return [(dict(zip(cell.inputs, levels)), stored)
            for levels in itertools.product((0, 1), repeat=len(cell.inputs))
            for stored in itertools.product((0, 1), repeat=len(loops))]


def state_nets(cell):
    return list(cell.inputs) + cell.internal_nets() + cell.output_ports()


def logic_level(value, vdd):
    if value < LOGIC_SHARE * vdd:
        return 0
    if value > (1 - LOGIC_SHARE) * vdd:
        return 1
    return None


def read_states(context, results):
    """Distinct logic states at the end of the settling runs; a net between the rails is None."""
    cell = context.cell
    states = []
    for plots in results:
        plot = plots[0]
        state = {net: logic_level(float(plot[f"v({cell.probe_node(net)})"][-1]), context.vdd)
                 for net in state_nets(cell)}
        if state not in states:
            states.append(state)
    return states


def state_map(context, results):
    """The state each settling run ends in, keyed by its input levels and forced loop values.

    This is the cell's logic at DC: from the stored values and a new input vector, the
    state the cell settles to. The clocked start walks it to plan a loading sequence.
    """
    cell = context.cell
    vectors = state_vectors(cell)
    if len(results) != len(vectors):
        raise AtlasError(f"{cell.name} at {context.corner.name}: {len(results)} settling results for "
                         f"{len(vectors)} runs")
    mapping = {}
    for (pins, stored), plots in zip(vectors, results):
        plot = plots[0]
        state = {net: logic_level(float(plot[f"v({cell.probe_node(net)})"][-1]), context.vdd)
                 for net in state_nets(cell)}
        mapping[(tuple(pins[p] for p in cell.inputs), stored)] = state
    return mapping


# curve plan

@dataclasses.dataclass(frozen=True)
class Curve:
    pin: str
    kind: str
    stage: int
    swept: str
    outputs: tuple
    pins: tuple
    held: tuple
    descending: bool

    def label(self):
        side = " ".join(f"{n}={v}" for n, v in self.pins + self.held)
        return f"{self.pin} stage S{self.stage} swept {self.swept} [{side}]"


def plan_curves(context, states, active_low):
    """Every (pin, stage, side-input state) curve to run, and states dropped with the reason."""
    cell = context.cell
    curves, dropped = [], []

    # states with set and reset released come first, so that they fix the levels of pins off the stage
    ordered = sorted(states, key=lambda s: sum(s.get(p) == 0 for p in active_low))

    def add(pin, kind, stage, swept, descending):
        followers = cell.followers(swept, stage)
        side = [n for n in stage.inputs if n != swept and n not in followers]
        others = [p for p in cell.inputs if p != swept]
        seen = set()
        for state in ordered:
            key = tuple((n, state[n]) for n in side)
            if any(v is None for _, v in key):
                dropped.append(f"{pin} S{stage.index}: side input between the rails in state "
                               + " ".join(f"{n}={v}" for n, v in key))
                continue
            if key in seen:
                continue
            seen.add(key)
            if not cell.controlled_outputs(swept, stage, dict(key)):
                dropped.append(f"{pin} S{stage.index}: does not switch the stage in state "
                               + " ".join(f"{n}={v}" for n, v in key))
                continue
            # pins off the stage only need some consistent level
            pins = tuple((p, state[p]) for p in others)
            held = tuple((n, v) for n, v in key if n not in cell.inputs)
            curves.append(Curve(pin, kind, stage.index, swept, stage.outputs, pins, held, descending))

    for pin in cell.inputs:
        for stage in cell.first_stages(pin):
            add(pin, "input", stage, pin, pin in active_low)
    for pin in cell.output_ports():
        stage = cell.driver_of(pin)
        for net in stage.inputs:
            add(pin, "output", stage, net, False)
    return curves, dropped


def curve_job(context, curve):
    cell = context.cell
    stage = cell.stages[curve.stage]
    vdd = context.vdd
    sources, gates = [], {}
    for pin, level in curve.pins:
        if curve.kind == "output" or pin != curve.swept:
            sources.append(f"v{pin} {pin} 0 {number(level * vdd)}")
    for net, level in curve.held:
        sources.append(f"vhold_{net} hold_{net} 0 {number(level * vdd)}")
        gates.update({d.name: f"hold_{net}" for d in stage.devices if d.gate == net})
    if curve.kind == "input":
        sources.append(f"v{curve.swept} {curve.swept} 0 0")
        sweep_source = f"v{curve.swept}"
        swept_vector = f"v({curve.swept})"
        measured = [f"v({cell.probe_node(n)})" for n in curve.outputs]
    else:
        sources.append("vsweep sweep 0 0")
        gates.update({d.name: "sweep" for d in stage.devices if d.gate == curve.swept})
        sweep_source = "vsweep"
        swept_vector = "v(sweep)"
        measured = [f"v({curve.pin})"]
    start, stop = (vdd, 0.0) if curve.descending else (0.0, vdd)
    step = -SWEEP_STEP if curve.descending else SWEEP_STEP
    values = context.deck_values()
    if gates:
        values["netlist"] = str(context.variant(gates))
    deck = render("transfer_curve.sp", what=curve.label(), sources="\n".join(sources),
                  vectors=" ".join([swept_vector] + measured),
                  sweep=f"{sweep_source} {number(start)} {number(stop)} {number(step)}", **values)
    name = f"{context.corner.name}/{cell.name}/dc/{curve.label()}"
    return Job(name, deck), swept_vector, measured


# reduction

def slope_points(interpolant):
    """Inputs at which the interpolant's slope has magnitude 1, solved per interval."""
    slope = interpolant.derivative()
    points = np.concatenate([slope.solve(1.0, extrapolate=False), slope.solve(-1.0, extrapolate=False)])
    return points[np.isfinite(points)]


def unity_crossings(x, y):
    """The sweep in rising input order and the sorted inputs at which |dy/dx| = 1.

    The slope is that of a cubic spline through the sweep, and its roots are solved per
    interval, so the sweep direction and the sense of the stage do not matter.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 5:
        raise AtlasError("transfer curve has fewer than five points")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise AtlasError("transfer curve repeats an input value")
    points = slope_points(CubicSpline(x, y))
    # A spline rings beside an output that jumps within one sweep step, and each swing
    # crosses slope 1 again (18 crossings on SDFLx1's SE curve with D high at 0.70 V).
    # A monotone cubic cannot ring, so it takes over where it finds fewer crossings.
    monotone = slope_points(PchipInterpolator(x, y))
    if len(monotone) < len(points):
        points = monotone
    return x, y, np.sort(points)


def unity_points(x, y):
    """(VIL, VIH, VOL, VOH) of one curve from its outermost points of slope magnitude 1."""
    x, y, points = unity_crossings(x, y)
    if len(points) < 2:
        raise AtlasError(f"transfer curve has {len(points)} point(s) of slope magnitude 1, not two")
    vil, vih = float(points.min()), float(points.max())
    at_low, at_high = np.interp([vil, vih], x, y)
    return {"vil": vil, "vih": vih, "vol": float(min(at_low, at_high)), "voh": float(max(at_low, at_high))}


def reduce_curve(context, curve, plot, swept_vector, measured):
    """Figures of one curve from the output that swings; None when no output swings 90%."""
    x = plot[swept_vector]
    expected = int(round(context.vdd / SWEEP_STEP)) + 1
    if len(x) != expected:
        raise AtlasError(f"{context.cell.name} {curve.label()}: DC sweep has {len(x)} of {expected} points")
    found = []
    nets = curve.outputs if curve.kind == "input" else (curve.pin,)
    for net, vector in zip(nets, measured):
        y = plot[vector]
        swing = float(np.max(y) - np.min(y))
        if swing < SWING_SHARE * context.vdd:
            continue
        try:
            figures = unity_points(x, y)
        except AtlasError as error:
            raise AtlasError(f"{context.cell.name} pin {curve.pin}, stage S{curve.stage} output {net}, "
                             f"side inputs {dict(curve.pins + curve.held)}: {error}") from None
        figures.update(output=net, swing=swing)
        found.append(figures)
    return found


def noise_margins(vil, vih, vol, voh):
    return {"vil": vil, "vih": vih, "vol": vol, "voh": voh, "nml": vil - vol, "nmh": voh - vih}


def worst(figure_sets):
    """The least VIL and VOH and the greatest VIH and VOL over a pin's curves."""
    if not figure_sets:
        raise AtlasError("a pin has no curve that swings 90% of the supply")
    return noise_margins(min(f["vil"] for f in figure_sets), max(f["vih"] for f in figure_sets),
                         max(f["vol"] for f in figure_sets), min(f["voh"] for f in figure_sets))


def library_margin(cells):
    """Margins between the worst driver and the worst receiver of a corner."""
    receivers = [p for c in cells for p in c["pins"].values() if p["direction"] == "input"]
    drivers = [p for c in cells for p in c["pins"].values() if p["direction"] == "output"]
    if not receivers or not drivers:
        raise AtlasError("a library margin needs at least one input and one output pin")
    return noise_margins(min(p["vil"] for p in receivers), max(p["vih"] for p in receivers),
                         max(p["vol"] for p in drivers), min(p["voh"] for p in drivers))
