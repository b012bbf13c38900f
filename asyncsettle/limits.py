"""Specification limits"""

import tomllib

from .cells import ROOT

PATH = ROOT / "spec" / "limits.toml"


class LimitsError(ValueError):
    pass


def load(path=PATH):
    if not path.is_file():
        raise LimitsError(f"no limits file {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path}: {error}") from None


def point(table=None):
    """Clock slew, data slew and load of the metastability point, in seconds and farads."""
    entry = (table or load())["point"]
    return entry["clock_slew_ps"] * 1e-12, entry["data_slew_ps"] * 1e-12, entry["load_ff"] * 1e-15
