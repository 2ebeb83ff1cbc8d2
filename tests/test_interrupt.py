import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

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
decks = [Deck(f"deck{n}", f"* deck {n}\\n{'* fail here' if n == failing else ''}\\n.end\\n") for n in range(count)]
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
