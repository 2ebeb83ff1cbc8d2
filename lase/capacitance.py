import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.integrate import cumulative_trapezoid

from lase import logic, states
from lase.decks import instance_line, template
from lase.errors import LaseError
from lase.kits import Kit, corner_name
from lase.models import netlist_lines
from lase.spice import Deck

# The charge of an edge between two DC states hardly depends on the ramp time (within 0.2% from 50 to
# 400 ps on nor4_1 A, clkinv_8 A and ebufn_2 Z), so the ramp is one typical input transition.
RAMP = 100e-12
RISE_START = 100e-12
# Each edge is integrated from its start to the start of the next edge, 2 ns or 20 ramp times. A node
# that the edge isolates behind a transistor turning off goes on moving by subthreshold current, and
# its coupling keeps a tail of current at the pin that decays roughly as 1/t, so each doubling of the
# window adds the same share of charge (at most 1.4% among the seed cells, on ebufn_2's Z). The window
# is therefore part of the definition, the share of the last half of each window is kept with the
# row, and the settling check fails only on a steady current such as that of a driven pin or a ramp
# longer than the window, which puts about half of the charge in the last half.
HOLD = 2e-9
FALL_START = RISE_START + HOLD
STOP = FALL_START + HOLD
STEP = RAMP / 20
SETTLED = 0.05
# At 1 MHz the admittance of the pins tried is that of a capacitor, flat within 0.05% from 300 kHz to
# 3 MHz. Below, nodes held only by leakage follow the pin (poles between 1 and 100 kHz), and above,
# nodes behind weakly conducting transistors stop following it (from about 10 MHz on ebufn_2's Z).
FREQUENCY = 1e6
EDGES = ("rise", "fall")
NO_SIDE = "none"


@dataclass
class CapacitanceJob:
    kit: str
    process: str
    cell: object
    pin: str
    sides: list
    stored: int | None
    vdd: float
    deck: Deck


def side_states(cell, pin: str, held: dict | None = None) -> list:
    """Every combination of the cell's inputs other than pin, with the pins in held kept at their value."""
    held = dict(held or {})
    inputs = [p for p in cell.pins("input") if p != pin]
    unknown = sorted(set(held) - set(inputs))
    if unknown:
        raise LaseError(f"{cell.name}: held pins {unknown} are not other inputs of pin {pin}")
    free = [p for p in inputs if p not in held]
    states = []
    for row in logic.truth_rows(free) if free else [{}]:
        states.append({p: held[p] if p in held else row[p] for p in inputs})
    return states


def measured_pins(cell, three_state: dict | None = None) -> dict:
    """Side states of every input, and of every three-state output in the states where it floats.

    three_state maps an output to its three_state expression, as derived from the leakage sweep.
    """
    pins = {pin: side_states(cell, pin) for pin in cell.pins("input")}
    for output, expression in (three_state or {}).items():
        if output not in cell.pins("output"):
            raise LaseError(f"{cell.name}: {output} is not an output, so it has no three-state capacitance")
        condition = logic.parse_expression(expression)
        floating = [values for values in side_states(cell, output) if condition.evaluate(values)]
        if not floating:
            raise LaseError(f"{cell.name}: {output} floats in no input state of {expression!r}")
        pins[output] = floating
    return pins


def side_name(values: dict) -> str:
    return logic.when_string(values) if values else NO_SIDE


def _check_sides(cell, pin: str, sides: list) -> None:
    inputs = cell.pins("input")
    others = [p for p in inputs if p != pin]
    if pin not in inputs and pin not in cell.pins("output"):
        raise LaseError(f"{cell.name}: pin {pin} is neither an input nor an output")
    if not sides:
        raise LaseError(f"{cell.name}: pin {pin} has no side state to be measured in")
    for values in sides:
        if sorted(values) != sorted(others):
            raise LaseError(f"{cell.name}: side state {values} of pin {pin} must set exactly {others}")
        if any(isinstance(bit, str) or bit not in (0, 1) for bit in values.values()):
            raise LaseError(f"{cell.name}: side state {values} of pin {pin} holds a value other than 0 or 1")
    names = [side_name(values) for values in sides]
    if len(set(names)) != len(names):
        raise LaseError(f"{cell.name}: pin {pin} lists a side state twice")


def _sources(cell, netlist: Path, voltages: dict, vdd: float, pin: str, excitation: str, side: dict) -> list:
    lines = [f"v{supply} {supply} 0 {voltages[supply]:.6g}" for supply in voltages]
    inputs = cell.pins("input")
    other = [p for p in cell.ports if p not in voltages and p not in inputs and p not in cell.pins("output")]
    if other:
        raise LaseError(f"{cell.name}: pins {other} are neither supplies, inputs nor outputs")
    lines += [f"v{p} {p} 0 {vdd * side[p]:.6g}" for p in inputs if p != pin]
    lines.append(f"v{pin} {pin} 0 {excitation}")
    # outputs other than the measured pin are left open
    lines.append(instance_line(netlist, cell))
    return lines


def ramp_points(vdd: float) -> str:
    """The time and level pairs of the rising and then falling ramp, as a pwl source lists them."""
    corners = [(0, 0), (RISE_START, 0), (RISE_START + RAMP, vdd), (FALL_START, vdd), (FALL_START + RAMP, 0), (STOP, 0)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in corners)


def ramp(vdd: float) -> str:
    return f"pwl({ramp_points(vdd)})"


def capacitance_decks(
    kit: Kit, process: str, cell, netlist: Path, voltages: dict, vdd: float, temperatures: list,
    pins: dict, storage: states.Latch | None = None,
) -> list:
    """One transient deck per pin, or per pin and stored value of a latch, looping over temperatures and side states."""
    if not temperatures:
        raise LaseError(f"{cell.name}: no temperature to measure capacitance at")
    jobs = []
    for pin, sides in pins.items():
        _check_sides(cell, pin, sides)
        for stored in (None,) if storage is None else (0, 1):
            lines = _sources(cell, netlist, voltages, vdd, pin, ramp(vdd), sides[0])
            if storage is not None:
                # A nodeset holds for every analysis of the run, so each stored value needs a deck of its own.
                lines.append(storage.nodeset(stored, vdd))
            sweep, manifest = [], []
            for temperature in temperatures:
                sweep.append(f"option temp={temperature:g}")
                for values in sides:
                    sweep += [f"alter v{p} dc={vdd * bit:.6g}" for p, bit in values.items()]
                    sweep += [f"tran {STEP:.6g} {STOP:.6g} 0 {STEP:.6g}", "write capacitance.raw"]
                    manifest.append({"temperature": temperature, "side": side_name(values), "stored": stored})
            label = "" if stored is None else f" stored {stored}"
            text = template("capacitance.sp").format(
                cell=cell.name,
                pin=pin,
                stored=label,
                models=netlist_lines(kit, process, netlist),
                netlist="cell.spice",
                instances="\n".join(lines),
                vector=f"i(v{pin})",
                sweep="\n".join(sweep),
            )
            deck = Deck(
                name=f"capacitance {cell.name} {pin} {vdd:g} V{label}",
                text=text,
                copies={"cell.spice": netlist},
                raw="capacitance.raw",
                plots=len(manifest),
                vectors=(f"i(v{pin})",),
                manifest=manifest,
            )
            jobs.append(CapacitanceJob(kit.name, process, cell, pin, list(sides), stored, vdd, deck))
    return jobs


def edge_charges(time: np.ndarray, current: np.ndarray, where: str) -> dict:
    """Charge delivered by the ramp source on each edge, positive for both, and the share of it in the
    last half of the edge's window, from the source's branch current."""
    time = np.real(np.asarray(time))
    current = np.real(np.asarray(current))
    if time.size < 3 or time.size != current.size:
        raise LaseError(f"{where}: {time.size} time points and {current.size} current points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise LaseError(f"{where}: non-finite time or current")
    if np.any(np.diff(time) <= 0):
        raise LaseError(f"{where}: time does not increase")
    if abs(time[0]) > STEP * 1e-6 or abs(time[-1] - STOP) > STEP * 1e-3:
        raise LaseError(f"{where}: the transient runs from {time[0]:.4g} s to {time[-1]:.4g} s, not 0 to {STOP:.4g} s")
    # ngspice counts a source's current positive when it enters the positive node from the circuit, so the
    # charge that the source delivers is the integral of the negative of its branch current
    delivered = cumulative_trapezoid(-current, time, initial=0.0)

    def at(moment):
        return float(np.interp(moment, time, delivered))

    windows = {"rise": (0.0, FALL_START, RISE_START, 1.0), "fall": (FALL_START, STOP, FALL_START, -1.0)}
    charges = {}
    for edge, (start, end, edge_start, sign) in windows.items():
        charge = sign * (at(end) - at(start))
        if not charge > 0:
            raise LaseError(f"{where}: the {edge} edge delivers {charge:.4g} C, not a positive charge")
        tail = sign * (at(end) - at(edge_start + (end - edge_start) / 2))
        if abs(tail) > SETTLED * charge:
            raise LaseError(
                f"{where}: the current of the {edge} edge has not settled, the last half of its window "
                f"holds {abs(tail) / charge:.2%} of its charge, over the {SETTLED:.0%} limit"
            )
        charges[edge] = (charge, tail / charge)
    return charges


def measure(job: CapacitanceJob, result) -> list:
    manifest = job.deck.manifest
    if len(result.plots) != len(manifest):
        raise LaseError(
            f"deck {job.deck.name}: the raw file holds {len(result.plots)} plots where {len(manifest)} were written"
        )
    vector = f"i(v{job.pin})"
    rows = []
    for entry, plot in zip(manifest, result.plots):
        where = f"{job.cell.name} pin {job.pin} side {entry['side']} at {entry['temperature']:g} C"
        if entry["stored"] is not None:
            where += f" stored {entry['stored']}"
        try:
            time, current = plot["time"], plot[vector]
        except KeyError as error:
            raise LaseError(f"{where}: vector {error.args[0]} is missing from the raw file") from None
        charges = edge_charges(time, current, where)
        for edge in EDGES:
            charge, tail = charges[edge]
            rows.append(
                {
                    "kit": job.kit,
                    "cell": job.cell.name,
                    "corner": corner_name(job.process, entry["temperature"], job.vdd),
                    "process": job.process,
                    "temperature": entry["temperature"],
                    "vdd": job.vdd,
                    "pin": job.pin,
                    "side": entry["side"],
                    "stored": entry["stored"],
                    "edge": edge,
                    "charge": charge,
                    "swing": job.vdd,
                    "capacitance": charge / job.vdd,
                    "tail": tail,
                    "cache_key": result.key,
                }
            )
    return rows


def _number(row, column: str, where: str) -> float:
    value = row.get(column)
    if value is None or isinstance(value, (str, bool)):
        raise LaseError(f"{where}: {column} is {value!r}, not a number")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LaseError(f"{where}: {column} is {value!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise LaseError(f"{where}: {column} is {value}, not a finite positive number")
    return value


def _stored(value, where: str):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return None
    if isinstance(value, str) or value not in (0, 1):
        raise LaseError(f"{where}: stored value {value!r} is not 0, 1 or empty")
    return int(value)


def pin_figures(rows) -> dict:
    """rise_capacitance, fall_capacitance and capacitance of each cell, corner and pin, in farads.

    Rise and fall are each the mean over side states (and stored values), and capacitance is their mean.
    """
    records = rows.to_dict("records") if isinstance(rows, pd.DataFrame) else list(rows)
    if not records:
        raise LaseError("no capacitance row to compute pin figures from")
    groups = {}
    for record in records:
        for column in ("cell", "corner", "pin", "side", "edge"):
            if not isinstance(record.get(column), str) or not record[column]:
                raise LaseError(f"capacitance row {record} has no {column}")
        where = f"{record['cell']} pin {record['pin']} at {record['corner']} side {record['side']} {record['edge']}"
        if record["edge"] not in EDGES:
            raise LaseError(f"{where}: edge {record['edge']!r} is neither rise nor fall")
        capacitance = _number(record, "capacitance", where)
        charge = _number(record, "charge", where)
        swing = _number(record, "swing", where)
        if abs(charge / swing - capacitance) > 1e-9 * capacitance:
            raise LaseError(f"{where}: capacitance {capacitance:.6g} F is not charge over swing, {charge / swing:.6g} F")
        state = (record["side"], _stored(record.get("stored"), where))
        edges = groups.setdefault((record["cell"], record["corner"], record["pin"]), {edge: {} for edge in EDGES})
        if state in edges[record["edge"]]:
            raise LaseError(f"{where}: the row appears twice")
        edges[record["edge"]][state] = capacitance
    figures = {}
    for key, edges in groups.items():
        rise, fall = edges["rise"], edges["fall"]
        if set(rise) != set(fall):
            missing = sorted((set(rise) ^ set(fall)), key=str)
            edge = "fall" if missing[0] in rise else "rise"
            raise LaseError(f"{key[0]} pin {key[2]} at {key[1]}: side state {missing[0]} has no {edge} row")
        rise_mean = float(np.mean(list(rise.values())))
        fall_mean = float(np.mean(list(fall.values())))
        figures[key] = (rise_mean, fall_mean, (rise_mean + fall_mean) / 2)
    return figures


def admittance_deck(
    kit: Kit, process: str, cell, netlist: Path, voltages: dict, vdd: float, pin: str, side: dict,
    temperature: float = 25.0,
) -> Deck:
    """One pin held at mid-rail with 1 V of AC on it, the other inputs in one side state."""
    _check_sides(cell, pin, [side])
    bias = vdd / 2
    instances = _sources(cell, netlist, voltages, vdd, pin, f"dc {bias:.6g} ac 1", side)
    text = template("admittance.sp").format(
        cell=cell.name,
        pin=pin,
        bias=f"{bias:g}",
        models=netlist_lines(kit, process, netlist),
        netlist="cell.spice",
        temperature=f"{temperature:g}",
        instances="\n".join(instances),
        vector=f"i(v{pin})",
        frequency=f"{FREQUENCY:g}",
    )
    manifest = [{"pin": pin, "side": side_name(side), "temperature": temperature, "bias": bias, "frequency": FREQUENCY}]
    return Deck(
        name=f"admittance {cell.name} {pin} {side_name(side)}",
        text=text,
        copies={"cell.spice": netlist},
        raw="admittance.raw",
        plots=1,
        vectors=("frequency", f"i(v{pin})"),
        manifest=manifest,
    )


def admittance_capacitance(result) -> float:
    """C = Im(Y) / (2 pi f) of the pin's admittance, in farads."""
    [entry] = result.deck.manifest
    if len(result.plots) != 1:
        raise LaseError(f"deck {result.deck.name}: {len(result.plots)} plots where one AC point was written")
    plot = result.plots[0]
    try:
        frequency = np.real(plot["frequency"])
        current = plot[f"i(v{entry['pin']})"]
    except KeyError as error:
        raise LaseError(f"deck {result.deck.name}: vector {error.args[0]} is missing") from None
    if frequency.size != 1 or not np.iscomplexobj(current):
        raise LaseError(f"deck {result.deck.name}: expected one complex AC point")
    if abs(frequency[0] - entry["frequency"]) > 1e-9 * entry["frequency"]:
        raise LaseError(f"deck {result.deck.name}: AC point at {frequency[0]:g} Hz, not {entry['frequency']:g} Hz")
    # the admittance is the current delivered into the pin per volt, the negative of the branch current
    capacitance = float(-np.imag(current[0]) / (2 * math.pi * frequency[0]))
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise LaseError(f"deck {result.deck.name}: admittance gives {capacitance:.4g} F, not a positive capacitance")
    return capacitance
