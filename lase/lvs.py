import hashlib
import json
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from lase.errors import LaseError
from lase.extract import cdl_cells, device_lines
from lase.kits import get_kit
from lase.outputs import check_paths
from lase.tools import run_logged

NETGEN_TIMEOUT = 300

# The kit's setup compares w and l within 1%. Sizes are drawn on a 5 nm grid, so any real
# difference is far larger than this, which only absorbs rounding in the sum of parallel widths.
# The kit's SPICE netlist writes w=650000u where the extraction writes w=0.65. netgen reads the
# u as a factor of 1e-6, so both are the number 0.65 and the tolerance applies to them unchanged.
SIZE_TOLERANCE = 1e-6

CLEAN_RESULT = "Circuits match uniquely."

COPY = "netlist.spice"
RECORD = "result.json"
RECORD_FIELDS = {"cell": str, "netlist_sha256": str, "matched": bool, "summary": str}

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|mil|[afpnumkgt])?", re.IGNORECASE)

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
    detail = re.search(r"^(\S+ vs\. \S+):[ \t]*\n\s*(\S+ circuit1: .*|Property .*)$", text, re.M)
    if detail:
        summary += f" First property error: {detail.group(1)} {detail.group(2).strip()}"
    elif final == [CLEAN_RESULT]:
        summary += f" Report also says: {problems[0]}"
    return False, summary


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


def read_extracted(data: bytes, path: Path, cell: str) -> tuple:
    """Return the ports of `cell` from the bytes of an extracted netlist that holds that subcircuit alone, whole.

    Each statement inside must be a device (X or M) with numeric parameters or a capacitor. This
    reader is not cached, unlike read_subcircuits, because an extracted netlist changes.
    """

    def fail(number, reason):
        raise LaseError(f"{path}:{number}: {reason}" if number else f"{path}: {reason}")

    try:
        text = data.decode()
    except UnicodeDecodeError as error:
        fail(data[:error.start].count(b"\n") + 1, f"the byte at offset {error.start} is not UTF-8 text")
    lines = text.split("\n")
    if lines[-1]:
        fail(len(lines), "the last line has no end of line, so the netlist may be cut short")
    statements = []
    for number, line in enumerate(lines[:-1], start=1):
        if not line.startswith("+"):
            statements.append([number, line])
        elif not statements or not statements[-1][1].strip() or statements[-1][1].lstrip().startswith("*"):
            fail(number, "continuation line with no statement before it")
        else:
            statements[-1][1] += " " + line[1:]
    ports = None
    closed = False
    for number, line in statements:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if closed:
            fail(number, f"statement after the .ends of {cell}, where only comments may follow")
        elif keyword == ".subckt":
            if ports is not None:
                fail(number, f".subckt inside subcircuit {cell}")
            if len(words) < 2 or words[1] != cell:
                fail(number, f".subckt {' '.join(words[1:2])} where lase lvs expects only .subckt {cell}")
            ports = tuple(words[2:])
            if not ports:
                fail(number, f".subckt {cell} has no ports")
            twice = sorted(port for port in set(ports) if ports.count(port) > 1)
            if twice:
                fail(number, f"port {twice[0]} is listed twice")
        elif ports is None:
            fail(number, f"statement outside subcircuit {cell}")
        elif keyword == ".ends":
            if words[1:] not in ([], [cell]):
                fail(number, ".ends line not understood by lase lvs")
            closed = True
        else:
            problem = element_problem(words)
            if problem:
                fail(number, problem)
    if ports is None:
        fail(0, f"holds no .subckt {cell}")
    if not closed:
        fail(0, f"subcircuit {cell} has no .ends")
    return ports


def element_problem(words: list) -> str | None:
    kind = words[0][0].upper()
    if kind == "C":
        if len(words) != 4 or not NUMBER.fullmatch(words[3]):
            return "capacitor not understood, lase lvs expects a name, two nodes and a value"
        return None
    if kind not in "XM":
        return f"statement {words[0]} not understood by lase lvs"
    positional = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if positional < 3 or (kind == "M" and positional != 6):
        return f"device {words[0]} not understood, lase lvs expects a name, nodes and a model"
    for word in words[positional:]:
        key, _, value = word.partition("=")
        if not key or not NUMBER.fullmatch(value):
            return f"parameter {word} of device {words[0]} not understood"
    return None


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
    record = folder / RECORD
    # The record goes first, so that a compare that stops anywhere below leaves none.
    for name in (RECORD, report.name, COPY, "reference.spice", "setup.tcl", "netgen.log"):
        (folder / name).unlink(missing_ok=True)

    def failed(summary):
        return LvsResult(cell, False, report, summary)

    try:
        data = netlist.read_bytes()
    except OSError as error:
        return failed(f"cannot read {netlist}: {error.strerror}")
    copy = folder / COPY
    copy.write_bytes(data)
    digest = hashlib.sha256(data).hexdigest()

    def finished(matched, summary):
        write_record(record, cell, digest, matched, summary)
        return LvsResult(cell, matched, report, summary)

    subcircuits = read_subcircuits(kit.path(kit.spice))
    if cell not in subcircuits:
        return finished(False, f"{cell} is not in the SPICE netlist of kit {kit.name}")
    try:
        ports = read_extracted(data, netlist, cell)
    except LaseError as error:
        return finished(False, f"Parse error in {error}.")
    cdl = cdl_cells(kit)
    if cell not in cdl:
        return finished(False, f"{cell} is not in the CDL of kit {kit.name}")
    if ports != cdl[cell].ports:
        return finished(
            False, f"The .subckt line lists the ports as {' '.join(ports)}, the kit CDL as {' '.join(cdl[cell].ports)}."
        )
    text = data.decode()
    try:
        reference_text = reference_netlist(subcircuits, cell)
    except LaseError as error:
        return finished(False, str(error))
    reference = folder / "reference.spice"
    reference.write_text(reference_text)
    models = (device_models(text) | device_models(reference_text)) - subcircuits.keys()
    setup = folder / "setup.tcl"
    setup.write_text(setup_script(kit.path(kit.netgen_setup), models))
    log = folder / "netgen.log"
    command = ["netgen", "-batch", "lvs", f"{copy.name} {cell}", f"{reference.name} {cell}", setup.name, report.name]
    status = run_logged(command, folder, log, NETGEN_TIMEOUT)
    if status is None:
        return failed(f"netgen ran longer than {NETGEN_TIMEOUT} s; see {log}")
    if status != 0:
        return failed(f"netgen exited with status {status}; see {log}")
    if not report.is_file():
        return failed(f"netgen wrote no report; see {log}")
    return finished(*parse_report(report.read_text(errors="replace")))


def write_record(path: Path, cell: str, digest: str, matched: bool, summary: str) -> None:
    partial = path.with_name(path.name + ".partial")
    record = {"cell": cell, "netlist_sha256": digest, "matched": matched, "summary": summary}
    partial.write_text(json.dumps(record, indent=2) + "\n")
    partial.replace(path)


def require_match(build: Path, netlist: Path) -> None:
    """Refuse an extracted netlist unless lase lvs matched exactly its present bytes."""
    netlist = Path(netlist)
    cell = netlist.name.removesuffix(".spice")
    folder = Path(build) / "lvs" / cell
    record = folder / RECORD
    try:
        result = json.loads(record.read_bytes())
    except FileNotFoundError:
        raise LaseError(f"{cell}: no lase lvs result in {record}; run lase lvs first") from None
    except OSError as error:
        raise LaseError(f"cannot read {record}: {error.strerror}") from None
    except ValueError:
        result = None
    if (
        not isinstance(result, dict)
        or any(not isinstance(result.get(key), kind) for key, kind in RECORD_FIELDS.items())
        or result["cell"] != cell
        or not re.fullmatch(r"[0-9a-f]{64}", result["netlist_sha256"])
    ):
        raise LaseError(f"{cell}: the lase lvs result {record} is garbled; run lase lvs again")
    try:
        data = netlist.read_bytes()
    except OSError as error:
        raise LaseError(f"cannot read {netlist}: {error.strerror}") from None
    if hashlib.sha256(data).hexdigest() != result["netlist_sha256"]:
        raise LaseError(f"{cell}: {netlist} changed since lase lvs compared it; run lase lvs again")
    if not result["matched"]:
        report = folder / "report.txt"
        summary = " ".join(result["summary"].split())
        raise LaseError(
            f"{cell}: lase lvs found that it differs from the kit, {summary} "
            f"Report: {report if report.is_file() else record}"
        )


def run(args) -> int:
    kit = get_kit(args.kit)
    build = Path(args.build)
    check_paths(build, folders=[("run folder", build / "lvs")])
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
            where = f" Report: {result.report}" if result.report.is_file() else ""
            print(f"{name}: mismatch, {result.summary}{where}")
    sys.stdout.flush()
    if failures:
        raise LaseError(f"{len(failures)} of {len(netlists)} cells differ from the kit's SPICE netlist: {' '.join(failures)}")
    return 0
