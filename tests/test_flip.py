import re
import shutil
from pathlib import Path

import pytest

from conftest import command_bench_environment
from nuxio import energy, flip, leakage, sizing, spice

CASES = Path(__file__).resolve().parent / "cases" / "flip"
FIRST = CASES / "LSUP_X1_first.spice"
WEAK = CASES / "LSUP_X1_weak.spice"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+\.\d+)$")
KIT_CELLS = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


@pytest.fixture(scope="session")
def table():
    return spice.corners()


@pytest.fixture(scope="session")
def kit_inverter(tmp_path_factory):
    """The kit's schematic netlist of sg13g2_inv_1, the driver of A."""
    path = spice.pdk_root() / KIT_CELLS
    assert path.is_file(), f"no kit cell netlist at {path}"
    text, _ = leakage.subcircuit(path.read_text(), "sg13g2_inv_1")
    written = tmp_path_factory.mktemp("kit") / "sg13g2_inv_1.spice"
    written.write_text(text + "\n")
    return written


# OUTPUT LEVELS

def test_output_falls_in_the_first_window():
    dut = energy.cell_pins("LSUP_X1")
    assert flip.output_levels("LSUP_X1", dut) == {"first": 0, "second": 1}


def test_cell_without_schematic_fails(tmp_path, table):
    with pytest.raises(energy.EnergyError, match="no schematic"):
        flip.measure("NXLSUP_X1", table["slow"], [FIRST], tmp_path / "run")


# FIGURES FROM THE MEASURES

def values(delay_first, delay_second, out_first=0.0, out_second=3.0):
    return {"delay_first": delay_first, "delay_second": delay_second,
            "out_first": out_first, "out_second": out_second}


LEVELS = {"first": 0, "second": 1}


@pytest.mark.parametrize("fall, rise", [(1.46e-9, 0.79e-9), (0.62e-9, 0.95e-9)])
def test_delay_is_the_greater_of_rise_and_fall(fall, rise):
    found, notes = flip.delays(values(fall, rise), LEVELS, 3.0, 20.0)
    assert found["delay_fall_ns"] == pytest.approx(fall * 1e9)
    assert found["delay_rise_ns"] == pytest.approx(rise * 1e9)
    assert found["delay_ns"] == pytest.approx(max(fall, rise) * 1e9) and notes == []


def test_window_without_a_crossing_gives_its_length():
    found, notes = flip.delays(values(0.86e-9, None, out_second=0.001), LEVELS, 3.6, 20.0)
    assert found["delay_rise_ns"] == 20.0 and found["delay_ns"] == 20.0
    assert found["delay_fall_ns"] == pytest.approx(0.86)
    assert len(notes) == 1 and "did not rise" in notes[0] and "lower bound" in notes[0]


def test_crossing_that_falls_back_gives_the_window_length():
    found, notes = flip.delays(values(0.86e-9, 2.5e-9, out_second=0.2), LEVELS, 3.6, 20.0)
    assert found["delay_rise_ns"] == 20.0 and len(notes) == 1


@pytest.mark.parametrize("share, flipped", [(0.51, True), (0.49, False)])
def test_output_level_at_the_window_end_around_half_swing(share, flipped):
    found, _ = flip.delays(values(0.86e-9, 0.8e-9, out_second=share * 3.0), LEVELS, 3.0, 20.0)
    assert found["delay_rise_ns"] == (pytest.approx(0.8) if flipped else 20.0)


def test_output_that_crosses_before_its_input_fails():
    with pytest.raises(flip.FlipError, match="crossed before its input"):
        flip.delays(values(-0.1e-9, 0.8e-9), LEVELS, 3.0, 20.0)


# NGSPICE OUTPUT

def measure_fake(tmp_path, corner):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt LSUP_X1 A Y VDD12 VDD33 VSS\n.ends\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    return flip.measure("LSUP_X1", corner, [netlist], tmp_path / "run")


def test_recorded_run_is_read(fake_ngspice, tmp_path, table):
    fake_ngspice((CASES / "first_slow.out").read_text())
    found, notes = measure_fake(tmp_path, table["slow"])
    assert found["delay_rise_ns"] == pytest.approx(0.79276, rel=1e-4)
    assert found["delay_fall_ns"] == pytest.approx(1.45976, rel=1e-4)
    assert found["delay_ns"] == found["delay_fall_ns"] and notes == []


def test_recorded_run_without_a_rise_gives_the_lower_bound(fake_ngspice, tmp_path, table):
    fake_ngspice((CASES / "weak_cold.out").read_text())
    found, notes = measure_fake(tmp_path, table["cold"])
    assert found["delay_rise_ns"] == 20.0 and found["delay_ns"] == 20.0
    assert found["delay_fall_ns"] == pytest.approx(0.86184, rel=1e-4) and len(notes) == 1


def test_garbled_ngspice_output_fails(fake_ngspice, tmp_path, table):
    text = (CASES / "first_slow.out").read_text()
    garbled = text.replace("delay_second        =  7.927604e-10", "delay_second        =  7.92#604e-10")
    assert garbled != text
    fake_ngspice(garbled)
    with pytest.raises(spice.SpiceError, match="not a number"):
        measure_fake(tmp_path, table["slow"])


def test_empty_ngspice_output_fails(fake_ngspice, tmp_path, table):
    fake_ngspice("")
    with pytest.raises(spice.SpiceError, match="no value for"):
        measure_fake(tmp_path, table["slow"])


def test_input_that_never_crosses_fails(fake_ngspice, tmp_path, table):
    text = (CASES / "weak_cold.out").read_text().replace("trig(TARG)", "trig(TRIG)")
    fake_ngspice(text)
    with pytest.raises(flip.FlipError, match=r"trig\(TRIG\)"):
        measure_fake(tmp_path, table["cold"])


def test_other_ngspice_error_fails(fake_ngspice, tmp_path, table):
    fake_ngspice((CASES / "first_slow.out").read_text() + "Error: unknown subckt: xdut\n")
    with pytest.raises(flip.FlipError, match="unknown subckt"):
        measure_fake(tmp_path, table["slow"])


def test_missing_model_beside_a_failed_delay_measure_fails(fake_ngspice, tmp_path, table):
    text = (CASES / "weak_cold.out").read_text()
    fake_ngspice(text + "Warning: could not find a valid modelname for xdut.xmn1\n")
    with pytest.raises(spice.SpiceError, match="reported an error"):
        measure_fake(tmp_path, table["cold"])


def test_ngspice_exit_code_fails(fake_ngspice, tmp_path, table):
    fake_ngspice((CASES / "weak_cold.out").read_text(), code=1)
    with pytest.raises(spice.SpiceError, match="exited 1"):
        measure_fake(tmp_path, table["cold"])


def test_missing_netlist_fails(tmp_path, table):
    with pytest.raises(energy.EnergyError, match="no netlist"):
        flip.measure("LSUP_X1", table["slow"], [tmp_path / "LSUP_X1.spice"], tmp_path / "run")


def test_command_with_a_missing_netlist_exits_non_zero(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = flip.main(["LSUP_X1", "--corner", "slow", "--netlist", str(tmp_path / "LSUP_X1.spice"),
                      "--out", str(tmp_path / "run")])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == "" and "no netlist" in captured.err


def test_command_with_an_unknown_corner_exits_non_zero(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flip.main(["LSUP_X1", "--corner", "nokit", "--netlist", str(FIRST)]) == 1
    assert "no corner nokit" in capsys.readouterr().err


def test_command_prints_the_lower_bound_and_says_so(fake_ngspice, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    fake_ngspice((CASES / "weak_cold.out").read_text())
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt LSUP_X1 A Y VDD12 VDD33 VSS\n.ends\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    assert flip.main(["LSUP_X1", "--corner", "cold", "--netlist", str(netlist), "--out", str(tmp_path / "run")]) == 0
    captured = capsys.readouterr()
    assert "delay_rise_ns = 20.0000" in captured.out and "delay_ns = 20.0000" in captured.out
    assert "lower bound" in captured.err


# SECOND SIMULATION

def test_bench_agrees_with_a_hand_written_deck(tmp_path, table, kit_inverter):
    """The bench's rise and fall at slow against a deck that names each output edge.

    The first sizes give a rise and a fall 1.8 times apart at slow, so a swapped edge or a factor of 2
    lies far outside 3%.
    """
    folder = tmp_path / "deck"
    folder.mkdir()
    shutil.copy(FIRST, folder / "LSUP_X1.spice")
    shutil.copy(kit_inverter, folder / "sg13g2_inv_1.spice")
    by_hand = spice.run((CASES / "lsup_x1_slow.sp").read_text(), folder, ["y_rise", "y_fall"])
    found, notes = flip.measure("LSUP_X1", table["slow"], [FIRST, kit_inverter], tmp_path / "bench")
    assert notes == []
    assert by_hand["y_fall"] > 1.5 * by_hand["y_rise"]
    assert found["delay_rise_ns"] == pytest.approx(by_hand["y_rise"] * 1e9, rel=0.03)
    assert found["delay_fall_ns"] == pytest.approx(by_hand["y_fall"] * 1e9, rel=0.03)


def test_pull_down_too_weak_to_flip_gives_the_lower_bound(tmp_path, table, kit_inverter, capsys, monkeypatch):
    """MN1 at 0.4 um never pulls XB down at cold, so Y never rises."""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = flip.main(["LSUP_X1", "--corner", "cold", "--netlist", str(WEAK), str(kit_inverter),
                      "--out", str(tmp_path / "run")])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    found = {match.group(1): float(match.group(2)) for match in map(FIGURE.match, captured.out.splitlines())}
    assert found["delay_rise_ns"] == 20.0 and found["delay_ns"] == 20.0
    assert 0.3 < found["delay_fall_ns"] < 2.0
    assert "did not rise" in captured.err


# COMMAND BENCH UNDER SIGNOFF

@pytest.fixture
def signoff_environment(tmp_path, table, kit_inverter, monkeypatch):
    settings = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "3.0", "SIGNOFF_VDD12": "1.08", "SIGNOFF_TEMP": "125"}
    return command_bench_environment(tmp_path, monkeypatch, table["slow"], settings,
                                     FIRST.read_text() + kit_inverter.read_text())


def test_command_bench_prints_three_figures(signoff_environment, capsys):
    assert flip.main(["LSUP_X1"]) == 0
    printed = capsys.readouterr().out.splitlines()
    found = {}
    for line in printed:
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        found[match.group(1)] = float(match.group(2))
    assert sorted(found) == ["delay_fall_ns", "delay_ns", "delay_rise_ns"]
    assert found["delay_ns"] == max(found["delay_rise_ns"], found["delay_fall_ns"])
    deck = (Path(signoff_environment["SIGNOFF_DIR"]) / "deck.sp").read_text()
    assert f".include {signoff_environment['SIGNOFF_HEADER']}" in deck
    assert f".include {signoff_environment['SIGNOFF_NETLIST']}" in deck


def test_command_bench_without_a_setting_fails(signoff_environment, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert flip.main(["LSUP_X1"]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


# SIZING STUDY: LAYOUT LIMITS

GOOD = sizing.Sizes("reduced", 1.6, 0.4, 0.8, 0.4, 0.5, 0.5, 1, 1.0, 0.96)


@pytest.mark.parametrize("change", [
    {"pulldown_w": 1.9}, {"output_n_w": 1.9}, {"load_w": 0.3}, {"load_w": 0.5}, {"series_w": 0.3},
    {"series_w": 0.5}, {"load_l": 0.4}, {"load_l": 1.2}, {"output_p_w": 0.96},
    {"lv_p_w": 1.1, "lv_fingers": 2}, {"lv_n_w": 0.55},
])
def test_sizes_just_inside_a_layout_limit(change):
    sizing.Sizes(**(GOOD.__dict__ | change)).check()


@pytest.mark.parametrize("change, message", [
    ({"pulldown_w": 1.905}, "pull-down W"), ({"output_n_w": 1.905}, "output NMOS W"),
    ({"load_w": 0.295}, "load PMOS W"), ({"load_w": 0.505}, "load PMOS W"),
    ({"series_w": 0.295}, "series PMOS W"), ({"series_w": 0.505}, "series PMOS W"),
    ({"load_l": 0.395}, "load PMOS L"), ({"load_l": 1.205}, "load PMOS L"),
    ({"output_p_w": 0.965}, "output PMOS W"), ({"lv_p_w": 1.11, "lv_fingers": 2}, "lv PMOS W"),
    ({"lv_n_w": 0.555}, "lv NMOS W"), ({"lv_fingers": 3}, "3 fingers"),
    ({"core": "plain"}, "no series PMOS"),
])
def test_sizes_just_past_a_layout_limit_fail(change, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.Sizes(**(GOOD.__dict__ | change)).check()


def test_every_point_of_the_grid_fits():
    points = sizing.grid()
    assert len(points) == len(set(points))
    assert {point.core for point in points} == {"reduced", "plain"}


# SIZING STUDY: SCHEMATIC AND NETLIST

def test_plain_core_drops_the_series_devices():
    plain = sizing.Sizes("plain", 1.6, 0.4, 0.8, 0, 0.5, 0.5, 1).check()
    text = sizing.cdl_text(plain)
    assert "MP2" not in text and "MP4" not in text
    assert "MP1 XB X VDD33 VDD33 sg13_hv_pmos m=1 w=0.4u l=0.8u ng=1" in text
    reduced = sizing.cdl_text(GOOD)
    assert "MP1 PB X VDD33" in reduced and "MP2 XB A PB VDD33 sg13_hv_pmos m=1 w=0.4u l=0.4u ng=1" in reduced


def test_schematic_keeps_the_committed_header():
    committed = sizing.SCHEMATIC.read_text().splitlines()
    written = sizing.cdl_text(GOOD).splitlines()
    assert written[:6] == committed[:6]


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no schematic"):
        sizing.header_lines(tmp_path / "LSUP_X1.cdl")


def test_device_lines_become_kit_subcircuit_calls():
    text = sizing.spice_text(sizing.cdl_text(GOOD))
    assert "XMN1 XB A VSS VSS sg13_hv_nmos m=1 w=1.6u l=0.45u ng=1" in text
    assert not re.search(r"^M", text, re.MULTILINE)


def test_device_of_another_kit_fails():
    with pytest.raises(sizing.SizingError, match="not an sg13_hv or sg13_lv MOS"):
        sizing.spice_text("MN1 XB A VSS VSS nfet_g5v0d10v5 w=1u l=0.5u\n")


@pytest.mark.parametrize("pulldown, line", [
    ("MN1", "XMN1 XB A VSS VSS sg13_hv_nmos m=1 w=0.8u l=0.45u ng=1"),
    ("MN2", "XMN2 X AN VSS VSS sg13_hv_nmos m=1 w=0.8u l=0.45u ng=1"),
])
def test_half_width_pull_down_in_a_schematic_netlist(pulldown, line):
    text = sizing.spice_text(sizing.cdl_text(GOOD))
    faulty = sizing.half_width(text, pulldown)
    assert line in faulty
    assert len([a for a, b in zip(text.splitlines(), faulty.splitlines()) if a != b]) == 1


def test_half_width_pull_down_in_a_numbered_netlist():
    text = (CASES / "LSUP_X1_numbered.spice").read_text()
    faulty = sizing.half_width(text, "MN2")
    assert "X3 VSS a_17_40# X VSS sg13_hv_nmos ad=0.2p pd=2.2u as=0.2p ps=2.2u w=0.95u l=0.45u" in faulty
    assert len([a for a, b in zip(text.splitlines(), faulty.splitlines()) if a != b]) == 1


def test_netlist_without_the_lv_inverter_fails():
    text = (CASES / "LSUP_X1_numbered.spice").read_text().replace("sg13_lv_nmos", "sg13_hv_nmos")
    with pytest.raises(sizing.SizingError, match="no single lv inverter"):
        sizing.half_width(text, "MN2")


# SIZING STUDY: LIMITS AND CHOICE

def test_limits_come_from_the_specification():
    bounds = sizing.limits()
    assert bounds["delay_ns"] == {"typ": 0.5, "slow": 1.2, "cold": 1.2, "skew": 1.2}
    assert (bounds["vdd33_fj"], bounds["vdd33_goal_fj"], bounds["vdd12_fj"]) == (200, 120, 15)


def test_limits_without_a_delay_row_fail():
    with pytest.raises(sizing.SizingError, match="lsup_x1_delay_typ"):
        sizing.limits(CASES / "limits_no_typ_row.toml")


BOUNDS = {"delay_ns": {"typ": 0.5, "slow": 1.2, "cold": 1.2, "skew": 1.2},
          "vdd33_fj": 200, "vdd33_goal_fj": 120, "vdd12_fj": 15}


def point(vdd33=140.0, vdd12=6.0, driver=8.0, typ=0.35, slow=0.8, fault=3.0):
    """Figures of one candidate, every half-width fault taking the given time at every corner."""
    flips = {corner: {"delay_rise_ns": delay, "delay_fall_ns": delay, "delay_ns": delay}
             for corner, delay in (("typ", typ), ("slow", slow), ("cold", slow), ("skew", slow))}
    half = {pulldown: {corner: {"delay_rise_ns": fault, "delay_fall_ns": 0.5, "delay_ns": fault}
                       for corner in sizing.FAULT_CORNERS} for pulldown in sizing.PULLDOWNS}
    return {"errors": [], "flip": flips, "half": half,
            "energy": {"vdd33_fj": vdd33, "vdd12_fj": vdd12, "driver_fj": driver}}


@pytest.mark.parametrize("first, second", [(130.0, 150.0), (150.0, 130.0)])
def test_least_vdd33_energy_is_chosen(first, second):
    results = {"R001": point(vdd33=first), "R002": point(vdd33=second)}
    assert sizing.choose(results, BOUNDS) == ("R001" if first < second else "R002", 0.25)


def test_vdd12_with_the_driver_within_its_limit_goes_first():
    results = {"R001": point(vdd33=130.0, driver=9.5), "R002": point(vdd33=150.0, driver=8.0)}
    assert sizing.choose(results, BOUNDS) == ("R002", 0.25)


@pytest.mark.parametrize("typ, margin", [(0.375, 0.25), (0.376, 0.2), (0.5, 0.0)])
def test_margin_falls_in_steps_until_a_point_keeps_it(typ, margin):
    assert sizing.choose({"R001": point(typ=typ)}, BOUNDS) == ("R001", margin)


def test_point_past_a_delay_limit_is_never_chosen():
    assert sizing.choose({"R001": point(typ=0.501)}, BOUNDS) == (None, None)


@pytest.mark.parametrize("fault, chosen", [(1.21, "R001"), (1.2, None)])
def test_fault_is_caught_only_past_the_limit(fault, chosen):
    assert sizing.choose({"R001": point(fault=fault)}, BOUNDS)[0] == chosen


def test_fault_caught_at_one_corner_is_enough():
    figures = point(fault=1.0)
    for pulldown in sizing.PULLDOWNS:
        figures["half"][pulldown]["skew"]["delay_ns"] = 20.0
    assert sizing.caught_at(figures, "MN1", BOUNDS) == ["skew"]
    assert sizing.choose({"R001": figures}, BOUNDS)[0] == "R001"


def test_failed_fault_run_is_no_catch():
    figures = point(fault=1.0)
    figures["half"]["MN2"]["cold"] = None
    assert sizing.caught_at(figures, "MN2", BOUNDS) == []


@pytest.mark.parametrize("change, chosen", [
    ({"vdd33": 200.0}, "R001"), ({"vdd33": 200.1}, None), ({"vdd12": 15.0}, "R001"), ({"vdd12": 15.1}, None),
])
def test_energy_limits(change, chosen):
    assert sizing.choose({"R001": point(**change)}, BOUNDS)[0] == chosen


def test_point_with_a_failed_run_is_never_chosen():
    figures = point()
    figures["errors"] = ["flip cold: ngspice exited 1"]
    assert sizing.choose({"R001": figures}, BOUNDS) == (None, None)
