import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from nuxio import cdl, spice

LIMITS = Path("signoff") / "nuxio.limits.toml"
TERMINALS = ("drain", "gate", "source", "bulk")
# A schematic that cdl.read refuses cannot be judged, so its error is an overstress error as well.
OverstressError = cdl.NetlistError


@dataclass
class Violation:
    device: str
    model: str
    terminal: str
    net: str
    volts: float

    def __str__(self):
        return f"{self.device} {self.model} {self.terminal} {self.net} at {self.volts:g} V"


@dataclass
class Report:
    cell: str
    limit: float
    transistors: int
    values: dict
    violations: list = field(default_factory=list)

    @property
    def high_nets(self):
        return sorted(net for net, volts in self.values.items() if volts > self.limit)


def vdd12_limit(path=LIMITS):
    """Highest VDD12 over the corners; a net above it belongs to the 3.3 V domain."""
    try:
        return max(corner.vdd12 for corner in spice.corners(path).values())
    except (OSError, spice.SpiceError, KeyError, ValueError) as error:
        raise OverstressError(f"cannot read the corners of {path}: {error}")


# PARSING

def parse(text, name):
    """Ports and devices of the subcircuit NAME, the only one that the text may hold."""
    ports, devices, inside, closed = None, [], False, False
    for number, line in cdl.logical_lines(text):
        if line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside or ports is not None or len(words) < 2 or words[1] != name:
                raise OverstressError(f"line {number}: {line!r} where exactly one .subckt {name} is expected")
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif head == ".ends":
            if not inside or words[1:] not in ([], [name]):
                raise OverstressError(f"line {number} is not understood: {line!r}")
            inside, closed = False, True
        elif head == ".end" and not inside:
            break
        elif inside and not head.startswith("."):
            cdl.add(devices, cdl.device(line, number))
        else:
            raise OverstressError(f"line {number} is not understood: {line!r}")
    if ports is None:
        raise OverstressError(f"no .subckt {name}")
    if not closed:
        raise OverstressError(f".subckt {name} has no .ends")
    return ports, devices


# PROPAGATION

def passes(device, values):
    """(net, volts) that one device passes on, from the values known so far."""
    if device.kind in ("pmos", "resistor"):
        ends = device.nets[::2] if device.kind == "pmos" else device.nets[:2]
        return [(ends[0], values.get(ends[1])), (ends[1], values.get(ends[0]))]
    if device.kind == "nmos":
        drain, gate, source = device.nets[:3]
        if gate not in values:
            return []
        return [(target, min(values[other], values[gate]))
                for target, other in ((drain, source), (source, drain)) if other in values]
    return []


def propagate(devices, seeds, held):
    """Highest voltage of every net that a seed reaches; held nets keep their seeds."""
    values = dict(seeds)
    changed = True
    while changed:
        changed = False
        for device in devices:
            for net, volts in passes(device, values):
                if volts is None or net in held:
                    continue
                if net not in values or volts > values[net]:
                    values[net], changed = volts, True
    return values


def check(text, name, maxima, limit, held=None):
    """Report of one netlist of the cell NAME; a netlist that cannot be judged raises."""
    try:
        ports, devices = parse(text, name)
    except OverstressError as error:
        raise OverstressError(f"{name}: {error}")
    # Supply and ground ports are held by their sources, so a channel that ends on a rail cannot raise it.
    held = set(cdl.SUPPLIES + cdl.GROUNDS) if held is None else set(held)
    if missing := [port for port in ports if port not in maxima]:
        raise OverstressError(f"{name}: port {', '.join(missing)} has no highest voltage")
    values = propagate(devices, {port: maxima[port] for port in ports}, held & set(ports))

    problems = []
    transistors = [device for device in devices if device.kind in ("nmos", "pmos")]
    # Nets that reach no transistor may stay without a value, because they stress nothing.
    # The extractor's floating substrate and well ties to node 0 are such nets.
    floating = {}
    for device in transistors:
        for terminal, net in zip(TERMINALS, device.nets):
            if net not in values:
                floating.setdefault(net, []).append(f"{device.name} {terminal}")
    for net, reached in floating.items():
        problems.append(f"{name}: net {net} has no highest voltage ({', '.join(reached)})")
    for port in ports:
        if port not in held and values[port] > maxima[port]:
            problems.append(f"{name}: port {port} reaches {values[port]:g} V, above its stated {maxima[port]:g} V")
    if problems:
        raise OverstressError("\n".join(problems))

    report = Report(name, limit, len(transistors), values)
    for device in transistors:
        if device.oxide == "hv":
            continue
        for terminal, net in zip(TERMINALS, device.nets):
            if values[net] > limit:
                report.violations.append(Violation(device.name, device.model, terminal, net, values[net]))
    return report


# COMMAND

def check_cell(name, cdl_dir, extracted_dir, limit):
    """(source, report or error) for the CDL and the extracted netlist of one cell."""
    path = Path(cdl_dir) / name / f"{name}.cdl"
    try:
        cell = cdl.read(name, path)
    except (cdl.CdlError, OSError) as error:
        unread = OverstressError(f"{name}: the extracted netlist needs the port voltages of the CDL")
        return [("cdl", OverstressError(str(error))), ("extracted", unread)]
    held = cell.supplies + cell.grounds
    results = []
    for source, netlist in (("cdl", path), ("extracted", Path(extracted_dir) / f"{name}.spice")):
        try:
            if not netlist.is_file():
                raise OverstressError(f"{name}: no netlist at {netlist}")
            results.append((source, check(netlist.read_text(errors="replace"), name, cell.maxima, limit, held)))
        except (OverstressError, OSError) as error:
            results.append((source, error))
    return results


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def main(argv=None):
    parser = argparse.ArgumentParser(description="sg13_lv devices on 3.3 V nets, in the CDL and the extracted netlist")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--cdl-dir", default="cells")
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)
    try:
        limit = vdd12_limit(args.limits)
    except OverstressError as error:
        print(f"overstress: {error}", file=sys.stderr)
        return 1

    failed = False
    for name in args.cells:
        for source, result in check_cell(name, args.cdl_dir, args.extracted, limit):
            if isinstance(result, Exception):
                failed = True
                print(f"{name} {source}: not judged", flush=True)
                for line in str(result).splitlines():
                    print(f"overstress: {line}", file=sys.stderr, flush=True)
                continue
            verdict = "fail" if result.violations else "pass"
            print(f"{name} {source}: {counted(result.transistors, 'transistor')}, "
                  f"{counted(len(result.high_nets), 'net')} above {limit:g} V, {verdict}")
            for violation in result.violations:
                failed = True
                print(f"  {violation}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
