"""Process kit access: shipped Liberty headers, corner rules, cell netlists and sizes."""

import dataclasses
import gzip
import os
import re
from pathlib import Path

from margin_atlas import AtlasError

PROCESS_TOKENS = {"_TT_": "tt", "_SS_": "ss", "_FF_": "ff"}
FLAVOUR_TOKENS = {"_RVT_": "R", "_LVT_": "L", "_SLVT_": "SL", "_SRAM_": "SRAM"}
DEFAULT_ROOTS = {"PDK_ROOT": Path("/opt/pdk"), "FLOW_HOME": Path("/opt/orfs/flow")}
REFERENCE_VDD_TOLERANCE = 0.005
REFERENCE_TEMP_TOLERANCE = 2.0
NEW_TEMP_RANGE = (-40.0, 125.0)


@dataclasses.dataclass(frozen=True)
class Root:
    variable: str
    path: Path
    value: str | None

    @property
    def origin(self):
        if self.value:
            return f"placed by {self.variable}={self.value}"
        state = "unset" if self.value is None else "empty"
        return f"built-in default, {self.variable} is {state}"


def kit_root(variable):
    """The root a kit variable names, or its built-in default when the variable is unset or empty."""
    value = os.environ.get(variable)
    # A relative root is made absolute here because ngspice runs in its own run folder.
    path = Path(value).absolute() if value else DEFAULT_ROOTS[variable]
    return Root(variable, path, value)


def kit_roots(kit):
    """One line per kit root, for the corners command."""
    lines = []
    for root in kit.roots:
        source = "from the environment" if root.value else root.origin
        lines.append(f"{root.variable} = {root.path} ({source})")
    return lines


def osdi_path(kit_name, pdk):
    path = pdk.path / kit_name / "models" / "osdi" / "bsimcmg.osdi"
    # ngspice's osdi command splits its argument at whitespace, quoted or not.
    if any(character.isspace() for character in str(path)):
        raise AtlasError(f"kit {kit_name}: the OSDI path {str(path)!r} holds whitespace, which ngspice's osdi "
                         f"command cannot load ({pdk.origin})")
    return path


def require(kit_name, path, root):
    if not path.exists():
        raise AtlasError(f"kit {kit_name}: {path} is missing ({root.origin})")


def check_flavour(flavour):
    if flavour not in FLAVOUR_TOKENS.values():
        known = ", ".join(FLAVOUR_TOKENS.values())
        raise AtlasError(f"unknown flavour '{flavour}' (known: {known})")


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    flavour: str
    roots: tuple
    netlist: Path
    models: dict
    osdi: Path
    liberty_dir: Path
    lef: Path
    cell_prefix: str

    def model_card(self, process):
        try:
            return self.models[process]
        except KeyError:
            raise AtlasError(f"kit {self.name} has no model card for process '{process}'") from None


def load_kit(name, flavour="R"):
    if name != "asap7":
        raise AtlasError(f"unknown kit '{name}': this project knows only asap7")
    check_flavour(flavour)
    pdk_root, flow_root = kit_root("PDK_ROOT"), kit_root("FLOW_HOME")
    pdk = pdk_root.path / name
    platform = flow_root.path / "platforms" / name
    kit = Kit(
        name=name,
        flavour=flavour,
        roots=(pdk_root, flow_root),
        netlist=pdk / "netlist" / f"asap7sc7p5t_28_{flavour}.sp",
        models={p: pdk / "models" / "ngspice" / f"7nm_{p.upper()}.pm" for p in ("tt", "ss", "ff")},
        osdi=osdi_path(name, pdk_root),
        liberty_dir=platform / "lib" / "NLDM",
        lef=platform / "lef" / f"asap7sc7p5t_28_{flavour}_1x_220121a.lef",
        cell_prefix="asap7sc7p5t",
    )

    # every kit file, with the root that placed it
    for path in [kit.netlist, kit.osdi, *kit.models.values()]:
        require(name, path, pdk_root)
    for path in [kit.liberty_dir, kit.lef]:
        require(name, path, flow_root)
    return kit


# corners

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    role: str

    @property
    def operating_conditions(self):
        return f"PVT_{format_volts(self.vdd).upper()}_{format_temp(self.temp).upper()}"


def format_volts(vdd):
    return f"{vdd:.2f}".replace(".", "p") + "v"


def format_temp(temp):
    text = f"{temp:g}".replace("-", "m")
    return f"{text}c"


def corner_name(process, vdd, temp):
    return f"{process}_{format_volts(vdd)}_{format_temp(temp)}"


@dataclasses.dataclass(frozen=True)
class ShippedLibrary:
    file: str
    library: str
    process: str
    flavour: str
    vdd: float
    temp: float
    conditions: str


def open_text(path):
    if str(path).endswith(".gz"):
        return gzip.open(path, "rt", errors="replace")
    return open(path, errors="replace")


HEADER_ATTRIBUTE = re.compile(r"^\s*(library|nom_voltage|nom_temperature|nom_process|operating_conditions)\s*[(:]\s*([^);]+)")


def read_liberty_header(path):
    """Library-level attributes up to the first cell group."""
    found = {}
    with open_text(path) as stream:
        for line in stream:
            if re.match(r"^\s*cell\s*\(", line):
                break
            match = HEADER_ATTRIBUTE.match(line)
            if match and match.group(1) not in found:
                found[match.group(1)] = match.group(2).strip().strip('"')
    missing = [key for key in ("library", "nom_voltage", "nom_temperature") if key not in found]
    if missing:
        raise AtlasError(f"{path}: Liberty header has no {', '.join(missing)}")
    try:
        return {
            "library": found["library"],
            "nom_voltage": float(found["nom_voltage"]),
            "nom_temperature": float(found["nom_temperature"]),
            "nom_process": found.get("nom_process"),
            "operating_conditions": found.get("operating_conditions", ""),
        }
    except ValueError as error:
        raise AtlasError(f"{path}: unreadable Liberty header value ({error})") from None


def process_from_name(file_name):
    hits = {process for token, process in PROCESS_TOKENS.items() if token in file_name}
    if len(hits) != 1:
        raise AtlasError(f"{file_name}: the file name carries no single process token (_TT_, _SS_ or _FF_)")
    return hits.pop()


def flavour_from_name(file_name):
    hits = {flavour for token, flavour in FLAVOUR_TOKENS.items() if token in file_name}
    if len(hits) != 1:
        tokens = ", ".join(FLAVOUR_TOKENS)
        raise AtlasError(f"{file_name}: the file name carries no single flavour token ({tokens})")
    return hits.pop()


def shipped_libraries(kit):
    """Every Liberty file of the kit: cell libraries with their corner, and macro models apart."""
    files = sorted(p for p in kit.liberty_dir.iterdir() if p.name.endswith((".lib", ".lib.gz")))
    if not files:
        raise AtlasError(f"no Liberty files under {kit.liberty_dir}")
    libraries, macros = [], []
    for path in files:
        header = read_liberty_header(path)
        # The kit's memory macros carry no process or flavour token and are not cell corners.
        if not header["library"].startswith(kit.cell_prefix):
            macros.append((path.name, header))
            continue
        libraries.append(ShippedLibrary(
            file=path.name,
            library=header["library"],
            process=process_from_name(path.name),
            flavour=flavour_from_name(path.name),
            vdd=header["nom_voltage"],
            temp=header["nom_temperature"],
            conditions=header["operating_conditions"],
        ))
    return libraries, macros


def shipped_corner_table(libraries):
    """Distinct (process, supply, temperature) with the count of files at each."""
    table = {}
    for library in libraries:
        key = (library.process, round(library.vdd, 4), round(library.temp, 2))
        table.setdefault(key, []).append(library.file)
    return [(process, vdd, temp, files) for (process, vdd, temp), files in sorted(table.items())]


def matches(corner, library):
    return (corner.process == library.process
            and abs(corner.vdd - library.vdd) <= REFERENCE_VDD_TOLERANCE
            and abs(corner.temp - library.temp) <= REFERENCE_TEMP_TOLERANCE)


def check_corner(corner, libraries, flavour):
    """Raise when a corner breaks the reference or new-corner rule, else return the covering files.

    Files of the kit's own flavour come first, so the first named match is one of ours
    wherever one exists. Both rules still count files of every flavour.
    """
    check_flavour(flavour)
    if corner.process not in PROCESS_TOKENS.values():
        raise AtlasError(f"corner {corner.name}: unknown process '{corner.process}'")
    expected = corner_name(corner.process, corner.vdd, corner.temp)
    if corner.name != expected:
        raise AtlasError(f"corner {corner.name}: name does not match its conditions (expected {expected})")
    found = [library for library in libraries if matches(corner, library)]
    covering = [library.file for library in sorted(found, key=lambda library: library.flavour != flavour)]
    if corner.role == "reference":
        if not covering:
            raise AtlasError(f"corner {corner.name}: marked reference, but no shipped Liberty file matches it")
    elif corner.role == "new":
        if covering:
            raise AtlasError(f"corner {corner.name}: marked new, but shipped {covering[0]} covers it")
        low, high = NEW_TEMP_RANGE
        if not low <= corner.temp <= high:
            raise AtlasError(f"corner {corner.name}: temperature {corner.temp:g} C lies outside {low:g} C to {high:g} C")
    else:
        raise AtlasError(f"corner {corner.name}: role must be 'reference' or 'new', not '{corner.role}'")
    return covering


# cells

def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def read_netlist(netlist_path):
    try:
        with open(netlist_path, errors="replace") as stream:
            return stream.read()
    except OSError as error:
        raise AtlasError(f"kit netlist {netlist_path}: {error.strerror}") from None


def subckt_names(netlist_path):
    return {line.split()[1] for line in read_netlist(netlist_path).splitlines()
            if line[:7].lower() == ".subckt" and len(line.split()) > 1}


def confirm_cells(kit, cells):
    present = subckt_names(kit.netlist)
    missing = [cell for cell in cells if cell not in present]
    if missing:
        raise AtlasError(f"cell {', '.join(missing)} not found in the kit netlist {kit.netlist}")


DROPPED_PARAMETER = re.compile(r"^(w=|\$)", re.IGNORECASE)


def cut_cell(netlist_path, cell):
    """The cell's subcircuit and its PM_ parasitic subcircuits, ready for the OSDI model."""
    lines = join_continuations(read_netlist(netlist_path).splitlines())
    kept, inside, found = [], False, False
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            name = fields[1]
            inside = name == cell or name.startswith(f"PM_{cell}%")
            found |= name == cell
        if not inside:
            continue
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Mm":
            # OSDI devices are called through N-instances, and BSIM-CMG takes nfin, not W
            fields[0] = "N" + fields[0]
            fields = [field for field in fields if not DROPPED_PARAMETER.match(field)]
        else:
            fields = [field for field in fields if not field.startswith("$")]
        kept.append(" ".join(fields))
        if fields[0].lower() == ".ends":
            inside = False
    if not found:
        raise AtlasError(f"cell {cell} not found in the kit netlist {netlist_path}")
    return "\n".join(kept) + "\n"


def cell_size(lef_path, cell):
    """Width and height in um from the cell's LEF macro."""
    with open(lef_path, errors="replace") as stream:
        inside = False
        for line in stream:
            fields = line.split()
            if fields[:2] == ["MACRO", cell]:
                inside = True
            elif inside and fields[:1] == ["SIZE"]:
                return float(fields[1]), float(fields[3])
            elif inside and fields[:1] == ["END"] and fields[1:2] == [cell]:
                break
    raise AtlasError(f"cell {cell} has no SIZE in {lef_path}")
