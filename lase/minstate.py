import csv
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from lase import leakage
from lase.errors import LaseError
from lase.kits import get_kit
from lase.outputs import Outputs, check_paths
from lase.results import Reader, require_store
from lase.store import Store

# The second simulation agrees with the first to 1%, so states closer than that cannot be ranked.
TIE = 0.01
CSV_COLUMNS = ("kit", "cell", "corner", "temperature", "vdd", "role", "state", "when", "stored", "power", "ratio", "tie")
TABLE_COLUMNS = ("role", "state", "when", "stored", "power (W)", "to lowest", "tie")
# The domino paper calls an OR gate wide above four inputs, and takes its sleep temperatures as 25 C and 110 C.
WIDE = 4
ROOM_TEMPERATURE = 25.0
HIGH_TEMPERATURE = 110.0


def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to rank (default: every cell of the kit in the store)")
    parser.add_argument("--csv", action="store_true", help="print the rows as CSV instead of the table")
    parser.add_argument("--report", metavar="FILE", help="also write a Markdown report of every corner to FILE")


@dataclass(frozen=True)
class State:
    label: str
    when: str
    stored: int | None
    inputs: tuple
    power: float
    below_floor: bool
    gmin_shift: float


@dataclass(frozen=True)
class Entry:
    role: str
    state: State
    ratio: float
    tie: bool


@dataclass(frozen=True)
class Ranking:
    """The states of one cell at one corner in the order of the store, each with its inputs in the order of pins."""

    cell: str
    corner: str
    temperature: float
    vdd: float
    pins: tuple
    states: tuple

    @property
    def lowest(self) -> State:
        # min and max keep the first of equal values, so an exact tie goes to the earlier row
        return min(self.states, key=lambda state: state.power)

    @property
    def highest(self) -> State:
        return max(self.states, key=lambda state: state.power)

    @property
    def ratio(self) -> float:
        return self.highest.power / self.lowest.power

    def ties(self, chosen: State) -> list:
        """The other states within 1% of a chosen one, nearest first."""
        close = [
            state for state in self.states
            if state is not chosen and abs(state.power - chosen.power) <= TIE * chosen.power
        ]
        return sorted(close, key=lambda state: abs(state.power - chosen.power))

    def pattern(self, level: int) -> list:
        """Every state whose inputs are all at one level, one per stored value."""
        found = [state for state in self.states if all(bit == level for bit in state.inputs)]
        return sorted(found, key=lambda state: -1 if state.stored is None else state.stored)

    def entries(self) -> list:
        lowest, highest = self.lowest, self.highest
        chosen = [("lowest", lowest, False)] + [("lowest", state, True) for state in self.ties(lowest)]
        chosen += [("highest", highest, False)] + [("highest", state, True) for state in self.ties(highest)]
        chosen += [("all_high", state, False) for state in self.pattern(1)]
        chosen += [("all_low", state, False) for state in self.pattern(0)]
        return [Entry(role, state, state.power / lowest.power, tie) for role, state, tie in chosen]

    @property
    def below_floor(self) -> list:
        return [state for state in self.states if state.below_floor]


def run(args) -> int:
    kit = get_kit(args.kit)
    build = Path(args.build)
    names = list(dict.fromkeys(kit.full_name(name) for name in args.cells))
    check_paths(build, writes=[("report", Path(args.report))] if args.report else [])
    rankings, path = stored_rankings(kit, build, names)
    outputs = Outputs()
    if args.report:
        options = ["--csv"] if args.csv else []
        command = shlex.join(["lase", "minstate", *options, "--report", args.report, *args.cells])
        outputs.add(Path(args.report), render_report(rankings, kit, command, path))
    outputs.write()
    for ranking in rankings:
        low = ranking.below_floor
        if low:
            worst = max(state.gmin_shift for state in low)
            print(
                f"{ranking.cell} at {ranking.corner}: {len(low)} of {len(ranking.states)} states below the numerical "
                f"floor ({', '.join(state.when for state in low)}), moving by up to {worst:.1%} between the two gmin settings",
                file=sys.stderr,
            )
    if args.csv:
        write_csv(rankings, kit.name, sys.stdout)
    else:
        print(render_table(rankings, kit, path))
    return 0


def stored_rankings(kit, build: Path, names: list) -> tuple:
    """The rankings of the named cells, or of every cell of the kit in the store, and the path of the file read."""
    folder = build / "results"
    path = folder / "leakage.csv"
    require_store(folder)
    with Store(folder) as store:
        reader = Reader(store, kit)
        cells, latches = leakage.stored_cells(reader, names, build)
        if not cells:
            raise LaseError(f"results store {path} holds no open row of kit {kit.name}")
        frame = reader.leakage(cells, latches)
    return read_rankings(frame, path, cells), path


def read_rankings(frame: pd.DataFrame, path: Path, cells: list) -> list:
    """The ranking of every cell at each of its corners, from rows that the store's reader has checked."""
    rankings = []
    for cell, _ in cells:
        rows = frame[(frame["cell"] == cell.name) & (frame["condition"] == "open")]
        pins = tuple(cell.pins("input"))
        corners = [
            corner_ranking(corner_rows, path, cell.name, corner, pins)
            for corner, corner_rows in rows.groupby("corner", sort=False)
        ]
        rankings += sorted(corners, key=lambda ranking: (ranking.temperature, ranking.vdd, ranking.corner))
    return rankings


def corner_ranking(rows: pd.DataFrame, path: Path, cell: str, corner: str, pins: tuple) -> Ranking:
    states = []
    for _, row in rows.iterrows():
        power = float(row["power_total"])
        if power <= 0:
            raise LaseError(
                f"results store {path}: {cell} at {corner} state {row['when']} has power_total {power:g} W, which is not "
                "above zero, so the states cannot be ranked by ratio"
            )
        stored = row["stored"]
        states.append(
            State(
                label=row["state"], when=row["when"], stored=None if stored is None or stored != stored else int(stored),
                inputs=tuple(int(row[f"in_{pin}"]) for pin in pins), power=power, below_floor=bool(row["below_floor"]),
                gmin_shift=float(row["gmin_shift"]),
            )
        )
    first = rows.iloc[0]
    return Ranking(cell, corner, float(first["temperature"]), float(first["vdd"]), pins, tuple(states))


def power_text(value: float) -> str:
    return f"{value:.3e}"


def ratio_text(value: float) -> str:
    return f"{value:.3f}"


def stored_text(state: State) -> str:
    return "" if state.stored is None else str(state.stored)


def render_table(rankings: list, kit, path: Path) -> str:
    lines = [f"total leakage power in W from {path}; a tie is within {TIE:.0%} of the lowest or highest"]
    for ranking in rankings:
        lines += [
            "",
            f"{kit.short_name(ranking.cell)} at {ranking.corner} ({ranking.temperature:g} C, {ranking.vdd:g} V): "
            f"{len(ranking.states)} states, highest/lowest {ratio_text(ranking.ratio)}",
        ]
        body = [
            (entry.role, entry.state.label, entry.state.when, stored_text(entry.state), power_text(entry.state.power),
             ratio_text(entry.ratio), "tie" if entry.tie else "")
            for entry in ranking.entries()
        ]
        widths = [max(len(text) for text in column) for column in zip(TABLE_COLUMNS, *body)]
        for fields in [TABLE_COLUMNS, *body]:
            lines.append("  " + "  ".join(text.ljust(width) for text, width in zip(fields, widths)).rstrip())
    return "\n".join(lines)


def write_csv(rankings: list, kit: str, stream) -> None:
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(CSV_COLUMNS)
    for ranking in rankings:
        for entry in ranking.entries():
            state = entry.state
            writer.writerow(
                [kit, ranking.cell, ranking.corner, ranking.temperature, ranking.vdd, entry.role, state.label,
                 state.when, stored_text(state), repr(state.power), repr(entry.ratio), entry.tie]
            )


@dataclass(frozen=True)
class Pair:
    """One all-high state against one all-low state, with the one that leaks less, or "alike" within 1%."""

    high: State
    low: State

    @property
    def less(self) -> str:
        if abs(self.high.power - self.low.power) <= TIE * min(self.high.power, self.low.power):
            return "alike"
        return "all-high" if self.high.power < self.low.power else "all-low"

    @property
    def factor(self) -> float:
        return max(self.high.power, self.low.power) / min(self.high.power, self.low.power)

    def text(self) -> str:
        high = "all high" + ("" if self.high.stored is None else f" with stored {self.high.stored}")
        low = "all low" + ("" if self.low.stored is None else f" with stored {self.low.stored}")
        if self.less == "alike":
            return f"{high} and {low} leak alike within {TIE:.0%}"
        larger, smaller = (low, high) if self.less == "all-high" else (high, low)
        return f"{larger} leaks {ratio_text(self.factor)} times as much as {smaller}"


def pairs(ranking: Ranking) -> list:
    return [Pair(high, low) for high in ranking.pattern(1) for low in ranking.pattern(0)]


def factors(chosen: list) -> str:
    low, high = ratio_text(min(pair.factor for pair in chosen)), ratio_text(max(pair.factor for pair in chosen))
    return low if low == high else f"{low} to {high}"


def choice(ranking: Ranking) -> tuple:
    """Which of the all-high and all-low states leaks less: all-high, all-low, alike or mixed, a table entry and a phrase."""
    chosen = pairs(ranking)
    kinds = {pair.less for pair in chosen}
    if kinds == {"alike"}:
        return "alike", f"alike within {TIE:.0%}", f"the all-high and all-low states leak alike, within {TIE:.0%}"
    if len(kinds) == 1:
        kind = kinds.pop()
        entry = f"{kind.replace('-', ' ')}, by {factors(chosen)}"
        return kind, entry, f"the {kind} state leaks less, by a factor of {factors(chosen)}"
    details = ", and ".join(pair.text() for pair in chosen)
    return "mixed", "by stored value", f"which state leaks less depends on the stored value ({details})"


def paper_choice(temperature: float, inputs: int) -> tuple | None:
    """The domino paper's sleep state for a gate of this many inputs at this temperature, and why."""
    if temperature == ROOM_TEMPERATURE:
        return "all-low", "CLIL for most gates at room temperature"
    if temperature == HIGH_TEMPERATURE:
        if inputs > WIDE:
            return "all-low", "CLIL for wide gates at high temperature"
        return "all-high", "CHIH for low fan-in gates at high temperature"
    return None


def verdict(ranking: Ranking, corner_label: str) -> str:
    kind, _, phrase = choice(ranking)
    paper = paper_choice(ranking.temperature, len(ranking.pins))
    if paper is None:
        return f"at {corner_label} {phrase}, a temperature the paper does not study"
    expected, finding = paper
    if kind == expected:
        return f"at {corner_label} {phrase}, as the paper finds {finding}"
    return f"at {corner_label} {phrase}, where the paper finds {finding}"


def states_text(states: list) -> str:
    return ", ".join(power_text(state.power) + ("" if state.stored is None else f" (stored {state.stored})") for state in states)


def when_text(chosen: State, ties: list) -> str:
    if not ties:
        return f"`{chosen.when}`"
    return f"`{chosen.when}` and {len(ties)} tie{'s' if len(ties) > 1 else ''}"


def render_report(rankings: list, kit, command: str, path: Path) -> str:
    if not rankings:
        raise LaseError("minstate report: no cell was ranked")
    lines = [
        "# Lowest- and highest-leakage states",
        "",
        f"Written by `{command}` from {path}, kit {kit.name}.",
        "",
        "Each state's power is its total leakage power from all sources, in W. States within "
        f"{TIE:.0%} of the lowest or the highest are listed beside it as ties, because the second simulation agrees "
        "to 1%. The all-inputs-high and all-inputs-low states stand for the CHIH and CLIL sleep states of the domino "
        "paper, in which the clock and the inputs are all high or all low. A latch lists each stored value that an "
        "input pattern holds.",
    ]
    corners = {}
    for ranking in rankings:
        corners.setdefault((ranking.temperature, ranking.vdd, ranking.corner), []).append(ranking)
    for (temperature, vdd, corner), group in sorted(corners.items()):
        lines += [
            "",
            f"## {temperature:g} C, {vdd:g} V ({corner})",
            "",
            "| cell | inputs | states | lowest | lowest (W) | highest | highest (W) | highest / lowest | "
            "all high (W) | all low (W) | leaks less |",
            "| --- | ---: | ---: | --- | ---: | --- | ---: | ---: | ---: | ---: | --- |",
        ]
        for ranking in group:
            lowest, highest = ranking.lowest, ranking.highest
            lines.append(
                f"| {kit.short_name(ranking.cell)} | {len(ranking.pins)} | {len(ranking.states)} | "
                f"{when_text(lowest, ranking.ties(lowest))} | {power_text(lowest.power)} | "
                f"{when_text(highest, ranking.ties(highest))} | {power_text(highest.power)} | {ratio_text(ranking.ratio)} | "
                f"{states_text(ranking.pattern(1))} | {states_text(ranking.pattern(0))} | {choice(ranking)[1]} |"
            )
    lines += [
        "",
        "## Sleep states beside the domino paper",
        "",
        "The domino paper takes 25 C and 110 C as the lower and upper sleep temperatures of a microprocessor die "
        "(section II). It finds CHIH best "
        "for low fan-in gates at high temperature, and CLIL for wide gates, those of more than four inputs, at high "
        "temperature and for most gates at room temperature (introduction). Its gates are dual-threshold domino OR "
        "gates, whose clock goes high or low with the inputs. A cell's fan-in here is its number of inputs.",
        "",
    ]
    by_cell = {}
    for ranking in rankings:
        by_cell.setdefault(ranking.cell, []).append(ranking)
    for cell, cell_rankings in by_cell.items():
        temperatures = [ranking.temperature for ranking in cell_rankings]
        clauses = []
        for ranking in cell_rankings:
            label = f"{ranking.temperature:g} C"
            if temperatures.count(ranking.temperature) > 1:
                label += f" and {ranking.vdd:g} V"
            clauses.append(verdict(ranking, label))
        inputs = len(cell_rankings[0].pins)
        lines.append(f"- {kit.short_name(cell)}, {inputs} input{'s' if inputs > 1 else ''}: " + ", and ".join(clauses) + ".")
    low = [ranking for ranking in rankings if ranking.below_floor]
    if low:
        lines += ["", "States below the numerical floor, whose totals move by more than 1% between the two gmin settings:", ""]
        for ranking in low:
            lines.append(
                f"- {kit.short_name(ranking.cell)} at {ranking.corner}: "
                + ", ".join(f"`{state.when}`" for state in ranking.below_floor)
            )
    lines.append("")
    return "\n".join(lines)
