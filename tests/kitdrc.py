import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RUN_DRC = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
DRC_TIMEOUT = 300  # s, the rule cases took 107 s on one core with 151 cases
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


RUNNING = []


class DrcRun:
    """One run of the kit's deck, main and extra rules with density off, started in the background."""

    def __init__(self, gds, run_dir):
        self.run_dir = Path(run_dir)
        self.log = self.run_dir / "run_drc.out"
        self.process = None
        self.problem = None
        if shutil.which("klayout") is None:
            self.problem = "klayout is not on PATH"
            return
        if not RUN_DRC.is_file():
            self.problem = f"no DRC runner at {RUN_DRC}"
            return
        command = [sys.executable, str(RUN_DRC), f"--path={gds}", f"--run_dir={run_dir}", "--no_density",
                   "--run_mode=deep", "--density_thr=1"]
        self.start = time.monotonic()
        with open(self.log, "w") as output:
            # run in its own session, so a time-out can stop the klayout children too
            self.process = subprocess.Popen(command, cwd=run_dir, stdout=output, stderr=subprocess.STDOUT,
                                            start_new_session=True)
        RUNNING.append(self.process)

    def report(self):
        """Wait for the run; return the merged report and the time taken."""
        if self.problem:
            pytest.fail(self.problem)
        try:
            status = self.process.wait(timeout=max(1, DRC_TIMEOUT - (time.monotonic() - self.start)))
        except subprocess.TimeoutExpired:
            os.killpg(self.process.pid, signal.SIGKILL)
            self.process.wait()
            pytest.fail(f"DRC run exceeded {DRC_TIMEOUT} s, see {self.log}")
        elapsed = time.monotonic() - self.start
        text = self.log.read_text(errors="replace")

        # run_drc.py exits 1 both for violations and for most failures, so the log decides
        finished = "KLayout DRC Check Failed: Violations" in text or "KLayout DRC Check Passed" in text
        if status not in (0, 1) or not finished or "Traceback" in text or "generated an exception" in text:
            pytest.fail(f"DRC run failed (exit status {status}), see {self.log}")
        reports = sorted(self.run_dir.glob("*.lyrdb"))
        if len(reports) != 1:
            pytest.fail(f"expected one merged report in {self.run_dir}, found {len(reports)}")
        return reports[0], elapsed


def stop_all():
    """Stop every run still going, so none outlives the test session."""
    for process in RUNNING:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()


def run_drc(gds, run_dir):
    """Run the deck and wait for it; return the merged report and the time taken."""
    return DrcRun(gds, run_dir).report()


def usable_cores():
    """The cores this process may run on, which taskset can make fewer than the machine has."""
    return len(os.sched_getaffinity(0))


def read_report(path):
    """Category names of the report, and its markers as (category, cell, values)."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        pytest.fail(f"cannot parse {path}: {error}")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        pytest.fail(f"{path} lacks its categories or items section")
    names = {category.findtext("name", "").strip("'") for category in categories.iter("category")}
    markers = []
    for item in items.findall("item"):
        category = item.findtext("category")
        cell = item.findtext("cell")
        values = [value.text or "" for value in item.iter("value")]
        if not category or not cell:
            pytest.fail(f"{path} holds an item without category or cell")
        markers.append((category.strip("'"), cell.split(":")[0], values))
    return names, markers


def marker_box(values):
    box = db.DBox()
    for value in values:
        numbers = [float(number) for number in NUMBER.findall(value.split(":", 1)[-1])]
        for x, y in zip(numbers[0::2], numbers[1::2]):
            box += db.DPoint(x, y)
    return box
