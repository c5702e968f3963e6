"""Net tracing on the kit's extracted cell netlists.

Every x_PM_ instance joins the pieces of one electrical net, so a union over those
instances gives the nets. Channel-connected devices form stages; a stage's outputs are
the nets it drives that reach a gate or a cell output, and storage nodes are the nets on
a loop of two stages.
"""

import dataclasses
from collections import defaultdict

from margin_atlas import AtlasError
from margin_atlas.kit import join_continuations

SUPPLIES = ("VDD", "VSS")


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    nfin: int
    gate_node: str


@dataclasses.dataclass(frozen=True)
class Stage:
    index: int
    devices: tuple
    inputs: tuple
    outputs: tuple
    channel_nets: tuple

    def __str__(self):
        return f"S{self.index}({','.join(self.inputs)}->{','.join(self.outputs)})"


class Cell:
    """A traced cell: ports, nets with their pieces, devices and stages."""

    def __init__(self, name, text):
        self.name = name
        self.ports = []
        self.pieces = defaultdict(list)
        self.devices = []
        self._parse(text)
        self.stages = self._stages()
        self.inputs = [p for p in self.ports if p not in SUPPLIES and p not in self.output_ports()]

    # parsing

    def _parse(self, text):
        lines = join_continuations(text.splitlines())
        pm_ports = {}
        body, inside = [], None
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                inside = fields[1]
                if inside == self.name:
                    self.ports = [port.upper() for port in fields[2:]]
                else:
                    pm_ports[inside] = len(fields) - 2
                continue
            if keyword == ".ends":
                inside = None
                continue
            if inside == self.name:
                body.append(fields)
        if not self.ports:
            raise AtlasError(f"{self.name}: no .subckt {self.name} in the netlist")

        net_of = {}
        for fields in body:
            if not fields[0].lower().startswith("x_pm_"):
                continue
            subckt = fields[-1]
            if subckt not in pm_ports or "%" not in subckt:
                raise AtlasError(f"{self.name}: instance {fields[0]} calls unknown parasitic subcircuit {subckt}")
            nodes = fields[1:-1]
            if len(nodes) != pm_ports[subckt]:
                raise AtlasError(f"{self.name}: instance {fields[0]} has {len(nodes)} nodes, {subckt} takes {pm_ports[subckt]}")
            net = subckt.split("%", 1)[1].upper()
            # the first node is the ground reference of the parasitic capacitors
            for node in nodes[1:]:
                key = node.lower()
                if key in net_of and net_of[key] != net:
                    raise AtlasError(f"{self.name}: node {node} lies on both {net_of[key]} and {net}")
                net_of[key] = net
                self.pieces[net].append(node)

        def net(node):
            key = node.lower()
            if key in net_of:
                return net_of[key]
            # ports and nodes left out of the extraction (noxref_*) are nets of one piece
            name = node.upper()
            if node not in self.pieces[name]:
                self.pieces[name].append(node)
            net_of[key] = name
            return name

        for fields in body:
            if fields[0][0] not in "Nn":
                continue
            if len(fields) < 6:
                raise AtlasError(f"{self.name}: device line '{' '.join(fields)}' is cut short")
            model = fields[5].lower()
            if model.startswith("nmos"):
                polarity = "n"
            elif model.startswith("pmos"):
                polarity = "p"
            else:
                raise AtlasError(f"{self.name}: device {fields[0]} has unknown model {fields[5]}")
            nfin = 1
            for field in fields[6:]:
                if field.lower().startswith("nfin="):
                    nfin = int(float(field.split("=", 1)[1]))
            self.devices.append(Device(
                name=fields[0], polarity=polarity, drain=net(fields[1]), gate=net(fields[2]),
                source=net(fields[3]), nfin=nfin, gate_node=fields[2]))
        if not self.devices:
            raise AtlasError(f"{self.name}: the netlist holds no transistors")
        for port in self.ports:
            if port not in self.pieces:
                raise AtlasError(f"{self.name}: port {port} connects to nothing")

    def output_ports(self):
        driven = {d.drain for d in self.devices} | {d.source for d in self.devices}
        gates = {d.gate for d in self.devices}
        return [p for p in self.ports if p not in SUPPLIES and p in driven and p not in gates]

    # stages

    def _stages(self):
        parent = list(range(len(self.devices)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        by_net = defaultdict(list)
        for i, device in enumerate(self.devices):
            for terminal in (device.drain, device.source):
                if terminal not in SUPPLIES:
                    by_net[terminal].append(i)
        for members in by_net.values():
            for other in members[1:]:
                parent[find(other)] = find(members[0])

        groups = defaultdict(list)
        for i in range(len(self.devices)):
            groups[find(i)].append(self.devices[i])
        gate_nets = {d.gate for d in self.devices}
        outputs_of_cell = set(self.output_ports())
        stages = []
        for members in sorted(groups.values(), key=lambda m: m[0].name):
            channel = sorted({t for d in members for t in (d.drain, d.source) if t not in SUPPLIES})
            outputs = tuple(n for n in channel if n in gate_nets or n in outputs_of_cell)
            inputs = tuple(sorted({d.gate for d in members}))
            stages.append(Stage(len(stages), tuple(members), inputs, outputs, tuple(channel)))
        for stage in stages:
            if not stage.outputs:
                raise AtlasError(f"{self.name}: stage of {stage.devices[0].name} drives nothing")
        return stages

    def driver_of(self, net):
        found = [s for s in self.stages if net in s.outputs]
        if len(found) != 1:
            raise AtlasError(f"{self.name}: net {net} has {len(found)} driving stages")
        return found[0]

    def stages_driven_by(self, net):
        return [s for s in self.stages if net in s.inputs]

    def first_stages(self, pin):
        if any(pin in s.channel_nets for s in self.stages):
            raise AtlasError(f"{self.name}: pin {pin} reaches a channel terminal; pass-gate inputs are not traced")
        stages = self.stages_driven_by(pin)
        if not stages:
            raise AtlasError(f"{self.name}: pin {pin} drives no gate")
        return stages

    def followers(self, pin, excluded):
        """Nets that are functions of the pin alone, through stages other than the excluded one."""
        reached, grew = {pin}, True
        while grew:
            grew = False
            for stage in self.stages:
                if stage.index == excluded.index or not set(stage.inputs) <= reached:
                    continue
                for output in stage.outputs:
                    if output not in reached:
                        reached.add(output)
                        grew = True
        return reached

    def switch_levels(self, stage, levels):
        """Logic level of each stage output from its gate levels, traced through conducting devices.

        An output that reaches neither rail, or both, or sits behind a gate of unknown
        level, is None.
        """
        conducting = []
        for device in stage.devices:
            gate = levels.get(device.gate)
            if gate is None:
                return {output: None for output in stage.outputs}
            if gate == (1 if device.polarity == "n" else 0):
                conducting.append(device)

        def reached(rail):
            found, grew = {rail}, True
            while grew:
                grew = False
                for device in conducting:
                    ends = {device.drain, device.source}
                    if ends & found and not ends <= found:
                        new = ends - found - set(SUPPLIES)
                        if new:
                            found |= new
                            grew = True
            return found

        high, low = reached("VDD"), reached("VSS")
        return {output: (1 if output in high else 0) if (output in high) != (output in low) else None
                for output in stage.outputs}

    def controlled_outputs(self, net, stage, levels):
        """Outputs of the stage that a net switches, with the other gates at the given levels.

        Nets that follow the net alone take their levels from it, so a pin that also drives
        the stage through an inverter (SE and SEn of SDFLx1) is evaluated as one input.
        """
        followers = self.followers(net, stage)
        missing = [n for n in stage.inputs if n not in followers and n not in levels]
        if missing:
            raise AtlasError(f"{self.name}: no level for {', '.join(missing)} at stage S{stage.index}")
        ends = []
        for level in (0, 1):
            known = dict(levels, **{net: level})
            for name in followers - {net}:
                known.pop(name, None)
            grew = True
            while grew:
                grew = False
                for other in self.stages:
                    if other.index == stage.index or not set(other.inputs) <= followers:
                        continue
                    if any(n not in known for n in other.inputs):
                        continue
                    for output, value in self.switch_levels(other, known).items():
                        if output in followers and output not in known and value is not None:
                            known[output] = value
                            grew = True
            ends.append(self.switch_levels(stage, known))
        return [o for o in stage.outputs if None not in (ends[0][o], ends[1][o]) and ends[0][o] != ends[1][o]]

    def storage_loops(self):
        """Pairs of stages that drive each other, with the net from the first to the second."""
        loops = []
        for a in self.stages:
            for b in self.stages:
                if b.index <= a.index:
                    continue
                forward = [n for n in a.outputs if n in b.inputs]
                backward = [n for n in b.outputs if n in a.inputs]
                if forward and backward:
                    loops.append((a, b, forward[0], backward[0]))
        return loops

    def storage_nodes(self):
        nodes = []
        for _, _, forward, backward in self.storage_loops():
            for net in (forward, backward):
                if net not in nodes:
                    nodes.append(net)
        return nodes

    def probe_node(self, net):
        """One node of a net, for saving or forcing it."""
        if net in self.ports:
            return net
        pieces = self.pieces.get(net)
        if not pieces:
            raise AtlasError(f"{self.name}: no net {net}")
        return pieces[0]

    def gate_nodes(self, net, stage):
        return sorted({d.gate_node for d in stage.devices if d.gate == net})

    def internal_nets(self):
        nets = {n for s in self.stages for n in s.outputs}
        return sorted(n for n in nets if n not in self.ports)


def flatten(text, cell):
    """The cell's body at the top level, so that sources can reach any of its nodes."""
    lines = join_continuations(text.splitlines())
    out, inside = [], False
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1] == cell:
            inside = True
            out.append(f"* body of {cell}, ports {' '.join(fields[2:])}")
            continue
        if inside and fields and fields[0].lower() == ".ends":
            inside = False
            continue
        out.append(line)
    if not out or inside:
        raise AtlasError(f"{cell}: no complete subcircuit to flatten")
    return "\n".join(out) + "\n"


def open_gates(text, gates):
    """Move the gates of the named devices off their nets onto new nodes.

    Forcing a net at its pieces while its own driver holds the rest leaves the operating
    point hard to find; a gate taken off the net is driven by its source alone.
    """
    lines, moved = [], set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in gates:
            fields[2] = gates[fields[0]]
            moved.add(fields[0])
            line = " ".join(fields)
        lines.append(line)
    missing = set(gates) - moved
    if missing:
        raise AtlasError(f"devices {', '.join(sorted(missing))} are not in the netlist")
    return "\n".join(lines) + "\n"
