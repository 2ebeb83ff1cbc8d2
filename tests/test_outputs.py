import errno
import os
from pathlib import Path

import pytest

from lase.errors import LaseError
from lase.outputs import Outputs, check_paths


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


# paths checked before a run

@pytest.fixture
def build(tmp_path):
    (tmp_path / "build" / "results").mkdir(parents=True)
    (tmp_path / "build" / "results" / "leakage.csv").write_text("kit\n")
    return tmp_path / "build"


@pytest.mark.parametrize("name", ["results", "results/report.md", "results/new/report.md"])
def test_an_output_in_the_store_is_refused(build, name):
    with pytest.raises(LaseError, match=f"lies in the results store {build / 'results'}"):
        check_paths(build, writes=[("report", build / name)])


@pytest.mark.parametrize("name", ["results.md", "results2/report.md", "report.md"])
def test_an_output_beside_the_store_is_taken(build, name):
    check_paths(build, writes=[("report", build / name)], folders=[("report folder", build / "reports")])


def test_an_output_in_a_store_not_made_yet_is_refused(tmp_path):
    with pytest.raises(LaseError, match="lies in the results store"):
        check_paths(tmp_path / "build", folders=[("report folder", tmp_path / "build" / "results" / "reports")])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["report_first", "plot_first"])
def test_two_outputs_that_are_one_file_are_named_in_the_order_given(build, tmp_path, order):
    (tmp_path / "link.png").symlink_to("gap.png")
    named = [("report", tmp_path / "gap.png"), ("plot", tmp_path / "link.png")]
    first, second = (named[index] for index in order)
    with pytest.raises(LaseError) as error:
        check_paths(build, writes=[first, second])
    assert str(error.value) == f"{first[0]} {first[1]} and {second[0]} {second[1]} are one file; name another output"


def test_two_outputs_in_one_folder_are_taken(build, tmp_path):
    check_paths(build, writes=[("report", tmp_path / "gap.md"), ("plot", tmp_path / "gap.png")])


def test_an_output_that_is_an_input_is_refused_and_the_input_named(build, tmp_path):
    (tmp_path / "in.lib").write_text("library (a) { }\n")
    os.link(tmp_path / "in.lib", tmp_path / "hard.lib")
    reads = [("input fragment", tmp_path / "other.lib"), ("input fragment", tmp_path / "in.lib")]
    with pytest.raises(LaseError) as error:
        check_paths(build, writes=[("Liberty", tmp_path / "hard.lib")], reads=reads)
    assert str(error.value) == f"output {tmp_path / 'hard.lib'} is the input fragment {tmp_path / 'in.lib'}; name another output"


def test_a_link_loop_is_refused_in_one_line(build, tmp_path):
    (tmp_path / "first").symlink_to("second")
    (tmp_path / "second").symlink_to("first")
    with pytest.raises(LaseError, match=f"report {tmp_path / 'first' / 'gap.md'} cannot be followed to a file: "):
        check_paths(build, writes=[("report", tmp_path / "first" / "gap.md")])


def test_a_folder_that_is_a_file_or_under_one_is_refused(build, tmp_path):
    (tmp_path / "notes").write_text("notes\n")
    with pytest.raises(LaseError, match=f"^report folder {tmp_path / 'notes'} is a file, not a folder$"):
        check_paths(build, folders=[("report folder", tmp_path / "notes")])
    with pytest.raises(LaseError, match=f"^cannot make report folder {tmp_path / 'notes' / 'a' / 'b'}, because {tmp_path / 'notes'} is a file$"):
        check_paths(build, folders=[("report folder", tmp_path / "notes" / "a" / "b")])
    assert (tmp_path / "notes").read_text() == "notes\n"
