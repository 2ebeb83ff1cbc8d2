import math
import sys
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from lase import leakage
from lase.errors import LaseError
from lase.kits import Kit, get_kit
from lase.outputs import Outputs, check_paths
from lase.results import Reader, require_store
from lase.store import Store
from lase.views import numbered_lines

# An evaluation that has not settled after this many passes over the netlist is given up, whatever the cell.
EVALUATION_PASSES = 64
RAIL_ROLES = {"primary_power": 1, "primary_ground": 0}
SOURCE_RAIL = {"p": "primary_power", "n": "primary_ground"}
# Domino paper, Table 1, I_sub of the CLIL state, which eqs. 21 to 23 model: the smallest and largest
# error of the model against HSPICE over N = 6 to 32, per node and temperature.
PAPER_CLIL_ERRORS = (
    ("45 nm", 25, 0.03, 0.26),
    ("65 nm", 25, 0.03, 0.16),
    ("45 nm", 110, 0.20, 0.32),
    ("65 nm", 110, 0.03, 0.12),
)


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    polarity: str
    width: float
    length: float

    def conducts(self, gate_value: int | None) -> bool | None:
        if gate_value is None:
            return None
        return gate_value == (1 if self.polarity == "n" else 0)


@dataclass(frozen=True)
class Fit:
    model: str
    temperature: float
    vdd: float
    width: float
    length: float
    swing: float
    lambda_d: float
    off_current: float

    @property
    def density(self) -> float:
        """Off current per micrometre of width at Vgs = 0 and |Vds| = VDD, from the slope fit."""
        return self.off_current / self.width


@dataclass
class OffPath:
    """Off devices that carry current from a node at one level to a node at the other."""

    high: frozenset
    low: frozenset
    kind: str
    upper: tuple = ()
    lower: tuple = ()
    reason: str = ""
    current: float = math.nan
    factor: float = math.nan


@dataclass
class Comparison:
    cell: str
    corner: str
    temperature: float
    vdd: float
    state: str
    when: str
    rail: str
    stacks: list
    predicted: float = math.nan
    measured: float = math.nan
    nwell: float = math.nan
    reason: str = ""

    @property
    def error(self) -> float:
        return self.predicted / self.measured - 1 if self.measured > 0 else math.nan


def read_devices(kit: Kit, netlist: Path, cell: str) -> list:
    """The transistors of an extracted netlist, with widths and lengths in micrometres."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise LaseError(f"cannot read netlist {netlist}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LaseError(f"netlist {netlist} is not UTF-8 text") from None
    try:
        lines = numbered_lines(text)
    except LaseError as error:
        raise LaseError(f"{netlist}: {error}") from None
    devices = []
    inside = False
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or words[0][0].upper() not in "XM":
            continue
        where = f"{netlist} line {number}: device {words[0]}"
        positional = [word for word in words if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if len(positional) != 6:
            raise LaseError(f"{where} does not have four terminals and a model")
        try:
            width = float(parameters["w"]) * float(parameters.get("m", 1))
            length = float(parameters["l"])
        except KeyError as error:
            raise LaseError(f"{where} has no {error.args[0]}=") from None
        except ValueError:
            raise LaseError(f"{where} has a size that is not a number") from None
        if not (width > 0 and length > 0 and math.isfinite(width) and math.isfinite(length)):
            raise LaseError(f"{where} has width {width} and length {length}")
        try:
            model = kit.device_model(positional[5])
        except LaseError as error:
            raise LaseError(f"{where}: {error}") from None
        drain, gate, source, body = positional[1:5]
        devices.append(Device(words[0], drain, gate, source, body, model, kit.polarity(model), width, length))
    if not devices:
        raise LaseError(f"{netlist} holds no transistor of {cell}")
    return devices


def evaluate(devices: list, driven: dict, seeds: dict | None = None) -> dict:
    """Logic levels of every net at switch level, from the driven nets and optional starting levels.

    Nets joined by conducting devices take the level of the driven net among them, or keep their
    level when none is driven, which holds a latch's storage node. A net that no pass settles is left
    at None.
    """
    nets = {net for device in devices for net in (device.drain, device.gate, device.source)}
    values = {net: None for net in nets}
    values.update(seeds or {})
    values.update(driven)
    for _ in range(EVALUATION_PASSES):
        groups = _groups(devices, values, lambda device, value: device.conducts(value) is True)
        fresh = dict(values)
        for members in groups:
            levels = {driven[net] for net in members if net in driven}
            if len(levels) > 1:
                return {**values, **{net: "conflict" for net in members}}
            if levels:
                level = levels.pop()
            else:
                kept = {values[net] for net in members}
                level = kept.pop() if len(kept) == 1 else None
            for net in members:
                fresh[net] = level
        if fresh == values:
            return values
        values = fresh
    raise LaseError(f"switch-level evaluation did not settle in {EVALUATION_PASSES} passes")


def _groups(devices: list, values: dict, joins) -> list:
    parent = {net: net for net in values}

    def find(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        if joins(device, values.get(device.gate)):
            parent[find(device.drain)] = find(device.source)
    groups = {}
    for net in values:
        groups.setdefault(find(net), set()).add(net)
    return [frozenset(members) for members in groups.values()]


def leakage_paths(devices: list, values: dict, driven: dict) -> list:
    """Every path of off devices between a high and a low node group, classified for eqs. 17 and 21.

    Nets joined by on devices form one node group. A path of one off element between a high and a low
    driven group is a single device; a floating group between them with off devices to each side is a
    stack of two. Parallel off devices between the same two groups act as one wider device, as the
    domino paper's W_u = N W_LN. Anything longer or branched is kept as a path that is not modelled.
    """
    unknown = sorted(device.name for device in devices if values.get(device.gate) not in (0, 1))
    if unknown:
        raise LaseError(f"the gates of {', '.join(unknown)} have no logic level")
    groups = _groups(devices, values, lambda device, value: device.conducts(value))
    group_of = {net: members for members in groups for net in members}

    def level(members):
        levels = {driven[net] for net in members if net in driven}
        return levels.pop() if len(levels) == 1 else None

    off = [device for device in devices if not device.conducts(values[device.gate])]
    edges = {}
    for device in off:
        ends = frozenset((group_of[device.drain], group_of[device.source]))
        if len(ends) == 2:
            edges.setdefault(ends, []).append(device)
    paths = []
    floating = {}
    for ends, between in edges.items():
        first, second = tuple(ends)
        levels = (level(first), level(second))
        if None not in levels:
            if levels[0] != levels[1]:
                high, low = (first, second) if levels[0] == 1 else (second, first)
                paths.append(OffPath(high, low, "single", lower=tuple(between)))
            continue
        for members in ends:
            if level(members) is None:
                floating.setdefault(members, []).append((ends, between))
    seen = set()
    for members, touching in floating.items():
        if members in seen:
            continue
        cluster = _floating_cluster(members, floating)
        seen |= cluster
        sides = {}
        for node in cluster:
            for ends, between in floating[node]:
                other = next(iter(ends - {node}))
                if other in cluster:
                    continue
                sides.setdefault(other, []).extend(between)
        levels = {level(other) for other in sides}
        if levels != {0, 1}:
            continue
        highs = [other for other in sides if level(other) == 1]
        lows = [other for other in sides if level(other) == 0]
        if len(cluster) > 1 or len(highs) != 1 or len(lows) != 1:
            reason = "three or more off devices in series" if len(cluster) > 1 else "a floating node between more than two nodes"
            everything = tuple(d for other in sides for d in sides[other])
            paths.append(OffPath(frozenset().union(*highs), frozenset().union(*lows), "unmodelled", lower=everything, reason=reason))
            continue
        high, low = highs[0], lows[0]
        to_high, to_low = tuple(sides[high]), tuple(sides[low])
        polarities = {device.polarity for device in to_high + to_low}
        if len(polarities) != 1:
            paths.append(OffPath(high, low, "unmodelled", lower=to_high + to_low, reason="a stack of both polarities"))
            continue
        # The lower device of eq. 21 has its source at the rail: VGND's side for NMOS, VPWR's for PMOS.
        lower, upper = (to_low, to_high) if polarities == {"n"} else (to_high, to_low)
        paths.append(OffPath(high, low, "stack", upper=upper, lower=lower))
    return paths


def _floating_cluster(start, floating: dict) -> set:
    cluster = {start}
    frontier = [start]
    while frontier:
        node = frontier.pop()
        for ends, _ in floating.get(node, []):
            other = next(iter(ends - {node}))
            if other in floating and other not in cluster:
                cluster.add(other)
                frontier.append(other)
    return cluster


def stack_exponent(lambda_d: float) -> float:
    """The exponent alpha of eq. 21, lambda_d / (1 + 2 lambda_d)."""
    return lambda_d / (1 + 2 * lambda_d)


def stack_current(upper_width: float, lower_width: float, fit: Fit, vdd: float) -> float:
    """Eq. 21: the subthreshold current of two off devices in series, widths in micrometres."""
    alpha = stack_exponent(fit.lambda_d)
    reduction = 10 ** (-fit.lambda_d * vdd * (1 - alpha) / fit.swing)
    return upper_width**alpha * lower_width ** (1 - alpha) * reduction * fit.density


def stack_factor(parallel: float, fit: Fit, vdd: float) -> float:
    """K of eqs. 22 and 23, for N equal upper devices in parallel over one lower device of the same width.

    The paper prints the first factor of K as N times alpha; eq. 22, from which K is defined, has N to
    the power alpha, and that is what is used here.
    """
    alpha = stack_exponent(fit.lambda_d)
    return parallel**alpha * 10 ** (-fit.lambda_d * vdd * (1 - alpha) / fit.swing)


class MissingFit(LaseError):
    """A model without a fit at a temperature and supply, which no other model's fit stands in for."""

    def __init__(self, model: str, temperature: float, vdd: float):
        super().__init__(f"no fit of {model} at {temperature:g} C and {vdd:g} V")
        self.model, self.temperature, self.vdd = model, temperature, vdd

    def remedy(self, kit: Kit, process: str) -> LaseError:
        """The same failure with the lase fit command that fills the gap."""
        command = f"lase fit --corner {process} --temp {self.temperature:g} --vdd {self.vdd:g} {kit.short_device(self.model)}"
        return LaseError(f"{self}; run {command}")


def _fit_for(fits: dict, devices: tuple, temperature: float, vdd: float) -> Fit:
    models = {device.model for device in devices}
    lengths = {device.length for device in devices}
    if len(models) != 1:
        raise _Unmodelled(f"a stack of two models, {' and '.join(sorted(models))}")
    model = models.pop()
    try:
        fit = fits[(model, temperature)]
    except KeyError:
        raise MissingFit(model, temperature, vdd) from None
    if lengths != {fit.length}:
        raise _Unmodelled(f"length {min(lengths):g} um of {model}, where the fit is at {fit.length:g} um")
    return fit


class _Unmodelled(Exception):
    pass


def predict_path(path: OffPath, fits: dict, temperature: float, vdd: float) -> None:
    """Set the current of a path from the fits; a path the equations do not cover keeps its reason."""
    if path.kind == "unmodelled":
        for device in path.lower:
            try:
                _fit_for(fits, (device,), temperature, vdd)
            except _Unmodelled:
                pass
        return
    try:
        if path.kind == "single":
            path.current = sum(_fit_for(fits, (device,), temperature, vdd).density * device.width for device in path.lower)
            return
        fit = _fit_for(fits, path.upper + path.lower, temperature, vdd)
    except _Unmodelled as reason:
        path.kind, path.reason = "unmodelled", str(reason)
        return
    upper = sum(device.width for device in path.upper)
    lower = sum(device.width for device in path.lower)
    path.current = stack_current(upper, lower, fit, vdd)
    path.factor = path.current / (lower * fit.density)


def rails(kit: Kit) -> dict:
    """The primary power and ground pins with their logic levels."""
    return {kit.supply(role).pin: level for role, level in RAIL_ROLES.items()}


def state_paths(kit: Kit, cell, devices: list, row, latch=None) -> tuple:
    """The off paths of one stored state, after its switch-level levels are checked against the store."""
    where = f"{cell.name} state {row['when']} at {row['temperature']:g} C"
    driven = {**rails(kit), **{pin: int(row[f"in_{pin}"]) for pin in cell.pins("input")}}
    seeds = None
    if latch is not None:
        stored = int(row["stored"])
        seeds = dict(zip(latch.nodes, (stored, 1 - stored)))
    values = evaluate(devices, driven, seeds)
    fought = sorted(net for net, value in values.items() if value == "conflict")
    if fought:
        raise LaseError(f"{where}: switch-level evaluation drives {fought[0]} to both levels")
    for pin in cell.pins("output"):
        level = str(row[f"level_{pin}"])
        expected = int(level) if level in ("0", "1") else None
        if values.get(pin) != expected:
            raise LaseError(
                f"{where}: switch-level evaluation gives {pin} the level {values.get(pin)}, where the store has {level}"
            )
    try:
        return leakage_paths(devices, values, driven), driven
    except LaseError as error:
        raise LaseError(f"{where}: {error}") from None


def compare_state(kit: Kit, cell, devices: list, row, fits: dict, latch=None) -> list:
    """The comparisons of one stored state: one per rail at the source end of a stack of two off devices."""
    paths, driven = state_paths(kit, cell, devices, row, latch)
    temperature, vdd = float(row["temperature"]), float(row["vdd"])
    comparisons = []
    for role, level in RAIL_ROLES.items():
        pin = kit.supply(role).pin
        polarity = "p" if level == 1 else "n"
        touching = [path for path in paths if pin in (path.high if level == 1 else path.low)]
        stacks = [path for path in touching if path.kind == "stack" and path.lower[0].polarity == polarity]
        if not stacks:
            continue
        for path in touching:
            predict_path(path, fits, temperature, vdd)
        comparison = Comparison(
            cell.name, row["corner"], temperature, vdd, row["state"], row["when"], pin, stacks,
            measured=float(row[f"i_{pin}"]) * (1 if level == 1 else -1),
            nwell=float(row[f"i_{kit.supply('nwell').pin}"]),
        )
        missed = [path for path in touching if path.kind == "unmodelled"]
        if missed:
            comparison.reason = missed[0].reason
        else:
            comparison.predicted = sum(path.current for path in touching)
        comparisons.append(comparison)
    for path in paths:
        if path.kind != "stack":
            continue
        source = path.high if path.lower[0].polarity == "p" else path.low
        if not source & set(rails(kit)):
            # both ends of a stack are driven groups, so the source end holds an input pin here
            pins = " and ".join(sorted(source & set(driven)))
            comparisons.append(
                Comparison(
                    cell.name, row["corner"], temperature, vdd, row["state"], row["when"], "", [path],
                    reason=f"the stack's source end is {pins}, not a rail",
                )
            )
    return comparisons


def stored_devices(kit: Kit, cells: list, build: Path, path: Path) -> list:
    """Every transistor of the extracted netlists of the cells, which lase fit takes its widths and lengths from."""
    devices = []
    for cell in cells:
        netlist = build / "extracted" / f"{cell}.spice"
        if not netlist.is_file():
            raise LaseError(
                f"{cell} is in {path}, but its extracted netlist {netlist} is missing; run lase extract {kit.short_name(cell)}"
            )
        devices += read_devices(kit, netlist, cell)
    return devices


def read_fits(reader: Reader, process: str, devices: list) -> dict:
    """The checked fits of the kit and process, by full model name, temperature and supply."""
    return {
        key: Fit(
            row["model"], row["temperature"], row["vdd"], row["width"], row["length"], row["swing"], row["lambda_d"],
            row["off_current_fit"],
        )
        for key, row in reader.fits(process, devices).items()
    }


def at_supply(fits: dict, vdd: float) -> dict:
    return {(model, temperature): fit for (model, temperature, supply), fit in fits.items() if abs(supply - vdd) < 1e-9}


def predict_cells(kit: Kit, process: str, names: list, build: Path) -> list:
    """Every comparison of the named cells at every corner of the process that the store holds."""
    require_store(build / "results")
    with Store(build / "results") as store:
        reader = Reader(store, kit)
        cells, latches = leakage.stored_cells(reader, names, build)
        frame = reader.leakage(cells, latches, process=process)
        devices = stored_devices(kit, reader.cells([]), build, reader.path("leakage.csv"))
        fits = read_fits(reader, process, devices)
    comparisons = []
    for cell, netlist in cells:
        cell_devices = read_devices(kit, netlist, cell.name)
        rows = frame[(frame["cell"] == cell.name) & (frame["condition"] == "open")]
        for _, row in rows.iterrows():
            chosen = at_supply(fits, float(row["vdd"]))
            try:
                comparisons += compare_state(kit, cell, cell_devices, row, chosen, latches.get(cell.name))
            except MissingFit as missing:
                raise missing.remedy(kit, process) from None
    return comparisons


def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="+", metavar="CELL", help="cells whose stacked states are predicted")
    parser.add_argument("--corner", default="tt", help="process corner of the stored rows and fits (default: %(default)s)")
    parser.add_argument("--report", help="also write the comparison as a Markdown report to this file")


def describe(path: OffPath) -> str:
    def side(devices):
        return "+".join(device.name for device in devices) + f" ({sum(device.width for device in devices):g} um)"

    return f"{side(path.upper)} over {side(path.lower)}"


def _amperes(value: float) -> str:
    return "" if math.isnan(value) else f"{value:.4g}"


def table_lines(comparisons: list) -> list:
    lines = [
        "| cell | T (C) | state | rail | stacks (upper over lower) | model | K | predicted (A) | measured (A) | error | n-well (A) |",
        "| --- | ---: | --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |",
    ]
    for item in comparisons:
        models = sorted({device.model for path in item.stacks for device in path.upper + path.lower})
        factors = sorted({f"{path.factor:.3g}" for path in item.stacks if not math.isnan(path.factor)})
        error = item.reason if item.reason else f"{item.error * 100:+.1f}%"
        lines.append(
            f"| {item.cell} | {item.temperature:g} | `{item.when}` | {item.rail or 'none'} "
            f"| {'; '.join(describe(path) for path in item.stacks)} | {', '.join(models)} | {', '.join(factors)} "
            f"| {_amperes(item.predicted)} | {_amperes(item.measured)} | {error} | {_amperes(item.nwell)} |"
        )
    return lines


def summary_lines(comparisons: list) -> list:
    lines = [
        "| cell | T (C) | states | modelled | median error | lowest error | highest error |",
        "| --- | ---: | ---: | ---: | ---: | ---: | ---: |",
    ]
    groups = {}
    for item in comparisons:
        groups.setdefault((item.cell, item.temperature), []).append(item)
    for (cell, temperature), items in sorted(groups.items()):
        errors = sorted(item.error for item in items if not item.reason)
        if errors:
            median = pd.Series(errors).median()
            figures = f"{median * 100:+.1f}% | {errors[0] * 100:+.1f}% | {errors[-1] * 100:+.1f}%"
        else:
            figures = "| | "
        lines.append(f"| {cell} | {temperature:g} | {len(items)} | {len(errors)} | {figures} |")
    return lines


def report(comparisons: list, command: str, store: Path) -> str:
    paper = "\n".join(
        f"| {node} | {temperature} | {low:.2f}% | {high:.2f}% |" for node, temperature, low, high in PAPER_CLIL_ERRORS
    )
    return "\n".join(
        [
            "# Stack prediction",
            "",
            f"Written by `{command}` from {store}/leakage.csv and {store}/fits.csv.",
            "",
            "Every stored state in which two off devices of one series stack carry current between a high and a "
            "low node is predicted by eq. 21 of the domino paper, I = W_u^alpha W_l^(1-alpha) "
            "10^(-lambda_d VDD (1-alpha)/S) J, with alpha = lambda_d/(1+2 lambda_d) and S, lambda_d and J, the off "
            "current per micrometre at Vgs = 0 and |Vds| = VDD, from the `lase fit` of the stack's model at the "
            "state's temperature. W_l is the device at the stack's source end. Parallel off devices between the "
            "same two nodes count as one device of their summed width, as eq. 22 does with W_u = N W_LN. Every "
            "other off device between a high and a low node adds its own W J, as eq. 26 adds the single devices. "
            "K is the stack current over the single-device current of the lower device, the factor of eqs. 22 and 23.",
            "",
            "The prediction is compared with the channel current, taken from the rail at the stack's source end: "
            "VPWR for a PMOS stack, VGND for an NMOS stack. It sums every off path that reaches that rail, so a "
            "state with a path that the equations do not cover is listed with the reason instead of an error. "
            "The comparison is not gated. The last column gives the n-well current of the state, VPB's. It returns "
            "through VGND wherever an off PMOS has its drain at a low node, so an NMOS stack whose cell has such a "
            "node elsewhere is compared with a VGND current that holds it too.",
            "",
            "## Summary",
            "",
            *summary_lines(comparisons),
            "",
            "The domino paper's Table 1 reports the error of its CLIL subthreshold model, which rests on eqs. 21 to "
            "23, against HSPICE with BSIM4 at 45 nm and 65 nm for N = 6 to 32:",
            "",
            "| node | T (C) | smallest error | largest error |",
            "| --- | ---: | ---: | ---: |",
            paper,
            "",
            "## States",
            "",
            *table_lines(comparisons),
            "",
        ]
    )


def run(args) -> int:
    kit = get_kit(args.kit)
    build = Path(args.build)
    names = list(dict.fromkeys(kit.full_name(name) for name in args.cells))
    check_paths(build, writes=[("report", Path(args.report))] if args.report else [])
    comparisons = predict_cells(kit, args.corner, names, build)
    if not comparisons:
        print("no stored state has two off devices of one series stack", file=sys.stderr)
    for line in table_lines(comparisons):
        print(line)
    print()
    for line in summary_lines(comparisons):
        print(line)
    if args.report:
        command = "lase predict " + " ".join(kit.short_name(name) for name in names)
        outputs = Outputs()
        outputs.add(Path(args.report), report(comparisons, command, build / "results"))
        outputs.write()
    return 0
