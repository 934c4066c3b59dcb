from pathlib import Path

import pytest

from nuxio import cdl, function

CASES = Path(__file__).resolve().parent / "cases" / "cdl"


def read_case(file, name="NXINV"):
    return cdl.read(name, CASES / f"{file}.cdl")


# CLEAN SCHEMATICS

def test_library_inverter():
    cell = cdl.read("INV_X1")
    assert cell.ports == ["A", "Y", "VDD33", "VSS"]
    assert (cell.inputs, cell.outputs, cell.supplies, cell.grounds) == (["A"], ["Y"], ["VDD33"], ["VSS"])
    assert cell.domains == {"A": "VDD33", "Y": "VDD33"}
    assert cell.maxima == {"A": 3.6, "Y": 3.6, "VDD33": 3.6, "VSS": 0.0}
    assert function.liberty(cell.functions["Y"]) == "!A"


def test_tap_has_no_signal():
    cell = cdl.read("TAP")
    assert (cell.inputs, cell.outputs, cell.domains, cell.functions) == ([], [], {}, {})
    assert cell.supplies == ["VDD33"]


def test_continued_lines_and_core_domain():
    cell = read_case("NXLSUP", "NXLSUP")
    assert cell.ports == ["A", "Y", "VDD33", "VDD12", "VSS"]
    assert cell.directions == {"A": "input", "Y": "output", "VDD33": "inout", "VDD12": "inout", "VSS": "inout"}
    assert cell.supplies == ["VDD33", "VDD12"]
    assert cell.domains == {"A": "VDD12", "Y": "VDD33"}
    assert cell.maxima["A"] == 1.32
    assert function.liberty(cell.functions["Y"]) == "A"


def test_active_low_enable():
    cell = read_case("NXISO", "NXISO")
    assert cell.inputs == ["A", "ISO_N"]
    assert function.liberty(cell.functions["Y"]) == "(A | !ISO_N)"


def test_clean_case_reads():
    assert read_case("NXINV_clean").inputs == ["A"]


# FAULTS

FAULTS = [
    ("NXINV_no_pininfo", "no \\*.PININFO line"),
    ("NXINV_pininfo_no_direction", "port A no direction"),
    ("NXINV_pininfo_short", "port VSS no direction"),
    ("NXINV_pininfo_not_a_port", "names Z, which is not a port"),
    ("NXINV_entry_without_colon", "is not NAME:VALUE"),
    ("NXINV_entry_given_twice", "A is given twice"),
    ("NXINV_no_pinmax", "port A no highest voltage"),
    ("NXINV_pinmax_missing_port", "port Y no highest voltage"),
    ("NXINV_pinmax_not_a_number", "PINMAX of Y is not a number"),
    ("NXINV_no_pindomain", "signal A no domain"),
    ("NXINV_pindomain_missing_signal", "signal Y no domain"),
    ("NXINV_pindomain_ground", "domain VSS of A is not a supply"),
    ("NXINV_pindomain_signal", "domain Y of A is not a supply"),
    ("NXINV_pindomain_absent_supply", "domain VDD12 of A is not a supply"),
    ("NXINV_no_function", "no FUNCTION for output Y"),
    ("NXINV_function_unknown_pin", "reads EN, not inputs"),
    ("NXINV_function_reads_output", "reads Y, not inputs"),
    ("NXINV_function_garbled", "unclosed parenthesis"),
    ("NXINV_function_empty", "is not NAME=VALUE"),
    ("NXINV_function_of_input", "FUNCTION is given for A, which is not an output"),
    ("NXINV_function_not_liberty", "'~' is not an operator"),
    ("NXINV_no_subckt", "no .SUBCKT NXINV line"),
    ("NXINV_subckt_twice", "defines the subcircuit twice"),
    ("NXINV_headers_outside", "no \\*.PININFO line"),
]


@pytest.mark.parametrize("file, message", FAULTS, ids=[file for file, _ in FAULTS])
def test_fault_fails(file, message):
    with pytest.raises(cdl.CdlError, match=message):
        read_case(file)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="no schematic"):
        cdl.read("NXINV", tmp_path / "NXINV.cdl")


def test_missing_library_cell_fails():
    with pytest.raises(cdl.CdlError, match="no schematic"):
        cdl.read("NOCELL_X1")
