from dataclasses import replace

import pytest

from lase import leakage, liberty, states
from lase.errors import LaseError
from lase.spice import Deck, run_deck
from lase.store import read_table

pytestmark = [pytest.mark.spice, pytest.mark.tools]


@pytest.fixture(scope="module")
def build(extracted):
    return extracted("nor4_1", "ebufn_2", "clkinv_8", "dlxtp_1")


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
        + ".temp 110\n.control\nset num_threads=1\nset filetype=binary\n"
        + sources
        + "\nop\nwrite leakage.raw\n.endc\n.end\n"
    )
    deck = Deck("temp card", single, copies=job.deck.copies, raw="leakage.raw", vectors=("i(vVPWR)", "i(vVPB)"))
    plot = run_deck(deck, build / "cache").plots[0]
    direct = -1.8 * (float(plot["i(vVPWR)"][0]) + float(plot["i(vVPB)"][0]))
    assert looped["power_total"] == pytest.approx(direct, rel=1e-3, abs=0)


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
    assert row["power_total"] == pytest.approx(by_hand, rel=1e-12, abs=0)
    assert row["power_total"] == pytest.approx(
        row["power_channel"] + row["power_nwell"] + row["power_pwell"] + row["power_gate"], rel=1e-6, abs=0
    )
    # kirchhoff at the cell's terminals
    total_current = row["i_VPWR"] + row["i_VPB"] + row["i_VGND"] + row["i_VNB"] + row["i_A"] + row["i_B"] + row["i_C"] + row["i_D"]
    assert abs(total_current) < 1e-3 * row["i_VPB"]


def latch_jobs(kit, build, voltages, temperatures, latch=None):
    cells = leakage.load_cells(kit, ["dlxtp_1"], build)
    [(cdl, netlist)] = cells
    latch = latch or leakage.find_latches(kit, cells)[cdl.name]
    jobs = [leakage.leakage_deck(kit, "tt", cdl, netlist, voltages, 1.8, temperatures, latch, stored) for stored in (0, 1)]
    return jobs, [run_deck(job.deck, build / "cache") for job in jobs]


def test_latch_holds_both_stored_values_at_25_and_110_c(kit, build, voltages):
    jobs, results = latch_jobs(kit, build, voltages, [25.0, 110.0])
    rows = [row for job, result in zip(jobs, results) for row in leakage.measure(kit, "tt", job, result, voltages, 1.8)]
    opened = [row for row in rows if row["condition"] == "open"]
    assert len(opened) == 12
    assert {(row["temperature"], row["when"]) for row in opened} == {
        (temperature, when)
        for temperature in (25.0, 110.0)
        for when in ("!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q")
    }
    for row in opened:
        assert row["level_Q"] == str(row["stored"])
        assert abs(row["v_Q"] - 1.8 * row["stored"]) < 0.01


def test_latch_with_its_nodeset_reversed_holds_the_other_value_and_fails_the_run(kit, build, voltages):
    cells = leakage.load_cells(kit, ["dlxtp_1"], build)
    latch = leakage.find_latches(kit, cells)[cells[0][0].name]
    reversed_latch = replace(latch, nodes=latch.nodes[::-1])
    jobs, results = latch_jobs(kit, build, voltages, [25.0], reversed_latch)
    for job, result, stored in zip(jobs, results, (0, 1)):
        held = [
            plot["v(q)"][0]
            for entry, plot in zip(job.deck.manifest, result.plots)
            if entry["condition"] == "open" and entry["state"][1] == "0"
        ]
        assert len(held) == 4
        assert all(abs(voltage - 1.8 * (1 - stored)) < 0.01 for voltage in held)
        with pytest.raises(LaseError, match=f"where the stored value is {stored}"):
            leakage.measure(kit, "tt", job, result, voltages, 1.8)


def test_latch_entry_must_name_nodes_of_the_netlist(kit, build):
    cells = leakage.load_cells(kit, ["dlxtp_1"], build)
    cell, netlist = cells[0]
    entry = {"kind": "latch", "enable": "GATE", "data_in": "D", "output": "Q", "storage_nodes": ["a_560_47#", "a_1_1#"]}
    with pytest.raises(LaseError, match="storage node a_1_1#, which the netlist does not hold"):
        states.latch_entry(cell, entry, netlist.read_text())
    with pytest.raises(LaseError, match="names D as an output"):
        states.latch_entry(cell, {**entry, "output": "D"}, netlist.read_text())
    with pytest.raises(LaseError, match="has no storage_nodes"):
        states.latch_entry(cell, {k: v for k, v in entry.items() if k != "storage_nodes"}, netlist.read_text())
    with pytest.raises(LaseError, match="only latches are built"):
        states.latch_entry(cell, {**entry, "kind": "flip_flop"}, netlist.read_text())


def test_leak_refuses_unknown_cell(kit, build):
    with pytest.raises(LaseError, match="unknown cell"):
        leakage.load_cells(kit, ["nor9_1"], build)


def test_leak_refuses_missing_netlist(kit, tmp_path):
    with pytest.raises(LaseError, match="run lase extract"):
        leakage.load_cells(kit, ["nor4_1"], tmp_path)


def test_leak_writes_one_group_per_state_and_refuses_a_flagged_state(kit, build, tmp_path):
    from lase.cli import main

    reports = tmp_path / "reports"
    assert main(["--build", str(build), "leak", "ebufn_2", "--reports", str(reports)]) == 0
    library = liberty.read_library(build / "lib" / "tt_110C_1v80" / "sky130_fd_sc_hd__tt_110C_1v80.lib")
    [cell] = library.get_groups("cell")
    groups = cell.get_groups("leakage_power")
    assert len(groups) == 4
    assert {str(g["related_pg_pin"]).strip('"') for g in groups} == {"VPWR"}
    store = read_table(build / "results" / "leakage.csv")
    opened = store[(store["corner"] == "tt_110C_1v80") & (store["condition"] == "open")]
    values = {str(g["when"]).strip('"'): float(g["value"]) for g in groups}
    for _, row in opened.iterrows():
        assert values[row["when"]] == pytest.approx(row["power_total"] / 1e-9, rel=1e-6)
    assert float(cell["cell_leakage_power"]) == pytest.approx(opened["power_total"].mean() / 1e-9, rel=1e-6)
    assert (reports / "kit_tt_025C.md").exists() and (reports / "kit_tt_025C.png").exists()

    # the flag is computed again from the stored check total, just past and just inside 1%
    index = store[(store["corner"] == "tt_110C_1v80") & (store["condition"] == "open")].index[0]
    for factor, status in ((1.0101, 1), (1.0099, 0)):
        flagged = store.copy()
        flagged.loc[index, "power_total_gmin_check"] = flagged.loc[index, "power_total"] / factor
        flagged.to_csv(build / "results" / "leakage.csv", index=False)
        assert main(["--build", str(build), "leak", "ebufn_2", "--reports", str(reports), "--from-store"]) == status
    store.to_csv(build / "results" / "leakage.csv", index=False)
    assert main(["--build", str(build), "leak", "ebufn_2", "--reports", str(reports), "--from-store"]) == 0


def test_gate_current_report_reads_every_terminal(kit, build):
    models = {"sky130_fd_pr__nfet_01v8": (0.65, 0.15), "sky130_fd_pr__pfet_01v8_hvt": (1.0, 0.15)}
    deck = leakage.gate_current_deck(kit, "tt", models, 1.8, 25.0)
    frame, largest = leakage.gate_current_report(models, run_deck(deck, build / "cache"))
    assert len(frame) == 4
    assert set(frame["bias"]) == {"on", "off"}
    assert all(column in frame for column in leakage.GATE_TERMINALS)
    # the sky130 combined models carry no gate current model, so every figure is zero
    assert largest == 0.0


def test_gate_current_report_sees_a_gate_leak(kit, build):
    models = {"sky130_fd_pr__nfet_01v8": (0.65, 0.15)}
    deck = leakage.gate_current_deck(kit, "tt", models, 1.8, 25.0)
    leaky = Deck(
        deck.name,
        deck.text.replace("xon0 ", "rleak g_on0 0 1e12\nxon0 "),
        raw=deck.raw,
        plots=1,
        vectors=deck.vectors,
    )
    _, largest = leakage.gate_current_report(models, run_deck(leaky, build / "cache"))
    assert largest == pytest.approx(1.8e-12, rel=1e-3, abs=0)


def test_nor4_stack_channel_current_is_at_the_source_rail(kit, build, voltages):
    # Second review, case C2: with A and B high, two stack PMOS are off and Y is low. The n-well
    # current of the off PMOS returns through the on NMOS, so VGND carries far more than the
    # channel current, which only VPWR, the PMOS stack's source rail, gives.
    _, _, rows = measured(kit, build, voltages, "nor4_1", [25.0, 110.0])
    [row] = [r for r in rows if r["state"] == "1100" and r["temperature"] == 25.0 and r["condition"] == "open"]
    assert row["level_Y"] == "0"
    assert -row["i_VGND"] > 50 * row["i_VPWR"] > 0
    assert row["i_VPB"] == pytest.approx(-row["i_VGND"] - row["i_VPWR"], rel=0.02, abs=0)
