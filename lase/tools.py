import os
import shutil
import subprocess
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from lase.errors import LaseError
from lase.signals import held

STOP_GRACE = 2.0

_lock = threading.Lock()
_running = set()
_stopped = False
_jobs = os.cpu_count() or 1


def job_count() -> int:
    """The most tools that one pool of a command runs at once, by default the machine's cores."""
    return _jobs


@contextmanager
def job_limit(count: int | None):
    """Let each pool run at most `count` tools at once until the block ends; None keeps the present count."""
    global _jobs
    previous = _jobs
    if count is not None:
        _jobs = count
    try:
        yield
    finally:
        _jobs = previous


def run_logged(command: list, folder: Path, log: Path, timeout: float | None, environment: dict | None = None) -> int | None:
    """Run a tool in its folder with its output in a log; None when it ran past the time-out."""
    if shutil.which(command[0]) is None:
        raise LaseError(f"{command[0]} is not on PATH")
    with Path(log).open("w") as output:
        # Start under the lock, so that a tool is either refused here or seen by stop_tools.
        with _lock:
            if _stopped:
                raise LaseError(f"{command[0]} was not started in {folder} because the run is being stopped")
            process = subprocess.Popen(
                command, cwd=folder, stdin=subprocess.DEVNULL, stdout=output,
                stderr=subprocess.STDOUT, env=environment,
            )
            _running.add(process)
        try:
            return process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            return None
        except BaseException:
            process.kill()
            process.wait()
            raise
        finally:
            with _lock:
                _running.discard(process)


def _stop(processes: list, grace: float) -> None:
    for process in processes:
        process.terminate()
    deadline = time.monotonic() + grace
    for process in processes:
        try:
            process.wait(timeout=max(deadline - time.monotonic(), 0))
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()


@contextmanager
def stop_tools(grace: float = STOP_GRACE):
    """Stop every tool that run_logged started, and start no new one until the block ends.

    Each tool gets SIGTERM and, if it still runs after the grace time, SIGKILL.
    """
    global _stopped
    with _lock:
        _stopped = True
        processes = list(_running)
    try:
        _stop(processes, grace)
        yield
    finally:
        with _lock:
            _stopped = False


def submit_all(pool, function, items) -> list:
    """Submit the function with each item's arguments to the pool, with Ctrl-C and SIGTERM held meanwhile.

    A signal that lands while ThreadPoolExecutor starts a worker thread leaves that thread running but
    not in the pool's list, so shutdown does not wait for it, and a tool that it starts afterwards is never
    stopped. A held signal is raised once every item is in the pool, where stop_pool reaches every thread.
    """
    with held():
        return [pool.submit(function, *arguments) for arguments in items]


def stop_pool(pool, cause: BaseException) -> None:
    """Cancel the queued work of a thread pool, stop the tools that its threads run, and wait for the threads.

    Ctrl-C and SIGTERM are held until the tools have stopped, because a second signal that broke off the
    stop would leave them running. A held signal is raised afterwards unless `cause` is already one.
    """
    pool.shutdown(wait=False, cancel_futures=True)
    try:
        with held(), stop_tools():
            pool.shutdown(wait=True)
    except KeyboardInterrupt:
        if not isinstance(cause, KeyboardInterrupt):
            raise
