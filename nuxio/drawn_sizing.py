import argparse
import importlib.util
import itertools
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nuxio import datasheet, energy, flip, spice
from nuxio.draw import DrawError

ROOT = spice.ROOT
CELL = "LSUP_X1"
LAYOUT = ROOT / "cells" / CELL / "layout.py"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.cdl"
RUNS = ROOT / "build" / "sizing" / "drawn"
REPORT = ROOT / "doc" / "lsup_sizing_drawn.md"
WORKERS = 2

ENERGY_CORNER = "typ"
FLIP_CORNERS = ("typ", "slow", "cold", "skew")
FAULT_CORNERS = ("slow", "cold", "skew")
HALVED = "MN1"                 # the pull-down of the planted half-width fault
SERIES = {"MP2": "MP1", "MP4": "MP3"}  # a series pair shares one Activ width in the layout

MARGIN = 0.10                  # share of the slow, cold and skew limit that the chosen point keeps

# FIXED GRID
GRID = {
    "MN1": (1.6, 1.8, 2.0),
    "MN2": (1.5, 1.9),
    "MP2": (0.3, 0.4, 0.5),
    "MN5": (0.5, 0.8),
    "MN0": (0.3, 0.6),
}


class StudyError(spice.SpiceError):
    pass


def layout_module():
    spec = importlib.util.spec_from_file_location("lsup_layout", LAYOUT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def points(defaults):
    """Every combination of the grid, the rest of the widths as drawn."""
    names = list(GRID)
    return [dict(defaults, **dict(zip(names, values))) for values in itertools.product(*GRID.values())]


def label(widths, defaults):
    changed = [f"{name}={value:g}" for name, value in widths.items() if value != defaults[name]]
    return " ".join(changed) or "as drawn"


# SCHEMATIC OF A POINT

def schematic(widths, text):
    """The committed CDL with each device's w= set to the point's width."""
    every = dict(widths)
    for series, load in SERIES.items():
        every[load] = widths[series]
    found = set()

    def sized(match):
        name = match.group(1)
        if name not in every:
            return match.group(0)
        found.add(name)
        return re.sub(r"\bw=[0-9.]+u", f"w={every[name]:g}u", match.group(0))

    result = re.sub(r"(?m)^(M\w+)\s.*$", sized, text)
    missing = set(every) - found
    if missing:
        raise StudyError(f"the schematic holds no device {', '.join(sorted(missing))}")
    return result


# ONE POINT: DRAW, EXTRACT, SIMULATE

def extract(folder):
    relative = folder.relative_to(ROOT)
    done = subprocess.run(["signoff", "extract", "signoff/nuxio.toml", "-D", f"layouts={relative}",
                           "-D", f"schematics={relative}", CELL, "--to", str(relative / "extracted"),
                           "--out", str(relative / "logs")], cwd=ROOT, capture_output=True, text=True)
    netlist = folder / "extracted" / f"{CELL}.spice"
    if done.returncode or not netlist.is_file():
        raise StudyError(f"signoff extract failed in {folder}: {(done.stdout + done.stderr).strip()[-400:]}")
    return netlist


def drawn(module, widths, folder, text):
    """Extracted netlist of the cell drawn at these widths, or None where they do not fit the layout."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        module.build(widths).write(folder / f"{CELL}.gds")
    except DrawError as error:
        return None, str(error)
    (folder / f"{CELL}.cdl").write_text(schematic(widths, text))
    return extract(folder), ""


def evaluate(module, widths, folder, text, corners, driver):
    """Energy at typ, flips at every flip corner, and the half-width fault's flips."""
    netlist, why = drawn(module, widths, folder / "cell", text)
    if netlist is None:
        return {"fits": False, "why": why}
    found = {"fits": True}
    figures = energy.measure(CELL, corners[ENERGY_CORNER], [netlist, driver], folder / "energy")
    found.update({name: figures[name] for name in ("vdd33_fj", "vdd12_fj", "driver_fj")})
    for corner in FLIP_CORNERS:
        delays, _ = flip.measure(CELL, corners[corner], [netlist, driver], folder / "flip" / corner)
        found[f"{corner}_rise_ns"], found[f"{corner}_fall_ns"] = delays["delay_rise_ns"], delays["delay_fall_ns"]
    half = dict(widths, **{HALVED: round(widths[HALVED] / 2, 3)})
    netlist, why = drawn(module, half, folder / "half", text)
    if netlist is None:
        raise StudyError(f"{label(widths, module.WIDTHS)} with {HALVED} halved does not draw: {why}")
    for corner in FAULT_CORNERS:
        delays, _ = flip.measure(CELL, corners[corner], [netlist, driver], folder / "half_flip" / corner)
        found[f"half_{corner}_ns"] = delays["delay_ns"]
    return found


# LIMITS AND CHOICE

def limits(path=spice.LIMITS):
    """The specification's delay and energy limits of LSUP_X1, by row name."""
    try:
        with open(path, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"cannot read the limits in {path}: {error}")
    wanted = ("lsup_x1_delay_typ", "lsup_x1_delay_slow", "lsup_x1_energy_vdd33", "lsup_x1_energy_vdd12")
    missing = [name for name in wanted if name not in rows or "max" not in rows[name]]
    if missing:
        raise StudyError(f"{path} has no limit for {', '.join(missing)}")
    return {name: rows[name]["max"] for name in wanted}


def verdict(found, bounds):
    """Which limits a point misses, and whether the half-width fault is caught at a flip corner."""
    if not found["fits"]:
        return ["does not fit"], False
    missed = []
    if max(found["typ_rise_ns"], found["typ_fall_ns"]) > bounds["lsup_x1_delay_typ"]:
        missed.append("typ delay")
    if worst_flip(found) > bounds["lsup_x1_delay_slow"]:
        missed.append("slow, cold, skew delay")
    if found["vdd33_fj"] > bounds["lsup_x1_energy_vdd33"]:
        missed.append("VDD33 energy")
    if found["vdd12_fj"] > bounds["lsup_x1_energy_vdd12"]:
        missed.append("VDD12 energy")
    caught = any(found[f"half_{corner}_ns"] > bounds["lsup_x1_delay_slow"] for corner in FAULT_CORNERS)
    return missed, caught


def worst_flip(found):
    return max(found[f"{corner}_{edge}_ns"] for corner in FAULT_CORNERS for edge in ("rise", "fall"))


def choose(results, bounds, margin=MARGIN):
    """The point of least VDD33 energy whose worst flip at slow, cold and skew keeps the margin below the
    limit, and whose half-width fault fails that limit."""
    ceiling = bounds["lsup_x1_delay_slow"] * (1 - margin)
    fit = [(key, found) for key, found in results.items()
           if found["fits"] and worst_flip(found) <= ceiling and verdict(found, bounds)[1]]
    if not fit:
        raise StudyError(f"no point flips within {ceiling:g} ns at slow, cold and skew with its half-width "
                         "fault caught")
    return min(fit, key=lambda item: (item[1]["vdd33_fj"], item[0]))[0]


# REPORT

def report(results, keys, chosen, bounds, run, command):
    lines = ["# LSUP_X1 sizing on the drawn cell", "",
             f"Generated by nuxio/drawn_sizing.py (`{command}`) on {run}; do not edit.", "",
             "Each point is LSUP_X1 drawn by its layout script at the point's widths, extracted by `signoff extract` "
             "and simulated with the energy bench at typ and the flip bench at every flip corner, driven by "
             "sg13g2_inv_1 on VDD12 into 10 fF. The half-width columns are the flip bench's greater delay with "
             f"{HALVED} drawn at half its width. Widths not listed are those of the committed layout. A delay of "
             f"{flip.WINDOW_NS:g} ns is the bench's lower bound for an output that did not cross.", "",
             "| point | VDD33 (fJ) | VDD12 (fJ) | driver (fJ) | typ rise / fall (ns) | slow | cold | skew | "
             "half-width slow / cold / skew (ns) | limits missed |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for key in keys:
        found = results[key]
        missed, caught = verdict(found, bounds)
        mark = " (chosen)" if key == chosen else ""
        if not found["fits"]:
            lines.append(f"| {key}{mark} | | | | | | | | | does not fit: {found['why']} |")
            continue
        flips = [f"{datasheet.fixed(found[f'{corner}_rise_ns'])} / {datasheet.fixed(found[f'{corner}_fall_ns'])}"
                 for corner in FLIP_CORNERS]
        half = " / ".join(datasheet.fixed(found[f"half_{corner}_ns"]) for corner in FAULT_CORNERS)
        lines.append(f"| {key}{mark} | {datasheet.fixed(found['vdd33_fj'], 1)} | {datasheet.fixed(found['vdd12_fj'], 1)} | "
                     f"{datasheet.fixed(found['driver_fj'], 1)} | " + " | ".join(flips) + f" | {half} | "
                     f"{', '.join(missed) or 'none'}{'' if caught else ', fault not caught'} |")
    lines += ["", f"Limits: delay {bounds['lsup_x1_delay_typ']:g} ns at typ and {bounds['lsup_x1_delay_slow']:g} ns "
              f"at slow, cold and skew; VDD33 energy {bounds['lsup_x1_energy_vdd33']:g} fJ and VDD12 energy "
              f"{bounds['lsup_x1_energy_vdd12']:g} fJ at typ. The chosen point has the least VDD33 energy of the "
              f"points whose worst flip at slow, cold and skew stays {MARGIN:.0%} below its limit and whose "
              "half-width fault fails that limit."]
    return "\n".join(lines) + "\n"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="sizing of LSUP_X1 on its drawn and extracted layout")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--out", default=str(RUNS))
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    command = "python3 -m nuxio.drawn_sizing" + (f" --workers {args.workers}" if args.workers != WORKERS else "")
    try:
        run = datasheet.run_name()
        bounds = limits()
        corners = spice.corners()
        driver = energy.EXTRACTED / f"{energy.KIT_INV.cell}.spice"
        if not driver.is_file():
            raise StudyError(f"no {driver}; signoff extract signoff/nuxio.toml {energy.KIT_INV.cell} writes it")
        module = layout_module()
        text = SCHEMATIC.read_text()
        grid = points(module.WIDTHS)
        keys = [label(widths, module.WIDTHS) for widths in grid]
        folder = Path(args.out).resolve()

        def job(index):
            return evaluate(module, grid[index], folder / f"P{index:03d}", text, corners, driver)

        with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
            results = dict(zip(keys, pool.map(job, range(len(grid)))))
        chosen = choose(results, bounds)
    except (spice.SpiceError, datasheet.DatasheetError, OSError) as error:
        print(f"drawn_sizing: {error}", file=sys.stderr)
        return 1
    (folder / "results.json").write_text(json.dumps(results, indent=1))
    Path(args.report).write_text(report(results, keys, chosen, bounds, run, command))
    print(f"chosen: {chosen}")
    print(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
