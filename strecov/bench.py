import os
import re
from dataclasses import dataclass, replace
from functools import cached_property
from pathlib import Path
from string import Template

import numpy as np

from . import cache as cache_module
from . import netlists
from .cells import cell as find_cell
from .ngspice import NgSpice, SpiceError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
FAMILIES = ("recovery", "removal", "pulse", "capacitance", "delay", "setup", "hold")
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
INSTANCE = "x1"
# the kit's mismatch moves these parameters of a per-instance model card, so they are
# changed with altermod; every other device type varies its instance delvto
MODEL_PARAMETERS = {"special_nfet_01v8": ("vth0", "toxe", "voff"),
                    "special_pfet_01v8_hvt": ("vth0", "toxe", "voff", "nfactor")}
LEVELS = (0.1, 0.5, 0.9)
OPTIONS = "reltol=1e-3"


class BenchError(RuntimeError):
    pass


def supplies(vdd):
    return "\n".join(f"v{port} {port} 0 {vdd if level == 'vdd' else 0}" for port, level in SUPPLIES.items())


@dataclass(frozen=True)
class Bench:
    cell: str
    corner: str
    section: str
    temperature: float
    vdd: float
    netlist: str
    family: str
    netlist_folder: str = ""

    @cached_property
    def circuit(self):
        return netlists.load(self.cell, self.netlist, self.netlist_folder or None)

    @cached_property
    def deck(self):
        if self.family not in FAMILIES:
            raise BenchError(f"no deck template for {self.family}")
        template = Template((DECKS / f"{self.family}.sp").read_text())
        cell = find_cell(self.cell)
        circuit = self.circuit
        unknown = set(circuit.ports) - set(cell.inputs) - set(cell.outputs) - set(SUPPLIES)
        if unknown:
            raise BenchError(f"{self.cell} has ports the cell table does not know: {sorted(unknown)}")
        sources = "\n".join(f"v{pin} {pin} 0 pwl(0 0 1 0)" for pin in cell.inputs)
        loads = "\n".join(f"c{pin} {pin} 0 0.5f" for pin in cell.outputs)
        saves = " ".join(f"v({pin})" for pin in cell.outputs)
        if self.family == "capacitance":
            saves += " " + " ".join(f"i(v{pin})" for pin in cell.inputs)
        return template.substitute(
            cell=self.cell, corner=self.corner, netlist=self.netlist,
            models=cache_module.models_file(), section=self.section,
            temperature=f"{self.temperature:g}", options=OPTIONS, supplies=supplies(self.vdd),
            sources=sources, loads=loads,
            instance=f"{INSTANCE} {' '.join(circuit.ports)} {self.cell}",
            subckt=circuit.text.strip(), saves=saves)


@dataclass(frozen=True)
class Run:
    waveforms: tuple  # ((pin, ((t, v), ...)), ...)
    stop: float
    step: float
    load: float
    watch: float = 0.0
    windows: tuple = ()  # ((pin, start, end), ...) for charge
    shifts: tuple = ()  # ((device name, volts), ...) on delvto
    model_shifts: tuple = ()  # ((device name, model parameter, shift), ...)
    length_shifts: tuple = ()  # ((device name, metres), ...)
    loads: tuple = ()  # ((output, farads), ...) where an output takes other than load
    levels: tuple = ()  # shares of vdd crossed, beyond LEVELS

    def waveform(self, pin):
        for name, points in self.waveforms:
            if name == pin:
                return points
        raise BenchError(f"the run drives no {pin}")


# ngspice cuts a command at 1024 characters without a word, so a longer alter
# would set a truncated waveform
MAX_COMMAND = 1000


def _number(value):
    return f"{value:.9g}"


def stimulus(bench, run, node=str.lower):
    """the alter commands of a run's sources and loads, on the nets node(pin)"""
    cell = find_cell(bench.cell)
    driven = {pin for pin, _ in run.waveforms}
    if driven != set(cell.inputs):
        raise BenchError(f"the run must drive exactly {sorted(cell.inputs)}, not {sorted(driven)}")
    lines = []
    for pin, points in run.waveforms:
        times = [time for time, _ in points]
        if times[0] != 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise BenchError(f"the waveform of {pin} must start at 0 and rise in time")
        flat = " ".join(f"{_number(time)} {_number(value)}" for time, value in points)
        # a slow ramp with the corners of a fast output edge on it can pass the limit; 7 digits still
        # place a corner within 0.01 ps at 20 ns
        if len(f"alter @v{node(pin)}[pwl] = [ {flat} ]") > MAX_COMMAND:
            flat = " ".join(f"{time:.7g} {value:.7g}" for time, value in points)
        lines.append(f"alter @v{node(pin)}[pwl] = [ {flat} ]")
    loads = dict(run.loads)
    if set(loads) - set(cell.outputs):
        raise BenchError(f"loads name pins that are no outputs: {sorted(set(loads) - set(cell.outputs))}")
    for pin in cell.outputs:
        lines.append(f"alter c{node(pin)} = {_number(loads.get(pin, run.load))}")
    for line in lines:
        if len(line) > MAX_COMMAND:
            raise BenchError(f"an alter command of {len(line)} characters is longer than ngspice takes "
                             f"({MAX_COMMAND}): {line[:60]}...")
    return lines


def plan(bench, run):
    """the alter and tran commands of a run, with shifts given relative to nominal"""
    lines = stimulus(bench, run)
    shifts = dict(run.shifts)
    known = {device.name for device in bench.circuit.devices}
    if set(shifts) - known:
        raise BenchError(f"shifts name devices the netlist lacks: {sorted(set(shifts) - known)[:3]}")
    for device in bench.circuit.devices:
        lines.append(f"delvto {device.name} nominal{shifts.get(device.name, 0.0):+.9g}")
    # model parameters enter the key where they leave nominal, so that the keys of runs made
    # before they were varied still hold; the worker writes all of them on every run
    for (name, parameter), shift in sorted(_model_shifts(bench, run).items()):
        if shift:
            lines.append(f"{parameter} {name} nominal{shift:+.9g}")
    _length_shifts(bench, run)
    lines.append(f"tran {_number(run.step / 2)} {_number(run.stop)} 0 {_number(run.step)}")
    lines.append(f"watch {_number(run.watch)} windows {run.windows}" + (f" levels {run.levels}" if run.levels else ""))
    return lines


def _model_shifts(bench, run):
    devices = {device.name: device for device in bench.circuit.devices}
    shifts = {}
    for name, parameter, shift in run.model_shifts:
        device = devices.get(name)
        if device is None or parameter not in MODEL_PARAMETERS.get(device.kind, ()):
            raise BenchError(f"model shifts name a device or parameter the netlist lacks: {name} {parameter}")
        shifts[(name, parameter)] = float(shift)
    return shifts


def _length_shifts(bench, run):
    """lengths stay as loaded: ngspice picks a new model bin when alter changes l, and finds none"""
    known = {device.name for device in bench.circuit.devices}
    shifts = dict(run.length_shifts)
    if set(shifts) - known:
        raise BenchError(f"length shifts name devices the netlist lacks: {sorted(set(shifts) - known)[:3]}")
    moved = sorted(name for name, shift in shifts.items() if shift)
    if moved:
        raise BenchError(f"a length shift cannot be applied on the loaded bench ({moved[0]}): ngspice "
                         "looks for a new model bin when alter changes l and finds none")
    return shifts


def model_path(device, cell_instance, bin_number):
    """the per-instance model card that ngspice makes for a device whose model depends on its geometry"""
    return f"{cell_instance}.{device.instance}:{device.model}__model.{bin_number}".lower()


def crossings(time, values, level):
    """(time, direction) of every crossing of level, linearly interpolated"""
    above = values >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for i in index:
        span = values[i + 1] - values[i]
        fraction = 0.0 if span == 0 else (level - values[i]) / span
        result.append((float(time[i] + fraction * (time[i + 1] - time[i])), 1 if span > 0 else -1))
    return result


def measure(time, vectors, run, vdd, cell):
    if len(time) < 3 or time[-1] < run.stop * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {time[-1] if len(time) else 0:.4g} s of {run.stop:.4g} s")
    record = {"outputs": {}, "charge": {}}
    watched = time >= run.watch
    for pin in cell.outputs:
        values = vectors[f"v({pin.lower()})"]
        record["outputs"][pin] = {
            "crossings": {f"{level:g}": crossings(time, values, level * vdd)
                          for level in sorted(set(LEVELS) | set(run.levels))},
            "final": float(values[-1]),
            "low": float(values[watched].min()),
            "high": float(values[watched].max()),
        }
    for pin, start, end in run.windows:
        current = vectors[f"i(v{pin.lower()})"]
        inside = (time >= start) & (time <= end)
        grid = np.concatenate(([start], time[inside], [end]))
        flow = np.interp(grid, time, current)
        # the source's current is positive into its + node, so charge delivered is its negative
        record["charge"][f"{pin}:{start:.6g}"] = float(-np.trapezoid(flow, grid))
    return record


_STUCK = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)


def _stuck_at(error, stop):
    """whether ngspice gave up on a too small time step at the stop time"""
    found = _STUCK.search(str(error))
    return bool(found) and abs(float(found.group(1)) - stop) <= 1e-4 * stop


def transient(spice, step, stop, names):
    """(stop reached, time, {name: vector}) of one tran at most step apart, its plot destroyed after"""
    try:
        try:
            spice.checked(f"tran {_number(step / 2)} {_number(stop)} 0 {_number(step)}")
        except SpiceError as error:
            # the window after the last edge is a whole number of the largest steps, and ngspice
            # can fail on the sliver of time its floating sum leaves before the stop; the sources
            # hold their last value, so the run is taken half a step longer instead
            if not _stuck_at(error, stop):
                raise
            spice.command("destroy all")
            stop += step / 2
            spice.checked(f"tran {_number(step / 2)} {_number(stop)} 0 {_number(step)}")
        return stop, spice.vector("time"), {name: spice.vector(name) for name in names}
    finally:
        spice.command("destroy all")


class Worker:
    """one libngspice instance, one run folder, the bench it has loaded"""

    def __init__(self, folder=None, cache=None):
        self.folder = Path(folder or ROOT / "build/run/w0")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cache = cache or cache_module.Cache()
        self.loaded = None
        self.nominal = {}
        self.models = {}  # (device name, parameter): (model path, nominal value)
        self.spice = None
        self.simulated = 0

    def _spice(self):
        if self.spice is None:
            os.chdir(self.folder)
            self.spice = NgSpice()
        return self.spice

    @property
    def version(self):
        return self._spice().version

    def load(self, bench):
        if self.loaded == bench:
            return
        spice = self._spice()
        if self.loaded is not None:
            spice.command("remcirc")
            self.loaded = None
        spice.load(bench.deck)
        self.nominal, self.models = read_nominal(spice, bench.circuit, INSTANCE)
        self.loaded = bench

    def run(self, bench, run):
        cell = find_cell(bench.cell)
        commands = plan(bench, run)
        digest = cache_module.key(bench.deck, commands, self.version, bench.section)
        record = self.cache.get(digest)
        if record is not None:
            return record
        self.load(bench)
        spice = self.spice
        for line in commands:
            if line.startswith("alter"):
                spice.checked(line)
        write_parameters(spice, bench.circuit, INSTANCE, (self.nominal, self.models),
                         dict(run.shifts), _model_shifts(bench, run))
        stop, time, vectors = transient(spice, run.step, run.stop, self._saved(cell, bench))
        record = measure(time, vectors, replace(run, stop=stop), bench.vdd, cell)
        self.simulated += 1
        self.cache.put(digest, record)
        return record

    @staticmethod
    def _saved(cell, bench):
        saved = [f"v({pin.lower()})" for pin in cell.outputs]
        if bench.family == "capacitance":
            saved += [f"i(v{pin.lower()})" for pin in cell.inputs]
        return saved

    def read_delvto(self, device_name):
        """the instance's delvto as ngspice holds it now"""
        device = next(d for d in self.loaded.circuit.devices if d.name == device_name)
        return read_value(self.spice, f"@{device.spice_path(INSTANCE)}[delvto]")

    def read_model(self, device_name, parameter):
        return read_value(self.spice, f"@{self.models[(device_name, parameter)][0]}[{parameter}]")


def read_value(spice, vector):
    text = " ".join(spice.checked(f"print {vector}"))
    found = re.search(r"=\s*([-+0-9.eE]+)\s*$", text.strip())
    if not found:
        raise BenchError(f"ngspice gives no value for {vector}: {text.strip()}")
    return float(found.group(1))


MODEL_BINS = 64


def pick_card(spice, candidates, length, width, where):
    """the one candidate model card that ngspice holds and whose size range holds the device

    ngspice copies a geometry-dependent model for each instance, and for the selected bin alone.
    """
    found = []
    for card in candidates:
        try:
            low_length, high_length, low_width, high_width = (
                read_value(spice, f"@{card}[{name}]") for name in ("lmin", "lmax", "wmin", "wmax"))
        except SpiceError as error:
            if "no such device or model" not in str(error):
                raise
            continue
        slack = 1e-9 * length
        if low_length - slack <= length < high_length - slack and low_width - slack <= width < high_width - slack:
            found.append(card)
    if len(found) != 1:
        raise BenchError(f"{len(found)} model bins hold {where} ({width:.4g} by {length:.4g} m)")
    return found[0]


def read_nominal(spice, circuit, cell_instance):
    """delvto and the varied model parameters of every device, as loaded"""
    delvto, models = {}, {}
    for device in circuit.devices:
        path = device.spice_path(cell_instance)
        delvto[device.name] = read_value(spice, f"@{path}[delvto]")
        parameters = MODEL_PARAMETERS.get(device.kind, ())
        if parameters:
            length = read_value(spice, f"@{path}[l]")
            width = read_value(spice, f"@{path}[w]") / read_value(spice, f"@{path}[nf]")
            candidates = [model_path(device, cell_instance, number) for number in range(MODEL_BINS)]
            card = pick_card(spice, candidates, length, width, device.name)
            for parameter in parameters:
                models[(device.name, parameter)] = (card, read_value(spice, f"@{card}[{parameter}]"))
    return delvto, models


def write_parameters(spice, circuit, cell_instance, nominal, shifts, model_shifts):
    """every varied parameter of every device at nominal plus its shift"""
    delvto, models = nominal
    for device in circuit.devices:
        path = device.spice_path(cell_instance)
        spice.checked(f"alter @{path}[delvto] = {delvto[device.name] + shifts.get(device.name, 0.0):.15g}")
    for (name, parameter), (card, value) in models.items():
        spice.checked(f"altermod @{card}[{parameter}] = {value + model_shifts.get((name, parameter), 0.0):.15g}")
