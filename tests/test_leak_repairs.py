import dataclasses
import shutil
import subprocess
import sys
from pathlib import Path

import pandas as pd
import pytest

from lase import kits, leakage, liberty, lvs
from lase.cli import main
from lase.extract import extract_cell
from lase.spice import run_deck
from lase.store import read_table
from lase.tools import job_count
from snapshots import snapshot
from test_lvs import EDITS, apply_edit

pytestmark = [pytest.mark.spice, pytest.mark.tools]

ROOT = Path(__file__).resolve().parent.parent
EBUFN = "sky130_fd_sc_hd__ebufn_2"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
REPEATS = 3


@pytest.fixture
def build(clean, tmp_path):
    """A copy of the clean build, whose cache makes every rerun of its decks cheap."""
    folder = tmp_path / "build"
    shutil.copytree(clean, folder)
    return folder


def leak(build, *words):
    return main(["--build", str(build), "leak", "--reports", str(build / "reports"), *words])


def store(build):
    return read_table(build / "results" / "leakage.csv")


def one_line(capsys) -> str:
    error = capsys.readouterr().err.splitlines()
    assert error and error[-1].startswith("lase leak: "), error
    return error[-1]


def test_a_netlist_that_fails_lvs_is_not_simulated(build, kit, capsys):
    [case] = [case for case in EDITS["fails"] if case["name"] == "nor4_1_device_without_sizes"]
    netlist = extract_cell(kit, kit.full_name("nor4_1"), build)
    apply_edit(netlist, case)
    assert not lvs.compare(kit, netlist, build).matched
    before = snapshot(build)
    assert leak(build, "nor4_1") == 1
    assert "nor4_1: lase lvs found that it differs from the kit" in one_line(capsys)
    assert snapshot(build) == before


def test_a_netlist_changed_after_lvs_is_not_simulated(build, capsys):
    netlist = build / "extracted" / f"{EBUFN}.spice"
    netlist.write_text(netlist.read_text().replace("w=", "w=1", 1))
    assert leak(build, "ebufn_2") == 1
    assert "changed since lase lvs compared it; run lase lvs again" in one_line(capsys)


def test_a_netlist_without_an_lvs_result_is_not_simulated(build, capsys):
    shutil.rmtree(build / "lvs")
    assert leak(build, "ebufn_2") == 1
    assert "no lase lvs result" in one_line(capsys)


def test_ports_swapped_on_the_subckt_line(build, kit, capsys):
    [case] = [case for case in EDITS["fails"] if case["name"] == "ebufn_2_ports_swapped"]
    netlist = build / "extracted" / f"{EBUFN}.spice"
    apply_edit(netlist, case)
    assert not lvs.compare(kit, netlist, build).matched
    assert leak(build, "ebufn_2") == 1
    assert "A TE_B VGND VNB VPB VPWR Z" in one_line(capsys)

    # without the lvs refusal, the deck still instantiates the cell by the netlist's own order
    [(cell, _)] = leakage.load_cells(kit, ["ebufn_2"], build)
    voltages = leakage.supply_voltages(kit, liberty.read_header(kit), 1.8)
    job = leakage.leakage_deck(kit, "tt", cell, netlist, voltages, 1.8, [25.0])
    assert f"x1 TE_B A VGND VNB VPB VPWR Z {EBUFN}" in job.deck.text
    rows = leakage.measure(kit, "tt", job, run_deck(job.deck, build / "cache"), voltages, 1.8)
    opened = [row for row in rows if row["condition"] == "open"]
    tables = leakage.truth_tables(pd.DataFrame(opened), ["A", "TE_B"], ["Z"])
    functions = leakage.states.derive_functions(["A", "TE_B"], tables)
    assert (functions["Z"].function, functions["Z"].three_state) == ("(A)", "(TE_B)")


def test_a_cell_named_twice_is_run_once(build, capsys):
    assert leak(build, "ebufn_2", "ebufn_2", "sky130_fd_sc_hd__ebufn_2") == 0
    out = capsys.readouterr().out
    assert out.count(f"kit comparison {EBUFN}") == 1
    frame = store(build)
    rows = frame[frame["cell"] == EBUFN]
    assert len(rows) == len(rows.drop_duplicates(["corner", "state", "condition"])) == 24
    kitcheck = read_table(build / "results" / "kitcheck.csv")
    assert list(kitcheck["cell"]).count(EBUFN) == 1


def test_a_run_that_fails_its_function_check_stores_nothing(build, kit, capsys, monkeypatch):
    # Widen the record's model range for this run only, because the function check first fails at
    # 400 C, which the record refuses.
    monkeypatch.setitem(kits.KITS, kit.name, dataclasses.replace(kit, model_temperatures=(-40.0, 400.0)))
    before = snapshot(build)
    assert leak(build, "--temp", "25,400", "ebufn_2") == 1
    message = one_line(capsys)
    assert f"{EBUFN} at 1.8 V: output Z is 0 in state 01 at 400 C but Z at the nominal temperature" in message
    assert snapshot(build) == before
    assert not (build / "results" / ".leakage.csv.partial").exists()


def test_a_level_error_names_cell_state_temperature_and_supply(build, capsys):
    before = snapshot(build)
    assert leak(build, "--vdd", "5", "ebufn_2") == 1
    message = one_line(capsys)
    assert message.startswith(f"lase leak: {EBUFN} state ")
    assert " at 25 C and 5 V: output Z rests at " in message
    assert snapshot(build) == before


def test_a_report_folder_that_cannot_be_written_leaves_the_store_as_it_was(build, capsys):
    (build / "results" / "functions.csv").unlink()
    blocker = build / "blocker"
    blocker.write_text("")
    before = snapshot(build)
    assert main(["--build", str(build), "leak", "--reports", str(blocker), "clkinv_8"]) == 1
    assert one_line(capsys) == f"lase leak: report folder {blocker} is a file, not a folder"
    assert snapshot(build) == before


def edit_store(build, cell, corner, state, values):
    frame = store(build)
    index = frame[(frame["cell"] == cell) & (frame["corner"] == corner) & (frame["state"] == state) & (frame["condition"] == "open")].index
    assert len(index) == 1
    text = (build / "results" / "leakage.csv").read_text().splitlines(keepends=True)
    header = text[0].rstrip("\n").split(",")
    fields = text[index[0] - 1].rstrip("\n").split(",")
    for column, value in values.items():
        fields[header.index(column)] = value
    text[index[0] - 1] = ",".join(fields) + "\n"
    (build / "results" / "leakage.csv").write_text("".join(text))
    return index[0]


def test_from_store_refuses_a_stored_power_out_of_step_with_its_check(build, capsys):
    frame = store(build)
    row = frame[(frame["cell"] == EBUFN) & (frame["corner"] == "tt_110C_1v80") & (frame["state"] == "10") & (frame["condition"] == "open")].iloc[0]
    nwell = 1e-3 - (row["power_total"] - row["power_nwell"])
    values = {"power_total": "0.001", "power_nwell": repr(float(nwell)), "i_VPB": repr(float(nwell) / 1.8)}
    edit_store(build, EBUFN, "tt_110C_1v80", "10", values)
    library = build / "lib" / "tt_110C_1v80" / "sky130_fd_sc_hd__tt_110C_1v80.lib"
    before = library.read_bytes()
    assert leak(build, "--from-store", "ebufn_2") == 1
    assert f"{EBUFN} at tt_110C_1v80: 1 states move by up to" in one_line(capsys)
    assert library.read_bytes() == before


def test_from_store_refuses_a_stored_power_that_is_not_the_sum_of_its_parts(build, capsys):
    line = edit_store(build, EBUFN, "tt_110C_1v80", "10", {"power_total": "0.001"})
    assert leak(build, "--from-store", "ebufn_2") == 1
    message = one_line(capsys)
    assert f"(build/results/leakage.csv line {line})" in message.replace(str(build.parent) + "/", "")
    assert "power_total 0.001 W is not the sum of its parts" in message


@pytest.mark.parametrize("value", ["nan", "ten"])
def test_from_store_names_file_line_and_column_of_a_garbled_value(build, capsys, value):
    line = edit_store(build, EBUFN, "tt_025C_1v80", "00", {"power_total": value})
    assert leak(build, "--from-store", "ebufn_2") == 1
    path = build / "results" / "leakage.csv"
    assert one_line(capsys) == f"lase leak: {path} line {line} column power_total: {value!r} is not a finite number"


def test_two_runs_at_once_on_one_build_keep_every_row(build):
    frame = store(build)
    expected = {cell: frame[frame["cell"] == cell] for cell in (EBUFN, CLKINV)}
    counts = {cell: len(rows) for cell, rows in expected.items()}
    assert counts == {EBUFN: 24, CLKINV: 12}
    # a cold cache makes both runs need the gate current deck at once in the first repeat
    shutil.rmtree(build / "results")
    shutil.rmtree(build / "cache")
    # the two runs share this process's count of tools at once
    jobs = str(max(1, job_count() // 2))
    command = [sys.executable, "-m", "lase.cli", "--build", str(build), "--jobs", jobs, "leak", "--reports", str(build / "reports")]
    for repeat in range(REPEATS):
        runs = [
            subprocess.Popen([*command, cell], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for cell in ("ebufn_2", "clkinv_8")
        ]
        for run in runs:
            output, _ = run.communicate(timeout=600)
            assert run.returncode == 0, output
        frame = store(build)
        for cell, rows in expected.items():
            got = frame[frame["cell"] == cell]
            assert len(got) == counts[cell], (repeat, cell)
            keys = ["corner", "state", "condition"]
            assert got.sort_values(keys)[keys + ["power_total"]].values.tolist() == rows.sort_values(keys)[keys + ["power_total"]].values.tolist()
        assert sorted(read_table(build / "results" / "kitcheck.csv")["cell"]) == [CLKINV, EBUFN]
        assert sorted(read_table(build / "results" / "functions.csv")["cell"]) == [CLKINV, EBUFN]
