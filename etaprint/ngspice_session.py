"""ngspice runs of the offset finder: one deck a run, or every decision of a bisection in one process."""

import os
import re
import subprocess

from .bench_copy import (ARRAY_DECK, RELEASE, SETTLE, STANDARD_CELLS, BenchCopy, array_top, deck_circuit, header_supply,
                         periphery, single_top)
from .netlist import ARRAY_PORTS, CELL_PORTS, GROUPS, Netlist, OffsetError, TimestepError, defined
from .waveforms import WaveformError, read

LOG_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                       r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                       r"Unable to open input file|^Too (few|many) parameters for subcircuit|Transient op", re.M)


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
                 end=RELEASE + SETTLE, source=None, max_step=2e-10, plain=False, top=None, includes=None, step=1e-10):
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
        self.step = step
        self.max_step = max_step
        self.includes = [STANDARD_CELLS] if includes is None else includes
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
                 f".include {os.path.join(self.folder, 'copy.spice')}"]
        lines += [f".include {os.path.expandvars(path)}" for path in self.includes]
        lines += [f".param offset_{cell.key}={values[cell.key]:.9g}" for cell in self.cells]
        lines += [self.stimulus.rstrip(), ".save " + " ".join(f"v({node})" for node in self.nodes(extra))]
        return lines

    def deck(self, values, draws=False, window=0.5e-9, extra=(), max_step=None):
        nodes = self.nodes(extra)
        lines = self.circuit(values, f"offset finder bench, run {self.runs}", extra) + [".control"]
        lines += self.alters()
        lines += [f"tran {self.step:g} {self.end:g} {self.end - window:g} {max_step or self.max_step:g}",
                  "set wr_singlescale", "set wr_vecnames",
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


def release_bench(folder, header_text, netlist_text, deck=ARRAY_DECK, max_step=None, plain=False, keep=GROUPS):
    """The finder's bench on the whole analog circuit of a deck, array_eval's by default.

    The copy holds the deck's devices in the deck's order, with its stimulus and its .tran, so one seed draws
    the same die here as in the deck itself. The test sources and rewired gates draw nothing.
    """
    circuit = deck_circuit(netlist_text, deck)
    return Bench(folder, header_text, circuit.netlist, single=False, keep=keep, stimulus="", end=circuit.end,
                 max_step=max_step or circuit.max_step, plain=plain, top=circuit.top, includes=circuit.includes,
                 step=circuit.step)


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
            alters + ["destroy all", f"tran {bench.step:g} {bench.end:g} {bench.end - 0.5e-9:g} {step:g}",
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


