import re
from dataclasses import replace

import numpy as np
import pandas as pd
import pytest

from lase import capacitance, leakage, states
from lase.errors import LaseError
from lase.spice import Plot, RunResult, read_raw, run_deck, run_decks
from lase.views import CdlCell, read_cdl

pytestmark = [pytest.mark.spice, pytest.mark.tools]

LATCH = states.Latch(enable="GATE", data_in="D", output="Q", nodes=("a_560_47#", "a_713_21#"))
IDEAL = {"A": 10e-15, "B": 4.7e-15}


@pytest.fixture(scope="module")
def build(extracted):
    return extracted("ebufn_2", "dlxtp_1")


def kit_cell(kit, build, name):
    full = kit.full_name(name)
    cell = read_cdl(kit.path(kit.cdl))[full]
    directions = {pin: "supply" if pin in kit.power_pins else d for pin, d in cell.directions.items()}
    return replace(cell, directions=directions), build / "extracted" / f"{full}.spice"


@pytest.fixture(scope="module")
def ideal(tmp_path_factory, kit, voltages):
    """Two ideal capacitors measured through the product deck, with the kit's models loaded as in every deck."""
    folder = tmp_path_factory.mktemp("ideal")
    netlist = folder / "lase_capacitors.spice"
    netlist.write_text(
        ".subckt lase_capacitors A B VGND VNB VPB VPWR\n"
        f"C0 A VGND {IDEAL['A'] * 1e15:g}f\n"
        f"C1 B VPWR {IDEAL['B'] * 1e15:g}f\n"
        ".ends\n"
    )
    directions = {"A": "input", "B": "input", **{pin: "supply" for pin in kit.power_pins}}
    cell = CdlCell("lase_capacitors", ("A", "B", "VGND", "VNB", "VPB", "VPWR"), directions, ())
    jobs = capacitance.capacitance_decks(
        kit, "tt", cell, netlist, voltages, 1.8, [25.0, 110.0], capacitance.measured_pins(cell)
    )
    results = run_decks([job.deck for job in jobs], folder / "cache")
    return jobs, results


def test_ideal_capacitors_within_one_percent(ideal):
    jobs, results = ideal
    rows = [row for job, result in zip(jobs, results) for row in capacitance.measure(job, result)]
    # two pins, two side states, two temperatures, two edges
    assert len(rows) == 16
    for row in rows:
        assert row["capacitance"] == pytest.approx(IDEAL[row["pin"]], rel=0.01, abs=0), row
        assert row["charge"] == pytest.approx(IDEAL[row["pin"]] * 1.8, rel=0.01, abs=0)
        assert row["swing"] == 1.8
        assert row["stored"] is None
    figures = capacitance.pin_figures(rows)
    assert set(figures) == {("lase_capacitors", corner, pin) for corner in ("tt_025C_1v80", "tt_110C_1v80") for pin in "AB"}
    for (_, _, pin), values in figures.items():
        assert values == pytest.approx((IDEAL[pin],) * 3, rel=0.01, abs=0)


def test_deck_raw_holds_only_time_and_the_ramp_current(ideal):
    jobs, results = ideal
    for job, result in zip(jobs, results):
        assert [plot.names for plot in result.plots] == [["time", f"i(v{job.pin.lower()})"]] * len(job.deck.manifest)


def test_decks_set_neither_abstol_nor_gmin(kit, build, voltages):
    cell, netlist = kit_cell(kit, build, "ebufn_2")
    pins = capacitance.measured_pins(cell, {"Z": "TE_B"})
    texts = [job.deck.text for job in capacitance.capacitance_decks(kit, "tt", cell, netlist, voltages, 1.8, [25.0, 110.0], pins)]
    latch, latch_netlist = kit_cell(kit, build, "dlxtp_1")
    texts += [
        job.deck.text
        for job in capacitance.capacitance_decks(
            kit, "tt", latch, latch_netlist, voltages, 1.8, [25.0], capacitance.measured_pins(latch), LATCH
        )
    ]
    texts.append(capacitance.admittance_deck(kit, "tt", cell, netlist, voltages, 1.8, "A", {"TE_B": 1}).text)
    for text in texts:
        assert not re.search(r"abstol|gmin", text, re.I)
        options = [line for line in text.splitlines() if re.match(r"\s*\.?options?\b", line, re.I)]
        assert all(re.fullmatch(r"option temp=[\d.]+", line) for line in options), options


def test_transient_with_leakage_abstol_fails_at_its_first_point(kit, build, voltages):
    # The reason the capacitance decks keep the default abstol: the leakage decks' 1e-18 A stops a transient.
    cell, netlist = kit_cell(kit, build, "ebufn_2")
    [job] = capacitance.capacitance_decks(kit, "tt", cell, netlist, voltages, 1.8, [25.0], {"A": [{"TE_B": 1}]})
    text = job.deck.text.replace(".include cell.spice\n", f".include cell.spice\n.option abstol={leakage.ABSTOL:g}\n")
    assert text != job.deck.text
    deck = replace(job.deck, text=text)
    with pytest.raises(LaseError, match="ngspice exited"):
        run_deck(deck, build / "cache")
    log = (build / "cache" / deck.key(build / "cache") / "ngspice.log").read_text()
    stops = re.findall(r"Timestep too small; (?:initial timepoint|time = (\S+),)", log)
    assert stops, "the run failed for another reason"
    # every stop comes before the ramp begins
    assert all(float(time or 0) < capacitance.RISE_START for time in stops)


def synthetic_rows(cell, corner, pin, rise, fall, stored=None):
    """Rows of one pin with the given capacitance per side state for each edge."""
    rows = []
    for side in rise:
        for edge, values in (("rise", rise), ("fall", fall)):
            rows.append(
                {
                    "kit": "sky130_fd_sc_hd", "cell": cell, "corner": corner, "process": "tt", "temperature": 25.0,
                    "vdd": 1.8, "pin": pin, "side": side, "stored": stored, "edge": edge,
                    "charge": values[side] * 1.8, "swing": 1.8, "capacitance": values[side], "tail": 0.0,
                    "cache_key": "0" * 64,
                }
            )
    return rows


def test_unequal_edges_land_in_their_places_in_both_orders(tmp_path):
    rows = synthetic_rows("c", "tt_025C_1v80", "A", {"!B": 3e-15, "B": 5e-15}, {"!B": 2e-15, "B": 1e-15})
    rows += synthetic_rows("c", "tt_025C_1v80", "B", {"!A": 1e-15, "A": 2e-15}, {"!A": 4e-15, "A": 7e-15})
    for frame in (rows, pd.DataFrame(rows)):
        figures = capacitance.pin_figures(frame)
        assert figures[("c", "tt_025C_1v80", "A")] == pytest.approx((4e-15, 1.5e-15, 2.75e-15), rel=1e-12, abs=0)
        assert figures[("c", "tt_025C_1v80", "B")] == pytest.approx((1.5e-15, 5.5e-15, 3.5e-15), rel=1e-12, abs=0)
    # read back from a file, the empty stored value comes back as NaN
    pd.DataFrame(rows).to_csv(tmp_path / "capacitance.csv", index=False)
    read_back = capacitance.pin_figures(pd.read_csv(tmp_path / "capacitance.csv"))
    fresh = capacitance.pin_figures(rows)
    assert set(read_back) == set(fresh)
    for key, values in fresh.items():
        assert read_back[key] == pytest.approx(values, rel=1e-12, abs=0)


def test_stored_values_are_averaged_as_side_states():
    rows = synthetic_rows("l", "tt_025C_1v80", "D", {"!GATE": 2e-15}, {"!GATE": 2e-15}, stored=0)
    rows += synthetic_rows("l", "tt_025C_1v80", "D", {"!GATE": 4e-15}, {"!GATE": 6e-15}, stored=1)
    assert capacitance.pin_figures(rows)[("l", "tt_025C_1v80", "D")] == pytest.approx((3e-15, 4e-15, 3.5e-15), rel=1e-6, abs=0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_figures_fail_on_a_missing_edge(edge):
    rows = synthetic_rows("c", "tt_025C_1v80", "A", {"!B": 3e-15, "B": 5e-15}, {"!B": 2e-15, "B": 1e-15})
    rows = [row for row in rows if not (row["side"] == "B" and row["edge"] == edge)]
    with pytest.raises(LaseError, match=f"side state .*B.* has no {edge} row"):
        capacitance.pin_figures(rows)


@pytest.mark.parametrize(
    "column, value, message",
    [
        ("capacitance", "2.1e-15x", "not a number"),
        ("capacitance", float("nan"), "not a finite positive"),
        ("capacitance", float("inf"), "not a finite positive"),
        ("capacitance", -3e-15, "not a finite positive"),
        ("capacitance", 0.0, "not a finite positive"),
        ("capacitance", None, "not a number"),
        ("capacitance", 3.1e-15, "not charge over swing"),
        ("charge", "", "not a number"),
        ("edge", "rising", "neither rise nor fall"),
        ("stored", 2, "stored value"),
    ],
)
def test_pin_figures_fail_on_a_garbled_value(column, value, message):
    rows = synthetic_rows("c", "tt_025C_1v80", "A", {"!B": 3e-15, "B": 5e-15}, {"!B": 2e-15, "B": 1e-15})
    rows[1][column] = value
    with pytest.raises(LaseError, match=message):
        capacitance.pin_figures(rows)


def test_pin_figures_fail_on_a_row_twice_and_on_no_rows():
    rows = synthetic_rows("c", "tt_025C_1v80", "A", {"!B": 3e-15}, {"!B": 2e-15})
    with pytest.raises(LaseError, match="twice"):
        capacitance.pin_figures(rows + rows[:1])
    with pytest.raises(LaseError, match="no capacitance row"):
        capacitance.pin_figures([])


def test_measure_fails_on_a_raw_file_missing_a_plot(ideal, tmp_path):
    jobs, results = ideal
    job, result = jobs[0], results[0]
    data = (result.folder / result.deck.raw).read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: data.rindex(b"Title:")])
    plots = read_raw(cut)
    assert len(plots) == len(job.deck.manifest) - 1
    with pytest.raises(LaseError, match=f"{len(plots)} plots where {len(job.deck.manifest)}"):
        capacitance.measure(job, RunResult(job.deck, result.folder, result.key, plots, False))


def test_measure_fails_on_a_plot_without_the_ramp_current(ideal):
    jobs, results = ideal
    job, result = jobs[0], results[0]
    plots = list(result.plots)
    plots[1] = replace(plots[1], names=["time", "i(vother)"])
    with pytest.raises(LaseError, match=r"i\(vA\) is missing"):
        capacitance.measure(job, RunResult(job.deck, result.folder, result.key, plots, False))


def ideal_edges(steady_share: float = 0.0, sign: float = 1.0):
    """Time and branch current of a 2 fF capacitor on the product ramp, with a steady current after the rise
    that puts steady_share of the rise edge's charge into the last half of its window."""
    time = np.linspace(0.0, capacitance.STOP, int(round(capacitance.STOP / 1e-12)) + 1)
    slope = 1.8 / capacitance.RAMP
    rising = (time > capacitance.RISE_START) & (time <= capacitance.RISE_START + capacitance.RAMP)
    falling = (time > capacitance.FALL_START) & (time <= capacitance.FALL_START + capacitance.RAMP)
    delivered = 2e-15 * slope * (rising.astype(float) - falling.astype(float))
    charge = 2e-15 * 1.8
    after = capacitance.HOLD - capacitance.RAMP
    steady = steady_share * charge / (capacitance.HOLD / 2 - steady_share * after)
    delivered += np.where((time > capacitance.RISE_START + capacitance.RAMP) & (time <= capacitance.FALL_START), steady, 0.0)
    return time, -sign * delivered


def test_edge_charges_of_a_synthetic_capacitor():
    charges = capacitance.edge_charges(*ideal_edges(), "synthetic")
    assert charges["rise"][0] == pytest.approx(3.6e-15, rel=1e-3, abs=0)
    assert charges["fall"][0] == pytest.approx(3.6e-15, rel=1e-3, abs=0)


def test_settling_check_just_inside_and_just_past_its_limit():
    time, current = ideal_edges(capacitance.SETTLED - 0.001)
    charges = capacitance.edge_charges(time, current, "inside")
    assert charges["rise"][1] == pytest.approx(capacitance.SETTLED - 0.001, abs=2e-4)
    with pytest.raises(LaseError, match="rise edge has not settled"):
        capacitance.edge_charges(*ideal_edges(capacitance.SETTLED + 0.001), "past")


def test_edge_charges_fail_on_a_reversed_current_and_a_short_run():
    with pytest.raises(LaseError, match="not a positive charge"):
        capacitance.edge_charges(*ideal_edges(sign=-1.0), "reversed")
    time, current = ideal_edges()
    with pytest.raises(LaseError, match="not 0 to"):
        capacitance.edge_charges(time[: len(time) // 2], current[: len(time) // 2], "short")


def test_side_states_of_ebufn_2(kit, build):
    cell, _ = kit_cell(kit, build, "ebufn_2")
    pins = capacitance.measured_pins(cell, {"Z": "TE_B"})
    assert pins == {
        "A": [{"TE_B": 0}, {"TE_B": 1}],
        "TE_B": [{"A": 0}, {"A": 1}],
        "Z": [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}],
    }
    assert capacitance.side_states(cell, "Z", {"TE_B": 1}) == pins["Z"]
    assert [capacitance.side_name(side) for side in pins["Z"]] == ["!A&TE_B", "A&TE_B"]


def test_decks_refuse_a_side_state_that_misses_a_pin(kit, build, voltages):
    cell, netlist = kit_cell(kit, build, "ebufn_2")
    with pytest.raises(LaseError, match="must set exactly"):
        capacitance.capacitance_decks(kit, "tt", cell, netlist, voltages, 1.8, [25.0], {"Z": [{"A": 0}]})
    with pytest.raises(LaseError, match="other than 0 or 1"):
        capacitance.capacitance_decks(kit, "tt", cell, netlist, voltages, 1.8, [25.0], {"A": [{"TE_B": 2}]})


def test_transient_against_admittance_at_mid_rail(kit, build, voltages):
    # ebufn_2's A drives only the small inverter X2/X11. At 0.9 V that inverter has switched and its output
    # sits near ground, so the small-signal value at mid-rail holds little Miller gain, and the two methods
    # differ by the bias dependence of the gate capacitance alone. TE_B=1 keeps the output stage off.
    cell, netlist = kit_cell(kit, build, "ebufn_2")
    side = {"TE_B": 1}
    [job] = capacitance.capacitance_decks(kit, "tt", cell, netlist, voltages, 1.8, [25.0], {"A": [side]})
    deck = capacitance.admittance_deck(kit, "tt", cell, netlist, voltages, 1.8, "A", side, 25.0)
    transient, admittance = run_decks([job.deck, deck], build / "cache")
    [(rise, fall, both)] = capacitance.pin_figures(capacitance.measure(job, transient)).values()
    small_signal = capacitance.admittance_capacitance(admittance)
    assert 1e-15 < both < 10e-15
    assert abs(both - small_signal) <= 0.10 * small_signal, (both, small_signal)


def test_admittance_of_an_ideal_capacitor(kit, voltages, tmp_path):
    netlist = tmp_path / "lase_capacitors.spice"
    netlist.write_text(".subckt lase_capacitors A B VGND VNB VPB VPWR\nC0 A VGND 10f\nC1 B VPWR 4.7f\n.ends\n")
    directions = {"A": "input", "B": "input", **{pin: "supply" for pin in kit.power_pins}}
    cell = CdlCell("lase_capacitors", ("A", "B", "VGND", "VNB", "VPB", "VPWR"), directions, ())
    deck = capacitance.admittance_deck(kit, "tt", cell, netlist, voltages, 1.8, "B", {"A": 1})
    assert capacitance.admittance_capacitance(run_deck(deck, tmp_path / "cache")) == pytest.approx(4.7e-15, rel=1e-3, abs=0)


def test_admittance_fails_on_a_missing_vector(kit, voltages, tmp_path):
    directions = {"A": "input", **{pin: "supply" for pin in kit.power_pins}}
    cell = CdlCell("lase_capacitor", ("A", "VGND", "VNB", "VPB", "VPWR"), directions, ())
    netlist = tmp_path / "lase_capacitor.spice"
    netlist.write_text(".subckt lase_capacitor A VGND VNB VPB VPWR\nC0 A VGND 10f\n.ends\n")
    deck = capacitance.admittance_deck(kit, "tt", cell, netlist, voltages, 1.8, "A", {})
    plot = Plot("AC Analysis", "", ["frequency", "i(vother)"], np.array([[1e6 + 0j, 1j]]))
    with pytest.raises(LaseError, match="missing"):
        capacitance.admittance_capacitance(RunResult(deck, tmp_path, "0", [plot], False))


def test_latch_decks_for_both_stored_values_have_reversed_nodesets(kit, build, voltages):
    cell, netlist = kit_cell(kit, build, "dlxtp_1")
    pins = capacitance.measured_pins(cell)
    jobs = capacitance.capacitance_decks(kit, "tt", cell, netlist, voltages, 1.8, [25.0], pins, LATCH)
    assert sorted((job.pin, job.stored) for job in jobs) == [("D", 0), ("D", 1), ("GATE", 0), ("GATE", 1)]
    expected = {
        0: ".nodeset v(x1.a_560_47#)=0 v(x1.a_713_21#)=1.8",
        1: ".nodeset v(x1.a_560_47#)=1.8 v(x1.a_713_21#)=0",
    }
    for job in jobs:
        nodesets = [line for line in job.deck.text.splitlines() if line.startswith(".nodeset")]
        assert nodesets == [expected[job.stored]]
        assert all(entry["stored"] == job.stored for entry in job.deck.manifest)
    assert len({job.deck.key(build / "cache") for job in jobs}) == 4


def test_latch_holds_its_stored_value_through_every_transient(kit, build, voltages):
    # Q is saved beside the ramp current in a copy of the product deck, which saves the current alone.
    cell, netlist = kit_cell(kit, build, "dlxtp_1")
    sides = [{"GATE": 0}]
    jobs = capacitance.capacitance_decks(
        kit, "tt", cell, netlist, voltages, 1.8, [25.0, 110.0], {"D": sides}, LATCH
    )
    decks = []
    for job in jobs:
        text = job.deck.text.replace("save i(vD)\n", "save i(vD) v(Q)\n")
        assert text != job.deck.text
        decks.append(replace(job.deck, text=text, vectors=("i(vD)", "v(Q)")))
    results = run_decks(decks, build / "cache")
    for job, result in zip(jobs, results):
        for plot in result.plots:
            level = 1.8 * job.stored
            assert np.max(np.abs(plot["v(Q)"] - level)) < 0.18, (job.stored, plot["v(Q)"][0])
        rows = capacitance.measure(job, result)
        assert {row["stored"] for row in rows} == {job.stored}
        assert {row["side"] for row in rows} == {"!GATE"}
