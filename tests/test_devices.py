import contextlib
import io
import json
import math
import shutil
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import constants

from lase import devices
from lase.cli import main
from lase.devices import Device, FitJob, Geometry
from lase.errors import LaseError
from lase.spice import Deck, Plot, check_one_thread, read_raw, run_decks
from lase.store import read_table
from snapshots import snapshot

NFET = "sky130_fd_pr__nfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
VDD = 1.8
NAMES = ["v(v-sweep)", "i(vs)", "i(vd)", "i(vb)", "i(vg)"]


def thermal(temperature: float) -> float:
    return constants.k * (temperature + constants.zero_Celsius) / constants.e


# synthetic sweeps

def channel(gate, drain, temperature, factor=1.4, dibl=0.05, kink=0.4):
    """A channel current that follows eq. 16 with DIBL up to a kink in |Vgs|, and rises slowly in ln I above it."""
    slope = 1 / (factor * thermal(temperature))
    gate = np.asarray(gate, dtype=float)
    below = 1e-13 * np.exp(slope * (np.minimum(gate, kink) + dibl * drain)) * (1 - np.exp(-drain / thermal(temperature)))
    return below * (1 + 2.0 * np.maximum(gate - kink, 0.0))


def synthetic_plot(polarity, voltage, source, body=1e-12):
    """A plot as the deck writes it: signed sweep values and the current of each source, into its + node."""
    sign = 1 if polarity == "n" else -1
    voltage = np.asarray(voltage, dtype=float)
    source = np.asarray(source, dtype=float)
    drain = source + body
    data = np.column_stack([sign * voltage, sign * source, -sign * drain, sign * np.full_like(source, body), 0 * source])
    return Plot("dc", "synthetic", list(NAMES), data)


def synthetic_fit(polarity, temperatures=(25.0, 110.0), spoil=None, **shape):
    """The fits of a synthetic deck; spoil(temperature, sweep, plot) may change a plot before it is measured."""
    gate = np.round(np.arange(-VDD, VDD + 1e-9, devices.STEP), 6)
    drain = np.round(np.arange(0, VDD + 1e-9, devices.STEP), 6)
    manifest, plots = [], []
    for temperature in temperatures:
        for sweep in devices.SWEEPS:
            if sweep == "drain":
                plot = synthetic_plot(polarity, drain, channel(0.0, drain, temperature, **shape))
            else:
                level = VDD if sweep == "gate" else devices.LOW_DRAIN
                plot = synthetic_plot(polarity, gate, channel(gate, level, temperature, **shape))
            if spoil is not None:
                plot = spoil(temperature, sweep, plot)
            manifest.append({"temperature": temperature, "sweep": sweep})
            plots.append(plot)
    model = NFET if polarity == "n" else PFET_HVT
    job = FitJob(model, polarity, Geometry(1.0, 0.15, "synthetic"), Deck(name="synthetic", text="", manifest=manifest))
    kit = SimpleNamespace(name="sky130_fd_sc_hd")
    return devices.measure(kit, "tt", job, SimpleNamespace(plots=plots, key="synthetic"), VDD)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_synthetic_sweeps_give_back_their_slope_factor_and_dibl(polarity):
    for fit in synthetic_fit(polarity, factor=1.4, dibl=0.05):
        row, vt = fit.row, thermal(fit.temperature)
        assert row["slope_factor"] == pytest.approx(1.4, rel=0.005)
        assert row["swing"] == pytest.approx(math.log(10) * 1.4 * vt, rel=0.005)
        assert row["slope_factor_50mv"] == pytest.approx(1.4, rel=0.005)
        assert row["dibl_exponent"] == pytest.approx(0.05 / (1.4 * vt), rel=0.005)
        assert row["lambda_d"] == pytest.approx(0.05, rel=0.005)
        # the shift also holds the factor 1 - exp(-Vds/vT) of eq. 16 at 50 mV
        by_hand = 0.05 + 1.4 * vt * -math.log(1 - math.exp(-devices.LOW_DRAIN / vt)) / (VDD - devices.LOW_DRAIN)
        assert row["lambda_d_shift"] == pytest.approx(by_hand, rel=0.005)
        off = 1e-13 * math.exp(0.05 * VDD / (1.4 * vt))
        assert row["off_current"] == pytest.approx(off, rel=0.005)
        assert row["off_current_fit"] == pytest.approx(off, rel=0.005)
        assert row["slope_high"] == pytest.approx(0.4 - devices.STEP)
        assert row["dibl_low"] >= devices.DIBL_START * vt and row["dibl_high"] == pytest.approx(VDD)


def test_a_different_slope_factor_is_told_apart():
    assert synthetic_fit("n", factor=1.6)[0].row["slope_factor"] == pytest.approx(1.6, rel=0.005)
    assert synthetic_fit("n", factor=1.6)[0].row["slope_factor"] != pytest.approx(1.4, rel=0.05)


def test_a_sweep_without_a_subthreshold_region_fails():
    def ohmic(temperature, sweep, plot):
        if temperature == 110.0 and sweep == "gate_50mv":
            voltage = plot.data[:, 0] * -1
            return synthetic_plot("p", voltage, 1e-6 * np.maximum(voltage + 0.5, 0.0))
        return plot

    with pytest.raises(LaseError, match=rf"^{PFET_HVT} at 110 C, Vgs sweep at \|Vds\| = 50 mV: no subthreshold region"):
        synthetic_fit("p", spoil=ohmic)


def test_a_current_that_never_rises_above_the_floor_fails():
    def quiet(temperature, sweep, plot):
        if sweep == "gate":
            plot.data[:, 1] = 1e-16
        return plot

    with pytest.raises(LaseError, match=rf"^{NFET} at 25 C, Vgs sweep at \|Vds\| = 1.8 V: no subthreshold region"):
        synthetic_fit("n", spoil=quiet)


def test_a_nan_fails_naming_the_model_and_sweep():
    def spoiled(temperature, sweep, plot):
        if temperature == 110.0 and sweep == "drain":
            plot.data[200, 1] = np.nan
        return plot

    with pytest.raises(LaseError, match=rf"^{NFET} at 110 C, Vds sweep at Vgs = 0: i\(vs\) is nan at point 200"):
        synthetic_fit("n", spoil=spoiled)


# the range rule

def test_the_range_rule_at_its_ten_percent_limit():
    steepest = 0.080
    inside, past = steepest * 1.1 * (1 - 1e-9), steepest * 1.1 * (1 + 1e-9)
    swing = np.array([np.inf, past, inside, steepest, inside, inside, past, inside, np.inf])
    assert devices.fit_range(swing) == (2, 5)
    swing = np.array([np.inf, inside, inside, steepest, inside, past, np.inf])
    assert devices.fit_range(swing) == (1, 4)


def stretch(points: int, step: float):
    """A sweep whose local swing is that of one exponential at exactly the given number of points.

    The points before it are under the swing floor, and above it ln I rises a tenth as fast.
    """
    voltage = np.round(np.arange(40) * step, 9)
    logs = np.log(1e-14) + 25.0 * voltage
    start, end = 10, 10 + points + 1
    logs[end:] = logs[end] + 2.5 * (voltage[end:] - voltage[end])
    current = np.exp(logs)
    current[:start] = 1e-17
    return voltage, current


@pytest.mark.parametrize(
    "points, step, passes",
    [(5, 0.020, True), (4, 0.020, False), (11, 0.005, True), (10, 0.005, False)],
    ids=["5_points", "4_points", "50_mV", "45_mV"],
)
def test_the_least_points_and_span_of_a_range(points, step, passes):
    voltage, current = stretch(points, step)
    if passes:
        line = devices.subthreshold_fit(voltage, current, "synthetic")
        assert line.points == points and line.slope == pytest.approx(25.0, rel=1e-9)
    else:
        with pytest.raises(LaseError, match="synthetic: no subthreshold region"):
            devices.subthreshold_fit(voltage, current, "synthetic")


# geometry

def n_device(width, length=0.15, model=NFET):
    return Device(model, "n", width, length)


def test_the_most_used_geometry_wins():
    geometry = devices.choose_geometry(NFET, "n", [n_device(0.42), n_device(0.65), n_device(0.65)])
    assert (geometry.width, geometry.length) == (0.65, 0.15)
    assert geometry.text == "most used of its 3 devices in the netlists, 2 of them"


@pytest.mark.parametrize("order", [1, -1], ids=["smaller_first", "larger_first"])
def test_a_tie_goes_to_the_smaller_width_then_length(order):
    pool = [n_device(0.65), n_device(0.65), n_device(0.42), n_device(0.42)][::order]
    assert devices.choose_geometry(NFET, "n", pool).width == 0.42
    pool = [n_device(0.42, 0.18), n_device(0.42, 0.15)][::order]
    assert devices.choose_geometry(NFET, "n", pool).length == 0.15


def test_a_model_in_no_netlist_takes_the_geometry_of_its_polarity():
    pool = [n_device(0.65), n_device(0.65), n_device(0.36, model="sky130_fd_pr__special_nfet_01v8"),
            Device(PFET_HVT, "p", 1.0, 0.15)]
    geometry = devices.choose_geometry("sky130_fd_pr__nfet_01v8_lvt", "n", pool)
    assert (geometry.width, geometry.length) == (0.65, 0.15)
    assert geometry.text == "not in the netlists, so the most used of their 3 n-channel devices, 2 of them"


def test_no_device_of_the_polarity_fails():
    with pytest.raises(LaseError, match="^sky130_fd_pr__pfet_01v8: no netlist"):
        devices.choose_geometry("sky130_fd_pr__pfet_01v8", "p", [n_device(0.65)])


def test_netlist_devices_read_continued_lines_and_fail_on_an_unknown_model(kit, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(
        ".subckt cell A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1\n+ w=0.42 l=0.15\nC0 A Y 0.1f\n.ends\n"
    )
    assert devices.netlist_devices(kit, [netlist]) == [Device(NFET, "n", 0.42, 0.15)]
    netlist.write_text(".subckt cell A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nofet_01v8 w=0.42 l=0.15\n.ends\n")
    with pytest.raises(LaseError, match=rf"^{netlist} line 2: .*'sky130_fd_pr__nofet_01v8'"):
        devices.netlist_devices(kit, [netlist])


# the deck

def test_the_deck_sets_every_temperature_without_reset(kit):
    deck = devices.fit_deck(kit, "tt", PFET_HVT, "p", Geometry(1.0, 0.15, ""), VDD, [25.0, 110.0])
    check_one_thread(deck)
    control = deck.text.split(".control\n", 1)[1].splitlines()
    assert control[:3] == ["set num_threads=1", "set filetype=binary", "set appendwrite"]
    assert [line for line in control if line.startswith("option temp")] == ["option temp=25", "option temp=110"]
    assert "reset" not in control
    assert "dc vg 1.8 -1.8 -0.005" in control and "dc vd 0 -1.8 -0.005" in control
    assert "alter vd dc=-1.8" in control and "alter vd dc=-0.05" in control
    assert deck.plots == 6 and [entry["sweep"] for entry in deck.manifest[:3]] == list(devices.SWEEPS)
    assert ".option gmin=1e-18 abstol=1e-18" in deck.text


@pytest.mark.spice
def test_the_second_temperature_of_a_deck_runs_at_that_temperature(kit, tmp_path):
    geometry = Geometry(0.65, 0.15, "")
    both = devices.fit_deck(kit, "tt", NFET, "n", geometry, VDD, [25.0, 110.0])
    alone = devices.fit_deck(kit, "tt", NFET, "n", geometry, VDD, [110.0])
    text = alone.text.replace("option temp=110\n", "").replace("\n.control\n", "\n.temp 110\n.control\n")
    assert "option temp" not in text
    two, one = run_decks([both, replace(alone, text=text)], tmp_path / "cache")
    index = int(np.argmin(np.abs(one.plots[0]["v(v-sweep)"])))
    at_110 = two.plots[3]["i(vs)"][index]
    assert at_110 == one.plots[0]["i(vs)"][index]
    assert at_110 > 10 * two.plots[0]["i(vs)"][index]


@pytest.mark.spice
def test_a_missing_raw_file_fails_naming_the_model(kit, tmp_path):
    deck = devices.fit_deck(kit, "tt", NFET, "n", Geometry(0.65, 0.15, ""), VDD, [25.0])
    lost = replace(deck, text=deck.text.replace(f"write {devices.RAW} ", "write elsewhere.raw "))
    job = FitJob(NFET, "n", Geometry(0.65, 0.15, ""), lost)
    with pytest.raises(LaseError, match=rf"^{NFET}: ngspice wrote no raw file"):
        devices.run_fit_decks([job], tmp_path / "cache", VDD)


@pytest.mark.spice
def test_an_infinite_current_written_by_ngspice_fails_naming_the_model_and_sweep(kit, tmp_path):
    deck = devices.fit_deck(kit, "tt", NFET, "n", Geometry(0.65, 0.15, ""), VDD, [25.0])
    write = f"write {devices.RAW} "
    before, between, after = deck.text.split(write, 2)
    # ngspice writes -inf for the log of zero, here into the source current of the second sweep
    text = before + write + between + "let vs#branch = ln(vs#branch - vs#branch)\n" + write + after
    job = FitJob(NFET, "n", Geometry(0.65, 0.15, ""), replace(deck, text=text))
    message = rf"^{NFET} at 25 C, Vgs sweep at \|Vds\| = 50 mV: non-finite value in i\(vs\) of plot 1 "
    with pytest.raises(LaseError, match=message):
        devices.run_fit_decks([job], tmp_path / "cache", VDD)


# runs of lase fit

def fit(build, *words):
    return main(["--build", str(build), "fit", "--reports", str(build / "reports"), *words])


@pytest.fixture
def build(fitted, tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(fitted[0], folder)
    return folder


def one_line(capsys) -> str:
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("lase fit: "), error
    return error[0].removeprefix("lase fit: ")


def sweep_of(build: Path, row, sweep: str):
    """The sweep of a stored row, read from the raw file of its deck in the cache."""
    folder = build / "cache" / row["cache_key"]
    manifest = json.loads((folder / "manifest.json").read_text())
    [index] = [n for n, entry in enumerate(manifest) if entry == {"temperature": row["temperature"], "sweep": sweep}]
    plot = read_raw(folder / devices.RAW)[index]
    sign = 1 if row["polarity"] == "n" else -1
    return sign * plot["v(v-sweep)"], np.abs(plot["i(vs)"])


def two_points(voltage, current, low, high):
    """The sweep points nearest a quarter and three quarters of the way from low to high."""
    first = int(np.argmin(np.abs(voltage - (low + (high - low) / 4))))
    second = int(np.argmin(np.abs(voltage - (low + 3 * (high - low) / 4))))
    return voltage[first], current[first], voltage[second], current[second]


@pytest.mark.spice
@pytest.mark.tools
def test_the_models_of_the_stored_cells_are_fitted_besides_the_named(fitted):
    folder, out = fitted
    fits = read_table(folder / "results" / "fits.csv")
    assert list(fits.columns) == list(devices.COLUMNS)
    expected = sorted([NFET, "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8", PFET_HVT] * 2)
    assert sorted(fits["model"]) == expected
    hvt = fits[fits["model"] == PFET_HVT]
    assert list(hvt["temperature"]) == [25.0, 110.0] and set(hvt["polarity"]) == {"p"}
    assert (hvt["width"].iloc[0], hvt["length"].iloc[0]) == (1.0, 0.15)
    assert hvt["geometry"].iloc[0].startswith("most used of its 10 devices in the netlists, 6 of them")
    assert fits[fits["model"] == "sky130_fd_pr__pfet_01v8"]["geometry"].iloc[0].startswith("not in the netlists")
    report = (folder / "reports" / "fit.md").read_text()
    for model in set(expected):
        short = model.removeprefix("sky130_fd_pr__")
        assert f"](fit_{short}.png)" in report and (folder / "reports" / f"fit_{short}.png").is_file()
        assert report.count(f"| {model} | ") == 2
    assert f"{PFET_HVT} at 25 C: n " in out


@pytest.mark.spice
@pytest.mark.tools
def test_a_fitted_swing_and_lambda_d_against_two_points_of_the_raw_sweep(fitted):
    folder, _ = fitted
    fits = read_table(folder / "results" / "fits.csv")
    row = fits[(fits["model"] == NFET) & (fits["temperature"] == 25.0)].iloc[0]
    gate, current = sweep_of(folder, row, "gate")
    v1, i1, v2, i2 = two_points(gate, current, row["slope_low"], row["slope_high"])
    swing = (v2 - v1) / math.log10(i2 / i1)
    assert row["swing"] == pytest.approx(swing, rel=0.05)
    drain, current = sweep_of(folder, row, "drain")
    v1, i1, v2, i2 = two_points(drain, current, row["dibl_low"], row["dibl_high"])
    lambda_d = math.log(i2 / i1) / (v2 - v1) * swing / math.log(10)
    assert row["lambda_d"] == pytest.approx(lambda_d, rel=0.05)


@pytest.mark.spice
@pytest.mark.tools
def test_an_unknown_model_fails_with_its_name(build, capsys):
    before = snapshot(build, files=("reports/fit.md",))
    assert fit(build, "nfet_01v8", "nofet_01v8") == 1
    assert "'nofet_01v8'" in one_line(capsys)
    assert snapshot(build, files=("reports/fit.md",)) == before


@pytest.mark.spice
@pytest.mark.tools
def test_a_stored_cell_without_its_netlist_fails_with_its_name(build, capsys):
    (build / "extracted" / "sky130_fd_sc_hd__ebufn_2.spice").unlink()
    before = snapshot(build, files=("reports/fit.md",))
    assert fit(build) == 1
    assert one_line(capsys).startswith("sky130_fd_sc_hd__ebufn_2 is in ")
    assert snapshot(build, files=("reports/fit.md",)) == before


def empty_store(build: Path) -> Path:
    """A build whose store holds no cell, only the header of leakage.csv."""
    (build / "results").mkdir(parents=True)
    header = (Path(__file__).parent / "cases" / "minstate" / "small.csv").read_text().splitlines(keepends=True)[0]
    (build / "results" / "leakage.csv").write_text(header)
    return build


def test_no_model_to_fit_fails(tmp_path, capsys):
    assert fit(empty_store(tmp_path)) == 1
    assert one_line(capsys).startswith("no model to fit")
    assert not (tmp_path / "results" / "fits.csv").exists()


def test_a_named_model_without_a_netlist_device_of_its_polarity_fails(tmp_path, capsys):
    assert fit(empty_store(tmp_path), "pfet_01v8") == 1
    assert one_line(capsys).startswith("sky130_fd_pr__pfet_01v8: no netlist")


def test_fit_without_a_store_says_that_the_store_is_missing(tmp_path, capsys):
    assert fit(tmp_path, "nfet_01v8") == 1
    assert one_line(capsys) == f"results store {tmp_path / 'results' / 'leakage.csv'} does not exist; run lase leak first"
    assert not (tmp_path / "results").exists()


def test_a_bad_temperature_is_a_usage_error(tmp_path, capsys):
    assert fit(tmp_path, "--temp", "25,hot", "nfet_01v8") == 2
    assert "--temp takes plain decimal numbers" in one_line(capsys)
