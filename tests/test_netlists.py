import pytest

from conftest import DFRTP, DLRTN
from strecov import netlists
from strecov.netlists import NetlistError

FINGERS = """.subckt made_up A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Cw0 Y VGND 1e-16
.ends
"""


def test_extraction_holds_the_kit_devices(extracted):
    ours = netlists.load(DFRTP, "extracted", extracted)
    kit = netlists.load(DFRTP, "plain")
    assert len(ours.devices) == len(kit.devices) == 28
    assert netlists.compare(ours, kit) == []


def test_compare_finds_a_changed_device(extracted):
    ours = netlists.load(DFRTP, "extracted", extracted)
    text = ours.text.replace("w=0.42 l=0.15", "w=0.42 l=0.30", 1)
    changed = netlists.parse(text, DFRTP, "extracted")
    assert len(netlists.compare(changed, ours)) == 2


def test_fingers_get_distinct_names():
    netlist = netlists.parse(FINGERS, "made_up", "extracted")
    names = [device.name for device in netlist.devices]
    assert len(set(names)) == len(names) == 5
    fingers = sorted(name for name in names if name.startswith("nfet_01v8:A:VGND:Y:"))
    assert fingers == [f"nfet_01v8:A:VGND:Y:{index}" for index in range(4)]

    # the narrow finger sorts first, so the names do not follow the instance numbers
    narrow = next(device for device in netlist.devices if device.width == 0.42)
    assert narrow.name.endswith(":0") and narrow.instance == "X3"


def test_garbled_netlists_fail(tmp_path):
    with pytest.raises(NetlistError, match="not a four-terminal"):
        netlists.parse(FINGERS.replace("X4 Y A VPWR VPB", "X4 Y A VPWR"), "made_up", "extracted")
    with pytest.raises(NetlistError, match="unexpected netlist line"):
        netlists.parse(FINGERS.replace("Cw0", "Lw0"), "made_up", "extracted")
    with pytest.raises(NetlistError, match="unreadable number"):
        netlists.parse(FINGERS.replace("w=1 ", "w=one "), "made_up", "extracted")
    with pytest.raises(NetlistError, match="is missing"):
        netlists.load(DFRTP, "extracted", tmp_path)
    with pytest.raises(NetlistError, match="unknown netlist kind"):
        netlists.load(DFRTP, "nokit")
    (tmp_path / f"{DFRTP}.spice").write_text("* empty\n")
    with pytest.raises(NetlistError, match="no subcircuit"):
        netlists.load(DFRTP, "extracted", tmp_path)


def test_output_fingers_of_dfrtp_4_keep_their_own_names(tmp_path):
    # four fingers share gate, drain and source in the output stage of dfrtp_4
    cell = "sky130_fd_sc_hd__dfrtp_4"
    netlists.extract([cell], tmp_path)
    netlist = netlists.load(cell, "extracted", tmp_path)
    names = [device.name for device in netlist.devices]
    by_connection = {name.rsplit(":", 1)[0] for name in names}
    assert len(names) == len(set(names)) == 34
    assert len(by_connection) == 28
    assert sum(name.startswith("nfet_01v8:a_1283_21:Q:VGND:") for name in names) == 4


# the extracted netlist without its wiring

def _device_lines(text):
    return [line for line in text.splitlines() if line[:1] in "xX"]


@pytest.mark.parametrize("cell", [DFRTP, DLRTN])
def test_unwired_keeps_every_device_line(extracted, cell):
    ours = netlists.load(cell, "extracted", extracted)
    unwired = netlists.load(cell, "unwired", extracted)
    devices = _device_lines(unwired.text)
    assert devices == _device_lines(ours.text)
    assert len(devices) == len(unwired.devices)
    assert all(all(f" {name}=" in line for name in ("ad", "as", "pd", "ps")) for line in devices)
    assert unwired.devices == ours.devices

    # only the capacitors go, every other line stays as it was
    lines = ours.text.splitlines()
    capacitors = [line for line in lines if line[:1] in "cC"]
    assert capacitors
    assert unwired.text.splitlines() == [line for line in lines if line not in capacitors]


def test_wiring_on_continuation_lines_goes_whole():
    text = FINGERS.replace("Cw0 Y VGND 1e-16", "Cw0 Y\n+ VGND 1e-16").replace(
        "X4 Y A VPWR VPB", "X4 Y A VPWR\n+ VPB")
    unwired = netlists.without_wiring(text, "made_up")
    assert "Cw0" not in unwired and "+ VGND" not in unwired
    assert "X4 Y A VPWR\n+ VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n" in unwired
    assert len(netlists.parse(unwired, "made_up", "unwired").devices) == 5


@pytest.mark.parametrize("line", ["Cw0 Y VGND", "Cw0 Y VGND one", "Cw0 Y VGND 1e-16 extra", "C"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(NetlistError, match="unrecognised capacitor line"):
        netlists.without_wiring(FINGERS.replace("Cw0 Y VGND 1e-16", line), "made_up")


def test_extraction_without_capacitors_fails(tmp_path, extracted):
    text = (extracted / f"{DFRTP}.spice").read_text()
    (tmp_path / f"{DFRTP}.spice").write_text(
        "\n".join(line for line in text.splitlines() if line[:1] not in "cC") + "\n")
    assert netlists.load(DFRTP, "extracted", tmp_path).devices
    with pytest.raises(NetlistError, match="no capacitor"):
        netlists.load(DFRTP, "unwired", tmp_path)
    with pytest.raises(NetlistError, match="is missing"):
        netlists.load(DLRTN, "unwired", tmp_path)
