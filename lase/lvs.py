import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from lase.errors import LaseError
from lase.extract import device_lines
from lase.kits import get_kit
from lase.tools import run_logged

NETGEN_TIMEOUT = 300

# The kit's setup compares w and l within 1%. Sizes are drawn on a 5 nm grid, so any real
# difference is far larger than this, which only absorbs rounding in the sum of parallel widths.
# The kit's SPICE netlist writes w=650000u where the extraction writes w=0.65. netgen reads the
# u as a factor of 1e-6, so both are the number 0.65 and the tolerance applies to them unchanged.
SIZE_TOLERANCE = 1e-6

CLEAN_RESULT = "Circuits match uniquely."

# The kit's setup handles MiM and VPP capacitor devices only, so the parasitic capacitors that
# Magic writes as C elements (netgen class c) would count as extra devices. The wrapper ignores them.
SETUP = """\
source {{{kit_setup}}}
foreach circuit {{-circuit1 -circuit2}} {{
    if {{[lsearch [cells list -all $circuit] c] >= 0}} {{
        ignore class "$circuit c"
    }}
}}
{tolerances}
"""


@dataclass(frozen=True)
class LvsResult:
    cell: str
    matched: bool
    report: Path
    summary: str


def add_arguments(parser):
    pass


def parse_report(text: str) -> tuple:
    """Return (matched, summary) from the text of a netgen comparison report.

    Only a final result of exactly "Circuits match uniquely." with no mismatch or property
    error anywhere in the report counts as a match. Anything else is a failure.
    """
    marker = text.rfind("Final result:")
    if marker < 0:
        return False, "no final result in the netgen report"
    final = [line.strip() for line in text[marker + len("Final result:"):].splitlines()]
    final = [line for line in final if line and line != "."]
    problems = [
        line.strip() for line in text.splitlines()
        if "**Mismatch**" in line or re.search(r"property errors|do not match|failed", line, re.I)
    ]
    if final == [CLEAN_RESULT] and not problems:
        return True, CLEAN_RESULT
    summary = " ".join(final[:2]) if final else "empty final result"
    detail = re.search(r"^(\S+ vs\. \S+):[ \t]*\n\s*(\S+ circuit1: .*)$", text, re.M)
    if detail:
        summary += f" First property error: {detail.group(1)} {detail.group(2).strip()}"
    elif final == [CLEAN_RESULT]:
        summary += f" Report also says: {problems[0]}"
    return False, summary


def _subckt(text: str, cell: str) -> bool:
    return re.search(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", text, re.M | re.I) is not None


@lru_cache(maxsize=4)
def read_subcircuits(path: Path) -> dict:
    """Return the text of each subcircuit of a SPICE file, by name, as written in the file."""
    subcircuits = {}
    name = None
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise LaseError(f"{path}:{number}: .subckt line not understood by lase lvs")
            if words[1] in subcircuits:
                raise LaseError(f"{path}:{number}: subcircuit {words[1]} is defined twice")
            name, block = words[1], []
        if name is not None:
            block.append(line)
        if keyword == ".ends":
            if name is None:
                raise LaseError(f"{path}:{number}: .ends outside a subcircuit")
            subcircuits[name] = "\n".join(block) + "\n"
            name = None
    if name is not None:
        raise LaseError(f"{path}: subcircuit {name} has no .ends")
    return subcircuits


def device_models(text: str) -> set:
    models = set()
    for line in device_lines(text):
        words = [word for word in line.split() if "=" not in word]
        if len(words) >= 2:
            models.add(words[-1])
    return models


def reference_netlist(subcircuits: dict, cell: str) -> str:
    """Return the subcircuit `cell` and every subcircuit it calls, callees first."""
    order = []

    def add(name, path):
        if name in path:
            raise LaseError(f"{cell}: the calls of subcircuit {name} form a loop in the reference netlist")
        if name in order:
            return
        for model in sorted(device_models(subcircuits[name]) & subcircuits.keys()):
            add(model, path + (name,))
        order.append(name)

    add(cell, ())
    return "".join(subcircuits[name] for name in order)


def setup_script(kit_setup: Path, models: set) -> str:
    tolerances = []
    for model in sorted(models):
        for circuit in ("-circuit1", "-circuit2"):
            tolerances.append(
                f"if {{[lsearch [cells list -all {circuit}] {model}] >= 0}} {{\n"
                f'    property "{circuit} {model}" tolerance {{w {SIZE_TOLERANCE}}} {{l {SIZE_TOLERANCE}}}\n'
                "}"
            )
    return SETUP.format(kit_setup=kit_setup, tolerances="\n".join(tolerances))


def compare(kit, netlist: Path, build: Path) -> LvsResult:
    netlist = Path(netlist).resolve()
    cell = netlist.name.removesuffix(".spice")
    folder = Path(build) / "lvs" / cell
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "report.txt"
    report.unlink(missing_ok=True)

    def failed(summary):
        return LvsResult(cell, False, report, summary)

    subcircuits = read_subcircuits(kit.path(kit.spice))
    if cell not in subcircuits:
        return failed(f"{cell} is not in the SPICE netlist of kit {kit.name}")
    try:
        text = netlist.read_text()
    except OSError as error:
        return failed(f"cannot read {netlist}: {error.strerror}")
    if not _subckt(text, cell):
        return failed(f"{netlist.name} holds no .subckt {cell}")
    try:
        reference_text = reference_netlist(subcircuits, cell)
    except LaseError as error:
        return failed(str(error))
    reference = folder / "reference.spice"
    reference.write_text(reference_text)
    models = (device_models(text) | device_models(reference_text)) - subcircuits.keys()
    setup = folder / "setup.tcl"
    setup.write_text(setup_script(kit.path(kit.netgen_setup), models))
    log = folder / "netgen.log"
    command = ["netgen", "-batch", "lvs", f"{netlist} {cell}", f"{reference.name} {cell}", setup.name, report.name]
    status = run_logged(command, folder, log, NETGEN_TIMEOUT)
    if status is None:
        return failed(f"netgen ran longer than {NETGEN_TIMEOUT} s; see {log}")
    if status != 0:
        return failed(f"netgen exited with status {status}; see {log}")
    if not report.is_file():
        return failed(f"netgen wrote no report; see {log}")
    matched, summary = parse_report(report.read_text(errors="replace"))
    return LvsResult(cell, matched, report, summary)


def run(args) -> int:
    kit = get_kit(args.kit)
    build = Path(args.build)
    folder = build / "extracted"
    netlists = sorted(folder.glob("*.spice")) if folder.is_dir() else []
    if not netlists:
        raise LaseError(f"no extracted netlist in {folder}; run lase extract first")
    print(f"reference netlist: {kit.path(kit.spice)}")
    failures = []
    for netlist in netlists:
        result = compare(kit, netlist, build)
        name = kit.short_name(result.cell)
        if result.matched:
            print(f"{name}: match")
        else:
            failures.append(name)
            print(f"{name}: mismatch, {result.summary} Report: {result.report}")
    sys.stdout.flush()
    if failures:
        raise LaseError(f"{len(failures)} of {len(netlists)} cells differ from the kit's SPICE netlist: {' '.join(failures)}")
    return 0
