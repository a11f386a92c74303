from pathlib import Path

import pytest

from strecov import kit

DFRTP = "sky130_fd_sc_hd__dfrtp_1"

MADE_UP = """library ("sky130_fd_sc_hd__tt_025C_1v80") {
    define(violation_delay_degrade_pct,timing,string);
    time_unit : "1ns";
    lu_table_template ("constraint_2_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }

    cell ("sky130_fd_sc_hd__made_1") {
        area : 1.5;
        pin ("A") {
            direction : "input";
            timing () {
                related_pin : "A";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 7.0;
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.1, 0.2");
                    values("0.3, 0.4");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__made_2") {
        area : 2.5;
    }
}
"""


@pytest.fixture
def made_up_kit(tmp_path, monkeypatch):
    """install a library text as the tt kit file of a fresh PDK_ROOT"""
    def install(text):
        root = tmp_path / f"pdk{len(list(tmp_path.iterdir()))}"
        folder = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
        folder.mkdir(parents=True)
        (folder / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(text)
        monkeypatch.setenv("PDK_ROOT", str(root))
    return install


# corners

def test_shipped_corners_count_ccsnoise_once():
    names = [corner.name for corner in kit.shipped_corners()]
    assert "tt_025C_1v80" in names
    assert names.count("ss_n40C_1v60") == 1
    assert names == sorted(names)
    assert all(corner.shipped for corner in kit.shipped_corners())


def test_parse_corner():
    corner = kit.parse_corner("ss_n55C_1v60")
    assert (corner.process, corner.temperature, corner.voltage) == ("ss", -55.0, 1.6)
    assert kit.parse_corner("tt_025C_1v80").temperature == 25.0


def test_added_ss_corner_reads_its_grid_from_ss_n40C_1v60():
    corner = kit.corner("ss_n55C_1v60")
    assert not corner.shipped
    assert kit.nearest_shipped(corner).name == "ss_n40C_1v60"
    assert kit.library_path(corner).name == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    index_1, index_2 = kit.constraint_index(corner, DFRTP, "RESET_B", "recovery_rising",
                                            "rise_constraint")
    assert 5.0 in index_1 and 5.0 in index_2


def test_added_ff_corner_maps_to_ff_100C_1v95():
    assert kit.nearest_shipped("ff_125C_1v95").name == "ff_100C_1v95"
    assert kit.nearest_shipped("tt_025C_1v80").name == "tt_025C_1v80"
    assert set(kit.ADDED_CORNERS) == {"ss_n55C_1v60", "ff_125C_1v95"}


def test_process_the_kit_lacks_raises():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corner("nokit_025C_1v80")
    with pytest.raises(kit.KitError, match="ships no nokit libraries"):
        kit.nearest_shipped("nokit_025C_1v80")


@pytest.mark.parametrize("name", ["tt_25C", "tt_025C_1.80", "", "tt_025C_1v80_extra"])
def test_garbled_corner_name_raises(name):
    with pytest.raises(kit.KitError, match="PROCESS_TEMP_VOLT"):
        kit.corner(name)


# kit cells

def test_kit_tables_of_dfrtp():
    tables = {(table.pin, table.timing_type, table.table): table
              for table in kit.kit_tables("tt_025C_1v80", DFRTP)}
    recovery = tables[("RESET_B", "recovery_rising", "rise_constraint")]
    assert recovery.related_pin == "CLK"
    assert len(recovery.values) == len(recovery.index_1)
    assert all(len(row) == len(recovery.index_2) for row in recovery.values)
    pulse = tables[("RESET_B", "min_pulse_width", "fall_constraint")]
    assert pulse.index_2 == () and len(pulse.values) == 1


def test_unknown_cell_raises():
    with pytest.raises(kit.KitError, match="nocell"):
        kit.cell_group("tt_025C_1v80", "sky130_fd_sc_hd__nocell_1")
    with pytest.raises(kit.KitError, match="nocell"):
        kit.kit_tables("tt_025C_1v80", "sky130_fd_sc_hd__nocell_1")


def test_absent_table_raises():
    with pytest.raises(kit.KitError, match="no such table"):
        kit.constraint_index("tt_025C_1v80", DFRTP, "D", "recovery_rising", "rise_constraint")


def test_degrade_pct_at_tt():
    assert kit.degrade_pct("tt_025C_1v80") == 10.0


# a missing or garbled kit

def test_missing_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no kit Liberty folder"):
        kit.library_folder()
    with pytest.raises(kit.KitError):
        kit.header("tt_025C_1v80")

    (tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib").mkdir(parents=True)
    with pytest.raises(kit.KitError, match="no sky130_fd_sc_hd__<corner>.lib"):
        kit.shipped_corners()

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.library_folder()


def test_made_up_library_is_sliced(made_up_kit):
    made_up_kit(MADE_UP)
    assert kit.header("tt_025C_1v80").get_groups("cell") == []
    assert kit.cell_group("tt_025C_1v80", "sky130_fd_sc_hd__made_2")["area"] == 2.5
    (table,) = kit.kit_tables("tt_025C_1v80", "sky130_fd_sc_hd__made_1")
    assert table.values == ((0.3, 0.4),)
    assert kit.degrade_pct("tt_025C_1v80") == 7.0


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:len(text) // 2], "truncated"),
    (lambda text: text.replace('pin ("A") {', 'pin ("A" {'), "cannot parse cell"),
    (lambda text: text.replace('time_unit : "1ns";', 'time_unit : "1ns" }{'), "cannot parse the header"),
    (lambda text: text.replace('values("0.3, 0.4")', 'values("0.3, x0.4")'), "garbled numbers"),
])
def test_garbled_library_raises(made_up_kit, garble, message):
    made_up_kit(garble(MADE_UP))
    with pytest.raises(kit.KitError, match=message):
        kit.header("tt_025C_1v80")
        kit.kit_tables("tt_025C_1v80", "sky130_fd_sc_hd__made_1")


def test_disagreeing_degrade_pct_raises(made_up_kit):
    other_pin = """area : 2.5;
        pin ("B") {
            timing () {
                related_pin : "B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 9.0;
            }
        }"""
    made_up_kit(MADE_UP.replace("area : 2.5;", other_pin))
    with pytest.raises(kit.KitError, match="differs"):
        kit.degrade_pct("tt_025C_1v80")


def test_kit_table_value_at_a_grid_point_and_off_it():
    table = next(table for table in kit.kit_tables("tt_025C_1v80", "sky130_fd_sc_hd__dfrtp_1")
                 if table.timing_type == "removal_rising")
    assert table.value("0.5", "0.01") == table.values[1][0]
    assert table.value(0.01, 0.5) == table.values[0][1]
    assert table.value(0.5, 0.01) != table.value(0.01, 0.5)
    with pytest.raises(kit.KitError, match="no grid point"):
        table.value(0.7, 0.01)


# the corner list from the kit's file names (tests/fixtures holds a listing of the kit's folder)

LISTING = Path(__file__).parent / "fixtures" / "sky130_fd_sc_hd_lib_files.txt"


def test_sixteen_corners_from_the_kit_listing():
    names = LISTING.read_text().split()
    files = kit.corner_files(names)
    assert len(names) == 18 and len(files) == 16
    assert files["ss_n40C_1v60"] == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    assert files["ff_n40C_1v95"] == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    corners = [kit.parse_corner(name) for name in files]
    assert {corner.process for corner in corners} == {"tt", "ss", "ff"}
    assert min(corner.temperature for corner in corners) == -40 and max(c.temperature for c in corners) == 100


def test_a_ccsnoise_file_alone_stands_in():
    files = kit.corner_files(["sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib"])
    assert files == {"ss_n40C_1v60": "sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib"}


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__tt_025C_1.80v.lib", "sky130_fd_sc_hd__nokit.lib",
                                  "sky130_fd_sc_hd__tt_025C_1v80_extra.lib", "nokit_tt_025C_1v80.lib"])
def test_a_library_name_that_does_not_parse_fails(name):
    names = LISTING.read_text().split() + [name]
    with pytest.raises(kit.KitError, match="not a"):
        kit.corner_files(names)
