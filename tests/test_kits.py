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


IHP = "ihp-sg13g2"


def _kit_file(tmp_path, cell, pin="A"):
    text = (kits.HERE / f"{IHP}.toml").read_text()
    text = text.replace("[cell.sg13g2_inv_1]\ninput = \"A\"", f"[cell.{cell}]\ninput = \"{pin}\"")
    path = tmp_path / "kit.toml"
    path.write_text(text)
    return path


def test_ihp_kit_cells_and_corners():
    kit = kits.load(IHP)
    assert list(kit.corners) == ["typ", "slow", "fast"]
    assert [(corner.process, corner.vdd, corner.temp, corner.rc) for corner in kit.corners.values()] == [
        ("tt", 1.2, 25, "nominal"), ("ss", 1.08, 125, "hrhc"), ("ff", 1.32, -40, "lrlc")]
    assert kit.instance("d", "sg13g2_nor2_2", {"A": "in", "Y": "out"}) == "Xd out in 0 vdd 0 sg13g2_nor2_2"
    assert kit.instance("d", "sg13g2_buf_4", {"A": "in", "X": "out"}) == "Xd out in vdd 0 sg13g2_buf_4"
    assert kit.liberty("slow").name == "sg13g2_stdcell_slow_1p08V_125C.lib"


def test_ihp_header_loads_the_psp_models_before_the_corner_section():
    kit = kits.load(IHP)
    header = kit.header("slow")
    assert header[0] == ".control" and header[5] == ".endc"
    assert [line.split()[0] for line in header[1:5]] == ["pre_osdi"] * 4
    assert header[1].endswith("/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi")
    assert any(line.endswith("sg13g2_moslv_mod.lib") for line in header)
    assert header[-2:] == [".temp 125", ".param vdd=1.08"]
    # the ss section of the low-voltage corner library, not the typical one
    assert "  .param sg13g2_lv_nmos_ctl    = 0.4939" in header


def test_ihp_header_under_signoff_still_loads_the_psp_models(monkeypatch):
    kit = kits.load(IHP)
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    header = kit.header("fast")
    assert header[0] == ".control" and header[5] == ".endc"
    assert header[6:] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']


def test_sky130_header_loads_no_compiled_models():
    assert not any("osdi" in line for line in kits.load("sky130A").header("tt"))


def test_kit_cell_missing_from_the_netlist_fails_naming_it(tmp_path):
    with pytest.raises(kits.KitError, match="has no subcircuit sg13g2_nokit_1"):
        kits.load_file(_kit_file(tmp_path, "sg13g2_nokit_1"))


def test_kit_pin_missing_from_the_netlist_fails_naming_it(tmp_path):
    with pytest.raises(kits.KitError, match="input D of sg13g2_inv_1 is not a pin of its subcircuit"):
        kits.load_file(_kit_file(tmp_path, "sg13g2_inv_1", pin="D"))


def test_osdi_lines_of_an_init_file(tmp_path, monkeypatch):
    model = tmp_path / "nokit" / "psp.osdi"
    model.parent.mkdir()
    model.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    init = tmp_path / "init"
    init.write_text("* comment\nosdi '$PDK_ROOT/$PDK/psp.osdi'\n*osdi 'commented.osdi'\n")
    assert kits.osdi_commands(str(init), "nokit") == (str(model),)
    init.write_text("osdi '$PDK_ROOT/$PDK/absent.osdi'\n")
    with pytest.raises(kits.KitError, match="absent.osdi is missing"):
        kits.osdi_commands(str(init), "nokit")
    init.write_text("set ngbehavior=hsa\n")
    with pytest.raises(kits.KitError, match="no osdi line"):
        kits.osdi_commands(str(init), "nokit")
    with pytest.raises(kits.KitError, match="no such ngspice init file"):
        kits.osdi_commands(str(tmp_path / "none"), "nokit")
    init.write_text("osdi '$PDK_ROOT/$PDK/psp.osdi'\n")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kits.KitError, match="needs PDK_ROOT, which is not set"):
        kits.osdi_commands(str(init), "nokit")


def test_ihp_liberty_header_units_and_thresholds():
    from neroma import liberty

    kit = kits.load(IHP)
    for corner, volts in (("typ", 1.2), ("slow", 1.08), ("fast", 1.32)):
        limits = liberty.thresholds(kit.liberty(corner))
        assert (limits.time_unit, limits.capacitive_load_unit, limits.voltage_unit) == (1e-9, 1e-12, 1.0)
        assert limits.voltage == pytest.approx(volts, rel=1e-9, abs=0) == kit.supply(corner)
        assert (limits.input_threshold_pct_rise, limits.slew_lower_threshold_pct_fall,
                limits.slew_upper_threshold_pct_rise, limits.slew_derate_from_library) == (50, 20, 80, 1)


@pytest.mark.ngspice
def test_ihp_inverter_at_one_table_point_against_its_own_table(tmp_path):
    """sg13g2_inv_1 with its input rising (output falling) at the middle of its typ table: the simulated delay
    must lie within 30 % of cell_fall and nearer to it than to cell_rise, which catches a unit or edge mix-up."""
    from neroma import characterise, liberty

    kit = kits.load(IHP)
    path = kit.liberty("typ")
    limits = liberty.thresholds(path)
    arc = liberty.tables(path, "sg13g2_inv_1", "Y", "A")
    fall, rise = arc["cell_fall"], arc["cell_rise"]
    row, column = len(fall.index_1) // 2, len(fall.index_2) // 2
    transition, load = fall.index_1[row] * limits.time_unit, fall.index_2[column] * limits.capacitive_load_unit
    table_fall, table_rise = fall.values[row, column] * limits.time_unit, rise.values[row, column] * limits.time_unit
    found = characterise.lumped_run(kit, "typ", "sg13g2_inv_1", True, transition, load, tmp_path)
    print(f"inv_1 typ at {transition * 1e12:.4g} ps, {load * 1e15:.4g} fF: ngspice {found['delay'] * 1e12:.4g} ps, "
          f"cell_fall {table_fall * 1e12:.4g} ps, cell_rise {table_rise * 1e12:.4g} ps")
    assert found["output_rising"] is False
    assert found["delay"] == pytest.approx(table_fall, rel=0.3, abs=0)
    assert abs(found["delay"] - table_fall) < abs(found["delay"] - table_rise)
