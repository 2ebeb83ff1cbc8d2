import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import pandas as pd

from lase import capacitance, kitcheck, liberty, lvs, states
from lase.decks import instance_line, template
from lase.errors import LaseError, UsageError
from lase.kits import Kit, corner_name, get_kit
from lase.models import element_model, model_lines, netlist_lines
from lase.outputs import Outputs, check_paths
from lase.results import (
    KIT_BOUND, POWER_PARTS, Reader, conditions, derived, place, power_parts, refuse_derived_corners,
    refuse_derived_store, supply_voltages,
)
from lase.spice import Deck, run_decks
from lase.store import Store
from lase.views import read_cdl, read_lef_areas

GMIN = 1e-18
GMIN_CHECK = 1e-21
ABSTOL = 1e-18
OPEN_RESISTANCE = 1e30
HOLD_RESISTANCE = 1.0
SAMPLE_CELLS = ["nor4_1", "a2111oi_2", "mux2i_1", "clkinv_8", "ebufn_2", "dlxtp_1"]
PLAIN_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)")
ABSOLUTE_ZERO = -273.15
GATE_TERMINALS = ("igs", "igd", "igb", "igcs", "igcd")
LATCH_VARIABLES = ("IQ", "IQ_N")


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


def _terminals(plot, condition: str, cell, roles: dict, voltages: dict, state, vdd: float) -> dict:
    terminals = {}
    for pin in list(voltages) + cell.pins("input"):
        terminals[f"i_{pin}"] = -float(plot[f"i(v{pin})"][0])
    for pin in cell.pins("output"):
        terminals[f"v_{pin}"] = float(plot[f"v({pin})"][0])
        if condition in (f"hold0_{pin}", f"hold1_{pin}"):
            terminals[f"i_{pin}"] = -float(plot[f"i(vhold_{pin})"][0])
    terminals.update(power_parts(terminals, state.values, condition, cell.pins("output"), voltages, roles, vdd))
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


def stored_cells(reader: Reader, names: list, build: Path) -> tuple:
    """The named cells, each known to the store, or every cell of the kit that it holds, with their latches."""
    cells = load_cells(reader.kit, reader.cells(names), build)
    return cells, find_latches(reader.kit, cells)


def check_output_folders(build: Path, reports: Path) -> None:
    """Refuse, before any deck, a report, fragment or library folder that cannot take the run's files."""
    check_paths(
        build,
        folders=[("report folder", Path(reports)), ("fragment folder", build / "fragments"), ("library folder", build / "lib")],
    )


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
    check_output_folders(build, args.reports)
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
    kit.check_model_temperatures(temperatures)
    conditions = liberty.conditions_note(kit, temperatures, vdd)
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
        reader = Reader(store, kit)
        path = reader.path("leakage.csv")
        frame = reader.leakage(cells, latches, corners)
        report_floor(frame)
        functions = cell_functions(frame, cells, latches, corners, temperatures, nominal_corner, vdd)
        store.stage("functions.csv", function_frame(kit, functions))
        comparisons = []
        if nominal_corner in kit.liberty:
            comparisons = compare_with_kit(kit, header, frame, cells, nominal_corner)
            summary, excluded = kit_verdicts(kit, comparisons, nominal_corner)
            store.stage("kitcheck.csv", summary)
        else:
            excluded = reader.verdicts(names)
        capacitances = reader.capacitances(cells, functions, corners)
        libraries = prepare_libraries(
            kit, args.corner, frame, cells, latches, functions, capacitances, excluded, temperatures, vdd
        )
        outputs = Outputs()
        if comparisons:
            every = report_comparisons(kit, header, reader, comparisons, nominal_corner, build)
            add_kit_report(kit, every, nominal_corner, Path(args.reports), path, outputs)
        messages = add_libraries(kit, libraries, build, f"written by lase leak from {path}", outputs)

        # Once the first file is written the rest follow, and an interrupt takes effect after the last.
        outputs.commit(store)
    for stream, line in messages:
        print(line, file=stream)
    if conditions:
        print(conditions, file=sys.stderr)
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


def report_comparisons(kit, header, reader: Reader, comparisons: list, nominal_corner: str, build: Path) -> list:
    """The kit comparison of every cell that the store holds at the nominal corner, by cell name.

    The run's own cells come from comparisons. Every other cell is compared from its stored rows, after
    the checks that a row read back from the store passes before it reaches Liberty.
    """
    done = {comparison.cell: comparison for comparison in comparisons}
    path = reader.path("leakage.csv")
    stored = reader.store.read("leakage.csv")
    at_corner = stored[(stored["kit"] == kit.name) & (stored["corner"] == nominal_corner)]
    others = sorted(set(at_corner["cell"]) - set(done))
    if others:
        try:
            cells = load_cells(kit, others, build)
            latches = find_latches(kit, cells)
        except LaseError as error:
            raise LaseError(f"the kit report of {nominal_corner} lists every cell of {path}: {error}") from None
        frame = reader.leakage(cells, latches, [nominal_corner])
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

