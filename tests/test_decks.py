import re

import numpy as np

from margin_atlas import margins
from margin_atlas.jobs import Runner


def test_curve_deck_saves_only_named_vectors(context_of, kit):
    context, build = context_of("tt_0p70v_25c", "DHLx1_ASAP7_75t_R")
    curve = margins.Curve("D", "input", 2, "D", ("8",), (("CLK", 1),), (("4", 0), ("6", 1), ("7", 0)), False)
    job, swept, measured = margins.curve_job(context, curve)
    saves = re.findall(r"^\.save (.*)$", job.deck, re.MULTILINE)
    assert saves == [" ".join([swept] + measured)]
    assert job.deck.splitlines()[0].startswith("margin-atlas transfer curve")
    plot = Runner(build, kit.osdi, workers=1).run([job])[0][0]
    assert plot.variables == ["v(v-sweep)", swept.lower(), *[m.lower() for m in measured]]
    # D drives the open latch's storage node through one inverting stage
    figures = margins.unity_points(plot[swept], plot[measured[0]])
    assert 0.2 < figures["vil"] < 0.35 < figures["vih"] < 0.5


def test_dffhqnx2_operating_point_under_the_solver_options(context_of, kit):
    context, build = context_of("tt_0p70v_25c", "DFFHQNx2_ASAP7_75t_R")
    jobs = margins.state_jobs(context)
    assert all(".option klu method=gear reltol=1e-3 trtol=0.15" in j.deck for j in jobs)
    results = Runner(build, kit.osdi, workers=2).run(jobs[:2])
    for plots in results:
        plot = plots[0]
        for name in plot.variables[1:]:
            assert np.all(np.isfinite(plot[name]))
    states = margins.read_states(context, results)
    assert all(level is not None for state in states for level in state.values())


def test_both_stored_values_are_reached(context_of, kit):
    context, build = context_of("tt_0p70v_25c", "DFFHQNx2_ASAP7_75t_R")
    jobs = [j for j in margins.state_jobs(context) if "CLK=0 D=0" in j.name]
    states = margins.read_states(context, Runner(build, kit.osdi, workers=2).run(jobs))
    # with the clock low the slave holds either value, which .nodeset alone did not give
    assert {s["QN"] for s in states} == {0, 1}
    assert all(s["CLK"] == 0 and s["D"] == 0 for s in states)
