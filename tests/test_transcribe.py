import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TRANSCRIBE = ROOT / "rules" / "transcribe.py"
TABLE = ROOT / "rules" / "sg13g2.toml"
INPUTS = ROOT / "tests" / "cases" / "transcribe"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DOCS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "docs"


def transcribe(*arguments):
    result = subprocess.run([sys.executable, str(TRANSCRIBE), *map(str, arguments)], capture_output=True,
                            text=True, timeout=60, env={**os.environ, "PDK_ROOT": str(PDK_ROOT)})
    return result.returncode, result.stderr


def refused(out, *arguments):
    status, error = transcribe(*arguments, "--out", out)
    assert status != 0, "transcribe.py accepted the input"
    assert not out.exists(), "transcribe.py wrote a table from a bad input"
    return error


# COMMITTED TABLE
def test_committed_table_is_current(tmp_path):
    out = tmp_path / "sg13g2.toml"
    status, error = transcribe("--out", out)
    assert status == 0, error
    assert out.read_text() == TABLE.read_text(), "rules/sg13g2.toml differs from a fresh transcription"


def test_table_names_its_generator():
    first = TABLE.read_text().splitlines()[0]
    assert first.startswith("#") and "Generated" in first and "rules/transcribe.py" in first


def test_small_value_file_is_accepted(tmp_path):
    out = tmp_path / "sg13g2.toml"
    status, error = transcribe("--values", INPUTS / "minimal.json", "--out", out)
    assert status == 0, error
    with open(out, "rb") as handle:
        rules = tomllib.load(handle)["rule"]
    assert rules["NW.a"]["source"] == "values" and rules["NW.a"]["value"] == 0.62
    assert rules["NW.b"]["source"] == "documents"


# VALUE FILE
def test_missing_kit_fails(tmp_path):
    error = refused(tmp_path / "sg13g2.toml", "--pdk-root", tmp_path / "nokit")
    assert "no rule value file" in error


def test_missing_value_file_fails(tmp_path):
    error = refused(tmp_path / "sg13g2.toml", "--values", tmp_path / "nokit" / "sg13g2_tech_mod.json")
    assert "cannot read value file" in error


@pytest.mark.parametrize("name, docs, message", [
    ("not_json.json", [], "is not JSON"),
    ("no_drc_rules.json", [], "has no drc_rules table"),
    ("not_a_number.json", [], "NW.a (NW_a): value 'wide' is not a number"),
    ("off_grid.json", ["off_grid.md"], "NW.a: value 0.623 is off the 0.005 um grid"),
    ("disagrees.json", [], "NW.a: value file gives 0.65, documents give 0.62"),
    ("deck_disagrees.json", [], "NW.c1: value file gives 0.6, the extra-rules deck checks 0.62"),
    ("boolean.json", [], "NW.a (NW_a): value True is not a number"),
])
def test_garbled_value_file_fails(tmp_path, name, docs, message):
    # our document row comes first, so it stands in for the kit's NW.a row
    arguments = ["--values", INPUTS / name]
    if docs:
        arguments += ["--docs", *(INPUTS / doc for doc in docs), DOCS / "main_rules.md", DOCS / "extra_rules.md"]
    error = refused(tmp_path / "sg13g2.toml", *arguments)
    assert message in error


# RULE DOCUMENTS
@pytest.mark.parametrize("present", [[], ["main_rules.md"]])
def test_missing_rule_document_fails(tmp_path, present):
    docs = [DOCS / name for name in present] + [tmp_path / "nokit" / "extra_rules.md"]
    error = refused(tmp_path / "sg13g2.toml", "--docs", *docs)
    assert "cannot read rule document" in error


# SIDE EDGES OF THE TEMPLATE
def load_transcriber():
    spec = importlib.util.spec_from_file_location("transcribe", TRANSCRIBE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_values(**changed):
    with open(TABLE, "rb") as handle:
        values = {name: entry["value"] for name, entry in tomllib.load(handle)["rule"].items()}
    values.update({name.replace("_", "."): value for name, value in changed.items()})
    return values


def test_side_edges_of_the_kit_values():
    derived = {name: amount for name, (amount, _) in load_transcriber().side_edges(kit_values()).items()}
    assert derived == {"nwell_side": 0.44, "thick_oxide_side": 0.19, "pactiv_margin": 0.18, "nactiv_margin": 0.105,
                       "ntap_margin": 0.18, "psd_margin": 0.18, "band_psd_reach": 0.31,
                       "band_psd_top_margin": 0.155, "gatpoly_margin": 0.09}


@pytest.mark.parametrize("changed, message", [
    ({"TGO_a": 0.3}, "nactiv_margin: 0.105 um from the side edge leaves less than TGO.a"),
    ({"NW_a": 1.365}, "a one-site band of 1.36 um is below NW.a"),
    ({"pSD_c": 0.625}, "nwell_side: derived value -0.005 is negative"),
])
def test_side_edges_just_past_a_limit_fail(changed, message):
    transcriber = load_transcriber()
    with pytest.raises(transcriber.TranscribeError, match=message):
        transcriber.side_edges(kit_values(**changed))


# a zero NWell overhang already breaks NW.a, so the sign check has no passing case of its own
@pytest.mark.parametrize("changed", [{"TGO_a": 0.295}, {"NW_a": 1.36}])
def test_side_edges_at_a_limit_pass(changed):
    load_transcriber().side_edges(kit_values(**changed))
