import csv
import re
import shutil
import tomllib
from dataclasses import replace
from pathlib import Path

import pandas as pd
import pytest

from lase import capacitance, liberty, states, verify
from lase.cli import main
from lase.errors import LaseError
from lase.models import netlist_lines
from lase.spice import Deck, run_deck, run_decks
from lase.views import read_cdl, read_lef_areas
from snapshots import snapshot

pytestmark = [pytest.mark.spice, pytest.mark.tools]

CASES = Path(__file__).parent / "cases" / "verify"
THIRD_REVIEW = Path(__file__).parent / "cases" / "third_review"
LIBERTY_EDITS = tomllib.loads((THIRD_REVIEW / "verify_liberty.toml").read_text())["edit"]
STORE_EDITS = tomllib.loads((THIRD_REVIEW / "verify_store.toml").read_text())["store"]
EBUFN = "sky130_fd_sc_hd__ebufn_2"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
CORNERS = {25.0: "tt_025C_1v80", 110.0: "tt_110C_1v80"}
GROUP = re.compile(r'when : "([^"]*)";(\s*related_pg_pin : "[^"]*";\s*value : )([^;]+);')


@pytest.fixture(scope="module")
def build(extracted):
    return extracted("ebufn_2", "dlxtp_1")


@pytest.fixture(scope="module")
def written(build, tmp_path_factory):
    """The libraries that lase leak writes for ebufn_2, by corner."""
    reports = tmp_path_factory.mktemp("reports")
    assert main(["--build", str(build), "leak", "ebufn_2", "--reports", str(reports)]) == 0
    return {corner: build / "lib" / corner / f"sky130_fd_sc_hd__{corner}.lib" for corner in CORNERS.values()}


def run_cli(capsys, build, *arguments):
    status = main(["--build", str(build), "verify", *map(str, arguments)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def leakage_values(path) -> dict:
    [cell] = liberty.read_library(path).get_groups("cell")
    return {str(g["when"]).strip('"'): float(g["value"]) for g in cell.get_groups("leakage_power")}


def scaled(text: str, when: str, factor: float) -> str:
    def edit(match):
        if match.group(1) != when:
            return match.group(0)
        return f'when : "{when}";{match.group(2)}{float(match.group(3)) * factor!r};'

    result, count = GROUP.subn(edit, text)
    assert count >= 1 and result != text
    return result


def exchanged(text: str, first: str, second: str) -> str:
    marker = 'when : "exchanged"'
    assert marker not in text
    return (
        text.replace(f'when : "{first}"', marker)
        .replace(f'when : "{second}"', f'when : "{first}"')
        .replace(marker, f'when : "{second}"')
    )


def edited_copy(source: Path, folder: Path, text: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / source.name
    path.write_text(text)
    return path


def states_csv(build) -> list:
    with (build / "verify" / "states.csv").open() as stream:
        return list(csv.DictReader(stream))


def capacitance_csv(build) -> list:
    with (build / "verify" / "capacitance.csv").open() as stream:
        return list(csv.DictReader(stream))


def last_line(err: str) -> str:
    return err.strip().splitlines()[-1]


# the comparison

def test_bound_just_past_and_inside_one_percent():
    assert verify.within(1.0099e-10, 1e-10, 1.8)
    assert not verify.within(1.0101e-10, 1e-10, 1.8)
    assert verify.within(0.9901e-10, 1e-10, 1.8)
    assert not verify.within(0.9899e-10, 1e-10, 1.8)


def test_bound_just_past_and_inside_the_current_floor():
    # 1e-18 A at 1.8 V is 1.8e-18 W, which is larger than 1% of 2e-18 W
    assert verify.within(2e-18 + 1.79e-18, 2e-18, 1.8)
    assert not verify.within(2e-18 + 1.81e-18, 2e-18, 1.8)
    assert verify.within(2e-18 - 1.79e-18, 2e-18, 1.8)
    assert not verify.within(2e-18 - 1.81e-18, 2e-18, 1.8)
    assert verify.within(2e-18 + 1.81e-18, 2e-18, 1.9)


def test_bound_refuses_values_that_are_not_numbers():
    for values in ((float("nan"), 1e-12, 1.8), (1e-12, float("inf"), 1.8), (1e-12, 1e-12, None)):
        with pytest.raises(LaseError, match="not a finite number"):
            verify.within(*values)


def test_worst_state_in_both_orders():
    def result(when, simulated):
        return verify.StateResult(Path("x.lib"), "c", "tt_025C_1v80", when, 1e-12, simulated, 1.8)

    states_found = [result("A", 1.001e-12), result("!A", 1.004e-12), result("B", 0.998e-12)]
    assert verify.worst(states_found).when == "!A"
    assert verify.worst(list(reversed(states_found))).when == "!A"
    below = [result("A", 0.997e-12), result("B", 1.002e-12)]
    assert verify.worst(below).when == "A"
    assert verify.worst(list(reversed(below))).when == "A"
    with pytest.raises(LaseError):
        verify.worst([])


# states from when strings

def test_when_string_sets_exactly_one_state():
    assert verify.state_values("A&!TE_B", ["A", "TE_B"]) == {"A": 1, "TE_B": 0}
    assert verify.state_values("!TE_B&A", ["A", "TE_B"]) == {"A": 1, "TE_B": 0}
    assert verify.state_values("D&!GATE&Q", ["D", "GATE", "Q"]) == {"D": 1, "GATE": 0, "Q": 1}


@pytest.mark.parametrize(
    "when, problem",
    [
        ("A", "matches 2 states"),
        ("A&!A&TE_B", "matches no state"),
        ("A&!TE_B&X", "names X"),
        ("A&&TE_B", "cannot parse"),
    ],
)
def test_when_string_that_sets_no_single_state_fails(when, problem):
    with pytest.raises(LaseError, match=problem):
        verify.state_values(when, ["A", "TE_B"])


def test_latch_states_leave_out_a_transparent_latch_that_disagrees_with_its_data():
    storage = states.Latch(enable="GATE", data_in="D", output="Q", nodes=("a_560_47#", "a_713_21#"))
    found = {tuple(row.values()) for row in verify.expected_states(["D", "GATE"], storage)}
    assert found == {(0, 0, 0), (0, 0, 1), (1, 0, 0), (1, 0, 1), (0, 1, 0), (1, 1, 1)}
    assert len(verify.expected_states(["A", "TE_B"], None)) == 4


# written libraries

def test_clean_library_passes(build, written, capsys):
    status, out, err = run_cli(capsys, build)
    assert status == 0, err
    assert "ebufn_2 at tt_025C_1v80: 4 states checked" in out
    assert "ebufn_2 at tt_110C_1v80: 4 states checked" in out
    assert "all 8 states of 2 cells in 2 libraries within 1% or 1e-18 A" in out
    rows = states_csv(build)
    assert len(rows) == 8
    assert {row["corner"] for row in rows} == set(CORNERS.values())
    assert all(row["passed"] == "True" for row in rows)
    assert max(float(row["error"]) for row in rows) < 0.01
    assert "ebufn_2 at tt_025C_1v80: capacitance of 3 pins checked in 6 transients" in out
    assert "capacitance of all 6 pins of 2 cells in 2 libraries within 1%" in out
    pins = capacitance_csv(build)
    assert sorted((row["corner"], row["pin"]) for row in pins) == sorted(
        (corner, pin) for corner in CORNERS.values() for pin in ("A", "TE_B", "Z")
    )
    assert all(row["passed"] == "True" and row["transients"] == "2" for row in pins)
    assert max(float(row["error"]) for row in pins) < 0.01


def test_exchanged_when_strings_are_caught(build, written, tmp_path, capsys):
    path = written["tt_110C_1v80"]
    values = leakage_values(path)
    pairs = [(a, b) for a in values for b in values if a < b]
    first, second = max(pairs, key=lambda pair: abs(values[pair[0]] / values[pair[1]] - 1))
    assert abs(values[first] / values[second] - 1) > 0.01
    copy = edited_copy(path, tmp_path / "exchanged", exchanged(path.read_text(), first, second))
    status, _, err = run_cli(capsys, build, copy)
    assert status == 1
    for when in (first, second):
        assert f'ebufn_2 at tt_110C_1v80, when "{when}": Liberty' in err
    assert "2 of 4 states miss" in err


def test_exchanged_when_strings_beside_a_capacitance_miss_still_say_states_miss(build, written, tmp_path, capsys):
    # the signoff fault swapped_when expects "states miss 1%" whatever else misses
    path = written["tt_025C_1v80"]
    text = exchanged(path.read_text(), "A&!TE_B", "!A&TE_B")
    text = edited_attribute(text, {"pin": "A", "attribute": "fall_capacitance", "factor": 2.0})
    copy = edited_copy(path, tmp_path / "both", text)
    status, _, err = run_cli(capsys, build, copy)
    assert status == 1
    assert last_line(err).startswith(
        "lase verify: 2 of 4 states miss 1% or 1e-18 A; 1 of 3 pins miss 1% in capacitance; first ebufn_2 at "
    )
    assert "miss: ebufn_2 at tt_025C_1v80, pin A fall edge: fall_capacitance Liberty" in err


def test_value_off_by_two_percent_is_caught_and_half_a_percent_is_not(build, written, tmp_path, capsys):
    path = written["tt_025C_1v80"]
    when = "A&!TE_B"
    cases = ((1.02, 1, "high"), (1 / 1.02, 1, "low"), (1.005, 0, "close"), (0.995, 0, "close_low"))
    for factor, status, folder in cases:
        copy = edited_copy(path, tmp_path / folder, scaled(path.read_text(), when, factor))
        found, _, err = run_cli(capsys, build, copy)
        assert found == status, (factor, err)
        if status:
            assert f'when "{when}"' in err and "1 of 4 states miss" in err
            assert re.search(r"error (1\.9\d*|2(\.0\d*)?)%", err)


def test_missing_state_fails(build, written, tmp_path, capsys):
    path = written["tt_025C_1v80"]
    text = re.sub(r'\s*leakage_power \(\) \{\s*when : "A&TE_B";[^}]*\}', "", path.read_text())
    copy = edited_copy(path, tmp_path / "short", text)
    status, _, err = run_cli(capsys, build, copy)
    assert status == 1
    assert "no leakage_power group for the state A&TE_B" in err


@pytest.mark.parametrize(
    "new_when, problem",
    [
        ("A", "matches 2 states"),
        ("A&!A&TE_B", "matches no state"),
        ("A&TE_B", 'lists when "A&TE_B" twice'),
        ("TE_B&A", 'has when "TE_B&A" and "A&TE_B", which set the same state A&TE_B'),
    ],
)
def test_when_string_in_a_library_that_sets_no_single_state_fails(build, written, tmp_path, capsys, new_when, problem):
    path = written["tt_025C_1v80"]
    text = path.read_text().replace('when : "A&!TE_B"', f'when : "{new_when}"')
    copy = edited_copy(path, tmp_path / "when", text)
    status, _, err = run_cli(capsys, build, copy)
    assert status == 1
    assert problem in err


def test_garbled_library_fails(build, written, tmp_path, capsys):
    path = written["tt_025C_1v80"]
    text = path.read_text()
    copy = edited_copy(path, tmp_path / "garbled", text[: len(text) // 2])
    status, _, err = run_cli(capsys, build, copy)
    assert status == 1
    assert "cannot parse Liberty" in err
    status, _, err = run_cli(capsys, build, tmp_path / "none.lib")
    assert status == 1 and "cannot read Liberty" in err


def test_library_value_that_is_not_a_number_fails(build, written, tmp_path, capsys):
    path = written["tt_025C_1v80"]
    copy = edited_copy(path, tmp_path / "word", GROUP.sub(r'when : "\1";\2"many";', path.read_text(), count=1))
    status, _, err = run_cli(capsys, build, copy)
    assert status == 1
    assert "not a finite number" in err


def test_no_library_fails(tmp_path, capsys):
    status, _, err = run_cli(capsys, tmp_path)
    assert status == 1
    assert "no library" in err


def test_missing_netlist_and_missing_lvs_record_fail(build, written, tmp_path, capsys):
    path = written["tt_025C_1v80"]
    bare = tmp_path / "bare"
    bare.mkdir()
    status, _, err = run_cli(capsys, bare, path)
    assert status == 1 and "no extracted netlist" in err

    unchecked = tmp_path / "unchecked"
    (unchecked / "extracted").mkdir(parents=True)
    shutil.copy(build / "extracted" / f"{EBUFN}.spice", unchecked / "extracted")
    status, _, err = run_cli(capsys, unchecked, path)
    assert status == 1 and "no lase lvs result" in err

    shutil.copytree(build / "lvs" / EBUFN, unchecked / "lvs" / EBUFN)
    netlist = unchecked / "extracted" / f"{EBUFN}.spice"
    netlist.write_text(netlist.read_text().replace("w=", "w=2*", 1))
    status, _, err = run_cli(capsys, unchecked, path)
    assert status == 1 and "changed since lase lvs" in err


def test_other_process_corner_fails(build, written, capsys):
    status, _, err = run_cli(capsys, build, written["tt_025C_1v80"], "--corner", "ss")
    assert status == 1
    assert "name the process with --corner" in err


# pin capacitance and cell_leakage_power

def test_capacitance_bound_just_past_and_inside_one_percent():
    assert verify.capacitance_within(1.0099e-15, 1e-15)
    assert not verify.capacitance_within(1.0101e-15, 1e-15)
    assert verify.capacitance_within(0.9901e-15, 1e-15)
    assert not verify.capacitance_within(0.9899e-15, 1e-15)
    for values in ((float("nan"), 1e-15), (1e-15, float("inf")), (1e-15, "2e-15")):
        with pytest.raises(LaseError, match="not a finite number"):
            verify.capacitance_within(*values)


def pin_result(pin, rise, fall, both=1.0):
    """A pin whose simulated figures are these multiples of written ones of 2, 3 and 2.5 fF."""
    written = (2e-15, 3e-15, 2.5e-15)
    simulated = tuple(value * factor for value, factor in zip(written, (rise, fall, both)))
    return verify.PinResult(Path("x.lib"), "c", "tt_025C_1v80", pin, 2, written, simulated)


def test_worst_capacitance_figure_and_pin_in_both_orders():
    assert pin_result("A", 1.02, 0.97).attribute == "fall_capacitance"
    assert pin_result("A", 0.97, 1.02).attribute == "rise_capacitance"
    assert pin_result("A", 1.0, 1.001, 0.99).attribute == "capacitance"
    tie = verify.PinResult(Path("x.lib"), "c", "tt_025C_1v80", "A", 2, (1.0, 1.0, 1.0), (1.5, 0.5, 1.0))
    assert tie.errors == (0.5, 0.5, 0.0) and tie.attribute == "rise_capacitance"
    assert pin_result("A", 1.02, 0.97).error == pytest.approx(0.03)
    assert not pin_result("A", 1.02, 0.995).passed
    assert not pin_result("A", 1.005, 0.98).passed
    assert pin_result("A", 1.005, 0.995).passed
    pins = [pin_result("A", 1.001, 1.0), pin_result("B", 1.0, 0.996), pin_result("C", 1.0, 1.0, 1.002)]
    assert verify.worst(pins, "pin").pin == "B"
    assert verify.worst(list(reversed(pins)), "pin").pin == "B"
    with pytest.raises(LaseError, match="no pin to rank"):
        verify.worst([], "pin")


def edited_attribute(text: str, case: dict) -> str:
    """The library text with one attribute of ebufn_2, or of one of its pins, changed as the case says."""
    start = text.index(f'cell ("{EBUFN}")')
    end = len(text)
    if "pin" in case:
        start = text.index(f'pin ("{case["pin"]}")', start)
        end = text.index("}", start)
    pattern = re.compile(rf"^[ \t]*{case['attribute']} : ([^;\n]+);\n", re.M)
    match = pattern.search(text, start, end)
    assert match, case
    if case.get("remove"):
        return text[: match.start()] + text[match.end() :]
    value = match.group(1)
    if "text" in case:
        value = case["text"]
    elif "factor" in case:
        value = repr(float(value) * case["factor"])
    else:
        # the written value stands for the simulated one, which agrees with it within 1e-7
        value = repr(float(value) / (1 - case["error"] if case["above"] else 1 + case["error"]))
    return text[: match.start(1)] + value + text[match.end(1) :]


@pytest.mark.parametrize("case", LIBERTY_EDITS, ids=[case["name"] for case in LIBERTY_EDITS])
def test_written_attribute_edits(build, written, tmp_path, capsys, case):
    path = written["tt_025C_1v80"]
    copy = edited_copy(path, tmp_path / case["name"], edited_attribute(path.read_text(), case))
    before = snapshot(build)
    status, _, err = run_cli(capsys, build, copy)
    assert snapshot(build) == before
    assert status == case["status"], err
    if status:
        assert case["says"] in last_line(err)


def test_capacitance_agrees_with_the_store_figure(build, written, capsys):
    # ebufn_2's Z rises and falls with figures 5% apart, so swapped edges or a factor of 2 would show
    status, _, err = run_cli(capsys, build, written["tt_025C_1v80"])
    assert status == 0, err
    [row] = [row for row in capacitance_csv(build) if row["pin"] == "Z"]
    frame = pd.read_csv(build / "results" / "capacitance.csv")
    frame = frame[(frame["cell"] == EBUFN) & (frame["corner"] == "tt_025C_1v80") & (frame["pin"] == "Z")]
    assert sorted(frame["side"].unique()) == ["!A&TE_B", "A&TE_B"]
    rise, fall, both = capacitance.pin_figures(frame)[(EBUFN, "tt_025C_1v80", "Z")]
    assert abs(rise / fall - 1) > 0.04
    assert float(row["simulated_rise_F"]) == pytest.approx(rise, rel=1e-6, abs=0)
    assert float(row["simulated_fall_F"]) == pytest.approx(fall, rel=1e-6, abs=0)
    assert float(row["simulated_F"]) == pytest.approx(both, rel=1e-6, abs=0)
    assert 3e-15 < fall < rise < 7e-15


def edited_store(build: Path, case: dict) -> None:
    path = build / "results" / "capacitance.csv"
    with path.open(newline="") as stream:
        rows = list(csv.DictReader(stream))
    changed = 0
    for row in rows:
        if (
            row["cell"] == f"sky130_fd_sc_hd__{case['cell']}" and row["corner"] == case["corner"]
            and row["pin"] == case["pin"] and row["side"] in case["sides"] and row["edge"] in case["edges"]
        ):
            row["capacitance"] = repr(case["capacitance"])
            row["charge"] = repr(case["capacitance"] * float(row["swing"]))
            changed += 1
    assert changed == len(case["sides"]) * len(case["edges"])
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


@pytest.mark.parametrize("case", STORE_EDITS, ids=[case["name"] for case in STORE_EDITS])
def test_written_capacitance_that_no_run_gave_fails(build, written, tmp_path, capsys, case):
    copy = tmp_path / "build"
    shutil.copytree(build, copy)
    edited_store(copy, case)
    assert main(["--build", str(copy), "leak", "--from-store", case["cell"], "--reports", str(tmp_path / "reports")]) == 0
    capsys.readouterr()
    before = snapshot(copy)
    status, _, err = run_cli(capsys, copy)
    assert snapshot(copy) == before
    assert status == 1
    assert case["says"] in last_line(err)
    assert "1 of 6 pins miss 1% in capacitance" in last_line(err)


# the deck

def plan_of(kit, build, path):
    [plan] = verify.plan_libraries(kit, "tt", [path], build)
    return plan


def control_lines(text: str) -> list:
    block = text[text.index(".control") : text.index(".endc")]
    return [line.strip() for line in block.splitlines()[1:] if line.strip()]


def test_deck_loads_models_once_and_sets_every_state_after_reset(kit, build, written):
    plan = plan_of(kit, build, written["tt_110C_1v80"])
    [(deck, keys)] = plan.decks
    text = deck.text
    assert text.count(netlist_lines(kit, "tt", plan.netlist)) == 1
    assert not [line for line in text.splitlines() if line.lower().startswith(".lib ")]
    assert ".option gmin=1e-18 abstol=1e-18" in text
    assert ".temp" not in text.lower()
    assert deck.plots == 4 and len(keys) == 4
    lines = control_lines(text)
    assert lines[:3] == ["set num_threads=1", "set filetype=binary", "set appendwrite"]
    steps = lines[3:]
    sources = ["VGND", "VNB", "VPB", "VPWR", "A", "TE_B"]
    assert len(steps) == 4 * (2 + len(sources) + 2)
    size = len(steps) // 4
    for number, key in enumerate(keys):
        state = steps[number * size : (number + 1) * size]
        assert state[:2] == ["reset", "option temp=110"]
        assert [line.split()[1] for line in state[2:-2]] == [f"v{pin}" for pin in sources]
        assert state[-2:] == ["op", "write verify.raw"]
        values = dict(zip(plan.names, key))
        high = {"VPWR": 1.8, "VPB": 1.8, "VGND": 0, "VNB": 0, "A": 1.8 * values["A"], "TE_B": 1.8 * values["TE_B"]}
        assert state[2:-2] == [f"alter v{pin} dc={high[pin]:g}" for pin in sources]


def test_exchanged_when_strings_give_the_same_deck(kit, build, written, tmp_path):
    path = written["tt_110C_1v80"]
    copy = edited_copy(path, tmp_path / "exchanged", exchanged(path.read_text(), "A&!TE_B", "!A&TE_B"))
    assert plan_of(kit, build, copy).decks[0][0].text == plan_of(kit, build, path).decks[0][0].text


def test_temperature_lost_to_reset_fails(kit, build, written):
    # In ngspice 45 reset drops option temp, so this deck runs at 27 C and the thermometer shows it.
    plan = plan_of(kit, build, written["tt_110C_1v80"])
    [(deck, keys)] = plan.decks
    text = deck.text.replace("option temp=110\n", "")
    assert "option temp" not in text
    result = run_deck(replace(deck, text=text), build / "cache")
    with pytest.raises(LaseError, match="ran at 27 C instead of 110 C"):
        verify.measure(plan, keys, result)


def capacitance_runs(text: str) -> list:
    """The lines of each transient of a capacitance deck's control block."""
    runs, lines = [], []
    for line in control_lines(text)[4:]:
        lines.append(line)
        if line.startswith("write "):
            runs.append(lines)
            lines = []
    assert not lines
    return runs


def test_capacitance_deck_runs_every_side_state_of_every_pin_in_one_deck(kit, build, written):
    plan = plan_of(kit, build, written["tt_110C_1v80"])
    [(deck, manifest)] = plan.capacitance_decks
    text = deck.text
    assert text.count(netlist_lines(kit, "tt", plan.netlist)) == 1
    assert not [line for line in text.splitlines() if line.lower().startswith(".lib ")]
    assert ".temp 110" in text.splitlines()
    assert not re.search(r"abstol|gmin|reset", text, re.I)
    assert "rZ source_Z Z 1e+30" in text.splitlines()
    assert control_lines(text)[:4] == [
        "set num_threads=1", "set filetype=binary", "set appendwrite", "save i(vA) i(vTE_B) i(vZ) v(thermometer)"
    ]
    assert [(entry["pin"], entry["side"]) for entry in manifest] == [
        ("A", "!TE_B"), ("A", "TE_B"), ("TE_B", "!A"), ("TE_B", "A"), ("Z", "!A&TE_B"), ("Z", "A&TE_B"),
    ]
    ramp = "0 0 1e-10 0 2e-10 1.8 2.1e-09 1.8 2.2e-09 0 4.1e-09 0"
    runs = capacitance_runs(text)
    assert len(runs) == deck.plots == 6
    for entry, run in zip(manifest, runs):
        levels = {"A": 0.0, "TE_B": 0.0, "Z": 0.0}
        for literal in entry["side"].split("&"):
            if not literal.startswith("!"):
                levels[literal] = 1.8
        points = {pin: ramp if pin == entry["pin"] else f"0 {levels[pin]:g} 4.1e-09 {levels[pin]:g}" for pin in levels}
        resistance = "0.001" if entry["pin"] == "Z" else "1e+30"
        assert run == [
            f"alter @vA[pwl] = [ {points['A']} ]",
            f"alter @vTE_B[pwl] = [ {points['TE_B']} ]",
            f"alter @vZ[pwl] = [ {points['Z']} ]",
            f"alter rZ = {resistance}",
            "tran 5e-12 4.1e-09 0 5e-12",
            "write capacitance.raw",
        ]


def test_capacitance_deck_is_the_same_for_any_written_value(kit, build, written, tmp_path):
    path = written["tt_110C_1v80"]
    text = edited_attribute(path.read_text(), {"pin": "A", "attribute": "rise_capacitance", "factor": 2.0})
    copy = edited_copy(path, tmp_path / "double", text)
    assert plan_of(kit, build, copy).capacitance_decks[0][0].text == plan_of(kit, build, path).capacitance_decks[0][0].text


def test_capacitance_deck_without_its_temperature_fails(kit, build, written):
    plan = plan_of(kit, build, written["tt_110C_1v80"])
    [(deck, manifest)] = plan.capacitance_decks
    text = deck.text.replace(".temp 110\n", "")
    assert ".temp" not in text
    result = run_deck(replace(deck, text=text), build / "cache")
    with pytest.raises(LaseError, match="pin A side !TE_B ran at 27 C instead of 110 C"):
        verify.measure_capacitance(plan, manifest, result)


# the latch

def latch_capacitances(kit, build, voltages) -> dict:
    """Rise and fall capacitance of dlxtp_1's inputs at each corner, from the capacitance decks of lase leak."""
    cell = read_cdl(kit.path(kit.cdl))[LATCH]
    directions = {pin: "supply" if pin in kit.power_pins else d for pin, d in cell.directions.items()}
    cell = replace(cell, directions=directions)
    netlist = build / "extracted" / f"{LATCH}.spice"
    latch = states.latch_entry(cell, states.cell_table(kit.name).get("dlxtp_1"), netlist.read_text())
    jobs = capacitance.capacitance_decks(
        kit, "tt", cell, netlist, voltages, 1.8, list(CORNERS), capacitance.measured_pins(cell), latch
    )
    results = run_decks([job.deck for job in jobs], build / "cache")
    rows = [row for job, result in zip(jobs, results) for row in capacitance.measure(job, result)]
    return {key: figures[:2] for key, figures in capacitance.pin_figures(rows).items()}


def latch_library(kit, folder: Path, temperature: float, powers: dict, capacitances: dict) -> Path:
    header = liberty.corner_header(kit, "tt", temperature, 1.8)
    corner = CORNERS[temperature]
    cell = liberty.CellData(
        name=LATCH,
        area=read_lef_areas(kit.path(kit.lef))[LATCH],
        pins=[
            liberty.PinData("D", "input", capacitance=capacitances[(LATCH, corner, "D")]),
            liberty.PinData("GATE", "input", capacitance=capacitances[(LATCH, corner, "GATE")]),
            liberty.PinData("Q", "output"),
        ],
        pg_pins=liberty.pg_pins(kit),
        leakage=list(powers.items()),
    )
    path = folder / corner / f"sky130_fd_sc_hd__{corner}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_fragment(header, cell, path, "dlxtp_1 from a deck with one instance per stored value")
    return path


@pytest.fixture(scope="module")
def latch_libraries(kit, build, voltages, tmp_path_factory):
    """dlxtp_1 libraries at 25 and 110 C, their states from a deck that holds both stored values side by side and
    never resets, their pin capacitance from the capacitance decks of lase leak."""
    steps = []
    plotted = []
    for temperature in CORNERS:
        steps.append(f"option temp={temperature:g}")
        for data_one, gate, data_zero in ((0, 0, 0), (1, 0, 1), (1, 1, 0)):
            steps += [
                f"alter v1D dc={1.8 * data_one:g}",
                f"alter v1GATE dc={1.8 * gate:g}",
                f"alter v0D dc={1.8 * data_zero:g}",
                f"alter v0GATE dc={1.8 * gate:g}",
                "op",
                "write latch.raw",
            ]
            plotted.append((temperature, {1: (data_one, gate), 0: (data_zero, gate)}))
    text = (CASES / "dlxtp_1_two_instances.sp").read_text().format(
        models=kit.path(kit.models), section=kit.model_section("tt"), high="1.8", sweep="\n".join(steps)
    )
    vectors = [f"i(v{s}{pin})" for s in "10" for pin in ("VPWR", "VPB", "D", "GATE")] + ["v(1q)", "v(0q)"]
    deck = Deck("dlxtp_1 two instances", text, {"cell.spice": build / "extracted" / f"{LATCH}.spice"}, "latch.raw",
                len(plotted), tuple(vectors))
    result = run_deck(deck, build / "cache")
    powers = {temperature: {} for temperature in CORNERS}
    for (temperature, inputs), plot in zip(plotted, result.plots):
        assert float(plot["v(1q)"][0]) > 0.9 * 1.8 and float(plot["v(0q)"][0]) < 0.1 * 1.8
        for stored, (data, gate) in inputs.items():
            power = 1.8 * -(float(plot[f"i(v{stored}VPWR)"][0]) + float(plot[f"i(v{stored}VPB)"][0]))
            power += 1.8 * data * -float(plot[f"i(v{stored}D)"][0]) + 1.8 * gate * -float(plot[f"i(v{stored}GATE)"][0])
            when = f"{'' if data else '!'}D&{'' if gate else '!'}GATE&{'' if stored else '!'}Q"
            powers[temperature][when] = power
    folder = tmp_path_factory.mktemp("latch")
    capacitances = latch_capacitances(kit, build, voltages)
    return {CORNERS[t]: latch_library(kit, folder, t, powers[t], capacitances) for t in CORNERS}


def test_latch_decks_set_the_stored_value_by_nodeset(kit, build, latch_libraries):
    plan = plan_of(kit, build, latch_libraries["tt_025C_1v80"])
    assert plan.names == ["D", "GATE", "Q"]
    assert len(plan.states) == 6
    assert len(plan.decks) == 2
    nodesets = {
        0: ".nodeset v(x1.a_560_47#)=0 v(x1.a_713_21#)=1.8",
        1: ".nodeset v(x1.a_560_47#)=1.8 v(x1.a_713_21#)=0",
    }
    for deck, keys in plan.decks:
        stored = {key[2] for key in keys}
        assert len(stored) == 1
        [lines] = [[line for line in deck.text.splitlines() if line.startswith(".nodeset")]]
        assert lines == [nodesets[stored.pop()]]
        assert len(keys) == 3 and deck.plots == 3
        assert "v(Q)" in deck.vectors
        steps = control_lines(deck.text)
        assert steps.count("reset") == steps.count("op") == 3
    assert len(plan.capacitance_decks) == 2
    for (deck, manifest), stored in zip(plan.capacitance_decks, (0, 1)):
        assert [line for line in deck.text.splitlines() if line.startswith(".nodeset")] == [nodesets[stored]]
        assert {entry["stored"] for entry in manifest} == {stored}
        assert [(entry["pin"], entry["side"]) for entry in manifest] == [
            ("D", "!GATE"), ("D", "GATE"), ("GATE", "!D"), ("GATE", "D"),
        ]
        assert "rQ" not in deck.text and "vQ" not in deck.text


def test_latch_library_passes_and_both_stored_values_hold(build, latch_libraries, capsys):
    status, out, err = run_cli(capsys, build, *latch_libraries.values())
    assert status == 0, err
    assert "dlxtp_1 at tt_025C_1v80: 6 states checked" in out
    assert "dlxtp_1 at tt_110C_1v80: 6 states checked" in out
    assert "dlxtp_1 at tt_025C_1v80: capacitance of 2 pins checked in 8 transients" in out
    assert "capacitance of all 4 pins of 2 cells in 2 libraries within 1%" in out
    assert all(row["passed"] == "True" for row in capacitance_csv(build))
    rows = states_csv(build)
    assert len(rows) == 12
    for row in rows:
        stored = 0 if row["when"].endswith("!Q") else 1
        assert abs(float(row["stored_output_V"]) - 1.8 * stored) < 0.18, row


def test_latch_with_reversed_nodeset_fails_on_q(kit, build, latch_libraries, capsys, monkeypatch):
    table = states.cell_table(kit.name)
    entry = dict(table.get("dlxtp_1"), storage_nodes=list(reversed(table.get("dlxtp_1")["storage_nodes"])))
    reversed_table = replace(table, entries={**table.entries, "dlxtp_1": entry})
    monkeypatch.setattr(verify.states, "cell_table", lambda name: reversed_table)
    status, _, err = run_cli(capsys, build, latch_libraries["tt_110C_1v80"])
    assert status == 1
    assert "miss 1% or 1e-18 A and the stored value" in err
    for when in ("!D&!GATE&Q", "D&!GATE&Q", "!D&!GATE&!Q", "D&!GATE&!Q"):
        line = next(line for line in err.splitlines() if f'when "{when}"' in line)
        assert "Q rests at" in line


def test_latch_when_without_stored_value_fails(kit, build, latch_libraries, tmp_path):
    path = latch_libraries["tt_025C_1v80"]
    copy = edited_copy(path, tmp_path / "no_q", path.read_text().replace('when : "D&!GATE&Q"', 'when : "D&!GATE"'))
    with pytest.raises(LaseError, match='when "D&!GATE" matches 2 states'):
        verify.plan_libraries(kit, "tt", [copy], build)
    impossible = path.read_text().replace('when : "D&GATE&Q"', 'when : "D&GATE&!Q"')
    copy = edited_copy(path, tmp_path / "impossible", impossible)
    with pytest.raises(LaseError, match="not a state that the latch can hold"):
        verify.plan_libraries(kit, "tt", [copy], build)
