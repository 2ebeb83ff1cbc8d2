import csv
import os
import re
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from liberty.types import Group

from lase import liberty, logic
from lase.decks import template
from lase.errors import LaseError
from lase.libertyfiles import read_checked
from lase.outputs import check_paths
from lase.tools import run_logged

DESIGNS = Path(__file__).resolve().parent.parent / "tests" / "cases" / "mapping"
NEEDS = {
    "latch": "a latch with one data pin and a positive enable pin",
    "buffer": "a buffer",
    "inverter": "an inverter",
    "two_input_gate": "a two-input gate of the AND or OR kind (one or three of its four rows true)",
}
SEQUENTIAL_NEEDS = {"latch"}
STORAGE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank")
SCRIPT = "mapping.ys"
DECK = "read_mapped.tcl"
RUN_FILES = (SCRIPT, DECK, "mapped.v", "yosys.log", "sta.log")
TIMEOUT = 300.0
PENDING_PREFIX = "mapping:"
INSTANCE = re.compile(r"^  (\S+) (\S+) \($", re.MULTILINE)
STA_INSTANCE = re.compile(r"instance (\S+) (\S+)")
STA_COUNT = re.compile(r"instances (\d+)")


@dataclass(frozen=True)
class Design:
    name: str
    file: Path
    top: str
    needs: tuple


@dataclass
class Kinds:
    """A library's cells sorted by what the mapping designs need, and the cells no design can use, with the reason."""

    cells: dict = field(default_factory=dict)
    unused: dict = field(default_factory=dict)

    def add(self, kind: str, cell: str):
        self.cells.setdefault(kind, []).append(cell)


@dataclass(frozen=True)
class Mapped:
    library: str
    path: Path
    design: str
    instances: Counter


def read_designs(folder: Path = DESIGNS) -> list:
    path = Path(folder) / "designs.toml"
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise LaseError(f"cannot read the mapping designs {path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise LaseError(f"{path}: {error}") from None
    entries = table.get("design")
    if not isinstance(entries, list) or not entries or set(table) != {"design"}:
        raise LaseError(f"{path} holds no [[design]] list, or keys other than design")
    designs = []
    for index, entry in enumerate(entries):
        where = f"{path} design {index + 1}"
        if not isinstance(entry, dict) or set(entry) != {"name", "file", "top", "needs"}:
            raise LaseError(f"{where} does not have exactly the keys name, file, top and needs")
        needs = entry["needs"]
        if not isinstance(needs, list) or not needs or any(need not in NEEDS for need in needs):
            raise LaseError(f"{where} needs {needs!r}, not a list of {', '.join(NEEDS)}")
        for key in ("name", "file", "top"):
            if not isinstance(entry[key], str) or not re.fullmatch(r"[A-Za-z_][\w.]*", entry[key]):
                raise LaseError(f"{where} has {key} {entry[key]!r}, not a plain name")
        file = Path(folder) / entry["file"]
        if not file.is_file():
            raise LaseError(f"{where} names {file}, which does not exist")
        designs.append(Design(entry["name"], file, entry["top"], tuple(needs)))
    names = [design.name for design in designs]
    if len(set(names)) != len(names):
        raise LaseError(f"{path} names a design twice: {names}")
    return designs


def _expression(group: Group, name: str, where: str, known: set):
    """The group's expression of that name, or None; fails when it does not parse or names something the cell lacks."""
    values = group.get_attributes(name)
    if len(values) > 1:
        raise LaseError(f"{where} has {len(values)} {name} attributes")
    if not values:
        return None
    text = liberty.text_value(values[0])
    try:
        expression = logic.parse_expression(text)
    except logic.ExpressionError as error:
        raise LaseError(
            f'{where} has {name} "{text}", which does not parse: {error.problem} at position {error.position}'
        ) from None
    unknown = sorted(expression.names() - known)
    if unknown:
        names = "not a pin or state variable" if len(unknown) == 1 else "not pins or state variables"
        raise LaseError(f'{where} has {name} "{text}", which names {", ".join(unknown)}, {names} of the cell')
    return expression


def _kind_of_function(function, inputs: list) -> str | None:
    names = sorted(function.names())
    if not set(names) <= set(inputs):
        return None
    rows = [function.evaluate(row) for row in logic.truth_rows(names)] if names else []
    if len(names) == 1:
        return {(False, True): "buffer", (True, False): "inverter"}.get(tuple(rows))
    if len(names) == 2 and sum(rows) in (1, 3):
        return "two_input_gate"
    return None


def classify(library: Group, source) -> Kinds:
    """Sort each cell of a library into the kinds of NEEDS, or into the unused cells with the reason."""
    kinds = Kinds()
    for cell in library.get_groups("cell"):
        if len(cell.args) != 1:
            raise LaseError(f"{source} holds a cell without a single name")
        name = liberty.text_value(cell.args[0])
        where = f"{source}: cell {name}"
        pins = {}
        for pin in cell.get_groups("pin"):
            for argument in pin.args:
                directions = pin.get_attributes("direction")
                pins[liberty.text_value(argument)] = (liberty.text_value(directions[0]) if len(directions) == 1 else None, pin)
        inputs = [pin for pin, (direction, _) in pins.items() if direction == "input"]
        outputs = [(pin, group) for pin, (direction, group) in pins.items() if direction in ("output", "inout")]

        # functions of every pin
        # A cell marked dont_use is checked too, because it stays in the library that Yosys reads.
        variables = {
            liberty.text_value(argument)
            for kind in STORAGE_GROUPS for group in cell.get_groups(kind) for argument in group.args
        }
        functions = {}
        for pin, (_, group) in pins.items():
            functions[pin] = _expression(group, "function", f"{where} pin {pin}", set(pins) | variables)
            _expression(group, "three_state", f"{where} pin {pin}", set(pins) | variables)

        if any(str(liberty.text_value(value)).lower() == "true" for value in cell.get_attributes("dont_use")):
            kinds.unused[name] = "marked dont_use"
            continue
        if cell.get_groups("ff") or cell.get_groups("statetable"):
            kinds.unused[name] = "a flip-flop or state table, which no design needs"
            continue
        latches = cell.get_groups("latch")
        if latches:
            latch = latches[0]
            stored = [liberty.text_value(argument) for argument in latch.args]
            enable = _expression(latch, "enable", f"{where} latch", set(pins))
            data = _expression(latch, "data_in", f"{where} latch", set(pins))
            follows = bool(stored) and any(
                isinstance(functions[pin], logic.Name) and functions[pin].name == stored[0] for pin, _ in outputs
            )
            plain = isinstance(enable, logic.Name) and isinstance(data, logic.Name) and enable.name in inputs
            if len(latches) == 1 and plain and follows:
                kinds.add("latch", name)
            else:
                kinds.unused[name] = "a latch without a single positive enable pin, a data pin and an output that follows it"
            continue
        if len(outputs) != 1:
            kinds.unused[name] = f"{len(outputs)} outputs, where abc maps cells of one"
            continue
        pin, group = outputs[0]
        if group.get_attributes("three_state"):
            kinds.unused[name] = "a three-state output, which abc does not map"
            continue
        function = functions[pin]
        if function is None:
            kinds.unused[name] = f"no function on output {pin}"
            continue
        kind = _kind_of_function(function, inputs)
        if kind is None:
            kinds.add("other_gate", name)
        else:
            kinds.add(kind, name)
    return kinds


def missing_needs(design: Design, kinds: Kinds) -> list:
    return [need for need in design.needs if not kinds.cells.get(need)]


def no_design_reason(designs: list, kinds: Kinds) -> str:
    parts = []
    for design in designs:
        wanted = [NEEDS[need] for need in missing_needs(design, kinds)]
        wanted = wanted[0] if len(wanted) == 1 else f"{', '.join(wanted[:-1])} and {wanted[-1]}"
        parts.append(f"{design.name} needs {wanted}")
    unused = [f"{cell} has {reason}" if not reason.startswith("marked") else f"{cell} is {reason}"
              for cell, reason in kinds.unused.items()]
    held = "; ".join(unused) if unused else "no cell is left out"
    return f"no design can be mapped: {'; '.join(parts)}; {held}"


def _plain_path(path: Path) -> str:
    text = str(Path(path).resolve())
    if any(character.isspace() or character in '"\\' for character in text):
        raise LaseError(f"{text} holds a space, quote or backslash, which a Yosys script cannot carry")
    return text


def script_text(design: Design, library: Path) -> str:
    text = template(SCRIPT)
    library = _plain_path(library)
    sequential = f"dfflibmap -liberty {library}" if SEQUENTIAL_NEEDS & set(design.needs) else ""
    combinational = f"abc -liberty {library}" if set(design.needs) - SEQUENTIAL_NEEDS else ""
    return text.format(
        design=_plain_path(design.file), top=design.top, library=library,
        sequential=sequential, combinational=combinational,
    )


def mapped_instances(text: str, source) -> Counter:
    instances = Counter(cell for cell, _ in INSTANCE.findall(text))
    if not instances:
        raise LaseError(f"{source} holds no instance")
    return instances


def read_sta_output(text: str, status: int, log: Path) -> Counter:
    """The cells of each instance that OpenSTA linked; any other line, a warning included, is an error."""
    instances = Counter()
    count = None
    for number, line in enumerate(text.splitlines(), start=1):
        instance = STA_INSTANCE.fullmatch(line)
        total = STA_COUNT.fullmatch(line)
        if instance and count is None:
            instances[instance.group(2)] += 1
        elif total and count is None:
            count = int(total.group(1))
        else:
            raise LaseError(f"{log} line {number}: {line!r} (sta exit status {status})")
    if count is None or status != 0:
        raise LaseError(f"{log}: sta stopped before its instance count (exit status {status})")
    if count != sum(instances.values()):
        raise LaseError(f"{log}: sta counted {count} instances and listed {sum(instances.values())}")
    return instances


def _last_error(log: Path) -> str:
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    errors = [line for line in lines if "ERROR:" in line]
    return (errors or lines or ["an empty log"])[-1]


def map_design(library_path: Path, library_name: str, cells: set, design: Design, folder: Path) -> Mapped:
    """Map a design with Yosys onto a library, and read the mapped netlist with the library in OpenSTA."""
    folder = Path(folder)
    (folder / "temporary").mkdir(parents=True, exist_ok=True)
    (folder / SCRIPT).write_text(script_text(design, library_path))
    (folder / DECK).write_text(template(DECK))
    mapped = folder / "mapped.v"
    mapped.unlink(missing_ok=True)

    # synthesis and mapping
    # Yosys keeps abc's converted library under TMPDIR, so each run keeps its own inside the run folder.
    # With TERM unset, dumb or unknown to terminfo, Yosys 0.69 and the ABC process that it drives through
    # pipes wait on each other without end, so the run names a terminal type that terminfo knows.
    environment = dict(os.environ, TMPDIR=str((folder / "temporary").resolve()), TERM="vt100")
    log = folder / "yosys.log"
    status = run_logged(["yosys", "-s", SCRIPT], folder, log, TIMEOUT, environment)
    if status is None:
        raise LaseError(f"yosys ran past {TIMEOUT:g} s mapping {design.name} onto {library_name}, see {log}")
    if status != 0 or not mapped.is_file():
        raise LaseError(f"yosys failed to map {design.name} onto {library_name} ({_last_error(log)}), see {log}")
    instances = mapped_instances(mapped.read_text(), mapped)
    foreign = sorted(set(instances) - cells)
    if foreign:
        raise LaseError(f"{mapped} uses {', '.join(foreign)}, which {library_name} does not hold")

    # the mapped netlist in OpenSTA
    environment = dict(
        os.environ, LASE_LIBRARY=str(Path(library_path).resolve()), LASE_NETLIST="mapped.v", LASE_TOP=design.top
    )
    log = folder / "sta.log"
    status = run_logged(["sta", "-no_init", "-no_splash", "-exit", DECK], folder, log, TIMEOUT, environment)
    if status is None:
        raise LaseError(f"sta ran past {TIMEOUT:g} s reading {mapped}")
    linked = read_sta_output(log.read_text(), status, log)
    if linked != instances:
        raise LaseError(f"{log}: OpenSTA linked {dict(linked)}, where {mapped} holds {dict(instances)}")
    return Mapped(library_name, Path(library_path), design.name, instances)


def pending_keys(path: Path) -> set:
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LaseError(f"cannot read the pending list {path}: {error.strerror or error}") from None
    keys = set()
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise LaseError(f"{path} line {number}: row {key} has no reason")
        keys.add(key)
    return keys


def map_library(path: Path, designs: list, folder: Path) -> tuple:
    """Map every design whose needs the library holds; returns its name, the mapped designs and the reason for none."""
    library, _ = read_checked(path)
    name = ", ".join(liberty.text_value(argument) for argument in library.args)
    kinds = classify(library, path)
    cells = {liberty.text_value(cell.args[0]) for cell in library.get_groups("cell")}
    chosen = [design for design in designs if not missing_needs(design, kinds)]
    if not chosen:
        return name, [], no_design_reason(designs, kinds)
    results = []
    for design in chosen:
        print(f"{name}: mapping {design.name}", flush=True)
        results.append(map_design(path, name, cells, design, Path(folder) / Path(path).stem / design.name))
    return name, results, None


def write_table(rows: list, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with partial.open("w", newline="") as output:
        writer = csv.writer(output, lineterminator="\n")
        writer.writerow(["library", "file", "design", "instances", "cells", "reason"])
        writer.writerows(rows)
    partial.replace(path)


def add_arguments(parser):
    parser.add_argument("libraries", nargs="*", type=Path, metavar="LIBRARY", help="default: every BUILD/lib/*/*.lib")
    parser.add_argument("--designs", type=Path, default=DESIGNS, help="folder of designs.toml (default: %(default)s)")
    parser.add_argument(
        "--pending", type=Path, metavar="FILE",
        help="pending list; a library that maps no design must stand on it as mapping:LIBRARY, and no other may",
    )


def run(args):
    build = Path(args.build)
    libraries = args.libraries or sorted((build / "lib").glob("*/*.lib"))
    if not libraries:
        raise LaseError(f"no library in {build / 'lib'}; name libraries or run lase leak first")
    stems = [Path(path).stem for path in libraries]
    if len(set(stems)) != len(stems):
        raise LaseError(f"two libraries share a file name, so their runs would share a folder: {stems}")
    designs = read_designs(args.designs)
    folder = build / "map"
    runs = [folder / Path(path).stem / design.name for path in libraries for design in designs]
    reads = [("library", path) for path in libraries] + [("design", design.file) for design in designs]
    reads += [("design list", Path(args.designs) / "designs.toml")]
    check_paths(
        build,
        writes=[("table", folder / "mapping.csv")] + [("run file", run / name) for run in runs for name in RUN_FILES],
        reads=reads + ([("pending list", args.pending)] if args.pending else []),
        folders=[("output folder", folder)] + [("run folder", run / "temporary") for run in runs],
    )
    listed = pending_keys(args.pending) if args.pending else set()
    rows, unmapped, problems = [], [], []
    for path in libraries:
        name, results, reason = map_library(path, designs, folder)
        key = f"{PENDING_PREFIX}{name}"
        for result in results:
            cells = " ".join(f"{cell}x{count}" for cell, count in sorted(result.instances.items()))
            print(f"{name}: {result.design} mapped, {sum(result.instances.values())} instances, {cells}")
            rows.append([name, str(path), result.design, sum(result.instances.values()), cells, ""])
        if reason is not None:
            print(f"{name}: {reason}")
            rows.append([name, str(path), "", 0, "", reason])
            unmapped.append(name)
            if key not in listed:
                problems.append(f"{name} maps no design and has no pending row {key}")
        elif key in listed:
            problems.append(f"{name} maps a design but stands on the pending list as {key}")
    # The table is written only by a run that passes, so a failed run leaves the last one as it was.
    if problems:
        raise LaseError("; ".join(problems))
    write_table(rows, folder / "mapping.csv")
    print(f"{len(libraries) - len(unmapped)} of {len(libraries)} libraries map a design; table {folder / 'mapping.csv'}")
    return 0
