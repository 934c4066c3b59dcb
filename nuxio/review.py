"""Short studies behind the design review, run on the extracted INV_X1.

    python3 -m nuxio.review [--netlist build/extracted/INV_X1.spice] [--workers 4]

INV_X1 stands in for the receiver's input stages, which are sg13_hv
inverters on VDD33 or on VDD12, and for the lane gates that a floating
shifter output drives.
"""

import argparse
import sys
from pathlib import Path

from nuxio import spice

ROOT = spice.ROOT
LOAD_FF = 10
EDGE_PS = 50

CROSSOVER_CORNERS = ["typ", "cold", "skew", "fast", "fast_cold"]
THRESHOLD_CORNERS = ["typ", "slow", "cold", "skew", "fast", "fast_cold", "fs_cold", "fs_hot"]
COLD_DELAY_CORNERS = ["slow", "cold", "skew", "fs_cold"]


def netlist_text(path):
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"no extracted netlist at {path}; run signoff extract first")
    text = path.read_text()
    if ".subckt inv_x1" not in text.lower():
        raise spice.SpiceError(f"{path} holds no INV_X1 subcircuit")
    return text


def crossover_deck(netlist, corner):
    """Peak VDD33 current of INV_X1 as its input sweeps the rail (a floating shifter output)."""
    return f"""* INV_X1 crossover current, corner {corner.name}
{spice.model_lines(corner)}
{netlist}
xdut a y vdd33 0 INV_X1
* source written from ground to the rail, so the supply current reads positive
vsupply 0 vdd33 {{-vdd33}}
vin a 0 0
.control
dc vin 0 {corner.vdd33:g} 0.005
meas dc peak_ua max i(vsupply)
let peak_ua_scaled = peak_ua * 1e6
print peak_ua_scaled
.endc
.end
"""


def threshold_deck(netlist, corner, supply):
    """Switching point of INV_X1 on the given supply, where Y equals A."""
    volts = corner.vdd12 if supply == "vdd12" else corner.vdd33
    return f"""* INV_X1 switching point on {supply}, corner {corner.name}
{spice.model_lines(corner)}
{netlist}
xdut a y vsup 0 INV_X1
vsupply vsup 0 {volts:g}
vin a 0 0
.control
dc vin 0 {volts:g} 0.0005
let gap = v(y) - v(a)
meas dc vm find v(a) when gap=0
let ratio = vm / {volts:g}
print ratio
.endc
.end
"""


def delay_deck(netlist, corner):
    """INV_X1 on VDD12 into 10 fF, both edges, from an ideal ramp."""
    edge = EDGE_PS * 1e-12
    return f"""* INV_X1 delay on VDD12, corner {corner.name}
{spice.model_lines(corner)}
{netlist}
xdut a y vsup 0 INV_X1
vsupply vsup 0 {corner.vdd12:g}
cload y 0 {LOAD_FF}f
vin a 0 pulse(0 {corner.vdd12:g} 1n {edge:g} {edge:g} 5n 12n)
.control
tran 1p 12n
meas tran fall_ps trig v(a) val={corner.vdd12 / 2:g} rise=1 targ v(y) val={corner.vdd12 / 2:g} fall=1
meas tran rise_ps trig v(a) val={corner.vdd12 / 2:g} fall=1 targ v(y) val={corner.vdd12 / 2:g} rise=1
let fall_scaled = fall_ps * 1e12
let rise_scaled = rise_ps * 1e12
print fall_scaled rise_scaled
.endc
.end
"""


def studies(netlist_path, workers, out_dir, table):
    netlist = netlist_text(netlist_path)
    jobs, keys = [], []

    for name in CROSSOVER_CORNERS:
        jobs.append((crossover_deck(netlist, table[name]), out_dir / f"crossover_{name}", ["peak_ua_scaled"]))
        keys.append(("crossover", name, None))
    for name in THRESHOLD_CORNERS:
        for supply in ("vdd12", "vdd33"):
            jobs.append((threshold_deck(netlist, table[name], supply),
                         out_dir / f"threshold_{supply}_{name}", ["ratio"]))
            keys.append(("threshold", name, supply))
    for name in COLD_DELAY_CORNERS:
        jobs.append((delay_deck(netlist, table[name]), out_dir / f"delay_{name}",
                     ["fall_scaled", "rise_scaled"]))
        keys.append(("delay", name, None))

    results = spice.run_many(jobs, workers)
    return list(zip(keys, results))


def report(results, corners_table):
    lines = ["## Crossover current of INV_X1 with its input swept across VDD33", "",
             "| corner | VDD33 (V) | peak current (uA) |", "|---|---|---|"]
    for (study, name, _), values in results:
        if study == "crossover":
            lines.append(f"| {name} | {corners_table[name].vdd33:g} | {values['peak_ua_scaled']:.1f} |")

    lines += ["", "## Switching point of INV_X1 as a share of its supply", "",
              "| corner | on VDD12 | on VDD33 |", "|---|---|---|"]
    points = {}
    for (study, name, supply), values in results:
        if study == "threshold":
            points.setdefault(name, {})[supply] = values["ratio"]
    for name, pair in points.items():
        lines.append(f"| {name} | {pair['vdd12']:.3f} | {pair['vdd33']:.3f} |")

    lines += ["", "## Delay of INV_X1 on VDD12 into 10 fF", "",
              "| corner | VDD12 (V) | temperature (C) | fall (ps) | rise (ps) |", "|---|---|---|---|---|"]
    for (study, name, _), values in results:
        if study == "delay":
            corner = corners_table[name]
            lines.append(f"| {name} | {corner.vdd12:g} | {corner.temp:g} | "
                         f"{values['fall_scaled']:.0f} | {values['rise_scaled']:.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="design review studies on INV_X1")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "INV_X1.spice"))
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "build" / "review"))
    args = parser.parse_args(argv)
    try:
        table = spice.corners()
        results = studies(args.netlist, args.workers, Path(args.out), table)
        text = report(results, table)
    except spice.SpiceError as error:
        print(f"review: {error}", file=sys.stderr)
        return 1
    Path(args.out, "results.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
