import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "tests/cases/reset_sync/reset_sync.v"
TOP = "reset_sync"
SCRIPT = ROOT / "sta/reset_sync.tcl"
LIBRARIES = ROOT / "build/lib/tt_025C_1v80"
BUILD = ROOT / "build/sta"
REPORTS = ROOT / "reports"

SECTIONS = ("check_setup", "max", "min", "inventory", "end")
KINDS = ("setup", "hold", "recovery", "removal")
GROUPS = ("recovery", "removal", "setup", "hold")
FIELDS = ("Startpoint", "Endpoint", "Path Group", "Path Type")

MARKER = re.compile(r"^### (\S+)\s*$")
COMPLAINT = re.compile(r"\b(warning|error)s?\b", re.IGNORECASE)
UNCONSTRAINED = re.compile(r"There (?:is|are) (\d+) unconstrained endpoints?")
FIELD = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (\S+)(?: \((.*)\))?\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ARRIVAL = re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+[v^]\s+(\S+)\s+\(.*\)\s*$")
INVENTORY_CELL = re.compile(r"^cell (\S+) file (\S+) state(?: (\S+))? ?$")
INVENTORY_ARC = re.compile(r"^  arc (\S+) (\S+) (\S.*?)\s*$")
LIBERTY_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.MULTILINE)
STORAGE = re.compile(r"^\s*(ff|latch|ff_bank|latch_bank)\s*\(", re.MULTILINE)
LACKING = re.compile(r"^(\S+) lacks its (\w+) group$")
GROUP = rf"(?:{'|'.join(GROUPS)})\b"
NAMED = re.compile(rf"(\w+) lacks ({GROUP}(?:(?:, | and ){GROUP})*)")
# the design's one latch is meant
LATCH_WARNING = re.compile(r"Latch inferred for signal `\\reset_sync\.\\held'")


class FlowError(RuntimeError):
    pass


@dataclass
class TimingPath:
    kind: str
    start: str
    end: str
    launch: str
    capture: str
    slack: float
    violated: bool
    text: str

    @property
    def between_registers(self):
        return self.launch == "register" and self.capture == "register"

    @property
    def route(self):
        return f"{self.launch} to {self.capture}"


@dataclass
class LibraryCell:
    name: str
    file: str
    state: tuple
    roles: set

    @property
    def storage(self):
        return bool(self.state)


def _role(description):
    if description is None:
        return None
    if "flip-flop" in description or "latch" in description or " check against " in description:
        return "register"
    if description.startswith("input port"):
        return "input"
    if description.startswith("output port"):
        return "output"
    return None


def _sections(lines):
    found = [(number, match.group(1)) for number, line in enumerate(lines)
             if (match := MARKER.match(line))]
    names = tuple(name for _, name in found)
    if names != SECTIONS:
        raise FlowError(f"the STA output is cut short or garbled: sections {', '.join(names) or 'none'} "
                        f"where {', '.join(SECTIONS)} are expected")
    starts = [number for number, _ in found]
    return {name: lines[start + 1:stop] for name, start, stop in zip(SECTIONS, starts, starts[1:])}


def _unconstrained(lines):
    """endpoint names that check_setup lists as unconstrained; its other findings are warnings"""
    names, expected, warning, listing = [], 0, False, False
    for line in lines:
        if not line.strip():
            continue
        if line.startswith((" ", "\t")) and warning:
            if listing:
                names.append(line.strip())
            continue
        if not line.startswith("Warning"):
            raise FlowError(f"unparsed line of check_setup: {line.strip()}")
        match = UNCONSTRAINED.search(line)
        warning, listing = True, bool(match)
        expected += int(match.group(1)) if match else 0
    if len(names) != expected:
        raise FlowError(f"check_setup counts {expected} unconstrained endpoints and lists {len(names)}")
    return names


def _path(block, section):
    fields = {}
    for line in block:
        match = FIELD.match(line)
        if match:
            if match.group(1) in fields:
                raise FlowError(f"{section} path: {match.group(1)} given twice")
            fields[match.group(1)] = match.group(2), match.group(3)
    missing = [name for name in FIELDS if name not in fields]
    if missing:
        raise FlowError(f"{section} path without {', '.join(missing)}")
    start, start_description = fields["Startpoint"]
    instance, end_description = fields["Endpoint"]
    if fields["Path Type"][0] != section:
        raise FlowError(f"{section} path to {instance} has path type {fields['Path Type'][0]}")

    arrival = [number for number, line in enumerate(block) if line.strip().endswith("data arrival time")]
    pin = ARRIVAL.match(block[arrival[0] - 1]) if arrival and arrival[0] > 0 else None
    if not pin:
        raise FlowError(f"{section} path to {instance}: no endpoint pin before the data arrival time")
    end = pin.group(1)

    slacks = [match for line in block if (match := SLACK.match(line))]
    if len(slacks) != 1:
        raise FlowError(f"{section} path to {end}: {len(slacks)} slack lines")

    description = end_description or ""
    kind = "setup" if section == "max" else "hold"
    for check, path_type in (("recovery", "max"), ("removal", "min")):
        if description.startswith(f"{check} check"):
            if section != path_type:
                raise FlowError(f"{check} check at {end} in the {section} paths")
            kind = check
    launch, capture = _role(start_description), _role(end_description)
    if launch is None or capture is None:
        raise FlowError(f"{section} path from {start} to {end}: unknown start or end "
                        f"({start_description}; {end_description})")
    slack = float(slacks[0].group(1))
    return TimingPath(kind, start, end, launch, capture, slack,
                      slacks[0].group(2) == "VIOLATED" or slack < 0, "\n".join(block).strip("\n"))


def _paths(lines, section):
    blocks, current = [], None
    for line in lines:
        if line.startswith("Startpoint: "):
            current = [line]
            blocks.append(current)
        elif current is not None:
            current.append(line)
        elif line.strip() and line.strip() != "No paths found.":
            raise FlowError(f"unparsed line before the first {section} path: {line.strip()}")
    return [_path(block, section) for block in blocks]


def _inventory(lines):
    cells = []
    for line in lines:
        if not line.strip():
            continue
        cell, arc = INVENTORY_CELL.match(line), INVENTORY_ARC.match(line)
        if cell:
            if any(listed.name == cell.group(1) for listed in cells):
                raise FlowError(f"the inventory lists {cell.group(1)} twice")
            state = tuple(cell.group(3).split(",")) if cell.group(3) else ()
            cells.append(LibraryCell(cell.group(1), cell.group(2), state, set()))
        elif arc and cells:
            cells[-1].roles.add(arc.group(3))
        else:
            raise FlowError(f"unparsed line of the inventory: {line.strip()}")
    if not cells:
        raise FlowError("the inventory lists no library cell")
    if not any(cell.storage for cell in cells):
        raise FlowError("the inventory holds no flop or latch")
    return cells


def read_inventory(text):
    """the library cells as OpenSTA read them, from the inventory section of its output"""
    return _inventory(_sections(text.splitlines())["inventory"])


def lacking(cells):
    """(cell, group) for every recovery, removal, setup or hold group that a flop or latch lacks"""
    return [(cell.name, group) for cell in sorted(cells, key=lambda cell: cell.name) if cell.storage
            for group in GROUPS if group not in cell.roles]


def clause(cell, groups):
    """the words that name a cell's lacking groups, as a pending row must give them"""
    ordered = [group for group in GROUPS if group in groups]
    listed = ordered[0] if len(ordered) == 1 else f"{', '.join(ordered[:-1])} and {ordered[-1]}"
    return f"{cell} lacks {listed}"


def check(text):
    """timing paths, unconstrained endpoints and the problems found in OpenSTA's output of reset_sync.tcl"""
    if not text.strip():
        return [], [], ["the STA output is empty"]
    lines = text.splitlines()
    problems = [f"STA output line {number}: {line.strip()}"
                for number, line in enumerate(lines, start=1) if COMPLAINT.search(line)]
    try:
        sections = _sections(lines)
        unconstrained = _unconstrained(sections["check_setup"])
        paths = _paths(sections["max"], "max") + _paths(sections["min"], "min")
        cells = _inventory(sections["inventory"])
    except FlowError as error:
        return [], [], problems + [str(error)]

    if unconstrained:
        problems.append(f"{len(unconstrained)} unconstrained endpoint(s): {', '.join(unconstrained)}")
    for kind in ("setup", "hold"):
        if not any(path.kind == kind and path.between_registers for path in paths):
            problems.append(f"no register-to-register {kind} path was reported")
    for kind in ("recovery", "removal"):
        if not any(path.kind == kind for path in paths):
            problems.append(f"no {kind} check was reported")
    problems += [f"{path.kind} check at {path.end} is violated: slack {path.slack:g} ns"
                 for path in paths if path.violated]
    problems += [f"{cell} lacks its {group} group" for cell, group in lacking(cells)]
    return paths, unconstrained, problems


def worst(paths):
    """(kind, route, number of paths, path of least slack) per check kind and route"""
    groups = {}
    for path in paths:
        groups.setdefault((path.kind, path.route), []).append(path)
    rows = [(kind, route, len(group), min(group, key=lambda path: path.slack))
            for (kind, route), group in groups.items()]
    return sorted(rows, key=lambda row: (KINDS.index(row[0]), row[1]))


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def report_for(libraries):
    """reports/sta_reset_sync_CORNER.md, named after the library folder"""
    return REPORTS / f"sta_reset_sync_{Path(libraries).name}.md"


def liberty_storage(files):
    """the ff or latch group of every cell of the Liberty files that has one, by cell name"""
    storage = {}
    for path in files:
        text = path.read_text()
        starts = list(LIBERTY_CELL.finditer(text))
        for start, stop in zip(starts, [*starts[1:], None]):
            found = STORAGE.search(text, start.end(), stop.start() if stop else len(text))
            if found:
                storage[start.group(1)] = found.group(1)
    return storage


def _against_files(files, storage, text):
    """where the inventory read by OpenSTA and the Liberty files disagree"""
    try:
        cells = read_inventory(text)
    except FlowError:
        return []
    listed = {cell.file for cell in cells}
    problems = [f"the inventory lists no cell of {path.name}" for path in files if path.name not in listed]
    read = {cell.name for cell in cells if cell.storage}
    problems += [f"{name} has a {storage[name]} group but OpenSTA reads no state port on it"
                 for name in sorted(storage.keys() - read)]
    problems += [f"OpenSTA reads state ports on {name}, which has no ff or latch group"
                 for name in sorted(read - storage.keys())]
    return problems


def _tool(name):
    found = shutil.which(name)
    if found is None:
        raise FlowError(f"{name} is not on PATH")
    return found


def _version(command):
    done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    words = (done.stdout + done.stderr).split()
    return " ".join(words[:2]) if done.returncode == 0 and words else "unknown"


def map_design(libraries, build, latch=True):
    """the design mapped by Yosys onto the libraries' flops and latch, written as a netlist

    Without a latch cell the design is read without its latch, which Yosys
    cannot legalise onto the flops.
    """
    yosys = _tool("yosys")
    netlist = build / f"{TOP}.v"
    script = build / "map.ys"
    liberty = " ".join(f'-liberty "{shown(library)}"' for library in libraries)
    script.write_text("\n".join((
        f'read_verilog {"" if latch else "-DNO_LATCH "}"{shown(DESIGN)}"',
        f"synth -flatten -top {TOP}",
        f"dfflibmap {liberty}",
        "opt_clean",
        f'write_verilog -noattr "{shown(netlist)}"',
    )) + "\n")

    # abc can hang when TMPDIR is a long path, so it is pointed at /tmp
    run = subprocess.run([yosys, "-s", shown(script)], capture_output=True, text=True, timeout=300, cwd=ROOT,
                         env=os.environ | {"TMPDIR": "/tmp"})
    log = run.stdout + run.stderr
    (build / "yosys.log").write_text(log)
    complaints = [line for line in log.splitlines()
                  if ("ERROR" in line or "Warning" in line) and not LATCH_WARNING.search(line)
                  and not line.startswith("Warnings: ")]
    if run.returncode != 0 or complaints:
        raise FlowError(f"Yosys could not map {shown(DESIGN)} (exit {run.returncode}, "
                        f"{shown(build / 'yosys.log')}): {'; '.join(complaints[:5])}")
    return netlist


def run_sta(libraries, netlist, output):
    """OpenSTA's exit status and output, which is also written to output, and the command as run"""
    command = ["sta", "-no_init", "-no_splash", "-exit", shown(SCRIPT)]
    variables = {"STA_LIBRARIES": shown(libraries), "STA_NETLIST": shown(netlist)}
    done = subprocess.run([_tool("sta"), *command[1:]], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, timeout=300, cwd=ROOT, env=os.environ | variables)
    output.write_text(done.stdout)
    return done.returncode, done.stdout, " ".join([*(f"{name}={value}" for name, value in variables.items()),
                                                   *command])


def report(libraries, files, command, versions, paths, problems, text, latch=True):
    design = "reset_sync" if latch else "reset_sync without its latch, as no cell of the folder has a latch group"
    lines = [
        "# Static timing of reset_sync",
        "",
        f"The design tests/cases/reset_sync is mapped by Yosys onto the Liberty files of {shown(libraries)} "
        f"and timed by OpenSTA with the constraints of {shown(SCRIPT)}. This report is written again by "
        f"`make sta STA_LIBRARIES={shown(libraries)}`.",
        "",
        "| item | value |",
        "|---|---|",
        f"| library folder | {shown(libraries)} |",
        f"| Liberty files | {', '.join(path.name for path in files)} |",
        f"| design | {design} |",
        f"| tools | {versions} |",
        f"| command | `{command}` |",
        f"| result | {'fail' if problems else 'pass'} |",
        "",
    ]
    if problems:
        lines += ["## Problems", "", *(f"- {problem}" for problem in problems), ""]

    # slack
    lines += ["## Slack", "", "Slack is in ns, the least over the paths of each check and route.", "",
              "| check | route | paths | worst slack | endpoint |", "|---|---|---|---|---|"]
    lines += [f"| {kind} | {route} | {count} | {path.slack:.3f} | {path.end} |"
              for kind, route, count, path in worst(paths)] or ["| none | | 0 | | |"]
    lines.append("")

    # groups of the flops and latches
    lines += ["## Constraint groups", "",
              "Every flop and latch of the library folder, as OpenSTA reads it, must hold recovery, removal, "
              "setup and hold groups. A group is present when any pin of the cell has it.", ""]
    try:
        cells = sorted((cell for cell in read_inventory(text) if cell.storage), key=lambda cell: cell.name)
        lines += ["| cell | group | status |", "|---|---|---|"]
        lines += [f"| {cell.name} | {group} | {'present' if group in cell.roles else 'lacking'} |"
                  for cell in cells for group in GROUPS]
    except FlowError as error:
        lines.append(f"The inventory of the STA output cannot be read: {error}.")
    lines.append("")

    # worst paths
    for kind in KINDS:
        found = [path for path in paths if path.kind == kind]
        lines += [f"## Worst {kind} path", ""]
        if found:
            lines += ["```", min(found, key=lambda path: path.slack).text, "```", ""]
        else:
            lines += ["No path was reported.", ""]

    # check_setup
    try:
        findings = "\n".join(_sections(text.splitlines())["check_setup"]).strip("\n") or "(no findings)"
        lines += ["## check_setup -verbose", "", "```", findings, "```", ""]
    except FlowError:
        tail = "\n".join(text.splitlines()[-40:]) or "(empty)"
        lines += ["## End of the STA output", "", "```", tail, "```", ""]
    return "\n".join(lines)


def flow(libraries=LIBRARIES, build=BUILD, report_path=None):
    """map, time and check reset_sync on a library folder; the problems found, none on a pass"""
    libraries = Path(libraries)
    files = sorted(libraries.glob("*.lib"))
    if not files:
        raise FlowError(f"no Liberty files in {shown(libraries)}")
    _tool("yosys")
    _tool("sta")
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    storage = liberty_storage(files)
    latch = any(group.startswith("latch") for group in storage.values())

    netlist = map_design(files, build, latch=latch)
    returncode, text, command = run_sta(libraries, netlist, build / f"{TOP}.log")
    paths, _, problems = check(text)
    if returncode != 0:
        problems.insert(0, f"sta exited with status {returncode}")
    problems += _against_files(files, storage, text)

    versions = f"OpenSTA {_version(['sta', '-version'])}, {_version(['yosys', '-V'])}"
    report_path = Path(report_path or report_for(libraries))
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(libraries, files, command, versions, paths, problems, text, latch=latch))
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python sta/reset_sync.py")
    parser.add_argument("libraries", nargs="?", default=LIBRARIES,
                        help="folder of the Liberty files to time with, named after its corner")
    parser.add_argument("--build", default=BUILD, help="folder for the netlist and the STA output")
    parser.add_argument("--report", default=None, help="Markdown report, reports/sta_reset_sync_CORNER.md unless given")
    parser.add_argument("--pending", default=None,
                        help=f"list of unmet figures; a failure it holds as {LISTED}/CORNER is a listed miss")
    args = parser.parse_args(argv)
    corner = Path(args.libraries).name
    report_path = args.report or report_for(args.libraries)
    key = f"{LISTED}/{corner}"
    listed = listed_reason(args.pending, corner) if args.pending else None
    try:
        problems = flow(args.libraries, args.build, report_path)
    except FlowError as error:
        print(f"sta: FAIL: {error}", file=sys.stderr)
        return 1
    if problems:
        print(f"sta: FAIL on {shown(args.libraries)} ({shown(report_path)}):", file=sys.stderr)
        for problem in problems:
            print(f"  {problem}", file=sys.stderr)
        if listed is None:
            return 1
        wanted = lacking_groups(problems)
        if named_groups(listed) != wanted:
            expected = ", ".join(clause(cell, groups) for cell, groups in sorted(wanted.items()))
            print(f"sta: the row {key} of {shown(args.pending)} must name the lacking groups of every cell as "
                  f"\"CELL lacks GROUP, GROUP and GROUP\", and no other: {expected or 'none lack a group'}",
                  file=sys.stderr)
            return 1
        print(f"sta: a listed miss, {key} on {shown(args.pending)}: {listed}")
        return 0
    print(f"sta: PASS on {shown(args.libraries)} ({shown(report_path)})")
    if listed is not None:
        print(f"sta: {key} stands on {shown(args.pending)} but the flow passes; take the row off", file=sys.stderr)
        return 1
    return 0


LISTED = "project:sta:reset_sync"


def listed_reason(path, corner):
    """the reason of the row that lists the STA of reset_sync at a corner as unmet, or None"""
    path = Path(path)
    key = f"{LISTED}/{corner}"
    if not path.is_file():
        raise SystemExit(f"sta: {path} is missing")
    reason = None
    for line in path.read_text().splitlines():
        parts = line.split(maxsplit=1)
        if parts and parts[0] == LISTED:
            raise SystemExit(f"sta: the row {LISTED} of {path} names no corner, the key is {LISTED}/CORNER")
        if parts and parts[0] == key:
            if len(parts) < 2:
                raise SystemExit(f"sta: the row {key} of {path} gives no reason")
            reason = parts[1].strip()
    return reason


def lacking_groups(problems):
    """the lacking groups named by the problems, by cell"""
    groups = {}
    for problem in problems:
        if match := LACKING.match(problem):
            groups.setdefault(match.group(1), set()).add(match.group(2))
    return groups


def named_groups(reason):
    """the groups a pending row's reason names as lacking, by cell"""
    groups = {}
    for cell, listed in NAMED.findall(reason):
        groups.setdefault(cell, set()).update(re.split(r", | and ", listed))
    return groups


if __name__ == "__main__":
    sys.exit(main())
