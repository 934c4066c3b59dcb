import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nuxio import characterize, liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "liberty"
LIBRARIES = [ROOT / "views" / "lib" / f"nuxio_{corner}.lib" for corner in ("typ", "slow")]

# What a power-aware flow reads, written out per cell from its schematic: the input levels of the
# 1.2 V domain, the supplies each output needs, and the cells that synthesis must not pick.
EXPECTED = {
    "INV_X1": {"dont_use": None, "levels": {"A": None}, "power_down": {"Y": "(!VDD33 + VSS)"}},
    "LSUP_X1": {"dont_use": "true", "levels": {"A": "VDD12"}, "power_down": {"Y": "(!VDD12 + !VDD33 + VSS)"}},
    "TAP": {"dont_use": "true", "levels": {}, "power_down": {}},
    "FILL1": {"dont_use": "true", "levels": {}, "power_down": {}},
    "FILL2": {"dont_use": "true", "levels": {}, "power_down": {}},
    "FILL4": {"dont_use": "true", "levels": {}, "power_down": {}},
}

ABC_SUMMARY = re.compile(r'^Library "(\S+)" from "(\S+)" has (\d+) cells \((\d+) skipped: .*?(\d+) dont_use;')
ABC_ECHO = re.compile(r'^=+ ABC command line "read_lib ')
ABC_TOO_FEW = re.compile(r"^Library with only (\d+) cell classes cannot be used\.$")


def attribute_problems(library):
    problems = []
    names = [cell.args[0] for cell in library.all("cell")]
    if sorted(names) != sorted(EXPECTED):
        problems.append(f"cells {names} differ from the expected {sorted(EXPECTED)}")
    for cell in library.all("cell"):
        name = cell.args[0]
        expected = EXPECTED.get(name)
        if expected is None:
            continue
        if cell.attributes.get("dont_use") != expected["dont_use"]:
            problems.append(f"{name}: dont_use {cell.attributes.get('dont_use')!r}, not {expected['dont_use']!r}")
        pins = {pin.args[0]: pin for pin in cell.all("pin")}
        if sorted(pins) != sorted({**expected["levels"], **expected["power_down"]}):
            problems.append(f"{name}: pins {sorted(pins)}")
            continue
        for pin, level in expected["levels"].items():
            found = pins[pin].attributes.get("input_signal_level")
            if found != level:
                problems.append(f"{name} {pin}: input_signal_level {found!r}, not {level!r}")
        for pin, function in expected["power_down"].items():
            found = pins[pin].attributes.get("power_down_function")
            if found != function:
                problems.append(f"{name} {pin}: power_down_function {found!r}, not {function!r}")
    return problems


def abc_read(path):
    """Problems of yosys-abc's read_lib on one Liberty file; its summary must count the usable and dont_use cells."""
    program = shutil.which("yosys-abc")
    assert program, "yosys-abc is not on PATH"
    done = subprocess.run([program, "-c", f"read_lib {path}"], capture_output=True, text=True, timeout=60)
    library = liberty.read(path)
    cells = library.all("cell")
    unused = [cell for cell in cells if cell.attributes.get("dont_use") == "true"]
    usable = [cell for cell in cells if cell not in unused
              and any("function" in pin.attributes for pin in cell.all("pin"))]
    problems = [] if done.returncode == 0 else [f"exit {done.returncode}"]
    summaries = 0
    for line in (done.stdout + done.stderr).splitlines():
        if not line.strip() or ABC_ECHO.match(line):
            continue
        if match := ABC_SUMMARY.match(line):
            summaries += 1
            if (int(match.group(3)), int(match.group(5))) != (len(usable), len(unused)):
                problems.append(f"ABC took {match.group(3)} cells and skipped {match.group(5)} as dont_use, "
                                f"not {len(usable)} and {len(unused)}")
        elif (match := ABC_TOO_FEW.match(line)) and int(match.group(1)) == len(usable) < 3:
            continue
        else:
            problems.append(line)
    if summaries != 1:
        problems.append(f"{summaries} summary lines")
    return problems


# ATTRIBUTES

@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_committed_attributes(path):
    assert attribute_problems(liberty.read(path)) == []


@pytest.mark.parametrize("old, new", [
    ('power_down_function : "(!VDD33 + VSS)";', 'power_down_function : "(!VDD12 + VSS)";'),
    ("input_signal_level : VDD12;", "input_signal_level : VDD33;"),
    ("    dont_use : true;\n    is_level_shifter : true;", "    is_level_shifter : true;"),
], ids=["power_down", "signal_level", "dont_use"])
def test_garbled_attribute_fails(old, new):
    text = LIBRARIES[0].read_text()
    assert old in text
    assert attribute_problems(liberty.parse(text.replace(old, new, 1)))


def test_power_down_function_names_every_supply_of_the_cell():
    from test_characterize import shifter

    cell = shifter([("A", "VDD12")], [("Y", "VDD33", "A")])
    assert characterize.power_down_function(cell) == "(!VDD12 + !VDD33 + VSS)"
    cell.ports.remove("VDD12")
    assert characterize.power_down_function(cell) == "(!VDD33 + VSS)"


# TEMPLATES

@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_committed_tables_match_their_templates(path):
    library = liberty.read(path)
    templates = {group.args[0]: group for kind in ("lu_table_template", "power_lut_template")
                 for group in library.all(kind)}
    count = 0
    for cell in library.all("cell"):
        for pin in cell.all("pin"):
            for group in pin.all("timing") + pin.all("internal_power"):
                for table in group.groups:
                    first, second, _ = liberty.table(table)
                    template = templates[table.args[0]]
                    assert len(template.complex["index_1"][0][0].split(",")) == len(first)
                    assert len(template.complex["index_2"][0][0].split(",")) == len(second)
                    count += 1
    assert count > 0


# ABC

@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_abc_reads_the_committed_library(path):
    assert abc_read(path) == []


def test_abc_reads_a_template_of_the_tables_size():
    assert abc_read(CASES / "abc_template_same.lib") == []


def test_abc_refuses_a_template_smaller_than_its_tables():
    problems = abc_read(CASES / "abc_template_smaller.lib")
    assert any("Assertion" in problem for problem in problems)
    assert any(problem.startswith("exit ") for problem in problems)
