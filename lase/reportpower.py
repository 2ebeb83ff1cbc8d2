import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from lase import leakage, liberty
from lase.decks import template
from lase.errors import LaseError
from lase.results import Reader
from lase.store import Store
from lase.tools import run_logged

BOUND = 1e-3
TIMEOUT = 120.0
DECK = "leakage_power.tcl"
TOP = "leakage_top"
INSTANCE = "u1"
PORT_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
DIRECTIONS = {"input": "input", "output": "output", "inout": "inout"}
NUMBER = r"[-+]?\d\.\d+e[-+]\d+"
STATE_LINE = re.compile(rf"state (\S+) expected ({NUMBER}) reported ({NUMBER}) error ({NUMBER}) (pass|fail)")
SUMMARY_LINE = re.compile(rf"states (\d+) failed (\d+) bound ({NUMBER})")


@dataclass(frozen=True)
class PowerRow:
    when: str
    expected: float
    reported: float
    error: float
    passed: bool


class ReportPowerMiss(LaseError):
    """States whose leakage in report_power differs from the expected total by more than the bound."""

    def __init__(self, message: str, rows: list):
        super().__init__(message)
        self.rows = rows


def cell_pins(library: Path, cell: str) -> list:
    """The (name, direction) of each signal pin of a Liberty cell, in the order of its pin groups."""
    cells = liberty.read_library(library).get_groups("cell")
    groups = [group for group in cells if group.args and liberty.text_value(group.args[0]) == cell]
    if len(groups) != 1:
        raise LaseError(f"{library} holds {len(groups)} cells named {cell}, expected one")
    pins = []
    for group in groups[0].get_groups("pin"):
        directions = group.get_attributes("direction")
        names = [liberty.text_value(argument) for argument in group.args]
        if len(names) != 1 or len(directions) != 1 or liberty.text_value(directions[0]) not in DIRECTIONS:
            raise LaseError(f"{library}: cell {cell} pin {' '.join(names)} has no single name and direction of a port")
        if not PORT_NAME.fullmatch(names[0]):
            raise LaseError(f"{library}: cell {cell} pin {names[0]} is not a plain Verilog name")
        pins.append((names[0], liberty.text_value(directions[0])))
    if not any(direction == "input" for _, direction in pins):
        raise LaseError(f"{library}: cell {cell} has no input pin")
    return pins


def netlist_text(cell: str, pins: list) -> str:
    names = [name for name, _ in pins]
    lines = [f"module {TOP} ({', '.join(names)});"]
    lines += [f"  {DIRECTIONS[direction]} {name};" for name, direction in pins]
    connections = ", ".join(f".{name}({name})" for name in names)
    lines += [f"  {cell} {INSTANCE} ({connections});", "endmodule", ""]
    return "\n".join(lines)


def checked_states(states: list, inputs: list, cell: str) -> list:
    """The states as (when, bits, total), each setting every input once to 0 or 1 and carrying a positive total."""
    checked = []
    whens, assignments = set(), set()
    for when, bits, total in states:
        where = f"{cell} state {when!r}"
        if not isinstance(when, str) or not when or any(character.isspace() for character in when):
            raise LaseError(f"{where}: the when string is empty or holds a space")
        if sorted(bits) != sorted(inputs):
            raise LaseError(f"{where} sets {sorted(bits)}, where the cell's inputs are {sorted(inputs)}")
        if any(bit not in (0, 1) for bit in bits.values()):
            raise LaseError(f"{where} sets {bits}, not every input to 0 or 1")
        if not liberty.is_finite_number(total) or total <= 0:
            raise LaseError(f"{where} has total {total!r}, not a positive number of watts")
        assignment = tuple(int(bits[pin]) for pin in inputs)
        if when in whens or assignment in assignments:
            raise LaseError(f"{where} repeats a when string or an input assignment")
        whens.add(when)
        assignments.add(assignment)
        checked.append((when, {pin: int(bits[pin]) for pin in inputs}, float(total)))
    if not checked:
        raise LaseError(f"{cell}: no state to check")
    return checked


def states_text(states: list) -> str:
    lines = []
    for when, bits, total in states:
        pairs = " ".join(f"{pin} {bit}" for pin, bit in bits.items())
        lines.append(f"{{{when}}} {total!r} {{{pairs}}}")
    return "\n".join(lines) + "\n"


def stored_states(kit, build: Path, cell: str, corner: str) -> list:
    """Every open state of a cell at a corner in the results store, as (when, bits, total watts), read by the store's reader."""
    cells = leakage.load_cells(kit, [cell], build)
    with Store(Path(build) / "results") as store:
        frame = Reader(store, kit).leakage(cells, leakage.find_latches(kit, cells), [corner])
    inputs = cells[0][0].pins("input")
    rows = frame[frame["condition"] == "open"]
    return [
        (row["when"], {pin: int(row[f"in_{pin}"]) for pin in inputs}, float(row["power_total"]))
        for _, row in rows.iterrows()
    ]


def write_inputs(library: Path, cell: str, states: list, folder: Path) -> list:
    """Write the netlist, the states file and the deck into the folder, and return the states as checked."""
    pins = cell_pins(library, cell)
    states = checked_states(states, [name for name, direction in pins if direction == "input"], cell)
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cell.v").write_text(netlist_text(cell, pins))
        (folder / "states.txt").write_text(states_text(states))
        (folder / DECK).write_text(template(DECK))
    except OSError as error:
        raise LaseError(f"cannot write the report_power check into {folder}: {error.strerror or error}") from None
    return states


def run_sta(library: Path, states: list, folder: Path) -> list:
    """Run the deck in a folder that write_inputs has filled, and return one row per state."""
    folder = Path(folder)
    environment = dict(os.environ)
    environment.update(
        LASE_LIBRARY=str(Path(library).resolve()),
        LASE_NETLIST="cell.v",
        LASE_TOP=TOP,
        LASE_STATES="states.txt",
        LASE_BOUND=repr(BOUND),
    )
    log = folder / "sta.log"
    status = run_logged(["sta", "-no_init", "-no_splash", "-exit", DECK], folder, log, TIMEOUT, environment)
    if status is None:
        raise LaseError(f"sta ran past {TIMEOUT:g} s in {folder}")
    return parse_output(log.read_text(), states, status, log)


def parse_output(text: str, states: list, status: int, log: Path) -> list:
    """The rows of the deck's output; any line, state or exit status out of place is an error."""
    rows = []
    summary = None
    for number, line in enumerate(text.splitlines(), start=1):
        state = STATE_LINE.fullmatch(line)
        total = SUMMARY_LINE.fullmatch(line)
        if state and summary is None:
            when, expected, reported, error, verdict = state.groups()
            rows.append(PowerRow(when, float(expected), float(reported), float(error), verdict == "pass"))
        elif total and summary is None:
            summary = (int(total[1]), int(total[2]), float(total[3]))
        else:
            raise LaseError(f"{log} line {number}: cannot read {line!r} (sta exit status {status})")
    if summary is None:
        raise LaseError(f"{log}: sta ended without its summary line (exit status {status})")
    found = [row.when for row in rows]
    wanted = [when for when, _, _ in states]
    if found != wanted:
        missing = [when for when in wanted if when not in found]
        extra = [when for when in found if when not in wanted]
        raise LaseError(
            f"{log}: the states reported differ from those given (missing {missing}, extra {extra}, order {found})"
        )
    for row, (_, _, total) in zip(rows, states):
        if not math.isclose(row.expected, total, rel_tol=1e-9):
            raise LaseError(f"{log}: state {row.when} was read as {row.expected:.10e} W, not {total:.10e} W")
        # The printed figures carry 11 digits, so an error under 1e-9 cannot be recomputed from them.
        error = abs(row.reported - row.expected) / row.expected
        printed = math.isclose(error, row.error, rel_tol=1e-2, abs_tol=1e-9)
        judged = (error <= BOUND) == row.passed or math.isclose(error, BOUND, rel_tol=1e-6)
        if not (printed and judged):
            raise LaseError(
                f"{log}: state {row.when} has error {row.error:.3e} and verdict {'pass' if row.passed else 'fail'}, "
                f"where its figures give {error:.3e}"
            )
    failures = [row for row in rows if not row.passed]
    if summary != (len(rows), len(failures), summary[2]) or not math.isclose(summary[2], BOUND):
        raise LaseError(
            f"{log}: the summary {summary} does not agree with {len(rows)} states, {len(failures)} failed, bound {BOUND:g}"
        )
    if status != (1 if failures else 0):
        raise LaseError(f"{log}: sta exit status {status} with {len(failures)} failed states")
    if failures:
        listed = ", ".join(f"{row.when} {row.reported:.4g} W against {row.expected:.4g} W" for row in failures)
        message = f"report_power misses {len(failures)} of {len(rows)} states by over {BOUND:.1%}: {listed}"
        raise ReportPowerMiss(message, rows)
    return rows


def check_report_power(library: Path, cell: str, states: list, folder: Path) -> list:
    """Compare report_power's leakage of a one-cell design with each state's total, the inputs set by set_case_analysis."""
    checked = write_inputs(library, cell, states, folder)
    return run_sta(library, checked, folder)
