import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from functools import lru_cache
from pathlib import Path

from lase.errors import LaseError
from lase.kits import get_kit
from lase.outputs import check_paths
from lase.tools import job_count, run_logged, stop_pool, submit_all
from lase.views import logical_lines, read_cdl

MAGIC_TIMEOUT = 300

# A load of a missing file does not stop Magic: it says so and goes on with a new empty cell.
MAGIC_ERROR = re.compile(r"\berror|couldn't be read|creating new cell", re.IGNORECASE)

SCRIPT = """\
if {{[catch {{
    drc off
    load {{{layout}}}
    select top cell
    extract path {{{folder}}}
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o {{{netlist}}}
}} message]}} {{
    puts stderr "Error: $message"
    exit 1
}}
quit -noprompt
"""


def add_arguments(parser):
    parser.add_argument("cells", nargs="+", metavar="CELL", help="cell name, short (nor4_1) or full")


@lru_cache(maxsize=4)
def _cdl(path: Path) -> dict:
    return read_cdl(path)


def cdl_cells(kit) -> dict:
    return _cdl(kit.path(kit.cdl))


def order_ports(text: str, cell: str, ports: tuple) -> str:
    """Rewrite the .subckt line of `cell` so that its ports follow `ports`."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            found = words[2:]
            break
    else:
        raise LaseError(f"{cell}: the extracted netlist has no .subckt {cell}")
    if len(set(found)) != len(found) or set(found) != set(ports):
        missing = " ".join(sorted(set(ports) - set(found))) or "none"
        extra = " ".join(sorted(set(found) - set(ports))) or "none"
        raise LaseError(f"{cell}: extracted ports differ from the CDL's (missing {missing}, extra {extra})")
    lines[index] = " ".join([".subckt", cell, *ports])
    return "\n".join(lines) + "\n"


def sort_capacitors(text: str) -> str:
    """Write Magic's coupling capacitors in a fixed order.

    Magic lists them in an order that changes from run to run, which would change the cache key of
    every deck that includes the netlist. Each pair of nodes is put in name order, the lines are
    sorted by pair and renumbered, and everything else keeps its place.
    """
    lines = logical_lines(text)
    capacitors = []
    places = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 4 and words[0][:1].upper() == "C":
            capacitors.append((tuple(sorted(words[1:3])), words[3]))
            places.append(index)
    if len(set(pair for pair, _ in capacitors)) != len(capacitors):
        raise LaseError("the extracted netlist holds two capacitors between the same nodes")
    for number, (index, (pair, value)) in enumerate(zip(places, sorted(capacitors))):
        lines[index] = f"C{number} {pair[0]} {pair[1]} {value}"
    return "\n".join(lines) + "\n"


def device_lines(text: str) -> list:
    return [line for line in logical_lines(text) if line[:1].upper() in "XM" and line.split()]


def extract_cell(kit, full_name: str, build: Path) -> Path:
    cells = cdl_cells(kit)
    if full_name not in cells:
        raise LaseError(f"cell {full_name} is not in the CDL of kit {kit.name}")
    layout = kit.path(kit.layout, cell=full_name)
    rcfile = kit.path(kit.magicrc)
    folder = (Path(build) / "extract" / full_name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{full_name}.spice"
    raw.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(SCRIPT.format(layout=layout, folder=folder, netlist=raw))
    log = folder / "magic.log"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    # Magic falls back to reading commands from its console when the script stops, so stdin is closed.
    status = run_logged(command, folder, log, MAGIC_TIMEOUT)
    if status is None:
        raise LaseError(f"{full_name}: magic ran longer than {MAGIC_TIMEOUT} s; see {log}")
    if status != 0:
        raise LaseError(f"{full_name}: magic exited with status {status}; see {log}")
    errors = [line for line in log.read_text(errors="replace").splitlines() if MAGIC_ERROR.search(line)]
    if errors:
        raise LaseError(f"{full_name}: magic reported {errors[0].strip()!r}; see {log}")
    if not raw.is_file():
        raise LaseError(f"{full_name}: magic wrote no netlist; see {log}")
    text = sort_capacitors(order_ports(raw.read_text(), full_name, cells[full_name].ports))
    if not device_lines(text):
        raise LaseError(f"{full_name}: the extracted netlist holds no device; see {log}")
    target = Path(build) / "extracted" / f"{full_name}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    partial.write_text(text)
    partial.replace(target)
    return target


def _extract_timed(kit, full_name: str, build: Path):
    start = time.monotonic()
    try:
        path = extract_cell(kit, full_name, build)
    except LaseError as error:
        return full_name, None, str(error), time.monotonic() - start
    return full_name, path, len(device_lines(path.read_text())), time.monotonic() - start


def run(args) -> int:
    kit = get_kit(args.kit)
    build = Path(args.build)
    check_paths(build, folders=[("netlist folder", build / "extracted"), ("run folder", build / "extract")])
    known = cdl_cells(kit)
    names = list(dict.fromkeys(kit.full_name(cell) for cell in args.cells))
    unknown = [kit.short_name(name) for name in names if name not in known]
    if unknown:
        raise LaseError(f"not in the CDL of kit {kit.name}: {' '.join(unknown)}")
    for name in names:
        kit.path(kit.layout, cell=name)
    failures = []
    # Magic does the work, so threads suffice, and an interrupt stops the Magic runs of every thread.
    pool = ThreadPoolExecutor(max_workers=job_count())
    try:
        jobs = submit_all(pool, _extract_timed, [(kit, name, build) for name in names])
        for job in as_completed(jobs):
            name, path, detail, seconds = job.result()
            if path is None:
                failures.append(detail)
                print(f"{kit.short_name(name)}: failed, {detail}", file=sys.stderr)
            else:
                print(f"{kit.short_name(name)}: {path} ({detail} devices, {seconds:.1f} s)")
    except BaseException as error:
        stop_pool(pool, error)
        raise
    pool.shutdown()
    if len(failures) == 1:
        raise LaseError(failures[0])
    if failures:
        raise LaseError(f"{len(failures)} of {len(names)} cells failed; first: {failures[0]}")
    return 0
