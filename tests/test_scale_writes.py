import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import pandas as pd
import pytest

import lase.leakage
import lase.scale
from lase import liberty
from lase.cli import main
from lase.errors import LaseError
from lase.kits import get_kit
from lase.results import refuse_derived_corners, refuse_direct_corner
from lase.store import Store, read_table
from lase.tools import job_count
from snapshots import snapshot

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130_fd_sc_hd"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
NOR4 = "sky130_fd_sc_hd__nor4_1"
CORNER = "tt_060C_1v70"
TRIALS = 5


def copy_build(source: Path, folder: Path) -> Path:
    """A copy of a build whose cache is the source's own, so that its decks are not run again."""
    shutil.copytree(source, folder, ignore=lambda where, names: ["cache"] if Path(where) == source else [])
    (folder / "cache").symlink_to(source / "cache", target_is_directory=True)
    return folder


def scale_words(build: Path, *cells) -> list:
    return ["--build", str(build), "scale", "--temp", "60", "--vdd", "1.7", "--reports", str(build / "reports"), *cells]


@pytest.fixture(scope="module")
def prepared(extracted, tmp_path_factory):
    """dlxtp_1 and ebufn_2 run by lase leak at 25 C, with the decks of both scale grids at 60 C and 1.7 V in its cache.

    Both cells pass the kit comparison, so both enter the derived library.
    """
    folder = extracted("dlxtp_1", "ebufn_2")
    assert main(["--build", str(folder), "leak", "--temp", "25", "--reports", str(folder / "reports"), "dlxtp_1", "ebufn_2"]) == 0
    warm = copy_build(folder, tmp_path_factory.mktemp("warm") / "build")
    with contextlib.redirect_stdout(io.StringIO()):
        assert main(scale_words(warm, "dlxtp_1", "ebufn_2")) == 0
    assert sorted(path.name for path in (warm / "fragments" / CORNER).iterdir()) == [f"{DLXTP}.lib", f"{EBUFN}.lib"]
    return folder


def library_cells(build: Path) -> list:
    path = build / "lib" / CORNER / f"{KIT}__{CORNER}.lib"
    return sorted(group.args[0].value for group in liberty.read_library(path).get_groups("cell"))


# concurrent runs

GRID_LINE = re.compile(r"grid: (\d+) decks, (\d+) from the cache")


class Run:
    """One lase scale process, whose merged output is read line by line as it comes."""

    def __init__(self, build: Path, cell: str):
        self.process = subprocess.Popen(
            [sys.executable, "-m", "lase.cli", "--jobs", str(max(1, job_count() // 2)), *scale_words(build, cell)], cwd=ROOT, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, env={**os.environ, "PYTHONUNBUFFERED": "1"},
        )
        self.lines = []
        self.simulated = threading.Event()
        self.waiting = threading.Event()
        self.reader = threading.Thread(target=self.read, daemon=True)
        self.reader.start()

    def read(self) -> None:
        for line in self.process.stdout:
            self.lines.append(line)
            if GRID_LINE.search(line):
                self.simulated.set()
            elif "waiting for another run to release" in line and self.simulated.is_set():
                self.waiting.set()

    def wait_for(self, event: threading.Event, timeout: float = 600) -> None:
        """Until the event is set or the process has ended."""
        deadline = time.monotonic() + timeout
        while not event.is_set() and self.process.poll() is None:
            assert time.monotonic() < deadline, "".join(self.lines)
            time.sleep(0.02)

    def finish(self) -> str:
        self.process.wait(timeout=600)
        self.reader.join()
        output = "".join(self.lines)
        assert self.process.returncode == 0, output
        return output


@pytest.mark.spice
@pytest.mark.tools
def test_two_scale_runs_at_once_keep_both_cells_in_the_library(prepared, tmp_path):
    builds = [copy_build(prepared, tmp_path / f"trial_{trial}") for trial in range(TRIALS)]
    runs = [[Run(build, cell) for cell in ("dlxtp_1", "ebufn_2")] for build in builds]
    # The test holds each build's store lock from the end of both runs' decks until both wait for it, so
    # that both reach their writes at once. Left alone, the faster run is often in place before the slower
    # one reads the fragments folder, and a lost cell shows in only some trials.
    for run in (run for pair in runs for run in pair):
        run.wait_for(run.simulated)
    with contextlib.ExitStack() as locks:
        for build in builds:
            locks.enter_context(Store(build / "results"))
        for run in (run for pair in runs for run in pair):
            run.wait_for(run.waiting)
    held = {}
    for trial, (build, pair) in enumerate(zip(builds, runs)):
        for run in pair:
            counts = GRID_LINE.findall(run.finish())
            assert counts and all(total == cached for total, cached in counts), "".join(run.lines)
        assert sorted(path.name for path in (build / "fragments" / CORNER).iterdir()) == [f"{DLXTP}.lib", f"{EBUFN}.lib"]
        assert sorted(set(read_table(build / "results" / "scale_checks.csv")["cell"])) == [DLXTP, EBUFN]
        held[trial] = library_cells(build)
    short = {trial: cells for trial, cells in held.items() if cells != [DLXTP, EBUFN]}
    assert not short, f"{len(short)} of {TRIALS} libraries lack a cell: {short}"


# directly characterised corners

def store_rows(*rows) -> pd.DataFrame:
    return pd.DataFrame(rows, columns=["kit", "cell", "corner"])


@pytest.mark.parametrize(
    "corner, refused",
    [
        ("tt_025C_1v80", True),
        ("tt_110C_1v80", True),
        ("tt_024C_1v80", False),
        ("tt_026C_1v80", False),
        ("tt_025C_1v79", False),
        ("tt_025C_1v81", False),
        ("ff_025C_1v80", False),
    ],
)
def test_only_a_corner_with_direct_rows_of_the_kit_is_refused(corner, refused):
    kit = get_kit(KIT)
    path = Path("build/results/leakage.csv")
    frame = store_rows(
        (KIT, EBUFN, "tt_025C_1v80"), (KIT, NOR4, "tt_025C_1v80"), (KIT, EBUFN, "tt_110C_1v80"),
        ("sg13g2_stdcell", "sg13g2_inv_1", "tt_025C_1v79"),
    )
    if not refused:
        refuse_direct_corner(frame, path, kit, corner)
        return
    with pytest.raises(LaseError) as raised:
        refuse_direct_corner(frame, path, kit, corner)
    cells = "2 cells" if corner == "tt_025C_1v80" else EBUFN
    assert str(raised.value) == (
        f"results store {path} holds direct runs of {cells} at {corner}, whose fragments and library "
        "lase scale would replace with interpolated values"
    )


def test_a_store_without_direct_rows_refuses_nothing():
    kit = get_kit(KIT)
    path = Path("build/results/leakage.csv")
    refuse_direct_corner(None, path, kit, "tt_025C_1v80")
    refuse_direct_corner(store_rows(), path, kit, "tt_025C_1v80")


def no_deck(*args, **kwargs):
    raise AssertionError(f"{len(args[0])} decks ran")


@pytest.mark.parametrize("temperature", ["25", "110"])
def test_a_directly_characterised_corner_is_refused_before_any_deck(leaked, tmp_path, capsys, monkeypatch, temperature):
    build = tmp_path / "build"
    shutil.copytree(leaked, build)
    monkeypatch.setattr(lase.scale, "run_decks", no_deck)
    corner = f"tt_{int(temperature):03d}C_1v80"
    reports = (f"reports/scale_{corner}.md", f"reports/scale_{corner}.png")
    before = snapshot(build, files=reports)
    command = ["--build", str(build), "scale", "--temp", temperature, "--vdd", "1.8", "--reports", str(build / "reports")]
    assert main(command + ["ebufn_2"]) == 1
    error = capsys.readouterr().err
    path = build / "results" / "leakage.csv"
    assert error == (
        f"lase scale: results store {path} holds direct runs of 2 cells at {corner}, whose fragments and library "
        "lase scale would replace with interpolated values\n"
    )
    assert snapshot(build, files=reports) == before


def test_a_garbled_store_fails_before_any_deck(leaked, tmp_path, capsys, monkeypatch):
    build = tmp_path / "build"
    shutil.copytree(leaked, build)
    monkeypatch.setattr(lase.scale, "run_decks", no_deck)
    path = build / "results" / "leakage.csv"
    lines = path.read_text().splitlines(keepends=True)
    header = lines[0].rstrip("\n").split(",")
    fields = lines[3].rstrip("\n").split(",")
    fields[header.index("corner")] = ""
    lines[3] = ",".join(fields) + "\n"
    path.write_text("".join(lines))
    before = snapshot(build)
    command = ["--build", str(build), "scale", "--temp", "85", "--vdd", "1.65", "--reports", str(build / "reports")]
    assert main(command + ["ebufn_2"]) == 1
    assert capsys.readouterr().err == f"lase scale: {path} line 4 column corner: blank key\n"
    assert snapshot(build) == before


@pytest.mark.spice
@pytest.mark.tools
def test_a_corner_run_directly_while_scale_simulates_is_not_replaced(prepared, tmp_path, capsys, monkeypatch):
    build = copy_build(prepared, tmp_path / "build")
    decks = lase.scale.run_decks
    found = {}

    # lase leak writes the corner directly while the first grid's decks run
    def leak_meanwhile(*args, **kwargs):
        results = decks(*args, **kwargs)
        if not found:
            command = ["--build", str(build), "leak", "--temp", "25,60", "--vdd", "1.7", "--reports", str(build / "reports")]
            assert main(command + ["ebufn_2"]) == 0
            found.update(snapshot(build, files=(f"reports/scale_{CORNER}.md",)))
        return results

    monkeypatch.setattr(lase.scale, "run_decks", leak_meanwhile)
    with contextlib.redirect_stdout(io.StringIO()):
        assert main(scale_words(build, "dlxtp_1", "ebufn_2")) == 1
    path = build / "results" / "leakage.csv"
    assert capsys.readouterr().err.splitlines()[-1] == (
        f"lase scale: results store {path} holds direct runs of {EBUFN} at {CORNER}, whose fragments and library "
        "lase scale would replace with interpolated values"
    )
    assert f"fragments/{CORNER}/{EBUFN}.lib" in found
    assert snapshot(build, files=(f"reports/scale_{CORNER}.md",)) == found


# derived corners

DERIVED = "tt_025C_1v70", "tt_060C_1v70", "tt_085C_1v65"
BUILT = ("results", "fragments", "lib", "reports")


def leak_words(build: Path, *words) -> list:
    return ["--build", str(build), "leak", "--temp", "25,60", "--vdd", "1.7", "--reports", str(build / "reports"), *words]


def derived_refusal(path: Path, corner: str, cells: str) -> str:
    return (
        f"results store {path} holds {corner} as a corner that lase scale derived for {cells}, "
        "and lase leak would mix directly characterised cells into its library"
    )


@pytest.fixture(scope="module")
def derived(prepared, tmp_path_factory):
    """The prepared build with dlxtp_1 and ebufn_2 scaled to 60 C and 1.7 V from the cache."""
    build = copy_build(prepared, tmp_path_factory.mktemp("derived") / "build")
    with contextlib.redirect_stdout(io.StringIO()):
        assert main(scale_words(build, "dlxtp_1", "ebufn_2")) == 0
    assert library_cells(build) == [DLXTP, EBUFN]
    return build


@pytest.mark.parametrize(
    "corner, cells",
    [
        ("tt_060C_1v70", f"{DLXTP}, {EBUFN} and {NOR4}"),
        ("tt_085C_1v65", EBUFN),
        ("tt_059C_1v70", None),
        ("tt_061C_1v70", None),
        ("tt_060C_1v69", None),
        ("tt_060C_1v71", None),
        ("ff_060C_1v70", None),
        ("tt_025C_1v70", None),
    ],
)
def test_only_a_corner_with_scale_rows_of_the_kit_is_refused(corner, cells):
    kit = get_kit(KIT)
    path = Path("build/results/scale.csv")
    frame = store_rows(
        (KIT, NOR4, "tt_060C_1v70"), (KIT, EBUFN, "tt_060C_1v70"), (KIT, DLXTP, "tt_060C_1v70"),
        (KIT, EBUFN, "tt_060C_1v70"), (KIT, EBUFN, "tt_085C_1v65"), ("sg13g2_stdcell", "sg13g2_inv_1", "tt_025C_1v70"),
    )
    if cells is None:
        refuse_derived_corners(frame, path, kit, ["tt_025C_1v80", corner])
        return
    with pytest.raises(LaseError) as raised:
        refuse_derived_corners(frame, path, kit, ["tt_025C_1v80", corner])
    assert str(raised.value) == derived_refusal(path, corner, cells)


@pytest.mark.parametrize("corners", [DERIVED[:2], DERIVED[1::-1]])
def test_the_first_derived_corner_of_the_run_is_named(corners):
    kit = get_kit(KIT)
    path = Path("build/results/scale.csv")
    frame = store_rows((KIT, NOR4, DERIVED[0]), (KIT, EBUFN, DERIVED[1]))
    with pytest.raises(LaseError) as raised:
        refuse_derived_corners(frame, path, kit, list(corners))
    cell = NOR4 if corners[0] == DERIVED[0] else EBUFN
    assert str(raised.value) == derived_refusal(path, corners[0], cell)


def test_a_store_without_scale_rows_refuses_nothing():
    kit = get_kit(KIT)
    path = Path("build/results/scale.csv")
    refuse_derived_corners(None, path, kit, list(DERIVED))
    refuse_derived_corners(store_rows(), path, kit, list(DERIVED))


@pytest.mark.spice
@pytest.mark.tools
@pytest.mark.parametrize("words", [[], ["--from-store"]])
def test_lase_leak_refuses_a_derived_corner_before_any_deck(derived, tmp_path, capsys, monkeypatch, words):
    build = copy_build(derived, tmp_path / "build")
    monkeypatch.setattr(lase.leakage, "run_decks", no_deck)
    before = snapshot(build, folders=BUILT)
    assert main(leak_words(build, *words, "ebufn_2")) == 1
    path = build / "results" / "scale.csv"
    assert capsys.readouterr().err == f"lase leak: {derived_refusal(path, CORNER, f'{DLXTP} and {EBUFN}')}\n"
    assert snapshot(build, folders=BUILT) == before


@pytest.mark.spice
@pytest.mark.tools
def test_a_build_without_a_store_gets_no_lock_file_before_the_decks(prepared, tmp_path, monkeypatch):
    build = copy_build(prepared, tmp_path / "build")
    shutil.rmtree(build / "results")
    monkeypatch.setattr(lase.leakage, "run_decks", no_deck)
    with pytest.raises(AssertionError, match="decks ran"):
        main(leak_words(build, "ebufn_2"))
    assert not (build / "results").exists()


@pytest.mark.spice
@pytest.mark.tools
@pytest.mark.parametrize("garble", ["blank corner", "short line"])
def test_a_garbled_scale_store_fails_lase_leak_before_any_deck(derived, tmp_path, capsys, monkeypatch, garble):
    build = copy_build(derived, tmp_path / "build")
    monkeypatch.setattr(lase.leakage, "run_decks", no_deck)
    path = build / "results" / "scale.csv"
    lines = path.read_text().splitlines(keepends=True)
    header = lines[0].rstrip("\n").split(",")
    fields = lines[3].rstrip("\n").split(",")
    if garble == "blank corner":
        fields[header.index("corner")] = ""
        error = f"{path} line 4 column corner: blank key"
    else:
        fields.pop()
        error = f"{path} line 4: {len(header) - 1} fields where the header has {len(header)}"
    lines[3] = ",".join(fields) + "\n"
    path.write_text("".join(lines))
    before = snapshot(build, folders=BUILT)
    assert main(leak_words(build, "ebufn_2")) == 1
    assert capsys.readouterr().err == f"lase leak: {error}\n"
    assert snapshot(build, folders=BUILT) == before


@pytest.mark.spice
@pytest.mark.tools
def test_a_corner_derived_while_lase_leak_simulates_is_not_mixed(prepared, tmp_path, capsys, monkeypatch):
    build = copy_build(prepared, tmp_path / "build")
    decks = lase.leakage.run_decks
    found = {}

    # lase scale derives the corner while the first leakage decks run
    def scale_meanwhile(*args, **kwargs):
        results = decks(*args, **kwargs)
        if not found:
            with contextlib.redirect_stdout(io.StringIO()):
                assert main(scale_words(build, "dlxtp_1", "ebufn_2")) == 0
            found.update(snapshot(build, folders=BUILT))
        return results

    monkeypatch.setattr(lase.leakage, "run_decks", scale_meanwhile)
    with contextlib.redirect_stdout(io.StringIO()):
        assert main(leak_words(build, "ebufn_2")) == 1
    path = build / "results" / "scale.csv"
    assert capsys.readouterr().err.splitlines()[-1] == f"lase leak: {derived_refusal(path, CORNER, f'{DLXTP} and {EBUFN}')}"
    assert f"fragments/{CORNER}/{DLXTP}.lib" in found
    assert snapshot(build, folders=BUILT) == found
