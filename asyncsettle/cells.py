"""Cell descriptions"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kits

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    kit: kits.Kit
    kind: str
    clock: str
    data: str
    decision_edge: str
    fitted: tuple
    pins: dict
    held: dict
    master: dict
    liberty: dict
    constrained: tuple = ()
    mapping: dict = field(default_factory=dict)

    @property
    def outputs(self):
        return [pin for pin, role in self.pins.items() if role == "output"]

    @property
    def inputs(self):
        return [pin for pin, role in self.pins.items() if role != "output"]

    @property
    def is_latch(self):
        return self.kind.startswith("latch")

    @property
    def short_kit(self):
        return kits.SHORT_NAMES[self.kit.name]


def names():
    return sorted(path.stem for path in CELLS.glob("*.toml"))


def load(name):
    path = CELLS / f"{name}.toml"
    if not path.is_file():
        raise CellError(f"unknown cell {name!r}; the described cells are {', '.join(names())}")
    try:
        entry = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None
    missing = [key for key in ("name", "kit", "kind", "clock", "data", "decision_edge", "fitted", "pins", "liberty")
               if key not in entry]
    if missing:
        raise CellError(f"{path} lacks {', '.join(missing)}")
    if entry["name"] != name:
        raise CellError(f"{path} describes {entry['name']}, not {name}")
    if entry["decision_edge"] not in ("rise", "fall"):
        raise CellError(f"{path}: decision_edge is rise or fall, not {entry['decision_edge']!r}")
    return Cell(name=name, kit=kits.kit(entry["kit"]), kind=entry["kind"], clock=entry["clock"], data=entry["data"],
                decision_edge=entry["decision_edge"], fitted=tuple(entry["fitted"]), pins=dict(entry["pins"]),
                held=dict(entry.get("held", {})), master=dict(entry.get("master", {})), liberty=dict(entry["liberty"]),
                constrained=_constrained(entry, path), mapping=dict(entry.get("mapping", {})))


def _constrained(entry, path):
    """The constrained inputs as (pin, side levels): the data pin with the held levels, then each listed entry."""
    found = [(entry["data"], {})]
    for item in entry.get("constrained", []):
        pin, side = item.get("pin"), dict(item.get("side", {}))
        if pin not in entry["pins"] or any(name not in entry["pins"] for name in side):
            raise CellError(f"{path}: constrained entry {item} names a pin the cell lacks")
        if any(level not in ("0", "vdd") for level in side.values()):
            raise CellError(f"{path}: constrained entry {item} gives a level other than 0 or vdd")
        found.append((pin, side))
    return tuple(found)
