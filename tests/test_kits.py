import pytest

from neroma import kits


def test_section_is_written_out_with_whole_paths(cases):
    path = cases / "kits" / "lib.spice"
    lines = kits.library_section(str(path), "tt")
    assert lines == (".param corner_factor=1", f".include {(path.parent / 'models' / 'fet.spice').resolve()}",
                     f".include {(path.parent / 'models' / 'common.spice').resolve()}")


@pytest.mark.parametrize("section, message", [("ss", "no section 'ss'"), ("open", "ended by .endl")])
def test_missing_or_open_section_fails(cases, section, message):
    with pytest.raises(kits.KitError, match=message):
        kits.library_section(str(cases / "kits" / "lib.spice"), section)


def test_missing_library_fails(cases):
    with pytest.raises(kits.KitError, match="no such model library"):
        kits.library_section(str(cases / "kits" / "absent.spice"), "tt")


def test_unknown_kit_and_corner_fail():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.load("nokit")
    with pytest.raises(kits.KitError, match="no corner 'sf'"):
        kits.load("sky130A").corner("sf")


def test_instance_ties_supplies_and_side_inputs():
    kit = kits.load("sky130A")
    card = kit.instance("r1", "sky130_fd_sc_hd__nand3_1", {"A": "far", "Y": "out"})
    assert card == "Xr1 far vdd vdd 0 0 vdd vdd out sky130_fd_sc_hd__nand3_1"
    with pytest.raises(kits.KitError, match="pin Y"):
        kit.instance("r1", "sky130_fd_sc_hd__nand3_1", {"A": "far"})


def test_signoff_files_replace_the_kit_includes(monkeypatch):
    kit = kits.load("sky130A")
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert kit.header("ss") == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert kit.header("tt")[-1] == ".param vdd=1.8"
