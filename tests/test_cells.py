import pytest

from strecov import cells, kit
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


def _kit_delay_arcs(cell):
    from strecov import kit
    group = kit.cell_group(kit.corner("tt_025C_1v80"), cell.name)
    found = set()
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            attributes = {str(attribute.name): kit.text_of(attribute.value) for attribute in timing.attributes}
            if "timing_sense" in attributes:
                found.add((kit.text_of(pin.args[0]), attributes["related_pin"], attributes["timing_type"],
                           attributes["timing_sense"], tuple(sorted(table.group_name for table in timing.groups))))
    return found


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_delay_arcs_and_tables_are_the_kits(name):
    cell = cells.CELLS[name]
    ours = {(arc.output, arc.related, arc.timing_type, arc.sense, tuple(sorted(cells.delay_tables(cell, arc))))
            for arc in cells.delay_arcs(cell)}
    assert ours == _kit_delay_arcs(cell)


def test_side_states_of_the_scan_flop_clock():
    cell = cells.cell("sdfrtn_1")
    arc = next(arc for arc in cells.delay_arcs(cell) if arc.related == "CLK_N")
    rising = cells.side_states(cell, arc, True)
    # Q rises where the selected input is 1 and Q held 0: D=1 with SCE=0, SCD=1 with SCE=1, either other input
    assert len(rising) == 4
    for levels, state in rising:
        assert levels["CLK_N"] == 1 and levels["RESET_B"] == 1 and state == (0, 1)
        assert (levels["SCD"] if levels["SCE"] else levels["D"]) == 1


def test_both_asynchronous_pins_asserted():
    cell = cells.cell("dfbbn_2")
    levels = {"CLK_N": 1, "D": 0, "RESET_B": 0, "SET_B": 0}
    assert cells.settle(cell, levels, (0, 1)) == (1, 0)
    # the release of SET_B alone leaves the clear
    assert cells.step(cell, levels, dict(levels, SET_B=1), (1, 0)) == (0, 1)


def test_a_clock_edge_captures_only_when_no_asynchronous_pin_is_asserted():
    cell = cells.cell("dfrtp_1")
    before = {"CLK": 0, "D": 1, "RESET_B": 1}
    assert cells.step(cell, before, dict(before, CLK=1), (0, 1)) == (1, 0)
    before["RESET_B"] = 0
    assert cells.step(cell, before, dict(before, CLK=1), (0, 1)) == (0, 1)


def test_a_garbled_function_fails():
    with pytest.raises(cells.CellError):
        cells.evaluate("D &", {"D": 1})
    with pytest.raises(cells.CellError):
        cells.evaluate("E", {"D": 1})


def test_data_constraints():
    scan = {(arc.pin, arc.kind) for arc in cells.data_constraints(cells.cell("sdfrtn_1"))}
    assert scan == {(pin, kind) for pin in ("D", "SCD", "SCE") for kind in ("setup", "hold")}
    both = [arc for arc in cells.data_constraints(cells.cell("dfbbn_2")) if arc.kind.startswith("non_seq")]
    assert {(arc.pin, arc.related, arc.timing_type(cells.cell("dfbbn_2"))) for arc in both} == {
        ("RESET_B", "SET_B", "non_seq_setup_rising"), ("RESET_B", "SET_B", "non_seq_hold_rising"),
        ("SET_B", "RESET_B", "non_seq_setup_rising"), ("SET_B", "RESET_B", "non_seq_hold_rising")}
    assert all(arc.tables == ("rise_constraint",) for arc in both)
    assert cells.cell("dlrtn_1").constraint_type("setup") == "setup_rising"


def test_an_asynchronous_edge_is_taken_with_the_other_pin_inactive_where_it_can_be():
    cell = cells.cell("dfbbn_2")
    preset = next(arc for arc in cells.delay_arcs(cell) if (arc.output, arc.related) == ("Q", "SET_B"))
    # Q rises on SET_B alone; it falls only on leaving the joint assertion, so that table keeps RESET_B low
    assert {levels["RESET_B"] for levels, _ in cells.side_states(cell, preset, True)} == {1}
    assert {levels["RESET_B"] for levels, _ in cells.side_states(cell, preset, False)} == {0}


# side states

def test_side_levels_read_the_side_column():
    assert cells.side_levels("CLK=0 D=1 IQ=1") == ({"CLK": 0, "D": 1}, 1)
    for garbled in ("CLK=0 D=1", "CLK=x D=1 IQ=1", "CLK D=1 IQ=0", "CLK=0 CLK=1 IQ=0", "=1 IQ=0"):
        with pytest.raises(cells.CellError, match="side state"):
            cells.side_levels(garbled)


# conditions of the delay groups

def test_condition_names_the_pins_that_tell_states_apart():
    dfbbn = cells.cell("dfbbn_2")
    # RESET_B is fixed within each edge of Q from SET_B, so it enters no condition
    rise = [{"CLK_N": 0, "D": 0, "RESET_B": 1}, {"CLK_N": 1, "D": 0, "RESET_B": 1}, {"CLK_N": 1, "D": 1, "RESET_B": 1}]
    fall = [{"CLK_N": 0, "D": 1, "RESET_B": 0}, {"CLK_N": 0, "D": 0, "RESET_B": 0}]
    assert cells.condition_pins(dfbbn, [rise, fall]) == ("CLK_N", "D")
    assert cells.condition_pins(dfbbn, [fall, rise]) == ("CLK_N", "D")
    assert cells.condition_pins(dfbbn, [rise[:1], fall[:1]]) == ()
    levels = {"CLK_N": 1, "D": 0}
    assert cells.when(("CLK_N", "D"), levels) == "CLK_N&!D"
    assert cells.sdf_cond(("CLK_N", "D"), levels) == "CLK_N == 1'b1 && D == 1'b0"
    assert cells.evaluate(cells.when(("CLK_N", "D"), levels), levels) == 1
    assert cells.evaluate(cells.when(("CLK_N", "D"), levels), {"CLK_N": 1, "D": 1}) == 0
