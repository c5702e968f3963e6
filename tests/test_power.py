import string

import numpy as np
import pytest

from margin_atlas import AtlasError, margins, power
from margin_atlas.jobs import Job, Runner
from margin_atlas.rawfile import Plot

VDD = 0.7
PICO = 1e-12
STOP = 1e-6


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


# measurement from hand-made plots

NETS = {"CLK": "CLK", "D": "D", "9": "N_M9_g", "QN": "QN"}
STATE = {"CLK": 0, "D": 1, "9": 1, "QN": 0}


def meta(shunt=None, state=STATE):
    return {"what": "hand", "levels": {"CLK": state["CLK"], "D": state["D"]}, "state": dict(state),
            "shunt_ohms": shunt, "stop_s": STOP, "probes": NETS}


def plot(vss, clk, d, vdd=-15e-9, drift=0.0, stop=STOP, levels=None, points=401):
    t = np.linspace(0, stop, points)
    # a current that creeps by drift over the run, as an unsettled node would make it
    creep = 1 + drift * t / STOP
    columns = {"time": t, "i(vdd)": np.full_like(t, vdd), "i(vss)": vss * creep,
               "i(vclk)": np.full_like(t, clk), "i(vd)": np.full_like(t, d)}
    for net, probe in NETS.items():
        columns[f"v({probe})"] = np.full_like(t, VDD * (levels or STATE)[net])
    names = [n.lower() for n in columns]
    return Plot("Transient Analysis", "real", names, np.column_stack(list(columns.values())))


def test_power_is_the_returned_current_with_its_sign():
    # VSS returns 280 pA, the low CLK pin 1 pA, and the high D pin feeds 2 pA into the cell;
    # the VDD source reads a wild figure that must not be used
    figures = power.measure_leakage(plot(280 * PICO, 1 * PICO, -2 * PICO), meta(), VDD)
    assert figures["power"] == pytest.approx(0.7 * 279, rel=1e-9)
    assert figures["settling"] == pytest.approx(1.0)
    # a cell whose currents all flow the wrong way returns a negative current
    with pytest.raises(AtlasError, match="not a positive current"):
        power.measure_leakage(plot(-280 * PICO, -1 * PICO, 2 * PICO), meta(), VDD)


def test_shunted_high_pin_keeps_its_gate_current_only():
    one = VDD / 1e10
    # 23 shunts on the D net and 2 pA of gate current; the low CLK pin feeds no shunt
    figures = power.measure_leakage(plot(265 * PICO, 1 * PICO, -2 * PICO - 23 * one), meta(1e10), VDD)
    assert figures["power"] == pytest.approx(0.7 * 264, rel=1e-9)
    # a gate current just past a quarter of one shunt's current cannot be told apart
    with pytest.raises(AtlasError, match="no whole number"):
        power.measure_leakage(plot(265 * PICO, 1 * PICO, -0.26 * one - 23 * one), meta(1e10), VDD)
    power.measure_leakage(plot(265 * PICO, 1 * PICO, -0.24 * one - 23 * one), meta(1e10), VDD)


def test_settling_limit_in_both_directions():
    # the window means differ by about a quarter of the drift over the run
    for drift, settled in ((0.038, True), (-0.038, True), (0.042, False), (-0.042, False)):
        run = plot(280 * PICO, 0.0, 0.0, drift=drift)
        if settled:
            power.measure_leakage(run, meta(), VDD)
        else:
            with pytest.raises(AtlasError, match="not settled"):
                power.measure_leakage(run, meta(), VDD)


def test_run_that_ends_early_or_leaves_its_state_raises():
    with pytest.raises(AtlasError, match="ended"):
        power.measure_leakage(plot(280 * PICO, 0.0, 0.0, stop=0.9 * STOP), meta(), VDD)
    with pytest.raises(AtlasError, match="net 9 ended at level 0"):
        power.measure_leakage(plot(280 * PICO, 0.0, 0.0, levels=dict(STATE, **{"9": 0})), meta(), VDD)


def test_plot_without_the_vss_current_raises():
    run = plot(280 * PICO, 0.0, 0.0)
    kept = [i for i, name in enumerate(run.variables) if name != "i(vss)"]
    garbled = Plot(run.name, run.flags, [run.variables[i] for i in kept], run.data[:, kept])
    with pytest.raises(AtlasError, match=r"no vector i\(vss\)"):
        power.measure_leakage(garbled, meta(), VDD)


# reduction to when entries and the cell's mean

class Context:
    vdd = VDD
    description = {"pins": {"CLK": {}, "D": {}, "QN": {}}}

    class cell:
        name = "FAKE"
        inputs = ["D", "CLK"]

    class corner:
        name = "tt"


def runs(powers):
    """Runs of the given pW in the given (CLK, D, 9, QN) states."""
    metas, results = [], []
    for (clk, d, stored, qn), pw in powers:
        state = {"CLK": clk, "D": d, "9": stored, "QN": qn}
        metas.append(meta(state=state))
        results.append([plot(pw / 0.7 * PICO, 0.0, 0.0, levels=state)])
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


# against a second simulation: the operating point of one state of DFFHQNx2

OP_DECK = """margin-atlas leakage check by operating point: $cell at $corner
.include "$model"
.include "$netlist"
.option klu method=gear reltol=1e-3 trtol=0.15$options
.temp $temp
vdd VDD 0 $vdd
vss VSS 0 0
vCLK CLK 0 0
vD D 0 0
.nodeset v(QN)=$vdd
.save i(vss) i(vCLK) i(vD) $vectors
.op
.end
"""


def test_transient_leakage_matches_the_operating_point(context_of, kit):
    context, build = context_of("tt_0p70v_25c", "DFFHQNx2_ASAP7_75t_R")
    runner = Runner(build, kit.osdi, workers=2)
    cell = context.cell
    nets = margins.state_nets(cell)
    vectors = " ".join(f"v({cell.probe_node(n)})" for n in nets)
    deck = string.Template(OP_DECK).substitute(context.deck_values(), vectors=vectors)
    (op,) = runner.run([Job("tt_0p70v_25c/DFFHQNx2_ASAP7_75t_R/leak/op check", deck)])[0]
    landed = {n: margins.logic_level(float(op[f"v({cell.probe_node(n)})"][0]), VDD) for n in nets}
    assert None not in landed.values()
    op_pw = VDD * (op["i(vss)"][0] + op["i(vCLK)"][0] + op["i(vD)"][0]) / PICO

    states = margins.read_states(context, runner.run([j for j in margins.state_jobs(context)
                                                      if "CLK=0 D=0" in j.name]))
    assert landed in states
    jobs, metas = power.leakage_jobs(context, [landed])
    (runs,) = runner.run(jobs)
    figures = power.measure_leakage(runs[0], metas[0], VDD)
    assert abs(figures["settling"] - 1) < power.SETTLED_SHARE
    assert figures["power"] == pytest.approx(op_pw, rel=0.02)
    # about 200 pW at 0.7 V, so a factor of 2 or a sign would show
    assert 100 < op_pw < 400


# listed miss (signoff/pending, plan:power): the DFFHQNx2 state CLK=0 D=1 moves 1.1% between
# the quarters of its 10 us run, past the 1% settling check
@pytest.mark.xfail(strict=True, raises=AtlasError, reason="a DFFHQNx2 state misses the settling check")
def test_every_reachable_state_of_a_flop_gets_one_run(context_of, kit):
    context, build = context_of("tt_0p70v_25c", "DFFHQNx2_ASAP7_75t_R")
    runner = Runner(build, kit.osdi, workers=2)
    states = margins.read_states(context, runner.run(margins.state_jobs(context)))
    between = dict(states[0], QN=None)
    jobs, metas = power.leakage_jobs(context, states + [between, states[0]])
    assert len(jobs) == len(states)
    assert all(j.name.split("/")[2] == "leak" for j in jobs)
    assert "rshunt" not in jobs[0].deck and "vntol" not in jobs[0].deck
    (dropped,) = power.dropped_states(context, states + [between])
    assert "QN between the rails" in dropped
    out = power.reduce_leakage(context, metas, runner.run(jobs))
    assert {e["when"] for e in out["states"]} == {"!CLK & !D", "!CLK & D", "CLK & !D", "CLK & D"}
    assert out["mean"] == pytest.approx(np.mean([e["power"] for e in out["states"]]))
