import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)  # simple attributes, name -> text
    complex: dict = field(default_factory=dict)  # complex attributes, name -> list of argument lists
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or (group.args and group.args[0] == name)]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.args)} has {len(found)} {kind} groups"
                               + (f" named {name}" if name else ""))
        return found[0]

    def number(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} {' '.join(self.args)} has no {name}")
        try:
            return float(self.attributes[name])
        except ValueError:
            raise LibertyError(f"{self.kind} {' '.join(self.args)}: {name} is not a number")


def tokens(text):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"cannot read Liberty at character {position}")
        word = match.group(0)
        position = match.end()
        if word.isspace() or word.startswith("/*") or word == "\\\n":
            continue
        found.append(word[1:-1] if word.startswith('"') else word)
    return found


def parse(text):
    words = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise LibertyError("Liberty ends inside a group")
        word = words[position]
        if expected is not None and word != expected:
            raise LibertyError(f"expected '{expected}' but found '{word}'")
        position += 1
        return word

    def current():
        if position >= len(words):
            raise LibertyError("Liberty ends inside a group")
        return words[position]

    def arguments():
        take("(")
        found = []
        while current() != ")":
            word = take()
            if word != ",":
                found.append(word)
        take(")")
        return found

    def group(kind, args):
        node = Group(kind, args)
        take("{")
        while current() != "}":
            name = take()
            if current() == ":":
                take(":")
                value = take()
                take(";")
                node.attributes[name] = value
            elif current() == "(":
                args_found = arguments()
                if position < len(words) and words[position] == "{":
                    node.groups.append(group(name, args_found))
                else:
                    if position < len(words) and words[position] == ";":
                        take(";")
                    node.complex.setdefault(name, []).append(args_found)
            else:
                raise LibertyError(f"cannot read '{name} {current()}'")
        take("}")
        return node

    kind = take()
    library = group(kind, arguments())
    if position != len(words):
        raise LibertyError(f"text after the library group: '{words[position]}'")
    return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file at {path}")
    return parse(path.read_text())


def table(group):
    """index_1, index_2 and the values (rows by index_1) of a table group."""
    try:
        first = [float(word) for word in group.complex["index_1"][0][0].split(",")]
        second = [float(word) for word in group.complex["index_2"][0][0].split(",")]
        rows = [[float(word) for word in row.split(",")] for row in group.complex["values"][0]]
    except (KeyError, IndexError, ValueError):
        raise LibertyError(f"{group.kind} table cannot be read")
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"{group.kind} table has values of another shape than its indices")
    return first, second, rows


def lookup(group, slew, load):
    """Bilinear interpolation in a table, inside its indices only."""
    first, second, rows = table(group)
    if not (first[0] <= slew <= first[-1] and second[0] <= load <= second[-1]):
        raise LibertyError(f"{group.kind}: slew {slew} or load {load} lies outside the table")

    def bracket(axis, value):
        for index in range(len(axis) - 1):
            if axis[index] <= value <= axis[index + 1]:
                return index, (value - axis[index]) / (axis[index + 1] - axis[index])
        return len(axis) - 2, 1.0

    row, row_share = bracket(first, slew)
    column, column_share = bracket(second, load)
    low = rows[row][column] + (rows[row][column + 1] - rows[row][column]) * column_share
    high = rows[row + 1][column] + (rows[row + 1][column + 1] - rows[row + 1][column]) * column_share
    return low + (high - low) * row_share
