import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

PHYSICAL_CELLS = {"TAP", "FILL1", "FILL2", "FILL4"}
SUPPLY_PORTS = {"VDD33", "VSS", "VDD12"}
DIRECTIONS = {"input", "output", "inout"}
# Keywords that may not begin a statement of a structural netlist.
KEYWORDS = {
    "always", "assign", "begin", "case", "defparam", "end", "function", "generate", "genvar", "initial",
    "integer", "localparam", "macromodule", "parameter", "primitive", "real", "reg", "specify", "supply0",
    "supply1", "task", "time", "tri", "tri0", "tri1", "triand", "trior", "trireg", "wand", "wor",
}

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f\v]+)
  | (?P<newline>\n)
  | (?P<line_comment>//[^\n]*)
  | (?P<block_comment>/\*.*?\*/)
  | (?P<escaped>\\[^ \t\r\f\v\n]+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>[0-9]+)
  | (?P<symbol>[()\[\]:;,.])
""", re.S | re.X)
SIMPLE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Token:
    kind: str  # name, number, symbol or end
    text: str
    line: int
    escaped: bool = False


@dataclass(frozen=True)
class Port:
    direction: str
    bits: tuple = None  # (msb, lsb) of a bus


@dataclass
class Instance:
    cell: str
    line: int
    pins: dict = field(default_factory=dict)  # pin -> (net, bit) or None when open


@dataclass
class Netlist:
    path: Path
    module: str
    ports: dict
    instances: dict


def show_name(name):
    return name if SIMPLE_NAME.fullmatch(name) else f"\\{name}"


def show_net(net):
    if net is None:
        return "(open)"
    name, bit = net
    return show_name(name) if bit is None else f"{show_name(name)}[{bit}]"


def show_bits(bits):
    return "" if bits is None else f" [{bits[0]}:{bits[1]}]"


def show_range(bits):
    return "scalar" if bits is None else f"[{bits[0]}:{bits[1]}]"


# READER

def tokens(text, path):
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise NetlistError(f"{path} line {line}: comment is not closed")
            raise NetlistError(f"{path} line {line}: unexpected {text[position]!r}")
        kind = match.lastgroup
        if kind in ("name", "number", "symbol"):
            yield Token(kind, match.group(), line)
        elif kind == "escaped":
            yield Token("name", match.group()[1:], line, escaped=True)
        line += match.group().count("\n")
        position = match.end()
    yield Token("end", "end of file", line - 1 if text.endswith("\n") else line)


class Reader:
    def __init__(self, text, path):
        self.path = path
        self.stream = tokens(text, path)
        self.current = next(self.stream)

    def error(self, message, line=None):
        return NetlistError(f"{self.path} line {self.current.line if line is None else line}: {message}")

    def take(self):
        token = self.current
        if token.kind != "end":
            self.current = next(self.stream)
        return token

    def is_symbol(self, symbol):
        return self.current.kind == "symbol" and self.current.text == symbol

    def is_keyword(self, word):
        return self.current.kind == "name" and not self.current.escaped and self.current.text == word

    def symbol(self, symbol, context):
        if not self.is_symbol(symbol):
            raise self.error(f"expected '{symbol}' {context}, found {self.current.text!r}")
        return self.take()

    def name(self, what):
        if self.current.kind != "name":
            raise self.error(f"expected {what}, found {self.current.text!r}")
        return self.take().text

    def number(self, what):
        if self.current.kind != "number":
            raise self.error(f"expected {what}, found {self.current.text!r}")
        return int(self.take().text)

    def names(self, what):
        found = [self.name(what)]
        while self.is_symbol(","):
            self.take()
            found.append(self.name(what))
        return found

    def bus_range(self):
        if not self.is_symbol("["):
            return None
        self.take()
        msb = self.number("the bus's first bit")
        self.symbol(":", "in the bus range")
        lsb = self.number("the bus's last bit")
        self.symbol("]", "after the bus range")
        return (msb, lsb)

    def read(self):
        if self.current.kind == "end":
            raise self.error("no module")
        if not self.is_keyword("module"):
            raise self.error(f"expected module, found {self.current.text!r}")
        header_line = self.take().line
        module = self.name("the module's name")
        header = []
        if self.is_symbol("("):
            self.take()
            if not self.is_symbol(")"):
                header = self.names("a port name")
            self.symbol(")", "after the module's ports")
        self.symbol(";", "after the module header")
        if len(set(header)) != len(header):
            raise self.error(f"module {module} lists a port twice", header_line)

        ports = {}
        wires = {}
        instances = {}
        uses = []
        while not self.is_keyword("endmodule"):
            token = self.current
            if token.kind == "end":
                raise self.error(f"file ends inside module {module}")
            if token.kind != "name":
                raise self.error(f"unexpected {token.text!r}")
            word = None if token.escaped else token.text
            if word in DIRECTIONS or word == "wire":
                self.declaration(ports, wires)
            elif word == "module":
                raise self.error(f"module inside module {module}")
            elif word in KEYWORDS:
                raise self.error(f"{word} is not allowed in a structural netlist")
            else:
                self.instance(instances, uses)
        self.take()
        if self.current.kind != "end":
            if self.is_keyword("module"):
                raise self.error("a second module")
            raise self.error(f"unexpected {self.current.text!r} after endmodule")

        # DECLARATIONS AND USES
        for name in header:
            if name not in ports:
                raise self.error(f"port {show_name(name)} has no direction", header_line)
        for name, (port, line) in ports.items():
            if name not in header:
                raise self.error(f"{show_name(name)} is declared {port.direction} but is not a port of {module}",
                                 line)
        nets = {name: port.bits for name, (port, _) in ports.items()}
        for name, (bits, line) in wires.items():
            if name in nets and nets[name] != bits:
                raise self.error(f"wire {show_name(name)} does not match its port's range", line)
            nets[name] = bits
        for name, instance in instances.items():
            if name in nets:
                raise self.error(f"{show_name(name)} names both a net and an instance", instance.line)
        for instance_name, pin, net, line in uses:
            if net is None:
                continue
            name, bit = net
            where = f"pin {show_name(pin)} of {show_name(instance_name)}"
            if name not in nets:
                raise self.error(f"net {show_name(name)} on {where} is not declared", line)
            bits = nets[name]
            if bits is None and bit is not None:
                raise self.error(f"{show_net(net)} on {where} indexes a scalar net", line)
            if bits is not None and bit is None:
                raise self.error(f"{where} takes the whole bus {show_name(name)}", line)
            if bits is not None and not min(bits) <= bit <= max(bits):
                raise self.error(f"{show_net(net)} on {where} is outside {show_name(name)}{show_bits(bits)}", line)

        return Netlist(self.path, module, {name: port for name, (port, _) in ports.items()}, instances)

    def declaration(self, ports, wires):
        token = self.take()
        bits = self.bus_range()
        names = self.names(f"a name after {token.text}")
        self.symbol(";", f"after the {token.text} declaration")
        for name in names:
            if token.text == "wire":
                if name in wires:
                    raise self.error(f"wire {show_name(name)} is declared twice", token.line)
                wires[name] = (bits, token.line)
            else:
                if name in ports:
                    raise self.error(f"port {show_name(name)} is declared twice", token.line)
                ports[name] = (Port(token.text, bits), token.line)

    def instance(self, instances, uses):
        line = self.current.line
        cell = self.name("a cell name")
        name = self.name(f"an instance name after {show_name(cell)}")
        if name in instances:
            raise self.error(f"instance {show_name(name)} is declared twice", line)
        instance = Instance(cell, line)
        self.symbol("(", f"after instance {show_name(name)}")
        while not self.is_symbol(")"):
            if self.current.kind == "end":
                raise self.error(f"file ends inside instance {show_name(name)}")
            if not self.is_symbol("."):
                raise self.error(f"positional connection in instance {show_name(name)}")
            pin_line = self.take().line
            pin = self.name("a pin name")
            if pin in instance.pins:
                raise self.error(f"pin {show_name(pin)} of {show_name(name)} is connected twice")
            self.symbol("(", f"after pin {show_name(pin)}")
            net = None
            if not self.is_symbol(")"):
                net_name = self.name(f"a net on pin {show_name(pin)}")
                bit = None
                if self.is_symbol("["):
                    self.take()
                    bit = self.number("a bit number")
                    self.symbol("]", "after the bit number")
                net = (net_name, bit)
            self.symbol(")", f"after the net on pin {show_name(pin)}")
            instance.pins[pin] = net
            uses.append((name, pin, net, pin_line))
            if not self.is_symbol(")"):
                self.symbol(",", f"between the connections of {show_name(name)}")
                if self.is_symbol(")"):
                    raise self.error(f"connection list of {show_name(name)} ends in a comma")
        self.take()
        self.symbol(";", f"after instance {show_name(name)}")
        instances[name] = instance


def read(path):
    """One structural Verilog module: port, wire and direction declarations, and instances with named
    connections to a net, a bit of a bus or nothing. Anything else is a NetlistError that names its line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise NetlistError(f"{path} is not text")
    return Reader(text, path).read()


# COMPARISON

def compare(source, routed):
    """The differences as printed lines, and the numbers of instances and connections that match.

    The routed netlist must hold exactly the instances, cells, connections and ports of the source. Its TAP
    and filler instances are left out, and it may add the supply ports VDD33, VSS and VDD12 as inout. Nets
    are compared by name, so a net that the tool renamed fails even where every pin on it is kept. An open
    pin and a pin left out of the list are the same. The order of ports, declarations and instances is not
    compared.
    """
    differences = []
    if source.module != routed.module:
        differences.append(f"module name changed: {show_name(source.module)} -> {show_name(routed.module)}")

    # PORTS
    for name, port in source.ports.items():
        other = routed.ports.get(name)
        if other is None:
            differences.append(f"port missing: {show_name(name)} ({port.direction}{show_bits(port.bits)})")
        elif other.direction != port.direction:
            differences.append(f"port direction changed: {show_name(name)} {port.direction} -> {other.direction}")
        elif other.bits != port.bits:
            differences.append(f"port range changed: {show_name(name)} {show_range(port.bits)} -> "
                               f"{show_range(other.bits)}")
    for name, port in routed.ports.items():
        if name in source.ports:
            continue
        if name in SUPPLY_PORTS:
            if port != Port("inout"):
                differences.append(f"supply port not a scalar inout: {name} ({port.direction}{show_bits(port.bits)})")
            continue
        differences.append(f"port extra: {show_name(name)} ({port.direction}{show_bits(port.bits)})")

    # INSTANCES
    instances = 0
    connections = 0
    for name, instance in source.instances.items():
        if instance.cell in PHYSICAL_CELLS:
            differences.append(f"tap or filler in source: {show_name(name)} ({instance.cell})")
            continue
        other = routed.instances.get(name)
        if other is None:
            differences.append(f"instance missing: {show_name(name)} ({show_name(instance.cell)})")
            continue
        if other.cell != instance.cell:
            differences.append(f"cell changed: {show_name(name)} {show_name(instance.cell)} -> "
                               f"{show_name(other.cell)}")
        else:
            instances += 1
        for pin, net in instance.pins.items():
            where = f"{show_name(name)}.{show_name(pin)}"
            if pin not in other.pins:
                if net is not None:
                    differences.append(f"pin missing: {where} ({show_net(net)})")
            elif other.pins[pin] != net:
                differences.append(f"connection changed: {where} {show_net(net)} -> {show_net(other.pins[pin])}")
            elif net is not None:
                connections += 1
        for pin, net in other.pins.items():
            if pin not in instance.pins and net is not None:
                differences.append(f"pin extra: {show_name(name)}.{show_name(pin)} ({show_net(net)})")
    for name, instance in routed.instances.items():
        if name not in source.instances and instance.cell not in PHYSICAL_CELLS:
            differences.append(f"instance extra: {show_name(name)} ({show_name(instance.cell)})")
    return differences, instances, connections


def main(argv=None):
    """Exit 0 on a match, 1 on any difference and 2 on a file that cannot be read."""
    parser = argparse.ArgumentParser(prog="python -m nuxio.blocknetlist", description="Hold the routed netlist of a block to its source netlist.")
    parser.add_argument("source", help="the block's structural netlist")
    parser.add_argument("routed", help="the netlist that the flow wrote")
    args = parser.parse_args(argv)
    try:
        source = read(args.source)
        routed = read(args.routed)
    except NetlistError as error:
        print(f"block netlist: {error}", file=sys.stderr)
        return 2
    if not [instance for instance in source.instances.values() if instance.cell not in PHYSICAL_CELLS]:
        print(f"block netlist: {source.path} has no instance to compare", file=sys.stderr)
        return 2

    differences, instances, connections = compare(source, routed)
    for line in differences:
        print(line)
    if differences:
        print(f"block netlist: {len(differences)} differences")
        return 1
    print(f"block netlist: {instances} instances, {connections} connections match")
    return 0


if __name__ == "__main__":
    sys.exit(main())
