import codecs
import functools
import re
import shutil
import tomllib
from pathlib import Path

import pandas as pd
import pytest

from lase import kitcheck, leakage, results, states, verify
from lase.cli import main
from lase.errors import LaseError
from lase.store import read_table
from test_leak_repairs import snapshot
from test_leakage_store import BUFFER, BUFFER_FUNCTIONS, INVERTER, capacitance_rows, small_store

pytestmark = [pytest.mark.tools]

CASES = Path(__file__).parent / "cases" / "third_review"
EDITS = tomllib.loads((CASES / "store_edits.toml").read_text())["edit"]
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


# damaged store files

def edited(build, edit) -> None:
    path = build / "results" / edit["file"]
    lines = path.read_bytes().splitlines(keepends=True)
    if edit["action"] == "byte_order_mark":
        path.write_bytes(codecs.BOM_UTF8 + b"".join(lines))
        return
    header = lines[0].decode().rstrip("\n").split(",")
    chosen = []
    for row in edit["rows"]:
        found = [
            number for number, line in enumerate(lines[1:], start=1)
            if all(line.decode().rstrip("\n").split(",")[header.index(column)] == value for column, value in row.items())
        ]
        assert len(found) == 1, (row, found)
        chosen += found
    for number in sorted(chosen, reverse=True):
        if edit["action"] == "double":
            lines.insert(number + 1, lines[number])
        else:
            assert edit["action"] == "delete", edit
            del lines[number]
    path.write_bytes(b"".join(lines))


def test_the_store_as_written_passes(build, tmp_path, capsys):
    assert run(build, "leak", "--from-store", "--reports", str(tmp_path / "reports"), "ebufn_2", "dlxtp_1") == 0
    # the one line is the note of 110 C, outside the shipped corners
    assert capsys.readouterr().err == (
        "110 C is outside the conditions of the shipped corners of sky130_fd_sc_hd, "
        "which span -40 C to 100 C and 1.28 V to 1.95 V.\n"
    )


@pytest.mark.parametrize("edit", EDITS, ids=[edit["name"] for edit in EDITS])
def test_a_damaged_store_is_named_for_its_damage(build, tmp_path, capsys, edit):
    edited(build, edit)
    before = snapshot(build)
    assert run(build, "leak", "--from-store", "--reports", str(tmp_path / "reports"), "ebufn_2", "dlxtp_1") == 1
    assert one_line(capsys, "leak") == edit["message"].format(results=build / "results")
    assert snapshot(build) == before


@pytest.mark.parametrize(
    "mark", [codecs.BOM_UTF8, codecs.BOM_UTF16_LE, codecs.BOM_UTF16_BE, codecs.BOM_UTF32_LE, codecs.BOM_UTF32_BE]
)
def test_every_byte_order_mark_is_named(tmp_path, mark):
    path = tmp_path / "leakage.csv"
    path.write_bytes(mark + (Path(__file__).parent / "cases" / "store" / "leakage_small.csv").read_bytes())
    with pytest.raises(LaseError) as caught:
        read_table(path)
    assert str(caught.value) == f"results store {path} starts with a byte order mark, which lase neither writes nor reads"


def test_two_bytes_of_the_mark_are_not_called_a_byte_order_mark(tmp_path):
    path = tmp_path / "leakage.csv"
    path.write_bytes(codecs.BOM_UTF8[:2] + (Path(__file__).parent / "cases" / "store" / "leakage_small.csv").read_bytes())
    with pytest.raises(LaseError) as caught:
        read_table(path)
    assert str(path) in str(caught.value) and "byte order mark" not in str(caught.value)


def test_select_names_both_lines_of_a_doubled_point(kit):
    frame = small_store()
    doubled = pd.concat([frame, frame.loc[[3]].set_axis([9])])
    with pytest.raises(LaseError) as caught:
        results.select(doubled, Path("leakage.csv"), kit, [INVERTER.name], ["tt_025C_1v80"])
    assert str(caught.value) == (
        f"results store leakage.csv lines 3 and 9 hold the same point, {INVERTER.name} at tt_025C_1v80 state 0 condition open"
    )
    other = frame.loc[[3]].assign(condition="hold0_Y").set_axis([9])
    with pytest.raises(LaseError, match="lines 5 and 9 hold the same point"):
        results.select(pd.concat([frame, other]), Path("leakage.csv"), kit, [INVERTER.name], ["tt_025C_1v80"])
    assert len(results.select(frame, Path("leakage.csv"), kit, [INVERTER.name], ["tt_025C_1v80"])) == 6


def test_checked_names_a_state_the_cell_does_not_have():
    frame = small_store()
    stray = frame.loc[[3]].assign(state="2").set_axis([9])
    with pytest.raises(LaseError) as caught:
        results.checked(pd.concat([frame, stray]), [(INVERTER, None)], Path("leakage.csv"), {})
    assert str(caught.value) == f"results store leakage.csv line 9: {INVERTER.name} at tt_025C_1v80 has no state 2 with condition open"


@pytest.mark.parametrize("line, state, condition", [(2, "0", "hold1_Y"), (4, "1", "open"), (7, "1", "hold1_Y")])
def test_checked_names_each_missing_row(line, state, condition):
    frame = small_store().drop(index=line)
    with pytest.raises(LaseError, match=f"has no row of {INVERTER.name} at tt_025C_1v80 state {state} .* condition {condition};"):
        results.checked(frame, [(INVERTER, None)], Path("leakage.csv"), {})


def test_capacitance_of_a_side_state_that_lase_does_not_measure_fails(kit):
    frame = capacitance_rows(["A", "TE_B", "Z"]).set_axis(range(2, 14))
    assert len(results.pin_capacitances(frame, Path("capacitance.csv"), kit, [(BUFFER, None)], BUFFER_FUNCTIONS, ["tt_025C_1v80"])) == 3
    frame.loc[2, "side"] = "A"
    with pytest.raises(LaseError) as caught:
        results.pin_capacitances(frame, Path("capacitance.csv"), kit, [(BUFFER, None)], BUFFER_FUNCTIONS, ["tt_025C_1v80"])
    assert str(caught.value) == (
        f"results store capacitance.csv line 2: {BUFFER.name} pin A at tt_025C_1v80 side A rise is not a point that lase measures"
    )


def test_capacitance_rows_with_and_without_a_stored_value_fail(kit):
    frame = capacitance_rows(["A", "TE_B", "Z"]).set_axis(range(2, 14))
    frame.loc[2, "stored"] = 1.0
    with pytest.raises(LaseError, match=f"line 3: {BUFFER.name} pin A at tt_025C_1v80 side !TE_B fall is not a point"):
        results.pin_capacitances(frame, Path("capacitance.csv"), kit, [(BUFFER, None)], BUFFER_FUNCTIONS, ["tt_025C_1v80"])


def test_capacitance_of_a_pin_that_lase_does_not_measure_fails(kit):
    frame = capacitance_rows(["A", "TE_B", "Z"]).set_axis(range(2, 14))
    frame = pd.concat([frame, frame.loc[[13]].assign(pin="VPWR").set_axis([14])])
    with pytest.raises(LaseError) as caught:
        results.pin_capacitances(frame, Path("capacitance.csv"), kit, [(BUFFER, None)], BUFFER_FUNCTIONS, ["tt_025C_1v80"])
    assert str(caught.value) == (
        f"results store capacitance.csv line 14: {BUFFER.name} pin VPWR at tt_025C_1v80 is neither an input nor a "
        "three-state output, whose capacitance lase measures"
    )
