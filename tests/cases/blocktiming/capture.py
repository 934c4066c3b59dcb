import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from nuxio import blocktiming, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
ALL_OUTPUTS = "set_output_delay $budget -clock vclk [all_outputs]"

# CASES
# Each case is block/block.sdc with a line added or one replaced, and the SPEF less the nets dropped.
CASES = {
    "typ": {},
    "hold_worse": {"add": "set_output_delay -min -3.2 -clock vclk [get_ports {RXD[*]}]"},
    "setup_negative": {"add": "set_output_delay -max 6.0049 -clock vclk [get_ports {TXN[*]}]"},
    "unconstrained": {"replace": (ALL_OUTPUTS, "set_output_delay $budget -clock vclk "
                                               "[get_ports {TXN[*] RXD[0] RXD[1] RXD[2] RXD[4] RXD[5] RXD[6] RXD[7]}]")},
    "unannotated": {"drop": ["tx_hn[5]"]},
}


def without_nets(text, nets):
    """The SPEF with the *D_NET sections of NETS taken out."""
    codes = {words[1]: words[0] for words in (line.split() for line in text.splitlines())
             if len(words) == 2 and words[0].startswith("*") and words[0][1:].isdigit()}
    dropped = {codes.get(net, net) for net in nets}
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["*D_NET"]:
            skipping = words[1] in dropped
        if not skipping:
            kept.append(line)
        if words[:1] == ["*END"]:
            skipping = False
    return "\n".join(kept) + "\n"


def main():
    block = ROOT / "build" / "block"
    if not (block / "central.spef").is_file():
        sys.exit("capture: no build/block/central.spef; make block writes it")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    liberty = blocktiming.liberty_files(spice.corners()["typ"])
    sdc = blocktiming.SDC.read_text()
    spef = (block / "central.spef").read_text()
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        for name, case in CASES.items():
            text = sdc + (case["add"] + "\n" if "add" in case else "")
            if "replace" in case:
                old, new = case["replace"]
                if old not in text:
                    sys.exit(f"capture: block/block.sdc has no line {old!r}")
                text = text.replace(old, new)
            (folder / f"{name}.sdc").write_text(text)
            (folder / f"{name}.spef").write_text(without_nets(spef, case.get("drop", [])))
            script = blocktiming.script(liberty, block / "central.v", folder / f"{name}.spef", folder / f"{name}.sdc")
            output = blocktiming.run_sta(script, folder / name)
            heading = (f"Written by tests/cases/blocktiming/capture.py from build/block on commit {commit}, "
                       f"case {name}; OpenSTA's output follows.\n")
            (HERE / f"{name}.out").write_text(heading + output)
            print(f"capture: wrote {name}.out")


if __name__ == "__main__":
    main()
