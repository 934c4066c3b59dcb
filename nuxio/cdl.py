from dataclasses import dataclass, field
from pathlib import Path

from nuxio import function

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ("VDD33", "VDD12")
GROUNDS = ("VSS",)
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


class CdlError(Exception):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict
    domains: dict = field(default_factory=dict)
    maxima: dict = field(default_factory=dict)
    functions: dict = field(default_factory=dict)

    @property
    def supplies(self):
        return [port for port in self.ports if port in SUPPLIES]

    @property
    def grounds(self):
        return [port for port in self.ports if port in GROUNDS]

    @property
    def inputs(self):
        return [port for port in self.ports if self.directions[port] == "input"]

    @property
    def outputs(self):
        return [port for port in self.ports if self.directions[port] == "output"]


def path_of(name, folder=None):
    return Path(folder or ROOT / "cells" / name) / f"{name}.cdl"


def header(name, path=None):
    """Ports and header entries (PININFO, PINDOMAIN, PINMAX, FUNCTION) of one subcircuit of a CDL file."""
    path = Path(path) if path else path_of(name)
    if not path.is_file():
        raise CdlError(f"{name}: no schematic at {path}")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports, inside, heads = None, False, {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise CdlError(f"{name}: {path} defines the subcircuit twice")
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif head == ".ENDS":
            inside = False
        elif inside and head in ("*.PININFO", "*.PINDOMAIN", "*.PINMAX", "*.FUNCTION"):
            entries = heads.setdefault(head[2:], {})
            separator = "=" if head == "*.FUNCTION" else ":"
            text = " ".join(words[1:]) if head == "*.FUNCTION" else None
            for entry in [text] if text else words[1:]:
                key, found, value = entry.partition(separator)
                if not found or not key.strip() or not value.strip():
                    raise CdlError(f"{name}: {path} line {number}: entry {entry!r} is not NAME{separator}VALUE")
                if key.strip() in entries:
                    raise CdlError(f"{name}: {path} line {number}: {key.strip()} is given twice")
                entries[key.strip()] = value.strip()
    if ports is None:
        raise CdlError(f"{name}: {path} has no .SUBCKT {name} line")
    return path, ports, heads


def read(name, path=None):
    """The cell's ports with their directions, domains, highest voltages and functions."""
    path, ports, heads = header(name, path)
    if "PININFO" not in heads:
        raise CdlError(f"{name}: {path} has no *.PININFO line")

    directions = {}
    for port in ports:
        letter = heads["PININFO"].get(port, "").upper()
        if letter not in DIRECTIONS:
            raise CdlError(f"{name}: PININFO gives port {port} no direction I, O or B")
        directions[port] = DIRECTIONS[letter]
    for port in ports:
        if port in SUPPLIES + GROUNDS and directions[port] != "inout":
            raise CdlError(f"{name}: PININFO gives the supply {port} direction {directions[port]}, not B")
    for key, entries in heads.items():
        for pin in entries:
            if pin not in ports:
                raise CdlError(f"{name}: {key} names {pin}, which is not a port")

    maxima = {}
    for port in ports:
        if port not in heads.get("PINMAX", {}):
            raise CdlError(f"{name}: PINMAX gives port {port} no highest voltage")
        try:
            maxima[port] = float(heads["PINMAX"][port])
        except ValueError:
            raise CdlError(f"{name}: PINMAX of {port} is not a number: {heads['PINMAX'][port]!r}")

    cell = Cell(name, ports, directions, maxima=maxima)
    signals = [port for port in ports if port not in SUPPLIES + GROUNDS]
    for port in signals:
        domain = heads.get("PINDOMAIN", {}).get(port)
        if domain is None:
            raise CdlError(f"{name}: PINDOMAIN gives signal {port} no domain")
        if domain not in cell.supplies:
            raise CdlError(f"{name}: the domain {domain} of {port} is not a supply port of the cell")
        cell.domains[port] = domain

    for output, text in heads.get("FUNCTION", {}).items():
        if directions.get(output) != "output":
            raise CdlError(f"{name}: FUNCTION is given for {output}, which is not an output")
        try:
            tree = function.parse(text)
        except function.FunctionError as error:
            raise CdlError(f"{name}: FUNCTION of {output}: {error}")
        if unknown := function.names(tree) - set(cell.inputs):
            raise CdlError(f"{name}: FUNCTION of {output} reads {', '.join(sorted(unknown))}, not inputs of the cell")
        cell.functions[output] = tree
    if missing := [port for port in cell.outputs if port not in cell.functions]:
        raise CdlError(f"{name}: no FUNCTION for output {', '.join(missing)}")
    return cell
