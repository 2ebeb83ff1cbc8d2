import codecs
import csv
import fcntl
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from lase.errors import LaseError

LOCK_NAME = ".lock"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FLAGS = {"True": True, "False": False}
BYTE_ORDER_MARKS = (codecs.BOM_UTF8, codecs.BOM_UTF16_LE, codecs.BOM_UTF16_BE, codecs.BOM_UTF32_LE, codecs.BOM_UTF32_BE)


@dataclass(frozen=True)
class Table:
    keys: tuple
    order: tuple
    text: tuple
    text_prefixes: tuple = ()
    flags: tuple = ()

    def kind(self, column: str) -> str:
        if column in self.text or column.startswith(self.text_prefixes):
            return "text"
        if column in self.flags:
            return "flag"
        return "number"


TABLES = {
    "leakage.csv": Table(
        keys=("kit", "cell", "corner"),
        order=("kit", "cell", "corner", "condition", "state"),
        text=("kit", "cell", "corner", "process", "state", "when", "condition", "cache_key"),
        text_prefixes=("level_",),
        flags=("below_floor",),
    ),
    "functions.csv": Table(
        keys=("kit", "cell"), order=("kit", "cell", "pin"), text=("kit", "cell", "pin", "function", "three_state")
    ),
    "kitcheck.csv": Table(
        keys=("kit", "cell"), order=("kit", "cell"), text=("kit", "cell", "corner"), flags=("passed",)
    ),
    "gate_current.csv": Table(keys=("model", "bias"), order=("model", "bias"), text=("model", "bias")),
    "scale.csv": Table(
        keys=("kit", "cell", "corner"),
        order=("kit", "cell", "corner", "grid", "role", "supply_mv", "temperature", "condition", "state"),
        text=("kit", "cell", "corner", "process", "state", "when", "condition", "cache_key", "grid", "role", "point"),
        text_prefixes=("level_",),
        flags=("below_floor",),
    ),
    "scale_capacitance.csv": Table(
        keys=("kit", "cell", "corner"),
        order=("kit", "cell", "corner", "pin", "stored", "side", "edge"),
        text=("kit", "cell", "corner", "process", "pin", "side", "edge", "cache_key"),
    ),
    "scale_checks.csv": Table(
        keys=("kit", "cell", "corner"),
        order=("kit", "cell", "corner", "grid", "state", "temperature", "supply"),
        text=("kit", "cell", "corner", "grid", "grid_points", "point", "state", "when"),
        flags=("passed", "requested", "corner_passed"),
    ),
    "capacitance.csv": Table(
        keys=("kit", "cell", "corner"),
        order=("kit", "cell", "corner", "pin", "stored", "side", "edge"),
        text=("kit", "cell", "corner", "process", "pin", "side", "edge", "cache_key"),
    ),
    "fits.csv": Table(
        keys=("kit", "process", "model", "width", "length", "vdd", "temperature"),
        order=("kit", "process", "model", "width", "length", "vdd", "temperature"),
        text=("kit", "process", "model", "polarity", "geometry", "cache_key"),
    ),
}


def table(name: str) -> Table:
    try:
        return TABLES[name]
    except KeyError:
        raise LaseError(f"{name} is not a file of the results store") from None


def _value(kind: str, text: str, path: Path, line: int, column: str):
    if text == "":
        return None
    if kind == "text":
        return text
    if kind == "flag":
        if text not in FLAGS:
            raise LaseError(f"{path} line {line} column {column}: {text!r} is neither True nor False")
        return FLAGS[text]
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise LaseError(f"{path} line {line} column {column}: {text!r} is not a finite number")
    return float(text)


def read_table(path: Path, name: str | None = None) -> pd.DataFrame:
    """Read one store file strictly. The index of the frame is the line of each row in the file."""
    path = Path(path)
    layout = table(name or path.name)
    try:
        with path.open("rb") as raw:
            start = raw.read(len(codecs.BOM_UTF32_LE))
        if start.startswith(BYTE_ORDER_MARKS):
            raise LaseError(f"results store {path} starts with a byte order mark, which lase neither writes nor reads")
        with path.open(newline="") as handle:
            reader = csv.reader(handle, strict=True)
            header = next(reader, None)
            if not header:
                raise LaseError(f"results store {path} is empty")
            if len(set(header)) != len(header) or "" in header:
                raise LaseError(f"results store {path} line 1: blank or repeated column name")
            missing = [key for key in layout.keys if key not in header]
            if missing:
                raise LaseError(f"results store {path} has no column {missing[0]}")
            kinds = [layout.kind(column) for column in header]
            records, lines = [], []
            for fields in reader:
                if len(fields) != len(header):
                    raise LaseError(
                        f"{path} line {reader.line_num}: {len(fields)} fields where the header has {len(header)}"
                    )
                records.append(
                    [_value(kind, text, path, reader.line_num, column) for kind, text, column in zip(kinds, fields, header)]
                )
                lines.append(reader.line_num)
    except OSError as error:
        raise LaseError(f"cannot read results store {path}: {error.strerror}") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise LaseError(f"cannot read results store {path}: {error}") from None
    frame = pd.DataFrame(records, columns=header, index=lines, dtype=object)
    for column, kind in zip(header, kinds):
        if kind == "number":
            frame[column] = frame[column].astype(float)
    for key in layout.keys:
        blank = frame[key].isna()
        if blank.any():
            raise LaseError(f"{path} line {frame.index[blank][0]} column {key}: blank key")
    return frame


def upsert(old: pd.DataFrame | None, fresh: pd.DataFrame, name: str) -> pd.DataFrame:
    """Rows of a store file with the fresh rows in place of the old rows that share their keys."""
    layout = table(name)
    if old is not None and not old.empty:
        keys = list(layout.keys)
        done = set(fresh[keys].itertuples(index=False, name=None))
        keep = [key not in done for key in old[keys].itertuples(index=False, name=None)]
        fresh = pd.concat([old[keep], fresh])
    return fresh.sort_values([c for c in layout.order if c in fresh], kind="stable")


class Store:
    """The results store of one build folder, read and rewritten under one lock that is held throughout.

    The lock is taken on a file of its own that is never replaced. A lock on a store file is lost
    when the file is replaced by its new version, because the path then names a new inode that a
    second run can lock while the first still holds the old one.
    """

    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self._staged = {}
        self._lock = None

    def lock_path(self) -> Path:
        return self.folder / LOCK_NAME

    def __enter__(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.lock_path()
        handle = path.open("a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            print(f"waiting for another run to release {path}", file=sys.stderr, flush=True)
            fcntl.flock(handle, fcntl.LOCK_EX)
        self._lock = handle
        return self

    def __exit__(self, *exception):
        self._staged.clear()
        fcntl.flock(self._lock, fcntl.LOCK_UN)
        self._lock.close()
        self._lock = None
        return False

    def path(self, name: str) -> Path:
        table(name)
        return self.folder / name

    def read(self, name: str) -> pd.DataFrame | None:
        """A store file as this run would leave it, or None when there is none."""
        self._held()
        if name in self._staged:
            return self._staged[name]
        path = self.path(name)
        return read_table(path, name) if path.exists() else None

    def stage(self, name: str, fresh: pd.DataFrame) -> pd.DataFrame:
        """Put fresh rows in place of the rows they replace. Nothing reaches the file before commit."""
        merged = upsert(self.read(name), fresh, name)
        self._staged[name] = merged
        return merged

    def commit(self) -> None:
        """Write every staged file to a temporary file beside it, then put each in place."""
        self._held()
        written = []
        try:
            for name, frame in self._staged.items():
                temporary = self.folder / f".{name}.{os.getpid()}.partial"
                written.append((temporary, self.path(name)))
                frame.to_csv(temporary, index=False)
        except BaseException:
            for temporary, _ in written:
                temporary.unlink(missing_ok=True)
            raise
        for temporary, path in written:
            os.replace(temporary, path)
        self._staged.clear()

    def _held(self) -> None:
        if self._lock is None:
            raise LaseError("the results store is used outside its lock")
