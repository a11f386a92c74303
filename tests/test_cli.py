import pytest

from strecov import cli

ROOT = cli.ROOT


def _entries():
    folder = ROOT / "build/cache"
    return sorted(path.name for path in folder.rglob("*.json")) if folder.is_dir() else []


@pytest.mark.parametrize("arguments, message", [
    (["characterise", "nocell_1", "--corner", "tt_025C_1v80"], "unknown cell nocell_1"),
    (["characterise", "dfrtp_1", "--corner", "nokit_025C_1v80"], "nokit"),
    (["characterise", "dfrtp_1", "--corner", "tt_0x5C_1v80"], "tt_0x5C_1v80"),
    (["write", "dfrtp_1", "--corner", "tt_025C_1v80", "--data", "/nonexistent"], "nonexistent"),
])
def test_bad_input_is_a_clear_error_and_keeps_the_cache(arguments, message, capsys):
    before = _entries()
    assert cli.main(arguments) == 1
    assert message in capsys.readouterr().err
    assert _entries() == before
