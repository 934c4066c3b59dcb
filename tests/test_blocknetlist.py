import subprocess
import sys
from pathlib import Path

import pytest

from nuxio import blocknetlist
from nuxio.blocknetlist import Port

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "blocknetlist"
UNREADABLE = CASES / "unreadable"
SOURCE = CASES / "source.v"
ROUTED = CASES / "routed.v"
BLOCK = ROOT / "block" / "central.v"
BUILT = ROOT / "build" / "block" / "central.v"


def run(capsys, source, routed):
    code = blocknetlist.main([str(source), str(routed)])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err


# MATCHES

def test_routed_case_matches_the_block(capsys):
    assert run(capsys, BLOCK, ROUTED) == (0, ["block netlist: 37 instances, 90 connections match"], "")


def test_routed_case_matches_its_source_case(capsys):
    assert run(capsys, SOURCE, ROUTED) == (0, ["block netlist: 37 instances, 90 connections match"], "")


def test_escaped_identifiers_match_plain_ones(capsys):
    assert run(capsys, SOURCE, CASES / "escaped.v") == (0, ["block netlist: 37 instances, 90 connections match"], "")


def test_open_pin_matches_a_pin_left_out(capsys):
    result = run(capsys, CASES / "open_source.v", CASES / "pin_missing.v")
    assert result == (0, ["block netlist: 37 instances, 89 connections match"], "")


def test_reader_takes_the_legal_forms():
    netlist = blocknetlist.read(CASES / "forms.v")
    assert netlist.module == "forms"
    assert netlist.ports == {"A": Port("input"), "B": Port("input"), "Y[0]": Port("output"),
                             "Z": Port("output", (0, 1))}
    pins = {name: (instance.cell, instance.pins) for name, instance in netlist.instances.items()}
    assert pins == {
        "u1": ("INV_X1", {"A": ("A", None), "Y": ("n1", None)}),
        "u2/inv": ("INV_X1", {"A": ("n1", None), "Y": ("n2/x", None)}),
        "u3": ("ISOLO_X1", {"A": ("n2/x", None), "ISO": ("B", None), "Y": ("Z", 1)}),
        "u4": ("INV_X1", {"A": ("B", None), "Y": ("Y[0]", None)}),
        "u5": ("INV_X1", {"A": ("B", None), "Y": None}),
        "u6": ("INV_X1", {"A": ("A", None), "Y": ("Z", 0)}),
        "u7": ("TAP", {}),
    }


# DIFFERENCES

RENAMED = [f"connection changed: {pin} sel33_lo -> sel33_lo_1"
           for pin in ["sel_inv0b.Y", "rx_dn0.SEL33", "rx_dn1.SEL33", "rx_dn2.SEL33", "rx_dn3.SEL33"]]


@pytest.mark.parametrize("source, routed, expected", [
    ("source", "dropped", ["instance missing: tx_inv3 (INV_X1)"]),
    ("source", "inserted", ["connection changed: tx_up0.A TXD[0] -> net2", "instance extra: input1 (INV_X1)",
                            "instance extra: input2 (INV_X1)"]),
    ("source", "moved", ["connection changed: tx_iso5.A tx_hn[5] -> tx_hn[6]"]),
    ("source", "cell", ["cell changed: tx_inv3 INV_X1 -> LSUP_X1"]),
    ("source", "filler_named", ["cell changed: tx_inv3 INV_X1 -> FILL2", "pin missing: tx_inv3.A (tx_h[3])",
                                "pin missing: tx_inv3.Y (tx_hn[3])"]),
    ("source", "pin_missing", ["pin missing: tx_iso2.ISO (ISO)"]),
    ("source", "pin_extra", ["pin extra: tx_inv1.VDD33 (VDD33)"]),
    ("source", "open_pin", ["connection changed: tx_inv1.Y tx_hn[1] -> (open)"]),
    ("open_source", "routed", ["connection changed: tx_iso2.ISO (open) -> ISO"]),
    ("source", "renamed", RENAMED),
    ("source", "escaped_bit", ["connection changed: tx_up0.Y tx_h[0] -> \\tx_h[0]",
                               "connection changed: tx_inv0.A tx_h[0] -> \\tx_h[0]"]),
    ("source", "direction", ["port direction changed: RXD output -> inout"]),
    ("source", "extra_port", ["port extra: OE (input)"]),
    ("source", "extra_supply", ["port extra: VDD (inout)"]),
    ("source", "supply_input", ["supply port not a scalar inout: VDD12 (input)"]),
    ("source", "port_missing", ["port missing: SEL33 (input)"]),
    ("source", "port_range", ["port range changed: TXD [7:0] -> [8:0]"]),
    ("source", "module_name", ["module name changed: central -> central_routed"]),
    ("tap_source", "routed", ["tap or filler in source: tap0 (TAP)"]),
])
def test_difference_is_reported(capsys, source, routed, expected):
    code, lines, err = run(capsys, CASES / f"{source}.v", CASES / f"{routed}.v")
    assert (code, err) == (1, "")
    assert lines == expected + [f"block netlist: {len(expected)} differences"]


def test_routed_netlist_without_instances_misses_them_all(capsys):
    code, lines, err = run(capsys, UNREADABLE / "lanes.v", UNREADABLE / "no_instances.v")
    assert (code, err) == (1, "")
    assert lines == [f"instance missing: {name}" for name in [
        "tx_inv0 (INV_X1)", "tx_inv1 (INV_X1)", "tx_iso0 (ISOLO_X1)", "tx_iso1 (ISOLO_X1)", "tx_up0 (LSUP_X1)",
        "tx_up1 (LSUP_X1)"]] + ["block netlist: 6 differences"]


# UNREADABLE INPUTS

@pytest.mark.parametrize("case, line, message", [
    ("garbled", 15, "expected ',' between the connections of tx_inv1, found ';'"),
    ("conflict", 14, "unexpected '<'"),
    ("truncated", 19, "file ends inside instance tx_iso1"),
    ("positional", 14, "positional connection in instance tx_inv1"),
    ("assign", 19, "assign is not allowed in a structural netlist"),
    ("undeclared", 15, "net tx_mid on pin Y of tx_inv1 is not declared"),
    ("second_module", 27, "a second module"),
    ("no_module", 2, "no module"),
    ("empty", 1, "no module"),
    ("out_of_range", 24, "TXD[2] on pin A of tx_up1 is outside TXD [1:0]"),
    ("reversed_out_of_range", 24, "TXD[2] on pin A of tx_up1 is outside TXD [0:1]"),
    ("whole_bus", 24, "pin A of tx_up1 takes the whole bus TXD"),
    ("scalar_bit", 20, "ISO[0] on pin ISO of tx_iso1 indexes a scalar net"),
    ("undirected_port", 2, "port OE has no direction"),
    ("unlisted_port", 6, "OE is declared input but is not a port of lanes"),
    ("open_comment", 9, "comment is not closed"),
    ("parameter", 24, "unexpected '#'"),
    ("constant", 20, "expected a net on pin ISO, found '1'"),
    ("pin_twice", 15, "pin A of tx_inv1 is connected twice"),
    ("instance_twice", 14, "instance tx_inv0 is declared twice"),
    ("trailing_comma", 15, "connection list of tx_inv1 ends in a comma"),
    ("nested_module", 9, "module inside module lanes"),
    ("wire_range", 9, "wire TXN does not match its port's range"),
    ("net_and_instance", 14, "tx_h names both a net and an instance"),
    ("port_twice", 6, "port ISO is declared twice"),
    ("wire_twice", 11, "wire tx_h is declared twice"),
    ("header_twice", 2, "module lanes lists a port twice"),
    ("after_endmodule", 27, "unexpected 'INV_X1' after endmodule"),
    ("no_keyword", 2, "expected module, found 'lanes'"),
])
@pytest.mark.parametrize("side", ["source", "routed"])
def test_unreadable_netlist_fails(capsys, case, line, message, side):
    path = UNREADABLE / f"{case}.v"
    arguments = (path, UNREADABLE / "lanes.v") if side == "source" else (UNREADABLE / "lanes.v", path)
    assert run(capsys, *arguments) == (2, [], f"block netlist: {path} line {line}: {message}\n")


@pytest.mark.parametrize("side", ["source", "routed"])
def test_missing_file_fails(capsys, tmp_path, side):
    path = tmp_path / "central.v"
    arguments = (path, ROUTED) if side == "source" else (SOURCE, path)
    assert run(capsys, *arguments) == (2, [], f"block netlist: cannot read {path}: No such file or directory\n")


def test_binary_file_fails(capsys, tmp_path):
    path = tmp_path / "central.v"
    path.write_bytes(b"module central \xff\xfe;\n")
    assert run(capsys, SOURCE, path) == (2, [], f"block netlist: {path} is not text\n")


def test_source_without_instances_fails(capsys):
    path = UNREADABLE / "no_instances.v"
    assert run(capsys, path, UNREADABLE / "lanes.v") == (2, [], f"block netlist: {path} has no instance to compare\n")


# COMMAND

@pytest.mark.parametrize("routed, code, last", [
    ("routed", 0, "block netlist: 37 instances, 90 connections match"),
    ("dropped", 1, "block netlist: 1 differences"),
])
def test_command_exit_code(routed, code, last):
    result = subprocess.run([sys.executable, "-m", "nuxio.blocknetlist", str(SOURCE), str(CASES / f"{routed}.v")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == code
    assert result.stdout.splitlines()[-1] == last


def test_command_fails_on_a_garbled_netlist():
    result = subprocess.run([sys.executable, "-m", "nuxio.blocknetlist", str(UNREADABLE / "lanes.v"),
                             str(UNREADABLE / "garbled.v")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert (result.returncode, result.stdout) == (2, "")
    assert "garbled.v line 15:" in result.stderr


# BUILT BLOCK
# make block writes the routed netlist, and this test only reads it, so a missing or stale one fails.

def test_built_block_matches_its_source():
    assert BUILT.is_file(), f"{BUILT.relative_to(ROOT)} is missing; run make block first"
    assert BUILT.stat().st_mtime >= BLOCK.stat().st_mtime, \
        f"{BUILT.relative_to(ROOT)} is older than {BLOCK.relative_to(ROOT)}; run make block again"
    result = subprocess.run([sys.executable, "-m", "nuxio.blocknetlist", str(BLOCK), str(BUILT)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert (result.returncode, result.stderr) == (0, ""), result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "block netlist: 37 instances, 90 connections match"
