import re
import sys
from dataclasses import dataclass, replace
from importlib import resources
from pathlib import Path

import numpy as np
import pandas as pd

from lase import kitcheck, liberty, states
from lase.errors import LaseError
from lase.kits import Kit, corner_name, get_kit
from lase.spice import Deck, run_decks
from lase.views import read_cdl, read_lef_areas

GMIN = 1e-18
GMIN_CHECK = 1e-21
ABSTOL = 1e-18
FLOOR_SHIFT = 0.01
KIT_BOUND = 0.30
OPEN_RESISTANCE = 1e30
HOLD_RESISTANCE = 1.0
SAMPLE_CELLS = ["nor4_1", "a2111oi_2", "mux2i_1", "clkinv_8", "ebufn_2"]
TEXT_COLUMNS = ("state", "when", "condition", "function", "three_state")
GATE_TERMINALS = ("igs", "igd", "igb", "igcs", "igcd")
PARTS = {"primary_power": "channel", "primary_ground": "channel", "nwell": "nwell", "pwell": "pwell"}


@dataclass
class CellJob:
    cell: object
    netlist: Path
    states: list
    deck: Deck


def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to characterise (default: the sample cells)")
    parser.add_argument("--corner", default="tt", help="process corner of the models (default: %(default)s)")
    parser.add_argument("--temp", default="25,110", help="temperatures in C, comma separated (default: %(default)s)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: the kit's nominal voltage)")
    parser.add_argument("--reports", default="reports", help="folder of the kit comparison report (default: %(default)s)")
    parser.add_argument(
        "--from-store",
        action="store_true",
        help="write Liberty from build/results without simulating; every point must be in the store",
    )


def parse_temperatures(text: str) -> list:
    try:
        values = [float(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise LaseError(f"--temp takes numbers separated by commas, not {text!r}") from None
    if not values or len(set(values)) != len(values):
        raise LaseError(f"--temp needs distinct temperatures, got {text!r}")
    return values


def template(name: str) -> str:
    return resources.files("lase").joinpath("decks", name).read_text()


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


def leakage_deck(kit: Kit, process: str, cell, netlist: Path, voltages: dict, vdd: float, temperatures: list) -> CellJob:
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
    lines.append(f"x1 {' '.join(cell.ports)} {cell.name}")
    sweep = []
    manifest = []
    cell_states = states.combinational_states(inputs)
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
        models=kit.path(kit.models),
        section=kit.model_section(process),
        netlist="cell.spice",
        gmin=f"{GMIN:g}",
        abstol=f"{ABSTOL:g}",
        instances="\n".join(lines),
        sweep="\n".join(sweep),
    )
    vectors = [f"i(v{pin})" for pin in list(voltages) + inputs]
    vectors += [f"v({pin})" for pin in outputs] + [f"i(vhold_{pin})" for pin in outputs]
    deck = Deck(
        name=f"leakage {cell.name} {vdd:g} V",
        text=text,
        copies={"cell.spice": netlist},
        raw="leakage.raw",
        plots=len(manifest),
        vectors=tuple(vectors),
        manifest=manifest,
    )
    return CellJob(cell, netlist, cell_states, deck)


def measure(kit: Kit, process: str, job, result, voltages: dict, vdd: float) -> list:
    cell = job.cell
    outputs = cell.pins("output")
    plots = {}
    for entry, plot in zip(job.deck.manifest, result.plots):
        plots[(entry["temperature"], entry["gmin"], entry["state"], entry["condition"])] = plot
    roles = {supply.pin: supply.role for supply in kit.supplies}
    rows = []
    for temperature in sorted({entry["temperature"] for entry in job.deck.manifest}):
        corner = corner_name(process, temperature, vdd)
        for state in job.states:
            measured = {}
            for condition in conditions(outputs):
                measured[condition] = _terminals(
                    plots[(temperature, GMIN, state.label, condition)], condition, cell, roles, voltages, state, vdd
                )
            check = _terminals(plots[(temperature, GMIN_CHECK, state.label, "open")], "open", cell, roles, voltages, state, vdd)
            shift = gmin_shift(measured["open"]["power_total"], check["power_total"])
            for condition, terminals in measured.items():
                row = {
                    "kit": kit.name,
                    "cell": cell.name,
                    "corner": corner,
                    "process": process,
                    "temperature": temperature,
                    "vdd": vdd,
                    "state": state.label,
                    "when": state.when,
                    "condition": condition,
                    **{f"in_{pin}": bit for pin, bit in state.values.items()},
                    **terminals,
                }
                if condition == "open":
                    row["power_total_gmin_check"] = check["power_total"]
                    row["gmin_shift"] = shift
                    row["below_floor"] = below_floor(shift)
                    for output in outputs:
                        voltage = terminals[f"v_{output}"]
                        held = measured[f"{states.opposite_rail(voltage, vdd)}_{output}"][f"i_{output}"]
                        row[f"level_{output}"] = states.output_level(voltage, vdd, held)
                        row[f"held_{output}"] = held
                row["cache_key"] = result.key
                rows.append(row)
    return rows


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


def read_csv(path: Path) -> pd.DataFrame:
    """Read the store with state labels and output levels as text, so that 0010 and 1 keep their form."""
    try:
        columns = pd.read_csv(path, nrows=0).columns
    except (OSError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise LaseError(f"cannot read results store {path}: {error}") from None
    text = {c: str for c in columns if c in TEXT_COLUMNS or c.startswith("level_")}
    return pd.read_csv(path, dtype=text, keep_default_na=False, na_values=[""])


def upsert(path: Path, fresh: pd.DataFrame, keys: list, order: list) -> pd.DataFrame:
    """Write rows into a store file, replacing the rows that share their keys and keeping the rest."""
    if path.exists():
        old = read_csv(path)
        done = set(fresh[keys].itertuples(index=False, name=None))
        keep = [key not in done for key in old[keys].itertuples(index=False, name=None)]
        fresh = pd.concat([old[keep], fresh], ignore_index=True)
    fresh = fresh.sort_values(order, kind="stable")
    path.parent.mkdir(parents=True, exist_ok=True)
    fresh.to_csv(path, index=False)
    return fresh


def write_store(path: Path, rows: list) -> pd.DataFrame:
    return upsert(path, pd.DataFrame(rows), ["kit", "cell", "corner"], ["kit", "cell", "corner", "condition", "state"])


def device_models(netlists: list) -> dict:
    """Model names of the devices in extracted netlists, each with the width and length of its first use."""
    models = {}
    for netlist in netlists:
        for line in Path(netlist).read_text().splitlines():
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            size = dict(re.findall(r"\b([wl])=([\d.eE+-]+)", line))
            if model not in models and "w" in size and "l" in size:
                models[model] = (float(size["w"]), float(size["l"]))
    return models


def gate_current_deck(kit: Kit, process: str, models: dict, vdd: float, temperature: float) -> Deck:
    devices, lets, vectors = [], [], []
    for index, (model, (width, length)) in enumerate(sorted(models.items())):
        pmos = "pfet" in model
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
        models=kit.path(kit.models),
        section=kit.model_section(process),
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
    table = states.cell_table(kit.name)
    cells = []
    for name in names:
        full = kit.full_name(name)
        if full not in cdl:
            raise LaseError(f"unknown cell {name!r} in kit {kit.name}")
        entry = table.get(kit.short_name(full))
        if entry is not None:
            raise LaseError(
                f"{full} is a {entry.get('kind', 'sequential')} cell; leakage states of storage elements are not built yet"
            )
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


def read_store(path: Path, kit: Kit, cells: list, corners: list) -> pd.DataFrame:
    if not path.exists():
        raise LaseError(f"results store {path} does not exist; run lase leak without --from-store first")
    frame = read_csv(path)
    frame = frame[(frame["kit"] == kit.name) & frame["cell"].isin(cells) & frame["corner"].isin(corners)]
    for cell in cells:
        for corner in corners:
            if frame[(frame["cell"] == cell) & (frame["corner"] == corner)].empty:
                raise LaseError(f"results store {path} holds no point of {cell} at {corner}")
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
    header = liberty.read_header(kit)
    nominal_temperature = float(header.get_attribute("nom_temperature"))
    nominal_voltage = float(header.get_attribute("nom_voltage"))
    vdd = nominal_voltage if args.vdd is None else args.vdd
    if vdd <= 0:
        raise LaseError(f"--vdd must be positive, got {vdd}")
    if nominal_temperature not in temperatures:
        raise LaseError(
            f"functions are derived at the nominal temperature {nominal_temperature:g} C; include it in --temp"
        )
    names = args.cells or SAMPLE_CELLS
    cells = load_cells(kit, names, build)
    voltages = supply_voltages(kit, header, vdd)
    corners = [corner_name(args.corner, t, vdd) for t in temperatures]
    store = build / "results" / "leakage.csv"

    if not args.from_store:
        jobs = [leakage_deck(kit, args.corner, cell, netlist, voltages, vdd, temperatures) for cell, netlist in cells]
        models = device_models([netlist for _, netlist in cells])
        gate = gate_current_deck(kit, args.corner, models, vdd, nominal_temperature)
        results = run_decks([job.deck for job in jobs] + [gate], build / "cache", label="leakage decks")
        gate_frame, largest = gate_current_report(models, results[-1])
        (build / "results").mkdir(parents=True, exist_ok=True)
        gate_frame.to_csv(build / "results" / "gate_current.csv", index=False)
        verdict = "none" if largest == 0.0 else f"largest {largest:.3g} A"
        print(f"gate current of the loaded models ({', '.join(sorted(models))}): {verdict}")
        rows = []
        for job, result in zip(jobs, results):
            rows += measure(kit, args.corner, job, result, voltages, vdd)
        write_store(store, rows)
        cached = sum(result.cached for result in results)
        print(f"{len(results)} decks, {cached} from the cache; results in {store}")

    frame = read_store(store, kit, [cell.name for cell, _ in cells], corners)
    report_floor(frame)
    nominal_corner = corner_name(args.corner, nominal_temperature, vdd)
    functions = {}
    for cell, _ in cells:
        inputs, outputs = cell.pins("input"), cell.pins("output")
        rows = frame[frame["cell"] == cell.name]
        nominal = truth_tables(rows[rows["corner"] == nominal_corner], inputs, outputs)
        functions[cell.name] = states.derive_functions(inputs, nominal)
        for corner, temperature in zip(corners, temperatures):
            other = truth_tables(rows[rows["corner"] == corner], inputs, outputs)
            for output in outputs:
                states.check_levels(output, temperature, nominal[output], other[output])
    write_functions(build / "results" / "functions.csv", kit, functions)

    if nominal_corner in kit.liberty:
        excluded = compare_with_kit(kit, args, header, frame, cells, nominal_corner, Path(args.reports), build)
    else:
        excluded = earlier_verdicts(build / "results" / "kitcheck.csv", kit, [cell.name for cell, _ in cells])
    write_libraries(kit, args, header, frame, cells, functions, excluded, temperatures, vdd, build)
    return 0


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


def write_functions(path: Path, kit: Kit, functions: dict) -> None:
    rows = [
        {"kit": kit.name, "cell": cell, "pin": f.pin, "function": f.function, "three_state": f.three_state or ""}
        for cell, pins in functions.items()
        for f in pins.values()
    ]
    upsert(path, pd.DataFrame(rows), ["kit", "cell"], ["kit", "cell", "pin"])


def compare_with_kit(kit, args, header, frame, cells, nominal_corner, reports: Path, build: Path) -> dict:
    """Compare each cell with the shipped tables at the nominal corner; return the cells left out with their medians."""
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
            cell_states.append(kitcheck.State(label=row["when"], values=values, power=row["power_total"] / scale))
        shipped = kitcheck.shipped_leakage(lib_path, cell.name)
        comparisons.append(kitcheck.compare_cell(cell.name, cell_states, shipped))
    short = nominal_corner.rsplit("_", 1)[0]
    note = (
        f"Written by lase leak from {build / 'results' / 'leakage.csv'} at {nominal_corner}, "
        f"extracted netlists, against the shipped {lib_path.name}."
    )
    reports.mkdir(parents=True, exist_ok=True)
    kitcheck.write_report(
        comparisons, KIT_BOUND, reports / f"kit_{short}.md", reports / f"kit_{short}.png", note
    )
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
    upsert(build / "results" / "kitcheck.csv", pd.DataFrame(summary), ["kit", "cell"], ["kit", "cell"])
    return excluded


def earlier_verdicts(path: Path, kit: Kit, cells: list) -> dict:
    """Cells left out by the kit comparison of an earlier run at the nominal corner, with their medians."""
    missing = f"run lase leak at the kit's nominal voltage first, so that every cell has a kit comparison in {path}"
    if not path.exists():
        raise LaseError(f"no kit comparison at this supply; {missing}")
    frame = pd.read_csv(path)
    frame = frame[frame["kit"] == kit.name]
    excluded = {}
    for cell in cells:
        rows = frame[frame["cell"] == cell]
        if rows.empty:
            raise LaseError(f"{cell} has no kit comparison; {missing}")
        median = float(rows["median_error"].iloc[-1])
        if median > KIT_BOUND:
            excluded[cell] = median
        print(f"kit comparison {cell}: median {median:.1%} from {path}")
    return excluded


def write_libraries(kit, args, header, frame, cells, functions, excluded, temperatures, vdd, build) -> None:
    areas = read_lef_areas(kit.path(kit.lef))
    for temperature in temperatures:
        corner = corner_name(args.corner, temperature, vdd)
        corner_header = liberty.corner_header(kit, args.corner, temperature, vdd)
        folder = build / "fragments" / corner
        folder.mkdir(parents=True, exist_ok=True)
        written = []
        for cell, _ in cells:
            fragment = folder / f"{cell.name}.lib"
            if cell.name in excluded:
                fragment.unlink(missing_ok=True)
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
                    )
                )
            data = liberty.CellData(
                name=cell.name,
                area=areas[cell.name],
                pins=pins,
                pg_pins=liberty.pg_pins(kit),
                leakage=[(row["when"], row["power_total"]) for _, row in rows.iterrows()],
            )
            liberty.write_fragment(
                corner_header, data, fragment, f"written by lase leak from {build / 'results' / 'leakage.csv'}"
            )
            written.append(fragment)
        if not written:
            print(f"no library at {corner}: every cell was left out", file=sys.stderr)
            continue
        out = build / "lib" / corner / f"{kit.name}__{corner}.lib"
        liberty.merge(sorted(folder.glob("*.lib")), out)
        print(f"{out}: {len(list(folder.glob('*.lib')))} cells")
