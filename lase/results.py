import math
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from scipy import constants

from lase import capacitance, liberty, states
from lase.errors import LaseError
from lase.kits import Kit, corner_name, get_kit
from lase.store import Store

FLOOR_SHIFT = 0.01
KIT_BOUND = 0.30
POWER_PARTS = ("power_channel", "power_nwell", "power_pwell", "power_gate", "power_output")
PARTS = {"primary_power": "channel", "primary_ground": "channel", "nwell": "nwell", "pwell": "pwell"}
POINT = ("kit", "cell", "corner", "state", "condition")
LEAKAGE_COLUMNS = (
    "process", "temperature", "vdd", "state", "when", "stored", "condition", *POWER_PARTS, "power_total",
    "power_total_gmin_check",
)
# Every figure is summed in one order and the store keeps every digit, so a stored figure that its
# terms miss by more than rounding has been edited.
ROUNDING = 1e-9
STEP = 0.005
LEAST_POINTS = 5
LEAST_SPAN = 0.05
DIBL_START = 10
# The fitted off current is the subthreshold line carried to Vgs = 0. It meets the measured current
# within 4% for every model of the sample run that is in subthreshold there, and pfet_01v8, which is
# not, lies 2.3 and 6.1 times above it at 25 C and 110 C. A factor of 10 either way keeps those fits
# and refuses an off current edited by orders of magnitude, such as 1 A.
OFF_CURRENT_SPREAD = 10.0
FIT_COLUMNS = (
    "model", "polarity", "vdd", "temperature", "width", "length", "slope_factor", "swing", "slope_low", "slope_high",
    "slope_points", "slope_factor_50mv", "swing_50mv", "slope_low_50mv", "slope_high_50mv", "dibl_exponent",
    "dibl_low", "dibl_high", "dibl_points", "lambda_d", "lambda_d_shift", "off_current", "off_current_fit",
)


def thermal_voltage(temperature: float) -> float:
    return constants.k * (temperature + constants.zero_Celsius) / constants.e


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


class Supplies:
    """The supply pins of the kits named in a frame, with each pin's role and its voltage at a supply."""

    def __init__(self):
        self._kits = {}

    def at(self, kit_name: str, vdd: float) -> tuple:
        if kit_name not in self._kits:
            kit = get_kit(kit_name)
            self._kits[kit_name] = (kit, liberty.read_header(kit))
        kit, header = self._kits[kit_name]
        return supply_voltages(kit, header, vdd), {supply.pin: supply.role for supply in kit.supplies}


def conditions(outputs: list) -> list:
    names = ["open"]
    for output in outputs:
        names += [f"hold0_{output}", f"hold1_{output}"]
    return names


def power_parts(currents, bits: dict, condition: str, outputs: list, voltages: dict, roles: dict, vdd: float) -> dict:
    """The power parts and total of one state, V times I of each terminal held by a source, in one fixed order.

    A fresh row and a row read back from the store both take their parts from here.
    """
    parts = {"channel": 0.0, "nwell": 0.0, "pwell": 0.0, "gate": 0.0, "output": 0.0}
    for pin, voltage in voltages.items():
        parts[PARTS[roles[pin]]] += voltage * currents[f"i_{pin}"]
    for pin, bit in bits.items():
        parts["gate"] += vdd * bit * currents[f"i_{pin}"]
    for pin in outputs:
        if condition in (f"hold0_{pin}", f"hold1_{pin}"):
            parts["output"] += (vdd if condition.startswith("hold1") else 0.0) * currents[f"i_{pin}"]
    figures = {f"power_{name}": value for name, value in parts.items()}
    figures["power_total"] = sum(parts.values())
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


def place(row, source: Path | None = None, line: int = 0) -> str:
    """Where a row stands, for messages: cell, state, temperature and supply, and its line in the store."""
    where = f"{row['cell']} state {row['when']} at {row['temperature']:g} C and {row['vdd']:g} V"
    if source is not None and line > 0:
        where += f" ({source} line {line})"
    return where


def _finite(row, columns: list, where: str) -> None:
    for column in columns:
        value = row.get(column)
        if value is None or isinstance(value, str) or not np.isfinite(value):
            raise LaseError(f"{where}: {column} is {'missing' if value is None else value}, not a finite number")


def _state(row, inputs: list, where: str, latch: states.Latch | None) -> int | None:
    """The stored value of a row, after its input bits, stored value and when string are checked against each other."""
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
    return stored


def _sum(row, where: str) -> None:
    total = sum(row[part] for part in POWER_PARTS)
    if abs(total - row["power_total"]) > ROUNDING * abs(total):
        raise LaseError(f"{where}: power_total {row['power_total']:.6g} W is not the sum of its parts, {total:.6g} W")


def measured(row, inputs: list, outputs: list, where: str, latch: states.Latch | None, supplies: Supplies) -> None:
    """Fail on a row whose state, sum or parts disagree with its measured figures, open or held.

    Each part is computed again from the terminal currents at the kit's supply voltages, so a part or a
    current given in another unit fails as well as a total that is not the sum of its parts.
    """
    _finite(row, ["vdd"], where)
    voltages, roles = supplies.at(row["kit"], row["vdd"])
    held = [pin for pin in outputs if row["condition"] in (f"hold0_{pin}", f"hold1_{pin}")]
    needed = [*POWER_PARTS, "power_total"] + [f"in_{pin}" for pin in inputs]
    needed += [f"i_{pin}" for pin in [*voltages, *inputs, *held]]
    _finite(row, needed, where)
    _state(row, inputs, where, latch)
    _sum(row, where)
    bits = {pin: row[f"in_{pin}"] for pin in inputs}
    again = power_parts(row, bits, row["condition"], outputs, voltages, roles, row["vdd"])
    for part in POWER_PARTS:
        if abs(again[part] - row[part]) > ROUNDING * max(abs(again[part]), abs(row[part])):
            raise LaseError(
                f"{where}: {part} {row[part]:.10g} W is not the power of its terminal currents, {again[part]:.10g} W"
            )


def derived(row, inputs: list, outputs: list, where: str, latch: states.Latch | None = None) -> dict:
    """The gmin shift, floor flag and output levels of an open row, from its measured figures.

    A fresh row and a row read back from the store pass the same checks here before either reaches Liberty.
    A latch row must also find its output at the stored value.
    """
    needed = ["vdd", "power_total", "power_total_gmin_check", *POWER_PARTS]
    needed += [f"in_{pin}" for pin in inputs] + [c for o in outputs for c in (f"v_{o}", f"held_{o}")]
    _finite(row, needed, where)
    stored = _state(row, inputs, where, latch)
    _sum(row, where)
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
    and condition of each cell must be there, so that no state goes missing from Liberty, and every
    row, held or open, must agree with its terminal currents.
    """
    every_point(frame, cells, path, latches)
    lines = [int(line) for line in frame.index]
    frame = frame.reset_index(drop=True)
    supplies = Supplies()
    figures = {}
    for cell, _ in cells:
        inputs, outputs = cell.pins("input"), cell.pins("output")
        latch = latches.get(cell.name)
        for index, row in frame[frame["cell"] == cell.name].iterrows():
            where = place(row, path, lines[index])
            measured(row, inputs, outputs, where, latch, supplies)
            if row["condition"] == "open":
                figures[index] = derived(row, inputs, outputs, where, latch)
    for column in dict.fromkeys(column for values in figures.values() for column in values):
        merged = frame[column].astype(object) if column in frame else pd.Series(None, index=frame.index, dtype=object)
        for index, values in figures.items():
            if column in values:
                merged.at[index] = values[column]
        frame[column] = merged
    return frame


def corner_of(row) -> str | None:
    """The corner that a row's process, temperature and supply name, or None where they name none."""
    process, temperature, vdd = row.get("process"), row.get("temperature"), row.get("vdd")
    if not isinstance(process, str) or not all(isinstance(v, float) and math.isfinite(v) for v in (temperature, vdd)):
        return None
    try:
        return corner_name(process, temperature, vdd)
    except LaseError:
        return None


def named_corners(frame: pd.DataFrame, path: Path, what) -> None:
    """Fail on a row whose corner is not the one that its own process, temperature and supply name."""
    for line, row in frame.iterrows():
        expected = corner_of(row)
        if row["corner"] != expected:
            figures = f"process {row['process']}, {_text(row['temperature'])} C and {_text(row['vdd'])} V"
            named = f"name {expected}" if expected else "name no corner"
            raise LaseError(
                f"results store {path} line {line}: {what(row)} stands at {row['corner']}, where its {figures} {named}"
            )


def _text(value) -> str:
    return f"{value:g}" if isinstance(value, float) else str(value)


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


def once(frame: pd.DataFrame, columns: tuple, path: Path, what) -> None:
    """Fail on a key that a second row holds, naming the lines of both."""
    doubled = frame[frame.duplicated(list(columns), keep=False)]
    if not doubled.empty:
        keys = list(doubled[list(columns)].itertuples(index=False, name=None))
        first, second = [position for position, key in enumerate(keys) if key == keys[0]][:2]
        raise LaseError(
            f"results store {path} line {doubled.index[second]} holds a second {what(doubled.iloc[first])}, "
            f"after line {doubled.index[first]}"
        )


def earlier_verdicts(frame: pd.DataFrame | None, path: Path, kit: Kit, cells: list) -> dict:
    """Cells left out by the kit comparison of an earlier run at the nominal corner, with their medians.

    Each cell must have one verdict, with a finite median and a passed flag that the bound gives it.
    """
    missing = f"run lase leak at the kit's nominal voltage first, so that every cell has a kit comparison in {path}"
    if frame is None:
        raise LaseError(f"no kit comparison of the nominal corner; {missing}")
    frame = frame[frame["kit"] == kit.name]
    once(frame, ("kit", "cell"), path, lambda row: f"kit comparison of {row['cell']}")
    excluded = {}
    for cell in cells:
        rows = frame[frame["cell"] == cell]
        if rows.empty:
            raise LaseError(f"{cell} has no kit comparison; {missing}")
        line, row = rows.index[0], rows.iloc[0]
        median, passed = row.get("median_error"), row.get("passed")
        if median is None or not np.isfinite(median):
            raise LaseError(f"{cell} has no median in {path} line {line}; {missing}")
        if passed not in (True, False):
            raise LaseError(f"{cell} has no passed flag in {path} line {line}; {missing}")
        if passed != (median <= KIT_BOUND):
            verdict = "within" if median <= KIT_BOUND else "over"
            raise LaseError(
                f"{path} line {line}: {cell} is marked passed {passed}, where its median {median:.1%} is {verdict} "
                f"the bound of {KIT_BOUND:.0%}"
            )
        if median > KIT_BOUND:
            excluded[cell] = float(median)
        print(f"kit comparison {cell}: median {median:.1%} from {path}")
    return excluded


@dataclass(frozen=True)
class Geometry:
    width: float
    length: float
    text: str


def choose_geometry(model: str, polarity: str, devices: list) -> Geometry:
    """The width and length that the netlists use most for the model, ties to the smaller width, then length.

    A model that no netlist uses takes the geometry used most by the devices of its polarity.
    """
    own = [device for device in devices if device.model == model]
    pool = own or [device for device in devices if device.polarity == polarity]
    if not pool:
        raise LaseError(
            f"{model}: no netlist of the cells in the store has a device of it or any {polarity}-channel device "
            "to take a width and length from"
        )
    counts = Counter((device.width, device.length) for device in pool)
    (width, length), count = min(counts.items(), key=lambda item: (-item[1], item[0][0], item[0][1]))
    if own:
        text = f"most used of its {len(pool)} devices in the netlists, {count} of them"
    else:
        text = f"not in the netlists, so the most used of their {len(pool)} {polarity}-channel devices, {count} of them"
    return Geometry(width, length, text)


def _close(first: float, second: float) -> bool:
    return abs(first - second) <= ROUNDING * max(abs(first), abs(second))


def check_fit(row, where: str, kit: Kit) -> None:
    """Fail on a fit whose ranges break the fit's rules or whose figures disagree with each other.

    A fresh fit and a fit read back from the store both pass here.
    """
    model = row.get("model")
    try:
        full = kit.device_model(str(model))
    except LaseError as error:
        raise LaseError(f"{where}: {error}") from None
    if model != full or row.get("polarity") != kit.polarity(full):
        raise LaseError(
            f"{where}: {model} of polarity {row.get('polarity')} is not the kit's {full}, of polarity {kit.polarity(full)}"
        )
    for column in FIT_COLUMNS[2:]:
        value = row.get(column)
        if value is None or isinstance(value, str) or not math.isfinite(value):
            raise LaseError(f"{where}: {column} of {model} is {value}, not a finite number")
    for column in ("vdd", "width", "length", "slope_factor", "swing", "slope_factor_50mv", "swing_50mv", "off_current",
                   "off_current_fit"):
        if not row[column] > 0:
            raise LaseError(f"{where}: {column} of {model} is {row[column]}, not a positive number")
    if not row["lambda_d"] >= 0:
        raise LaseError(f"{where}: lambda_d of {model} is {row['lambda_d']}, not a factor of zero or more")
    vdd, thermal = row["vdd"], thermal_voltage(row["temperature"])
    start = DIBL_START * thermal
    ranges = (
        ("slope", row["slope_low"], row["slope_high"], row["slope_points"], -vdd, vdd),
        ("slope at 50 mV", row["slope_low_50mv"], row["slope_high_50mv"], None, -vdd, vdd),
        ("DIBL", row["dibl_low"], row["dibl_high"], row["dibl_points"], start, vdd),
    )
    for name, low, high, points, first, last in ranges:
        span = high - low
        inside = first - 1e-9 <= low and high <= last + 1e-9
        if not inside or span < LEAST_SPAN - 1e-9 or (points is not None and points < LEAST_POINTS):
            counted = "" if points is None else f" over {points:g} points"
            raise LaseError(
                f"{where}: the {name} range of {model} runs from {low:.4g} to {high:.4g} V{counted}, where the fit needs "
                f"{LEAST_POINTS} points over {LEAST_SPAN * 1000:g} mV between {first:.4g} and {last:g} V"
            )
        if points is not None and abs(span / STEP + 1 - points) > 1e-6:
            raise LaseError(
                f"{where}: the {name} range of {model} holds {points:g} points, where {low:.4g} to {high:.4g} V in "
                f"{STEP * 1000:g} mV steps holds {span / STEP + 1:.6g}"
            )
    if not (row["dibl_low"] < start + STEP + 1e-9 and _close(row["dibl_high"], vdd)):
        raise LaseError(
            f"{where}: the DIBL range of {model} runs from {row['dibl_low']:.4g} to {row['dibl_high']:.4g} V, where it "
            f"starts at the first point from {DIBL_START} vT ({start:.4g} V) and ends at {vdd:g} V"
        )
    for factor, swing in (("slope_factor", "swing"), ("slope_factor_50mv", "swing_50mv")):
        expected = row[swing] / (math.log(10) * thermal)
        if not _close(row[factor], expected):
            raise LaseError(
                f"{where}: {factor} {row[factor]:.10g} of {model} is not {swing} over ln(10) vT, {expected:.10g}"
            )
    expected = row["dibl_exponent"] * row["swing"] / math.log(10)
    if not _close(row["lambda_d"], expected):
        raise LaseError(f"{where}: lambda_d {row['lambda_d']:.10g} of {model} is not alpha S / ln(10), {expected:.10g}")
    ratio = row["off_current_fit"] / row["off_current"]
    if not 1 / OFF_CURRENT_SPREAD <= ratio <= OFF_CURRENT_SPREAD:
        raise LaseError(
            f"{where}: the fitted off current of {model}, {row['off_current_fit']:.4g} A, is {ratio:.3g} times the "
            f"measured {row['off_current']:.4g} A, beyond a factor of {OFF_CURRENT_SPREAD:g}"
        )


def held_cells(frame: pd.DataFrame | None, kit, corner: str) -> list:
    """The cells of the kit that a table of the results store holds at the corner.

    leakage.csv holds the corners that lase leak characterised directly and scale.csv those that
    lase scale derived, so the table read tells which command wrote the corner.
    """
    if frame is None or frame.empty:
        return []
    return sorted(set(frame[(frame["kit"] == kit.name) & (frame["corner"] == corner)]["cell"]))


def refuse_direct_corner(frame: pd.DataFrame | None, path: Path, kit, corner: str) -> None:
    """Fail when the store holds direct runs of the kit at the corner, since a derived corner would replace them."""
    names = held_cells(frame, kit, corner)
    if names:
        cells = names[0] if len(names) == 1 else f"{len(names)} cells"
        raise LaseError(
            f"results store {path} holds direct runs of {cells} at {corner}, whose fragments and library "
            "lase scale would replace with interpolated values"
        )


def refuse_derived_corners(frame: pd.DataFrame | None, path: Path, kit, corners: list) -> None:
    """Fail at the first corner that the store holds as derived, whose library lase leak would mix with direct cells."""
    for corner in corners:
        names = held_cells(frame, kit, corner)
        if names:
            cells = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
            raise LaseError(
                f"results store {path} holds {corner} as a corner that lase scale derived for {cells}, "
                "and lase leak would mix directly characterised cells into its library"
            )


def refuse_derived_store(folder: Path, kit, corners: list) -> None:
    """Refuse the derived corners of the store in the folder, read under its lock.

    The lock is taken only where scale.csv exists, so that a run stopped in its decks leaves no new lock file.
    """
    if (folder / "scale.csv").exists():
        with Store(folder) as store:
            refuse_derived_corners(store.read("scale.csv"), store.path("scale.csv"), kit, corners)


def require_store(folder: Path) -> None:
    """Refuse a build without leakage.csv before the store's lock is taken, because the lock creates the folder."""
    path = Path(folder) / "leakage.csv"
    if not path.is_file():
        raise LaseError(f"results store {path} does not exist; run lase leak first")


class Reader:
    """The checked tables of a results store that the caller holds, for one kit, whose other kits' rows stay out."""

    def __init__(self, store: Store, kit: Kit):
        self.store = store
        self.kit = kit

    def path(self, name: str) -> Path:
        return self.store.path(name)

    def _table(self, name: str, columns: tuple, absent: str) -> pd.DataFrame:
        """A store file that must be there, with every column that its checks read."""
        path = self.path(name)
        frame = self.store.read(name)
        if frame is None:
            raise LaseError(absent.format(path=path))
        for column in columns:
            if column not in frame:
                raise LaseError(f"results store {path} has no column {column}")
        return frame

    def _leakage(self) -> pd.DataFrame:
        return self._table(
            "leakage.csv", LEAKAGE_COLUMNS, "results store {path} does not exist; run lase leak without --from-store first"
        )

    def cells(self, names: list) -> list:
        """The named cells, each known to the store, or every cell of the kit that the store holds when none is named."""
        frame = self._leakage()
        known = list(dict.fromkeys(frame.loc[frame["kit"] == self.kit.name, "cell"]))
        for name in names:
            if name not in known:
                raise LaseError(f"cell {name} is unknown to the results store {self.path('leakage.csv')}")
        return list(names) if names else known

    def leakage(self, cells: list, latches: dict, corners: list | None = None, process: str | None = None) -> pd.DataFrame:
        """The checked rows of the cells at the corners, or at every corner of the process that the store holds for each."""
        path = self.path("leakage.csv")
        frame = self._leakage()
        names = [cell.name for cell, _ in cells]
        if corners is not None:
            chosen = select(frame, path, self.kit, names, corners)
        else:
            parts = []
            for name in names:
                rows = frame[(frame["kit"] == self.kit.name) & (frame["cell"] == name)]
                if process is not None:
                    rows = rows[rows["process"] == process]
                if rows.empty:
                    kind = "row" if process is None else f"{process} row"
                    raise LaseError(f"{path} holds no {kind} of {name}; run lase leak {self.kit.short_name(name)} first")
                parts.append(select(frame, path, self.kit, [name], list(dict.fromkeys(rows["corner"]))))
            chosen = pd.concat(parts)
        named_corners(chosen, path, lambda row: f"{row['cell']} state {row['state']} condition {row['condition']}")
        return checked(chosen, cells, path, latches)

    def capacitances(self, cells: list, functions: dict, corners: list) -> dict:
        """Rise and fall capacitance of every input and three-state output of the cells at each corner, from checked rows."""
        path = self.path("capacitance.csv")
        frame = self.store.read("capacitance.csv")
        if frame is not None:
            names = [cell.name for cell, _ in cells]
            chosen = frame[(frame["kit"] == self.kit.name) & frame["cell"].isin(names) & frame["corner"].isin(corners)]
            named_corners(chosen, path, lambda row: f"{row['cell']} pin {row['pin']} side {row['side']} {row['edge']}")
            for line, row in chosen.iterrows():
                if not _close(row["swing"], row["vdd"]):
                    raise LaseError(
                        f"results store {path} line {line}: {row['cell']} pin {row['pin']} swings {row['swing']} V, "
                        f"where the supply is {row['vdd']} V"
                    )
        return pin_capacitances(frame, path, self.kit, cells, functions, corners)

    def verdicts(self, names: list) -> dict:
        """The cells that the kit comparison of an earlier run left out, with their medians."""
        return earlier_verdicts(self.store.read("kitcheck.csv"), self.path("kitcheck.csv"), self.kit, names)

    def fits(self, process: str, devices: list) -> dict:
        """The checked fits of the process by model, temperature and supply, as rows.

        Where the store holds one model at one temperature and supply at several geometries, the fit is the
        one at the geometry that lase fit chooses from the devices of the cells in the store.
        """
        path = self.path("fits.csv")
        frame = self._table("fits.csv", FIT_COLUMNS, "there is no {path}; run lase fit first")
        frame = frame[(frame["kit"] == self.kit.name) & (frame["process"] == process)]
        for line, row in frame.iterrows():
            check_fit(row, f"{path} line {line}", self.kit)
        once(
            frame, ("model", "width", "length", "vdd", "temperature"), path,
            lambda row: f"fit of {row['model']} at {row['width']:g}/{row['length']:g} um, {row['temperature']:g} C "
            f"and {row['vdd']:g} V",
        )
        groups = {}
        for _, row in frame.iterrows():
            groups.setdefault((row["model"], row["temperature"], row["vdd"]), []).append(row.to_dict())
        fits = {}
        for (model, temperature, vdd), rows in groups.items():
            if len(rows) == 1:
                fits[(model, temperature, vdd)] = rows[0]
                continue
            geometry = choose_geometry(model, self.kit.polarity(model), devices)
            found = [row for row in rows if _close(row["width"], geometry.width) and _close(row["length"], geometry.length)]
            if not found:
                held = " and ".join(f"{row['width']:g}/{row['length']:g} um" for row in rows)
                raise LaseError(
                    f"{path} holds fits of {model} at {temperature:g} C and {vdd:g} V at {held}, and none at "
                    f"{geometry.width:g}/{geometry.length:g} um, which lase fit chooses from the netlists of the cells in "
                    f"the store; run lase fit --corner {process} --temp {temperature:g} --vdd {vdd:g} "
                    f"{self.kit.short_device(model)}"
                )
            fits[(model, temperature, vdd)] = found[0]
        return fits
