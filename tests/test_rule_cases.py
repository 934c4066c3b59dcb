import importlib.util
import re
import tempfile
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kitdrc import DrcRun, marker_box, read_report

ROOT = Path(__file__).resolve().parents[1]
DRAWER = ROOT / "tests" / "cases" / "rules" / "draw_cases.py"
TABLE = ROOT / "rules" / "sg13g2.toml"
PENDING = ROOT / "signoff" / "pending"
REACH = 0.5  # um, slack when a marker in the top cell is matched to a case outline
KEY = re.compile(r"^rules:([^:\s]+):(inside|past|over)$")


def load_drawer():
    spec = importlib.util.spec_from_file_location("draw_cases", DRAWER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_table():
    with open(TABLE, "rb") as handle:
        return tomllib.load(handle)["rule"]


def read_cases(gds, drawer, entries):
    names = {drawer.case_name(rule, variant): (rule, variant)
             for rule, entry in entries.items() for variant in drawer.variants(entry)}
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(drawer.TOP)
    if top is None:
        pytest.fail(f"{gds} has no top cell {drawer.TOP}")
    cases = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if name not in names:
            pytest.fail(f"{gds} places a cell {name} that is no case of the rule table")
        outline = instance.bbox().to_dtype(layout.dbu)
        cases[names[name]] = outline.enlarged(REACH, REACH)
    return cases


def assign(markers, cases, drawer):
    """Case -> {category: count}, plus markers that fit no case."""
    by_cell = {drawer.case_name(*case): case for case in cases}
    found = {case: {} for case in cases}
    stray = []
    for category, cell, values in markers:
        case = by_cell.get(cell)
        if case is None and cell == drawer.TOP:
            box = marker_box(values)
            hits = [key for key, outline in cases.items() if not box.empty() and outline.contains(box.p1)
                    and outline.contains(box.p2)]
            case = hits[0] if len(hits) == 1 else None
        if case is None:
            stray.append(f"{category} in {cell}: {' '.join(values)}")
            continue
        found[case][category] = found[case].get(category, 0) + 1
    return found, stray


def judge(found):
    """Failing case key -> what the deck reported."""
    failing = {}
    for (rule, variant), categories in found.items():
        seen = ", ".join(f"{name} x{count}" for name, count in sorted(categories.items())) or "no marker"
        if variant == "inside":
            good = not categories
        else:
            good = set(categories) == {rule}
        if not good:
            failing[f"rules:{rule}:{variant}"] = seen
    return failing


def read_pending():
    listed = {}
    if not PENDING.exists():
        return listed
    for number, line in enumerate(PENDING.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#") or not text.startswith("rules:"):
            continue
        parts = text.split(None, 1)
        if not KEY.match(parts[0]) or len(parts) < 2:
            pytest.fail(f"{PENDING}:{number}: expected 'rules:RULE:inside|past|over  reason', got {line!r}")
        if parts[0] in listed:
            pytest.fail(f"{PENDING}:{number}: {parts[0]} is listed twice")
        listed[parts[0]] = parts[1]
    return listed


# The deck run takes about two minutes on one core, so conftest starts it as soon as the tests are collected.
STARTED = {}


def start_early():
    if STARTED:
        return
    drawer = load_drawer()
    build = ROOT / "build" / "tests"
    build.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix="rule_cases_", dir=build))
    gds = run_dir / "rule_cases.gds"
    STARTED.update(drawer=drawer, gds=gds, drawn=drawer.main([str(gds), "--table", str(TABLE)]) == 0)
    if STARTED["drawn"]:
        STARTED["run"] = DrcRun(gds, run_dir)


@pytest.fixture(scope="module")
def outcome():
    start_early()
    if not STARTED["drawn"]:
        pytest.fail("draw_cases.py could not draw the rule cases")
    drawer = STARTED["drawer"]
    entries = read_table()
    cases = read_cases(STARTED["gds"], drawer, entries)
    report, elapsed = STARTED["run"].report()
    categories, markers = read_report(report)
    found, stray = assign(markers, cases, drawer)
    print(f"DRC run: {elapsed:.1f} s, {len(cases)} cases, {len(markers)} markers, {STARTED['gds'].parent}")
    return {
        "entries": entries, "drawer": drawer, "cases": cases, "categories": categories,
        "found": found, "stray": stray, "failing": judge(found),
    }


def test_every_rule_has_both_cases(outcome):
    expected = {(rule, variant) for rule, entry in outcome["entries"].items()
                for variant in outcome["drawer"].variants(entry)}
    missing = sorted(expected - set(outcome["cases"]))
    if missing:
        pytest.fail("no case drawn for " + ", ".join(f"{rule} {variant}" for rule, variant in missing))


def test_deck_checks_every_rule(outcome):
    missing = sorted(set(outcome["entries"]) - outcome["categories"])
    if missing:
        pytest.fail(f"the DRC report has no category for {', '.join(missing)}")


def test_every_marker_lies_in_a_case(outcome):
    if outcome["stray"]:
        pytest.fail("markers outside every case:\n" + "\n".join(outcome["stray"]))


def test_failing_cases_are_listed_in_pending(outcome):
    listed = read_pending()
    unlisted = {key: seen for key, seen in outcome["failing"].items() if key not in listed}
    if unlisted:
        pytest.fail("failing cases missing from signoff/pending:\n" + "\n".join(
            f"{key}    {seen}" for key, seen in sorted(unlisted.items())))


def test_listed_cases_still_fail(outcome):
    stale = sorted(key for key in read_pending() if key not in outcome["failing"])
    if stale:
        pytest.fail("signoff/pending lists cases that now pass or do not exist:\n" + "\n".join(stale))
