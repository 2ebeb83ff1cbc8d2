import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from lase import capacitance, kitcheck, liberty, lvs, states
from lase.decks import instance_line, template
from lase.errors import LaseError, UsageError
from lase.kits import Kit, corner_name, get_kit
from lase.models import element_model, model_lines, netlist_lines
from lase.outputs import Outputs
from lase.spice import Deck, run_decks
from lase.store import Store
from lase.views import read_cdl, read_lef_areas

GMIN = 1e-18
GMIN_CHECK = 1e-21
ABSTOL = 1e-18
FLOOR_SHIFT = 0.01
KIT_BOUND = 0.30
OPEN_RESISTANCE = 1e30
HOLD_RESISTANCE = 1.0
SAMPLE_CELLS = ["nor4_1", "a2111oi_2", "mux2i_1", "clkinv_8", "ebufn_2", "dlxtp_1"]
PLAIN_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)")
ABSOLUTE_ZERO = -273.15
POWER_PARTS = ("power_channel", "power_nwell", "power_pwell", "power_gate", "power_output")
GATE_TERMINALS = ("igs", "igd", "igb", "igcs", "igcd")
PARTS = {"primary_power": "channel", "primary_ground": "channel", "nwell": "nwell", "pwell": "pwell"}
LATCH_VARIABLES = ("IQ", "IQ_N")
POINT = ("kit", "cell", "corner", "state", "condition")


@dataclass
class CellJob:
    cell: object
    netlist: Path
    states: list
    deck: Deck
    latch: states.Latch | None = None


def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to characterise (default: the sample cells)")
    parser.add_argument("--corner", default="tt", help="process corner of the models (default: %(default)s)")
    parser.add_argument("--temp", default="25,110", help="temperatures in C, comma separated (default: %(default)s)")
    parser.add_argument("--vdd", help="supply in V (default: the kit's nominal voltage)")
    parser.add_argument("--reports", default="reports", help="folder of the kit comparison report (default: %(default)s)")
    parser.add_argument(
        "--from-store",
        action="store_true",
        help="write Liberty from build/results without simulating, after the checks of a fresh run",
    )


def plain_number(text: str, option: str) -> float:
    """A number in plain decimals, such as -40, 1.8 or .5. Python's float() would also take 1_8, inf and nan."""
    if not PLAIN_NUMBER.fullmatch(text.strip()):
        raise UsageError(f"{option} takes plain decimal numbers, not {text.strip()!r}")
    return float(text)


def parse_temperatures(text: str) -> list:
    """Temperatures in whole degrees C, at or above absolute zero, each once."""
    values = []
    for word in text.split(","):
        value = plain_number(word, "--temp")
        if value < ABSOLUTE_ZERO:
            raise UsageError(f"--temp {word.strip()} is below absolute zero, {ABSOLUTE_ZERO} C")
        if abs(value - round(value)) > 1e-9:
            raise UsageError(f"--temp takes whole degrees, which name the corners, not {word.strip()}")
        values.append(value)
    if len(set(values)) != len(values):
        raise UsageError(f"--temp needs distinct temperatures, got {text!r}")
    return values


def parse_supply(text: str) -> float:
    vdd = plain_number(text, "--vdd")
    if vdd <= 0:
        raise UsageError(f"--vdd must be positive, got {text}")
    if abs(vdd * 100 - round(vdd * 100)) > 1e-6:
        raise UsageError(f"--vdd takes at most two decimals, which name the corners, not {text}")
    return vdd


def supply_voltages(kit: Kit, header, vdd: float) -> dict:
    nominal = float(header.get_attribute("nom_voltage"))
    voltage_map = {}
    for entry in header.get_attributes("voltage_map"):
        name, value = entry[0], entry[1]
        voltage_map[str(name).strip('"')] = float(value)
    voltages = {}
    for supply in kit.supplies:
        if supply.voltage_name not in voltage_map:
            raise LaseError(f"voltage_map of the shipped header has no {supply.voltage_name}")
        value = voltage_map[supply.voltage_name]
        voltages[supply.pin] = vdd if abs(value - nominal) < 1e-9 else value
    return voltages


def conditions(outputs: list) -> list:
    names = ["open"]
    for output in outputs:
        names += [f"hold0_{output}", f"hold1_{output}"]
    return names


def leakage_deck(
    kit: Kit, process: str, cell, netlist: Path, voltages: dict, vdd: float, temperatures: list,
    latch: states.Latch | None = None, stored: int | None = None,
) -> CellJob:
    """The deck of a cell's states; a latch takes one deck per stored value, set by a nodeset on its storage nodes."""
    if (latch is None) != (stored is None):
        raise LaseError(f"{cell.name}: a latch deck needs a stored value, and only a latch takes one")
    inputs = cell.pins("input")
    outputs = cell.pins("output")
    other = [p for p in cell.ports if p not in voltages and p not in inputs and p not in outputs]
    if other:
        raise LaseError(f"{cell.name}: pins {other} are neither supplies, inputs nor outputs")
    lines = [f"v{pin} {pin} 0 {voltages[pin]:.6g}" for pin in voltages]
    lines += [f"v{pin} {pin} 0 0" for pin in inputs]
    # An output is held through a resistor that is altered between 1 ohm and 1e30 ohm. A second
    # instance with its output held was tried instead, and its mA currents spoiled the convergence of
    # the open instance's fA currents in the shared matrix (a2111oi_2 at 25 C).
    for output in outputs:
        lines += [f"rhold_{output} {output} hold_{output} {OPEN_RESISTANCE:g}", f"vhold_{output} hold_{output} 0 0"]
    lines.append(instance_line(netlist, cell))
    # Each op starts afresh from the nodeset, so every state of this deck finds the stored value again.
    if latch is None:
        cell_states = states.combinational_states(inputs)
    else:
        lines.append(latch.nodeset(stored, vdd))
        cell_states = latch.states(inputs, stored)
    sweep = []
    manifest = []
    for temperature in temperatures:
        sweep.append(f"option temp={temperature:g}")
        for gmin in (GMIN, GMIN_CHECK):
            sweep.append(f"option gmin={gmin:g}")
            for state in cell_states:
                sweep += [f"alter v{pin} dc={vdd * bit:.6g}" for pin, bit in state.values.items()]
                sweep += ["op", "write leakage.raw"]
                manifest.append({"temperature": temperature, "gmin": gmin, "state": state.label, "condition": "open"})
                if gmin != GMIN:
                    continue
                for output in outputs:
                    for condition, rail in ((f"hold0_{output}", 0.0), (f"hold1_{output}", vdd)):
                        sweep += [
                            f"alter rhold_{output} {HOLD_RESISTANCE:g}",
                            f"alter vhold_{output} dc={rail:.6g}",
                            "op",
                            "write leakage.raw",
                        ]
                        manifest.append(
                            {"temperature": temperature, "gmin": gmin, "state": state.label, "condition": condition}
                        )
                    sweep += [f"alter rhold_{output} {OPEN_RESISTANCE:g}", f"alter vhold_{output} dc=0"]
    text = template("leakage.sp").format(
        cell=cell.name,
        vdd=f"{vdd:g}",
        models=netlist_lines(kit, process, netlist),
        netlist="cell.spice",
        gmin=f"{GMIN:g}",
        abstol=f"{ABSTOL:g}",
        instances="\n".join(lines),
        sweep="\n".join(sweep),
    )
    vectors = [f"i(v{pin})" for pin in list(voltages) + inputs]
    vectors += [f"v({pin})" for pin in outputs] + [f"i(vhold_{pin})" for pin in outputs]
    name = f"leakage {cell.name} {vdd:g} V" + ("" if latch is None else f" stored {stored}")
    deck = Deck(
        name=name,
        text=text,
        copies={"cell.spice": netlist},
        raw="leakage.raw",
        plots=len(manifest),
        vectors=tuple(vectors),
        manifest=manifest,
    )
    return CellJob(cell, netlist, cell_states, deck, latch)


def measure(kit: Kit, process: str, job, result, voltages: dict, vdd: float, corner: str | None = None) -> list:
    """Rows of every state, condition and temperature of a deck, named by corner unless one name is given for all."""
    cell = job.cell
    outputs = cell.pins("output")
    plots = {}
    for entry, plot in zip(job.deck.manifest, result.plots):
        plots[(entry["temperature"], entry["gmin"], entry["state"], entry["condition"])] = plot
    roles = {supply.pin: supply.role for supply in kit.supplies}
    rows = []
    for temperature in sorted({entry["temperature"] for entry in job.deck.manifest}):
        name = corner or corner_name(process, temperature, vdd)
        for state in job.states:
            measured = {}
            for condition in conditions(outputs):
                measured[condition] = _terminals(
                    plots[(temperature, GMIN, state.label, condition)], condition, cell, roles, voltages, state, vdd
                )
            check = _terminals(plots[(temperature, GMIN_CHECK, state.label, "open")], "open", cell, roles, voltages, state, vdd)
            for condition, terminals in measured.items():
                row = {
                    "kit": kit.name,
                    "cell": cell.name,
                    "corner": name,
                    "process": process,
                    "temperature": temperature,
                    "vdd": vdd,
                    "state": state.label,
                    "when": state.when,
                    "stored": state.stored,
                    "condition": condition,
                    **{f"in_{pin}": bit for pin, bit in state.values.items()},
                    **terminals,
                }
                if condition == "open":
                    row["power_total_gmin_check"] = check["power_total"]
                    for output in outputs:
                        voltage = terminals[f"v_{output}"]
                        row[f"held_{output}"] = measured[f"{states.opposite_rail(voltage, vdd)}_{output}"][f"i_{output}"]
                    row.update(derived(row, cell.pins("input"), outputs, place(row), job.latch))
                row["cache_key"] = result.key
                rows.append(row)
    return rows


def place(row, source: Path | None = None, line: int = 0) -> str:
    """Where a row stands, for messages: cell, state, temperature and supply, and its line in the store."""
    where = f"{row['cell']} state {row['when']} at {row['temperature']:g} C and {row['vdd']:g} V"
    if source is not None and line > 0:
        where += f" ({source} line {line})"
    return where


def derived(row, inputs: list, outputs: list, where: str, latch: states.Latch | None = None) -> dict:
    """The gmin shift, floor flag and output levels of an open row, from its measured figures.

    A fresh row and a row read back from the store pass the same checks here before either reaches Liberty.
    A latch row must also find its output at the stored value.
    """
    needed = ["vdd", "power_total", "power_total_gmin_check", *POWER_PARTS]
    needed += [f"in_{pin}" for pin in inputs] + [c for o in outputs for c in (f"v_{o}", f"held_{o}")]
    for column in needed:
        value = row.get(column)
        if value is None or isinstance(value, str) or not np.isfinite(value):
            raise LaseError(f"{where}: {column} is {'missing' if value is None else value}, not a finite number")
    bits = {pin: row[f"in_{pin}"] for pin in inputs}
    if any(bit not in (0, 1) for bit in bits.values()):
        raise LaseError(f"{where}: input bits {bits} are not all 0 or 1")
    stored = row.get("stored")
    if stored is not None and not isinstance(stored, str) and np.isnan(stored):
        stored = None
    if latch is None and stored is not None:
        raise LaseError(f"{where}: a stored value {stored} in a cell without storage")
    if latch is not None and stored not in (0, 1):
        raise LaseError(f"{where}: stored value is {stored}, not 0 or 1")
    output = None if latch is None else latch.output
    expected = states.stored_when(
        {pin: int(bit) for pin, bit in bits.items()}, output, None if stored is None else int(stored)
    )
    if row["when"] != expected:
        raise LaseError(f"{where}: the when string does not match the input bits, which give {expected}")
    # The total is the sum of these parts in this order and the store keeps every digit, so any real difference is an edit.
    total = sum(row[part] for part in POWER_PARTS)
    if abs(total - row["power_total"]) > 1e-9 * abs(total):
        raise LaseError(f"{where}: power_total {row['power_total']:.6g} W is not the sum of its parts, {total:.6g} W")
    shift = gmin_shift(row["power_total"], row["power_total_gmin_check"])
    figures = {"gmin_shift": shift, "below_floor": below_floor(shift)}
    for output in outputs:
        try:
            figures[f"level_{output}"] = states.output_level(row[f"v_{output}"], row["vdd"], row[f"held_{output}"])
        except LaseError as error:
            raise LaseError(f"{where}: output {output} {error}") from None
    if latch is not None and figures[f"level_{latch.output}"] != str(int(stored)):
        raise LaseError(
            f"{where}: {latch.output} is at {row[f'v_{latch.output}']:.4g} V, level {figures[f'level_{latch.output}']}, "
            f"where the stored value is {int(stored)}"
        )
    return figures


def gmin_shift(total: float, total_check: float) -> float:
    """Relative move of a state's total between the working gmin and the check gmin."""
    if not (np.isfinite(total) and np.isfinite(total_check)):
        raise LaseError(f"non-finite leakage total {total} or check {total_check}")
    if total_check == 0.0:
        return 0.0 if total == 0.0 else np.inf
    return abs(total - total_check) / abs(total_check)


def below_floor(shift: float) -> bool:
    return bool(shift > FLOOR_SHIFT)


def _terminals(plot, condition: str, cell, roles: dict, voltages: dict, state, vdd: float) -> dict:
    terminals = {}
    parts = {"channel": 0.0, "nwell": 0.0, "pwell": 0.0, "gate": 0.0, "output": 0.0}
    for pin, voltage in voltages.items():
        current = -float(plot[f"i(v{pin})"][0])
        terminals[f"i_{pin}"] = current
        parts[PARTS[roles[pin]]] += voltage * current
    for pin in cell.pins("input"):
        current = -float(plot[f"i(v{pin})"][0])
        terminals[f"i_{pin}"] = current
        parts["gate"] += vdd * state.values[pin] * current
    for pin in cell.pins("output"):
        terminals[f"v_{pin}"] = float(plot[f"v({pin})"][0])
        if condition in (f"hold0_{pin}", f"hold1_{pin}"):
            current = -float(plot[f"i(vhold_{pin})"][0])
            terminals[f"i_{pin}"] = current
            parts["output"] += (vdd if condition.startswith("hold1") else 0.0) * current
    for name, value in parts.items():
        terminals[f"power_{name}"] = value
    terminals["power_total"] = sum(parts.values())
    return terminals


def device_models(netlists: list) -> dict:
    """Model names of the devices in extracted netlists, each with the width and length of its first use."""
    models = {}
    for netlist in netlists:
        for line in Path(netlist).read_text().splitlines():
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            model = element_model(line)
            if model is None:
                continue
            size = dict(re.findall(r"\b([wl])=([\d.eE+-]+)", line))
            if model not in models and "w" in size and "l" in size:
                models[model] = (float(size["w"]), float(size["l"]))
    return models


def gate_current_deck(kit: Kit, process: str, models: dict, vdd: float, temperature: float) -> Deck:
    devices, lets, vectors = [], [], []
    for index, (model, (width, length)) in enumerate(sorted(models.items())):
        pmos = kit.polarity(model) == "p"
        for bias, gate in (("on", 0.0 if pmos else vdd), ("off", vdd if pmos else 0.0)):
            name = f"{bias}{index}"
            source = vdd if pmos else 0.0
            drain = 0.0 if pmos else vdd
            devices += [
                f"vd_{name} d_{name} 0 {drain:g}",
                f"vg_{name} g_{name} 0 {gate:g}",
                f"vs_{name} s_{name} 0 {source:g}",
                f"vb_{name} b_{name} 0 {source:g}",
                f"x{name} d_{name} g_{name} s_{name} b_{name} {model} w={width:g} l={length:g}",
            ]
            for terminal in GATE_TERMINALS:
                vector = f"{terminal}_{name}"
                lets.append(f"let {vector} = @m.x{name}.m{model}[{terminal}]")
                vectors.append(vector)
            vectors.append(f"i(vg_{name})")
    text = template("gate_current.sp").format(
        models=model_lines(kit, process, dict.fromkeys(models, "the gate current deck")),
        gmin=f"{GMIN:g}",
        abstol=f"{ABSTOL:g}",
        temperature=f"{temperature:g}",
        devices="\n".join(devices),
        lets="\n".join(lets),
        vectors=" ".join(vectors),
    )
    return Deck(name="gate current", text=text, raw="gate.raw", plots=1, vectors=tuple(vectors))


def gate_current_report(models: dict, result) -> tuple:
    plot = result.plots[0]
    rows = []
    for index, model in enumerate(sorted(models)):
        for bias in ("on", "off"):
            name = f"{bias}{index}"
            rows.append(
                {
                    "model": model,
                    "bias": bias,
                    **{terminal: float(plot[f"{terminal}_{name}"][0]) for terminal in GATE_TERMINALS},
                    "gate_source": -float(plot[f"i(vg_{name})"][0]),
                }
            )
    frame = pd.DataFrame(rows)
    largest = float(frame[[*GATE_TERMINALS, "gate_source"]].abs().to_numpy().max())
    return frame, largest


def load_cells(kit: Kit, names: list, build: Path) -> list:
    cdl = read_cdl(kit.path(kit.cdl))
    cells = []
    for name in names:
        full = kit.full_name(name)
        if full not in cdl:
            raise LaseError(f"unknown cell {name!r} in kit {kit.name}")
        netlist = build / "extracted" / f"{full}.spice"
        if not netlist.exists():
            raise LaseError(f"no extracted netlist {netlist}; run lase extract {kit.short_name(full)} first")
        cell = cdl[full]
        if not set(kit.power_pins) <= set(cell.ports):
            raise LaseError(f"{full} lacks supply pins {sorted(set(kit.power_pins) - set(cell.ports))}")
        # the CDL marks supply pins as inputs, so they are marked as supplies here
        directions = {pin: "supply" if pin in kit.power_pins else d for pin, d in cell.directions.items()}
        cells.append((replace(cell, directions=directions), netlist))
    return cells


def find_latches(kit: Kit, cells: list, tables: Path = states.CELL_TABLES) -> dict:
    """The latches among the cells, from the kit's cell table, each checked against its netlist.

    A cell without an entry must not store a value, which the shipped nominal Liberty tells by a
    latch, ff or statetable group. Without its entry such a cell would be swept as combinational,
    and the run would fail only after its decks, on an output that rests between the rails.
    """
    table = states.cell_table(kit.name, tables)
    latches = {}
    for cell, netlist in cells:
        short = kit.short_name(cell.name)
        entry = table.get(short)
        if entry is None:
            shipped = kit.liberty_path(kit.nominal_liberty)
            groups = kitcheck.storage_groups(shipped, cell.name)
            if groups:
                raise LaseError(
                    f"{cell.name} stores a value, as the {groups[0]} group of the shipped {shipped} shows, "
                    f"and {table.lacks(short)} to name its storage nodes"
                )
            continue
        try:
            text = Path(netlist).read_text()
        except OSError as error:
            raise LaseError(f"cannot read netlist {netlist}: {error.strerror}") from None
        latches[cell.name] = states.latch_entry(cell, entry, text)
    return latches


def select(frame: pd.DataFrame | None, path: Path, kit: Kit, cells: list, corners: list) -> pd.DataFrame:
    """The rows of the cells at the corners, each point once. The index of the frame is the line of each row."""
    if frame is None:
        raise LaseError(f"results store {path} does not exist; run lase leak without --from-store first")
    frame = frame[(frame["kit"] == kit.name) & frame["cell"].isin(cells) & frame["corner"].isin(corners)]
    for cell in cells:
        for corner in corners:
            if frame[(frame["cell"] == cell) & (frame["corner"] == corner)].empty:
                raise LaseError(f"results store {path} holds no point of {cell} at {corner}")
    doubled = frame[frame.duplicated(list(POINT), keep=False)]
    if not doubled.empty:
        points = list(doubled[list(POINT)].itertuples(index=False, name=None))
        lines = " and ".join(str(line) for line, point in zip(doubled.index, points) if point == points[0])
        _, cell, corner, state, condition = points[0]
        raise LaseError(
            f"results store {path} lines {lines} hold the same point, {cell} at {corner} state {state} condition {condition}"
        )
    return frame


def every_point(frame: pd.DataFrame, cells: list, path: Path, latches: dict) -> None:
    """Fail on a state and condition that a cell lacks at a corner of the frame, or holds though it is not one of the cell's."""
    for cell, _ in cells:
        inputs, outputs = cell.pins("input"), cell.pins("output")
        latch = latches.get(cell.name)
        if latch is None:
            cell_states = states.combinational_states(inputs)
        else:
            cell_states = latch.states(inputs, 0) + latch.states(inputs, 1)
        expected = {(state.label, condition): state.when for state in cell_states for condition in conditions(outputs)}
        rows = frame[frame["cell"] == cell.name]
        for corner, at_corner in rows.groupby("corner", sort=False):
            found = dict(zip(zip(at_corner["state"], at_corner["condition"]), at_corner.index))
            missing = [point for point in expected if point not in found]
            if missing:
                state, condition = missing[0]
                more = f", and {len(missing) - 1} more of its rows" if len(missing) > 1 else ""
                raise LaseError(
                    f"results store {path} has no row of {cell.name} at {corner} state {state} "
                    f"({expected[missing[0]]}) condition {condition}{more}; run lase leak without --from-store "
                    "to measure it again"
                )
            for (state, condition), line in found.items():
                if (state, condition) not in expected:
                    raise LaseError(
                        f"results store {path} line {line}: {cell.name} at {corner} has no state {state} "
                        f"with condition {condition}"
                    )


def checked(frame: pd.DataFrame, cells: list, path: Path, latches: dict) -> pd.DataFrame:
    """The rows with every derived figure of the open rows computed again from the measured ones.

    The index of a row read from the store file is its line there, and fresh rows have 0. Every state
    and condition of each cell must be there, so that no state goes missing from Liberty.
    """
    every_point(frame, cells, path, latches)
    lines = [int(line) for line in frame.index]
    frame = frame.reset_index(drop=True)
    figures = {}
    for cell, _ in cells:
        inputs, outputs = cell.pins("input"), cell.pins("output")
        for index, row in frame[(frame["cell"] == cell.name) & (frame["condition"] == "open")].iterrows():
            figures[index] = derived(row, inputs, outputs, place(row, path, lines[index]), latches.get(cell.name))
    for column in dict.fromkeys(column for values in figures.values() for column in values):
        merged = frame[column].astype(object) if column in frame else pd.Series(None, index=frame.index, dtype=object)
        for index, values in figures.items():
            if column in values:
                merged.at[index] = values[column]
        frame[column] = merged
    return frame


def truth_tables(frame: pd.DataFrame, inputs: list, outputs: list) -> dict:
    open_rows = frame[frame["condition"] == "open"]
    tables = {}
    for output in outputs:
        table = {}
        for _, row in open_rows.iterrows():
            bits = tuple(int(row[f"in_{pin}"]) for pin in inputs)
            table[bits] = str(row[f"level_{output}"])
        tables[output] = table
    return tables


def run(args) -> int:
    kit = get_kit(args.kit)
    build = Path(args.build)
    temperatures = parse_temperatures(args.temp)
    supply = None if args.vdd is None else parse_supply(args.vdd)
    header = liberty.read_header(kit)
    nominal_temperature = float(header.get_attribute("nom_temperature"))
    nominal_voltage = float(header.get_attribute("nom_voltage"))
    vdd = nominal_voltage if supply is None else supply
    if nominal_temperature not in temperatures:
        raise LaseError(
            f"functions are derived at the nominal temperature {nominal_temperature:g} C; include it in --temp"
        )
    names = list(dict.fromkeys(kit.full_name(name) for name in args.cells or SAMPLE_CELLS))
    cells = load_cells(kit, names, build)
    latches = find_latches(kit, cells)
    voltages = supply_voltages(kit, header, vdd)
    corners = [corner_name(args.corner, t, vdd) for t in temperatures]
    nominal_corner = corner_name(args.corner, nominal_temperature, vdd)
    # Import lase.scale here, because it imports this module at its top.
    from lase.scale import refuse_derived_corners, refuse_derived_store

    refuse_derived_store(build / "results", kit, corners)
    fresh = None
    if not args.from_store:
        fresh = simulate(kit, args.corner, cells, latches, voltages, vdd, temperatures, nominal_temperature, build)

    # Every store file is read, checked and staged under one lock, and nothing reaches a file until
    # every check has passed, so a run that fails leaves the store and the libraries as they were.
    with Store(build / "results") as store:
        refuse_derived_corners(store.read("scale.csv"), store.path("scale.csv"), kit, corners)
        if fresh is not None:
            rows, gate_frame, capacitance_rows = fresh
            store.stage("leakage.csv", pd.DataFrame(rows, index=[0] * len(rows)))
            store.stage("gate_current.csv", gate_frame)
            store.stage("capacitance.csv", pd.DataFrame(capacitance_rows, index=[0] * len(capacitance_rows)))
        path = store.path("leakage.csv")
        frame = select(store.read("leakage.csv"), path, kit, names, corners)
        frame = checked(frame, cells, path, latches)
        report_floor(frame)
        functions = cell_functions(frame, cells, latches, corners, temperatures, nominal_corner, vdd)
        store.stage("functions.csv", function_frame(kit, functions))
        comparisons = []
        if nominal_corner in kit.liberty:
            comparisons = compare_with_kit(kit, header, frame, cells, nominal_corner)
            summary, excluded = kit_verdicts(kit, comparisons, nominal_corner)
            store.stage("kitcheck.csv", summary)
        else:
            excluded = earlier_verdicts(store.read("kitcheck.csv"), store.path("kitcheck.csv"), kit, names)
        capacitances = pin_capacitances(
            store.read("capacitance.csv"), store.path("capacitance.csv"), kit, cells, functions, corners
        )
        libraries = prepare_libraries(
            kit, args.corner, frame, cells, latches, functions, capacitances, excluded, temperatures, vdd
        )
        outputs = Outputs()
        if comparisons:
            stored = store.read("leakage.csv")
            every = report_comparisons(kit, header, stored, path, comparisons, nominal_corner, build)
            add_kit_report(kit, every, nominal_corner, Path(args.reports), path, outputs)
        messages = add_libraries(kit, libraries, build, f"written by lase leak from {path}", outputs)

        # Once the first file is written the rest follow, and an interrupt takes effect after the last.
        outputs.commit(store)
    for stream, line in messages:
        print(line, file=stream)
    return 0


def simulate(kit, process, cells, latches, voltages, vdd, temperatures, nominal_temperature, build) -> tuple:
    """Rows of every state of the cells, the gate current report and the capacitance rows of every measured pin.

    The inputs' capacitance decks run beside the leakage decks. A three-state output is measured in the
    states where it floats, which the fresh leakage rows give, so its decks run after them.
    """
    for _, netlist in cells:
        lvs.require_match(build, netlist)
    jobs = []
    inputs = []
    for cell, netlist in cells:
        latch = latches.get(cell.name)
        pins = capacitance.measured_pins(cell)
        inputs += capacitance.capacitance_decks(kit, process, cell, netlist, voltages, vdd, temperatures, pins, latch)
        if latch is None:
            jobs.append(leakage_deck(kit, process, cell, netlist, voltages, vdd, temperatures))
            continue
        for stored in (0, 1):
            jobs.append(leakage_deck(kit, process, cell, netlist, voltages, vdd, temperatures, latch, stored))
    models = device_models([netlist for _, netlist in cells])
    gate = gate_current_deck(kit, process, models, vdd, nominal_temperature)
    decks = [job.deck for job in jobs] + [gate] + [job.deck for job in inputs]
    results = run_decks(decks, build / "cache", label="leakage and capacitance decks")
    gate_frame, largest = gate_current_report(models, results[len(jobs)])
    verdict = "none" if largest == 0.0 else f"largest {largest:.3g} A"
    print(f"gate current of the loaded models ({', '.join(sorted(models))}): {verdict}")
    rows = []
    for job, result in zip(jobs, results):
        rows += measure(kit, process, job, result, voltages, vdd)

    # three-state outputs
    corners = [corner_name(process, temperature, vdd) for temperature in temperatures]
    nominal_corner = corner_name(process, nominal_temperature, vdd)
    functions = cell_functions(pd.DataFrame(rows), cells, latches, corners, temperatures, nominal_corner, vdd)
    outputs = []
    for cell, netlist in cells:
        floating = {pin: function.three_state for pin, function in functions[cell.name].items() if function.three_state}
        if floating:
            pins = {pin: sides for pin, sides in capacitance.measured_pins(cell, floating).items() if pin in floating}
            outputs += capacitance.capacitance_decks(kit, process, cell, netlist, voltages, vdd, temperatures, pins)
    output_results = []
    if outputs:
        output_results = run_decks([job.deck for job in outputs], build / "cache", label="three-state output decks")
    capacitance_rows = []
    for job, result in zip(inputs + outputs, results[len(jobs) + 1 :] + output_results):
        capacitance_rows += capacitance.measure(job, result)
    every = results + output_results
    print(f"{len(every)} decks, {sum(result.cached for result in every)} from the cache")
    return rows, gate_frame, capacitance_rows


def pin_capacitances(frame, path: Path, kit: Kit, cells: list, functions: dict, corners: list) -> dict:
    """Rise and fall capacitance of every input and three-state output of the cells at each corner, in farads."""
    missing = f"run lase leak without --from-store first, so that {path} holds them"
    if frame is None:
        raise LaseError(f"results store {path} does not exist; {missing}")
    names = [cell.name for cell, _ in cells]
    frame = frame[(frame["kit"] == kit.name) & frame["cell"].isin(names) & frame["corner"].isin(corners)]
    pins = {}
    for cell, _ in cells:
        floating = {pin: function.three_state for pin, function in functions[cell.name].items() if function.three_state}
        sides = capacitance.measured_pins(cell, floating)
        for corner in corners:
            at_corner = frame[(frame["cell"] == cell.name) & (frame["corner"] == corner)]
            for pin in cell.pins("input") + list(floating):
                rows = at_corner[at_corner["pin"] == pin]
                if rows.empty:
                    raise LaseError(f"no capacitance of {cell.name} pin {pin} at {corner}; {missing}")
                every_side(rows, path, f"{cell.name} pin {pin} at {corner}", sides[pin])
                pins[(cell.name, corner, pin)] = rows
            other = at_corner[~at_corner["pin"].isin(list(sides))]
            if not other.empty:
                raise LaseError(
                    f"results store {path} line {other.index[0]}: {cell.name} pin {other['pin'].iloc[0]} at {corner} "
                    "is neither an input nor a three-state output, whose capacitance lase measures"
                )
    try:
        figures = capacitance.pin_figures(pd.concat(pins.values())) if pins else {}
    except LaseError as error:
        raise LaseError(f"results store {path}: {error}") from None
    return {key: figures[key][:2] for key in pins}


def every_side(rows: pd.DataFrame, path: Path, where: str, sides: list) -> None:
    """Fail on a point (side state, stored value and edge) that a pin's capacitance rows lack, hold twice or should not hold.

    The mean over side states would quietly take one fewer. A latch's pins are measured at both
    stored values, so rows that give a stored value must give both for every side state.
    """
    stored = [None if value is None or value != value else value for value in rows["stored"]]
    values = [None] if all(value is None for value in stored) else [0, 1]
    expected = [
        (capacitance.side_name(side), value, edge) for side in sides for value in values for edge in capacitance.EDGES
    ]
    points = list(zip(rows["side"], stored, rows["edge"]))

    def named(point) -> str:
        side, value, edge = point
        return f"{where} side {side}" + ("" if value is None else f" stored {value:g}") + f" {edge}"

    for point in points:
        if points.count(point) > 1:
            lines = " and ".join(str(line) for line, other in zip(rows.index, points) if other == point)
            raise LaseError(f"results store {path} lines {lines} hold the same point, {named(point)}")
        if point not in expected:
            line = rows.index[points.index(point)]
            raise LaseError(f"results store {path} line {line}: {named(point)} is not a point that lase measures")
    for point in expected:
        if point not in points:
            raise LaseError(
                f"results store {path} has no row of {named(point)}; run lase leak without --from-store to measure it again"
            )


def report_floor(frame: pd.DataFrame) -> None:
    opened = frame[frame["condition"] == "open"]
    low = opened[opened["below_floor"].astype(bool)]
    for (cell, corner), rows in low.groupby(["cell", "corner"]):
        print(
            f"{cell} at {corner}: {len(rows)} of {len(opened[(opened['cell'] == cell) & (opened['corner'] == corner)])} "
            f"states below the numerical floor, moving by up to {rows['gmin_shift'].max():.1%} between gmin "
            f"{GMIN:g} and {GMIN_CHECK:g} S",
            file=sys.stderr,
        )


def cell_functions(frame, cells, latches, corners, temperatures, nominal_corner, vdd) -> dict:
    """Functions from the nominal truth table of each cell, checked against every other corner.

    A latch's output takes the stored value from the cell table, and each of its rows has already been
    checked to find the output there.
    """
    functions = {}
    for cell, _ in cells:
        inputs, outputs = cell.pins("input"), cell.pins("output")
        latch = latches.get(cell.name)
        if latch is not None:
            if outputs != [latch.output]:
                raise LaseError(f"{cell.name}: outputs {outputs} besides the latch output {latch.output} are not built")
            functions[cell.name] = {latch.output: states.PinFunction(latch.output, LATCH_VARIABLES[0], None)}
            continue
        rows = frame[frame["cell"] == cell.name]
        nominal = truth_tables(rows[rows["corner"] == nominal_corner], inputs, outputs)
        try:
            functions[cell.name] = states.derive_functions(inputs, nominal)
        except LaseError as error:
            raise LaseError(f"{cell.name} at {nominal_corner}: {error}") from None
        for corner, temperature in zip(corners, temperatures):
            other = truth_tables(rows[rows["corner"] == corner], inputs, outputs)
            for output in outputs:
                try:
                    states.check_levels(output, temperature, nominal[output], other[output])
                except LaseError as error:
                    raise LaseError(f"{cell.name} at {vdd:g} V: {error}") from None
    return functions


def function_frame(kit: Kit, functions: dict) -> pd.DataFrame:
    rows = [
        {"kit": kit.name, "cell": cell, "pin": f.pin, "function": f.function, "three_state": f.three_state or ""}
        for cell, pins in functions.items()
        for f in pins.values()
    ]
    return pd.DataFrame(rows)


def report_comparisons(kit, header, stored, path: Path, comparisons: list, nominal_corner: str, build: Path) -> list:
    """The kit comparison of every cell that the store holds at the nominal corner, by cell name.

    The run's own cells come from comparisons. Every other cell is compared from its stored rows, after
    the checks that a row read back from the store passes before it reaches Liberty.
    """
    done = {comparison.cell: comparison for comparison in comparisons}
    at_corner = stored[(stored["kit"] == kit.name) & (stored["corner"] == nominal_corner)]
    others = sorted(set(at_corner["cell"]) - set(done))
    if others:
        try:
            cells = load_cells(kit, others, build)
            latches = find_latches(kit, cells)
        except LaseError as error:
            raise LaseError(f"the kit report of {nominal_corner} lists every cell of {path}: {error}") from None
        frame = checked(select(stored, path, kit, others, [nominal_corner]), cells, path, latches)
        for comparison in compare_with_kit(kit, header, frame, cells, nominal_corner):
            done[comparison.cell] = comparison
    return [done[name] for name in sorted(done)]


def compare_with_kit(kit, header, frame, cells, nominal_corner) -> list:
    """Compare each cell with the shipped tables at the nominal corner."""
    lib_path = kit.liberty_path(nominal_corner)
    scale = liberty.leakage_scale(header)
    comparisons = []
    for cell, _ in cells:
        rows = frame[(frame["cell"] == cell.name) & (frame["corner"] == nominal_corner) & (frame["condition"] == "open")]
        cell_states = []
        for _, row in rows.iterrows():
            values = {pin: int(row[f"in_{pin}"]) for pin in cell.pins("input")}
            for output in cell.pins("output"):
                level = str(row[f"level_{output}"])
                if level != states.FLOAT:
                    values[output] = int(level)
            part = kitcheck.dominating_part(cell.name, row["when"], {name: row[name] for name in POWER_PARTS})
            cell_states.append(kitcheck.State(label=row["when"], values=values, power=row["power_total"] / scale, part=part))
        shipped = kitcheck.shipped_leakage(lib_path, cell.name)
        comparisons.append(kitcheck.compare_cell(cell.name, cell_states, shipped))
    return comparisons


def kit_verdicts(kit: Kit, comparisons: list, nominal_corner: str) -> tuple:
    """The rows of kitcheck.csv and the cells left out, with their medians."""
    summary = []
    excluded = {}
    for comparison in comparisons:
        passed = comparison.median_error <= KIT_BOUND
        summary.append(
            {"kit": kit.name, "cell": comparison.cell, "corner": nominal_corner, "median_error": comparison.median_error, "passed": passed}
        )
        if not passed:
            excluded[comparison.cell] = comparison.median_error
        print(
            f"kit comparison {comparison.cell}: median {comparison.median_error:.1%} "
            + ("within" if passed else "over")
            + f" {KIT_BOUND:.0%}"
        )
    return pd.DataFrame(summary), excluded


def add_kit_report(kit: Kit, comparisons: list, nominal_corner: str, reports: Path, store: Path, outputs: Outputs) -> None:
    lib_path = kit.liberty_path(nominal_corner)
    short = nominal_corner.rsplit("_", 1)[0]
    note = (
        f"Written by lase leak from {store} at {nominal_corner}, "
        f"extracted netlists, against the shipped {lib_path.name}."
    )
    markdown, histogram = reports / f"kit_{short}.md", reports / f"kit_{short}.png"
    text, image = kitcheck.render_report(comparisons, KIT_BOUND, markdown, histogram, note)
    outputs.add(markdown, text)
    outputs.add(histogram, image)


def earlier_verdicts(frame: pd.DataFrame | None, path: Path, kit: Kit, cells: list) -> dict:
    """Cells left out by the kit comparison of an earlier run at the nominal corner, with their medians."""
    missing = f"run lase leak at the kit's nominal voltage first, so that every cell has a kit comparison in {path}"
    if frame is None:
        raise LaseError(f"no kit comparison of the nominal corner; {missing}")
    frame = frame[frame["kit"] == kit.name]
    excluded = {}
    for cell in cells:
        rows = frame[frame["cell"] == cell]
        if rows.empty:
            raise LaseError(f"{cell} has no kit comparison; {missing}")
        median = rows["median_error"].iloc[-1]
        if not np.isfinite(median):
            raise LaseError(f"{cell} has no median in {path}; {missing}")
        if median > KIT_BOUND:
            excluded[cell] = float(median)
        print(f"kit comparison {cell}: median {median:.1%} from {path}")
    return excluded


def prepare_libraries(kit, process, frame, cells, latches, functions, capacitances, excluded, temperatures, vdd) -> list:
    """Every fragment of the run as (corner, header, cell data or None for a cell left out), checked before any is written."""
    areas = read_lef_areas(kit.path(kit.lef))
    prepared = []
    for temperature in temperatures:
        corner = corner_name(process, temperature, vdd)
        corner_header = liberty.corner_header(kit, process, temperature, vdd)
        for cell, _ in cells:
            if cell.name in excluded:
                prepared.append((corner, corner_header, cell.name, None))
                continue
            rows = frame[(frame["cell"] == cell.name) & (frame["corner"] == corner) & (frame["condition"] == "open")]
            low = rows[rows["below_floor"].astype(bool)]
            if not low.empty:
                worst = low["gmin_shift"].max()
                raise LaseError(
                    f"{cell.name} at {corner}: {len(low)} states move by up to {worst:.1%} between gmin "
                    f"{GMIN:g} and {GMIN_CHECK:g} S and would enter Liberty"
                )
            pins = []
            for pin in cell.ports:
                direction = cell.directions.get(pin)
                if pin in kit.power_pins:
                    continue
                function = functions[cell.name].get(pin)
                pins.append(
                    liberty.PinData(
                        pin,
                        direction,
                        function=function.function if function else None,
                        three_state=function.three_state if function else None,
                        capacitance=capacitances.get((cell.name, corner, pin)),
                    )
                )
            data = liberty.CellData(
                name=cell.name,
                area=areas[cell.name],
                pins=pins,
                pg_pins=liberty.pg_pins(kit),
                leakage=[(row["when"], row["power_total"]) for _, row in rows.iterrows()],
                latch=latch_group(latches.get(cell.name)),
            )
            liberty.cell_group(corner_header, data)
            prepared.append((corner, corner_header, cell.name, data))
    return prepared


def latch_group(latch: states.Latch | None):
    if latch is None:
        return None
    return liberty.LatchData(LATCH_VARIABLES, data_in=latch.data_in, enable=latch.enable)


def add_libraries(kit, prepared: list, build: Path, note: str, outputs: Outputs) -> list:
    """Put the run's fragments and each corner's library into outputs, and give the lines to print once written.

    A library joins what its fragments folder will hold after the run: the fragments there now, less
    those of the cells left out, with the run's own in place of their earlier versions.
    """
    messages = []
    for corner in dict.fromkeys(entry[0] for entry in prepared):
        folder = build / "fragments" / corner
        # the fragments that stay are read from the folder, and those of the run are taken as built
        fragments = {path: None for path in folder.glob("*.lib")}
        for _, corner_header, name, data in (entry for entry in prepared if entry[0] == corner):
            path = folder / f"{name}.lib"
            if data is None:
                if path in fragments:
                    del fragments[path]
                    outputs.remove(path)
                continue
            fragments[path], text = liberty.fragment(corner_header, data, path, note)
            outputs.add(path, text)
        out = build / "lib" / corner / f"{kit.name}__{corner}.lib"
        if not fragments:
            if out.exists():
                outputs.remove(out)
            messages.append((sys.stderr, f"no library at {corner}: every cell was left out"))
            continue
        joined = []
        for path in sorted(fragments):
            joined.append((path, liberty.read_fragment(path) if fragments[path] is None else fragments[path]))
        library = liberty.merged_library(joined)
        outputs.add(out, liberty.checked_text(library, out, liberty.merge_note(sorted(fragments))))
        messages.append((sys.stdout, f"{out}: {len(library.get_groups('cell'))} cells"))
    return messages

