"""Leakage power in every reachable state, from a DC operating point that holds the state.

We take the cell's current as the current it returns through VSS and the input pins,
not the current of the VDD source. On the kit's extracted netlists the VDD branch
current is off by about 30 pA at a leakage of about 300 pA (raising the 1e-5 ohm
resistors removes the error), while KCL through the other sources closes to a fraction
of a picoamp. The same sum leaves out the shunts of a cell run with rshunt, because
they return their current to ground and not to VSS. A shunted run still reads low,
since the shunts pull on nodes that only leakage holds.
"""

import re

from margin_atlas import AtlasError
from margin_atlas.decks import number, render
from margin_atlas.jobs import Job
from margin_atlas.margins import state_nets

# A .nodeset on the state nets alone let Newton fall into the other stored value in
# some DFFASRHQNx1 states, because the stack nodes between series devices start at 0 V.
# So a short settling run comes first and every node of the operating point starts
# from its final voltage. Only the last steps are kept, because every node is saved.
SETTLE_S = 1e-9
SETTLE_KEPT_S = 20e-12
SETTLE_STEP_S = 5e-12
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
        raise AtlasError(f"rshunt={found[-1]} ohms must be positive")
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


def settle_jobs(context, states):
    """One short settling run per distinct reachable state in which every net is at a rail."""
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
        deck = render("leakage_settle.sp", state=label, sources=sources, initial=initial,
                      tran=f"{number(SETTLE_STEP_S)} {number(SETTLE_S)} {number(SETTLE_S - SETTLE_KEPT_S)} "
                           f"{number(SETTLE_STEP_S)}", **values)
        jobs.append(Job(f"{context.corner.name}/{cell.name}/leak/settle {label}", deck))
        metas.append({"what": f"{cell.name} at {context.corner.name}, leakage {label}", "label": label,
                      "levels": levels, "state": dict(state), "shunt_ohms": ohms,
                      "probes": {n: cell.probe_node(n) for n in nets}})
    if not jobs:
        raise AtlasError(f"{cell.name} at {context.corner.name}: no reachable state is whole, so no leakage run")
    return jobs, metas


def check_state(plot, meta, vdd, point, run):
    """Refuse a run in which a net of the state ends on the wrong side of half the supply."""
    for net, expected in meta["state"].items():
        value = float(plot[f"v({meta['probes'][net]})"][point])
        if (value > vdd / 2) != bool(expected) or value == vdd / 2:
            raise AtlasError(f"{meta['what']}: net {net} ends at {value:.4g} V in the {run}, on the wrong side "
                             f"of half the supply for level {expected}; the state was lost")


def seed_voltages(plot, held):
    """Final node voltages of a settling run, without the nodes held by sources."""
    seeds = {}
    for name in plot.variables:
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        # device-internal nodes of the OSDI model take no .nodeset
        if "#" in node or node.lower() in held:
            continue
        seeds[node] = float(plot[name][-1])
    if not seeds:
        raise AtlasError("the settling run holds no node voltage to start the operating point from")
    return seeds


def point_jobs(context, metas, results):
    """One operating point per settled state, every node set by .nodeset to its settled voltage."""
    if len(metas) != len(results) or not metas:
        raise AtlasError(f"{context.cell.name} at {context.corner.name}: {len(results)} settling results "
                         f"for {len(metas)} runs")
    values = context.deck_values()
    held = {"vdd", "vss"} | {p.lower() for p in context.cell.inputs}
    jobs = []
    for meta, plots in zip(metas, results):
        if not plots:
            raise AtlasError(f"{meta['what']}: the settling run left no plot")
        plot = plots[0]
        check_state(plot, meta, context.vdd, -1, "settling run")
        try:
            seeds = seed_voltages(plot, held)
        except AtlasError as error:
            raise AtlasError(f"{meta['what']}: {error}") from None
        levels = meta["levels"]
        sources = "\n".join(f"v{p} {p} 0 {number(v * context.vdd)}" for p, v in levels.items())
        nodesets = "\n".join(f".nodeset v({node})={number(volts)}" for node, volts in seeds.items())
        vectors = ["i(vss)"] + [f"i(v{p})" for p in levels] + [f"v({probe})" for probe in meta["probes"].values()]
        deck = render("leakage.sp", state=meta["label"], sources=sources, nodesets=nodesets,
                      vectors=" ".join(vectors), **values)
        jobs.append(Job(f"{context.corner.name}/{context.cell.name}/leak/{meta['label']}", deck))
    return jobs


def returned_current(plot, levels, vdd, ohms, where):
    """Current the cell returns through VSS and its input pins, in amperes.

    With shunts, a pin held high also feeds the shunts of its net, a whole number of
    rshunt currents. We take that number from the pin current and keep the rest,
    which is the gate current, and refuse a pin where the two cannot be told apart.
    """
    total = float(plot["i(vss)"][0])
    for pin, level in levels.items():
        current = float(plot[f"i(v{pin})"][0])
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
    """Leakage power in pW of one operating point."""
    what = meta["what"]
    if len(plot) != 1:
        raise AtlasError(f"{what}: {len(plot)} points where an operating point has one")
    check_state(plot, meta, vdd, 0, "operating point")
    current = returned_current(plot, meta["levels"], vdd, meta["shunt_ohms"], what)
    if current <= 0:
        raise AtlasError(f"{what}: the cell returns {current * PICO:.3f} pA, not a positive current")
    return vdd * current * PICO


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
    for meta, plots in zip(metas, results):
        if not plots:
            raise AtlasError(f"{meta['what']}: the run left no plot")
        key = when_text(meta["levels"], order)
        vectors.setdefault(key, []).append(measure_leakage(plots[0], meta, context.vdd))
    entries = [{"when": key, "power": sum(powers) / len(powers), "stored_states": len(powers),
                "least": min(powers), "greatest": max(powers)} for key, powers in vectors.items()]
    return {"states": entries, "mean": sum(e["power"] for e in entries) / len(entries),
            "shunt_ohms": metas[0]["shunt_ohms"]}
