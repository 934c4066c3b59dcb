import re
import shutil
from pathlib import Path

import pytest

import schematics
from conftest import command_bench_environment, printed
from nuxio import energy, receiver, spice

CASES = Path(__file__).resolve().parent / "cases" / "receiver"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+\.\d+)$")
# Recorded by the threshold bench at typ on the LSDN_X1 schematic, with 10 mV steps
SWEEPS = {"sweep_33.txt": CASES / "typ_sweep_33.txt", "sweep_12.txt": CASES / "typ_sweep_12.txt"}
MODE33, MODE12 = receiver.MODES


@pytest.fixture(scope="session")
def table():
    return spice.corners()


@pytest.fixture(scope="session")
def schematic(tmp_path_factory):
    """Schematic netlists of LSDN_X1 and both drivers, INV_X1 and sg13g2_inv_1."""
    return schematics.write(tmp_path_factory.mktemp("schematic"), ["LSDN_X1", "INV_X1", "sg13g2_inv_1"])


@pytest.fixture
def coarse(monkeypatch):
    monkeypatch.setattr(receiver, "STEP_V", 0.01)


def fake_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt LSDN_X1 A SEL33 Y VDD12 VDD33 VSS\n.ends\n.subckt INV_X1 A Y VDD33 VSS\n.ends\n"
                       ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    return netlist


# PINS AND DECKS

def test_modes_hold_sel33_and_take_a_in_their_domain():
    dut = receiver.receiver_pins("LSDN_X1")
    assert receiver.mode_pins(dut, MODE33).inputs["A"] == "VDD33"
    assert receiver.mode_pins(dut, MODE33).side_levels() == {"SEL33": 1}
    assert receiver.mode_pins(dut, MODE12).inputs["A"] == "VDD12"
    assert receiver.mode_pins(dut, MODE12).side_levels() == {"SEL33": 0}


def test_cell_without_sel33_fails():
    with pytest.raises(receiver.ReceiverError, match="no input SEL33; no VDD12 pin; output Y in the VDD33 domain"):
        receiver.receiver_pins("INV_X1")


def test_cell_without_schematic_fails():
    with pytest.raises(energy.EnergyError, match="no schematic"):
        receiver.receiver_pins("NXLSDN_X1")


def test_threshold_deck_sweeps_a_to_each_modes_supply(table, tmp_path):
    text = receiver.threshold_deck(receiver.receiver_pins("LSDN_X1"), table["cold"], [],
                                   fake_netlist(tmp_path).read_text())
    assert "vvdd33 vdd33 0 3.6" in text and "vvdd12 vdd12 0 1.08" in text
    assert "vsel_33 sel_33 0 3.6" in text and "vsel_12 sel_12 0 0" in text
    assert "xdut_33 a_33 sel_33 y_33 vdd12 vdd33 0 LSDN_X1" in text
    assert "dc va_33 0 3.6 0.001" in text and "dc va_12 0 1.08 0.001" in text


def test_timing_decks_drive_a_from_each_modes_driver(fake_ngspice, table, tmp_path):
    fake_ngspice((CASES / "mode12_typ.out").read_text())
    receiver.delays("LSDN_X1", table["slow"], [fake_netlist(tmp_path)], tmp_path / "run")
    high = (tmp_path / "run" / "mode33" / "deck.sp").read_text()
    low = (tmp_path / "run" / "mode12" / "deck.sp").read_text()
    assert "xdriver ramp dut_in driver_supply 0 INV_X1" in high and "vdriver driver_supply 0 3" in high
    assert "vside_sel33 side_sel33 0 3" in high and "trig v(dut_in) val=1.5 " in high
    assert "xdriver dut_in ramp driver_supply 0 sg13g2_inv_1" in low and "vdriver driver_supply 0 1.08" in low
    assert "vside_sel33 side_sel33 0 0" in low and "trig v(dut_in) val=0.54 " in low
    for deck in (high, low):
        assert "cload dut_out 0 10f" in deck and "targ v(dut_out) val=0.54 " in deck


# THRESHOLD FROM A SWEEP

def ramp(start, end, vdd12=1.2):
    """A sweep whose Y goes from START to END of VDD12, crossing half way at A = 0.6 V."""
    return [(0.0, start * vdd12), (0.5, 0.4), (0.7, 0.8), (1.2, end * vdd12)]


def test_crossing_is_interpolated():
    assert receiver.threshold(ramp(0.0, 1.0), 1.2, MODE12) == pytest.approx(0.6)


@pytest.mark.parametrize("start, end", [(0.09, 1.0), (0.0, 0.91)])
def test_ends_just_within_the_settled_share(start, end):
    assert receiver.threshold(ramp(start, end), 1.2, MODE12) == pytest.approx(0.6)


@pytest.mark.parametrize("start, end", [(0.11, 1.0), (0.0, 0.89)])
def test_ends_just_past_the_settled_share_fail(start, end):
    with pytest.raises(receiver.ReceiverError, match="1.2 V mode: .* does not follow A"):
        receiver.threshold(ramp(start, end), 1.2, MODE12)


def test_output_that_crosses_three_times_fails():
    points = [(0.0, 0.0), (0.4, 1.0), (0.5, 0.2), (0.6, 1.1), (1.2, 1.2)]
    with pytest.raises(receiver.ReceiverError, match="crosses VDD12/2 3 times"):
        receiver.threshold(points, 1.2, MODE33)


def test_recorded_sweeps_are_read(fake_ngspice, coarse, table, tmp_path):
    fake_ngspice((CASES / "typ_threshold.out").read_text(), files=SWEEPS)
    found = receiver.thresholds("LSDN_X1", table["typ"], [fake_netlist(tmp_path)], tmp_path / "run")
    assert found["threshold33_v"] == pytest.approx(1.36663, abs=1e-4)
    assert found["threshold33_ratio"] == pytest.approx(1.36663 / 3.3, abs=1e-4)
    assert found["threshold12_v"] == pytest.approx(0.62500, abs=1e-4)
    assert found["threshold12_ratio"] == pytest.approx(0.62500 / 1.2, abs=1e-4)


@pytest.mark.parametrize("mode", receiver.MODES, ids=["33", "12"])
def test_output_of_the_wrong_sense_fails_naming_the_mode(fake_ngspice, coarse, table, tmp_path, mode):
    rows = SWEEPS[receiver.sweep_file(mode)].read_text().splitlines()
    inverted = [rows[0]] + [" ".join(words[:2] + [f"{1.2 - float(words[2]):.8e}"])
                            for words in map(str.split, rows[1:])]
    (tmp_path / "inverted.txt").write_text("\n".join(inverted) + "\n")
    fake_ngspice("", files=SWEEPS | {receiver.sweep_file(mode): tmp_path / "inverted.txt"})
    with pytest.raises(receiver.ReceiverError, match=f"^{re.escape(mode.title)}: .* does not follow A"):
        receiver.thresholds("LSDN_X1", table["typ"], [fake_netlist(tmp_path)], tmp_path / "run")


def test_missing_sweep_file_fails(fake_ngspice, coarse, table, tmp_path):
    fake_ngspice((CASES / "typ_threshold.out").read_text(), files={"sweep_33.txt": SWEEPS["sweep_33.txt"]})
    with pytest.raises(spice.SpiceError, match="wrote no sweep_12.txt"):
        receiver.thresholds("LSDN_X1", table["typ"], [fake_netlist(tmp_path)], tmp_path / "run")


def test_garbled_sweep_fails(fake_ngspice, coarse, table, tmp_path):
    text = SWEEPS["sweep_12.txt"].read_text()
    garbled = text.replace("6.00000000e-01  6.00000000e-01", "6.00000000e-01  6.000#0000e-01")
    assert garbled != text
    (tmp_path / "garbled.txt").write_text(garbled)
    fake_ngspice("", files=SWEEPS | {"sweep_12.txt": tmp_path / "garbled.txt"})
    with pytest.raises(spice.SpiceError, match="not a row of numbers"):
        receiver.thresholds("LSDN_X1", table["typ"], [fake_netlist(tmp_path)], tmp_path / "run")


@pytest.mark.parametrize("cut", ["end", "middle"])
def test_sweep_with_rows_missing_fails(fake_ngspice, coarse, table, tmp_path, cut):
    rows = SWEEPS["sweep_33.txt"].read_text().splitlines()
    short = rows[:-1] if cut == "end" else rows[:100] + rows[102:]
    (tmp_path / "short.txt").write_text("\n".join(short) + "\n")
    fake_ngspice("", files=SWEEPS | {"sweep_33.txt": tmp_path / "short.txt"})
    with pytest.raises(spice.SpiceError, match="3.3 V mode, .*the sweep (runs|steps) from"):
        receiver.thresholds("LSDN_X1", table["typ"], [fake_netlist(tmp_path)], tmp_path / "run")


def test_stale_sweep_is_not_read(fake_ngspice, coarse, table, tmp_path):
    (tmp_path / "run").mkdir()
    shutil.copy(SWEEPS["sweep_12.txt"], tmp_path / "run" / "sweep_12.txt")
    fake_ngspice("", files={"sweep_33.txt": SWEEPS["sweep_33.txt"]})
    with pytest.raises(spice.SpiceError, match="wrote no sweep_12.txt"):
        receiver.thresholds("LSDN_X1", table["typ"], [fake_netlist(tmp_path)], tmp_path / "run")


# DELAYS FROM THE MEASURES

def swapped(text):
    """The recorded run with the delays of its two windows exchanged."""
    first = re.search(r"^delay_first .*$", text, re.MULTILINE).group(0)
    second = re.search(r"^delay_second .*$", text, re.MULTILINE).group(0)
    return (text.replace(first, "@").replace(second, first.replace("delay_first ", "delay_second"))
            .replace("@", second.replace("delay_second", "delay_first ")))


def mode12(table, tmp_path):
    return receiver.mode_delays("LSDN_X1", MODE12, table["typ"], [fake_netlist(tmp_path)],
                                fake_netlist(tmp_path).read_text(), tmp_path / "run")


# Y falls in the first window: the recorded fall (0.2979 ns) is the greater, and swapped the rise is.
@pytest.mark.parametrize("order", ["recorded", "swapped"])
def test_delay_is_the_greater_of_rise_and_fall(fake_ngspice, table, tmp_path, order):
    text = (CASES / "mode12_typ.out").read_text()
    fake_ngspice(text if order == "recorded" else swapped(text))
    found, notes = mode12(table, tmp_path)
    fall, rise = (0.2979092, 0.2723906) if order == "recorded" else (0.2723906, 0.2979092)
    assert found == pytest.approx({"delay12_rise_ns": rise, "delay12_fall_ns": fall, "delay12_ns": 0.2979092})
    assert notes == []


def test_window_without_a_rise_gives_its_length(fake_ngspice, table, tmp_path):
    text = (CASES / "mode12_typ.out").read_text()
    failed = text.replace("out_second          =  1.200000e+00", "out_second          =  1.000000e-03")
    failed = re.sub(r"^delay_second .*$", " meas tran delay_second trig v(dut_in) val=0.6 td=5.25n cross=1 targ "
                    "v(dut_out) val=0.6 td=5.25n cross=1 failed!\nError: measure  delay_second  trig(TARG) : "
                    "out of interval", failed, flags=re.MULTILINE)
    fake_ngspice(failed)
    found, notes = mode12(table, tmp_path)
    assert found["delay12_rise_ns"] == receiver.WINDOW_NS and found["delay12_ns"] == receiver.WINDOW_NS
    assert found["delay12_fall_ns"] == pytest.approx(0.2979092)
    assert notes == [f"1.2 V mode: output did not rise past 50% within the {receiver.WINDOW_NS:g} ns window; "
                     f"{receiver.WINDOW_NS:g} ns is printed as a lower bound"]


def test_garbled_delay_fails(fake_ngspice, table, tmp_path):
    text = (CASES / "mode12_typ.out").read_text()
    garbled = text.replace("delay_first         =  2.979092e-10", "delay_first         =  2.97#092e-10")
    assert garbled != text
    fake_ngspice(garbled)
    with pytest.raises(spice.SpiceError, match="not a number"):
        mode12(table, tmp_path)


def test_empty_ngspice_output_fails(fake_ngspice, table, tmp_path):
    fake_ngspice("")
    with pytest.raises(spice.SpiceError, match="no value for"):
        mode12(table, tmp_path)


def test_missing_netlist_fails(table, tmp_path):
    with pytest.raises(energy.EnergyError, match="no netlist"):
        receiver.delays("LSDN_X1", table["slow"], [tmp_path / "LSDN_X1.spice"], tmp_path / "run")


# COMMANDS

@pytest.mark.parametrize("figure", ["threshold", "timing"])
def test_command_with_a_missing_netlist_exits_non_zero(tmp_path, capsys, monkeypatch, figure):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = receiver.main([figure, "LSDN_X1", "--corner", "slow", "--netlist", str(tmp_path / "LSDN_X1.spice")])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == "" and "no netlist" in captured.err


def test_command_with_a_missing_cell_exits_non_zero(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = receiver.main(["threshold", "NXLSDN_X1", "--netlist", str(fake_netlist(tmp_path)),
                          "--out", str(tmp_path / "run")])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == "" and "no schematic" in captured.err


def test_command_with_garbled_ngspice_output_prints_no_figure(fake_ngspice, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    fake_ngspice((CASES / "mode12_typ.out").read_text().replace("out_second          =  1.2", "out_second = 1.#"))
    code = receiver.main(["timing", "LSDN_X1", "--netlist", str(fake_netlist(tmp_path)),
                          "--out", str(tmp_path / "run")])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == "" and "not a number" in captured.err


def test_command_prints_the_lower_bound_and_says_so(fake_ngspice, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    text = (CASES / "mode33_typ.out").read_text()
    fake_ngspice(text.replace("out_second          =  1.200000e+00", "out_second          =  2.000000e-01"))
    code = receiver.main(["timing", "LSDN_X1", "--netlist", str(fake_netlist(tmp_path)),
                          "--out", str(tmp_path / "run")])
    captured = capsys.readouterr()
    assert code == 0
    found = printed(captured.out, FIGURE)
    assert list(found) == ["delay33_rise_ns", "delay33_fall_ns", "delay33_ns",
                           "delay12_rise_ns", "delay12_fall_ns", "delay12_ns"]
    assert found["delay33_ns"] == found["delay12_ns"] == receiver.WINDOW_NS
    assert "3.3 V mode: output did not rise" in captured.err and "1.2 V mode: output did not rise" in captured.err


@pytest.fixture
def signoff_environment(tmp_path, table, monkeypatch):
    settings = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_VDD12": "1.2", "SIGNOFF_TEMP": "25"}
    return command_bench_environment(tmp_path, monkeypatch, table["typ"], settings,
                                     fake_netlist(tmp_path).read_text())


def test_command_bench_prints_four_figures(signoff_environment, fake_ngspice, coarse, capsys):
    fake_ngspice((CASES / "typ_threshold.out").read_text(), files=SWEEPS)
    assert receiver.main(["threshold", "LSDN_X1"]) == 0
    found = printed(capsys.readouterr().out, FIGURE)
    assert list(found) == ["threshold33_v", "threshold33_ratio", "threshold12_v", "threshold12_ratio"]
    deck = (Path(signoff_environment["SIGNOFF_DIR"]) / "deck.sp").read_text()
    assert f".include {signoff_environment['SIGNOFF_HEADER']}" in deck
    assert f".include {signoff_environment['SIGNOFF_NETLIST']}" in deck


def test_command_bench_without_a_setting_fails(signoff_environment, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD12")
    assert receiver.main(["threshold", "LSDN_X1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_VDD12" in captured.err


# SECOND SIMULATIONS

def test_thresholds_agree_with_slow_ramps(tmp_path, table, schematic):
    """Both thresholds at typ against a 1 ms ramp of A in each mode.

    They agreed within 0.1 % on the first schematic, and the two modes' thresholds lie twice apart, so a
    factor of 2 or the modes swapped lies far outside 1 %.
    """
    folder = tmp_path / "deck"
    folder.mkdir()
    shutil.copy(schematic[0], folder / "LSDN_X1.spice")
    by_hand = spice.run((CASES / "lsdn_x1_ramp_typ.sp").read_text(), folder, ["threshold_hi", "threshold_lo"])
    found = receiver.thresholds("LSDN_X1", table["typ"], schematic[:1], tmp_path / "bench")
    assert found["threshold33_v"] == pytest.approx(by_hand["threshold_hi"], rel=0.01)
    assert found["threshold12_v"] == pytest.approx(by_hand["threshold_lo"], rel=0.01)


def test_mode12_delays_agree_with_the_driver_written_out(tmp_path, table, schematic):
    """The 1.2 V-mode rise and fall at typ against a deck that holds sg13g2_inv_1's devices and names each edge.

    They agreed to the printed digit on the first schematic, where rise and fall lie 9 % apart, so a
    swapped edge lies outside 2 %.
    """
    folder = tmp_path / "deck"
    folder.mkdir()
    shutil.copy(schematic[0], folder / "LSDN_X1.spice")
    by_hand = spice.run((CASES / "lsdn_x1_mode12_typ.sp").read_text(), folder, ["y_rise", "y_fall"])
    paths, text = energy.read_netlists(schematic)
    found, notes = receiver.mode_delays("LSDN_X1", MODE12, table["typ"], paths, text, tmp_path / "bench")
    assert notes == []
    assert found["delay12_rise_ns"] == pytest.approx(by_hand["y_rise"] * 1e9, rel=0.02)
    assert found["delay12_fall_ns"] == pytest.approx(by_hand["y_fall"] * 1e9, rel=0.02)
