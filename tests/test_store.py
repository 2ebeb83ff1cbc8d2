import os
import shutil
import subprocess
import sys
from pathlib import Path

import pandas as pd
import pytest

from lase.errors import LaseError
from lase.store import LOCK_NAME, Store, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "store"
LOCK_FAULT = ROOT / "tests" / "faults" / "store_lock_on_replaced_file.patch"
WRITES = 200

# Each write is a whole read-modify-write of leakage.csv under the store's lock.
WORKER = """
import sys
from pathlib import Path

import pandas as pd

import lase
from lase.store import Store

folder, name, count = Path(sys.argv[1]), sys.argv[2], int(sys.argv[3])
print(lase.__file__, flush=True)
for number in range(count):
    with Store(folder) as store:
        store.read("leakage.csv")
        row = {"kit": "k", "cell": f"{name}{number}", "corner": "c", "condition": "open", "state": "0", "power_total": 1.0}
        store.stage("leakage.csv", pd.DataFrame([row]))
        store.commit()
"""


def row(cell, corner, state, power):
    return {"kit": "k", "cell": cell, "corner": corner, "condition": "open", "state": state, "when": "!A", "level_Y": "1", "power_total": power}


def stored(folder, rows):
    with Store(folder) as store:
        store.stage("leakage.csv", pd.DataFrame(rows))
        store.commit()
    return read_table(folder / "leakage.csv")


def edited(tmp_path, line, column, value, source="leakage_small.csv"):
    """A copy of a store case with one field replaced."""
    frame = pd.read_csv(CASES / source, dtype=str, keep_default_na=False)
    frame.loc[line - 2, column] = value
    path = tmp_path / "leakage.csv"
    frame.to_csv(path, index=False)
    return path


def test_store_keeps_state_labels_and_levels_as_text(tmp_path):
    frame = stored(tmp_path, [row("c", "tt_025C_1v80", "0010", 1e-12), row("c", "tt_025C_1v80", "0001", 2e-12)])
    assert set(frame["state"]) == {"0010", "0001"}
    assert set(frame["level_Y"]) == {"1"}


def test_store_replaces_a_cell_and_corner_and_keeps_the_rest(tmp_path):
    stored(tmp_path, [row("a", "tt_025C_1v80", "0", 1e-12), row("b", "tt_025C_1v80", "0", 3e-12)])
    frame = stored(tmp_path, [row("a", "tt_025C_1v80", "0", 5e-12)])
    assert sorted(zip(frame["cell"], frame["power_total"])) == [("a", 5e-12), ("b", 3e-12)]


def test_reader_gives_each_row_its_line(tmp_path):
    frame = read_table(CASES / "leakage_small.csv", "leakage.csv")
    assert list(frame.index) == [2, 3, 4, 5, 6, 7]
    assert frame["power_total"].dtype == float
    assert list(frame["below_floor"]) == [None, False, False, None, None, None]


def test_values_round_trip_exactly(tmp_path):
    value = 1.0 / 3.0 * 1e-13
    frame = stored(tmp_path, [row("a", "tt_025C_1v80", "0", value)])
    assert frame["power_total"].iloc[0] == value


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1e999", "abc", "1_8", "0x10", "1.0.0"])
def test_a_stored_power_that_is_not_a_number_fails_naming_file_line_and_column(tmp_path, value):
    path = edited(tmp_path, 3, "power_total", value)
    with pytest.raises(LaseError) as caught:
        read_table(path)
    assert f"{path} line 3 column power_total: {value!r} is not a finite number" == str(caught.value)


@pytest.mark.parametrize("value", ["0", "-0.0", "3.6e-12", "+1.5E+03", ".5"])
def test_plain_and_scientific_numbers_are_read(tmp_path, value):
    path = edited(tmp_path, 3, "power_total", value)
    assert read_table(path)["power_total"].loc[3] == float(value)


def test_a_garbled_flag_fails(tmp_path):
    path = edited(tmp_path, 4, "below_floor", "maybe")
    with pytest.raises(LaseError, match="line 4 column below_floor: 'maybe' is neither True nor False"):
        read_table(path)


def test_a_blank_key_fails(tmp_path):
    path = edited(tmp_path, 2, "cell", "")
    with pytest.raises(LaseError, match="line 2 column cell: blank key"):
        read_table(path)


@pytest.mark.parametrize("case, fields", [("junk_row.csv", 22), ("short_row.csv", 5)])
def test_a_row_with_another_field_count_fails_the_next_read(case, fields):
    with pytest.raises(LaseError, match=f"line 3: {fields} fields where the header has 7"):
        read_table(CASES / case, "leakage.csv")


def test_an_empty_or_missing_store_file_fails(tmp_path):
    empty = tmp_path / "leakage.csv"
    empty.write_bytes(b"")
    with pytest.raises(LaseError, match="is empty"):
        read_table(empty)
    with pytest.raises(LaseError, match="cannot read results store"):
        read_table(tmp_path / "none" / "leakage.csv")


def test_a_store_file_without_a_key_column_fails(tmp_path):
    path = tmp_path / "leakage.csv"
    path.write_text("kit,cell,state\nk,a,0\n")
    with pytest.raises(LaseError, match="has no column corner"):
        read_table(path)


def test_an_unknown_store_file_is_refused(tmp_path):
    with pytest.raises(LaseError, match="not a file of the results store"):
        read_table(tmp_path / "other.csv")


def test_nothing_reaches_a_file_before_commit(tmp_path):
    before = stored(tmp_path, [row("a", "tt_025C_1v80", "0", 1e-12)])
    content = (tmp_path / "leakage.csv").read_bytes()
    with pytest.raises(LaseError, match="planted"):
        with Store(tmp_path) as store:
            store.stage("leakage.csv", pd.DataFrame([row("b", "tt_025C_1v80", "0", 2e-12)]))
            store.stage("functions.csv", pd.DataFrame([{"kit": "k", "cell": "b", "pin": "Y", "function": "(!A)"}]))
            raise LaseError("planted failure after staging")
    assert (tmp_path / "leakage.csv").read_bytes() == content
    assert not (tmp_path / "functions.csv").exists()
    assert len(before) == 1
    assert not list(tmp_path.glob("*.partial"))


def test_a_staged_file_is_read_back_within_the_run(tmp_path):
    with Store(tmp_path) as store:
        store.stage("leakage.csv", pd.DataFrame([row("a", "tt_025C_1v80", "0", 1e-12)]))
        assert list(store.read("leakage.csv")["cell"]) == ["a"]
        assert not (tmp_path / "leakage.csv").exists()


def test_the_store_is_not_used_outside_its_lock(tmp_path):
    store = Store(tmp_path)
    with pytest.raises(LaseError, match="outside its lock"):
        store.read("leakage.csv")


def test_the_lock_file_is_never_replaced(tmp_path):
    stored(tmp_path, [row("a", "tt_025C_1v80", "0", 1e-12)])
    inode = (tmp_path / LOCK_NAME).stat().st_ino
    store_inode = (tmp_path / "leakage.csv").stat().st_ino
    stored(tmp_path, [row("b", "tt_025C_1v80", "0", 1e-12)])
    assert (tmp_path / LOCK_NAME).stat().st_ino == inode
    assert (tmp_path / "leakage.csv").stat().st_ino != store_inode


def test_a_second_run_waits_for_the_lock_and_says_so(tmp_path):
    stored(tmp_path, [row("a", "tt_025C_1v80", "0", 1e-12)])
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    with Store(tmp_path):
        second = subprocess.Popen(
            [sys.executable, "-c", WORKER, str(tmp_path), "second", "1"],
            cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
        )
        waiting = second.stderr.readline()
        assert "waiting for another run to release" in waiting
        assert second.poll() is None
    assert second.wait(timeout=120) == 0
    assert set(read_table(tmp_path / "leakage.csv")["cell"]) == {"a", "second0"}


def concurrent_writes(project: Path, folder: Path) -> pd.DataFrame:
    """Two processes of the given project copy, each making WRITES locked read-modify-writes on one store.

    The first row is written without the store, so that a copy with a deliberate test bug in the
    store still starts from the same file.
    """
    folder.mkdir(parents=True, exist_ok=True)
    pd.DataFrame([row("seed", "c", "0", 1.0)]).to_csv(folder / "leakage.csv", index=False)
    environment = dict(os.environ, PYTHONPATH=str(project))
    workers = [
        subprocess.Popen(
            [sys.executable, "-c", WORKER, str(folder), name, str(WRITES)],
            cwd=project, env=environment, stdout=subprocess.PIPE, text=True,
        )
        for name in ("first", "second")
    ]
    for worker in workers:
        output, _ = worker.communicate(timeout=600)
        assert worker.returncode == 0
        assert output.splitlines()[0].startswith(str(project / "lase")), output
    return read_table(folder / "leakage.csv")


def test_every_locked_write_of_two_processes_is_kept(tmp_path):
    frame = concurrent_writes(ROOT, tmp_path)
    expected = {f"{name}{number}" for name in ("first", "second") for number in range(WRITES)} | {"seed"}
    assert len(frame) == len(expected) and set(frame["cell"]) == expected, f"rows kept: {len(frame)} of {len(expected)}"


def test_a_lock_on_the_replaced_store_file_loses_rows(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "lase", copy / "lase", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(LOCK_FAULT)], check=True)
    folder = tmp_path / "results"
    frame = concurrent_writes(copy, folder)
    assert len(frame) < 2 * WRITES + 1
