"""Piecewise Thevenin driver model of each output pin (doc/method.rst, Piecewise Thevenin driver)."""

import concurrent.futures
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize

from margin_atlas import AtlasError, misses
from margin_atlas.decks import number, pwl, render
from margin_atlas.jobs import Job
from margin_atlas.timing import (FF, PS, QUIET_PS, crossings, match_state, max_step_ps, parse_edge, side_states,
                                 slowness, transition_job)

# the sweep, in shares of the supply, and its timing
SWEEP_LOW = -0.2
SWEEP_HIGH = 1.2
SWEEP_HOLD_PS = 50.0
SWEEP_DROP_PS = 100.0
SWEEP_RAMP_PS = 4000.0
SWEEP_STEP_PS = 5.0
SWEEP_POINTS = 141
# a fit whose worst current error exceeds this share of the curve's range is an error
FIT_SHARE = 0.05
# fixed start values of the two breakpoints, in shares of the supply, for each level
START_BREAKS = {0: (0.25, 0.6), 1: (0.4, 0.75)}
# the bound of a replayed delay or slew: 5% or 2 ps, whichever is larger; of a level: 10 mV
BOUND_SHARE = 0.05
BOUND_PS = 2.0
BOUND_VOLTS = 0.010
# the timer of a model subcircuit: one volt a nanosecond into a 1 fF capacitor
TIMER_AMPS = 1e-6
TIMER_FARADS = 1e-15
TIMER_ON_VOLTS = 1e-6
# the time step of a held level's runs, in ps
STEP_LEVEL_PS = 2.0
# the length of a model's level run after an edge that ends at the level, in ps at 0.70 V
LEVEL_AFTER_EDGE_PS = 2000.0
# points on each axis of the coarse grid that starts the fit of edge start and edge time
GRID_POINTS = 8
# model waveforms that Nelder-Mead may spend refining the best grid point
REFINE_RUNS = 80
# the pairs, of the nine fitted on the grid, that are refined
REFINED_PAIRS = 3
# the longest step of the model's own integration in the fit, in ps
FIT_STEP_PS = 2.0


def bound(value, floor):
    return max(BOUND_SHARE * abs(value), floor)


# the static sweep

def held_states(context, states, pin):
    """{level: the first reachable state with the pin at that level}; a level no state holds is an error."""
    found = {}
    for level in (0, 1):
        holding = [s for s in states if s.get(pin) == level
                   and all(s.get(p) is not None for p in context.cell.inputs)
                   and all(s.get(n) is not None for n in context.cell.storage_nodes())]
        if not holding:
            raise AtlasError(f"{context.cell.name} at {context.corner.name}: no reachable state holds {pin} at "
                             f"{level}, so it has no static curve there")
        found[level] = holding[0]
    return found


def sweep_times():
    """(time, share of the supply) of the sweep source after the held level: down to the low
    end, up to the high end, and down again, each slow ramp taking SWEEP_RAMP_PS."""
    t0 = SWEEP_HOLD_PS
    t1 = t0 + SWEEP_DROP_PS
    t2 = t1 + SWEEP_HOLD_PS
    t3 = t2 + SWEEP_RAMP_PS
    t4 = t3 + SWEEP_HOLD_PS
    t5 = t4 + SWEEP_RAMP_PS
    return {"drop": (t0, t1), "up": (t2, t3), "down": (t4, t5), "stop": t5}


def sweep_job(context, pin, level, state):
    """A slow sweep of a source on the pin while the cell holds level; its current up and down."""
    cell = context.cell
    vdd = context.vdd
    times = sweep_times()
    held = level * vdd
    low, high = SWEEP_LOW * vdd, SWEEP_HIGH * vdd
    points = [(0.0, held), (times["drop"][0] * PS, held), (times["drop"][1] * PS, low), (times["up"][0] * PS, low),
              (times["up"][1] * PS, high), (times["down"][0] * PS, high), (times["down"][1] * PS, low)]
    sources = [f"v{p} {p} 0 {number(state[p] * vdd)}" for p in cell.inputs]
    sources.append(f"vsweep {pin} 0 {pwl(points)}")
    sources += [f".ic v({cell.probe_node(net)})={number(state[net] * vdd)}" for net in cell.storage_nodes()]
    probes = " ".join(f"v({cell.probe_node(net)})" for net in cell.storage_nodes())
    what = f"{cell.name} {pin} held at {level}, swept from {SWEEP_LOW:g} to {SWEEP_HIGH:g} of the supply"
    step = SWEEP_STEP_PS * PS
    deck = render("transition.sp", what=what, sources="\n".join(sources), loads="",
                  vectors=f"v({pin}) i(vsweep) {probes}".strip(),
                  tran=f"{number(step)} {number(times['stop'] * PS)} 0 {number(step)}", **context.deck_values())
    name = f"{context.corner.name}/{cell.name}/thevenin/{pin}/held {level}"
    return Job(name, deck), {"pin": pin, "level": level, "state": state, "what": what}


def read_sweep(plot, context, meta):
    """(volts, amps into the pin) on an even grid from the sweep's low to its high end, the
    mean of the upward and downward ramps so that the pin's capacitive current cancels."""
    what = f"{context.corner.name} {meta['what']}"
    times = sweep_times()
    try:
        t = np.asarray(plot.scale, dtype=float)
        v = np.asarray(plot[f"v({meta['pin']})"], dtype=float)
        i = -np.asarray(plot["i(vsweep)"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise AtlasError(f"{what}: the sweep's raw file lacks a vector ({error})") from None
    if not (len(t) == len(v) == len(i)) or len(t) < 10 or not np.all(np.isfinite(np.concatenate([t, v, i]))):
        raise AtlasError(f"{what}: the sweep's vectors are garbled ({len(t)}, {len(v)}, {len(i)} points)")
    if t[-1] < (times["stop"] - 0.1) * PS:
        raise AtlasError(f"{what}: the sweep ended at {t[-1]:.4g} s, before {times['stop'] * PS:.4g} s")
    vdd = context.vdd
    for net in context.cell.storage_nodes():
        probe = context.cell.probe_node(net)
        try:
            end = float(plot[f"v({probe})"][-1])
        except KeyError:
            raise AtlasError(f"{what}: the sweep's raw file lacks v({probe})") from None
        if abs(end - meta["state"][net] * vdd) > 0.1 * vdd:
            raise AtlasError(f"{what}: the stored node {net} moved to {end:.3f} V, so the sweep changed the state")
    grid = np.linspace(SWEEP_LOW * vdd, SWEEP_HIGH * vdd, SWEEP_POINTS)
    branches = []
    for part in ("up", "down"):
        begin, end = times[part]
        window = (t >= (begin + 1.0) * PS) & (t <= (end - 1.0) * PS)
        vv, ii = v[window], i[window]
        order = np.argsort(vv)
        vv, ii = vv[order], ii[order]
        if len(vv) < 10 or vv[0] > grid[0] + 0.02 * vdd or vv[-1] < grid[-1] - 0.02 * vdd:
            raise AtlasError(f"{what}: the {part} ramp does not span the sweep")
        branches.append(np.interp(grid, vv, ii))
    return grid, 0.5 * (branches[0] + branches[1]), output_capacitance(grid, branches[0], branches[1], vdd)


def output_capacitance(grid, up, down, vdd):
    """The pin's own capacitance in farads from the sweep: the upward ramp carries C dV/dt
    more into the pin and the downward ramp as much less, so C is half their difference over
    the ramp's rate, the median over 10% to 90% of the supply."""
    rate = (SWEEP_HIGH - SWEEP_LOW) * vdd / (SWEEP_RAMP_PS * PS)
    inside = (grid >= 0.1 * vdd) & (grid <= 0.9 * vdd)
    return float(np.median((up[inside] - down[inside]) / (2.0 * rate)))


# the segment fit

def check_curve(volts, amps, where):
    """A sweep as two arrays of numbers, the voltages rising; a missing or garbled one is an error."""
    if volts is None or amps is None:
        raise AtlasError(f"{where}: no sweep")
    try:
        v = np.asarray(volts, dtype=float)
        i = np.asarray(amps, dtype=float)
    except (TypeError, ValueError):
        raise AtlasError(f"{where}: the sweep is not a list of numbers") from None
    if v.ndim != 1 or v.shape != i.shape or len(v) < 10:
        raise AtlasError(f"{where}: the sweep has {v.shape} voltages and {i.shape} currents; it needs ten or more "
                         f"of each")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))) or np.any(np.diff(v) <= 0):
        raise AtlasError(f"{where}: the sweep's voltages must rise and every value be a number")
    return v, i


def knot_values(v, i, breaks):
    """Least-squares currents at the ends and the breakpoints of a continuous three-segment line."""
    knots = np.array([v[0], breaks[0], breaks[1], v[-1]])
    basis = np.zeros((len(v), 4))
    for k in range(3):
        a, b = knots[k], knots[k + 1]
        inside = (v >= a) & (v <= b) if k == 2 else (v >= a) & (v < b)
        if b <= a:
            continue
        share = (v[inside] - a) / (b - a)
        basis[inside, k] += 1 - share
        basis[inside, k + 1] += share
    values = np.linalg.lstsq(basis, i, rcond=None)[0]
    return knots, values, basis @ values


def fit_segments(volts, amps, vdd, level, where):
    """Three continuous segments with free breakpoints, from fixed start values.

    Returns {"segments": [{name, from, to, e, r}], "breaks": [V1, V2], "error_share"}: E_O in
    volts, R_O in ohms, each segment's range in volts (the outer ones reach the sweep's ends).
    A worst current error over FIT_SHARE of the curve's range, breakpoints out of order, or a
    segment that does not rise is an error naming where.
    """
    v, i = check_curve(volts, amps, where)
    span = float(i.max() - i.min())
    if span <= 0:
        raise AtlasError(f"{where}: the current does not change over the sweep")
    start = np.array(START_BREAKS[level]) * vdd
    edge = 0.01 * (v[-1] - v[0])

    def residual(breaks):
        return knot_values(v, i, breaks)[2] - i

    found = least_squares(residual, start, bounds=([v[0] + edge] * 2, [v[-1] - edge] * 2), x_scale=vdd,
                          method="trf", diff_step=1e-3, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    breaks = found.x
    if not breaks[0] < breaks[1]:
        raise AtlasError(f"{where}: the fitted breakpoints are out of order ({breaks[0]:.4f} V, {breaks[1]:.4f} V)")
    knots, values, fitted = knot_values(v, i, breaks)
    share = float(np.max(np.abs(fitted - i))) / span
    if share > FIT_SHARE:
        raise AtlasError(f"{where}: three segments miss the curve by {100 * share:.1f}% of its current range, over "
                         f"the {100 * FIT_SHARE:g}% allowed")
    prefix = "LH"[level]
    segments = []
    for k in range(3):
        slope = (values[k + 1] - values[k]) / (knots[k + 1] - knots[k])
        if not slope > 0:
            raise AtlasError(f"{where}: segment {prefix}{k + 1} does not rise (slope {slope:.4g} A/V)")
        r = 1.0 / slope
        e = float(knots[k] - values[k] * r)
        segments.append({"name": f"{prefix}{k + 1}", "from": float(knots[k]), "to": float(knots[k + 1]),
                         "e": e, "r": float(r)})
    return {"segments": segments, "breaks": [float(b) for b in breaks], "error_share": share}


def segment_at(segments, volts):
    """The index of the segment that holds a voltage; the outer segments reach past the sweep."""
    for k, segment in enumerate(segments):
        if volts < segment["to"] or k == len(segments) - 1:
            return k
    return len(segments) - 1


def steady_state(fits, vdd):
    """Liberty's four steady-state resistances in ohms: the segments that hold each rail and
    those beyond it (below_low at -0.1 of the supply, above_high at 1.1)."""
    low, high = fits[0]["segments"], fits[1]["segments"]
    return {"low": low[segment_at(low, 0.0)]["r"], "below_low": low[segment_at(low, -0.1 * vdd)]["r"],
            "high": high[segment_at(high, vdd)]["r"], "above_high": high[segment_at(high, 1.1 * vdd)]["r"]}


def all_pairs():
    """Every (start segment, end segment) pair of indexes an edge may switch."""
    return [(a, b) for a in range(3) for b in range(3)]


def choose_pair(costs):
    """The pair of least cost from {pair: cost}; the first given wins a tie."""
    if not costs:
        raise AtlasError("no segment pair to choose from")
    best = None
    for pair, cost in costs.items():
        if not math.isfinite(cost):
            continue
        if best is None or cost < costs[best]:
            best = pair
    if best is None:
        raise AtlasError("no segment pair fits")
    return best


# the model's own waveform, as the subcircuit computes it

def model_waveform(fits, start_level, pair, ts_ps, te_ps, load_ff, until_ps):
    """(times in ps after the related pin's 50% crossing, volts) of the model into a capacitor.

    The pin rests at the starting level's equilibrium until the edge starts. Each step
    then moves the voltage exactly towards the E_O of its segment with the time constant
    R_O C; during the edge a step is a twentieth of the edge time and a tenth of the
    fastest time constant at most, and after it a quarter of the fastest time constant,
    within 0.01 to 2 ps."""
    start, end = fits[start_level]["segments"], fits[1 - start_level]["segments"]
    a, b = start[pair[0]], end[pair[1]]
    c = load_ff * FF
    volts = equilibrium(start)
    fastest = min(s["r"] for s in start + end) * c / PS
    during = min(max(min(0.1 * fastest, te_ps / 20.0), 0.01), FIT_STEP_PS)
    after = min(max(0.25 * fastest, 0.01), FIT_STEP_PS)
    times, out = [0.0], [volts]
    if ts_ps > 0.0:
        times.append(ts_ps)
        out.append(volts)
    now, stop = ts_ps, max(until_ps, ts_ps + te_ps)
    while now < stop:
        dt = during if now < ts_ps + te_ps else after
        if now < ts_ps + te_ps < now + dt:
            dt = ts_ps + te_ps - now
        middle = now + 0.5 * dt
        if middle >= ts_ps + te_ps:
            segment = end[segment_at(end, volts)]
            e, r = segment["e"], segment["r"]
        else:
            share = (middle - ts_ps) / te_ps
            e, r = a["e"] + (b["e"] - a["e"]) * share, a["r"] + (b["r"] - a["r"]) * share
        volts = e + (volts - e) * math.exp(-dt * PS / (r * c))
        now += dt
        times.append(now)
        out.append(volts)
    return np.array(times), np.array(out)


def equilibrium(segments):
    """The voltage at which the static curve carries no current."""
    for k, segment in enumerate(segments):
        low = -math.inf if k == 0 else segment["from"]
        high = math.inf if k == len(segments) - 1 else segment["to"]
        if low <= segment["e"] < high:
            return segment["e"]
    raise AtlasError("the static curve crosses zero current nowhere")


def edge_figures(t, v, vdd, rising, t_in50=0.0):
    """Delay from t_in50 to the 50% crossing and the 10-90% slew, in the units of t; None where
    the waveform does not make the edge."""
    t50 = crossings(t, v, 0.5 * vdd, rising)
    if len(t50) == 0:
        return None
    last = t50[-1]
    low = crossings(t, v, 0.1 * vdd, rising)
    high = crossings(t, v, 0.9 * vdd, rising)
    first, final = (low[low <= last], high[high >= last]) if rising else (high[high <= last], low[low >= last])
    if len(first) == 0 or len(final) == 0:
        return None
    return {"delay": float(last - t_in50), "slew": float(final[0] - first[-1])}


def fit_edge_times(fits, start_level, pair, vdd, targets, c_out_ff, refine=True):
    """Edge start and edge time in ps at one input transition, fitted to the transistor's
    delay and slew: targets is [(load_ff, {"delay", "slew"})], a load once for each side
    state of the arc, and the model drives each load with its own output capacitance beside
    it. The figure fitted is the worst error over its bound, as the replay judges it: a
    coarse grid of fixed points, then, with refine, Nelder-Mead from the best of them.
    Returns (ts, te, worst error over its bound)."""
    rising = start_level == 0
    delays = [f["delay"] for _, f in targets]
    slews = [f["slew"] for _, f in targets]
    until = {}
    for load, f in targets:
        until[load] = max(until.get(load, 0.0), 2.5 * (f["delay"] + f["slew"]) + 20.0)

    def worst(x):
        ts, te = float(x[0]), float(x[1])
        if ts < 0.0 or te < 0.1:
            return 1e3
        # one model waveform a load serves every side state
        made = {}
        for load, stop in until.items():
            t, v = model_waveform(fits, start_level, pair, ts, te, load + c_out_ff, stop)
            made[load] = edge_figures(t, v, vdd, rising)
            if made[load] is None:
                return 1e3
        out = 0.0
        for load, figures in targets:
            for key in ("delay", "slew"):
                out = max(out, abs(made[load][key] - figures[key]) / bound(figures[key], BOUND_PS))
        return out

    grid = [(ts, te) for ts in np.linspace(0.0, min(delays), GRID_POINTS)
            for te in np.geomspace(1.0, 2.0 * max(slews), GRID_POINTS)]
    start = min(grid, key=worst)
    if not refine:
        return float(start[0]), float(start[1]), float(worst(start))
    found = minimize(worst, np.array(start), method="Nelder-Mead",
                     options={"maxfev": REFINE_RUNS, "xatol": 0.05, "fatol": 1e-3,
                              "initial_simplex": [start, (start[0] + 5.0, start[1]), (start[0], start[1] * 1.3)]})
    best = found.x if found.fun <= worst(start) else np.array(start)
    return float(best[0]), float(best[1]), float(worst(best))


def interpolate_transition(points, tin_ps):
    """Linear in the input transition between fitted points [(tin, value)], held beyond the ends."""
    if not points:
        raise AtlasError("no fitted transition to interpolate")
    xs = [p[0] for p in points]
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise AtlasError(f"fitted transitions {xs} must rise")
    return float(np.interp(tin_ps, xs, [p[1] for p in points]))


# the edges of a cell

def arc_edges(context):
    """(arc, output edge, side-state specs, start level) of every arc edge the cell description lists."""
    found = []
    for arc in context.description.get("arc", []):
        for edge in ("rise", "fall"):
            specs = side_states(arc, edge)
            if specs:
                found.append((arc, edge, specs, 0 if edge == "rise" else 1))
    return found


def edge_sides(context, states, specs, where):
    """[{spec, state, ramp}] of every side state of an arc edge, each matched to a reachable
    state; side states that ramp the related pin differently are an error."""
    sides = []
    for spec in specs:
        levels, _, direction = parse_edge(spec, context.cell, where)
        sides.append({"spec": spec, "state": match_state(states, levels, where), "ramp": direction})
    if len({side["ramp"] for side in sides}) != 1:
        raise AtlasError(f"{where}: its side states ramp the related pin both ways")
    return sides


def edge_name(cell, arc, edge):
    return f"{cell}_{arc['pin']}_{arc['related_pin']}_{edge}"


def plan(context, states):
    """Sweep jobs of every output pin and level, and the states of every arc edge."""
    cell = context.cell
    jobs, metas = [], []
    for pin in cell.output_ports():
        for level, state in held_states(context, states, pin).items():
            job, meta = sweep_job(context, pin, level, state)
            jobs.append(job)
            metas.append(meta)
    edges = []
    for arc, edge, specs, start_level in arc_edges(context):
        sides = edge_sides(context, states, specs, f"{cell.name} {arc['related_pin']}->{arc['pin']} {edge}")
        edges.append({"arc": arc, "edge": edge, "sides": sides, "start_level": start_level,
                      "ramp": sides[0]["ramp"]})
    return jobs, metas, edges


def reduce_static(context, metas, results):
    """{pin: {"levels": {level: fit}, "steady_state": {...}}} from the sweeps."""
    pins = {}
    for meta, plots in zip(metas, results):
        if not plots:
            raise AtlasError(f"{context.corner.name} {meta['what']}: the sweep left no plot")
        volts, amps, farads = read_sweep(plots[0], context, meta)
        where = f"{context.cell.name} pin {meta['pin']} held at {meta['level']} at {context.corner.name}"
        fit = fit_segments(volts, amps, context.vdd, meta["level"], where)
        fit["capacitance_ff"] = farads / FF
        fit["curve"] = {"volts": [round(float(x), 6) for x in volts], "amps": [float(x) for x in amps]}
        pins.setdefault(meta["pin"], {"levels": [None, None]})["levels"][meta["level"]] = fit
    for pin, entry in pins.items():
        if any(fit is None for fit in entry["levels"]):
            raise AtlasError(f"{context.cell.name} pin {pin} at {context.corner.name}: a level has no sweep")
        entry["steady_state"] = steady_state(entry["levels"], context.vdd)
        # one capacitor stands for the pin's own capacitance at both levels
        entry["capacitance_ff"] = float(np.mean([fit["capacitance_ff"] for fit in entry["levels"]]))
    return pins


def transistor_figures(plot, related, pin, vdd, rising, ramp_rising, where):
    """Delay and slew in ps of a transistor run from its input's 50% crossing."""
    t = plot.scale / PS
    t_in = crossings(t, plot[f"v({related})"], 0.5 * vdd, ramp_rising)
    if len(t_in) != 1:
        raise AtlasError(f"{where}: the input crosses half the supply {len(t_in)} times")
    figures = edge_figures(t, plot[f"v({pin})"], vdd, rising, t_in[0])
    if figures is None:
        raise AtlasError(f"{where}: the output makes no clean edge")
    return figures


def edge_targets(context, pins, edge, runs, transitions, loads):
    """The netlist's delay and slew at every fitted transition and load of one arc edge, in
    every side state of its arc.

    runs: {(side, transition, load): plot} of the transistor-level runs."""
    arc, pin = edge["arc"], edge["arc"]["pin"]
    rising = edge["start_level"] == 0
    name = edge_name(context.cell.name, arc, edge["edge"])
    where = f"{name} at {context.corner.name}"
    targets = {}
    for tin in transitions:
        targets[tin] = []
        for side, entry in enumerate(edge["sides"]):
            for load in loads:
                try:
                    plot = runs[(side, tin, load)]
                except KeyError:
                    raise AtlasError(f"{where}: no run with {entry['spec']['state']} at {number(tin)} ps and "
                                     f"{number(load)} fF") from None
                targets[tin].append((load, transistor_figures(
                    plot, arc["related_pin"], pin, context.vdd, rising, edge["ramp"] == "R",
                    f"{where} with {entry['spec']['state']}, {number(tin)} ps, {number(load)} fF")))
    return {"name": name, "pin": pin, "related_pin": arc["related_pin"], "edge": edge["edge"],
            "ramp": edge["ramp"], "start_level": edge["start_level"], "vdd": context.vdd,
            "states": [entry["spec"]["state"] for entry in edge["sides"]],
            "fits": pins[pin]["levels"], "c_out": pins[pin]["capacitance_ff"], "targets": targets}


def _fit_task(task):
    fits, start_level, pair, vdd, targets, c_out, refine = task
    return fit_edge_times(fits, start_level, pair, vdd, targets, c_out, refine)


def run_tasks(tasks, workers):
    if workers and workers > 1 and len(tasks) > 1:
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(_fit_task, tasks, chunksize=4))
    return [_fit_task(task) for task in tasks]


def fit_edges(problems, workers):
    """Every edge's segment pair and its edge start and edge time at each transition.

    Each of the nine pairs is fitted on the grid alone at every transition; the
    REFINED_PAIRS pairs whose worst ratio over the transitions is least are refined by
    Nelder-Mead, and the lesser of them after refinement is kept. The fits run in a pool of
    worker processes, each task one pair at one transition."""
    def tasks_of(pairs_of, refine):
        tasks, keys = [], []
        for number_, problem in enumerate(problems):
            for pair in pairs_of(number_):
                for tin, targets in problem["targets"].items():
                    tasks.append((problem["fits"], problem["start_level"], pair, problem["vdd"], targets,
                                  problem["c_out"], refine))
                    keys.append((number_, pair, tin))
        return tasks, keys

    def worst_over(found, number_, pair):
        return max(found[(number_, pair, tin)][2] for tin in problems[number_]["targets"])

    tasks, keys = tasks_of(lambda number_: all_pairs(), False)
    coarse = dict(zip(keys, run_tasks(tasks, workers)))
    chosen = {number_: sorted(all_pairs(), key=lambda pair: (worst_over(coarse, number_, pair), pair))[:REFINED_PAIRS]
              for number_ in range(len(problems))}
    tasks, keys = tasks_of(lambda number_: chosen[number_], True)
    refined = dict(zip(keys, run_tasks(tasks, workers)))
    edges = []
    for number_, problem in enumerate(problems):
        transitions = list(problem["targets"])
        costs = {pair: worst_over(refined, number_, pair) for pair in chosen[number_]}
        pair = choose_pair(costs)
        start, end = problem["fits"][problem["start_level"]]["segments"], \
            problem["fits"][1 - problem["start_level"]]["segments"]

        def label(p):
            return f"{start[p[0]]['name']}-{end[p[1]]['name']}"
        edges.append({key: problem[key] for key in ("name", "pin", "related_pin", "edge", "ramp", "start_level",
                                                    "states")}
                     | {"pair": [start[pair[0]]["name"], end[pair[1]]["name"]],
                        "points": [{"transition_ps": tin, "edge_start_ps": refined[(number_, pair, tin)][0],
                                    "edge_time_ps": refined[(number_, pair, tin)][1],
                                    "fit_ratio": refined[(number_, pair, tin)][2]} for tin in transitions],
                        "grid_costs": {label(p): worst_over(coarse, number_, p) for p in all_pairs()},
                        "refined_costs": {label(p): c for p, c in costs.items()}})
    return edges


# the model file

def segment_expression(segments, volts):
    """The static current of three segments as nested conditionals on a voltage expression."""
    parts = [f"({volts}-({number(s['e'])}))/{number(s['r'])}" for s in segments]
    return (f"(({volts})<{number(segments[0]['to'])} ? {parts[0]} : "
            f"(({volts})<{number(segments[1]['to'])} ? {parts[1]} : {parts[2]}))")


def transition_expression(points, key):
    """A .param expression in tin (seconds): linear between the fitted transitions, held beyond them."""
    xs = [p["transition_ps"] * PS for p in points]
    ys = [p[key] * PS for p in points]
    text = number(ys[-1])
    for k in range(len(xs) - 2, -1, -1):
        slope = (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k])
        text = f"(tin<{number(xs[k + 1])} ? {number(ys[k])}+(tin-{number(xs[k])})*{number(slope)} : {text})"
    return f"(tin<{number(xs[0])} ? {number(ys[0])} : {text})"


def states_text(states):
    return f"the side state{'s' if len(states) > 1 else ''} {'; '.join(states)}"


def subcircuit(pin, entry, edge):
    """One ngspice subcircuit of an arc edge: behavioural sources, the timer's capacitor and
    the pin's own capacitance."""
    fits = entry["levels"]
    related = edge["related_pin"]
    start_level = edge["start_level"]
    start, end = fits[start_level]["segments"], fits[1 - start_level]["segments"]
    names = {s["name"]: s for s in start + end}
    a, b = names[edge["pair"][0]], names[edge["pair"][1]]
    crossed = (f"v({related},VSS)>0.5*v(VDD,VSS)" if edge["ramp"] == "R" else f"v({related},VSS)<0.5*v(VDD,VSS)")
    first = edge["points"][0]["transition_ps"]
    vo = f"v({pin},VSS)"
    tau = "(v(tmr,VSS)*1e-9)"
    s = f"min(1,max(0,({tau}-ts)/te))"
    lines = [
        f".subckt {edge['name']} {related} {pin} VDD VSS tin={number(first * PS)}",
        f"* {pin} {'rises' if start_level == 0 else 'falls'} after {related} "
        f"{'rises' if edge['ramp'] == 'R' else 'falls'}; segments {edge['pair'][0]} to {edge['pair'][1]}",
        f"* edge {edge['name']}: pin={pin} related={related} output={edge['edge']} ramp={edge['ramp']}",
        f"* fitted and replayed in {states_text(edge['states'])}",
        f".param ts={{{transition_expression(edge['points'], 'edge_start_ps')}}}",
        f".param te={{{transition_expression(edge['points'], 'edge_time_ps')}}}",
        "* timer: one volt a nanosecond since the related pin crossed half the supply",
        f"btimer VSS tmr i=(({crossed}) || (v(tmr,VSS)>{number(TIMER_ON_VOLTS)})) ? {number(TIMER_AMPS)} : 0",
        f"bleak tmr VSS i=1e-12*v(tmr,VSS)",
        f"ctimer tmr VSS {number(TIMER_FARADS)}",
        "* current into the pin: the start level's curve, the moving segment, the end level's curve",
        f"bout {pin} VSS i=((v(tmr,VSS)<{number(TIMER_ON_VOLTS)}) || ({tau}<ts)) ? "
        f"{segment_expression(start, vo)} : (({tau}>ts+te) ? {segment_expression(end, vo)} : "
        f"({vo}-({number(a['e'])}+({number(b['e'] - a['e'])})*{s}))/({number(a['r'])}+({number(b['r'] - a['r'])})*{s}))",
        "* the pin's own capacitance, from the sweep",
        f"cpin {pin} VSS {number(entry['capacitance_ff'] * FF)}",
        f".ends {edge['name']}",
    ]
    return "\n".join(lines)


def model_text(generator, corner, cell, pin, entry, edges, vdd):
    """The model file of one output pin: every arc edge that passed its replay."""
    header = [f"* {generator}",
              f"* Piecewise Thevenin driver of {cell} pin {pin} at {corner.name} ({vdd:g} V, {corner.temp:g} C),",
              "* after Section 2.3.3 of \"Signal Integrity and Radiated Emission of High-Speed Digital Systems\".",
              "* Ports (related pin, pin, VDD, VSS); parameter tin: the related pin's 10-90% transition in seconds.",
              "* Behavioural sources, a 1 fF capacitor that integrates the timer and the pin's own capacitance;",
              "* no transistor and no model card.",
              "* Segments (E_O in V, R_O in ohm, range in V):"]
    for level in (0, 1):
        for s in entry["levels"][level]["segments"]:
            header.append(f"*   {s['name']}: E_O {s['e']:.6g}, R_O {s['r']:.6g}, from {s['from']:.4g} to {s['to']:.4g}")
    header.append(f"* The pin's own capacitance: {entry['capacitance_ff']:.4g} fF.")
    body = [subcircuit(pin, entry, edge) for edge in edges]
    return "\n".join(header) + "\n\n" + "\n\n".join(body) + "\n"


# the replay: the model against the transistor netlist at points the fit never saw

EDGE_LINE = re.compile(r"^\* edge ([\w]+): pin=(\w+) related=(\w+) output=(rise|fall) ramp=([RF])$", re.MULTILINE)


def model_edges(text, where):
    """(subcircuit, pin, related pin, output edge, ramp) of every edge a model file holds."""
    found = EDGE_LINE.findall(text)
    subcircuits = re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE)
    if sorted(e[0] for e in found) != sorted(subcircuits):
        raise AtlasError(f"{where}: its subcircuits {subcircuits} and edge lines {[e[0] for e in found]} differ")
    return [{"name": n, "pin": p, "related_pin": r, "edge": e, "ramp": d} for n, p, r, e, d in found]


def described_arc(context, edge):
    """The arc of the cell description an edge of a model file belongs to, and its side-state specs."""
    for arc, output, specs, _ in arc_edges(context):
        if (arc["pin"], arc["related_pin"], output) == (edge["pin"], edge["related_pin"], edge["edge"]):
            return arc, specs
    raise AtlasError(f"{context.cell.name}: no described arc {edge['related_pin']}->{edge['pin']} {edge['edge']} "
                     f"for model edge {edge['name']}")


def replay_loads(points):
    """(label, load lines of the pin, probed node, total capacitance in fF) of each replayed load."""
    loads = [(f"{number(c)}fF", f"cload PIN 0 {number(c * FF)}", "PIN", c) for c in points["replay_load_ff"]]
    rc = points["replay_rc"]
    loads.append((f"{number(rc['ohm'])}ohm-{number(rc['ff'])}fF",
                  f"rwire PIN far {number(rc['ohm'])}\ncload far 0 {number(rc['ff'] * FF)}", "far", rc["ff"]))
    return loads


def model_job(context, model_path, edge, slew_ps, load, stop_ps, step_ps, tag):
    """The model subcircuit driving one load from the same input ramp as the transistor run."""
    vdd = context.vdd
    related, pin = edge["related_pin"], edge["pin"]
    level = 0.0 if edge["ramp"] == "R" else vdd
    ramp_ps = slew_ps / 0.8
    source = (f"v{related} {related} 0 "
              f"{pwl([(0, level), (QUIET_PS * PS, level), ((QUIET_PS + ramp_ps) * PS, vdd - level)])}")
    label, lines, probe, _ = load
    what = f"{edge['name']} model, input {number(slew_ps)} ps, load {label}"
    deck = render("thevenin_model.sp", what=what, models=str(model_path), sources=source,
                  instance=f"xdut {related} {pin} VDD VSS {edge['name']} tin={number(slew_ps * PS)}",
                  loads=lines.replace("PIN", pin), vectors=f"v({related}) v({probe.replace('PIN', pin)})",
                  tran=f"{number(step_ps * PS)} {number(stop_ps * PS)} 0 {number(step_ps * PS)}",
                  corner=context.corner.name, cell=context.cell.name, temp=f"{context.corner.temp:g}",
                  vdd=f"{vdd:g}")
    name = f"{context.corner.name}/{context.cell.name}/{tag}/{edge['name']}/model/{number(slew_ps)}ps-{label}"
    return Job(name, deck)


def transistor_job(context, state, arc, spec, edge, slew_ps, load, start, tag, side=0):
    """The transistor netlist in one side state driving one load, from the same start and input
    ramp as the timing runs."""
    label, lines, probe, total = load
    job, meta = transition_job(context, state, arc, edge["edge"], slew_ps, total, spec, side, start)
    plain = f"cload {arc['pin']} 0 {number(total * FF)}"
    if plain not in job.deck:
        raise AtlasError(f"{edge['name']}: the transition deck has no load line '{plain}'")
    deck = job.deck.replace(plain, lines.replace("PIN", arc["pin"]))
    deck = deck.replace(f".save v({arc['related_pin']}) v({arc['pin']})",
                        f".save v({arc['related_pin']}) v({probe.replace('PIN', arc['pin'])})")
    name = (f"{context.corner.name}/{context.cell.name}/{tag}/{edge['name']}/netlist{f'-{side}' if side else ''}/"
            f"{number(slew_ps)}ps-{label}")
    return Job(name, deck), meta


def level_jobs(context, model_path, pin, level, state, edge, load_kohm, tag):
    """The held level under a resistor to the opposite rail, from the netlist and from the model.

    The model holds the level before an edge that starts there, with its related pin still;
    an edge that ends there has its related pin stepped at the start and is read after it,
    at the end of a run long enough for any edge start and edge time of the fit."""
    cell, vdd = context.cell, context.vdd
    rail = "0" if level == 1 else "VDD"
    load = f"rdc {pin} {rail} {number(load_kohm * 1e3)}"
    starts_there = (edge["edge"] == "rise") == (level == 0)
    stop = (300.0 if starts_there else LEVEL_AFTER_EDGE_PS) * slowness(vdd)
    tran = f"{number(STEP_LEVEL_PS * PS)} {number(stop * PS)} 0 {number(STEP_LEVEL_PS * PS)}"
    sources = [f"v{p} {p} 0 {number(state[p] * vdd)}" for p in cell.inputs]
    sources += [f".ic v({cell.probe_node(net)})={number(state[net] * vdd)}" for net in cell.storage_nodes()]
    what = f"{cell.name} {pin} held at {level} under {number(load_kohm)} kohm to the other rail"
    netlist_deck = render("transition.sp", what=what, sources="\n".join(sources), loads=load,
                          vectors=f"v({pin})", tran=tran, **context.deck_values())
    related = edge["related_pin"]
    held = 0.0 if edge["ramp"] == "R" else vdd
    if starts_there:
        source = f"v{related} {related} 0 {number(held)}"
    else:
        source = f"v{related} {related} 0 {pwl([(0, held), (QUIET_PS * PS, held), (2 * QUIET_PS * PS, vdd - held)])}"
    model_deck = render("thevenin_model.sp", what=f"{edge['name']} model, {what}", models=str(model_path),
                        sources=source,
                        instance=f"xdut {related} {pin} VDD VSS {edge['name']}", loads=load, vectors=f"v({pin})",
                        tran=tran, corner=context.corner.name, cell=cell.name, temp=f"{context.corner.temp:g}",
                        vdd=f"{vdd:g}")
    base = f"{context.corner.name}/{cell.name}/{tag}/{pin}-held-{level}"
    return Job(f"{base}/netlist", netlist_deck), Job(f"{base}/model", model_deck), stop


def final_level(plot, pin, stop_ps, what):
    if plot.scale[-1] < (stop_ps - 0.1) * PS:
        raise AtlasError(f"{what}: the run ended at {plot.scale[-1]:.4g} s, before {stop_ps * PS:.4g} s")
    return float(plot[f"v({pin})"][-1])


def held_label(cell, state):
    return " ".join(f"{pin}={state[pin]}" for pin in cell.inputs)


def edge_rows(name, what, netlist, model):
    """Delay and slew rows of one replayed point: the model's figures against the netlist's in
    each side state. netlist is [(state label, figures)], a figure set None where the output
    made no clean edge, which is an error for the netlist and an infinite ratio for the model."""
    rows = []
    for state, reference in netlist:
        if reference is None:
            raise AtlasError(f"{what} with {state}: the netlist's output makes no clean edge")
        for key in ("delay", "slew"):
            limit = bound(reference[key], BOUND_PS)
            value = model[key] if model is not None else math.inf
            rows.append({"edge": name, "state": state, "what": what, "figure": key, "model": value,
                         "netlist": reference[key], "bound": limit, "ratio": abs(value - reference[key]) / limit})
    return rows


def worst_rows(rows):
    """{edge or level: its row of greatest ratio}; the first given wins a tie."""
    worst = {}
    for row in rows:
        if math.isnan(row["ratio"]):
            raise AtlasError(f"{row['edge']} {row['what']}: the replay's ratio is not a number")
        if row["edge"] not in worst or row["ratio"] > worst[row["edge"]]["ratio"]:
            worst[row["edge"]] = row
    return worst


def replayed_figures(plot, related, probe, vdd, rising, ramp_rising, stop_ps, what):
    """Delay and slew in ps of a replay run, None where the output makes no clean edge."""
    if plot.scale[-1] < (stop_ps - 0.1) * PS:
        raise AtlasError(f"{what}: a run ended before {stop_ps * PS:.4g} s")
    t = plot.scale / PS
    t_in = crossings(t, plot[f"v({related})"], 0.5 * vdd, ramp_rising)
    return edge_figures(t, plot[f"v({probe})"], vdd, rising, t_in[0]) if len(t_in) == 1 else None


def replay_cell(context, states, mapping, runner, model_paths, points, tag="replay"):
    """Every edge of the given model files against the netlist in every side state of its arc,
    and each held level.

    model_paths: {pin: path}. Returns rows {edge, state, what, figure, model, netlist, bound,
    ratio} and per edge (and per pin level, named PIN-held-LEVEL) the worst ratio."""
    from margin_atlas import clocked

    cell = context.cell
    plans = []
    for pin, path in sorted(model_paths.items()):
        try:
            text = Path(path).read_text()
        except OSError:
            raise AtlasError(f"the model file {path} is missing") from None
        for edge in model_edges(text, str(path)):
            if edge["pin"] != pin:
                raise AtlasError(f"{path}: edge {edge['name']} drives {edge['pin']}, not {pin}")
            arc, specs = described_arc(context, edge)
            plans.append((pin, path, edge, arc, edge_sides(context, states, specs, edge["name"])))
    if not plans:
        raise AtlasError(f"{cell.name} at {context.corner.name}: the model files hold no edge to replay")
    starts = iter(clocked.saved_starts([(context, mapping, side["state"]) for plan in plans for side in plan[4]],
                                       runner))
    jobs, work = [], []
    for pin, path, edge, arc, sides in plans:
        side_starts = [next(starts) for _ in sides]
        for slew in points["replay_transition_ps"]:
            for load in replay_loads(points):
                netlist = []
                for side, (entry, start) in enumerate(zip(sides, side_starts)):
                    job, meta = transistor_job(context, entry["state"], arc, entry["spec"], edge, slew, load, start,
                                               tag, side)
                    netlist.append((entry["spec"]["state"], len(jobs)))
                    jobs.append(job)
                jobs.append(model_job(context, path, edge, slew, load, meta["stop_ps"],
                                      max_step_ps(context.vdd, slew, load[3]), tag))
                work.append(("edge", (edge, slew, load, meta["stop_ps"], netlist), len(jobs) - 1))
    for pin, path in sorted(model_paths.items()):
        edges = [p[2] for p in plans if p[0] == pin]
        for level, state in held_states(context, states, pin).items():
            # an edge that starts at the level first, else one that ends there
            starting = sorted(edges, key=lambda e: (e["edge"] == "rise") != (level == 0))
            netlist_job, model, stop = level_jobs(context, path, pin, level, state, starting[0],
                                                  points["dc_load_kohm"], tag)
            work.append(("level", (pin, level, stop, held_label(cell, state)), len(jobs) + 1))
            jobs += [netlist_job, model]
    outputs = runner.run(jobs, f"Thevenin replay of {cell.name}")
    rows = []
    for kind, info, model_at in work:
        if kind == "edge":
            edge, slew, load, stop, netlist = info
            rising = edge["edge"] == "rise"
            probe = load[2].replace("PIN", edge["pin"])
            what = f"{number(slew)} ps, {load[0]}"
            where = f"{edge['name']} at {context.corner.name}, {what}"

            def figures(at, label):
                return replayed_figures(outputs[at][0], edge["related_pin"], probe, context.vdd, rising,
                                        edge["ramp"] == "R", stop, f"{where}, {label}")
            rows += edge_rows(edge["name"], what, [(state, figures(at, state)) for state, at in netlist],
                              figures(model_at, "model"))
        else:
            pin, level, stop, state = info
            what = f"{cell.name} {pin} held at {level} at {context.corner.name}"
            reference = final_level(outputs[model_at - 1][0], pin, stop, what)
            value = final_level(outputs[model_at][0], pin, stop, what + ", model")
            rows.append({"edge": f"{pin}-held-{level}", "state": state,
                         "what": f"{number(points['dc_load_kohm'])} kohm to the other rail", "figure": "level",
                         "model": value, "netlist": reference, "bound": BOUND_VOLTS,
                         "ratio": abs(value - reference) / BOUND_VOLTS})
    return rows, {name: row["ratio"] for name, row in worst_rows(rows).items()}


def miss_reason(row, day):
    """The reason of a pending row: the worst ratio, the side state and point that set it."""
    return (f"replay worst error {row['ratio']:.3f} times its bound with {row['state']}, {row['what']}, "
            f"{row['figure']}, in the run of {day}")


# misses on the pending list, the model files of a corner, and the report

MISS_PREFIX = "miss:thevenin:"
MISS_ROW = re.compile(r"^miss:thevenin:(\w+)/(\w+)/([\w-]+)\s+(\S.*)$")


def read_misses(root):
    """{(corner, cell, edge or PIN-held-LEVEL): reason} from the pending list."""
    return misses.read_rows(root, MISS_PREFIX, MISS_ROW, f"'{MISS_PREFIX}CORNER/CELL/EDGE  reason'",
                            "a Thevenin miss")


def model_path(corner_name, cell, pin, sample=False):
    return Path("models") / "thevenin" / ("sample" if sample else "") / corner_name / f"{cell}_{pin}.sp"


def model_files(corner, tables, generator, left_out=(), sample=False):
    """[(path, text)] of every output pin that keeps an edge, without the listed misses."""
    found = []
    for table in tables:
        cell = table["cell"]
        entry = table.get("thevenin")
        if entry is None:
            raise AtlasError(f"{cell} at {corner.name}: no Thevenin results to write")
        for pin, fits in sorted(entry["pins"].items()):
            edges = [e for e in entry["edges"] if e["pin"] == pin and (corner.name, cell, e["name"]) not in left_out]
            if edges:
                found.append((model_path(corner.name, cell, pin, sample),
                              model_text(generator, corner, cell, pin, fits, edges, corner.vdd)))
    return found


def kept_steady_states(corner, tables, left_out):
    """The result tables without the steady-state resistances of the held levels that missed
    their replay: low and below_low for level 0, high and above_high for level 1."""
    kept = []
    for table in tables:
        entry = table.get("thevenin")
        if entry is None:
            kept.append(table)
            continue
        pins = {}
        for pin, fits in entry["pins"].items():
            dropped = {key for level, keys in ((0, ("low", "below_low")), (1, ("high", "above_high")))
                       if (corner.name, table["cell"], f"{pin}-held-{level}") in left_out for key in keys}
            steady = {k: v for k, v in fits["steady_state"].items() if k not in dropped}
            pins[pin] = dict(fits, steady_state=steady)
        kept.append(dict(table, thevenin=dict(entry, pins=pins)))
    return kept


def replay_corner(project, kit, build, corner, runner, sample=False):
    """The replay of every cell's model files of a corner in build/; {cell: (rows, worst)}."""
    from margin_atlas import flow, margins

    contexts = flow.prepare(project, kit, [corner], project.cells, build)
    jobs = [margins.state_jobs(c) for c in contexts]
    settled = runner.run([j for batch in jobs for j in batch], "reachable states")
    found, at = {}, 0
    for c, batch in zip(contexts, jobs):
        states = margins.read_states(c, settled[at:at + len(batch)])
        mapping = margins.state_map(c, settled[at:at + len(batch)])
        at += len(batch)
        paths = {pin: (Path(build) / model_path(corner.name, c.cell.name, pin, sample)).resolve()
                 for pin in c.cell.output_ports()}
        found[c.cell.name] = replay_cell(c, states, mapping, runner, paths, project.thevenin)
    return found


def report_text(generator, corner, tables, replay=None, left_out=()):
    """reports/CORNER/thevenin.md: segments, edges, and the replay's errors."""
    lines = [f"<!-- {generator} -->", "", f"# Piecewise Thevenin drivers at {corner.name}", "",
             "After Section 2.3.3 of \"Signal Integrity and Radiated Emission of High-Speed Digital Systems\". "
             "Currents are into the pin; E_O in V, R_O in ohm. Edge start is the delay from the related pin's 50% "
             "crossing to the moment E_O and R_O begin to move, edge time the time they take to move; both in ps "
             "at the fitted input transitions, linear between them and held beyond. The fit ratio is the worst "
             "error of delay or slew at the fitted loads in every side state of the arc over its bound (5% or "
             "2 ps).", ""]
    for table in tables:
        cell = table["cell"]
        entry = table["thevenin"]
        for pin, fits in sorted(entry["pins"].items()):
            lines += [f"## {cell} pin {pin}", "",
                      f"Own capacitance {fits['capacitance_ff']:.3f} fF. Steady-state resistances (kohm): " +
                      (", ".join(f"{k} {v / 1e3:.4g}" for k, v in sorted(fits["steady_state"].items())) or
                       "none written, both held levels missed their replay") + ".", "",
                      "| level | segment | from V | to V | E_O V | R_O ohm |", "|---|---|---|---|---|---|"]
            for level, fit in enumerate(fits["levels"]):
                for s in fit["segments"]:
                    lines.append(f"| {level} | {s['name']} | {s['from']:.4f} | {s['to']:.4f} | {s['e']:.5g} | "
                                 f"{s['r']:.5g} |")
            lines.append("")
            lines += [f"Worst fit error of the segments: " + ", ".join(
                f"level {level} {100 * fit['error_share']:.2f}% of the current range"
                for level, fit in enumerate(fits["levels"])) + ".", ""]
        for edge in entry["edges"]:
            status = " (left out: its replay missed)" if (corner.name, cell, edge["name"]) in left_out else ""
            lines += [f"### {edge['name']}{status}", "",
                      f"Fitted and replayed in {states_text(edge['states'])}.", "",
                      f"Segments {edge['pair'][0]} to {edge['pair'][1]}: of the nine pairs fitted on the grid, the "
                      f"{REFINED_PAIRS} with the least worst fit ratio over the fitted transitions were refined, and "
                      f"this one refined to the lesser.", "",
                      "| input transition ps | edge start ps | edge time ps | fit ratio |", "|---|---|---|---|"]
            lines += [f"| {number(p['transition_ps'])} | {p['edge_start_ps']:.3f} | {p['edge_time_ps']:.3f} | "
                      f"{p['fit_ratio']:.3f} |" for p in edge["points"]]
            lines.append("")
    if replay is None:
        lines += ["## Replay", "", "Not run for this file.", ""]
        return "\n".join(lines)
    lines += ["## Replay", "",
              "The model and the netlist from the same start and input ramp, at transitions and loads the fit never "
              "saw, the netlist in every side state of the arc and the model, which has no state, once; delay and "
              "slew bound 5% or 2 ps, levels under a resistor to the other rail 10 mV. A ratio over 1 is a miss: "
              "the edge, or the pin's steady-state resistances for a level, are left out and listed.", "",
              "| cell | edge or level | side state | point | figure | model | netlist | bound | ratio |",
              "|---|---|---|---|---|---|---|---|---|"]
    for cell, (rows, _) in sorted(replay.items()):
        for row in rows:
            unit = "V" if row["figure"] == "level" else "ps"
            lines.append(f"| {cell} | {row['edge']} | {row['state']} | {row['what']} | {row['figure']} | "
                         f"{row['model']:.4f} {unit} | {row['netlist']:.4f} {unit} | {row['bound']:.4f} | "
                         f"{row['ratio']:.3f} |")
    lines.append("")
    ratios = [w for _, (_, found) in replay.items() for w in found.values()]
    if not ratios:
        raise AtlasError(f"the replay at {corner.name} judged no edge and no level")
    lines += [f"Worst replay ratio at {corner.name}: {max(ratios):.3f}.", ""]
    return "\n".join(lines)


# the second simulation of the steady-state resistances

SMALL_SIGNAL_VOLTS = 0.005
# the share by which a written steady-state resistance may differ from the small-signal one
SMALL_SIGNAL_SHARE = 0.15


def small_signal_jobs(context, pin, level, state, tag):
    """Two runs with a source on the pin a few mV either side of the held level."""
    cell, vdd = context.cell, context.vdd
    stop = 200.0 * slowness(vdd)
    tran = f"{number(STEP_LEVEL_PS * PS)} {number(stop * PS)} 0 {number(STEP_LEVEL_PS * PS)}"
    jobs = []
    for sign in (-1, 1):
        volts = level * vdd + sign * SMALL_SIGNAL_VOLTS
        sources = [f"v{p} {p} 0 {number(state[p] * vdd)}" for p in cell.inputs]
        sources.append(f"vpin {pin} 0 {number(volts)}")
        sources += [f".ic v({cell.probe_node(net)})={number(state[net] * vdd)}" for net in cell.storage_nodes()]
        what = f"{cell.name} {pin} held at {level}, forced to {volts:.4f} V"
        deck = render("transition.sp", what=what, sources="\n".join(sources), loads="", vectors="i(vpin)",
                      tran=tran, **context.deck_values())
        jobs.append(Job(f"{context.corner.name}/{cell.name}/{tag}/{pin}-held-{level}/{volts:.4f}V", deck))
    return jobs, stop


def small_signal_resistance(plots, stop_ps, where):
    """Ohms between the two forced points: their voltage step over the step of the current into the pin."""
    currents = []
    for plot in plots:
        if plot.scale[-1] < (stop_ps - 0.1) * PS:
            raise AtlasError(f"{where}: a run ended before {stop_ps * PS:.4g} s")
        currents.append(-float(plot["i(vpin)"][-1]))
    step = currents[1] - currents[0]
    if not step > 0:
        raise AtlasError(f"{where}: the current into the pin does not rise with its voltage ({currents})")
    return 2 * SMALL_SIGNAL_VOLTS / step


def steady_state_rows(written, measured, where):
    """Rows comparing Liberty's steady_state_resistance_high and _low (kohm) with the
    small-signal resistances (ohm) of the same levels. A value must lie within
    SMALL_SIGNAL_SHARE of its own level's and nearer to it than to the other level's."""
    rows = []
    for key, other in (("high", "low"), ("low", "high")):
        if key not in measured or other not in measured:
            raise AtlasError(f"{where}: no small-signal resistance of the {key} or {other} level")
        if key not in written:
            continue
        value = written[key] * 1e3
        share = abs(value / measured[key] - 1.0)
        ratio = share / SMALL_SIGNAL_SHARE
        if abs(value - measured[other]) < abs(value - measured[key]):
            ratio = max(ratio, math.inf)
        rows.append({"edge": f"steady_state_resistance_{key}", "what": "two points 5 mV either side of the level",
                     "figure": "resistance", "model": value, "netlist": measured[key],
                     "bound": SMALL_SIGNAL_SHARE * measured[key], "ratio": ratio})
    if not rows:
        raise AtlasError(f"{where}: no steady_state_resistance_high or _low to compare")
    return rows


STEADY_LINE = re.compile(r"\bsteady_state_resistance_(high|low|above_high|below_low)\s*:\s*([-0-9.eE+]+)\s*;")


def liberty_steady_states(text, cell, pin, where):
    """{key: kohm} of the timing groups of a cell's output pin in Liberty text, which must all agree;
    None where they give none."""
    from margin_atlas.verify import cell_body, groups

    pins = [body for name, body in groups(cell_body(text, cell, where), "pin") if name == pin]
    if len(pins) != 1:
        raise AtlasError(f"{where}: cell {cell} has {len(pins)} pins named {pin}")
    timings = groups(pins[0], "timing")
    if not timings:
        raise AtlasError(f"{where}: {cell} pin {pin} has no timing group")
    found = [dict((k, float(v)) for k, v in STEADY_LINE.findall(body)) for _, body in timings]
    if any(f != found[0] for f in found):
        raise AtlasError(f"{where}: the timing groups of {cell} pin {pin} give different steady-state resistances")
    return found[0] or None


# the replay bench

def bench(cell, build="build", root=".", liberty_dir="liberty", library="margin_atlas_rvt", workers=None):
    """The CI bench: the committed model files of a cell at signoff's corner, and the fresh
    sample's where the cell is a sample cell, replayed whole against signoff's netlist; and
    the committed Liberty's steady-state resistances against a second simulation."""
    from margin_atlas import config, margins, netlist
    from margin_atlas.jobs import Runner
    from margin_atlas.proof_constraints import BenchContext
    from margin_atlas.verify import cell_text, environment, find_osdi

    env = environment()
    project = config.load_project()
    corner = project.corner(env["SIGNOFF_CORNER"])
    if abs(corner.vdd - float(env["SIGNOFF_VDD"])) > 1e-6:
        raise AtlasError(f"signoff's supply {env['SIGNOFF_VDD']} V differs from {corner.name}")
    description = project.cell(cell)
    folder = (Path(env["SIGNOFF_DIR"]) / "thevenin").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = cell_text(env["SIGNOFF_NETLIST"], cell)
    flat = folder / f"{cell}.sp"
    flat.write_text(netlist.flatten(text, cell))
    context = BenchContext(netlist.Cell(cell, text), corner, description, env["SIGNOFF_HEADER"], flat)
    limit = project.ci_runs("thevenin_replay", cell, corner.name)
    runner = Runner(folder / "work", find_osdi(), workers=workers)
    settled = runner.run(margins.state_jobs(context), "reachable states")
    states, mapping = margins.read_states(context, settled), margins.state_map(context, settled)

    listed = {key[2]: reason for key, reason in read_misses(project.root).items() if key[:2] == (corner.name, cell)}
    sources = ["committed"]
    if corner.name == project.sample["corner"] and cell in project.sample["cells"]:
        sources.append("build")
    worst_of = {}
    for source in sources:
        paths = {}
        for pin in context.cell.output_ports():
            path = (Path(build) / model_path(corner.name, cell, pin, True) if source == "build" else
                    Path(root) / model_path(corner.name, cell, pin))
            described = [edge_name(cell, arc, edge) for arc, edge, _, _ in arc_edges(context) if arc["pin"] == pin]
            if not path.is_file():
                unlisted = [name for name in described if name not in listed]
                if unlisted:
                    raise AtlasError(f"{path} is missing, and {', '.join(unlisted)} stand on no pending row")
                continue
            held = [e["name"] for e in model_edges(path.read_text(), str(path))]
            wrongly = [name for name in held if name in listed]
            if wrongly:
                raise AtlasError(f"{path}: {', '.join(wrongly)} are listed as misses but stand in the model file")
            absent = [name for name in described if name not in held and name not in listed]
            if absent:
                raise AtlasError(f"{path}: {', '.join(absent)} are neither in the model file nor listed as misses")
            paths[pin] = path.resolve()
        if not paths:
            continue
        rows, _ = replay_cell(context, states, mapping, runner, paths, project.thevenin, tag=f"replay-{source}")
        for row in rows:
            judged = "listed miss, not judged" if row["edge"] in listed else f"ratio {row['ratio']:.3f}"
            print(f"{source} {row['edge']} with {row['state']}, {row['what']} {row['figure']}: model "
                  f"{row['model']:.4f}, netlist {row['netlist']:.4f}, {judged}", file=sys.stderr)
        for name, row in worst_rows(rows).items():
            if name not in listed:
                worst_of[f"{source} {name}"] = row["ratio"]
                print(f"{source} {name}: worst ratio {row['ratio']:.3f} with {row['state']}, {row['what']}, "
                      f"{row['figure']}", file=sys.stderr)

    # the second simulation of the committed Liberty's steady-state resistances, first output pin
    pin = context.cell.output_ports()[0]
    lib_path = Path(liberty_dir) / f"{library}_{corner.name}.lib"
    try:
        lib_text = re.sub(r"/\*.*?\*/", "", lib_path.read_text(), flags=re.DOTALL)
    except OSError:
        raise AtlasError(f"the committed Liberty {lib_path} is missing") from None
    written = liberty_steady_states(lib_text, cell, pin, str(lib_path)) or {}
    expected = {key for level, keys in ((0, ("low", "below_low")), (1, ("high", "above_high")))
                if f"{pin}-held-{level}" not in listed for key in keys}
    if set(written) != expected:
        raise AtlasError(f"{lib_path}: {cell} pin {pin} gives steady-state resistances {sorted(written)}, where the "
                         f"levels not listed as misses give {sorted(expected)}")
    if written:
        measured = {}
        for level, state in held_states(context, states, pin).items():
            jobs, stop = small_signal_jobs(context, pin, level, state, "small-signal")
            plots = [p[0] for p in runner.run(jobs, f"small-signal {pin} at {level}")]
            measured["low" if level == 0 else "high"] = small_signal_resistance(plots, stop, f"{cell} {pin} {level}")
        for row in steady_state_rows(written, measured, f"{lib_path} {cell} pin {pin}"):
            print(f"liberty {row['edge']}: {row['model']:.1f} ohm, small-signal {row['netlist']:.1f} ohm, ratio "
                  f"{row['ratio']:.3f}", file=sys.stderr)
            worst_of[f"liberty {row['edge']}"] = row["ratio"]
    runs = runner.summary.runs
    print(f"judged = {len(worst_of)}")
    print(f"listed = {len(listed)}")
    print(f"runs = {runs}")
    print(f"runs_over = {max(0, runs - limit)}")
    print(f"core_seconds = {runner.summary.ngspice_cpu:.1f}")
    if not worst_of:
        raise AtlasError(f"{cell} at {corner.name}: nothing to replay")
    name, ratio = max(worst_of.items(), key=lambda item: item[1])
    print(f"worst = {name.replace(' ', ':')}", file=sys.stderr)
    print(f"error_ratio = {min(ratio, 1e6):.4f}")
