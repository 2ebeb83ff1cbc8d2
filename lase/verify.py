import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path


from lase import capacitance, liberty, logic, lvs, states
from lase.decks import netlist_ports, template
from lase.errors import LaseError
from lase.kitcheck import STORAGE_GROUPS
from lase.kits import Kit, corner_name, get_kit
from lase.leakage import ABSTOL, GMIN
from lase.libertyfiles import read_checked
from lase.models import netlist_lines
from lase.outputs import check_paths
from lase.spice import Deck, run_decks
from lase.views import read_cdl

TOLERANCE = 0.01
CURRENT_FLOOR = 1e-18
THERMOMETER = "thermometer"
TEMPERATURE_SLACK = 1e-6
RAW = "verify.raw"
COLUMNS = ("library", "cell", "corner", "when", "liberty_W", "simulated_W", "error", "passed", "stored_output_V")
CAPACITANCE_RAW = "capacitance.raw"
CAPACITANCE_ATTRIBUTES = ("rise_capacitance", "fall_capacitance", "capacitance")
EDGES = {"rise_capacitance": "rise edge", "fall_capacitance": "fall edge", "capacitance": "both edges"}
CAPACITANCE_COLUMNS = (
    "library", "cell", "corner", "pin", "transients", "liberty_rise_F", "simulated_rise_F", "liberty_fall_F",
    "simulated_fall_F", "liberty_F", "simulated_F", "error", "worst", "passed",
)
# A source cannot be taken out of a loaded circuit, so a three-state output is driven through a
# resistor: ngspice's smallest, 1 mOhm, while its own capacitance is measured, and 1e30 ohm while
# another pin's is, because the written figures of the other pins leave the output open.
CONNECTED = 1e-3
OPEN = 1e30


@dataclass(frozen=True)
class Conditions:
    library: Path
    corner: str
    temperature: float
    voltage: float
    voltage_map: dict
    scale: float
    capacitance_scale: float


@dataclass(frozen=True)
class LibraryCell:
    name: str
    supplies: dict
    primary: str
    pins: dict
    groups: tuple


@dataclass(frozen=True)
class PinPlan:
    pin: str
    sides: tuple
    liberty: tuple


@dataclass(frozen=True)
class StatePlan:
    when: str
    values: dict
    liberty: float


@dataclass
class CellPlan:
    process: str
    conditions: Conditions
    cell: LibraryCell
    netlist: Path
    ports: list
    inputs: list
    storage: states.Latch | None
    states: list
    decks: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    capacitance_decks: list = field(default_factory=list)

    @property
    def names(self) -> list:
        return self.inputs + ([self.storage.output] if self.storage else [])

    @property
    def high(self) -> float:
        return self.cell.supplies[self.cell.primary]

    @property
    def supplies(self) -> list:
        return [pin for pin in self.ports if pin in self.cell.supplies]

    def key(self, values: dict) -> tuple:
        return tuple(values[name] for name in self.names)


@dataclass(frozen=True)
class StateResult:
    library: Path
    cell: str
    corner: str
    when: str
    liberty: float
    simulated: float
    supply: float
    stored_output: float | None = None
    stored_problem: str | None = None

    @property
    def error(self) -> float:
        return relative_error(self.simulated, self.liberty)

    @property
    def agrees(self) -> bool:
        return within(self.simulated, self.liberty, self.supply)

    @property
    def passed(self) -> bool:
        return self.agrees and self.stored_problem is None


@dataclass(frozen=True)
class PinResult:
    library: Path
    cell: str
    corner: str
    pin: str
    transients: int
    liberty: tuple
    simulated: tuple

    @property
    def errors(self) -> tuple:
        return tuple(relative_error(simulated, written) for simulated, written in zip(self.simulated, self.liberty))

    @property
    def error(self) -> float:
        return max(self.errors)

    @property
    def attribute(self) -> str:
        """The attribute with the largest error, the first of equal ones."""
        return CAPACITANCE_ATTRIBUTES[self.errors.index(self.error)]

    @property
    def passed(self) -> bool:
        return all(capacitance_within(simulated, written) for simulated, written in zip(self.simulated, self.liberty))


def add_arguments(parser) -> None:
    parser.add_argument(
        "libraries", nargs="*", type=Path, metavar="LIBRARY",
        help="Liberty files to check (default: every BUILD/lib/*/*.lib)",
    )
    parser.add_argument("--corner", default="tt", help="process corner of the models (default: %(default)s)")


def within(simulated: float, liberty_value: float, supply: float) -> bool:
    """Whether a simulated state power agrees with its Liberty value within 1% or 1e-18 A at the supply."""
    for name, value in (("simulated", simulated), ("Liberty", liberty_value), ("supply", supply)):
        if not liberty.is_finite_number(value):
            raise LaseError(f"{name} value {value!r} is not a finite number")
    bound = max(TOLERANCE * abs(liberty_value), CURRENT_FLOOR * supply)
    return abs(simulated - liberty_value) <= bound


def capacitance_within(simulated: float, liberty_value: float) -> bool:
    """Whether a simulated pin capacitance agrees with its Liberty value within 1% of the Liberty value."""
    for name, value in (("simulated", simulated), ("Liberty", liberty_value)):
        if not liberty.is_finite_number(value):
            raise LaseError(f"{name} capacitance {value!r} is not a finite number")
    return abs(simulated - liberty_value) <= TOLERANCE * abs(liberty_value)


def relative_error(simulated: float, liberty_value: float) -> float:
    if liberty_value == 0:
        return 0.0 if simulated == 0 else math.inf
    return abs(simulated - liberty_value) / abs(liberty_value)


def worst(results: list, what: str = "state"):
    """The result with the largest relative error, the first of equal ones."""
    if not results:
        raise LaseError(f"no {what} to rank")
    return max(results, key=lambda result: result.error)


def library_paths(build: Path, given: list) -> list:
    if given:
        return [Path(path) for path in given]
    paths = sorted((build / "lib").glob("*/*.lib"))
    if not paths:
        raise LaseError(f"no library in {build / 'lib'}; run lase leak first or name the libraries")
    return paths


def read_conditions(library, path: Path, process: str) -> Conditions:
    where = str(path)
    temperature = liberty.number_attribute(library, "nom_temperature", where)
    name = liberty.text_value(liberty.single_attribute(library, "default_operating_conditions", where))
    groups = [g for g in library.get_groups("operating_conditions") if g.args and liberty.text_value(g.args[0]) == name]
    if len(groups) != 1:
        raise LaseError(f"{path} has {len(groups)} operating_conditions groups named {name}, expected one")
    label = f"{path} operating_conditions {name}"
    operating_temperature = liberty.number_attribute(groups[0], "temperature", label)
    if operating_temperature != temperature:
        raise LaseError(
            f"{path}: nom_temperature {temperature:g} C differs from the {operating_temperature:g} C of {name}"
        )
    voltage = liberty.number_attribute(groups[0], "voltage", label)
    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2 or not liberty.is_finite_number(entry[1]):
            raise LaseError(f"{path}: voltage_map {entry} is not a name and a voltage")
        key = liberty.text_value(entry[0])
        if voltage_map.get(key, float(entry[1])) != float(entry[1]):
            raise LaseError(f"{path}: voltage_map gives {key} two voltages")
        voltage_map[key] = float(entry[1])
    if not voltage_map:
        raise LaseError(f"{path} has no voltage_map")
    expected = corner_name(process, temperature, voltage)
    if expected != name:
        raise LaseError(
            f"{path} is corner {name}, where process {process} at {temperature:g} C and {voltage:g} V "
            f"is {expected}; name the process with --corner"
        )
    try:
        scale = liberty.leakage_scale(library)
        capacitance_scale = liberty.capacitance_scale(library)
    except LaseError as error:
        raise LaseError(f"{path}: {error}") from None
    return Conditions(Path(path), name, temperature, voltage, voltage_map, scale, capacitance_scale)


def read_cell(group, conditions: Conditions) -> LibraryCell:
    if len(group.args) != 1:
        raise LaseError(f"{conditions.library} holds a cell without a single name")
    name = liberty.text_value(group.args[0])
    where = f"{conditions.library}: cell {name}"

    # supplies
    supplies = {}
    primary = []
    for pg_pin in group.get_groups("pg_pin"):
        if len(pg_pin.args) != 1:
            raise LaseError(f"{where} has a pg_pin without a single name")
        pin = liberty.text_value(pg_pin.args[0])
        label = f"{where} pg_pin {pin}"
        voltage_name = liberty.text_value(liberty.single_attribute(pg_pin, "voltage_name", label))
        if voltage_name not in conditions.voltage_map:
            raise LaseError(f"{label} uses voltage {voltage_name}, which the voltage_map lacks")
        if pin in supplies:
            raise LaseError(f"{where} lists pg_pin {pin} twice")
        supplies[pin] = conditions.voltage_map[voltage_name]
        if liberty.text_value(liberty.single_attribute(pg_pin, "pg_type", label)) == "primary_power":
            primary.append(pin)
    if len(primary) != 1:
        raise LaseError(f"{where} has {len(primary)} pg_pin groups of pg_type primary_power, expected one")

    # pins
    pins = {}
    for pin in group.get_groups("pin"):
        if len(pin.args) != 1:
            raise LaseError(f"{where} has a pin group without a single name")
        pin_name = liberty.text_value(pin.args[0])
        if pin_name in pins or pin_name in supplies:
            raise LaseError(f"{where} lists pin {pin_name} twice")
        pins[pin_name] = liberty.text_value(liberty.single_attribute(pin, "direction", f"{where} pin {pin_name}"))

    # leakage states
    groups = []
    for index, state in enumerate(group.get_groups("leakage_power")):
        label = f"{where} leakage_power[{index}]"
        when = liberty.text_value(liberty.single_attribute(state, "when", label))
        label += f' when "{when}"'
        related = liberty.text_value(liberty.single_attribute(state, "related_pg_pin", label))
        if related != primary[0]:
            raise LaseError(f"{label} is related to {related}, not to the primary power pin {primary[0]}")
        value = liberty.number_attribute(state, "value", label)
        if value < 0:
            raise LaseError(f"{label} has the negative value {value}")
        groups.append((when, value * conditions.scale))
    if not groups:
        raise LaseError(f"{where} has no leakage_power group")
    return LibraryCell(name, supplies, primary[0], pins, tuple(groups))


def state_values(when: str, names: list) -> dict:
    """The one assignment of names that makes a when string true."""
    expression = logic.parse_expression(when)
    unknown = sorted(expression.names() - set(names))
    if unknown:
        raise LaseError(f'when "{when}" names {", ".join(unknown)}, outside the state pins {", ".join(names)}')
    matches = [row for row in logic.truth_rows(names) if expression.evaluate(row)]
    if len(matches) != 1:
        found = "no state" if not matches else f"{len(matches)} states ({', '.join(map(logic.when_string, matches))})"
        raise LaseError(f'when "{when}" matches {found} of {", ".join(names)}, where it must match exactly one')
    return matches[0]


def expected_states(inputs: list, storage: states.Latch | None) -> list:
    if storage is None:
        return list(logic.truth_rows(inputs))
    enable = logic.parse_expression(storage.enable)
    names = inputs + [storage.output]
    # a transparent latch passes its data input, so only its hold states take both stored values
    return [
        row for row in logic.truth_rows(names)
        if not enable.evaluate(row) or row[storage.output] == row[storage.data_in]
    ]


def read_storage(kit: Kit, table: states.CellTable, cell, netlist: Path, group, where: str) -> states.Latch | None:
    """The latch of a library cell from the cell table; a cell whose group stores a value must have an entry."""
    short = kit.short_name(cell.name)
    entry = table.get(short)
    if entry is None:
        stored = [part.group_name for part in group.groups if part.group_name in STORAGE_GROUPS]
        if stored:
            raise LaseError(f"{where}: the cell has a {stored[0]} group, and {table.lacks(short)} to name its storage nodes")
        return None
    try:
        text = netlist.read_text()
    except OSError as error:
        raise LaseError(f"cannot read netlist {netlist}: {error.strerror}") from None
    return states.latch_entry(cell, entry, text)


def plan_cell(kit: Kit, process: str, conditions: Conditions, group, build: Path, cdl: dict, table: states.CellTable) -> CellPlan:
    cell = read_cell(group, conditions)
    where = f"{cell.name} in {conditions.library}"
    if cell.name not in cdl:
        raise LaseError(f"{where}: kit {kit.name} has no cell of that name")
    netlist = build / "extracted" / f"{cell.name}.spice"
    if not netlist.is_file():
        raise LaseError(f"{where}: no extracted netlist {netlist}; run lase extract and lase lvs first")
    lvs.require_match(build, netlist)
    ports = netlist_ports(netlist, cdl[cell.name])

    # pins of the netlist against the library
    directions = cdl[cell.name].directions
    inputs = [p for p in ports if p not in cell.supplies and directions.get(p) == "input"]
    outputs = [p for p in ports if p not in cell.supplies and directions.get(p) == "output"]
    loose = [p for p in ports if p not in cell.supplies and p not in inputs and p not in outputs]
    if loose:
        raise LaseError(f"{where}: ports {' '.join(loose)} of {netlist} are neither pg pins, inputs nor outputs")
    absent = [pin for pin in cell.supplies if pin not in ports]
    if absent:
        raise LaseError(f"{where}: pg pins {' '.join(absent)} are not ports of {netlist}")
    netlist_pins = {**{p: "input" for p in inputs}, **{p: "output" for p in outputs}}
    if cell.pins != netlist_pins:
        raise LaseError(f"{where}: the library's pins {cell.pins} are not the netlist's {netlist_pins}")

    # states from the when strings
    storage = read_storage(kit, table, cdl[cell.name], netlist, group, where)
    plan = CellPlan(process, conditions, cell, netlist, ports, inputs, storage, [])
    seen = {}
    for when, watts in cell.groups:
        try:
            values = state_values(when, plan.names)
        except LaseError as error:
            raise LaseError(f"{cell.name} at {conditions.corner} in {conditions.library}: {error}") from None
        key = plan.key(values)
        if key in seen:
            twice = f'lists when "{when}" twice' if seen[key] == when else f'has when "{seen[key]}" and "{when}"'
            raise LaseError(f"{where} {twice}, which set the same state {logic.when_string(values)}")
        seen[key] = when
        plan.states.append(StatePlan(when, values, watts))
    expected = {plan.key(row): row for row in expected_states(inputs, storage)}
    for key, when in seen.items():
        if key not in expected:
            raise LaseError(f'{where}: when "{when}" is not a state that the latch can hold')
    for key, row in expected.items():
        if key not in seen:
            raise LaseError(f"{where}: no leakage_power group for the state {logic.when_string(row)}")
    check_cell_leakage(group, plan)
    plan.decks = cell_decks(kit, plan)
    plan.pins = read_capacitances(group, plan)
    plan.capacitance_decks = capacitance_decks(kit, plan)
    return plan


def check_cell_leakage(group, plan: CellPlan) -> None:
    """cell_leakage_power must be the mean of the written states within 1%, as the writer sets it."""
    where = f"{plan.conditions.library}: cell {plan.cell.name}"
    mean = sum(state.liberty for state in plan.states) / len(plan.states)
    total = liberty.number_attribute(group, "cell_leakage_power", where) * plan.conditions.scale
    if abs(total - mean) > TOLERANCE * abs(mean):
        raise LaseError(
            f"{where} has cell_leakage_power {total:.6g} W, where the mean of its {len(plan.states)} leakage_power "
            f"values is {mean:.6g} W, {percent(relative_error(total, mean))} apart, beyond {TOLERANCE:.0%}"
        )


def floating_sides(expression: str, inputs: list, where: str) -> list:
    """The assignments of the inputs in which a three_state expression is true, where the output floats."""
    try:
        condition = logic.parse_expression(expression)
    except LaseError as error:
        raise LaseError(f"{where} three_state: {error}") from None
    unknown = sorted(condition.names() - set(inputs))
    if unknown:
        raise LaseError(f'{where} has three_state "{expression}", which names {", ".join(unknown)}, not inputs')
    sides = [row for row in logic.truth_rows(inputs) if condition.evaluate(row)]
    if not sides:
        raise LaseError(f'{where} has three_state "{expression}", which is true in no input state')
    return sides


def read_capacitances(group, plan: CellPlan) -> list:
    """The written capacitance of every input and three-state output, in farads, with the side states it averages."""
    conditions = plan.conditions
    where = f"{conditions.library}: cell {plan.cell.name}"
    pin_groups = {liberty.text_value(pin.args[0]): pin for pin in group.get_groups("pin")}
    pins = []
    for name in [port for port in plan.ports if port in plan.cell.pins]:
        pin = pin_groups[name]
        label = f"{where} pin {name}"
        written = [attribute for attribute in CAPACITANCE_ATTRIBUTES if pin.get_attributes(attribute)]
        three_state = pin.get_attributes("three_state")
        if plan.cell.pins[name] == "input":
            if three_state:
                raise LaseError(f"{label} is an input with a three_state attribute")
            others = [other for other in plan.inputs if other != name]
            sides = list(logic.truth_rows(others)) if others else [{}]
        elif three_state:
            expression = liberty.text_value(liberty.single_attribute(pin, "three_state", label))
            sides = floating_sides(expression, plan.inputs, label)
        else:
            if written:
                raise LaseError(f"{label} has {written[0]}, but an output without three_state has no measured capacitance")
            continue
        values = []
        for attribute in CAPACITANCE_ATTRIBUTES:
            value = liberty.number_attribute(pin, attribute, label)
            if value <= 0:
                raise LaseError(f"{label} has {attribute} {value:g}, not a positive number")
            values.append(value * conditions.capacitance_scale)
        pins.append(PinPlan(name, tuple(sides), tuple(values)))
    return pins


def _volts(value: float) -> str:
    return f"{value:.10g}"


def cell_decks(kit: Kit, plan: CellPlan) -> list:
    """The decks of a cell at one corner, each with the state keys of its plots in order."""
    # States run in the order of their bits, not of the library, so a library whose when strings
    # were exchanged gives the same decks and is judged from the cache.
    keys = sorted(plan.key(state.values) for state in plan.states)
    if plan.storage is None:
        return [(cell_deck(kit, plan, keys, None), keys)]
    # The latch is the exception to one deck per cell and corner. A .nodeset holds for every analysis
    # of a deck and survives reset, so each stored value takes a deck of its own, with the cell table's
    # first storage node at the stored value and the second at its complement.
    position = plan.names.index(plan.storage.output)
    decks = []
    for stored in (0, 1):
        chosen = [key for key in keys if key[position] == stored]
        if chosen:
            decks.append((cell_deck(kit, plan, chosen, stored), chosen))
    return decks


def cell_deck(kit: Kit, plan: CellPlan, keys: list, stored: int | None) -> Deck:
    conditions = plan.conditions
    supplies = plan.supplies
    sources = [f"v{pin} {pin} 0 {_volts(plan.cell.supplies[pin])}" for pin in supplies]
    sources += [f"v{pin} {pin} 0 0" for pin in plan.inputs]
    nodeset = "" if stored is None else plan.storage.nodeset(stored, plan.high)

    # reset drops option temp and every alter, so both are given again before each op
    lines = []
    manifest = []
    for key in keys:
        values = dict(zip(plan.names, key))
        lines += ["reset", f"option temp={_volts(conditions.temperature)}"]
        lines += [f"alter v{pin} dc={_volts(plan.cell.supplies[pin])}" for pin in supplies]
        lines += [f"alter v{pin} dc={_volts(plan.high * values[pin])}" for pin in plan.inputs]
        lines += ["op", f"write {RAW}"]
        manifest.append({"state": logic.when_string(values)})
    text = template("verify.sp").format(
        cell=plan.cell.name,
        corner=conditions.corner,
        models=netlist_lines(kit, plan.process, plan.netlist),
        netlist="cell.spice",
        gmin=f"{GMIN:g}",
        abstol=f"{ABSTOL:g}",
        nodeset=nodeset,
        sources="\n".join(sources),
        # the analysis temperature as a node voltage, read in every plot
        thermometer=f"b{THERMOMETER} {THERMOMETER} 0 v=temper",
        instance=f"x1 {' '.join(plan.ports)} {plan.cell.name}",
        states="\n".join(lines),
    )
    vectors = [f"i(v{pin})" for pin in supplies + plan.inputs] + [f"v({THERMOMETER})"]
    if stored is not None:
        vectors.append(f"v({plan.storage.output})")
    name = f"second simulation {plan.cell.name} {conditions.corner}"
    return Deck(
        name=name if stored is None else f"{name} stored {stored}",
        text=text,
        copies={"cell.spice": plan.netlist},
        raw=RAW,
        plots=len(keys),
        vectors=tuple(vectors),
        manifest=manifest,
    )


def capacitance_decks(kit: Kit, plan: CellPlan) -> list:
    """The transient decks of the written pin capacitances of a cell at one corner, each with the runs of its plots."""
    if not plan.pins:
        return []
    if plan.storage is None:
        return [capacitance_deck(kit, plan, None)]
    # as in the decks of the states, a nodeset holds for the whole run, so each stored value takes a deck
    return [capacitance_deck(kit, plan, stored) for stored in (0, 1)]


def _held(level: float) -> str:
    return f"0 {level:.6g} {capacitance.STOP:.6g} {level:.6g}"


def capacitance_deck(kit: Kit, plan: CellPlan, stored: int | None) -> tuple:
    conditions = plan.conditions
    ramp = capacitance.ramp_points(plan.high)
    outputs = [pin.pin for pin in plan.pins if pin.pin not in plan.inputs]
    sources = [f"v{pin} {pin} 0 {_volts(plan.cell.supplies[pin])}" for pin in plan.supplies]
    sources += [f"v{pin} {pin} 0 pwl({_held(0)})" for pin in plan.inputs]
    for pin in outputs:
        sources += [f"v{pin} source_{pin} 0 pwl({_held(0)})", f"r{pin} source_{pin} {pin} {OPEN:g}"]

    # every run sets every source, so that no run depends on the one before
    lines = []
    manifest = []
    for measured in plan.pins:
        for side in measured.sides:
            for pin in plan.inputs:
                points = ramp if pin == measured.pin else _held(plan.high * side[pin])
                lines.append(f"alter @v{pin}[pwl] = [ {points} ]")
            for pin in outputs:
                lines.append(f"alter @v{pin}[pwl] = [ {ramp if pin == measured.pin else _held(0)} ]")
                lines.append(f"alter r{pin} = {CONNECTED if pin == measured.pin else OPEN:g}")
            lines += [f"tran {capacitance.STEP:.6g} {capacitance.STOP:.6g} 0 {capacitance.STEP:.6g}", f"write {CAPACITANCE_RAW}"]
            manifest.append({"pin": measured.pin, "side": capacitance.side_name(side), "stored": stored})
    vectors = [f"i(v{pin.pin})" for pin in plan.pins] + [f"v({THERMOMETER})"]
    label = "" if stored is None else f" stored {stored}"
    text = template("verify_capacitance.sp").format(
        cell=plan.cell.name,
        corner=conditions.corner,
        stored=label,
        models=netlist_lines(kit, plan.process, plan.netlist),
        netlist="cell.spice",
        temperature=_volts(conditions.temperature),
        nodeset="" if stored is None else plan.storage.nodeset(stored, plan.high),
        sources="\n".join(sources),
        thermometer=f"b{THERMOMETER} {THERMOMETER} 0 v=temper",
        instance=f"x1 {' '.join(plan.ports)} {plan.cell.name}",
        vectors=" ".join(vectors),
        runs="\n".join(lines),
    )
    deck = Deck(
        name=f"second simulation capacitance {plan.cell.name} {conditions.corner}{label}",
        text=text,
        copies={"cell.spice": plan.netlist},
        raw=CAPACITANCE_RAW,
        plots=len(manifest),
        vectors=tuple(vectors),
        manifest=manifest,
    )
    return deck, manifest


def check_temperature(plan: CellPlan, plot, what: str, result) -> None:
    conditions = plan.conditions
    temperature = float(plot[f"v({THERMOMETER})"][0])
    if abs(temperature - conditions.temperature) > TEMPERATURE_SLACK:
        raise LaseError(
            f"{plan.cell.name} at {conditions.corner}: {what} ran at {temperature:g} C instead of "
            f"{conditions.temperature:g} C; deck {result.folder / 'deck.sp'}"
        )


def measure_capacitance(plan: CellPlan, manifest: list, result) -> list:
    """Charge and capacitance of each edge of each run of one deck, as rows of capacitance.pin_figures."""
    conditions = plan.conditions
    rows = []
    for entry, plot in zip(manifest, result.plots, strict=True):
        what = f"pin {entry['pin']} side {entry['side']}"
        if entry["stored"] is not None:
            what += f" stored {entry['stored']}"
        check_temperature(plan, plot, what, result)
        where = f"{plan.cell.name} at {conditions.corner} {what}; deck {result.folder / 'deck.sp'}"
        charges = capacitance.edge_charges(plot["time"], plot[f"i(v{entry['pin']})"], where)
        for edge in capacitance.EDGES:
            charge = charges[edge][0]
            rows.append(
                {
                    "cell": plan.cell.name, "corner": conditions.corner, "pin": entry["pin"], "side": entry["side"],
                    "stored": entry["stored"], "edge": edge, "charge": charge, "swing": plan.high,
                    "capacitance": charge / plan.high,
                }
            )
    return rows


def judge_capacitance(plan: CellPlan, rows: list) -> list:
    figures = capacitance.pin_figures(rows)
    conditions = plan.conditions
    results = []
    for pin in plan.pins:
        transients = sum(1 for row in rows if row["pin"] == pin.pin and row["edge"] == "rise")
        simulated = figures[(plan.cell.name, conditions.corner, pin.pin)]
        results.append(
            PinResult(conditions.library, plan.cell.name, conditions.corner, pin.pin, transients, pin.liberty, simulated)
        )
    return results


def measure(plan: CellPlan, keys: list, result) -> dict:
    """Power and stored output voltage of each state key from one deck's plots."""
    measured = {}
    for key, plot in zip(keys, result.plots, strict=True):
        values = dict(zip(plan.names, key))
        check_temperature(plan, plot, f"state {logic.when_string(values)}", result)
        power = 0.0
        for pin in plan.supplies:
            power += plan.cell.supplies[pin] * -float(plot[f"i(v{pin})"][0])
        for pin in plan.inputs:
            power += plan.high * values[pin] * -float(plot[f"i(v{pin})"][0])
        output = float(plot[f"v({plan.storage.output})"][0]) if plan.storage else None
        measured[key] = (power, output)
    return measured


def stored_problem(output: str, voltage: float, stored: int, high: float) -> str | None:
    rail = high * stored
    if abs(voltage - rail) <= states.DRIVEN_BAND * high:
        return None
    band = f"{states.DRIVEN_BAND:.0%}"
    return f"{output} rests at {voltage:.4g} V, not within {band} of the stored {stored} at {rail:g} V"


def judge(plan: CellPlan, measured: dict) -> list:
    results = []
    for state in plan.states:
        power, voltage = measured[plan.key(state.values)]
        problem = None
        if plan.storage is not None:
            problem = stored_problem(plan.storage.output, voltage, state.values[plan.storage.output], plan.high)
        results.append(
            StateResult(
                plan.conditions.library, plan.cell.name, plan.conditions.corner, state.when,
                state.liberty, power, plan.high, voltage, problem,
            )
        )
    return results


def percent(error: float) -> str:
    return f"{100 * error:.3g}%"


def describe(kit: Kit, result: StateResult) -> str:
    text = (
        f'{kit.short_name(result.cell)} at {result.corner}, when "{result.when}": Liberty {result.liberty:.6g} W, '
        f"simulated {result.simulated:.6g} W, error {percent(result.error)}"
    )
    if result.stored_problem:
        text += f"; {result.stored_problem}"
    return text


def describe_pin(kit: Kit, result: PinResult) -> str:
    position = CAPACITANCE_ATTRIBUTES.index(result.attribute)
    return (
        f"{kit.short_name(result.cell)} at {result.corner}, pin {result.pin} {EDGES[result.attribute]}: "
        f"{result.attribute} Liberty {result.liberty[position]:.6g} F, simulated {result.simulated[position]:.6g} F, "
        f"error {percent(result.error)}"
    )


def state_row(result: StateResult) -> list:
    output = "" if result.stored_output is None else repr(result.stored_output)
    figures = [repr(result.liberty), repr(result.simulated), repr(result.error)]
    return [result.library, result.cell, result.corner, result.when, *figures, result.passed, output]


def pin_row(result: PinResult) -> list:
    figures = [repr(value) for pair in zip(result.liberty, result.simulated) for value in pair]
    return [
        result.library, result.cell, result.corner, result.pin, result.transients, *figures,
        repr(result.error), result.attribute, result.passed,
    ]


def write_table(path: Path, columns: tuple, rows: list) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with partial.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        writer.writerows(rows)
    partial.replace(path)


def plan_libraries(kit: Kit, process: str, paths: list, build: Path) -> list:
    kit.model_section(process)
    cdl = read_cdl(kit.path(kit.cdl))
    table = states.cell_table(kit.name)
    plans = []
    for path in paths:
        library, _ = read_checked(path)
        conditions = read_conditions(library, path, process)
        cells = library.get_groups("cell")
        if not cells:
            raise LaseError(f"{path} holds no cell")
        for group in cells:
            plans.append(plan_cell(kit, process, conditions, group, build, cdl, table))
    return plans


def run(args) -> int:
    kit = get_kit(args.kit)
    build = Path(args.build)
    paths = library_paths(build, args.libraries)
    folder = build / "verify"
    check_paths(
        build,
        writes=[("table", folder / "states.csv"), ("table", folder / "capacitance.csv")],
        reads=[("library", path) for path in paths],
        folders=[("output folder", folder)],
    )
    plans = plan_libraries(kit, args.corner, paths, build)
    decks = [deck for plan in plans for deck, _ in plan.decks]
    decks += [deck for plan in plans for deck, _ in plan.capacitance_decks]
    runs = iter(run_decks(decks, build / "cache", label="second simulation"))
    results = []
    for plan in plans:
        measured = {}
        for _, keys in plan.decks:
            measured.update(measure(plan, keys, next(runs)))
        checked = judge(plan, measured)
        highest = worst(checked)
        print(
            f"{kit.short_name(plan.cell.name)} at {plan.conditions.corner}: {len(checked)} states checked, "
            f'worst error {percent(highest.error)} (when "{highest.when}")'
        )
        results += checked
    pins = []
    for plan in plans:
        if not plan.pins:
            continue
        rows = []
        for _, manifest in plan.capacitance_decks:
            rows += measure_capacitance(plan, manifest, next(runs))
        checked = judge_capacitance(plan, rows)
        highest = worst(checked, "pin")
        print(
            f"{kit.short_name(plan.cell.name)} at {plan.conditions.corner}: capacitance of {len(checked)} pins checked "
            f"in {len(rows) // 2} transients, worst error {percent(highest.error)} ({highest.pin} {highest.attribute})"
        )
        pins += checked
    write_table(folder / "states.csv", COLUMNS, [state_row(result) for result in results])
    write_table(folder / "capacitance.csv", CAPACITANCE_COLUMNS, [pin_row(result) for result in pins])
    misses = [result for result in results if not result.passed]
    pin_misses = [result for result in pins if not result.passed]
    if misses or pin_misses:
        sys.stdout.flush()
        for miss in misses:
            print(f"miss: {describe(kit, miss)}", file=sys.stderr)
        for miss in pin_misses:
            print(f"miss: {describe_pin(kit, miss)}", file=sys.stderr)
        parts = []
        if misses:
            bounds = [f"{TOLERANCE:.0%} or {CURRENT_FLOOR:g} A"] if any(not miss.agrees for miss in misses) else []
            bounds += ["the stored value"] if any(miss.stored_problem for miss in misses) else []
            parts.append(f"{len(misses)} of {len(results)} states miss {' and '.join(bounds)}")
        if pin_misses:
            parts.append(f"{len(pin_misses)} of {len(pins)} pins miss {TOLERANCE:.0%} in capacitance")
        first = describe(kit, misses[0]) if misses else describe_pin(kit, pin_misses[0])
        raise LaseError(f"{'; '.join(parts)}; first {first}")
    libraries = len({result.library for result in results})
    print(
        f"second simulation: all {len(results)} states of {len(plans)} cells in {libraries} libraries "
        f"within {TOLERANCE:.0%} or {CURRENT_FLOOR:g} A"
    )
    print(
        f"second simulation: capacitance of all {len(pins)} pins of {len(plans)} cells in {libraries} libraries "
        f"within {TOLERANCE:.0%}"
    )
    return 0
