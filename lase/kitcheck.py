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
PARTS = {
    "power_channel": "channel",
    "power_nwell": "n-well",
    "power_pwell": "p-well",
    "power_gate": "gate",
    "power_output": "output",
}
PART_COLOURS = {
    "power_channel": "tab:blue",
    "power_nwell": "tab:orange",
    "power_pwell": "tab:green",
    "power_gate": "tab:red",
    "power_output": "tab:purple",
}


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
    """One lase state: pin values (inputs, stored values, driven outputs), its total leakage power and its dominating part."""

    label: str
    values: dict
    power: float
    part: str


@dataclass(frozen=True)
class StateRow:
    label: str
    shipped_when: str
    shipped_value: float
    ours: float
    error: float
    part: str


@dataclass(frozen=True)
class CellComparison:
    cell: str
    rows: tuple
    median_error: float
    worst: StateRow

    def passes(self, bound: float) -> bool:
        return self.median_error <= bound


def dominating_part(cell: str, label: str, parts: dict) -> str:
    """The name of the largest of a state's five power parts, keyed as in PARTS, such as power_nwell.

    Parts are compared by signed value, so a part that flows back into its supply never dominates.
    Of equal parts the one named first in PARTS wins (channel, n-well, p-well, gate, output),
    whatever the order in which the parts are given.
    """
    where = f"kit comparison of {cell}: state {label}"
    unknown = sorted(set(parts) - PARTS.keys())
    if unknown:
        raise LaseError(f"{where}: unknown power part {unknown[0]}")
    for name in PARTS:
        if name not in parts:
            raise LaseError(f"{where}: {name} is missing")
        value = parts[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LaseError(f"{where}: {name} is {value!r}, not a finite number")
    # max keeps the first of equal parts, so ties go by the order of PARTS
    largest = max(PARTS, key=lambda name: parts[name])
    if not parts[largest] > 0:
        raise LaseError(f"{where}: no power part is above zero, so none dominates")
    return largest


def log_ratio(cell: str, row: StateRow) -> float:
    """log10 of our power over the shipped value, above zero where ours is the higher."""
    if not row.ours > 0:
        raise LaseError(
            f"kit comparison of {cell}: state {row.label} has power {row.ours}, "
            "so its ratio to the shipped value has no logarithm"
        )
    return math.log10(row.ours / row.shipped_value)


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
        if state.part not in PARTS:
            raise LaseError(f"kit comparison of {cell}: state {state.label}: unknown power part {state.part!r}")
        rows.append(StateRow(state.label, when, value, state.power, (state.power - value) / value, state.part))
    median = statistics.median(abs(row.error) for row in rows)
    # max keeps the first of equal errors, so ties go to the earlier state
    worst = max(rows, key=lambda row: abs(row.error))
    return CellComparison(cell, tuple(rows), median, worst)


def _percent(fraction: float, signed: bool = False) -> str:
    return f"{fraction * 100:+.1f}%" if signed else f"{fraction * 100:.1f}%"


def _part_counts(rows) -> str:
    counts = {name: sum(1 for row in rows if row.part == name) for name in PARTS}
    return ", ".join(f"{PARTS[name]} {count}" for name, count in counts.items() if count)


def _markdown(comparisons: list, bound: float, figure_link: str, run_note: str) -> str:
    lines = [
        "# Kit leakage comparison",
        "",
        run_note.strip(),
        "",
        "Each lase state is matched to the shipped `leakage_power` group whose `when` holds for it. "
        "The error of a state is its power less the shipped value, relative to the shipped value. "
        f"A cell passes when the median of its absolute errors is at most {bound * 100:g}%. "
        "The part that dominates a state is the largest of the channel, n-well, p-well, gate and output parts "
        "of our power, and the column of dominating parts counts the states each part dominates.",
        "",
        "| cell | states | median error | worst state | worst error | dominating parts | result |",
        "| --- | ---: | ---: | --- | ---: | --- | --- |",
    ]
    for comparison in comparisons:
        result = "pass" if comparison.passes(bound) else "fail"
        lines.append(
            f"| {comparison.cell} | {len(comparison.rows)} | {_percent(comparison.median_error)} "
            f"| `{comparison.worst.label}` | {_percent(comparison.worst.error, signed=True)} "
            f"| {_part_counts(comparison.rows)} | {result} |"
        )
    failing = [c.cell for c in comparisons if not c.passes(bound)]
    lines.append("")
    if failing:
        lines.append(f"Cells that miss the bound are left out of every written library: {', '.join(failing)}.")
    else:
        lines.append("Every cell is within the bound.")
    lines += [
        "",
        "The figure places each state at log10 of our power over the shipped value, so a state right of zero "
        "leaks more in our run than in the shipped table, and colours it by the part that dominates our power. "
        "The upper panel stacks the states of every cell, and the lower panel gives each cell a row with the "
        f"median of its log ratios marked, with dashed lines at the ratios {1 - bound:g} and {1 + bound:g}, where the error equals the bound.",
        "",
        f"![Our power over the shipped value, per state and cell]({figure_link})",
        "",
    ]
    return "\n".join(lines)


def _short_names(cells: list) -> tuple:
    """Cell names without the library prefix they all share, and that prefix."""
    prefixes = {cell.rpartition("__")[0] for cell in cells}
    if len(prefixes) == 1 and all("__" in cell for cell in cells):
        return [cell.rpartition("__")[2] for cell in cells], prefixes.pop() + "__"
    return list(cells), ""


# offsets of a cell's states in its row, taken in order of log ratio so that neighbours do not overlap
_STRIP_OFFSETS = (0.0, 0.22, -0.22, 0.11, -0.11)


def _ratio(logarithm):
    return 10.0**logarithm


def _log(ratio):
    import numpy

    # Matplotlib probes the inverse of the ratio axis at zero, so the warning of log10(0) is silenced.
    with numpy.errstate(divide="ignore"):
        return numpy.log10(ratio)


def _figure(comparisons: list, bound: float) -> bytes:
    import numpy
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch
    from matplotlib.ticker import FixedLocator, MaxNLocator

    ratios = [[log_ratio(c.cell, row) for row in c.rows] for c in comparisons]
    lower, upper = math.log10(1 - bound), math.log10(1 + bound)
    every = [ratio for cell_ratios in ratios for ratio in cell_ratios]
    low, high = min(*every, lower), max(*every, upper)
    # bins of 0.05 decade up to a span of four decades, wider beyond so that a wide spread keeps about 80 bins
    step = 0.05 * math.ceil((high - low) / 4) if high - low > 4 else 0.05
    bins = numpy.arange(math.floor(low / step) - 1, math.ceil(high / step) + 2) * step
    present = [name for name in PARTS if any(row.part == name for c in comparisons for row in c.rows)]

    strip_height = max(1.2, 0.32 * len(comparisons))
    figure = Figure(figsize=(8.5, 3.4 + strip_height + 0.9), layout="constrained")
    FigureCanvasAgg(figure)
    histogram_axes, strip_axes = figure.subplots(2, 1, sharex=True, height_ratios=[3.4, strip_height])

    stacks = {name: [] for name in present}
    for comparison, cell_ratios in zip(comparisons, ratios):
        for row, ratio in zip(comparison.rows, cell_ratios):
            stacks[row.part].append(ratio)
    histogram_axes.hist(list(stacks.values()), bins=bins, stacked=True, color=[PART_COLOURS[name] for name in present])
    histogram_axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    histogram_axes.set_ylabel("states")
    ratio_axis = histogram_axes.secondary_xaxis("top", functions=(_ratio, _log))
    decades = range(math.floor(bins[0]), math.ceil(bins[-1]) + 1)
    steps = (1, 2, 5) if bins[-1] - bins[0] <= 2 else (1,)
    ratio_axis.xaxis.set_major_locator(FixedLocator([step * 10.0**decade for decade in decades for step in steps]))
    ratio_axis.xaxis.set_major_formatter(lambda value, _: f"{value:g}")
    ratio_axis.set_xlabel("ours / shipped")

    names, prefix = _short_names([c.cell for c in comparisons])
    count = len(comparisons)
    for index, (comparison, cell_ratios) in enumerate(zip(comparisons, ratios)):
        row_y = count - 1 - index
        order = sorted(range(len(cell_ratios)), key=lambda i: cell_ratios[i])
        strip_axes.scatter(
            [cell_ratios[i] for i in order],
            [row_y + _STRIP_OFFSETS[rank % len(_STRIP_OFFSETS)] for rank in range(len(order))],
            s=16, color=[PART_COLOURS[comparison.rows[i].part] for i in order], linewidths=0, zorder=3,
        )
        median = statistics.median(cell_ratios)
        strip_axes.plot([median, median], [row_y - 0.4, row_y + 0.4], color="black", linewidth=2, zorder=4)
        if index:
            strip_axes.axhline(row_y + 0.5, color="0.85", linewidth=0.8, zorder=1)
    strip_axes.set_yticks(range(count), list(reversed(names)), fontsize="small")
    strip_axes.set_ylim(-0.5, count - 0.5)
    strip_axes.set_ylabel(f"cell ({prefix})" if prefix else "cell")
    strip_axes.set_xlabel("log10(ours / shipped), above zero where our power is the higher")

    for axes in (histogram_axes, strip_axes):
        axes.axvline(0.0, color="black", linewidth=0.8, zorder=2)
        axes.axvline(lower, color="black", linestyle="--", linewidth=1, zorder=2)
        axes.axvline(upper, color="black", linestyle="--", linewidth=1, zorder=2)
    strip_axes.set_xlim(bins[0], bins[-1])

    handles = [Patch(color=PART_COLOURS[name], label=PARTS[name]) for name in present]
    handles += [
        Line2D([], [], color="black", linewidth=0.8, label="ratio 1"),
        Line2D([], [], color="black", linestyle="--", linewidth=1, label=f"ratios {1 - bound:g} and {1 + bound:g}"),
        Line2D([], [], color="black", linewidth=2, label="cell median"),
    ]
    figure.legend(handles=handles, title="dominating part", fontsize="small", loc="outside right upper")
    figure.suptitle("Our leakage over the shipped value, per state")
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=110)
    return image.getvalue()


def render_report(comparisons, bound: float, markdown: Path, figure: Path, run_note: str) -> tuple:
    """The kit comparison as the text of a Markdown table and the bytes of a PNG of per-state log ratios."""
    comparisons = list(comparisons)
    if not comparisons:
        raise LaseError("kit comparison report: no cell was compared")
    if not (0 < bound < 1):
        raise LaseError(f"kit comparison report: bound {bound} is not a positive fraction below 1")
    if not run_note or not run_note.strip():
        raise LaseError("kit comparison report: the note naming the run is empty")
    link = os.path.relpath(Path(figure).resolve(), Path(markdown).resolve().parent)
    return _markdown(comparisons, bound, link, run_note), _figure(comparisons, bound)
