import re
from pathlib import Path

import pytest

from margin_atlas import AtlasError, config, kit as kitlib, netlist, verify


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
    netlist_path = tmp_path / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
    with pytest.raises(AtlasError, match=re.escape(f"{netlist_path} is missing (placed by PDK_ROOT={tmp_path})")):
        kitlib.load_kit("asap7")


def test_flow_home_without_platform_names_flow_home(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(AtlasError, match=re.escape(f"is missing (placed by FLOW_HOME={tmp_path})")):
        kitlib.load_kit("asap7")


def test_missing_file_under_default_root_names_the_default(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setitem(kitlib.DEFAULT_ROOTS, "PDK_ROOT", tmp_path)
    with pytest.raises(AtlasError, match=re.escape("missing (built-in default, PDK_ROOT is unset)")):
        kitlib.load_kit("asap7")


def test_unset_variables_fall_back_to_the_defaults(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert kitlib.kit_root("PDK_ROOT") == kitlib.Root("PDK_ROOT", Path("/opt/pdk"), None)
    assert kitlib.kit_root("FLOW_HOME") == kitlib.Root("FLOW_HOME", Path("/opt/orfs/flow"), None)


def test_kit_roots_name_their_source(kit, monkeypatch):
    pdk, flow_home = (root.path for root in kit.roots)
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setitem(kitlib.DEFAULT_ROOTS, "FLOW_HOME", flow_home)
    assert kitlib.kit_roots(kitlib.load_kit("asap7")) == [
        f"PDK_ROOT = {pdk} (from the environment)",
        f"FLOW_HOME = {flow_home} (built-in default, FLOW_HOME is unset)",
    ]
    monkeypatch.setenv("FLOW_HOME", "")
    assert kitlib.kit_roots(kitlib.load_kit("asap7"))[1] == (
        f"FLOW_HOME = {flow_home} (built-in default, FLOW_HOME is empty)")


def test_relative_root_made_absolute(kit, monkeypatch):
    pdk = kit.roots[0].path
    monkeypatch.chdir(pdk.parent)
    monkeypatch.setenv("PDK_ROOT", pdk.name)
    assert kitlib.load_kit("asap7").osdi == kit.osdi


def linked_kit(folder, kit):
    folder.mkdir()
    (folder / "asap7").symlink_to(kit.roots[0].path / "asap7")
    return folder


@pytest.mark.parametrize("folder, accepted", [("pdk_root", True), ("pdk root", False), ("pdk\troot", False)])
def test_whitespace_in_osdi_path(tmp_path, monkeypatch, kit, folder, accepted):
    pdk = linked_kit(tmp_path / folder, kit)
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    if accepted:
        assert kitlib.load_kit("asap7").osdi == pdk / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
        assert verify.find_osdi() == pdk / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    else:
        for load in (lambda: kitlib.load_kit("asap7"), verify.find_osdi):
            with pytest.raises(AtlasError, match="holds whitespace.*placed by PDK_ROOT="):
                load()


def test_osdi_proof_names_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    osdi = tmp_path / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    with pytest.raises(AtlasError, match=re.escape(f"kit asap7: {osdi} is missing (placed by PDK_ROOT={tmp_path})")):
        verify.find_osdi()


def test_unknown_flavour_refused():
    with pytest.raises(AtlasError, match="unknown flavour 'X'"):
        kitlib.load_kit("asap7", "X")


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


@pytest.mark.parametrize("index", [[5, 40, 40], [40, 5], [5], [0, 40], "5, 40", [5, "40"]])
def test_constraint_index_must_rise(index):
    with pytest.raises(AtlasError, match="two or more positive numbers, rising"):
        config.check_index(index, "constraint_transition_ps")
    config.check_index([5, 40, 160, 320], "constraint_transition_ps")


def test_described_constraint_index_is_checked(project):
    import copy
    import dataclasses
    description = copy.deepcopy(project.description)
    description["DFFHQNx2_ASAP7_75t_R"]["constraint"][0]["transition_ps"] = [5, 160, 40, 320]
    with pytest.raises(AtlasError, match="DFFHQNx2_ASAP7_75t_R: constraint setup_rising of D transition_ps"):
        config.check_description(dataclasses.replace(project, description=description))
