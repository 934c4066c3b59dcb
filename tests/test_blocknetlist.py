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


# EDITED CASES
# Each case is source.v or routed.v with (old, new) replacements made in turn. Every old text must occur exactly once
# in the text as edited so far, so that a change to the base file stops the case instead of testing something else.

SEL33_LO = [(f"rx_dn{lane} (.A(PAD_IN[{lane}]),\n    .SEL33(sel33_lo),",
             f"rx_dn{lane} (.A(PAD_IN[{lane}]),\n    .SEL33(sel33_lo_1),") for lane in range(4)]

EDITS = {
    "dropped": ("routed", [(" INV_X1 tx_inv3 (.A(tx_h[3]),\n    .Y(tx_hn[3]));\n", "")]),
    "inserted": ("routed", [  # an INV_X1 pair on the port TXD[0], as port buffering would insert it
        (" wire [7:0] tx_hn;\n", " wire [7:0] tx_hn;\n wire net1;\n wire net2;\n"),
        ("    .Y(RXD[7]));\n", "    .Y(RXD[7]));\n INV_X1 input1 (.A(TXD[0]),\n    .Y(net1));\n"
                               " INV_X1 input2 (.A(net1),\n    .Y(net2));\n"),
        ("tx_up0 (.A(TXD[0]),", "tx_up0 (.A(net2),")]),
    "moved": ("routed", [("tx_iso5 (.A(tx_hn[5]),", "tx_iso5 (.A(tx_hn[6]),")]),
    "cell": ("routed", [(" INV_X1 tx_inv3 (", " LSUP_X1 tx_inv3 (")]),
    "filler_named": ("routed", [(" INV_X1 tx_inv3 (.A(tx_h[3]),\n    .Y(tx_hn[3]));", " FILL2 tx_inv3 ();")]),
    "pin_missing": ("routed", [("tx_iso2 (.A(tx_hn[2]),\n    .ISO(ISO),\n", "tx_iso2 (.A(tx_hn[2]),\n")]),
    "pin_extra": ("routed", [("tx_inv1 (.A(tx_h[1]),\n", "tx_inv1 (.A(tx_h[1]),\n    .VDD33(VDD33),\n")]),
    "open_pin": ("routed", [(".Y(tx_hn[1]));", ".Y());")]),
    "renamed": ("routed", [(" wire sel33_lo;", " wire sel33_lo_1;"),
                           (".Y(sel33_lo));", ".Y(sel33_lo_1));")] + SEL33_LO),
    "escaped_bit": ("routed", [  # a scalar net named tx_h[0], which is not the bit tx_h[0]
        (" wire [7:0] tx_hn;\n", " wire [7:0] tx_hn;\n wire \\tx_h[0] ;\n"),
        ("tx_inv0 (.A(tx_h[0]),", "tx_inv0 (.A(\\tx_h[0] ),"),
        (".Y(tx_h[0]));", ".Y(\\tx_h[0] ));")]),
    "direction": ("routed", [(" output [7:0] RXD;", " inout [7:0] RXD;")]),
    "extra_port": ("routed", [("    TXN,\n", "    TXN,\n    OE,\n"),
                              (" output [7:0] TXN;\n", " output [7:0] TXN;\n input OE;\n")]),
    "extra_supply": ("routed", [  # VDD is not one of the supply ports
        ("    VDD12);", "    VDD12,\n    VDD);"), (" inout VDD12;\n", " inout VDD12;\n inout VDD;\n")]),
    "supply_input": ("routed", [(" inout VDD12;", " input VDD12;")]),
    "port_missing": ("routed", [  # SEL33 a wire instead of a port
        ("    SEL33,\n", ""), (" input SEL33;\n", ""), (" wire sel33_h;\n", " wire SEL33;\n wire sel33_h;\n")]),
    "port_range": ("routed", [(" input [7:0] TXD;", " input [8:0] TXD;")]),
    "module_name": ("routed", [("module central (", "module central_routed (")]),
    "open_source": ("source", [("tx_iso2 (.A(tx_hn[2]), .ISO(ISO),", "tx_iso2 (.A(tx_hn[2]), .ISO(),")]),
    "tap_source": ("source", [("  LSUP_X1 sel_up (", "  TAP tap0 ();\n  LSUP_X1 sel_up (")]),
}


def netlist(tmp_path, name):
    if name not in EDITS:
        return CASES / f"{name}.v"
    base, edits = EDITS[name]
    text = (CASES / f"{base}.v").read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{name}: {old!r} is not in the edited {base}.v exactly once"
        text = text.replace(old, new)
    path = tmp_path / f"{name}.v"
    path.write_text(text)
    return path


@pytest.mark.parametrize("old", [" FILL8 FILLER_0_0 ();", "    .ISO(ISO),"], ids=["none", "several"])
def test_edit_that_does_not_match_once_fails(tmp_path, monkeypatch, old):
    monkeypatch.setitem(EDITS, "stale", ("routed", [(old, "")]))
    with pytest.raises(AssertionError, match=r"stale: .* is not in the edited routed.v exactly once"):
        netlist(tmp_path, "stale")


# MATCHES

def test_routed_case_matches_the_block(capsys):
    assert run(capsys, BLOCK, ROUTED) == (0, ["block netlist: 37 instances, 90 connections match"], "")


def test_routed_case_matches_its_source_case(capsys):
    assert run(capsys, SOURCE, ROUTED) == (0, ["block netlist: 37 instances, 90 connections match"], "")


def test_escaped_identifiers_match_plain_ones(capsys):
    assert run(capsys, SOURCE, CASES / "escaped.v") == (0, ["block netlist: 37 instances, 90 connections match"], "")


def test_open_pin_matches_a_pin_left_out(capsys, tmp_path):
    result = run(capsys, netlist(tmp_path, "open_source"), netlist(tmp_path, "pin_missing"))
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
def test_difference_is_reported(capsys, tmp_path, source, routed, expected):
    code, lines, err = run(capsys, netlist(tmp_path, source), netlist(tmp_path, routed))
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
def test_command_exit_code(tmp_path, routed, code, last):
    result = subprocess.run([sys.executable, "-m", "nuxio.blocknetlist", str(SOURCE), str(netlist(tmp_path, routed))],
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
