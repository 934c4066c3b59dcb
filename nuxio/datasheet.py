import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nuxio import cdl, characterize, energy, flip, function, leakage, liberty, spice

ROOT = spice.ROOT
LIBRARIES = ROOT / "views" / "lib"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "views" / "lef"
CONFIG = ROOT / "signoff" / "nuxio.toml"
PENDING = ROOT / "signoff" / "pending"
PICTURES = ROOT / "doc" / "datasheets" / "pictures"
GENERATED = ("doc/datasheets", "doc/energy.md")  # rewritten by the run itself, so not a change to its inputs
CORNERS = ("typ", "slow")
FLIP_CORNERS = ("typ", "slow", "cold", "skew")
LEAKAGE_CORNER = "fast"
KIT_INVERTER = energy.KIT_INV.cell
POWER_UNITS_NW = {"pW": 1e-3, "nW": 1.0, "uW": 1e3, "mW": 1e6, "W": 1e9}
PLACES = {"ns": 3, "fJ": 1, "nA": 3}
RECEIVER_KEYS = ("threshold33_v", "threshold33_ratio", "threshold12_v", "threshold12_ratio", "delay33_rise_ns",
                 "delay33_fall_ns", "delay33_ns", "delay12_rise_ns", "delay12_fall_ns", "delay12_ns")
COREOFF_KEYS = ("held_error_ratio", "held_error_v", "static_na")


class DatasheetError(Exception):
    pass


def run_name(root=ROOT, generated=()):
    """The commit that the figures were made on, and whether the tree held changes outside GENERATED."""
    excluded = [f":(exclude){path}" for path in generated]
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", *excluded],
                                 cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot read the commit: {error}")
    return f"commit {commit}" + (" with uncommitted changes" if changes else "")


def read_libraries(folder=LIBRARIES):
    return {name: liberty.read(Path(folder) / f"nuxio_{name}.lib") for name in CORNERS}


def layout_picture(name):
    return f"{name}_layout.svg"


def delay_picture(name):
    return f"{name}_delay.svg"


def summary(cell):
    """The sentence of the CDL's title comment, after the cell name."""
    text = cdl.path_of(cell.name).read_text().splitlines()[0]
    match = re.match(rf"\*\s*{re.escape(cell.name)}:\s*(.+)$", text)
    if not match:
        raise DatasheetError(f"{cell.name}: the CDL's first line is no '* {cell.name}: description' comment")
    return match.group(1).strip()


def size_of(name, lef_dir=LEF):
    path = Path(lef_dir) / f"{name}.lef"
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text() if path.is_file() else "",
                      re.MULTILINE)
    if not match:
        raise DatasheetError(f"{name}: no SIZE in {path}")
    return float(match.group(1)), float(match.group(2))


def fixed(value, places=3):
    text = f"{value:.{places}f}"
    return text[1:] if float(text) == 0 and text.startswith("-") else text


def shown(value, unit):
    return f"{fixed(value, PLACES[unit])} {unit}" if unit in PLACES else f"{value:.4g} {unit}"


# CORNERS

def sheet_corners(name, flips, table, *others):
    """Names of the corners that the sheet's figures use, in the order of the limits file."""
    used = set(CORNERS) | {LEAKAGE_CORNER}
    for runs in (flips, *others):
        used |= {corner_name for cell, corner_name in (runs or {}) if cell == name}
    missing = sorted(used - set(table))
    if missing:
        raise DatasheetError(f"the limits file has no corner {', '.join(missing)}")
    return [corner_name for corner_name in table if corner_name in used]


def corner_lines(names, table):
    lines = ["| corner | process | VDD33 (V) | VDD12 (V) | temperature (C) |", "|---|---|---|---|---|"]
    for corner_name in names:
        corner = table[corner_name]
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd33:g} | {corner.vdd12:g} | {corner.temp:g} |")
    return lines


# LEAKAGE UNIT

def power_unit_nw(library):
    text = library.attributes.get("leakage_power_unit", "")
    match = re.fullmatch(r"\s*(1|10|100)\s*([pnum]?W)\s*", text)
    if not match:
        raise DatasheetError(f"the Liberty's leakage_power_unit {text!r} is not a power unit")
    return int(match.group(1)) * POWER_UNITS_NW[match.group(2)]


def supply_volts(library, corner, supply):
    """The supply's voltage at the corner, which the Liberty's voltage_map must give as well."""
    try:
        volts = characterize.volts(corner, supply)
    except characterize.CharacterizeError as error:
        raise DatasheetError(str(error))
    mapped = {args[0]: args[1] for args in library.complex.get("voltage_map", []) if len(args) == 2}
    if supply not in mapped:
        raise DatasheetError(f"the {corner.name} Liberty has no voltage_map for {supply}")
    try:
        listed = float(mapped[supply])
    except ValueError:
        raise DatasheetError(f"the {corner.name} Liberty maps {supply} to {mapped[supply]!r}, not a voltage")
    if abs(listed - volts) > 1e-6:
        raise DatasheetError(f"the {corner.name} Liberty maps {supply} to {listed:g} V, "
                             f"the corner gives it {volts:g} V")
    return volts


def leakage_na(power, supply, library, corner):
    """Leakage current in nA of one supply pin, from the Liberty's leakage power in its own unit."""
    return power * power_unit_nw(library) / supply_volts(library, corner, supply)


# FIGURES

def timing_rows(name, libraries, slew, load):
    rows = []
    for corner_name, library in libraries.items():
        group = library.one("cell", name)
        for pin in group.all("pin"):
            for timing in pin.all("timing"):
                values = [liberty.lookup(timing.one(kind), slew, load)
                          for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
                rows.append((arc_name(timing, pin), corner_name, values))
    return rows


def arc_name(timing, pin):
    """"A to Y", with the arc's condition where it has one."""
    name = f"{timing.attributes.get('related_pin', '?')} to {pin.args[0]}"
    return f"{name}, when {timing.attributes['when']}" if timing.attributes.get("when") else name


def level_word(level):
    return "high" if level else "low"


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def leakage_rows(name, libraries, table):
    """Liberty leakage per corner, input state and supply pin, as current in nA."""
    rows = []
    for corner_name, library in libraries.items():
        for group in library.one("cell", name).all("leakage_power"):
            supply = group.attributes.get("related_pg_pin", "")
            rows.append((corner_name, group.attributes.get("when", "any"), supply,
                         leakage_na(group.number("value"), supply, library, table[corner_name])))
    return rows


def bench_jobs(cells, corners, extracted, folder, wanted):
    """((cell, corner), (cell, corner, netlists, folder)) of each cell that WANTED takes, at each corner."""
    jobs = []
    for name in cells:
        if not wanted(cdl.read(name)):
            continue
        netlists = energy.extracted_netlists(name, extracted)
        for corner in corners:
            jobs.append(((name, corner.name), (name, corner, netlists, Path(folder) / name / corner.name)))
    return jobs


def level_up(cell, corner):
    """A cell for the flip bench: a level shifter whose every shifted input lies below its output."""
    return bool(characterize.shifted_inputs(cell)) and characterize.shift_type(cell, corner) == "LH"


def flip_figures(cells, corners, workers, extracted, folder):
    """Flip bench delays of each level-up shifter at each corner of its delay rows."""
    jobs = bench_jobs(cells, corners, extracted, folder, lambda cell: level_up(cell, corners[0]))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {key: pool.submit(flip.measure, *job) for key, job in jobs}
        return {key: future.result() for key, future in futures.items()}


def energy_figures(cells, corners, workers, extracted, folder):
    """Energy bench figures of each logic cell at each corner, beside the kit's cells."""
    jobs = bench_jobs(cells, corners, extracted, folder, lambda cell: cell.outputs)
    with ThreadPoolExecutor(max_workers=max(1, workers // 3)) as pool:
        futures = {key: pool.submit(energy.bench, *job) for key, job in jobs}
        return {key: future.result() for key, future in futures.items()}


def receiver_figures(cells, corners, workers, extracted, folder):
    """Receiver bench thresholds and delays of each cell with a PINSTATE input, at each corner."""
    jobs = bench_jobs(cells, corners, extracted, folder, lambda cell: cell.states)
    if not jobs:
        return {}
    from nuxio import receiver

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {key: (pool.submit(receiver.thresholds, name, corner, netlists, where / "thresholds"),
                         pool.submit(receiver.delays, name, corner, netlists, where / "delays",
                                     load_ff=energy.load_of(name)))
                   for key, (name, corner, netlists, where) in jobs}
        return {key: thresholds.result() | delays.result() for key, (thresholds, delays) in futures.items()}


def coreoff_figures(cells, corners, workers, extracted, folder):
    """Core-off bench figures of each cell with a PINENABLE input, at each corner."""
    jobs = bench_jobs(cells, corners, extracted, folder, lambda cell: cell.enables)
    if not jobs:
        return {}
    from nuxio import coreoff

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {key: pool.submit(coreoff.measure, *job) for key, job in jobs}
        return {key: future.result() for key, future in futures.items()}


def bench_figures(name, runs, keys, corners, bench):
    """The figures of one cell's bench by corner; a corner or a figure that is missing fails."""
    found = {}
    for corner_name in corners:
        if (name, corner_name) not in (runs or {}):
            raise DatasheetError(f"no {bench} bench figures of {name} at {corner_name}")
        figures = runs[(name, corner_name)]
        missing = [key for key in keys if key not in figures]
        if missing:
            raise DatasheetError(f"the {bench} bench gave no {', '.join(missing)} for {name} at {corner_name}")
        found[corner_name] = figures
    return found


# SPECIFICATION ROWS MISSED

@dataclass
class Missed:
    name: str
    figure: str
    limit: str
    corners: list
    measured: str


def read_config(config=CONFIG, root=ROOT):
    """[[spec]] rows and [[bench]] entries of the sign-off configuration and the files it includes."""
    paths, specs, benches = [Path(config)], {}, {}
    while paths:
        path = paths.pop(0)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {path}: {error}")
        included = data.get("include", [])
        paths += [Path(root) / name for name in ([included] if isinstance(included, str) else included)]
        for spec in data.get("spec", []):
            if spec.get("name") in specs:
                raise DatasheetError(f"specification row {spec.get('name')} is given twice")
            if "." not in spec.get("figure", "") or not ("min" in spec or "max" in spec):
                raise DatasheetError(f"{path}: specification row {spec.get('name')} has no SOURCE.NAME figure "
                                     "or no limit")
            specs[spec["name"]] = spec
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    return specs, benches


def pending_specs(path=PENDING):
    """(name, reason) of every nuxio:spec: row of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split(None, 1)
        if not words or not words[0].startswith("nuxio:spec:"):
            continue
        name = words[0].removeprefix("nuxio:spec:")
        if not name or len(words) < 2:
            raise DatasheetError(f"{path} line {number}: a pending row needs a spec row name and a reason")
        rows.append((name, words[1].strip()))
    return rows


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"from {spec['min']:g} to {spec['max']:g} {unit}".rstrip()
    if "max" in spec:
        return f"at most {spec['max']:g} {unit}".rstrip()
    return f"at least {spec['min']:g} {unit}".rstrip()


def row_cells(spec, benches, cells):
    """The cells among CELLS that a specification row judges, from its figure's cell or bench."""
    prefix = spec["figure"].split(".")[0]
    if prefix in cells:
        return [prefix]
    if prefix in benches:
        return [cell for cell in benches[prefix].get("cell", []) if cell in cells]
    return [cell for cell in cells if prefix.lower().startswith(cell.lower() + "_")]


def bench_runs(bench, cell, energies, flips, leak, receivers=None, coreoffs=None):
    """The sheet's own figures of a bench, by corner, or None when the sheet does not run that bench."""
    match = re.search(r"-m\s+nuxio\.(\w+)((?:\s+[^-\s]\S*)*)", bench.get("command", ""))
    if not match or cell not in match.group(2).split():
        return None
    module = match.group(1)
    if module == "energy":
        return {corner_name: figures for (name, corner_name), figures in energies.items() if name == cell}
    if module == "flip":
        return {corner_name: figures for (name, corner_name), (figures, _) in (flips or {}).items() if name == cell}
    if module == "leakage" and cell in leak:
        return {LEAKAGE_CORNER: {"cell_na": leak[cell], f"{cell.lower()}_na": leak[cell]}}
    for name, runs in (("receiver", receivers), ("coreoff", coreoffs)):
        if module == name:
            return {corner_name: figures for (found, corner_name), figures in (runs or {}).items() if found == cell}
    return None


def worst_figures(spec, values):
    """The greatest figure against a maximum and the least against a minimum, as (kind, corner, value)."""
    found = []
    if "min" in spec:
        corner_name = min(values, key=values.get)
        found.append(("least", corner_name, values[corner_name]))
    if "max" in spec:
        corner_name = max(values, key=values.get)
        found.append(("greatest", corner_name, values[corner_name]))
    return found


def measured_text(spec, runs, bench_name, reason, every=()):
    """The figure of the sheet's own run at the row's corners, or the pending row's reason. A row that names no
    corner holds at EVERY corner."""
    key = spec["figure"].split(".", 1)[1]
    corners = spec.get("corners") or list(every)
    if runs is None or not corners or any(corner_name not in runs for corner_name in corners):
        return f"from the pending list: {reason}"
    missing = [corner_name for corner_name in corners if key not in runs[corner_name]]
    if missing:
        raise DatasheetError(f"the {bench_name} bench gave no {key} at {', '.join(missing)}")
    values = {corner_name: runs[corner_name][key] for corner_name in corners}
    unit = spec.get("unit", "")
    parts = []
    for kind, corner_name, value in worst_figures(spec, values):
        inside = spec.get("min", value) <= value <= spec.get("max", value)
        parts.append((f"{kind} " if len(corners) > 1 else "") + f"{shown(value, unit)} at {corner_name}"
                     + ("" if inside else ", past the limit"))
    return ", ".join(parts) + f" ({bench_name} bench)"


def missed_rows(cells, energies, flips, leak, pending=PENDING, config=CONFIG, root=ROOT, receivers=None,
                coreoffs=None, corners=()):
    """The pending specification rows of each cell, with the sheet's own figure or the row's reason."""
    specs, benches = read_config(config, root)
    found = {cell: [] for cell in cells}
    for name, reason in pending_specs(pending):
        if name not in specs:
            raise DatasheetError(f"the pending row nuxio:spec:{name} names no specification row of {config}")
        spec = specs[name]
        bench_name = spec["figure"].split(".")[0]
        for cell in row_cells(spec, benches, cells):
            runs = (bench_runs(benches[bench_name], cell, energies, flips, leak, receivers, coreoffs)
                    if bench_name in benches else None)
            found[cell].append(Missed(name, spec["figure"], limit_text(spec), spec.get("corners", []),
                                      measured_text(spec, runs, bench_name, reason, corners)))
    return found


# PAGES

def cell_page(name, libraries, energies, leak, devices, run, flips=None, table=None, missed=None, receivers=None,
              coreoffs=None):
    cell = cdl.read(name)
    table = table if table is not None else spice.corners()
    typical = libraries["typ"].one("cell", name)
    width, height = size_of(name)
    slew = characterize.SLEWS_NS[len(characterize.SLEWS_NS) // 2]
    load = characterize.plan_load(name)
    receiver = bench_figures(name, receivers, RECEIVER_KEYS, table, "receiver") if cell.states else {}
    coreoff = bench_figures(name, coreoffs, COREOFF_KEYS, table, "core-off") if cell.enables else {}
    sources = ["views/lib", "the energy bench", "the flip bench", "the leakage bench"]
    if receiver:
        sources.append("the receiver bench")
    if coreoff:
        sources.append("the core-off bench")
    lines = [f"# {name}", "", f"Generated by nuxio/datasheet.py from {listed(sources)}; do not edit.",
             "", f"{name}: {summary(cell)}."]
    if cell.functions:
        lines += ["", "| output | function |", "|---|---|"]
        lines += [f"| {output} | {output} = {function.liberty(tree)} |"
                  for output, tree in cell.functions.items()]

    lines += ["", "## Pins", "", "| pin | direction | domain | highest voltage (V) | capacitance, typ (fF) |",
              "|---|---|---|---|---|"]
    for port in cell.ports:
        domain = cell.domains.get(port, "supply" if port in cell.supplies else "ground")
        capacitance = ""
        if port in cell.inputs:
            capacitance = fixed(typical.one("pin", port).number("capacitance") * 1000, 2)
        lines.append(f"| {port} | {cell.directions[port]} | {domain} | {cell.maxima[port]:g} | {capacitance} |")
    notes = [f"{pin} is held {level_word(level)} in every Liberty figure and has no timing arc of its own."
             for pin, level in cell.states.items()]
    for pin, level in cell.enables.items():
        others = {other: 0 for other in cell.inputs if other != pin}
        outputs = [f"{output} at {function.evaluate(tree, others | {pin: level})}"
                   for output, tree in cell.functions.items()]
        notes.append(f"{pin} is the isolation enable. Asserted {level_word(level)}, it holds {listed(outputs)} "
                     "whatever the other inputs do.")
    if notes:
        lines += ["", " ".join(notes)]

    lines += ["", "## Size", "",
              f"{width:g} um by {height:g} um, {typical.number('area'):g} um2. The layout is drawn in the kit's "
              "layer colours, each layer merged, with the cell outline dashed and the pins labelled.", "",
              f"![{name} layout](pictures/{layout_picture(name)})"]

    lines += ["", "## Corners", "", "The figures of this sheet are taken at these corners of the specification.", ""]
    lines += corner_lines(sheet_corners(name, flips, table, receivers if receiver else None,
                                        coreoffs if coreoff else None), table)

    if cell.outputs:
        lines += ["", "## Timing", "",
                  f"Liberty figures at an input slew of {slew:g} ns (20 to 80 %) and a load of {load * 1000:g} fF. "
                  "Delays run from the input's 50 % point to the output's 50 % point, each in its own domain."]
        if receiver:
            when = function.when(cell.states)
            lines += ["", f"The Liberty of {name} is its 3.3 V mode. Every figure in it was taken with "
                      f"{listed([f'{pin} held {level_word(level)}' for pin, level in cell.states.items()])}, and "
                      f"each arc carries the condition {when} (when and sdf_cond), so a tool that simulates the "
                      "arc again holds it as well. The 1.2 V mode is timed by the receiver bench alone, whose "
                      "figures for both modes are given in the section Receiver."]
        lines += ["", "| arc | corner | rise delay (ns) | fall delay (ns) | rise transition (ns) | "
                  "fall transition (ns) |", "|---|---|---|---|---|---|"]
        for arc, corner_name, values in timing_rows(name, libraries, slew, load):
            lines.append(f"| {arc} | {corner_name} | " + " | ".join(fixed(value) for value in values) + " |")
        lines += ["", f"The delay of each arc against load at the same slew, from the same Liberty (typ solid, "
                  "slow dashed):", "", f"![{name} delay against load](pictures/{delay_picture(name)})"]

        driver = energy.driver_of(name).cell
        shifted = [(corner_name, flips[(name, corner_name)]) for corner_name in FLIP_CORNERS
                   if flips and (name, corner_name) in flips]
        if shifted:
            lines += ["", "## Flip", "",
                      f"The flip bench drives the input with {driver} on its own supply and loads the output with "
                      f"{load * 1000:g} fF. A delay printed as the bench's window ({flip.WINDOW_NS:g} ns) is a lower "
                      "bound: the output did not cross within it.", "",
                      "| corner | rise delay (ns) | fall delay (ns) |", "|---|---|---|"]
            for corner_name, (figures, _) in shifted:
                lines.append(f"| {corner_name} | {fixed(figures['delay_rise_ns'])} | {fixed(figures['delay_fall_ns'])} |")

        if receiver:
            lines += ["", "## Receiver", "",
                      f"The receiver bench measures {name} in both modes, the 3.3 V mode with "
                      f"{listed([f'{pin} high' for pin in cell.states])} and the 1.2 V mode with "
                      f"{listed([f'{pin} low' for pin in cell.states])}, with {load * 1000:g} fF on the output. "
                      "The threshold is the input level at which the output switches, given in V and as a share "
                      "of the mode's own supply (VDD33 or VDD12). Delays run from the input's 50 % point to the "
                      "output's 50 % point. A is driven by INV_X1 on VDD33 in the 3.3 V mode and by "
                      f"{KIT_INVERTER} on VDD12 in the 1.2 V mode, and a slower edge on A lengthens the 1.2 V-mode "
                      "delay.", "",
                      "| corner | threshold, 3.3 V mode (V) | share of VDD33 | threshold, 1.2 V mode (V) | "
                      "share of VDD12 | delay, 3.3 V mode, rise / fall (ns) | delay, 1.2 V mode, rise / fall (ns) |",
                      "|---|---|---|---|---|---|---|"]
            for corner_name, figures in receiver.items():
                lines.append(f"| {corner_name} | {fixed(figures['threshold33_v'])} | "
                             f"{fixed(figures['threshold33_ratio'])} | {fixed(figures['threshold12_v'])} | "
                             f"{fixed(figures['threshold12_ratio'])} | {rise_fall(figures, 'delay33')} | "
                             f"{rise_fall(figures, 'delay12')} |")

        if coreoff:
            enables = listed([f"{pin} asserted {level_word(level)}" for pin, level in cell.enables.items()])
            lines += ["", "## Core off", "",
                      f"The core-off bench holds VDD12 at 0 V with {enables}. The held error is the distance of "
                      "the output from the rail it is held at, in V and as a share of the output's supply, and the "
                      "static current is drawn from VDD33.", "",
                      "| corner | held error (V) | held error, share of supply | static current (nA) |",
                      "|---|---|---|---|"]
            for corner_name, figures in coreoff.items():
                lines.append(f"| {corner_name} | {fixed(figures['held_error_v'])} | "
                             f"{fixed(figures['held_error_ratio'])} | {fixed(figures['static_na'])} |")

        side = energy.cell_pins(name).side_levels()
        side_text = f" The other inputs are held at {listed([f'{pin} = {level}' for pin, level in side.items()])}." \
            if side else ""
        lines += ["", "## Energy", "",
                  f"Energy per transition drawn from each supply pin, with the input driven by {driver} on its own "
                  f"supply and {load * 1000:g} fF on the output.{side_text} The kit's {KIT_INVERTER} runs in the "
                  f"same bench on VDD12 with the same load, driven by {KIT_INVERTER}.", "",
                  f"| corner | supply | rise (fJ) | fall (fJ) | mean (fJ) | driver (fJ) | {KIT_INVERTER}, VDD12 mean (fJ) |",
                  "|---|---|---|---|---|---|---|"]
        negative = False
        for corner_name in CORNERS:
            figures = energies[(name, corner_name)]
            for supply in cell.supplies:
                key = supply.lower()
                rise, fall = figures[f"{key}_rise_fj"], figures[f"{key}_fall_fj"]
                negative |= float(fixed(rise, 1)) < 0 or float(fixed(fall, 1)) < 0
                lines.append(f"| {corner_name} | {supply} | {fixed(rise, 1)} | {fixed(fall, 1)} | "
                             f"{fixed(figures[f'{key}_fj'], 1)} | {fixed(figures['driver_fj'], 1)} | "
                             f"{fixed(figures['kit_inv_vdd12_fj'], 1)} |")
        if negative:
            lines += ["", "A negative energy is charge returned to the supply through coupling capacitance while "
                      "a node that it drives falls, the cell's output or, in a level shifter, the output of its "
                      "input inverter."]

    lines += ["", "## Leakage", "",
              "The Liberty gives leakage as power per supply pin. It is shown here as current, the power divided by "
              "that supply's voltage at the corner.", "",
              "| corner | input state | supply | leakage (nA) |", "|---|---|---|---|"]
    for corner_name, state, supply, current in leakage_rows(name, libraries, table):
        lines.append(f"| {corner_name} | {state} | {supply} | {current:.3g} |")
    lines += ["", f"The leakage bench gives {leak[name]:.3g} nA from all supplies in the worst input state at the "
              f"{LEAKAGE_CORNER} corner."]
    if not devices[name]:
        lines[-1] += (f" The extracted netlist of {name} holds no device, only wiring capacitance, so its leakage "
                      "is zero by construction and says only that the cell adds no path between its supplies.")

    lines += ["", "## Specification rows missed", ""]
    rows = (missed or {}).get(name, [])
    if rows:
        lines += [f"The pending list of sign-off holds these rows of the specification against {name}. A measured "
                  "figure comes from this sheet's own run of the row's bench, the worst at the row's corners. "
                  "A row whose bench this sheet does not run quotes the pending list's reason.", "",
                  "| row | figure | limit | corners | measured |", "|---|---|---|---|---|"]
        for row in rows:
            lines.append(f"| {row.name} | {row.figure} | {row.limit} | {', '.join(row.corners) or 'every'} | "
                         f"{row.measured.replace('|', '/')} |")
    else:
        lines.append(f"The pending list of sign-off holds no row of the specification against {name}.")

    lines += ["", "## Source", "",
              f"The figures and pictures were made by `make datasheets` on {run}, from the netlist that "
              "`signoff extract` writes and the layout in build/gds."]
    return "\n".join(lines) + "\n"


def rise_fall(figures, kind):
    return f"{fixed(figures[f'{kind}_rise_ns'])} / {fixed(figures[f'{kind}_fall_ns'])}"


def energy_page(cells, energies, libraries, run, table=None):
    table = table if table is not None else spice.corners()
    lines = ["# Energy per transition", "",
             "Generated by nuxio/datasheet.py from the energy bench; do not edit.", "",
             "Each cell is driven by the driver of its input's domain (INV_X1 on VDD33 for a 3.3 V input, "
             f"{KIT_INVERTER} on VDD12 for a 1.2 V input) and loaded with the load of the specification. The "
             f"driver's own input is an ideal ramp of {energy.EDGE_NS * 1000:g} ps (0 to 100 %). The library reports "
             f"each cell's energy and delay against the kit inverter, so {KIT_INVERTER} and sg13g2_LevelUp run in "
             f"the same bench with the same load and corner, driven by {KIT_INVERTER}. The LevelUp figures come "
             "from the kit's schematic netlist, without wiring capacitance, because `signoff extract` finds no "
             "schematic for an I/O cell.", "",
             "The bench runs at these corners of the specification.", ""]
    lines += corner_lines([name for name in table if name in CORNERS], table)

    lines += ["", "## Delay", "",
              "Delays run from the input's 50 % point to the output's 50 % point, each in its own domain. They belong "
              "to the slew that the driver gives, which the bench measures at the input of the cell under test "
              f"(20 to 80 % of the input's domain), so {KIT_INVERTER}'s input slew is listed beside its delay.", "",
              "| cell | corner | load (fF) | input slew rise / fall (ns) | delay rise / fall (ns) | "
              f"{KIT_INVERTER}, input slew rise / fall (ns) | {KIT_INVERTER}, delay rise / fall (ns) | "
              "sg13g2_LevelUp, delay rise / fall (ns) |",
              "|---|---|---|---|---|---|---|---|"]
    for name in cells:
        for corner_name in CORNERS:
            if (name, corner_name) not in energies:
                continue
            figures = energies[(name, corner_name)]
            lines.append(f"| {name} | {corner_name} | {characterize.plan_load(name) * 1000:g} | " + " | ".join(
                rise_fall(figures, kind) for kind in ("input", "delay", "kit_inv_input", "kit_inv_delay",
                                                      "kit_levelup_delay")) + " |")

    lines += ["", "## Energy", "",
              "Energy is the time integral of supply current times supply voltage per supply pin, the mean of the "
              "rising and the falling output.", "",
              "| cell | corner | VDD33 (fJ) | VDD12 (fJ) | driver (fJ) | "
              f"{KIT_INVERTER}, VDD12 (fJ) | sg13g2_LevelUp, VDD33 / VDD12 (fJ) |",
              "|---|---|---|---|---|---|---|"]
    for name in cells:
        for corner_name in CORNERS:
            if (name, corner_name) not in energies:
                continue
            figures = energies[(name, corner_name)]
            vdd12 = fixed(figures["vdd12_fj"], 1) if "vdd12_fj" in figures else "none"
            lines.append(
                f"| {name} | {corner_name} | {fixed(figures['vdd33_fj'], 1)} | {vdd12} | "
                f"{fixed(figures['driver_fj'], 1)} | {fixed(figures['kit_inv_vdd12_fj'], 1)} | "
                f"{fixed(figures['kit_levelup_vdd33_fj'], 1)} / {fixed(figures['kit_levelup_vdd12_fj'], 1)} |")
    lines += ["", f"The figures were made by `make datasheets` on {run}."]
    return "\n".join(lines) + "\n"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheets and the energy report from Liberty and the benches")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--runs", default=str(ROOT / "build" / "datasheet"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    try:
        run = run_name(generated=GENERATED)
        table = spice.corners()
        libraries = read_libraries()
        pictures = Path(args.out) / "datasheets" / "pictures"
        for name in args.cells:
            names = [layout_picture(name)] + ([delay_picture(name)] if cdl.read(name).outputs else [])
            absent = [picture for picture in names if not (pictures / picture).is_file()]
            if absent:
                raise DatasheetError(f"no picture {', '.join(absent)} in {pictures}; nuxio.pictures writes them")
        energies = energy_figures(args.cells, [table[name] for name in CORNERS], args.workers,
                                  args.extracted, args.runs)
        flips = flip_figures(args.cells, [table[name] for name in FLIP_CORNERS], args.workers,
                             args.extracted, Path(args.runs) / "flip")
        receivers = receiver_figures(args.cells, list(table.values()), args.workers, args.extracted,
                                     Path(args.runs) / "receiver")
        coreoffs = coreoff_figures(args.cells, list(table.values()), args.workers, args.extracted,
                                   Path(args.runs) / "coreoff")
        netlists = {name: characterize.netlist_of(name, args.extracted)[0] for name in args.cells}
        leak = {name: sum(currents.values()) for name, (_, currents) in
                leakage.measure(args.cells, table[LEAKAGE_CORNER], "\n".join(netlists.values()),
                                Path(args.runs) / "leakage", workers=args.workers).items()}
        devices = {name: len(re.findall(r"(?im)^[xm]\S*\s", text)) for name, text in netlists.items()}
        missed = missed_rows(args.cells, energies, flips, leak, receivers=receivers, coreoffs=coreoffs,
                             corners=list(table))
        pages = {Path(args.out) / "datasheets" / f"{name}.md":
                 cell_page(name, libraries, energies, leak, devices, run, flips, table, missed, receivers, coreoffs)
                 for name in args.cells}
        pages[Path(args.out) / "energy.md"] = energy_page(args.cells, energies, libraries, run, table)
    except (DatasheetError, characterize.CharacterizeError, cdl.CdlError, liberty.LibertyError,
            spice.SpiceError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path, text in pages.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
