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
