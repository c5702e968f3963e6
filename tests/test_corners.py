import pytest

from margin_atlas import AtlasError, kit as kitlib
from margin_atlas.kit import Corner, ShippedLibrary

TT = [ShippedLibrary("lib_TT_x.lib", "lib", "tt", 0.70, 25.0, "")]


def test_reference_corner_accepted(project, shipped):
    corner = project.corner("tt_0p70v_25c")
    assert corner.role == "reference"
    assert kitlib.check_corner(corner, shipped)


def test_configured_new_corners_accepted(project, shipped):
    for name in ("tt_0p55v_25c", "tt_0p70v_125c"):
        assert kitlib.check_corner(project.corner(name), shipped) == []


def test_new_corner_covered_by_shipped_file_refused(shipped):
    corner = Corner(kitlib.corner_name("tt", 0.702, 26), "tt", 0.702, 26, "new")
    with pytest.raises(AtlasError, match="covers it"):
        kitlib.check_corner(corner, shipped)


def test_reference_without_shipped_match_refused(shipped):
    with pytest.raises(AtlasError, match="no shipped Liberty file matches"):
        kitlib.check_corner(Corner("tt_0p55v_25c", "tt", 0.55, 25, "reference"), shipped)


def test_file_name_without_process_token_refused():
    with pytest.raises(AtlasError, match="process token"):
        kitlib.process_from_name("asap7sc7p5t_SEQ_RVT_nldm_220123.lib")
    assert kitlib.process_from_name("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib") == "tt"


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
        assert kitlib.check_corner(corner, TT)
    else:
        with pytest.raises(AtlasError):
            kitlib.check_corner(corner, TT)


@pytest.mark.parametrize("temp, accepted", [(125, True), (125.5, False), (-40, True), (-40.5, False)])
def test_new_corner_temperature_range(temp, accepted):
    corner = Corner(kitlib.corner_name("tt", 0.55, temp), "tt", 0.55, temp, "new")
    if accepted:
        assert kitlib.check_corner(corner, TT) == []
    else:
        with pytest.raises(AtlasError, match="outside"):
            kitlib.check_corner(corner, TT)


def test_corner_name_must_match_conditions():
    with pytest.raises(AtlasError, match="does not match"):
        kitlib.check_corner(Corner("tt_0p60v_25c", "tt", 0.55, 25, "new"), TT)


def test_shipped_table_has_the_three_kit_corners(shipped):
    table = {(p, v, t) for p, v, t, _ in kitlib.shipped_corner_table(shipped)}
    assert table == {("tt", 0.7, 25.0), ("ss", 0.63, 100.0), ("ff", 0.77, 0.0)}
