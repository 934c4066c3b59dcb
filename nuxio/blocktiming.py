import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from nuxio import cdl, energy, function, spice

ROOT = spice.ROOT
DESIGN = "central"
BLOCK = ROOT / "build" / "block"
SDC = ROOT / "block" / "block.sdc"
LIBERTY = ROOT / "views" / "lib"
KIT_LIBERTY = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
KIT_CORNERS = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
SUPPLIES = ("VDD33", "VDD12", "VSS")   # supply ports of the routed netlist
SECTIONS = ("read", "annotation", "check_setup", "connections", "setup", "hold", "slack", "end")
STA_LIMIT_S = 120
MATCH_NS = 0.0001    # a path's slack against the worst slack, at the report's four digits

# PATH SIMULATION
RAMP_NS = 0.01       # driver input, 0 to 100 %
START_NS = 0.5
WINDOW_NS = 10.0
STEP_NS = 0.002


class BlockTimingError(spice.SpiceError):
    pass


@dataclass
class Step:
    pin: str         # port or instance/pin
    cell: str        # "in" or "out" for a port
    edge: str        # "^" or "v"
    time_ns: float

    @property
    def instance(self):
        return self.pin.rpartition("/")[0]


@dataclass
class TimingPath:
    start: str
    end: str
    input_delay_ns: float
    arrival_ns: float
    slack_ns: float
    steps: list

    @property
    def delay_ns(self):
        return self.arrival_ns - self.input_delay_ns

    def describe(self):
        cells = [f"{step.instance} ({step.cell})" for step in self.steps if step.instance and step.pin.endswith("/Y")]
        return " -> ".join([f"{self.start} {self.steps[0].edge}"] + cells + [f"{self.end} {self.steps[-1].edge}"])


@dataclass
class Stage:
    instance: str
    cell: str
    pin: str         # the path's input pin
    edge: str        # output edge
    net: str         # output net


@dataclass
class Report:
    unannotated: list
    partly_annotated: list
    warnings: dict                              # check_setup: what it found -> names
    pins: dict = field(default_factory=dict)    # net -> [(pin, direction, cell, timing arcs from the pin)]
    ports: dict = field(default_factory=dict)   # port -> (direction, load in F)
    setup: TimingPath = None
    hold: TimingPath = None
    setup_slack_ns: float = None
    hold_slack_ns: float = None

    def net_of(self):
        """The net on each instance pin."""
        return {pin: net for net, entries in self.pins.items() for pin, *_ in entries}


# STA SCRIPT

def liberty_files(corner):
    """Our Liberty and the kit's standard-cell Liberty of one corner."""
    ours = LIBERTY / f"nuxio_{corner.name}.lib"
    if not ours.is_file():
        held = sorted(path.name for path in LIBERTY.glob("nuxio_*.lib"))
        raise BlockTimingError(f"no Liberty of corner {corner.name} at {ours}, so the block is not timed there "
                               f"({LIBERTY.relative_to(ROOT)} holds {', '.join(held) or 'none'})")
    if corner.name not in KIT_CORNERS:
        raise BlockTimingError(f"no standard-cell Liberty of the kit is chosen for corner {corner.name}")
    kit = spice.pdk_root() / KIT_LIBERTY / KIT_CORNERS[corner.name]
    if not kit.is_file():
        raise BlockTimingError(f"no standard-cell Liberty of the kit at {kit}")
    check_conditions(ours, corner.vdd33, corner.temp, {"VDD12": corner.vdd12})
    check_conditions(kit, corner.vdd12, corner.temp)
    return ours, kit


def check_conditions(path, volts, temp, supplies=None):
    """The Liberty's nominal voltage, temperature and voltage_map entries are those of the corner."""
    text = Path(path).read_text(errors="replace")
    found = {}
    for key in ("nom_voltage", "nom_temperature"):
        match = re.search(rf"^\s*{key}\s*:\s*(\S+?)\s*;", text, re.MULTILINE)
        if not match:
            raise BlockTimingError(f"{path} has no {key}")
        found[key] = number(match.group(1), f"{path}: {key}")
    for supply in supplies or {}:
        match = re.search(rf"^\s*voltage_map\s*\(\s*{supply}\s*,\s*(\S+?)\s*\)", text, re.MULTILINE)
        if not match:
            raise BlockTimingError(f"{path} has no voltage_map of {supply}")
        found[supply] = number(match.group(1), f"{path}: voltage_map of {supply}")
    wanted = {"nom_voltage": volts, "nom_temperature": temp} | dict(supplies or {})
    wrong = [f"{key} {found[key]:g} where the corner has {value:g}" for key, value in wanted.items()
             if abs(found[key] - value) > 1e-6]
    if wrong:
        raise BlockTimingError(f"{path}: " + ", ".join(wrong))


def script(liberty, netlist, spef, sdc=SDC):
    """OpenSTA commands, each group of reports under a line '== SECTION =='."""
    liberty = [Path(path).resolve() for path in liberty]
    netlist, spef, sdc = (Path(path).resolve() for path in (netlist, spef, sdc))
    for path in [*liberty, netlist, spef, sdc]:
        if not path.is_file():
            raise BlockTimingError(f"no {path.name} at {path}")
    return "\n".join([
        'puts "== read =="',
        *(f"read_liberty {{{path}}}" for path in liberty),
        f"read_verilog {{{netlist}}}",
        f"link_design {DESIGN}",
        f"read_sdc {{{sdc}}}",
        f"read_spef {{{spef}}}",
        'puts "== annotation =="',
        "report_parasitic_annotation -report_unannotated",
        'puts "== check_setup =="',
        "check_setup -verbose",
        'puts "== connections =="',
        "foreach net [get_nets *] {",
        "    foreach pin [get_pins -quiet -of_objects $net] {",
        '        puts "pin [get_full_name $net] [get_full_name $pin] [get_property $pin direction] '
        '[get_property [get_cells -of_objects $pin] ref_name] [llength [get_timing_edges -from $pin]]"',
        "    }",
        "}",
        "foreach port [get_ports *] {",
        '    puts "port [get_full_name $port] [get_property $port direction] [sta::port_ext_pin_cap $port max]"',
        "}",
        'puts "== setup =="',
        "report_checks -path_delay max -fields {fanout cap slew input_pins} -digits 4",
        'puts "== hold =="',
        "report_checks -path_delay min -fields {fanout cap slew input_pins} -digits 4",
        'puts "== slack =="',
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        'puts "== end =="',
    ]) + "\n"


def run_sta(text, folder):
    """Run one OpenSTA script in its folder and return what it printed."""
    if shutil.which("sta") is None:
        raise BlockTimingError("sta (OpenSTA) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sta.tcl").write_text(text)
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", "sta.tcl"], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=STA_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BlockTimingError(f"sta ran past {STA_LIMIT_S} s in {folder}")
    output = done.stdout
    (folder / "sta.out").write_text(output)
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*Error\b", line)]
    if done.returncode != 0 or errors:
        said = (errors or output.strip().splitlines() or ["nothing"])[-1]
        raise BlockTimingError(f"sta exited {done.returncode} in {folder}: {said}")
    return output


# STA OUTPUT

def sections(text):
    """The lines under each '== SECTION ==' line; what comes before the first is OpenSTA's banner."""
    found, current = {}, None
    for line in text.splitlines():
        match = re.fullmatch(r"== (\w+) ==", line.strip())
        if match:
            current = match.group(1)
            if current in found:
                raise BlockTimingError(f"the STA output holds the section {current} twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise BlockTimingError(f"the STA output has no {', '.join(missing)} section")
    return found


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BlockTimingError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise BlockTimingError(f"{where}: {text!r} is not a finite number")
    return value


def counted_names(lines, heading, where):
    """Names listed under each line that HEADING matches, whose count group gives how many follow."""
    found, position = {}, 0
    while position < len(lines):
        line = lines[position].strip()
        position += 1
        if not line:
            continue
        match = heading.fullmatch(line)
        if not match:
            raise BlockTimingError(f"{where}: an unexpected line {line!r}")
        count, kind = int(match.group("count")), match.group("kind")
        names = [entry.strip() for entry in lines[position:position + count]]
        if len(names) < count or not all(names) or any(heading.fullmatch(name) for name in names):
            raise BlockTimingError(f"{where}: {line!r} is followed by fewer than {count} names")
        found.setdefault(kind, []).extend(names)
        position += count
    return found


ANNOTATION = re.compile(r"Found (?P<count>\d+) (?P<kind>unannotated|partially unannotated) drivers\.")
WARNING = re.compile(r"Warning: There (?:are|is) (?P<count>\d+) (?P<kind>[a-z_ /]+?)\.")


def parse_annotation(lines):
    found = counted_names(lines, ANNOTATION, "report_parasitic_annotation")
    if set(found) != {"unannotated", "partially unannotated"}:
        raise BlockTimingError("report_parasitic_annotation did not give both counts of drivers")
    return found["unannotated"], found["partially unannotated"]


def parse_check_setup(lines):
    return counted_names(lines, WARNING, "check_setup")


def parse_connections(lines):
    pins, ports = {}, {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "pin" and len(words) == 6 and words[5].isdigit():
            pins.setdefault(words[1], []).append((*words[2:5], int(words[5])))
        elif words[0] == "port" and len(words) == 4:
            ports[words[1]] = (words[2], number(words[3], f"load of port {words[1]}"))
        else:
            raise BlockTimingError(f"connections: an unexpected line {line.strip()!r}")
    if not pins or not ports:
        raise BlockTimingError("connections: STA listed no pin or no port")
    return pins, ports


PATH_LINE = re.compile(r"^\s*(?P<numbers>(?:-?\d+\.\d+\s+|\d+\s+)*)(?:(?P<edge>[v^])\s+)?(?P<text>\S.*?)\s*$")
TIMES = ("input external delay", "data arrival time", "slack")
OTHER_LINES = re.compile(r"clock \S+ \((rise|fall) edge\)|clock network delay \((ideal|propagated)\)|"
                         r"clock reconvergence pessimism|output external delay|data required time")


def parse_path(lines, where):
    """The one path of a report_checks section."""
    heads, steps, times = {}, [], {}
    for line in lines:
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"}:
            continue
        head = re.fullmatch(r"(Startpoint|Endpoint|Path Group|Path Type): (\S+).*", stripped)
        if head:
            if head.group(1) in heads:
                raise BlockTimingError(f"{where}: the report holds more than one path")
            heads[head.group(1)] = head.group(2)
            continue
        if stripped == "No paths found.":
            raise BlockTimingError(f"{where}: STA found no path")
        if re.fullmatch(r"(Fanout\s+)?(Cap\s+)?(Slew\s+)?Delay\s+Time\s+Description", stripped):
            continue
        match = PATH_LINE.match(line)
        values = match.group("numbers").split() if match else []
        if not values:
            raise BlockTimingError(f"{where}: an unexpected line {stripped!r}")
        values = [number(value, f"{where}, line {stripped!r}") for value in values]
        text, edge = match.group("text"), match.group("edge")
        pin = re.fullmatch(r"(\S+) \((\S+)\)", text)
        key = re.sub(r" \((MET|VIOLATED)\)$", "", text)
        if key in TIMES:
            times.setdefault(key, values[-1])
        elif pin and edge:
            steps.append(Step(pin.group(1), pin.group(2), edge, values[-1]))
        elif not OTHER_LINES.fullmatch(text):
            raise BlockTimingError(f"{where}: an unexpected line {stripped!r}")
    missing = [name for name in ("Startpoint", "Endpoint") if name not in heads]
    missing += [name for name in TIMES if name not in times]
    if missing:
        raise BlockTimingError(f"{where}: the path report has no {', '.join(missing)}")
    if not steps or steps[0].cell != "in" or steps[-1].cell != "out":
        raise BlockTimingError(f"{where}: the path does not run from an input port to an output port")
    return TimingPath(heads["Startpoint"], heads["Endpoint"], times["input external delay"], times["data arrival time"],
                times["slack"], steps)


def parse_slack(lines):
    found = {}
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match or match.group(1) in found:
            raise BlockTimingError(f"report_worst_slack: an unexpected line {line.strip()!r}")
        found[match.group(1)] = number(match.group(2), f"worst {match.group(1)} slack")
    if set(found) != {"max", "min"}:
        raise BlockTimingError("report_worst_slack gave no " + " and no ".join(sorted({"max", "min"} - set(found)))
                               + " slack")
    return found["max"], found["min"]


def parse(text):
    """Every report of one STA run; a line that no report explains fails."""
    parts = sections(text)
    for name in ("read", "end"):
        said = [line.strip() for line in parts[name] if line.strip()]
        if said:
            raise BlockTimingError(f"STA said in the {name} section: {said[0]}")
    unannotated, partly = parse_annotation(parts["annotation"])
    report = Report(unannotated, partly, parse_check_setup(parts["check_setup"]))
    report.pins, report.ports = parse_connections(parts["connections"])
    report.setup = parse_path(parts["setup"], "setup path")
    report.hold = parse_path(parts["hold"], "hold path")
    report.setup_slack_ns, report.hold_slack_ns = parse_slack(parts["slack"])
    return report


# JUDGEMENT

def idle_supplies(report):
    """The supply ports that join no instance pin, which STA can neither annotate nor constrain."""
    return [name for name in SUPPLIES
            if report.ports.get(name, ("",))[0] == "bidirect" and name not in report.pins]


def untimed_pins(report):
    """Input pins that no timing arc leaves: those that their cell's schematic holds (PINSTATE), and the others."""
    held, others = [], []
    for entries in report.pins.values():
        for pin, direction, cell, arcs in entries:
            if direction != "input" or arcs:
                continue
            try:
                states = cdl.read(cell).states
            except cdl.CdlError:
                states = {}
            (held if pin.rpartition("/")[2] in states else others).append(pin)
    return sorted(held), sorted(others)


def judge(report):
    """Figures of a run whose every net is annotated, every endpoint constrained and every pin timed."""
    idle = set(idle_supplies(report))
    net_of = report.net_of()

    def nets(drivers):
        return ", ".join(f"{net_of[name]} (driven by {name})" if name in net_of else name for name in drivers)

    problems = []
    if unannotated := [name for name in report.unannotated if name not in idle]:
        problems.append(f"the SPEF annotates no parasitics on {nets(unannotated)}")
    if report.partly_annotated:
        problems.append(f"the SPEF annotates {nets(report.partly_annotated)} only in part")
    for kind, names in report.warnings.items():
        if left := [name for name in names if name not in idle]:
            problems.append(f"check_setup lists {', '.join(left)} under {kind}")
    if untimed := untimed_pins(report)[1]:
        problems.append(f"no timing arc leaves {', '.join(untimed)}, so the paths through them end untimed")
    for path, worst, kind in ((report.setup, report.setup_slack_ns, "setup"),
                              (report.hold, report.hold_slack_ns, "hold")):
        if abs(path.slack_ns - worst) > MATCH_NS:
            problems.append(f"the reported {kind} path has slack {path.slack_ns:g} ns, the worst {kind} slack "
                            f"is {worst:g} ns")
    if problems:
        raise BlockTimingError("; ".join(problems))
    return {"worst_slack_ns": min(report.setup_slack_ns, report.hold_slack_ns),
            "setup_slack_ns": report.setup_slack_ns,
            "hold_slack_ns": report.hold_slack_ns,
            "setup_path_ns": report.setup.delay_ns}


# PATH IN NGSPICE

def spef_capacitance(path):
    """Total capacitance of each net of a SPEF file, in pF."""
    path = Path(path)
    if not path.is_file():
        raise BlockTimingError(f"no SPEF at {path}")
    names, totals, scale = {}, {}, None
    units = {"PF": 1.0, "FF": 1e-3, "NF": 1e3}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:1] == ["*C_UNIT"] and len(words) == 3 and words[2].upper() in units:
            scale = number(words[1], f"{path}: *C_UNIT") * units[words[2].upper()]
        elif len(words) == 2 and re.fullmatch(r"\*\d+", words[0]):
            names[words[0]] = words[1].replace("\\", "")
        elif words[:1] == ["*D_NET"]:
            if len(words) != 3:
                raise BlockTimingError(f"{path}: an unexpected line {line.strip()!r}")
            totals[names.get(words[1], words[1].replace("\\", ""))] = number(words[2], f"{path}: {line.strip()}")
    if scale is None:
        raise BlockTimingError(f"{path} has no *C_UNIT in pF, fF or nF")
    if not totals:
        raise BlockTimingError(f"{path} holds no *D_NET")
    return {name: total * scale for name, total in totals.items()}


def stages(path, report):
    """The instances of a path, each with its input pin, its output edge and its output net."""
    net_of = report.net_of()
    found = []
    inner = path.steps[1:-1]
    if len(inner) % 2:
        raise BlockTimingError(f"the path {path.start} to {path.end} lists an instance without its input pin")
    for entry, exit in zip(inner[::2], inner[1::2]):
        if entry.instance != exit.instance or entry.instance == "":
            raise BlockTimingError(f"the path lists {entry.pin} and then {exit.pin}, not one instance's pins")
        if exit.pin not in net_of:
            raise BlockTimingError(f"STA listed no net on {exit.pin}")
        found.append(Stage(entry.instance, entry.cell, entry.pin.rpartition("/")[2], exit.edge, net_of[exit.pin]))
    if not found:
        raise BlockTimingError(f"the path {path.start} to {path.end} holds no instance")
    return found


def side_levels(cell, pin):
    """Levels of the cell's other inputs that pass PIN to its output."""
    try:
        found = cdl.read(cell)
    except cdl.CdlError as error:
        raise BlockTimingError(str(error))
    if len(found.functions) != 1:
        raise BlockTimingError(f"{cell} has {len(found.functions)} output functions where the path takes one")
    tree = next(iter(found.functions.values()))
    try:
        arcs = function.arcs(tree, found.inputs, found.states)
    except function.FunctionError as error:
        raise BlockTimingError(f"{cell}: {error}")
    for name, _, states in arcs:
        if name == pin:
            return states[0]
    raise BlockTimingError(f"{cell}: input {pin} never reaches its output")


def cell_pins(cell):
    return energy.KIT_INV if cell == energy.KIT_INV.cell else energy.cell_pins(cell)


def held_inputs(label, pins, pin, volts):
    """Sources that hold an instance's other inputs at the levels that pass PIN, and their nodes."""
    sources, nodes = [], {}
    for side, level in side_levels(pins.cell, pin).items():
        node = f"{label}_{side.lower()}"
        sources.append(f"v{node} {node} 0 {level * volts[pins.inputs[side]]:g}")
        nodes[side] = node
    return sources, nodes


def path_deck(path, report, capacitance, corner, includes, netlist_text):
    """A deck of the path's driver and instances, every path net loaded by its SPEF total as one capacitor."""
    chain = stages(path, report)
    driver = energy.driver_pins(cell_pins(chain[0].cell).inputs[chain[0].pin])
    volts = energy.domain_volts(corner)
    driver_volts = volts[driver.output_domain]
    nets = {path.start: "n0"} | {stage.net: f"n{index}" for index, stage in enumerate(chain, 1)}
    subcircuits = {}

    def instance(label, pins, wiring):
        if pins.cell not in subcircuits:
            subcircuits[pins.cell] = energy.subckt_ports(netlist_text, pins.cell, "the netlist")
        wiring |= {port: domain.lower() for port, domain in pins.supplies.items()}
        wiring |= {port: "0" for port in pins.grounds}
        return energy.instance(label, pins, subcircuits[pins.cell], wiring)

    # Both drivers invert, so the driver's input moves against the start port.
    rising = path.steps[0].edge == "v"
    low, high = (0, driver_volts) if rising else (driver_volts, 0)
    lines = [f"* Worst setup path of the {DESIGN} block, {path.start} to {path.end}, corner {corner.name}"]
    lines += includes
    lines += [f"vvdd33 vdd33 0 {corner.vdd33:g}", f"vvdd12 vdd12 0 {corner.vdd12:g}",
              f"vramp ramp 0 pwl(0 {low:g} {START_NS:g}n {low:g} {START_NS + RAMP_NS:g}n {high:g})",
              instance("driver", driver, {driver.switching: "ramp", driver.output: "n0"})]

    # Path instances
    for index, stage in enumerate(chain, 1):
        pins = cell_pins(stage.cell)
        sources, wiring = held_inputs(f"side{index}", pins, stage.pin, volts)
        lines += sources
        lines.append(instance(f"stage{index}", pins, wiring | {stage.pin: f"n{index - 1}", pins.output: f"n{index}"}))

    # Pins off the path on a path net are instantiated as loads, their outputs left open.
    on_path = {f"{stage.instance}/{stage.pin}" for stage in chain}
    count = 0
    for net, node in nets.items():
        for pin, direction, cell, _ in report.pins.get(net, []):
            if direction != "input" or pin in on_path:
                continue
            count += 1
            pins, name = cell_pins(cell), pin.rpartition("/")[2]
            sources, wiring = held_inputs(f"load{count}", pins, name, volts)
            lines += sources
            lines.append(instance(f"load{count}", pins, wiring | {name: node, pins.output: f"load{count}_out"}))

    # Wiring and port loads
    for net, node in nets.items():
        if net not in capacitance:
            raise BlockTimingError(f"the SPEF holds no net {net}")
        total = capacitance[net] + report.ports.get(net, ("", 0.0))[1] * 1e12
        lines.append(f"c{node} {node} 0 {total:.6g}p")

    # Each path net is timed on STA's edge, so a net that moves the other way fails its measure.
    domains = [driver.output_domain] + [cell_pins(stage.cell).output_domain for stage in chain]
    edges = [path.steps[0].edge] + [stage.edge for stage in chain]
    word = {"^": "rise", "v": "fall"}
    control = [".control", f"tran {STEP_NS:g}n {START_NS + WINDOW_NS:g}n",
               f"meas tran t_ramp when v(ramp)={driver_volts / 2:g} {'rise' if rising else 'fall'}=1"]
    control += [f"meas tran t_n{index} when v(n{index})={volts[domain] / 2:g} {word[edge]}=1"
                for index, (domain, edge) in enumerate(zip(domains, edges))]
    control += [".endc", ".end"]
    expected = ["t_ramp"] + [f"t_n{index}" for index in range(len(edges))]
    return "\n".join(lines + control) + "\n", expected


def simulate_path(path, report, capacitance, corner, netlists, folder, header=None, spiceinit=None):
    """Path delay in ns from the driver's input at 50 % to the end port at 50 %, and each net's arrival."""
    paths, netlist_text = energy.read_netlists(netlists)
    includes = energy.corner_lines(corner, header) + [f".include {item}" for item in paths]
    text, expected = path_deck(path, report, capacitance, corner, includes, netlist_text)
    log = Path(folder) / "ngspice.out"
    log.unlink(missing_ok=True)
    try:
        values = spice.run(text, folder, expected, spiceinit=spiceinit)
    except spice.SpiceError:
        said = log.read_text() if log.is_file() else ""
        failed = re.findall(r"^\s*Error: measure\s+t_n(\d+)\b", said, re.MULTILINE)
        if not failed:
            raise
        nets = [path.start] + [stage.net for stage in stages(path, report)]
        raise BlockTimingError("ngspice finds no crossing of 50 % on STA's edge, within the run, on "
                               + ", ".join(nets[int(index)] for index in failed) + f"; see {log}")
    arrivals = [(values[name] - values["t_ramp"]) * 1e9 for name in expected[1:]]
    if any(later < earlier for earlier, later in zip([0.0] + arrivals, arrivals)):
        raise BlockTimingError("the path's nets cross 50 % out of order: "
                               + ", ".join(f"{value:.4f}" for value in arrivals) + " ns")
    return arrivals[-1], arrivals


def path_cells(path, report):
    """The cells that the path simulation instantiates, its driver first."""
    chain = stages(path, report)
    driver = energy.driver_pins(cell_pins(chain[0].cell).inputs[chain[0].pin])
    nets = {path.start} | {stage.net for stage in chain}
    loads = [cell for net in nets for _, direction, cell, _ in report.pins.get(net, []) if direction == "input"]
    return list(dict.fromkeys([driver.cell] + [stage.cell for stage in chain] + loads))


# BENCH

def measure(corner, block, folder, netlists=None, extracted=energy.EXTRACTED, header=None, spiceinit=None):
    """Figures of one corner: STA's slacks and worst setup path, and that path in ngspice."""
    block = Path(block)
    folder = Path(folder)
    netlist, spef = block / f"{DESIGN}.v", block / f"{DESIGN}.spef"
    for path, what in ((netlist, "routed netlist"), (spef, "SPEF")):
        if not path.is_file():
            raise BlockTimingError(f"no {what} at {path}; make block writes it")
    text = script(liberty_files(corner), netlist, spef)
    report = parse(run_sta(text, folder / "sta"))
    found = judge(report)
    netlists = netlists or [Path(extracted) / f"{cell}.spice" for cell in path_cells(report.setup, report)]
    found["spice_path_ns"], _ = simulate_path(report.setup, report, spef_capacitance(spef), corner, netlists,
                                              folder / "spice", header, spiceinit)
    return found, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenSTA timing of the routed central block, and its worst setup "
                                                 "path in ngspice")
    parser.add_argument("--corner", default="typ", help="corner outside signoff")
    parser.add_argument("--block", default=str(BLOCK), help="folder of the routed netlist and its SPEF")
    parser.add_argument("--extracted", default=str(energy.EXTRACTED), help="folder of CELL.spice outside signoff")
    parser.add_argument("--out", help="run folder outside signoff (default build/blocktiming/CORNER)")
    args = parser.parse_args(argv)
    try:
        corner, netlists, folder, header, spiceinit = energy.bench_setting(args, "blocktiming")
        found, report = measure(corner, args.block, folder, netlists, args.extracted, header, spiceinit)
    except spice.SpiceError as error:
        print(f"blocktiming: {error}", file=sys.stderr)
        return 1
    if idle := idle_supplies(report):
        print(f"blocktiming: the supply ports {', '.join(idle)} join no instance pin, so STA neither annotates "
              "nor constrains them", file=sys.stderr)
    if held := untimed_pins(report)[0]:
        print(f"blocktiming: no path through {', '.join(held)} is timed, since their cells hold these pins "
              "at one level (PINSTATE) and their Liberty has no arc from them", file=sys.stderr)
    print(f"blocktiming: worst setup path {report.setup.describe()}", file=sys.stderr)
    print(f"blocktiming: worst hold path {report.hold.describe()}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
