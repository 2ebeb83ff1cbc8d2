import bisect
import io
import math
import os
import sys
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import pandas as pd

from lase import capacitance, leakage, liberty, lvs, verify
from lase.errors import LaseError, UsageError
from lase.kits import corner_name, get_kit
from lase.outputs import Outputs
from lase.results import Reader, checked, pin_capacitances, refuse_direct_corner
from lase.spice import run_decks
from lase.store import Store

TEMPERATURE_STEP = 10
SUPPLY_STEP = 100
FINE_TEMPERATURE_STEP = 1
FINE_SUPPLY_STEP = 10
# Check points sit a quarter of the grid inside its edges, off every whole degree and every 10 mV, so that none can be the requested corner.
CHECK_FRACTIONS = (0.25, 0.75)
STATE_BOUND = 0.05
CURRENT_FLOOR = 5e-12
KELVIN = 273.15


@dataclass(frozen=True)
class Grid:
    """Grid points in whole degrees C and whole millivolts, so that no sum of steps lands off a point."""

    name: str
    temperatures: tuple
    supplies: tuple

    def points(self) -> list:
        return list(product(self.temperatures, self.supplies))

    def checks(self, temperature: int, supply: int) -> list:
        """The requested corner, then four points at a quarter and three quarters of each axis, none a grid point."""
        low, high = self.temperatures[0], self.temperatures[-1]
        bottom, top = self.supplies[0], self.supplies[-1]
        points = [(float(temperature), float(supply))]
        for first, second in product(CHECK_FRACTIONS, CHECK_FRACTIONS):
            points.append((low + first * (high - low), bottom + second * (top - bottom)))
        for index, point in enumerate(points):
            if point[0] in self.temperatures and point[1] in self.supplies:
                raise LaseError(f"check point {point_label(*point)} is a point of the {self.name} grid")
            if point in points[:index]:
                raise LaseError(f"check point {point_label(*point)} is taken twice on the {self.name} grid")
        return points

    def describe(self) -> str:
        temperatures = " and ".join(f"{t} C" for t in self.temperatures)
        supplies = " and ".join(f"{v / 1000:g} V" for v in self.supplies)
        return f"{temperatures} by {supplies}"


def bracket(value: int, step: int) -> tuple:
    """The grid interval around a value; one on a grid line is centred on it, so that it never becomes a grid point."""
    if value % step:
        low = value - value % step
        return low, low + step
    return value - step // 2, value + step // 2


def coarse_grid(temperature: int, supply: int) -> Grid:
    return Grid("coarse", bracket(temperature, TEMPERATURE_STEP), bracket(supply, SUPPLY_STEP))


def fine_grid(temperature: int, supply: int) -> Grid:
    temperatures = (temperature - FINE_TEMPERATURE_STEP, temperature + FINE_TEMPERATURE_STEP)
    supplies = (supply - FINE_SUPPLY_STEP, supply + FINE_SUPPLY_STEP)
    return Grid("fine", temperatures, supplies)


def point_label(temperature: float, supply: float) -> str:
    """A point as text, from degrees C and millivolts."""
    return f"{temperature:g} C {supply / 1000:g} V"


def _interval(axis: list, value: float, name: str, where: str) -> int:
    if not (math.isfinite(value) and axis[0] <= value <= axis[-1]):
        raise LaseError(f"{where}: {name} {value:.10g} is outside the grid, which spans {axis[0]:g} to {axis[-1]:g}")
    return min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)


def interpolate(table: dict, temperature: float, supply: float, logarithmic: bool = True, where: str = "grid") -> float:
    """The value at a temperature (C) and supply (mV) from a table of grid points (C, mV).

    The interpolation is linear in 1/T (kelvin) and in the supply between the four neighbours, on the
    logarithm of the values when logarithmic, so that a leakage growing exponentially in either is
    followed piece by piece.
    """
    temperatures = sorted({t for t, _ in table})
    supplies = sorted({v for _, v in table})
    if len(temperatures) < 2 or len(supplies) < 2:
        raise LaseError(f"{where}: a grid needs two temperatures and two supplies, not {len(table)} points")
    for point in product(temperatures, supplies):
        if point not in table:
            raise LaseError(f"{where}: no value at grid point {point_label(*point)}")
        value = table[point]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LaseError(f"{where}: value {value!r} at {point_label(*point)} is not a finite number")
        if logarithmic and value <= 0:
            raise LaseError(f"{where}: value {value!r} at {point_label(*point)} is not positive, so it has no logarithm")
    i = _interval(temperatures, temperature, "temperature", where)
    j = _interval(supplies, supply, "supply", where)
    if temperature in temperatures and supply in supplies:
        return float(table[(temperature, supply)])
    t0, t1 = temperatures[i], temperatures[i + 1]
    v0, v1 = supplies[j], supplies[j + 1]

    def inverse(t):
        return 1.0 / (t + KELVIN)

    u = (inverse(temperature) - inverse(t0)) / (inverse(t1) - inverse(t0))
    w = (supply - v0) / (v1 - v0)
    f = math.log if logarithmic else float
    value = (
        (1 - u) * (1 - w) * f(table[(t0, v0)])
        + u * (1 - w) * f(table[(t1, v0)])
        + (1 - u) * w * f(table[(t0, v1)])
        + u * w * f(table[(t1, v1)])
    )
    return math.exp(value) if logarithmic else value


@dataclass(frozen=True)
class Check:
    """One state at one check point: the interpolated value against its direct run."""

    cell: str
    state: str
    when: str
    grid: str
    temperature: float
    supply: float
    interpolated: float
    direct: float
    corner: bool

    @property
    def point(self) -> str:
        return point_label(self.temperature, self.supply)

    @property
    def error(self) -> float:
        return abs(self.interpolated - self.direct)

    @property
    def relative(self) -> float:
        if self.direct == 0:
            return 0.0 if self.error == 0 else math.inf
        return self.error / abs(self.direct)

    @property
    def written_relative(self) -> float:
        """The error as the second simulation takes it, against the interpolated value that is written."""
        if self.interpolated == 0:
            return 0.0 if self.error == 0 else math.inf
        return self.error / abs(self.interpolated)

    @property
    def bound(self) -> float:
        return max(STATE_BOUND * abs(self.direct), CURRENT_FLOOR * self.supply / 1000)

    @property
    def margin(self) -> float:
        return self.error / self.bound

    @property
    def passed(self) -> bool:
        return self.error <= self.bound

    @property
    def corner_passed(self) -> bool:
        """At the requested corner, the second simulation's rule, with the interpolated value as the written one."""
        return not self.corner or verify.within(self.direct, self.interpolated, self.supply / 1000)


def state_check(cell, state, when, grid, temperature, supply, interpolated, direct, corner) -> Check:
    for name, value in (("interpolated", interpolated), ("direct", direct)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LaseError(f"{cell} state {when} at {point_label(temperature, supply)}: {name} value {value!r} is not a finite number")
    return Check(cell, state, when, grid, temperature, supply, float(interpolated), float(direct), corner)


def worst(checks: list, key=lambda check: check.margin) -> Check:
    """The check with the largest key, the first of equal ones."""
    if not checks:
        raise LaseError("no check point to rank")
    return max(checks, key=key)


@dataclass(frozen=True)
class Verdict:
    cell: str
    grid: Grid
    checks: tuple

    @property
    def worst(self) -> Check:
        return worst(list(self.checks))

    @property
    def worst_relative(self) -> Check:
        return worst(list(self.checks), key=lambda check: check.relative)

    @property
    def corner_checks(self) -> list:
        return [check for check in self.checks if check.corner]

    @property
    def worst_corner(self) -> Check:
        return worst(self.corner_checks, key=lambda check: check.written_relative)

    @property
    def passed(self) -> bool:
        if not self.corner_checks:
            raise LaseError(f"{self.cell}: no check at the requested corner")
        return all(check.passed and check.corner_passed for check in self.checks)

    def summary(self) -> str:
        state, corner = self.worst, self.worst_corner
        return (
            f"{self.cell} on the {self.grid.name} grid ({self.grid.describe()}): worst state {state.when} at "
            f"{state.point}, error {state.error:.3g} W against {state.bound:.3g} W ({state.relative:.2%}); "
            f"at the corner worst {corner.when} {corner.written_relative:.2%} of the written value against 1%"
        )


def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to scale (default: the sample cells)")
    parser.add_argument("--temp", required=True, help="temperature of the derived corner, whole degrees C")
    parser.add_argument("--vdd", required=True, help="supply of the derived corner, V, at most two decimals")
    parser.add_argument("--corner", default="tt", help="process corner of the models (default: %(default)s)")
    parser.add_argument("--reports", default="reports", help="folder of the scale report (default: %(default)s)")


def requested_corner(temperature_text: str, supply_text: str) -> tuple:
    """The corner as whole degrees and whole millivolts."""
    temperatures = leakage.parse_temperatures(temperature_text)
    if len(temperatures) != 1:
        raise UsageError(f"--temp takes one temperature, not {temperature_text!r}")
    supply = leakage.parse_supply(supply_text)
    temperature = round(temperatures[0])
    millivolts = round(supply * 1000)
    low = min(coarse_grid(temperature, millivolts).temperatures[0], temperature - FINE_TEMPERATURE_STEP)
    if low < leakage.ABSOLUTE_ZERO:
        raise UsageError(f"--temp {temperature_text}: its grid reaches {low} C, below absolute zero")
    bottom = min(coarse_grid(temperature, millivolts).supplies[0], millivolts - FINE_SUPPLY_STEP)
    if bottom <= 0:
        raise UsageError(f"--vdd {supply_text}: its grid reaches {bottom / 1000:g} V, which is not a positive supply")
    return temperature, millivolts


@dataclass
class PointJob:
    job: object
    supply: int
    voltages: dict


def leakage_jobs(kit, process, header, cells, latches, points: list) -> list:
    """One deck per cell, supply and stored value, looping over the temperatures of the points at that supply."""
    by_supply = {}
    for temperature, supply in points:
        temperatures = by_supply.setdefault(supply, [])
        if temperature not in temperatures:
            temperatures.append(temperature)
    jobs = []
    for cell, netlist in cells:
        latch = latches.get(cell.name)
        for supply, temperatures in sorted(by_supply.items()):
            vdd = supply / 1000
            voltages = leakage.supply_voltages(kit, header, vdd)
            for stored in (None,) if latch is None else (0, 1):
                job = leakage.leakage_deck(kit, process, cell, netlist, voltages, vdd, sorted(temperatures), latch, stored)
                jobs.append(PointJob(job, supply, voltages))
    return jobs


def capacitance_jobs(kit, process, header, cells, latches, functions, grid: Grid) -> list:
    """The capacitance decks of every input and three-state output at each supply of the grid."""
    jobs = []
    for cell, netlist in cells:
        floating = {pin: f.three_state for pin, f in functions[cell.name].items() if f.three_state}
        pins = capacitance.measured_pins(cell, floating)
        for supply in grid.supplies:
            vdd = supply / 1000
            voltages = leakage.supply_voltages(kit, header, vdd)
            jobs += capacitance.capacitance_decks(
                kit, process, cell, netlist, voltages, vdd, list(grid.temperatures), pins, latches.get(cell.name)
            )
    return jobs


def measured_rows(kit, process, jobs: list, results: list, corner: str, grid: Grid, checks: list) -> list:
    """Rows of every grid point and check point, each tagged with its grid, role and point."""
    roles = {point: "grid" for point in grid.points()}
    roles.update({point: "check" for point in checks})
    rows = []
    for point_job, result in zip(jobs, results):
        vdd = point_job.supply / 1000
        for row in leakage.measure(kit, process, point_job.job, result, point_job.voltages, vdd, corner):
            point = (row["temperature"], float(point_job.supply))
            if point not in roles:
                raise LaseError(f"{row['cell']}: deck point {point_label(*point)} is neither a grid nor a check point")
            rows.append(
                {**row, "grid": grid.name, "role": roles[point], "point": point_label(*point), "supply_mv": point[1]}
            )
    return rows


def checked_points(frame: pd.DataFrame, cells, path: Path, latches, nominal, nominal_corner: str) -> pd.DataFrame:
    """Every row checked as lase leak checks its rows, each point taken as a corner of its own.

    The functions of the nominal corner must hold at every grid point, three-state outputs included.
    """
    points = frame.copy()
    points["corner"] = points["point"]
    points = checked(points, cells, path, latches)
    grid = points[points["role"] == "grid"]
    labels = list(dict.fromkeys(grid["point"]))
    temperatures = [float(grid[grid["point"] == label]["temperature"].iloc[0]) for label in labels]
    nominal_temperature = float(nominal["temperature"].iloc[0])
    leakage.cell_functions(
        pd.concat([nominal, grid], ignore_index=True), cells, latches, [nominal_corner] + labels,
        [nominal_temperature] + temperatures, nominal_corner, float(nominal["vdd"].iloc[0]),
    )
    return points


@dataclass(frozen=True)
class Written:
    when: str
    power: float
    below_floor: bool
    gmin_shift: float


def judge(points: pd.DataFrame, cell: str, grid: Grid, checks: list, corner_point: tuple) -> tuple:
    """The verdict of one cell on one grid, and each state's interpolated total at the corner, by state label."""
    rows = points[(points["cell"] == cell) & (points["grid"] == grid.name) & (points["condition"] == "open")]
    results, written = [], {}
    for state, state_rows in rows.groupby("state", sort=False):
        when = str(state_rows["when"].iloc[0])
        where = f"{cell} state {when} on the {grid.name} grid"
        table, found = {}, {}
        for _, row in state_rows.iterrows():
            point = (float(row["temperature"]), float(row["supply_mv"]))
            if not all(math.isfinite(coordinate) for coordinate in point):
                raise LaseError(
                    f"{where}: the row of point {row['point']} gives temperature {point[0]:g} C and "
                    f"supply {point[1]:g} mV, not finite numbers"
                )
            place = table if row["role"] == "grid" else found
            if point in place:
                raise LaseError(f"{where}: point {point_label(*point)} is held twice")
            place[point] = row
        values = {point: float(row["power_total"]) for point, row in table.items()}
        for point in checks:
            if point not in found:
                raise LaseError(f"{where}: no direct run at check point {point_label(*point)}")
            value = interpolate(values, *point, where=where)
            direct = float(found[point]["power_total"])
            results.append(state_check(cell, state, when, grid.name, *point, value, direct, point == corner_point))
        floor = [bool(row["below_floor"]) for row in table.values()]
        shifts = [float(row["gmin_shift"]) for row in table.values()]
        written[state] = Written(when, interpolate(values, *corner_point, where=where), any(floor), max(shifts))
    if not results:
        raise LaseError(f"{cell} has no state on the {grid.name} grid")
    return Verdict(cell, grid, tuple(results)), written


def interpolated_capacitances(figures: dict, cells: list, process: str, corner: str, grid: Grid, point: tuple) -> dict:
    """Rise and fall capacitance of every pin at the corner, interpolated linearly between the grid points."""
    values = {}
    names = {grid_point: corner_name(process, grid_point[0], grid_point[1] / 1000) for grid_point in grid.points()}
    for cell in cells:
        pins = sorted({pin for (name, at, pin) in figures if name == cell and at in names.values()})
        for pin in pins:
            sides = []
            for index in (0, 1):
                table = {}
                for grid_point, name in names.items():
                    if (cell, name, pin) not in figures:
                        raise LaseError(f"no capacitance of {cell} pin {pin} at {point_label(*grid_point)}")
                    table[grid_point] = figures[(cell, name, pin)][index]
                sides.append(interpolate(table, *point, logarithmic=False, where=f"{cell} pin {pin} capacitance"))
            values[(cell, corner, pin)] = tuple(sides)
    return values


def check_frame(kit, corner: str, verdicts: dict) -> pd.DataFrame:
    rows = []
    for cell, cell_verdicts in verdicts.items():
        for verdict in cell_verdicts:
            for check in verdict.checks:
                rows.append(
                    {
                        "kit": kit.name, "cell": cell, "corner": corner, "grid": check.grid,
                        "grid_points": verdict.grid.describe(), "point": check.point,
                        "temperature": check.temperature, "supply": check.supply / 1000, "state": check.state,
                        "when": check.when, "interpolated": check.interpolated, "direct": check.direct,
                        "error": check.error, "relative": check.relative, "bound": check.bound,
                        "passed": check.passed, "requested": check.corner, "corner_passed": check.corner_passed,
                    }
                )
    return pd.DataFrame(rows, index=[0] * len(rows))


def run(args) -> int:
    kit = get_kit(args.kit)
    build = Path(args.build)
    temperature, supply = requested_corner(args.temp, args.vdd)
    leakage.check_output_folders(build, args.reports)
    process = args.corner
    vdd = supply / 1000
    corner = corner_name(process, temperature, vdd)
    corner_point = (float(temperature), float(supply))
    kit.check_model_temperatures(coarse_grid(temperature, supply).temperatures, requested=temperature)
    conditions = liberty.conditions_note(kit, [temperature], vdd)
    header = liberty.read_header(kit)
    nominal_temperature = float(header.get_attribute("nom_temperature"))
    nominal_voltage = float(header.get_attribute("nom_voltage"))
    nominal_corner = corner_name(process, nominal_temperature, nominal_voltage)
    names = list(dict.fromkeys(kit.full_name(name) for name in args.cells or leakage.SAMPLE_CELLS))
    cells = leakage.load_cells(kit, names, build)
    for _, netlist in cells:
        lvs.require_match(build, netlist)
    latches = leakage.find_latches(kit, cells)

    # nominal functions and kit verdicts
    with Store(build / "results") as store:
        refuse_direct_corner(store.read("leakage.csv"), store.path("leakage.csv"), kit, corner)
        reader = Reader(store, kit)
        nominal = reader.leakage(cells, latches, [nominal_corner])
        functions = leakage.cell_functions(
            nominal, cells, latches, [nominal_corner], [nominal_temperature], nominal_corner, nominal_voltage
        )
        excluded = reader.verdicts(names)
        scale_path = store.path("scale.csv")
        capacitance_path = store.path("scale_capacitance.csv")
    candidates = [(cell, netlist) for cell, netlist in cells if cell.name not in excluded]

    # grid runs, refined where a cell misses
    coarse = coarse_grid(temperature, supply)
    verdicts, rows, capacitance_rows, values = {}, [], [], {}
    remaining = cells
    for grid in (coarse, fine_grid(temperature, supply)):
        if not remaining:
            break
        checks = grid.checks(temperature, supply)
        jobs = leakage_jobs(kit, process, header, remaining, latches, grid.points() + checks)
        pins = capacitance_jobs(kit, process, header, candidates, latches, functions, grid) if grid is coarse else []
        results = run_decks(
            [job.job.deck for job in jobs] + [job.deck for job in pins], build / "cache",
            label=f"scale decks on the {grid.name} grid",
        )
        print(f"{grid.name} grid: {len(results)} decks, {sum(result.cached for result in results)} from the cache")
        for job, result in zip(pins, results[len(jobs):]):
            capacitance_rows += capacitance.measure(job, result)
        grid_rows = measured_rows(kit, process, jobs, results[: len(jobs)], corner, grid, checks)
        rows += grid_rows
        points = checked_points(
            pd.DataFrame(grid_rows, index=[0] * len(grid_rows)), remaining, scale_path, latches, nominal, nominal_corner
        )
        missed = []
        for cell, netlist in remaining:
            verdict, written = judge(points, cell.name, grid, checks, corner_point)
            verdicts.setdefault(cell.name, []).append(verdict)
            print(("within: " if verdict.passed else "misses: ") + verdict.summary())
            if verdict.passed:
                values[cell.name] = written
            else:
                missed.append((cell, netlist))
        remaining = missed
    left_out = {cell.name: verdicts[cell.name][-1] for cell, _ in remaining}
    for verdict in (cell_verdicts[-1] for cell_verdicts in verdicts.values()):
        for state in sorted({check.state for check in verdict.checks}):
            one = Verdict(verdict.cell, verdict.grid, tuple(check for check in verdict.checks if check.state == state))
            top = one.worst
            print(
                f"  {verdict.cell} {top.when}: worst {top.error:.3g} W at {top.point} against {top.bound:.3g} W, "
                f"relative {one.worst_relative.relative:.3%}"
            )

    # derived library
    capacitance_frame = pd.DataFrame(capacitance_rows, index=[0] * len(capacitance_rows))
    written_cells = [(cell, netlist) for cell, netlist in candidates if cell.name in values]
    grid_corners = [corner_name(process, t, v / 1000) for t, v in coarse.points()]
    figures = {}
    if written_cells:
        figures = pin_capacitances(
            capacitance_frame, capacitance_path, kit, written_cells, functions, grid_corners
        )
    capacitances = interpolated_capacitances(
        figures, [cell.name for cell, _ in written_cells], process, corner, coarse, corner_point
    )
    library_rows = [
        {"cell": name, "corner": corner, "condition": "open", "state": state, "when": entry.when,
         "power_total": entry.power, "below_floor": entry.below_floor, "gmin_shift": entry.gmin_shift}
        for name, states in values.items()
        for state, entry in states.items()
    ]
    library_frame = pd.DataFrame(
        library_rows, columns=["cell", "corner", "condition", "state", "when", "power_total", "below_floor", "gmin_shift"]
    )
    prepared = leakage.prepare_libraries(
        kit, process, library_frame, cells, latches, functions, capacitances, {**excluded, **left_out},
        [temperature], vdd,
    )
    outputs = Outputs()
    reports = Path(args.reports)
    markdown, image = reports / f"scale_{corner}.md", reports / f"scale_{corner}.png"
    note = f"Written by lase scale from {scale_path} at {corner}, extracted netlists." + (f" {conditions}" if conditions else "")
    text, picture = render_report(verdicts, excluded, left_out, corner, note, os.path.relpath(image, markdown.parent))
    outputs.add(markdown, text)
    outputs.add(image, picture)

    # Check the corner again and merge each library under the lock, because a lase leak or another
    # lase scale that commits while this run simulates would otherwise be replaced or left out.
    with Store(build / "results") as store:
        refuse_direct_corner(store.read("leakage.csv"), store.path("leakage.csv"), kit, corner)
        messages = leakage.add_libraries(kit, prepared, build, f"written by lase scale from {scale_path}", outputs)
        store.stage("scale.csv", pd.DataFrame(rows, index=[0] * len(rows)))
        if capacitance_rows:
            store.stage("scale_capacitance.csv", capacitance_frame)
        store.stage("scale_checks.csv", check_frame(kit, corner, verdicts))
        outputs.commit(store)
    for stream, line in messages:
        print(line, file=stream)
    if conditions:
        print(conditions, file=sys.stderr)
    for cell, verdict in left_out.items():
        print(
            f"lase:liberty:{cell}/{corner}/present  left out: worst state {verdict.worst.when} misses by "
            f"{verdict.worst.relative:.2%} at {verdict.worst.point} on the {verdict.grid.name} grid, "
            f"and the corner by {verdict.worst_corner.written_relative:.2%} of the written value",
            file=sys.stderr,
        )
    return 0


def render_report(verdicts: dict, excluded: dict, left_out: dict, corner: str, note: str, image_link: str) -> tuple:
    """The scale run as Markdown text and a PNG of the relative error at every check point."""
    if not verdicts:
        raise LaseError("scale report: no cell was scaled")
    lines = [
        f"# Derived corner {corner}",
        "",
        note,
        "",
        "Each state's total leakage power is interpolated from the grid points, linearly in 1/T and in the supply on "
        "its logarithm, and compared at each check point with a direct run there. A state passes where the error is "
        f"at most {STATE_BOUND:.0%} of the direct value or {CURRENT_FLOOR * 1e12:g} pA at the supply, whichever is "
        "larger, and at the requested corner it must also agree within 1%. A cell that misses on the coarse grid is "
        "run again on the fine grid, centred on the corner.",
        "",
        "## Cells",
        "",
        "| cell | grid | worst state | at | error (W) | bound (W) | relative | corner, worst of written | verdict | library |",
        "| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- | --- |",
    ]
    for cell, cell_verdicts in verdicts.items():
        for verdict in cell_verdicts:
            top, corner_top = verdict.worst, verdict.worst_corner
            last = verdict is cell_verdicts[-1]
            if not last:
                library = "refined"
            elif cell in excluded:
                library = f"left out, kit median {excluded[cell]:.1%}"
            elif cell in left_out:
                library = "left out"
            else:
                library = "written"
            lines.append(
                f"| {cell} | {verdict.grid.name}, {verdict.grid.describe()} | {top.when} | {top.point} | "
                f"{top.error:.3e} | {top.bound:.3e} | {top.relative:.2%} | {corner_top.written_relative:.2%} | "
                f"{'within' if verdict.passed else 'misses'} | {library} |"
            )
    lines += ["", f"![Relative error at each check point]({image_link})", "", "## States", ""]
    for cell, cell_verdicts in verdicts.items():
        for verdict in cell_verdicts:
            lines += [
                f"### {cell}, {verdict.grid.name} grid",
                "",
                "| state | point | interpolated (W) | direct (W) | error (W) | bound (W) | relative | |",
                "| --- | --- | ---: | ---: | ---: | ---: | ---: | --- |",
            ]
            for check in verdict.checks:
                mark = "within" if check.passed and check.corner_passed else "misses"
                lines.append(
                    f"| {check.when} | {check.point} | {check.interpolated:.4e} | {check.direct:.4e} | "
                    f"{check.error:.3e} | {check.bound:.3e} | {check.relative:.3%} | {mark} |"
                )
            lines.append("")
    return "\n".join(lines), _error_plot(verdicts)


def _error_plot(verdicts: dict) -> bytes:
    from matplotlib import colormaps
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    grids = list(dict.fromkeys(verdict.grid.name for cell_verdicts in verdicts.values() for verdict in cell_verdicts))
    figure = Figure(figsize=(4 + 3 * len(grids), 4.5))
    FigureCanvasAgg(figure)
    palette = colormaps["tab10"]
    # A relative error of zero is drawn at 1e-4%, since a log axis has no zero.
    floor = 1e-4
    for index, name in enumerate(grids):
        axes = figure.add_subplot(1, len(grids), index + 1)
        labels = []
        for number, (cell, cell_verdicts) in enumerate(verdicts.items()):
            for verdict in (v for v in cell_verdicts if v.grid.name == name):
                for check in verdict.checks:
                    if check.point not in labels:
                        labels.append(check.point)
                offset = (number - len(verdicts) / 2) * 0.05
                axes.scatter(
                    [labels.index(check.point) + offset for check in verdict.checks],
                    [max(check.relative * 100, floor) for check in verdict.checks],
                    s=10, color=palette(number % palette.N), label=cell.split("__")[-1],
                )
        axes.axhline(STATE_BOUND * 100, color="black", linestyle="--", linewidth=1, label=f"{STATE_BOUND:.0%}")
        axes.axhline(1.0, color="grey", linestyle=":", linewidth=1, label="1% at the corner")
        axes.set_yscale("log")
        axes.set_xticks(range(len(labels)), labels, rotation=30, fontsize="small")
        axes.set_ylabel("error over the direct total (%)")
        axes.set_title(f"{name} grid")
        if index == 0:
            axes.legend(fontsize="x-small", loc="lower left")
    figure.tight_layout()
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=110)
    return image.getvalue()
