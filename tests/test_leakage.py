from pathlib import Path

import pytest

from inverter_views import inverter_views
from nuxio import cdl, characterize, leakage, spice
from nuxio.characterize import CharacterizeError

CASES = Path(__file__).resolve().parent / "cases" / "leakage"
FAST = spice.corners()["fast"]


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


# WORST STATE

# VDD33 alone would pick A=0, but the sum over both supplies picks A=1.
@pytest.mark.parametrize("order", [1, -1])
def test_worst_state_sums_the_supplies_in_both_orders(order):
    states = [({"A": 0}, {"VDD33": 5.0, "VDD12": 1.0}), ({"A": 1}, {"VDD33": 3.0, "VDD12": 4.0})][::order]
    assert leakage.worst_state(states) == ({"A": 1}, {"VDD33": 3.0, "VDD12": 4.0})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_state_of_one_supply_in_both_orders(order):
    states = [({"A": 0}, {"VDD33": 0.2101}), ({"A": 1}, {"VDD33": 0.2352})][::order]
    assert leakage.worst_state(states)[0] == {"A": 1}


def test_worst_state_of_nothing_fails():
    with pytest.raises(CharacterizeError, match="no leakage state"):
        leakage.worst_state([])


# NETLISTS

def test_subcircuit_from_a_netlist_of_several():
    text, ports = leakage.subcircuit((CASES / "library.spice").read_text(), "TAP")
    assert ports == ["VDD33", "VSS"]
    assert text.splitlines() == [".subckt TAP VDD33 VSS", ".ends TAP"]
    text, ports = leakage.subcircuit((CASES / "library.spice").read_text(), "INV_X1")
    assert ports == ["A", "Y", "VDD33", "VSS"] and "X1 Y A VDD33 VDD33" in text and "TAP" not in text


def test_subcircuit_missing_from_the_netlist_fails():
    with pytest.raises(CharacterizeError, match="no .subckt FILL1"):
        leakage.subcircuit((CASES / "library.spice").read_text(), "FILL1")


def test_netlist_with_other_ports_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="are not the schematic's"):
        leakage.measure(["INV_X1"], FAST, (CASES / "ports_differ.spice").read_text(), tmp_path)


# COMMAND UNDER SIGNOFF

@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(spice.model_lines(FAST) + "\n")
    userinit = tmp_path / "userinit"
    userinit.mkdir()
    (userinit / ".spiceinit").write_text((spice.pdk_root() / spice.KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    values = {"SPICE_USERINIT_DIR": str(userinit), "SIGNOFF_CORNER": "fast", "SIGNOFF_PROCESS": "ff", "SIGNOFF_VDD": "3.6", "SIGNOFF_VDD12": "1.32",
              "SIGNOFF_TEMP": "125", "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(CASES / "library.spice"), "SIGNOFF_DIR": str(tmp_path / "run")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def test_command_under_signoff(signoff_environment, capsys):
    assert leakage.main(["INV_X1", "TAP"]) == 0
    out = capsys.readouterr().out
    assert out.count("cell_na = ") == 2
    figures = printed(out)
    assert 0.01 < figures["inv_x1_na"] < 200
    assert figures["tap_na"] == 0
    assert (Path(signoff_environment["SIGNOFF_DIR"]) / "leakage" / "INV_X1" / "deck.sp").is_file()


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_VDD12", "SIGNOFF_TEMP",
                                  "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SPICE_USERINIT_DIR"])
def test_command_without_a_signoff_variable_fails(signoff_environment, monkeypatch, capsys, name):
    monkeypatch.delenv(name)
    assert leakage.main(["INV_X1"]) == 1
    captured = capsys.readouterr()
    assert name in captured.err and "cell_na" not in captured.out


def test_command_with_a_garbled_voltage_fails(signoff_environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    assert leakage.main(["INV_X1"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_command_with_a_missing_netlist_file_fails(signoff_environment, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert leakage.main(["INV_X1"]) == 1
    assert "cell_na" not in capsys.readouterr().out


# COMMAND WITH A CORNER

def test_command_with_an_unknown_corner_fails(tmp_path, capsys):
    assert leakage.main(["INV_X1", "--corner", "nocorner", "--out", str(tmp_path)]) == 1
    assert "cell_na" not in capsys.readouterr().out


def test_command_reads_the_netlist_option(tmp_path, capsys):
    code = leakage.main(["INV_X1", "--corner", "fast", "--netlist", str(CASES / "shunted.spice"), "--out", str(tmp_path)])
    assert code == 0
    assert printed(capsys.readouterr().out)["inv_x1_na"] == pytest.approx(360, rel=0.05)


# SECOND SIMULATION

def test_inverter_states_agree_with_lone_off_devices(tmp_path_factory, tmp_path, monkeypatch):
    views = inverter_views(tmp_path_factory)
    seen = []
    chosen = leakage.worst_state
    monkeypatch.setattr(leakage, "worst_state", lambda currents: seen.append(currents) or chosen(currents))
    found = leakage.measure(["INV_X1"], FAST, (views["extracted"] / "INV_X1.spice").read_text(), tmp_path / "bench")
    (states,) = seen
    bench = {state["A"]: currents["VDD33"] for state, currents in states}
    assert found["INV_X1"][1]["VDD33"] == max(bench.values())

    deck = (CASES / "lone_off.sp").read_text().format(models=spice.model_lines(FAST), vdd=f"{FAST.vdd33:g}")
    lone = spice.run(deck, tmp_path / "lone", ["nmos_na", "pmos_na"])

    # Each state within 25 % of its lone off device, tight enough to catch a factor of 2
    assert bench[0] == pytest.approx(lone["nmos_na"], rel=0.25), (bench, lone)
    assert bench[1] == pytest.approx(lone["pmos_na"], rel=0.25), (bench, lone)
