import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nuxio import spice
from nuxio.rules import table

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
COMMANDS = {"openroad": ["-exit", "-no_init"], "sta": ["-no_init", "-exit"]}
TIME_LIMIT = 30
COMPLAINTS = ("[WARNING", "[ERROR", "Error", "Warning")
TECH_LEF = "$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
SITE_LEF = "views/lef/nuxio_site.lef"
ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", re.MULTILINE)


class RecipeError(Exception):
    pass


# README RECIPES
def recipe(tool, readme=README):
    """The indented block that follows the README's marker for the tool."""
    lines = Path(readme).read_text().splitlines()
    marker = f"<!-- recipe: {tool} -->"
    found = [index for index, line in enumerate(lines) if line.strip() == marker]
    if len(found) != 1:
        raise RecipeError(f"{readme} holds {len(found)} markers of the {tool} recipe, not one")

    block = []
    for line in lines[found[0] + 1:]:
        if line.strip() and not line.startswith("    "):
            break
        block.append(line[4:])
    while block and not block[0].strip():
        block.pop(0)
    while block and not block[-1].strip():
        block.pop()
    if not block:
        raise RecipeError(f"the {tool} marker in {readme} is followed by no indented block")
    return "\n".join(block) + "\n"


def run(tool, script, work, directory=ROOT, environment=None, timeout=TIME_LIMIT):
    """Run a script in the tool and return its output, or raise on any sign of trouble."""
    settings = dict(os.environ)
    settings.setdefault("PDK_ROOT", str(spice.pdk_root()))
    settings.update(environment or {})
    program = shutil.which(tool, path=settings.get("PATH", ""))
    if program is None:
        raise RecipeError(f"{tool} is not on PATH")

    path = Path(work) / f"{tool}.tcl"
    path.write_text(script)
    try:
        result = subprocess.run([program, *COMMANDS[tool], str(path)], cwd=directory, env=settings,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RecipeError(f"{tool} ran past {timeout} s") from None

    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise RecipeError(f"{tool} exited with {result.returncode}:\n{output}")
    complaints = [line for line in output.splitlines() if any(word in line for word in COMPLAINTS)]
    if complaints:
        raise RecipeError(f"{tool} complained:\n" + "\n".join(complaints))
    return output


# STATIC CHECKS
def check_lef_order(script):
    reads = [line.split(None, 1)[1].strip() for line in script.splitlines()
             if line.strip().startswith("read_lef ")]
    if len(reads) < 3 or reads[0] != TECH_LEF or reads[1] != SITE_LEF:
        raise RecipeError(f"LEF read in the order {reads}, not the kit's tech LEF, the site, then the cells")
    strays = [path for path in reads[2:] if not path.startswith("views/lef/") or path == SITE_LEF]
    if strays:
        raise RecipeError(f"LEF read after the site that is not a cell's: {strays}")


def check_tap_distance(script, template):
    lines = [line for line in script.splitlines() if line.strip().startswith("tapcell ")]
    if len(lines) != 1:
        raise RecipeError(f"{len(lines)} tapcell commands, not one")
    if not re.search(r"-tapcell_master TAP(\s|$)", lines[0]):
        raise RecipeError(f"tapcell does not place TAP: {lines[0]}")
    found = re.search(r"-distance (\S+)", lines[0])
    if found is None:
        raise RecipeError(f"tapcell has no distance: {lines[0]}")
    try:
        distance = float(found.group(1))
    except ValueError:
        raise RecipeError(f"tapcell distance is not a number: {found.group(1)}") from None
    if abs(distance - template["tap_pitch"] / 2) > 1e-9:
        raise RecipeError(f"tapcell distance {distance} um is not half the in-row tap pitch {template['tap_pitch']} um")


def check_slack(output):
    if not SLACK.search(output):
        raise RecipeError("sta printed no slack")


# PLACED BLOCK
def read_def(path):
    text = Path(path).read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.MULTILINE)
    if units is None:
        raise RecipeError(f"{path} has no UNITS line")
    rows = [(int(x), int(y), int(count), int(step)) for x, y, count, step in re.findall(
        r"^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.MULTILINE)]
    if not rows:
        raise RecipeError(f"{path} has no rows")
    tracks = {}
    for axis, origin, step, layer in re.findall(
            r"^TRACKS ([XY]) (-?\d+) DO \d+ STEP (\d+) LAYER (\S+) ;", text, re.MULTILINE):
        tracks.setdefault((layer, axis), []).append((int(origin), int(step)))

    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.MULTILINE | re.DOTALL)
    if section is None:
        raise RecipeError(f"{path} has no COMPONENTS section")
    components = []
    for line in section.group(2).splitlines():
        found = re.match(r"\s*- (\S+) (\S+) .*\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) \S+ ;$", line)
        if found is None:
            raise RecipeError(f"{path}: unparsed component line: {line}")
        components.append((found.group(2), int(found.group(3)), int(found.group(4))))
    if len(components) != int(section.group(1)):
        raise RecipeError(f"{path} lists {len(components)} components of {section.group(1)}")
    return int(units.group(1)), rows, tracks, components


def check_tracks(block, template):
    units, rows, tracks, _ = block
    vertical = (round(template["m2_offset"] * units), round(template["m2_pitch"] * units))
    horizontal = (0, round(template["track_pitch"] * units))
    for layer in ROUTING_LAYERS:
        for axis, (offset, pitch) in (("X", vertical), ("Y", horizontal)):
            grids = tracks.get((layer, axis), [])
            if len(grids) != 1:
                raise RecipeError(f"{layer} has {len(grids)} {axis} track grids, not one")
            origin, step = grids[0]
            if step != pitch:
                raise RecipeError(f"{layer} {axis} tracks step {step}, not {pitch}")
            for row_x, row_y, _, _ in rows:
                start = row_x if axis == "X" else row_y
                if (origin - start - offset) % pitch:
                    raise RecipeError(f"{layer} {axis} tracks from {origin} are off the template of a row at {start}")


def check_taps(block):
    _, rows, _, components = block
    taps = [(x, y) for master, x, y in components if master == "TAP"]
    if not taps:
        raise RecipeError("the block holds no TAP")
    for row_x, row_y, count, step in rows:
        if not any(y == row_y and row_x <= x < row_x + count * step for x, y in taps):
            raise RecipeError(f"the row at y = {row_y} holds no TAP")


def place(script, work, **options):
    """Run the placement recipe with a DEF written after it, and read that DEF."""
    layout = Path(work) / "block.def"
    run("openroad", script + f"write_def {layout}\n", work, **options)
    return read_def(layout)


def replace_once(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, f"{pattern} matched {count} times"
    return changed


# TEMPLATE AND RUNS
@pytest.fixture(scope="module")
def template():
    return table().template


@pytest.fixture(scope="module")
def placement():
    return recipe("openroad")


@pytest.fixture(scope="module")
def timing():
    return recipe("sta")


@pytest.fixture(scope="module")
def placed(placement, tmp_path_factory):
    return place(placement, tmp_path_factory.mktemp("placed"))


def test_placement_recipe_reads_the_lef_in_order(placement):
    check_lef_order(placement)


def test_placement_recipe_taps_at_half_the_in_row_pitch(placement, template):
    check_tap_distance(placement, template)


def test_placement_recipe_checks_the_placement(placement):
    assert any(line.strip() == "check_placement" for line in placement.splitlines())


def test_placed_tracks_match_the_template(placed, template):
    check_tracks(placed, template)


def test_placed_block_has_a_tap_in_every_row(placed):
    check_taps(placed)


def test_placed_block_holds_every_cell_of_the_netlist(placed):
    masters = [master for master, _, _ in placed[3]]
    assert masters.count("LSUP_X1") == 2 and masters.count("INV_X1") == 4
    assert any(master.startswith("FILL") for master in masters)


def test_placement_is_the_same_on_a_second_run(placement, placed, tmp_path):
    assert place(placement, tmp_path) == placed


def test_timing_recipe_prints_a_slack(timing, tmp_path):
    check_slack(run("sta", timing, tmp_path))


# CASES THAT MUST FAIL
def test_site_lef_after_a_cell_fails(placement, tmp_path):
    site = f"read_lef {SITE_LEF}\n"
    moved = replace_once(placement, rf"^{re.escape(site)}", "")
    moved = replace_once(moved, r"^(read_liberty )", site + r"\1")
    with pytest.raises(RecipeError):
        check_lef_order(moved)
    with pytest.raises(RecipeError):
        run("openroad", moved, tmp_path)


def test_missing_cell_lef_fails(placement, tmp_path):
    copy = tmp_path / "repository"
    shutil.copytree(ROOT / "views", copy / "views")
    shutil.copytree(ROOT / "tests" / "cases" / "recipes", copy / "tests" / "cases" / "recipes")
    (copy / "views" / "lef" / "TAP.lef").unlink()
    with pytest.raises(RecipeError, match="TAP.lef"):
        run("openroad", placement, tmp_path, directory=copy)


def test_missing_tech_lef_fails(placement, tmp_path):
    with pytest.raises(RecipeError, match="sg13g2_tech.lef"):
        run("openroad", placement, tmp_path, environment={"PDK_ROOT": str(tmp_path / "nokit")})


@pytest.mark.parametrize("tool", ["openroad", "sta"])
def test_readme_without_a_recipe_block_fails(tool, tmp_path):
    text = README.read_text()
    block = "\n".join("    " + line if line else "" for line in recipe(tool).splitlines())
    marker = f"<!-- recipe: {tool} -->\n\n"
    assert text.count(marker + block) == 1

    without_block = tmp_path / "without_block.md"
    without_block.write_text(text.replace(marker + block, marker))
    with pytest.raises(RecipeError, match="no indented block"):
        recipe(tool, without_block)

    without_either = tmp_path / "without_either.md"
    without_either.write_text(text.replace(marker + block, ""))
    with pytest.raises(RecipeError, match="0 markers"):
        recipe(tool, without_either)


def test_readme_with_a_second_recipe_block_fails(tmp_path):
    copy = tmp_path / "README.md"
    copy.write_text(README.read_text() + "\n<!-- recipe: sta -->\n\n    report_checks\n")
    with pytest.raises(RecipeError, match="2 markers"):
        recipe("sta", copy)


@pytest.mark.parametrize("distance", ["34.56", "17.275", "17.285", "half"])
def test_tap_distance_off_half_the_pitch_fails(placement, template, distance):
    changed = replace_once(placement, r"(-distance )\S+", rf"\g<1>{distance}")
    with pytest.raises(RecipeError):
        check_tap_distance(changed, template)


def test_tapcell_without_distance_fails(placement, template):
    changed = replace_once(placement, r" -distance \S+", "")
    with pytest.raises(RecipeError, match="no distance"):
        check_tap_distance(changed, template)


def test_full_tap_pitch_leaves_a_row_without_tap(placement, tmp_path):
    changed = replace_once(placement, r"(-distance )\S+", r"\g<1>34.56")
    with pytest.raises(RecipeError, match="holds no TAP"):
        check_taps(place(changed, tmp_path))


def test_block_without_taps_fails(placed):
    units, rows, tracks, components = placed
    with pytest.raises(RecipeError, match="no TAP"):
        check_taps((units, rows, tracks, [item for item in components if item[0] != "TAP"]))


@pytest.mark.parametrize("layer, option, value", [
    ("Metal2", "x_offset", "0.245"),
    ("Metal4", "x_offset", "0"),
    ("Metal1", "y_pitch", "0.84"),
    ("Metal3", "y_offset", "0.21"),
])
def test_tracks_off_the_template_fail(placement, template, tmp_path, layer, option, value):
    changed = replace_once(placement, rf"^(make_tracks {layer} .*-{option} )\S+", rf"\g<1>{value}")
    with pytest.raises(RecipeError, match=layer):
        check_tracks(place(changed, tmp_path), template)


def test_missing_track_grid_fails(placed, template):
    units, rows, tracks, components = placed
    tracks = {key: value for key, value in tracks.items() if key != ("Metal3", "Y")}
    with pytest.raises(RecipeError, match="Metal3 has 0 Y"):
        check_tracks((units, rows, tracks, components), template)


def test_overlap_fails_check_placement(placement, tmp_path):
    overlap = ("set block [ord::get_db_block]\n"
               "[$block findInst inv_a2] setLocation {*}[[$block findInst inv_a1] getLocation]\n")
    changed = replace_once(placement, r"^(check_placement)$", overlap + r"\1")
    with pytest.raises(RecipeError, match="DPL"):
        run("openroad", changed, tmp_path)


def test_garbled_def_fails(placed, tmp_path):
    layout = tmp_path / "block.def"
    place_text = "VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nROW ROW_0 NxSite33 0 0 N DO 8 BY 1 STEP 480 0 ;\n"
    layout.write_text(place_text + "COMPONENTS 1 ;\n    - tap TAP + FIXED 0 0 N ;\nEND COMPONENTS\n")
    with pytest.raises(RecipeError, match="unparsed"):
        read_def(layout)
    layout.write_text(place_text + "COMPONENTS 2 ;\n    - tap TAP + FIXED ( 0 0 ) N ;\nEND COMPONENTS\n")
    with pytest.raises(RecipeError, match="1 components of 2"):
        read_def(layout)
    layout.write_text(place_text)
    with pytest.raises(RecipeError, match="no COMPONENTS"):
        read_def(layout)


def test_timing_without_report_prints_no_slack(timing, tmp_path):
    changed = replace_once(timing, r"^report_checks.*\n", "")
    with pytest.raises(RecipeError, match="no slack"):
        check_slack(run("sta", changed, tmp_path))


# RUNNER
@pytest.mark.parametrize("line", ["[WARNING TEST-0001] planted", "[ERROR TEST-0002] planted",
                                  "Error: planted", "Warning: planted"])
@pytest.mark.parametrize("tool", ["openroad", "sta"])
def test_complaint_with_a_clean_exit_fails(tool, line, tmp_path):
    run(tool, "puts {clean line}\n", tmp_path)
    with pytest.raises(RecipeError, match="complained"):
        run(tool, f"puts {{{line}}}\n", tmp_path)


@pytest.mark.parametrize("tool", ["openroad", "sta"])
def test_non_zero_exit_fails(tool, tmp_path):
    with pytest.raises(RecipeError, match="exited with 3"):
        run(tool, "exit 3\n", tmp_path)


@pytest.mark.parametrize("tool", ["openroad", "sta"])
def test_time_out_fails(tool, tmp_path):
    run(tool, "after 200\n", tmp_path, timeout=10)
    with pytest.raises(RecipeError, match="ran past"):
        run(tool, "after 5000\n", tmp_path, timeout=1)


@pytest.mark.parametrize("tool", ["openroad", "sta"])
def test_missing_tool_fails(tool, tmp_path):
    (tmp_path / "bin").mkdir()
    with pytest.raises(RecipeError, match="not on PATH"):
        run(tool, "puts {clean line}\n", tmp_path, environment={"PATH": str(tmp_path / "bin")})
