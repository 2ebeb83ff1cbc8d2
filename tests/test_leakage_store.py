import pandas as pd
import pytest

from lase import leakage
from lase.errors import LaseError
from lase.kits import get_kit

KIT = get_kit("sky130_fd_sc_hd")


def row(cell, corner, state, power, flagged=False):
    return {
        "kit": KIT.name, "cell": cell, "corner": corner, "condition": "open", "state": state,
        "when": "!A", "level_Y": "1", "power_total": power, "gmin_shift": 0.02 if flagged else 0.0,
        "below_floor": flagged,
    }


def test_store_keeps_state_labels_and_levels_as_text(tmp_path):
    path = tmp_path / "leakage.csv"
    leakage.write_store(path, [row("c", "tt_025C_1v80", "0010", 1e-12), row("c", "tt_025C_1v80", "0001", 2e-12)])
    frame = leakage.read_csv(path)
    assert set(frame["state"]) == {"0010", "0001"}
    assert set(frame["level_Y"]) == {"1"}


def test_store_replaces_a_cell_and_corner_and_keeps_the_rest(tmp_path):
    path = tmp_path / "leakage.csv"
    leakage.write_store(path, [row("a", "tt_025C_1v80", "0", 1e-12), row("b", "tt_025C_1v80", "0", 3e-12)])
    leakage.write_store(path, [row("a", "tt_025C_1v80", "0", 5e-12)])
    frame = leakage.read_csv(path)
    assert sorted(zip(frame["cell"], frame["power_total"])) == [("a", 5e-12), ("b", 3e-12)]


def test_garbled_store_fails(tmp_path):
    path = tmp_path / "leakage.csv"
    path.write_bytes(b"")
    with pytest.raises(LaseError, match="cannot read results store"):
        leakage.read_csv(path)


def test_store_without_a_point_fails(tmp_path):
    path = tmp_path / "leakage.csv"
    leakage.write_store(path, [row("sky130_fd_sc_hd__a", "tt_025C_1v80", "0", 1e-12)])
    with pytest.raises(LaseError, match="holds no point"):
        leakage.read_store(path, KIT, ["sky130_fd_sc_hd__a"], ["tt_025C_1v80", "tt_110C_1v80"])


def test_floor_report_names_the_cell(capsys):
    frame = pd.DataFrame([row("c", "tt_025C_1v80", "0", 1e-12, True), row("c", "tt_025C_1v80", "1", 1e-12)])
    leakage.report_floor(frame)
    assert "c at tt_025C_1v80: 1 of 2 states below the numerical floor" in capsys.readouterr().err


def test_earlier_verdicts(tmp_path):
    path = tmp_path / "kitcheck.csv"
    with pytest.raises(LaseError, match="nominal voltage first"):
        leakage.earlier_verdicts(path, KIT, ["x"])
    pd.DataFrame(
        [
            {"kit": KIT.name, "cell": "x", "corner": "tt_025C_1v80", "median_error": 0.301, "passed": False},
            {"kit": KIT.name, "cell": "y", "corner": "tt_025C_1v80", "median_error": 0.299, "passed": True},
        ]
    ).to_csv(path, index=False)
    assert leakage.earlier_verdicts(path, KIT, ["x", "y"]) == {"x": 0.301}
    with pytest.raises(LaseError, match="z has no kit comparison"):
        leakage.earlier_verdicts(path, KIT, ["z"])


def test_functions_file_keeps_constant_and_empty_entries_as_text(tmp_path):
    from lase.states import PinFunction

    path = tmp_path / "functions.csv"
    leakage.write_functions(path, KIT, {"a": {"Y": PinFunction("Y", "0", None)}})
    leakage.write_functions(path, KIT, {"b": {"Z": PinFunction("Z", "(A)", "(TE_B)")}})
    frame = leakage.read_csv(path)
    assert list(frame["function"]) == ["0", "(A)"]
    assert frame["three_state"].iloc[1] == "(TE_B)"
