import sys
from pathlib import Path

import pytest

ROOT = str(Path(__file__).resolve().parent.parent)
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


def pytest_collection_finish(session):
    """Start the long runs of the kit's deck in the background once the tests that need them are collected."""
    modules = {item.module for item in session.items if item.module is not None}
    for module in sorted(modules, key=lambda module: module.__name__):
        start = getattr(module, "start_early", None)
        if start is not None:
            start()


def pytest_sessionfinish(session):
    from kitdrc import stop_all
    stop_all()


def command_bench_environment(tmp_path, monkeypatch, corner, settings, netlist_text):
    """The variables and files that signoff gives a command bench at one corner, made the same way."""
    from nuxio import spice

    header = tmp_path / "header.spice"
    header.write_text(f"* {corner.name}\n{spice.model_lines(corner)}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    userinit = tmp_path / "spice"
    userinit.mkdir()
    kit_init = spice.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (userinit / ".spiceinit").write_text(kit_init.read_text() + "\n* the command bench's own copy\n")
    settings = dict(settings, SIGNOFF_CORNER=corner.name, SIGNOFF_DIR=str(tmp_path / "run"),
                    SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SPICE_USERINIT_DIR=str(userinit))
    (tmp_path / "run").mkdir()
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    return settings


def printed(text, pattern):
    found = {}
    for line in text.splitlines():
        match = pattern.match(line)
        assert match, f"not a figure line: {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints the given text, writes the given files into its folder and exits with the
    given code."""
    def install(text, code=0, files=None):
        output = tmp_path / "output.txt"
        output.write_text(text)
        copies = "".join(f"cp {source} {name}\n" for name, source in (files or {}).items())
        program = tmp_path / "bin" / "ngspice"
        program.parent.mkdir(exist_ok=True)
        program.write_text(f"#!/bin/sh\n{copies}cat {output}\nexit {code}\n")
        program.chmod(0o755)
        monkeypatch.setenv("PATH", f"{program.parent}:/usr/bin:/bin")
    return install
