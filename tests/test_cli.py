import subprocess
import sys

import pytest

from strecov import cli

ROOT = cli.ROOT


def _entries(folder):
    return sorted(path.name for path in folder.rglob("*.json")) if folder.is_dir() else []


@pytest.mark.parametrize("arguments, message", [
    (["characterise", "nocell_1", "--corner", "tt_025C_1v80"], "unknown cell nocell_1"),
    (["characterise", "dfrtp_1", "--corner", "nokit_025C_1v80"], "nokit"),
    (["characterise", "dfrtp_1", "--corner", "tt_0x5C_1v80"], "tt_0x5C_1v80"),
    (["write", "dfrtp_1", "--corner", "tt_025C_1v80", "--data", "/nonexistent"], "nonexistent"),
])
def test_bad_input_is_a_clear_error_and_writes_no_cache_entry(arguments, message, capsys, tmp_path, monkeypatch):
    cache = tmp_path / "cache"
    monkeypatch.setenv("STRECOV_CACHE", str(cache))

    # another run may write build/cache meanwhile; the test's own folder must stay empty
    shared = ROOT / "build/cache/zz" / f"test-cli-{tmp_path.name}.json"
    writer = subprocess.Popen([sys.executable, "-c", "import pathlib, sys; path = pathlib.Path(sys.argv[1]); "
                               "path.parent.mkdir(parents=True, exist_ok=True); path.write_text('{}')", str(shared)])
    try:
        assert cli.main(arguments) == 1
        assert writer.wait(timeout=60) == 0
        assert message in capsys.readouterr().err
        assert _entries(cache) == []
        assert shared.is_file()
    finally:
        shared.unlink(missing_ok=True)


def test_the_cache_folder_follows_the_environment(tmp_path, monkeypatch):
    from strecov.cache import Cache

    monkeypatch.setenv("STRECOV_CACHE", str(tmp_path / "own"))
    assert Cache().folder == tmp_path / "own"
    monkeypatch.delenv("STRECOV_CACHE")
    assert Cache().folder == ROOT / "build/cache"
