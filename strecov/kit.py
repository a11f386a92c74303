import copy
import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from strecov.cells import PREFIX

ADDED_CORNERS = ("ss_n55C_1v60", "ff_125C_1v95")

CONSTRAINT_TYPE = re.compile(r"(recovery|removal|setup|hold|non_seq)_\w+|min_pulse_width")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

_CORNER_NAME = re.compile(r"(?P<process>[a-z]+)_(?P<temperature>n?\d+)C_(?P<volts>\d+)v(?P<fraction>\d+)")
_LIBRARY_FILE = re.compile(re.escape(PREFIX) + r"(?P<corner>.+?)(?P<variant>_ccsnoise)?\.lib")
_CELL_START = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?(?P<name>[^")\s]+)"?[ \t]*\)', re.MULTILINE)
_DEGRADE = re.compile(r"^[ \t]*violation_delay_degrade_pct[ \t]*:[ \t]*(?P<value>[^;\n]*);", re.MULTILINE)


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    voltage: float
    shipped: bool


@dataclass(frozen=True)
class KitTable:
    pin: str
    related_pin: str
    timing_type: str
    table: str
    index_1: tuple
    index_2: tuple
    values: tuple
    when: str = ""  # the group's condition, where it has one

    def holds(self, first, second=None):
        """whether (first, second) is a point of the kit's grid"""
        return float(first) in self.index_1 and (not self.index_2 or float(second) in self.index_2)

    def value(self, first, second=None):
        """the kit's entry at grid point (first, second), in ns; KitError off the grid"""
        try:
            row = self.index_1.index(float(first))
            if not self.index_2:
                return self.values[0][row]
            return self.values[row][self.index_2.index(float(second))]
        except (ValueError, TypeError):
            raise KitError(f"{self.timing_type} {self.table} of {self.pin} has no grid point "
                           f"({first}, {second})") from None


def library_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    if not folder.is_dir():
        raise KitError(f"no kit Liberty folder {folder} under $PDK_ROOT")
    return folder


def parse_corner(name, shipped=False):
    match = _CORNER_NAME.fullmatch(name) if isinstance(name, str) else None
    if match is None:
        raise KitError(f"corner name {name!r} is not PROCESS_TEMP_VOLT such as tt_025C_1v80")
    temperature = match["temperature"]
    degrees = -float(temperature[1:]) if temperature.startswith("n") else float(temperature)
    voltage = float(f"{match['volts']}.{match['fraction']}")
    return Corner(name=name, process=match["process"], temperature=degrees, voltage=voltage,
                  shipped=shipped)


def corner_files(names):
    """corner name -> file name, from the file names of a Liberty folder

    The ccsnoise variant stands in only where the plain file is absent. A
    library file whose corner does not parse is an error, never skipped.
    """
    files = {}
    for name in sorted(names):
        if not name.endswith(".lib"):
            continue
        match = _LIBRARY_FILE.fullmatch(name)
        if match is None or _CORNER_NAME.fullmatch(match["corner"]) is None:
            raise KitError(f"{name}: not a {PREFIX}<process>_<temperature>C_<volts>v<fraction>.lib file")
        if match["variant"] is None or match["corner"] not in files:
            files[match["corner"]] = name
    if not files:
        raise KitError(f"no {PREFIX}<corner>.lib file among {len(names)} names")
    return files


def _shipped_files(folder):
    """corner name -> library file; the ccsnoise variant only stands in when the plain file is absent"""
    folder = Path(folder)
    if not folder.is_dir():
        raise KitError(f"no kit Liberty folder {folder}")
    try:
        names = corner_files([path.name for path in folder.iterdir()])
    except KitError as error:
        raise KitError(f"{folder}: {error}") from None
    return {corner: folder / name for corner, name in names.items()}


def shipped_corners(folder=None):
    files = _shipped_files(folder if folder is not None else library_folder())
    return sorted((parse_corner(name, shipped=True) for name in files), key=lambda found: found.name)


def corner(name):
    return _resolve(name)


def temperature_range():
    """(coldest, hottest) temperature of the kit's shipped libraries"""
    temperatures = [shipped.temperature for shipped in shipped_corners()]
    return min(temperatures), max(temperatures)


# the other functions take a parameter named corner, which hides corner()
def _resolve(name):
    if isinstance(name, Corner):
        name = name.name
    wanted = parse_corner(name)
    shipped = shipped_corners()
    for candidate in shipped:
        if candidate.name == wanted.name:
            return candidate
    processes = sorted({candidate.process for candidate in shipped})
    if wanted.process not in processes:
        raise KitError(f"corner {name}: the kit ships no {wanted.process} libraries "
                       f"(processes {', '.join(processes)})")
    return wanted


def nearest_shipped(corner):
    wanted = _resolve(corner)
    if wanted.shipped:
        return wanted
    same_process = [candidate for candidate in shipped_corners() if candidate.process == wanted.process]

    # rounded so that float noise in the differences cannot decide a tie
    def distance(candidate):
        return (round(abs(candidate.voltage - wanted.voltage), 6),
                round(abs(candidate.temperature - wanted.temperature), 6), candidate.name)

    return min(same_process, key=distance)


def library_path(corner):
    folder = library_folder()
    return _shipped_files(folder)[nearest_shipped(corner).name]


@functools.lru_cache(maxsize=None)
def _library_text(path):
    """text of a library file, the end of its header and the span of each cell group"""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read kit Liberty {path}: {error}") from None

    closing = text.rstrip().rfind("}")
    if not text.rstrip().endswith("}"):
        raise KitError(f"kit Liberty {path} is truncated: it does not end with the library's "
                       "closing brace")
    starts = [(match.start(), match["name"]) for match in _CELL_START.finditer(text)]
    if not starts:
        raise KitError(f"kit Liberty {path} holds no cell group")

    spans = {}
    ends = [start for start, _ in starts[1:]] + [closing]
    for (start, name), end in zip(starts, ends):
        spans[name] = (start, end)
    return text, starts[0][0], spans


def _parse(path, text, what, file_line):
    """FILE_LINE maps a line of the parsed slice to its line in the file"""
    try:
        library = parse_liberty(text)
    except Exception as error:
        line = getattr(error, "line_num", None)
        place = "" if line is None else f" near line {file_line(line)}"
        cause = getattr(error, "e", error)
        raise KitError(f"cannot parse {what} of kit Liberty {path}{place}: {cause!r}") from None
    if library.group_name != "library":
        raise KitError(f"kit Liberty {path} does not open with a library group")
    return library


@functools.lru_cache(maxsize=None)
def _header(path):
    text, header_end, _ = _library_text(path)
    return _parse(path, text[:header_end] + "}\n", "the header", lambda line: line + 1)


@functools.lru_cache(maxsize=None)
def _cell(path, cell_name):
    text, header_end, spans = _library_text(path)
    if cell_name not in spans:
        raise KitError(f"kit Liberty {path} holds no cell {cell_name}")
    start, end = spans[cell_name]
    header_lines = text.count("\n", 0, header_end)
    cell_line = text.count("\n", 0, start)

    def file_line(line):
        return line + 1 if line < header_lines else cell_line + line - header_lines + 1

    library = _parse(path, text[:header_end] + text[start:end] + "}\n", f"cell {cell_name}",
                     file_line)
    found = library.get_groups("cell")
    if len(found) != 1:
        raise KitError(f"cell {cell_name} of kit Liberty {path} did not parse as one cell group")
    return found[0]


def _full_name(cell_name):
    return cell_name if cell_name.startswith(PREFIX) else PREFIX + cell_name


def header(corner):
    """the library group without cells; a copy, free to edit"""
    return copy.deepcopy(_header(library_path(corner)))


def cell_group(corner, cell_name):
    """the cell group; a copy, free to edit"""
    return copy.deepcopy(_cell(library_path(corner), _full_name(cell_name)))


def text_of(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _single(group, name, where):
    found = group.get_attributes(name)
    if len(found) != 1:
        raise KitError(f"{where}: expected one {name}, found {len(found)}")
    return text_of(found[0])


def _numbers(value, where):
    if not isinstance(value, list) or not value:
        raise KitError(f"{where}: not a list of quoted numbers")
    rows = []
    for item in value:
        try:
            rows.append(tuple(float(number) for number in text_of(item).split(",")))
        except ValueError:
            raise KitError(f"{where}: garbled numbers {text_of(item)!r}") from None
    return rows


def _table(table_group, where):
    where = f"{where} {table_group.group_name}"
    index_1 = _numbers(table_group.get("index_1"), f"{where} index_1")
    index_2 = (_numbers(table_group.get("index_2"), f"{where} index_2")
               if "index_2" in table_group else [()])
    values = _numbers(table_group.get("values"), f"{where} values")
    if len(index_1) != 1 or len(index_2) != 1:
        raise KitError(f"{where}: an index holds more than one list")
    index_1, index_2 = index_1[0], index_2[0]

    expected = (len(index_1), len(index_2)) if index_2 else (1, len(index_1))
    if len(values) != expected[0] or any(len(row) != expected[1] for row in values):
        raise KitError(f"{where}: values do not match the {len(index_1)} x {len(index_2)} index")
    return index_1, index_2, tuple(values)


@functools.lru_cache(maxsize=None)
def _timing_tables(path, cell_name, constraints):
    """the constraint tables of a cell, or with constraints false its delay and slew tables"""
    names = CONSTRAINT_TABLES if constraints else DELAY_TABLES
    tables = []
    for pin in _cell(path, cell_name).get_groups("pin"):
        pin_name = text_of(pin.args[0])
        for timing in pin.get_groups("timing"):
            where = f"{path} {cell_name} pin {pin_name}"
            timing_type = _single(timing, "timing_type", where)
            if bool(CONSTRAINT_TYPE.fullmatch(timing_type)) != constraints:
                continue
            related_pin = _single(timing, "related_pin", f"{where} {timing_type}")
            when = _single(timing, "when", f"{where} {timing_type}") if timing.get_attributes("when") else ""
            for table_group in timing.groups:
                if table_group.group_name not in names:
                    continue
                index_1, index_2, values = _table(table_group, f"{where} {timing_type}")
                tables.append(KitTable(pin=pin_name, related_pin=related_pin,
                                       timing_type=timing_type, table=table_group.group_name,
                                       index_1=index_1, index_2=index_2, values=values, when=when))
    return tuple(tables)


def kit_tables(corner, cell_name):
    """constraint tables of the kit cell; their values serve comparison only"""
    return list(_timing_tables(library_path(corner), _full_name(cell_name), True))


def constraint_index(corner, cell_name, pin, timing_type, table, related_pin=None):
    found = {(kit_table.index_1, kit_table.index_2)
             for kit_table in kit_tables(corner, cell_name)
             if (kit_table.pin, kit_table.timing_type, kit_table.table) == (pin, timing_type, table)
             and related_pin in (None, kit_table.related_pin)}
    where = f"{library_path(corner).name} {_full_name(cell_name)} pin {pin} {timing_type} {table}"
    if not found:
        raise KitError(f"{where}: no such table in the kit")
    if len(found) > 1:
        raise KitError(f"{where}: tables with different indices; name the related pin")
    return found.pop()


@functools.lru_cache(maxsize=None)
def _degrade_pct(path):
    text, _, _ = _library_text(path)
    found = {match["value"].strip().strip('"') for match in _DEGRADE.finditer(text)}
    if not found:
        raise KitError(f"kit Liberty {path} sets no violation_delay_degrade_pct")
    try:
        values = {float(value) for value in found}
    except ValueError:
        raise KitError(f"kit Liberty {path}: garbled violation_delay_degrade_pct "
                       f"{sorted(found)}") from None
    if len(values) != 1:
        raise KitError(f"kit Liberty {path}: violation_delay_degrade_pct differs between "
                       f"timing groups: {sorted(values)}")
    return values.pop()


def degrade_pct(corner):
    return _degrade_pct(library_path(corner))


def delay_loads(corner, cell_name, output="Q"):
    """the load axis (pF) of the delay tables of one output of the cell"""
    path = library_path(corner)
    name = _full_name(cell_name)
    found = set()
    for pin in _cell(path, name).get_groups("pin"):
        if text_of(pin.args[0]) != output:
            continue
        for timing in pin.get_groups("timing"):
            for table_group in timing.groups:
                if table_group.group_name == "cell_rise":
                    _, index_2, _ = _table(table_group, f"{path} {name}")
                    found.add(index_2)
    if len(found) != 1:
        raise KitError(f"{path.name} {name}: {'no' if not found else 'several'} delay load axes of {output}")
    return found.pop()


def tables_in(path, cell_name):
    """constraint tables of a cell in any Liberty file, such as one this project wrote"""
    return list(_timing_tables.__wrapped__(Path(path), _full_name(cell_name), True))



def delay_tables_in(path, cell_name):
    """delay and slew tables of a cell in any Liberty file, each with its group's when"""
    return list(_timing_tables.__wrapped__(Path(path), _full_name(cell_name), False))


def delay_tables(corner, cell_name):
    """delay and slew tables of the kit cell (slews in ns by loads in pF); for index values and comparison only"""
    return list(_timing_tables(library_path(corner), _full_name(cell_name), False))


def temperature_step(cell_name, key, point, process, voltage):
    """the kit's own values at the coldest and the hottest shipped corner of one process and voltage

    Returns ((corner, value), (corner, value)), or None where the kit ships
    fewer than two temperatures there or the point is off the kit's grid.
    """
    shipped = sorted((corner for corner in shipped_corners()
                      if corner.process == process and abs(corner.voltage - voltage) < 1e-9),
                     key=lambda corner: corner.temperature)
    if len(shipped) < 2:
        return None
    found = []
    for corner in (shipped[0], shipped[-1]):
        tables = [table for table in kit_tables(corner, cell_name)
                  if (table.pin, table.related_pin, table.timing_type, table.table) == key]
        if len(tables) != 1 or not tables[0].holds(*point):
            return None
        found.append((corner.name, tables[0].value(*point)))
    return tuple(found)
