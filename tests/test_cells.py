import pytest

from strecov import kit
from strecov.cells import CELLS, CellError, cell


@pytest.mark.parametrize("name", sorted(CELLS))
def test_storage_group_and_pins_match_the_kit(name):
    entry = CELLS[name]
    group = kit.cell_group("tt_025C_1v80", name)
    storage = group.get_groups(entry.storage)
    assert len(storage) == 1
    theirs = {str(attribute.name): kit.text_of(attribute.value) for attribute in storage[0].attributes}
    assert dict(entry.group) == theirs
    pins = {kit.text_of(pin.args[0]): pin for pin in group.get_groups("pin")}
    assert set(pins) == set(entry.inputs) | set(entry.outputs)
    for output, function in entry.outputs.items():
        assert kit.text_of(pins[output]["function"]) == function


@pytest.mark.parametrize("name, recovery", [
    ("dfrtp_1", "recovery_rising"), ("dfbbn_2", "recovery_falling"), ("sdfrtn_1", "recovery_falling"),
    ("dlrtn_1", "recovery_rising")])
def test_constraints_are_taken_against_the_closing_edge(name, recovery):
    assert cell(name).constraint_type("recovery") == recovery


def test_failing_states():
    assert cell("dfrtp_1").failing_state("RESET_B") == {"D": 1}
    assert cell("dfstp_2").failing_state("SET_B") == {"D": 0}
    assert cell("dfbbn_2").failing_state("RESET_B") == {"D": 1, "SET_B": 1}
    assert cell("dfbbn_2").failing_state("SET_B") == {"D": 0, "RESET_B": 1}
    assert cell("sdfrtn_1").failing_state("RESET_B") == {"D": 1, "SCE": 0, "SCD": 0}


def test_unknown_cell():
    with pytest.raises(CellError, match="nocell_1"):
        cell("nocell_1")
