import math
import shutil

import pytest

from lase import kitcheck, kitgap, stack
from lase.cli import main
from lase.errors import LaseError
from lase.kits import get_kit
from lase.store import read_table

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"


def near(value, rel=1e-9):
    return pytest.approx(value, rel=rel, abs=0)


def path(*models):
    devices = tuple(
        stack.Device(f"M{index}", "a", "g", "b", "VNB", model, "p" if "pfet" in model else "n", 1.0, 0.15)
        for index, model in enumerate(models)
    )
    return stack.OffPath(frozenset({"VPWR"}), frozenset({"VGND"}), "single", lower=devices)


def state(cell, when, shipped, total, nwell, channel=math.nan, name="", predicted=math.nan, classes=()):
    return kitgap.GapState(cell, when, shipped, total, nwell, channel, name, predicted, list(classes))


def test_channel_class_of_one_model_and_of_several():
    kit = get_kit("sky130_fd_sc_hd")
    assert kitgap.channel_class(kit, [path(PMOS), path(PMOS, PMOS)]) == ("off pfet_01v8_hvt channel", "p")
    assert kitgap.channel_class(kit, [path(NMOS)]) == ("off nfet_01v8 channel", "n")
    assert kitgap.channel_class(kit, [path(NMOS), path(PMOS)]) == ("", "")
    assert kitgap.channel_class(kit, [path(NMOS, "sky130_fd_pr__special_nfet_01v8")]) == ("", "")
    assert kitgap.channel_class(kit, []) == ("", "")


def test_factor_is_shipped_over_our_part():
    channel = "off pfet_01v8_hvt channel"
    states = [
        state("c", "A", shipped=3e-13, total=2e-12, nwell=1.9e-12, channel=1e-15, name=channel,
              predicted=2e-15, classes=[channel, kitgap.NWELL]),
        state("c", "!A", shipped=1e-13, total=1.2e-13, nwell=1e-16, channel=1.1e-13, name="off nfet_01v8 channel",
              classes=["off nfet_01v8 channel"]),
    ]
    found = {gap.part: gap for gap in kitgap.gaps(states)}
    assert found[channel].factors == [near(300.0)]
    assert found[channel].fitted == [near(150.0)]
    assert found[channel].shares == [near(0.0005)]
    assert found[kitgap.NWELL].factors == [near(3e-13 / 1.9e-12)]
    assert found["off nfet_01v8 channel"].factors == [near(1e-13 / 1.1e-13)]
    assert found["off nfet_01v8 channel"].fitted == []


def test_summary_spans_the_cell_medians_in_either_order():
    part = "off nfet_01v8 channel"
    first = state("a", "A", 2e-12, 1e-12, 0.0, 1e-12, part, classes=[part])
    second = state("b", "A", 5e-12, 1e-12, 0.0, 1e-12, part, classes=[part])
    for order in ([first, second], [second, first]):
        line = kitgap.summary_lines(kitgap.gaps(order))[-1]
        assert line.startswith(f"| {part} | 2 | 2 to 5 | 2 to 5 | 0.9 to 7.5 |")


def test_a_part_that_is_not_positive_fails():
    part = "off nfet_01v8 channel"
    with pytest.raises(LaseError, match="state A has off nfet_01v8 channel -1e-15 W"):
        kitgap.gaps([state("c", "A", 1e-12, 1e-12, 0.0, -1e-15, part, classes=[part])])


def test_the_plot_renders_for_one_cell_and_several():
    part = "off nfet_01v8 channel"
    one = kitgap.gaps([state("c", "A", 2e-12, 1e-12, 0.0, 1e-12, part, classes=[part])])
    assert kitgap.plot(one).startswith(b"\x89PNG")
    several = kitgap.gaps(
        [state(f"cell{index}", "A", 2e-12, 1e-12, 1e-12, 1e-12, part, classes=[part, kitgap.NWELL]) for index in range(6)]
    )
    assert kitgap.plot(several).startswith(b"\x89PNG")


def test_the_nwell_sentence_names_each_cells_smallest_factor_below_one():
    states = [
        state("x__a", "A", 1e-14, 2e-12, 1.9e-12, classes=[kitgap.NWELL]),
        state("x__a", "!A", 5e-12, 2e-12, 1.9e-12, classes=[kitgap.NWELL]),
        state("x__b", "A", 3e-12, 2e-12, 1.9e-12, classes=[kitgap.NWELL]),
    ]
    [line] = kitgap.nwell_lines(kitgap.gaps(states))
    assert line.endswith(f"is a {1e-14 / 1.9e-12:.3g}.")
    assert "b " not in line
    assert kitgap.nwell_lines(kitgap.gaps(states[2:])) == ["No state has a shipped value below its n-well part alone."]


def test_kitgap_of_nor4_1_against_the_shipped_table_by_hand(fitted, kit, tmp_path, capsys):
    build = tmp_path / "build"
    shutil.copytree(fitted[0], build)
    report = tmp_path / "kit_gap.md"
    assert main(["--build", str(build), "kitgap", "--report", str(report), "nor4_1", "ebufn_2"]) == 0
    assert "off pfet_01v8_hvt channel" in capsys.readouterr().out
    assert report.read_text().startswith("# Kit gap") and report.with_suffix(".png").exists()

    # one state worked out directly: the shipped value over VDD times the VPWR current of the stored row
    cell = "sky130_fd_sc_hd__nor4_1"
    shipped_unit = kitcheck.leakage_power_unit(kit.liberty_path("tt_025C_1v80"))[1]
    [value] = [v for when, v in kitcheck.shipped_leakage(kit.liberty_path("tt_025C_1v80"), cell) if when == "A&B&!C&!D"]
    stored = read_table(build / "results" / "leakage.csv")
    [current] = stored[(stored["cell"] == cell) & (stored["when"] == "A&B&!C&!D") & (stored["condition"] == "open")
                       & (stored["temperature"] == 25.0)]["i_VPWR"]
    by_hand = value * shipped_unit / (1.8 * current)
    found = kitgap.study(kit, "tt", [cell], build)
    [gap] = [g for g in found if g.part == "off pfet_01v8_hvt channel"]
    assert gap.factors[gap.states.index("A&B&!C&!D")] == near(by_hand, rel=1e-9)
    assert 10 < by_hand < 10000


def test_kitgap_without_fits_fails_and_writes_nothing(leaked, tmp_path, capsys):
    build = tmp_path / "build"
    shutil.copytree(leaked, build)
    report = tmp_path / "kit_gap.md"
    report.write_text("earlier\n")
    assert main(["--build", str(build), "kitgap", "--report", str(report), "nor4_1"]) == 1
    assert "run lase fit first" in capsys.readouterr().err
    assert report.read_text() == "earlier\n" and not report.with_suffix(".png").exists()
