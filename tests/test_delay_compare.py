import pytest

from strecov import delaycompare
from strecov.delaycompare import DelayCompareError, Table, compare, slew_change
from strecov.kit import KitTable

# every corner differs, so a swapped axis or interval shows
SLEWS = (0.01, 0.1, 1.0)
LOADS = (0.001, 0.01, 0.1)
KIT = ((0.30, 0.34, 0.60),
       (0.32, 0.37, 0.64),
       (0.50, 0.58, 0.90))
# ours climbs 0.2 ns per ns of slew faster than the kit
STEEPER = 0.2
OURS = tuple(tuple(value + STEEPER * slew for value in row) for slew, row in zip(SLEWS, KIT))


def test_slew_change_off_the_grid_by_hand():
    # load 0.00325 is a quarter of 0.001 to 0.01, so the rows read 0.31, 0.3325 and 0.52;
    # slew 0.0325 is a quarter of the first interval and 0.775 three quarters of the last
    low = 0.31 + 0.25 * (0.3325 - 0.31)
    high = 0.3325 + 0.75 * (0.52 - 0.3325)
    assert low == pytest.approx(0.315625) and high == pytest.approx(0.473125)

    kit = slew_change(Table(SLEWS, LOADS, KIT), 0.0325, 0.775, 0.00325)
    ours = slew_change(Table(SLEWS, LOADS, OURS), 0.0325, 0.775, 0.00325)
    assert kit == pytest.approx(0.1575, abs=1e-12)
    assert ours - kit == pytest.approx(STEEPER * (0.775 - 0.0325), abs=1e-12)
    assert slew_change(Table(SLEWS, LOADS, KIT), 0.775, 0.0325, 0.00325) == pytest.approx(-0.1575, abs=1e-12)


def test_slew_change_outside_the_table_raises():
    with pytest.raises(DelayCompareError, match="outside index_1"):
        slew_change(Table(SLEWS, LOADS, KIT), 0.01, 1.5, 0.001)


def kit_table(related, timing_type, table, values, slews=SLEWS[:2], loads=LOADS[:2]):
    return KitTable(pin="Q", related_pin=related, timing_type=timing_type, table=table,
                    index_1=slews, index_2=loads, values=values)


def rows_of(related, timing_type, table, values, side="D=0 IQ=1", slews=SLEWS[:2], loads=LOADS[:2]):
    return [{"cell": "sky130_fd_sc_hd__dfrtp_1", "arc": "delay", "timing_type": timing_type, "pin": "Q",
             "related_pin": related, "table": table, "side": side, "index_1": f"{slew:.6g}",
             "index_2": f"{load:.6g}", "criterion": "thresholds", "value": f"{values[row][column]:.6f}"}
            for row, slew in enumerate(slews) for column, load in enumerate(loads)]


def dfrtp_tables():
    kit = [kit_table("RESET_B", "clear", "cell_fall", ((0.598, 0.62), (0.61, 0.64))),
           kit_table("CLK", "rising_edge", "cell_rise", ((0.30, 0.33), (0.41, 0.45))),
           kit_table("CLK", "rising_edge", "cell_fall", ((0.32, 0.36), (0.40, 0.47)))]
    ours = (rows_of("RESET_B", "clear", "cell_fall", ((0.512, 0.53), (0.52, 0.55)))
            + rows_of("RESET_B", "clear", "cell_fall", ((0.47, 0.60), (0.50, 0.50)), side="D=1 IQ=1")
            + rows_of("CLK", "rising_edge", "cell_rise", ((0.33, 0.35), (0.49, 0.50)))
            + rows_of("CLK", "rising_edge", "cell_fall", ((0.30, 0.34), (0.35, 0.40))))
    return kit, ours


def test_smallest_point_against_the_kit_by_hand():
    kit, ours = dfrtp_tables()
    found = compare("dfrtp_1", kit, ours, "tt_025C_1v80")
    points = {point.name: point for point in found.points}
    assert list(points) == ["CLK-to-Q rise", "CLK-to-Q fall", "RESET_B-to-Q fall"]

    reset = points["RESET_B-to-Q fall"]
    assert (reset.slew, reset.load, reset.kit, reset.ours) == (0.01, 0.001, 0.598, 0.512)
    assert reset.error_ps == pytest.approx(-86.0)
    assert reset.error_pct == pytest.approx(-14.381, abs=1e-3)
    assert points["CLK-to-Q rise"].error_pct == pytest.approx(10.0)

    # the change runs over the whole slew axis at the smallest load
    changes = {change.name: change for change in found.changes}
    assert list(changes) == ["CLK-to-Q rise", "CLK-to-Q fall"]
    assert changes["CLK-to-Q rise"].kit == pytest.approx(0.11)
    assert changes["CLK-to-Q rise"].ours == pytest.approx(0.16)
    assert changes["CLK-to-Q fall"].difference == pytest.approx(0.05 - 0.08)

    text = delaycompare.summary(found)
    assert "RESET_B-to-Q fall 0.512 against 0.598 ns (-86 ps, -14.4%)" in text
    assert "CLK-to-Q rise 0.160 ns ours, 0.110 ns the kit's (+50 ps)" in text


def test_a_kit_table_missing_for_our_arc_raises():
    kit, ours = dfrtp_tables()
    with pytest.raises(DelayCompareError, match="CLK-to-Q rising_edge cell_fall: the kit has no such table"):
        compare("dfrtp_1", kit[:2], ours)


@pytest.mark.parametrize("values", [((0.598, 0.62), (0.61,)), ((0.598, 0.62), (0.61, "0.64")),
                                    ((0.598, 0.62), (0.61, float("nan")))])
def test_a_garbled_kit_table_raises(values):
    kit, ours = dfrtp_tables()
    kit[0] = kit_table("RESET_B", "clear", "cell_fall", values)
    with pytest.raises(DelayCompareError, match="RESET_B-to-Q clear cell_fall: the kit's values"):
        compare("dfrtp_1", kit, ours)


def test_our_table_missing_a_kit_point_raises():
    kit, ours = dfrtp_tables()
    ours = [row for row in ours if not (row["related_pin"] == "CLK" and row["index_1"] == "0.1"
                                        and row["index_2"] == "0.001" and row["table"] == "cell_rise")]
    with pytest.raises(DelayCompareError, match="no measured delay at the kit's point 0.1 ns, 0.001 pF"):
        compare("dfrtp_1", kit, ours)


def test_dfrtp_1_at_tt_against_the_kit():
    found = delaycompare.figure("dfrtp_1", "tt_025C_1v80")
    assert [point.name for point in found.points] == ["CLK-to-Q rise", "CLK-to-Q fall", "RESET_B-to-Q fall"]
    assert all(abs(point.error_pct) < 15 for point in found.points)
    assert [(change.low, change.high) for change in found.changes] == [(0.01, 1.5), (0.01, 1.5)]
    assert all(0.1 < change.ours and abs(change.difference) < 0.2 * change.kit for change in found.changes)
    assert delaycompare.summary(found).startswith("dfrtp_1 tt_025C_1v80: delays at the smallest slew and load "
                                                  "(0.01 ns, 0.0005 pF), ours against the kit: RESET_B-to-Q fall")
