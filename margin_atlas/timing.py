"""NLDM delay and slew tables and pin capacitance from transient runs.

Delays run from the related pin's 50% crossing to the output's; slews are 10% to 90%
times. The measured input edge is a straight ramp whose 10-90% time is the table
index, so the full ramp lasts index / 0.8.
"""

import itertools

import numpy as np

from margin_atlas import AtlasError
from margin_atlas.decks import number, pwl, render
from margin_atlas.jobs import Job

PS = 1e-12
FF = 1e-15
SETTLED_SHARE = 0.02


def slowness(vdd):
    return (0.7 / vdd) ** 2


def settle_ps(vdd, load_ff, ramp_ps):
    """Time from the start of the measured ramp to a settled output."""
    return 1.25 * ramp_ps + slowness(vdd) * (100.0 + 20.0 * load_ff)


def max_step_ps(vdd, slew_ps, load_ff):
    """A twentieth of the fastest output edge the point can have or of the input ramp, at least 1 ps."""
    fastest = slowness(vdd) * (4.0 + 4.0 * load_ff)
    return max(1.0, min(fastest, slew_ps) / 20.0)


def parse_levels(text, names, where):
    levels = {}
    for item in text.split():
        if "=" not in item:
            raise AtlasError(f"{where}: '{item}' is not PIN=LEVEL")
        name, value = item.split("=", 1)
        if name not in names:
            raise AtlasError(f"{where}: '{name}' is not a pin of the cell")
        if value not in ("0", "1"):
            raise AtlasError(f"{where}: '{item}' needs level 0 or 1")
        levels[name] = int(value)
    return levels


def parse_edge(spec, cell, where):
    """The state before the ramp and the ramped pin, as given in the cell description."""
    if not isinstance(spec, dict) or set(spec) != {"state", "ramp"}:
        raise AtlasError(f"{where}: an edge needs exactly 'state' and 'ramp'")
    levels = parse_levels(spec["state"], cell.inputs + cell.output_ports(), where)
    missing = [p for p in cell.inputs if p not in levels]
    if missing:
        raise AtlasError(f"{where}: the state leaves {', '.join(missing)} unset")
    ramp = spec["ramp"].split("=")
    if len(ramp) != 2 or ramp[0] not in cell.inputs or ramp[1] not in ("R", "F"):
        raise AtlasError(f"{where}: ramp '{spec['ramp']}' must be PIN=R or PIN=F on an input")
    pin, direction = ramp
    if levels[pin] != (0 if direction == "R" else 1):
        raise AtlasError(f"{where}: ramp {spec['ramp']} starts from the level it ends at")
    return levels, pin, direction


def match_state(states, levels, where):
    """The one reachable state that agrees with the given pin levels."""
    found = [s for s in states if all(s.get(k) == v for k, v in levels.items())]
    distinct = {tuple(sorted(s.items())) for s in found}
    if not found:
        raise AtlasError(f"{where}: no reachable state has {levels}")
    if len(distinct) > 1:
        raise AtlasError(f"{where}: {len(distinct)} reachable states have {levels}; name the stored value")
    return found[0]


def crossings(t, v, level, rising):
    """Times at which v crosses level in the given direction, interpolated."""
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


QUIET_PS = 10.0


def transition_job(context, state, arc, edge, slew_ps, load_ff, spec, side=0, start=None):
    """The cell starts in a reachable state; the related pin ramps.

    Without a start (clocked.Start) the operating point holds the stored value by .ic on
    the storage nodes; with one, its .ic lines give the state a clock sequence left.
    """
    cell = context.cell
    where = f"{cell.name} {arc['related_pin']}->{arc['pin']} {edge}"
    levels, pin, direction = parse_edge(spec, cell, where)
    if pin != arc["related_pin"]:
        raise AtlasError(f"{where}: the ramp must be on {arc['related_pin']}")
    ramp_ps = slew_ps / 0.8
    stop_ps = QUIET_PS + settle_ps(context.vdd, load_ff, ramp_ps)
    vdd = context.vdd
    sources = []
    for name in cell.inputs:
        level = levels[name] * vdd
        if name == pin:
            target = vdd - level
            sources.append(f"v{name} {name} 0 {pwl([(0, level), (QUIET_PS * PS, level), ((QUIET_PS + ramp_ps) * PS, target)])}")
        else:
            sources.append(f"v{name} {name} 0 {number(level)}")
    if start is None:
        sources += [f".ic v({cell.probe_node(net)})={number(state[net] * vdd)}" for net in cell.storage_nodes()]
    else:
        if start.begin_ps or start.ramps:
            raise AtlasError(f"{where}: a transition run takes only a saved start")
        sources += list(start.initial)
    loads = f"cload {arc['pin']} 0 {number(load_ff * FF)}"
    what = f"{where}, input {number(slew_ps)} ps, load {number(load_ff)} fF"
    step = max_step_ps(vdd, slew_ps, load_ff)
    deck = render("transition.sp", what=what, sources="\n".join(sources), loads=loads,
                  vectors=f"v({arc['related_pin']}) v({arc['pin']})",
                  tran=f"{number(step * PS)} {number(stop_ps * PS)} 0 {number(step * PS)}",
                  **context.deck_values())
    if side:
        where += f" side state {side}"
    name = (f"{context.corner.name}/{cell.name}/tran/{arc['related_pin']}-{arc['pin']}-{edge}"
            f"{f'-{side}' if side else ''}/{number(slew_ps)}ps-{number(load_ff)}fF")
    return Job(name, deck), {"start_ps": QUIET_PS, "stop_ps": stop_ps, "ramp_ps": ramp_ps, "what": what}


def measure_transition(plot, arc, edge, vdd, meta):
    """Delay and slew in ps of one run; an output that does not settle raises."""
    what = meta["what"]
    t = plot.scale
    if t[-1] < (meta["stop_ps"] - 0.1) * PS:
        raise AtlasError(f"{what}: transient ended at {t[-1]:.4g} s, before {meta['stop_ps'] * PS:.4g} s")
    v_in = plot[f"v({arc['related_pin']})"]
    v_out = plot[f"v({arc['pin']})"]
    start = meta["start_ps"] * PS
    rising = edge == "rise"
    before = float(np.interp(start, t, v_out))
    after = float(v_out[-1])
    want_before, want_after = (0.0, vdd) if rising else (vdd, 0.0)
    if abs(before - want_before) > SETTLED_SHARE * vdd or abs(after - want_after) > SETTLED_SHARE * vdd:
        raise AtlasError(f"{what}: output not settled (at the ramp {before:.4f} V, at the end {after:.4f} V)")
    window = t >= start
    t, v_in, v_out = t[window], v_in[window], v_out[window]
    input_rising = v_in[-1] > v_in[0]
    t_in = crossings(t, v_in, 0.5 * vdd, input_rising)
    t_out = crossings(t, v_out, 0.5 * vdd, rising)
    if len(t_in) != 1 or len(t_out) < 1:
        raise AtlasError(f"{what}: no clean 50% crossing on input or output")
    t50 = t_out[-1]
    low = crossings(t, v_out, 0.1 * vdd, rising)
    high = crossings(t, v_out, 0.9 * vdd, rising)
    if rising:
        first, last = low[low <= t50], high[high >= t50]
    else:
        first, last = high[high <= t50], low[low >= t50]
    if len(first) == 0 or len(last) == 0:
        raise AtlasError(f"{what}: the output edge has no 10% or 90% crossing around its 50% point")
    return {"delay": (t50 - t_in[0]) / PS, "slew": (last[0] - first[-1]) / PS}


def arc_grid(arc, defaults):
    return (list(arc.get("input_transition_ps", defaults["input_transition_ps"])),
            list(arc.get("output_load_ff", defaults["output_load_ff"])))


def side_states(entry, edge):
    """The side states given for one edge: a table or a list of tables."""
    specs = entry.get(edge)
    if specs is None:
        return []
    return specs if isinstance(specs, list) else [specs]


def arc_states(context, states, arcs):
    """The reachable state of every arc edge and side state, in the order timing_jobs takes them."""
    found = []
    for arc in arcs:
        for edge in ("rise", "fall"):
            for spec in side_states(arc, edge):
                where = f"{context.cell.name} {arc['related_pin']}->{arc['pin']} {edge}"
                levels, _, _ = parse_edge(spec, context.cell, where)
                found.append(match_state(states, levels, where))
    return found


def timing_jobs(context, states, arcs, defaults, start_of=None):
    """A run per grid point, edge and side state; the table keeps the slowest side state.

    start_of gives the saved clocked start of a state (clocked.py); without it the runs
    start from operating points with the storage nodes forced.
    """
    jobs, metas = [], []
    for arc_index, arc in enumerate(arcs):
        slews, loads = arc_grid(arc, defaults)
        for edge in ("rise", "fall"):
            for side, spec in enumerate(side_states(arc, edge)):
                where = f"{context.cell.name} {arc['related_pin']}->{arc['pin']} {edge}"
                levels, _, _ = parse_edge(spec, context.cell, where)
                state = match_state(states, levels, where)
                start = start_of(state) if start_of else None
                for slew, load in itertools.product(slews, loads):
                    job, meta = transition_job(context, state, arc, edge, slew, load, spec, side, start)
                    meta.update(arc=arc_index, edge=edge, side=side, slew=slew, load=load)
                    jobs.append(job)
                    metas.append(meta)
    return jobs, metas


def reduce_timing(context, arcs, defaults, metas, results):
    tables = []
    for arc_index, arc in enumerate(arcs):
        slews, loads = arc_grid(arc, defaults)
        entry = {key: arc[key] for key in ("pin", "related_pin", "timing_type", "timing_sense")}
        if "when" in arc:
            entry["when"] = arc["when"]
        entry.update(index_1=slews, index_2=loads)
        for edge in ("rise", "fall"):
            count = len(side_states(arc, edge))
            if not count:
                continue
            delay = np.full((count, len(slews), len(loads)), np.nan)
            slew_table = np.full_like(delay, np.nan)
            for meta, plots in zip(metas, results):
                if meta["arc"] != arc_index or meta["edge"] != edge:
                    continue
                figures = measure_transition(plots[0], arc, edge, context.vdd, meta)
                i, j = slews.index(meta["slew"]), loads.index(meta["load"])
                delay[meta.get("side", 0), i, j] = figures["delay"]
                slew_table[meta.get("side", 0), i, j] = figures["slew"]
            if np.isnan(delay).any():
                raise AtlasError(f"{context.cell.name} {arc['related_pin']}->{arc['pin']} {edge}: "
                                 f"{int(np.isnan(delay).sum())} grid points were not run")
            # the slowest side state at each point, as the arc's condition allows any of them
            entry[f"cell_{edge}"] = delay.max(axis=0).tolist()
            entry[f"{edge}_transition"] = slew_table.max(axis=0).tolist()
            if count > 1:
                entry[f"{edge}_side_states"] = count
        tables.append(entry)
    return tables


# pin capacitance

CAP_RAMP_PS = 20.0
CAP_STEP_PS = 2.0


def capacitance_jobs(context):
    """For each input and each level of the other inputs: rise, fall, then the measured rise and fall."""
    cell = context.cell
    step_ps = 200.0 * slowness(context.vdd)
    jobs, metas = [], []
    for pin in cell.inputs:
        others = [p for p in cell.inputs if p != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            sources = [f"v{p} {p} 0 {number(v * context.vdd)}" for p, v in state.items()]
            points, level, edges = [(0.0, 0.0)], 0.0, []
            for k in range(1, 5):
                t = k * step_ps
                target = context.vdd if k % 2 else 0.0
                points += [(t * PS, level), ((t + CAP_RAMP_PS) * PS, target)]
                level = target
                edges.append(t)
            sources.append(f"v{pin} {pin} 0 {pwl(points)}")
            stop_ps = 5 * step_ps
            label = " ".join(f"{p}={v}" for p, v in state.items())
            what = f"{cell.name} pin {pin} capacitance, {label}"
            deck = render("transition.sp", what=what, sources="\n".join(sources), loads="",
                          vectors=f"v({pin}) i(v{pin})",
                          tran=f"{number(CAP_STEP_PS * PS)} {number(stop_ps * PS)} 0 {number(CAP_STEP_PS * PS)}",
                          **context.deck_values())
            jobs.append(Job(f"{context.corner.name}/{cell.name}/cap/{pin}/{label}", deck))
            metas.append({"pin": pin, "state": label, "rise_ps": edges[2], "fall_ps": edges[3],
                          "stop_ps": stop_ps, "what": what})
    return jobs, metas


def measure_capacitance(plot, pin, vdd, meta):
    t = plot.scale
    if t[-1] < (meta["stop_ps"] - 0.1) * PS:
        raise AtlasError(f"{meta['what']}: transient ended early")
    current = plot[f"i(v{pin})"]

    def charge(begin_ps, end_ps):
        window = (t >= begin_ps * PS) & (t <= end_ps * PS)
        return float(np.trapezoid(current[window], t[window]))

    # source current is positive from + to - through the source, so charging the pin is negative
    rise = -charge(meta["rise_ps"], meta["fall_ps"]) / vdd / FF
    fall = charge(meta["fall_ps"], meta["stop_ps"]) / vdd / FF
    return {"rise": rise, "fall": fall}


def reduce_capacitance(context, metas, results):
    pins = {}
    for meta, plots in zip(metas, results):
        figures = measure_capacitance(plots[0], meta["pin"], context.vdd, meta)
        if figures["rise"] <= 0 or figures["fall"] <= 0:
            raise AtlasError(f"{meta['what']}: non-positive charge ({figures})")
        entry = pins.setdefault(meta["pin"], {"rise": 0.0, "fall": 0.0, "states": {}})
        entry["states"][meta["state"]] = figures
        entry["rise"] = max(entry["rise"], figures["rise"])
        entry["fall"] = max(entry["fall"], figures["fall"])
    return pins
