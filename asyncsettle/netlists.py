"""Netlist preparation"""

import re
import shutil
import subprocess

from .cells import ROOT


class NetlistError(RuntimeError):
    pass


class SignoffMissing(NetlistError):
    pass


EXTRACTED = ROOT / "build" / "extracted"
CONFIGS = {"sky130hd": "signoff/sky130hd.toml", "ihp-sg13g2": "signoff/sg13g2.toml"}


def extracted_path(cell):
    return EXTRACTED / f"{cell.name}.spice"


def extract(cell):
    """Run the sign-off's extraction of one cell into build/extracted."""
    if not shutil.which("signoff"):
        raise SignoffMissing(f"signoff is not on PATH, and it must extract {cell.name} into {EXTRACTED}")
    done = subprocess.run(["signoff", "extract", CONFIGS[cell.kit.name], cell.name], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0 or not extracted_path(cell).is_file():
        raise NetlistError(f"signoff extract failed for {cell.name}: {(done.stdout + done.stderr).strip()[-400:]}")


def read_subcircuit(path, name):
    """The subcircuit text and its port order."""
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends.*?$", text, re.M | re.S | re.I)
    if not match:
        raise NetlistError(f"{path} holds no subcircuit {name}")
    return match[0] + "\n", match[1].split()


def ensure(chosen):
    """Extract the missing netlists of the chosen cells."""
    for cell in chosen:
        if not extracted_path(cell).is_file():
            extract(cell)


# Keep prepare last in this file, because tests/faults/long_master_latch.patch edits its final line
# with no trailing context, so the hunk only applies at the end of the file.
def prepare(cell):
    """The C-extracted netlist of a cell, extracted first where it is missing."""
    if not extracted_path(cell).is_file():
        extract(cell)
    return read_subcircuit(extracted_path(cell), cell.name)
