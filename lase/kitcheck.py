import functools
import io
import itertools
import math
import os
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from lase.errors import LaseError
from lase.logic import parse_expression

# Strings and comments are taken whole so that a brace or a cell header inside them is not read.
# The lookahead on the first character makes the scan of a 13 MB library about a third faster.
_TOKEN = re.compile(
    r'(?=["/{}c])(?:'
    r'"[^"\\]*(?:\\.[^"\\]*)*"'
    r"|/\*.*?\*/"
    r"|//[^\n]*"
    r"|[{}]"
    r'|"|/\*'
    r'|\bcell\s*\(\s*"?([^"()\s]+)"?\s*\))',
    re.S,
)
_UNIT = re.compile(r"\s*([0-9]+(?:\.[0-9]*)?)\s*([munpfa]?)W\s*")
_PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
STORAGE_GROUPS = ("latch", "ff", "statetable", "latch_bank", "ff_bank")


@dataclass(frozen=True)
class _Library:
    text: str
    header_end: int
    cells: dict


def _line(text: str, offset: int) -> int:
    return text.count("\n", 0, offset) + 1


# The modification time and size are part of the cache key, so an edited file is read again.
@functools.lru_cache(maxsize=2)
def _index(path: str, modified: int, size: int) -> _Library:
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LaseError(f"cannot read Liberty {path}: {error}") from None
    depth = 0
    cells = {}
    header_end = None
    open_cell = None
    expect_brace = None
    for match in _TOKEN.finditer(text):
        token = match.group()
        if expect_brace is not None:
            if token != "{" or text[expect_brace[2] : match.start()].strip():
                raise LaseError(f"Liberty {path} line {_line(text, expect_brace[1])}: cell {expect_brace[0]} has no group body")
            expect_brace = None
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth < 0:
                raise LaseError(f"Liberty {path} line {_line(text, match.start())}: '}}' closes no group")
            if open_cell is not None and depth == 1:
                name, start = open_cell
                cells[name] = (start, match.end())
                open_cell = None
        elif token == '"':
            raise LaseError(f"Liberty {path} line {_line(text, match.start())}: string is not closed")
        elif token == "/*":
            raise LaseError(f"Liberty {path} line {_line(text, match.start())}: comment is not closed")
        elif match.group(1) is not None and depth == 1:
            name = match.group(1)
            if name in cells:
                raise LaseError(f"Liberty {path} line {_line(text, match.start())}: cell {name} appears twice")
            if header_end is None:
                header_end = match.start()
            open_cell = (name, match.start())
            expect_brace = (name, match.start(), match.end())
    if expect_brace is not None:
        raise LaseError(f"Liberty {path}: cell {expect_brace[0]} has no group body")
    if depth != 0:
        where = f"cell {open_cell[0]}" if open_cell else "the library"
        raise LaseError(f"Liberty {path}: {where} is not closed, {depth} group(s) left open at the end of the file")
    return _Library(text, len(text) if header_end is None else header_end, cells)


def _library(lib_path: Path) -> _Library:
    path = Path(lib_path)
    try:
        status = path.stat()
    except OSError as error:
        raise LaseError(f"cannot read Liberty {path}: {error.strerror}") from None
    if not path.is_file():
        raise LaseError(f"Liberty {path} is not a file")
    return _index(str(path.resolve()), status.st_mtime_ns, status.st_size)


def _text(value) -> str:
    return value.value if isinstance(value, EscapedString) else str(value)


def _parse(text: str, path: Path, what: str):
    try:
        return parse_liberty(text)
    except LibertyParserError as error:
        raise LaseError(f"cannot parse {what} of Liberty {path}: {error}") from None


def leakage_power_unit(lib_path: Path) -> tuple:
    """The library's leakage_power_unit as written, such as "1nW", and its size in watts."""
    library = _library(lib_path)
    header = _parse(library.text[: library.header_end] + "\n}\n", lib_path, "the header")
    unit = header.get("leakage_power_unit")
    if unit is None:
        raise LaseError(f"Liberty {lib_path} has no leakage_power_unit in its header")
    unit = _text(unit)
    match = _UNIT.fullmatch(unit)
    if not match:
        raise LaseError(f"Liberty {lib_path}: leakage_power_unit {unit!r} is not a power unit")
    return unit, float(match.group(1)) * _PREFIXES[match.group(2)]


def _cell_group(lib_path: Path, cell: str):
    library = _library(lib_path)
    if cell not in library.cells:
        raise LaseError(f"Liberty {lib_path} has no cell {cell}")
    start, end = library.cells[cell]
    # Parsing the whole library costs seconds, so only this cell's group is parsed, inside a stand-in library.
    wrapped = _parse("library (lase_cut) {\n" + library.text[start:end] + "\n}\n", lib_path, f"cell {cell}")
    groups = wrapped.get_groups("cell")
    if len(groups) != 1:
        raise LaseError(f"Liberty {lib_path}: cell {cell} did not parse as one group")
    return groups[0]


def storage_groups(lib_path: Path, cell: str) -> list:
    """The groups of one cell that describe a stored value (latch, ff, statetable and their banks), in file order."""
    return [group.group_name for group in _cell_group(lib_path, cell).groups if group.group_name in STORAGE_GROUPS]


def shipped_leakage(lib_path: Path, cell: str) -> list:
    """The (when, value) pairs of one cell's leakage_power groups, in the file's leakage_power_unit."""
    pairs = []
    for number, group in enumerate(_cell_group(lib_path, cell).get_groups("leakage_power"), start=1):
        when = group.get("when")
        value = group.get("value")
        if when is None:
            raise LaseError(f"Liberty {lib_path}: cell {cell} leakage_power group {number} has no when")
        if value is None:
            raise LaseError(f"Liberty {lib_path}: cell {cell} leakage_power group {number} has no value")
        try:
            number_value = float(_text(value))
        except ValueError:
            raise LaseError(f"Liberty {lib_path}: cell {cell} leakage_power value {_text(value)!r} is not a number") from None
        if not math.isfinite(number_value):
            raise LaseError(f"Liberty {lib_path}: cell {cell} leakage_power value {_text(value)!r} is not finite")
        pairs.append((_text(when), number_value))
    return pairs


@dataclass(frozen=True)
class State:
    """One lase state: pin values (inputs, stored values, driven outputs) and its total leakage power."""

    label: str
    values: dict
    power: float


@dataclass(frozen=True)
class StateRow:
    label: str
    shipped_when: str
    shipped_value: float
    ours: float
    error: float


@dataclass(frozen=True)
class CellComparison:
    cell: str
    rows: tuple
    median_error: float
    worst: StateRow

    def passes(self, bound: float) -> bool:
        return self.median_error <= bound


def _holds(expression, values: dict) -> bool:
    # A name the state lacks, such as a floating output, may take either value, so the
    # group matches only when its when is true for every value of the missing names.
    missing = sorted(expression.names() - values.keys())
    for assignment in itertools.product((0, 1), repeat=len(missing)):
        if not expression.evaluate({**values, **dict(zip(missing, assignment))}):
            return False
    return True


def compare_cell(cell: str, states: list, shipped: list) -> CellComparison:
    """Match every state to the one shipped group whose when holds for it and measure the relative error."""
    states = list(states)
    shipped = list(shipped)
    if not states:
        raise LaseError(f"kit comparison of {cell}: no lase state to compare")
    if not shipped:
        raise LaseError(f"kit comparison of {cell}: the shipped library has no leakage_power group for it")
    groups = []
    for when, value in shipped:
        try:
            expression = parse_expression(when)
        except LaseError as error:
            raise LaseError(f"kit comparison of {cell}: shipped when: {error}") from None
        if not math.isfinite(value) or value <= 0:
            raise LaseError(f"kit comparison of {cell}: shipped value {value} of when {when} is not above zero")
        groups.append((when, value, expression))
    rows = []
    for state in states:
        values = {name: value for name, value in state.values.items() if value is not None}
        try:
            matches = [group for group in groups if _holds(group[2], values)]
        except LaseError as error:
            raise LaseError(f"kit comparison of {cell}: state {state.label}: {error}") from None
        if not matches:
            raise LaseError(f"kit comparison of {cell}: state {state.label} matches no shipped leakage_power group")
        if len(matches) > 1:
            whens = ", ".join(group[0] for group in matches)
            raise LaseError(f"kit comparison of {cell}: state {state.label} matches {len(matches)} shipped groups ({whens})")
        when, value, _ = matches[0]
        if not math.isfinite(state.power):
            raise LaseError(f"kit comparison of {cell}: state {state.label} has power {state.power}")
        rows.append(StateRow(state.label, when, value, state.power, (state.power - value) / value))
    median = statistics.median(abs(row.error) for row in rows)
    # max keeps the first of equal errors, so ties go to the earlier state
    worst = max(rows, key=lambda row: abs(row.error))
    return CellComparison(cell, tuple(rows), median, worst)


def _percent(fraction: float, signed: bool = False) -> str:
    return f"{fraction * 100:+.1f}%" if signed else f"{fraction * 100:.1f}%"


def _markdown(comparisons: list, bound: float, histogram_link: str, run_note: str) -> str:
    lines = [
        "# Kit leakage comparison",
        "",
        run_note.strip(),
        "",
        "Each lase state is matched to the shipped `leakage_power` group whose `when` holds for it. "
        "The error of a state is its power less the shipped value, relative to the shipped value. "
        f"A cell passes when the median of its absolute errors is at most {bound * 100:g}%.",
        "",
        "| cell | states | median error | worst state | worst error | result |",
        "| --- | ---: | ---: | --- | ---: | --- |",
    ]
    for comparison in comparisons:
        result = "pass" if comparison.passes(bound) else "fail"
        lines.append(
            f"| {comparison.cell} | {len(comparison.rows)} | {_percent(comparison.median_error)} "
            f"| `{comparison.worst.label}` | {_percent(comparison.worst.error, signed=True)} | {result} |"
        )
    failing = [c.cell for c in comparisons if not c.passes(bound)]
    lines.append("")
    if failing:
        lines.append(f"Cells that miss the bound are left out of every written library: {', '.join(failing)}.")
    else:
        lines.append("Every cell is within the bound.")
    lines += ["", f"![Per-state error against the shipped library]({histogram_link})", ""]
    return "\n".join(lines)


def _histogram(comparisons: list, bound: float) -> bytes:
    import numpy
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    # Errors below 0.1% are drawn in the first bin, since a log axis has no zero.
    floor = 0.1
    raw = [[abs(row.error) * 100 for row in c.rows] for c in comparisons]
    errors = [numpy.maximum(e, floor) for e in raw]
    clipped = any(min(e) < floor for e in raw)
    smallest = min(float(numpy.min(e)) for e in errors)
    largest = max(float(numpy.max(e)) for e in errors)
    bottom = math.floor(math.log10(min(smallest, bound * 100)))
    top = math.ceil(math.log10(max(largest, bound * 100) * 1.0001))
    bins = numpy.logspace(bottom, top, 5 * (top - bottom) + 1)
    figure = Figure(figsize=(7, 4))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    colours = [_colour(i, len(comparisons)) for i in range(len(comparisons))]
    axes.hist(errors, bins=bins, stacked=True, color=colours, label=[c.cell for c in comparisons])
    axes.axvline(bound * 100, color="black", linestyle="--", linewidth=1, label=f"bound {bound * 100:g}% (median)")
    axes.set_xscale("log")
    label = "absolute error against the shipped value (%)"
    axes.set_xlabel(label + (", below 0.1% drawn at 0.1%" if clipped else ""))
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_ylabel("states")
    axes.set_title("Per-state leakage error")
    axes.legend(fontsize="small")
    figure.tight_layout()
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=120)
    return image.getvalue()


def _colour(index: int, count: int):
    from matplotlib import colormaps

    palette = colormaps["tab10" if count <= 10 else "tab20"]
    return palette(index % palette.N)


def render_report(comparisons, bound: float, markdown: Path, histogram: Path, run_note: str) -> tuple:
    """The kit comparison as the text of a Markdown table and the bytes of a PNG histogram of per-state errors."""
    comparisons = list(comparisons)
    if not comparisons:
        raise LaseError("kit comparison report: no cell was compared")
    if not (bound > 0 and math.isfinite(bound)):
        raise LaseError(f"kit comparison report: bound {bound} is not a positive fraction")
    if not run_note or not run_note.strip():
        raise LaseError("kit comparison report: the note naming the run is empty")
    link = os.path.relpath(Path(histogram).resolve(), Path(markdown).resolve().parent)
    return _markdown(comparisons, bound, link, run_note), _histogram(comparisons, bound)
