"""Markdown reports: shipped corners and noise margins per corner."""

from margin_atlas import kit as kitlib


def millivolts(value):
    return f"{1000 * value:.1f}"


def shipped_corners(generator, libraries, macros, corners, checks):
    lines = [f"<!-- {generator} -->", "", "# Shipped corners", "",
             "Corners of the kit's cell libraries, read from `nom_voltage` and `nom_temperature` of every "
             "Liberty header and from the process token of the file name.", "",
             "| process | supply (V) | temperature (C) | files |", "|---|---|---|---|"]
    for process, vdd, temp, files in kitlib.shipped_corner_table(libraries):
        lines.append(f"| {process.upper()} | {vdd:g} | {temp:g} | {len(files)} |")
    lines += ["", f"The memory macro models ({len(macros)} files, such as `{macros[0][0]}`) have no process token "
              "and are not cell corners, so they are listed apart and not checked." if macros else "", "",
              "## Configured corners", "",
              "| corner | process | supply (V) | temperature (C) | role | shipped match |", "|---|---|---|---|---|---|"]
    for corner, covering in zip(corners, checks):
        match = f"`{covering[0]}` and {len(covering) - 1} more" if covering else "none"
        lines.append(f"| {corner.name} | {corner.process.upper()} | {corner.vdd:g} | {corner.temp:g} | "
                     f"{corner.role} | {match} |")
    return "\n".join(line for line in lines) + "\n"


def margins_report(generator, corner, cells, library):
    lines = [f"<!-- {generator} -->", "", f"# Noise margins at {corner.name}", "",
             f"Supply {corner.vdd:g} V, {corner.temp:g} C, process {corner.process.upper()}. "
             "Each pin takes the worst of its curves: the least VIL and VOH and the greatest VIH and VOL. "
             "Figures in mV.", ""]
    for cell in cells:
        pins = cell["margins"]["pins"]
        lines += [f"## {cell['cell']}", "",
                  "| pin | direction | VIL | VIH | VOL | VOH | NML | NMH | curves |", "|---|---|---|---|---|---|---|---|---|"]
        for pin in sorted(pins, key=lambda p: (pins[p]["direction"], p)):
            f = pins[pin]
            lines.append(f"| {pin} | {f['direction']} | {millivolts(f['vil'])} | {millivolts(f['vih'])} | "
                         f"{millivolts(f['vol'])} | {millivolts(f['voh'])} | {millivolts(f['nml'])} | "
                         f"{millivolts(f['nmh'])} | {len(f['curves'])} |")
        dropped = cell.get("dropped_states", [])
        if dropped:
            lines += ["", "Side-input states left out because a side input lies between the rails:", ""]
            lines += [f"- {d}" for d in dropped]
        lines.append("")
    lines += ["## Library margin", "",
              "Between the worst driver (output pins) and the worst receiver (input pins) of the cells above.", "",
              "| VIL | VIH | VOL | VOH | NML | NMH |", "|---|---|---|---|---|---|",
              f"| {millivolts(library['vil'])} | {millivolts(library['vih'])} | {millivolts(library['vol'])} | "
              f"{millivolts(library['voh'])} | {millivolts(library['nml'])} | {millivolts(library['nmh'])} |", ""]
    return "\n".join(lines)
