"""Leakage power in every reachable state, from long settled transients.

We take the cell's current as the current it returns through VSS and the input pins,
not the current of the VDD source. On the kit's extracted netlists the VDD branch
current is off by about 30 pA at a leakage of about 300 pA (raising the 1e-5 ohm
resistors removes the error), while KCL through the other sources closes to a fraction
of a picoamp. The same sum leaves out the shunts of a cell run with rshunt, because
they return their current to ground and not to VSS. A shunted run still reads low,
since the shunts pull on nodes that only leakage holds.
"""

import re

import numpy as np

from margin_atlas import AtlasError
from margin_atlas.decks import number, render
from margin_atlas.jobs import Job
from margin_atlas.margins import logic_level, state_nets

# Some nodes are held by leakage alone and settle over microseconds: at 1 us a state of
# DHLx1 still moved by 1.8% between the last two quarters, at 10 us by 0.2%.
STOP_S = 10e-6
MAX_STEP_S = 100e-9
# the later two quarters of the run must agree; the figure is the mean over both
EARLY = (0.5, 0.75)
LATE = (0.75, 1.0)
MEASURED = (0.5, 1.0)
SETTLED_SHARE = 0.01
# a pin's gate current must stay well below one shunt's current to be told apart
GATE_SHARE = 0.25
PICO = 1e12


def shunt_ohms(options):
    """The rshunt value of a deck's options, or None when the cell runs without shunts."""
    found = re.findall(r"\brshunt\s*=\s*(\S+)", options, re.IGNORECASE)
    if not found:
        return None
    try:
        ohms = float(found[-1])
    except ValueError:
        raise AtlasError(f"rshunt={found[-1]} is not a plain number of ohms") from None
    if not ohms > 0:
        raise AtlasError(f"rshunt={found[-1]} must be positive")
    return ohms


def pin_order(context):
    """Input pins in the order of the cell description, then any the description lacks."""
    described = [p for p in context.description.get("pins", {}) if p in context.cell.inputs]
    return described + [p for p in context.cell.inputs if p not in described]


def when_text(levels, order):
    """A Liberty boolean that holds for exactly these pin levels."""
    missing = [p for p in order if p not in levels]
    if missing or not order:
        raise AtlasError(f"a when condition needs every input pin; {', '.join(missing) or 'none'} missing")
    terms = []
    for pin in order:
        if levels[pin] not in (0, 1):
            raise AtlasError(f"pin {pin} has level {levels[pin]!r}, not 0 or 1")
        terms.append(pin if levels[pin] else f"!{pin}")
    return " & ".join(terms)


def dropped_states(context, states):
    """The reachable states that get no leakage run, each with the nets between the rails."""
    nets = state_nets(context.cell)
    dropped = []
    for state in states:
        middle = [n for n in nets if state.get(n) is None]
        if middle:
            dropped.append(f"leakage: state {' '.join(f'{n}={state.get(n)}' for n in nets)} left out, "
                           f"{', '.join(middle)} between the rails")
    return dropped


def leakage_jobs(context, states):
    """One settled run per distinct reachable state in which every net is at a rail."""
    cell = context.cell
    values = context.deck_values()
    ohms = shunt_ohms(values["options"])
    order = pin_order(context)
    nets = state_nets(cell)
    jobs, metas, seen = [], [], []
    for state in states:
        if any(state.get(n) is None for n in nets) or state in seen:
            continue
        seen.append(state)
        levels = {p: state[p] for p in order}
        stored = {n: state[n] for n in cell.storage_nodes()}
        label = " ".join(f"{p}={v}" for p, v in levels.items())
        label += "".join(f" {n}~{v}" for n, v in stored.items())
        sources = "\n".join(f"v{p} {p} 0 {number(v * context.vdd)}" for p, v in levels.items())
        initial = "\n".join(f".ic v({cell.probe_node(n)})={number(v * context.vdd)}" for n, v in stored.items())
        vectors = ["i(vss)"] + [f"i(v{p})" for p in order] + [f"v({cell.probe_node(n)})" for n in nets]
        deck = render("leakage.sp", state=label, sources=sources, initial=initial, vectors=" ".join(vectors),
                      tran=f"{number(MAX_STEP_S / 1000)} {number(STOP_S)} 0 {number(MAX_STEP_S)}", **values)
        jobs.append(Job(f"{context.corner.name}/{cell.name}/leak/{label}", deck))
        metas.append({"what": f"{cell.name} at {context.corner.name}, leakage {label}", "levels": levels,
                      "state": dict(state), "shunt_ohms": ohms, "stop_s": STOP_S,
                      "probes": {n: cell.probe_node(n) for n in nets}})
    if not jobs:
        raise AtlasError(f"{cell.name} at {context.corner.name}: no reachable state is whole, so no leakage run")
    return jobs, metas


def window_mean(t, values, share):
    window = (t >= share[0] * t[-1]) & (t <= share[1] * t[-1])
    if window.sum() < 2:
        raise AtlasError("fewer than two points in an averaging window")
    return float(np.trapezoid(values[window], t[window]) / (t[window][-1] - t[window][0]))


def returned_current(plot, levels, vdd, ohms, share, where):
    """Current the cell returns through VSS and its input pins, in amperes.

    With shunts, a pin held high also feeds the shunts of its net, a whole number of
    rshunt currents. We take that number from the pin current and keep the rest,
    which is the gate current, and refuse a pin where the two cannot be told apart.
    """
    t = plot.scale
    total = window_mean(t, plot["i(vss)"], share)
    for pin, level in levels.items():
        current = window_mean(t, plot[f"i(v{pin})"], share)
        if ohms is not None and level:
            one = vdd / ohms
            count = round(-current / one)
            rest = current + count * one
            if abs(rest) > GATE_SHARE * one:
                raise AtlasError(f"{where}: pin {pin} draws {-current * PICO:.2f} pA, which is no whole number "
                                 f"of shunt currents of {one * PICO:.2f} pA")
            current = rest
        total += current
    return total


def measure_leakage(plot, meta, vdd):
    """Settled leakage power in pW of one run, with the ratio of its two late windows."""
    what = meta["what"]
    t = plot.scale
    if len(t) < 4 or t[-1] < meta["stop_s"] * (1 - 1e-6):
        raise AtlasError(f"{what}: transient ended at {t[-1]:.4g} s, before {meta['stop_s']:.4g} s")
    for net, expected in meta["state"].items():
        level = logic_level(float(plot[f"v({meta['probes'][net]})"][-1]), vdd)
        if level != expected:
            raise AtlasError(f"{what}: net {net} ended at level {level}, not {expected}; the run left its state")
    early = returned_current(plot, meta["levels"], vdd, meta["shunt_ohms"], EARLY, what)
    late = returned_current(plot, meta["levels"], vdd, meta["shunt_ohms"], LATE, what)
    if late <= 0:
        raise AtlasError(f"{what}: the cell returns {late * PICO:.3f} pA, not a positive current")
    settling = early / late
    if abs(settling - 1) > SETTLED_SHARE:
        raise AtlasError(f"{what}: not settled, the current moves from {early * PICO:.2f} pA to "
                         f"{late * PICO:.2f} pA between the last two quarters of the run")
    current = returned_current(plot, meta["levels"], vdd, meta["shunt_ohms"], MEASURED, what)
    return {"power": vdd * current * PICO, "settling": settling}


def reduce_leakage(context, metas, results):
    """Leakage per input vector, the mean of its reachable states, and the cell's mean over vectors.

    Liberty's when sees only pins, so the stored states behind one input vector are
    written as one entry holding their mean, with their least and greatest beside it.
    """
    if len(metas) != len(results) or not metas:
        raise AtlasError(f"{context.cell.name} at {context.corner.name}: {len(results)} leakage results "
                         f"for {len(metas)} runs")
    order = pin_order(context)
    vectors = {}
    worst_settling = 1.0
    for meta, plots in zip(metas, results):
        if not plots:
            raise AtlasError(f"{meta['what']}: the run left no plot")
        figures = measure_leakage(plots[0], meta, context.vdd)
        key = when_text(meta["levels"], order)
        vectors.setdefault(key, []).append(figures["power"])
        if abs(figures["settling"] - 1) > abs(worst_settling - 1):
            worst_settling = figures["settling"]
    entries = [{"when": key, "power": float(np.mean(powers)), "stored_states": len(powers),
                "least": min(powers), "greatest": max(powers)} for key, powers in vectors.items()]
    return {"states": entries, "mean": float(np.mean([e["power"] for e in entries])),
            "settling": worst_settling, "shunt_ohms": metas[0]["shunt_ohms"]}
