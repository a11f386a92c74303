from strecov import corners, kit


def test_every_shipped_and_added_corner_stands_once():
    found = corners.lines()
    rows = [line for line in found if line.startswith("| ") and not line.startswith("| corner")]
    names = [row.split("|")[1].strip() for row in rows]
    assert len(names) == len(set(names)) == 18
    assert set(names) >= {"ss_n55C_1v60", "ff_125C_1v95", "tt_025C_1v80", "ss_n40C_1v35"}
    assert "extrapolated" in found[2]


def test_index_values_by_library():
    assert corners._index(kit.corner("tt_025C_1v80")) == "0.01, 0.5, 1.5"
    assert corners._index(kit.corner("ss_n40C_1v60")) == "0.01, 2.5, 5"
    assert corners._index(kit.corner("ss_n40C_1v35")) == "0.01, 5, 9.9999999"
    # an added corner reads the nearest shipped library of its process
    assert corners._index(kit.corner("ss_n55C_1v60")) == "0.01, 2.5, 5"
