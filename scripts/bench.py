import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import replace
from pathlib import Path

from lase import capacitance, devices, leakage, liberty, verify
from lase.kits import corner_name, get_kit
from lase.models import netlist_lines
from lase.results import Reader
from lase.spice import run_decks
from lase.store import Store

ROOT = Path(__file__).resolve().parent.parent
BIN = Path(sys.executable).parent
TEMPERATURES = [25.0, 110.0]
WORKERS = 2
SEED = ["nor4_1", "a2111oi_2", "mux2i_1", "clkinv_8", "ebufn_2", "dlxtp_1"]
FOUR_MODELS = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt"]


def timed(command: list, cwd: Path) -> tuple:
    """Run a command and return its wall time and the CPU time of it and its children."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        sys.exit(f"bench: {' '.join(command)} exited {result.returncode}\n{result.stdout[-2000:]}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu


def timed_decks(decks: list, cache: Path) -> tuple:
    """Run decks in this process and return the wall time and the CPU time of their ngspice runs."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    results = run_decks(decks, cache, label="bench", workers=WORKERS)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if any(result.cached for result in results):
        sys.exit("bench: a deck came from the cache, so its CPU time would be missed")
    return wall, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def deck_groups(build: Path) -> list:
    """The leakage decks of the combinational cells and of the latch, and the inputs' capacitance decks."""
    kit = get_kit("sky130_fd_sc_hd")
    voltages = leakage.supply_voltages(kit, liberty.read_header(kit), 1.8)
    cells = leakage.load_cells(kit, [kit.full_name(name) for name in SEED], build)
    latches = leakage.find_latches(kit, cells)
    combinational, latch_decks, pins = [], [], []
    for cell, netlist in cells:
        latch = latches.get(cell.name)
        arguments = (kit, "tt", cell, netlist, voltages, 1.8, TEMPERATURES)
        if latch is None:
            combinational.append(leakage.leakage_deck(*arguments).deck)
        else:
            latch_decks += [leakage.leakage_deck(*arguments, latch, stored).deck for stored in (0, 1)]
        jobs = capacitance.capacitance_decks(*arguments, capacitance.measured_pins(cell), latch)
        pins += [job.deck for job in jobs]
    return [
        (f"leakage decks of the five combinational cells ({len(combinational)} decks)", combinational),
        (f"latch decks of dlxtp_1, one per stored value ({len(latch_decks)} decks)", latch_decks),
        (f"capacitance decks of every input, one per cell and pin ({len(pins)} decks)", pins),
    ]


def whole_section(decks: list) -> list:
    """The same decks with .lib of the kit's whole tt section in place of the model files they select."""
    kit = get_kit("sky130_fd_sc_hd")
    whole = f".lib {kit.path(kit.models)} {kit.model_section('tt')}"
    changed = []
    for deck in decks:
        selected = netlist_lines(kit, "tt", Path(deck.copies["cell.spice"]))
        if deck.text.count(selected) != 1:
            sys.exit(f"bench: deck {deck.name} does not hold its model lines once")
        changed.append(replace(deck, text=deck.text.replace(selected, whole)))
    return changed


def same_plots(decks: list, first: Path, second: Path) -> None:
    """Fail unless the two caches hold bit-identical plots for every deck."""
    ours = run_decks(decks, first, label="read back", workers=WORKERS)
    theirs = run_decks(whole_section(decks), second, label="read back", workers=WORKERS)
    for mine, other in zip(ours, theirs):
        if not (mine.cached and other.cached):
            sys.exit(f"bench: deck {mine.deck.name} was not read back from the cache")
        for plot, whole in zip(mine.plots, other.plots, strict=True):
            if plot.names != whole.names or not (plot.data == whole.data).all():
                sys.exit(f"bench: deck {mine.deck.name} differs with the whole section")


def fit_decks(build: Path, models: list) -> list:
    """The fit decks of the models at 25 C and 110 C, at the geometry that lase fit would choose from the seed cells."""
    kit = get_kit("sky130_fd_sc_hd")
    netlists = [build / "extracted" / f"{kit.full_name(cell)}.spice" for cell in SEED]
    found = devices.netlist_devices(kit, netlists)
    decks = []
    for name in models:
        model = kit.device_model(name)
        polarity = kit.polarity(model)
        geometry = devices.choose_geometry(model, polarity, found)
        decks.append(devices.fit_deck(kit, "tt", model, polarity, geometry, 1.8, TEMPERATURES))
    return decks


def every_cell_library(build: Path, folder: Path) -> list:
    """Libraries of all six cells from the store, none left out, so that the second simulation is timed on six cells."""
    kit = get_kit("sky130_fd_sc_hd")
    cells = leakage.load_cells(kit, [kit.full_name(name) for name in SEED], build)
    latches = leakage.find_latches(kit, cells)
    corners = [corner_name("tt", temperature, 1.8) for temperature in TEMPERATURES]
    with Store(build / "results") as store:
        reader = Reader(store, kit)
        frame = reader.leakage(cells, latches, corners)
        functions = leakage.cell_functions(frame, cells, latches, corners, TEMPERATURES, corners[0], 1.8)
        capacitances = reader.capacitances(cells, functions, corners)
    prepared = leakage.prepare_libraries(kit, "tt", frame, cells, latches, functions, capacitances, {}, TEMPERATURES, 1.8)
    libraries = []
    for corner in corners:
        fragments = []
        for _, header, name, data in (entry for entry in prepared if entry[0] == corner):
            fragments.append(folder / corner / f"{name}.lib")
            liberty.write_fragment(header, data, fragments[-1], "written by scripts/bench.py for timing only")
        libraries.append(folder / f"{corner}.lib")
        liberty.merge(fragments, libraries[-1])
    return libraries


def second_simulation_decks(build: Path, libraries: list) -> tuple:
    """The state decks and the capacitance decks that lase verify runs for the libraries."""
    plans = verify.plan_libraries(get_kit("sky130_fd_sc_hd"), "tt", libraries, build)
    states = [deck for plan in plans for deck, _ in plan.decks]
    pins = [deck for plan in plans for deck, _ in plan.capacitance_decks]
    return states, pins


PARSE_PROGRAM = """
import resource, sys, tempfile, time
from pathlib import Path
from liberty.parser import parse_liberty
text = Path(sys.argv[1]).read_text()
start = time.perf_counter()
library = parse_liberty(text)
parsed = time.perf_counter()
peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
with tempfile.TemporaryDirectory() as folder:
    (Path(folder) / "written.lib").write_text(str(library))
    written = time.perf_counter()
print(parsed - start, written - parsed, peak / 1024)
"""
PEAK_PROGRAM = """
import resource, subprocess, sys
status = subprocess.run(sys.argv[1:]).returncode
print(resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss, file=sys.stderr)
sys.exit(status)
"""
STA_PROGRAM = """
set start [clock milliseconds]
read_liberty $::env(LASE_LIBRARY)
puts "read [expr {([clock milliseconds] - $start) / 1000.0}]"
"""


def liberty_figures(path: Path) -> dict:
    """Parse and write times and peak memory of liberty-parser, and OpenSTA's read_liberty, on one file in one run."""
    result = subprocess.run(
        [str(BIN / "python"), "-c", PARSE_PROGRAM, str(path)], capture_output=True, text=True, check=True
    )
    parse, write, peak = (float(word) for word in result.stdout.split())
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "read.tcl"
        deck.write_text(STA_PROGRAM)
        environment = dict(os.environ, LASE_LIBRARY=str(path))
        command = ["sta", "-no_init", "-no_splash", "-exit", str(deck)]
        result = subprocess.run(
            [str(BIN / "python"), "-c", PEAK_PROGRAM, *command], capture_output=True, text=True, check=True, env=environment,
        )
        lines = result.stdout.split()
        if lines[:1] != ["read"] or len(lines) != 2:
            sys.exit(f"bench: OpenSTA printed {result.stdout!r} reading {path}")
        read = float(lines[1])
        sta_peak = float(result.stderr.split()[-1]) / 1024
    return {"parse": parse, "write": write, "peak": peak, "read": read, "sta_peak": sta_peak}


def sample_in_copy(scratch: Path) -> list:
    """The command of make sample in a copy of the tracked files, with this virtual environment and no build folder."""
    copy = scratch / "lase"
    tracked = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in tracked.decode().split("\0"):
        if name:
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    (copy / ".venv").symlink_to(ROOT / ".venv")
    # make is told that the environment is up to date, so that it never installs lase again from the copy
    return ["make", "-o", ".venv/bin/lase", "sample"]


def main() -> int:
    lase = str(BIN / "lase")
    rows = []
    with tempfile.TemporaryDirectory() as scratch:
        build = Path(scratch) / "build"
        reports = Path(scratch) / "reports"
        rows.append(("extraction of the six seed cells", *timed([lase, "--build", str(build), "extract", *SEED], ROOT)))
        rows.append(("lase lvs of the six seed cells", *timed([lase, "--build", str(build), "lvs"], ROOT)))
        for name, decks in deck_groups(build):
            rows.append((f"{name}, empty cache", *timed_decks(decks, build / "cache")))
            # the same decks with the whole model section, in a cache of their own
            whole = Path(scratch) / f"whole section {len(rows)}"
            rows.append(("the same with the whole tt section, empty cache", *timed_decks(whole_section(decks), whole)))
            same_plots(decks, build / "cache", whole)
        leak = [lase, "--build", str(build), "leak", "--temp", "25,110", "--reports", str(reports), *SEED]
        rows.append(("lase leak of the six cells, the decks above from the cache", *timed(leak, ROOT)))
        rows.append(("the same, every deck from the cache", *timed(leak, ROOT)))
        minstate = [lase, "--build", str(build), "minstate", "--report", str(reports / "minstate.md"), *SEED]
        rows.append(("lase minstate of the six cells", *timed(minstate, ROOT)))
        name = "fit decks of four models at 25 C and 110 C, one model load a deck"
        rows.append((f"{name}, empty cache", *timed_decks(fit_decks(build, FOUR_MODELS), Path(scratch) / "fit cache")))
        fit = [lase, "--build", str(build), "fit", "--reports", str(reports), *FOUR_MODELS]
        name = "lase fit of the four models and dlxtp_1's special_nfet_01v8, with its report and five plots"
        rows.append((f"{name}, empty cache", *timed(fit, ROOT)))
        predict = [lase, "--build", str(build), "predict", "--report", str(reports / "predict.md"), *SEED]
        rows.append(("lase predict of the six cells", *timed(predict, ROOT)))
        kitgap = [lase, "--build", str(build), "kitgap", "--report", str(reports / "kit_gap.md"), *SEED]
        rows.append(("lase kitgap of the six cells", *timed(kitgap, ROOT)))
        scale = [lase, "--build", str(build), "scale", "--temp", "85", "--vdd", "1.65", "--reports", str(reports), *SEED]
        name = "lase scale --temp 85 --vdd 1.65 of the six cells, both grids with their check points"
        rows.append((f"{name}, empty cache", *timed(scale, ROOT)))
        verify = [lase, "--build", str(build), "verify"]
        libraries = every_cell_library(build, Path(scratch) / "every")
        every = [*verify, *map(str, libraries)]
        states, pins = second_simulation_decks(build, libraries)
        name = f"lase verify of all six cells at two corners ({len(states)} state and {len(pins)} capacitance decks)"
        rows.append((f"{name}, empty cache", *timed(every, ROOT)))
        rows.append(("lase verify of the written libraries, every deck from the cache", *timed(verify, ROOT)))
        transients = sum(deck.plots for deck in pins)
        name = f"capacitance decks of that second simulation ({len(pins)} decks, {transients} transients)"
        rows.append((f"{name}, empty cache", *timed_decks(pins, Path(scratch) / "capacitance cache")))
    shipped = get_kit("sky130_fd_sc_hd")
    shipped = shipped.liberty_path(shipped.nominal_liberty)
    figures = liberty_figures(shipped)
    round_trip = timed([lase, "parse", "--round-trip", str(shipped)], ROOT)
    os.environ["PATH"] = f"{BIN}:{os.environ.get('PATH', '')}"
    # make is told that the environment is up to date, so that it runs only the tests
    make_pytest = ["make", "--no-print-directory", "-o", ".venv/bin/lase", "pytest"]
    pytest_command = subprocess.run([*make_pytest, "-n"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    ci = [("pytest as `make pytest` runs it", *timed(make_pytest, ROOT))]
    with tempfile.TemporaryDirectory() as scratch:
        command = sample_in_copy(Path(scratch))
        ci.append(("make sample in a copy with an empty build folder", *timed(command, Path(scratch) / "lase")))
    ci.append(("signoff run signoff/lase.toml", *timed(["signoff", "run", "signoff/lase.toml"], ROOT)))
    lines = [
        "# Benchmark",
        "",
        f"Written by scripts/bench.py (`make bench`) on a machine with {os.cpu_count()} cores.",
        "CPU time is that of the command and all its children. Each ngspice run uses one thread.",
        "",
        "## Leakage flow",
        "",
        "| step | wall s | CPU s |",
        "| --- | ---: | ---: |",
    ]
    lines += [f"| {name} | {wall:.1f} | {cpu:.1f} |" for name, wall, cpu in rows]
    lines += [
        "",
        "The architecture plans 60 s of CPU for the leakage of six cells, 210 s for the capacitance decks and 150 s for the",
        "second simulation of six cells at two corners. The second simulation of all six cells reads libraries that the",
        "benchmark writes from the store with no cell left out, for timing only. Its capacitance decks are timed once",
        "more on their own, in a cache of their own, so that they start from an empty cache. The deck groups run two",
        "decks at once, as on the two cores of CI. The commands run as many at once as this machine has cores,",
        f"{os.cpu_count()}, so their CPU time includes the slowing of each run by the others and is larger than that of",
        "the same runs two at a time. The leakage and capacitance decks are timed twice, once with the model files",
        "that their netlists need and once with the whole tt section of the kit's model library, and every plot of the",
        "two runs must be bit-identical. lase scale runs the coarse grid, 80 and 90 C by 1.60 and 1.70 V, and the",
        "fine grid, 84 and 86 C by 1.64 and 1.66 V, for every cell that misses on the coarse one, each with five check",
        "points. The architecture plans 60 s of CPU for the fits and the scale grid together. The fit decks of the four",
        "models are timed alone, two at a time, and then lase fit runs them again in an empty cache of the build, with",
        "the fifth model that dlxtp_1's netlist brings, its report and one plot per model.",
        "",
        "## Liberty",
        "",
        f"The shipped tt library of sky130_fd_sc_hd ({shipped.stat().st_size / 1e6:.1f} MB) is read by liberty-parser in one",
        "process and by OpenSTA in another, one after the other in the same run. Peak memory is the resident size of",
        "each whole process, the Python interpreter and the file's text included.",
        "",
        "| step | s | peak MB |",
        "| --- | ---: | ---: |",
        f"| liberty-parser parse | {figures['parse']:.1f} | {figures['peak']:.0f} |",
        f"| liberty-parser write | {figures['write']:.1f} | |",
        f"| OpenSTA read_liberty | {figures['read']:.1f} | {figures['sta_peak']:.0f} |",
        f"| parse over read_liberty | {figures['parse'] / figures['read']:.1f} times | |",
        f"| lase parse --round-trip, wall and CPU | {round_trip[0]:.1f} and {round_trip[1]:.1f} | |",
        "",
        "## Continuous integration",
        "",
        "The steps of `make test` as run here. The pip install of a fresh `.ci/run` is not part of this run. The sample",
        "build runs in a copy with an empty build folder, as on a clean clone. pytest and signoff run in the project,",
        "signoff on the build folder as earlier runs left it.",
        "",
        f"`make pytest` runs `{pytest_command}`. Each pytest-xdist worker runs at most its share of the cores' tools",
        f"at once. pytest took {ci[0][1]:.1f} s of wall time here, against 398 s in one process that the issue Repairs",
        "of the fourth review gives in its section CI time, from the second of two clean-clone CI runs on a loaded machine.",
        "",
        "| step | wall s | CPU s |",
        "| --- | ---: | ---: |",
    ]
    lines += [f"| {name} | {wall:.1f} | {cpu:.1f} |" for name, wall, cpu in ci]
    lines.append(f"| sum | {sum(r[1] for r in ci):.1f} | {sum(r[2] for r in ci):.1f} |")
    (ROOT / "reports" / "bench.md").write_text("\n".join(lines) + "\n")
    print((ROOT / "reports" / "bench.md").read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
