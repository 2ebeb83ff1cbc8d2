import re
from pathlib import Path

import pytest

from lase import leakage, liberty
from lase.errors import LaseError
from lase.extract import extract_cell
from lase.kits import get_kit
from lase.spice import Deck, run_deck

pytestmark = [pytest.mark.spice, pytest.mark.tools]


@pytest.fixture(scope="module")
def kit():
    return get_kit("sky130_fd_sc_hd")


@pytest.fixture(scope="module")
def build(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("build")
    for cell in ("nor4_1", "ebufn_2"):
        extract_cell(kit, kit.full_name(cell), folder)
    return folder


@pytest.fixture(scope="module")
def voltages(kit):
    return leakage.supply_voltages(kit, liberty.read_header(kit), 1.8)


def measured(kit, build, voltages, cell, temperatures):
    [(cdl, netlist)] = leakage.load_cells(kit, [cell], build)
    job = leakage.leakage_deck(kit, "tt", cdl, netlist, voltages, 1.8, temperatures)
    result = run_deck(job.deck, build / "cache")
    return job, result, leakage.measure(kit, "tt", job, result, voltages, 1.8)


def test_temperature_loop_matches_temp_card(kit, build, voltages):
    job, _, rows = measured(kit, build, voltages, "nor4_1", [25.0, 110.0])
    [looped] = [r for r in rows if r["state"] == "1000" and r["temperature"] == 110.0 and r["condition"] == "open"]
    text = job.deck.text
    control = text.index(".control")
    sources = "\n".join(f"alter v{pin} dc={1.8 * bit:g}" for pin, bit in zip("ABCD", (1, 0, 0, 0)))
    single = (
        text[:control]
        + ".temp 110\n.control\nset filetype=binary\n"
        + sources
        + "\nop\nwrite leakage.raw\n.endc\n.end\n"
    )
    deck = Deck("temp card", single, copies=job.deck.copies, raw="leakage.raw", vectors=("i(vVPWR)", "i(vVPB)"))
    plot = run_deck(deck, build / "cache").plots[0]
    direct = -1.8 * (float(plot["i(vVPWR)"][0]) + float(plot["i(vVPB)"][0]))
    assert looped["power_total"] == pytest.approx(direct, rel=1e-3)


def test_ebufn_disabled_states_float_at_both_temperatures(kit, build, voltages):
    _, _, rows = measured(kit, build, voltages, "ebufn_2", [25.0, 110.0])
    opened = [r for r in rows if r["condition"] == "open"]
    for row in opened:
        expected = "Z" if row["in_TE_B"] == 1 else str(row["in_A"])
        assert row["level_Z"] == expected, (row["temperature"], row["state"])
    hot = [r for r in opened if r["temperature"] == 110.0 and r["in_TE_B"] == 1]
    inside_band = [r for r in hot if min(r["v_Z"], 1.8 - r["v_Z"]) < 0.18]
    assert inside_band, "at 110 C a floating Z rests inside the driven band, which the current rule must overrule"


def test_nor4_states_pass_the_gmin_check(kit, build, voltages):
    _, _, rows = measured(kit, build, voltages, "nor4_1", [25.0, 110.0])
    opened = [r for r in rows if r["condition"] == "open"]
    assert len(opened) == 32
    assert not any(r["below_floor"] for r in opened)


def test_nor4_state_power_equals_sum_of_sources(kit, build, voltages):
    _, result, rows = measured(kit, build, voltages, "nor4_1", [25.0, 110.0])
    [row] = [r for r in rows if r["state"] == "1000" and r["temperature"] == 25.0 and r["condition"] == "open"]
    by_hand = 1.8 * row["i_VPWR"] + 1.8 * row["i_VPB"] + 0.0 * row["i_VGND"] + 0.0 * row["i_VNB"] + 1.8 * row["i_A"]
    assert row["power_total"] == pytest.approx(by_hand, rel=1e-12)
    assert row["power_total"] == pytest.approx(row["power_channel"] + row["power_nwell"] + row["power_pwell"] + row["power_gate"])
    # kirchhoff at the cell's terminals
    total_current = row["i_VPWR"] + row["i_VPB"] + row["i_VGND"] + row["i_VNB"] + row["i_A"] + row["i_B"] + row["i_C"] + row["i_D"]
    assert abs(total_current) < 1e-3 * row["i_VPB"]


def test_leak_refuses_latch(kit, build):
    with pytest.raises(LaseError, match="not built yet"):
        leakage.load_cells(kit, ["dlxtp_1"], build)


def test_leak_refuses_unknown_cell(kit, build):
    with pytest.raises(LaseError, match="unknown cell"):
        leakage.load_cells(kit, ["nor9_1"], build)


def test_leak_refuses_missing_netlist(kit, tmp_path):
    with pytest.raises(LaseError, match="run lase extract"):
        leakage.load_cells(kit, ["nor4_1"], tmp_path)
