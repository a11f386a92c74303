import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted({fault["patch"] for config in ROOT.glob("signoff/*.toml")
                  for fault in tomllib.loads(config.read_text()).get("fault", []) if "patch" in fault})


def test_every_fault_patch_is_listed():
    assert set(PATCHES) == {path.relative_to(ROOT).as_posix() for path in ROOT.glob("tests/faults/*.patch")}


@pytest.mark.parametrize("patch", PATCHES)
def test_fault_patch_says_so_and_applies_to_the_tree(patch):
    text = (ROOT / patch).read_text()
    assert text.lower().startswith("deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(ROOT / patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
