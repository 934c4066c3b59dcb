import argparse
import re
import sys
from pathlib import Path

from nuxio import cdl, energy, function, spice

ROOT = spice.ROOT
WINDOW_NS = 20.0     # a weak core flips in several ns or never
EDGES = {"first": 0, "second": 1}  # level of the switching input in each window, behind the inverting driver
MEASURE_FAILED = re.compile(r"^\s*Error:\s*measure\s+(\w+)\s+\w+\(TARG\)", re.IGNORECASE)  # target never crossed
OTHER_FAILURE = re.compile(r"could not find a valid modelname", re.IGNORECASE)


class FlipError(spice.SpiceError):
    pass


# FUNCTION OF THE CELL

def output_levels(cell, dut):
    """Output level at the end of each window, from the cell's function with its side inputs held."""
    try:
        found = cdl.read(cell, energy.CELLS / cell / f"{cell}.cdl")
    except cdl.CdlError as error:
        raise FlipError(str(error))
    tree = found.functions[dut.output]
    side = dut.side_levels()
    levels = {window: function.evaluate(tree, side | {dut.switching: level}) for window, level in EDGES.items()}
    if levels["first"] == levels["second"]:
        raise FlipError(f"{cell}: {dut.output} does not follow {dut.switching}")
    return levels


# NGSPICE RUN

def run(text, folder, expected, spiceinit=None):
    """Measures of one run, with None for a delay measure that found no output crossing."""
    # ngspice prints a measure whose target finds no crossing as an error, so spice.run refuses the run.
    # The log is then read again, and the run stands only if every error line is such a delay measure.
    folder = Path(folder)
    log = folder / "ngspice.out"
    log.unlink(missing_ok=True)
    try:
        return spice.run(text, folder, expected, spiceinit=spiceinit)
    except spice.SpiceError as error:
        if not str(error).startswith("ngspice reported an error") or not log.is_file():
            raise
        output = log.read_text()
        errors = [line for line in output.splitlines() if re.match(r"^\s*Error\b", line, re.IGNORECASE)]
        if not errors or OTHER_FAILURE.search(output):
            raise
        delays = [name for name in expected if name.startswith("delay_")]
        for line in errors:
            failed = MEASURE_FAILED.match(line)
            if not failed or failed.group(1).lower() not in delays:
                raise FlipError(f"ngspice reported an error in {folder}: {line.strip()}")
        failed = {MEASURE_FAILED.match(line).group(1).lower() for line in errors}
        values = spice.parse_measures(output, [name for name in expected if name not in failed])
        values.update({name: None for name in failed})
        return values


# FIGURES

def delays(values, levels, output_volts, window_ns):
    """Delay of the rising and the falling output in ns, and a note for each window without a flip."""
    found, notes = {"delay_rise_ns": None, "delay_fall_ns": None}, []
    for window, level in levels.items():
        edge = "rise" if level else "fall"
        delay = values[f"delay_{window}"]
        ended = values[f"out_{window}"] / output_volts > 0.5
        if delay is not None and delay <= 0:
            raise FlipError(f"output crossed before its input in the {window} window ({delay * 1e9:g} ns)")
        if delay is None or ended != bool(level):
            found[f"delay_{edge}_ns"] = window_ns
            notes.append(f"output did not {edge} past 50% within the {window_ns:g} ns window; "
                         f"{window_ns:g} ns is printed as a lower bound")
        else:
            found[f"delay_{edge}_ns"] = delay * 1e9
    found["delay_ns"] = max(found["delay_rise_ns"], found["delay_fall_ns"])
    return found, notes


def measure(cell, corner, netlists, folder, load_ff=None, header=None, spiceinit=None, window_ns=WINDOW_NS):
    """Flip delays of CELL at one corner, driven by its domain's driver, and the notes of any window without a flip."""
    dut = energy.cell_pins(cell)
    driver = energy.driver_pins(dut.inputs[dut.switching])
    load_ff = energy.load_of(cell) if load_ff is None else load_ff
    levels = output_levels(cell, dut)
    paths, netlist_text = energy.read_netlists(netlists)
    includes = energy.corner_lines(corner, header) + [f".include {path}" for path in paths]
    text, expected = energy.deck(dut, driver, corner, includes, netlist_text, load_ff, half_period_ns=window_ns)
    values = run(text, folder, expected, spiceinit)
    output_volts = energy.domain_volts(corner)[dut.output_domain]
    return delays(values, levels, output_volts, window_ns)


# ENTRY POINT

def main(argv=None):
    parser = argparse.ArgumentParser(description="flip delay of a level-up shifter driven by its domain's driver")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="typ", help="corner outside signoff")
    parser.add_argument("--extracted", default=str(energy.EXTRACTED), help="folder of CELL.spice outside signoff")
    parser.add_argument("--netlist", nargs="+", help="netlists outside signoff, in place of --extracted")
    parser.add_argument("--out", help="run folder outside signoff (default build/flip/CELL/CORNER)")
    args = parser.parse_args(argv)
    try:
        corner, netlists, folder, header, spiceinit = energy.bench_setting(args, "flip", args.netlist)
        found, notes = measure(args.cell, corner, netlists, folder, header=header, spiceinit=spiceinit)
    except spice.SpiceError as error:
        print(f"flip: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"flip: {args.cell} at {corner.name}: {note}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
