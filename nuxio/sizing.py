import argparse
import itertools
import json
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nuxio import datasheet, energy, flip, spice

ROOT = spice.ROOT
CELL = "LSUP_X1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.cdl"
DRIVER_NETLIST = energy.EXTRACTED / "sg13g2_inv_1.spice"
RUNS = ROOT / "build" / "sizing"
WORKERS = 2

ENERGY_CORNER = "typ"
FLIP_CORNERS = ("typ", "slow", "cold", "skew")
FAULT_CORNERS = ("slow", "cold", "skew")
PULLDOWNS = ("MN1", "MN2")
MARGIN = 0.25        # share of every delay limit kept for wiring capacitance
MARGIN_STEP = 0.05
DELAY_ROWS = ("lsup_x1_delay_typ", "lsup_x1_delay_slow")

# LAYOUT LIMITS (um)
HV_NMOS_L = 0.45
HV_NMOS_W_MAX = 1.9
LOAD_W = (0.3, 0.5)
LOAD_L = (0.4, 1.2)
OUTPUT_PMOS_L = 0.40
OUTPUT_PMOS_W_MAX = 0.96
LV_L = 0.13
LV_FINGER_W_MAX = 0.55
LV_FINGERS_MAX = 2
SERIES_L = 0.4


class SizingError(spice.SpiceError):
    pass


# SIZES

@dataclass(frozen=True)
class Sizes:
    core: str              # "reduced" (series PMOS MP2, MP4) or "plain"
    pulldown_w: float      # MN1, MN2
    load_w: float          # MP1, MP3
    load_l: float
    series_w: float        # MP2, MP4; 0 in the plain core
    lv_n_w: float          # MN0, total over its fingers
    lv_p_w: float          # MP0, total over its fingers
    lv_fingers: int
    output_n_w: float = 1.0
    output_p_w: float = 0.96

    def check(self):
        """Refuse sizes that the 16-site layout cannot hold."""
        problems = []
        if self.core not in ("reduced", "plain"):
            problems.append(f"core {self.core!r} is neither reduced nor plain")
        for name, width in (("pull-down", self.pulldown_w), ("output NMOS", self.output_n_w)):
            if not 0 < width <= HV_NMOS_W_MAX:
                problems.append(f"{name} W {width:g} um is past {HV_NMOS_W_MAX:g} um")
        widths = [("load", self.load_w)] + ([("series", self.series_w)] if self.core == "reduced" else [])
        for name, width in widths:
            if not LOAD_W[0] <= width <= LOAD_W[1]:
                problems.append(f"{name} PMOS W {width:g} um is outside {LOAD_W[0]:g} to {LOAD_W[1]:g} um")
        if not LOAD_L[0] <= self.load_l <= LOAD_L[1]:
            problems.append(f"load PMOS L {self.load_l:g} um is outside {LOAD_L[0]:g} to {LOAD_L[1]:g} um")
        if self.core == "plain" and self.series_w:
            problems.append("the plain core has no series PMOS")
        if not 0 < self.output_p_w <= OUTPUT_PMOS_W_MAX:
            problems.append(f"output PMOS W {self.output_p_w:g} um is past {OUTPUT_PMOS_W_MAX:g} um")
        if self.lv_fingers not in range(1, LV_FINGERS_MAX + 1):
            problems.append(f"{self.lv_fingers} fingers on an lv device")
        for name, width in (("lv NMOS", self.lv_n_w), ("lv PMOS", self.lv_p_w)):
            if not 0 < width / self.lv_fingers <= LV_FINGER_W_MAX:
                problems.append(f"{name} W {width:g} um on {self.lv_fingers} fingers is past "
                                f"{LV_FINGER_W_MAX:g} um a finger")
        if problems:
            raise SizingError("; ".join(problems))
        return self

    @property
    def label(self):
        series = f" s{self.series_w:g}" if self.core == "reduced" else ""
        return (f"{self.core[0]} n{self.pulldown_w:g} p{self.load_w:g}/{self.load_l:g}{series} "
                f"lv{self.lv_n_w:g}/{self.lv_p_w:g}x{self.lv_fingers} o{self.output_n_w:g}/{self.output_p_w:g}")


def grid():
    """The fixed grid of the study, contention-reduced core first."""
    points = []
    for pulldown, load_w, load_l, series, lv, output in itertools.product(
            (1.3, 1.6, 1.9), (0.3, 0.5), (0.4, 0.8), (0.3, 0.5), ((0.3, 0.55, 1), (0.55, 1.1, 2)),
            ((0.6, 0.5), (1.0, 0.5), (0.8, 0.7))):
        points.append(Sizes("reduced", pulldown, load_w, load_l, series, *lv, *output))
    for pulldown, load_w, load_l, output in itertools.product(
            (1.3, 1.6, 1.9), (0.3, 0.5), (0.6, 0.9, 1.2), ((0.6, 0.5), (1.0, 0.5))):
        points.append(Sizes("plain", pulldown, load_w, load_l, 0, 0.55, 1.1, 2, *output))
    return [point.check() for point in points]


# SCHEMATIC AND NETLIST

def header_lines(path=SCHEMATIC):
    """Title comment, .SUBCKT line and *. entries of the committed schematic."""
    if not Path(path).is_file():
        raise SizingError(f"no schematic at {path}")
    lines = Path(path).read_text().splitlines()
    kept = [lines[0]] if lines and lines[0].startswith("* ") else []
    inside = False
    for line in lines:
        if line.upper().startswith(".SUBCKT"):
            inside = True
            kept.append(line)
        elif inside and line.startswith("*."):
            kept.append(line)
        elif inside:
            break
    if not any(line.upper().startswith(f".SUBCKT {CELL}") for line in kept):
        raise SizingError(f"{path} has no .SUBCKT {CELL} line")
    return kept


def um(value):
    return f"{value:g}u"


def cdl_text(sizes, header=None):
    """The schematic of LSUP_X1 at the given sizes."""
    lv = f"l={um(LV_L)} ng={sizes.lv_fingers}"
    lines = list(header or header_lines())
    lines += ["* input inverter in the VDD12 island",
              f"MN0 AN A VSS VSS sg13_lv_nmos m=1 w={um(sizes.lv_n_w)} {lv}",
              f"MP0 AN A VDD12 VDD12 sg13_lv_pmos m=1 w={um(sizes.lv_p_w)} {lv}",
              "* pull-downs",
              f"MN1 XB A VSS VSS sg13_hv_nmos m=1 w={um(sizes.pulldown_w)} l={um(HV_NMOS_L)} ng=1",
              f"MN2 X AN VSS VSS sg13_hv_nmos m=1 w={um(sizes.pulldown_w)} l={um(HV_NMOS_L)} ng=1"]
    load = f"w={um(sizes.load_w)} l={um(sizes.load_l)} ng=1"
    if sizes.core == "reduced":
        series = f"w={um(sizes.series_w)} l={um(SERIES_L)} ng=1"
        lines += ["* cross-coupled loads, each with a series device gated by its own side's input",
                  f"MP1 PB X VDD33 VDD33 sg13_hv_pmos m=1 {load}",
                  f"MP2 XB A PB VDD33 sg13_hv_pmos m=1 {series}",
                  f"MP3 P XB VDD33 VDD33 sg13_hv_pmos m=1 {load}",
                  f"MP4 X AN P VDD33 sg13_hv_pmos m=1 {series}"]
    else:
        lines += ["* cross-coupled loads",
                  f"MP1 XB X VDD33 VDD33 sg13_hv_pmos m=1 {load}",
                  f"MP3 X XB VDD33 VDD33 sg13_hv_pmos m=1 {load}"]
    lines += ["* output inverter",
              f"MN5 Y XB VSS VSS sg13_hv_nmos m=1 w={um(sizes.output_n_w)} l={um(HV_NMOS_L)} ng=1",
              f"MP5 Y XB VDD33 VDD33 sg13_hv_pmos m=1 w={um(sizes.output_p_w)} l={OUTPUT_PMOS_L:.2f}u ng=1",
              ".ENDS"]
    return "\n".join(lines) + "\n"


def spice_text(cdl):
    """ngspice netlist of a CDL schematic: each M line calls the kit's sg13_hv or sg13_lv subcircuit."""
    lines = []
    for line in cdl.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Mm":
            if len(words) < 6 or not re.fullmatch(r"sg13_(hv|lv)_(nmos|pmos)", words[5]):
                raise SizingError(f"device line is not an sg13_hv or sg13_lv MOS: {line}")
            line = "X" + line
        out.append(line)
    return "\n".join(out) + "\n"


def devices(text):
    """Device lines of a netlist as (index, name, drain, gate, source, model)."""
    found = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and re.fullmatch(r"sg13_(hv|lv)_(nmos|pmos)", words[5]):
            found.append((index, words[0], words[1], words[2], words[3], words[5]))
    return found


def half_width(text, pulldown):
    """The netlist with pull-down MN1 (gate A) or MN2 (gate AN, made by the lv inverter) at half width."""
    # Devices are found by their nets, so an extracted netlist with numbered devices serves as well.
    # Every line of the pull-down is halved in W, AD and AS.
    found = devices(text)
    if pulldown == "MN1":
        gate = "A"
    else:
        inverters = {source if drain == "VSS" else drain
                     for _, _, drain, gate, source, model in found if model == "sg13_lv_nmos" and gate == "A"}
        if len(inverters) != 1:
            raise SizingError(f"no single lv inverter on A in the netlist ({len(inverters)} found)")
        gate = inverters.pop()
    targets = [index for index, _, drain, gate_net, source, model in found
               if model == "sg13_hv_nmos" and gate_net == gate and "VSS" in (drain, source)]
    if not targets:
        raise SizingError(f"no sg13_hv_nmos pull-down with gate {gate} in the netlist")
    lines = text.splitlines()
    for index in targets:
        lines[index] = re.sub(r"\b(w|ad|as)=([0-9.eE+-]+)([a-z]?)",
                              lambda match: f"{match.group(1)}={float(match.group(2)) / 2:g}{match.group(3)}",
                              lines[index])
    return "\n".join(lines) + "\n"


# LIMITS

def limits(path=spice.LIMITS):
    """Delay limits by corner and the energy limits of LSUP_X1, from the specification."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    try:
        delays = {corner: rows[name]["max"] for name in DELAY_ROWS for corner in rows[name]["corners"]}
        found = {"delay_ns": delays, "vdd33_fj": rows["lsup_x1_energy_vdd33"]["max"],
                 "vdd33_goal_fj": rows["lsup_x1_energy_vdd33_goal"]["max"],
                 "vdd12_fj": rows["lsup_x1_energy_vdd12"]["max"]}
    except KeyError as missing:
        raise SizingError(f"{path} has no {missing.args[0]} in the LSUP_X1 rows")
    if set(delays) != set(FLIP_CORNERS):
        raise SizingError(f"the delay rows of {path} cover {sorted(delays)}, the study runs {list(FLIP_CORNERS)}")
    return found


# RUNS

@dataclass
class Candidate:
    name: str
    netlist: Path
    folder: Path
    sizes: Sizes = None


def grid_candidates(folder, header=None):
    """The grid's points, each with its schematic and netlist written into its own folder."""
    header = header or header_lines()
    candidates, counts = [], {}
    for sizes in grid():
        prefix = sizes.core[0].upper()
        counts[prefix] = counts.get(prefix, 0) + 1
        name = f"{prefix}{counts[prefix]:03d}"
        point = Path(folder) / name
        point.mkdir(parents=True, exist_ok=True)
        cdl = cdl_text(sizes, header)
        (point / f"{CELL}.cdl").write_text(cdl)
        (point / f"{CELL}.spice").write_text(spice_text(cdl))
        candidates.append(Candidate(name, point / f"{CELL}.spice", point, sizes))
    return candidates


def netlist_candidates(netlists, folder):
    """One candidate for each given netlist of LSUP_X1, such as an extracted one."""
    candidates = []
    for index, path in enumerate(netlists, 1):
        path = Path(path).resolve()
        if not path.is_file():
            raise SizingError(f"no netlist at {path}")
        energy.subckt_ports(path.read_text(), CELL, path)
        name = f"N{index:03d}"
        candidates.append(Candidate(name, path, Path(folder) / name))
    return candidates


def jobs_of(candidate, driver, table):
    """(key, function, arguments) of every run of one candidate."""
    folder, netlists = candidate.folder, [candidate.netlist, driver]
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(("energy", ENERGY_CORNER), energy.measure,
             (CELL, table[ENERGY_CORNER], netlists, folder / "energy"))]
    for corner in FLIP_CORNERS:
        jobs.append((("flip", corner), flip.measure, (CELL, table[corner], netlists, folder / f"flip_{corner}")))
    text = Path(candidate.netlist).read_text()
    for pulldown in PULLDOWNS:
        faulty = folder / f"{CELL}_{pulldown.lower()}_half.spice"
        faulty.write_text(half_width(text, pulldown))
        for corner in FAULT_CORNERS:
            jobs.append(((pulldown, corner), flip.measure,
                         (CELL, table[corner], [faulty, driver], folder / f"{pulldown.lower()}_half_{corner}")))
    return jobs


def attempt(function, arguments):
    """Result of one run, or its error as a string so that the study goes on."""
    try:
        return function(*arguments)
    except spice.SpiceError as error:
        return f"{error}"


def collect(results):
    """Figures of one candidate from its runs, with the error of every run that failed."""
    figures = {"errors": [f"{' '.join(key)}: {value}" for key, value in results.items() if isinstance(value, str)]}
    found = results[("energy", ENERGY_CORNER)]
    figures["energy"] = found if isinstance(found, dict) else None
    figures["flip"] = {corner: None if isinstance(results[("flip", corner)], str) else results[("flip", corner)][0]
                       for corner in FLIP_CORNERS}
    figures["half"] = {pulldown: {corner: None if isinstance(results[(pulldown, corner)], str)
                                  else results[(pulldown, corner)][0] for corner in FAULT_CORNERS}
                       for pulldown in PULLDOWNS}
    return figures


def study(candidates, driver, table, workers=WORKERS, log=sys.stderr):
    """Figures of every candidate; a candidate whose folder holds figures of the same netlist keeps them."""
    found, pending = {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for candidate in candidates:
            kept = candidate.folder / "figures.json"
            text = Path(candidate.netlist).read_text()
            if kept.is_file():
                data = json.loads(kept.read_text())
                if data.get("netlist") == text:
                    found[candidate.name] = data["figures"]
                    continue
            futures = {key: pool.submit(attempt, function, arguments)
                       for key, function, arguments in jobs_of(candidate, driver, table)}
            pending[candidate.name] = (candidate, text, futures)
        for name, (candidate, text, futures) in pending.items():
            figures = collect({key: future.result() for key, future in futures.items()})
            (candidate.folder / "figures.json").write_text(json.dumps({"netlist": text, "figures": figures}, indent=1))
            found[name] = figures
            print(f"sizing: {name} {candidate.sizes.label if candidate.sizes else candidate.netlist} done"
                  + (f", {len(figures['errors'])} failed runs" if figures["errors"] else ""), file=log, flush=True)
    return {candidate.name: found[candidate.name] for candidate in candidates}


# CHOICE

def delay_of(figures, corner):
    found = figures["flip"][corner]
    return None if found is None else found["delay_ns"]


def caught_at(figures, pulldown, bounds):
    """Corners where the pull-down at half width flips later than the delay limit, or never."""
    return [corner for corner in FAULT_CORNERS
            if figures["half"][pulldown][corner] is not None
            and figures["half"][pulldown][corner]["delay_ns"] > bounds["delay_ns"][corner]]


def margin_of(figures, bounds):
    """Least share of its limit that any corner's delay leaves free."""
    delays = [delay_of(figures, corner) for corner in FLIP_CORNERS]
    if None in delays:
        return None
    return min(1 - delay / bounds["delay_ns"][corner] for delay, corner in zip(delays, FLIP_CORNERS))


def eligible(figures, bounds, margin):
    if figures["errors"] or figures["energy"] is None:
        return False
    kept = margin_of(figures, bounds)
    found = figures["energy"]
    return (kept is not None and kept >= margin - 1e-9
            and found["vdd33_fj"] <= bounds["vdd33_fj"] and found["vdd12_fj"] <= bounds["vdd12_fj"]
            and all(caught_at(figures, pulldown, bounds) for pulldown in PULLDOWNS))


def choose(results, bounds):
    """The chosen candidate and the margin it was chosen at, or (None, None)."""
    # The margin falls from MARGIN in steps of MARGIN_STEP until a candidate that meets the energy limits,
    # with both half-width faults caught, keeps it at every corner. Among those, one whose VDD12 energy
    # with the driver's meets the VDD12 limit goes first, and then the least VDD33 energy decides.
    margins = [round(MARGIN - step * MARGIN_STEP, 6) for step in range(round(MARGIN / MARGIN_STEP) + 1)]
    for margin in margins:
        ranked = []
        for name, figures in results.items():
            if eligible(figures, bounds, margin):
                found = figures["energy"]
                with_driver = found["vdd12_fj"] + found["driver_fj"] <= bounds["vdd12_fj"]
                ranked.append((not with_driver, found["vdd33_fj"], name))
        if ranked:
            return min(ranked)[2], margin
    return None, None


# TABLES

def ns(value, window=flip.WINDOW_NS):
    return "none" if value >= window else f"{value:.2f}"


def fj(value):
    return f"{value:.1f}"


def half_cell(figures, pulldown):
    return ", ".join("failed" if found is None else ns(found["delay_ns"])
                     for found in figures["half"][pulldown].values())


def size_cells(sizes):
    if sizes is None:
        return ["", "", "", "", ""]
    series = f"{sizes.series_w:g}" if sizes.core == "reduced" else ""
    return [f"{sizes.pulldown_w:g}", f"{sizes.load_w:g}/{sizes.load_l:g}", series,
            f"{sizes.lv_n_w:g}/{sizes.lv_p_w:g} x{sizes.lv_fingers}",
            f"{sizes.output_n_w:g}/{sizes.output_p_w:g}"]


def result_table(candidates, results, bounds, chosen):
    lines = ["| point | MN1, MN2 W | MP1, MP3 W/L | MP2, MP4 W | MN0/MP0 W | MN5/MP5 W | VDD33 (fJ) | "
             "VDD12 (fJ) | driver (fJ) | typ (ns) | slow (ns) | cold (ns) | skew (ns) | margin | "
             "MN1 half: slow, cold, skew (ns) | MN2 half: slow, cold, skew (ns) |",
             "|" + "---|" * 16]
    for candidate in candidates:
        figures = results[candidate.name]
        found = figures["energy"]
        energies = ["failed"] * 3 if found is None else [fj(found[key]) for key in ("vdd33_fj", "vdd12_fj", "driver_fj")]
        delays = ["failed" if delay_of(figures, corner) is None else ns(delay_of(figures, corner))
                  for corner in FLIP_CORNERS]
        margin = margin_of(figures, bounds)
        name = f"**{candidate.name}**" if candidate.name == chosen else candidate.name
        cells = ([name] + size_cells(candidate.sizes) + energies + delays
                 + ["" if margin is None else f"{margin * 100:.0f}%"]
                 + [half_cell(figures, pulldown) for pulldown in PULLDOWNS])
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def chosen_table(figures, bounds):
    """Rise and fall of the chosen candidate at every corner, and its half-width flips."""
    found = figures["energy"]
    lines = ["| figure | typ | slow | cold | skew | limit |", "|---|---|---|---|---|---|"]
    for edge in ("rise", "fall"):
        cells = [ns(figures["flip"][corner][f"delay_{edge}_ns"]) for corner in FLIP_CORNERS]
        limits = ", ".join(f"{bounds['delay_ns'][corner]:g}" for corner in ("typ", "slow"))
        lines.append(f"| delay, Y {edge} (ns) | " + " | ".join(cells) + f" | {limits} |")
    for pulldown in PULLDOWNS:
        for edge in ("rise", "fall"):
            cells = [ns(figures["half"][pulldown][corner][f"delay_{edge}_ns"]) for corner in FAULT_CORNERS]
            lines.append(f"| {pulldown} at half width, Y {edge} (ns) | | " + " | ".join(cells)
                         + f" | above {bounds['delay_ns']['slow']:g} at one corner |")
    rows = [("VDD33 energy, rising Y (fJ)", "vdd33_rise_fj", ""), ("VDD33 energy, falling Y (fJ)", "vdd33_fall_fj", ""),
            ("VDD33 energy per transition (fJ)", "vdd33_fj", f"{bounds['vdd33_fj']:g} (goal {bounds['vdd33_goal_fj']:g})"),
            ("VDD12 energy of the cell per transition (fJ)", "vdd12_fj", f"{bounds['vdd12_fj']:g}"),
            ("driver energy per transition (fJ)", "driver_fj", "")]
    for label, key, limit in rows:
        lines.append(f"| {label} | {fj(found[key])} | | | | {limit} |")
    total = found["vdd12_fj"] + found["driver_fj"]
    lines.append(f"| VDD12 energy of the cell and the driver (fJ) | {fj(total)} | | | | {bounds['vdd12_fj']:g} |")
    return lines


def report(candidates, results, bounds, chosen, margin, kit, run, command):
    lines = [f"Made by `{command}` on {run}.", ""]
    if chosen:
        figures = results[chosen]
        sizes = next(candidate.sizes for candidate in candidates if candidate.name == chosen)
        lines += [f"Chosen point {chosen}" + (f" ({sizes.label})" if sizes else "")
                  + f", chosen at a margin of {margin * 100:.0f}% of every delay limit."
                  + f" Its MN1 fault is caught at {', '.join(caught_at(figures, 'MN1', bounds))} and its MN2 fault"
                  + f" at {', '.join(caught_at(figures, 'MN2', bounds))}.", ""]
        lines += chosen_table(figures, bounds) + [""]
    else:
        lines += ["No point meets every limit with both half-width faults caught.", ""]
    if kit:
        lines += ["| kit cell at typ | VDD33 (fJ) | VDD12 (fJ) | driver (fJ) | rise (ns) | fall (ns) |",
                  "|---|---|---|---|---|---|",
                  f"| sg13g2_LevelUp | {fj(kit['kit_levelup_vdd33_fj'])} | {fj(kit['kit_levelup_vdd12_fj'])} | "
                  f"{fj(kit['kit_levelup_driver_fj'])} | {kit['kit_levelup_delay_rise_ns']:.2f} | "
                  f"{kit['kit_levelup_delay_fall_ns']:.2f} |", ""]
    for core, title in (("reduced", "Contention-reduced core"), ("plain", "Plain core"), (None, "Given netlists")):
        group = [candidate for candidate in candidates
                 if (candidate.sizes.core if candidate.sizes else None) == core]
        if group:
            lines += [f"### {title}", ""] + result_table(group, results, bounds, chosen) + [""]
    return "\n".join(lines)


# ENTRY POINT

def main(argv=None):
    parser = argparse.ArgumentParser(description="sizing study of LSUP_X1: energy at typ, flip delays and "
                                                 "half-width flips at every corner")
    parser.add_argument("--netlist", nargs="+", help="netlists of LSUP_X1 to evaluate in place of the grid")
    parser.add_argument("--driver", default=str(DRIVER_NETLIST), help="netlist of sg13g2_inv_1")
    parser.add_argument("--run", help="run folder (default build/sizing/COMMIT)")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    try:
        if args.workers not in range(1, WORKERS + 1):
            raise SizingError(f"at most {WORKERS} ngspice runs at a time")
        run = datasheet.run_name()
        folder = Path(args.run) if args.run else RUNS / run.split()[1]
        table = spice.corners()
        bounds = limits()
        driver = Path(args.driver).resolve()
        if not driver.is_file():
            raise SizingError(f"no netlist of sg13g2_inv_1 at {driver}; "
                              "signoff extract signoff/nuxio.toml sg13g2_inv_1 writes it")
        if args.netlist:
            candidates = netlist_candidates(args.netlist, folder)
        else:
            candidates = grid_candidates(folder)
        results = study(candidates, driver, table, args.workers)
        kit = attempt(energy.measure_kit, (table[ENERGY_CORNER], [driver], folder / "kit",
                                           energy.load_of(CELL)))
        if isinstance(kit, str):
            raise SizingError(f"kit cells: {kit}")
        chosen, margin = choose(results, bounds)
    except (spice.SpiceError, datasheet.DatasheetError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    command = "python3 -m nuxio.sizing" + (" " + " ".join(argv if argv is not None else sys.argv[1:])).rstrip()
    text = report(candidates, results, bounds, chosen, margin, kit, run, command)
    (folder / "tables.md").write_text(text + "\n")
    if chosen and any(candidate.name == chosen and candidate.sizes for candidate in candidates):
        (folder / f"{CELL}_chosen.cdl").write_text((folder / chosen / f"{CELL}.cdl").read_text())
    print(text)
    failed = [name for name, figures in results.items() if figures["errors"]]
    if failed:
        print(f"sizing: runs failed for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0 if chosen else 1


if __name__ == "__main__":
    sys.exit(main())
