import pytest

from margin_atlas import AtlasError, config, kit as kitlib, netlist


def test_unknown_cell_fails(project, kit):
    with pytest.raises(AtlasError, match="unknown cell"):
        project.cell("NOPEx1_ASAP7_75t_R")
    with pytest.raises(AtlasError, match="not found"):
        kitlib.cut_cell(kit.netlist, "NOPEx1_ASAP7_75t_R")
    with pytest.raises(AtlasError, match="not found"):
        kitlib.confirm_cells(kit, ["DFFHQNx2_ASAP7_75t_R", "NOPEx1_ASAP7_75t_R"])


def test_missing_netlist_fails(tmp_path, monkeypatch):
    with pytest.raises(AtlasError):
        kitlib.cut_cell(tmp_path / "none.sp", "DFFHQNx2_ASAP7_75t_R")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AtlasError, match="missing"):
        kitlib.load_kit("asap7")


def test_garbled_netlist_fails(kit):
    text = kitlib.cut_cell(kit.netlist, "DHLx1_ASAP7_75t_R")
    broken = text.replace("PM_DHLx1_ASAP7_75t_R%8\n", "PM_DHLx1_ASAP7_75t_R%99\n", 1)
    with pytest.raises(AtlasError, match="unknown parasitic subcircuit"):
        netlist.Cell("DHLx1_ASAP7_75t_R", broken)
    with pytest.raises(AtlasError, match="no .subckt"):
        netlist.Cell("DHLx1_ASAP7_75t_R", "* nothing here\n")


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "margin_atlas.toml"
    path.write_text("kit = 'asap7\n")
    with pytest.raises(AtlasError, match="not valid TOML"):
        config.load_project(tmp_path, path)


def test_traced_stages_of_the_flop(kit):
    cell = netlist.Cell("DFFHQNx2_ASAP7_75t_R", kitlib.cut_cell(kit.netlist, "DFFHQNx2_ASAP7_75t_R"))
    assert cell.inputs == ["CLK", "D"] and cell.output_ports() == ["QN"]
    assert [s.inputs for s in cell.first_stages("CLK")] == [("CLK",)]
    assert len(cell.storage_loops()) == 2
    driver = cell.driver_of("QN")
    assert len(driver.inputs) == 1 and {d.polarity for d in driver.devices} == {"n", "p"}


def test_followers_open_the_loop_of_set_and_reset(kit):
    name = "DFFASRHQNx1_ASAP7_75t_R"
    cell = netlist.Cell(name, kitlib.cut_cell(kit.netlist, name))
    nand = [s for s in cell.first_stages("RESETN") if len(s.inputs) == 2][0]
    other = [n for n in nand.inputs if n != "RESETN"][0]
    # SH reaches SS's NAND only through the storage loop, so it is held and not followed
    assert other not in cell.followers("RESETN", nand)
