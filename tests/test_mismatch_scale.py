import math

import pytest

from conftest import DFRTP, in_fresh_processes
from strecov import netlists
from strecov.variation import mismatch
from strecov.variation.mismatch import MismatchError, read_sigmas


def _scales(folder):
    return mismatch.scales(DFRTP, "tt", folder)


def _patched_scales(folder):
    original = mismatch.definition

    def patched(device_type, section):
        return original(device_type, section).replace("-0.0025/l", "-0.0026/l")

    mismatch.definition = patched
    try:
        mismatch.scales(DFRTP, "tt", folder)
    except MismatchError as error:
        return str(error)
    return ""


@pytest.fixture(scope="module")
def measured(extracted):
    return in_fresh_processes([(_scales, (extracted,)), (_patched_scales, (extracted,))])


def _device(folder, kind, width, length):
    return next(device for device in netlists.load(DFRTP, "extracted", folder).devices
                if (device.kind, device.width, device.length) == (kind, width, length))


@pytest.mark.spice
def test_unit_draw_against_the_kit_constants(measured, extracted):
    found, _ = measured
    nfet = found[_device(extracted, "nfet_01v8", 0.42, 0.15).name, "delvto"]
    pfet = found[_device(extracted, "pfet_01v8_hvt", 0.42, 0.15).name, "delvto"]

    # by hand: sigma over root area, times the nfet's geometry factor of l and w
    width, length = 0.42, 0.15
    factor = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    assert nfet.value == pytest.approx(3.356e-3 / math.sqrt(width * length) * factor, rel=5e-3)
    assert pfet.value == pytest.approx(5.5e-3 / math.sqrt(width * length), rel=5e-3)
    assert not nfet.model and nfet.owner.startswith("m.x1.")

    special = _device(extracted, "special_nfet_01v8", 0.36, 0.15)
    assert {quantity for name, quantity in found if name == special.name} == {"vth0", "toxe", "voff"}
    vth0 = found[special.name, "vth0"]
    assert vth0.model and vth0.owner.startswith(f"x1.{special.instance.lower()}:sky130_fd_pr__special_nfet_01v8__model.")


@pytest.mark.spice
def test_zero_draw_that_differs_from_the_plain_section_fails(measured):
    _, refusal = measured
    assert "pfet_01v8_hvt" in refusal and "delvto" in refusal and "with the draw at zero" in refusal


def test_sigmas_of_the_kit():
    sigmas = read_sigmas(["nfet_01v8", "pfet_01v8_hvt"])
    assert sigmas["nfet_01v8"].vth0_slope == 3.356e-3
    assert sigmas["pfet_01v8_hvt"].vth0_slope == 5.5e-3
    assert sigmas["nfet_01v8"].lint_slope == sigmas["pfet_01v8_hvt"].lint_slope == 0
    device = netlists.Device("X0", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8", 0.42, 0.15)
    assert mismatch.length_scale(sigmas["nfet_01v8"], device) == 0


@pytest.mark.parametrize("text, words", [
    (".param sky130_fd_pr__nfet_01v8__lint_slope=0.0\n", "sets no sky130_fd_pr__nfet_01v8__vth0_slope"),
    (".param sky130_fd_pr__nfet_01v8__vth0_slope=3.3.56e-03\n.param sky130_fd_pr__nfet_01v8__lint_slope=0.0\n",
     "vth0_slope = 3.3.56e-03 is not a number"),
    (None, "no mismatch sigmas for nfet_01v8"),
])
def test_sigma_file_faults(tmp_path, text, words):
    if text is not None:
        (tmp_path / "sky130_fd_pr__nfet_01v8__mismatch.corner.spice").write_text(text)
    with pytest.raises(MismatchError, match=words) as caught:
        read_sigmas(["nfet_01v8"], root=tmp_path)
    assert str(tmp_path) in str(caught.value)


def test_bench_parameters_must_be_those_the_kit_draws(extracted, monkeypatch):
    monkeypatch.setattr(mismatch, "MODEL_PARAMETERS", {"special_nfet_01v8": ("vth0", "voff")})
    with pytest.raises(MismatchError, match="special_nfet_01v8: the kit draws"):
        mismatch.scales(DFRTP, "tt", extracted)
