import dataclasses
import shutil
from pathlib import Path

import pytest

from lase import devices, leakage, liberty, scale
from lase.cli import main
from lase.errors import LaseError
from lase.liberty import CellData, PinData, corner_header, merge, pg_pins, write_fragment
from snapshots import snapshot

CASES = Path(__file__).parent / "cases" / "fourth_review"
NOTE = "written by lase leak from build/results/leakage.csv"
SPAN = "the conditions of the shipped corners of sky130_fd_sc_hd, which span -40 C to 100 C and 1.28 V to 1.95 V."
MODELS = "the model temperature range of sky130_fd_sc_hd, -40 C to 125 C"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
HOT = "tt_110C_1v80"
NOMINAL = "tt_025C_1v80"
BUILT = ("results", "fragments", "lib", "reports")


class DeckStarted(Exception):
    pass


def refuse_decks(*args, **kwargs):
    raise DeckStarted


def nor2(kit):
    pins = [PinData("A", "input"), PinData("B", "input"), PinData("Y", "output", "!(A|B)")]
    leakage_values = [("!A&!B", 2.113e-12), ("!A&B", 4.871e-12), ("A&!B", 3.905e-12), ("A&B", 7.62e-13)]
    return CellData("sky130_fd_sc_hd__nor2_1", 4.5, pins, pg_pins(kit), leakage_values)


def notes(capsys) -> list:
    """The lines of standard error that name conditions, apart from the progress bars of the decks."""
    return [line for line in capsys.readouterr().err.splitlines() if "outside" in line]


def first_comment(path: Path) -> str:
    text = path.read_text()
    return text[: text.index("*/") + 2]


# span of the shipped corners

def test_the_span_of_the_shipped_corners_comes_from_every_shipped_header(kit):
    paths = kit.shipped_liberty_paths()
    assert kit.liberty_path(kit.nominal_liberty) in paths
    assert liberty.shipped_span(kit) == liberty.Span((-40.0, 100.0), (1.28, 1.95))


def test_any_shipped_file_has_its_header_read(kit):
    [path] = [path for path in kit.shipped_liberty_paths() if path.name == "sky130_fd_sc_hd__ss_n40C_1v28.lib"]
    header = liberty.read_file_header(path)
    assert header.get_groups("cell") == []
    assert header.get_attribute("nom_temperature") == -40.0
    assert header.get_attribute("nom_voltage") == 1.28


@pytest.mark.parametrize(
    "temperature, vdd, outside",
    [
        (100, 1.8, None), (101, 1.8, "101 C is"), (-40, 1.8, None), (-41, 1.8, "-41 C is"),
        (25, 1.28, None), (25, 1.27, "1.27 V is"), (25, 1.95, None), (25, 1.96, "1.96 V is"),
    ],
    ids=["100C", "101C", "n40C", "n41C", "1v28", "1v27", "1v95", "1v96"],
)
def test_the_note_at_each_limit_of_the_span(kit, temperature, vdd, outside):
    note = liberty.conditions_note(kit, [25, temperature], vdd)
    assert note == ("" if outside is None else f"{outside} outside {SPAN}")


def test_the_note_names_every_value_outside_the_span(kit):
    assert liberty.conditions_note(kit, [-41, 25, 110], 1.2) == f"-41 C, 110 C and 1.2 V are outside {SPAN}"


def fake_kit(kit, tmp_path, monkeypatch, files: dict):
    folder = tmp_path / "pdk" / "fake" / "lib"
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return dataclasses.replace(kit, pdk="fake", shipped_liberty="lib/*.lib")


@pytest.mark.parametrize("order", [1, -1], ids=["cold_first", "hot_first"])
def test_the_span_takes_the_extremes_of_every_header_in_either_order(kit, tmp_path, monkeypatch, order):
    texts = [(CASES / "shipped_cold.lib").read_text(), (CASES / "shipped_hot.lib").read_text()][::order]
    fake = fake_kit(kit, tmp_path, monkeypatch, {"a.lib": texts[0], "b.lib": texts[1]})
    # the hot file's second operating conditions reach 70 C and 1.95 V
    assert liberty.shipped_span(fake) == liberty.Span((-10.0, 70.0), (1.5, 1.95))


def test_the_span_is_read_from_the_header_and_not_the_file_name(kit, tmp_path, monkeypatch):
    hot = (CASES / "shipped_hot.lib").read_text()
    fake = fake_kit(kit, tmp_path, monkeypatch, {"fake__tt_025C_1v80.lib": hot})
    assert liberty.shipped_span(fake) == liberty.Span((60.0, 70.0), (1.9, 1.95))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("    nom_temperature : 60.0;\n", "", "has no nom_temperature attribute"),
        ("    nom_voltage : 1.9;\n", "", "has no nom_voltage attribute"),
        ("        temperature : 70.0;\n", "", "operating_conditions ff_070C_1v95 has no temperature attribute"),
        ("        voltage : 1.95;\n", "", "operating_conditions ff_070C_1v95 has no voltage attribute"),
        ("nom_voltage : 1.9;", 'nom_voltage : "high";', 'has nom_voltage "high" in quotes, not a finite number'),
        ("temperature : 70.0;", 'temperature : "hot";', 'has temperature "hot" in quotes, not a finite number'),
        ("nom_voltage : 1.9;", "nom_voltage :: 1.9;", "cannot parse Liberty"),
        ('    cell ("fake__inv_1") {\n        area : 1.0;\n    }\n', "", "no cell group found"),
    ],
    ids=[
        "no_nom_temperature", "no_nom_voltage", "no_temperature", "no_voltage", "garbled_nom_voltage",
        "garbled_temperature", "unparsed", "no_cell",
    ],
)
def test_a_shipped_header_without_its_conditions_fails(kit, tmp_path, monkeypatch, old, new, message):
    text = (CASES / "shipped_hot.lib").read_text()
    assert text.count(old) == 1
    fake = fake_kit(kit, tmp_path, monkeypatch, {"a.lib": (CASES / "shipped_cold.lib").read_text(), "b.lib": text.replace(old, new)})
    with pytest.raises(LaseError) as raised:
        liberty.shipped_span(fake)
    assert str(tmp_path / "pdk" / "fake" / "lib" / "b.lib") in str(raised.value)
    assert message in str(raised.value)


def test_a_shipped_header_without_operating_conditions_fails(kit, tmp_path, monkeypatch):
    text = (CASES / "shipped_cold.lib").read_text()
    start, end = text.index("    operating_conditions"), text.index("    cell")
    fake = fake_kit(kit, tmp_path, monkeypatch, {"a.lib": text[:start] + text[end:]})
    with pytest.raises(LaseError, match="header has no operating_conditions group"):
        liberty.shipped_span(fake)


def test_a_kit_without_shipped_liberty_fails(kit, tmp_path, monkeypatch):
    fake = fake_kit(kit, tmp_path, monkeypatch, {"a.txt": "no Liberty"})
    with pytest.raises(LaseError, match=r"kit sky130_fd_sc_hd: no shipped Liberty matches .*/fake/lib/\*\.lib"):
        liberty.shipped_span(fake)


# header comments

def test_a_fragment_and_library_outside_the_span_say_so_in_their_comment(kit, tmp_path):
    hot = tmp_path / "hot" / "nor2.lib"
    write_fragment(corner_header(kit, "tt", 110, 1.8), nor2(kit), hot, NOTE)
    assert first_comment(hot) == f"/* {NOTE}\n   110 C is outside {SPAN} */"
    merged = tmp_path / "hot.lib"
    merge([hot], merged)
    assert first_comment(merged) == f"/* written by lase merge from\n   {hot}\n   110 C is outside {SPAN} */"


def test_a_fragment_inside_the_span_has_no_note(kit, tmp_path):
    for temperature, vdd in ((100, 1.8), (-40, 1.28), (25, 1.95)):
        path = tmp_path / f"{temperature}_{vdd}.lib"
        write_fragment(corner_header(kit, "tt", temperature, vdd), nor2(kit), path, NOTE)
        assert first_comment(path) == f"/* {NOTE} */"


# model temperature range

def test_the_model_range_at_its_limits(kit):
    kit.check_model_temperatures([-40, 25, 125])
    for temperature in (-41, 126):
        with pytest.raises(LaseError) as raised:
            kit.check_model_temperatures([25, temperature])
        assert str(raised.value) == f"{temperature} C is outside {MODELS}"


# command runs

def copied(source: Path, tmp_path: Path) -> Path:
    folder = tmp_path / "build"
    shutil.copytree(source, folder)
    return folder


@pytest.mark.spice
@pytest.mark.tools
@pytest.mark.parametrize("temperatures", ["25,400", "25,126", "-41,25"])
@pytest.mark.parametrize("command, module, name", [("leak", leakage, "ebufn_2"), ("fit", devices, "nfet_01v8")])
def test_a_temperature_outside_the_models_is_refused_before_any_deck(
    leaked, tmp_path, capsys, monkeypatch, command, module, name, temperatures
):
    build = copied(leaked, tmp_path)
    monkeypatch.setattr(module, "run_decks", refuse_decks)
    reports = tmp_path / "reports"
    before = snapshot(build, BUILT)
    assert main(["--build", str(build), command, "--temp", temperatures, "--reports", str(reports), name]) == 1
    outside = [word for word in temperatures.split(",") if word != "25"][0]
    assert capsys.readouterr().err == f"lase {command}: {outside} C is outside {MODELS}\n"
    assert snapshot(build, BUILT) == before
    assert not reports.exists()


@pytest.mark.spice
@pytest.mark.tools
@pytest.mark.parametrize("command, module, name", [("leak", leakage, "ebufn_2"), ("fit", devices, "nfet_01v8")])
def test_the_limits_of_the_models_are_taken(leaked, tmp_path, monkeypatch, command, module, name):
    build = copied(leaked, tmp_path)
    monkeypatch.setattr(module, "run_decks", refuse_decks)
    with pytest.raises(DeckStarted):
        main(["--build", str(build), command, "--temp", "-40,25,125", "--reports", str(tmp_path / "reports"), name])


@pytest.mark.spice
@pytest.mark.tools
def test_leak_notes_the_corner_outside_the_shipped_corners(leaked, tmp_path, capsys):
    build = copied(leaked, tmp_path)
    assert main(["--build", str(build), "leak", "--reports", str(tmp_path / "reports"), "ebufn_2"]) == 0
    note = f"110 C is outside {SPAN}"
    assert notes(capsys) == [note]
    for corner, noted in ((HOT, True), (NOMINAL, False)):
        paths = [build / "fragments" / corner / f"{EBUFN}.lib", build / "lib" / corner / f"sky130_fd_sc_hd__{corner}.lib"]
        for path in paths:
            assert (f"\n   {note} */" in first_comment(path)) is noted, path


@pytest.mark.spice
@pytest.mark.tools
def test_fit_notes_a_temperature_outside_the_shipped_corners(fitted, tmp_path, capsys):
    build = copied(fitted[0], tmp_path)
    reports = tmp_path / "reports"
    models = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"]
    assert main(["--build", str(build), "fit", "--reports", str(reports), *models]) == 0
    note = f"110 C is outside {SPAN}"
    assert notes(capsys) == [note]
    assert f"cells in {build / 'results' / 'leakage.csv'}. {note}\n" in (reports / "fit.md").read_text()
    assert main(["--build", str(build), "fit", "--temp", "25", "--reports", str(reports), *models]) == 0
    assert notes(capsys) == []
    assert "outside the conditions" not in (reports / "fit.md").read_text()


@pytest.mark.spice
@pytest.mark.tools
@pytest.mark.parametrize(
    "temperature, reach", [("121", "130"), ("-40", "-45"), ("130", "135")], ids=["121C", "n40C", "130C"]
)
def test_scale_refuses_a_grid_outside_the_models_before_any_deck(leaked, tmp_path, capsys, monkeypatch, temperature, reach):
    build = copied(leaked, tmp_path)
    monkeypatch.setattr(scale, "run_decks", refuse_decks)
    reports = tmp_path / "reports"
    before = snapshot(build, BUILT)
    command = ["--build", str(build), "scale", "--temp", temperature, "--vdd", "1.8", "--reports", str(reports), "ebufn_2"]
    assert main(command) == 1
    message = f"--temp {temperature}: its grid reaches {reach} C, which is outside {MODELS}"
    assert capsys.readouterr().err == f"lase scale: {message}\n"
    assert snapshot(build, BUILT) == before
    assert not reports.exists()


@pytest.mark.spice
@pytest.mark.tools
@pytest.mark.parametrize("temperature", ["120", "-39"])
def test_scale_takes_a_grid_at_the_limits_of_the_models(leaked, tmp_path, monkeypatch, temperature):
    build = copied(leaked, tmp_path)
    monkeypatch.setattr(scale, "run_decks", refuse_decks)
    with pytest.raises(DeckStarted):
        main(["--build", str(build), "scale", "--temp", temperature, "--vdd", "1.8", "--reports", str(tmp_path), "ebufn_2"])


@pytest.mark.spice
@pytest.mark.tools
def test_scale_notes_a_derived_corner_outside_the_shipped_corners(leaked, tmp_path, capsys):
    build = copied(leaked, tmp_path)
    reports = tmp_path / "reports"
    command = ["--build", str(build), "scale", "--temp", "105", "--vdd", "1.8", "--reports", str(reports), "ebufn_2"]
    assert main(command) == 0
    note = f"105 C is outside {SPAN}"
    assert notes(capsys) == [note]
    assert f"at tt_105C_1v80, extracted netlists. {note}\n" in (reports / "scale_tt_105C_1v80.md").read_text()
    corner = "tt_105C_1v80"
    for path in (build / "fragments" / corner / f"{EBUFN}.lib", build / "lib" / corner / f"sky130_fd_sc_hd__{corner}.lib"):
        assert first_comment(path).endswith(f"\n   {note} */")
