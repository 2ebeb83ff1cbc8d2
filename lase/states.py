import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lase import logic
from lase.errors import LaseError

DRIVEN_BAND = 0.10
FLOATING_CURRENT = 1e-9
FLOAT = "Z"

CELL_TABLES = Path(__file__).resolve().parent.parent / "cells"


@dataclass(frozen=True)
class State:
    inputs: tuple
    bits: tuple
    output: str | None = None
    stored: int | None = None

    @property
    def values(self) -> dict:
        return dict(zip(self.inputs, self.bits))

    @property
    def when(self) -> str:
        return stored_when(self.values, self.output, self.stored)

    @property
    def label(self) -> str:
        bits = "".join(str(bit) for bit in self.bits)
        return bits if self.stored is None else f"{bits}_{self.stored}"


@dataclass(frozen=True)
class Latch:
    """A latch from the cell table: its pins and the two storage nodes, the first of which carries Q."""

    enable: str
    data_in: str
    output: str
    nodes: tuple

    def nodeset(self, stored: int, vdd: float, instance: str = "x1") -> str:
        levels = (vdd, 0.0) if stored else (0.0, vdd)
        return ".nodeset " + " ".join(
            f"v({instance}.{node})={level:.6g}" for node, level in zip(self.nodes, levels)
        )

    def states(self, inputs: list, stored: int) -> list:
        """The states that hold this stored value: enable low with either data, and enable high with the data equal to it."""
        if sorted(inputs) != sorted((self.enable, self.data_in)):
            raise LaseError(f"latch pins {self.data_in} and {self.enable} are not the cell's inputs {inputs}")
        chosen = []
        for bits in itertools.product((0, 1), repeat=len(inputs)):
            values = dict(zip(inputs, bits))
            if values[self.enable] == 0 or values[self.data_in] == stored:
                chosen.append(State(tuple(inputs), bits, self.output, stored))
        return chosen


def stored_when(values: dict, output: str | None, stored: int | None) -> str:
    """The when string of a state; a latch state also names its output at the stored value, as the kit writes it."""
    if (output is None) != (stored is None):
        raise LaseError(f"a stored value needs its output pin, got output {output!r} and value {stored!r}")
    if output is None:
        return logic.when_string(values)
    return logic.when_string({**values, output: stored})


def combinational_states(inputs: list) -> list:
    if not inputs:
        raise LaseError("a cell with no input has no leakage states to sweep")
    return [State(tuple(inputs), bits) for bits in itertools.product((0, 1), repeat=len(inputs))]


def latch_entry(cell, entry: dict, netlist_text: str) -> Latch:
    """The cell table's latch entry, checked against the cell's pins and the netlist's nodes."""
    where = f"cell table entry of {cell.name}"
    if not isinstance(entry, dict):
        raise LaseError(f"{where} is {entry!r}, not a table of its storage")
    if entry.get("kind") != "latch":
        raise LaseError(f"{where} is a {entry.get('kind')!r} cell; only latches are built")
    try:
        latch = Latch(entry["enable"], entry["data_in"], entry["output"], tuple(entry["storage_nodes"]))
    except KeyError as error:
        raise LaseError(f"{where} has no {error.args[0]}") from None
    for name, direction in ((latch.enable, "input"), (latch.data_in, "input"), (latch.output, "output")):
        if cell.directions.get(name) != direction:
            raise LaseError(f"{where} names {name} as an {direction}, which the cell's CDL does not")
    if len(latch.nodes) != 2 or len(set(latch.nodes)) != 2:
        raise LaseError(f"{where} needs two distinct storage nodes, got {list(latch.nodes)}")
    nodes = set(netlist_text.split())
    for node in latch.nodes:
        if node not in nodes:
            raise LaseError(f"{where} names storage node {node}, which the netlist does not hold")
    return latch


@dataclass(frozen=True)
class CellTable:
    """A kit's cell table: the file it was read from, which need not exist, and its entries by short cell name."""

    path: Path
    entries: dict

    def get(self, name: str) -> dict | None:
        return self.entries.get(name)

    def lacks(self, name: str) -> str:
        if not self.path.exists():
            return f"there is no cell table {self.path}"
        return f"the cell table {self.path} has no entry [{name}]"


def cell_table(kit_name: str, folder: Path = CELL_TABLES) -> CellTable:
    path = Path(folder) / f"{kit_name}.toml"
    if not path.exists():
        return CellTable(path, {})
    try:
        return CellTable(path, tomllib.loads(path.read_text()))
    except tomllib.TOMLDecodeError as error:
        raise LaseError(f"cell table {path}: {error}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LaseError(f"cannot read cell table {path}: {error}") from None


def output_level(voltage: float, vdd: float, held_current: float) -> str:
    """Classify an output as '0', '1' or 'Z' by the driven band and the floating current.

    held_current is the current drawn when the output is held by a source at the rail
    opposite to the level it rests at with no load.
    """
    if abs(held_current) < FLOATING_CURRENT:
        return FLOAT
    if voltage <= DRIVEN_BAND * vdd:
        return "0"
    if voltage >= (1 - DRIVEN_BAND) * vdd:
        return "1"
    raise LaseError(
        f"rests at {voltage:.4g} V, outside the {DRIVEN_BAND:.0%} band of a rail, "
        f"and draws {abs(held_current):.3g} A when held at the opposite rail"
    )


def opposite_rail(voltage: float, vdd: float) -> str:
    return "hold0" if voltage > vdd / 2 else "hold1"


@dataclass(frozen=True)
class PinFunction:
    pin: str
    function: str
    three_state: str | None


def derive_functions(inputs: list, levels: dict) -> dict:
    """Functions of the outputs from a truth table.

    levels maps each output to a dict from the state's input bits to '0', '1' or 'Z'.
    """
    functions = {}
    for output, table in levels.items():
        expected = set(itertools.product((0, 1), repeat=len(inputs)))
        if set(table) != expected:
            raise LaseError(f"truth table of {output} does not hold every input state")
        ones = [bits for bits, level in table.items() if level == "1"]
        floating = [bits for bits, level in table.items() if level == FLOAT]
        if len(floating) == len(table):
            raise LaseError(f"output {output} floats in every state")
        function = logic.minimise(list(inputs), ones, dont_cares=floating)
        three_state = logic.minimise(list(inputs), floating) if floating else None
        functions[output] = PinFunction(output, function, three_state)
    return functions


def check_levels(output: str, temperature: float, nominal: dict, other: dict) -> None:
    """Fail when a sweep at another temperature disagrees with the nominal truth table."""
    for bits, level in nominal.items():
        seen = other.get(bits)
        if seen != level:
            state = "".join(str(b) for b in bits)
            raise LaseError(
                f"output {output} is {seen} in state {state} at {temperature:g} C "
                f"but {level} at the nominal temperature"
            )
