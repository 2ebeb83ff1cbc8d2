import functools
import re
import shutil
from pathlib import Path

import pytest

from lase import kitcheck, leakage, states, verify
from lase.cli import main
from lase.errors import LaseError
from test_leak_repairs import snapshot

pytestmark = [pytest.mark.tools]

CASES = Path(__file__).parent / "cases" / "third_review"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
EBUFN = "sky130_fd_sc_hd__ebufn_2"


@pytest.fixture(scope="module")
def netlists(extracted):
    return extracted("ebufn_2", "dlxtp_1")


@pytest.fixture
def build(netlists, tmp_path):
    """The extracted cells with a copy of the store that lase leak wrote for them."""
    folder = tmp_path / "build"
    shutil.copytree(netlists, folder)
    shutil.copytree(CASES / "results", folder / "results")
    # the lock file that every run leaves beside the store
    (folder / "results" / ".lock").touch()
    return folder


def table_without(kit, folder: Path, short: str) -> Path:
    """A copy of the kit's cell table in folder, without the entry of one cell."""
    source = states.cell_table(kit.name).path
    text = re.sub(rf"^\[{re.escape(short)}\]\n(?:(?!\[).*\n?)*", "", source.read_text(), flags=re.M)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / source.name).write_text(text)
    assert states.cell_table(kit.name, folder).get(short) is None
    return folder


def run(build, command, *words):
    return main(["--build", str(build), command, *words])


def one_line(capsys, command) -> str:
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"lase {command}: "), error
    return error.removeprefix(f"lase {command}: ").rstrip("\n")


# storage groups of the shipped library

@pytest.mark.parametrize(
    "cell, groups", [("demo_inv", []), ("demo_latch", ["latch"]), ("demo_flop", ["ff"]), ("demo_table", ["statetable"])]
)
def test_storage_groups_of_a_cell(cell, groups):
    assert kitcheck.storage_groups(CASES / "storage_groups.lib", cell) == groups


def test_storage_groups_of_a_cell_the_library_lacks_fail():
    with pytest.raises(LaseError, match="storage_groups.lib has no cell demo_none"):
        kitcheck.storage_groups(CASES / "storage_groups.lib", "demo_none")


def test_shipped_latch_and_flip_flop(kit):
    shipped = kit.liberty_path(kit.nominal_liberty)
    assert kitcheck.storage_groups(shipped, LATCH) == ["latch"]
    assert kitcheck.storage_groups(shipped, "sky130_fd_sc_hd__dfxtp_1") == ["ff"]
    assert kitcheck.storage_groups(shipped, EBUFN) == []


# a latch without its cell table entry

def test_find_latches_takes_the_entry_and_refuses_a_latch_without_one(kit, netlists, tmp_path):
    cells = leakage.load_cells(kit, [LATCH, EBUFN], netlists)
    latches = leakage.find_latches(kit, cells)
    assert list(latches) == [LATCH]
    assert latches[LATCH].nodes == ("a_560_47#", "a_713_21#")

    folder = table_without(kit, tmp_path / "cells", "dlxtp_1")
    shipped = kit.liberty_path(kit.nominal_liberty)
    with pytest.raises(LaseError) as caught:
        leakage.find_latches(kit, cells, folder)
    assert str(caught.value) == (
        f"{LATCH} stores a value, as the latch group of the shipped {shipped} shows, "
        f"and the cell table {folder}/sky130_fd_sc_hd.toml has no entry [dlxtp_1] to name its storage nodes"
    )
    assert leakage.find_latches(kit, cells[1:], folder) == {}

    empty = tmp_path / "none"
    empty.mkdir()
    with pytest.raises(LaseError, match=f"and there is no cell table {empty}/sky130_fd_sc_hd.toml to name"):
        leakage.find_latches(kit, cells, empty)


@pytest.mark.parametrize("words", [[], ["--from-store"]])
def test_leak_names_the_missing_latch_entry_before_any_deck(kit, build, tmp_path, capsys, monkeypatch, words):
    folder = table_without(kit, tmp_path / "cells", "dlxtp_1")
    monkeypatch.setattr(leakage, "find_latches", functools.partial(leakage.find_latches, tables=folder))
    before = snapshot(build)
    assert run(build, "leak", "--reports", str(tmp_path / "reports"), *words, "dlxtp_1") == 1
    message = one_line(capsys, "leak")
    assert message.startswith(f"{LATCH} stores a value, as the latch group of the shipped ")
    assert message.endswith(f"the cell table {folder}/sky130_fd_sc_hd.toml has no entry [dlxtp_1] to name its storage nodes")
    assert snapshot(build) == before
    assert not (build / "cache").exists()


def test_verify_names_a_latch_group_without_its_entry(kit, build, tmp_path, capsys, monkeypatch):
    assert run(build, "leak", "--from-store", "--reports", str(tmp_path / "reports"), "ebufn_2", "dlxtp_1") == 0
    library = build / "lib" / "tt_025C_1v80" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    [plan] = [plan for plan in verify.plan_libraries(kit, "tt", [library], build) if plan.cell.name == LATCH]
    assert plan.storage is not None and len(plan.states) == 6

    folder = table_without(kit, tmp_path / "cells", "dlxtp_1")
    monkeypatch.setattr(verify.states, "cell_table", functools.partial(states.cell_table, folder=folder))
    capsys.readouterr()
    before = snapshot(build)
    assert run(build, "verify", str(library)) == 1
    assert one_line(capsys, "verify") == (
        f"{LATCH} in {library}: the cell has a latch group, and the cell table {folder}/sky130_fd_sc_hd.toml "
        "has no entry [dlxtp_1] to name its storage nodes"
    )
    assert snapshot(build) == before
    assert not (build / "verify").exists()


def test_a_cell_table_entry_that_is_not_a_table_fails(kit, netlists, tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    (folder / "sky130_fd_sc_hd.toml").write_text('dlxtp_1 = "latch"\n')
    cells = leakage.load_cells(kit, [LATCH], netlists)
    with pytest.raises(LaseError, match="cell table entry of sky130_fd_sc_hd__dlxtp_1 is 'latch', not a table"):
        leakage.find_latches(kit, cells, folder)
