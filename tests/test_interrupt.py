import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from lase.cli import main
from lase.extract import cdl_cells
from lase.signals import Terminated
from test_arguments import seed, snapshot

FAKE_NGSPICE = """#!/bin/sh
if [ "$1" = "-v" ]; then
    echo "** ngspice-45 : fake for the interrupt tests"
    exit 0
fi
echo $$ > "$FAKE_NGSPICE_PIDS/$$.part"
mv "$FAKE_NGSPICE_PIDS/$$.part" "$FAKE_NGSPICE_PIDS/$$.pid"
if grep -q "fail here" deck.sp; then
    tries=0
    while [ "$(ls "$FAKE_NGSPICE_PIDS" | grep -c 'pid$')" -lt 2 ] && [ $tries -lt 400 ]; do
        sleep 0.05
        tries=$((tries + 1))
    done
    echo "fake ngspice fails this deck"
    exit 1
fi
exec sleep 300
"""

DRIVER = """import signal
import sys
from pathlib import Path

from lase.errors import LaseError
from lase.spice import Deck, run_decks

# A shell starts background jobs with SIGINT ignored, and Python then keeps ignoring it.
signal.signal(signal.SIGINT, signal.default_int_handler)
count, failing = int(sys.argv[2]), int(sys.argv[3])
decks = [
    Deck(f"deck{n}", f"* deck {n}\\n{'* fail here' if n == failing else ''}\\n.control\\nset num_threads=1\\n.endc\\n.end\\n")
    for n in range(count)
]
try:
    run_decks(decks, Path(sys.argv[1]), label="fake", workers=2)
except KeyboardInterrupt:
    print("interrupted", file=sys.stderr)
    sys.exit(130)
except LaseError as error:
    print(f"failed: {error}", file=sys.stderr)
    sys.exit(1)
print("finished")
"""

GUARD = 120


class Fakes:
    def __init__(self, folder: Path):
        self.bin = folder / "bin"
        self.pids = folder / "pids"
        self.cache = folder / "cache"
        self.driver = folder / "driver.py"
        self.bin.mkdir()
        self.pids.mkdir()
        (self.bin / "ngspice").write_text(FAKE_NGSPICE)
        (self.bin / "ngspice").chmod(0o755)
        self.driver.write_text(DRIVER)

    def start(self, count: int, failing: int) -> subprocess.Popen:
        environment = dict(os.environ)
        environment["PATH"] = f"{self.bin}{os.pathsep}{environment['PATH']}"
        environment["FAKE_NGSPICE_PIDS"] = str(self.pids)
        environment["PYTHONPATH"] = str(Path(__file__).resolve().parents[1])
        command = [sys.executable, str(self.driver), str(self.cache), str(count), str(failing)]
        return subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=environment)

    def started(self) -> list:
        return sorted(int(path.read_text()) for path in self.pids.glob("*.pid"))

    def wait_for_starts(self, process: subprocess.Popen, count: int, tries: int = 400) -> None:
        for _ in range(tries):
            if len(self.started()) >= count or process.poll() is not None:
                break
            time.sleep(0.05)
        if len(self.started()) < count:
            process.kill()
            output, errors = process.communicate()
            pytest.fail(f"{len(self.started())} fakes started where {count} were expected; stderr {errors}")

    def run_folders(self) -> list:
        return sorted(path.parent for path in self.cache.glob("*/deck.sp"))

    def stop_leftovers(self) -> None:
        for pid in self.started():
            if alive(pid):
                os.kill(pid, signal.SIGKILL)


def alive(pid: int) -> bool:
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state != "Z"


@pytest.fixture
def fakes(tmp_path):
    made = Fakes(tmp_path)
    yield made
    made.stop_leftovers()


def finish(process: subprocess.Popen) -> tuple:
    try:
        output, errors = process.communicate(timeout=GUARD)
    except subprocess.TimeoutExpired:
        process.kill()
        output, errors = process.communicate()
        pytest.fail(f"run_decks still ran {GUARD} s after it was stopped; stderr {errors}")
    return output, errors


def test_interrupt_cancels_queued_decks_and_stops_ngspice(fakes):
    process = fakes.start(count=6, failing=-1)
    fakes.wait_for_starts(process, 2)
    process.send_signal(signal.SIGINT)
    sent = time.monotonic()
    output, errors = finish(process)
    print(f"exit {time.monotonic() - sent:.3f} s after SIGINT")
    assert process.returncode == 130, errors
    assert "interrupted" in errors and "Traceback" not in errors
    assert "finished" not in output
    assert len(fakes.started()) == 2
    assert [pid for pid in fakes.started() if alive(pid)] == []
    assert len(fakes.run_folders()) == 2
    assert not list(fakes.cache.glob("*/done.json"))


def test_failed_deck_cancels_queued_decks_and_stops_ngspice(fakes):
    process = fakes.start(count=6, failing=0)
    fakes.wait_for_starts(process, 2)
    output, errors = finish(process)
    assert process.returncode == 1, errors
    assert "failed: ngspice exited 1" in errors and "Traceback" not in errors
    failed = [folder for folder in fakes.run_folders() if "fail here" in (folder / "deck.sp").read_text()]
    assert len(failed) == 1 and str(failed[0] / "deck.sp") in errors
    assert len(fakes.started()) == 2
    assert [pid for pid in fakes.started() if alive(pid)] == []
    assert len(fakes.run_folders()) == 2
    assert not list(fakes.cache.glob("*/done.json"))


FAKE_TOOL = """#!/bin/sh
if [ "$1" = "-v" ]; then
    echo "** ngspice-45 : fake for the interrupt tests"
    exit 0
fi
echo $$ > "$FAKE_TOOL_PIDS/$$.part"
mv "$FAKE_TOOL_PIDS/$$.part" "$FAKE_TOOL_PIDS/$$.pid"
if [ -n "$FAKE_TOOL_STUBBORN" ]; then
    trap '' INT
    trap 'touch "$FAKE_TOOL_PIDS/$$.term"' TERM
    while :; do sleep 0.1; done
fi
exec sleep 300
"""

# An import that waits, so that a signal reaches lase while build_parser imports the command's module.
SLOW_IMPORT = """import os
import time
from pathlib import Path

Path(os.environ["SLOW_IMPORT_MARK"]).touch()
time.sleep(300)
"""

ROOT = Path(__file__).resolve().parents[1]
PROGRESS = re.compile(r"^[\w ]+: +\d+%\|")
STOPS = {"terminated": (signal.SIGTERM, "process", 143), "interrupted": (signal.SIGINT, "group", 130)}


def default_signals():
    # A shell starts background jobs with SIGINT ignored, and lase would keep ignoring it.
    signal.signal(signal.SIGINT, signal.SIG_DFL)


class Tools(Fakes):
    """Fake Magic, netgen and ngspice on the PATH of a real lase command.

    Each fake records its process id and sleeps. A stubborn one ignores Ctrl-C, and notes SIGTERM
    in a file but runs on, so that only SIGKILL stops it.
    """

    def __init__(self, folder: Path, stubborn: bool):
        self.folder = folder
        self.bin = folder / "bin"
        self.pids = folder / "pids"
        self.bin.mkdir()
        self.pids.mkdir()
        for name in ("magic", "netgen", "ngspice"):
            (self.bin / name).write_text(FAKE_TOOL)
            (self.bin / name).chmod(0o755)
        self.environment = dict(os.environ)
        self.environment["PATH"] = f"{self.bin}{os.pathsep}{self.environment['PATH']}"
        self.environment["FAKE_TOOL_PIDS"] = str(self.pids)
        self.environment["PYTHONPATH"] = str(ROOT)
        if stubborn:
            self.environment["FAKE_TOOL_STUBBORN"] = "1"
        self.processes = []

    def start(self, build: Path, *words) -> subprocess.Popen:
        command = [sys.executable, "-m", "lase.cli", "--build", str(build), *words]
        process = subprocess.Popen(
            command, cwd=self.folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
            env=self.environment, start_new_session=True, preexec_fn=default_signals,
        )
        self.processes.append(process)
        return process

    def finish(self, process: subprocess.Popen) -> tuple:
        try:
            return process.communicate(timeout=GUARD)
        except subprocess.TimeoutExpired:
            # Processes that lase left behind hold its pipes open, so its whole process group is killed.
            kill_group(process)
            output, errors = process.communicate()
            pytest.fail(f"lase still ran {GUARD} s after it was stopped; stderr {errors}")

    def wait_until_each_got_sigterm(self, process: subprocess.Popen) -> None:
        # A fake that SIGTERM reached before its trap was set has died of it and leaves no note.
        for _ in range(400):
            started = self.started()
            if started and all((self.pids / f"{pid}.term").exists() or not alive(pid) for pid in started):
                return
            time.sleep(0.05)
        process.kill()
        pytest.fail(f"lase sent no SIGTERM to the fakes {self.started()}")

    def alive(self) -> list:
        return [pid for pid in self.started() if alive(pid)]

    def stop_leftovers(self) -> None:
        super().stop_leftovers()
        for process in self.processes:
            kill_group(process)
            process.wait()


def kill_group(process: subprocess.Popen) -> None:
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


@pytest.fixture
def tools(tmp_path):
    made = []

    def make(stubborn: bool = False) -> Tools:
        made.append(Tools(tmp_path, stubborn))
        return made[-1]

    yield make
    for fakes in made:
        fakes.stop_leftovers()


def send(process: subprocess.Popen, number: int, to: str) -> None:
    """Signal lase alone, as kill does, or its whole process group, as Ctrl-C in a terminal does."""
    if to == "group":
        os.killpg(process.pid, number)
    else:
        process.send_signal(number)


def messages(errors: str) -> list:
    """The lines of stderr without the progress bars, whose redrawn states are split by carriage returns."""
    return [line for line in re.split(r"[\r\n]", errors) if line.strip() and not PROGRESS.match(line)]


def copy_build(source: Path, tmp_path: Path) -> Path:
    build = tmp_path / "build"
    shutil.copytree(source, build)
    return seed(build)


@pytest.mark.tools
@pytest.mark.parametrize("word", list(STOPS))
def test_signal_stops_lase_leak_and_its_ngspice(word, tools, extracted, tmp_path):
    number, to, status = STOPS[word]
    fakes = tools(stubborn=to == "group")
    build = copy_build(extracted("clkinv_8"), tmp_path)
    before = snapshot(build)
    process = fakes.start(build, "leak", "--reports", str(tmp_path / "reports"), "clkinv_8")
    fakes.wait_for_starts(process, 2)
    send(process, number, to)
    output, errors = fakes.finish(process)
    assert process.returncode == status, errors
    assert messages(errors) == [f"lase leak: {word}"], errors
    assert "Traceback" not in errors
    assert fakes.alive() == []
    assert snapshot(build) == before
    assert not list((build / "cache").glob("*/done.json"))


@pytest.mark.tools
@pytest.mark.parametrize(
    "first, second, status, word",
    [(signal.SIGTERM, signal.SIGINT, 143, "terminated"), (signal.SIGINT, signal.SIGINT, 130, "interrupted")],
    ids=["sigterm_then_ctrl_c", "ctrl_c_twice"],
)
def test_second_signal_while_ngspice_is_stopped_leaves_none_running(first, second, status, word, tools, extracted, tmp_path):
    fakes = tools(stubborn=True)
    build = copy_build(extracted("clkinv_8"), tmp_path)
    before = snapshot(build)
    process = fakes.start(build, "leak", "--reports", str(tmp_path / "reports"), "clkinv_8")
    fakes.wait_for_starts(process, 2)
    process.send_signal(first)
    fakes.wait_until_each_got_sigterm(process)
    process.send_signal(second)
    output, errors = fakes.finish(process)
    assert process.returncode == status, errors
    assert messages(errors) == [f"lase leak: {word}"], errors
    assert fakes.alive() == []
    assert snapshot(build) == before


@pytest.mark.tools
@pytest.mark.parametrize("word", list(STOPS))
def test_signal_stops_lase_extract_and_magic(word, tools, kit, tmp_path):
    number, to, status = STOPS[word]
    fakes = tools(stubborn=to == "group")
    workers = os.cpu_count()
    cells = [name for name in sorted(cdl_cells(kit)) if (kit.root() / kit.layout.format(cell=name)).exists()]
    cells = cells[: workers + 2]
    build = tmp_path / "build"
    process = fakes.start(build, "extract", *cells)
    fakes.wait_for_starts(process, workers)
    time.sleep(0.3)
    assert len(fakes.started()) == workers
    send(process, number, to)
    output, errors = fakes.finish(process)
    assert process.returncode == status, errors
    assert messages(errors) == [f"lase extract: {word}"], errors
    assert output == ""
    assert len(fakes.started()) == workers
    assert fakes.alive() == []
    assert not (build / "extracted").exists()


@pytest.mark.tools
@pytest.mark.parametrize("word", list(STOPS))
def test_signal_stops_lase_lvs_and_netgen(word, tools, extracted, tmp_path):
    number, to, status = STOPS[word]
    fakes = tools(stubborn=to == "group")
    build = copy_build(extracted("nor4_1"), tmp_path)
    process = fakes.start(build, "lvs")
    fakes.wait_for_starts(process, 1)
    send(process, number, to)
    output, errors = fakes.finish(process)
    assert process.returncode == status, errors
    assert messages(errors) == [f"lase lvs: {word}"], errors
    assert len(fakes.started()) == 1
    assert fakes.alive() == []
    assert not (build / "lvs" / "sky130_fd_sc_hd__nor4_1" / "result.json").exists()


@pytest.mark.parametrize("word", list(STOPS))
def test_signal_while_lase_leak_imports_its_modules(word, tools, tmp_path):
    number, _, status = STOPS[word]
    fakes = tools()
    shadow = tmp_path / "shadow"
    shadow.mkdir()
    (shadow / "tqdm.py").write_text(SLOW_IMPORT)
    mark = tmp_path / "importing"
    fakes.environment["PYTHONPATH"] = f"{shadow}{os.pathsep}{ROOT}"
    fakes.environment["SLOW_IMPORT_MARK"] = str(mark)
    process = fakes.start(tmp_path / "build", "leak", "clkinv_8")
    for _ in range(400):
        if mark.exists() or process.poll() is not None:
            break
        time.sleep(0.05)
    assert mark.exists(), "lase never imported tqdm"
    process.send_signal(number)
    output, errors = fakes.finish(process)
    assert (process.returncode, errors, output) == (status, f"lase leak: {word}\n", "")


@pytest.mark.parametrize("word", list(STOPS))
@pytest.mark.parametrize(
    "where, command",
    [("lase.cli.importlib.import_module", "leak"), ("lase.cli.attach_negative_values", None)],
    ids=["importing_the_command", "reading_the_words"],
)
def test_interrupt_before_the_command_runs_prints_one_line(word, where, command, monkeypatch, capsys):
    error = Terminated if word == "terminated" else KeyboardInterrupt

    def stop(*words):
        raise error()

    monkeypatch.setattr(where, stop)
    try:
        status = main(["leak", "clkinv_8"])
    except KeyboardInterrupt as escaped:
        pytest.fail(f"main let {type(escaped).__name__} out")
    assert status == STOPS[word][2]
    assert capsys.readouterr().err == (f"lase {command}: {word}\n" if command else f"lase: {word}\n")
