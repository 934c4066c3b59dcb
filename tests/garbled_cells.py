from pathlib import Path

from nuxio import cdl

CASES = Path(__file__).resolve().parent / "cases" / "cdl"
GARBLED = {"NXINV_three_terminals": 7, "NXINV_w_unknown_unit": 8}  # the number of the garbled line


def cell_folder(tmp_path, file, name="NXINV"):
    """A cells folder that holds the CDL case FILE as the schematic of the cell NAME, and that schematic's path."""
    path = tmp_path / "cells" / name / f"{name}.cdl"
    path.parent.mkdir(parents=True)
    path.write_text((CASES / f"{file}.cdl").read_text().replace("NXINV", name))
    return path.parent.parent, path


def refusal(path, name="NXINV"):
    """The message of cdl.read on a garbled schematic, which every reader of it must print."""
    try:
        cdl.read(name, path)
    except cdl.CdlError as error:
        return str(error)
    raise AssertionError(f"cdl.read takes {path}")


def assert_refused(err, path, file, name="NXINV"):
    message = refusal(path, name)
    assert message.startswith(f"{name}: line {GARBLED[file]}") and message.endswith(f"(in {path})")
    assert message in err
