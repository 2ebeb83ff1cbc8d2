import os
import signal

import pytest

from lase.signals import Terminated, exit_status, held


def test_sigterm_raises_terminated_with_status_143(termination):
    with pytest.raises(Terminated) as caught:
        os.kill(os.getpid(), signal.SIGTERM)
    assert exit_status(caught.value) == 143


def test_ctrl_c_has_status_130():
    assert exit_status(KeyboardInterrupt()) == 130


def test_held_block_finishes_before_ctrl_c_stops_it():
    done = []
    with pytest.raises(KeyboardInterrupt) as caught:
        with held():
            os.kill(os.getpid(), signal.SIGINT)
            done.append("after the signal")
    assert done == ["after the signal"]
    assert not isinstance(caught.value, Terminated)


def test_first_held_signal_decides_the_status(termination):
    with pytest.raises(Terminated):
        with held():
            os.kill(os.getpid(), signal.SIGTERM)
            os.kill(os.getpid(), signal.SIGINT)
    with pytest.raises(KeyboardInterrupt) as caught:
        with held():
            os.kill(os.getpid(), signal.SIGINT)
            os.kill(os.getpid(), signal.SIGTERM)
    assert exit_status(caught.value) == 130


def test_held_block_restores_the_handlers(termination):
    before = {number: signal.getsignal(number) for number in (signal.SIGINT, signal.SIGTERM)}
    with held():
        pass
    assert {number: signal.getsignal(number) for number in before} == before


def test_error_in_a_held_block_is_raised_as_it_was():
    with pytest.raises(ValueError):
        with held():
            os.kill(os.getpid(), signal.SIGINT)
            raise ValueError("a write failed")


def test_ignored_ctrl_c_stays_ignored_in_a_held_block():
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        with held():
            os.kill(os.getpid(), signal.SIGINT)
        assert signal.getsignal(signal.SIGINT) is signal.SIG_IGN
    finally:
        signal.signal(signal.SIGINT, previous)
