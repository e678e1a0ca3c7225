"""Offset of every ID cell, by bisecting a test source in series with one gate input.

Sign convention: the test source sits between QB and both gates of the NOR gate that drives Q, positive at
the gates. A cell's offset is the source voltage at which it balances. Below it the cell resolves to 1 (Q high),
above it to 0, so a cell with a positive offset reads 1 when no source is inserted.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field

from .waveforms import WaveformError, read

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "etaprint.limits.toml")
CONFIGURATION = os.path.join(ROOT, "signoff", "etaprint.toml")
STANDARD_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELL_FILES = ["spice/id_cell.spice", "spice/reset_driver.spice", "spice/row_driver.spice", "spice/column_buffer.spice"]
ARRAY_LEVEL = "spice/id_array.spice"
TOP_LEVEL = "spice/etaprint_analog.spice"

MOS_MODEL = re.compile(r"(?i)^sg13_(lv|hv)_(nmos|pmos)$")
CORE_CELL = re.compile(r"r(\d+)c(\d+)$")
SEPARATORS = "_./:"
SOURCE_PARAMETER = "offset_test"
GROUPS = ("pair", "cross_pmos", "reset_pmos", "reset_nmos", "read")

ROWS = 8
COLUMNS = 16

# release timing, seconds
EDGE = 0.2e-9
ROWS_FALL = 1e-9
RELEASE = 26e-9
SETTLE = 15e-9
CYCLE = 50e-9

# other cells that the single-cell bench stands in for, as the charge each draws on its falling edge at tt
# The RST load of each cell comes from a charge run on its extracted array, wire included.
CELL_RST_LOAD = {"id_cell": 26.5e-15, "id_cell_cc": 66.5e-15}
CELL_RWL_LOAD = 0.7e-15
CELL_BL_LOAD = 0.2e-15
COLUMN_PRE_N_LOAD = 1.84e-15
COLUMN_CLEAR_LOAD = 1.37e-15

LOG_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                       r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                       r"Unable to open input file|^Too (few|many) parameters for subcircuit|Transient op", re.M)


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
                if current.name in self.subcircuits:
                    raise OffsetError(f"subcircuit {current.name} is defined twice")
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
            if isinstance(item, Subcircuit):
                out += [item.header, *item.body, f".ends {item.name}"]
            else:
                out.append(item)
        return "\n".join(out) + "\n"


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


# Bench copy

class BenchCopy:
    """The netlist with a test source in every cell, and the cells reached from the bench's top level.

    source(parameter) gives the value text of each source: a plain parameter for a bisection, or a waveform.
    """

    def __init__(self, netlist_text, top_text, source=None, plain=False):
        self.netlist = Netlist(netlist_text + "\n" + top_text)
        self.source = source or (lambda parameter: f"dc {{{parameter}}}")
        self.plain = plain
        self.cells = []
        found = {name: cells_in(sub) for name, sub in self.netlist.subcircuits.items()}
        if not any(found.values()):
            raise OffsetError("no subcircuit holds nodes Q and QB of a cell")
        if not plain:
            self._insert(found)
        top = [i for i, item in enumerate(self.netlist.items) if isinstance(item, str)]
        top_lines = [self.netlist.items[i] for i in top]
        instances = [item for item in map(parse_element, top_lines) if isinstance(item, Instance)]
        self._descend(found, instances, "", top_lines)
        for i, line in zip(top, top_lines):
            self.netlist.items[i] = line
        for cell in self.cells:
            match = CORE_CELL.search(cell.key)
            if match:
                cell.row, cell.column = int(match[1]), int(match[2])
        self.selected = [cell for cell in self.cells if cell.row is not None]
        if not self.selected:
            raise OffsetError("the bench reaches no core cell (named like xr0c0)")
        keys = [cell.key for cell in self.selected]
        if len(set(keys)) != len(keys):
            raise OffsetError("two core cells have the same name")

    def _insert(self, found):
        for name, cells in found.items():
            subcircuit = self.netlist.subcircuits[name]
            nets = subcircuit.nets()
            for prefix, nmos, pmos, _ in cells:
                test = prefix + "qb_test"
                if test in nets:
                    raise OffsetError(f"{name} already has a net {test}")
                rewire_gates(subcircuit, nmos.fingers + pmos.fingers, prefix + "qb", test)
                if prefix:
                    key = prefix.rstrip(SEPARATORS)
                    value = self.source(f"offset_{key}") if CORE_CELL.search(key) else self.source("0")
                    subcircuit.body.append(f"Vtest_{key} {test} {prefix}qb {value}")
                else:
                    subcircuit.header += f" {SOURCE_PARAMETER}=0"
                    subcircuit.body.append(f"Vtest {test} qb {self.source(SOURCE_PARAMETER)}")

    def _descend(self, found, instances, path, lines):
        """Cells below these instances, and each core cell's own parameter on its instance line."""
        for instance in instances:
            if instance.subcircuit not in self.netlist.subcircuits:
                continue
            here = f"{path}.{instance.name}" if path else instance.name
            subcircuit = self.netlist.subcircuits[instance.subcircuit]
            for prefix, nmos, pmos, groups in found[instance.subcircuit]:
                key = prefix.rstrip(SEPARATORS) if prefix else instance.name
                self.cells.append(Cell(key, subcircuit.name, prefix, nmos, pmos, groups, path=here))
                if not prefix and CORE_CELL.search(key) and not self.plain:
                    index = next(i for i, line in enumerate(lines) if line.split()[0].lower() == instance.name)
                    lines[index] += f" {SOURCE_PARAMETER}={{offset_{key}}}"
            self._descend(found, subcircuit.instances, here, subcircuit.body)

    def text(self):
        return self.netlist.text()


# Bench decks

def corner(name, limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}
    if name not in corners:
        raise OffsetError(f"{limits} has no corner named {name}")
    return corners[name]


def spice_options(path=CONFIGURATION):
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("spice", {}).get("options", "")


def header(corner_name, seed=None):
    """Models, seed, temperature and supply of a corner, as signoff writes them for a command bench."""
    entry = corner(corner_name)
    process = entry.get("process", "tt")
    res, cap, hbt = (entry.get(part, "typ") for part in ("res", "cap", "hbt"))
    end = "_mismatch" if seed is not None else ""
    folder = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{res}{end}",
                "CAP": f"cap_{cap}{end}", "HBT": f"hbt_{hbt}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f"* {corner_name}" + (f" sample {seed}" if seed is not None else "")]
    lines += [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib",
              f".option seed={seed or 1} {spice_options()}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return "\n".join(lines) + "\n"


def header_supply(header_text):
    """The supply that a corner header sets with .param vdd."""
    found = re.search(r"(?m)^\.param vdd=(\S+)", header_text)
    if not found:
        raise OffsetError("the header sets no vdd")
    return float(found[1])


def schematic(files=CELL_FILES):
    text = ""
    for name in files:
        with open(os.path.join(ROOT, name)) as handle:
            text += handle.read() + "\n"
    return text


def pwl(start, changes):
    """A bench source waveform: level start, then each (time, level) reached over one edge."""
    points = [f"0 {start}"]
    level = start
    for time, new in changes:
        points += [f"{time:g} {level}", f"{time + EDGE:g} {new}"]
        level = new
    return f"pwl({' '.join(points)})"


RELEASE_WAVES = {
    "cell_rst": [(RELEASE, 0)],
    "pre_n": [(RELEASE + CYCLE / 2, 0)],
    "rows": [[(ROWS_FALL, 0)]] * ROWS,
}


def periphery(single, waves=RELEASE_WAVES):
    """Bench supply, sources through the controller's kit buffers, and the drivers around the cells.

    waves gives the changes of cell_rst, pre_n and each row select after the reset state, where all are high.
    """
    rows = 1 if single else ROWS
    columns = 1 if single else COLUMNS
    lines = [
        "* lit domain from the bench supply",
        "VDDI vddi 0 {vdd}",
        "",
        "* controller pins, each a bench source through 1 kOhm into its kit buffer",
        f"VCELL_RST cell_rst_source 0 {pwl('{vdd}', waves['cell_rst'])}",
        "RCELL_RST cell_rst_source ctl_cell_rst 1k",
        "XOUT_CELL_RST cell_rst ctl_cell_rst vddi 0 sg13g2_buf_2",
        f"VPRE_N pre_n_source 0 {pwl('{vdd}', waves['pre_n'])}",
        "RPRE_N pre_n_source ctl_pre_n 1k",
        "XOUT_PRE_N pre_n ctl_pre_n vddi 0 sg13g2_buf_4",
        f"CW_PRE_N pre_n 0 {wire_loads(os.path.join(ROOT, TOP_LEVEL), 'etaprint_analog', ['pre_n'])['pre_n']:.4g}",
    ]
    for row in range(rows):
        lines += [f"VROW_SEL{row} row_sel{row}_source 0 {pwl('{vdd}', waves['rows'][row])}",
                  f"RROW_SEL{row} row_sel{row}_source ctl_row_sel{row} 1k",
                  f"XOUT_ROW_SEL{row} row_sel{row} ctl_row_sel{row} vddi 0 sg13g2_buf_2"]
    lines += ["", "* drivers", "XRESET cell_rst rst vddi 0 reset_driver"]
    lines += [f"XROW{row} row_sel{row} rwl{row} vddi 0 row_driver" for row in range(rows)]
    for column in range(columns):
        lines += [f"XCOLUMN{column} pre_n cell_rst bl{column} blb{column} col{column} vddi 0 column_buffer",
                  f"XIN_COL{column} ctl_col{column} col{column} vddi 0 sg13g2_buf_1"]
    return "\n".join(lines) + "\n"


def array_top(array="id_array"):
    bit_lines = " ".join(f"bl{c}" for c in range(COLUMNS)) + " " + " ".join(f"blb{c}" for c in range(COLUMNS))
    row_lines = " ".join(f"rwl{r}" for r in range(ROWS))
    return f"XARRAY rst {row_lines} {bit_lines} vddi 0 {array}\n"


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


def array_name(path):
    """The one subcircuit that an array file defines."""
    with open(os.path.join(ROOT, path)) as handle:
        names = list(Netlist(handle.read()).subcircuits)
    if len(names) != 1:
        raise OffsetError(f"{path} defines {len(names)} subcircuits, an array file defines one")
    return names[0]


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


def single_top(array=os.path.join(ROOT, ARRAY_LEVEL), cell=None):
    """One cell at row 0, column 0, with the rest of the array and its columns as capacitance.

    cell names the subcircuit of the cell where it is not the one that the array level places.
    """
    others = ROWS * COLUMNS - 1
    array = os.path.join(ROOT, array)
    name = array_name(array)
    with open(array) as handle:
        level = Netlist(handle.read()).subcircuits[name]
    first = [instance.subcircuit for instance in level.instances if instance.name == "xr0c0"]
    if not first:
        raise OffsetError(f"{array} has no core cell XR0C0 to stand in for")
    wires = wire_loads(array, name, ("rst", "rwl0", "bl0", "blb0"))
    cell = cell or first[0]
    if cell not in CELL_RST_LOAD:
        raise OffsetError(f"no RST load is known for a cell {cell}")
    return "\n".join([
        f"XR0C0 rst rwl0 bl0 blb0 vddi 0 {cell}",
        "* the other 127 cells, 15 columns and the array's wires",
        f"CRST_OTHERS rst 0 {others * CELL_RST_LOAD[cell] + wires['rst']:.4g}",
        f"CRWL_OTHERS rwl0 0 {(COLUMNS - 1) * CELL_RWL_LOAD + wires['rwl0']:.4g}",
        f"CBL_OTHERS bl0 0 {(ROWS + 1) * CELL_BL_LOAD + wires['bl0']:.4g}",
        f"CBLB_OTHERS blb0 0 {(ROWS + 1) * CELL_BL_LOAD + wires['blb0']:.4g}",
        f"CPRE_N_OTHERS pre_n 0 {(COLUMNS - 1) * COLUMN_PRE_N_LOAD:.4g}",
        f"CCLEAR_OTHERS cell_rst 0 {(COLUMNS - 1) * COLUMN_CLEAR_LOAD:.4g}",
    ]) + "\n"


def environment(folder):
    """ngspice's start-up file: signoff's when it runs us, otherwise one written here."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return dict(os.environ)
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in sorted(os.listdir(osdi)) if name.endswith(".osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=folder)


def run_ngspice(folder, name, deck):
    """Run one deck; return its log, or raise on any error, a failed start or a transient operating point."""
    folder = os.path.abspath(folder)
    path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment(folder))
    with open(log_path) as handle:
        text = handle.read()
    problem = LOG_ERROR.search(text)
    if problem:
        line = text[problem.start():].splitlines()[0].strip()
        kind = TimestepError if "Timestep too small" in line else OffsetError
        raise kind(f"ngspice in {log_path}: {line}")
    if done.returncode != 0:
        raise OffsetError(f"ngspice exited with code {done.returncode}, see {log_path}")
    return text


class Bench:
    """Release of the bench copy from the product's reset state, with every core cell's source set.

    The time step is held to 0.2 ns. With 1 ns one release of the array at fast_hot stopped at the RST
    edge with timestep too small, and the shorter step costs a single cell about a quarter more time.
    A run that still stops there is repeated with half the step, twice at most. Such a stop has come and
    gone with the step limit alone, and the decisions move by microvolts at most between step limits.
    """

    def __init__(self, folder, header_text, netlist_text, single, keep=GROUPS, stimulus=None,
                 end=RELEASE + SETTLE, source=None, max_step=2e-10, plain=False, top=None):
        self.folder = os.path.abspath(folder)
        os.makedirs(self.folder, exist_ok=True)
        self.header = header_text
        if top is None:
            netlist = Netlist(netlist_text)
            top = (single_top(cell=defined(netlist, CELL_PORTS, "the unit cell")) if single
                   else array_top(defined(netlist, ARRAY_PORTS, "the array")))
        self.top = top
        self.copy = BenchCopy(netlist_text, self.top, source=source, plain=plain)
        self.stimulus = stimulus if stimulus is not None else periphery(single)
        self.end = end
        self.max_step = max_step
        self.keep = set(keep)
        unknown = self.keep - set(GROUPS)
        if unknown:
            raise OffsetError(f"unknown mismatch groups {sorted(unknown)}, known are {', '.join(GROUPS)}")
        self.runs = 0
        self.retries = 0
        with open(os.path.join(folder, "copy.spice"), "w") as handle:
            handle.write(self.copy.text())

    @property
    def cells(self):
        return self.copy.selected

    def alters(self):
        """Mismatch off on every cell device outside the kept groups, with every draw left in its place.

        mm_ok=0 would skip the kit's draws for that device and move every later device onto other numbers,
        so the drawn values are set back to nominal after parsing instead.
        """
        lines = []
        for cell in self.copy.cells:
            subcircuit = self.copy.netlist.subcircuits[cell.subcircuit]
            for device in subcircuit.devices:
                group = cell.groups.get(device.name)
                if group is None or group in self.keep:
                    continue
                if "w" not in device.parameters or "l" not in device.parameters:
                    raise OffsetError(f"{device.name} in {cell.subcircuit} gives no w or l to restore")
                where = f"@n.{cell.device_path(device)}"
                lines += [f"alter {where}[w]={device.parameters['w']}", f"alter {where}[l]={device.parameters['l']}",
                          f"alter {where}[delvto]=0", f"alter {where}[factuo]=1"]
        return lines

    def nodes(self, extra=()):
        return [*extra] + [cell.probe(node) for cell in self.cells for node in ("q", "qb")]

    def circuit(self, values, title, extra=()):
        lines = [f"* {title}", self.header.rstrip(),
                 f".include {os.path.join(self.folder, 'copy.spice')}",
                 f".include {os.path.expandvars(STANDARD_CELLS)}"]
        lines += [f".param offset_{cell.key}={values[cell.key]:.9g}" for cell in self.cells]
        lines += [self.stimulus.rstrip(), ".save " + " ".join(f"v({node})" for node in self.nodes(extra))]
        return lines

    def deck(self, values, draws=False, window=0.5e-9, extra=(), max_step=None):
        nodes = self.nodes(extra)
        lines = self.circuit(values, f"offset finder bench, run {self.runs}", extra) + [".control"]
        lines += self.alters()
        lines += [f"tran 100p {self.end:g} {self.end - window:g} {max_step or self.max_step:g}", "set wr_singlescale", "set wr_vecnames",
                  "wrdata final.txt " + " ".join(f"v({node})" for node in nodes)]
        if draws:
            for cell in self.cells:
                for device in self.copy.netlist.subcircuits[cell.subcircuit].devices:
                    if device.name in cell.groups:
                        lines.append(f"print @n.{cell.device_path(device)}[delvto]")
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def table(self, values, start, extra=(), draws=False):
        """Waveforms of the extra nodes and of every core cell's Q and QB from start to the end, and the log."""
        name = f"run{self.runs}"
        self.runs += 1
        table = os.path.join(self.folder, "final.txt")
        if os.path.exists(table):
            os.remove(table)
        log = self.with_retries(lambda step, attempt: run_ngspice(
            self.folder, name if not attempt else f"{name}_retry{attempt}",
            self.deck(values, draws, window=self.end - start, extra=extra, max_step=step)))
        try:
            return read(table), log
        except WaveformError as error:
            raise OffsetError(f"run {name}: {error}") from error

    def with_retries(self, run):
        """run(step, attempt) at the step limit, then at half and a quarter of it after a timestep stop."""
        for attempt in range(3):
            try:
                return run(self.max_step / 2 ** attempt, attempt)
            except TimestepError:
                if attempt == 2:
                    raise
                self.retries += 1

    def trace(self, values, start=RELEASE - 1e-9):
        return self.table(values, start, extra=["rst"])[0]

    def bits(self, waves, index=-1):
        """Each core cell's state at one sample of a table, which must be resolved."""
        vdd = header_supply(self.header)
        bits = {}
        for cell in self.cells:
            q, qb = waves[cell.probe("q")][index], waves[cell.probe("qb")][index]
            if abs(q - qb) < vdd / 2:
                raise OffsetError(f"run {self.runs - 1}: {cell.key} has not resolved at {waves.time[index] * 1e9:.2f} ns "
                                  f"(Q {q:.3f} V, QB {qb:.3f} V)")
            bits[cell.key] = bool(q > qb)
        return bits

    def decide(self, values, draws=False):
        """Run once; return {cell: True where it resolved to 1}, and the printed draws if asked."""
        waves, log = self.table(values, self.end - 0.5e-9, draws=draws)
        bits = self.bits(waves)
        if not draws:
            return bits
        found = dict(re.findall(r"(?m)^@n\.(\S+)\[delvto\] = (\S+)", log))
        return bits, {path: float(value) for path, value in found.items()}


class Session:
    """Every decision of a bisection in one ngspice process, which reads the circuit once.

    A run of Bench re-reads and expands the whole netlist, about 9 s of each 33 s run on the extracted
    array at tt. Here ngspice runs in pipe mode, and each decision alters the test sources and runs the
    same transient again from a new operating point. A transient that stops with timestep too small is
    repeated with half the step, twice at most, as in Bench.
    """

    MARKER = "offset-finder-session-ready"

    def __init__(self, bench):
        self.bench = bench
        folder = bench.folder
        path = os.path.join(folder, "session.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(bench.circuit({cell.key: 0.0 for cell in bench.cells}, "offset finder session")
                                   + [".end"]) + "\n")
        self.log = open(os.path.join(folder, "session.log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", path], cwd=folder, env=environment(folder), text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command(["set wr_singlescale", "set wr_vecnames"] + bench.alters())

    def command(self, lines):
        """Send lines to ngspice and return what it printed, or raise on an error in it."""
        if self.process.poll() is not None:
            raise OffsetError(f"ngspice in {self.bench.folder} has ended with code {self.process.returncode}")
        self.process.stdin.write("\n".join(lines) + f"\necho {self.MARKER}\n")
        self.process.stdin.flush()
        printed = []
        for line in self.process.stdout:
            if line.strip() == self.MARKER:
                break
            printed.append(line)
        else:
            self.log.write("".join(printed))
            raise OffsetError(f"ngspice in {self.bench.folder} ended before it finished, see session.log")
        text = "".join(printed)
        self.log.write(text)
        self.log.flush()
        problem = LOG_ERROR.search(text)
        if problem:
            line = text[problem.start():].splitlines()[0].strip()
            kind = TimestepError if "Timestep too small" in line else OffsetError
            raise kind(f"ngspice session in {self.bench.folder}: {line}")
        return text

    def decide(self, values):
        bench = self.bench
        table = os.path.join(bench.folder, "final.txt")
        if os.path.exists(table):
            os.remove(table)
        nodes = " ".join(f"v({node})" for node in bench.nodes())
        alters = [f"alter @{cell.source}[dc] = {values[cell.key]:.9g}" for cell in bench.cells]
        bench.with_retries(lambda step, _: self.command(
            alters + ["destroy all", f"tran 100p {bench.end:g} {bench.end - 0.5e-9:g} {step:g}",
                      f"wrdata {table} {nodes}"]))
        bench.runs += 1
        try:
            waves = read(table)
        except WaveformError as error:
            raise OffsetError(f"session run {bench.runs - 1}: {error}") from error
        return bench.bits(waves)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.log.write(self.process.communicate()[0])
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if self.process.poll() is None and exception[0] is not None:
            self.process.kill()
            self.process.wait()
        self.close()


# Bisection

@dataclass
class Offset:
    low: float
    high: float

    @property
    def value(self):
        return 0.5 * (self.low + self.high)


def bisect(decide, keys, centre=None, span=0.256, resolution=1e-4, open_ends=False, first=None):
    """Offsets of every cell in volts, all bisected together: one call of decide per step.

    decide({cell: volts}) returns {cell: True where the cell resolved to 1}. A cell reads 1 below its offset.
    Each interval starts at centre and ends resolution wide; an end that was never seen to read its side is
    tried once at the end, and a cell that reads the same there fails. With open_ends, such a cell's offset
    is known only to lie beyond the span instead, and its far end is infinite. first gives the decisions at
    the centre where they are already known.
    """
    centre = centre or {key: 0.0 for key in keys}
    bits = first if first is not None else decide({key: centre[key] for key in keys})
    if set(bits) != set(keys):
        raise OffsetError("the first decisions do not cover the cells to bisect")
    low = {key: centre[key] if bits[key] else centre[key] - span for key in keys}
    high = {key: centre[key] + span if bits[key] else centre[key] for key in keys}
    seen_low = {key: bits[key] for key in keys}
    seen_high = {key: not bits[key] for key in keys}

    steps = max(0, math.ceil(math.log2(span / resolution)))
    for _ in range(steps):
        middle = {key: 0.5 * (low[key] + high[key]) for key in keys}
        bits = decide(middle)
        for key in keys:
            if bits[key]:
                low[key], seen_low[key] = middle[key], True
            else:
                high[key], seen_high[key] = middle[key], True

    unseen = [key for key in keys if not (seen_low[key] and seen_high[key])]
    if unseen and open_ends:
        return {key: Offset(low[key] if seen_low[key] else -math.inf, high[key] if seen_high[key] else math.inf)
                for key in keys}
    if unseen:
        ends = {key: (low[key] if not seen_low[key] else high[key]) if key in unseen else 0.5 * (low[key] + high[key])
                for key in keys}
        bits = decide(ends)
        stuck = [key for key in unseen if bits[key] != (not seen_low[key])]
        if stuck:
            raise OffsetError(
                f"the bisection never brackets {', '.join(stuck[:8])}{' and more' if len(stuck) > 8 else ''}: "
                f"each resolves the same way from {centre[stuck[0]] - span:+.4f} to {centre[stuck[0]] + span:+.4f} V")
    return {key: Offset(low[key], high[key]) for key in keys}


def find(bench, centre=None, span=0.256, resolution=1e-4):
    keys = [cell.key for cell in bench.cells]
    return bisect(bench.decide, keys, centre, span, resolution)


# Die study

def plain_bits(folder, header_text, netlist_text, top=None):
    """Decisions of the array without test sources, in the same bench and device order."""
    bench = Bench(folder, header_text, netlist_text, single=False, source=lambda parameter: "dc 0", top=top)
    return bench.decide({cell.key: 0.0 for cell in bench.cells})


def write_offsets(path, bench, offsets):
    with open(path, "w") as handle:
        handle.write("cell row column offset_mv low_mv high_mv\n")
        for cell in bench.cells:
            offset = offsets[cell.key]
            handle.write(f"{cell.key} {cell.row} {cell.column} {offset.value * 1e3:.5f} "
                         f"{offset.low * 1e3:.5f} {offset.high * 1e3:.5f}\n")


def read_offsets(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise OffsetError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].split()[:4] != ["cell", "row", "column", "offset_mv"]:
        raise OffsetError(f"{path} has no header line of cell, row, column and offset_mv")
    offsets = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            offsets[words[0]] = float(words[3]) * 1e-3
        except (IndexError, ValueError) as error:
            raise OffsetError(f"{path} line {number} is not a cell and its offset: {line!r}") from error
    if not offsets:
        raise OffsetError(f"{path} holds no cells")
    return offsets


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def share(every, pair):
    """Share of the offset variance that the devices outside the pair add, from one die bisected twice.

    Both runs draw the same numbers, so each cell's difference is what the other devices add to it.
    """
    if set(every) != set(pair):
        raise OffsetError("the two tables hold different cells")
    keys = sorted(every)
    if len(keys) < 3:
        raise OffsetError("a share needs at least three cells")
    added = sigma([every[key] - pair[key] for key in keys]) ** 2
    return added / sigma([every[key] for key in keys]) ** 2


def run_die(args):
    netlist = schematic(args.cells or CELL_FILES) + schematic([args.array])
    header_text = header(args.corner, None if args.without_mismatch else args.seed)
    bench = Bench(args.folder, header_text, netlist, single=False, keep=args.keep.split(","))
    offsets = find(bench, span=args.span_mv * 1e-3, resolution=args.resolution_mv * 1e-3)
    write_offsets(os.path.join(args.folder, "offsets.txt"), bench, offsets)
    if not args.without_mismatch:
        _, draws = bench.decide({key: 0.0 for key in offsets}, draws=True)
        with open(os.path.join(args.folder, "draws.txt"), "w") as handle:
            handle.writelines(f"{path} {value:.9e}\n" for path, value in sorted(draws.items()))
    values = [offset.value for offset in offsets.values()]
    print(f"cells = {len(values)}")
    print(f"offset_mean_mv = {sum(values) / len(values) * 1e3:.4f}")
    print(f"offset_sigma_mv = {sigma(values) * 1e3:.4f}")
    print(f"runs = {bench.runs}")
    print(f"retries = {bench.retries}")
    if args.check_plain:
        bits = plain_bits(os.path.join(args.folder, "plain"), header_text, netlist, bench.top)
        disagree = [key for key, offset in offsets.items() if bits[key] != (offset.value > 0)]
        print(f"sign_disagreements = {len(disagree)}")
        if disagree:
            print("disagreeing cells: " + " ".join(f"{key} ({offsets[key].value * 1e3:+.3f} mV)" for key in disagree))


def main(argv=None):
    parser = argparse.ArgumentParser(description="offsets of the core cells of one die, by bisection")
    commands = parser.add_subparsers(dest="command", required=True)
    die = commands.add_parser("find", help="bisect every core cell of one die")
    die.add_argument("folder")
    die.add_argument("--corner", default="tt")
    die.add_argument("--seed", type=int, default=1)
    die.add_argument("--keep", default=",".join(GROUPS), help="mismatch groups left on, comma separated")
    die.add_argument("--cells", nargs="*", default=None, help="cell netlists, the schematic by default")
    die.add_argument("--array", default=ARRAY_LEVEL, help="array level above the cells")
    die.add_argument("--span-mv", type=float, default=256.0)
    die.add_argument("--resolution-mv", type=float, default=0.1)
    die.add_argument("--check-plain", action="store_true", help="compare each sign with the plain array")
    die.add_argument("--without-mismatch", action="store_true", help="typical models, for each cell's systematic offset")
    compare = commands.add_parser("share", help="variance share of the devices outside the pair")
    compare.add_argument("every", help="offsets.txt with mismatch on every device")
    compare.add_argument("pair", help="offsets.txt of the same die with mismatch on the pair alone")
    moved = commands.add_parser("change", help="change of each offset from typical to a corner")
    moved.add_argument("typical", help="offsets.txt of a die at tt")
    moved.add_argument("corner", help="offsets.txt of the same die at another corner")
    args = parser.parse_args(argv)

    try:
        if args.command == "find":
            run_die(args)
        elif args.command == "change":
            typical, other = read_offsets(args.typical), read_offsets(args.corner)
            steps = [other[key] - typical.get(key, math.nan) for key in other]
            print(f"mean_change_mv = {sum(steps) / len(steps) * 1e3:.4f}")
            print(f"change_sigma_ratio = {math.sqrt(share(typical, other)):.4f}")
        else:
            every, pair = read_offsets(args.every), read_offsets(args.pair)
            print(f"offset_sigma_mv = {sigma(list(every.values())) * 1e3:.4f}")
            print(f"pair_sigma_mv = {sigma(list(pair.values())) * 1e3:.4f}")
            print(f"other_share_pct = {share(every, pair) * 100:.3f}")
    except (OSError, OffsetError) as error:
        print(f"offset finder failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
