import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path


from lase import liberty, logic, lvs, states
from lase.errors import LaseError
from lase.kitcheck import STORAGE_GROUPS
from lase.kits import Kit, corner_name, get_kit
from lase.decks import netlist_ports, template
from lase.leakage import ABSTOL, GMIN
from lase.spice import Deck, run_decks
from lase.views import read_cdl

TOLERANCE = 0.01
CURRENT_FLOOR = 1e-18
THERMOMETER = "thermometer"
TEMPERATURE_SLACK = 1e-6
RAW = "verify.raw"
COLUMNS = ("library", "cell", "corner", "when", "liberty_W", "simulated_W", "error", "passed", "stored_output_V")


@dataclass(frozen=True)
class Conditions:
    library: Path
    corner: str
    temperature: float
    voltage: float
    voltage_map: dict
    scale: float


@dataclass(frozen=True)
class LibraryCell:
    name: str
    supplies: dict
    primary: str
    pins: dict
    groups: tuple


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


def relative_error(simulated: float, liberty_value: float) -> float:
    if liberty_value == 0:
        return 0.0 if simulated == 0 else math.inf
    return abs(simulated - liberty_value) / abs(liberty_value)


def worst(results: list) -> StateResult:
    """The state with the largest relative error, the first of equal ones."""
    if not results:
        raise LaseError("no state to rank")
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
    except LaseError as error:
        raise LaseError(f"{path}: {error}") from None
    return Conditions(Path(path), name, temperature, voltage, voltage_map, scale)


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
        models=kit.path(kit.models),
        section=kit.model_section(plan.process),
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


def measure(plan: CellPlan, keys: list, result) -> dict:
    """Power and stored output voltage of each state key from one deck's plots."""
    conditions = plan.conditions
    measured = {}
    for key, plot in zip(keys, result.plots, strict=True):
        values = dict(zip(plan.names, key))
        temperature = float(plot[f"v({THERMOMETER})"][0])
        if abs(temperature - conditions.temperature) > TEMPERATURE_SLACK:
            raise LaseError(
                f"{plan.cell.name} at {conditions.corner}: state {logic.when_string(values)} ran at "
                f"{temperature:g} C instead of {conditions.temperature:g} C; deck {result.folder / 'deck.sp'}"
            )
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


def write_states(path: Path, results: list) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with partial.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for result in results:
            output = "" if result.stored_output is None else repr(result.stored_output)
            figures = [repr(result.liberty), repr(result.simulated), repr(result.error)]
            writer.writerow([result.library, result.cell, result.corner, result.when, *figures, result.passed, output])
    partial.replace(path)


def plan_libraries(kit: Kit, process: str, paths: list, build: Path) -> list:
    kit.model_section(process)
    cdl = read_cdl(kit.path(kit.cdl))
    table = states.cell_table(kit.name)
    plans = []
    for path in paths:
        library = liberty.read_library(path)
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
    plans = plan_libraries(kit, args.corner, library_paths(build, args.libraries), build)
    decks = [deck for plan in plans for deck, _ in plan.decks]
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
    write_states(build / "verify" / "states.csv", results)
    misses = [result for result in results if not result.passed]
    if misses:
        sys.stdout.flush()
        for miss in misses:
            print(f"miss: {describe(kit, miss)}", file=sys.stderr)
        bounds = [f"{TOLERANCE:.0%} or {CURRENT_FLOOR:g} A"] if any(not miss.agrees for miss in misses) else []
        bounds += ["the stored value"] if any(miss.stored_problem for miss in misses) else []
        raise LaseError(
            f"{len(misses)} of {len(results)} states miss {' and '.join(bounds)}; first {describe(kit, misses[0])}"
        )
    libraries = len({result.library for result in results})
    print(
        f"second simulation: all {len(results)} states of {len(plans)} cells in {libraries} libraries "
        f"within {TOLERANCE:.0%} or {CURRENT_FLOOR:g} A"
    )
    return 0
