import itertools

import numpy as np
import pytest

from margin_atlas import AtlasError, clocked, constraints, margins, proof_constraints, timing
from margin_atlas.jobs import Runner
from margin_atlas.timing import slowness

VDD = 0.7


class Corner:
    name = "tt_0p70v_25c"


class Cell:
    """A rising-edge flop with a master loop M and a slave loop S, and a pin E that stores nothing."""
    name = "FAKE"
    inputs = ["CLK", "D", "E"]

    def storage_loops(self):
        return [(None, None, "M", "MB"), (None, None, "S", "SB")]

    def probe_node(self, net):
        return net

    def internal_nets(self):
        return ["M", "S"]

    def output_ports(self):
        return ["QN"]


class Context:
    corner = Corner()
    cell = Cell()
    vdd = VDD

    def __init__(self, pins=None):
        self.description = {"pins": pins or {"CLK": {"role": "clock"}, "D": {"role": "data"},
                                             "E": {"role": "enable"}, "QN": {"role": "output"}}}


def flop_state(clk, d, e, master, slave):
    if clk == 0:
        master = d
    else:
        slave = master
    return {"CLK": clk, "D": d, "E": e, "M": master, "S": slave, "QN": 1 - slave}


def flop_map():
    return {((clk, d, e), (m, s)): flop_state(clk, d, e, m, s)
            for clk, d, e, m, s in itertools.product((0, 1), repeat=5)}


def target(clk, d, e, stored):
    return {"CLK": clk, "D": d, "E": e, "M": d if clk == 0 else stored, "S": stored, "QN": 1 - stored}


# planning the loading sequence

def test_a_value_unlike_the_data_pin_is_loaded_by_a_pulse_then_the_data_edge():
    load = clocked.plan_load(Context(), flop_map(), target(0, 0, 0, 1))
    assert dict(load.start) == {"CLK": 0, "D": 1, "E": 0}
    assert load.edges == (("CLK", "R"), ("CLK", "F"), ("D", "F"))
    # the loading run starts from the opposite stored values
    assert load.forced == (1, 0)


def test_the_start_nearest_the_trial_levels_is_taken_in_both_orders():
    # E stores nothing, so E=0 and E=1 both load; the trial's own level is taken either way
    low = clocked.plan_load(Context(), flop_map(), target(0, 1, 0, 1))
    high = clocked.plan_load(Context(), flop_map(), target(0, 1, 1, 1))
    assert dict(low.start)["E"] == 0 and dict(high.start)["E"] == 1
    assert low.edges == high.edges == (("CLK", "R"), ("CLK", "F"))


def test_a_clock_high_state_pulses_low_then_high():
    load = clocked.plan_load(Context(), flop_map(), target(1, 0, 0, 1))
    assert load.edges == (("CLK", "F"), ("CLK", "R"), ("D", "F"))
    assert dict(load.start)["CLK"] == 1


def test_a_state_no_pulse_can_load_is_an_error():
    stuck = {key: dict(state, S=0, QN=1) for key, state in flop_map().items()}
    with pytest.raises(AtlasError, match="no pulse of CLK loads the state"):
        clocked.plan_load(Context(), stuck, target(0, 1, 0, 1))


def test_a_sequence_that_keeps_the_value_without_writing_it_is_refused():
    # a cell whose slave never follows the master keeps any forced value: no pulse writes it
    keeps = {(v, (m, s)): dict(flop_state(*v, m, s), S=s, QN=1 - s) for (v, (m, s)) in flop_map()}
    with pytest.raises(AtlasError, match="from both stored values"):
        clocked.plan_load(Context(), keeps, target(0, 1, 0, 1))


def test_a_net_between_the_rails_loses_the_walk():
    lost = {key: (dict(state, S=None) if key[0] == (1, 1, 0) else state) for key, state in flop_map().items()}
    # the only loading start with E at its trial level passes through CLK=1 D=1 E=0, so E=1 is taken
    load = clocked.plan_load(Context(), lost, target(0, 1, 0, 1))
    assert dict(load.start)["E"] == 1 and load.edges[-1] == ("E", "F")


def test_a_logic_map_without_a_vector_fails():
    partial = {key: state for key, state in flop_map().items() if key[0] != (1, 1, 0)}
    with pytest.raises(AtlasError, match="lacks input vector"):
        clocked.plan_load(Context(), partial, target(0, 1, 0, 1))


def test_a_target_between_the_rails_fails():
    with pytest.raises(AtlasError, match="between the rails"):
        clocked.plan_load(Context(), flop_map(), dict(target(0, 1, 0, 1), S=None))


@pytest.mark.parametrize("pins", [
    {"CLK": {"role": "data"}, "D": {"role": "data"}},
    {"CLK": {"role": "clock"}, "D": {"role": "clock"}},
    {"CK": {"role": "clock"}},
])
def test_a_cell_needs_one_clock_input(pins):
    with pytest.raises(AtlasError, match="exactly one input pin with role 'clock'"):
        clocked.plan_load(Context(pins), flop_map(), target(0, 1, 0, 1))


# timing of the sequence

def test_edges_follow_each_other_by_the_gap_and_rest_before_the_end():
    load = clocked.plan_load(Context(), flop_map(), target(0, 0, 0, 1))
    ramps, end = clocked.sequence_ramps(load, VDD)
    # at 0.70 V: edges start at 100, 300 and 500 ps, the last ends at 520 ps, 200 ps of rest
    assert ramps["CLK"] == [(100.0, 20.0, 1), (300.0, 20.0, -1)]
    assert ramps["D"] == [(500.0, 20.0, -1)]
    assert end == pytest.approx(720.0)
    slow, slow_end = clocked.sequence_ramps(load, 0.55)
    assert slow["D"][0][0] == pytest.approx(500.0 * slowness(0.55))
    assert slow_end == pytest.approx(700.0 * slowness(0.55) + 20.0)


def test_a_pulse_start_carries_the_ramps_and_the_forced_loops():
    load = clocked.plan_load(Context(), flop_map(), target(0, 0, 0, 1))
    start = clocked.pulse_start(Context(), load)
    assert start.how == "pulse" and start.begin_ps == pytest.approx(720.0)
    assert start.level("D") == 1 and len(start.ramps_of("CLK")) == 2 and start.ramps_of("E") == []
    assert start.initial == (".ic v(M)=0.7", ".ic v(S)=0")


# the saved state

class Plot:
    def __init__(self, end_ps, vectors):
        self.scale = np.array([end_ps - 2.0, end_ps]) * 1e-12
        self.vectors = {k: np.array(v) for k, v in vectors.items()}
        self.variables = list(self.vectors)

    def __getitem__(self, name):
        return self.vectors[name]


def settled(end_ps=720.0, slave=0.0):
    return Plot(end_ps, {"v(clk)": [0, 0], "v(d)": [0, 0], "v(e)": [0, 0], "v(CLK)": [0, 0], "v(D)": [0, 0],
                         "v(E)": [0, 0], "v(M)": [0, 0.0], "v(S)": [0.7, slave], "v(QN)": [0.7, 0.7 - slave],
                         "v(n3)": [0.2, 0.1683], "v(m1#dnode)": [0.3, 0.3], "i(vdd)": [0, 0]})


def test_the_saved_start_gives_back_every_cell_node():
    context = Context()
    load = clocked.plan_load(context, flop_map(), target(0, 0, 0, 1))
    meta = clocked.settle_meta(context, load)
    start = clocked.saved_start(context, load, settled(slave=0.7), meta)
    assert ".ic v(n3)=0.1683" in start.initial and ".ic v(S)=0.7" in start.initial
    assert not any("clk" in line.lower() or "#" in line or "(d)" in line.lower() for line in start.initial)
    assert start.begin_ps == 0.0 and start.level("D") == 0


def test_a_settling_run_that_lost_the_state_or_ended_early_fails():
    context = Context()
    load = clocked.plan_load(context, flop_map(), target(0, 0, 0, 1))
    meta = clocked.settle_meta(context, load)
    with pytest.raises(AtlasError, match="net QN ends at 0.7 V in the clocked settling run.*the state was lost"):
        clocked.saved_start(context, load, settled(slave=0.0), meta)
    with pytest.raises(AtlasError, match="ended at"):
        clocked.saved_start(context, load, settled(end_ps=700.0, slave=0.7), meta)


# against ngspice: the saved start and a clock pulse in the deck

LOAD_FF = 0.72


@pytest.fixture(scope="module")
def shared(tmp_path_factory):
    """One build folder for the runs of this module, so that state runs are cached across tests."""
    return tmp_path_factory.mktemp("clocked") / "build"


def setup_of(context, runner, timing_type="setup_rising", pin="D", edge="fall"):
    settled = runner.run(margins.state_jobs(context))
    states, mapping = margins.read_states(context, settled), margins.state_map(context, settled)
    entry = [e for e in context.description["constraint"]
             if (e["timing_type"], e["pin"]) == (timing_type, pin)][0]
    sequence = constraints.parse_sequence(entry[edge], context.cell, "test")
    state = constraints.match_state(states, sequence.levels, "test")
    return entry, sequence, state, clocked.plan_load(context, mapping, state), mapping


def searched(context, entry, sequence, state, edge, slews, start, runner, guess=None, step_ps=None):
    far = constraints.far_offset(context, entry, slews, LOAD_FF)
    point = constraints.Point(context, 0, entry, edge, 0, sequence, state, 0, 0, slews, LOAD_FF,
                              constraints.Search((0,), far, False), start, step_ps)
    if guess is not None:
        point.search.start(guess, 3.0)
    constraints.run_searches([point], runner, tag=f"{start.how}-{step_ps}")
    return point.search.value


def test_a_trial_from_the_saved_state_matches_one_after_a_pulse_in_its_deck(context_of, kit, shared):
    context, build = context_of("tt_0p70v_25c", "DFFHQNx2_ASAP7_75t_R", shared)
    runner = Runner(build, kit.osdi, workers=2)
    entry, sequence, state, load, mapping = setup_of(context, runner)
    saved = clocked.saved_starts([(context, mapping, state)], runner)[0]
    pulse = clocked.pulse_start(context, load)
    delays = []
    for start in (saved, pulse):
        job, line, what = constraints.point_job(context, start, sequence, entry, "fall", 0, (40.0, 40.0), 15.0,
                                                LOAD_FF, "same")
        passed, delay = constraints.judge(runner.run([job])[0][0], sequence, line, context.vdd, what)
        assert passed
        delays.append(delay)
    assert abs(delays[0] - delays[1]) <= 0.1


@pytest.mark.parametrize("corner, cell, slews, direct", [
    # searched with decks written apart from the project, each stored value loaded by a CLK pulse
    ("tt_0p55v_25c", "DFFHQNx2_ASAP7_75t_R", (224.98, 269.79), -22.56),
    ("tt_0p70v_25c", "DFFASRHQNx1_ASAP7_75t_R", (248.67, 212.32), -4.66),
])
def test_the_points_the_random_draw_found_land_within_the_bound(project, context_of, kit, shared, corner, cell,
                                                               slews, direct):
    context, build = context_of(corner, cell, shared)
    runner = Runner(build, kit.osdi, workers=2)
    entry, sequence, state, load, mapping = setup_of(context, runner)
    saved = clocked.saved_starts([(context, mapping, state)], runner)[0]
    # the flow's own trial: the saved start, the step of its kind and the stop its far run sets
    value = searched(context, entry, sequence, state, "fall", slews, saved, runner, guess=direct,
                     step_ps=constraints.trial_step(project.timing, "setup_hold"))
    assert abs(value - direct) <= proof_constraints.bound(direct)


def test_the_clocked_start_moves_a_clock_to_output_delay(context_of, kit, shared):
    # why delay and slew runs take the saved start too: CLK to QN fall of DFFHQNx2 at
    # 0.55 V moved by 1.19 ps (96.67 to 97.86 ps) at 5 ps and 0.72 fF in the probe of 2026-12-21
    context, build = context_of("tt_0p55v_25c", "DFFHQNx2_ASAP7_75t_R", shared)
    runner = Runner(build, kit.osdi, workers=2)
    settled = runner.run(margins.state_jobs(context))
    states, mapping = margins.read_states(context, settled), margins.state_map(context, settled)
    arc = context.description["arc"][0]
    levels, _, _ = timing.parse_edge(arc["fall"], context.cell, "test")
    state = timing.match_state(states, levels, "test")
    saved = clocked.saved_starts([(context, mapping, state)], runner)[0]
    delays = []
    for start in (None, saved):
        job, meta = timing.transition_job(context, state, arc, "fall", 5.0, 0.72, arc["fall"], 0, start)
        delays.append(timing.measure_transition(runner.run([job])[0][0], arc, "fall", context.vdd, meta)["delay"])
    assert delays[1] - delays[0] > 0.5


class Levels:
    def __init__(self, state):
        self.state = state

    def __getitem__(self, name):
        return [0.35, VDD * self.state[name[2:-1]]]


def test_the_logic_map_keys_each_settling_run_by_its_inputs_and_forced_loops():
    vectors = margins.state_vectors(Cell())
    assert len(vectors) == 32 and vectors[1] == ({"CLK": 0, "D": 0, "E": 0}, (0, 1))
    results = [[Levels(flop_state(p["CLK"], p["D"], p["E"], *stored))] for p, stored in vectors]
    mapping = margins.state_map(Context(), results)
    assert mapping == flop_map()
    with pytest.raises(AtlasError, match="31 settling results for 32 runs"):
        margins.state_map(Context(), results[:-1])


def test_a_transition_run_refuses_a_start_with_its_own_sequence(context_of):
    context, _ = context_of("tt_0p70v_25c", "DFFHQNx2_ASAP7_75t_R")
    arc = context.description["arc"][0]
    state = {"CLK": 0, "D": 1}
    pulse = clocked.Start("pulse", (), (("CLK", 0), ("D", 1)), (("CLK", ((100.0, 20.0, 1),)),), 500.0)
    with pytest.raises(AtlasError, match="takes only a saved start"):
        timing.transition_job(context, state, arc, "fall", 5.0, 0.72, arc["fall"], 0, pulse)
    saved = clocked.Start("saved", (".ic v(n3)=0.168",), (("CLK", 0), ("D", 1)), (), 0.0)
    job, _ = timing.transition_job(context, state, arc, "fall", 5.0, 0.72, arc["fall"], 0, saved)
    assert ".ic v(n3)=0.168" in job.deck and job.deck.count(".ic") == 1
