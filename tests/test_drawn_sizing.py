import pytest

from nuxio import drawn_sizing
from nuxio.drawn_sizing import StudyError

BOUNDS = {"lsup_x1_delay_typ": 0.5, "lsup_x1_delay_slow": 1.2, "lsup_x1_energy_vdd33": 200.0,
          "lsup_x1_energy_vdd12": 15.0}
CORNERS = drawn_sizing.FLIP_CORNERS


def point(energy=150.0, flips=0.8, half=3.0, **changes):
    found = {"fits": True, "vdd33_fj": energy, "vdd12_fj": 4.0, "driver_fj": 7.0}
    for corner in CORNERS:
        found[f"{corner}_rise_ns"] = found[f"{corner}_fall_ns"] = 0.4 if corner == "typ" else flips
    for corner in drawn_sizing.FAULT_CORNERS:
        found[f"half_{corner}_ns"] = half
    found.update(changes)
    return found


# CHOICE

def test_least_energy_wins_in_both_orders():
    for first, second in ((140.0, 160.0), (160.0, 140.0)):
        results = {"a": point(first), "b": point(second)}
        assert drawn_sizing.choose(results, BOUNDS) == ("a" if first < second else "b")


def test_margin_just_kept_and_just_missed():
    ceiling = BOUNDS["lsup_x1_delay_slow"] * (1 - drawn_sizing.MARGIN)
    results = {"kept": point(170.0, flips=ceiling), "missed": point(140.0, flips=ceiling + 0.001)}
    assert drawn_sizing.choose(results, BOUNDS) == "kept"


def test_worst_flip_is_the_greatest_of_either_edge_at_any_corner():
    for edge in ("rise", "fall"):
        for corner in drawn_sizing.FAULT_CORNERS:
            found = point(**{f"{corner}_{edge}_ns": 1.3})
            assert drawn_sizing.worst_flip(found) == 1.3
    assert drawn_sizing.worst_flip(point(typ_rise_ns=5.0)) == 0.8


def test_point_whose_fault_is_not_caught_is_not_chosen():
    results = {"caught": point(170.0, half=1.21), "missed": point(140.0, half=1.2)}
    assert drawn_sizing.choose(results, BOUNDS) == "caught"


def test_fault_caught_at_one_corner_is_enough():
    found = point(half=1.0, half_skew_ns=20.0)
    assert drawn_sizing.verdict(found, BOUNDS) == ([], True)


def test_no_point_to_choose_fails():
    with pytest.raises(StudyError, match="no point"):
        drawn_sizing.choose({"slow": point(flips=1.3), "unfit": {"fits": False, "why": "x"}}, BOUNDS)


@pytest.mark.parametrize("changes, missed", [
    ({"typ_fall_ns": 0.501}, ["typ delay"]),
    ({"typ_rise_ns": 0.5}, []),
    ({"cold_rise_ns": 1.201}, ["slow, cold, skew delay"]),
    ({"vdd33_fj": 200.1}, ["VDD33 energy"]),
    ({"vdd12_fj": 15.0}, []),
    ({"vdd12_fj": 15.01}, ["VDD12 energy"]),
])
def test_limits_just_inside_and_just_past(changes, missed):
    assert drawn_sizing.verdict(point(**changes), BOUNDS)[0] == missed


def test_unfit_point_misses_everything():
    assert drawn_sizing.verdict({"fits": False, "why": "no room"}, BOUNDS) == (["does not fit"], False)


# SCHEMATIC OF A POINT

SCHEMATIC = """* NXLSUP
.SUBCKT NXLSUP A Y
MN1 XB A VSS VSS sg13_hv_nmos m=1 w=2.0u l=0.45u ng=1
MP1 XB X PB VDD33 sg13_hv_pmos m=1 w=0.5u l=0.4u ng=1
MP2 PB A VDD33 VDD33 sg13_hv_pmos m=1 w=0.5u l=0.4u ng=1
MP3 P XB VDD33 VDD33 sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
MP4 X AN P VDD33 sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
.ENDS
"""


def test_series_pair_takes_one_width():
    text = drawn_sizing.schematic({"MN1": 1.6, "MP2": 0.4, "MP4": 0.3}, SCHEMATIC)
    assert "MN1 XB A VSS VSS sg13_hv_nmos m=1 w=1.6u l=0.45u" in text
    assert "MP1 XB X PB VDD33 sg13_hv_pmos m=1 w=0.4u" in text and "MP2 PB A VDD33 VDD33 sg13_hv_pmos m=1 w=0.4u" in text
    assert "l=0.4u" in text


def test_device_missing_from_the_schematic_fails():
    with pytest.raises(StudyError, match="no device MN9"):
        drawn_sizing.schematic({"MN9": 1.0, "MP2": 0.4, "MP4": 0.3}, SCHEMATIC)


def test_grid_labels_name_only_the_changed_widths():
    defaults = {"MN1": 2.0, "MP2": 0.5}
    assert drawn_sizing.label({"MN1": 2.0, "MP2": 0.5}, defaults) == "as drawn"
    assert drawn_sizing.label({"MN1": 1.6, "MP2": 0.5}, defaults) == "MN1=1.6"


def test_grid_is_every_combination():
    grid = drawn_sizing.points({"MN1": 2.0, "MN2": 1.9, "MP2": 0.5, "MN5": 0.5, "MN0": 0.6, "MP0": 0.3})
    count = 1
    for values in drawn_sizing.GRID.values():
        count *= len(values)
    assert len(grid) == count and all(widths["MP0"] == 0.3 for widths in grid)


# LIMITS

def test_limits_are_read_from_the_specification():
    assert drawn_sizing.limits() == BOUNDS


def test_missing_limit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "lsup_x1_delay_typ"\nfigure = "lsup_x1_timing.delay_ns"\nmax = 0.5\n')
    with pytest.raises(StudyError, match="lsup_x1_delay_slow"):
        drawn_sizing.limits(path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = \n")
    with pytest.raises(StudyError, match="cannot read the limits"):
        drawn_sizing.limits(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read the limits"):
        drawn_sizing.limits(tmp_path / "none.toml")
