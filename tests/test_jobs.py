import os
import threading
import time
import tomllib
from pathlib import Path

import pytest

from lase import extract, spice
from lase.cli import main
from lase.extract import cdl_cells
from lase.spice import Deck, run_decks
from lase.tools import job_count, job_limit
from test_arguments import seed, snapshot

CASES = tomllib.loads((Path(__file__).parent / "cases" / "fourth_review" / "jobs_option.toml").read_text())
STAND_IN = """* stand-in
.control
set num_threads=1
.endc
.end
"""


class Meeting:
    """Stand-in tool runs that count how many are in progress, and wait until `size` of them are."""

    def __init__(self, size: int):
        self.barrier = threading.Barrier(size, timeout=30)
        self.lock = threading.Lock()
        self.running = 0
        self.most = 0

    def run(self) -> None:
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
        try:
            self.barrier.wait()
            # Each run stays a while after the meeting, so that a pool larger than the meeting shows.
            time.sleep(0.2)
        finally:
            with self.lock:
                self.running -= 1


def layout_cells(kit, count: int) -> list:
    return [name for name in sorted(cdl_cells(kit)) if (kit.root() / kit.layout.format(cell=name)).exists()][:count]


def stand_in_extraction(monkeypatch, meeting: Meeting) -> None:
    def extract_timed(kit, full_name, build):
        meeting.run()
        return full_name, Path(build) / "extracted" / f"{full_name}.spice", 1, 0.0

    monkeypatch.setattr(extract, "_extract_timed", extract_timed)


# refused counts

@pytest.mark.parametrize("case", CASES["refused"], ids=[case["name"] for case in CASES["refused"]])
def test_refused_count_prints_one_line_and_leaves_the_build(case, tmp_path, capsys):
    build = seed(tmp_path / "build")
    before = snapshot(build)
    status = main(["--build", str(build), "--jobs", case["value"], "leak", "clkinv_8"])
    captured = capsys.readouterr()
    assert status == 2, captured.err
    assert captured.err == case["message"] + "\n"
    assert captured.out == ""
    assert snapshot(build) == before
    assert not (build / "cache").exists()


# counts taken

@pytest.mark.parametrize("case", CASES["taken"], ids=[case["name"] for case in CASES["taken"]])
def test_extract_runs_as_many_magic_runs_at_once_as_jobs_says(case, kit, tmp_path, monkeypatch, capsys):
    meeting = Meeting(case["count"])
    stand_in_extraction(monkeypatch, meeting)
    cells = layout_cells(kit, 2 * case["count"])
    with job_limit(case["count"] + 2):
        assert main(["--build", str(tmp_path / "build"), "--jobs", case["value"], "extract", *cells]) == 0
        assert job_count() == case["count"] + 2
    assert meeting.most == case["count"]
    assert len(capsys.readouterr().out.splitlines()) == len(cells)


def test_extract_without_jobs_keeps_the_count_that_the_process_set(kit, tmp_path, monkeypatch):
    meeting = Meeting(2)
    stand_in_extraction(monkeypatch, meeting)
    with job_limit(2):
        assert main(["--build", str(tmp_path / "build"), "extract", *layout_cells(kit, 6)]) == 0
    assert meeting.most == 2


@pytest.mark.parametrize(
    "count, workers, most", [(2, None, 2), (1, 3, 3)], ids=["the_count", "workers_named_by_the_caller"]
)
def test_decks_run_at_once(count, workers, most, tmp_path, monkeypatch):
    meeting = Meeting(most)
    monkeypatch.setattr(spice, "run_deck", lambda deck, cache: meeting.run() or deck.name)
    decks = [Deck(f"stand-in {number}", STAND_IN) for number in range(3 * most)]
    with job_limit(count):
        assert run_decks(decks, tmp_path, workers=workers) == [deck.name for deck in decks]
    assert meeting.most == most


def test_each_test_process_runs_its_share_of_the_cores():
    workers = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    assert job_count() == max(1, (os.cpu_count() or 1) // workers)
