import copy
import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group, WithUnit

from lase.errors import LaseError, UsageError
from lase.kits import KITS, Kit, corner_name, get_kit
from lase.logic import parse_expression
from lase.outputs import check_paths, first_repeat

FRAGMENT_LIMIT = 50_000
HEADER_CHUNK = 65_536
VOLTAGE_TOLERANCE = 1e-9
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}
BASE_UNITS = ("ohm", "W", "A", "s", "V", "f", "F")
UNIT = re.compile(r"\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*")
CELL_START = re.compile(r"^[ \t]*cell[ \t]*\(", re.MULTILINE)
TOKEN = re.compile(r'/\*.*?\*/|/\*|"(?:[^"\\\n]|\\.)*"|"|[{}]', re.DOTALL)
DIRECTIONS = ("input", "output", "inout", "internal")
PG_TYPES = (
    "primary_power", "primary_ground", "backup_power", "backup_ground",
    "internal_power", "internal_ground", "nwell", "pwell", "deepnwell", "deeppwell",
)
BIAS_ROLES = {"primary_power": "nwell", "primary_ground": "pwell"}
# Keep the conditions read from each shipped Liberty file in memory only, by path, modification time
# and size, because nothing read from a shipped library is stored in build/ or the repository.
_CONDITIONS = {}


@dataclass
class PinData:
    name: str
    direction: str
    function: str | None = None
    three_state: str | None = None
    capacitance: tuple | None = None


@dataclass
class LatchData:
    variables: tuple
    data_in: str
    enable: str


@dataclass
class CellData:
    name: str
    area: float
    pins: list
    pg_pins: list
    leakage: list
    latch: LatchData | None = None


class Difference(NamedTuple):
    path: str
    first: str
    second: str

    def __str__(self):
        return f"{self.path} is {self.first} against {self.second}"


def text_value(value) -> str:
    return value.value if isinstance(value, EscapedString) else str(value)


def _line_of(text: str, offset: int) -> int:
    return text.count("\n", 0, offset) + 1


def locate_fault(text: str):
    """The line and kind of the first unclosed comment, string or group, or of a stray brace; None when there is none."""
    opened = []
    for match in TOKEN.finditer(text):
        token = match.group()
        if token == "/*":
            return _line_of(text, match.start()), "a comment opened here is not closed"
        if token == '"':
            return _line_of(text, match.start()), "a string opened here is not closed on its line"
        if token == "{":
            opened.append(match.start())
        elif token == "}":
            if not opened:
                return _line_of(text, match.start()), "this brace closes no group"
            opened.pop()
    if opened:
        line = _line_of(text, opened[-1])
        return line, "the group opened here is not closed at the end of the file"
    return None


def parse_text(text: str, source) -> Group:
    try:
        library = parse_liberty(text)
    except Exception as error:
        fault = locate_fault(text)
        if fault is not None:
            line, reason = fault
            raise LaseError(f"{source} line {line}: cannot parse Liberty, {reason}") from None
        # The parser counts lines and positions from zero.
        line = getattr(error, "line_num", None)
        inner = getattr(error, "e", error)
        if hasattr(inner, "expected") and hasattr(inner, "actual"):
            found = "the end of the file" if inner.actual is None else repr(inner.actual)
            reason = f"expected {inner.expected}, found {found}"
        elif hasattr(inner, "literal"):
            reason = f"{inner.literal!r} is not a value"
        else:
            reason = str(inner).splitlines()[0] if str(inner) else type(inner).__name__
        if isinstance(line, int):
            position = getattr(error, "char_num", 0) + 1
            raise LaseError(f"{source} line {line + 1}: cannot parse Liberty at position {position} ({reason})") from None
        raise LaseError(f"{source}: cannot parse Liberty ({reason})") from None
    if library.group_name != "library":
        raise LaseError(f"{source}: the top group is {library.group_name}, not library")
    return library


def single_attribute(group: Group, name: str, where: str | None = None):
    values = group.get_attributes(name)
    if len(values) != 1:
        found = "no" if not values else f"{len(values)}"
        raise LaseError(f"{where or _label(group)} has {found} {name} attribute, expected one")
    return values[0]


def number_attribute(group: Group, name: str, where: str | None = None) -> float:
    value = single_attribute(group, name, where)
    if not is_finite_number(value):
        raise LaseError(f"{where or _label(group)} has {name} {_shown(value)}, not a finite number")
    return float(value)


def _label(group: Group) -> str:
    if group.args:
        return f"{group.group_name} {text_value(group.args[0])}"
    return group.group_name


def is_finite_number(value) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _written(value: float, what: str) -> float:
    if not is_finite_number(value):
        raise LaseError(f"{what} is {value}, not a finite number")
    return float(f"{value:.10g}")


def _shown(value) -> str:
    if isinstance(value, EscapedString):
        return f"{value} in quotes"
    if isinstance(value, WithUnit):
        return f"{value} with a unit"
    return str(value)


def _check_leakage(value, where: str, name: str):
    if not is_finite_number(value) or value < 0:
        raise LaseError(f"{where} has {name} {_shown(value)}, not a finite number at or above zero")


def _check_area(value, where: str):
    if not is_finite_number(value):
        raise LaseError(f"{where} has area {_shown(value)}, not a finite number")
    if value <= 0:
        raise LaseError(f"{where} has area {value}, which is not positive")


def read_header(kit: Kit) -> Group:
    return read_file_header(kit.liberty_path(kit.nominal_liberty))


def read_file_header(path: Path) -> Group:
    """The library group of a Liberty file with every attribute and group before its first cell, and no cell."""
    path = Path(path)
    text = ""
    # Parse only the text before the first cell, because the whole library takes seconds.
    try:
        with open(path) as file:
            while (match := CELL_START.search(text)) is None:
                chunk = file.read(HEADER_CHUNK)
                if not chunk:
                    raise LaseError(f"{path}: no cell group found")
                text += chunk
    except OSError as error:
        raise LaseError(f"cannot read Liberty {path}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise LaseError(f"cannot read Liberty {path}: not text ({error.reason} in its header)") from None
    return parse_text(text[: match.start()] + "}\n", f"{path} header")


@dataclass(frozen=True)
class Span:
    temperatures: tuple
    voltages: tuple

    def outside(self, temperatures: list, vdd: float) -> list:
        """The given temperatures and supply that lie outside the span, as text."""
        low, high = self.temperatures
        values = [f"{temperature:g} C" for temperature in temperatures if not low <= temperature <= high]
        if not self.voltages[0] - VOLTAGE_TOLERANCE <= vdd <= self.voltages[1] + VOLTAGE_TOLERANCE:
            values.append(f"{vdd:g} V")
        return values


def _file_conditions(path: Path) -> tuple:
    """The temperatures and voltages that the header of a shipped Liberty file states."""
    header = read_file_header(path)
    where = f"{path} header"
    temperatures = [number_attribute(header, "nom_temperature", where)]
    voltages = [number_attribute(header, "nom_voltage", where)]
    conditions = header.get_groups("operating_conditions")
    if not conditions:
        raise LaseError(f"{where} has no operating_conditions group")
    for group in conditions:
        temperatures.append(number_attribute(group, "temperature", f"{where} {_label(group)}"))
        voltages.append(number_attribute(group, "voltage", f"{where} {_label(group)}"))
    return temperatures, voltages


def shipped_span(kit: Kit) -> Span:
    """The temperatures and supplies that the kit's shipped Liberty files cover, read from their headers."""
    temperatures, voltages = [], []
    for path in kit.shipped_liberty_paths():
        status = path.stat()
        key = (str(path.resolve()), status.st_mtime_ns, status.st_size)
        if key not in _CONDITIONS:
            _CONDITIONS[key] = _file_conditions(path)
        temperatures += _CONDITIONS[key][0]
        voltages += _CONDITIONS[key][1]
    return Span((min(temperatures), max(temperatures)), (min(voltages), max(voltages)))


def conditions_note(kit: Kit, temperatures: list, vdd: float) -> str:
    """A sentence naming the temperatures and supply outside the span of the kit's shipped corners, or nothing."""
    span = shipped_span(kit)
    outside = span.outside(temperatures, vdd)
    if not outside:
        return ""
    (low, high), (bottom, top) = span.temperatures, span.voltages
    listed = outside[0] if len(outside) == 1 else f"{', '.join(outside[:-1])} and {outside[-1]}"
    verb = "is" if len(outside) == 1 else "are"
    return (
        f"{listed} {verb} outside the conditions of the shipped corners of {kit.name}, "
        f"which span {low:g} C to {high:g} C and {bottom:g} V to {top:g} V."
    )


def library_conditions_note(library: Group) -> str:
    """The note of conditions_note for a library that lase names after its kit, from its own header, or nothing."""
    name = text_value(library.args[0]) if len(library.args) == 1 else ""
    kits = [kit for kit in KITS.values() if name.startswith(f"{kit.name}__")]
    temperature = library.get_attributes("nom_temperature")
    vdd = library.get_attributes("nom_voltage")
    if len(kits) != 1 or len(temperature) != 1 or len(vdd) != 1:
        return ""
    if not (is_finite_number(temperature[0]) and is_finite_number(vdd[0])):
        return ""
    return conditions_note(kits[0], [float(temperature[0])], float(vdd[0]))


def corner_header(kit: Kit, process: str, temperature: float, vdd: float) -> Group:
    kit.model_section(process)
    if not (is_finite_number(vdd) and vdd > 0 and is_finite_number(temperature)):
        raise LaseError(f"corner at {temperature} C and {vdd} V is not a finite temperature and a positive supply")
    corner = corner_name(process, temperature, vdd)
    header = read_header(kit)
    nominal_voltage = number_attribute(header, "nom_voltage")
    number_attribute(header, "nom_temperature")
    conditions_name = text_value(single_attribute(header, "default_operating_conditions"))
    conditions = [
        group for group in header.get_groups("operating_conditions")
        if group.args and text_value(group.args[0]) == conditions_name
    ]
    if len(conditions) != 1:
        raise LaseError(f"{_label(header)} has {len(conditions)} operating_conditions groups named {conditions_name}")
    conditions = conditions[0]
    number_attribute(conditions, "voltage")
    number_attribute(conditions, "temperature")
    voltage_maps = [attribute for attribute in header.attributes if attribute.name == "voltage_map"]
    if not voltage_maps:
        raise LaseError(f"{_label(header)} has no voltage_map")

    # names
    header.args = [EscapedString(f"{kit.name}__{corner}")]
    header["default_operating_conditions"] = EscapedString(corner)
    conditions.args = [EscapedString(corner)]

    # temperature and voltage
    conditions["voltage"] = float(vdd)
    conditions["temperature"] = float(temperature)
    header["nom_temperature"] = float(temperature)
    header["nom_voltage"] = float(vdd)
    for attribute in voltage_maps:
        if not isinstance(attribute.value, list) or len(attribute.value) != 2 or not is_finite_number(attribute.value[1]):
            raise LaseError(f"{_label(header)}: voltage_map {attribute.value} is not a name and a voltage")
        name, value = attribute.value
        if math.isclose(value, nominal_voltage, rel_tol=1e-9):
            attribute.value = [name, float(vdd)]
    return header


def unit_scale(text, base: str | None = None) -> float:
    """The value of a Liberty unit such as "1nW" or "1pf" in SI units; with base, the unit must be that one."""
    match = UNIT.fullmatch(text_value(text))
    if match is None:
        raise LaseError(f"unit {text} is not a number followed by a unit")
    number, letters = float(match[1]), match[2]
    for unit in BASE_UNITS:
        prefix = letters[: -len(unit)]
        if letters.endswith(unit) and prefix in PREFIXES:
            break
    else:
        raise LaseError(f"unit {text} has an unknown prefix or unit")
    if base is not None and unit != base:
        raise LaseError(f"unit {text} is not a unit of {base}")
    if number <= 0:
        raise LaseError(f"unit {text} is not positive")
    return number * PREFIXES[prefix]


def leakage_scale(header: Group) -> float:
    return unit_scale(single_attribute(header, "leakage_power_unit"), base="W")


def to_leakage_units(watts: float, header: Group) -> float:
    return watts / leakage_scale(header)


def capacitance_scale(header: Group) -> float:
    """The farads of one capacitive_load_unit, which the header gives as a number and a unit, such as (1.0, "pf")."""
    value = single_attribute(header, "capacitive_load_unit")
    if not isinstance(value, list) or len(value) != 2 or not is_finite_number(value[0]) or value[0] <= 0:
        raise LaseError(f"{_label(header)}: capacitive_load_unit {_show(value)} is not a positive number and a unit")
    unit = text_value(value[1])
    if not unit.lower().endswith("f"):
        raise LaseError(f"{_label(header)}: capacitive_load_unit {unit} is not a unit of capacitance")
    return float(value[0]) * unit_scale(f"1{unit}")


def pg_pins(kit: Kit) -> list:
    """The kit's supplies as (name, pg_type, voltage_name, related_bias_pin), the wells biasing the primary rails."""
    by_role = {supply.role: supply for supply in kit.supplies}
    pins = []
    for supply in kit.supplies:
        bias = by_role.get(BIAS_ROLES.get(supply.role))
        pins.append((supply.pin, supply.role, supply.voltage_name, bias.pin if bias else None))
    return pins


def _check_expression(expression, names: set, where: str, name: str):
    # The parser reads an unquoted expression as plain text, so both kinds of string are taken.
    if isinstance(expression, (str, EscapedString)):
        expression = text_value(expression)
    try:
        parsed = parse_expression(expression)
    except LaseError as error:
        raise LaseError(f"{where} {name}: {error}") from None
    unknown = sorted(parsed.names() - names)
    if unknown:
        pins = "a pin" if len(unknown) == 1 else "pins"
        raise LaseError(f'{where} has {name} "{expression}", which names {", ".join(unknown)}, not {pins} of the cell')


def _primary(cell: CellData, pg_type: str) -> str:
    names = [pin[0] for pin in cell.pg_pins if pin[1] == pg_type]
    if len(names) != 1:
        raise LaseError(f"cell {cell.name} has {len(names)} pg_pin groups of pg_type {pg_type}, expected one")
    return names[0]


def _pg_pin_group(cell: CellData, pin: tuple, voltage_names: set) -> Group:
    if len(pin) != 4:
        raise LaseError(f"cell {cell.name} pg_pin {pin} is not (name, pg_type, voltage_name, related_bias_pin)")
    name, pg_type, voltage_name, bias = pin
    if pg_type not in PG_TYPES:
        raise LaseError(f"cell {cell.name} pg_pin {name} has unknown pg_type {pg_type}")
    if voltage_name not in voltage_names:
        raise LaseError(f"cell {cell.name} pg_pin {name} uses voltage {voltage_name}, which the voltage_map lacks")
    attributes = [Attribute("pg_type", EscapedString(pg_type)), Attribute("voltage_name", EscapedString(voltage_name))]
    if bias is not None:
        if bias not in {other[0] for other in cell.pg_pins} or bias == name:
            raise LaseError(f"cell {cell.name} pg_pin {name} names {bias} as bias pin, which is not another pg_pin")
        attributes.append(Attribute("related_bias_pin", EscapedString(bias)))
    return Group("pg_pin", [EscapedString(name)], attributes)


def _capacitances(cell: CellData, pin: PinData, header: Group) -> list:
    where = f"cell {cell.name} pin {pin.name}"
    if not isinstance(pin.capacitance, tuple) or len(pin.capacitance) != 2:
        raise LaseError(f"{where} capacitance {pin.capacitance!r} is not a rise and a fall value")
    for edge, farads in zip(("rise", "fall"), pin.capacitance):
        if not is_finite_number(farads) or farads <= 0:
            raise LaseError(f"{where} has {edge} capacitance {farads!r}, not a positive finite number of farads")
    scale = capacitance_scale(header)
    rise, fall = (farads / scale for farads in pin.capacitance)
    return [
        Attribute("capacitance", _written((rise + fall) / 2, f"{where} capacitance")),
        Attribute("rise_capacitance", _written(rise, f"{where} rise_capacitance")),
        Attribute("fall_capacitance", _written(fall, f"{where} fall_capacitance")),
    ]


def _pin_group(cell: CellData, pin: PinData, names: set, power: str, ground: str, header: Group) -> Group:
    if pin.direction not in DIRECTIONS:
        raise LaseError(f"cell {cell.name} pin {pin.name} has unknown direction {pin.direction}")
    attributes = [Attribute("direction", EscapedString(pin.direction))]
    if pin.capacitance is not None:
        attributes += _capacitances(cell, pin, header)
    for key in ("function", "three_state"):
        expression = getattr(pin, key)
        if expression is None:
            continue
        if pin.direction == "input":
            raise LaseError(f"cell {cell.name} input pin {pin.name} has a {key}")
        _check_expression(expression, names, f"cell {cell.name} pin {pin.name}", key)
        attributes.append(Attribute(key, EscapedString(expression)))
    attributes.append(Attribute("related_power_pin", EscapedString(power)))
    attributes.append(Attribute("related_ground_pin", EscapedString(ground)))
    return Group("pin", [EscapedString(pin.name)], attributes)


def cell_group(header: Group, cell: CellData) -> Group:
    if not cell.name:
        raise LaseError("a cell has no name")
    where = f"cell {cell.name}"
    _check_area(cell.area, where)
    area = _written(cell.area, f"{where} area")
    names = [pin.name for pin in cell.pins]
    if len(set(names)) != len(names) or not names:
        raise LaseError(f"{where} has no pins or a pin listed twice: {names}")
    power = _primary(cell, "primary_power")
    ground = _primary(cell, "primary_ground")
    voltage_names = {text_value(value[0]) for value in header.get_attributes("voltage_map") if value}
    variables = set()
    if cell.latch is not None:
        variables = set(cell.latch.variables)
        if len(variables) != 2 or variables & set(names):
            raise LaseError(f"{where} latch variables {cell.latch.variables} are not two names apart from the pins")
        for key in ("data_in", "enable"):
            _check_expression(getattr(cell.latch, key), set(names), f"{where} latch", key)

    # leakage states
    if not cell.leakage:
        raise LaseError(f"{where} has no leakage state")
    states = []
    seen = {}
    for index, (when, watts) in enumerate(cell.leakage):
        group = f"{where} leakage_power[{index}]"
        _check_expression(when, set(names), group, "when")
        if when in seen:
            raise LaseError(f'{where} lists when "{when}" twice, in leakage_power[{seen[when]}] and [{index}]')
        seen[when] = index
        group += f' when "{when}"'
        if not is_finite_number(watts) or watts < 0:
            raise LaseError(f"{group} has leakage {watts!r}, not a finite number of watts at or above zero")
        value = _written(to_leakage_units(watts, header), f"{group} value")
        states.append(Group("leakage_power", [], [
            Attribute("when", EscapedString(when)),
            Attribute("related_pg_pin", EscapedString(power)),
            Attribute("value", value),
        ]))
    mean = sum(watts for _, watts in cell.leakage) / len(cell.leakage)

    attributes = [
        Attribute("area", area),
        Attribute("cell_leakage_power", _written(to_leakage_units(mean, header), f"{where} cell_leakage_power")),
    ]
    groups = states
    groups += [_pg_pin_group(cell, pin, voltage_names) for pin in cell.pg_pins]
    if cell.latch is not None:
        groups.append(Group("latch", [EscapedString(name) for name in cell.latch.variables], [
            Attribute("data_in", EscapedString(cell.latch.data_in)),
            Attribute("enable", EscapedString(cell.latch.enable)),
        ]))
    groups += [_pin_group(cell, pin, set(names) | variables, power, ground, header) for pin in cell.pins]
    return Group("cell", [EscapedString(cell.name)], attributes, groups)


def library_text(library: Group, generator_note: str) -> str:
    """The text of a library under a comment of its generator, which also names conditions outside the kit's corners."""
    if "*/" in generator_note or not generator_note.strip():
        raise LaseError(f"generator note {generator_note!r} is empty or holds a comment end")
    conditions = library_conditions_note(library)
    if conditions:
        generator_note += f"\n   {conditions}"
    return f"/* {generator_note} */\n{library}\n"


def checked_text(library: Group, path: Path, generator_note: str) -> str:
    """The text of a library for path, once it parses back equal to the tree."""
    text = library_text(library, generator_note)
    _check_parses_back(library, text, path)
    return text


def _check_parses_back(library: Group, text: str, path: Path) -> None:
    found = differences(library, parse_text(text, f"the text written for {path}"))
    if found:
        raise LaseError(f"the text written for {path} parses back differently: {found[0]}")


def write_library(library: Group, path: Path, generator_note: str, check: bool = True) -> str:
    """Write a library through a partial file; with check, only after its text parses back equal to the tree."""
    path = Path(path)
    text = checked_text(library, path, generator_note) if check else library_text(library, generator_note)
    write_text(text, path)
    return text


def write_text(text: str, path: Path) -> None:
    """Write the text of a library through a partial file beside it."""
    path = Path(path)
    try:
        if path.is_dir():
            raise LaseError(f"cannot write Liberty {path}, which is a folder")
        folder = next(parent for parent in path.parents if parent.exists())
        if not folder.is_dir():
            raise LaseError(f"cannot write Liberty {path}, because {folder} is a file")
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".partial")
        partial.write_text(text)
        partial.replace(path)
    except OSError as error:
        raise LaseError(f"cannot write Liberty {path}: {error.strerror or error}") from None


def read_text(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LaseError(f"cannot read Liberty {path}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise LaseError(f"cannot read Liberty {path}: not text ({error.reason} at byte {error.start})") from None


def read_library(path: Path) -> Group:
    return parse_text(read_text(path), path)


def fragment(header: Group, cell: CellData, path: Path, generator_note: str) -> tuple:
    """The tree and the checked text of one cell's fragment, written nowhere."""
    if header.get_groups("cell"):
        raise LaseError(f"the header {_label(header)} already holds cells")
    library = copy.deepcopy(header)
    try:
        library.groups.append(cell_group(header, cell))
    except LaseError as error:
        raise LaseError(f"{path}: {error}") from None
    text = library_text(library, generator_note)
    size = len(text.encode())
    if size > FRAGMENT_LIMIT:
        raise LaseError(f"the fragment of {cell.name} is {size} bytes, over the limit of {FRAGMENT_LIMIT}")
    _check_parses_back(library, text, path)
    return library, text


def write_fragment(header: Group, cell: CellData, path: Path, generator_note: str) -> Group:
    library, text = fragment(header, cell, path, generator_note)
    write_text(text, path)
    return library


def read_fragment(path: Path) -> Group:
    library = read_library(path)
    size = Path(path).stat().st_size
    if size > FRAGMENT_LIMIT:
        raise LaseError(f"{path} is {size} bytes, over the fragment limit of {FRAGMENT_LIMIT}; merge joins fragments")
    return library


def _key(value):
    if isinstance(value, list):
        return ("list", tuple(_key(item) for item in value))
    if isinstance(value, EscapedString):
        return ("string", value.value)
    if isinstance(value, WithUnit):
        return ("unit", value.value, value.unit)
    return (type(value).__name__, str(value))


def _show(value) -> str:
    if value is None:
        return "absent"
    if isinstance(value, list):
        return "(" + ", ".join(_show(item) for item in value) + ")"
    return str(value)


def _compare(first: Group, second: Group, path: str, cells: bool, found: list):
    if _key(first.args) != _key(second.args):
        found.append(Difference(f"{path} name", _show(first.args), _show(second.args)))
    first_defines = [(d.attribute_name, d.group_name, d.attribute_type) for d in first.defines]
    second_defines = [(d.attribute_name, d.group_name, d.attribute_type) for d in second.defines]
    if first_defines != second_defines:
        found.append(Difference(f"{path} defines", str(first_defines), str(second_defines)))

    # attributes, by name and then in order
    names = list(dict.fromkeys(a.name for a in first.attributes + second.attributes))
    for name in names:
        ours, theirs = first.get_attributes(name), second.get_attributes(name)
        single = len(ours) <= 1 and len(theirs) <= 1
        for index in range(max(len(ours), len(theirs))):
            one = ours[index] if index < len(ours) else None
            other = theirs[index] if index < len(theirs) else None
            if one is None or other is None or _key(one) != _key(other):
                where = f"{path}.{name}" if single else f"{path}.{name}[{index}]"
                found.append(Difference(where, _show(one), _show(other)))

    # groups, by kind and then in order
    kinds = list(dict.fromkeys(g.group_name for g in first.groups + second.groups))
    for kind in kinds:
        if kind == "cell" and not cells:
            continue
        ours, theirs = first.get_groups(kind), second.get_groups(kind)
        labels = _group_labels(ours if len(ours) >= len(theirs) else theirs, kind)
        for index in range(max(len(ours), len(theirs))):
            where = f"{path}.{labels[index]}"
            if index >= len(ours) or index >= len(theirs):
                one = f"{kind}{_show(ours[index].args)}" if index < len(ours) else None
                other = f"{kind}{_show(theirs[index].args)}" if index < len(theirs) else None
                found.append(Difference(where, _show(one), _show(other)))
            else:
                _compare(ours[index], theirs[index], where, cells, found)


def _group_labels(groups: list, kind: str) -> list:
    """Each group as kind(name), or kind[index] where it has no name or shares its name with another of its kind."""
    names = [", ".join(text_value(argument) for argument in group.args) for group in groups]
    return [
        f"{kind}({name})" if name and names.count(name) == 1 else f"{kind}[{index}]"
        for index, name in enumerate(names)
    ]


def differences(first: Group, second: Group, cells: bool = True) -> list:
    """Every group, attribute and define in which two parsed Liberty trees differ; cells=False skips library cells."""
    found = []
    _compare(first, second, first.group_name, cells, found)
    return found


def _check_cell(cell: Group, path: Path) -> str:
    if len(cell.args) != 1:
        raise LaseError(f"{path} holds a cell without a single name")
    name = text_value(cell.args[0])
    where = f"{path}: cell {name}"
    _check_area(single_attribute(cell, "area", where), where)
    _check_leakage(single_attribute(cell, "cell_leakage_power", where), where, "cell_leakage_power")

    # pins
    pins = []
    for index, pin in enumerate(cell.get_groups("pin")):
        if not pin.args:
            raise LaseError(f"{where} pin[{index}] has no name")
        pins += [text_value(argument) for argument in pin.args]
    if len(set(pins)) != len(pins) or not pins:
        raise LaseError(f"{where} has no pins or a pin listed twice: {pins}")
    kinds = {}
    for group in cell.get_groups("pg_pin"):
        kind = group.get_attributes("pg_type")
        for argument in group.args:
            kinds[text_value(argument)] = text_value(kind[0]) if len(kind) == 1 else None
    supplies = set(kinds)
    primary = [name for name, kind in kinds.items() if kind == "primary_power"]

    # storage
    variables = set()
    for latch in cell.get_groups("latch"):
        names = [text_value(argument) for argument in latch.args]
        if len(names) != 2 or len(set(names)) != 2 or set(names) & set(pins) or variables:
            raise LaseError(f"{where} latch {names} does not name two variables apart from the pins, once")
        variables = set(names)
        for key in ("data_in", "enable"):
            _check_expression(single_attribute(latch, key, f"{where} latch"), set(pins), f"{where} latch", key)

    for pin in cell.get_groups("pin"):
        label = f"{where} pin {', '.join(text_value(argument) for argument in pin.args)}"
        for key in ("function", "three_state"):
            expressions = pin.get_attributes(key)
            if len(expressions) > 1:
                raise LaseError(f"{label} has {len(expressions)} {key} attributes, expected at most one")
            for expression in expressions:
                _check_expression(expression, set(pins) | variables, label, key)
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            values = pin.get_attributes(key)
            if len(values) > 1:
                raise LaseError(f"{label} has {len(values)} {key} attributes, expected at most one")
            for value in values:
                if not is_finite_number(value) or value <= 0:
                    raise LaseError(f"{label} has {key} {_shown(value)}, not a positive finite number")
        for key in ("related_power_pin", "related_ground_pin"):
            related = pin.get_attributes(key)
            if len(related) > 1:
                raise LaseError(f"{label} has {len(related)} {key} attributes, expected at most one")
            for supply in related:
                _check_supply(supply, supplies, label, key)

    # leakage states
    states = cell.get_groups("leakage_power")
    if not states:
        raise LaseError(f"{where} has no leakage_power group")
    seen = {}
    for index, state in enumerate(states):
        group = f"{where} leakage_power[{index}]"
        when = single_attribute(state, "when", group)
        _check_expression(when, set(pins), group, "when")
        when = text_value(when)
        if when in seen:
            raise LaseError(f'{where} lists when "{when}" twice, in leakage_power[{seen[when]}] and [{index}]')
        seen[when] = index
        group += f' when "{when}"'
        related = single_attribute(state, "related_pg_pin", group)
        _check_supply(related, supplies, group, "related_pg_pin")
        if kinds[text_value(related)] != "primary_power":
            raise LaseError(
                f'{group} has related_pg_pin "{text_value(related)}", a pg_pin of pg_type {kinds[text_value(related)]}, '
                f"where OpenSTA sums only groups of the primary power pin {' '.join(primary) or '(none)'}"
            )
        _check_leakage(single_attribute(state, "value", group), group, "value")
    return name


def _check_supply(name, supplies: set, where: str, key: str):
    if not isinstance(name, (str, EscapedString)):
        raise LaseError(f"{where} has {key} {_shown(name)}, which is not a pg_pin of the cell")
    if text_value(name) not in supplies:
        raise LaseError(f'{where} has {key} "{text_value(name)}", which is not a pg_pin of the cell')


def merged_library(fragments: list, library_name: str | None = None) -> Group:
    """The library that joins parsed fragments, given as (path, tree) in the order of the merge, checked whole."""
    if not fragments:
        raise LaseError("no fragment to merge")
    first_path, first = fragments[0]
    if library_name is not None and text_value(first.args[0] if first.args else "") != library_name:
        raise LaseError(f"{first_path} holds library {_show(first.args)}, not {library_name}")
    merged = copy.deepcopy(first)
    merged.groups = [group for group in merged.groups if group.group_name != "cell"]
    owners = {}
    for path, library in fragments:
        found = differences(first, library, cells=False)
        if found:
            raise LaseError(f"{first_path} and {path} differ: {found[0]}")
        for cell in library.get_groups("cell"):
            name = _check_cell(cell, path)
            if name in owners:
                places = f"twice in {path}" if owners[name] == path else f"in both {owners[name]} and {path}"
                raise LaseError(f"cell {name} is {places}")
            owners[name] = path
            merged.groups.append(cell)
    if not owners:
        raise LaseError(f"the fragments {', '.join(str(path) for path, _ in fragments)} hold no cell")
    return merged


def merge_note(paths: list) -> str:
    return "written by lase merge from\n   " + "\n   ".join(str(path) for path in paths)


def check_output(out: Path, fragments: list) -> None:
    """Refuse an output that is one of the fragments, or a library whose header differs from theirs."""
    out = Path(out)
    if not out.is_file():
        return
    for path, _ in fragments:
        if out.samefile(path):
            raise LaseError(f"output {out} is the input fragment {path}; name another output")
    try:
        existing = read_library(out)
    except LaseError as error:
        raise LaseError(f"output {out} is not a Liberty library that merge may replace: {error}") from None
    first_path, first = fragments[0]
    found = differences(existing, first, cells=False)
    if found:
        raise LaseError(f"output {out} is a library whose header differs from that of {first_path}: {found[0]}")


def merge(fragments: list, out: Path, generator_note: str | None = None, library_name: str | None = None) -> Group:
    if not fragments:
        raise LaseError("no fragment to merge")
    paths = [Path(path) for path in fragments]
    libraries = [(path, read_fragment(path)) for path in paths]
    merged = merged_library(libraries, library_name)
    check_output(out, libraries)
    write_library(merged, out, merge_note(paths) if generator_note is None else generator_note)
    return merged


def add_arguments(parser):
    parser.add_argument("fragments", nargs="*", type=Path, metavar="FRAGMENT", help="Liberty fragments of one corner")
    parser.add_argument("-o", "--output", type=Path, metavar="OUT", help="the merged library")
    parser.add_argument(
        "--corner", metavar="NAME",
        help="merge BUILD/fragments/NAME/*.lib into BUILD/lib/NAME/KIT__NAME.lib",
    )


def run(args):
    if args.corner:
        if args.fragments or args.output:
            raise UsageError("--corner takes neither fragment files nor -o")
        kit = get_kit(args.kit)
        folder = Path(args.build) / "fragments" / args.corner
        fragments = sorted(folder.glob("*.lib"))
        if not fragments:
            raise LaseError(f"no fragment in {folder}")
        out = Path(args.build) / "lib" / args.corner / f"{kit.name}__{args.corner}.lib"
        name = f"{kit.name}__{args.corner}"
    else:
        if not args.fragments:
            raise UsageError("no fragment given; name fragment files or --corner")
        if args.output is None:
            raise UsageError("no output given; name it with -o")
        fragments, out, name = args.fragments, args.output, None
    repeat = first_repeat([("fragment", path) for path in fragments])
    if repeat:
        (_, first), (_, second) = repeat
        also = "" if str(first) == str(second) else f", also as {second}"
        raise LaseError(f"fragment {first} is named twice{also}")
    check_paths(args.build, writes=[("Liberty", out)], reads=[("input fragment", path) for path in fragments])
    library = merge(fragments, out, library_name=name)
    print(f"{out}: {len(library.get_groups('cell'))} cells")
    return 0
