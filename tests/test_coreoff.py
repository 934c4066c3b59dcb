import re
import shutil
from pathlib import Path

import pytest

import schematics
from conftest import command_bench_environment, printed
from nuxio import coreoff, energy, spice

CASES = Path(__file__).resolve().parent / "cases" / "coreoff"
CELLS = CASES / "cells.cdl"
# Recorded by the core-off bench at typ on the ISOLO_X1 schematic
SWEEP = CASES / "isolo_typ_sweep.txt"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
NAMES = ["held_error_ratio", "held_error_v", "held_at_a_v", "static_na", "static_at_a_v"]


@pytest.fixture(scope="session")
def table():
    return spice.corners()


@pytest.fixture
def isolo(table):
    return coreoff.setup("ISOLO_X1", table["typ"], coreoff.sweep_tops())


def fake_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ISOLO_X1 A ISO Y VDD33 VSS\n.ends\n")
    return netlist


# CELL WITH THE CORE OFF

def test_inputs_sweep_to_the_greatest_supply_of_any_corner():
    assert coreoff.sweep_tops() == {"VDD33": 3.6, "VDD12": 1.32}


def test_isolo_holds_y_low_with_iso_at_vdd33(isolo):
    assert (isolo.enable, isolo.enable_v, isolo.held, isolo.swept) == ("ISO", 3.3, {"Y": 0.0}, {"A": 3.6})


def test_enable_asserted_low_holds_the_output_at_vdd33(table):
    found = coreoff.setup("NXHOLD2", table["slow"], coreoff.sweep_tops(), CELLS)
    assert (found.enable, found.enable_v, found.held) == ("ISO_N", 0.0, {"Y": 3.0})
    assert found.swept == {"A": 3.6, "B": 1.32}


@pytest.mark.parametrize("cell, message", [
    ("NXINV", "names no PINENABLE"),
    ("NXTWOEN", "PINENABLE names ISO, ISO_N, where the bench takes one"),
    ("NXCOREEN", "EN is asserted high in the VDD12 domain"),
    ("NXCOREOUT", "Y is held high in the VDD12 domain"),
    ("NXMISSING", "no .SUBCKT NXMISSING"),
])
def test_cell_that_cannot_hold_with_the_core_off_fails(table, cell, message):
    with pytest.raises(coreoff.CoreOffError, match=message):
        coreoff.setup(cell, table["typ"], coreoff.sweep_tops(), CELLS)


def test_cell_without_schematic_fails(table):
    with pytest.raises(coreoff.CoreOffError, match="no schematic"):
        coreoff.setup("NXISOLO_X1", table["typ"], coreoff.sweep_tops())


# DECK

def test_deck_has_no_core_supply_and_sweeps_through_mid_rail(isolo, table, tmp_path):
    text = coreoff.deck(isolo, table["typ"], [], fake_netlist(tmp_path).read_text())
    assert "vvdd33 dut_vdd33 0 3.3" in text and "vvdd12" not in text
    assert "venable enable 0 3.3" in text and "xdut in_a enable out_y dut_vdd33 0 ISOLO_X1" in text
    assert "dc vin_a 0 3.6 0.01" in text and "alter" not in text
    assert "wrdata sweep_0.txt v(in_a) v(out_y) i(vvdd33)" in text


def test_deck_of_two_swept_inputs_holds_a_grid(table):
    plan = coreoff.setup("NXHOLD2", table["typ"], coreoff.sweep_tops(), CELLS)
    text = coreoff.deck(plan, table["typ"], [], schematics.netlist_text("NXHOLD2", CELLS))
    assert "vvdd12 dut_vdd12 0 0" in text and "venable enable 0 0" in text
    assert text.count("dc vin_a 0 3.6 0.01") == coreoff.COARSE_STEPS + 1
    assert "alter vin_b dc = 0.66\ndc vin_a" in text and "alter vin_b dc = 1.32\ndc vin_a" in text


def test_netlist_with_other_ports_fails(isolo, table):
    with pytest.raises(coreoff.CoreOffError, match="has ports A Y VDD33 VSS"):
        coreoff.deck(isolo, table["typ"], [], ".subckt ISOLO_X1 A Y VDD33 VSS\n.ends\n")


# WORST POINTS

def point(a, y, drawn_na):
    return coreoff.Point({"A": a}, {"Y": y}, drawn_na * 1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_distance_from_the_held_rail_in_both_orders(order):
    points = [point(0.0, 3.1, 1.0), point(1.8, 2.9, 1.0), point(3.6, 3.25, 1.0)][::order]
    found = coreoff.worst(points, {"Y": 3.3}, 3.3)
    assert found["held_error_v"] == pytest.approx(0.4) and found["held_at_a_v"] == 1.8
    assert found["held_error_ratio"] == pytest.approx(0.4 / 3.3)


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_current_drawn_in_both_orders(order):
    points = [point(0.0, 0.0, 40.0), point(1.8, 0.0, 101.0), point(3.6, 0.0, -150.0)][::order]
    found = coreoff.worst(points, {"Y": 0.0}, 3.3)
    assert found["static_na"] == pytest.approx(101.0) and found["static_at_a_v"] == 1.8


def test_no_point_fails():
    with pytest.raises(coreoff.CoreOffError, match="no point"):
        coreoff.worst([], {"Y": 0.0}, 3.3)


# RECORDED RUN

def measure_fake(tmp_path, table):
    return coreoff.measure("ISOLO_X1", table["typ"], [fake_netlist(tmp_path)], tmp_path / "run")


def test_recorded_sweep_is_read(fake_ngspice, tmp_path, table):
    """A source's branch current flows into its positive node, so the cell draws -i(vvdd33)."""
    fake_ngspice((CASES / "isolo_typ.out").read_text(), files={"sweep_0.txt": SWEEP})
    found = measure_fake(tmp_path, table)
    assert found["static_na"] == pytest.approx(3.97825136e-4) and found["static_at_a_v"] == 3.6
    assert found["held_error_v"] == pytest.approx(2.80069451e-10) and found["held_at_a_v"] == pytest.approx(2.29)


def test_recorded_sweep_passes_through_mid_rail(isolo, tmp_path):
    shutil.copy(SWEEP, tmp_path / "sweep_0.txt")
    points = coreoff.read_points(isolo, tmp_path, 1)
    assert len(points) == coreoff.FINE_STEPS + 1
    assert any(item.inputs["A"] == 1.8 for item in points)


def test_missing_sweep_fails(fake_ngspice, tmp_path, table):
    fake_ngspice((CASES / "isolo_typ.out").read_text())
    with pytest.raises(spice.SpiceError, match="wrote no sweep_0.txt"):
        measure_fake(tmp_path, table)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:1] + rows[2:], "the sweep runs from 0.01"),
    (lambda rows: rows[:200] + rows[201:], "the sweep steps from 1.98 to 2 V"),
    (lambda rows: rows[:1], "holds no row"),
    (lambda rows: [rows[0].replace("i(vvdd33)", "i(vdd12)")] + rows[1:], "not v-sweep v\\(in_a\\)"),
    (lambda rows: rows[:5] + [rows[5].replace("e-13", "e-1#")] + rows[6:], "not a row of numbers"),
    (lambda rows: rows[:5] + [rows[5].rsplit(None, 1)[0]] + rows[6:], "line 6 is not a row of 4 finite numbers"),
    (lambda rows: rows[:5] + [rows[5].rsplit(None, 1)[0] + " nan"] + rows[6:], "not a row of 4 finite numbers"),
], ids=["first row", "middle row", "header alone", "header", "number", "short row", "nan"])
def test_garbled_sweep_fails(fake_ngspice, tmp_path, table, change, message):
    rows = SWEEP.read_text().splitlines()
    (tmp_path / "garbled.txt").write_text("\n".join(change(rows)) + "\n")
    fake_ngspice("", files={"sweep_0.txt": tmp_path / "garbled.txt"})
    with pytest.raises(spice.SpiceError, match=message):
        measure_fake(tmp_path, table)


def test_ngspice_error_fails(fake_ngspice, tmp_path, table):
    fake_ngspice("Error: unknown subckt: xdut\n", files={"sweep_0.txt": SWEEP})
    with pytest.raises(spice.SpiceError, match="reported an error"):
        measure_fake(tmp_path, table)


def test_missing_netlist_fails(tmp_path, table):
    with pytest.raises(energy.EnergyError, match="no netlist"):
        coreoff.measure("ISOLO_X1", table["typ"], [tmp_path / "ISOLO_X1.spice"], tmp_path / "run")


# COMMAND

@pytest.mark.parametrize("cell, message", [("INV_X1", "names no PINENABLE"), ("NXISOLO_X1", "no schematic")])
def test_command_for_a_cell_it_cannot_judge_exits_non_zero(tmp_path, capsys, monkeypatch, cell, message):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = coreoff.main([cell, "--netlist", str(fake_netlist(tmp_path)), "--out", str(tmp_path / "run")])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == "" and message in captured.err


def test_command_with_garbled_ngspice_output_prints_no_figure(fake_ngspice, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    (tmp_path / "garbled.txt").write_text(SWEEP.read_text().replace("3.60000000e+00", "3.6000#000e+00"))
    fake_ngspice("", files={"sweep_0.txt": tmp_path / "garbled.txt"})
    code = coreoff.main(["ISOLO_X1", "--netlist", str(fake_netlist(tmp_path)), "--out", str(tmp_path / "run")])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == "" and "not a row of numbers" in captured.err


@pytest.fixture
def signoff_environment(tmp_path, table, monkeypatch):
    settings = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_VDD12": "1.2", "SIGNOFF_TEMP": "25"}
    return command_bench_environment(tmp_path, monkeypatch, table["typ"], settings,
                                     fake_netlist(tmp_path).read_text())


def test_command_bench_prints_every_figure(signoff_environment, fake_ngspice, capsys):
    fake_ngspice((CASES / "isolo_typ.out").read_text(), files={"sweep_0.txt": SWEEP})
    assert coreoff.main(["ISOLO_X1"]) == 0
    assert list(printed(capsys.readouterr().out, FIGURE)) == NAMES
    deck = (Path(signoff_environment["SIGNOFF_DIR"]) / "deck.sp").read_text()
    assert f".include {signoff_environment['SIGNOFF_HEADER']}" in deck
    assert f".include {signoff_environment['SIGNOFF_NETLIST']}" in deck


def test_command_bench_without_a_setting_fails(signoff_environment, monkeypatch, capsys):
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    assert coreoff.main(["ISOLO_X1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SPICE_USERINIT_DIR" in captured.err


# SIMULATIONS

def test_grid_of_two_inputs_holds_the_output_high(tmp_path, table):
    """The made-up NXHOLD2 pulls Y to VDD33 through a PMOS whose gate is ISO_N at 0 V, at every point."""
    netlist = tmp_path / "NXHOLD2.spice"
    netlist.write_text(schematics.netlist_text("NXHOLD2", CELLS))
    found = coreoff.measure("NXHOLD2", table["typ"], [netlist], tmp_path / "run", schematic=CELLS)
    assert found["held_error_ratio"] < 1e-3
    assert 0 < found["static_na"] < 1
    assert set(found) == {"held_error_ratio", "held_error_v", "held_at_a_v", "held_at_b_v",
                          "static_na", "static_at_a_v", "static_at_b_v"}


def test_isolo_agrees_with_operating_points(tmp_path, table):
    """The held level and the static current at typ against .op at the bench's worst inputs.

    The held level reads 0.3 nV, a leakage floor, so the comparison shows that the bench reads the right
    column with the right rail and sign rather than that Y is near its rail. The current at A = 0 is half
    of that at A = 3.6 V, so a pick of the wrong end lies outside 5 %.
    """
    folder = tmp_path / "deck"
    folder.mkdir()
    netlist = schematics.write(folder, ["ISOLO_X1"])
    found = coreoff.measure("ISOLO_X1", table["typ"], netlist, tmp_path / "bench")
    deck = (CASES / "isolo_x1_op_typ.sp").read_text()
    deck = deck.replace("{held_a}", f"{found['held_at_a_v']:g}").replace("{static_a}", f"{found['static_at_a_v']:g}")
    by_hand = spice.run(deck, folder, ["held_y", "static_na", "low_na", "high_na"])
    assert found["held_error_v"] == pytest.approx(abs(by_hand["held_y"]), rel=0.05)
    assert found["static_na"] == pytest.approx(by_hand["static_na"], rel=0.05)
    assert found["static_na"] >= max(by_hand["low_na"], by_hand["high_na"]) * 0.95


def test_isolo_with_enable_and_data_swapped_fails_both_rows(tmp_path, table):
    """ISO and A exchanged inside the cell: ISO at VDD33 then reads as data, so Y rises while A is low."""
    swapped = {"A": "ISO", "ISO": "A"}
    lines = schematics.netlist_text("ISOLO_X1").splitlines()
    body = [" ".join(word if index not in range(1, 5) else swapped.get(word, word)
                     for index, word in enumerate(line.split())) for line in lines[1:]]
    netlist = tmp_path / "ISOLO_X1.spice"
    netlist.write_text("\n".join(lines[:1] + body) + "\n")
    found = coreoff.measure("ISOLO_X1", table["typ"], [netlist], tmp_path / "run")
    assert found["held_error_ratio"] > 0.9 and found["held_at_a_v"] == 0
    assert found["static_na"] > 1000
