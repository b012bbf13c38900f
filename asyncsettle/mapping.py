"""Mapping and timed paths"""

import fnmatch
import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, checks, decks, kits, liberty, limits, netlists, nldm, runner
from .cells import ROOT
from .decks import number

SYNTH = ROOT / "synth"
YOSYS_SCRIPT = SYNTH / "map.tcl"
STA_SCRIPT = ROOT / "sta" / "paths.tcl"
PENDING = ROOT / "signoff" / "pending"
WORK = ROOT / "build" / "paths"
DESIGNS = {"ff": ("sync2", SYNTH / "sync2.v"), "latch": ("latch2", SYNTH / "latch2.v")}
TOOLS = ("yosys", "sta", "ngspice")
EDGES = ("rise", "fall")

# The STA clock's high phase of 5 ns holds a latch open far longer than any arrival
STA_PERIOD = 10e-9

# Playback: first active edge, then a half period to the back edge and to the measured edge
FIRST_EDGE = 200e-12
HALF_PERIOD = 2e-9

# Yosys warns of every latch it infers, which latch2.v asks for
EXPECTED_WARNINGS = {"latch": re.compile(r"^Warning: Latch inferred for signal ")}


class ToolMissing(RuntimeError):
    pass


class MappingError(RuntimeError):
    """Yosys could not map the design, or the mapped netlist is not the expected one."""


class TimingError(RuntimeError):
    """OpenSTA or the playback failed, or their output could not be read."""


def check_tools():
    """Raise ToolMissing unless Yosys, OpenSTA and ngspice are on PATH."""
    missing = [tool for tool in TOOLS if not shutil.which(tool)]
    if missing:
        raise ToolMissing(f"{' and '.join(missing)} {'is' if len(missing) == 1 else 'are'} not on PATH; "
                          f"mapping and timed paths need Yosys, OpenSTA (sta) and ngspice, and nothing was written")


# Mapped netlist

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    """A flat structural Verilog module as Yosys writes it."""
    module: str
    ports: dict
    wires: set
    instances: list
    aliases: dict = field(default_factory=dict)

    def net(self, name):
        """The net a name stands for after every assign: its constant, else its port, else its first name."""
        return self.aliases.get(name, name)

    def users(self, net):
        """Every (instance, pin) on a net."""
        return [(instance, pin) for instance in self.instances for pin, name in instance.pins.items()
                if name and self.net(name) == net]


IDENTIFIER = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"
CONSTANTS = {"1'h0": "1'b0", "1'b0": "1'b0", "1'h1": "1'b1", "1'b1": "1'b1"}
_MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\(([^()]*)\)$", re.S)
_DECLARATION = re.compile(rf"^(input|output|wire)\s+({IDENTIFIER})$")
_ASSIGN = re.compile(rf"^assign\s+({IDENTIFIER})\s*=\s*({IDENTIFIER}|1'[bh][01])$")
_INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
_CONNECTION = re.compile(rf"^\.({IDENTIFIER})\s*\(\s*({IDENTIFIER}|1'[bh][01])?\s*\)$")


def read_netlist(text, where):
    """Read a one-module netlist of scalar nets, instances with named pins and assigns; anything else is an error."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text).strip()
    if not text.endswith("endmodule"):
        raise MappingError(f"{where} does not end with endmodule, so it is cut short or not one module")
    statements = [" ".join(part.split()) for part in text[:-len("endmodule")].split(";")]
    if statements[-1]:
        raise MappingError(f"{where}: {statements[-1]!r} has no closing semicolon")
    statements = statements[:-1]
    if not statements or not (head := _MODULE.match(statements[0])):
        raise MappingError(f"{where} does not start with a module header")
    netlist = Netlist(module=head[1], ports={}, wires=set(), instances=[])
    listed = [name.strip() for name in head[2].split(",") if name.strip()]
    assigns = []

    for statement in statements[1:]:
        if found := _DECLARATION.match(statement):
            kind, name = found[1], found[2]
            if kind == "wire":
                netlist.wires.add(name)
            else:
                netlist.ports[name] = kind
        elif found := _ASSIGN.match(statement):
            assigns.append((found[1], CONSTANTS.get(found[2], found[2])))
        elif (found := _INSTANCE.match(statement)) and found[1] not in ("module", "input", "output", "wire"):
            pins = {}
            for part in found[3].split(","):
                connection = _CONNECTION.match(part.strip())
                if not connection:
                    raise MappingError(f"{where}: instance {found[2]} has a connection {part.strip()!r} "
                                       f"that is not a named pin on one net")
                if connection[1] in pins:
                    raise MappingError(f"{where}: instance {found[2]} connects pin {connection[1]} twice")
                net = connection[2] or ""
                pins[connection[1]] = CONSTANTS.get(net, net)
            netlist.instances.append(Instance(found[2], found[1], pins))
        else:
            raise MappingError(f"{where}: cannot read the statement {statement[:120]!r}")

    # Every port listed is declared, and every net named is declared
    if sorted(listed) != sorted(netlist.ports):
        raise MappingError(f"{where}: the ports listed ({', '.join(listed)}) and declared "
                           f"({', '.join(netlist.ports)}) differ")
    known = set(netlist.ports) | netlist.wires | set(CONSTANTS.values())
    named = [name for instance in netlist.instances for name in instance.pins.values() if name]
    named += [name for pair in assigns for name in pair]
    if unknown := sorted(set(named) - known):
        raise MappingError(f"{where} uses nets it does not declare: {', '.join(unknown)}")
    if len({instance.name for instance in netlist.instances}) != len(netlist.instances):
        raise MappingError(f"{where} names an instance twice")
    netlist.aliases = _joined(assigns, netlist.ports, where)
    return netlist


def _joined(assigns, ports, where):
    """Each name joined by assigns, mapped to the constant, port or first name of its group."""
    groups = {}
    for left, right in assigns:
        group = groups.get(left, {left}) | groups.get(right, {right})
        for name in group:
            groups[name] = group
    aliases = {}
    for name, group in groups.items():
        fixed = sorted(member for member in group if member in CONSTANTS.values() or member in ports)
        if len(fixed) > 1:
            raise MappingError(f"{where} joins {' and '.join(fixed)} into one net")
        aliases[name] = fixed[0] if fixed else min(group)
    return aliases


# Yosys

@dataclass
class Mapped:
    """The checked two-cell netlist: instances in path order, ports and ties."""
    design: str
    path: Path
    netlist: Netlist
    first: Instance
    second: Instance
    clock_pin: str
    output_pin: str
    clocks: list
    inputs: list
    outputs: list
    ties: dict
    load: float = 0.0


def storage_group(model, where):
    groups = [kind for kind in DESIGNS if kind in model]
    if len(groups) != 1:
        raise MappingError(f"{where} has {len(groups)} storage groups (ff or latch), not one")
    return groups[0], model[groups[0]]


def run_yosys(cell, library_path, group, folder):
    """Map the design of the storage group with Yosys and return the mapped netlist's path."""
    top, design = DESIGNS[group]
    techmap = cell.mapping.get("techmap", "")
    if techmap and not (ROOT / techmap).is_file():
        raise MappingError(f"{cell.name}: the techmap file {techmap} of cells/{cell.name}.toml does not exist")
    netlist_path = folder / "mapped.v"
    log_path = folder / "yosys.log"
    environment = dict(os.environ, MAP_DESIGN=str(design), MAP_TOP=top, MAP_LIBERTY=str(Path(library_path).resolve()),
                       MAP_TECHMAP=str(ROOT / techmap) if techmap else "", MAP_NETLIST=str(netlist_path))
    done = subprocess.run(["yosys", "-q", "-l", str(log_path), "-c", str(YOSYS_SCRIPT)], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""

    # Yosys's own message, cut where the log repeats it on the same line
    if done.returncode != 0:
        lines = [line for line in (log + "\n" + done.stderr).splitlines() if line.startswith("ERROR:")]
        message = lines[0].split("ERROR:")[1].strip() if lines else (done.stderr.strip() or f"exit code {done.returncode}")
        raise MappingError(f"Yosys could not map {top} onto {cell.name}: ERROR: {message}")
    expected = EXPECTED_WARNINGS.get(group)
    warnings = [line for line in log.splitlines()
                if line.startswith("Warning:") and not (expected and expected.match(line))]
    if warnings:
        raise MappingError(f"Yosys warned while mapping {top} onto {cell.name}: {warnings[0]}")
    if not netlist_path.is_file():
        raise MappingError(f"Yosys wrote no netlist {netlist_path} for {cell.name}")
    return top, netlist_path


def check_mapped(netlist, cell, model, group, where):
    """The two cells in path order, with the ports and ties, or MappingError naming what is wrong."""
    _, storage = storage_group(model, where)

    # Exactly two of the library's cell, and nothing left as a Yosys cell
    types = Counter(instance.cell for instance in netlist.instances)
    internal = sorted(name for name in types if name.startswith(("$", "\\$")))
    if internal:
        raise MappingError(f"{where} still holds Yosys internal cells: {', '.join(internal)}")
    if types != Counter({cell.name: 2}):
        found = ", ".join(f"{count} {name}" for name, count in sorted(types.items())) or "no cells"
        raise MappingError(f"{where} holds {found}, where two {cell.name} were expected")

    # Storage pins from the Liberty
    clock_pin = storage.get("clocked_on" if group == "ff" else "enable", "")
    data_function = storage.get("next_state" if group == "ff" else "data_in", "")
    if clock_pin not in model["pins"]:
        raise MappingError(f"{where}: the {group} group's clock {clock_pin!r} is not a plain pin of {cell.name}")
    outputs = [pin for pin, attributes in model["pins"].items()
               if attributes.get("direction") == "output" and attributes.get("function") == storage["variables"][0]]
    if len(outputs) != 1:
        raise MappingError(f"{where}: {cell.name} has {len(outputs)} outputs of {storage['variables'][0]}, not one")
    output_pin = outputs[0]
    inputs = [pin for pin, attributes in model["pins"].items() if attributes.get("direction") == "input"]

    # Path order: the first cell takes an input port, the second the first cell's output
    ports_in = {name for name, kind in netlist.ports.items() if kind == "input"}
    ports_out = {name for name, kind in netlist.ports.items() if kind == "output"}
    first = [instance for instance in netlist.instances if netlist.net(instance.pins.get(cell.data, "")) in ports_in]
    if len(first) != 1:
        raise MappingError(f"{where}: {len(first)} cells take {cell.data} from an input port, not one")
    first = first[0]
    second = next(instance for instance in netlist.instances if instance is not first)
    link = netlist.net(first.pins.get(output_pin, ""))
    if not link or netlist.net(second.pins.get(cell.data, "")) != link:
        raise MappingError(f"{where}: {first.name}/{output_pin} does not drive {second.name}/{cell.data}")
    users = sorted((instance.name, pin) for instance, pin in netlist.users(link))
    if users != sorted([(first.name, output_pin), (second.name, cell.data)]):
        raise MappingError(f"{where}: the net from {first.name}/{output_pin} reaches more than {second.name}/{cell.data}")
    if link in netlist.ports:
        raise MappingError(f"{where}: the net from {first.name}/{output_pin} is also the port {link}")
    if netlist.net(second.pins.get(output_pin, "")) not in ports_out:
        raise MappingError(f"{where}: {second.name}/{output_pin} drives no output port")

    # Clocks: one port for both flip-flops, a port of its own for each latch
    clocks = [netlist.net(instance.pins.get(clock_pin, "")) for instance in (first, second)]
    if any(clock not in ports_in for clock in clocks):
        raise MappingError(f"{where}: a {clock_pin} pin is not on an input port")
    if (group == "ff") != (clocks[0] == clocks[1]):
        wanted = "the same clock port" if group == "ff" else "a gate port each"
        raise MappingError(f"{where}: the two {clock_pin} pins are not on {wanted}")
    data_port = netlist.net(first.pins[cell.data])
    if data_port in clocks:
        raise MappingError(f"{where}: the data port {data_port} is also a clock")

    # Ties: every other input on a constant that leaves a plain D flip-flop or latch
    ties = {}
    for instance in (first, second):
        for pin in inputs:
            if pin in (clock_pin, cell.data):
                continue
            value = netlist.net(instance.pins.get(pin, ""))
            if value not in ("1'b0", "1'b1"):
                raise MappingError(f"{where}: {instance.name}/{pin} is on {value or 'no net'}, not tied to 0 or 1")
            if ties.setdefault(pin, value == "1'b1") != (value == "1'b1"):
                raise MappingError(f"{where}: the two cells tie {pin} to different levels")
        for pin in instance.pins:
            if pin not in model["pins"]:
                raise MappingError(f"{where}: {instance.name} connects {pin}, which {cell.name} does not have")
    _check_function(cell, storage, data_function, ties, where)

    # Other outputs are left open or on a net that nothing else uses
    for instance in (first, second):
        for pin, attributes in model["pins"].items():
            if attributes.get("direction") == "output" and pin != output_pin and instance.pins.get(pin):
                net = netlist.net(instance.pins[pin])
                if len(netlist.users(net)) > 1 or net in netlist.ports:
                    raise MappingError(f"{where}: {instance.name}/{pin} drives {net}, which is used")

    return Mapped(design=netlist.module, path=Path(where), netlist=netlist, first=first, second=second,
                  clock_pin=clock_pin, output_pin=output_pin, clocks=list(dict.fromkeys(clocks)), inputs=[data_port],
                  outputs=sorted(ports_out), ties=ties)


def _check_function(cell, storage, data_function, ties, where):
    """Raise unless the ties make the stored value D and hold clear and preset inactive."""
    try:
        for value in (False, True):
            if nldm.evaluate(data_function, {**ties, cell.data: value}, cell.name) != value:
                raise MappingError(f"{where}: with {_levels(ties)} the stored value {data_function!r} is not {cell.data}")
        for key in ("clear", "preset"):
            if key in storage and nldm.evaluate(storage[key], ties, cell.name):
                raise MappingError(f"{where}: with {_levels(ties)} the {key} {storage[key]!r} is active")
    except nldm.TableError as error:
        raise MappingError(f"{where}: {error}") from None


def _levels(ties):
    return ", ".join(f"{pin} = {int(level)}" for pin, level in sorted(ties.items())) or "no ties"


def map_library(cell, model, library_path, folder):
    """Map the design of the library's storage group, read the netlist back and check it."""
    group, _ = storage_group(model, library_path)
    _, netlist_path = run_yosys(cell, library_path, group, folder)
    where = shown(netlist_path)
    mapped = check_mapped(read_netlist(netlist_path.read_text(), where), cell, model, group, where)
    mapped.path = netlist_path

    # The output port is loaded as if it drove a third cell
    mapped.load = model["pins"][cell.data].get("capacitance")
    if not mapped.load:
        raise MappingError(f"{shown(library_path)} gives no capacitance of {cell.data}, the load of each cell's output")
    return mapped


def shown(path):
    """A path inside the project relative to its root, for messages."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# OpenSTA

_NUMBER = re.compile(r"-?\d+\.\d+")
_HEADER = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
_TITLE = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): \S.*$")
_BORROW = re.compile(r"^(\S+ pulse width|library setup time|max time borrow|actual time borrow|"
                     r"clock latency difference|CRPR difference)\s+-?\d+\.\d+$")
_DESCRIPTIONS = {
    "edge": re.compile(r"^clock (\S+) \((rise|fall) edge\)$"),
    "network": re.compile(r"^clock network delay \((ideal|propagated)\)$"),
    "pin": re.compile(r"^([\^v]) (\S+) \((\S+)\)$"),
    "arrival": re.compile(r"^data arrival time$"),
    "other": re.compile(r"^(clock reconvergence pessimism|data required time|library setup time|"
                        r"time borrowed from endpoint|input external delay|slack \((MET|VIOLATED)\))$"),
}
COLUMNS = ("cap", "slew", "delay", "time")


def parse_report(text, launch, capture):
    """Arrival at capture, from launch's clock edge, per output edge, in the report's unit (ns in sta/paths.tcl).

    Every line must be one the parser knows, and the report must hold one path for each edge and end with the
    script's closing mark, so that a garbled or cut report fails.
    """
    sections, current, closed = {}, None, False
    for number_of, line in enumerate(text.splitlines(), 1):
        if line.startswith(("Warning", "Error")):
            raise TimingError(f"OpenSTA said: {line.strip()}")
        if line.startswith("@paths "):
            word = line.split()[1]
            if closed or word in sections or word not in (*EDGES, "end"):
                raise TimingError(f"OpenSTA report line {number_of}: unexpected mark {line!r}")
            if word == "end":
                closed = True
                current = None
            else:
                current = sections[word] = []
            continue
        if not line.strip():
            continue
        if current is None:
            raise TimingError(f"OpenSTA report line {number_of} lies outside a path: {line.strip()[:120]!r}")
        current.append((number_of, line))
    if not closed or tuple(sections) != EDGES:
        raise TimingError(f"the OpenSTA report is cut short: it holds paths for {', '.join(sections) or 'no edge'}"
                          f"{'' if closed else ' and no closing mark'}")
    return {edge: _parse_path(lines, edge, launch, capture) for edge, lines in sections.items()}


def _parse_path(lines, edge, launch, capture):
    header, rows, borrowing = None, [], False
    for number_of, line in lines:
        stripped = line.strip()
        if stripped == "No paths found.":
            raise TimingError(f"OpenSTA found no {edge} path from {launch} to {capture}")
        if _TITLE.match(stripped) or set(stripped) == {"-"}:
            continue
        if stripped == "Time Borrowing Information":
            borrowing = True
            continue
        if borrowing and _BORROW.match(stripped):
            continue
        if _HEADER.match(line):
            header = [match.end() for match in re.finditer(r"\S+", line)][:4]
            continue
        row = _row(line, header)
        if row is None:
            raise TimingError(f"OpenSTA report line {number_of} is not one the parser knows: {stripped[:120]!r}")
        rows.append(row)

    # The arrival part ends at the first data arrival time
    ends = [at for at, row in enumerate(rows) if row["kind"] == "arrival"]
    if not ends:
        raise TimingError(f"the OpenSTA {edge} path has no data arrival time")
    arrival_rows = rows[:ends[0] + 1]
    edges = [row for row in arrival_rows if row["kind"] == "edge"]
    pins = [row for row in arrival_rows if row["kind"] == "pin"]
    if not edges or "time" not in edges[0]:
        raise TimingError(f"the OpenSTA {edge} path has no launching clock edge")
    if not pins or pins[0]["pin"] != launch:
        raise TimingError(f"the OpenSTA {edge} path does not start at {launch}")
    last = pins[-1]
    wanted = "^" if edge == "rise" else "v"
    if last["pin"] != capture or last["sense"] != wanted:
        raise TimingError(f"the OpenSTA {edge} path ends at {last['sense']} {last['pin']}, not {wanted} {capture}")
    if abs(last["time"] - arrival_rows[-1]["time"]) > 1e-9:
        raise TimingError(f"the OpenSTA {edge} path's data arrival time is not the arrival at {capture}")
    driven = [row for row in pins if "cap" in row]
    return {"arrival": arrival_rows[-1]["time"] - edges[0]["time"], "launch_edge": edges[0]["edge"],
            "slew": last.get("slew"), "load": driven[-1]["cap"] if driven else None}


def _row(line, header):
    """A report row as its columns and description, or None where it does not fit the header's columns."""
    if header is None:
        return None
    found, at = {}, 0
    for match in _NUMBER.finditer(line):
        if line[at:match.start()].strip():
            break
        if match.end() not in header:
            return None
        found[COLUMNS[header.index(match.end())]] = float(match[0])
        at = match.end()
    description = line[at:].strip()
    if not found or not description:
        return None
    for kind, pattern in _DESCRIPTIONS.items():
        if matched := pattern.match(description):
            row = {"kind": kind, **found}
            if kind == "edge":
                row["edge"] = matched[2]
            if kind == "pin":
                row["sense"], row["pin"] = matched[1], matched[2]
            if kind in ("edge", "pin", "arrival") and "time" not in row:
                return None
            return row
    return None


# Operating points

@dataclass(frozen=True)
class Point:
    """Clock slew and the load on the first cell's output, beyond the second cell's data pin."""
    name: str
    clock_slew: float
    extra_load: float


def points(cell, model, load):
    """The measurement point of spec/limits.toml, and a point in the last interval of both table axes.

    The second point sits halfway along the last slew and load intervals of the clock-to-Q table, where the grid is
    sparsest. Its load is given to OpenSTA in pF, whatever unit the library names, so a wrong unit shows too.
    """
    clock_slew, _, _ = limits.point()
    arcs = [arc for arc in model["arcs"] if arc["pin"] in cell.outputs and arc.get("related_pin") == cell.clock
            and "cell_rise" in arc["tables"]]
    if not arcs:
        raise TimingError(f"{cell.name} has no clock-to-Q table from {cell.clock}")
    table = arcs[0]["tables"]["cell_rise"]
    slews, loads = table["index_1"], table["index_2"]
    if len(slews) < 2 or len(loads) < 2:
        raise TimingError(f"{cell.name}'s clock-to-Q table has fewer than two slews or loads")
    total = (loads[-2] + loads[-1]) / 2
    if total <= load:
        raise TimingError(f"{cell.name}'s last load interval lies below the {cell.data} pin capacitance")
    return [Point("measurement", clock_slew, 0.0), Point("last interval", (slews[-2] + slews[-1]) / 2, total - load)]


# OpenSTA

def run_sta(cell, library_path, mapped, folder, point):
    """Arrival at the second cell's data pin per output edge, in seconds from the launching clock edge."""
    _, data_slew, _ = limits.point()
    load = mapped.load
    launch, capture = f"{mapped.first.name}/{mapped.clock_pin}", f"{mapped.second.name}/{cell.data}"
    first_net = mapped.netlist.net(mapped.first.pins[mapped.output_pin])

    # sta/paths.tcl sets its command units to ns and pF, whatever the library's own units
    environment = dict(os.environ, PATHS_LIBERTY=str(Path(library_path).resolve()), PATHS_NETLIST=str(mapped.path),
                       PATHS_TOP=mapped.design, PATHS_CLOCKS=" ".join(mapped.clocks),
                       PATHS_INPUTS=" ".join(mapped.inputs), PATHS_OUTPUTS=" ".join(mapped.outputs),
                       PATHS_PERIOD=f"{STA_PERIOD / 1e-9:.6g}", PATHS_CLOCK_SLEW=f"{point.clock_slew / 1e-9:.6g}",
                       PATHS_DATA_SLEW=f"{data_slew / 1e-9:.6g}", PATHS_LOAD=f"{load / 1e-12:.6g}",
                       PATHS_FIRST_NET=first_net, PATHS_EXTRA_LOAD=f"{point.extra_load / 1e-12:.6g}",
                       PATHS_LAUNCH=launch, PATHS_CAPTURE=capture)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], cwd=folder, env=environment,
                          capture_output=True, text=True)
    (folder / f"sta-{point.name.replace(' ', '-')}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TimingError(f"OpenSTA failed on {cell.name} with exit code {done.returncode}: "
                          f"{(done.stdout + done.stderr).strip()[-300:]}")
    if done.stderr.strip():
        raise TimingError(f"OpenSTA wrote to stderr on {cell.name}: {done.stderr.strip()[:300]}")
    found = parse_report(done.stdout, launch, capture)
    return {edge: {**path, "arrival": path["arrival"] * 1e-9} for edge, path in found.items()}


# Playback in ngspice

def _node(net):
    if net == "1'b1":
        return "vdd"
    if net == "1'b0":
        return "0"
    if not re.fullmatch(r"[A-Za-z0-9_]+", net):
        raise MappingError(f"the net {net!r} has characters that a SPICE node name cannot hold")
    return f"n_{net}"


@dataclass(frozen=True)
class Stimulus:
    """Ramps, thresholds and the 50 % times of the playback's edges, in seconds and volts."""
    clock_ramp: float
    data_ramp: float
    clock_level: float
    output_levels: dict
    first: float
    back: float
    data: float
    edge: float
    stop: float


def stimulus(cell, corner, settings, point, load, launch_edge):
    """The playback's ramps and levels from the library's own thresholds, and its edge times.

    A library whose nominal supply or temperature differs from its corner's cannot be played back at that corner, and
    one that derates its slews cannot be played back with straight ramps of its slews.
    """
    needed = [name for name in liberty.THRESHOLDS + ("nom_voltage", "nom_temperature") if name not in settings]
    if needed:
        raise TimingError(f"the library of {cell.name} lacks {', '.join(needed)}")
    if abs(settings["nom_voltage"] - corner.vdd) > 1e-9 or abs(settings["nom_temperature"] - corner.temp) > 1e-9:
        raise TimingError(f"the library of {cell.name} gives {settings['nom_voltage']:g} V and "
                          f"{settings['nom_temperature']:g} C, where its corner {corner.name} is {corner.vdd:g} V and "
                          f"{corner.temp:g} C")
    if settings.get("slew_derate_from_library", 1.0) != 1.0:
        raise TimingError(f"the library of {cell.name} derates its slews by {settings['slew_derate_from_library']:g}, "
                          f"which the playback's ramps do not model")
    spans = {edge: (settings[f"slew_upper_threshold_pct_{edge}"] - settings[f"slew_lower_threshold_pct_{edge}"]) / 100
             for edge in EDGES}
    if abs(spans["rise"] - spans["fall"]) > 1e-9 or not 0 < spans["rise"] <= 1:
        raise TimingError(f"the library of {cell.name} measures slews over {spans['rise']:g} and {spans['fall']:g} "
                          f"of the supply, where a straight ramp needs one span between 0 and 1")
    _, data_slew, _ = limits.point()
    clock_ramp, data_ramp = point.clock_slew / spans["rise"], data_slew / spans["rise"]

    # Leave a settled output before the back edge and the data edge
    half = max(HALF_PERIOD, clock_ramp + nldm.table_window(load + point.extra_load))
    first = FIRST_EDGE + clock_ramp / 2
    return Stimulus(clock_ramp=clock_ramp, data_ramp=data_ramp,
                    clock_level=corner.vdd * settings[f"input_threshold_pct_{launch_edge}"] / 100,
                    output_levels={edge: corner.vdd * settings[f"output_threshold_pct_{edge}"] / 100 for edge in EDGES},
                    first=first, back=first + half, data=first + 1.5 * half, edge=first + 2 * half,
                    stop=first + 2 * half + clock_ramp / 2 + nldm.table_window(load + point.extra_load))


def playback_deck(cell, corner, mapped, timing, launch_edge, point, netlist=None):
    """The mapped netlist as an ngspice deck on the extracted cell, with one transient per output edge."""
    text, ports = netlist or netlists.prepare(cell)

    # Instances in the subcircuit's port order
    instances = []
    for instance in mapped.netlist.instances:
        if unknown := sorted(set(instance.pins) - set(ports)):
            raise MappingError(f"{instance.name} connects {', '.join(unknown)}, which the .subckt line of "
                               f"{cell.name} does not list")
        nodes = []
        for port in ports:
            if port in cell.kit.power_pins:
                nodes.append(cell.kit.power_pins[port])
            elif mapped.netlist.net(instance.pins.get(port, "")):
                nodes.append(_node(mapped.netlist.net(instance.pins[port])))
            elif cell.pins.get(port) == "output":
                nodes.append(f"open_{instance.name}_{port}".lower())
            else:
                raise MappingError(f"{instance.name}/{port} is an input on no net")
        instances.append(f"x{instance.name} {' '.join(nodes)} {cell.name}")

    # Sources: the clock's active edge is the launching edge of OpenSTA's path
    ramp = timing.clock_ramp
    low, high = ("0", "{vdd}") if launch_edge == "rise" else ("{vdd}", "0")
    corners = [(0, low), (timing.first - ramp / 2, low), (timing.first + ramp / 2, high), (timing.back - ramp / 2, high),
               (timing.back + ramp / 2, low), (timing.edge - ramp / 2, low), (timing.edge + ramp / 2, high)]
    pwl = " ".join(f"{number(time)} {level}" for time, level in corners)
    clocks = [f"vclk_{port} {_node(port)} 0 pwl({pwl})" for port in mapped.clocks]
    inputs = [f"vin_{port} {_node(port)} 0 pwl(0 {{v0}} {number(timing.data - timing.data_ramp / 2)} {{v0}} "
              f"{number(timing.data + timing.data_ramp / 2)} {{v1}})" for port in mapped.inputs]
    supplies = sorted({level for level in cell.kit.power_pins.values() if level != "0"})
    path = _node(mapped.netlist.net(mapped.first.pins[mapped.output_pin]))
    loads = [f"cload_{port} {_node(mapped.netlist.net(port))} 0 {number(mapped.load)}" for port in mapped.outputs]
    if point.extra_load:
        loads.append(f"cextra {path} 0 {number(point.extra_load)}")

    # One transient per edge of the first cell's output
    clock = _node(mapped.clocks[0])
    control = []
    for output_edge in EDGES:
        levels = {"v0": number(0.0 if output_edge == "rise" else corner.vdd),
                  "v1": number(corner.vdd if output_edge == "rise" else 0.0)}
        control += [f"alterparam {name} = {value}" for name, value in levels.items()]
        control += ["reset", decks.tran_line(decks.DIRECT, timing.stop),
                    f"meas tran tclock when v({clock})={number(timing.clock_level)} {launch_edge}=2",
                    f"meas tran tpath when v({path})={number(timing.output_levels[output_edge])} cross=last",
                    f"meas tran before find v({path}) at={number(timing.edge - ramp / 2)}",
                    f"meas tran after find v({path}) at={number(timing.stop - 1e-13)}",
                    f'echo "@record {output_edge}"', "print tclock tpath before after", 'echo "@end"', "destroy all"]
    title = f"timed path of {mapped.design} on {cell.name}, {corner.name}, {point.name} point"
    return decks.template("path.sp").substitute(
        title=title, header="\n".join(cell.kit.header(corner)), reltol=number(decks.DIRECT.reltol),
        netlist=text.strip(), supplies="\n".join(f"v{name} {name} 0 {{{name}}}" for name in supplies),
        clocks="\n".join(clocks), inputs="\n".join(inputs), instances="\n".join(instances), loads="\n".join(loads),
        control="\n".join(control))


def simulated_arrivals(log, corner, timing, what):
    """Arrival at the second cell's data pin per output edge, from the playback's records."""
    found = runner.records(log)
    if [record["label"] for record in found] != list(EDGES):
        raise TimingError(f"{what}: the playback log holds records {[record['label'] for record in found]}, "
                          f"not one per edge")
    arrivals = {}
    for record in found:
        output_edge = record["label"]
        missing = [name for name in ("tclock", "tpath", "before", "after") if name not in record]
        if missing:
            raise TimingError(f"{what}, {output_edge}: the playback printed no {', '.join(missing)}")
        rises = output_edge == "rise"
        if (record["before"] < 0.1 * corner.vdd) != rises or (record["before"] > 0.9 * corner.vdd) == rises:
            raise TimingError(f"{what}, {output_edge}: the first cell's output was not at its old level before the edge")
        if (record["after"] > 0.9 * corner.vdd) != rises or (record["after"] < 0.1 * corner.vdd) == rises:
            raise TimingError(f"{what}, {output_edge}: the first cell's output did not settle at its new level")
        if abs(record["tclock"] - timing.edge) > timing.clock_ramp / 2 or \
                record["tpath"] <= record["tclock"] - timing.clock_ramp / 2:
            raise TimingError(f"{what}, {output_edge}: the output crossed before the measured clock edge")
        arrivals[output_edge] = record["tpath"] - record["tclock"]
    return arrivals


def playback(cell, corner, deck, timing, name):
    """One playback job: run the deck and read its arrivals."""
    return simulated_arrivals(runner.run(cell.kit, deck, name), corner, timing, name)


# Comparison and report

def compare(sta, simulated, limit_pct):
    """Error and verdict per output edge, OpenSTA's arrival against the simulated one of the same edge."""
    if set(sta) != set(EDGES) or set(simulated) != set(EDGES):
        raise TimingError(f"the comparison needs a rise and a fall arrival from each side, not "
                          f"{sorted(sta)} and {sorted(simulated)}")
    found = {}
    for edge in EDGES:
        if simulated[edge] <= 0:
            raise TimingError(f"the simulated {edge} arrival {simulated[edge]!r} is not positive")
        error = sta[edge] - simulated[edge]
        error_pct = 100 * error / simulated[edge]
        found[edge] = {"error": error, "error_pct": error_pct, "verdict": "pass" if abs(error_pct) <= limit_pct else "miss"}
    return found


def pending_rows(path=PENDING):
    """The keys of signoff/pending."""
    if not Path(path).is_file():
        raise MappingError(f"there is no {path}")
    return [line.split()[0] for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]


def pending_for(cell, keys):
    return [key for key in keys if fnmatch.fnmatchcase(f"asyncsettle:yosys:{cell}", key)]


REPORT_COLUMNS = ("library", "cell", "corner", "design", "cells", "point", "clock_slew_ps", "first_load_ff", "edge",
                  "sta_arrival_ps", "simulated_arrival_ps", "error_ps", "error_pct", "verdict", "reason")


@dataclass
class Timed:
    """One operating point of a library: OpenSTA's arrivals, the playback deck and the simulated arrivals."""
    point: Point
    sta: dict
    timing: Stimulus
    deck: str
    simulated: dict = None
    problem: str = ""


@dataclass
class Library:
    """One library given to the command, and what became of it."""
    path: Path
    cell: object = None
    corner: object = None
    model: dict = None
    mapped: Mapped = None
    timed: list = field(default_factory=list)
    verdict: str = ""
    reason: str = ""

    def rows(self, limit_pct):
        base = {"library": str(self.path), "cell": self.cell.name if self.cell else self.path.stem,
                "corner": self.corner.name if self.corner else "", "design": self.mapped.design if self.mapped else "",
                "cells": f"{self.cell.name} x2" if self.mapped else ""}
        if self.verdict:
            return [{**base, "edge": edge, "verdict": self.verdict, "reason": self.reason} for edge in EDGES]
        found = []
        for timed in self.timed:
            entry = {**base, "point": timed.point.name, "clock_slew_ps": timed.point.clock_slew * 1e12,
                     "first_load_ff": (self.mapped.load + timed.point.extra_load) * 1e15}
            if timed.problem:
                found += [{**entry, "edge": edge, "verdict": "failed", "reason": timed.problem} for edge in EDGES]
                continue
            compared = compare({edge: timed.sta[edge]["arrival"] for edge in EDGES}, timed.simulated, limit_pct)
            for edge in EDGES:
                verdict, error_pct = compared[edge]["verdict"], compared[edge]["error_pct"]
                found.append({**entry, "edge": edge, "sta_arrival_ps": timed.sta[edge]["arrival"] * 1e12,
                              "simulated_arrival_ps": timed.simulated[edge] * 1e12,
                              "error_ps": compared[edge]["error"] * 1e12, "error_pct": error_pct, "verdict": verdict,
                              "reason": "" if verdict == "pass" else
                              f"{error_pct:+.2f} % is beyond the timed-path limit of {limit_pct:g} %"})
        return found


def prepare_library(path, keys):
    """Read, map and time one library, and build its playback decks; a failure is kept on it as its verdict."""
    library = Library(Path(path))
    runner.progress(f"paths: {path}")
    try:
        library.model = liberty.read(path)
        library.cell = cells.load(library.model["cell"])
        library.corner = library.cell.kit.corner(library.model["library"].rsplit("__", 1)[-1])
        folder = WORK / library.cell.short_kit / Path(path).stem
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        held = pending_for(library.cell.name, keys)
        try:
            library.mapped = map_library(library.cell, library.model, path, folder)
        except MappingError as error:
            library.verdict, library.reason = ("open" if held else "failed"), str(error)
            return library
        if held:
            library.verdict = "failed"
            library.reason = f"{library.cell.name} maps, so its row {held[0]} must leave signoff/pending"
            return library

        # Each point is timed, then turned into a deck
        cell, edge = library.cell, nldm.clock_arc_edge(library.cell)
        for point in points(cell, library.model, library.mapped.load):
            runner.progress(f"paths: {cell.name} mapped onto {library.mapped.design}, timing the {point.name} point")
            sta = run_sta(cell, path, library.mapped, folder, point)
            launch = {sta[output_edge]["launch_edge"] for output_edge in EDGES}
            if launch != {edge}:
                raise TimingError(f"OpenSTA launched the paths from the clock's {' and '.join(sorted(launch))} edge, "
                                  f"where {cell.name}'s clock-to-Q arc starts at its {edge} edge")
            timing = stimulus(cell, library.corner, library.model["settings"], point, library.mapped.load, edge)
            deck = playback_deck(cell, library.corner, library.mapped, timing, edge, point)
            library.timed.append(Timed(point, sta, timing, deck))
    except (liberty.LibertyError, cells.CellError, kits.KitError, netlists.NetlistError, MappingError,
            TimingError) as error:
        library.verdict, library.reason = "failed", str(error)
    return library


def main(paths, report, command):
    """Map, time and play back every library, write the report, and return a line for each row that did not pass."""
    limit_pct = limits.load()["mtbf"]["timed_path_error_pct"]
    keys = pending_rows()
    libraries = [prepare_library(path, keys) for path in dict.fromkeys(str(path) for path in paths)]

    # Playback, one job a library and point
    ready = [(library, timed) for library in libraries if not library.verdict for timed in library.timed]
    jobs = [(library.cell, library.corner, timed.deck, timed.timing,
             f"{library.cell.name}-path-{timed.point.name.replace(' ', '-')}") for library, timed in ready]
    for (library, timed), outcome in zip(ready, runner.parallel(_playback_job, jobs, "timed-path playback")):
        if isinstance(outcome, str):
            timed.problem = outcome
        else:
            timed.simulated = outcome

    rows = [row for library in libraries for row in library.rows(limit_pct)]
    checks.write_report(report, rows, command, REPORT_COLUMNS)
    for row in rows:
        figures = (f"OpenSTA {row['sta_arrival_ps']:.2f} ps, ngspice {row['simulated_arrival_ps']:.2f} ps, "
                   f"{row['error_pct']:+.2f} %" if "error_pct" in row else row["reason"])
        runner.progress(f"paths: {row['cell']} {row.get('point', '')} {row['edge']}: {row['verdict']}, {figures}")
    return [f"{row['library']} {row.get('point', '')} {row['edge']}: {row['verdict']}, {row['reason']}" for row in rows
            if row["verdict"] not in ("pass", "open")]


def _playback_job(cell, corner, deck, timing, name):
    # Return a failure as text, because the pool must go on with the other libraries
    try:
        return playback(cell, corner, deck, timing, name)
    except (runner.SimulationError, TimingError) as error:
        return str(error)
