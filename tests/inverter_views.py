import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILT = {}


def inverter_views(factory):
    """INV_X1 extracted from build/gds and its LEF, written once per session into a temporary folder."""
    if not BUILT:
        gds = ROOT / "build" / "gds" / "INV_X1.gds"
        assert gds.is_file(), f"no {gds}; make test draws it before pytest"
        folder = factory.mktemp("inverter_views")
        commands = [
            ["signoff", "extract", "signoff/nuxio.toml", "INV_X1", "--out", str(folder / "work"),
             "--to", str(folder / "extracted")],
            [sys.executable, "-m", "nuxio.lef", "--gds-dir", "build/gds", "--cdl-dir", "cells",
             "--out", str(folder / "lef"), "INV_X1"],
        ]
        for command in commands:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
            assert done.returncode == 0, f"{' '.join(command)} exited {done.returncode}:\n{done.stdout}{done.stderr}"
        BUILT.update(extracted=folder / "extracted", lef=folder / "lef")
        for path in (BUILT["extracted"] / "INV_X1.spice", BUILT["lef"] / "INV_X1.lef"):
            assert path.is_file(), f"no {path}"
    return BUILT
