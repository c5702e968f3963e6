"""Setup, hold, recovery, removal and minimum pulse width by searches on an edge offset.

A constraint point is a short sequence: the cell starts in a reachable state, each listed
edge has its 50% point at 0, t or -t, and the output must do what the entry expects. An
output edge passes when it ends at its new level no later than 10% past its delay at a
far offset; a held level passes when the output never crosses half the supply. The
searched time is the least t that passes, to 0.5 ps, found in rounds that run every open
search at once. Points of a table start from a finished neighbour. Inside a bracket the next
trial is a safeguarded secant step on the output delay's distance from the failure point
(secant_offset), and it falls back to halving where the delay is not measured or the step
would leave the bracket; it never takes more runs than bisection on the same bracket.

Each point is searched from two start histories (doc/method.rst, Start histories): the
state a clock sequence leaves (clocked.py, "clocked") and an operating point with only the
storage nodes forced ("dc"). The second search starts at the first one's value, and the
table keeps the greater value of the two.
"""

import dataclasses
import itertools
import math
import re

import numpy as np

from margin_atlas import AtlasError
from margin_atlas.decks import number, pwl, render
from margin_atlas.jobs import Job
from margin_atlas.timing import FF, PS, QUIET_PS, crossings, match_state, parse_levels, slowness

RESOLUTION_PS = 0.5
PUSH_SHARE = 0.10
# a delay that a secant step reads: at least this share past the far one, a fifth of the push,
# so that the distance is not the difference of two nearly equal delays
MEASURED_SHARE = 0.02
# the bound of a constraint value: 5% of it or 2 ps, whichever is larger
BOUND_SHARE = 0.05
BOUND_PS = 2.0
STARTS = ("clocked", "dc")
LEVEL_SHARE = 0.10
# steps down past a first bracket that passes at both ends, each twice the one before
WIDENINGS = 10
EDGE = re.compile(r"^(\w+)=([RF])@(0|t|-t)$")
EXPECT_EDGE = re.compile(r"^(\w+)=([RF]) after (\w+)=([RF])$")
EXPECT_LEVEL = re.compile(r"^(\w+)=([01])$")


@dataclasses.dataclass(frozen=True)
class Sequence:
    levels: dict
    edges: tuple
    output: str
    target: int
    after: tuple

    @property
    def holds_level(self):
        return self.after is None


def parse_sequence(spec, cell, where):
    """The state, edges and expectation of one constraint sequence."""
    if not isinstance(spec, dict) or set(spec) != {"state", "edges", "expect"}:
        raise AtlasError(f"{where}: a constraint sequence needs exactly 'state', 'edges' and 'expect'")
    levels = parse_levels(spec["state"], cell.inputs + cell.output_ports(), where)
    missing = [p for p in cell.inputs if p not in levels]
    if missing:
        raise AtlasError(f"{where}: the state leaves {', '.join(missing)} unset")

    edges, level = [], {p: levels[p] for p in cell.inputs}
    for item in spec["edges"].split():
        match = EDGE.match(item)
        if not match or match.group(1) not in cell.inputs:
            raise AtlasError(f"{where}: edge '{item}' must be PIN=R@T or PIN=F@T on an input, T one of 0, t, -t")
        pin, direction, at = match.groups()
        if level[pin] != (0 if direction == "R" else 1):
            raise AtlasError(f"{where}: edge {item} starts from the level it ends at")
        level[pin] = 1 - level[pin]
        edges.append((pin, direction, {"0": 0, "t": 1, "-t": -1}[at]))
    if not any(sign for _, _, sign in edges):
        raise AtlasError(f"{where}: no edge moves with t")

    text = spec["expect"]
    outputs = cell.output_ports()
    edge_match, level_match = EXPECT_EDGE.match(text), EXPECT_LEVEL.match(text)
    if edge_match:
        output, direction, pin, ref = edge_match.groups()
        if output not in outputs:
            raise AtlasError(f"{where}: '{output}' is not an output")
        if not any(p == pin and d == ref for p, d, _ in edges):
            raise AtlasError(f"{where}: expect names {pin}={ref}, which is not among the edges")
        target, after = (1 if direction == "R" else 0), (pin, ref)
        if output in levels and levels[output] == target:
            raise AtlasError(f"{where}: {output} starts at the level it is expected to reach")
    elif level_match:
        output, value = level_match.groups()
        if output not in outputs:
            raise AtlasError(f"{where}: '{output}' is not an output")
        target, after = int(value), None
    else:
        raise AtlasError(f"{where}: expect '{text}' must be 'OUT=R after PIN=R' or 'OUT=0'")
    return Sequence(levels, tuple(edges), output, target, after)


def sequences(entry, edge):
    specs = entry.get(edge)
    if specs is None:
        return []
    return specs if isinstance(specs, list) else [specs]


def is_pulse(entry):
    return entry["timing_type"] == "min_pulse_width"


def bound(value):
    """The bound of a constraint value: 5% of it or 2 ps, whichever is larger."""
    return max(BOUND_SHARE * abs(value), BOUND_PS)


# kinds of trial deck, each with its own largest time step ([timing.trial_step_ps]);
# "bracket" is the constraint proof's deck, which loads its state by a clock pulse in itself
DECK_KINDS = ("setup_hold", "recovery_removal", "pulse_width", "bracket")


def deck_kind(timing_type):
    """The kind of trial deck the flow runs for a constraint of this timing type."""
    if timing_type == "min_pulse_width":
        return "pulse_width"
    if timing_type.startswith(("recovery", "removal")):
        return "recovery_removal"
    if timing_type.startswith(("setup", "hold")):
        return "setup_hold"
    raise AtlasError(f"no trial deck kind for timing type {timing_type!r}")


def trial_step(defaults, kind):
    """The largest time step of a kind of trial deck, from [timing.trial_step_ps]."""
    steps = defaults.get("trial_step_ps")
    if not isinstance(steps, dict) or kind not in steps:
        raise AtlasError(f"[timing.trial_step_ps] gives no step for {kind} decks")
    value = steps[kind]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < float("inf"):
        raise AtlasError(f"[timing.trial_step_ps] {kind} = {value!r} must be a positive, finite number of ps")
    return float(value)


def grid(entry, defaults):
    """Constrained pin transitions and related pin transitions; one axis for a pulse width."""
    slews = list(entry.get("transition_ps", defaults["constraint_transition_ps"]))
    return (slews, [None]) if is_pulse(entry) else (slews, list(entry.get("related_transition_ps", slews)))


# sequence waveforms

def ramp_length(slew_ps):
    return slew_ps / 0.8


def least_width(entry, slews):
    """The narrowest pulse width that is run, half its ramp, or None for a constraint that is
    no pulse. A pulse is the sum of its two ramps, so a width under half the ramp has a top
    under half the supply and no 50% width: it is not run and counts as a failure."""
    if not is_pulse(entry):
        return None
    return 0.5 * ramp_length(slews[0])


def pin_waveform(start_level, ramps, vdd):
    """PWL points of a pin from its ramps (start, length, +1 or -1), summed and clipped to
    the rails. A pulse narrower than its two ramps is their sum: its 50% points are its
    width apart and its top is flat at the width over the ramp length (doc/method.rst)."""
    times = sorted({0.0} | {t for start, length, _ in ramps for t in (start, start + length)})

    def value(t):
        total = start_level
        for start, length, sign in ramps:
            total += sign * min(max((t - start) / length, 0.0), 1.0)
        return min(max(total, 0.0), 1.0) * vdd

    return [(t * PS, value(t)) for t in times]


@dataclasses.dataclass
class Timeline:
    sources: list
    marks: dict
    stop_ps: float
    step_ps: float
    begin_ps: float = 0.0


def timeline(context, sequence, entry, slews, t_ps, load_ff, start, deadline=None):
    """Sources of one run with the edges placed for offset t, and the 50% time of each edge.

    start (clocked.Start) gives each pin's level at time zero and any ramps of a loading
    sequence in the same deck, which end by start.begin_ps; the trial's edges follow.
    deadline (the far run's delay and settling tail, in ps) shortens the stop of a
    trial whose reference edge ends last, and of no other: see stop_ps.
    """
    vdd = context.vdd
    constrained, related = slews

    def slew_of(pin):
        if pin == entry["pin"] or related is None:
            return constrained
        return related

    placed = [(pin, direction, sign * t_ps, ramp_length(slew_of(pin))) for pin, direction, sign in sequence.edges]
    shift = start.begin_ps + QUIET_PS - min(at - length / 2 for _, _, at, length in placed)
    sources, marks = [], {}
    for pin in context.cell.inputs:
        mine = start.ramps_of(pin) + [(at + shift - length / 2, length, 1 if direction == "R" else -1)
                                      for p, direction, at, length in placed if p == pin]
        level = final_level(start.level(pin), start.ramps_of(pin))
        if level != sequence.levels[pin]:
            raise AtlasError(f"{context.cell.name}: the start leaves {pin} at {level}, the sequence needs "
                             f"{sequence.levels[pin]}")
        if mine:
            sources.append(f"v{pin} {pin} 0 {pwl(pin_waveform(start.level(pin), mine, vdd))}")
        else:
            sources.append(f"v{pin} {pin} 0 {number(start.level(pin) * vdd)}")
    ends = {}
    for pin, direction, at, length in placed:
        marks[(pin, direction)] = at + shift
        ends[(pin, direction)] = at + shift + length / 2
    last = max(ends.values())
    # the short stop is only for a trial whose reference edge ends last (see stop_ps)
    if sequence.holds_level or ends[sequence.after] < last:
        deadline = None
    fastest = slowness(vdd) * (4.0 + 4.0 * load_ff)
    step = max(0.5, min([fastest] + [length for *_, length in placed]) / 20.0)
    return Timeline(sources, marks, stop_ps(vdd, load_ff, last, sequence, deadline), step, start.begin_ps)


def stop_ps(vdd, load_ff, last_ps, sequence, deadline=None):
    """When a trial may stop: what its judge reads, and no more.

    The full window runs twice the settling time past the end of the last edge. Once the
    far run has given the output's delay D and its settling tail S (from its 50% crossing
    to its last moment outside 10% of the supply from the rail it ends at), a trial whose
    reference edge (the one its output is timed from) is also its last edge stops at the
    end of that edge plus 1.1 D plus 2 S: a passing output has crossed by 1.1 D past the
    reference edge and has settled within the tail, while a later crossing fails the pass
    rule whatever the window. The timeline gives no deadline to any other trial: when an
    edge follows the reference edge (a hold, a pulse width, a setup with the data after
    the clock), that edge can undo the output late. A SETN low pulse of DFFASRHQNx1 at
    tt_0p55v_25c, 52.7 ps wide with CLK high, set QN 10.5 ps after SETN rose, and QN went
    back 169 to 193 ps after it, inside the full window and past the short one. A
    sequence that holds its level has no delay and keeps the full window too, because
    the judge reads the whole of it for a move.
    """
    full = last_ps + 2.0 * slowness(vdd) * (100.0 + 20.0 * load_ff)
    if deadline is None or sequence.holds_level:
        return full
    delay_ps, tail_ps = deadline
    return min(full, last_ps + (1.0 + PUSH_SHARE) * delay_ps + 2.0 * tail_ps)


def settling_tail(plot, sequence, line, vdd):
    """ps from the output's last 50% crossing to its last moment outside 10% of the supply from its end rail."""
    t, v = plot.scale, plot[f"v({sequence.output})"]
    trial = t >= line.begin_ps * PS
    t, v = t[trial], v[trial]
    found = crossings(t, v, 0.5 * vdd, sequence.target == 1)
    if len(found) == 0:
        raise AtlasError(f"the far run's {sequence.output} never crosses half the supply")
    outside = np.nonzero(np.abs(v - sequence.target * vdd) > LEVEL_SHARE * vdd)[0]
    if len(outside) == 0 or outside[-1] + 1 >= len(t):
        raise AtlasError(f"the far run's {sequence.output} does not settle within its window")
    return float(t[outside[-1] + 1] / PS - found[-1] / PS)


def final_level(level, ramps):
    return level + sum(sign for _, _, sign in ramps)


def far_offset(context, entry, slews, load_ff):
    """An offset at which the cell has long settled between the edges."""
    lengths = [ramp_length(s) for s in slews if s is not None]
    if is_pulse(entry):
        lengths = lengths * 2
    return sum(lengths) + slowness(context.vdd) * (150.0 + 20.0 * load_ff)


def point_job(context, start, sequence, entry, edge, side, slews, t_ps, load_ff, tag, step_ps=None,
              deadline=None):
    """One trial deck; step_ps, when given, replaces the largest time step the timeline chose,
    and deadline (the far run's delay and settling tail) shortens its stop."""
    cell = context.cell
    if start is None:
        raise AtlasError(f"{cell.name} {entry['timing_type']} {entry['pin']} {edge}: the trial has no start")
    line = timeline(context, sequence, entry, slews, t_ps, load_ff, start, deadline)
    if step_ps is not None:
        line.step_ps = step_ps
    initial = list(start.initial)
    axis = "-".join(number(s) for s in slews if s is not None)
    what = (f"{cell.name} {entry['timing_type']} {entry['pin']} by {entry['related_pin']} {edge}"
            f"{f' side state {side}' if side else ''}, transitions {axis} ps, t {number(t_ps)} ps"
            f"{' from the operating-point start' if start.how == 'dc' else ''}")
    pins = sorted({p for p, _, _ in sequence.edges})
    deck = render("transition.sp", what=what, sources="\n".join(line.sources + initial),
                  loads=f"cload {sequence.output} 0 {number(load_ff * FF)}",
                  vectors=" ".join(f"v({p})" for p in pins + [sequence.output]),
                  tran=f"{number(line.step_ps * PS)} {number(line.stop_ps * PS)} 0 {number(line.step_ps * PS)}",
                  **context.deck_values())
    # a run from the operating-point start is named apart from one from a clocked start
    name = (f"{context.corner.name}/{cell.name}/{tag}/{entry['timing_type']}-{entry['pin']}-{entry['related_pin']}"
            f"-{edge}{f'-{side}' if side else ''}{'-dc' if start.how == 'dc' else ''}/{axis}ps/{number(t_ps)}ps")
    return Job(name, deck), line, what


def judge(plot, sequence, line, vdd, what):
    """(passed, delay in ps or None) of one run, before the delay is held against the far one."""
    t = plot.scale
    if t[-1] < (line.stop_ps - 0.1) * PS:
        raise AtlasError(f"{what}: transient ended at {t[-1]:.4g} s, before {line.stop_ps * PS:.4g} s")
    v = plot[f"v({sequence.output})"]
    start = sequence.target if sequence.holds_level else 1 - sequence.target
    # the trial begins where a loading sequence in the same deck ends
    at_begin = float(np.interp(line.begin_ps * PS, t, v))
    if abs(at_begin - start * vdd) > LEVEL_SHARE * vdd:
        raise AtlasError(f"{what}: {sequence.output} starts at {at_begin:.4f} V, not at its state's level")
    trial = t >= line.begin_ps * PS
    t, v = t[trial], v[trial]
    settled = abs(float(v[-1]) - sequence.target * vdd) <= LEVEL_SHARE * vdd
    if sequence.holds_level:
        moved = len(crossings(t, v, 0.5 * vdd, sequence.target == 0)) > 0
        return settled and not moved, None
    found = crossings(t, v, 0.5 * vdd, sequence.target == 1)
    if not settled or len(found) == 0:
        return False, None
    mark = line.marks[sequence.after]
    return True, found[-1] / PS - mark


# searches

def halvings(width, resolution):
    """The runs that bisection takes to close a bracket of this width to the resolution."""
    if width <= resolution:
        return 0
    return math.ceil(math.log2(width / resolution) - 1e-9)


def failure_distance(delays, reference):
    """{offset: distance from the failure point} of the trials whose delay is measured and
    at least MEASURED_SHARE past the far one's: reference / (delay - reference) less 1 / PUSH_SHARE, which is 0 at
    the failure point, over 0 on the passing side and under 0 past it. A delay that grows as
    the inverse of the offset's distance from a limit makes it a straight line in the offset."""
    if not reference:
        return {}
    return {offset: reference / (delay - reference) - 1.0 / PUSH_SHARE
            for offset, delay in delays.items() if delay is not None and delay > reference * (1.0 + MEASURED_SHARE)}


def secant_offset(failing, passing, distance):
    """The offset where a straight line through two measured trials puts the failure point.

    distance: failure_distance of the trials so far (at least 0 where they pass, under 0
    where a delay past 10% failed them). It interpolates between the bracket's two ends
    where both are measured, and else extrapolates from the two least passing offsets. None
    where the passing end has no measure, the line does not fall towards the failing end,
    or it puts the point outside the open bracket.
    """
    if passing not in distance:
        return None
    if failing in distance:
        low, high = distance[failing], distance[passing]
        if low >= high:
            return None
        x = passing - high * (passing - failing) / (high - low)
    else:
        above = sorted(o for o in distance if o > passing)
        if not above:
            return None
        other = above[0]
        slope = (distance[passing] - distance[other]) / (passing - other)
        if slope <= 0.0:
            return None
        x = passing - distance[passing] / slope
    if not failing < x < passing:
        return None
    return x


class Search:
    """The least passing offset of one table point, side state and start.

    floor_ps, for a pulse width, is the least width that is run (least_width): an offset at
    or under it is a failure by rule and is not run, and a search that passes within the
    resolution above it ends at the floor with `ruled` set, the entry written as half the
    ramp and flagged.
    """

    def __init__(self, key, far_ps, pulse, resolution_ps=RESOLUTION_PS, floor_ps=None):
        self.key = key
        self.resolution = resolution_ps
        self.far = far_ps
        self.pulse = pulse
        self.floor = floor_ps
        self.ruled = False
        # a second start's search: the first start's search, whose least passing offset it tries first
        self.above = None
        self.spread = None
        # True where this start passed at the first start's least passing offset, so that its
        # own least passing offset lies at or under it and the first start sets the entry
        self.beneath = False
        self.reference = None
        self.passing = None
        self.failing = None
        self.value = None
        self.runs = 0
        self.widenings = 0
        self.climbs = 0
        self.pending = []
        self.tail = None
        # the first bracket placed around a guess, and the outcome of every offset run
        self.first = None
        self.judged = {}
        # the delay of every offset run (None where none was measured), and the runs left
        # to this bracket so that it never takes more than bisection would
        self.delays = {}
        self.left = None

    @property
    def deadline(self):
        """The far run's delay and settling tail, which shorten the later trials, once both are known."""
        if self.reference is None or self.tail is None:
            return None
        return self.reference, self.tail

    def start(self, guess=None, spread=None):
        self.pending = [self.far]
        if guess is None:
            self.pending.append(0.0 if self.pulse else -self.far)
        else:
            low = guess - spread
            if self.pulse:
                low = max(low, 0.0)
            self.first = (low, min(guess + spread, self.far))
            self.pending += list(self.first)
        self.pending = self._placed(self.pending)

    def start_above(self, first, spread):
        """A second start's search: the far run and one trial at the first search's least
        passing offset. A pass there ends it (the first start sets the entry); a failure
        goes on to the offset plus the spread and bisects from there."""
        if not first.done:
            raise AtlasError(f"{self.key}: the second start's search began before the first one ended")
        self.above = first
        self.spread = spread
        self.pending = self._placed([self.far, first.passing])

    def _placed(self, offsets):
        """The offsets to run: one at or under the floor is a failure by rule and is not run."""
        kept = []
        for offset in offsets:
            if self.floor is not None and offset <= self.floor and offset != self.far:
                self.judged[offset] = False
                self.failing = self.floor if self.failing is None else max(self.failing, self.floor)
            else:
                kept.append(offset)
        return kept

    def probes(self):
        return list(dict.fromkeys(self.pending))

    def record(self, outcomes, where):
        """outcomes: {offset: (passed, delay)} of this round."""
        self.runs += len(outcomes)
        if self.far in outcomes and self.reference is None:
            passed, delay = outcomes[self.far]
            if not passed:
                raise AtlasError(f"{where}: the cell fails even at the far offset {self.far:.1f} ps")
            self.reference = delay
        for offset, (passed, delay) in outcomes.items():
            if passed and delay is not None and delay > (1.0 + PUSH_SHARE) * self.reference:
                passed = False
            self.judged[offset] = passed
            self.delays[offset] = delay
            if passed:
                self.passing = offset if self.passing is None else min(self.passing, offset)
            else:
                self.failing = offset if self.failing is None else max(self.failing, offset)
        if self.failing is not None and self.passing is not None and self.failing > self.passing:
            raise AtlasError(f"{where}: fails at {self.failing:.2f} ps but passes at {self.passing:.2f} ps, "
                             f"so the constraint is not one edge")
        self.pending = self._next(where)

    def _next(self, where):
        if self.above is not None and self.spread is not None:
            # the second start's first round: at or under the first start's offset, or above it
            first, spread = self.above, self.spread
            self.spread = None
            if self.judged.get(first.passing, False):
                self.value, self.ruled, self.beneath = first.value, first.ruled, True
                return []
            if self.passing > first.passing + spread:
                return [first.passing + spread]
        if self.failing is None:
            if self.pulse and self.passing <= 0.0:
                raise AtlasError(f"{where}: a pulse of zero width passes")
            self.widenings += 1
            if self.widenings > WIDENINGS:
                raise AtlasError(f"{where}: no failing offset down to {self.passing:.1f} ps")
            if self.first is None:
                low = self.passing - max(self.far, 2 * abs(self.passing))
            else:
                # the first bracket's width, doubled at every further step down
                low = self.passing - (self.first[1] - self.first[0]) * 2 ** (self.widenings - 1)
            placed = self._placed([max(low, 0.0) if self.pulse else low])
            if placed:
                return placed
        elif self.first is not None and self.passing == self.far and self.failing >= self.first[1]:
            # both ends of the first bracket failed: step up from it by its width, doubled at
            # every further step, until a trial passes or the step reaches the far offset
            self.climbs += 1
            high = self.failing + (self.first[1] - self.first[0]) * 2 ** (self.climbs - 1)
            if high < self.far - self.resolution:
                return [high]
        if self.passing - self.failing <= self.resolution:
            self.value = self.passing
            if self.floor is not None and self.failing <= self.floor:
                # passes within the resolution of the least width that is run
                self.value, self.ruled = self.floor, True
            return []
        return [self._step()]

    def _step(self):
        """The next offset inside the bracket: a secant step where the delays allow it, moved
        to the resolution from an end that it comes closer to than that, and held inside the
        window from which bisection's count of runs still closes the bracket; else the middle."""
        failing, passing = self.failing, self.passing
        width = passing - failing
        if self.left is None or halvings(width, self.resolution) > self.left:
            # a new bracket (a first one, or one that a widening or a second start placed)
            self.left = halvings(width, self.resolution)
        middle = 0.5 * (passing + failing)
        distance = failure_distance(self.delays, self.reference)
        x = secant_offset(failing, passing, distance)
        # after this run the bracket must close in the runs then left
        cap = self.resolution * 2 ** (self.left - 1)
        self.left -= 1
        if x is None:
            return middle
        # a run within the resolution of an end is moved to it, so that the bracket closes
        # on the side the step expects; in a bracket under twice the resolution, either side does
        near, far = sorted((failing + self.resolution, passing - self.resolution))
        x = min(max(x, near), far)
        x = min(max(x, passing - cap), failing + cap)
        if not failing < x < passing:
            return middle
        return x

    @property
    def done(self):
        return self.value is not None


def neighbour(i, j):
    """The table point a search starts from: the one before it on the first axis, else the second."""
    if i > 0:
        return (i - 1, j)
    if j > 0:
        return (i, j - 1)
    return None


def spread_ps(slews, before):
    """Half the first bracket around a neighbour's value, wider for a larger step in transition."""
    step = sum(abs(a - b) for a, b in zip(slews, before) if a is not None)
    return 4.0 + 0.15 * step


@dataclasses.dataclass
class Point:
    context: object
    entry_index: int
    entry: dict
    edge: str
    side: int
    sequence: Sequence
    state: dict
    i: int
    j: int
    slews: tuple
    load_ff: float
    search: Search
    start: object = None
    step_ps: float = None
    short_stop: bool = True
    # the start history (STARTS), and for a second start the point of the first, whose
    # value its search begins from
    start_name: str = "clocked"
    after: object = None
    # the step of its job names, where it is not the one run_searches is given
    tag: str = None

    def where(self):
        return (f"{self.context.corner.name} {self.context.cell.name} {self.entry['timing_type']} "
                f"{self.entry['pin']} by {self.entry['related_pin']} {self.edge}"
                f"{f' side state {self.side}' if self.side else ''} at "
                f"{'/'.join(number(s) for s in self.slews if s is not None)} ps from the {self.start_name} start")


def plan_points(context, states, defaults):
    points = []
    load = float(defaults["constraint_load_ff"])
    for entry_index, entry in enumerate(context.description.get("constraint", [])):
        first, second = grid(entry, defaults)
        step = trial_step(defaults, deck_kind(entry["timing_type"]))
        for edge in ("rise", "fall"):
            for side, spec in enumerate(sequences(entry, edge)):
                where = f"{context.cell.name} {entry['timing_type']} {entry['pin']} {edge}"
                sequence = parse_sequence(spec, context.cell, where)
                state = match_state(states, sequence.levels, where)
                for (i, a), (j, b) in itertools.product(enumerate(first), enumerate(second)):
                    slews = (a, b)
                    far = far_offset(context, entry, slews, load)
                    floor = least_width(entry, slews)
                    clocked = Point(context, entry_index, entry, edge, side, sequence, state, i, j, slews, load,
                                    Search((entry_index, edge, side, i, j), far, is_pulse(entry), floor_ps=floor),
                                    step_ps=step)
                    dc = Point(context, entry_index, entry, edge, side, sequence, state, i, j, slews, load,
                               Search((entry_index, edge, side, i, j, "dc"), far, is_pulse(entry), floor_ps=floor),
                               step_ps=step, start_name="dc", after=clocked, tag="second")
                    points += [clocked, dc]
    return points


def run_searches(points, runner, tag="cons"):
    """Every search to its end, one batch of runs a round."""
    by_key = {(id(p.context), p.search.key): p for p in points}
    if len(by_key) != len(points):
        raise AtlasError("two constraint searches share a key")
    started = set()
    round_index = 0
    while True:
        for point in points:
            key = (id(point.context), point.search.key)
            if key in started:
                continue
            if point.search.pending:
                # started by the caller, from a guess of its own
                started.add(key)
                continue
            if point.after is not None:
                # a second start begins at the first one's value, with a bracket of the bound
                if point.after.search.done:
                    point.search.start_above(point.after.search, bound(point.after.search.value))
                    started.add(key)
                continue
            before = neighbour(point.i, point.j)
            if before is None:
                point.search.start()
                started.add(key)
                continue
            other = by_key[(id(point.context), (point.entry_index, point.edge, point.side) + before)]
            if other.search.done:
                point.search.start(other.search.value, spread_ps(point.slews, other.slews))
                started.add(key)
        active = [p for p in points if (id(p.context), p.search.key) in started and not p.search.done]
        if not active:
            if len(started) < len(points):
                raise AtlasError("constraint searches wait on neighbours that never finish")
            return
        round_index += 1
        work = []
        for point in active:
            for offset in point.search.probes():
                job, line, what = point_job(point.context, point.start, point.sequence, point.entry, point.edge,
                                            point.side, point.slews, offset, point.load_ff, point.tag or tag,
                                            point.step_ps,
                                            point.search.deadline if point.short_stop else None)
                work.append((point, offset, job, line, what))
        outputs = runner.run([item[2] for item in work], f"constraint round {round_index}")
        outcomes = {}
        for (point, offset, _, line, what), plots in zip(work, outputs):
            outcome = judge(plots[0], point.sequence, line, point.context.vdd, what)
            outcomes.setdefault(id(point), (point, {}))[1][offset] = outcome
            if offset == point.search.far and outcome[1] is not None and point.search.tail is None:
                point.search.tail = settling_tail(plots[0], point.sequence, line, point.context.vdd)
        for point, found in outcomes.values():
            point.search.record(found, point.where())


def constraint_tables(context, points, defaults):
    """Result tables of one cell: the greatest value over side states and starts at each point.

    Beside each edge's table, `EDGE_start` names the start that set each entry (the first,
    "clocked", where the second passed at its value), `EDGE_by_start` holds each start's
    greatest value over side states (null for the second start where it passed at the
    first one's value, so that its own value lies at or under it), and `EDGE_half_ramp`
    lists the [i, j] of entries written as half the ramp because the cell passes within the
    resolution above it.
    """
    tables = []
    for entry_index, entry in enumerate(context.description.get("constraint", [])):
        first, second = grid(entry, defaults)
        table = {key: entry[key] for key in ("pin", "related_pin", "timing_type")}
        table["index_1"] = first
        if not is_pulse(entry):
            table["index_2"] = second
        runs = 0
        for edge in ("rise", "fall"):
            count = len(sequences(entry, edge))
            if not count:
                continue
            values = np.full((count, len(STARTS), len(first), len(second)), np.nan)
            under = np.zeros(values.shape, dtype=bool)
            ruled = np.zeros(values.shape, dtype=bool)
            for point in points:
                if point.context is context and point.entry_index == entry_index and point.edge == edge:
                    if not point.search.done:
                        raise AtlasError(f"{point.where()}: search did not finish")
                    if point.start_name not in STARTS:
                        raise AtlasError(f"{point.where()}: no start history named {point.start_name!r}")
                    at = (point.side, STARTS.index(point.start_name), point.i, point.j)
                    if not np.isnan(values[at]):
                        raise AtlasError(f"{point.where()}: searched twice")
                    value = point.search.value
                    if value is None or not np.isfinite(value):
                        raise AtlasError(f"{point.where()}: the search gave no value")
                    values[at] = value
                    under[at] = point.search.beneath
                    ruled[at] = point.search.ruled
                    runs += point.search.runs
            if np.isnan(values).any():
                raise AtlasError(f"{context.cell.name} {entry['timing_type']} {entry['pin']} {edge}: "
                                 f"{int(np.isnan(values).sum())} points were not searched from both starts")
            greatest, setter, by_start, flagged = reduce_starts(values, under, ruled)
            shape = (lambda a: [row[0] for row in a]) if is_pulse(entry) else (lambda a: a)
            table[f"{edge}_constraint"] = shape(greatest)
            table[f"{edge}_start"] = shape(setter)
            table[f"{edge}_by_start"] = {name: shape(rows) for name, rows in by_start.items()}
            table[f"{edge}_half_ramp"] = [[i] if is_pulse(entry) else [i, j] for i, j in flagged]
        table["runs"] = runs
        tables.append(table)
    return tables


def reduce_starts(values, under, ruled):
    """The greatest value at each point over side states and starts, and the start that set it.

    values, under, ruled: arrays by side state, start (STARTS), first and second index;
    under marks a second start that passed at the first one's value. Where the starts tie,
    the first in STARTS sets the entry. Returns the greatest values, the setting start's
    name, each start's greatest value (None where every side state of it was under the
    first start), and the (i, j) of entries written as half the ramp.
    """
    per_start = values.max(axis=0)
    greatest = per_start.max(axis=0)
    setter = per_start.argmax(axis=0)
    by_start = {}
    for index, name in enumerate(STARTS):
        rows = per_start[index].tolist()
        if index:
            hidden = under[:, index].all(axis=0)
            rows = [[None if hidden[i, j] else value for j, value in enumerate(row)] for i, row in enumerate(rows)]
        by_start[name] = rows
    side = values.argmax(axis=0)
    flagged = []
    for i, j in itertools.product(range(values.shape[2]), range(values.shape[3])):
        s = setter[i, j]
        if ruled[side[s, i, j], s, i, j]:
            flagged.append((i, j))
    return greatest.tolist(), [[STARTS[k] for k in row] for row in setter.tolist()], by_start, flagged
