from pathlib import Path

import pandas as pd
import pytest

from lase import decks, leakage, results, states
from lase.cli import attach_negative_values, main
from lase.errors import LaseError
from lase.kits import get_kit
from lase.states import PinFunction
from lase.store import Store, read_table
from lase.views import CdlCell

KIT = get_kit("sky130_fd_sc_hd")
CASES = Path(__file__).resolve().parent / "cases" / "store"
INVERTER = CdlCell(
    "sky130_fd_sc_hd__demo_inv",
    ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
    {"A": "input", "Y": "output", "VGND": "supply", "VNB": "supply", "VPB": "supply", "VPWR": "supply"},
    (),
)


def row(cell, corner, state, power, flagged=False):
    return {
        "kit": KIT.name, "cell": cell, "corner": corner, "condition": "open", "state": state,
        "when": "!A", "level_Y": "1", "power_total": power, "gmin_shift": 0.02 if flagged else 0.0,
        "below_floor": flagged,
    }


def small_store():
    return read_table(CASES / "leakage_small.csv", "leakage.csv")


def open_row(**changes):
    frame = small_store()
    values = frame.loc[3].to_dict()
    values.update(changes)
    return values


def test_store_without_a_point_fails():
    frame = pd.DataFrame([row("sky130_fd_sc_hd__a", "tt_025C_1v80", "0", 1e-12)])
    with pytest.raises(LaseError, match="holds no point of sky130_fd_sc_hd__a at tt_110C_1v80"):
        results.select(frame, Path("leakage.csv"), KIT, ["sky130_fd_sc_hd__a"], ["tt_025C_1v80", "tt_110C_1v80"])
    with pytest.raises(LaseError, match="does not exist"):
        results.select(None, Path("leakage.csv"), KIT, ["sky130_fd_sc_hd__a"], ["tt_025C_1v80"])


def test_floor_report_names_the_cell(capsys):
    frame = pd.DataFrame([row("c", "tt_025C_1v80", "0", 1e-12, True), row("c", "tt_025C_1v80", "1", 1e-12)])
    leakage.report_floor(frame)
    assert "c at tt_025C_1v80: 1 of 2 states below the numerical floor" in capsys.readouterr().err


def test_earlier_verdicts(tmp_path):
    path = tmp_path / "kitcheck.csv"
    with pytest.raises(LaseError, match="nominal voltage first"):
        results.earlier_verdicts(None, path, KIT, ["x"])
    frame = pd.DataFrame(
        [
            {"kit": KIT.name, "cell": "x", "corner": "tt_025C_1v80", "median_error": 0.301, "passed": False},
            {"kit": KIT.name, "cell": "y", "corner": "tt_025C_1v80", "median_error": 0.299, "passed": True},
        ]
    )
    assert results.earlier_verdicts(frame, path, KIT, ["x", "y"]) == {"x": 0.301}
    assert results.earlier_verdicts(frame.iloc[::-1], path, KIT, ["y", "x"]) == {"x": 0.301}
    with pytest.raises(LaseError, match="z has no kit comparison"):
        results.earlier_verdicts(frame, path, KIT, ["z"])


def test_functions_file_keeps_constant_and_empty_entries_as_text(tmp_path):
    with Store(tmp_path) as store:
        store.stage("functions.csv", leakage.function_frame(KIT, {"a": {"Y": PinFunction("Y", "0", None)}}))
        store.stage("functions.csv", leakage.function_frame(KIT, {"b": {"Z": PinFunction("Z", "(A)", "(TE_B)")}}))
        store.commit()
    frame = read_table(tmp_path / "functions.csv")
    assert list(frame["function"]) == ["0", "(A)"]
    assert frame["three_state"].iloc[1] == "(TE_B)"


def test_a_stored_row_gets_its_figures_computed_again():
    frame = small_store()
    frame.loc[3, "below_floor"] = True
    frame.loc[3, "level_Y"] = "0"
    frame = results.checked(frame, [(INVERTER, None)], Path("leakage.csv"), {})
    opened = frame[frame["condition"] == "open"]
    assert list(opened["below_floor"]) == [False, False]
    assert list(opened["level_Y"]) == ["1", "0"]


def test_a_stored_power_far_from_its_check_is_flagged_with_its_line():
    frame = small_store()
    frame.loc[3, ["power_total", "power_nwell", "i_VPB"]] = [1e-3, 1e-3 - 1.8e-12, (1e-3 - 1.8e-12) / 1.8]
    frame = results.checked(frame, [(INVERTER, None)], Path("leakage.csv"), {})
    assert list(frame[frame["condition"] == "open"]["below_floor"]) == [True, False]


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"power_total": 1e-3}, "power_total 0.001 W is not the sum of its parts"),
        ({"power_total_gmin_check": float("nan")}, "power_total_gmin_check is nan"),
        ({"held_Y": None}, "held_Y is missing"),
        ({"in_A": 0.5}, "input bits"),
        ({"when": "A"}, "the when string does not match the input bits, which give !A"),
        ({"v_Y": 0.9}, "output Y rests at 0.9 V, outside the 10% band"),
    ],
)
def test_a_bad_row_names_cell_state_temperature_supply_and_line(changes, message):
    values = open_row(**changes)
    where = results.place(values, Path("build/results/leakage.csv"), 3)
    with pytest.raises(LaseError) as caught:
        results.derived(values, ["A"], ["Y"], where)
    text = str(caught.value)
    assert text.startswith(f"sky130_fd_sc_hd__demo_inv state {values['when']} at 25 C and 1.8 V (build/results/leakage.csv line 3): ")
    assert message in text


def test_a_parts_sum_just_inside_its_rounding_passes():
    values = open_row()
    values["power_total"] *= 1 + 0.5e-9
    results.derived(values, ["A"], ["Y"], "here")
    values["power_total"] = open_row()["power_total"] * (1 + 2e-9)
    with pytest.raises(LaseError, match="not the sum of its parts"):
        results.derived(values, ["A"], ["Y"], "here")


def test_a_fresh_row_is_placed_without_a_line():
    assert results.place(open_row(), Path("leakage.csv"), 0) == "sky130_fd_sc_hd__demo_inv state !A at 25 C and 1.8 V"


@pytest.mark.parametrize("text, values", [("25,110", [25.0, 110.0]), ("-40,25", [-40.0, 25.0]), (" 25 , .0", [25.0, 0.0])])
def test_temperatures_in_plain_decimals(text, values):
    assert leakage.parse_temperatures(text) == values


@pytest.mark.parametrize("text", ["25,nan", "25,inf", "25,1e2", "25,1_8", "25,", "25,,110", "twenty", "25;110"])
def test_temperatures_refuse_anything_else(text):
    with pytest.raises(LaseError, match="--temp takes plain decimal numbers"):
        leakage.parse_temperatures(text)


def test_temperatures_refuse_a_repeat():
    with pytest.raises(LaseError, match="distinct"):
        leakage.parse_temperatures("25,25.0")


@pytest.mark.parametrize("text, message", [("inf", "plain decimal"), ("nan", "plain decimal"), ("1_8", "plain decimal"), ("0", "positive"), ("-1.8", "positive")])
def test_supply_refuses_anything_but_a_positive_plain_decimal(text, message):
    with pytest.raises(LaseError, match=message):
        leakage.parse_supply(text)
    assert leakage.parse_supply("1.65") == 1.65


def test_negative_values_stay_with_their_option():
    assert attach_negative_values(["leak", "--temp", "-40,25", "nor4_1"]) == ["leak", "--temp=-40,25", "nor4_1"]
    assert attach_negative_values(["leak", "--vdd", "-1"]) == ["leak", "--vdd=-1"]
    assert attach_negative_values(["leak", "--temp", "25,110", "-h"]) == ["leak", "--temp", "25,110", "-h"]
    assert attach_negative_values(["leak", "--temp"]) == ["leak", "--temp"]


@pytest.mark.parametrize(
    "option, message",
    [
        (["--temp", "25,nan"], "--temp takes plain decimal numbers, not 'nan'"),
        (["--vdd", "inf"], "--vdd takes plain decimal numbers, not 'inf'"),
        (["--vdd", "1_8"], "--vdd takes plain decimal numbers, not '1_8'"),
        (["--vdd", "-1.8"], "--vdd must be positive"),
    ],
)
def test_leak_refuses_a_garbled_number_in_one_line(tmp_path, capsys, option, message):
    assert main(["--build", str(tmp_path), "leak", *option, "nor4_1"]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"lase leak: {message}")
    assert error.count("\n") == 1 and "Traceback" not in error


def test_leak_takes_a_negative_temperature_as_a_value(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "leak", "--temp", "-40,25", "nor4_1"]) == 1
    assert "run lase extract nor4_1 first" in capsys.readouterr().err


def test_a_build_folder_that_cannot_be_written_fails_in_one_line(tmp_path, capsys, monkeypatch):
    # The tests may run as root, which writes a read-only folder all the same, so the refusal is planted where the lock file is opened.
    def refuse(self):
        raise PermissionError(13, "Permission denied", str(self.lock_path()))

    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "sky130_fd_sc_hd__ebufn_2.spice").write_text("")
    monkeypatch.setattr(Store, "__enter__", refuse)
    assert main(["--build", str(tmp_path), "leak", "--from-store", "ebufn_2"]) == 1
    error = capsys.readouterr().err
    assert error == f"lase leak: {tmp_path / 'results' / '.lock'}: Permission denied\n"


def test_netlist_ports_follow_the_subckt_line(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__demo_inv Y A VGND VNB VPB\n+ VPWR\nX0 Y A VGND VNB nfet w=1 l=1\n.ends\n")
    assert decks.netlist_ports(netlist, INVERTER) == ["Y", "A", "VGND", "VNB", "VPB", "VPWR"]


def test_netlist_ports_refuse_other_names_naming_both(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".SUBCKT sky130_fd_sc_hd__demo_inv A B VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(LaseError, match="ports A B VGND VNB VPB VPWR, where the kit's CDL has A VGND VNB VPB VPWR Y"):
        decks.netlist_ports(netlist, INVERTER)
    netlist.write_text("* nothing\n")
    with pytest.raises(LaseError, match="holds no .subckt sky130_fd_sc_hd__demo_inv"):
        decks.netlist_ports(netlist, INVERTER)


LATCH = states.Latch(enable="GATE", data_in="D", output="Q", nodes=("a_560_47#", "a_713_21#"))


def latch_row(**changes):
    values = {
        "cell": "sky130_fd_sc_hd__dlxtp_1", "temperature": 25.0, "vdd": 1.8, "when": "D&!GATE&Q", "stored": 1.0,
        "in_D": 1.0, "in_GATE": 0.0, "v_Q": 1.8, "held_Q": -1e-4, "power_total": 8e-12, "power_total_gmin_check": 8e-12,
        "power_channel": 1e-12, "power_nwell": 7e-12, "power_pwell": 0.0, "power_gate": 0.0, "power_output": 0.0,
    }
    values.update(changes)
    return values


def test_a_latch_row_is_checked_for_its_stored_value():
    figures = results.derived(latch_row(), ["D", "GATE"], ["Q"], "here", LATCH)
    assert figures["level_Q"] == "1"
    with pytest.raises(LaseError, match="level 0, where the stored value is 1"):
        results.derived(latch_row(v_Q=0.0, held_Q=1e-4), ["D", "GATE"], ["Q"], "here", LATCH)
    with pytest.raises(LaseError, match="level 1, where the stored value is 0"):
        results.derived(latch_row(stored=0.0, when="D&!GATE&!Q"), ["D", "GATE"], ["Q"], "here", LATCH)
    with pytest.raises(LaseError, match="stored value is None, not 0 or 1"):
        results.derived(latch_row(stored=float("nan")), ["D", "GATE"], ["Q"], "here", LATCH)
    with pytest.raises(LaseError, match="does not match the input bits, which give D&!GATE&Q"):
        results.derived(latch_row(when="D&!GATE&!Q"), ["D", "GATE"], ["Q"], "here", LATCH)
    with pytest.raises(LaseError, match="a stored value 1.0 in a cell without storage"):
        results.derived(latch_row(), ["D", "GATE"], ["Q"], "here")


def test_a_latch_deck_sweeps_the_states_of_its_stored_value():
    chosen = {stored: [state.when for state in LATCH.states(["D", "GATE"], stored)] for stored in (0, 1)}
    assert chosen == {0: ["!D&!GATE&!Q", "!D&GATE&!Q", "D&!GATE&!Q"], 1: ["!D&!GATE&Q", "D&!GATE&Q", "D&GATE&Q"]}
    assert LATCH.nodeset(1, 1.8) == ".nodeset v(x1.a_560_47#)=1.8 v(x1.a_713_21#)=0"
    assert LATCH.nodeset(0, 1.8) == ".nodeset v(x1.a_560_47#)=0 v(x1.a_713_21#)=1.8"
    with pytest.raises(LaseError, match="are not the cell's inputs"):
        LATCH.states(["D", "EN"], 0)


BUFFER = CdlCell(
    "sky130_fd_sc_hd__demo_ebufn",
    ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"),
    {"A": "input", "TE_B": "input", "Z": "output", **{pin: "supply" for pin in ("VGND", "VNB", "VPB", "VPWR")}},
    (),
)
BUFFER_FUNCTIONS = {BUFFER.name: {"Z": PinFunction("Z", "(A)", "(TE_B)")}}


BUFFER_SIDES = {"A": ["!TE_B", "TE_B"], "TE_B": ["!A", "A"], "Z": ["!A&TE_B", "A&TE_B"]}


def capacitance_rows(pins, corner="tt_025C_1v80", rise=2e-15, fall=1e-15):
    rows = []
    for pin in pins:
        for side in BUFFER_SIDES[pin]:
            for edge, farads in (("rise", rise), ("fall", fall)):
                rows.append({
                    "kit": KIT.name, "cell": BUFFER.name, "corner": corner, "pin": pin, "side": side, "stored": None,
                    "edge": edge, "charge": farads * 1.8, "swing": 1.8, "capacitance": farads,
                })
    return pd.DataFrame(rows)


def test_pin_capacitances_take_inputs_and_three_state_outputs():
    frame = capacitance_rows(["A", "TE_B", "Z"])
    chosen = results.pin_capacitances(frame, Path("capacitance.csv"), KIT, [(BUFFER, None)], BUFFER_FUNCTIONS, ["tt_025C_1v80"])
    assert chosen == {(BUFFER.name, "tt_025C_1v80", pin): (2e-15, 1e-15) for pin in ("A", "TE_B", "Z")}


@pytest.mark.parametrize("pins, corners, missing", [
    (["A", "TE_B"], ["tt_025C_1v80"], "pin Z at tt_025C_1v80"),
    (["A", "Z"], ["tt_025C_1v80"], "pin TE_B at tt_025C_1v80"),
    (["A", "TE_B", "Z"], ["tt_025C_1v80", "tt_110C_1v80"], "pin A at tt_110C_1v80"),
])
def test_pin_capacitances_fail_on_a_pin_without_rows(pins, corners, missing):
    with pytest.raises(LaseError, match=f"no capacitance of {BUFFER.name} {missing}; run lase leak without --from-store"):
        results.pin_capacitances(capacitance_rows(pins), Path("capacitance.csv"), KIT, [(BUFFER, None)], BUFFER_FUNCTIONS, corners)


def test_pin_capacitances_fail_without_a_store_file_or_on_a_garbled_row():
    with pytest.raises(LaseError, match="capacitance.csv does not exist"):
        results.pin_capacitances(None, Path("capacitance.csv"), KIT, [(BUFFER, None)], BUFFER_FUNCTIONS, ["tt_025C_1v80"])
    frame = capacitance_rows(["A", "TE_B", "Z"])
    frame.loc[2, "capacitance"] = 4e-15
    with pytest.raises(LaseError, match="is not charge over swing"):
        results.pin_capacitances(frame, Path("capacitance.csv"), KIT, [(BUFFER, None)], BUFFER_FUNCTIONS, ["tt_025C_1v80"])
