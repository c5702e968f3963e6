"""Liberty writer: one library per corner from the result tables, in the kit's units and thresholds."""

from margin_atlas import AtlasError

INDENT = "  "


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


def template_names(cells):
    """One lu_table_template per distinct grid."""
    names = {}
    for cell in cells:
        for arc in cell["timing"]["arcs"]:
            key = (tuple(arc["index_1"]), tuple(arc["index_2"]))
            if key not in names:
                base = f"delay_template_{len(key[0])}x{len(key[1])}"
                taken = sum(1 for k in names if len(k[0]) == len(key[0]) and len(k[1]) == len(key[1]))
                names[key] = base if taken == 0 else f"{base}_{taken}"
    return names


def voltage_group(cell, pin):
    return f"{cell}_{pin}"


def write_library(name, corner, cells, descriptions, areas, generator):
    """Liberty text for the given cells, each a result table with margins and timing."""
    for cell in cells:
        for step in ("margins", "timing"):
            if step not in cell:
                raise AtlasError(f"{cell['cell']} at {corner.name}: no {step} results to write")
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

    for (index_1, index_2), template in templates.items():
        w.open(f"lu_table_template ({template})")
        w.attribute("variable_1", "input_net_transition")
        w.attribute("variable_2", "total_output_net_capacitance")
        w.line(f"index_1 ({quoted_list(index_1)});")
        w.line(f"index_2 ({quoted_list(index_2)});")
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


def write_cell(w, cell, description, area, templates):
    name = cell["cell"]
    w.open(f"cell ({name})")
    w.attribute("area", fmt(area))
    for pg, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        w.open(f"pg_pin ({pg})")
        w.attribute("pg_type", kind)
        w.attribute("voltage_name", f'"{pg}"')
        w.close()
    for group in ("ff", "latch"):
        if group in description:
            spec = description[group]
            state = spec["state"]
            w.open(f"{group} ({state[0]}, {state[1]})")
            for key, value in spec.items():
                if key != "state":
                    w.attribute(key, f'"{value}"')
            w.close()

    margins = cell["margins"]["pins"]
    capacitance = cell["timing"]["capacitance"]
    arcs = cell["timing"]["arcs"]
    pins = description["pins"]
    max_transition = max(v for arc in arcs for v in arc["index_1"]) if arcs else None
    for pin in sorted(pins, key=lambda p: (pins[p]["role"] == "output", p)):
        role = pins[pin]["role"]
        w.open(f"pin ({pin})")
        if role == "output":
            w.attribute("direction", "output")
            w.attribute("function", f'"{pins[pin]["function"]}"')
            w.attribute("related_power_pin", "VDD")
            w.attribute("related_ground_pin", "VSS")
            w.attribute("output_voltage", voltage_group(name, pin))
            mine = [a for a in arcs if a["pin"] == pin]
            if mine:
                w.attribute("max_capacitance", fmt(min(max(a["index_2"]) for a in mine)))
            for arc in mine:
                write_timing(w, arc, templates)
        else:
            if pin not in capacitance:
                raise AtlasError(f"{name} pin {pin}: no capacitance measured")
            w.attribute("direction", "input")
            if role == "clock":
                w.attribute("clock", "true")
            w.attribute("related_power_pin", "VDD")
            w.attribute("related_ground_pin", "VSS")
            w.attribute("input_voltage", voltage_group(name, pin))
            rise, fall = capacitance[pin]["rise"], capacitance[pin]["fall"]
            w.attribute("capacitance", fmt(max(rise, fall)))
            w.attribute("rise_capacitance", fmt(rise))
            w.attribute("fall_capacitance", fmt(fall))
            if max_transition is not None:
                w.attribute("max_transition", fmt(max_transition))
        if pin not in margins:
            raise AtlasError(f"{name} pin {pin}: no noise margins")
        w.close()
    w.close()


def write_timing(w, arc, templates):
    template = templates[(tuple(arc["index_1"]), tuple(arc["index_2"]))]
    w.open("timing ()")
    w.attribute("related_pin", f'"{arc["related_pin"]}"')
    w.attribute("timing_sense", arc["timing_sense"])
    w.attribute("timing_type", arc["timing_type"])
    if "when" in arc:
        w.attribute("when", f'"{arc["when"]}"')
    for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        w.open(f"{table} ({template})")
        w.line(f"index_1 ({quoted_list(arc['index_1'])});")
        w.line(f"index_2 ({quoted_list(arc['index_2'])});")
        rows = arc[table]
        w.line("values ( \\")
        w.depth += 1
        for i, row in enumerate(rows):
            end = ", \\" if i < len(rows) - 1 else " \\"
            w.line(quoted_list(row) + end)
        w.depth -= 1
        w.line(");")
        w.close()
    w.close()
