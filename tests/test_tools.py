import os
import signal
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from lase.errors import LaseError
from lase.signals import Terminated
from lase.tools import run_logged, stop_pool, stop_tools, submit_all

# The tool answers SIGTERM with Ctrl-C to the test process, and runs on until SIGKILL, so that a second
# signal arrives while stop_pool waits out its grace time.
SECOND_SIGNAL = "trap 'kill -INT $PPID' TERM; echo started; while :; do sleep 0.05; done"


def wait_for_line(log, text, tries=400):
    for _ in range(tries):
        if log.exists() and text in log.read_text():
            return
        time.sleep(0.02)
    pytest.fail(f"{text!r} never appeared in {log}")


def start_in_thread(command, folder, log, timeout=None):
    outcome = {}

    def target():
        try:
            outcome["status"] = run_logged(command, folder, log, timeout)
        except BaseException as error:
            outcome["error"] = error

    thread = threading.Thread(target=target)
    thread.start()
    return thread, outcome


def test_status_and_log(tmp_path):
    log = tmp_path / "tool.log"
    assert run_logged(["sh", "-c", "echo hello; echo oops >&2; exit 3"], tmp_path, log, None) == 3
    assert log.read_text().split() == ["hello", "oops"]


def test_time_out_returns_none(tmp_path):
    assert run_logged(["sleep", "30"], tmp_path, tmp_path / "tool.log", 0.2) is None


def test_missing_tool_fails(tmp_path):
    with pytest.raises(LaseError, match="not on PATH"):
        run_logged(["no-such-tool-lase"], tmp_path, tmp_path / "tool.log", None)


def test_stop_tools_terminates_and_refuses_new_starts(tmp_path):
    log = tmp_path / "tool.log"
    thread, outcome = start_in_thread(["sh", "-c", "echo started; exec sleep 30"], tmp_path, log)
    wait_for_line(log, "started")
    with stop_tools():
        thread.join(timeout=30)
        assert not thread.is_alive()
        assert outcome == {"status": -15}
        with pytest.raises(LaseError, match="being stopped"):
            run_logged(["true"], tmp_path, tmp_path / "refused.log", None)
    assert run_logged(["true"], tmp_path, tmp_path / "again.log", None) == 0


def test_stop_tools_kills_a_tool_that_ignores_terminate(tmp_path):
    log = tmp_path / "tool.log"
    thread, outcome = start_in_thread(["sh", "-c", "trap '' TERM; echo started; exec sleep 30"], tmp_path, log)
    wait_for_line(log, "started")
    with stop_tools(grace=0.2):
        thread.join(timeout=30)
    assert not thread.is_alive()
    assert outcome == {"status": -9}


class SignalOutsideTheStop(Exception):
    pass


@pytest.fixture
def unheld_ctrl_c():
    """Make a Ctrl-C that stop_pool does not hold fail the test, rather than stop the whole session."""

    def fail(number, frame):
        raise SignalOutsideTheStop()

    previous = signal.signal(signal.SIGINT, fail)
    yield
    signal.signal(signal.SIGINT, previous)


def start_pool(tmp_path):
    pool = ThreadPoolExecutor(max_workers=1)
    running = pool.submit(run_logged, ["sh", "-c", SECOND_SIGNAL], tmp_path, tmp_path / "tool.log", None)
    queued = pool.submit(run_logged, ["true"], tmp_path, tmp_path / "queued.log", None)
    wait_for_line(tmp_path / "tool.log", "started")
    return pool, running, queued


def test_stop_pool_raises_a_signal_held_while_it_stops_after_an_error(tmp_path, unheld_ctrl_c):
    pool, running, queued = start_pool(tmp_path)
    with pytest.raises(KeyboardInterrupt) as caught:
        stop_pool(pool, LaseError("a deck failed"))
    assert type(caught.value) is KeyboardInterrupt
    assert running.result() == -9
    assert queued.cancelled()


def test_stop_pool_keeps_the_first_signal_as_the_cause(tmp_path, unheld_ctrl_c):
    pool, running, queued = start_pool(tmp_path)
    stop_pool(pool, Terminated())
    assert running.result() == -9
    assert queued.cancelled()


def test_a_signal_while_the_pool_starts_a_thread_leaves_no_thread_behind(monkeypatch, termination):
    started = []
    original = threading.Thread.start

    def start(thread):
        original(thread)
        started.append(thread)
        if len(started) == 2:
            # the signal lands while the pool is still inside the start of its second worker
            os.kill(os.getpid(), signal.SIGTERM)
            time.sleep(0.2)

    monkeypatch.setattr(threading.Thread, "start", start)

    def work(seconds):
        time.sleep(seconds)

    pool = ThreadPoolExecutor(max_workers=4)
    with pytest.raises(Terminated):
        try:
            submit_all(pool, work, [(0.5,)] * 4)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    assert len(started) >= 2
    assert [thread for thread in started if thread.is_alive()] == []
