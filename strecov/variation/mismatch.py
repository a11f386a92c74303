import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import cache, netlists
from ..bench import INSTANCE, MODEL_PARAMETERS, pick_card, read_value
from ..ngspice import NgSpice

PREFIX = "sky130_fd_pr__"
COPY = "strecov_drawn__"
DRAW = "strecov_draw"
REQUIRED = ("vth0_slope", "lint_slope")
_AGAUSS = re.compile(r"agauss\s*\(\s*0\s*,\s*1(\.0*)?\s*,\s*1\s*\)", re.IGNORECASE)
_ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)")


class MismatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sigmas:
    device_type: str
    path: Path
    values: dict

    @property
    def vth0_slope(self):
        return self.values["vth0_slope"]

    @property
    def lint_slope(self):
        return self.values["lint_slope"]


@dataclass(frozen=True)
class Scale:
    value: float
    nominal: float
    owner: str
    model: bool


def read_sigmas(device_types, root=None):
    if root is None:
        if not os.environ.get("PDK_ROOT"):
            raise MismatchError("PDK_ROOT is not set")
        root = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_pr/spice"
    found = {}
    for device_type in device_types:
        path = Path(root) / f"{PREFIX}{device_type}__mismatch.corner.spice"
        if not path.is_file():
            raise MismatchError(f"no mismatch sigmas for {device_type}: {path} is missing")
        values = {}
        pattern = rf"^\.param\s+{re.escape(PREFIX + device_type)}__(\w+)\s*=\s*(\S+)"
        for name, text in re.findall(pattern, path.read_text(), re.MULTILINE | re.IGNORECASE):
            try:
                values[name.lower()] = float(text)
            except ValueError:
                raise MismatchError(f"{path}: {PREFIX}{device_type}__{name} = {text} is not a number") from None
        for name in REQUIRED:
            if name not in values:
                raise MismatchError(f"{path} sets no {PREFIX}{device_type}__{name}")
        found[device_type] = Sigmas(device_type, path, values)
    return found


def device_types(circuit):
    return sorted({device.kind for device in circuit.devices})


def length_scale(sigmas, device):
    """the shift of the channel length for a unit draw in metres, lint_slope / sqrt(W L) read in um"""
    return sigmas.lint_slope / math.sqrt(device.width * device.length) * 1e-6


def definition(device_type, section):
    """the .subckt ... .ends text of a device type, from the files the section reads"""
    pattern = re.compile(rf"^\.subckt\s+{PREFIX}{device_type}\s.*?^\.ends\b[^\n]*",
                         re.MULTILINE | re.DOTALL | re.IGNORECASE)
    found = [match.group(0) for path in cache.section_files(section)
             for match in pattern.finditer(path.read_text(errors="replace"))]
    if len(found) != 1:
        raise MismatchError(f"section {section} defines {PREFIX}{device_type} {len(found)} times, not once")
    return found[0]


def _statements(text):
    statements = []
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def varied(text):
    """{quantity: whether it is a model parameter} of the assignments that carry a random draw

    A drawn subcircuit .param is followed to the instance or model parameters that use it.
    """
    statements = _statements(text)
    drawn, found = set(), {}
    while True:
        before = (len(drawn), len(found))
        for statement in statements:
            word = statement.split()[0].lower()
            for name, expression in _ASSIGNMENT.findall(statement):
                if not (_AGAUSS.search(expression)
                        or any(re.search(rf"\b{param}\b", expression, re.IGNORECASE) for param in drawn)):
                    continue
                if word == ".param":
                    drawn.add(name.lower())
                elif word == ".model":
                    found[name.lower()] = True
                elif word.startswith("m"):
                    found[name.lower()] = False
                else:
                    raise MismatchError(f"a random draw in a statement that is no .param, .model or "
                                        f"transistor: {statement[:80]}")
        if (len(drawn), len(found)) == before:
            break
    if not found:
        raise MismatchError(f"no random draw reaches a transistor in {text.splitlines()[0].strip()}")
    return found


def drawn_copy(text, device_type):
    """the definition renamed, with each AGAUSS(0,1.0,1) replaced by the subcircuit parameter DRAW

    A parameter of the instance rather than a global one lets a deck hold both draws, with no
    alterparam and reset between them.
    """
    header, body = text.split("\n", 1)
    header = re.sub(rf"^(\.subckt\s+){PREFIX}{device_type}(?=\s)", rf"\g<1>{COPY}{device_type}", header,
                    flags=re.IGNORECASE)
    body = _AGAUSS.sub(DRAW, body.rsplit("\n", 1)[0])
    if any("agauss" in line.lower() for line in body.splitlines() if not line.startswith("*")):
        raise MismatchError(f"{PREFIX}{device_type} draws with an AGAUSS other than AGAUSS(0,1.0,1)")
    return f"{header} {DRAW}=0\n{body}\n.ends {COPY}{device_type}"


def _values(spice, prefix, device, quantities, models):
    """{quantity: (owner, value)} of the device instanced under prefix"""
    owners = {False: f"m.{prefix}.m{device.model}".lower()}
    if any(quantities.values()):
        owners[True] = pick_card(spice, [f"{prefix}:{model}".lower() for model in models], device.length * 1e-6,
                                 device.width * 1e-6, f"{prefix} ({device.name})")
    return {quantity: (owners[model], read_value(spice, f"@{owners[model]}[{quantity}]"))
            for quantity, model in quantities.items()}


def _read_all(spice, deck, prefixes, circuit, quantities, models):
    """for each prefix, {device name: {quantity: (owner, value)}}, all from one load of the deck"""
    spice.load(deck)
    try:
        return [{device.name: _values(spice, prefix.format(instance=device.instance), device,
                                      quantities[device.kind], models[device.kind]) for device in circuit.devices}
                for prefix in prefixes]
    finally:
        spice.command("remcirc")


def scales(cell, section, folder=None):
    """{(device name, quantity): Scale} of every drawn quantity of the cell's extracted devices

    The value is the shift of the quantity for a unit draw, from the kit's own model text; the
    owner is the ngspice instance or per-instance model that holds it on the cell bench.
    """
    plain = section.removesuffix("_mm")
    circuit = netlists.load(cell, "extracted", folder)
    texts = {kind: definition(kind, f"{plain}_mm") for kind in device_types(circuit)}
    quantities = {kind: varied(text) for kind, text in texts.items()}
    for kind, found in quantities.items():
        modelled = sorted(quantity for quantity, model in found.items() if model)
        instance = sorted(quantity for quantity, model in found.items() if not model)
        if modelled != sorted(MODEL_PARAMETERS.get(kind, ())) or set(instance) - {"delvto"}:
            raise MismatchError(f"{kind}: the kit draws {sorted(found)}, but the bench writes delvto and "
                                f"{sorted(MODEL_PARAMETERS.get(kind, ())) or 'no model parameter'}")
    models = {kind: [statement.split()[1] for statement in _statements(text) if statement.lower().startswith(".model")]
              for kind, text in texts.items()}
    library = cache.models_file()
    spice = NgSpice()
    spice.command("set numdgt=15")

    # each device twice under the renamed copy, at a draw of 0 and of 1
    instances = [f"x{device.instance}_{draw} 0 0 0 0 {COPY}{device.kind} w={device.width:.9g} "
                 f"l={device.length:.9g} {DRAW}={draw}" for device in circuit.devices for draw in (0, 1)]
    deck = "\n".join([f"* strecov mismatch scales of {cell}", f'.lib "{library}" {plain}_mm',
                      *(drawn_copy(text, kind) for kind, text in texts.items()), *instances, ".end"])
    drawn = _read_all(spice, deck, ("x{instance}_0", "x{instance}_1"), circuit, quantities, models)

    # the unmodified model on the cell bench
    bench = "\n".join([f"* strecov mismatch check of {cell}", f'.lib "{library}" {plain}',
                       f"{INSTANCE} {' '.join(circuit.ports)} {cell}", circuit.text.strip(), ".end"])
    nominal, = _read_all(spice, bench, (INSTANCE + ".{instance}",), circuit, quantities, models)

    found = {}
    for device in circuit.devices:
        for quantity, (owner, value) in nominal[device.name].items():
            zero, one = (drawn[draw][device.name][quantity][1] for draw in (0, 1))
            if not math.isclose(zero, value, rel_tol=1e-9):
                raise MismatchError(f"{cell} {device.name} {quantity}: {zero:.12g} with the draw at zero in "
                                    f"{plain}_mm but {value:.12g} in {plain}")
            found[device.name, quantity] = Scale(one - zero, value, owner, quantities[device.kind][quantity])
    return found
