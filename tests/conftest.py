"""Test set-up"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from asyncsettle import cells, netlists  # noqa: E402


@pytest.fixture(scope="session")
def extracted():
    """The extracted netlist of every described cell, made by signoff where it is missing."""
    found = {}
    for name in cells.names():
        cell = cells.load(name)
        if not netlists.extracted_path(cell).is_file():
            print(f"set-up: extracting {name} with signoff")
            netlists.extract(cell)
        found[name] = netlists.extracted_path(cell)
    return found
