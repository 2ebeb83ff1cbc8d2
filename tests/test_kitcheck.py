from pathlib import Path

import pytest

from lase.errors import LaseError
from lase.kitcheck import (
    PARTS,
    State,
    compare_cell,
    dominating_part,
    leakage_power_unit,
    log_ratio,
    render_report,
    shipped_leakage,
)
from lase.kits import get_kit
from lase.logic import parse_expression, truth_rows, when_string
from lase.outputs import Outputs
from lase.results import POWER_PARTS

CASES = Path(__file__).parent / "cases"
NOR4 = "sky130_fd_sc_hd__nor4_1"
CHANNEL = "power_channel"
NWELL = "power_nwell"


def shipped_tt():
    kit = get_kit("sky130_fd_sc_hd")
    return kit.liberty_path(kit.nominal_liberty)


def inverter_states(high: float, low: float, parts=(CHANNEL, CHANNEL)):
    return [State("A", {"A": 1, "Y": 0}, high, parts[0]), State("!A", {"A": 0, "Y": 1}, low, parts[1])]


# comparison

def test_median_against_a_hand_calculation():
    shipped = [("!A&!B", 2.0), ("!A&B", 4.0), ("A&!B", 10.0)]
    states = [
        State("!A&!B", {"A": 0, "B": 0}, 3.0, CHANNEL),
        State("!A&B", {"A": 0, "B": 1}, 3.0, CHANNEL),
        State("A&!B", {"A": 1, "B": 0}, 10.0, CHANNEL),
    ]
    comparison = compare_cell("demo", states, shipped)
    assert [row.error for row in comparison.rows] == [0.5, -0.25, 0.0]
    assert comparison.median_error == 0.25
    assert comparison.worst.label == "!A&!B"
    assert comparison.worst.error == 0.5
    assert [row.shipped_value for row in comparison.rows] == [2.0, 4.0, 10.0]
    assert [row.ours for row in comparison.rows] == [3.0, 3.0, 10.0]


def test_median_of_an_even_count_is_the_mean_of_the_middle_two():
    shipped = [("A", 10.0), ("!A", 10.0)]
    comparison = compare_cell("demo", inverter_states(11.0, 13.0), shipped)
    assert comparison.median_error == pytest.approx(0.2)


@pytest.mark.parametrize("high, low, worst", [(15.0, 11.0, "A"), (11.0, 15.0, "!A")])
def test_worst_state_in_both_orders(high, low, worst):
    comparison = compare_cell("demo", inverter_states(high, low), [("A", 10.0), ("!A", 10.0)])
    assert comparison.worst.label == worst
    assert comparison.worst.error == pytest.approx(0.5)


def test_worst_is_by_absolute_error():
    comparison = compare_cell("demo", inverter_states(13.0, 4.0), [("A", 10.0), ("!A", 10.0)])
    assert comparison.worst.label == "!A"
    assert comparison.worst.error == pytest.approx(-0.6)


def test_equal_errors_give_the_earlier_state_as_worst():
    comparison = compare_cell("demo", inverter_states(12.0, 8.0), [("A", 10.0), ("!A", 10.0)])
    assert comparison.worst.label == "A"


def test_bound_at_and_just_past_the_limit():
    at_limit = compare_cell("demo", [State("A", {"A": 1}, 5.0, CHANNEL)], [("A", 4.0)])
    past_limit = compare_cell("demo", [State("A", {"A": 1}, 5.000001, CHANNEL)], [("A", 4.0)])
    assert at_limit.median_error == 0.25
    assert at_limit.passes(0.25)
    assert not past_limit.passes(0.25)


def test_unmatched_state_fails():
    states = inverter_states(1.0, 1.0)
    with pytest.raises(LaseError, match=r"demo_inv: state !A matches no shipped"):
        compare_cell("demo_inv", states, [("A", 1.0)])


def test_no_states_fails():
    with pytest.raises(LaseError, match="demo_inv: no lase state"):
        compare_cell("demo_inv", [], [("A", 1.0), ("!A", 1.0)])


def test_no_shipped_groups_fails():
    with pytest.raises(LaseError, match="demo_inv: the shipped library has no leakage_power group"):
        compare_cell("demo_inv", inverter_states(1.0, 1.0), [])


def test_state_matching_two_groups_fails():
    shipped = [("A&B", 1.0), ("A", 2.0), ("!A", 3.0)]
    states = [State("A&B", {"A": 1, "B": 1}, 1.0, CHANNEL)]
    with pytest.raises(LaseError, match=r"demo: state A&B matches 2 shipped groups \(A&B, A\)"):
        compare_cell("demo", states, shipped)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_shipped_value_not_above_zero_fails(value):
    with pytest.raises(LaseError, match="not above zero"):
        compare_cell("demo", inverter_states(1.0, 1.0), [("A", value), ("!A", 1.0)])


def test_our_power_not_finite_fails():
    with pytest.raises(LaseError, match="state A has power nan"):
        compare_cell("demo", inverter_states(float("nan"), 1.0), [("A", 1.0), ("!A", 1.0)])


def test_garbled_shipped_when_fails():
    with pytest.raises(LaseError, match=r"demo: shipped when: .*'A&&!B'"):
        compare_cell("demo", inverter_states(1.0, 1.0), [("A&&!B", 1.0), ("!A", 1.0)])


def test_state_with_a_value_other_than_0_or_1_fails():
    with pytest.raises(LaseError, match="state A: .*not 0 or 1"):
        compare_cell("demo", [State("A", {"A": 2}, 1.0, CHANNEL)], [("A", 1.0)])


def test_matching_when_the_shipped_when_names_outputs():
    # sg13g2 writes the output beside the inputs, as in A&!Y
    shipped = [("A&!Y", 8.0), ("!A&Y", 4.0)]
    comparison = compare_cell("demo_inv", inverter_states(10.0, 5.0), shipped)
    assert [(row.label, row.shipped_when) for row in comparison.rows] == [("A", "A&!Y"), ("!A", "!A&Y")]
    assert comparison.median_error == pytest.approx(0.25)


def test_matching_with_another_order_and_syntax():
    shipped = [("B*A", 1.0), ("B !A", 2.0), ("(A B')", 3.0), ("(A+B)'", 4.0)]
    states = [State(when_string(row), row, 1.0, CHANNEL) for row in truth_rows(["A", "B"])]
    comparison = compare_cell("demo_and2", states, shipped)
    matched = {row.label: row.shipped_when for row in comparison.rows}
    assert matched == {"!A&!B": "(A+B)'", "!A&B": "B !A", "A&!B": "(A B')", "A&B": "B*A"}


def test_stored_value_in_when():
    shipped = [("D&!GATE&Q", 1.0), ("D&!GATE&!Q", 2.0), ("!D&!GATE&Q", 3.0), ("!D&!GATE&!Q", 4.0)]
    states = [State(f"hold {q}", {"GATE": 0, "D": 1, "Q": q}, 1.0, CHANNEL) for q in (0, 1)]
    comparison = compare_cell("demo_latch", states, shipped)
    assert [row.shipped_when for row in comparison.rows] == ["D&!GATE&!Q", "D&!GATE&Q"]


def test_floating_output_matches_only_groups_that_do_not_depend_on_it():
    # A state lacks the value of a floating output. A group matches it only when
    # its when is true whatever that output is, so a when that names Z as 0 or 1
    # does not match and a when that leaves Z out does.
    states = [State("!A&TE_B", {"A": 0, "TE_B": 1, "Z": None}, 2.0, CHANNEL)]
    comparison = compare_cell("demo_ebufn", states, [("!A&TE_B", 2.0), ("!A&!TE_B&!Z", 3.0)])
    assert comparison.rows[0].shipped_when == "!A&TE_B"
    either = compare_cell("demo_ebufn", states, [("!A&TE_B&(Z|!Z)", 2.0)])
    assert either.rows[0].shipped_when == "!A&TE_B&(Z|!Z)"
    with pytest.raises(LaseError, match="matches no shipped"):
        compare_cell("demo_ebufn", states, [("!A&TE_B&!Z", 2.0), ("!A&TE_B&Z", 2.0)])
    absent = [State("!A&TE_B", {"A": 0, "TE_B": 1}, 2.0, CHANNEL)]
    with pytest.raises(LaseError, match="matches no shipped"):
        compare_cell("demo_ebufn", absent, [("!A&TE_B&!Z", 2.0)])


# dominating part

def parts(**values):
    return {"power_channel": 0.0, "power_nwell": 0.0, "power_pwell": 0.0, "power_gate": 0.0, "power_output": 0.0, **values}


def test_the_parts_are_the_stored_power_parts_in_their_order():
    assert tuple(PARTS) == POWER_PARTS


@pytest.mark.parametrize(
    "channel, nwell, part",
    [(2e-12, 1e-12, "power_channel"), (1e-12, 2e-12, "power_nwell")],
)
def test_dominating_part_in_both_orders(channel, nwell, part):
    assert dominating_part("demo_inv", "A", parts(power_channel=channel, power_nwell=nwell)) == part


def test_a_negative_part_never_dominates():
    assert dominating_part("demo_inv", "A", parts(power_channel=1e-16, power_nwell=-5e-12)) == "power_channel"


def test_equal_parts_go_to_the_one_named_first_in_either_order():
    values = parts(power_channel=3e-12, power_nwell=3e-12)
    assert dominating_part("demo_inv", "A", values) == "power_channel"
    assert dominating_part("demo_inv", "A", dict(reversed(list(values.items())))) == "power_channel"


def test_equal_gate_and_output_go_to_the_gate():
    values = parts(power_gate=1e-15, power_output=1e-15)
    assert dominating_part("demo_inv", "A", values) == "power_gate"
    assert dominating_part("demo_inv", "A", dict(reversed(list(values.items())))) == "power_gate"


def test_unknown_part_fails_with_the_cell_and_state():
    with pytest.raises(LaseError, match="kit comparison of demo_inv: state A: unknown power part power_substrate"):
        dominating_part("demo_inv", "A", {**parts(power_channel=1e-12), "power_substrate": 2e-12})
    with pytest.raises(LaseError, match="kit comparison of demo_inv: state !A: unknown power part 'substrate'"):
        compare_cell("demo_inv", inverter_states(1.0, 1.0, (CHANNEL, "substrate")), [("A", 1.0), ("!A", 1.0)])


def test_missing_part_fails_with_the_cell_and_state():
    values = parts(power_channel=1e-12)
    del values["power_gate"]
    with pytest.raises(LaseError, match="kit comparison of demo_inv: state A: power_gate is missing"):
        dominating_part("demo_inv", "A", values)


def test_parts_that_are_all_zero_fail_with_the_cell_and_state():
    with pytest.raises(LaseError, match="kit comparison of demo_inv: state A: no power part is above zero"):
        dominating_part("demo_inv", "A", parts())
    with pytest.raises(LaseError, match="state A: no power part is above zero"):
        dominating_part("demo_inv", "A", parts(power_nwell=-1e-16))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "1e-12"])
def test_part_that_is_not_a_finite_number_fails_with_the_cell_and_state(value):
    with pytest.raises(LaseError, match="kit comparison of demo_inv: state A: power_nwell is .*not a finite number"):
        dominating_part("demo_inv", "A", parts(power_channel=1e-12, power_nwell=value))


def test_the_rows_carry_the_part_of_their_state():
    comparison = compare_cell("demo_inv", inverter_states(1.0, 2.0, (NWELL, CHANNEL)), [("A", 1.0), ("!A", 1.0)])
    assert [(row.label, row.part) for row in comparison.rows] == [("A", NWELL), ("!A", CHANNEL)]


# signed log ratio

def test_log_ratio_against_a_hand_calculation():
    # log10(5 / 2) = 1 - 2 log10(2) = 1 - 0.602060 = 0.397940
    comparison = compare_cell("demo_inv", inverter_states(5.0, 2.0), [("A", 2.0), ("!A", 5.0)])
    higher, lower = comparison.rows
    assert log_ratio("demo_inv", higher) == pytest.approx(0.397940, abs=1e-6)
    assert log_ratio("demo_inv", lower) == pytest.approx(-0.397940, abs=1e-6)


@pytest.mark.parametrize("power", [0.0, -1.0])
def test_log_ratio_of_power_not_above_zero_fails(power):
    comparison = compare_cell("demo_inv", inverter_states(power, 1.0), [("A", 1.0), ("!A", 1.0)])
    with pytest.raises(LaseError, match=f"kit comparison of demo_inv: state A has power {power}, so its ratio"):
        log_ratio("demo_inv", comparison.rows[0])


# shipped Liberty

def test_shipped_nor4_has_sixteen_groups():
    path = shipped_tt()
    groups = shipped_leakage(path, NOR4)
    assert len(groups) == 16
    assert all(value > 0 for _, value in groups)
    expressions = [parse_expression(when) for when, _ in groups]
    assert all(expression.names() == {"A", "B", "C", "D"} for expression in expressions)
    for row in truth_rows(["A", "B", "C", "D"]):
        assert sum(expression.evaluate(row) for expression in expressions) == 1


def test_shipped_nor4_matches_every_state():
    # our power is taken from the file at test time, so every error is zero
    groups = dict(shipped_leakage(shipped_tt(), NOR4))
    states = []
    for row in truth_rows(["A", "B", "C", "D"]):
        label = when_string(row)
        values = {**row, "Y": int(not any(row.values()))}
        states.append(State(label, values, next(v for w, v in groups.items() if parse_expression(w).evaluate(row)), CHANNEL))
    comparison = compare_cell(NOR4, states, list(groups.items()))
    assert len(comparison.rows) == 16
    assert comparison.median_error == 0.0


def test_shipped_unit_comes_from_the_header():
    unit, watts = leakage_power_unit(shipped_tt())
    assert unit == "1nW"
    assert watts == pytest.approx(1e-9, rel=1e-6, abs=0)


def test_shipped_missing_cell_fails():
    with pytest.raises(LaseError, match="has no cell sky130_fd_sc_hd__nor4_99"):
        shipped_leakage(shipped_tt(), "sky130_fd_sc_hd__nor4_99")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LaseError, match="cannot read Liberty"):
        shipped_leakage(tmp_path / "absent.lib", "demo_inv")
    with pytest.raises(LaseError, match="cannot read Liberty"):
        leakage_power_unit(tmp_path / "absent.lib")


def test_small_library_keeps_strings_and_comments_apart():
    path = CASES / "kitcheck_small.lib"
    assert shipped_leakage(path, "demo_inv") == [("A", 12.5), ("!A", 20.0)]
    assert [when for when, _ in shipped_leakage(path, "demo_nand2")] == ["A&B&!Y", "A&!B&Y", "!A&B&Y", "!A&!B&Y"]
    assert leakage_power_unit(path) == ("1pW", pytest.approx(1e-12, rel=1e-6, abs=0))
    with pytest.raises(LaseError, match="has no cell demo_ghost"):
        shipped_leakage(path, "demo_ghost")


def test_garbled_library_fails():
    with pytest.raises(LaseError, match="not closed"):
        shipped_leakage(CASES / "kitcheck_garbled.lib", "demo_buf")


def small_variant(tmp_path, old: str, new: str) -> Path:
    text = (CASES / "kitcheck_small.lib").read_text()
    assert old in text
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('when : "A";', 'when : "A;', "string is not closed"),
        ('("demo_ghost") { } */', '("demo_ghost") { }', "comment is not closed"),
        ('when : "A";', "", "has no when"),
        ("value : 12.5;", "", "has no value"),
        ("value : 12.5;", 'value : "twelve";', "is not a number"),
        ("            when : \"!A\";\n        }", "            when : \"!A\";\n        }\n        }", "closes no group"),
        ('cell ("demo_inv") {', 'cell ("demo_inv") ;', "has no group body"),
        ('cell (demo_nand2) {', 'cell (demo_inv) {', "appears twice"),
    ],
)
def test_garbled_variants_fail(tmp_path, old, new, message):
    path = small_variant(tmp_path, old, new)
    with pytest.raises(LaseError, match=message):
        shipped_leakage(path, "demo_inv")


def test_missing_unit_fails(tmp_path):
    path = small_variant(tmp_path, 'leakage_power_unit : "1pW";', "")
    with pytest.raises(LaseError, match="no leakage_power_unit"):
        leakage_power_unit(path)


def test_unit_that_is_not_power_fails(tmp_path):
    path = small_variant(tmp_path, 'leakage_power_unit : "1pW";', 'leakage_power_unit : "1pA";')
    with pytest.raises(LaseError, match="not a power unit"):
        leakage_power_unit(path)


# report

def comparisons():
    inverter = compare_cell("demo_inv", inverter_states(10.0, 21.0, (CHANNEL, NWELL)), [("A", 10.0), ("!A", 10.0)])
    nand = compare_cell(
        "demo_nand2",
        [State(when_string(row), row, 1.02, NWELL if row["A"] else CHANNEL) for row in truth_rows(["A", "B"])],
        [("A&B", 1.0), ("A&!B", 1.0), ("!A&B", 1.0), ("!A&!B", 1.0)],
    )
    return [inverter, nand]


def write_report(comparisons, bound, markdown, histogram, note):
    """The report as lase leak writes it, rendered first and then written through one Outputs."""
    text, image = render_report(comparisons, bound, markdown, histogram, note)
    outputs = Outputs()
    outputs.add(markdown, text)
    outputs.add(histogram, image)
    outputs.write()


def test_report_writes_both_files(tmp_path):
    markdown = tmp_path / "reports" / "kit_demo.md"
    histogram = tmp_path / "reports" / "kit_demo.png"
    write_report(comparisons(), 0.30, markdown, histogram, "Figures from run demo-1.")
    text = markdown.read_text()
    assert "Figures from run demo-1." in text
    lines = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| demo_")}
    assert set(lines) == {"demo_inv", "demo_nand2"}
    assert "| 2 | 55.0% | `!A` | +110.0% | channel 1, n-well 1 | fail |" in lines["demo_inv"]
    assert "| 4 | 2.0% |" in lines["demo_nand2"] and lines["demo_nand2"].endswith("| pass |")
    assert "(kit_demo.png)" in text
    assert histogram.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_report_without_cells_fails(tmp_path):
    with pytest.raises(LaseError, match="no cell"):
        write_report([], 0.30, tmp_path / "r.md", tmp_path / "r.png", "run demo-1")


def test_report_without_run_note_fails(tmp_path):
    with pytest.raises(LaseError, match="note"):
        write_report(comparisons(), 0.30, tmp_path / "r.md", tmp_path / "r.png", "  ")


@pytest.mark.parametrize("bound", [0.0, -0.3, float("nan"), 1.0])
def test_report_with_bad_bound_fails(tmp_path, bound):
    with pytest.raises(LaseError, match="bound"):
        write_report(comparisons(), bound, tmp_path / "r.md", tmp_path / "r.png", "run demo-1")


def test_report_is_rendered_without_writing(tmp_path):
    markdown = tmp_path / "reports" / "kit_demo.md"
    histogram = tmp_path / "reports" / "kit_demo.png"
    text, image = render_report(comparisons(), 0.30, markdown, histogram, "Figures from run demo-1.")
    assert list(tmp_path.iterdir()) == []
    write_report(comparisons(), 0.30, markdown, histogram, "Figures from run demo-1.")
    assert (markdown.read_text(), histogram.read_bytes()) == (text, image)


def test_report_that_cannot_be_written_leaves_both_files_as_they_were(tmp_path):
    markdown = tmp_path / "kit_demo.md"
    histogram = tmp_path / "kit_demo.png"
    markdown.mkdir()
    histogram.write_bytes(b"an earlier histogram")
    with pytest.raises(LaseError, match=f"cannot write {markdown}, which is a folder"):
        write_report(comparisons(), 0.30, markdown, histogram, "Figures from run demo-1.")
    assert histogram.read_bytes() == b"an earlier histogram"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["kit_demo.md", "kit_demo.png"]


def png_size(image: bytes) -> tuple:
    assert image[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(image[16:20], "big"), int.from_bytes(image[20:24], "big")


def test_figure_renders_for_one_cell(tmp_path):
    one = [compare_cell("demo_inv", inverter_states(5.0, 2.0, (CHANNEL, NWELL)), [("A", 2.0), ("!A", 5.0)])]
    _, image = render_report(one, 0.30, tmp_path / "r.md", tmp_path / "r.png", "run demo-1")
    width, height = png_size(image)
    assert width > 0 and height > 0


def test_figure_renders_for_several_cells_and_grows_with_them(tmp_path):
    def cells(count):
        return [
            compare_cell(f"demo_cell{index}", inverter_states(1.0 + index, 2.0, (NWELL, CHANNEL)), [("A", 1.0), ("!A", 1.0)])
            for index in range(count)
        ]

    sizes = {}
    for count in (1, 6, 30):
        _, image = render_report(cells(count), 0.30, tmp_path / "r.md", tmp_path / "r.png", "run demo-1")
        sizes[count] = png_size(image)
    assert sizes[1][0] == sizes[6][0] == sizes[30][0]
    assert sizes[1][1] < sizes[6][1] < sizes[30][1]


def test_figure_of_a_state_without_power_fails(tmp_path):
    zero = [compare_cell("demo_inv", inverter_states(0.0, 2.0), [("A", 1.0), ("!A", 1.0)])]
    with pytest.raises(LaseError, match="demo_inv: state A has power 0.0"):
        render_report(zero, 0.30, tmp_path / "r.md", tmp_path / "r.png", "run demo-1")


def test_report_text_names_the_parts(tmp_path):
    text, _ = render_report(comparisons(), 0.30, tmp_path / "r.md", tmp_path / "r.png", "run demo-1")
    assert "| worst error | dominating parts | result |" in text
    assert "| `!A` | +110.0% | channel 1, n-well 1 | fail |" in text
    assert "| channel 2, n-well 2 | pass |" in text
    assert "largest of the channel, n-well, p-well, gate and output parts of our power" in text
    assert "ratios 0.7 and 1.3" in text
    assert "log10 of our power over the shipped value" in text
