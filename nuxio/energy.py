import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from nuxio import cdl, characterize, function, spice

ROOT = spice.ROOT
CELLS = ROOT / "cells"
EXTRACTED = ROOT / "build" / "extracted"
LEVELUP_NETLIST = Path("ihp-sg13g2", "libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")


# TIMING OF ONE RUN
EDGE_NS = 0.1        # driver input ramp, 0 to 100%
FIRST_EDGE_NS = 0.5
HALF_PERIOD_NS = 5.0
LEAD_NS = 0.25       # a window opens this long before its input edge
STEP_NS = 0.002
TAIL_NS = 0.05       # the run goes on past the last window, where a find at the stop time fails
SETTLED = 0.1        # output within this share of its swing from a rail at a window's end
SLEW_LOW = 0.2       # input slew between these shares of the input's swing, as in the Liberty
SLEW_HIGH = 0.8


class EnergyError(spice.SpiceError):
    pass


@dataclass
class Pins:
    cell: str
    ports: list
    supplies: dict       # port -> domain
    grounds: list
    inputs: dict         # port -> domain
    output: str
    output_domain: str
    side: dict = field(default_factory=dict)  # held level of each input other than the switching one

    @property
    def switching(self):
        if "A" in self.inputs:
            return "A"
        if len(self.inputs) == 1:
            return next(iter(self.inputs))
        raise EnergyError(f"{self.cell} has no input A and more than one input")

    def side_levels(self):
        """Logic level of every input other than the switching one."""
        held = [pin for pin in self.inputs if pin != self.switching]
        unknown = [pin for pin in held if pin not in self.side]
        if unknown:
            raise EnergyError(f"{self.cell}: no held level for input {', '.join(unknown)} in the energy bench")
        return {pin: self.side[pin] for pin in held}


KIT_INV = Pins("sg13g2_inv_1", ["Y", "A", "VDD", "VSS"], {"VDD": "VDD12"}, ["VSS"],
               {"A": "VDD12"}, "Y", "VDD12")
KIT_LEVELUP = Pins("sg13g2_LevelUp", ["vdd", "iovdd", "vss", "i", "o"],
                   {"vdd": "VDD12", "iovdd": "VDD33"}, ["vss"], {"i": "VDD12"}, "o", "VDD33")


# SCHEMATIC PINS

def read_pins(path, cell):
    """Ports, domains and held side levels of CELL from its CDL."""
    try:
        found = cdl.read(cell, path)
    except cdl.CdlError as error:
        raise EnergyError(str(error))
    problems = []
    if not found.inputs:
        problems.append("no input pin")
    if len(found.outputs) != 1:
        problems.append(f"{len(found.outputs)} output pins where the bench takes one")
    if not found.grounds:
        problems.append("no VSS pin")
    if problems:
        raise EnergyError(f"{cell}: {path}: " + "; ".join(problems))
    output = found.outputs[0]
    pins = Pins(cell, found.ports, {port: port for port in found.supplies}, found.grounds,
                {pin: found.domains[pin] for pin in found.inputs}, output, found.domains[output])

    # The first side state that passes the switching input to the output, with every PINSTATE input at its level
    try:
        arcs = function.arcs(found.functions[output], found.inputs, found.states)
    except function.FunctionError as error:
        raise EnergyError(f"{cell}: {error}")
    for pin, _, states in arcs:
        if pin == pins.switching:
            pins.side = states[0]
            return pins
    raise EnergyError(f"{cell}: input {pins.switching} never reaches {output}")


def cell_pins(cell):
    if cell == KIT_INV.cell:
        return KIT_INV
    return read_pins(CELLS / cell / f"{cell}.cdl", cell)


def driver_pins(domain):
    """sg13g2_inv_1 on VDD12 for inputs of the 1.2 V domain, INV_X1 on VDD33 for the others."""
    return KIT_INV if domain == "VDD12" else read_pins(CELLS / "INV_X1" / "INV_X1.cdl", "INV_X1")


def driver_of(cell):
    """The driver of CELL's switching input, by that input's domain."""
    dut = cell_pins(cell)
    return driver_pins(dut.inputs[dut.switching])


def extracted_netlists(cell, folder):
    """The extracted netlists that a bench of CELL reads outside signoff: the cell, its driver and the kit inverter."""
    names = [cell, driver_of(cell).cell, KIT_INV.cell]
    return [Path(folder) / f"{name}.spice" for name in dict.fromkeys(names)]


def load_of(cell):
    drive = cell.rpartition("_")[2]
    if drive not in characterize.PLAN_LOADS_PF:
        raise EnergyError(f"{cell}: no load for drive {drive!r}; give load_ff")
    return round(characterize.PLAN_LOADS_PF[drive] * 1000, 6)


# NETLISTS

def subckt_ports(text, cell, where):
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise EnergyError(f"{where} holds no subcircuit {cell}")
    if len(found) > 1:
        raise EnergyError(f"{where} holds subcircuit {cell} {len(found)} times")
    ports = [word for word in found[0].split() if "=" not in word]
    return ports


def instance(label, pins, netlist_ports, nets):
    """Instance line in the netlist's own port order, checked against the expected ports."""
    by_name = {port.lower(): net for port, net in nets.items()}
    if sorted(port.lower() for port in netlist_ports) != sorted(by_name):
        raise EnergyError(f"subcircuit {pins.cell} has ports {' '.join(netlist_ports)}, "
                          f"the bench expects {' '.join(pins.ports)}")
    return f"x{label} " + " ".join(by_name[port.lower()] for port in netlist_ports) + f" {pins.cell}"


def levelup_netlist():
    path = spice.pdk_root() / LEVELUP_NETLIST
    if not path.is_file():
        raise EnergyError(f"no kit netlist of {KIT_LEVELUP.cell} at {path}")
    return path


# DECK

def domain_volts(corner):
    return {"VDD33": corner.vdd33, "VDD12": corner.vdd12}


def deck(dut, driver, corner, includes, netlist_text, load_ff, half_period_ns=HALF_PERIOD_NS, input_slew=False):
    volts = domain_volts(corner)
    switching = dut.switching
    input_volts = volts[dut.inputs[switching]]
    output_volts = volts[dut.output_domain]
    driver_volts = volts[driver.output_domain]

    first = FIRST_EDGE_NS
    second = FIRST_EDGE_NS + half_period_ns
    windows = {"first": (first - LEAD_NS, second - LEAD_NS),
               "second": (second - LEAD_NS, second + half_period_ns - LEAD_NS)}
    stop = windows["second"][1]
    ramp = (f"pwl(0 0 {first:g}n 0 {first + EDGE_NS:g}n {driver_volts:g} "
            f"{second:g}n {driver_volts:g} {second + EDGE_NS:g}n 0)")

    sources = [f"vdriver driver_supply 0 {driver_volts:g}", f"vramp ramp 0 {ramp}"]
    supplies = {"driver": ("vdriver", "driver_supply")}
    nets = {switching: "dut_in", dut.output: "dut_out"}
    for port, domain in dut.supplies.items():
        name = domain.lower()
        sources.append(f"vdut_{name} dut_{name} 0 {volts[domain]:g}")
        supplies[name] = (f"vdut_{name}", f"dut_{name}")
        nets[port] = f"dut_{name}"
    for port in dut.grounds:
        nets[port] = "0"
    for port, level in dut.side_levels().items():
        name = port.lower()
        sources.append(f"vside_{name} side_{name} 0 {level * volts[dut.inputs[port]]:g}")
        nets[port] = f"side_{name}"

    driver_nets = {driver.switching: "ramp", driver.output: "dut_in"}
    driver_nets.update({port: "driver_supply" for port in driver.supplies})
    driver_nets.update({port: "0" for port in driver.grounds})

    lines = [f"* Energy bench, {dut.cell} driven by {driver.cell}, {load_ff:g} fF, corner {corner.name}"]
    lines += includes
    lines += sources
    lines.append(instance("driver", driver, subckt_ports(netlist_text, driver.cell, "the netlist"), driver_nets))
    lines.append(instance("dut", dut, subckt_ports(netlist_text, dut.cell, "the netlist"), nets))
    lines.append(f"cload dut_out 0 {load_ff:g}f")

    # A source's branch current flows into its positive node, so the power it delivers is -v * i.
    control = [".control", f"tran {STEP_NS:g}n {stop + TAIL_NS:g}n"]
    for name, (source, node) in supplies.items():
        control.append(f"let p_{name} = -v({node}) * i({source})")
    expected = []
    for window, (start, end) in windows.items():
        for name in supplies:
            control.append(f"meas tran e_{name}_{window} integ p_{name} from={start:g}n to={end:g}n")
            expected.append(f"e_{name}_{window}")
        control.append(f"meas tran out_{window} find v(dut_out) at={end:g}n")
        control.append(f"meas tran delay_{window} trig v(dut_in) val={input_volts / 2:g} td={start:g}n cross=1 "
                       f"targ v(dut_out) val={output_volts / 2:g} td={start:g}n cross=1")
        expected += [f"out_{window}", f"delay_{window}"]
        if input_slew:
            # Both levels at cross=1, so a falling input gives a negative time; figures() names the edge by its sign.
            control.append(f"meas tran slew_{window} trig v(dut_in) val={SLEW_LOW * input_volts:g} td={start:g}n "
                           f"cross=1 targ v(dut_in) val={SLEW_HIGH * input_volts:g} td={start:g}n cross=1")
            expected.append(f"slew_{window}")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", expected


# FIGURES

def figures(values, dut, output_volts):
    """Figures in fJ and ns from the measures of one run, named by the output's edge."""
    level = {window: values[f"out_{window}"] / output_volts for window in ("first", "second")}
    for window, share in level.items():
        if SETTLED < share < 1 - SETTLED:
            raise EnergyError(f"{dut.cell}: output at {share:.3f} of its swing at the end of the "
                              f"{window} window, not settled")
    if (level["first"] > 0.5) == (level["second"] > 0.5):
        raise EnergyError(f"{dut.cell}: output did not switch between the two windows")
    rise, fall = ("first", "second") if level["first"] > 0.5 else ("second", "first")

    found = {}
    for domain in dut.supplies.values():
        name = domain.lower()
        found[f"{name}_rise_fj"] = values[f"e_{name}_{rise}"] * 1e15
        found[f"{name}_fall_fj"] = values[f"e_{name}_{fall}"] * 1e15
        found[f"{name}_fj"] = (found[f"{name}_rise_fj"] + found[f"{name}_fall_fj"]) / 2
    found["driver_fj"] = (values["e_driver_first"] + values["e_driver_second"]) / 2 * 1e15
    found["delay_rise_ns"] = values[f"delay_{rise}"] * 1e9
    found["delay_fall_ns"] = values[f"delay_{fall}"] * 1e9
    if "slew_first" in values:
        found.update(input_slews(values, dut))
    return found


def input_slews(values, dut):
    """Slew at the cell's input in ns, 20 to 80 %, named by the input's edge."""
    slews = {window: values[f"slew_{window}"] for window in ("first", "second")}
    if (slews["first"] > 0) == (slews["second"] > 0) or 0 in slews.values():
        raise EnergyError(f"{dut.cell}: input {dut.switching} did not rise in one window and fall in the other")
    rise, fall = ("first", "second") if slews["first"] > 0 else ("second", "first")
    return {"input_rise_ns": slews[rise] * 1e9, "input_fall_ns": -slews[fall] * 1e9}


# RUNS

def corner_lines(corner, header):
    return [f".include {header}"] if header else spice.model_lines(corner).splitlines()


def read_netlists(netlists):
    paths = list(dict.fromkeys(Path(path).resolve() for path in netlists))
    for path in paths:
        if not path.is_file():
            raise EnergyError(f"no netlist at {path}")
    return paths, "\n".join(path.read_text() for path in paths)


def simulate(dut, driver, corner, paths, netlist_text, folder, load_ff, header=None, spiceinit=None):
    includes = corner_lines(corner, header) + [f".include {path}" for path in paths]
    text, expected = deck(dut, driver, corner, includes, netlist_text, load_ff, input_slew=True)
    values = spice.run(text, folder, expected, spiceinit=spiceinit)
    return figures(values, dut, domain_volts(corner)[dut.output_domain])


def measure(cell, corner, netlists, folder, load_ff=None, header=None, spiceinit=None):
    """Energy and delay figures of CELL in one run, driven by its domain's driver."""
    dut = cell_pins(cell)
    driver = driver_pins(dut.inputs[dut.switching])
    load_ff = load_of(cell) if load_ff is None else load_ff
    paths, text = read_netlists(netlists)
    return simulate(dut, driver, corner, paths, text, folder, load_ff, header, spiceinit)


def measure_kit(corner, netlists, folder, load_ff, header=None, spiceinit=None):
    """The kit's sg13g2_inv_1 and sg13g2_LevelUp, each driven by sg13g2_inv_1, in two runs."""
    paths, text = read_netlists(netlists)
    levelup = levelup_netlist()
    levelup_text = levelup.read_text()
    subckt_ports(levelup_text, KIT_LEVELUP.cell, levelup)
    found = {}
    inverter = simulate(KIT_INV, KIT_INV, corner, paths, text, Path(folder) / "kit_inv",
                        load_ff, header, spiceinit)
    found.update({f"kit_inv_{name}": value for name, value in inverter.items()})
    shifter = simulate(KIT_LEVELUP, KIT_INV, corner, paths + [levelup], text + "\n" + levelup_text,
                       Path(folder) / "kit_levelup", load_ff, header, spiceinit)
    found.update({f"kit_levelup_{name}": value for name, value in shifter.items()})
    return found


def bench(cell, corner, netlists, folder, load_ff=None, header=None, spiceinit=None):
    """Figures of CELL beside those of the kit's cells at the same load, three runs in turn."""
    load_ff = load_of(cell) if load_ff is None else load_ff
    found = measure(cell, corner, netlists, Path(folder) / "dut", load_ff, header, spiceinit)
    found.update(measure_kit(corner, netlists, folder, load_ff, header, spiceinit))
    return found


# ENTRY POINT

def signoff_setting():
    """Corner, netlist, header and .spiceinit from a signoff command bench, or None outside one."""
    if "SIGNOFF_DIR" not in os.environ:
        return None
    names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_VDD12", "SIGNOFF_TEMP",
             "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SPICE_USERINIT_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise EnergyError(f"signoff set no {', '.join(missing)}")
    environment = os.environ
    try:
        corner = spice.Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                              float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VDD12"]),
                              float(environment["SIGNOFF_TEMP"]))
    except ValueError as error:
        raise EnergyError(f"signoff corner setting is not a number: {error}")
    header = Path(environment["SIGNOFF_HEADER"])
    spiceinit = Path(environment["SPICE_USERINIT_DIR"]) / ".spiceinit"
    for path in (header, spiceinit):
        if not path.is_file():
            raise EnergyError(f"no {path.name} at {path}")
    return corner, [Path(environment["SIGNOFF_NETLIST"])], Path(environment["SIGNOFF_DIR"]), header, spiceinit


def bench_setting(args, bench_name, netlists=None):
    """Corner, netlists, run folder, header and .spiceinit of a command bench: signoff's, else the arguments'."""
    setting = signoff_setting()
    if setting:
        return setting
    table = spice.corners()
    if args.corner not in table:
        raise EnergyError(f"no corner {args.corner} in {spice.LIMITS}")
    corner = table[args.corner]
    # A bench of a whole block has no cell argument, and reads its cells' netlists from args.extracted itself.
    cell = getattr(args, "cell", None)
    if cell is not None:
        netlists = netlists or extracted_netlists(cell, args.extracted)
    folder = Path(args.out) if args.out else ROOT / "build" / bench_name / (cell or "") / corner.name
    return corner, netlists, folder, None, None


def main(argv=None):
    parser = argparse.ArgumentParser(description="energy per transition of a cell beside the kit's cells")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="typ", help="corner outside signoff")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of CELL.spice outside signoff")
    parser.add_argument("--out", help="run folder outside signoff (default build/energy/CELL/CORNER)")
    parser.add_argument("--load-ff", type=float)
    args = parser.parse_args(argv)
    try:
        corner, netlists, folder, header, spiceinit = bench_setting(args, "energy")
        found = bench(args.cell, corner, netlists, folder, args.load_ff, header, spiceinit)
    except spice.SpiceError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value:.3f}")
    print(f"energy: kit_levelup figures come from the kit's schematic netlist of {KIT_LEVELUP.cell}, "
          "without wiring capacitance", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
