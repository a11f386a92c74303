import pytest

from conftest import DFRTP, in_fresh_processes
from strecov import characterise

pytestmark = pytest.mark.spice

KNOWN = 10e-15


def _measure(folder, run_folder):
    from strecov.bench import Worker
    from strecov.cache import NoCache
    job = next(job for job in characterise.plan_jobs(DFRTP, "tt_025C_1v80", "extracted", str(folder))
               if job.kind == "capacitance")
    rows, errors = characterise.measure_capacitance(Worker(run_folder, cache=NoCache()), job)
    assert not errors
    return {(row["pin"], row["table"]): float(row["value"]) * 1e-12 for row in rows}


def test_added_capacitor_is_charge_over_swing(extracted, tmp_path):
    # a linear 10 fF on D takes exactly 10 fF x 1.8 V more charge on each edge
    loaded = tmp_path / "loaded"
    loaded.mkdir()
    text = (extracted / f"{DFRTP}.spice").read_text()
    text = text.replace(".ends", f"Cknown D VGND {KNOWN:.3e}\n.ends", 1)
    (loaded / f"{DFRTP}.spice").write_text(text)

    bare, heavy = in_fresh_processes([(_measure, (extracted, tmp_path / "w0")),
                                      (_measure, (loaded, tmp_path / "w1"))])
    for table in ("rise_capacitance", "fall_capacitance"):
        assert heavy[("D", table)] - bare[("D", table)] == pytest.approx(KNOWN, rel=0.01)
        assert heavy[("CLK", table)] == pytest.approx(bare[("CLK", table)], rel=0.01)
        assert 1e-15 < bare[("D", table)] < 4e-15
