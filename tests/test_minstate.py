import csv
import io
import shutil
from pathlib import Path

import pytest

from lase.cli import main
from lase.errors import LaseError
from lase.kits import get_kit
from lase.minstate import Ranking, State, choice, paper_choice, stored_rankings
from snapshots import snapshot

TESTS = Path(__file__).resolve().parent
SMALL = TESTS / "cases" / "minstate" / "small.csv"
NETLISTS = TESTS / "cases" / "fourth_review" / "extracted"
KIT = "sky130_fd_sc_hd"
NAND2 = "sky130_fd_sc_hd__nand2_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
CLKINV = "sky130_fd_sc_hd__clkinv_8"


def state(label, power, stored=None):
    bits = tuple(int(bit) for bit in label.split("_")[0])
    return State(label, label, stored, bits, power, False, 0.0)


def ranking(*states, temperature=25.0, pins=("A", "B")):
    return Ranking("sky130_fd_sc_hd__demo", "tt_025C_1v80", temperature, 1.8, pins, tuple(states))


def roles(chosen: Ranking) -> list:
    return [(entry.role, entry.state.label, entry.tie) for entry in chosen.entries()]


def small_build(folder: Path) -> Path:
    """A build whose store is the small case: nand2_1 at 25 C and 110 C and dlxtp_1 at 25 C, with a row of another kit.

    The two cells' netlists are those that lase extract wrote, since the store's reader takes each cell's
    storage from the cell table checked against its netlist.
    """
    (folder / "results").mkdir(parents=True)
    shutil.copyfile(SMALL, folder / "results" / "leakage.csv")
    (folder / "results" / ".lock").touch()
    shutil.copytree(NETLISTS, folder / "extracted")
    return folder


@pytest.fixture
def build(tmp_path):
    return small_build(tmp_path / "build")


def minstate(build, *words):
    return main(["--build", str(build), "minstate", *words])


def powered(lines, line, watts):
    """Set one row's power, with the VPWR and VGND currents that give it, as lase leak sums them."""
    current = watts / 1.8
    channel = 1.8 * current + 0.0 * -current
    for column, value in (("i_VPWR", current), ("i_VGND", -current), ("power_channel", channel), ("power_total", channel),
                          ("power_total_gmin_check", channel)):
        lines = replace_field(lines, line, column, repr(value))
    return lines


def one_line(capsys) -> str:
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and captured.err.startswith("lase minstate: "), captured.err
    return captured.err.removeprefix("lase minstate: ").rstrip("\n")


def table_rows(text: str) -> list:
    """The rows of each block of the printed table, as (cell, corner, role, state, stored, power, ratio, tie)."""
    rows, heading = [], None
    for line in text.splitlines():
        if " at tt_" in line and not line.startswith(" "):
            cell, _, rest = line.partition(" at ")
            heading = (cell, rest.split()[0])
            continue
        fields = line.split()
        if heading and fields and fields[0] in ("lowest", "highest", "all_high", "all_low"):
            role, label, _when = fields[:3]
            rest = fields[3:]
            stored = rest.pop(0) if len(rest) == 4 or (len(rest) == 3 and rest[-1] != "tie") else ""
            tie = rest[-1] == "tie"
            power, ratio = rest[0], rest[1]
            rows.append((*heading, role, label, stored, power, ratio, tie))
    return rows


# ranking

@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)], ids=["rising", "falling"])
def test_lowest_and_highest_are_picked_whichever_comes_first(order):
    states = [state("00", 3e-12), state("01", 1e-12), state("10", 5e-12), state("11", 2e-12)]
    chosen = ranking(*(states[index] for index in order))
    assert chosen.lowest.label == "01" and chosen.highest.label == "10"
    assert chosen.ratio == pytest.approx(5.0, rel=1e-12)
    assert roles(chosen) == [
        ("lowest", "01", False), ("highest", "10", False), ("all_high", "11", False), ("all_low", "00", False)
    ]


def test_an_exact_tie_goes_to_the_earlier_state_and_lists_the_other():
    chosen = ranking(state("00", 2e-12), state("01", 1e-12), state("10", 1e-12), state("11", 3e-12))
    assert roles(chosen)[:2] == [("lowest", "01", False), ("lowest", "10", True)]


@pytest.mark.parametrize(
    "factor, tied", [(1.0099, True), (1.0101, False)], ids=["just_inside_one_percent", "just_past_one_percent"]
)
def test_a_tie_of_the_lowest(factor, tied):
    chosen = ranking(state("00", 5e-12), state("01", 1e-12), state("10", 1e-12 * factor), state("11", 3e-12))
    expected = [("lowest", "01", False)] + ([("lowest", "10", True)] if tied else []) + [("highest", "00", False)]
    assert roles(chosen)[: len(expected)] == expected


@pytest.mark.parametrize(
    "factor, tied", [(0.9901, True), (0.9899, False)], ids=["just_inside_one_percent", "just_past_one_percent"]
)
def test_a_tie_of_the_highest(factor, tied):
    chosen = ranking(state("00", 1e-12), state("01", 5e-12 * factor), state("10", 5e-12), state("11", 3e-12))
    expected = [("lowest", "00", False), ("highest", "10", False)] + ([("highest", "01", True)] if tied else [])
    assert roles(chosen)[: len(expected)] == expected
    assert roles(chosen)[len(expected)][0] == "all_high"


@pytest.mark.parametrize(
    "high, low, kind",
    [(1e-12, 2e-12, "all-high"), (2e-12, 1e-12, "all-low"), (1.0099e-12, 1e-12, "alike"), (1e-12, 1.0101e-12, "all-high")],
    ids=["all_high_less", "all_low_less", "alike_within_one_percent", "just_past_one_percent"],
)
def test_which_of_all_high_and_all_low_leaks_less(high, low, kind):
    chosen = ranking(state("00", low), state("01", 5e-12), state("10", 6e-12), state("11", high))
    assert choice(chosen)[0] == kind


def test_a_latch_lists_both_stored_values_of_its_all_low_state():
    chosen = ranking(
        state("00_0", 9e-12, 0), state("00_1", 6e-12, 1), state("01_0", 9.5e-12, 0), state("10_0", 1.2e-11, 0),
        state("10_1", 8e-12, 1), state("11_1", 7e-12, 1), pins=("D", "GATE"),
    )
    assert [(entry.role, entry.state.label, entry.state.stored) for entry in chosen.entries()] == [
        ("lowest", "00_1", 1), ("highest", "10_0", 0), ("all_high", "11_1", 1), ("all_low", "00_0", 0),
        ("all_low", "00_1", 1),
    ]
    kind, entry, phrase = choice(chosen)
    assert (kind, entry) == ("mixed", "by stored value")
    assert phrase == (
        "which state leaks less depends on the stored value (all low with stored 0 leaks 1.286 times as much as "
        "all high with stored 1, and all high with stored 1 leaks 1.167 times as much as all low with stored 1)"
    )


@pytest.mark.parametrize(
    "temperature, inputs, expected",
    [(25.0, 2, "all-low"), (25.0, 5, "all-low"), (110.0, 4, "all-high"), (110.0, 5, "all-low")],
    ids=["room_narrow", "room_wide", "hot_four_inputs", "hot_five_inputs"],
)
def test_the_domino_papers_choice_at_its_two_temperatures(temperature, inputs, expected):
    assert paper_choice(temperature, inputs)[0] == expected


def test_the_paper_gives_no_choice_at_other_temperatures():
    assert paper_choice(85.0, 4) is None


# reading the store

def read(build: Path, names=()):
    kit = get_kit(KIT)
    return stored_rankings(kit, build, [kit.full_name(name) for name in names])[0]


def test_every_cell_of_the_kit_is_ranked_when_none_is_named(build):
    rankings = read(build)
    assert [(r.cell, r.corner) for r in rankings] == [
        (LATCH, "tt_025C_1v80"), (NAND2, "tt_025C_1v80"), (NAND2, "tt_110C_1v80")
    ]
    assert rankings[1].pins == ("A", "B") and rankings[0].pins == ("D", "GATE")


def edited(build, change) -> Path:
    path = build / "results" / "leakage.csv"
    path.write_text("".join(change(path.read_text().splitlines(keepends=True))))
    return path


def replace_field(lines, line, column, text):
    header = lines[0].rstrip("\n").split(",")
    fields = lines[line - 1].rstrip("\n").split(",")
    fields[header.index(column)] = text
    return lines[: line - 1] + [",".join(fields) + "\n"] + lines[line:]


def without_column(lines, column):
    index = lines[0].rstrip("\n").split(",").index(column)
    return [",".join(field for number, field in enumerate(line.rstrip("\n").split(",")) if number != index) + "\n" for line in lines]


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: replace_field(lines, 22, "power_total", ""), "line 22): power_total is nan, not a finite number"),
        (lambda lines: powered(lines, 22, -1e-12),
         f"{NAND2} at tt_025C_1v80 state !A&!B has power_total -1e-12 W, which is not above zero, so the states cannot be ranked by ratio"),
        (lambda lines: replace_field(lines, 22, "in_B", "2"), "line 22): input bits {'A': 0.0, 'B': 2.0} are not all 0 or 1"),
        (lambda lines: replace_field(lines, 22, "in_B", ""), "line 22): in_B is nan, not a finite number"),
        (lambda lines: replace_field(lines, 4, "stored", "0.5"), "line 4): stored value is 0.5, not 0 or 1"),
        (lambda lines: replace_field(lines, 4, "stored", ""), "line 4): stored value is None, not 0 or 1"),
        (lambda lines: replace_field(lines, 22, "when", ""), "line 22): the when string does not match the input bits, which give !A&!B"),
        (lambda lines: replace_field(lines, 34, "temperature", "111.0"),
         f"line 34: {NAND2} state 00 condition open stands at tt_110C_1v80, where its process tt, 111 C and 1.8 V name tt_111C_1v80"),
        (lambda lines: replace_field(lines, 25, "state", "00"), f"lines 22 and 25 hold the same point, {NAND2} at tt_025C_1v80 state 00 condition open"),
        (lambda lines: replace_field(lines, 25, "in_B", "0"), "line 25): the when string does not match the input bits, which give !A&!B"),
        (lambda lines: lines[:24] + lines[25:],
         f"has no row of {NAND2} at tt_025C_1v80 state 01 (!A&B) condition open; run lase leak without --from-store to measure it again"),
    ],
    ids=[
        "blank_power", "negative_power", "input_not_a_bit", "blank_input", "stored_not_a_bit", "stored_in_some_rows",
        "blank_when", "two_temperatures", "state_twice", "inputs_twice", "missing_state",
    ],
)
def test_a_garbled_cell_fails(build, change, message):
    path = edited(build, change)
    with pytest.raises(LaseError) as raised:
        read(build)
    assert str(raised.value).endswith(message), str(raised.value)
    assert str(path) in str(raised.value)


def test_a_cell_without_input_columns_fails(build):
    def blank_inputs(lines):
        for line in range(20, 44):
            lines = replace_field(replace_field(lines, line, "in_A", ""), line, "in_B", "")
        return lines

    path = edited(build, blank_inputs)
    with pytest.raises(LaseError) as raised:
        read(build, [NAND2])
    assert str(raised.value) == f"{NAND2} state !A&!B at 25 C and 1.8 V ({path} line 20): in_A is nan, not a finite number"


def test_a_blank_floor_flag_is_computed_again(build):
    edited(build, lambda lines: replace_field(replace_field(lines, 22, "below_floor", ""), 22, "gmin_shift", ""))
    [nand2] = [ranking for ranking in read(build, [NAND2]) if ranking.corner == "tt_025C_1v80"]
    assert [(state.label, state.below_floor, state.gmin_shift) for state in nand2.states if state.label == "00"] == [
        ("00", False, 0.0)
    ]


# runs of lase minstate on the small store

def test_the_table_of_the_small_store(build, capsys):
    assert minstate(build, "nand2_1", "dlxtp_1") == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    assert table_rows(captured.out) == [
        ("nand2_1", "tt_025C_1v80", "lowest", "10", "", "1.000e-12", "1.000", False),
        ("nand2_1", "tt_025C_1v80", "highest", "11", "", "8.000e-12", "8.000", False),
        ("nand2_1", "tt_025C_1v80", "all_high", "11", "", "8.000e-12", "8.000", False),
        ("nand2_1", "tt_025C_1v80", "all_low", "00", "", "2.000e-12", "2.000", False),
        ("nand2_1", "tt_110C_1v80", "lowest", "11", "", "3.000e-11", "1.000", False),
        ("nand2_1", "tt_110C_1v80", "highest", "00", "", "9.000e-11", "3.000", False),
        ("nand2_1", "tt_110C_1v80", "all_high", "11", "", "3.000e-11", "1.000", False),
        ("nand2_1", "tt_110C_1v80", "all_low", "00", "", "9.000e-11", "3.000", False),
        ("dlxtp_1", "tt_025C_1v80", "lowest", "00_1", "1", "6.000e-12", "1.000", False),
        ("dlxtp_1", "tt_025C_1v80", "highest", "10_0", "0", "1.200e-11", "2.000", False),
        ("dlxtp_1", "tt_025C_1v80", "all_high", "11_1", "1", "7.000e-12", "1.167", False),
        ("dlxtp_1", "tt_025C_1v80", "all_low", "00_0", "0", "9.000e-12", "1.500", False),
        ("dlxtp_1", "tt_025C_1v80", "all_low", "00_1", "1", "6.000e-12", "1.000", False),
    ]
    assert "nand2_1 at tt_025C_1v80 (25 C, 1.8 V): 4 states, highest/lowest 8.000" in captured.out


def test_csv_prints_the_same_rows_as_the_table(build, capsys):
    assert minstate(build) == 0
    table = table_rows(capsys.readouterr().out)
    assert minstate(build, "--csv") == 0
    captured = capsys.readouterr()
    rows = list(csv.DictReader(io.StringIO(captured.out)))
    assert list(rows[0]) == ["kit", "cell", "corner", "temperature", "vdd", "role", "state", "when", "stored", "power", "ratio", "tie"]
    assert {row["kit"] for row in rows} == {KIT}
    assert [
        (row["cell"].removeprefix(f"{KIT}__"), row["corner"], row["role"], row["state"], row["stored"],
         f"{float(row['power']):.3e}", f"{float(row['ratio']):.3f}", row["tie"] == "True")
        for row in rows
    ] == table
    assert len(table) == 13


def test_ties_are_printed_and_marked_in_both_forms(build, capsys):
    edited(build, lambda lines: powered(lines, 22, 1.0099e-12))
    assert minstate(build, "nand2_1") == 0
    table = table_rows(capsys.readouterr().out)
    assert table[:2] == [
        ("nand2_1", "tt_025C_1v80", "lowest", "10", "", "1.000e-12", "1.000", False),
        ("nand2_1", "tt_025C_1v80", "lowest", "00", "", "1.010e-12", "1.010", True),
    ]
    assert minstate(build, "--csv", "nand2_1") == 0
    rows = list(csv.DictReader(io.StringIO(capsys.readouterr().out)))
    assert [(row["role"], row["state"], row["tie"]) for row in rows[:3]] == [
        ("lowest", "10", "False"), ("lowest", "00", "True"), ("highest", "11", "False")
    ]


def test_the_report_of_the_small_store(build, tmp_path, capsys):
    report = tmp_path / "reports" / "minstate.md"
    assert minstate(build, "--report", str(report), "nand2_1", "dlxtp_1") == 0
    capsys.readouterr()
    text = report.read_text()
    store = build / "results" / "leakage.csv"
    assert f"Written by `lase minstate --report {report} nand2_1 dlxtp_1` from {store}, kit {KIT}." in text
    assert "## 25 C, 1.8 V (tt_025C_1v80)" in text and "## 110 C, 1.8 V (tt_110C_1v80)" in text
    assert (
        "| nand2_1 | 2 | 4 | `A&!B` | 1.000e-12 | `A&B` | 8.000e-12 | 8.000 | 8.000e-12 | 2.000e-12 | all low, by 4.000 |"
        in text
    )
    assert (
        "- nand2_1, 2 inputs: at 25 C the all-low state leaks less, by a factor of 4.000, as the paper finds CLIL for "
        "most gates at room temperature, and at 110 C the all-high state leaks less, by a factor of 3.000, as the paper "
        "finds CHIH for low fan-in gates at high temperature." in text
    )
    assert "| dlxtp_1 | 2 | 6 |" in text and "9.000e-12 (stored 0), 6.000e-12 (stored 1) | by stored value |" in text
    assert "- dlxtp_1, 2 inputs: at 25 C which state leaks less depends on the stored value" in text


def test_a_state_below_the_floor_is_named_on_stderr_and_in_the_report(build, tmp_path, capsys):
    # the check total 2.5% below the total of A&!B, whose flag and shift the reader computes again
    edited(build, lambda lines: replace_field(lines, 28, "power_total_gmin_check", repr(1e-12 / 1.025)))
    report = tmp_path / "minstate.md"
    assert minstate(build, "--report", str(report), "nand2_1") == 0
    err = capsys.readouterr().err
    assert err == f"{NAND2} at tt_025C_1v80: 1 of 4 states below the numerical floor (A&!B), moving by up to 2.5% between the two gmin settings\n"
    assert "- nand2_1 at tt_025C_1v80: `A&!B`" in report.read_text()


# failing runs

def test_a_cell_without_rows_fails_with_its_name(build, tmp_path, capsys):
    report = tmp_path / "minstate.md"
    report.write_text("earlier report\n")
    before = snapshot(build)
    assert minstate(build, "--report", str(report), "nand2_1", "nor2_1") == 1
    store = build / "results" / "leakage.csv"
    assert one_line(capsys) == f"cell sky130_fd_sc_hd__nor2_1 is unknown to the results store {store}"
    assert snapshot(build) == before
    assert report.read_text() == "earlier report\n"


def test_a_cell_named_with_another_kits_prefix_is_refused(build, capsys):
    before = snapshot(build)
    assert minstate(build, "sky130_fd_sc_hdll__nand2_1") == 1
    assert one_line(capsys) == (
        "cell sky130_fd_sc_hdll__nand2_1 carries the prefix sky130_fd_sc_hdll__, where the cells of kit sky130_fd_sc_hd "
        "are named sky130_fd_sc_hd__NAME"
    )
    assert snapshot(build) == before


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: replace_field(lines, 22, "power_total", "ten"), "line 22 column power_total: 'ten' is not a finite number"),
        (lambda lines: replace_field(lines, 22, "power_total", "nan"), "line 22 column power_total: 'nan' is not a finite number"),
        (lambda lines: without_column(lines, "power_total"), "has no column power_total"),
        (lambda lines: lines[:4] + [lines[4].rstrip("\n") + ",extra\n"] + lines[5:], "line 5: 41 fields where the header has 40"),
    ],
    ids=["power_text", "power_nan", "missing_column", "long_line"],
)
def test_a_garbled_store_fails_and_leaves_the_build_and_report_as_they_were(build, tmp_path, capsys, change, message):
    path = build / "results" / "leakage.csv"
    path.write_text("".join(change(path.read_text().splitlines(keepends=True))))
    report = tmp_path / "minstate.md"
    report.write_text("earlier report\n")
    before = snapshot(build)
    assert minstate(build, "--report", str(report)) == 1
    error = one_line(capsys)
    assert error.startswith(f"results store {path}") or error.startswith(f"{path} line"), error
    assert error.endswith(message), error
    assert snapshot(build) == before
    assert report.read_text() == "earlier report\n"


def test_a_build_without_a_store_fails_and_creates_nothing(tmp_path, capsys):
    build = tmp_path / "build"
    assert minstate(build, "nand2_1") == 1
    assert one_line(capsys) == f"results store {build / 'results' / 'leakage.csv'} does not exist; run lase leak first"
    assert not build.exists()


def test_a_store_without_rows_of_the_kit_fails(build, capsys):
    path = build / "results" / "leakage.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join([lines[0], lines[-1]]))
    assert minstate(build) == 1
    assert one_line(capsys) == f"results store {path} holds no open row of kit {KIT}"


def test_a_report_option_without_a_file_is_a_usage_error(build, capsys):
    before = snapshot(build)
    assert minstate(build, "--report") == 2
    assert one_line(capsys) == "argument --report: expected one argument"
    assert snapshot(build) == before


# a run on the sample build of ebufn_2 and clkinv_8

@pytest.mark.spice
@pytest.mark.tools
def test_the_ratio_of_clkinv_8_against_the_store_by_hand(clean, tmp_path, capsys):
    before = snapshot(clean)
    report = tmp_path / "minstate.md"
    assert main(["--build", str(clean), "minstate", "--csv", "--report", str(report), "ebufn_2", "clkinv_8"]) == 0
    captured = capsys.readouterr()
    assert snapshot(clean) == before

    # the ratio worked out from the two open states of clkinv_8 at 25 C, read as text from the store file
    with (clean / "results" / "leakage.csv").open(newline="") as handle:
        powers = {
            row["when"]: float(row["power_total"]) for row in csv.DictReader(handle)
            if row["cell"] == CLKINV and row["corner"] == "tt_025C_1v80" and row["condition"] == "open"
        }
    assert sorted(powers) == ["!A", "A"]
    by_hand = max(powers.values()) / min(powers.values())

    rows = list(csv.DictReader(io.StringIO(captured.out)))
    cells = [(row["cell"], row["corner"]) for row in rows]
    assert list(dict.fromkeys(cells)) == [
        ("sky130_fd_sc_hd__ebufn_2", "tt_025C_1v80"), ("sky130_fd_sc_hd__ebufn_2", "tt_110C_1v80"),
        (CLKINV, "tt_025C_1v80"), (CLKINV, "tt_110C_1v80"),
    ]
    [highest] = [row for row in rows if row["cell"] == CLKINV and row["corner"] == "tt_025C_1v80" and row["role"] == "highest"]
    assert float(highest["ratio"]) == pytest.approx(by_hand, rel=1e-12)
    assert float(highest["power"]) == max(powers.values())
    text = report.read_text()
    assert "| clkinv_8 | 1 | 2 | " in text and f"| {by_hand:.3f} |" in text
    for row in rows:
        if row["role"] in ("all_high", "all_low"):
            assert row["stored"] == "" and row["tie"] == "False"
