"""Process kits and corners"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Kit:
    name: str
    folder: str
    family: str
    corners: dict
    power_pins: dict
    liberty: str
    lef: str
    cell_spice: str
    spiceinit: tuple = field(default=())

    def corner(self, name):
        if name not in self.corners:
            raise KitError(f"kit {self.name} has no corner {name!r} (it has {', '.join(self.corners)})")
        return self.corners[name]

    def check(self):
        """Raise KitError unless PDK_ROOT holds this kit's folder."""
        root = Path(pdk_root())
        if not (root / self.folder).is_dir():
            raise KitError(f"PDK_ROOT {root} has no folder {self.folder} for kit {self.name}; "
                           f"set PDK_ROOT to the folder that holds the installed kits")

    def path(self, text):
        return Path(text.replace("$PDK_ROOT", pdk_root()))

    def header(self, corner):
        """The lines that load the device models, temperature and supply at a corner."""
        if self.family == "sky130":
            library = self.path("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice")
            lines = list(_expand_section(library, corner.process))
        else:
            folder = self.path("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models")
            sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": "res_typ",
                        "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"}
            lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
            lines.append(f".include {folder}/sg13g2_bondpad.lib")
        lines += [".option seed=1", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
        return lines

    def init_lines(self):
        """The .spiceinit of every run folder, with one thread a run."""
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        if self.family == "sky130":
            return lines + ["set ngbehavior=hsa"]
        osdi = sorted(self.path("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        shipped = self.path("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        kept = [line for line in shipped.read_text().splitlines()
                if line.strip() and not line.startswith("*") and not line.startswith("osdi")]
        return lines + kept + [f"osdi {path}" for path in osdi]

    def environment(self):
        env = dict(os.environ)
        env["PDK"] = self.folder
        env["PDK_ROOT"] = pdk_root()
        return env


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def _expand_section(path, name):
    """The cards of one section of a model library, with whole paths."""
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise KitError(f"{path} has no section {name}")
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _expand_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


KITS = {
    "sky130hd": Kit(
        name="sky130hd",
        folder="sky130A",
        family="sky130",
        corners={"tt": Corner("tt", "tt", 1.8, 25)},
        power_pins={"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"},
        liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
        lef="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        cell_spice="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    ),
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        folder="ihp-sg13g2",
        family="ihp",
        corners={"typ": Corner("typ", "tt", 1.2, 25)},
        power_pins={"VDD": "vdd", "VSS": "0"},
        liberty="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
        lef="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        cell_spice="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    ),
}

SHORT_NAMES = {"sky130hd": "sky130hd", "ihp-sg13g2": "sg13g2"}


def kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; the kits are {', '.join(KITS)}")
    return KITS[name]
