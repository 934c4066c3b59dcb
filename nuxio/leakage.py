import argparse
import itertools
import os
import sys
from pathlib import Path

from nuxio import cdl, characterize, spice


def corner_from_environment():
    """The corner that signoff runs a command bench at."""
    try:
        name = os.environ["SIGNOFF_CORNER"]
        return spice.Corner(name, os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                            float(os.environ["SIGNOFF_VDD12"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise characterize.CharacterizeError(f"no {missing.args[0]} in the environment; run under signoff or give --corner")
    except ValueError as error:
        raise characterize.CharacterizeError(f"a corner value in the environment is not a number: {error}")


def subcircuit(text, name):
    """The lines of one .subckt of a netlist that holds several, and its ports."""
    lines, inside, ports = [], False, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, words[2:]
        if inside:
            lines.append(line)
        if inside and words[:1] and words[0].lower() == ".ends":
            return "\n".join(lines), ports
    raise characterize.CharacterizeError(f"the netlist holds no .subckt {name}")


def worst_state(leakage):
    """The input state with the most current from all supplies; leakage is [(state, {supply: nA})]."""
    if not leakage:
        raise characterize.CharacterizeError("no leakage state to choose from")
    return max(leakage, key=lambda pair: sum(pair[1].values()))


def measure(names, corner, netlist, folder, header=None, workers=2, spiceinit=None):
    """Worst-state leakage current in nA of each cell, from all its supplies."""
    jobs, cells = [], []
    for name in names:
        cell = cdl.read(name)
        text, ports = subcircuit(netlist, name)
        if sorted(ports) != sorted(cell.ports):
            raise characterize.CharacterizeError(f"{name}: the netlist's ports {ports} are not the schematic's {cell.ports}")
        states = [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
        deck, prints = characterize.leakage_deck(cell, ports, text, corner, states, header)
        jobs.append((deck, Path(folder) / name, prints, spice.RUN_LIMIT_S, spiceinit))
        cells.append((cell, states))
    found = {}
    for (cell, states), values in zip(cells, spice.run_many(jobs, workers)):
        currents = [(state, {supply: values[f"l{copy}_{supply.lower()}"] for supply in cell.supplies})
                    for copy, state in enumerate(states)]
        found[cell.name] = worst_state(currents)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst-state leakage of cells, as a signoff command bench")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", help="a corner of the limits file, when not run by signoff")
    parser.add_argument("--netlist", help="extracted netlists, when not run by signoff")
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "leakage"))
    args = parser.parse_args(argv)
    try:
        spiceinit = None
        if args.corner:
            corner, header = spice.corners()[args.corner], None
            if args.netlist:
                if not Path(args.netlist).is_file():
                    raise characterize.CharacterizeError(f"no netlist at {args.netlist}")
                netlist = Path(args.netlist).read_text()
            else:
                netlist = "\n".join(characterize.netlist_of(name)[0] for name in args.cells)
            folder = Path(args.out) / args.corner
        else:
            corner = corner_from_environment()
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            folder = Path(os.environ["SIGNOFF_DIR"]) / "leakage"
            spiceinit = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
        results = measure(args.cells, corner, netlist, folder, header, spiceinit=spiceinit)
    except (characterize.CharacterizeError, cdl.CdlError, spice.SpiceError, KeyError, OSError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    for name, (state, currents) in results.items():
        total = sum(currents.values())
        print(f"cell_na = {total:.6g}")
        print(f"{name.lower()}_na = {total:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
