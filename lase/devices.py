import io
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from scipy import stats

from lase import leakage, liberty, stack
from lase.decks import template
from lase.errors import LaseError
from lase.kits import Kit, get_kit
from lase.models import model_lines
from lase.outputs import Outputs, check_paths
from lase.results import (
    DIBL_START, LEAST_POINTS, LEAST_SPAN, STEP, Geometry, Reader, check_fit, choose_geometry, require_store,
    thermal_voltage,
)
from lase.spice import Deck, run_decks
from lase.store import Store

LOW_DRAIN = 0.05
FLOOR = 100 * leakage.ABSTOL
# The local swing is taken only above 1e-15 A. Near 1e-16 A a current is resolved to about 1% (abstol
# 1e-18 A), which moves a swing by central differences over 10 mV by up to 3%, so the steepest point
# of a sweep fell on such a point.
SWING_FLOOR = 1000 * leakage.ABSTOL
SWING_SPREAD = 0.10
# A sweep value within this of zero is the point at zero, since ngspice steps a sweep by repeated addition.
ZERO = STEP / 10
RAW = "fit.raw"
SCALE = "v(v-sweep)"
SOURCES = {"source": "vs", "drain": "vd", "body": "vb", "gate": "vg"}
SWEEPS = ("gate", "gate_50mv", "drain")
COLUMNS = (
    "kit", "process", "model", "polarity", "vdd", "temperature", "width", "length", "geometry",
    "slope_factor", "swing", "slope_low", "slope_high", "slope_points", "slope_residual",
    "slope_factor_50mv", "swing_50mv", "slope_low_50mv", "slope_high_50mv",
    "dibl_exponent", "dibl_low", "dibl_high", "dibl_points", "dibl_residual",
    "lambda_d", "lambda_d_shift", "off_current", "off_current_fit", "cache_key",
)


@dataclass(frozen=True)
class Device:
    model: str
    polarity: str
    width: float
    length: float


@dataclass
class FitJob:
    model: str
    polarity: str
    geometry: Geometry
    deck: Deck


@dataclass(frozen=True)
class SweepData:
    """One sweep in the polarity's sense: the swept |V| and the magnitude of each terminal's current."""

    voltage: np.ndarray
    source: np.ndarray
    drain: np.ndarray
    body: np.ndarray
    gate: np.ndarray


@dataclass(frozen=True)
class Line:
    """A least-squares line of ln I on |V|, with the range of |V| it was fitted over."""

    slope: float
    intercept: float
    low: float
    high: float
    points: int
    residual: float

    def current(self, voltage) -> np.ndarray:
        return np.exp(self.intercept + self.slope * np.asarray(voltage, dtype=float))


@dataclass
class Fit:
    model: str
    temperature: float
    sweeps: dict
    lines: dict
    row: dict


def add_arguments(parser) -> None:
    parser.add_argument(
        "models", nargs="*", metavar="MODEL",
        help="device models to fit, with or without the kit's prefix, besides those of the cells in the store",
    )
    parser.add_argument("--corner", default="tt", help="process corner of the models (default: %(default)s)")
    parser.add_argument("--temp", default="25,110", help="temperatures in C, comma separated (default: %(default)s)")
    parser.add_argument("--vdd", help="supply in V (default: the kit's nominal voltage)")
    parser.add_argument("--reports", default="reports", help="folder of the fit report and plots (default: %(default)s)")


def sweep_title(sweep: str, vdd: float) -> str:
    return {
        "gate": f"Vgs sweep at |Vds| = {vdd:g} V",
        "gate_50mv": f"Vgs sweep at |Vds| = {LOW_DRAIN * 1000:g} mV",
        "drain": "Vds sweep at Vgs = 0",
    }[sweep]


def netlist_devices(kit: Kit, netlists: list) -> list:
    """Every transistor of the netlists, with its full model name, polarity, width and length in um.

    Each netlist holds the cell named by its file name, as lase extract writes it.
    """
    return [
        Device(device.model, device.polarity, device.width, device.length)
        for netlist in netlists
        for device in stack.read_devices(kit, netlist, Path(netlist).stem)
    ]


def sweep_lines(polarity: str, vdd: float, temperature: float) -> list:
    """The three sweeps at one temperature, with the drain and gate at the polarity's sign."""
    sign = 1 if polarity == "n" else -1

    def volts(value: float) -> str:
        return f"{sign * value:.6g}"

    gate = f"dc vg {volts(-vdd)} {volts(vdd)} {volts(STEP)}"
    write = f"write {RAW} " + " ".join(f"i({source})" for source in SOURCES.values())
    return [
        f"option temp={temperature:g}",
        f"alter vd dc={volts(vdd)}",
        gate,
        write,
        f"alter vd dc={volts(LOW_DRAIN)}",
        gate,
        write,
        "alter vg dc=0",
        f"dc vd 0 {volts(vdd)} {volts(STEP)}",
        write,
    ]


def fit_deck(kit: Kit, process: str, model: str, polarity: str, geometry: Geometry, vdd: float, temperatures: list) -> Deck:
    """One deck of a model at a process corner, which loads the models once and sweeps at every temperature."""
    sweeps, manifest = [], []
    for temperature in temperatures:
        sweeps += sweep_lines(polarity, vdd, temperature)
        manifest += [{"temperature": temperature, "sweep": sweep} for sweep in SWEEPS]
    text = template("fit.sp").format(
        model=model,
        width=f"{geometry.width:g}",
        length=f"{geometry.length:g}",
        vdd=f"{vdd:g}",
        models=model_lines(kit, process, {model: "lase fit"}),
        gmin=f"{leakage.GMIN:g}",
        abstol=f"{leakage.ABSTOL:g}",
        sweeps="\n".join(sweeps),
    )
    return Deck(
        name=f"fit {model} {process} {vdd:g} V",
        text=text,
        raw=RAW,
        plots=len(manifest),
        vectors=(SCALE, *(f"i({source})" for source in SOURCES.values())),
        manifest=manifest,
    )


def run_fit_decks(jobs: list, cache: Path, vdd: float) -> list:
    """Run the decks together. A failure names the model of its deck, found by the cache key in the message, and its sweep."""
    try:
        return run_decks([job.deck for job in jobs], cache, label="fit decks")
    except LaseError as error:
        text = str(error)
        for job in jobs:
            if job.deck.key(cache) not in text:
                continue
            where = job.model
            plot = re.search(r"\bplot (\d+) ", text)
            if plot and int(plot.group(1)) < len(job.deck.manifest):
                entry = job.deck.manifest[int(plot.group(1))]
                where += f" at {entry['temperature']:g} C, {sweep_title(entry['sweep'], vdd)}"
            raise LaseError(f"{where}: {error}") from None
        raise


def sweep_data(plot, polarity: str, where: str) -> SweepData:
    """A plot of the deck as magnitudes: the swept voltage in the polarity's sense and each terminal's current."""
    sign = 1 if polarity == "n" else -1
    columns = {}
    for name, vector in (("voltage", SCALE), *((terminal, f"i({source})") for terminal, source in SOURCES.items())):
        if vector not in plot:
            raise LaseError(f"{where}: the plot has no vector {vector}")
        values = np.asarray(plot[vector], dtype=float)
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise LaseError(f"{where}: {vector} is {values[bad[0]]} at point {bad[0]}")
        columns[name] = sign * values if name == "voltage" else np.abs(values)
    if columns["voltage"].size < 3:
        raise LaseError(f"{where}: {columns['voltage'].size} points, too few to fit")
    if not np.all(np.diff(columns["voltage"]) > 0):
        raise LaseError(f"{where}: the swept voltage does not rise at every step")
    return SweepData(**columns)


def least_squares(voltage: np.ndarray, current: np.ndarray) -> Line:
    logs = np.log(current)
    fit = stats.linregress(voltage, logs)
    residual = float(np.max(np.abs(logs - (fit.intercept + fit.slope * voltage))))
    return Line(float(fit.slope), float(fit.intercept), float(voltage[0]), float(voltage[-1]), len(voltage), residual)


def local_swing(voltage: np.ndarray, current: np.ndarray) -> np.ndarray:
    """Swing in V per decade at each point by central differences of ln I, inf where it is not defined.

    A point, or a neighbour of it, at or below the swing floor has no swing, and neither has a point
    where the current falls.
    """
    swing = np.full(voltage.size, np.inf)
    above = current > SWING_FLOOR
    logs = np.log(np.where(above, current, 1.0))
    slope = (logs[2:] - logs[:-2]) / (voltage[2:] - voltage[:-2])
    useful = above[:-2] & above[1:-1] & above[2:] & (slope > 0)
    swing[1:-1][useful] = math.log(10) / slope[useful]
    return swing


def fit_range(swing: np.ndarray) -> tuple:
    """The first and last index of the run of points around the steepest whose swing is within 10% of it."""
    steepest = int(np.argmin(swing))
    limit = swing[steepest] * (1 + SWING_SPREAD)
    first = last = steepest
    while first > 0 and swing[first - 1] <= limit:
        first -= 1
    while last < swing.size - 1 and swing[last + 1] <= limit:
        last += 1
    return first, last


def subthreshold_fit(voltage: np.ndarray, current: np.ndarray, where: str) -> Line:
    """The slope of eq. 17 of the domino paper, fitted on a Vgs sweep of the source current.

    Points at or below 1e-15 A (1000 times abstol) are dropped. The local swing comes from central
    differences of ln I, and the fit range is the contiguous run of points around the steepest point
    whose local swing is within 10% of the steepest. A range of fewer than 5 points, or spanning under
    50 mV, is no subthreshold region. ln I is then fitted by least squares on |Vgs| over that range.
    """
    swing = local_swing(voltage, current)
    if not np.isfinite(swing).any():
        raise LaseError(
            f"{where}: no subthreshold region, the source current never rises over three points above {SWING_FLOOR:g} A"
        )
    first, last = fit_range(swing)
    steepest = int(np.argmin(swing))
    points, span = last - first + 1, voltage[last] - voltage[first]
    if points < LEAST_POINTS or span < LEAST_SPAN - 1e-9:
        raise LaseError(
            f"{where}: no subthreshold region, the swing stays within {SWING_SPREAD:.0%} of its steepest, "
            f"{swing[steepest] * 1000:.1f} mV/decade at {voltage[steepest]:.3f} V, over {points} points and "
            f"{span * 1000:.0f} mV, where {LEAST_POINTS} points and {LEAST_SPAN * 1000:.0f} mV are needed"
        )
    return least_squares(voltage[first : last + 1], current[first : last + 1])


def dibl_fit(voltage: np.ndarray, current: np.ndarray, temperature: float, vdd: float, where: str) -> Line:
    """The DIBL exponent of eqs. 3 and 4 of the sleep transistor paper, fitted on the Vds sweep at Vgs = 0.

    ln I of the source current is fitted by least squares on |Vds| from 10 vT, where the factor
    1 - exp(-Vds/vT) of eq. 16 is within 5e-5 of 1, up to VDD.
    """
    start = DIBL_START * thermal_voltage(temperature)
    inside = (voltage >= start - 1e-9) & (voltage <= vdd + 1e-9)
    count = int(inside.sum())
    span = float(voltage[inside][-1] - voltage[inside][0]) if count else 0.0
    if count < LEAST_POINTS or span < LEAST_SPAN - 1e-9:
        raise LaseError(
            f"{where}: {count} points over {span * 1000:.0f} mV from 10 vT ({start:.3f} V) to {vdd:g} V, where the DIBL "
            f"fit needs {LEAST_POINTS} points and {LEAST_SPAN * 1000:.0f} mV"
        )
    low = np.flatnonzero(inside & (current <= FLOOR))
    if low.size:
        raise LaseError(
            f"{where}: the source current is {current[low[0]]:.3g} A at |Vds| = {voltage[low[0]]:.3f} V, at or below "
            f"the floor of {FLOOR:g} A inside the DIBL fit range"
        )
    return least_squares(voltage[inside], current[inside])


def current_at_zero(sweep: SweepData, where: str) -> float:
    index = int(np.argmin(np.abs(sweep.voltage)))
    if abs(sweep.voltage[index]) > ZERO:
        raise LaseError(f"{where}: no point at Vgs = 0, the nearest is {sweep.voltage[index]:.4f} V")
    return float(sweep.source[index])


def shift_dibl(high: SweepData, high_line: Line, low: SweepData, low_line: Line, vdd: float, where: str) -> float:
    """lambda_d from the |Vgs| shift between the two Vgs sweeps at the geometric middle of the currents in both fit ranges."""
    gates = []
    ranges = []
    for sweep, line in ((high, high_line), (low, low_line)):
        inside = (sweep.voltage >= line.low) & (sweep.voltage <= line.high)
        logs = np.log(sweep.source[inside])
        if not np.all(np.diff(logs) > 0):
            raise LaseError(f"{where}: the source current does not rise at every step of a fit range")
        ranges.append((sweep.voltage[inside], logs))
    bottom = max(logs[0] for _, logs in ranges)
    top = min(logs[-1] for _, logs in ranges)
    if bottom >= top:
        raise LaseError(f"{where}: the fit ranges of the two Vgs sweeps share no current, so lambda_d has no check by shift")
    level = (bottom + top) / 2
    for voltage, logs in ranges:
        gates.append(float(np.interp(level, logs, voltage)))
    return (gates[1] - gates[0]) / (vdd - LOW_DRAIN)


def measure(kit: Kit, process: str, job: FitJob, result, vdd: float) -> list:
    """The fits of one model's deck at each of its temperatures."""
    plots = {}
    for entry, plot in zip(job.deck.manifest, result.plots):
        plots[(entry["temperature"], entry["sweep"])] = plot
    fits = []
    for temperature in dict.fromkeys(entry["temperature"] for entry in job.deck.manifest):
        places = {sweep: f"{job.model} at {temperature:g} C, {sweep_title(sweep, vdd)}" for sweep in SWEEPS}
        sweeps = {sweep: sweep_data(plots[(temperature, sweep)], job.polarity, places[sweep]) for sweep in SWEEPS}
        thermal = thermal_voltage(temperature)
        slope = subthreshold_fit(sweeps["gate"].voltage, sweeps["gate"].source, places["gate"])
        slope_low = subthreshold_fit(sweeps["gate_50mv"].voltage, sweeps["gate_50mv"].source, places["gate_50mv"])
        dibl = dibl_fit(sweeps["drain"].voltage, sweeps["drain"].source, temperature, vdd, places["drain"])
        swing = math.log(10) / slope.slope
        row = {
            "kit": kit.name,
            "process": process,
            "model": job.model,
            "polarity": job.polarity,
            "vdd": vdd,
            "temperature": temperature,
            "width": job.geometry.width,
            "length": job.geometry.length,
            "geometry": job.geometry.text,
            "slope_factor": 1 / (slope.slope * thermal),
            "swing": swing,
            "slope_low": slope.low,
            "slope_high": slope.high,
            "slope_points": slope.points,
            "slope_residual": slope.residual,
            "slope_factor_50mv": 1 / (slope_low.slope * thermal),
            "swing_50mv": math.log(10) / slope_low.slope,
            "slope_low_50mv": slope_low.low,
            "slope_high_50mv": slope_low.high,
            "dibl_exponent": dibl.slope,
            "dibl_low": dibl.low,
            "dibl_high": dibl.high,
            "dibl_points": dibl.points,
            "dibl_residual": dibl.residual,
            "lambda_d": dibl.slope * swing / math.log(10),
            "lambda_d_shift": shift_dibl(
                sweeps["gate"], slope, sweeps["gate_50mv"], slope_low, vdd, f"{job.model} at {temperature:g} C"
            ),
            "off_current": current_at_zero(sweeps["gate"], places["gate"]),
            "off_current_fit": float(slope.current(0.0)),
            "cache_key": result.key,
        }
        lines = {"gate": slope, "gate_50mv": slope_low, "drain": dibl}
        fits.append(Fit(job.model, temperature, sweeps, lines, row))
    return fits


def run(args) -> int:
    kit = get_kit(args.kit)
    build = Path(args.build)
    process = args.corner
    kit.model_section(process)
    temperatures = leakage.parse_temperatures(args.temp)
    supply = None if args.vdd is None else leakage.parse_supply(args.vdd)
    check_paths(build, folders=[("report folder", Path(args.reports))])
    vdd = float(liberty.read_header(kit).get_attribute("nom_voltage")) if supply is None else supply
    kit.check_model_temperatures(temperatures)
    conditions = liberty.conditions_note(kit, temperatures, vdd)
    named = [kit.device_model(name) for name in args.models]

    # models of the cells in the store
    require_store(build / "results")
    with Store(build / "results") as store:
        reader = Reader(store, kit)
        path = reader.path("leakage.csv")
        cells = reader.cells([])
    devices = stack.stored_devices(kit, cells, build, path)
    models = sorted(set(named) | {device.model for device in devices})
    if not models:
        raise LaseError(
            f"no model to fit: name one, or run lase leak so that {path} holds cells of {kit.name} whose netlists have devices"
        )

    jobs = []
    for model in models:
        polarity = kit.polarity(model)
        geometry = choose_geometry(model, polarity, devices)
        jobs.append(FitJob(model, polarity, geometry, fit_deck(kit, process, model, polarity, geometry, vdd, temperatures)))
    results = run_fit_decks(jobs, build / "cache", vdd)
    print(f"{len(results)} decks, {sum(result.cached for result in results)} from the cache")
    fits = {job.model: measure(kit, process, job, result, vdd) for job, result in zip(jobs, results)}
    for model_fits in fits.values():
        for fit in model_fits:
            check_fit(fit.row, f"{fit.model} at {fit.temperature:g} C", kit)

    reports = Path(args.reports)
    markdown = reports / "fit.md"
    outputs = Outputs()
    images = {}
    for model, model_fits in fits.items():
        image = reports / f"fit_{kit.short_device(model)}.png"
        outputs.add(image, render_plot(model, model_fits, vdd))
        images[model] = os.path.relpath(image, markdown.parent)
    command = " ".join(["lase fit", *args.models, "--corner", process, "--temp", args.temp, "--vdd", f"{vdd:g}"])
    note = (
        f"Written by `{command}` into {build / 'results' / 'fits.csv'}, with the models of process corner {process} "
        f"and the netlists of {len(cells)} cells in {path}." + (f" {conditions}" if conditions else "")
    )
    outputs.add(markdown, render_report(fits, images, vdd, note))
    rows = [fit.row for model_fits in fits.values() for fit in model_fits]
    with Store(build / "results") as store:
        store.stage("fits.csv", pd.DataFrame(rows, columns=list(COLUMNS), index=[0] * len(rows)))
        outputs.commit(store)
    for row in rows:
        print(
            f"{row['model']} at {row['temperature']:g} C: n {row['slope_factor']:.3f}, S {row['swing'] * 1000:.1f} mV/decade "
            f"over {row['slope_low']:.3f} to {row['slope_high']:.3f} V, DIBL {row['dibl_exponent']:.3f}/V, lambda_d "
            f"{row['lambda_d']:.4f} ({row['lambda_d_shift']:.4f} by shift), off {row['off_current']:.3e} A "
            f"({row['off_current_fit']:.3e} A fitted)"
        )
    print(f"{markdown}: {len(models)} models")
    if conditions:
        print(conditions, file=sys.stderr)
    return 0


def render_report(fits: dict, images: dict, vdd: float, note: str) -> str:
    """The fit report: how the deck and the fits work, one table of every model and temperature, and the plots."""
    if not fits:
        raise LaseError("fit report: no model was fitted")
    lines = [
        "# Device fits",
        "",
        note,
        "",
        "Each model has one deck at its process corner, which loads the models once and, at each temperature, sweeps "
        f"one device at the width and length given below. Source and body are at 0 V. |Vgs| runs from "
        f"{-vdd:g} V to {vdd:g} V at |Vds| = {vdd:g} V and at {LOW_DRAIN * 1000:g} mV, and |Vds| from 0 to "
        f"{vdd:g} V at Vgs = 0, in {STEP * 1000:g} mV steps. Every fit uses the source current, because an off hvt "
        "PMOS sends most of its drain current into the n-well.",
        "",
        f"The slope of eq. 17 of the domino paper is fitted on each Vgs sweep. Points at or below {SWING_FLOOR:g} A are dropped, "
        "the local swing comes from central differences of ln I, and the fit range is the contiguous run of points "
        f"around the steepest point whose swing is within {SWING_SPREAD:.0%} of the steepest. A range needs "
        f"{LEAST_POINTS} points over {LEAST_SPAN * 1000:g} mV. ln I is fitted by least squares, giving n = 1 / (b vT) "
        "and S = ln(10) n vT.",
        "",
        f"The DIBL exponent alpha of eqs. 3 and 4 of the sleep transistor paper is the least-squares slope of ln I on "
        f"|Vds| from {DIBL_START} vT to {vdd:g} V on the Vds sweep, and lambda_d = alpha S / ln(10). lambda_d by shift is "
        "the |Vgs| shift between the two Vgs sweeps at one current inside both fit ranges, over "
        f"{vdd - LOW_DRAIN:g} V, as a check on the first. The measured off current is the source current at Vgs = 0 and "
        f"|Vds| = {vdd:g} V, and the fitted one is the slope fit at Vgs = 0.",
        "",
        "| model | T (C) | n | S (mV/decade) | slope range, abs(Vgs) (V) | alpha (1/V) | lambda_d | lambda_d by shift "
        "| off current, measured (A) | off current, fitted (A) | W/L (um) | geometry |",
        "| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: | --- | --- |",
    ]
    for model, model_fits in fits.items():
        for fit in model_fits:
            row = fit.row
            lines.append(
                f"| {model} | {row['temperature']:g} | {row['slope_factor']:.3f} | {row['swing'] * 1000:.1f} | "
                f"{row['slope_low']:.3f} to {row['slope_high']:.3f} | {row['dibl_exponent']:.3f} | {row['lambda_d']:.4f} | "
                f"{row['lambda_d_shift']:.4f} | {row['off_current']:.3e} | {row['off_current_fit']:.3e} | "
                f"{row['width']:g}/{row['length']:g} | {row['geometry']} |"
            )
    lines.append("")
    for model, link in images.items():
        lines += [f"![Sweeps and fits of {model}]({link})", ""]
    return "\n".join(lines)


def render_plot(model: str, fits: list, vdd: float) -> bytes:
    """The three sweeps of a model at each temperature on a log current axis, with each fit over its range."""
    from matplotlib import colormaps
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(13, 4.5))
    FigureCanvasAgg(figure)
    palette = colormaps["tab10"]
    for index, sweep in enumerate(SWEEPS):
        axes = figure.add_subplot(1, len(SWEEPS), index + 1)
        for number, fit in enumerate(fits):
            data, line = fit.sweeps[sweep], fit.lines[sweep]
            colour = palette(number % palette.N)
            # Currents at or below the floor are left out, since a log axis has no zero.
            source = np.where(data.source > FLOOR, data.source, np.nan)
            drain = np.where(data.drain > FLOOR, data.drain, np.nan)
            axes.plot(data.voltage, source, color=colour, linewidth=1.2, label=f"source, {fit.temperature:g} C")
            axes.plot(data.voltage, drain, color=colour, linewidth=1.0, linestyle="--", label=f"drain, {fit.temperature:g} C")
            span = np.linspace(line.low, line.high, 50)
            axes.plot(span, line.current(span), color="black", linewidth=2.2, alpha=0.45,
                      label="fit over its range" if number == 0 else None)
        axes.set_yscale("log")
        axes.set_xlabel("|Vds| (V)" if sweep == "drain" else "|Vgs| (V)")
        axes.set_ylabel("|I| (A)")
        axes.set_title(sweep_title(sweep, vdd), fontsize="medium")
        axes.grid(True, which="major", linewidth=0.3)
        if index == 0:
            axes.legend(fontsize="x-small", loc="lower right")
    figure.suptitle(model)
    figure.tight_layout()
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=100)
    return image.getvalue()
