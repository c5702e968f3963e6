"""Liberty writer: one library per corner from the result tables, in the kit's units and thresholds."""

import math

from margin_atlas import AtlasError

INDENT = "  "

EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling",
                    "recovery_rising", "removal_rising", "min_pulse_width")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

# Liberty takes these state group values as bare enums, not strings
CLEAR_PRESET_LEVELS = ("L", "H", "N", "T", "X")
STATE_ENUMS = {"clear_preset_var1": CLEAR_PRESET_LEVELS, "clear_preset_var2": CLEAR_PRESET_LEVELS}

CLOCK_GATE_PINS = {"clock": "clock_gate_clock_pin", "enable": "clock_gate_enable_pin",
                   "scan_enable": "clock_gate_test_pin", "output": "clock_gate_out_pin"}


def fmt(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def quoted_list(values):
    return '"' + ", ".join(fmt(v) for v in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append(INDENT * self.depth + text)

    def open(self, head):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def text(self):
        return "\n".join(self.lines) + "\n"


# input checks

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_index(where, name, index):
    if not isinstance(index, list) or not index or not all(is_number(v) for v in index):
        raise AtlasError(f"{where}: {name} must be a non-empty list of numbers, not {index!r}")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise AtlasError(f"{where}: {name} {index} does not increase")


def check_table(where, name, values, rows, columns):
    """A 2-D table of rows by columns, or a 1-D table of rows when columns is None."""
    if columns is None:
        if not isinstance(values, list) or len(values) != rows or not all(is_number(v) for v in values):
            raise AtlasError(f"{where}: {name} must be {rows} numbers, not {values!r}")
        return
    if (not isinstance(values, list) or len(values) != rows
            or not all(isinstance(row, list) and len(row) == columns for row in values)):
        raise AtlasError(f"{where}: {name} must be {rows} rows of {columns} numbers")
    if not all(is_number(v) for row in values for v in row):
        raise AtlasError(f"{where}: {name} holds a value that is not a finite number")


def arc_edges(arc, where):
    """The edges an arc carries, each with both its delay and its slew table."""
    edges = []
    for edge, names in EDGE_TABLES.items():
        present = [name for name in names if name in arc]
        if len(present) == 1:
            raise AtlasError(f"{where}: {present[0]} without {(set(names) - set(present)).pop()}")
        if present:
            edges.append(edge)
    if not edges:
        raise AtlasError(f"{where}: no delay tables")
    if arc["timing_type"] == "preset" and "fall" in edges:
        raise AtlasError(f"{where}: a preset arc only rises, but it has fall tables")
    if arc["timing_type"] == "clear" and "rise" in edges:
        raise AtlasError(f"{where}: a clear arc only falls, but it has rise tables")
    return edges


def check_arc(name, arc, pins):
    for key in ("pin", "related_pin", "timing_type", "timing_sense", "index_1", "index_2"):
        if key not in arc:
            raise AtlasError(f"{name}: an arc has no {key}")
    where = f"{name} {arc['related_pin']}->{arc['pin']}"
    if pins.get(arc["pin"], {}).get("role") != "output":
        raise AtlasError(f"{where}: {arc['pin']} is not an output of the cell")
    if arc["related_pin"] not in pins:
        raise AtlasError(f"{where}: {arc['related_pin']} is not a pin of the cell")
    check_index(where, "index_1", arc["index_1"])
    check_index(where, "index_2", arc["index_2"])
    for edge in arc_edges(arc, where):
        for table in EDGE_TABLES[edge]:
            check_table(where, table, arc[table], len(arc["index_1"]), len(arc["index_2"]))


def check_constraint(name, entry, pins):
    for key in ("pin", "related_pin", "timing_type", "index_1"):
        if key not in entry:
            raise AtlasError(f"{name}: a constraint has no {key}")
    where = f"{name} {entry['timing_type']} {entry['pin']} by {entry['related_pin']}"
    if entry["timing_type"] not in CONSTRAINT_TYPES:
        raise AtlasError(f"{where}: unknown constraint type")
    for key in ("pin", "related_pin"):
        if pins.get(entry[key], {}).get("role") in (None, "output"):
            raise AtlasError(f"{where}: {entry[key]} is not an input of the cell")
    pulse = entry["timing_type"] == "min_pulse_width"
    if pulse and entry["pin"] != entry["related_pin"]:
        raise AtlasError(f"{where}: a pulse width is related to its own pin")
    if pulse and "index_2" in entry:
        raise AtlasError(f"{where}: a pulse width table has no index_2")
    check_index(where, "index_1", entry["index_1"])
    if not pulse:
        if "index_2" not in entry:
            raise AtlasError(f"{where}: no index_2")
        check_index(where, "index_2", entry["index_2"])
    present = [t for t in CONSTRAINT_TABLES if t in entry]
    if not present:
        raise AtlasError(f"{where}: neither rise_constraint nor fall_constraint")
    for table in present:
        check_table(where, table, entry[table], len(entry["index_1"]),
                    None if pulse else len(entry["index_2"]))


def check_leakage(name, leakage):
    if not isinstance(leakage, dict) or not isinstance(leakage.get("states"), list) or not leakage["states"]:
        raise AtlasError(f"{name}: leakage needs a list of states")
    seen = set()
    for state in leakage["states"]:
        if not isinstance(state, dict) or not isinstance(state.get("when"), str) or not state["when"].strip():
            raise AtlasError(f"{name}: a leakage state has no condition")
        if not is_number(state.get("power")):
            raise AtlasError(f"{name}: leakage when \"{state['when']}\" has no power figure")
        if state["when"] in seen:
            raise AtlasError(f"{name}: leakage when \"{state['when']}\" is given twice")
        seen.add(state["when"])
    powers = [state["power"] for state in leakage["states"]]
    if not is_number(leakage.get("mean")):
        raise AtlasError(f"{name}: leakage has no mean")
    if not min(powers) <= leakage["mean"] <= max(powers):
        raise AtlasError(f"{name}: leakage mean {fmt(leakage['mean'])} pW lies outside its states "
                         f"({fmt(min(powers))} to {fmt(max(powers))} pW)")


def check_statetable(name, spec):
    inputs, internal = spec.get("inputs", "").split(), spec.get("internal", "").split()
    if not inputs or not internal or not spec.get("table"):
        raise AtlasError(f"{name}: a statetable needs inputs, internal and table")
    for row in spec["table"]:
        parts = [part.split() for part in row.split(":")]
        if [len(part) for part in parts] != [len(inputs), len(internal), len(internal)]:
            raise AtlasError(f"{name}: statetable row '{row}' does not fit {len(inputs)} inputs "
                             f"and {len(internal)} internal nodes")


def check_cell(cell, description):
    name = cell["cell"]
    pins = description["pins"]
    for key in ("capacitance", "arcs"):
        if key not in cell["timing"]:
            raise AtlasError(f"{name}: the timing results hold no {key}")
    for arc in cell["timing"]["arcs"]:
        check_arc(name, arc, pins)
    for entry in cell["timing"].get("constraints", []):
        check_constraint(name, entry, pins)
    if "leakage" in cell["timing"]:
        check_leakage(name, cell["timing"]["leakage"])
    if "statetable" in description:
        check_statetable(name, description["statetable"])
    for group in ("ff", "latch"):
        for key, allowed in STATE_ENUMS.items():
            value = description.get(group, {}).get(key)
            if value is not None and value not in allowed:
                raise AtlasError(f"{name}: {key} is {value!r}, but Liberty takes one of {', '.join(allowed)}")
    for pin, entry in pins.items():
        if entry["role"] == "output" and "function" not in entry and "state_function" not in entry:
            raise AtlasError(f"{name} pin {pin}: an output needs a function or a state_function")


# templates

def template_names(cells):
    """One lu_table_template per distinct grid and kind of table."""
    names = {}

    def add(kind, prefix, grid):
        key = (kind,) + grid
        if key in names:
            return
        shape = tuple(len(index) for index in grid)
        base = f"{prefix}_{'x'.join(str(n) for n in shape)}"
        taken = sum(1 for k in names if k[0] == kind and tuple(len(index) for index in k[1:]) == shape)
        names[key] = base if taken == 0 else f"{base}_{taken}"

    for cell in cells:
        for arc in cell["timing"]["arcs"]:
            add("delay", "delay_template", (tuple(arc["index_1"]), tuple(arc["index_2"])))
    for cell in cells:
        for entry in cell["timing"].get("constraints", []):
            if entry["timing_type"] == "min_pulse_width":
                add("pulse", "pulse_template", (tuple(entry["index_1"]),))
            else:
                add("constraint", "constraint_template", (tuple(entry["index_1"]), tuple(entry["index_2"])))
    return names


TEMPLATE_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("constrained_pin_transition", "related_pin_transition"),
    "pulse": ("related_pin_transition",),
}


def voltage_group(cell, pin):
    return f"{cell}_{pin}"


def write_library(name, corner, cells, descriptions, areas, generator):
    """Liberty text for the given cells, each a result table with margins and timing."""
    for cell in cells:
        for step in ("margins", "timing"):
            if step not in cell:
                raise AtlasError(f"{cell['cell']} at {corner.name}: no {step} results to write")
        check_cell(cell, descriptions[cell["cell"]])
    templates = template_names(cells)
    w = Writer()
    w.line(f"/* {generator} */")
    w.open(f"library ({name})")
    w.attribute("comment", f'"{generator}"')
    w.attribute("delay_model", "table_lookup")
    w.line("capacitive_load_unit (1,ff);")
    w.attribute("current_unit", '"1mA"')
    w.attribute("leakage_power_unit", '"1pW"')
    w.attribute("pulling_resistance_unit", '"1kohm"')
    w.attribute("time_unit", '"1ps"')
    w.attribute("voltage_unit", '"1V"')
    w.line(f"voltage_map (VDD, {fmt(corner.vdd)});")
    w.line("voltage_map (VSS, 0);")
    w.attribute("default_fanout_load", "1")
    w.attribute("default_output_pin_cap", "0")
    w.attribute("default_inout_pin_cap", "0")
    w.attribute("default_input_pin_cap", "0")
    w.attribute("default_leakage_power_density", "0")
    w.attribute("default_cell_leakage_power", "0")
    for edge in ("rise", "fall"):
        w.attribute(f"input_threshold_pct_{edge}", "50")
        w.attribute(f"output_threshold_pct_{edge}", "50")
        w.attribute(f"slew_lower_threshold_pct_{edge}", "10")
        w.attribute(f"slew_upper_threshold_pct_{edge}", "90")
    w.attribute("slew_derate_from_library", "1")
    w.attribute("nom_process", "1")
    w.attribute("nom_temperature", fmt(corner.temp))
    w.attribute("nom_voltage", fmt(corner.vdd))
    w.open(f"operating_conditions ({corner.operating_conditions})")
    w.attribute("process", "1")
    w.attribute("temperature", fmt(corner.temp))
    w.attribute("voltage", fmt(corner.vdd))
    w.close()
    w.attribute("default_operating_conditions", corner.operating_conditions)

    for (kind, *grid), template in templates.items():
        w.open(f"lu_table_template ({template})")
        for number, variable in enumerate(TEMPLATE_VARIABLES[kind], 1):
            w.attribute(f"variable_{number}", variable)
        for number, index in enumerate(grid, 1):
            w.line(f"index_{number} ({quoted_list(index)});")
        w.close()

    for cell in cells:
        for pin, figures in sorted(cell["margins"]["pins"].items()):
            if figures["direction"] == "input":
                w.open(f"input_voltage ({voltage_group(cell['cell'], pin)})")
                w.attribute("vil", fmt(figures["vil"]))
                w.attribute("vih", fmt(figures["vih"]))
                w.attribute("vimin", "0")
                w.attribute("vimax", fmt(corner.vdd))
            else:
                w.open(f"output_voltage ({voltage_group(cell['cell'], pin)})")
                w.attribute("vol", fmt(figures["vol"]))
                w.attribute("voh", fmt(figures["voh"]))
                w.attribute("vomin", "0")
                w.attribute("vomax", fmt(corner.vdd))
            w.close()

    for cell in cells:
        write_cell(w, cell, descriptions[cell["cell"]], areas[cell["cell"]], templates)
    w.close()
    return w.text()


def write_state_group(w, group, spec, **changes):
    spec = {**spec, **changes}
    state = spec["state"]
    w.open(f"{group} ({state[0]}, {state[1]})")
    for key, value in spec.items():
        if key != "state":
            w.attribute(key, value if key in STATE_ENUMS else f'"{value}"')
    w.close()


def write_statetable(w, spec):
    w.open(f'statetable ("{spec["inputs"]}", "{spec["internal"]}")')
    rows = spec["table"]
    w.line('table : "' + rows[0] + (", \\" if len(rows) > 1 else '";'))
    w.depth += 1
    for i, row in enumerate(rows[1:], 2):
        w.line(row + (", \\" if i < len(rows) else '";'))
    w.depth -= 1
    w.close()


def scan_pins(description):
    """Scan in, scan enable and data pin of a scan flop, or None for any other cell."""
    if "ff" not in description:
        return None
    roles = {}
    for pin, entry in description["pins"].items():
        roles.setdefault(entry["role"], []).append(pin)
    if "scan_in" not in roles and "scan_enable" not in roles:
        return None
    if [len(roles.get(role, [])) for role in ("scan_in", "scan_enable", "data")] != [1, 1, 1]:
        raise AtlasError(f"a scan flop needs one scan_in, one scan_enable and one data pin, not {roles}")
    return roles["scan_in"][0], roles["scan_enable"][0], roles["data"][0]


def write_test_cell(w, description):
    """The flop as it behaves with scan off, and the pins of the scan chain."""
    scan_in, scan_enable, data = scan_pins(description)
    pins = description["pins"]
    state = description["ff"]["state"]
    w.open("test_cell ()")
    for pin in sorted(p for p in pins if pins[p]["role"] != "output"):
        w.open(f"pin ({pin})")
        w.attribute("direction", "input")
        if pin == scan_in:
            w.attribute("signal_type", "test_scan_in")
        elif pin == scan_enable:
            w.attribute("signal_type", "test_scan_enable")
        w.close()
    write_state_group(w, "ff", description["ff"], next_state=data)
    for pin in sorted(p for p in pins if pins[p]["role"] == "output"):
        function = pins[pin].get("function")
        if function not in state:
            raise AtlasError(f"scan output {pin} must give {state[0]} or {state[1]}, not {function!r}")
        w.open(f"pin ({pin})")
        w.attribute("direction", "output")
        w.attribute("function", f'"{function}"')
        w.attribute("signal_type", "test_scan_out" if function == state[0] else "test_scan_out_inverted")
        w.close()
    w.close()


def write_cell(w, cell, description, area, templates):
    name = cell["cell"]
    w.open(f"cell ({name})")
    w.attribute("area", fmt(area))
    gate = "clock_gating_integrated_cell" in description
    if gate:
        w.attribute("clock_gating_integrated_cell", f'"{description["clock_gating_integrated_cell"]}"')
    leakage = cell["timing"].get("leakage")
    if leakage is not None:
        w.attribute("cell_leakage_power", fmt(leakage["mean"]))
        for state in leakage["states"]:
            w.open("leakage_power ()")
            w.attribute("when", f'"{state["when"]}"')
            w.attribute("value", fmt(state["power"]))
            w.close()
    for pg, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        w.open(f"pg_pin ({pg})")
        w.attribute("pg_type", kind)
        w.attribute("voltage_name", f'"{pg}"')
        w.close()
    for group in ("ff", "latch"):
        if group in description:
            write_state_group(w, group, description[group])
    if "statetable" in description:
        write_statetable(w, description["statetable"])
    if scan_pins(description):
        write_test_cell(w, description)

    margins = cell["margins"]["pins"]
    capacitance = cell["timing"]["capacitance"]
    arcs = cell["timing"]["arcs"]
    constraints = cell["timing"].get("constraints", [])
    pins = description["pins"]
    max_transition = max(v for arc in arcs for v in arc["index_1"]) if arcs else None
    for pin in sorted(pins, key=lambda p: (pins[p]["role"] == "output", p)):
        role = pins[pin]["role"]
        w.open(f"pin ({pin})")
        if role == "output":
            w.attribute("direction", "output")
            if "function" in pins[pin]:
                w.attribute("function", f'"{pins[pin]["function"]}"')
            for key in ("state_function", "internal_node"):
                if key in pins[pin]:
                    w.attribute(key, f'"{pins[pin][key]}"')
            if gate:
                w.attribute(CLOCK_GATE_PINS[role], "true")
            w.attribute("related_power_pin", "VDD")
            w.attribute("related_ground_pin", "VSS")
            w.attribute("output_voltage", voltage_group(name, pin))
            mine = [a for a in arcs if a["pin"] == pin]
            if mine:
                w.attribute("max_capacitance", fmt(min(max(a["index_2"]) for a in mine)))
            # the piecewise Thevenin driver's steady-state resistances, where its held levels passed
            steady = (cell.get("thevenin") or {}).get("pins", {}).get(pin, {}).get("steady_state")
            for arc in mine:
                write_timing(w, arc, templates, steady)
        else:
            if pin not in capacitance:
                raise AtlasError(f"{name} pin {pin}: no capacitance measured")
            w.attribute("direction", "input")
            if role == "clock":
                w.attribute("clock", "true")
            if gate and role in CLOCK_GATE_PINS:
                w.attribute(CLOCK_GATE_PINS[role], "true")
            w.attribute("related_power_pin", "VDD")
            w.attribute("related_ground_pin", "VSS")
            w.attribute("input_voltage", voltage_group(name, pin))
            rise, fall = capacitance[pin]["rise"], capacitance[pin]["fall"]
            w.attribute("capacitance", fmt(max(rise, fall)))
            w.attribute("rise_capacitance", fmt(rise))
            w.attribute("fall_capacitance", fmt(fall))
            if max_transition is not None:
                w.attribute("max_transition", fmt(max_transition))
            for entry in constraints:
                if entry["pin"] == pin:
                    write_constraint(w, entry, templates)
        if pin not in margins:
            raise AtlasError(f"{name} pin {pin}: no noise margins")
        w.close()
    w.close()


def write_values(w, rows):
    w.line("values ( \\")
    w.depth += 1
    for i, row in enumerate(rows):
        end = ", \\" if i < len(rows) - 1 else " \\"
        w.line(quoted_list(row) + end)
    w.depth -= 1
    w.line(");")


STEADY_STATE = ("high", "low", "above_high", "below_low")


def write_timing(w, arc, templates, steady=None):
    """An output arc; steady gives the pin's steady-state resistances in ohms, written in kohm."""
    template = templates[("delay", tuple(arc["index_1"]), tuple(arc["index_2"]))]
    w.open("timing ()")
    w.attribute("related_pin", f'"{arc["related_pin"]}"')
    w.attribute("timing_sense", arc["timing_sense"])
    w.attribute("timing_type", arc["timing_type"])
    if "when" in arc:
        w.attribute("when", f'"{arc["when"]}"')
    if steady is not None:
        for key in STEADY_STATE:
            if key not in steady:
                continue
            value = steady[key]
            if not (isinstance(value, (int, float)) and value > 0):
                raise AtlasError(f"{arc['related_pin']}->{arc['pin']}: steady-state resistance {key} is {value!r}")
            w.attribute(f"steady_state_resistance_{key}", fmt(value / 1e3))
    for edge in arc_edges(arc, f"{arc['related_pin']}->{arc['pin']}"):
        for table in EDGE_TABLES[edge]:
            w.open(f"{table} ({template})")
            w.line(f"index_1 ({quoted_list(arc['index_1'])});")
            w.line(f"index_2 ({quoted_list(arc['index_2'])});")
            write_values(w, arc[table])
            w.close()
    w.close()


def write_constraint(w, entry, templates):
    pulse = entry["timing_type"] == "min_pulse_width"
    if pulse:
        template = templates[("pulse", tuple(entry["index_1"]))]
    else:
        template = templates[("constraint", tuple(entry["index_1"]), tuple(entry["index_2"]))]
    w.open("timing ()")
    w.attribute("related_pin", f'"{entry["related_pin"]}"')
    w.attribute("timing_type", entry["timing_type"])
    if "when" in entry:
        w.attribute("when", f'"{entry["when"]}"')
    for table in CONSTRAINT_TABLES:
        if table not in entry:
            continue
        w.open(f"{table} ({template})")
        w.line(f"index_1 ({quoted_list(entry['index_1'])});")
        if pulse:
            w.line(f"values ({quoted_list(entry[table])});")
        else:
            w.line(f"index_2 ({quoted_list(entry['index_2'])});")
            write_values(w, entry[table])
        w.close()
    w.close()
