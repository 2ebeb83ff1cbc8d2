import csv
import io
import shutil
from pathlib import Path

import pandas as pd
import pytest

from lase import stack
from lase.cli import main
from lase.errors import LaseError
from lase.kits import get_kit
from lase.results import STEP, Reader, check_fit, earlier_verdicts
from lase.store import Store, read_table
from snapshots import snapshot

# The third review's build is imported with the fixture it rests on, since pytest finds fixtures by name here.
from test_hidden_causes import build, netlists
from test_minstate import replace_field, small_build

CASES = Path(__file__).resolve().parent / "cases"
FITS = CASES / "fourth_review" / "fits.csv"
KIT = get_kit("sky130_fd_sc_hd")
NAND2 = "sky130_fd_sc_hd__nand2_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
NOR4 = "sky130_fd_sc_hd__nor4_1"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
HVT = "sky130_fd_pr__pfet_01v8_hvt"


def run(build, command, *words):
    return main(["--build", str(build), command, *words])


def one_line(capsys, command) -> str:
    captured = capsys.readouterr()
    assert captured.err.count("\n") == 1 and captured.err.startswith(f"lase {command}: "), captured.err
    return captured.err.removeprefix(f"lase {command}: ").rstrip("\n")


def edited(path: Path, change) -> Path:
    path.write_text("".join(change(path.read_text().splitlines(keepends=True))))
    return path


def scaled(lines, line, columns, factor):
    header = lines[0].rstrip("\n").split(",")
    fields = lines[line - 1].rstrip("\n").split(",")
    for column in columns:
        lines = replace_field(lines, line, column, repr(float(fields[header.index(column)]) * factor))
    return lines


@pytest.fixture
def small(tmp_path):
    return small_build(tmp_path / "build")


# case 5: lase minstate reads the store through its checked reader

# Lines of the small store: dlxtp_1's state 10_1 is on lines 14 to 16 (hold0_Q, hold1_Q, open), and
# nand2_1's state 10 at 25 C, A&!B, its lowest, on lines 26 to 28, of which 28 is open.
SMALL_EDITS = {
    "when_against_inputs": (
        lambda lines: replace_field(lines, 28, "when", "!A&!B"),
        "state !A&!B at 25 C and 1.8 V ({path} line 28): the when string does not match the input bits, which give A&!B",
    ),
    "total_not_the_sum_of_its_parts": (
        lambda lines: replace_field(lines, 28, "power_total", "0.001"),
        "state A&!B at 25 C and 1.8 V ({path} line 28): power_total 0.001 W is not the sum of its parts, 1e-12 W",
    ),
    "part_and_total_in_milliwatts": (
        lambda lines: scaled(lines, 28, ["power_channel", "power_total", "power_total_gmin_check"], 1000),
        "state A&!B at 25 C and 1.8 V ({path} line 28): power_channel 1e-09 W is not the power of its terminal "
        "currents, 1e-12 W",
    ),
    "current_in_milliamperes": (
        lambda lines: scaled(lines, 28, ["i_VPWR"], 1000),
        "state A&!B at 25 C and 1.8 V ({path} line 28): power_channel 1e-12 W is not the power of its terminal "
        "currents, 1e-09 W",
    ),
    "part_just_past_rounding": (
        lambda lines: scaled(lines, 28, ["i_VPWR"], 1 + 2e-9),
        "state A&!B at 25 C and 1.8 V ({path} line 28): power_channel 1e-12 W is not the power of its terminal "
        "currents, 1.000000002e-12 W",
    ),
    "latch_with_five_of_six_states": (
        lambda lines: lines[:13] + lines[16:],
        f"results store {{path}} has no row of {LATCH} at tt_025C_1v80 state 10_1 (D&!GATE&Q) condition open, and "
        "2 more of its rows; run lase leak without --from-store to measure it again",
    ),
    "latch_without_one_open_row": (
        lambda lines: lines[:15] + lines[16:],
        f"results store {{path}} has no row of {LATCH} at tt_025C_1v80 state 10_1 (D&!GATE&Q) condition open; "
        "run lase leak without --from-store to measure it again",
    ),
    "rows_at_25_c_relabelled_110_c": (
        lambda lines: [line.replace(",tt_025C_1v80,tt,25.0,", ",tt_110C_1v80,tt,25.0,") if NAND2 in line else line
                       for line in lines[:31]],
        f"results store {{path}} line 20: {NAND2} state 00 condition hold0_Y stands at tt_110C_1v80, where its "
        "process tt, 25 C and 1.8 V name tt_025C_1v80",
    ),
}


@pytest.mark.parametrize("name", list(SMALL_EDITS))
def test_minstate_refuses_a_stored_row_that_a_fresh_run_would_refuse(small, tmp_path, capsys, name):
    change, message = SMALL_EDITS[name]
    path = edited(small / "results" / "leakage.csv", change)
    report = tmp_path / "minstate.md"
    before = snapshot(small)
    assert run(small, "minstate", "--report", str(report), "nand2_1", "dlxtp_1") == 1
    assert one_line(capsys, "minstate").endswith(message.format(path=path))
    assert snapshot(small) == before
    assert not report.exists()


def test_minstate_takes_a_part_just_inside_rounding(small, capsys):
    edited(small / "results" / "leakage.csv", lambda lines: scaled(lines, 28, ["i_VPWR"], 1 + 0.5e-9))
    assert run(small, "minstate", "nand2_1") == 0
    assert capsys.readouterr().err == ""


# case 5: kit verdicts

def verdicts(*rows, lines=None):
    frame = pd.DataFrame(
        [{"kit": KIT.name, "cell": cell, "corner": "tt_025C_1v80", "median_error": median, "passed": passed}
         for cell, median, passed in rows]
    )
    return frame.set_axis(lines or range(2, 2 + len(rows)))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["passing_copy_last", "passing_copy_first"])
def test_a_doubled_kit_verdict_fails_naming_both_lines(order):
    rows = [("x", 0.945, False), ("x", 0.10, True)]
    frame = verdicts(*(rows[index] for index in order))
    with pytest.raises(LaseError) as caught:
        earlier_verdicts(frame, Path("kitcheck.csv"), KIT, ["x"])
    assert str(caught.value) == "results store kitcheck.csv line 3 holds a second kit comparison of x, after line 2"


@pytest.mark.parametrize(
    "median, passed, message",
    [
        (0.30, True, None),
        (0.3000001, False, None),
        (0.30, False, "kitcheck.csv line 2: x is marked passed False, where its median 30.0% is within the bound of 30%"),
        (0.3000001, True, "kitcheck.csv line 2: x is marked passed True, where its median 30.0% is over the bound of 30%"),
        (float("nan"), True, "x has no median in kitcheck.csv line 2"),
        (0.10, None, "x has no passed flag in kitcheck.csv line 2"),
    ],
    ids=["at_the_bound", "just_past_the_bound", "failed_at_the_bound", "passed_past_the_bound", "no_median", "no_flag"],
)
def test_a_kit_verdict_agrees_with_its_median(capsys, median, passed, message):
    frame = verdicts(("x", median, passed))
    if message is None:
        excluded = earlier_verdicts(frame, Path("kitcheck.csv"), KIT, ["x"])
        assert excluded == ({} if passed else {"x": median})
        return
    with pytest.raises(LaseError) as caught:
        earlier_verdicts(frame, Path("kitcheck.csv"), KIT, ["x"])
    assert str(caught.value).startswith(message)


@pytest.mark.spice
@pytest.mark.tools
@pytest.mark.parametrize("first", [False, True], ids=["passing_copy_last", "passing_copy_first"])
def test_scale_refuses_a_doubled_kit_verdict_in_either_order(leaked, tmp_path, capsys, first):
    build = tmp_path / "build"
    shutil.copytree(leaked, build)
    path = build / "results" / "kitcheck.csv"
    lines = path.read_text().splitlines(keepends=True)
    [line] = [number for number, text in enumerate(lines) if f",{NOR4}," in text]
    copy = lines[line].replace(lines[line].split(",")[3], "0.1").replace(",False", ",True")
    lines.insert(line if first else line + 1, copy)
    path.write_text("".join(lines))
    before = snapshot(build)
    assert run(build, "scale", "--temp", "85", "--vdd", "1.65", "--reports", str(tmp_path / "reports"), "nor4_1") == 1
    message = one_line(capsys, "scale")
    assert message == f"results store {path} line {line + 2} holds a second kit comparison of {NOR4}, after line {line + 1}"
    assert snapshot(build) == before
    assert not (build / "lib" / "tt_085C_1v65").exists()


# case 5: fits

def fit_rows() -> list:
    return list(csv.DictReader(io.StringIO(FITS.read_text())))


def fit_row(model=HVT, temperature="25.0", **changes) -> dict:
    [row] = [row for row in fit_rows() if row["model"] == model and row["temperature"] == temperature]
    figures = {key: value if key in ("kit", "process", "model", "polarity", "geometry", "cache_key") else float(value)
               for key, value in row.items()}
    figures.update(changes)
    return figures


def test_every_fit_of_the_sample_run_passes():
    for row in fit_rows():
        check_fit(fit_row(row["model"], row["temperature"]), "here", KIT)


@pytest.mark.parametrize(
    "factor, passes", [(9.99, True), (10.01, False), (1 / 9.99, True), (1 / 10.01, False)],
    ids=["inside_above", "past_above", "inside_below", "past_below"],
)
def test_the_fitted_off_current_against_the_measured_one(factor, passes):
    row = fit_row()
    row["off_current_fit"] = row["off_current"] * factor
    if passes:
        check_fit(row, "here", KIT)
        return
    with pytest.raises(LaseError, match=f"here: the fitted off current of {HVT}, .* times the measured .*, beyond a factor of 10"):
        check_fit(row, "here", KIT)


def spans(row, name, low, points):
    low_column, points_column = {"slope": ("slope_low", "slope_points"), "dibl": ("dibl_low", "dibl_points")}[name]
    return {**row, low_column: low, points_column: points}


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda row: spans(row, "slope", row["slope_high"] - 0.05, 11), None),
        (lambda row: spans(row, "slope", row["slope_high"] - 0.045, 10), "the slope range of .* where the fit needs 5 points over 50 mV"),
        (lambda row: {**row, "slope_points": row["slope_points"] + 1}, "the slope range of .* holds 90 points, where"),
        (lambda row: {**row, "slope_low_50mv": row["slope_high_50mv"] - 0.045}, "the slope at 50 mV range of .* where the fit needs"),
        (lambda row: spans(row, "dibl", row["dibl_low"] + STEP, row["dibl_points"] - 1), "the DIBL range of .* starts at the first point from 10 vT"),
        (lambda row: spans(row, "dibl", row["dibl_low"] - STEP, row["dibl_points"] + 1), "the DIBL range of .* where the fit needs"),
        (lambda row: {**row, "dibl_high": row["dibl_high"] - STEP, "dibl_points": row["dibl_points"] - 1}, "the DIBL range of .* ends at 1.8 V"),
        (lambda row: {**row, "slope_factor": row["slope_factor"] * (1 + 0.5e-9)}, None),
        (lambda row: {**row, "slope_factor": row["slope_factor"] * (1 + 2e-9)}, "slope_factor 1.323227615 of .* is not swing over ln\\(10\\) vT, 1.323227612"),
        (lambda row: {**row, "slope_factor_50mv": row["slope_factor_50mv"] * 1.01}, "slope_factor_50mv .* is not swing_50mv over"),
        (lambda row: {**row, "lambda_d": row["lambda_d"] * (1 + 0.5e-9)}, None),
        (lambda row: {**row, "lambda_d": row["lambda_d"] * (1 + 2e-9)}, "lambda_d 0.03817468069 of .* is not alpha S / ln\\(10\\), 0.03817468061"),
        (lambda row: {**row, "polarity": "n"}, f"{HVT} of polarity n is not the kit's {HVT}, of polarity p"),
        (lambda row: {**row, "model": "pfet_01v8_hvt"}, "pfet_01v8_hvt of polarity p is not the kit's"),
        (lambda row: {**row, "off_current": float("nan")}, "off_current of .* is nan, not a finite number"),
    ],
    ids=[
        "slope_span_at_its_limit", "slope_span_just_short", "slope_points_against_span", "low_drain_span_just_short",
        "dibl_one_point_late", "dibl_below_ten_thermal_voltages", "dibl_short_of_the_supply", "slope_factor_inside_rounding",
        "slope_factor_past_rounding", "low_drain_slope_factor", "lambda_d_inside_rounding", "lambda_d_past_rounding",
        "wrong_polarity", "model_without_prefix", "missing_off_current",
    ],
)
def test_the_range_rules_and_relations_of_a_fit(change, message):
    row = change(fit_row())
    if message is None:
        check_fit(row, "here", KIT)
        return
    with pytest.raises(LaseError, match=f"^here: {message}"):
        check_fit(row, "here", KIT)


@pytest.fixture
def fitted_build(fitted, tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(fitted[0], folder)
    return folder


def edit_fit(build, model, temperature, column, value) -> int:
    """Set one figure of one stored fit, and give its line."""
    path = build / "results" / "fits.csv"
    frame = read_table(path)
    [line] = frame[(frame["model"] == model) & (frame["temperature"] == temperature)].index
    rows = list(csv.reader(io.StringIO(path.read_text())))
    rows[line - 1][rows[0].index(column)] = value
    text = io.StringIO()
    csv.writer(text, lineterminator="\n").writerows(rows)
    path.write_text(text.getvalue())
    return line


@pytest.mark.spice
@pytest.mark.tools
def test_predict_refuses_a_fitted_off_current_of_one_ampere(fitted_build, capsys):
    line = edit_fit(fitted_build, HVT, 25.0, "off_current_fit", "1.0")
    before = snapshot(fitted_build)
    assert run(fitted_build, "predict", "nor4_1") == 1
    path = fitted_build / "results" / "fits.csv"
    message = one_line(capsys, "predict")
    assert message.startswith(f"{path} line {line}: the fitted off current of {HVT}, 1 A, is ")
    assert message.endswith(" beyond a factor of 10")
    assert snapshot(fitted_build) == before


# case 3: fits keyed by geometry and temperature

@pytest.mark.spice
@pytest.mark.tools
def test_a_refit_at_one_temperature_keeps_the_fits_of_the_other(fitted_build, tmp_path, capsys):
    path = fitted_build / "results" / "fits.csv"
    hot = read_table(path).query("temperature == 110.0").reset_index(drop=True)
    assert len(hot) == 4
    assert run(fitted_build, "fit", "--temp", "25", "--reports", str(tmp_path / "reports"), "nfet_01v8") == 0
    after = read_table(path)
    pd.testing.assert_frame_equal(after.query("temperature == 110.0").reset_index(drop=True), hot)
    assert len(after) == 8
    capsys.readouterr()
    assert run(fitted_build, "predict", "nor4_1") == 0
    assert capsys.readouterr().err == ""


def fits_with(tmp_path, rows) -> Path:
    folder = tmp_path / "results"
    folder.mkdir()
    text = io.StringIO()
    writer = csv.DictWriter(text, list(rows[0]), lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    (folder / "fits.csv").write_text(text.getvalue())
    return folder


def nor4_devices():
    return stack.read_devices(KIT, CASES / "stack" / f"{NOR4}.spice", NOR4)


@pytest.mark.parametrize("narrow_first", [False, True], ids=["netlist_geometry_first", "netlist_geometry_last"])
def test_of_two_geometries_the_one_that_lase_fit_chooses_is_taken(tmp_path, narrow_first):
    rows = fit_rows()
    [hvt] = [row for row in rows if row["model"] == HVT and row["temperature"] == "25.0"]
    narrow = {**hvt, "width": "0.42", "off_current_fit": repr(float(hvt["off_current_fit"]) * 0.42)}
    rows.insert(rows.index(hvt) + (0 if narrow_first else 1), narrow)
    with Store(fits_with(tmp_path, rows)) as store:
        fits = stack.read_fits(Reader(store, KIT), "tt", nor4_devices())
    assert fits[(HVT, 25.0, 1.8)].width == 1.0
    assert fits[(HVT, 25.0, 1.8)].off_current == float(hvt["off_current_fit"])


def test_two_geometries_without_the_one_that_lase_fit_chooses_fail(tmp_path):
    rows = fit_rows()
    [hvt] = [row for row in rows if row["model"] == HVT and row["temperature"] == "25.0"]
    rows.insert(rows.index(hvt) + 1, {**hvt, "width": "0.42"})
    latch = stack.read_devices(KIT, CASES / "fourth_review" / "extracted" / f"{LATCH}.spice", LATCH)
    folder = fits_with(tmp_path, rows)
    with Store(folder) as store, pytest.raises(LaseError) as caught:
        stack.read_fits(Reader(store, KIT), "tt", latch)
    assert str(caught.value) == (
        f"{folder / 'fits.csv'} holds fits of {HVT} at 25 C and 1.8 V at 1/0.15 um and 0.42/0.15 um, and none at "
        "0.64/0.15 um, which lase fit chooses from the netlists of the cells in the store; run lase fit --corner tt "
        "--temp 25 --vdd 1.8 pfet_01v8_hvt"
    )


# messages of the store

@pytest.mark.spice
@pytest.mark.tools
def test_predict_names_the_supply_of_a_missing_fit_and_the_command_that_fits_it(fitted_build, tmp_path, capsys):
    reports = str(tmp_path / "reports")
    assert run(fitted_build, "leak", "--temp", "25", "--vdd", "1.65", "--reports", reports, "nor4_1") == 0
    capsys.readouterr()
    before = snapshot(fitted_build)
    assert run(fitted_build, "predict", "nor4_1") == 1
    assert one_line(capsys, "predict") == (
        f"no fit of {HVT} at 25 C and 1.65 V; run lase fit --corner tt --temp 25 --vdd 1.65 pfet_01v8_hvt"
    )
    assert snapshot(fitted_build) == before


@pytest.mark.parametrize("command", ["minstate", "predict", "kitgap"])
def test_a_cell_unknown_to_the_store_is_named_so(small, capsys, command):
    before = snapshot(small)
    assert run(small, command, "nosuchcell_9") == 1
    path = small / "results" / "leakage.csv"
    assert one_line(capsys, command) == f"cell sky130_fd_sc_hd__nosuchcell_9 is unknown to the results store {path}"
    assert snapshot(small) == before


@pytest.mark.parametrize("command", ["minstate", "predict", "kitgap"])
@pytest.mark.parametrize("name, prefix", [("sky130_fd_sc_hdll__inv_1", "sky130_fd_sc_hdll__"), ("nokit__inv_1", "nokit__")])
def test_a_cell_with_another_kits_prefix_is_refused(small, capsys, command, name, prefix):
    before = snapshot(small)
    assert run(small, command, name) == 1
    assert one_line(capsys, command) == (
        f"cell {name} carries the prefix {prefix}, where the cells of kit sky130_fd_sc_hd are named sky130_fd_sc_hd__NAME"
    )
    assert snapshot(small) == before


def test_full_name_adds_the_kits_prefix_once():
    assert KIT.full_name("inv_1") == "sky130_fd_sc_hd__inv_1"
    assert KIT.full_name("sky130_fd_sc_hd__inv_1") == "sky130_fd_sc_hd__inv_1"
    with pytest.raises(LaseError, match="carries the prefix nokit__"):
        KIT.full_name("nokit__inv_1")


# lase leak --from-store reads its capacitance and leakage rows through the same reader

def edit_row(path: Path, match: dict, changes) -> int:
    """Change the one row of a store file that matches, and give its line."""
    lines = path.read_text().splitlines(keepends=True)
    header = lines[0].rstrip("\n").split(",")
    [line] = [
        number for number, text in enumerate(lines[1:], start=2)
        if all(text.rstrip("\n").split(",")[header.index(column)] == value for column, value in match.items())
    ]
    fields = dict(zip(header, lines[line - 1].rstrip("\n").split(",")))
    fields.update(changes(fields))
    lines[line - 1] = ",".join(fields.values()) + "\n"
    path.write_text("".join(lines))
    return line


Z_RISE = {"cell": EBUFN, "corner": "tt_025C_1v80", "pin": "Z", "side": "A&TE_B", "edge": "rise"}
OPEN_10 = {"cell": EBUFN, "corner": "tt_110C_1v80", "state": "10", "condition": "open"}
FROM_STORE_EDITS = {
    "capacitance_row_at_another_temperature": (
        "capacitance.csv", Z_RISE, lambda fields: {"temperature": "26.0"},
        f"results store {{path}} line {{line}}: {EBUFN} pin Z side A&TE_B rise stands at tt_025C_1v80, where its "
        "process tt, 26 C and 1.8 V name tt_026C_1v80",
    ),
    "capacitance_swing_in_millivolts": (
        "capacitance.csv", Z_RISE,
        lambda fields: {"swing": "1800.0", "capacitance": repr(float(fields["charge"]) / 1800.0)},
        f"results store {{path}} line {{line}}: {EBUFN} pin Z swings 1800.0 V, where the supply is 1.8 V",
    ),
    "leakage_current_in_milliamperes": (
        "leakage.csv", OPEN_10, lambda fields: {"i_VPB": repr(float(fields["i_VPB"]) * 1000)},
        f"{EBUFN} state A&!TE_B at 110 C and 1.8 V ({{path}} line {{line}}): power_nwell ",
    ),
    "leakage_row_at_another_supply": (
        "leakage.csv", OPEN_10, lambda fields: {"vdd": "1.65"},
        f"results store {{path}} line {{line}}: {EBUFN} state 10 condition open stands at tt_110C_1v80, where its "
        "process tt, 110 C and 1.65 V name tt_110C_1v65",
    ),
}


@pytest.mark.tools
@pytest.mark.parametrize("name", list(FROM_STORE_EDITS))
def test_leak_from_the_store_refuses_a_row_that_a_fresh_run_would_refuse(build, tmp_path, capsys, name):
    file, match, changes, message = FROM_STORE_EDITS[name]
    path = build / "results" / file
    line = edit_row(path, match, changes)
    before = snapshot(build)
    assert run(build, "leak", "--from-store", "--reports", str(tmp_path / "reports"), "ebufn_2", "dlxtp_1") == 1
    assert one_line(capsys, "leak").startswith(message.format(path=path, line=line))
    assert snapshot(build) == before
