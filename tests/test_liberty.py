import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from margin_atlas import AtlasError, liberty
from margin_atlas.kit import Corner

CASE = json.loads((Path(__file__).resolve().parent / "cases" / "liberty_results.json").read_text())
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def write(cells=None):
    cells = CASE["cells"] if cells is None else cells
    return liberty.write_library("atlas_test", Corner(**CASE["corner"]), cells, CASE["descriptions"],
                                 CASE["areas"], "test")


def groups(text, head):
    # the Writer indents by depth, so a group ends at the first brace on its own indent
    return [body for _, body in re.findall(rf"^( *){re.escape(head)} \{{\n(.*?)^\1\}}", text, re.M | re.S)]


def group(text, head):
    found = groups(text, head)
    assert len(found) == 1, f"{len(found)} groups '{head}'"
    return found[0]


def attributes(body):
    """Simple attributes on the top level of a group body, each named once."""
    indent = len(body) - len(body.lstrip(" "))
    pairs = re.findall(rf"^ {{{indent}}}(\w+) : (.*);$", body, re.M)
    names = [name for name, _ in pairs]
    assert len(names) == len(set(names)), f"repeated attributes in {names}"
    return dict(pairs)


def numbers(text):
    return [float(x) for x in text.split(",")]


def table(body):
    return {"index_1": numbers(re.search(r'^ *index_1 \("(.*)"\);$', body, re.M).group(1)),
            "index_2": numbers(re.search(r'^ *index_2 \("(.*)"\);$', body, re.M).group(1)),
            "values": [numbers(row) for row in re.findall(r'^ *"(.*)",? \\$', body, re.M)]}


def pin(text, cell, name):
    """The cell's own pin group, not the one of its test_cell."""
    body = group(text, f"cell ({cell})")
    found = [(len(indent), inner) for indent, inner
             in re.findall(rf"^( *)pin \({name}\) \{{\n(.*?)^\1\}}", body, re.M | re.S)]
    top = [inner for indent, inner in found if indent == min(found)[0]]
    assert len(top) == 1, f"{len(top)} groups 'pin ({name})' in {cell}"
    return top[0]


# voltage groups

@pytest.mark.parametrize("cell, name, vil, vih", [
    ("FLOP", "CLK", 0.257, 0.301), ("FLOP", "D", 0.259, 0.298),
    ("LATCH", "CLK", 0.262, 0.305), ("LATCH", "D", 0.254, 0.296),
])
def test_input_pin_refers_to_its_input_voltage_group(cell, name, vil, vih):
    text = write()
    assert attributes(pin(text, cell, name))["input_voltage"] == f"{cell}_{name}"
    found = attributes(group(text, f"input_voltage ({cell}_{name})"))
    assert found == {"vil": f"{vil:g}", "vih": f"{vih:g}", "vimin": "0", "vimax": "0.55"}
    assert not groups(text, f"output_voltage ({cell}_{name})")


@pytest.mark.parametrize("cell, name, vol, voh", [("FLOP", "QN", 0.014, 0.535), ("LATCH", "Q", 0.016, 0.531)])
def test_output_pin_refers_to_its_output_voltage_group(cell, name, vol, voh):
    text = write()
    assert attributes(pin(text, cell, name))["output_voltage"] == f"{cell}_{name}"
    found = attributes(group(text, f"output_voltage ({cell}_{name})"))
    assert found == {"vol": f"{vol:g}", "voh": f"{voh:g}", "vomin": "0", "vomax": "0.55"}
    assert not groups(text, f"input_voltage ({cell}_{name})")


# pin limits and capacitance

def reversed_arcs():
    cells = copy.deepcopy(CASE["cells"])
    for cell in cells:
        cell["timing"]["arcs"].reverse()
    return cells


@pytest.mark.parametrize("cells", [None, reversed_arcs()], ids=["given", "reversed"])
def test_max_transition_is_the_greatest_input_transition(cells):
    text = write(cells)
    for cell, greatest in (("FLOP", "40"), ("LATCH", "60")):
        for name in ("CLK", "D"):
            assert attributes(pin(text, cell, name))["max_transition"] == greatest
        assert "max_transition" not in attributes(pin(text, cell, "QN" if cell == "FLOP" else "Q"))


@pytest.mark.parametrize("cells", [None, reversed_arcs()], ids=["given", "reversed"])
def test_max_capacitance_is_the_greatest_load(cells):
    text = write(cells)
    assert attributes(pin(text, "FLOP", "QN"))["max_capacitance"] == "4"
    # two arcs on one output: the greatest load of the smaller grid
    assert attributes(pin(text, "LATCH", "Q"))["max_capacitance"] == "3.5"


@pytest.mark.parametrize("cell, name, rise, fall, greatest", [
    ("FLOP", "CLK", "0.52", "0.61", "0.61"), ("FLOP", "D", "0.47", "0.43", "0.47"),
    ("LATCH", "CLK", "0.39", "0.41", "0.41"), ("LATCH", "D", "0.58", "0.55", "0.58"),
])
def test_capacitance_is_the_greater_of_rise_and_fall(cell, name, rise, fall, greatest):
    found = attributes(pin(write(), cell, name))
    assert (found["capacitance"], found["rise_capacitance"], found["fall_capacitance"]) == (greatest, rise, fall)


def test_default_pin_capacitances_appear_once():
    text = write()
    for name in ("default_input_pin_cap", "default_output_pin_cap", "default_inout_pin_cap"):
        assert re.findall(rf"^ *{name} : (.*);$", text, re.M) == ["0"]


# delay and slew tables

def test_tables_hold_their_own_values_and_templates():
    text = write()
    templates = {}
    for name in re.findall(r"^ *lu_table_template \((\w+)\) \{$", text, re.M):
        templates[name] = table(group(text, f"lu_table_template ({name})"))
    assert sorted(templates) == ["delay_template_2x3", "delay_template_2x3_1", "delay_template_2x3_2"]
    grids = {(tuple(t["index_1"]), tuple(t["index_2"])) for t in templates.values()}
    assert len(grids) == 3

    for cell in CASE["cells"]:
        for output in (p for p, d in CASE["descriptions"][cell["cell"]]["pins"].items() if d["role"] == "output"):
            timings = groups(pin(text, cell["cell"], output), "timing ()")
            arcs = cell["timing"]["arcs"]
            assert len(timings) == len(arcs)
            for arc, body in zip(arcs, timings):
                found = attributes(body)
                assert found["related_pin"] == f'"{arc["related_pin"]}"'
                assert found["timing_type"] == arc["timing_type"]
                assert found.get("when") == (f'"{arc["when"]}"' if "when" in arc else None)
                for kind in TABLES:
                    (name,) = re.findall(rf"^ *{kind} \((\w+)\) \{{$", body, re.M)
                    written = table(group(body, f"{kind} ({name})"))
                    assert written["index_1"] == arc["index_1"] and written["index_2"] == arc["index_2"]
                    assert written["values"] == arc[kind]
                    assert templates[name]["index_1"] == arc["index_1"]
                    assert templates[name]["index_2"] == arc["index_2"]


# refused result tables

@pytest.mark.parametrize("step", ["margins", "timing"])
def test_result_table_without_a_step_fails(step):
    cells = copy.deepcopy(CASE["cells"])
    del cells[1][step]
    with pytest.raises(AtlasError, match=f"LATCH at tt_0p55v_25c: no {step} results"):
        write(cells)


@pytest.mark.parametrize("key", ["capacitance", "arcs"])
def test_timing_results_without_a_part_fail(key):
    cells = copy.deepcopy(CASE["cells"])
    del cells[0]["timing"][key]
    with pytest.raises(AtlasError, match=f"FLOP: the timing results hold no {key}"):
        write(cells)


def test_pin_without_capacitance_fails():
    cells = copy.deepcopy(CASE["cells"])
    del cells[0]["timing"]["capacitance"]["D"]
    with pytest.raises(AtlasError, match="FLOP pin D: no capacitance"):
        write(cells)


@pytest.mark.parametrize("name", ["D", "QN"])
def test_pin_without_margins_fails(name):
    cells = copy.deepcopy(CASE["cells"])
    del cells[0]["margins"]["pins"][name]
    with pytest.raises(AtlasError, match=f"FLOP pin {name}: no noise margins"):
        write(cells)


# the six cells

SIX = json.loads((Path(__file__).resolve().parent / "cases" / "liberty_results_six.json").read_text())
WRITTEN_KEYS = ("clock_gating_integrated_cell", "ff", "latch", "statetable", "pins")


def write_six(cells=None, descriptions=None):
    return liberty.write_library("atlas_six", Corner(**SIX["corner"]), SIX["cells"] if cells is None else cells,
                                 SIX["descriptions"] if descriptions is None else descriptions, SIX["areas"], "test")


def six_cell(name):
    return next(c for c in SIX["cells"] if c["cell"] == name)


def index(body, number):
    found = re.findall(rf'^ *index_{number} \("(.*)"\);$', body, re.M)
    return [numbers(text) for text in found]


def one_d(body):
    return {"index_1": numbers(re.search(r'^ *index_1 \("(.*)"\);$', body, re.M).group(1)),
            "values": numbers(re.search(r'^ *values \("(.*)"\);$', body, re.M).group(1))}


def constraint_timing(text, cell, entry):
    found = [body for body in groups(pin(text, cell, entry["pin"]), "timing ()")
             if attributes(body)["timing_type"] == entry["timing_type"]
             and attributes(body)["related_pin"] == f'"{entry["related_pin"]}"']
    assert len(found) == 1
    return found[0]


def test_six_cell_descriptions_are_the_project_ones(project):
    for name, description in SIX["descriptions"].items():
        assert description == {k: v for k, v in project.cell(name).items() if k in WRITTEN_KEYS}


def test_six_cell_table_entries_are_distinct():
    entries = []
    for cell in SIX["cells"]:
        timing = cell["timing"]
        for entry in timing["arcs"] + timing["constraints"]:
            for key, value in entry.items():
                if key.startswith(("cell_", "rise_", "fall_")) and not key.endswith("side_states"):
                    entries += [v for row in value for v in (row if isinstance(row, list) else [row])]
        entries += [state["power"] for state in cell["timing"]["leakage"]["states"]]
    assert len(entries) == len(set(entries))


@pytest.mark.parametrize("cell", [c["cell"] for c in SIX["cells"]])
def test_constraint_groups_hold_their_tables(cell):
    text = write_six()
    for entry in six_cell(cell)["timing"]["constraints"]:
        body = constraint_timing(text, cell, entry)
        assert "timing_sense" not in attributes(body)
        pulse = entry["timing_type"] == "min_pulse_width"
        for kind in ("rise_constraint", "fall_constraint"):
            heads = re.findall(rf"^ *{kind} \((\w+)\) \{{$", body, re.M)
            if kind not in entry:
                assert heads == []
                continue
            (template,) = heads
            written = group(body, f"{kind} ({template})")
            template_body = group(text, f"lu_table_template ({template})")
            variables = attributes(template_body)
            if pulse:
                assert template.startswith("pulse_template_")
                assert variables == {"variable_1": "related_pin_transition"}
                assert one_d(written) == {"index_1": entry["index_1"], "values": entry[kind]}
                assert (index(template_body, 1), index(template_body, 2)) == ([entry["index_1"]], [])
            else:
                assert template.startswith("constraint_template_")
                assert variables == {"variable_1": "constrained_pin_transition",
                                     "variable_2": "related_pin_transition"}
                assert table(written) == {"index_1": entry["index_1"], "index_2": entry["index_2"],
                                          "values": entry[kind]}
                assert (index(template_body, 1), index(template_body, 2)) == \
                    ([entry["index_1"]], [entry["index_2"]])


def test_pulse_width_sits_on_its_own_pin():
    text = write_six()
    body = constraint_timing(text, "DFFASRHQNx1_ASAP7_75t_R",
                             {"pin": "SETN", "related_pin": "SETN", "timing_type": "min_pulse_width"})
    assert re.findall(r"^ *(\w+_constraint) \(", body, re.M) == ["fall_constraint"]


def test_each_constraint_grid_has_its_own_template():
    text = write_six()
    names = re.findall(r"^ *lu_table_template \((\w+)\) \{$", text, re.M)
    assert sorted(n for n in names if not n.startswith("delay")) == [
        "constraint_template_3x3", "constraint_template_4x3", "pulse_template_3", "pulse_template_3_1"]
    setup = constraint_timing(text, "DFFASRHQNx1_ASAP7_75t_R",
                              {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"})
    assert "rise_constraint (constraint_template_4x3)" in setup
    pulse = group(text, "lu_table_template (pulse_template_3_1)")
    assert (index(pulse, 1), index(pulse, 2)) == ([[5, 80, 320]], [])
    width = constraint_timing(text, "DFFASRHQNx1_ASAP7_75t_R",
                              {"pin": "RESETN", "related_pin": "RESETN", "timing_type": "min_pulse_width"})
    assert "fall_constraint (pulse_template_3_1)" in width

    # same size, other values: a second 3x3 template
    cells = copy.deepcopy(SIX["cells"])
    hold = next(e for e in cells[0]["timing"]["constraints"] if e["timing_type"] == "hold_rising")
    hold["index_2"] = [5, 40, 300]
    text = write_six(cells)
    assert "constraint_template_3x3_1" in re.findall(r"^ *lu_table_template \((\w+)\) \{$", text, re.M)
    body = constraint_timing(text, cells[0]["cell"], hold)
    assert table(group(body, "rise_constraint (constraint_template_3x3_1)"))["index_2"] == [5, 40, 300]
    assert table(group(text, "lu_table_template (constraint_template_3x3_1)"))["index_2"] == [5, 40, 300]


def test_one_edge_arcs_write_only_their_tables():
    text = write_six()
    timings = groups(pin(text, "DFFASRHQNx1_ASAP7_75t_R", "QN"), "timing ()")
    found = {attributes(body)["related_pin"]: body for body in timings}
    expected = {'"CLK"': ("rising_edge", '"SETN & RESETN"', TABLES),
                '"SETN"': ("clear", '"RESETN"', ("cell_fall", "fall_transition")),
                '"RESETN"': ("preset", '"SETN"', ("cell_rise", "rise_transition"))}
    assert sorted(found) == sorted(expected)
    arcs = {f'"{a["related_pin"]}"': a for a in six_cell("DFFASRHQNx1_ASAP7_75t_R")["timing"]["arcs"]}
    for related, (kind, when, tables) in expected.items():
        body = found[related]
        assert attributes(body)["timing_type"] == kind
        assert attributes(body)["when"] == when
        heads = re.findall(r"^ *(\w+) \((delay_template_\w+)\) \{$", body, re.M)
        assert [name for name, _ in heads] == list(tables)
        for name, template in heads:
            assert table(group(body, f"{name} ({template})"))["values"] == arcs[related][name]
    assert "side_states" not in text


def test_state_groups_keep_enums_bare():
    text = write_six()
    ff = group(group(text, "cell (DFFASRHQNx1_ASAP7_75t_R)"), "ff (IQ, IQN)")
    assert attributes(ff) == {"clocked_on": '"CLK"', "next_state": '"D"', "clear": '"!RESETN"',
                              "preset": '"!SETN"', "clear_preset_var1": "H", "clear_preset_var2": "L"}
    latch = group(group(text, "cell (DLLx1_ASAP7_75t_R)"), "latch (IQ, IQN)")
    assert attributes(latch) == {"enable": '"!CLK"', "data_in": '"D"'}
    scan = groups(group(text, "cell (SDFLx1_ASAP7_75t_R)"), "ff (IQ, IQN)")
    assert [attributes(body)["next_state"] for body in scan] == ['"(SE & SI) | (!SE & D)"', '"D"']
    assert {attributes(body)["clocked_on"] for body in scan} == {'"!CLK"'}


def test_clock_gate_cell_has_its_statetable_and_gate_pins():
    text = write_six()
    cell = group(text, "cell (ICGx1_ASAP7_75t_R)")
    assert attributes(cell)["clock_gating_integrated_cell"] == '"latch_posedge_precontrol"'
    statetable = group(cell, 'statetable ("CLK ENA SE", "IQ")')
    rows = re.search(r'table : "(.*)";', statetable, re.S).group(1)
    assert [row.strip() for row in rows.replace("\\\n", "").split(",")] == \
        SIX["descriptions"]["ICGx1_ASAP7_75t_R"]["statetable"]["table"]
    gate_pins = {"CLK": "clock_gate_clock_pin", "ENA": "clock_gate_enable_pin", "SE": "clock_gate_test_pin",
                 "GCLK": "clock_gate_out_pin"}
    for name, flag in gate_pins.items():
        found = attributes(pin(text, "ICGx1_ASAP7_75t_R", name))
        assert [k for k in found if k.startswith("clock_gate_")] == [flag]
        assert found[flag] == "true"
    gclk = attributes(pin(text, "ICGx1_ASAP7_75t_R", "GCLK"))
    assert (gclk["state_function"], gclk["internal_node"]) == ('"CLK & IQ"', '"IQ"')
    assert "function" not in gclk
    # a scan enable outside a clock gate is a plain input
    assert "clock_gate_" not in group(text, "cell (SDFLx1_ASAP7_75t_R)")
    assert text.count("clock_gating_integrated_cell") == 1 and text.count("statetable") == 1


def test_scan_flop_has_a_test_cell():
    text = write_six()
    assert text.count("test_cell ()") == 1
    test_cell = group(group(text, "cell (SDFLx1_ASAP7_75t_R)"), "test_cell ()")
    found = {name: attributes(group(test_cell, f"pin ({name})")) for name in ("CLK", "D", "SE", "SI", "QN")}
    assert found["SI"] == {"direction": "input", "signal_type": "test_scan_in"}
    assert found["SE"] == {"direction": "input", "signal_type": "test_scan_enable"}
    assert found["CLK"] == found["D"] == {"direction": "input"}
    assert found["QN"] == {"direction": "output", "function": '"IQN"', "signal_type": "test_scan_out_inverted"}
    assert attributes(group(test_cell, "ff (IQ, IQN)")) == {"clocked_on": '"!CLK"', "next_state": '"D"'}


def test_leakage_is_the_mean_and_one_group_per_state():
    text = write_six()
    for cell in SIX["cells"]:
        body = group(text, f"cell ({cell['cell']})")
        assert attributes(body)["cell_leakage_power"] == liberty.fmt(cell["timing"]["leakage"]["mean"])
        written = [attributes(g) for g in groups(body, "leakage_power ()")]
        assert written == [{"when": f'"{s["when"]}"', "value": liberty.fmt(s["power"])}
                           for s in cell["timing"]["leakage"]["states"]]


def test_cell_without_leakage_gets_neither():
    cells = copy.deepcopy(SIX["cells"])
    del cells[2]["timing"]["leakage"]
    body = group(write_six(cells), f"cell ({cells[2]['cell']})")
    assert "leakage" not in body
    assert "cell_leakage_power" in group(write_six(cells), f"cell ({cells[1]['cell']})")


# refused six-cell inputs

def changed(cell, change):
    cells = copy.deepcopy(SIX["cells"])
    change(next(c for c in cells if c["cell"] == cell))
    return cells


def arc(cell, related):
    return next(a for a in cell["timing"]["arcs"] if a["related_pin"] == related)


def constraint(cell, name, timing_type):
    return next(c for c in cell["timing"]["constraints"] if c["pin"] == name and c["timing_type"] == timing_type)


FLOP = "DFFHQNx2_ASAP7_75t_R"
SET_RESET = "DFFASRHQNx1_ASAP7_75t_R"


@pytest.mark.parametrize("change, message", [
    (lambda c: arc(c, "CLK").pop("rise_transition"), "cell_rise without rise_transition"),
    (lambda c: arc(c, "CLK").pop("cell_fall"), "fall_transition without cell_fall"),
    (lambda c: [arc(c, "CLK").pop(k) for k in TABLES], "no delay tables"),
    (lambda c: arc(c, "CLK").pop("index_2"), "an arc has no index_2"),
    (lambda c: arc(c, "CLK")["cell_rise"].append([1, 2, 3, 4]), "cell_rise must be 3 rows of 4 numbers"),
    (lambda c: arc(c, "CLK")["cell_rise"].pop(), "cell_rise must be 3 rows of 4 numbers"),
    (lambda c: arc(c, "CLK")["fall_transition"][1].append(5), "fall_transition must be 3 rows of 4"),
    (lambda c: arc(c, "CLK")["fall_transition"][1].pop(), "fall_transition must be 3 rows of 4"),
    (lambda c: arc(c, "CLK")["cell_fall"][2].__setitem__(0, float("nan")), "cell_fall holds a value that is not"),
    (lambda c: arc(c, "CLK")["cell_fall"][2].__setitem__(0, None), "cell_fall holds a value that is not"),
    (lambda c: arc(c, "CLK")["cell_fall"][2].__setitem__(0, "61.5"), "cell_fall holds a value that is not"),
    (lambda c: arc(c, "CLK").__setitem__("index_1", [5, 40, 40]), r"index_1 \[5, 40, 40\] does not increase"),
    (lambda c: arc(c, "CLK").__setitem__("index_2", []), "index_2 must be a non-empty list"),
    (lambda c: arc(c, "CLK").__setitem__("pin", "CLK"), "CLK is not an output"),
    (lambda c: arc(c, "CLK").__setitem__("related_pin", "CK"), "CK is not a pin"),
])
def test_garbled_arc_fails(change, message):
    with pytest.raises(AtlasError, match=f"{FLOP}.*{message}"):
        write_six(changed(FLOP, change))


def copy_edge(arc, source, target):
    for a, b in zip(liberty.EDGE_TABLES[source], liberty.EDGE_TABLES[target]):
        arc[b] = arc[a]


@pytest.mark.parametrize("related, source, target, message", [
    ("SETN", "fall", "rise", "a clear arc only falls"),
    ("RESETN", "rise", "fall", "a preset arc only rises"),
])
def test_asynchronous_arc_with_the_other_edge_fails(related, source, target, message):
    cells = changed(SET_RESET, lambda c: copy_edge(arc(c, related), source, target))
    with pytest.raises(AtlasError, match=f"{SET_RESET} {related}->QN: {message}"):
        write_six(cells)


@pytest.mark.parametrize("change, message", [
    (lambda c: constraint(c, "D", "setup_rising").__setitem__("timing_type", "setup"), "unknown constraint type"),
    (lambda c: [constraint(c, "D", "hold_rising").pop(k) for k in ("rise_constraint", "fall_constraint")],
     "neither rise_constraint nor fall_constraint"),
    (lambda c: constraint(c, "D", "hold_rising").pop("index_2"), "hold_rising D by CLK: no index_2"),
    (lambda c: constraint(c, "D", "hold_rising").pop("index_1"), "a constraint has no index_1"),
    (lambda c: constraint(c, "D", "setup_rising")["rise_constraint"].append([1, 2, 3]),
     "rise_constraint must be 3 rows of 3"),
    (lambda c: constraint(c, "D", "setup_rising")["fall_constraint"][0].pop(), "fall_constraint must be 3 rows"),
    (lambda c: constraint(c, "D", "setup_rising")["rise_constraint"][0].__setitem__(1, float("inf")),
     "rise_constraint holds a value that is not"),
    (lambda c: constraint(c, "D", "setup_rising").__setitem__("index_2", [40, 5, 320]), "does not increase"),
    (lambda c: constraint(c, "CLK", "min_pulse_width").__setitem__("index_2", [5, 40, 320]),
     "a pulse width table has no index_2"),
    (lambda c: constraint(c, "CLK", "min_pulse_width")["rise_constraint"].append(7.5),
     "rise_constraint must be 3 numbers"),
    (lambda c: constraint(c, "CLK", "min_pulse_width")["fall_constraint"].pop(), "fall_constraint must be 3"),
    (lambda c: constraint(c, "CLK", "min_pulse_width").__setitem__("fall_constraint", [[1, 2, 3]] * 3),
     "fall_constraint must be 3 numbers"),
    (lambda c: constraint(c, "CLK", "min_pulse_width").__setitem__("related_pin", "D"),
     "a pulse width is related to its own pin"),
    (lambda c: constraint(c, "D", "setup_rising").__setitem__("pin", "QN"), "QN is not an input"),
    (lambda c: constraint(c, "D", "setup_rising").__setitem__("related_pin", "CK"), "CK is not an input"),
])
def test_garbled_constraint_fails(change, message):
    with pytest.raises(AtlasError, match=f"{FLOP}.*{message}"):
        write_six(changed(FLOP, change))


def leakage_mean(value):
    return lambda c: c["timing"]["leakage"].__setitem__("mean", value)


LEAST, GREATEST = 1080.5, 1110.5


@pytest.mark.parametrize("change, message", [
    (lambda c: c["timing"]["leakage"].pop("mean"), "leakage has no mean"),
    (leakage_mean(None), "leakage has no mean"),
    (leakage_mean(LEAST - 0.01), "mean 1080.49 pW lies outside its states"),
    (leakage_mean(GREATEST + 0.01), "mean 1110.51 pW lies outside its states"),
    (lambda c: c["timing"]["leakage"].__setitem__("states", []), "leakage needs a list of states"),
    (lambda c: c["timing"]["leakage"].pop("states"), "leakage needs a list of states"),
    (lambda c: c["timing"].__setitem__("leakage", 1095.5), "leakage needs a list of states"),
    (lambda c: c["timing"]["leakage"]["states"][1].pop("when"), "a leakage state has no condition"),
    (lambda c: c["timing"]["leakage"]["states"][1].__setitem__("when", " "), "a leakage state has no condition"),
    (lambda c: c["timing"]["leakage"]["states"][2].pop("power"), 'when "!CLK & D & !SETN & !RESETN" has no power'),
    (lambda c: c["timing"]["leakage"]["states"][2].__setitem__("power", float("nan")), "has no power figure"),
    (lambda c: c["timing"]["leakage"]["states"][3].__setitem__("when", c["timing"]["leakage"]["states"][0]["when"]),
     "is given twice"),
])
def test_garbled_leakage_fails(change, message):
    with pytest.raises(AtlasError, match=f"{SET_RESET}: .*{message}"):
        write_six(changed(SET_RESET, change))


@pytest.mark.parametrize("mean", [LEAST, GREATEST])
def test_leakage_mean_may_equal_a_state(mean):
    text = write_six(changed(SET_RESET, leakage_mean(mean)))
    assert attributes(group(text, f"cell ({SET_RESET})"))["cell_leakage_power"] == liberty.fmt(mean)


def changed_description(cell, change):
    descriptions = copy.deepcopy(SIX["descriptions"])
    change(descriptions[cell])
    return descriptions


@pytest.mark.parametrize("cell, change, message", [
    ("ICGx1_ASAP7_75t_R", lambda d: d["statetable"]["table"].__setitem__(1, "L H : - : H"),
     "statetable row 'L H : - : H' does not fit 3 inputs and 1 internal"),
    ("ICGx1_ASAP7_75t_R", lambda d: d["statetable"]["table"].__setitem__(3, "H - - : - : N : L"),
     "does not fit 3 inputs"),
    ("ICGx1_ASAP7_75t_R", lambda d: d["statetable"].pop("internal"), "a statetable needs inputs, internal"),
    ("ICGx1_ASAP7_75t_R", lambda d: d["pins"]["GCLK"].pop("state_function"),
     "pin GCLK: an output needs a function or a state_function"),
    (SET_RESET, lambda d: d["ff"].__setitem__("clear_preset_var1", "Q"),
     "clear_preset_var1 is 'Q', but Liberty takes one of L, H, N, T, X"),
    (SET_RESET, lambda d: d["ff"].__setitem__("clear_preset_var2", "h"), "clear_preset_var2 is 'h'"),
])
def test_garbled_description_fails(cell, change, message):
    with pytest.raises(AtlasError, match=f"{cell}.*{message}"):
        write_six(descriptions=changed_description(cell, change))


@pytest.mark.parametrize("change, message", [
    (lambda d: d["pins"]["SI"].__setitem__("role", "data"), "a scan flop needs one scan_in"),
    (lambda d: d["pins"]["QN"].__setitem__("function", "!IQ"), "scan output QN must give IQ or IQN"),
])
def test_scan_flop_that_does_not_fit_a_test_cell_fails(change, message):
    with pytest.raises(AtlasError, match=message):
        write_six(descriptions=changed_description("SDFLx1_ASAP7_75t_R", change))


# the written library in OpenSTA and Yosys

CASES = Path(__file__).resolve().parent / "cases"


def run_tool(command, cwd):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not installed, so the library was not read")
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    return done.returncode, (done.stdout + done.stderr).splitlines()


def sta_lines(tmp_path, text, script):
    (tmp_path / "atlas.lib").write_text(text)
    (tmp_path / "read.tcl").write_text("read_liberty atlas.lib\n" + script)
    code, lines = run_tool(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], tmp_path)
    assert code == 0, lines
    return lines


def yosys_lines(tmp_path, text):
    (tmp_path / "atlas.lib").write_text(text)
    return run_tool(["yosys", "-p", "read_liberty -lib atlas.lib"], tmp_path)


def complaints(lines):
    return [line for line in lines if re.search(r"warning|error", line, re.I)]


def test_opensta_reads_the_six_cells_without_a_word(tmp_path):
    lines = sta_lines(tmp_path, write_six(), 'puts "CELLS [llength [get_lib_cells */*]]"\n')
    assert lines == ["CELLS 6"]


def test_yosys_reads_the_six_cells_without_a_warning(tmp_path):
    code, lines = yosys_lines(tmp_path, write_six())
    assert code == 0 and complaints(lines) == []
    assert "Imported 6 cell types from liberty file." in lines


def test_tool_complaints_are_seen(tmp_path):
    text = write_six().replace("clear_preset_var1 : H;", "clear_preset_var1 : Q;")
    lines = sta_lines(tmp_path, text, "")
    assert len(complaints(lines)) == 1 and "clear_preset_var1 value Q not recognized" in lines[0]
    code, lines = yosys_lines(tmp_path, write_six().replace("direction : input;", "direction : in;", 1))
    assert code != 0 and complaints(lines) == ["ERROR: Missing or invalid direction for pin CLK on cell "
                                               "DFFHQNx2_ASAP7_75t_R."]


def test_opensta_takes_the_clock_gate_as_one(tmp_path):
    script = f"""read_verilog {CASES / 'clock_gate_top.v'}
link_design clock_gate_top
create_clock -name clk -period 2000 [get_ports clk]
puts "gate [get_property [get_cells gate] is_clock_gate]"
puts "flop [get_property [get_cells data_flop] is_clock_gate]"
puts "clocks [get_full_name [get_property [get_pins data_flop/CLK] clocks]]"
"""
    lines = sta_lines(tmp_path, write_six(), script)
    assert lines == ["gate 1", "flop 0", "clocks clk"]


def test_opensta_weighs_leakage_by_its_when_conditions(tmp_path):
    # D of enable_flop held high leaves the two states with D, each half the time
    script = f"""read_verilog {CASES / 'clock_gate_top.v'}
link_design clock_gate_top
create_clock -name clk -period 2000 [get_ports clk]
set_power_activity -input_ports enable -activity 0 -duty 1
report_power -instances [get_cells enable_flop] -digits 6
"""
    lines = sta_lines(tmp_path, write_six(), script)
    states = {s["when"]: s["power"] for s in six_cell("DFFHQNx2_ASAP7_75t_R")["timing"]["leakage"]["states"]}
    expected = (states["!CLK & D"] + states["CLK & D"]) / 2 * 1e-12
    (row,) = [line.split() for line in lines if line.endswith("enable_flop")]
    assert float(row[2]) == pytest.approx(expected, rel=1e-6)
    assert float(row[2]) != pytest.approx(six_cell("DFFHQNx2_ASAP7_75t_R")["timing"]["leakage"]["mean"] * 1e-12)
