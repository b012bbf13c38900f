"""Liberty writer and reader"""

import math
import os
import re
from decimal import Decimal
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit


class LibertyError(ValueError):
    pass


THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")
SETTINGS = THRESHOLDS + ("slew_derate_from_library",) + NOMINAL
TEXT_UNITS = ("voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TABLE_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
}
CAP_VARIABLES = {"total_output_net_capacitance"}

PIN_CAPS = {"capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "min_capacitance"}
PIN_TIMES = {"max_transition", "min_transition", "min_period", "min_pulse_width_high", "min_pulse_width_low"}
ARC_TEXTS = ("related_pin", "timing_type", "timing_sense", "when")
STORAGE_TEXTS = ("clocked_on", "next_state", "enable", "data_in", "clear", "preset",
                 "clear_preset_var1", "clear_preset_var2")

# Units of the cell-level user attributes, by name less the metastability_ prefix and the edge
ATTRIBUTE_UNITS = {
    "tau": "time", "tw": "time", "balance": "time", "td": "time", "window": "time", "fit_low": "time",
    "fit_high": "time", "clock_slew": "time", "data_slew": "time", "load": "capacitance", "side": "unitless",
    "td_50": "time", "tau_50": "time", "tw_50": "time", "band_offset": "time",
}

PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


# Shipped header

def read_header(kit):
    """The library-level settings of a kit's shipped Liberty, as a dict.

    time_unit and cap_unit are SI scale factors (1e-9 for "1ns", 1e-12 for
    (1, pf)). capacitive_load_unit keeps the shipped (value, unit) pair and
    the other units keep their text. Every attribute is required, so a
    header that lacks one raises LibertyError naming it.
    """
    path = kit.path(kit.liberty)
    library = _parse(_header_text(path), path)

    header = {"library": _text(library.args[0]) if library.args else None}

    # Convert the two units that tables use
    time_text = _text(_required(library, "time_unit", path))
    header["time_unit"] = _time_scale(time_text, path)
    load_unit = _required(library, "capacitive_load_unit", path)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise LibertyError(f"{path}: capacitive_load_unit {load_unit} is not a (value, unit) pair")
    header["capacitive_load_unit"] = (float(load_unit[0]), _text(load_unit[1]).lower())
    header["cap_unit"] = _cap_scale(*header["capacitive_load_unit"], path)

    # Copy units, thresholds and nominal conditions
    for name in TEXT_UNITS:
        header[name] = _text(_required(library, name, path))
    for name in SETTINGS:
        header[name] = _number(_required(library, name, path), name, path)
    header["default_operating_conditions"] = _text(_required(library, "default_operating_conditions", path))

    # Collect operating conditions
    conditions = {}
    for group in library.get_groups("operating_conditions"):
        conditions[_text(group.args[0])] = {attribute.name: _plain(attribute.value)
                                            for attribute in group.attributes}
    if header["default_operating_conditions"] not in conditions:
        raise LibertyError(f"{path}: default_operating_conditions {header['default_operating_conditions']!r} "
                           f"names no operating_conditions group")
    header["operating_conditions"] = conditions
    return header


def _header_text(path):
    """The shipped file up to its first cell group, with the library group closed."""
    if not path.is_file():
        raise LibertyError(f"shipped Liberty {path} does not exist")
    cell = re.compile(r"\bcell\s*\(")
    lines = []
    with open(path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            match = cell.search(line)
            if match:
                lines.append(line[:match.start()])
                lines.append("}\n")
                break
            lines.append(line)
    return "".join(lines)


def _required(group, name, path):
    value = group.get_attribute(name)
    if value is None:
        raise LibertyError(f"{path}: the library header has no {name}")
    return value


def _time_scale(text, path):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([munpf]?)s\s*", text)
    if not match:
        raise LibertyError(f"{path}: time_unit {text!r} is not a time")
    return float(match[1]) * PREFIXES[match[2]]


def _cap_scale(value, unit, path):
    match = re.fullmatch(r"([munpf]?)f", unit.lower())
    if not match:
        raise LibertyError(f"{path}: capacitive_load_unit {unit!r} is not a capacitance")
    return value * PREFIXES[match[1]]


def _time_text(scale):
    for prefix, factor in PREFIXES.items():
        for multiple in (1, 10, 100):
            if math.isclose(scale, multiple * factor, rel_tol=1e-9):
                return f"{multiple}{prefix}s"
    raise LibertyError(f"time unit {scale} s cannot be written as a Liberty time_unit")


# LEF area

def area(kit, cell):
    """The cell's area in um^2, from SIZE x BY y of its MACRO in the kit's LEF."""
    path = kit.path(kit.lef)
    if not path.is_file():
        raise LibertyError(f"LEF {path} does not exist")
    inside = False
    with open(path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            words = line.split()
            if not words:
                continue
            if words[0] == "MACRO" and len(words) > 1:
                inside = words[1] == cell
            elif inside and words[0] == "SIZE" and len(words) >= 4 and words[2] == "BY":
                # Round away the float product error and keep the LEF grid
                return round(float(words[1]) * float(words[3]), 6)
            elif inside and words[0] == "END" and len(words) > 1 and words[1] == cell:
                raise LibertyError(f"{path}: MACRO {cell} has no SIZE")
    raise LibertyError(f"{path} has no MACRO {cell}")


# Writer

def write(model, path):
    """Write one Liberty file for the single cell described by model."""
    header = model["header"]
    time_unit = header["time_unit"]
    cap_unit = header["cap_unit"]
    cell = model["cell"]
    _check_corner(model)

    lines = _mark(model)
    library = f"{cell}__{model['corner']}"
    lines.append(f"library ({library}) {{")

    # Copy units and thresholds
    lines.append("  delay_model : table_lookup;")
    lines.append(f'  time_unit : "{_time_text(time_unit)}";')
    for name in TEXT_UNITS:
        lines.append(f'  {name} : "{header[name]}";')
    value, unit = header["capacitive_load_unit"]
    lines.append(f"  capacitive_load_unit ({_format(value)}, {unit});")
    for name in THRESHOLDS + ("slew_derate_from_library",) + NOMINAL:
        lines.append(f"  {name} : {_format(header[name])};")

    # Copy operating conditions
    for name, attributes in header["operating_conditions"].items():
        lines.append(f"  operating_conditions ({_quote(name)}) {{")
        for key, value in attributes.items():
            lines.append(f"    {key} : {_value(value)};")
        lines.append("  }")
    lines.append(f"  default_operating_conditions : {_quote(header['default_operating_conditions'])};")

    # Tie power and nwell pins to the nominal supply
    for pin, kind in model.get("pg_pins", {}).items():
        level = header["nom_voltage"] if kind in ("primary_power", "backup_power", "nwell") else 0.0
        lines.append(f"  voltage_map ({pin}, {_format(level)});")

    # Declare user attributes
    attributes = model.get("attributes", {})
    for name in attributes:
        if not NAME.match(name):
            raise LibertyError(f"attribute name {name!r} is not a Liberty identifier")
        lines.append(f"  define ({name}, cell, float);")

    # Declare one template for every table shape
    templates = {}
    for arc in model["arcs"]:
        if arc["pin"] not in model["pins"] or arc["related_pin"] not in model["pins"]:
            raise LibertyError(f"arc {arc['related_pin']} -> {arc['pin']} names a pin that {cell} lacks")
        for kind, table in arc["tables"].items():
            family = _family(kind)
            shape = np.shape(table["values"])
            templates.setdefault(_template_name(family, shape), (family, shape))
    for name, (family, shape) in sorted(templates.items()):
        lines.append(f"  lu_table_template ({name}) {{")
        for axis in range(1, len(shape) + 1):
            lines.append(f"    variable_{axis} : {TABLE_VARIABLES[family][axis - 1]};")
        for axis, size in enumerate(shape, start=1):
            placeholder = ", ".join(str(point) for point in range(1, size + 1))
            lines.append(f'    index_{axis} ("{placeholder}");')
        lines.append("  }")

    # Write the cell
    lines.append(f"  cell ({cell}) {{")
    lines.append(f"    area : {_format(model['area'])};")
    note = model.get("attribute_note")
    if note:
        if "*/" in note:
            raise LibertyError(f"attribute note {note!r} cannot go in a Liberty comment")
        lines.append(f"    /* {note} */")
    for name, value in attributes.items():
        scale = attribute_scale(name, time_unit, cap_unit)
        lines.append(f"    {name} : {_format(_from_si(_finite(value, name), scale))};")
    for pin, kind in model.get("pg_pins", {}).items():
        lines.append(f"    pg_pin ({pin}) {{")
        lines.append(f"      voltage_name : {pin};")
        lines.append(f"      pg_type : {kind};")
        lines.append("    }")
    lines += _storage(model)
    for pin, pin_attributes in model["pins"].items():
        lines += _pin(pin, pin_attributes, model, time_unit, cap_unit)
    lines.append("  }")
    lines.append("}")

    # Replace the file in one step to avoid a half-written library
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + f".{os.getpid()}.partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)
    return path


def _check_corner(model):
    """Refuse to stamp a header onto a cell simulated at other conditions."""
    header = model["header"]
    corner = model["kit"].corner(model["corner"])
    if not (math.isclose(corner.vdd, header["nom_voltage"], rel_tol=1e-6)
            and math.isclose(corner.temp, header["nom_temperature"], rel_tol=1e-6)):
        raise LibertyError(f"corner {corner.name} ({corner.vdd} V, {corner.temp} C) does not match the header "
                           f"{header['library']} ({header['nom_voltage']} V, {header['nom_temperature']} C)")


def _mark(model):
    generator = str(model["generator"])
    if "*/" in generator or "\n" in generator:
        raise LibertyError(f"generator text {generator!r} cannot go in a Liberty comment")
    return [
        f"/* Generated by {generator}. Do not edit by hand.",
        f"   Cell {model['cell']} of kit {model['kit'].name} at corner {model['corner']},",
        f"   with the library header of {model['header']['library']}. */",
    ]


def _storage(model):
    if "ff" in model and "latch" in model:
        raise LibertyError(f"{model['cell']} has both an ff and a latch group")
    for group in ("ff", "latch"):
        if group in model:
            storage = model[group]
            variables = ", ".join(storage["variables"])
            lines = [f"    {group} ({variables}) {{"]
            for key in STORAGE_TEXTS:
                if key in storage:
                    lines.append(f"      {key} : {_quote(storage[key])};")
            lines.append("    }")
            return lines
    return []


def _pin(pin, attributes, model, time_unit, cap_unit):
    lines = [f"    pin ({pin}) {{"]
    for key, value in attributes.items():
        if isinstance(value, (bool, np.bool_)):
            lines.append(f"      {key} : {'true' if value else 'false'};")
        elif isinstance(value, str):
            lines.append(f"      {key} : {_quote(value)};")
        elif key in PIN_CAPS:
            lines.append(f"      {key} : {_format(_from_si(_finite(value, key), cap_unit))};")
        elif key in PIN_TIMES:
            lines.append(f"      {key} : {_format(_from_si(_finite(value, key), time_unit))};")
        else:
            raise LibertyError(f"pin {pin}: no unit is known for attribute {key}")

    # Order arcs and tables the same way, however the model was assembled
    arcs = sorted((arc for arc in model["arcs"] if arc["pin"] == pin), key=lambda arc: (arc["related_pin"], arc["timing_type"]))
    for arc in arcs:
        lines.append("      timing () {")
        for key in ARC_TEXTS:
            if key in arc:
                lines.append(f"        {key} : {_quote(arc[key])};")
        for kind, table in sorted(arc["tables"].items()):
            lines += _table(kind, table, time_unit, cap_unit)
        lines.append("      }")
    lines.append("    }")
    return lines


def _table(kind, table, time_unit, cap_unit):
    family = _family(kind)
    values = np.asarray(table["values"], dtype=float)
    if values.ndim not in (1, 2):
        raise LibertyError(f"{kind}: values must be a 1-D or 2-D table, not shape {values.shape}")
    indices = [np.asarray(table[f"index_{axis}"], dtype=float) for axis in range(1, values.ndim + 1)]
    if tuple(len(index) for index in indices) != values.shape:
        raise LibertyError(f"{kind}: values of shape {values.shape} do not fit indices of "
                           f"{[len(index) for index in indices]} points")
    if not np.all(np.isfinite(values)) or not all(np.all(np.isfinite(index)) for index in indices):
        raise LibertyError(f"{kind}: table holds NaN or infinity")
    if any(np.any(np.diff(index) <= 0) for index in indices):
        raise LibertyError(f"{kind}: an index is not strictly increasing")

    lines = [f"        {kind} ({_template_name(family, values.shape)}) {{"]
    for axis, index in enumerate(indices, start=1):
        variable = TABLE_VARIABLES[family][axis - 1]
        scale = cap_unit if variable in CAP_VARIABLES else time_unit
        lines.append(f'          index_{axis} ("{_row(_from_si(index, scale))}");')
    rows = [f'"{_row(row)}"' for row in np.atleast_2d(_from_si(values, time_unit))]
    separator = ", \\\n" + " " * 18
    lines.append(f"          values ({separator.join(rows)});")
    lines.append("        }")
    return lines


def attribute_unit(name):
    """The declared unit of a user attribute: time, capacitance or unitless."""
    stem = re.sub(r"_(rise|fall)$", "", re.sub(r"^metastability_", "", name))
    if stem not in ATTRIBUTE_UNITS:
        raise LibertyError(f"no unit is declared for attribute {name}")
    return ATTRIBUTE_UNITS[stem]


def attribute_scale(name, time_unit, cap_unit):
    return {"time": time_unit, "capacitance": cap_unit, "unitless": 1.0}[attribute_unit(name)]


def _family(kind):
    if kind in DELAY_TABLES:
        return "delay"
    if kind in CONSTRAINT_TABLES:
        return "constraint"
    raise LibertyError(f"table kind {kind!r} is not one of {', '.join(DELAY_TABLES + CONSTRAINT_TABLES)}")


def _template_name(family, shape):
    return f"{family}_" + "x".join(str(size) for size in shape)


def _row(numbers):
    return ", ".join(_format(number) for number in numbers)


def _from_si(value, scale):
    return value / scale


def _to_si(value, scale):
    """Convert a number read in a Liberty unit into seconds or farads.

    The product is taken in decimal, so a value written with twelve digits
    reads back as exactly the float it was written from (0.0017 pF gives
    1.7e-15, not 1.6999999999999998e-15).
    """
    factor = Decimal(repr(scale))
    if isinstance(value, np.ndarray):
        return np.array([float(Decimal(repr(float(number))) * factor) for number in value.flat]).reshape(value.shape)
    return float(Decimal(repr(float(value))) * factor)


def _format(number):
    return "%.12g" % number


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"{name} is {value}")
    return value


def _quote(text):
    if '"' in str(text):
        raise LibertyError(f"{text!r} cannot be quoted in Liberty")
    return f'"{text}"'


def _value(value):
    if isinstance(value, (int, float)):
        return _format(value)
    return _quote(value)


# Reader

def read(path):
    """Read a Liberty file of one cell, as written by write, with numbers in SI units.

    A cell without some user attribute is not an error, so the returned
    attributes hold only what the file has.
    """
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} does not exist")
    library = _parse(path.read_text(encoding="utf-8", errors="replace"), path)

    # Report a file that parses but is built wrongly as garbled
    try:
        return _interpret(library, path)
    except LibertyError:
        raise
    except (AssertionError, AttributeError, IndexError, KeyError, TypeError, ValueError) as error:
        raise LibertyError(f"{path} is garbled: {error}") from None


def _interpret(library, path):
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise LibertyError(f"{path} has {len(cells)} cell groups, not one")
    cell = cells[0]

    # Convert the units
    time_text = library.get_attribute("time_unit")
    load_unit = library.get_attribute("capacitive_load_unit")
    if time_text is None or not isinstance(load_unit, list) or len(load_unit) != 2:
        raise LibertyError(f"{path} lacks time_unit or capacitive_load_unit")
    time_unit = _time_scale(_text(time_text), path)
    cap_unit = _cap_scale(float(load_unit[0]), _text(load_unit[1]), path)

    # Collect user attributes
    defined = [define.attribute_name for define in library.defines if define.group_name == "cell"]
    attributes = {}
    for name in defined:
        value = cell.get_attribute(name)
        if value is not None:
            scale = attribute_scale(name, time_unit, cap_unit)
            attributes[name] = _to_si(_number(value, name, path), scale)

    result = {
        "cell": _text(cell.args[0]),
        "library": _text(library.args[0]) if library.args else None,
        "time_unit": time_unit,
        "cap_unit": cap_unit,
        "area": _number(cell.get_attribute("area"), "area", path) if "area" in cell else None,
        "attributes": attributes,
        "pg_pins": {_text(group.args[0]): _text(group.get_attribute("pg_type"))
                    for group in cell.get_groups("pg_pin")},
        "pins": {},
        "arcs": [],
    }

    # Keep the thresholds and nominal conditions the file gives
    result["settings"] = {name: _number(library.get_attribute(name), name, path)
                          for name in SETTINGS if library.get_attribute(name) is not None}

    # Read the storage group
    for kind in ("ff", "latch"):
        for group in cell.get_groups(kind):
            storage = {"variables": [_text(variable) for variable in group.args]}
            for key in STORAGE_TEXTS:
                if key in group:
                    storage[key] = _text(group.get_attribute(key))
            result[kind] = storage

    # Read pins and their arcs
    templates = {_text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    for group in cell.get_groups("pin"):
        pin = _text(group.args[0])
        result["pins"][pin] = _pin_attributes(group, time_unit, cap_unit, path)
        for timing in group.get_groups("timing"):
            arc = {"pin": pin}
            for key in ARC_TEXTS:
                if key in timing:
                    arc[key] = _text(timing.get_attribute(key))
            arc["tables"] = {table.group_name: _read_table(table, templates, time_unit, cap_unit, path)
                             for table in timing.groups if table.group_name in DELAY_TABLES + CONSTRAINT_TABLES}
            result["arcs"].append(arc)
    return result


def _parse(text, path):
    try:
        library = parse_liberty(text)
    except Exception as error:
        cause = getattr(error, "e", error)
        if type(cause).__name__ == "UnexpectedEndOfFile":
            raise LibertyError(f"{path} ends inside a group, so it is cut short or garbled ({error})") from None
        raise LibertyError(f"{path} is not valid Liberty: {error}") from None
    if library.group_name != "library":
        raise LibertyError(f"{path} starts with a {library.group_name} group, not a library")
    return library


def _pin_attributes(group, time_unit, cap_unit, path):
    attributes = {}
    for attribute in group.attributes:
        key, value = attribute.name, attribute.value
        if isinstance(value, EscapedString):
            attributes[key] = value.value
        elif value in ("true", "false"):
            attributes[key] = value == "true"
        elif key in PIN_CAPS:
            attributes[key] = _to_si(_number(value, key, path), cap_unit)
        elif key in PIN_TIMES:
            attributes[key] = _to_si(_number(value, key, path), time_unit)
        else:
            attributes[key] = _plain(value)
    return attributes


def _read_table(table, templates, time_unit, cap_unit, path):
    name = _text(table.args[0]) if table.args else None
    if name not in templates:
        raise LibertyError(f"{path}: table {table.group_name} uses unknown template {name}")
    template = templates[name]
    result = {}
    shape = []
    for axis in (1, 2):
        variable = template.get_attribute(f"variable_{axis}")
        if variable is None:
            break
        variable = _text(variable)
        key = f"index_{axis}"
        source = table if key in table else template
        index = _numbers(source.get_attribute(key), f"{table.group_name} {key}", path)
        scale = cap_unit if variable in CAP_VARIABLES else time_unit
        result[key] = _to_si(np.array(index), scale)
        shape.append(len(index))

    rows = [_numbers([row], f"{table.group_name} values", path) for row in table.get_attribute("values") or []]
    if len({len(row) for row in rows}) > 1:
        raise LibertyError(f"{path}: {table.group_name} values have rows of unequal length")
    values = _to_si(np.array(rows, dtype=float), time_unit)
    if len(shape) == 1:
        values = values.reshape(-1)
    if values.shape != tuple(shape):
        raise LibertyError(f"{path}: {table.group_name} values have shape {values.shape}, "
                           f"the indices need {tuple(shape)}")
    result["values"] = values
    return result


def _numbers(strings, what, path):
    if not strings:
        raise LibertyError(f"{path}: {what} is missing")
    numbers = []
    for text in strings:
        for word in _text(text).replace("\\\n", "").split(","):
            try:
                numbers.append(float(word))
            except ValueError:
                raise LibertyError(f"{path}: {what} holds {word.strip()!r}, not a number") from None
    return numbers


def _number(value, name, path):
    if isinstance(value, EscapedString):
        value = value.value
    try:
        return float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{path}: {name} is {value!r}, not a number") from None


def _text(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def _plain(value):
    if isinstance(value, (int, float)):
        return float(value)
    return _text(value)
