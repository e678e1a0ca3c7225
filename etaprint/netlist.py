"""SPICE netlists as the offset finder reads them, and the ID cells found in them by their connectivity."""

import re
from dataclasses import dataclass, field

MOS_MODEL = re.compile(r"(?i)^sg13_(lv|hv)_(nmos|pmos)$")
CORE_CELL = re.compile(r"r(\d+)c(\d+)$")
SEPARATORS = "_./:"
SOURCE_PARAMETER = "offset_test"
GROUPS = ("pair", "cross_pmos", "reset_pmos", "reset_nmos", "read")

ROWS = 8
COLUMNS = 16


class OffsetError(Exception):
    pass


class TimestepError(OffsetError):
    pass


# Netlist

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict

    @property
    def kind(self):
        return MOS_MODEL.match(self.model)[2][0]

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    @property
    def bulk(self):
        return self.nodes[3]

    @property
    def diffusions(self):
        return {self.nodes[0], self.nodes[2]}


@dataclass
class Instance:
    name: str
    nodes: list
    subcircuit: str


@dataclass
class Subcircuit:
    name: str
    header: str
    ports: list
    body: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def lines(self):
        return [self.header, *self.body, f".ends {self.name}"]

    def nets(self):
        found = set(self.ports)
        for item in self.devices + self.instances:
            found.update(item.nodes)
        return found


def logical_lines(text):
    """Lines with comments removed and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s+(\$\s|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise OffsetError(f"continuation line with nothing before it: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_element(line):
    """A MOS device, a subcircuit instance, or None for any other line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    letter = words[0][0].lower()
    if letter not in "xm":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if letter == "m":
        if len(plain) < 5:
            raise OffsetError(f"MOS line with fewer than four nodes and a model: {line}")
        nodes, model = plain[:4], plain[4]
    else:
        if len(plain) < 2:
            raise OffsetError(f"instance line with no nodes or no subcircuit: {line}")
        nodes, model = plain[:-1], plain[-1]
    nodes = [node.lower() for node in nodes]
    if MOS_MODEL.match(model):
        if len(nodes) != 4:
            raise OffsetError(f"{words[0]} has {len(nodes)} nodes, a MOS has four: {line}")
        return Device(words[0].lower(), nodes, model.lower(), parameters)
    return Instance(words[0].lower(), nodes, model.lower())


class Netlist:
    """Subcircuits and top-level lines of one or more SPICE files, in their order."""

    def __init__(self, text):
        self.items = []
        self.subcircuits = {}
        current = None
        for line in logical_lines(text):
            first = line.split()[0].lower()
            if first == ".subckt":
                if current:
                    raise OffsetError(f"subcircuit {current.name} is not closed before {line}")
                words = line.split()
                if len(words) < 2:
                    raise OffsetError(f"subcircuit line without a name: {line}")
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = Subcircuit(words[1].lower(), line, ports, [])
            elif first == ".ends":
                if not current:
                    raise OffsetError(f".ends without a subcircuit: {line}")
                # Signoff's netlists give each library cell its own copy of the kit cells that it uses, so
                # a repeated definition is dropped where it is the same text as the first.
                first = self.subcircuits.get(current.name)
                if first and (first.header.lower(), first.body) != (current.header.lower(), current.body):
                    raise OffsetError(f"subcircuit {current.name} is defined twice, differently")
                if not first:
                    self.subcircuits[current.name] = current
                    self.items.append(current)
                current = None
            elif current:
                current.body.append(line)
                element = parse_element(line)
                if isinstance(element, Device):
                    current.devices.append(element)
                elif isinstance(element, Instance):
                    current.instances.append(element)
            else:
                self.items.append(line)
        if current:
            raise OffsetError(f"subcircuit {current.name} has no .ends")

    def text(self):
        out = []
        for item in self.items:
            out += item.lines() if isinstance(item, Subcircuit) else [item]
        return "\n".join(out) + "\n"



SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    found = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)f?", text.lower())
    if not found:
        raise OffsetError(f"not a capacitance: {text}")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def wire_loads(path, subcircuit, nets):
    """Capacitance to VSS that a level puts on each of the nets, zero where it gives none."""
    with open(path) as handle:
        netlist = Netlist(handle.read())
    if subcircuit not in netlist.subcircuits:
        raise OffsetError(f"{path} defines no {subcircuit}")
    loads = dict.fromkeys(nets, 0.0)
    for line in netlist.subcircuits[subcircuit].body:
        words = line.split()
        if words[0][0].lower() == "c" and len(words) >= 4 and words[2].lower() == "vss" and words[1].lower() in loads:
            loads[words[1].lower()] += farads(words[3])
    return loads


ARRAY_PORTS = (["rst"] + [f"rwl{row}" for row in range(ROWS)] + [f"bl{column}" for column in range(COLUMNS)]
               + [f"blb{column}" for column in range(COLUMNS)] + ["vddi", "vss"])
CELL_PORTS = ["rst", "rwl", "bl", "blb", "vddi", "vss"]


def defined(netlist, ports, what):
    """The one subcircuit of a netlist with exactly these ports: the array, or the unit cell."""
    names = [name for name, subcircuit in netlist.subcircuits.items() if subcircuit.ports == ports]
    if len(names) != 1:
        raise OffsetError(f"the netlist defines {len(names)} subcircuits with the ports of {what} "
                          f"({', '.join(names) or 'none'}), one was expected")
    return names[0]


# Connectivity

def supplies(devices):
    return {device.bulk for device in devices}


def pull_up(devices, output, rails):
    """Nets reached from output through pMOS channels without crossing a supply."""
    stack, frontier = {output}, [output]
    while frontier:
        net = frontier.pop()
        for device in devices:
            if device.kind == "p" and net in device.diffusions:
                other = device.source if device.drain == net else device.drain
                if other not in stack and other not in rails:
                    stack.add(other)
                    frontier.append(other)
    return stack


@dataclass
class Input:
    """One input device of a gate, drawn as one or more fingers on the same gate and diffusion nets."""
    fingers: list

    @property
    def name(self):
        return "+".join(device.name for device in self.fingers)


def as_inputs(devices):
    """Devices grouped by gate net and unordered diffusion nets, in the order of their first finger."""
    inputs = {}
    for device in devices:
        inputs.setdefault((device.gate, frozenset(device.diffusions)), []).append(device)
    return [Input(fingers) for fingers in inputs.values()]


def input_devices(devices, output, input_net):
    """The nMOS gated by input_net with a diffusion on output, and the pMOS gated by it in output's pull-up."""
    rails = supplies(devices)
    stack = pull_up(devices, output, rails)
    nmos = [d for d in devices if d.kind == "n" and d.gate == input_net and output in d.diffusions]
    pmos = [d for d in devices if d.kind == "p" and d.gate == input_net and d.diffusions & stack]
    return as_inputs(nmos), as_inputs(pmos)


def device_groups(devices, q, qb):
    """Mismatch group of every MOS that belongs to the cell with nodes q and qb."""
    rails = supplies(devices)
    stacks = pull_up(devices, q, rails) | pull_up(devices, qb, rails)
    outputs = {q, qb}
    sensed = {net for d in devices if d.kind == "n" and d.gate in outputs
              for net in d.diffusions} - outputs - rails
    groups = {}
    for device in devices:
        if device.kind == "n" and device.gate in outputs and device.diffusions & (outputs - {device.gate}):
            groups[device.name] = "pair"
        elif device.kind == "p" and device.gate in outputs and device.diffusions & stacks:
            groups[device.name] = "cross_pmos"
        elif device.kind == "p" and device.diffusions & stacks:
            groups[device.name] = "reset_pmos"
        elif device.kind == "n" and device.diffusions & outputs:
            groups[device.name] = "reset_nmos"
        elif device.gate in outputs or device.diffusions & sensed:
            groups[device.name] = "read"
    return groups


@dataclass
class Cell:
    key: str
    subcircuit: str
    prefix: str
    nmos: Input
    pmos: Input
    groups: dict
    row: int = None
    column: int = None
    path: str = ""

    @property
    def q(self):
        return self.prefix + "q"

    @property
    def qb(self):
        return self.prefix + "qb"

    def probe(self, node):
        return f"{self.path}.{self.prefix}{node}" if self.path else f"{self.prefix}{node}"

    @property
    def source(self):
        """The flattened name of this cell's test source in ngspice."""
        name = f"vtest_{self.key}" if self.prefix else "vtest"
        return f"v.{self.path}.{name}" if self.path else f"v.{name}"

    def device_path(self, device):
        inside = f"{device.name}.n{device.model}"
        return f"{self.path}.{inside}" if self.path else inside


def the_inputs(subcircuit, output, input_net, where):
    """Exactly one nMOS and one pMOS of the gate that input_net drives toward output, or a clear failure."""
    nmos, pmos = input_devices(subcircuit.devices, output, input_net)
    if len(nmos) != 1 or len(pmos) != 1:
        gate, node = input_net.upper(), output.upper()
        raise OffsetError(
            f"{where}: found {len(nmos)} {gate}-gated nMOS with a diffusion on {node} "
            f"({', '.join(d.name for d in nmos) or 'none'}) and {len(pmos)} {gate}-gated pMOS in the pull-up of {node} "
            f"({', '.join(d.name for d in pmos) or 'none'}); the test source needs exactly one of each")
    return nmos[0], pmos[0]


def the_input_devices(subcircuit, output, input_net, where):
    """Every finger of the one nMOS and the one pMOS that the_inputs finds, nMOS first."""
    nmos, pmos = the_inputs(subcircuit, output, input_net, where)
    return (*nmos.fingers, *pmos.fingers)


def rewire_gates(subcircuit, devices, old, new):
    for device in devices:
        index = next(i for i, line in enumerate(subcircuit.body) if line.split()[0].lower() == device.name)
        words = subcircuit.body[index].split()
        if words[2].lower() != old:
            raise OffsetError(f"{device.name} in {subcircuit.name}: its gate is not the third word of its line")
        words[2] = new
        subcircuit.body[index] = " ".join(words)


def cells_in(subcircuit):
    """(prefix, nmos, pmos, groups) of every Q and QB pair in a subcircuit."""
    nets = subcircuit.nets()
    found = []
    for net in sorted(nets):
        if not net.endswith("qb"):
            continue
        prefix = net[:-2]
        if prefix + "q" not in nets or (prefix and prefix[-1] not in SEPARATORS):
            continue
        where = f"cell {prefix.rstrip(SEPARATORS) or subcircuit.name} in {subcircuit.name}"
        nmos, pmos = the_inputs(subcircuit, prefix + "q", prefix + "qb", where)
        members = subcircuit.devices if not prefix else [
            d for d in subcircuit.devices if any(node.startswith(prefix) for node in d.nodes[:3])]
        found.append((prefix, nmos, pmos, device_groups(members, prefix + "q", prefix + "qb")))
    return found


def with_series_source(text, subcircuit_name, output, input_net, volts):
    """The netlist with a fixed source between input_net and both gates that it drives toward output.

    A known offset goes in this way, on the side that the finder does not touch.
    """
    netlist = Netlist(text)
    if subcircuit_name not in netlist.subcircuits:
        raise OffsetError(f"the netlist defines no subcircuit {subcircuit_name} to insert an offset into")
    subcircuit = netlist.subcircuits[subcircuit_name]
    devices = the_input_devices(subcircuit, output, input_net, subcircuit_name)
    series = f"{input_net}_series"
    rewire_gates(subcircuit, devices, input_net, series)
    subcircuit.body.append(f"Vseries {series} {input_net} dc {volts:.9g}")
    return netlist.text()


