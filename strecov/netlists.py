import os
import re
import subprocess
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/strecov.toml"
NETLIST_KINDS = ("extracted", "plain", "unwired")
_UNIT = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    instance: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    name: str = ""

    @property
    def kind(self):
        return self.model.removeprefix("sky130_fd_pr__")

    def spice_path(self, cell_instance):
        """the BSIM4 instance inside the kit's device subcircuit, as ngspice names it"""
        return f"m.{cell_instance}.{self.instance}.m{self.model}".lower()


@dataclass(frozen=True)
class Netlist:
    cell: str
    kind: str
    ports: tuple
    text: str
    devices: tuple


def kit_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise NetlistError(f"the kit's cell netlist is missing: {path}")
    return path


def extracted_path(cell, folder=None):
    return Path(folder or ROOT / "build/extracted") / f"{cell}.spice"


def extract(cells, folder=None, config=CONFIG):
    """Magic extraction through signoff, the netlist signoff simulates for parasitics = c"""
    command = ["signoff", "extract", config, *cells]
    if folder is not None:
        command += ["--to", str(folder)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise NetlistError("signoff is not on PATH; it writes the extracted netlists") from None
    if done.returncode != 0:
        raise NetlistError(f"signoff extract failed: {done.stdout[-2000:]}{done.stderr[-2000:]}")
    for cell in cells:
        if not extracted_path(cell, folder).is_file():
            raise NetlistError(f"signoff extract wrote no netlist for {cell}")


def _subckt(text, cell, source):
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise NetlistError(f"{source} holds no subcircuit {cell}")
    return found.group(0)


def _number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not found:
        raise NetlistError(f"unreadable number {text}")
    scale = found.group(2).lower()
    if scale.startswith("meg"):
        return float(found.group(1)) * 1e6
    if scale[:1] not in _UNIT:
        raise NetlistError(f"unreadable number {text}")
    return float(found.group(1)) * _UNIT[scale[:1]]


def _join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse(text, cell, kind):
    lines = _join_continuations(text)
    header = lines[0].split()
    ports = tuple(port.rstrip("#") for port in header[2:] if "=" not in port)
    devices = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower().startswith(".ends"):
            continue
        if words[0][0] in "cCrRdD":
            continue
        if words[0][0] not in "xXmM":
            raise NetlistError(f"{cell} ({kind}): unexpected netlist line: {line}")
        positional = [word for word in words if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if len(positional) != 6 or "w" not in params or "l" not in params:
            raise NetlistError(f"{cell} ({kind}): not a four-terminal transistor: {line}")
        width = _number(params["w"])
        length = _number(params["l"])
        instance, drain, gate, source, bulk, model = positional
        devices.append(Device(instance, drain.rstrip("#"), gate.rstrip("#"), source.rstrip("#"),
                              bulk.rstrip("#"), model, round(width, 6), round(length, 6)))
    if not devices:
        raise NetlistError(f"{cell} ({kind}) holds no transistor")
    return Netlist(cell, kind, ports, text, tuple(name_devices(devices)))


def name_devices(devices):
    """Name each transistor by kind, gate and channel nets, plus a finger index.

    Magic renumbers instances, so a number names a different device in each
    extraction.  Parallel fingers share all nets and are told apart by an index
    in order of geometry and then of appearance.
    """
    groups = defaultdict(list)
    for order, device in enumerate(devices):
        channel = tuple(sorted((device.drain, device.source)))
        groups[(device.kind, device.gate, channel)].append((device.width, device.length, order, device))
    named = []
    for (kind, gate, channel), members in groups.items():
        for finger, (_, _, order, device) in enumerate(sorted(members)):
            name = f"{kind}:{gate}:{channel[0]}:{channel[1]}:{finger}"
            named.append((order, Device(**{**device.__dict__, "name": name})))
    named = [device for _, device in sorted(named)]
    if len({device.name for device in named}) != len(devices):
        raise NetlistError("device names are not unique")
    return named


def without_wiring(text, cell):
    """the extracted subcircuit with every capacitor removed, each other line as it was

    Magic writes the wiring as capacitors only, so an extraction without any
    is an error rather than a netlist that is already free of wiring.
    """
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    kept, removed = [], 0
    for group in groups:
        words = " ".join([group[0], *(line[1:] for line in group[1:])]).split()
        if not words or words[0][0] not in "cC":
            kept += group
            continue
        if len(words) != 4:
            raise NetlistError(f"{cell}: unrecognised capacitor line: {' '.join(words)}")
        try:
            _number(words[3])
        except NetlistError:
            raise NetlistError(f"{cell}: unrecognised capacitor line: {' '.join(words)}") from None
        removed += 1
    if not removed:
        raise NetlistError(f"{cell}: the extracted netlist holds no capacitor, so there is no wiring to remove")
    return "\n".join(kept) + "\n"


def load(cell, kind, folder=None):
    if kind == "unwired":
        return parse(without_wiring(load(cell, "extracted", folder).text, cell), cell, kind)
    if kind == "extracted":
        path = extracted_path(cell, folder)
        if not path.is_file():
            raise NetlistError(f"{path} is missing; run signoff extract {CONFIG} {cell}")
    elif kind == "plain":
        path = kit_spice()
    else:
        raise NetlistError(f"unknown netlist kind {kind}; use one of {NETLIST_KINDS}")
    return parse(_subckt(path.read_text(), cell, path), cell, kind)


def compare(first, second):
    """differences between the transistors of two netlists of one cell, merged over fingers"""
    def summary(netlist):
        total = defaultdict(float)
        for device in netlist.devices:
            channel = tuple(sorted((device.drain, device.source)))
            total[(device.kind, device.gate, channel, device.length)] += device.width
        return total

    ours, theirs = summary(first), summary(second)
    differences = []
    for key in sorted(set(ours) | set(theirs)):
        if abs(ours.get(key, 0.0) - theirs.get(key, 0.0)) > 1e-6:
            differences.append((key, ours.get(key, 0.0), theirs.get(key, 0.0)))
    if first.ports != second.ports:
        differences.append(("ports", first.ports, second.ports))
    return differences
