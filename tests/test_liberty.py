import copy
import json
import re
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
    return group(group(text, f"cell ({cell})"), f"pin ({name})")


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
