import re

import pytest

from margin_atlas import AtlasError, kit as kitlib
from margin_atlas.kit import Corner, ShippedLibrary

RVT_TT = ShippedLibrary("lib_RVT_TT_x.lib", "lib", "tt", "R", 0.70, 25.0, "")
LVT_TT = ShippedLibrary("lib_LVT_TT_x.lib", "lib", "tt", "L", 0.70, 25.0, "")
TT = [RVT_TT]


def test_reference_corner_accepted(project, kit, shipped):
    corner = project.corner("tt_0p70v_25c")
    assert corner.role == "reference"
    covering = kitlib.check_corner(corner, shipped, kit.flavour)
    assert "_RVT_" in covering[0]
    assert any("_LVT_" in name for name in covering)


def test_configured_new_corners_accepted(project, shipped):
    for name in ("tt_0p55v_25c", "tt_0p70v_125c"):
        assert kitlib.check_corner(project.corner(name), shipped, "R") == []


def test_new_corner_covered_by_shipped_file_refused(shipped):
    corner = Corner(kitlib.corner_name("tt", 0.702, 26), "tt", 0.702, 26, "new")
    with pytest.raises(AtlasError, match=r"shipped \S+_RVT_\S+ covers it"):
        kitlib.check_corner(corner, shipped, "R")


def test_reference_without_shipped_match_refused(shipped):
    with pytest.raises(AtlasError, match="no shipped Liberty file matches"):
        kitlib.check_corner(Corner("tt_0p55v_25c", "tt", 0.55, 25, "reference"), shipped, "R")


def test_file_name_without_process_token_refused():
    with pytest.raises(AtlasError, match="process token"):
        kitlib.process_from_name("asap7sc7p5t_SEQ_RVT_nldm_220123.lib")
    assert kitlib.process_from_name("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib") == "tt"


def test_file_name_flavour_tokens():
    with pytest.raises(AtlasError, match="flavour token"):
        kitlib.flavour_from_name("asap7sc7p5t_SEQ_TT_nldm_220123.lib")
    assert kitlib.flavour_from_name("asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib") == "L"
    assert kitlib.flavour_from_name("asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib") == "SL"


def test_every_kit_cell_library_has_a_flavour(shipped):
    assert {library.flavour for library in shipped} == {"R", "L", "SL", "SRAM"}


@pytest.mark.parametrize("libraries", [[LVT_TT, RVT_TT], [RVT_TT, LVT_TT]])
def test_own_flavour_named_first(libraries):
    reference = Corner("tt_0p70v_25c", "tt", 0.70, 25, "reference")
    assert kitlib.check_corner(reference, libraries, "R") == [RVT_TT.file, LVT_TT.file]
    assert kitlib.check_corner(reference, libraries, "L") == [LVT_TT.file, RVT_TT.file]
    with pytest.raises(AtlasError, match=re.escape(f"shipped {RVT_TT.file} covers it")):
        kitlib.check_corner(Corner("tt_0p70v_25c", "tt", 0.70, 25, "new"), libraries, "R")


def test_reference_matched_by_other_flavour_only_accepted():
    reference = Corner("tt_0p70v_25c", "tt", 0.70, 25, "reference")
    assert kitlib.check_corner(reference, [LVT_TT], "R") == [LVT_TT.file]


def test_unknown_flavour_refused():
    with pytest.raises(AtlasError, match="unknown flavour 'RVT'"):
        kitlib.check_corner(Corner("tt_0p70v_25c", "tt", 0.70, 25, "reference"), TT, "RVT")


def test_unknown_kit_refused():
    with pytest.raises(AtlasError, match="unknown kit 'nokit'"):
        kitlib.load_kit("nokit")


@pytest.mark.parametrize("vdd, temp, accepted", [
    (0.7049, 25, True), (0.7051, 25, False),
    (0.70, 26.9, True), (0.70, 27.1, False),
])
def test_reference_tolerance_limits(vdd, temp, accepted):
    corner = Corner(kitlib.corner_name("tt", vdd, temp), "tt", vdd, temp, "reference")
    if accepted:
        assert kitlib.check_corner(corner, TT, "R")
    else:
        with pytest.raises(AtlasError):
            kitlib.check_corner(corner, TT, "R")


@pytest.mark.parametrize("temp, accepted", [(125, True), (125.5, False), (-40, True), (-40.5, False)])
def test_new_corner_temperature_range(temp, accepted):
    corner = Corner(kitlib.corner_name("tt", 0.55, temp), "tt", 0.55, temp, "new")
    if accepted:
        assert kitlib.check_corner(corner, TT, "R") == []
    else:
        with pytest.raises(AtlasError, match="outside"):
            kitlib.check_corner(corner, TT, "R")


def test_corner_name_must_match_conditions():
    with pytest.raises(AtlasError, match="does not match"):
        kitlib.check_corner(Corner("tt_0p60v_25c", "tt", 0.55, 25, "new"), TT, "R")


def test_shipped_table_has_the_three_kit_corners(shipped):
    table = {(p, v, t) for p, v, t, _ in kitlib.shipped_corner_table(shipped)}
    assert table == {("tt", 0.7, 25.0), ("ss", 0.63, 100.0), ("ff", 0.77, 0.0)}
