import os
import subprocess
from pathlib import Path

import pytest

from nuxio import review, spice

CASES = Path(__file__).resolve().parent / "cases" / "spice"


# MEASURE PARSING

def test_measures_are_read():
    text = "peak_ua             =  8.458198e-05 at=  1.380000e+00\nratio = 4.93e-01\n"
    assert spice.parse_measures(text, ["peak_ua", "ratio"]) == {"peak_ua": 8.458198e-05, "ratio": 0.493}


def test_missing_measure_fails():
    with pytest.raises(spice.SpiceError, match="no value for ratio"):
        spice.parse_measures("peak_ua = 1.0\n", ["peak_ua", "ratio"])


def test_failed_measure_fails():
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.parse_measures("vm = 0.5\n meas dc vm failed!\n", ["vm"])


def test_garbled_measure_fails():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse_measures("ratio = nonsense\n", ["ratio"])


def test_empty_output_fails():
    with pytest.raises(spice.SpiceError):
        spice.parse_measures("", ["ratio"])


# CORNERS

def test_corners_of_the_limits_file():
    table = spice.corners()
    assert table["typ"].process == "tt" and table["typ"].vdd12 == 1.2
    assert table["fs_cold"].process == "fs" and table["fs_cold"].temp == -40


def test_corner_without_vdd12_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "cells"\nkit = "nokit"\n[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\n')
    with pytest.raises(spice.SpiceError, match="vdd12"):
        spice.corners(limits)


def test_no_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "cells"\n')
    with pytest.raises(spice.SpiceError, match="no corner"):
        spice.corners(limits)


# RUNS

DIVIDER = """* divider
r1 top mid 1k
r2 mid 0 3k
vtop top 0 4
.control
op
let half = v(mid)
print half
.endc
.end
"""


def test_run_reads_a_measure(tmp_path):
    values = spice.run(DIVIDER, tmp_path / "run", ["half"])
    assert values["half"] == pytest.approx(3.0)


def test_run_with_a_deck_error_fails(tmp_path):
    broken = DIVIDER.replace("r2 mid 0 3k", "r2 mid 0 nonsense_value")
    with pytest.raises(spice.SpiceError):
        spice.run(broken, tmp_path / "run", ["half"])


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(DIVIDER, tmp_path / "run", ["half"])


def test_run_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="spiceinit"):
        spice.run(DIVIDER, tmp_path / "run", ["half"])


def test_run_past_its_limit_fails(tmp_path):
    slow = DIVIDER.replace("op\n", "op\nshell sleep 5\n")
    with pytest.raises(spice.SpiceError, match="ran past"):
        spice.run(slow, tmp_path / "run", ["half"], limit_s=1)


# REVIEW STUDIES

def test_review_without_netlist_fails(tmp_path):
    assert review.main(["--netlist", str(tmp_path / "missing.spice"), "--out", str(tmp_path)]) == 1


def test_review_with_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "INV_X1.spice"
    netlist.write_text("* no subcircuit here\n")
    assert review.main(["--netlist", str(netlist), "--out", str(tmp_path)]) == 1
