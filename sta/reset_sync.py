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
REPORT = ROOT / "reports/sta_reset_sync.md"

SECTIONS = ("check_setup", "max", "min", "end")
KINDS = ("setup", "hold", "recovery", "removal")
FIELDS = ("Startpoint", "Endpoint", "Path Group", "Path Type")

MARKER = re.compile(r"^### (\S+)\s*$")
COMPLAINT = re.compile(r"\b(warning|error)s?\b", re.IGNORECASE)
UNCONSTRAINED = re.compile(r"There (?:is|are) (\d+) unconstrained endpoints?")
FIELD = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (\S+)(?: \((.*)\))?\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ARRIVAL = re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+[v^]\s+(\S+)\s+\(.*\)\s*$")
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


def _tool(name):
    found = shutil.which(name)
    if found is None:
        raise FlowError(f"{name} is not on PATH")
    return found


def _version(command):
    done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    words = (done.stdout + done.stderr).split()
    return " ".join(words[:2]) if done.returncode == 0 and words else "unknown"


def map_design(libraries, build):
    """the design mapped by Yosys onto the libraries' flops and latch, written as a netlist"""
    yosys = _tool("yosys")
    netlist = build / f"{TOP}.v"
    script = build / "map.ys"
    liberty = " ".join(f'-liberty "{shown(library)}"' for library in libraries)
    script.write_text("\n".join((
        f'read_verilog "{shown(DESIGN)}"',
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


def report(libraries, files, command, versions, paths, problems, text):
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


def flow(libraries=LIBRARIES, build=BUILD, report_path=REPORT):
    """map, time and check reset_sync on a library folder; the problems found, none on a pass"""
    libraries = Path(libraries)
    files = sorted(libraries.glob("*.lib"))
    if not files:
        raise FlowError(f"no Liberty files in {shown(libraries)}")
    _tool("yosys")
    _tool("sta")
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)

    netlist = map_design(files, build)
    returncode, text, command = run_sta(libraries, netlist, build / f"{TOP}.log")
    paths, _, problems = check(text)
    if returncode != 0:
        problems.insert(0, f"sta exited with status {returncode}")

    versions = f"OpenSTA {_version(['sta', '-version'])}, {_version(['yosys', '-V'])}"
    report_path = Path(report_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(libraries, files, command, versions, paths, problems, text))
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python sta/reset_sync.py")
    parser.add_argument("libraries", nargs="?", default=LIBRARIES, help="folder of the Liberty files to time with")
    parser.add_argument("--build", default=BUILD, help="folder for the netlist and the STA output")
    parser.add_argument("--report", default=REPORT, help="Markdown report")
    parser.add_argument("--pending", default=None,
                        help=f"list of unmet figures; a failure it holds as {LISTED} is a listed miss")
    args = parser.parse_args(argv)
    listed = None
    if args.pending:
        listed = listed_reason(args.pending)
    try:
        problems = flow(args.libraries, args.build, args.report)
    except FlowError as error:
        print(f"sta: FAIL: {error}", file=sys.stderr)
        return 1
    if problems:
        print(f"sta: FAIL on {shown(args.libraries)} ({shown(args.report)}):", file=sys.stderr)
        for problem in problems:
            print(f"  {problem}", file=sys.stderr)
        if listed:
            print(f"sta: a listed miss, {LISTED} on {shown(args.pending)}: {listed}")
            return 0
        return 1
    print(f"sta: PASS on {shown(args.libraries)} ({shown(args.report)})")
    if listed:
        print(f"sta: {LISTED} stands on {shown(args.pending)} but the flow passes; take the row off",
              file=sys.stderr)
        return 1
    return 0


LISTED = "project:sta:reset_sync"


def listed_reason(path):
    """the reason of the row that lists the STA of reset_sync as unmet, or None"""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"sta: {path} is missing")
    for line in path.read_text().splitlines():
        parts = line.split(maxsplit=1)
        if parts and parts[0] == LISTED:
            if len(parts) < 2:
                raise SystemExit(f"sta: the row {LISTED} of {path} gives no reason")
            return parts[1].strip()
    return None


if __name__ == "__main__":
    sys.exit(main())
