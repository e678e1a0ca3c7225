"""The offset finder's bench copy: every cell of the netlist with a test source, and the circuit around it."""

import os
import re
import tomllib
from dataclasses import dataclass

from .netlist import (COLUMNS, CORE_CELL, ROWS, SEPARATORS, SOURCE_PARAMETER, Cell, Instance, Netlist, OffsetError,
                      Subcircuit, cells_in, logical_lines, parse_element, rewire_gates, wire_loads)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "etaprint.limits.toml")
CONFIGURATION = os.path.join(ROOT, "signoff", "etaprint.toml")
STANDARD_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELL_FILES = ["spice/id_cell.spice", "spice/reset_driver.spice", "spice/row_driver.spice", "spice/column_buffer.spice"]
ARRAY_LEVEL = "spice/id_array.spice"
TOP_LEVEL = "spice/etaprint_analog.spice"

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


# Corners, and the benches around a cell or the array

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




def array_name(path):
    """The one subcircuit that an array file defines."""
    with open(os.path.join(ROOT, path)) as handle:
        names = list(Netlist(handle.read()).subcircuits)
    if len(names) != 1:
        raise OffsetError(f"{path} defines {len(names)} subcircuits, an array file defines one")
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




# The whole analog circuit, copied from a deck

ARRAY_DECK = os.path.join(ROOT, "bench", "array_eval.sp")

NUMBER = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    found = NUMBER.match(text)
    if not found:
        raise OffsetError(f"not a SPICE number: {text}")
    return float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)


@dataclass
class DeckCircuit:
    """What a bench needs of a deck: its cells, its top level in order, the other files it includes, its .tran."""
    netlist: str
    top: str
    includes: list
    step: float
    end: float
    max_step: float


def include_path(word, folder):
    path = os.path.expandvars(word.strip("\"'").replace("$ROOT", ROOT))
    return os.path.normpath(path if os.path.isabs(path) else os.path.join(folder, path))


def deck_circuit(netlist_text, deck=ARRAY_DECK):
    """The circuit of a deck, with the subcircuits of netlist_text in place of the deck's own copies.

    Every line of the top level is kept in its order and the models, the supply parameter and the control
    block are left out, so the copy holds the deck's devices in the deck's order. A project file that the
    deck includes adds each subcircuit that netlist_text lacks (the analog level above an extracted array).
    A file outside the project, such as the standard cells, stays an include.
    """
    folder = os.path.dirname(os.path.abspath(deck))
    try:
        with open(deck) as handle:
            text = handle.read()
    except OSError as error:
        raise OffsetError(f"cannot read the deck {deck}: {error}") from error
    netlist = Netlist(netlist_text)
    added, top, includes, tran = [], [], [], None
    inside_control = False
    for line in logical_lines("\n".join(text.splitlines()[1:])):
        words = line.split()
        first = words[0].lower()
        if inside_control:
            inside_control = first != ".endc"
            if first == "tran":
                tran = words[1:]
            continue
        if first == ".control":
            inside_control = True
        elif first == ".include":
            path = include_path(words[1], folder)
            if not os.path.isfile(path):
                raise OffsetError(f"{deck} includes {words[1]}, which is not a file ({path})")
            if not path.startswith(ROOT + os.sep):
                includes.append(path)
                continue
            try:
                with open(path) as handle:
                    included = Netlist(handle.read())
            except OSError as error:
                raise OffsetError(f"{deck} includes {path}, which cannot be read: {error}") from error
            for item in included.items:
                if not isinstance(item, Subcircuit):
                    added.append(item)
                elif item.name not in netlist.subcircuits:
                    netlist.subcircuits[item.name] = item
                    added += item.lines()
        elif first == ".lib" or first == ".end" or re.match(r"(?i)^\.param\s+vdd\s*=", line):
            continue
        else:
            top.append(line)
    if not tran or len(tran) < 2:
        raise OffsetError(f"{deck} has no tran command with a step and an end in its control block")
    step, end = spice_number(tran[0]), spice_number(tran[1])
    max_step = spice_number(tran[3]) if len(tran) > 3 else min(step, end / 50)
    return DeckCircuit(netlist_text.rstrip() + "\n" + "\n".join(added) + "\n", "\n".join(top) + "\n",
                       includes, step, end, max_step)


def device_order(text):
    """Path and model of every MOS and kit instance that a netlist's top level expands to, in order.

    The kit draws each device's mismatch in this order, so two circuits that give the same list draw the
    same die from one seed.
    """
    netlist = Netlist(text)
    order = []

    def walk(lines, path):
        for line in lines:
            element = parse_element(line)
            if element is None:
                continue
            here = f"{path}.{element.name}" if path else element.name
            if isinstance(element, Instance) and element.subcircuit in netlist.subcircuits:
                walk(netlist.subcircuits[element.subcircuit].body, here)
            else:
                order.append((here, element.subcircuit if isinstance(element, Instance) else element.model))

    top, inside_control = [], False
    for item in netlist.items:
        if isinstance(item, str):
            first = item.split()[0].lower()
            if not inside_control and first != ".control":
                top.append(item)
            inside_control = first == ".control" or (inside_control and first != ".endc")
    walk(top, "")
    return order
