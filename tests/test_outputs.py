import errno
import os
from pathlib import Path

import pytest

from lase.errors import LaseError
from lase.outputs import Outputs


def files(folder: Path) -> dict:
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def test_files_are_renamed_into_place_and_removals_made_at_the_end(tmp_path):
    (tmp_path / "old.txt").write_text("old\n")
    (tmp_path / "stale.txt").write_text("stale\n")
    outputs = Outputs()
    outputs.add(tmp_path / "old.txt", "new\n")
    outputs.add(tmp_path / "sub" / "image.png", b"\x89PNG")
    outputs.remove(tmp_path / "stale.txt")
    outputs.remove(tmp_path / "absent.txt")
    outputs.prepare()
    assert files(tmp_path)["old.txt"] == b"old\n" and "stale.txt" in files(tmp_path)
    outputs.finish()
    assert files(tmp_path) == {"old.txt": b"new\n", "sub/image.png": b"\x89PNG"}


def test_a_failed_temporary_write_removes_the_others_and_changes_nothing(tmp_path, monkeypatch):
    (tmp_path / "first.txt").write_text("old\n")
    outputs = Outputs()
    outputs.add(tmp_path / "first.txt", "new\n")
    outputs.add(tmp_path / "second.txt", "new\n")
    write = Path.write_bytes

    def refuse_second(self, data):
        if ".second.txt." in self.name:
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(self))
        return write(self, data)

    monkeypatch.setattr(Path, "write_bytes", refuse_second)
    with pytest.raises(OSError, match="No space left"):
        outputs.prepare()
    assert files(tmp_path) == {"first.txt": b"old\n"}


def test_a_folder_in_place_of_a_file_is_refused_and_nothing_is_left(tmp_path):
    (tmp_path / "report.md").mkdir()
    outputs = Outputs()
    outputs.add(tmp_path / "first.txt", "new\n")
    outputs.add(tmp_path / "report.md", "new\n")
    with pytest.raises(LaseError, match=f"cannot write {tmp_path / 'report.md'}, which is a folder"):
        outputs.prepare()
    assert files(tmp_path) == {}


def test_discard_removes_the_temporary_files(tmp_path):
    outputs = Outputs()
    outputs.add(tmp_path / "first.txt", "new\n")
    outputs.prepare()
    outputs.discard()
    assert files(tmp_path) == {}


NAMINGS = {"add": lambda outputs, path: outputs.add(path, "text\n"), "remove": lambda outputs, path: outputs.remove(path)}


@pytest.mark.parametrize("first", list(NAMINGS))
@pytest.mark.parametrize("second", list(NAMINGS))
def test_a_path_named_twice_is_refused(tmp_path, first, second):
    outputs = Outputs()
    NAMINGS[first](outputs, tmp_path / "first.txt")
    with pytest.raises(LaseError, match=f"{tmp_path / 'first.txt'} is named twice among the files of one run"):
        NAMINGS[second](outputs, tmp_path / "first.txt")
