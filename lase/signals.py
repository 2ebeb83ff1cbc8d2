import signal
import threading
from contextlib import contextmanager


class Terminated(KeyboardInterrupt):
    """SIGTERM, raised in the main thread so that it stops a command the way Ctrl-C does."""


EXIT_STATUS = {signal.SIGINT: 130, signal.SIGTERM: 143}
EXCEPTIONS = {signal.SIGINT: KeyboardInterrupt, signal.SIGTERM: Terminated}


def exit_status(error: KeyboardInterrupt) -> int:
    return EXIT_STATUS[signal.SIGTERM if isinstance(error, Terminated) else signal.SIGINT]


def _terminate(number, frame):
    raise Terminated()


def handle_termination() -> None:
    """Turn SIGTERM into Terminated from now on; SIGINT already raises KeyboardInterrupt."""
    signal.signal(signal.SIGTERM, _terminate)


@contextmanager
def held():
    """Hold SIGINT and SIGTERM until the block ends, then stop as the first of them asked.

    A block of writes that must finish together runs inside, so that a Ctrl-C among them leaves every
    file new rather than some new and some old. Outside the main thread signals cannot be caught, and
    the block runs unguarded.
    """
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    received = []
    # A signal that the process ignores, as under nohup, stays ignored.
    previous = {
        number: handler for number in EXCEPTIONS if (handler := signal.getsignal(number)) is not signal.SIG_IGN
    }

    def record(number, frame):
        received.append(number)

    for number in previous:
        signal.signal(number, record)
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
    if received:
        raise EXCEPTIONS[received[0]]()
