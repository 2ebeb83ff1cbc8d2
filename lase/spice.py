import fcntl
import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from tqdm import tqdm

from lase.errors import LaseError
from lase.tools import job_count, run_logged, stop_pool, submit_all

INCLUDE_LINE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)", re.I)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|doAnalyses:", re.I)


@dataclass
class Plot:
    name: str
    title: str
    names: list
    data: np.ndarray

    def __getitem__(self, vector: str) -> np.ndarray:
        key = vector.lower()
        try:
            return self.data[:, self.names.index(key)]
        except ValueError:
            raise KeyError(vector) from None

    def __contains__(self, vector: str) -> bool:
        return vector.lower() in self.names


def read_raw(path: Path) -> list:
    """Read every plot of a binary ngspice raw file, real or complex."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise LaseError(f"cannot read raw file {path}: {error.strerror}") from None
    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        header = {}
        names = []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise LaseError(f"raw file {path}: header ends without data at byte {position}")
            line = data[position:end].decode("ascii", "replace")
            position = end + 1
            if line.startswith("Variables:"):
                count = header.get("no. variables", "")
                if not count.isdigit() or int(count) < 1:
                    raise LaseError(f"raw file {path}: no variable count before the variable list")
                for _ in range(int(count)):
                    end = data.find(b"\n", position)
                    if end < 0:
                        raise LaseError(f"raw file {path}: variable list is cut short")
                    words = data[position:end].decode("ascii", "replace").split()
                    position = end + 1
                    if len(words) < 3:
                        raise LaseError(f"raw file {path}: garbled variable line {words}")
                    names.append(words[1].lower())
                continue
            if line.startswith("Binary:"):
                break
            if line.startswith("Values:"):
                raise LaseError(f"raw file {path} is ASCII; lase decks write binary raw files")
            key, _, value = line.partition(":")
            if not _:
                raise LaseError(f"raw file {path}: unparsed header line {line!r}")
            header[key.strip().lower()] = value.strip()
        try:
            variables = int(header["no. variables"])
            points = int(header["no. points"])
        except (KeyError, ValueError):
            raise LaseError(f"raw file {path}: header lacks the variable or point count") from None
        complex_values = "complex" in header.get("flags", "").lower()
        width = 2 if complex_values else 1
        size = points * variables * width * 8
        chunk = data[position : position + size]
        if len(chunk) != size:
            raise LaseError(f"raw file {path}: plot {header.get('plotname')} is cut short")
        values = np.frombuffer(chunk, dtype="<f8").reshape(points, variables * width)
        position += size
        if complex_values:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        plots.append(Plot(header.get("plotname", ""), header.get("title", ""), names, np.array(values)))
        if data[position : position + 1] == b"\n":
            position += 1
    if not plots:
        raise LaseError(f"raw file {path} holds no plot")
    return plots


@functools.lru_cache(maxsize=1)
def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise LaseError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, env=_environment(Path.cwd()))
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise LaseError("ngspice -v printed no version line")


def included_files(deck_text: str, folder: Path, seen=None) -> list:
    """Every file that a deck includes, followed through nested includes."""
    seen = {} if seen is None else seen
    for line in deck_text.splitlines():
        match = INCLUDE_LINE.match(line)
        if not match:
            continue
        name = match.group(2).strip("'\"")
        if match.group(1).lower() == "lib" and len(line.split()) < 3:
            continue
        path = (folder / name).resolve()
        if path in seen:
            continue
        try:
            text = path.read_text(errors="replace")
        except OSError:
            raise LaseError(f"deck includes {name}, which cannot be read from {folder}") from None
        seen[path] = hashlib.sha256(path.read_bytes()).hexdigest()
        included_files(text, path.parent, seen)
    return list(seen.items())


@dataclass
class Deck:
    """A deck ready to run: its text, the files copied beside it, and the plots it must write."""

    name: str
    text: str
    copies: dict = field(default_factory=dict)
    raw: str = "out.raw"
    plots: int = 1
    vectors: tuple = ()
    manifest: list = field(default_factory=list)

    def key(self, folder: Path) -> str:
        digest = hashlib.sha256()
        digest.update(self.text.encode())
        for name in sorted(self.copies):
            digest.update(name.encode())
            digest.update(Path(self.copies[name]).read_bytes())
        for path, content_hash in sorted(included_files(self._text_without_copies(), folder)):
            digest.update(content_hash.encode())
        digest.update(ngspice_version().encode())
        return digest.hexdigest()

    def _text_without_copies(self) -> str:
        return "\n".join(
            line for line in self.text.splitlines()
            if not (INCLUDE_LINE.match(line) and INCLUDE_LINE.match(line).group(2).strip("'\"") in self.copies)
        )


@dataclass
class RunResult:
    deck: Deck
    folder: Path
    key: str
    plots: list
    cached: bool


def _environment(home: Path) -> dict:
    environment = dict(os.environ)
    environment["OMP_NUM_THREADS"] = "1"
    environment["HOME"] = str(home)
    environment.pop("SPICE_SCRIPTS", None)
    return environment


def _file_hash(path: Path) -> str:
    with path.open("rb") as stream:
        return hashlib.file_digest(stream, "sha256").hexdigest()


def _read_cache(deck: Deck, folder: Path) -> list:
    """The plots of a finished run folder; LaseError says why the folder cannot be trusted."""
    done = folder / "done.json"
    if not done.exists():
        raise LaseError("done.json is missing")
    try:
        record = json.loads(done.read_text())
    except OSError as error:
        raise LaseError(f"done.json cannot be read ({error.strerror})") from None
    except ValueError:
        raise LaseError("done.json does not parse") from None
    if not isinstance(record, dict) or not isinstance(record.get("raw_sha256"), str):
        raise LaseError("done.json holds no hash of the raw file")
    try:
        digest = _file_hash(folder / deck.raw)
    except OSError as error:
        raise LaseError(f"{deck.raw} cannot be read ({error.strerror})") from None
    if digest != record["raw_sha256"]:
        raise LaseError(f"{deck.raw} does not match the hash in done.json")
    return _check(deck, folder)


def check_one_thread(deck: Deck) -> None:
    """Refuse a deck whose control block does not start by setting ngspice to one thread.

    ngspice 45 is built with OpenMP and sets two threads for its device loads unless the deck says
    otherwise, whatever OMP_NUM_THREADS holds, and the idle thread spins. Eight such runs at once on
    eight cores took four to nine times the CPU time of the same decks two at a time.
    """
    commands = None
    for line in deck.text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if commands is None:
            if words[0].lower() == ".control":
                commands = []
            continue
        commands.append(" ".join(words).lower())
        break
    if commands != ["set num_threads=1"]:
        raise LaseError(f"deck {deck.name} does not start its .control block with 'set num_threads=1'")


def run_deck(deck: Deck, cache: Path) -> RunResult:
    check_one_thread(deck)
    cache.mkdir(parents=True, exist_ok=True)
    key = deck.key(cache)
    # Two runs on one build folder may need the same deck, such as the gate current deck of cells with
    # the same models, so each run folder is used under a lock file beside it that is never replaced.
    with (cache / f"{key}.lock").open("a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run_locked(deck, cache, key)


def _run_locked(deck: Deck, cache: Path, key: str) -> RunResult:
    folder = cache / key
    done = folder / "done.json"
    if folder.exists():
        try:
            return RunResult(deck, folder, key, _read_cache(deck, folder), True)
        except LaseError as error:
            tqdm.write(f"lase: cache entry {folder} of deck {deck.name} is run again because {error}", file=sys.stderr)
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, source in deck.copies.items():
        shutil.copyfile(source, folder / name)
    (folder / "deck.sp").write_text(deck.text)
    (folder / "manifest.json").write_text(json.dumps(deck.manifest, indent=1))
    log = folder / "ngspice.log"
    # ngspice runs without a time-out: limits are set by counts of states and plots, never by seconds.
    status = run_logged(["ngspice", "-b", "deck.sp"], folder, log, None, _environment(folder))
    if status != 0:
        raise LaseError(f"ngspice exited {status} on {folder / 'deck.sp'}; log {log}")
    for line in log.read_text(errors="replace").splitlines():
        if ERROR_LINE.search(line):
            raise LaseError(f"ngspice error in {folder / 'deck.sp'}: {line.strip()}; log {log}")
    plots = _check(deck, folder)
    record = {"deck": deck.name, "raw": deck.raw, "plots": len(plots), "raw_sha256": _file_hash(folder / deck.raw)}
    done.write_text(json.dumps(record, indent=1))
    return RunResult(deck, folder, key, plots, False)


def _check(deck: Deck, folder: Path) -> list:
    where = f"{folder / 'deck.sp'}; log {folder / 'ngspice.log'}"
    raw = folder / deck.raw
    if not raw.exists():
        raise LaseError(f"ngspice wrote no raw file for {where}")
    plots = read_raw(raw)
    if len(plots) != deck.plots:
        raise LaseError(f"raw file holds {len(plots)} plots where {deck.plots} were expected, {where}")
    for number, plot in enumerate(plots):
        for vector in deck.vectors:
            if vector not in plot:
                raise LaseError(f"vector {vector} missing from plot {number} of {where}")
        if not np.all(np.isfinite(plot.data)):
            bad = [n for n, column in zip(plot.names, plot.data.T) if not np.all(np.isfinite(column))]
            raise LaseError(f"non-finite value in {bad[0]} of plot {number} of {where}")
    return plots


def run_decks(decks: list, cache: Path, label: str = "ngspice", workers: int | None = None) -> list:
    """Run decks in parallel, one ngspice process and one thread each, in the order given.

    At most `workers` decks run at once, by default the count that lase's --jobs sets. A failed deck
    or an interrupt cancels the decks not yet started, stops the running ngspice processes and is
    raised again.
    """
    for deck in decks:
        check_one_thread(deck)
    workers = workers or job_count()
    results = [None] * len(decks)
    stopping = threading.Event()

    def run(deck):
        # A worker takes the next deck before the main thread can cancel it, so a failure also stops here.
        if stopping.is_set():
            return None
        try:
            return run_deck(deck, cache)
        except BaseException:
            stopping.set()
            raise

    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = {future: index for index, future in enumerate(submit_all(pool, run, [(deck,) for deck in decks]))}
        with tqdm(total=len(decks), desc=label, unit="deck", file=sys.stderr, leave=True) as bar:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
                bar.update(1)
    except BaseException as error:
        stopping.set()
        stop_pool(pool, error)
        raise
    pool.shutdown()
    return results
