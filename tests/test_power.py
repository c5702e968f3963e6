import string

import numpy as np
import pytest

from margin_atlas import AtlasError, margins, power
from margin_atlas.jobs import Job, Runner
from margin_atlas.rawfile import Plot

VDD = 0.7
PICO = 1e-12


def test_when_of_active_low_and_several_pins():
    order = ["CLK", "D", "SETN", "RESETN"]
    levels = {"CLK": 0, "D": 1, "SETN": 1, "RESETN": 1}
    assert power.when_text(levels, order) == "!CLK & D & SETN & RESETN"
    # the pin's level is written, not whether it is asserted
    asserted = dict(levels, SETN=0, CLK=1)
    assert power.when_text(asserted, order) == "CLK & D & !SETN & RESETN"
    assert power.when_text({"A": 0}, ["A"]) == "!A"


@pytest.mark.parametrize("levels, message", [
    ({"CLK": 0}, "D missing"),
    ({"CLK": 0, "D": None}, "not 0 or 1"),
    ({"CLK": 0, "D": 2}, "not 0 or 1"),
])
def test_when_refuses_a_missing_or_odd_level(levels, message):
    with pytest.raises(AtlasError, match=message):
        power.when_text(levels, ["CLK", "D"])


@pytest.mark.parametrize("options, ohms", [("", None), (" rshunt=1e10", 1e10), (" gmin=1e-15 RSHUNT=2e12", 2e12)])
def test_shunt_value_from_the_options(options, ohms):
    assert power.shunt_ohms(options) == ohms


@pytest.mark.parametrize("options", [" rshunt=10g", " rshunt=0", " rshunt=-1e10"])
def test_shunt_value_that_cannot_be_read_raises(options):
    with pytest.raises(AtlasError, match="rshunt"):
        power.shunt_ohms(options)


def test_the_last_shunt_value_counts_and_is_named_when_unreadable():
    assert power.shunt_ohms(" rshunt=10g rshunt=1e10") == 1e10
    with pytest.raises(AtlasError, match=r"^rshunt=10g is not a plain number of ohms$"):
        power.shunt_ohms(" rshunt=1e10 gmin=1e-15 rshunt=10g")
    with pytest.raises(AtlasError, match=r"^rshunt=-1e10 ohms must be positive$"):
        power.shunt_ohms(" rshunt=1e10 rshunt=-1e10")


# reading hand-made operating points

NETS = {"CLK": "CLK", "D": "D", "9": "N_M9_g", "QN": "QN"}
STATE = {"CLK": 0, "D": 1, "9": 1, "QN": 0}


def meta(shunt=None, state=STATE):
    return {"what": "hand", "label": "hand", "levels": {"CLK": state["CLK"], "D": state["D"]},
            "state": dict(state), "shunt_ohms": shunt, "probes": NETS}


def operating_point(vss, clk, d, volts=None, points=1):
    columns = {"i(vdd)": -15e-9, "i(vss)": vss, "i(vclk)": clk, "i(vd)": d}
    for net, probe in NETS.items():
        columns[f"v({probe})"] = VDD * STATE[net] if volts is None or net not in volts else volts[net]
    names = [n.lower() for n in columns]
    data = np.tile(np.array(list(columns.values()), dtype=float), (points, 1))
    return Plot("Operating Point", "real", names, data)


def test_power_is_the_returned_current_with_its_sign():
    # VSS returns 280 pA, the low CLK pin 1 pA, and the high D pin feeds 2 pA into the cell;
    # the VDD source reads a wild figure that must not be used
    assert power.measure_leakage(operating_point(280 * PICO, 1 * PICO, -2 * PICO), meta(), VDD) == \
        pytest.approx(0.7 * 279, rel=1e-9)
    # a cell whose currents all flow the wrong way returns a negative current
    with pytest.raises(AtlasError, match="not a positive current"):
        power.measure_leakage(operating_point(-280 * PICO, -1 * PICO, 2 * PICO), meta(), VDD)


def test_shunted_high_pin_keeps_its_gate_current_only():
    one = VDD / 1e10
    # 23 shunts on the D net and 2 pA of gate current; the low CLK pin feeds no shunt
    run = operating_point(265 * PICO, 1 * PICO, -2 * PICO - 23 * one)
    assert power.measure_leakage(run, meta(1e10), VDD) == pytest.approx(0.7 * 264, rel=1e-9)
    # a gate current just past a quarter of one shunt's current cannot be told apart
    with pytest.raises(AtlasError, match="no whole number"):
        power.measure_leakage(operating_point(265 * PICO, 1 * PICO, -0.26 * one - 23 * one), meta(1e10), VDD)
    power.measure_leakage(operating_point(265 * PICO, 1 * PICO, -0.24 * one - 23 * one), meta(1e10), VDD)


@pytest.mark.parametrize("net, volts, kept", [
    ("9", 0.5 * VDD + 1e-3, True),
    ("9", 0.5 * VDD - 1e-3, False),
    ("9", 0.5 * VDD, False),
    ("QN", 0.5 * VDD - 1e-3, True),
    ("QN", 0.5 * VDD + 1e-3, False),
])
def test_net_just_past_half_the_supply(net, volts, kept):
    run = operating_point(280 * PICO, 0.0, 0.0, volts={net: volts})
    if kept:
        power.measure_leakage(run, meta(), VDD)
    else:
        with pytest.raises(AtlasError, match=f"net {net} ends at .* wrong side of half the supply"):
            power.measure_leakage(run, meta(), VDD)


def test_missing_or_garbled_operating_point_raises():
    run = operating_point(280 * PICO, 0.0, 0.0)
    kept = [i for i, name in enumerate(run.variables) if name != "i(vss)"]
    missing = Plot(run.name, run.flags, [run.variables[i] for i in kept], run.data[:, kept])
    with pytest.raises(AtlasError, match=r"no vector i\(vss\)"):
        power.measure_leakage(missing, meta(), VDD)
    # a transient handed in where an operating point belongs
    with pytest.raises(AtlasError, match="3 points where an operating point has one"):
        power.measure_leakage(operating_point(280 * PICO, 0.0, 0.0, points=3), meta(), VDD)


# reduction to when entries and the cell's mean

class Context:
    vdd = VDD
    description = {"pins": {"CLK": {}, "D": {}, "QN": {}}}

    class cell:
        name = "FAKE"
        inputs = ["D", "CLK"]

    class corner:
        name = "tt"

    @staticmethod
    def deck_values():
        return {"cell": "FAKE", "corner": "tt", "model": "card.pm", "netlist": "fake.sp", "temp": "25",
                "vdd": "0.7", "options": ""}


def runs(powers):
    """Operating points of the given pW in the given (CLK, D, 9, QN) states."""
    metas, results = [], []
    for (clk, d, stored, qn), pw in powers:
        state = {"CLK": clk, "D": d, "9": stored, "QN": qn}
        metas.append(meta(state=state))
        volts = {net: VDD * level for net, level in state.items()}
        results.append([operating_point(pw / 0.7 * PICO, 0.0, 0.0, volts=volts)])
    return metas, results


def test_stored_states_of_one_vector_share_an_entry_in_both_orders():
    powers = [((0, 1, 0, 1), 210.0), ((0, 1, 1, 0), 180.0), ((1, 1, 1, 0), 150.0)]
    for ordered in (powers, powers[::-1]):
        out = power.reduce_leakage(Context, *runs(ordered))
        entries = {e["when"]: e for e in out["states"]}
        assert set(entries) == {"!CLK & D", "CLK & D"}
        assert entries["!CLK & D"]["power"] == pytest.approx(195.0)
        assert (entries["!CLK & D"]["least"], entries["!CLK & D"]["greatest"]) == pytest.approx((180.0, 210.0))
        assert entries["!CLK & D"]["stored_states"] == 2
        # the plain mean over written entries, not over runs
        assert out["mean"] == pytest.approx((195.0 + 150.0) / 2)


def test_missing_results_raise():
    metas, results = runs([((0, 1, 0, 1), 210.0), ((1, 1, 1, 0), 150.0)])
    with pytest.raises(AtlasError, match="1 leakage results for 2 runs"):
        power.reduce_leakage(Context, metas, results[:1])
    with pytest.raises(AtlasError, match="left no plot"):
        power.reduce_leakage(Context, metas, [results[0], []])


# operating-point decks from hand-made settling runs

def settled(volts=None, extra=()):
    """The last two points of a settling run of STATE, with a stack node and a device-internal node."""
    columns = {"time": [0.98e-9, 1e-9], "v(vdd)": [VDD, VDD], "v(vss)": [0.0, 0.0], "v(clk)": [0.0, 0.0],
               "v(d)": [VDD, VDD], "v(n_m9_g)": [VDD, VDD], "v(qn)": [0.0, 0.0], "v(n_m4_s)": [0.31, 0.3125],
               "v(nm4#di)": [0.1, 0.1], "i(vss)": [1e-10, 1e-10]}
    for name in extra:
        columns.pop(name)
    if volts:
        columns.update(volts)
    return Plot("Transient Analysis", "real", list(columns), np.array(list(columns.values())).T)


def test_every_free_node_starts_from_its_settled_voltage():
    (job,) = power.point_jobs(Context, [meta()], [[settled()]])
    nodesets = [line for line in job.deck.splitlines() if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(n_m9_g)=0.7", ".nodeset v(qn)=0", ".nodeset v(n_m4_s)=0.3125"]
    assert ".op" in job.deck.splitlines() and ".tran" not in job.deck
    assert job.name == "tt/FAKE/leak/hand"


def test_settling_run_that_lost_its_state_or_holds_no_node_raises():
    with pytest.raises(AtlasError, match="net 9 ends at 0.2 V in the settling run"):
        power.point_jobs(Context, [meta()], [[settled({"v(n_m9_g)": [VDD, 0.2]})]])
    # only nodes held by sources and a device-internal node are left
    pins_only = dict(meta(), state={"CLK": 0, "D": 1})
    with pytest.raises(AtlasError, match="no node voltage"):
        power.point_jobs(Context, [pins_only], [[settled(extra=("v(n_m9_g)", "v(qn)", "v(n_m4_s)"))]])
    with pytest.raises(AtlasError, match="1 settling results for 2 runs"):
        power.point_jobs(Context, [meta(), meta()], [[settled()]])
    with pytest.raises(AtlasError, match="settling run left no plot"):
        power.point_jobs(Context, [meta()], [[]])


# ngspice runs

def held_states(context, runner, wanted):
    """Settled states whose label holds every text of wanted, run to their operating points."""
    states = margins.read_states(context, runner.run(margins.state_jobs(context)))
    jobs, metas = power.settle_jobs(context, states)
    chosen = [(j, m) for j, m in zip(jobs, metas) if all(text in m["label"] for text in wanted)]
    settled_runs = runner.run([j for j, _ in chosen])
    return [m for _, m in chosen], power.point_jobs(context, [m for _, m in chosen], settled_runs)


def test_every_reachable_state_of_a_flop_gets_one_operating_point(context_of, kit):
    context, build = context_of("tt_0p70v_25c", "DFFHQNx2_ASAP7_75t_R")
    runner = Runner(build, kit.osdi, workers=2)
    states = margins.read_states(context, runner.run(margins.state_jobs(context)))
    between = dict(states[0], QN=None)
    jobs, metas = power.settle_jobs(context, states + [between, states[0]])
    assert len(jobs) == len(states) == 8
    assert all(j.name.split("/")[2] == "leak" for j in jobs)
    assert "rshunt" not in jobs[0].deck and "vntol" not in jobs[0].deck
    (dropped,) = power.dropped_states(context, states + [between])
    assert "QN between the rails" in dropped
    points = power.point_jobs(context, metas, runner.run(jobs))
    out = power.reduce_leakage(context, metas, runner.run(points))
    assert {e["when"] for e in out["states"]} == {"!CLK & !D", "!CLK & D", "CLK & !D", "CLK & D"}
    assert out["mean"] == pytest.approx(np.mean([e["power"] for e in out["states"]]))


@pytest.mark.parametrize("name, tight", [("reltol", "reltol=1e-4"), ("abstol", "abstol=1e-14")])
def test_operating_point_does_not_move_with_solver_tolerances(context_of, kit, name, tight):
    # the DHLx1 state whose settled transient moved 7.6% with the print step
    context, build = context_of("tt_0p70v_25c", "DHLx1_ASAP7_75t_R")
    runner = Runner(build, kit.osdi, workers=2)
    metas, points = held_states(context, runner, ["CLK=0 D=1", "7~1"])
    assert len(points) == 1
    deck = points[0].deck
    assert "reltol=1e-3" in deck
    tightened = deck.replace("reltol=1e-3", "reltol=1e-4" if name == "reltol" else f"reltol=1e-3 {tight}")
    assert tight in tightened
    usual, other = runner.run([points[0], Job(points[0].name + f" {name}", tightened)])
    first = power.measure_leakage(usual[0], metas[0], VDD)
    second = power.measure_leakage(other[0], metas[0], VDD)
    assert second == pytest.approx(first, rel=1e-3)


TRAN_DECK = """margin-atlas leakage check by a long settled run: $cell at $corner
.include "$model"
.include "$netlist"
.option klu method=gear reltol=1e-3 trtol=0.15$options
.temp $temp
vdd VDD 0 $vdd
vss VSS 0 0
vCLK CLK 0 0
vD D 0 $vdd
.ic v($node)=$stored
.save i(vss) i(vCLK) i(vD) $vectors
.tran 10p 200n 0 10p
.end
"""


def window_mean(t, values, start, stop):
    window = (t >= start * t[-1]) & (t <= stop * t[-1])
    return float(np.trapezoid(values[window], t[window]) / (t[window][-1] - t[window][0]))


def test_operating_point_matches_a_long_settled_transient(context_of, kit):
    context, build = context_of("tt_0p70v_25c", "DHLx1_ASAP7_75t_R")
    runner = Runner(build, kit.osdi, workers=2)
    cell = context.cell
    nets = margins.state_nets(cell)
    storage = cell.storage_nodes()[0]
    vectors = " ".join(f"v({cell.probe_node(n)})" for n in nets)
    found = {}
    for stored in (0, 1):
        metas, points = held_states(context, runner, ["CLK=0 D=1", f"{storage}~{stored}"])
        ((point,),) = runner.run(points)
        deck = string.Template(TRAN_DECK).substitute(context.deck_values(), node=cell.probe_node(storage),
                                                     stored=VDD * stored, vectors=vectors)
        ((run,),) = runner.run([Job(f"tt_0p70v_25c/{cell.name}/leak/long {stored}", deck)])
        power.check_state(run, metas[0], VDD, -1, "long run")
        current = run["i(vss)"] + run["i(vCLK)"] + run["i(vD)"]
        third, fourth = (window_mean(run.scale, current, *share) for share in ((0.5, 0.75), (0.75, 1.0)))
        assert fourth == pytest.approx(third, rel=1e-3)
        late = VDD * window_mean(run.scale, current, 0.5, 1.0) / PICO
        found[stored] = (power.measure_leakage(point, metas[0], VDD), late)
    for by_point, by_run in found.values():
        assert by_point == pytest.approx(by_run, rel=0.02)
    # the two stored values differ by far more than the bound, so a swapped state would show
    assert abs(found[0][0] / found[1][0] - 1) > 0.1
