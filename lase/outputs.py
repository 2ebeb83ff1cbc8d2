import os
from pathlib import Path

from lase.errors import LaseError
from lase.signals import held


class Outputs:
    """Files that a command has built and checked, written only when all of them are ready.

    prepare() writes each file to a temporary file beside its place, and removes them all again if one
    fails, so that nothing has changed. finish() then renames each into place and removes the files named
    for removal. commit() does both around the commit of a results store and holds signals from prepare()
    to the end of finish() (lase.signals.held), so that an interrupt cannot leave some files new and others old.
    """

    def __init__(self):
        self._contents = {}
        self._removals = []
        self._temporary = {}

    def add(self, path: Path, content) -> None:
        path = self._new(path)
        self._contents[path] = content.encode() if isinstance(content, str) else bytes(content)

    def remove(self, path: Path) -> None:
        self._removals.append(self._new(path))

    def _new(self, path: Path) -> Path:
        path = Path(path)
        if path in self._contents or path in self._removals:
            raise LaseError(f"{path} is named twice among the files of one run")
        return path

    def prepare(self) -> None:
        try:
            for path, content in self._contents.items():
                if path.is_dir():
                    raise LaseError(f"cannot write {path}, which is a folder")
                path.parent.mkdir(parents=True, exist_ok=True)
                temporary = path.with_name(f".{path.name}.{os.getpid()}.partial")
                self._temporary[path] = temporary
                temporary.write_bytes(content)
        except BaseException:
            self.discard()
            raise

    def finish(self) -> None:
        for path, temporary in self._temporary.items():
            os.replace(temporary, path)
        self._temporary.clear()
        for path in self._removals:
            path.unlink(missing_ok=True)

    def discard(self) -> None:
        for temporary in self._temporary.values():
            temporary.unlink(missing_ok=True)
        self._temporary.clear()

    def write(self) -> None:
        """Prepare and finish at once, for a command that writes nothing else."""
        self.prepare()
        self.finish()

    def commit(self, store) -> None:
        """Write the files and the store's staged files together, holding signals until the last is in place."""
        with held():
            self.prepare()
            try:
                store.commit()
            except BaseException:
                self.discard()
                raise
            self.finish()


def _resolved(label: str, path: Path) -> Path:
    try:
        return Path(path).resolve()
    except (OSError, RuntimeError) as error:
        raise LaseError(f"{label} {path} cannot be followed to a file: {error}") from None


def _identity(path: Path) -> tuple | None:
    try:
        found = os.stat(path)
    except OSError:
        return None
    return found.st_dev, found.st_ino


def _same(one: tuple, other: tuple) -> bool:
    """Whether two checked paths name one file, by resolved path or, for files that exist, by device and inode."""
    return one[0] == other[0] or (one[1] is not None and one[1] == other[1])


def _checked(label: str, path: Path) -> tuple:
    resolved = _resolved(label, path)
    return resolved, _identity(resolved)


def first_repeat(named: list) -> tuple | None:
    """The first two of the (label, path) pairs that name one file, or None."""
    return _first_repeat([(item, _checked(*item)) for item in named])


def _first_repeat(checked: list) -> tuple | None:
    for index, (item, here) in enumerate(checked):
        for other, there in checked[:index]:
            if _same(here, there):
                return other, item
    return None


def _existing(path: Path) -> Path:
    return next(part for part in (path, *path.parents) if part.exists())


def check_paths(build, writes=(), reads=(), folders=()) -> None:
    """Refuse, before a run simulates or writes, an output in the results store, an output that names an
    input or another output, and an output or output folder that a file stands in the way of.

    Each of writes, reads and folders holds (label, path) pairs, and a label names the kind of file in messages.
    """
    named_store = Path(build) / "results"
    store = _resolved("results store", named_store)
    stored = [_identity(path) for path in store.iterdir()] if store.is_dir() else []
    outputs = [(item, _checked(*item)) for item in writes]
    inputs = [(item, _checked(*item)) for item in reads]

    # the results store
    for (label, path), (resolved, identity) in outputs + [(item, _checked(*item)) for item in folders]:
        if resolved == store or store in resolved.parents:
            raise LaseError(f"{label} {path} lies in the results store {named_store}; name a path outside it")
        if identity is not None and identity in stored:
            raise LaseError(f"{label} {path} is a file of the results store {named_store}; name another output")

    # inputs and other outputs
    for (_, path), here in outputs:
        for (input_label, named), there in inputs:
            if _same(here, there):
                raise LaseError(f"output {path} is the {input_label} {named}; name another output")
    repeat = _first_repeat(outputs)
    if repeat:
        (first_label, first), (second_label, second) = repeat
        raise LaseError(f"{first_label} {first} and {second_label} {second} are one file; name another output")

    # folders and files in the way
    for label, path in folders:
        path = Path(path)
        found = _existing(path)
        if found == path and not path.is_dir():
            raise LaseError(f"{label} {path} is a file, not a folder")
        if not found.is_dir():
            raise LaseError(f"cannot make {label} {path}, because {found} is a file")
    for label, path in writes:
        path = Path(path)
        if path.is_dir():
            raise LaseError(f"cannot write {label} {path}, which is a folder")
        found = _existing(path.parent)
        if not found.is_dir():
            raise LaseError(f"cannot write {label} {path}, because {found} is a file")
