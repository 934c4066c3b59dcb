import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import command_bench_environment, printed
from nuxio import blocktiming, energy, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "blocktiming"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+\.\d+)$")
NAMES = ["worst_slack_ns", "setup_slack_ns", "hold_slack_ns", "setup_path_ns", "spice_path_ns"]
AGREEMENT = 0.05     # ngspice against STA on the worst setup path
FLIP = {"^": "v", "v": "^"}
SUBCIRCUITS = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt LSUP_X1 A Y VDD12 VDD33 VSS
.ends
.subckt INV_X1 A Y VDD33 VSS
.ends
.subckt ISOLO_X1 A ISO Y VDD33 VSS
.ends
"""


def captured(name):
    return (CASES / f"{name}.out").read_text()


def judged(text):
    return blocktiming.judge(blocktiming.parse(text))


def replace_once(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the captured output exactly once"
    return text.replace(old, new)


@pytest.fixture(scope="session")
def table():
    return spice.corners()


@pytest.fixture(scope="session")
def typical():
    return blocktiming.parse(captured("typ"))


# CAPTURED STA OUTPUTS

def test_setup_worse_than_hold():
    found = judged(captured("typ"))
    assert (found["worst_slack_ns"], found["setup_slack_ns"], found["hold_slack_ns"]) == (3.0039, 3.0039, 6.2887)
    assert found["setup_path_ns"] == pytest.approx(0.9961)


def test_hold_worse_than_setup():
    found = judged(captured("hold_worse"))
    assert (found["worst_slack_ns"], found["setup_slack_ns"], found["hold_slack_ns"]) == (0.0887, 3.0039, 0.0887)


def test_negative_setup_slack_just_past_zero():
    report = blocktiming.parse(captured("setup_negative"))
    assert report.setup.slack_ns == -0.001
    assert blocktiming.judge(report)["worst_slack_ns"] == -0.001


def test_worst_setup_path_is_read_with_its_edges(typical):
    path = typical.setup
    assert (path.start, path.end, path.input_delay_ns, path.arrival_ns) == ("TXD[2]", "TXN[2]", 3.0, 3.9961)
    assert [step.edge for step in path.steps] == ["v", "v", "v", "v", "^", "^", "^", "^"]
    assert path.describe() == "TXD[2] v -> tx_up2 (LSUP_X1) -> tx_inv2 (INV_X1) -> tx_iso2 (ISOLO_X1) -> TXN[2] ^"
    chain = blocktiming.stages(path, typical)
    assert [(stage.cell, stage.pin, stage.edge, stage.net) for stage in chain] == [
        ("LSUP_X1", "A", "v", "tx_h[2]"), ("INV_X1", "A", "^", "tx_hn[2]"), ("ISOLO_X1", "A", "^", "TXN[2]")]


def test_worst_hold_path_is_read(typical):
    assert typical.hold.describe() == "PAD_IN[7] ^ -> rx_dn7 (LSDN_X1) -> RXD[7] ^"
    assert typical.hold.slack_ns == 6.2887


def test_supply_ports_without_pins_are_left_out(typical):
    assert blocktiming.idle_supplies(typical) == ["VDD33", "VDD12", "VSS"]
    assert typical.unannotated == ["VDD12", "VDD33", "VSS"]


def test_unannotated_net_fails():
    with pytest.raises(blocktiming.BlockTimingError, match=r"no parasitics on tx_hn\[5\] \(driven by tx_inv5/Y\)$"):
        judged(captured("unannotated"))


def test_unconstrained_endpoint_fails():
    with pytest.raises(blocktiming.BlockTimingError,
                       match=r"check_setup lists RXD\[3\] under output ports missing set_output_delay; "
                             r"check_setup lists RXD\[3\] under unconstrained endpoints$"):
        judged(captured("unconstrained"))


def test_supply_port_that_joins_a_pin_is_judged_as_a_net():
    text = replace_once(captured("typ"), "== connections ==\n", "== connections ==\npin VSS tx_iso0/ISO input ISOLO_X1 1\n")
    with pytest.raises(blocktiming.BlockTimingError, match=r"no parasitics on VSS; check_setup lists VSS under"):
        judged(text)


def test_pins_held_by_their_cell_are_the_only_untimed_ones(typical):
    held, others = blocktiming.untimed_pins(typical)
    assert held == [f"rx_dn{lane}/SEL33" for lane in range(8)] and others == []


def test_pin_without_a_timing_arc_fails():
    text = replace_once(captured("typ"), "pin ISO tx_iso7/ISO input ISOLO_X1 1\n", "pin ISO tx_iso7/ISO input ISOLO_X1 0\n")
    with pytest.raises(blocktiming.BlockTimingError, match="no timing arc leaves tx_iso7/ISO, so the paths through"):
        judged(text)


@pytest.mark.parametrize("old, new, message", [
    ("worst slack max 3.0039", "worst slack max 3.00#9", r"worst max slack: '3.00#9' is not a number"),
    ("worst slack min 6.2887", "worst slack min nan", r"worst min slack: 'nan' is not a finite number"),
    ("3.9961   data arrival time\n\n", "3.99x1   data arrival time\n\n", "setup path: an unexpected line"),
    ("port TXN[0] output 9.9999998245167e-15", "port TXN[0] output 1e-1x", "load of port TXN"),
    ("tx_iso7/ISO input ISOLO_X1 1\n", "tx_iso7/ISO input ISOLO_X1 one\n", "connections: an unexpected line"),
], ids=["slack", "nan", "arrival", "port load", "arc count"])
def test_garbled_number_fails(old, new, message):
    with pytest.raises(blocktiming.BlockTimingError, match=message):
        judged(replace_once(captured("typ"), old, new))


def without_section(text, name):
    lines = text.splitlines(keepends=True)
    start = lines.index(f"== {name} ==\n")
    end = next(index for index in range(start + 1, len(lines)) if lines[index].startswith("== "))
    return "".join(lines[:start] + lines[end:])


@pytest.mark.parametrize("change, message", [
    (lambda text: without_section(text, "hold"), "has no hold section"),
    (lambda text: text[:text.index("== end ==")], "has no end section"),
    (lambda text: "", "has no read, annotation, check_setup, connections, setup, hold, slack, end section"),
    (lambda text: text + "== slack ==\n", "holds the section slack twice"),
    (lambda text: replace_once(text, "worst slack min 6.2887\n", ""), "report_worst_slack gave no min slack"),
    (lambda text: replace_once(text, "Found 0 partially unannotated drivers.\n", ""), "did not give both counts"),
], ids=["hold", "end", "empty", "twice", "min slack", "partly annotated count"])
def test_missing_section_fails(change, message):
    with pytest.raises(blocktiming.BlockTimingError, match=message):
        judged(change(captured("typ")))


def in_section(text, name, old, new):
    """TEXT with OLD replaced by NEW once, within the section NAME."""
    start = text.index(f"== {name} ==\n")
    end = text.index("\n== ", start + 1) + 1
    part = text[start:end]
    assert part.count(old) == 1, f"{old!r} is not in the {name} section exactly once"
    return text[:start] + part.replace(old, new) + text[end:]


@pytest.mark.parametrize("section, old, new, message", [
    ("read", "== read ==\n", "== read ==\nWarning: library has no cell X.\n",
     "STA said in the read section: Warning: library has no cell X."),
    ("annotation", "Found 3 unannotated drivers.\n VDD12\n", "Found 3 unannotated drivers.\n",
     "followed by fewer than 3 names"),
    ("check_setup", "== check_setup ==\n", "== check_setup ==\nWarning: There is a combinational loop.\n",
     "check_setup: an unexpected line 'Warning: There is a combinational loop.'"),
    ("connections", "== connections ==\n", "== connections ==\npin tx_h[0]\n",
     r"connections: an unexpected line 'pin tx_h\[0\]'"),
    ("setup", "v input external delay\n", "v input external delay\n   0.0100    3.0100   clock uncertainty\n",
     "setup path: an unexpected line '0.0100    3.0100   clock uncertainty'"),
], ids=["read", "count", "check_setup", "connection", "path"])
def test_unexplained_line_fails(section, old, new, message):
    with pytest.raises(blocktiming.BlockTimingError, match=message):
        judged(in_section(captured("typ"), section, old, new))


def test_no_path_fails():
    text = captured("typ")
    start, end = text.index("== setup ==\n") + len("== setup ==\n"), text.index("== hold ==")
    with pytest.raises(blocktiming.BlockTimingError, match="setup path: STA found no path"):
        judged(text[:start] + "No paths found.\n\n" + text[end:])


def test_path_other_than_the_worst_fails():
    text = replace_once(captured("typ"), "worst slack max 3.0039", "worst slack max 2.9000")
    with pytest.raises(blocktiming.BlockTimingError, match="setup path has slack 3.0039 ns, the worst setup slack is 2.9"):
        judged(text)


# INPUTS

def test_corner_without_liberty_fails(table):
    with pytest.raises(blocktiming.BlockTimingError,
                       match=r"no Liberty of corner cold at .*nuxio_cold.lib, so the block is not timed there "
                             r"\(views/lib holds nuxio_slow.lib, nuxio_typ.lib\)"):
        blocktiming.liberty_files(table["cold"])


def test_missing_kit_liberty_fails(table, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(blocktiming.BlockTimingError, match="no standard-cell Liberty of the kit at"):
        blocktiming.liberty_files(table["typ"])


def test_both_liberty_files_of_each_corner(table):
    for name in ("typ", "slow"):
        ours, kit = blocktiming.liberty_files(table[name])
        assert ours.name == f"nuxio_{name}.lib" and kit.name == blocktiming.KIT_CORNERS[name]


def test_liberty_of_another_corner_fails():
    with pytest.raises(blocktiming.BlockTimingError,
                       match="nom_voltage 3.3 where the corner has 3, nom_temperature 25 where the corner has 125, "
                             "VDD12 1.2 where the corner has 1.08"):
        blocktiming.check_conditions(blocktiming.LIBERTY / "nuxio_typ.lib", 3.0, 125, {"VDD12": 1.08})


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n  nom_voltage : 3.3x;\n  nom_temperature : 25;\n}\n", "nom_voltage: '3.3x' is not a number"),
    ("library (x) {\n  nom_voltage : 3.3;\n}\n", "has no nom_temperature"),
    ("library (x) {\n  nom_voltage : 3.3;\n  nom_temperature : 25;\n}\n", "has no voltage_map of VDD12"),
])
def test_garbled_liberty_fails(tmp_path, text, message):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(blocktiming.BlockTimingError, match=message):
        blocktiming.check_conditions(path, 3.3, 25, {"VDD12": 1.2})


def test_missing_netlist_fails(table, tmp_path):
    with pytest.raises(blocktiming.BlockTimingError, match="no routed netlist at .*central.v; make block writes it"):
        blocktiming.measure(table["typ"], tmp_path, tmp_path / "run")


def test_missing_spef_fails(table, tmp_path):
    (tmp_path / "central.v").write_text("module central;\nendmodule\n")
    with pytest.raises(blocktiming.BlockTimingError, match="no SPEF at .*central.spef; make block writes it"):
        blocktiming.measure(table["typ"], tmp_path, tmp_path / "run")


def test_missing_sdc_fails(table, tmp_path):
    liberty = blocktiming.liberty_files(table["typ"])
    for name in ("central.v", "central.spef"):
        (tmp_path / name).write_text("")
    with pytest.raises(blocktiming.BlockTimingError, match="no none.sdc at"):
        blocktiming.script(liberty, tmp_path / "central.v", tmp_path / "central.spef", tmp_path / "none.sdc")


@pytest.fixture
def fake_sta(tmp_path, monkeypatch):
    """An sta on PATH that runs the given shell lines."""
    def install(body):
        program = tmp_path / "bin" / "sta"
        program.parent.mkdir(exist_ok=True)
        program.write_text(f"#!/bin/sh\n{body}\n")
        program.chmod(0o755)
        monkeypatch.setenv("PATH", f"{program.parent}:/usr/bin:/bin")
    return install


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(blocktiming.BlockTimingError, match=r"sta \(OpenSTA\) is not on PATH"):
        blocktiming.run_sta("", tmp_path / "run")


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: cannot read file central.spef.'\nexit 1", "sta exited 1 .*: Error: cannot read file central.spef."),
    ("echo 'Error: sta.tcl, 3 invalid command name \"x\"'", 'sta exited 0 .*: Error: sta.tcl, 3 invalid command'),
    ("exit 139", "sta exited 139 .*: nothing"),
], ids=["error", "error with exit 0", "crash"])
def test_sta_error_fails(fake_sta, tmp_path, body, message):
    fake_sta(body)
    with pytest.raises(blocktiming.BlockTimingError, match=message):
        blocktiming.run_sta("", tmp_path / "run")


def test_sta_time_out_fails(fake_sta, tmp_path, monkeypatch):
    fake_sta("sleep 5")
    monkeypatch.setattr(blocktiming, "STA_LIMIT_S", 0.5)
    with pytest.raises(blocktiming.BlockTimingError, match="sta ran past 0.5 s"):
        blocktiming.run_sta("", tmp_path / "run")


def test_command_at_a_corner_without_liberty_exits_non_zero(table, tmp_path, monkeypatch, capsys):
    settings = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "3.6", "SIGNOFF_VDD12": "1.08", "SIGNOFF_TEMP": "-40"}
    command_bench_environment(tmp_path, monkeypatch, table["cold"], settings, SUBCIRCUITS)
    assert blocktiming.main([]) == 1
    captured_streams = capsys.readouterr()
    assert captured_streams.out == "" and "no Liberty of corner cold" in captured_streams.err


# SPEF

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 {unit}
*NAME_MAP
*1 TXD[2]
*2 tx_h\\[2\\]
*D_NET *1 {first}
*CONN
*END
*D_NET *2 0.5
*END
"""


@pytest.mark.parametrize("unit, scale", [("PF", 1.0), ("FF", 1e-3)])
def test_spef_totals_in_pf(tmp_path, unit, scale):
    path = tmp_path / "case.spef"
    path.write_text(SPEF.format(unit=unit, first="2.0"))
    assert blocktiming.spef_capacitance(path) == {"TXD[2]": 2.0 * scale, "tx_h[2]": 0.5 * scale}


@pytest.mark.parametrize("text, message", [
    (SPEF.format(unit="PF", first="2.O"), r"'2.O' is not a number"),
    (SPEF.format(unit="PF", first="2.0").replace("*C_UNIT 1 PF\n", ""), "has no \\*C_UNIT"),
    (SPEF.format(unit="PF", first="2.0 1.0"), "an unexpected line '\\*D_NET \\*1 2.0 1.0'"),
    ("*C_UNIT 1 PF\n", "holds no \\*D_NET"),
], ids=["number", "unit", "line", "empty"])
def test_garbled_spef_fails(tmp_path, text, message):
    path = tmp_path / "case.spef"
    path.write_text(text)
    with pytest.raises(blocktiming.BlockTimingError, match=message):
        blocktiming.spef_capacitance(path)


def test_missing_spef_file_fails(tmp_path):
    with pytest.raises(blocktiming.BlockTimingError, match="no SPEF at"):
        blocktiming.spef_capacitance(tmp_path / "none.spef")


# PATH DECK

CAPACITANCE = {"TXD[2]": 0.002, "tx_h[2]": 0.003, "tx_hn[2]": 0.004, "TXN[2]": 0.005}


def test_deck_of_the_worst_setup_path(typical, table):
    text, expected = blocktiming.path_deck(typical.setup, typical, CAPACITANCE, table["typ"], [], SUBCIRCUITS)
    lines = text.splitlines()
    assert "vramp ramp 0 pwl(0 0 0.5n 0 0.51n 1.2)" in lines
    for line in ["xdriver n0 ramp vdd12 0 sg13g2_inv_1", "xstage1 n0 n1 vdd12 vdd33 0 LSUP_X1",
                 "xstage2 n1 n2 vdd33 0 INV_X1", "vside3_iso side3_iso 0 0", "xstage3 n2 side3_iso n3 vdd33 0 ISOLO_X1",
                 "cn0 n0 0 0.002p", "cn1 n1 0 0.003p", "cn2 n2 0 0.004p", "cn3 n3 0 0.015p",
                 "meas tran t_ramp when v(ramp)=0.6 rise=1", "meas tran t_n0 when v(n0)=0.6 fall=1",
                 "meas tran t_n1 when v(n1)=1.65 fall=1", "meas tran t_n2 when v(n2)=1.65 rise=1",
                 "meas tran t_n3 when v(n3)=1.65 rise=1"]:
        assert line in lines
    assert expected == ["t_ramp", "t_n0", "t_n1", "t_n2", "t_n3"]
    assert not any(line.startswith("xload") for line in lines)


def test_rising_start_port_ramps_the_driver_down(typical, table):
    path = dataclasses.replace(typical.setup, steps=[dataclasses.replace(step, edge=FLIP[step.edge])
                                                     for step in typical.setup.steps])
    text, _ = blocktiming.path_deck(path, typical, CAPACITANCE, table["slow"], [], SUBCIRCUITS)
    assert "vramp ramp 0 pwl(0 1.08 0.5n 1.08 0.51n 0)" in text
    assert "meas tran t_ramp when v(ramp)=0.54 fall=1" in text and "t_n3 when v(n3)=1.5 fall=1" in text


def test_other_load_on_a_path_net_is_instantiated(typical, table):
    report = dataclasses.replace(typical, pins=typical.pins | {
        "tx_h[2]": typical.pins["tx_h[2]"] + [("tx_iso9/ISO", "input", "ISOLO_X1", 1)]})
    text, _ = blocktiming.path_deck(report.setup, report, CAPACITANCE, table["typ"], [], SUBCIRCUITS)
    assert "vload1_a load1_a 0 3.3" in text and "xload1 load1_a n1 load1_out vdd33 0 ISOLO_X1" in text
    assert blocktiming.path_cells(report.setup, report) == ["sg13g2_inv_1", "LSUP_X1", "INV_X1", "ISOLO_X1"]


def test_path_net_missing_from_the_spef_fails(typical, table):
    capacitance = {net: value for net, value in CAPACITANCE.items() if net != "tx_hn[2]"}
    with pytest.raises(blocktiming.BlockTimingError, match=r"the SPEF holds no net tx_hn\[2\]"):
        blocktiming.path_deck(typical.setup, typical, capacitance, table["typ"], [], SUBCIRCUITS)


def test_held_input_on_the_path_fails():
    with pytest.raises(blocktiming.BlockTimingError, match="LSDN_X1: input SEL33 never reaches its output"):
        blocktiming.side_levels("LSDN_X1", "SEL33")


def test_path_with_an_instance_cut_short_fails(typical):
    steps = [step for step in typical.setup.steps if step.pin != "tx_inv2/A"]
    with pytest.raises(blocktiming.BlockTimingError, match="lists an instance without its input pin"):
        blocktiming.stages(dataclasses.replace(typical.setup, steps=steps), typical)


# ROUTED BLOCK

@pytest.fixture(scope="session")
def routed():
    """The routed block and the extracted cells that the bench reads, made by the Makefile where they are out of date."""
    targets = ["build/block/central.odb", "extract", "build/extracted/sg13g2_inv_1.spice"]
    done = subprocess.run(["make", *targets, f"PYTHON={sys.executable}", "JOBS=2"], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    return blocktiming.BLOCK


@pytest.fixture(scope="session")
def typ_run(routed, table, tmp_path_factory):
    return blocktiming.measure(table["typ"], routed, tmp_path_factory.mktemp("blocktiming_typ"))


def test_command_at_typ_prints_every_figure(routed, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert blocktiming.main(["--corner", "typ", "--out", str(tmp_path)]) == 0
    streams = capsys.readouterr()
    found = printed(streams.out, FIGURE)
    assert list(found) == NAMES
    assert found["worst_slack_ns"] == min(found["setup_slack_ns"], found["hold_slack_ns"])
    assert "worst setup path TXD[" in streams.err and "supply ports VDD33, VDD12, VSS" in streams.err


def test_ngspice_agrees_with_sta_on_the_worst_setup_path(typ_run):
    """The same path, edge and loads in ngspice: the driver's input at 50 % to the end port at 50 %."""
    found, _ = typ_run
    assert found["spice_path_ns"] == pytest.approx(found["setup_path_ns"], rel=AGREEMENT)


def test_opposite_edge_lies_outside_the_bound(typ_run, table, tmp_path):
    """The path run on the other edge (TXD rising) is about a third faster, so the bound tells the edges apart."""
    found, report = typ_run
    path = dataclasses.replace(report.setup, steps=[dataclasses.replace(step, edge=FLIP[step.edge])
                                                    for step in report.setup.steps])
    netlists = [energy.EXTRACTED / f"{cell}.spice" for cell in blocktiming.path_cells(path, report)]
    capacitance = blocktiming.spef_capacitance(blocktiming.BLOCK / "central.spef")
    delay, _ = blocktiming.simulate_path(path, report, capacitance, table["typ"], netlists, tmp_path)
    assert abs(delay / found["setup_path_ns"] - 1) > 2 * AGREEMENT


def test_one_net_on_the_wrong_edge_fails(typ_run, table, tmp_path):
    _, report = typ_run
    steps = [dataclasses.replace(step, edge=FLIP[step.edge]) if step.pin.startswith("tx_inv") else step
             for step in report.setup.steps]
    path = dataclasses.replace(report.setup, steps=steps)
    netlists = [energy.EXTRACTED / f"{cell}.spice" for cell in blocktiming.path_cells(path, report)]
    capacitance = blocktiming.spef_capacitance(blocktiming.BLOCK / "central.spef")
    with pytest.raises(blocktiming.BlockTimingError, match=r"no crossing of 50 % on STA's edge.* on tx_hn\["):
        blocktiming.simulate_path(path, report, capacitance, table["typ"], netlists, tmp_path)


@pytest.mark.parametrize("line, message", [
    ("set_load 0.01 [get_ports NOPORT]", "STA said in the read section: Warning"),
    ("set_flow_budget 1", 'sta exited 1 .*invalid command name "set_flow_budget"'),
], ids=["warning", "error"])
def test_sdc_that_sta_questions_fails(routed, table, tmp_path, line, message):
    sdc = tmp_path / "block.sdc"
    sdc.write_text(blocktiming.SDC.read_text() + line + "\n")
    text = blocktiming.script(blocktiming.liberty_files(table["typ"]), routed / "central.v",
                              routed / "central.spef", sdc)
    with pytest.raises(blocktiming.BlockTimingError, match=message):
        blocktiming.parse(blocktiming.run_sta(text, tmp_path / "run"))
