import io
import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from lase import leakage, liberty, stack
from lase.errors import LaseError
from lase.kits import Kit, corner_name, get_kit
from lase.outputs import Outputs, check_paths
from lase.results import Reader, require_store
from lase.store import Store

NWELL_SHARE = 0.9
NWELL = "n-well current"
# Ranges that the planning runs on plain netlists found, by device class (design review P10).
PLANNING = {
    "off nfet_01v8 channel": "0.9 to 7.5",
    "off pfet_01v8_hvt channel": "96 to 1270",
    NWELL: "none held (nor4_1 with all inputs high 0.038 pW against 2.7 pW)",
}


@dataclass
class GapState:
    cell: str
    when: str
    shipped: float
    total: float
    nwell: float
    channel: float = math.nan
    channel_class: str = ""
    predicted: float = math.nan
    classes: list = field(default_factory=list)


@dataclass
class Gap:
    cell: str
    part: str
    states: list
    factors: list
    shares: list
    fitted: list

    @property
    def median(self) -> float:
        return statistics.median(self.factors)


def channel_class(kit: Kit, paths: list) -> tuple:
    """The one model of every off device that carries current, as a class name and its polarity."""
    models = {device.model for path in paths for device in path.upper + path.lower}
    if len(models) != 1:
        return "", ""
    model = models.pop()
    return f"off {kit.short_device(model)} channel", kit.polarity(model)


def gap_states(kit: Kit, cell, devices: list, rows, shipped: dict, scale: float, fits: dict, latch=None) -> list:
    """Each state of a cell with its shipped value and our parts, in watts, and the classes it serves."""
    found = []
    for _, row in rows.iterrows():
        when = row["when"]
        if when not in shipped:
            raise LaseError(f"kit gap of {cell.name}: state {when} has no shipped value")
        vdd = float(row["vdd"])
        total = float(row["power_total"])
        if not (total > 0 and math.isfinite(total)):
            raise LaseError(f"kit gap of {cell.name}: state {when} has total power {total}")
        state = GapState(cell.name, when, shipped[when] * scale, total, float(row["power_nwell"]))
        paths, _ = stack.state_paths(kit, cell, devices, row, latch)
        name, polarity = channel_class(kit, paths)
        if name:
            rail = kit.supply("primary_power" if polarity == "p" else "primary_ground").pin
            # the channel current is read at the rail at the devices' source end, as lase predict does
            state.channel = vdd * float(row[f"i_{rail}"]) * (1 if polarity == "p" else -1)
            state.channel_class = name
            state.classes.append(name)
            for path in paths:
                stack.predict_path(path, fits, float(row["temperature"]), vdd)
            if all(path.kind != "unmodelled" for path in paths):
                state.predicted = vdd * sum(path.current for path in paths)
        if state.nwell >= NWELL_SHARE * total:
            state.classes.append(NWELL)
        found.append(state)
    return found


def gaps(states: list) -> list:
    """Per cell and class, the shipped value over ours in every state that the class serves."""
    grouped = {}
    for state in states:
        for part in state.classes:
            ours = state.nwell if part == NWELL else state.channel
            if not (ours > 0 and math.isfinite(ours)):
                raise LaseError(f"kit gap of {state.cell}: state {state.when} has {part} {ours} W")
            gap = grouped.setdefault((state.cell, part), Gap(state.cell, part, [], [], [], []))
            gap.states.append(state.when)
            gap.factors.append(state.shipped / ours)
            gap.shares.append(ours / state.total)
            if part != NWELL and not math.isnan(state.predicted):
                gap.fitted.append(state.shipped / state.predicted)
    return [grouped[key] for key in sorted(grouped)]


def _factor(value: float) -> str:
    return f"{value:.3g}"


def table_lines(found: list) -> list:
    lines = [
        "| cell | part | states | share of our total | shipped over ours, median | smallest | largest | shipped over the fits, median |",
        "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |",
    ]
    for gap in found:
        if gap.part == NWELL:
            fitted = "no fit of this part"
        else:
            fitted = _factor(statistics.median(gap.fitted)) if gap.fitted else "not modelled"
        lines.append(
            f"| {gap.cell} | {gap.part} | {len(gap.states)} | {statistics.median(gap.shares) * 100:.1f}% "
            f"| {_factor(gap.median)} | {_factor(min(gap.factors))} | {_factor(max(gap.factors))} | {fitted} |"
        )
    return lines


def summary_lines(found: list) -> list:
    lines = [
        "| part | cells | cell medians, shipped over ours | every state, shipped over ours | planning runs (design review P10) |",
        "| --- | ---: | --- | --- | --- |",
    ]
    parts = {}
    for gap in found:
        parts.setdefault(gap.part, []).append(gap)
    for part, items in sorted(parts.items()):
        medians = sorted(gap.median for gap in items)
        factors = sorted(factor for gap in items for factor in gap.factors)
        lines.append(
            f"| {part} | {len(items)} | {_span(medians)} | {_span(factors)} | {PLANNING.get(part, 'not measured')} |"
        )
    return lines


def nwell_lines(found: list) -> list:
    """A sentence on the states whose shipped value lies below our n-well part alone, per cell."""
    below = [(gap.cell, min(gap.factors)) for gap in found if gap.part == NWELL and min(gap.factors) < 1]
    if not below:
        return ["No state has a shipped value below its n-well part alone."]
    cells = ", ".join(f"{cell.split('__')[-1]} {factor:.3g}" for cell, factor in below)
    return [
        "A shipped value below the n-well part of the same state, a factor under 1, cannot hold that part. "
        f"The smallest such factor of each cell that has one is {cells}."
    ]


def _span(values: list) -> str:
    return _factor(values[0]) if values[0] == values[-1] else f"{_factor(values[0])} to {_factor(values[-1])}"


def plot(found: list) -> bytes:
    from matplotlib import colormaps
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    cells = sorted({gap.cell for gap in found})
    parts = sorted({gap.part for gap in found})
    palette = colormaps["tab10"]
    figure = Figure(figsize=(8, 1.2 + 0.5 * len(cells)))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    offsets = {part: (index - (len(parts) - 1) / 2) * 0.22 for index, part in enumerate(parts)}
    for index, part in enumerate(parts):
        xs, ys, medians = [], [], []
        for gap in found:
            if gap.part != part:
                continue
            y = cells.index(gap.cell) + offsets[part]
            xs += [math.log10(f) for f in gap.factors]
            ys += [y] * len(gap.factors)
            medians.append((math.log10(gap.median), y))
        axes.scatter(xs, ys, s=14, color=palette(index), alpha=0.6, label=part)
        axes.scatter([m[0] for m in medians], [m[1] for m in medians], s=90, marker="|", color=palette(index))
    axes.axvline(0, color="black", linewidth=1)
    axes.set_yticks(range(len(cells)), [cell.split("__")[-1] for cell in cells])
    axes.set_xlabel("log10 of shipped over ours (the bar marks each cell's median)")
    axes.set_title("Kit gap by part, tt 25 C")
    axes.legend(fontsize="small", loc="best")
    figure.tight_layout()
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=120)
    return image.getvalue()


def report(found: list, command: str, store: Path, shipped_name: str, image_name: str) -> str:
    return "\n".join(
        [
            "# Kit gap",
            "",
            f"Written by `{command}` from {store}/leakage.csv and {store}/fits.csv, against the shipped {shipped_name}.",
            "",
            "Each state of a cell at tt 25 C is split into the parts that lase measures. The channel part is "
            "the current of the rail at the source end of the off devices that carry it, times VDD: VPWR for "
            "PMOS, VGND for NMOS, as `lase predict` reads it. A state serves a device class when every off "
            "device on a path between a high and a low node is of that one model, found by switch-level "
            "evaluation of the extracted netlist. It serves the n-well class when the n-well part, VPB's "
            f"current times VDD, is at least {NWELL_SHARE * 100:g}% of its total. The factor is the shipped "
            "value over our part, so a factor above 1 means that the shipped table holds more than the loaded "
            "models give for that part. The last column sets the shipped value over the current that the fits "
            "of `lase fit` predict for the same paths (eq. 17 for single devices, eq. 21 for stacks of two), "
            "where every path is modelled.",
            "",
            "## By part",
            "",
            *summary_lines(found),
            "",
            *nwell_lines(found),
            "",
            "## By cell",
            "",
            *table_lines(found),
            "",
            f"![Shipped over ours per state and part]({image_name})",
            "",
        ]
    )


def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to study (default: the sample cells)")
    parser.add_argument("--corner", default="tt", help="process corner of the stored rows and fits (default: %(default)s)")
    parser.add_argument("--report", help="also write the study as a Markdown report to this file, with a PNG beside it")


def study(kit: Kit, process: str, names: list, build: Path) -> list:
    header = liberty.read_header(kit)
    nominal_temperature = float(header.get_attribute("nom_temperature"))
    nominal_voltage = float(header.get_attribute("nom_voltage"))
    nominal_corner = corner_name(process, nominal_temperature, nominal_voltage)
    require_store(build / "results")
    with Store(build / "results") as store:
        reader = Reader(store, kit)
        cells, latches = leakage.stored_cells(reader, names, build)
        frame = reader.leakage(cells, latches, [nominal_corner])
        stored = stack.stored_devices(kit, reader.cells([]), build, reader.path("leakage.csv"))
        fits = stack.at_supply(stack.read_fits(reader, process, stored), nominal_voltage)
    comparisons = {c.cell: c for c in leakage.compare_with_kit(kit, header, frame, cells, nominal_corner)}
    scale = liberty.leakage_scale(header)
    states = []
    for cell, netlist in cells:
        rows = frame[(frame["cell"] == cell.name) & (frame["condition"] == "open")]
        shipped = {row.label: row.shipped_value for row in comparisons[cell.name].rows}
        devices = stack.read_devices(kit, netlist, cell.name)
        try:
            states += gap_states(kit, cell, devices, rows, shipped, scale, fits, latches.get(cell.name))
        except stack.MissingFit as missing:
            raise missing.remedy(kit, process) from None
    return gaps(states)


def run(args) -> int:
    kit = get_kit(args.kit)
    build = Path(args.build)
    names = list(dict.fromkeys(kit.full_name(name) for name in args.cells or leakage.SAMPLE_CELLS))
    if args.report:
        check_paths(build, writes=[("report", Path(args.report)), ("its plot", Path(args.report).with_suffix(".png"))])
    found = study(kit, args.corner, names, build)
    if not found:
        raise LaseError("no state of the cells is served by one device class or by the n-well current")
    for line in summary_lines(found) + [""] + nwell_lines(found) + [""] + table_lines(found):
        print(line)
    if args.report:
        markdown = Path(args.report)
        image = markdown.with_suffix(".png")
        command = "lase kitgap " + " ".join(kit.short_name(name) for name in names)
        shipped_name = kit.liberty_path(kit.nominal_liberty).name
        outputs = Outputs()
        outputs.add(markdown, report(found, command, build / "results", shipped_name, image.name))
        outputs.add(image, plot(found))
        outputs.write()
    return 0
