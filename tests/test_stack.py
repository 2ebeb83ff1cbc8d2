import csv
import io
import math
import shutil
from pathlib import Path

import pytest

from lase import leakage, stack
from lase.cli import main
from lase.errors import LaseError
from lase.results import Reader
from lase.store import Store, read_table
from snapshots import snapshot

CASES = Path(__file__).parent / "cases" / "stack"
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"


def near(value, rel=1e-6):
    """pytest.approx with no absolute floor, whose default 1e-12 would pass any two currents of femtoamperes."""
    return pytest.approx(value, rel=rel, abs=0)


def fit(model=PMOS, temperature=25.0, swing=0.09, lambda_d=0.1, off_current=1e-14, width=1.0, length=0.15):
    return stack.Fit(model, temperature, 1.8, width, length, swing, lambda_d, off_current)


def fits(**changes):
    return {(model, temperature): fit(model, temperature, **changes) for model in (NMOS, PMOS) for temperature in (25.0, 110.0)}


def device(name, drain, gate, source, polarity="n", width=1.0, length=0.15, model=None):
    model = model or (NMOS if polarity == "n" else PMOS)
    body = "VNB" if polarity == "n" else "VPB"
    return stack.Device(name, drain, gate, source, body, model, polarity, width, length)


@pytest.fixture
def cells(kit, tmp_path):
    """nor4_1 and a2111oi_2 as lase extract wrote them, in a build folder of their own."""
    folder = tmp_path / "build"
    (folder / "extracted").mkdir(parents=True)
    for netlist in CASES.glob("*.spice"):
        shutil.copy(netlist, folder / "extracted" / netlist.name)
    found = {}
    for name in ("nor4_1", "a2111oi_2"):
        [(cell, netlist)] = leakage.load_cells(kit, [name], folder)
        found[name] = (cell, stack.read_devices(kit, netlist, cell.name))
    return found


def row(cell, bits: str, output: str, temperature=25.0, **currents):
    inputs = cell.pins("input")
    values = dict(zip(inputs, (int(bit) for bit in bits)))
    when = "&".join(pin if value else f"!{pin}" for pin, value in values.items())
    record = {
        "corner": f"tt_{int(temperature):03d}C_1v80", "temperature": temperature, "vdd": 1.8, "state": bits,
        "when": when, "stored": None, f"level_{cell.pins('output')[0]}": output,
        **{f"in_{pin}": value for pin, value in values.items()},
    }
    record.update({f"i_{pin}": value for pin, value in {"VPB": 0.0, **currents}.items()})
    return record


def test_eq21_against_a_hand_calculation():
    # alpha = 0.1 / 1.2 = 0.0833333, 1 - alpha = 0.9166667
    # reduction = 10^(-0.1 * 1.8 * 0.9166667 / 0.09) = 10^-1.8333333 = 0.0146780
    # widths 2^0.0833333 * 0.5^0.9166667 = 1.0594631 * 0.5297316 = 0.5612310
    current = stack.stack_current(2.0, 0.5, fit(), 1.8)
    assert current == near(0.5612310 * 0.0146780 * 1e-14, rel=1e-5)


def test_eq21_with_n_parallel_upper_devices_is_eq22():
    one = fit(lambda_d=0.08, swing=0.085, off_current=3e-15, width=0.65)
    density = one.off_current / one.width
    for parallel in (1, 4, 6):
        stacked = stack.stack_current(parallel * 0.65, 0.65, one, 1.8)
        assert stacked == near(stack.stack_factor(parallel, one, 1.8) * 0.65 * density, rel=1e-12)
    assert stack.stack_factor(6, one, 1.8) > stack.stack_factor(4, one, 1.8)


def test_stack_exponent_of_the_paper():
    assert stack.stack_exponent(0.1) == near(0.1 / 1.2)
    assert stack.stack_exponent(0.0) == 0.0


def test_lower_device_sits_at_the_rail_for_both_polarities():
    driven = {"VPWR": 1, "VGND": 0, "A": 0, "B": 0}
    wide_at_rail = [device("MN1", "Y", "A", "m", width=2.0), device("MN2", "m", "B", "VGND", width=0.5)]
    wide_at_output = [device("MN1", "Y", "A", "m", width=0.5), device("MN2", "m", "B", "VGND", width=2.0)]
    pull_up = [device("MP1", "Y", "C", "VPWR", "p")]
    currents = []
    for devices in (wide_at_rail, wide_at_output):
        values = stack.evaluate(devices + pull_up, {**driven, "C": 0})
        [path] = stack.leakage_paths(devices + pull_up, values, {**driven, "C": 0})
        assert path.kind == "stack"
        stack.predict_path(path, fits(), 25.0, 1.8)
        currents.append((path.lower[0].name, path.current))
    assert currents[0][0] == "MN2" and currents[1][0] == "MN2"
    assert currents[0][1] == near(stack.stack_current(2.0, 0.5, fit(NMOS), 1.8))
    assert currents[1][1] == near(stack.stack_current(0.5, 2.0, fit(NMOS), 1.8))
    assert currents[1][1] / currents[0][1] > 2

    driven = {"VPWR": 1, "VGND": 0, "A": 1, "B": 1, "C": 1}
    pmos = [device("MP1", "VPWR", "A", "m", "p", width=2.0), device("MP2", "m", "B", "Y", "p", width=0.5)]
    pull_down = [device("MN3", "Y", "C", "VGND")]
    values = stack.evaluate(pmos + pull_down, driven)
    [path] = stack.leakage_paths(pmos + pull_down, values, driven)
    assert path.lower[0].name == "MP1" and path.upper[0].name == "MP2"


def test_three_off_devices_in_series_are_not_modelled():
    driven = {"VPWR": 1, "VGND": 0, "A": 0, "B": 0, "C": 0}
    devices = [
        device("M1", "Y", "A", "m1"), device("M2", "m1", "B", "m2"), device("M3", "m2", "C", "VGND"),
        device("M4", "Y", "A", "VPWR", "p"),
    ]
    [path] = stack.leakage_paths(devices, stack.evaluate(devices, driven), driven)
    assert path.kind == "unmodelled" and path.reason == "three or more off devices in series"


def test_parallel_off_devices_add_their_widths():
    driven = {"VPWR": 1, "VGND": 0, "A": 0, "B": 0, "C": 0}
    devices = [
        device("M1", "Y", "A", "m", width=0.65), device("M2", "Y", "B", "m", width=0.65),
        device("M3", "m", "C", "VGND", width=0.65), device("M4", "Y", "A", "VPWR", "p"),
    ]
    [path] = stack.leakage_paths(devices, stack.evaluate(devices, driven), driven)
    stack.predict_path(path, fits(), 25.0, 1.8)
    assert path.current == near(stack.stack_current(1.3, 0.65, fit(NMOS), 1.8))


def test_evaluation_of_a_fight_and_of_an_unset_gate():
    devices = [device("M1", "Y", "A", "VGND"), device("M2", "Y", "A", "VPWR", "p", model=PMOS)]
    fought = stack.evaluate([device("M1", "Y", "A", "VGND"), device("M2", "Y", "B", "VPWR", "p")],
                            {"VPWR": 1, "VGND": 0, "A": 1, "B": 0})
    assert fought["Y"] == "conflict"
    with pytest.raises(LaseError, match="gates of M3 have no logic level"):
        extra = devices + [device("M3", "Z", "Q", "VGND")]
        driven = {"VPWR": 1, "VGND": 0, "A": 1}
        stack.leakage_paths(extra, stack.evaluate(extra, driven), driven)


def test_a_seed_holds_a_storage_loop():
    loop = [
        device("N1", "Q", "QN", "VGND"), device("P1", "Q", "QN", "VPWR", "p"),
        device("N2", "QN", "Q", "VGND"), device("P2", "QN", "Q", "VPWR", "p"),
    ]
    driven = {"VPWR": 1, "VGND": 0}
    assert stack.evaluate(loop, driven, {"Q": 1, "QN": 0})["Q"] == 1
    assert stack.evaluate(loop, driven, {"Q": 0, "QN": 1})["Q"] == 0
    assert stack.evaluate(loop, driven)["Q"] is None


def test_nor4_state_1100_takes_the_channel_current_from_vpwr(kit, cells):
    cell, devices = cells["nor4_1"]
    # second review case 2: VPWR 0.43 fA, VGND 53.5 fA taken back, VPB 53.1 fA
    state = row(cell, "1100", "0", VPWR=0.429e-15, VGND=-53.45e-15, VPB=53.05e-15)
    [comparison] = stack.compare_state(kit, cell, devices, state, fits())
    assert comparison.rail == "VPWR"
    assert comparison.measured == near(0.429e-15)
    assert comparison.nwell == near(53.05e-15)
    [path] = comparison.stacks
    assert {d.name for d in path.upper + path.lower} == {"X2", "X5"}
    assert path.lower[0].source == "VPWR" or path.lower[0].drain == "VPWR"
    assert comparison.predicted == near(stack.stack_current(1.0, 1.0, fit(), 1.8))


def test_nor4_states_with_one_or_four_off_devices_are_not_compared(kit, cells):
    cell, devices = cells["nor4_1"]
    assert stack.compare_state(kit, cell, devices, row(cell, "1000", "0", VPWR=1e-15, VGND=-1e-15), fits()) == []
    assert stack.compare_state(kit, cell, devices, row(cell, "1111", "0", VPWR=1e-15, VGND=-1e-15), fits()) == []
    assert stack.compare_state(kit, cell, devices, row(cell, "0000", "1", VPWR=1e-15, VGND=-1e-15), fits()) == []


def test_a2111oi_nmos_stack_state_takes_the_channel_current_from_vgnd(kit, cells):
    cell, devices = cells["a2111oi_2"]
    state = row(cell, "00000", "1", VPWR=9e-13, VGND=-7e-13)
    [comparison] = stack.compare_state(kit, cell, devices, state, fits())
    assert comparison.rail == "VGND"
    assert comparison.measured == near(7e-13)
    assert {d.polarity for path in comparison.stacks for d in path.upper + path.lower} == {"n"}
    assert not comparison.reason and comparison.predicted > 0


def test_a_missing_fit_fails_with_the_models_name(kit, cells):
    cell, devices = cells["nor4_1"]
    only_nmos = {key: value for key, value in fits().items() if key[0] == NMOS}
    with pytest.raises(LaseError, match="no fit of sky130_fd_pr__pfet_01v8_hvt at 25 C"):
        stack.compare_state(kit, cell, devices, row(cell, "1100", "0", VPWR=1e-16, VGND=-1e-14), only_nmos)
    other_temperature = {key: value for key, value in fits().items() if key[1] == 110.0}
    with pytest.raises(LaseError, match="pfet_01v8_hvt at 25 C"):
        stack.compare_state(kit, cell, devices, row(cell, "1100", "0", VPWR=1e-16, VGND=-1e-14), other_temperature)


def test_an_output_level_that_disagrees_with_the_store_fails(kit, cells):
    cell, devices = cells["nor4_1"]
    with pytest.raises(LaseError, match="gives Y the level 0, where the store has 1"):
        stack.compare_state(kit, cell, devices, row(cell, "1100", "1", VPWR=1e-16, VGND=-1e-14), fits())


def test_garbled_netlists_fail(kit, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt c A Y VGND VNB\nX0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    with pytest.raises(LaseError, match="X0 does not have four terminals"):
        stack.read_devices(kit, netlist, "c")
    netlist.write_text(".subckt c A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n")
    with pytest.raises(LaseError, match="X0 has no w="):
        stack.read_devices(kit, netlist, "c")
    netlist.write_text(".subckt c A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nofet w=1 l=0.15\n.ends\n")
    with pytest.raises(LaseError, match="no device model 'sky130_fd_pr__nofet'"):
        stack.read_devices(kit, netlist, "c")
    with pytest.raises(LaseError, match="holds no transistor of other"):
        stack.read_devices(kit, CASES / "sky130_fd_sc_hd__nor4_1.spice", "other")
    with pytest.raises(LaseError, match="cannot read netlist"):
        stack.read_devices(kit, tmp_path / "missing.spice", "c")


def test_summary_picks_the_smallest_and_largest_error_in_either_order():
    def item(error):
        comparison = stack.Comparison("c", "tt_025C_1v80", 25.0, 1.8, "s", "A", "VPWR", [], 1.0 + error, 1.0)
        return comparison

    for order in ((0.10, -0.30, 0.02), (0.02, -0.30, 0.10)):
        lines = stack.summary_lines([item(error) for error in order])
        assert lines[-1] == "| c | 25 | 3 | 3 | +2.0% | -30.0% | +10.0% |"


def test_fits_with_a_bad_figure_fail(kit, tmp_path):
    lines = (Path(__file__).parent / "cases" / "fourth_review" / "fits.csv").read_text().splitlines(keepends=True)
    header = next(csv.reader(lines[:1]))
    [hvt] = [line for line in lines if f",{PMOS},p,1.8,25.0," in line]

    def changed(column, value):
        fields = next(csv.reader([hvt]))
        fields[header.index(column)] = value
        text = io.StringIO()
        csv.writer(text, lineterminator="\n").writerow(fields)
        return text.getvalue()

    for bad, message in (
        (changed("swing", "-0.09"), "swing of .* is -0.09"),
        (changed("lambda_d", "-0.1"), "lambda_d of .* is -0.1"),
        (hvt, "a second fit of"),
    ):
        folder = tmp_path / f"store{len(message)}"
        folder.mkdir()
        (folder / "fits.csv").write_text("".join(line for line in lines if line != hvt) + hvt + bad)
        with Store(folder) as store, pytest.raises(LaseError, match=message):
            stack.read_fits(Reader(store, kit), "tt", [])
    with Store(tmp_path / "empty") as store, pytest.raises(LaseError, match="run lase fit first"):
        stack.read_fits(Reader(store, kit), "tt", [])


def test_error_is_relative_to_the_measured_current():
    comparison = stack.Comparison("c", "k", 25.0, 1.8, "s", "A", "VPWR", [], predicted=3.0, measured=2.0)
    assert comparison.error == near(0.5)
    assert math.isnan(stack.Comparison("c", "k", 25.0, 1.8, "s", "A", "VPWR", [], 1.0, 0.0).error)


def predict(build, *words):
    return main(["--build", str(build), "predict", *words])


@pytest.fixture
def fitted_build(fitted, tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(fitted[0], folder)
    return folder


def test_predict_nor4_1_from_a_fresh_store(fitted_build, capsys, tmp_path):
    report = tmp_path / "predict.md"
    assert predict(fitted_build, "--report", str(report), "nor4_1") == 0
    printed = capsys.readouterr().out
    rows = [line for line in printed.splitlines() if line.startswith("| sky130_fd_sc_hd__nor4_1 |") and "VPWR" in line]
    assert len(rows) == 12
    stored = read_table(fitted_build / "results" / "leakage.csv")
    state = stored[(stored["cell"] == "sky130_fd_sc_hd__nor4_1") & (stored["state"] == "1100")
                   & (stored["condition"] == "open") & (stored["temperature"] == 25.0)]
    [measured] = list(state["i_VPWR"])
    [line] = [row for row in rows if "`A&B&!C&!D`" in row and "| 25 |" in row]
    assert f"| {measured:.4g} |" in line
    text = report.read_text()
    assert "eq. 21" in text and "Table 1" in text and "`A&B&!C&!D`" in text


def test_predict_without_the_stack_models_fit_fails_with_its_name(fitted_build, capsys):
    path = fitted_build / "results" / "fits.csv"
    fits = read_table(path)
    fits[fits["model"] != PMOS].to_csv(path, index=False)
    before = snapshot(fitted_build, ["results"], [])
    assert predict(fitted_build, "nor4_1") == 1
    assert "no fit of sky130_fd_pr__pfet_01v8_hvt at 25 C" in capsys.readouterr().err
    assert snapshot(fitted_build, ["results"], []) == before


def test_predict_of_a_cell_without_rows_fails(fitted_build, capsys):
    shutil.copy(CASES / "sky130_fd_sc_hd__a2111oi_2.spice", fitted_build / "extracted")
    assert predict(fitted_build, "a2111oi_2") == 1
    assert "cell sky130_fd_sc_hd__a2111oi_2 is unknown to the results store" in capsys.readouterr().err
