import csv
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from strecov import writer

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "reports/data/tt_025C_1v80/dfrtp_1.csv"
SLEW = 0.01
NETLIST = """module top (clk, d, rst, q);
  input clk, d, rst;
  output q;
  sky130_fd_sc_hd__dfrtp_1 flop (.CLK(clk), .D(d), .RESET_B(rst), .Q(q));
endmodule
"""


def _states():
    """the RESET_B low pulse at 0.01 ns by side state, pushout, from reports/data"""
    with open(DATA, newline="") as stream:
        found = {row["side"]: float(row["value"]) for row in csv.DictReader(stream)
                 if (row["pin"], row["timing_type"], row["criterion"], row["index_1"])
                 == ("RESET_B", "min_pulse_width", "pushout", f"{SLEW:g}")}
    assert len(found) == 2, f"RESET_B pulse states in {DATA}: {sorted(found)}"
    return found


def _sta(folder, library, width):
    """OpenSTA times a RESET_B low pulse of width ns; the pulse-width report and the SDF"""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    (folder / "top.v").write_text(NETLIST)
    script = folder / "run.tcl"
    script.write_text(f"""read_liberty {library}
read_verilog {folder / 'top.v'}
link_design top
create_clock -name clk -period 10 [get_ports clk]
create_clock -name rst -period 4 -waveform {{{width:.4f} 4}} [get_ports rst]
set_clock_transition {SLEW} [all_clocks]
set_input_transition {SLEW} [all_inputs]
report_check_types -min_pulse_width -verbose -digits 5
write_sdf -no_timestamp -digits 5 {folder / 'top.sdf'}
exit
""")
    done = subprocess.run(["sta", "-no_init", "-no_splash", str(script)], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Warning" not in done.stdout + done.stderr, done.stdout + done.stderr
    return done.stdout, (folder / "top.sdf").read_text()


def _reset_check(report):
    """(required, actual, slack) of the RESET_B pulse-width check"""
    block = report[report.index("Pin: flop/RESET_B"):]
    numbers = [float(re.search(rf"(-?[\d.]+)\s+{name}", block).group(1))
               for name in ("required pulse width", "actual pulse width", "slack")]
    return numbers


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    # written whole, so that the test does not depend on what signoff/pending holds back
    return writer.write_library(DATA, "tt_025C_1v80", tmp_path_factory.mktemp("sta") / "dfrtp_1.lib")


def test_opensta_checks_the_worse_state(tmp_path, library):
    states = _states()
    worse, better = max(states.values()), min(states.values())
    assert worse > better + 0.01, "the states of the RESET_B pulse are too close to tell apart"
    width = (worse + better) / 2
    report, sdf = _sta(tmp_path, library, width)
    required, actual, slack = _reset_check(report)
    assert required == pytest.approx(worse, abs=1e-4)
    assert actual == pytest.approx(width, abs=1e-4)
    assert slack < 0 and "VIOLATED" in report[report.index("Pin: flop/RESET_B"):]
    found = re.search(r"\(WIDTH \(negedge RESET_B\) \(([\d.]+)::([\d.]+)\)\)", sdf)
    assert found, sdf
    assert float(found.group(1)) >= worse - 1e-4


def test_opensta_passes_a_pulse_just_wider(tmp_path, library):
    worse = max(_states().values())
    report, _ = _sta(tmp_path, library, worse + 0.002)
    assert _reset_check(report)[2] > 0
