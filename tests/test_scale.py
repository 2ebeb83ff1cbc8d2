import contextlib
import io
import math
import re
import shutil

import pandas as pd
import pytest

from lase import liberty, lvs
from lase.cli import main
from lase.errors import LaseError, UsageError
from lase.extract import extract_cell
from lase.scale import (
    CURRENT_FLOOR, Grid, Verdict, bracket, coarse_grid, fine_grid, interpolate, interpolated_capacitances, judge,
    point_label, requested_corner, state_check, worst,
)
from lase.store import read_table
from snapshots import snapshot
from test_lvs import EDITS, apply_edit

KIT = "sky130_fd_sc_hd"
NOR4 = "sky130_fd_sc_hd__nor4_1"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
CORNER = "tt_085C_1v65"
NOMINAL = "tt_025C_1v80"
REPORTS = (f"reports/scale_{CORNER}.md", f"reports/scale_{CORNER}.png")

# ln P differs in slope between the intervals of both axes, so a value taken from the wrong interval shows
POWERS = {
    (70, 1500): 1.00e-12, (70, 1600): 1.21e-12, (70, 1700): 1.50e-12,
    (80, 1500): 1.62e-12, (80, 1600): 2.00e-12, (80, 1700): 2.60e-12,
    (90, 1500): 2.45e-12, (90, 1600): 3.10e-12, (90, 1700): 4.30e-12,
}


def by_hand(temperatures: tuple, supplies: tuple, temperature: float, supply: float) -> float:
    """ln P linear in 1/(T + 273.15) and in V between the four named neighbours of POWERS."""
    (t0, t1), (v0, v1) = temperatures, supplies
    u = (1 / (temperature + 273.15) - 1 / (t0 + 273.15)) / (1 / (t1 + 273.15) - 1 / (t0 + 273.15))
    w = (supply - v0) / (v1 - v0)
    return math.exp(
        (1 - u) * (1 - w) * math.log(POWERS[(t0, v0)])
        + u * (1 - w) * math.log(POWERS[(t1, v0)])
        + (1 - u) * w * math.log(POWERS[(t0, v1)])
        + u * w * math.log(POWERS[(t1, v1)])
    )


# interpolation

@pytest.mark.parametrize(
    "temperature, supply, temperatures, supplies, other",
    [
        (75, 1550, (70, 80), (1500, 1600), ((80, 90), (1600, 1700))),
        (88, 1550, (80, 90), (1500, 1600), ((70, 80), (1500, 1600))),
        (75, 1680, (70, 80), (1600, 1700), ((70, 80), (1500, 1600))),
        (88, 1680, (80, 90), (1600, 1700), ((70, 80), (1500, 1600))),
    ],
    ids=["first_intervals", "last_temperature_interval", "last_supply_interval", "last_intervals"],
)
def test_interpolation_between_the_four_neighbours(temperature, supply, temperatures, supplies, other):
    value = interpolate(POWERS, temperature, supply)
    assert value == pytest.approx(by_hand(temperatures, supplies, temperature, supply), rel=1e-12, abs=0)
    assert value != pytest.approx(by_hand(*other, temperature, supply), rel=1e-6, abs=0)


def test_one_value_by_hand_from_its_four_neighbours():
    # 82 C and 1.68 V lie between 80 and 90 C and between 1.6 and 1.7 V
    u = (1 / 355.15 - 1 / 353.15) / (1 / 363.15 - 1 / 353.15)
    w = (1680 - 1600) / (1700 - 1600)
    expected = math.exp(
        (1 - u) * (1 - w) * math.log(2.00e-12)
        + u * (1 - w) * math.log(3.10e-12)
        + (1 - u) * w * math.log(2.60e-12)
        + u * w * math.log(4.30e-12)
    )
    assert interpolate(POWERS, 82, 1680) == pytest.approx(expected, rel=1e-12, abs=0)

    # the 80 C 1.7 V and 90 C 1.6 V values trade places when the axes are swapped
    swapped = math.exp(
        (1 - u) * (1 - w) * math.log(2.00e-12)
        + u * (1 - w) * math.log(2.60e-12)
        + (1 - u) * w * math.log(3.10e-12)
        + u * w * math.log(4.30e-12)
    )
    assert abs(swapped / expected - 1) > 0.05
    linear_in_celsius = math.exp(
        0.8 * 0.2 * math.log(2.00e-12) + 0.2 * 0.2 * math.log(3.10e-12)
        + 0.8 * 0.8 * math.log(2.60e-12) + 0.2 * 0.8 * math.log(4.30e-12)
    )
    assert abs(linear_in_celsius / expected - 1) > 1e-3


def test_a_grid_point_is_returned_exactly():
    for (temperature, supply), value in POWERS.items():
        assert interpolate(POWERS, temperature, supply) == value
        assert interpolate(POWERS, float(temperature), float(supply)) == value


def test_the_upper_edges_of_the_last_intervals():
    assert interpolate(POWERS, 90, 1650) == pytest.approx(math.sqrt(3.10e-12 * 4.30e-12), rel=1e-12, abs=0)
    u = (1 / 358.15 - 1 / 353.15) / (1 / 363.15 - 1 / 353.15)
    along = math.exp((1 - u) * math.log(2.60e-12) + u * math.log(4.30e-12))
    assert interpolate(POWERS, 85, 1700) == pytest.approx(along, rel=1e-12, abs=0)
    assert interpolate(POWERS, 90, 1700) == 4.30e-12


@pytest.mark.parametrize(
    "temperature, supply, axis",
    [
        (math.nextafter(90, math.inf), 1650, "temperature"),
        (math.nextafter(70, -math.inf), 1650, "temperature"),
        (85, math.nextafter(1700, math.inf), "supply"),
        (85, math.nextafter(1500, -math.inf), "supply"),
        (95, 1650, "temperature"),
        (85, 1400, "supply"),
        (math.nan, 1650, "temperature"),
    ],
)
def test_a_point_outside_the_grid_is_refused(temperature, supply, axis):
    with pytest.raises(LaseError, match=f"^grid: {axis} .* is outside the grid, which spans "):
        interpolate(POWERS, temperature, supply)


def test_a_corner_outside_the_grid_names_its_coordinate():
    with pytest.raises(LaseError, match="^grid: temperature 95 is outside the grid, which spans 70 to 90$"):
        interpolate(POWERS, 95, 1650)
    with pytest.raises(LaseError, match="^grid: supply 1400 is outside the grid, which spans 1500 to 1700$"):
        interpolate(POWERS, 85, 1400)


@pytest.mark.parametrize(
    "change, message",
    [
        ({(80, 1600): None}, "no value at grid point 80 C 1.6 V"),
        ({(90, 1700): math.nan}, "value nan at 90 C 1.7 V is not a finite number"),
        ({(70, 1500): math.inf}, "value inf at 70 C 1.5 V is not a finite number"),
        ({(70, 1500): "1e-12"}, "value '1e-12' at 70 C 1.5 V is not a finite number"),
        ({(80, 1700): 0.0}, "value 0.0 at 80 C 1.7 V is not positive, so it has no logarithm"),
        ({(80, 1700): -1e-12}, "value -1e-12 at 80 C 1.7 V is not positive, so it has no logarithm"),
    ],
    ids=["missing", "nan", "infinite", "text", "zero", "negative"],
)
def test_a_bad_table_fails(change, message):
    table = dict(POWERS)
    for point, value in change.items():
        if value is None:
            del table[point]
        else:
            table[point] = value
    with pytest.raises(LaseError, match="^" + re.escape(f"state 00: {message}") + "$"):
        interpolate(table, 85, 1650, where="state 00")


def test_a_linear_table_takes_zero_and_negative_values():
    table = {(80, 1600): 0.0, (80, 1700): 2.0, (90, 1600): -1.0, (90, 1700): 4.0}
    u = (1 / 355.15 - 1 / 353.15) / (1 / 363.15 - 1 / 353.15)
    w = 0.8
    expected = (1 - u) * (1 - w) * 0.0 + u * (1 - w) * -1.0 + (1 - u) * w * 2.0 + u * w * 4.0
    assert interpolate(table, 82, 1680, logarithmic=False) == pytest.approx(expected, rel=1e-12, abs=0)
    with pytest.raises(LaseError, match="not positive"):
        interpolate(table, 82, 1680)


@pytest.mark.parametrize(
    "table",
    [
        {(80, 1600): 1e-12, (80, 1700): 2e-12},
        {(80, 1600): 1e-12, (90, 1600): 2e-12},
        {(80, 1600): 1e-12},
        {},
    ],
    ids=["one_temperature", "one_supply", "one_point", "empty"],
)
def test_a_one_point_axis_fails(table):
    with pytest.raises(LaseError, match="a grid needs two temperatures and two supplies"):
        interpolate(table, 80, 1600)


def test_capacitance_is_interpolated_linearly_from_the_grid_corners():
    # rise and fall at the four points of the coarse grid, every value different
    figures = {
        (EBUFN, "tt_080C_1v60", "A"): (2.00e-15, 2.10e-15),
        (EBUFN, "tt_090C_1v60", "A"): (2.04e-15, 2.16e-15),
        (EBUFN, "tt_080C_1v70", "A"): (2.03e-15, 2.12e-15),
        (EBUFN, "tt_090C_1v70", "A"): (2.09e-15, 2.20e-15),
    }
    u = (1 / 358.15 - 1 / 353.15) / (1 / 363.15 - 1 / 353.15)
    w = 0.5
    expected = tuple(
        (1 - u) * (1 - w) * figures[(EBUFN, "tt_080C_1v60", "A")][index]
        + u * (1 - w) * figures[(EBUFN, "tt_090C_1v60", "A")][index]
        + (1 - u) * w * figures[(EBUFN, "tt_080C_1v70", "A")][index]
        + u * w * figures[(EBUFN, "tt_090C_1v70", "A")][index]
        for index in (0, 1)
    )
    values = interpolated_capacitances(figures, [EBUFN], "tt", CORNER, coarse_grid(85, 1650), (85.0, 1650.0))
    assert list(values) == [(EBUFN, CORNER, "A")]
    assert values[(EBUFN, CORNER, "A")] == pytest.approx(expected, rel=1e-12, abs=0)
    del figures[(EBUFN, "tt_090C_1v70", "A")]
    with pytest.raises(LaseError, match=re.escape(f"no capacitance of {EBUFN} pin A at 90 C 1.7 V")):
        interpolated_capacitances(figures, [EBUFN], "tt", CORNER, coarse_grid(85, 1650), (85.0, 1650.0))


# grids

def test_grids_of_the_corner():
    assert bracket(85, 10) == (80, 90)
    assert bracket(1650, 100) == (1600, 1700)
    coarse, fine = coarse_grid(85, 1650), fine_grid(85, 1650)
    assert (coarse.temperatures, coarse.supplies) == ((80, 90), (1600, 1700))
    assert (fine.temperatures, fine.supplies) == ((84, 86), (1640, 1660))
    for grid in (coarse, fine):
        assert all(type(value) is int for value in grid.temperatures + grid.supplies)
    assert coarse.describe() == "80 C and 90 C by 1.6 V and 1.7 V"
    assert fine.describe() == "84 C and 86 C by 1.64 V and 1.66 V"


def test_after_refinement_the_corner_is_not_a_grid_point():
    grid = fine_grid(85, 1650)
    assert (85, 1650) not in grid.points()
    checks = grid.checks(85, 1650)
    assert checks[0] == (85.0, 1650.0)
    assert not set(checks) & set(grid.points())


def test_a_corner_on_a_grid_line_is_centred():
    grid = coarse_grid(80, 1700)
    assert (grid.temperatures, grid.supplies) == ((75, 85), (1650, 1750))
    assert (80, 1700) not in grid.points()
    assert not set(grid.checks(80, 1700)) & set(grid.points())


def test_the_corner_comes_in_whole_millivolts():
    assert 1.65 / 0.05 != 33
    assert 1.60 + 0.05 != 1.65
    corner = requested_corner("85", "1.65")
    assert corner == (85, 1650)
    assert all(type(value) is int for value in corner)
    for hundredths in range(10, 301):
        assert requested_corner("25", f"{hundredths / 100:.2f}") == (25, hundredths * 10)


def test_check_points_are_distinct_and_never_grid_points():
    for temperature in range(-40, 151):
        for supply in range(600, 2001, 10):
            for grid in (coarse_grid(temperature, supply), fine_grid(temperature, supply)):
                checks = grid.checks(temperature, supply)
                where = (grid.name, temperature, supply)
                assert checks[0] == (temperature, supply), where
                assert len(set(checks)) == 5, where
                for point in checks:
                    assert point not in grid.points(), where
                    assert grid.temperatures[0] < point[0] < grid.temperatures[-1], where
                    assert grid.supplies[0] < point[1] < grid.supplies[-1], where


def test_a_corner_a_fifth_of_the_way_across_the_grid_has_four_other_check_points():
    checks = coarse_grid(82, 1620).checks(82, 1620)
    assert checks[0] == (82.0, 1620.0)
    assert len(set(checks)) == 5 and checks.count((82.0, 1620.0)) == 1


def test_a_check_point_on_the_grid_or_taken_twice_is_refused():
    grid = Grid("hand-made", (80, 90), (1600, 1700))
    with pytest.raises(LaseError, match="^check point 80 C 1.6 V is a point of the hand-made grid$"):
        grid.checks(80, 1600)
    with pytest.raises(LaseError, match="^check point 82.5 C 1.625 V is taken twice on the hand-made grid$"):
        grid.checks(82.5, 1625)


# the gate

def check(interpolated, direct, supply=1650, corner=False, state="00", when="!A&!B"):
    return state_check(NOR4, state, when, "coarse", 82.0, supply, interpolated, direct, corner)


def test_five_percent_just_past_fails_and_just_under_passes():
    direct = 2e-10
    bound = 0.05 * direct
    assert bound > CURRENT_FLOOR * 1.65
    assert check(direct, direct).bound == bound
    for sign in (1, -1):
        assert not check(direct + sign * bound * (1 + 1e-9), direct).passed
        assert check(direct + sign * bound * (1 - 1e-9), direct).passed


def test_the_current_floor_just_past_fails_and_just_under_passes():
    direct = 2e-11
    floor = CURRENT_FLOOR * 1.65
    assert 0.05 * direct < floor
    assert check(direct, direct).bound == pytest.approx(floor, rel=1e-15, abs=0)
    for sign in (1, -1):
        past = check(direct + sign * floor * (1 + 1e-9), direct)
        assert not past.passed and past.relative > 0.05
        under = check(direct + sign * floor * (1 - 1e-9), direct)
        assert under.passed and under.relative > 0.05


def test_the_floor_follows_the_supply():
    direct = 2e-11
    assert check(direct, direct, supply=1100).bound == pytest.approx(CURRENT_FLOOR * 1.1, rel=1e-15, abs=0)
    assert not check(direct + CURRENT_FLOOR * 1.1 * 1.001, direct, supply=1100).passed
    assert check(direct + CURRENT_FLOOR * 1.1 * 1.001, direct, supply=1650).passed


def test_the_corner_rule_just_past_one_percent_fails_and_just_under_passes():
    # the second simulation's rule takes the written value, here the interpolated one, as its reference
    interpolated = 1e-9
    for sign in (1, -1):
        past = check(interpolated, interpolated + sign * 0.01 * interpolated * (1 + 1e-9), corner=True)
        assert past.passed and not past.corner_passed
        under = check(interpolated, interpolated + sign * 0.01 * interpolated * (1 - 1e-9), corner=True)
        assert under.passed and under.corner_passed
        elsewhere = check(interpolated, interpolated + sign * 0.02 * interpolated, corner=False)
        assert elsewhere.passed and elsewhere.corner_passed


def test_a_verdict_passes_only_when_every_check_passes():
    grid = coarse_grid(85, 1650)
    good = check(1.001e-9, 1e-9, corner=True)
    corner_miss = check(1.02e-9, 1e-9, corner=True)
    gate_miss = check(1.06e-9, 1e-9)
    assert Verdict(NOR4, grid, (good, check(1.03e-9, 1e-9))).passed
    assert not Verdict(NOR4, grid, (corner_miss, check(1.001e-9, 1e-9))).passed
    assert not Verdict(NOR4, grid, (good, gate_miss)).passed
    with pytest.raises(LaseError, match=f"^{NOR4}: no check at the requested corner$"):
        Verdict(NOR4, grid, (check(1.001e-9, 1e-9),)).passed


def relative(item):
    return item.relative


def test_worst_takes_the_larger_error_in_either_order():
    small, large = check(1.01e-10, 1e-10), check(1.03e-10, 1e-10, state="01", when="!A&B")
    assert small.margin < large.margin
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    assert worst([small, large], key=relative) is large
    assert worst([large, small], key=relative) is large
    with pytest.raises(LaseError, match="no check point to rank"):
        worst([])


def test_worst_takes_the_first_of_equal_errors():
    first, second = check(1.02e-10, 1e-10), check(1.02e-10, 1e-10, state="01", when="!A&B")
    assert first.margin == second.margin
    assert worst([first, second]) is first
    assert worst([second, first]) is second


def test_the_worst_state_of_a_verdict_in_either_order():
    grid = coarse_grid(85, 1650)
    small = check(1.002e-9, 1e-9, corner=True)
    large = check(1.004e-9, 1e-9, corner=True, state="01", when="!A&B")
    elsewhere = check(1.03e-9, 1e-9, state="10", when="A&!B")
    for checks in ((small, large, elsewhere), (elsewhere, large, small)):
        verdict = Verdict(NOR4, grid, checks)
        assert verdict.worst is elsewhere
        assert verdict.worst_relative is elsewhere
        assert verdict.worst_corner is large


@pytest.mark.parametrize(
    "interpolated, direct, name",
    [(math.nan, 1e-12, "interpolated"), (1e-12, math.nan, "direct"), (1e-12, math.inf, "direct"), (None, 1e-12, "interpolated")],
)
def test_a_value_that_is_not_a_finite_number_fails(interpolated, direct, name):
    with pytest.raises(LaseError, match=f"^{NOR4} state !A&!B at 82 C 1.65 V: {name} value .* is not a finite number$"):
        check(interpolated, direct)


# judging a cell from its rows

def model_power(temperature, supply, scale):
    """A leakage whose logarithm is linear in 1/T and in V, which the interpolation follows exactly."""
    return scale * math.exp(-4000 / (temperature + 273.15) + supply / 500)


def points_frame() -> pd.DataFrame:
    grid = coarse_grid(85, 1650)
    rows = []
    for state, when, scale in (("00", "!A&!B", 1e-6), ("01", "!A&B", 3e-6)):
        for role, points in (("grid", grid.points()), ("check", grid.checks(85, 1650))):
            for point_temperature, point_supply in points:
                rows.append(
                    {
                        "kit": KIT, "cell": NOR4, "corner": CORNER, "grid": grid.name, "role": role,
                        "point": point_label(point_temperature, point_supply), "temperature": float(point_temperature),
                        "supply_mv": float(point_supply), "condition": "open", "state": state, "when": when,
                        "power_total": model_power(point_temperature, point_supply, scale), "below_floor": False,
                        "gmin_shift": 1e-5,
                    }
                )
    return pd.DataFrame(rows, index=range(2, len(rows) + 2))


def judged(frame, grid=None):
    grid = grid or coarse_grid(85, 1650)
    return judge(frame, NOR4, grid, grid.checks(85, 1650), (85.0, 1650.0))


def test_judge_of_a_cell_that_the_grid_follows():
    verdict, written = judged(points_frame())
    assert verdict.passed and len(verdict.checks) == 10
    assert [item.corner for item in verdict.checks] == [True, False, False, False, False] * 2
    assert {state: entry.when for state, entry in written.items()} == {"00": "!A&!B", "01": "!A&B"}
    assert written["00"].power == pytest.approx(model_power(85, 1650, 1e-6), rel=1e-12, abs=0)
    assert written["01"].power == pytest.approx(model_power(85, 1650, 3e-6), rel=1e-12, abs=0)
    assert not written["00"].below_floor and written["00"].gmin_shift == 1e-5


def test_judge_writes_the_interpolated_value_and_not_the_direct_one():
    frame = points_frame()
    direct = (frame["role"] == "check") & (frame["point"] == "85 C 1.65 V") & (frame["state"] == "01")
    frame.loc[direct, "power_total"] *= 1.02
    verdict, written = judged(frame)
    assert not verdict.passed
    corner = [item for item in verdict.checks if item.corner and item.state == "01"]
    assert len(corner) == 1 and not corner[0].corner_passed and corner[0].passed
    assert written["01"].power == pytest.approx(model_power(85, 1650, 3e-6), rel=1e-12, abs=0)


def one_row(frame, role, point, state="00"):
    rows = frame[(frame["role"] == role) & (frame["point"] == point) & (frame["state"] == state)]
    assert len(rows) == 1
    return rows.index[0]


def test_judge_fails_on_a_missing_grid_point():
    frame = points_frame()
    frame = frame.drop(one_row(frame, "grid", "90 C 1.6 V"))
    with pytest.raises(LaseError, match=f"^{NOR4} state !A&!B on the coarse grid: no value at grid point 90 C 1.6 V$"):
        judged(frame)


def test_judge_fails_on_a_missing_check_point():
    frame = points_frame()
    point = point_label(*coarse_grid(85, 1650).checks(85, 1650)[2])
    frame = frame.drop(one_row(frame, "check", point))
    with pytest.raises(LaseError, match=f"^{NOR4} state !A&!B on the coarse grid: no direct run at check point {point}$"):
        judged(frame)


@pytest.mark.parametrize("role", ["grid", "check"])
def test_judge_fails_on_a_point_held_twice(role):
    frame = points_frame()
    point = "80 C 1.7 V" if role == "grid" else "85 C 1.65 V"
    twice = frame.loc[[one_row(frame, role, point)]]
    frame = pd.concat([frame, twice])
    with pytest.raises(LaseError, match=f"^{NOR4} state !A&!B on the coarse grid: point {point} is held twice$"):
        judged(frame)


def test_judge_fails_on_a_power_that_is_not_a_number():
    frame = points_frame()
    frame.loc[one_row(frame, "grid", "80 C 1.7 V"), "power_total"] = math.nan
    with pytest.raises(LaseError, match=f"^{NOR4} state !A&!B on the coarse grid: value nan at 80 C 1.7 V is not a finite number$"):
        judged(frame)
    frame = points_frame()
    frame.loc[one_row(frame, "check", "85 C 1.65 V"), "power_total"] = math.nan
    with pytest.raises(LaseError, match=f"^{NOR4} state !A&!B at 85 C 1.65 V: direct value nan is not a finite number$"):
        judged(frame)


def test_judge_fails_on_a_cell_without_rows():
    frame = points_frame()
    with pytest.raises(LaseError, match=f"^{NOR4} has no state on the fine grid$"):
        judged(frame, fine_grid(85, 1650))


@pytest.fixture
def scale_file(tmp_path):
    path = tmp_path / "scale.csv"
    points_frame().to_csv(path, index=False)
    return path


def test_judge_of_the_store_as_written(scale_file):
    verdict, written = judged(read_table(scale_file))
    expected_verdict, expected_written = judged(points_frame())
    assert verdict.checks == expected_verdict.checks and written == expected_written


def garble(path, line, column, text):
    lines = path.read_text().splitlines(keepends=True)
    header = lines[0].rstrip("\n").split(",")
    fields = lines[line - 1].rstrip("\n").split(",")
    if column is None:
        fields = fields[:-1]
    else:
        fields[header.index(column)] = text
    lines[line - 1] = ",".join(fields) + "\n"
    path.write_text("".join(lines))


@pytest.mark.parametrize(
    "column, text, message",
    [
        ("power_total", "ten", "line 5 column power_total: 'ten' is not a finite number"),
        ("power_total", "nan", "line 5 column power_total: 'nan' is not a finite number"),
        ("temperature", "eighty", "line 5 column temperature: 'eighty' is not a finite number"),
        ("below_floor", "maybe", "line 5 column below_floor: 'maybe' is neither True nor False"),
        ("cell", "", "line 5 column cell: blank key"),
        (None, "", "line 5: 13 fields where the header has 14"),
    ],
    ids=["power_text", "power_nan", "temperature_text", "flag", "blank_key", "short_line"],
)
def test_a_garbled_store_fails(scale_file, column, text, message):
    garble(scale_file, 5, column, text)
    with pytest.raises(LaseError) as raised:
        judged(read_table(scale_file))
    assert str(raised.value).endswith(message)
    assert str(scale_file) in str(raised.value)


@pytest.mark.parametrize(
    "column, message",
    [
        ("temperature", "the row of point 90 C 1.7 V gives temperature nan C and supply 1700 mV, not finite numbers"),
        ("supply_mv", "the row of point 90 C 1.7 V gives temperature 90 C and supply nan mV, not finite numbers"),
        ("power_total", "value nan at 90 C 1.7 V is not a finite number"),
    ],
    ids=["temperature", "supply", "power"],
)
def test_a_blank_figure_in_the_store_fails(scale_file, column, message):
    garble(scale_file, 5, column, "")
    with pytest.raises(LaseError) as raised:
        judged(read_table(scale_file))
    assert str(raised.value) == f"{NOR4} state !A&!B on the coarse grid: {message}"


# the requested corner

@pytest.mark.parametrize(
    "temperature, supply, message",
    [
        ("25,85", "1.65", "--temp takes one temperature, not '25,85'"),
        ("85.5", "1.65", "--temp takes whole degrees, which name the corners, not 85.5"),
        ("inf", "1.65", "--temp takes plain decimal numbers, not 'inf'"),
        ("-274", "1.65", "--temp -274 is below absolute zero, -273.15 C"),
        ("-270", "1.65", "--temp -270: its grid reaches -275 C, below absolute zero"),
        ("85", "1.655", "--vdd takes at most two decimals, which name the corners, not 1.655"),
        ("85", "-1.65", "--vdd must be positive, got -1.65"),
        ("85", "0", "--vdd must be positive, got 0"),
        ("85", "0.05", "--vdd 0.05: its grid reaches 0 V, which is not a positive supply"),
    ],
    ids=[
        "two_temperatures", "half_degree", "infinite", "below_absolute_zero", "grid_below_absolute_zero",
        "three_decimals", "negative_supply", "zero_supply", "grid_at_zero_volts",
    ],
)
def test_a_bad_corner_is_a_usage_error(tmp_path, capsys, temperature, supply, message):
    with pytest.raises(UsageError) as raised:
        requested_corner(temperature, supply)
    assert str(raised.value) == message
    build = tmp_path / "build"
    assert main(["--build", str(build), "scale", "--temp", temperature, "--vdd", supply, "nor4_1"]) == 2
    assert capsys.readouterr().err == f"lase scale: {message}\n"
    assert not build.exists()


def test_the_lowest_corners_that_are_taken():
    assert requested_corner("-265", "1.65") == (-265, 1650)
    assert requested_corner("85", "0.10") == (85, 100)


# runs of lase scale

def scale(build, *words):
    command = ["--build", str(build), "scale", "--temp", "85", "--vdd", "1.65", "--reports", str(build / "reports")]
    return main(command + list(words))


@pytest.fixture(scope="session")
def scaled(leaked, tmp_path_factory):
    """A copy of the leaked build scaled to 85 C and 1.65 V, with what lase scale printed."""
    folder = tmp_path_factory.mktemp("scaled") / "build"
    shutil.copytree(leaked, folder)
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = scale(folder, "nor4_1", "ebufn_2")
    assert status == 0, err.getvalue()
    return folder, out.getvalue(), err.getvalue()


@pytest.fixture
def build(leaked, tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(leaked, folder)
    return folder


def one_line(capsys) -> str:
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("lase scale: "), error
    return error.removeprefix("lase scale: ").rstrip("\n")


@pytest.mark.spice
@pytest.mark.tools
def test_case_1_misses_on_the_coarse_grid_and_passes_on_the_fine_grid(scaled):
    folder, out, err = scaled
    checks = read_table(folder / "results" / "scale_checks.csv")
    checks = checks[checks["corner"] == CORNER]
    nor4_coarse = checks[(checks["cell"] == NOR4) & (checks["grid"] == "coarse")]
    corner = nor4_coarse[nor4_coarse["requested"].astype(bool)]
    assert len(corner) == 16 and corner["relative"].max() > 0.01
    assert not corner["corner_passed"].astype(bool).all()
    assert f"misses: {NOR4} on the coarse grid" in out
    for cell in (NOR4, EBUFN):
        fine = checks[(checks["cell"] == cell) & (checks["grid"] == "fine")]
        assert not fine.empty, cell
        assert fine["passed"].astype(bool).all() and fine["corner_passed"].astype(bool).all(), cell
        assert f"within: {cell} on the fine grid (84 C and 86 C by 1.64 V and 1.66 V)" in out
        for (grid, state), rows in checks[checks["cell"] == cell].groupby(["grid", "state"]):
            assert len(set(rows["point"])) == 5 and rows["requested"].astype(bool).sum() == 1, (cell, grid, state)
    assert "left out" not in err


@pytest.mark.spice
@pytest.mark.tools
def test_the_derived_library_holds_the_interpolated_values_of_the_cells_that_pass_the_kit(scaled):
    folder, out, _ = scaled
    assert sorted(path.name for path in (folder / "fragments" / CORNER).iterdir()) == [f"{EBUFN}.lib"]
    library = liberty.read_library(folder / "lib" / CORNER / f"{KIT}__{CORNER}.lib")
    [cell] = library.get_groups("cell")
    assert cell.args[0].value == EBUFN
    assert library.get_attribute("nom_temperature") == 85.0 and library.get_attribute("nom_voltage") == 1.65
    unit = liberty.leakage_scale(library)
    written = {
        liberty.text_value(group.get_attribute("when")): group.get_attribute("value") * unit
        for group in cell.get_groups("leakage_power")
    }
    checks = read_table(folder / "results" / "scale_checks.csv")
    corner = checks[(checks["cell"] == EBUFN) & (checks["grid"] == "fine") & checks["requested"].astype(bool)]
    assert sorted(written) == sorted(corner["when"])
    for _, row in corner.iterrows():
        assert written[row["when"]] == pytest.approx(row["interpolated"], rel=1e-9, abs=0)
        assert written[row["when"]] != pytest.approx(row["direct"], rel=1e-6, abs=0)
    report = (folder / REPORTS[0]).read_text()
    assert f"| {NOR4} | fine, 84 C and 86 C by 1.64 V and 1.66 V |" in report and "left out, kit median" in report
    assert (folder / REPORTS[1]).read_bytes().startswith(b"\x89PNG")


@pytest.mark.spice
@pytest.mark.tools
def test_a_garbled_scale_store_fails_and_leaves_the_build_as_it_was(scaled, tmp_path, capsys):
    folder = tmp_path / "build"
    shutil.copytree(scaled[0], folder)
    path = folder / "results" / "scale.csv"
    garble(path, 7, "power_total", "ten")
    before = snapshot(folder, files=REPORTS)
    assert scale(folder, "nor4_1", "ebufn_2") == 1
    error = capsys.readouterr().err.splitlines()
    assert error[-1] == f"lase scale: {path} line 7 column power_total: 'ten' is not a finite number"
    assert snapshot(folder, files=REPORTS) == before


@pytest.mark.tools
def test_a_netlist_changed_after_lvs_is_not_scaled(build, capsys):
    netlist = build / "extracted" / f"{NOR4}.spice"
    netlist.write_text(netlist.read_text().replace("w=", "w=1", 1))
    before = snapshot(build, files=REPORTS)
    assert scale(build, "ebufn_2", "nor4_1") == 1
    assert one_line(capsys) == f"{NOR4}: {netlist} changed since lase lvs compared it; run lase lvs again"
    assert snapshot(build, files=REPORTS) == before


@pytest.mark.tools
def test_a_netlist_that_fails_lvs_is_not_scaled(build, kit, capsys):
    [case] = [case for case in EDITS["fails"] if case["name"] == "nor4_1_device_without_sizes"]
    netlist = extract_cell(kit, NOR4, build)
    apply_edit(netlist, case)
    assert not lvs.compare(kit, netlist, build).matched
    before = snapshot(build, files=REPORTS)
    assert scale(build, "nor4_1") == 1
    assert one_line(capsys).startswith(f"{NOR4}: lase lvs found that it differs from the kit")
    assert snapshot(build, files=REPORTS) == before


@pytest.mark.tools
def test_a_netlist_without_an_lvs_result_is_not_scaled(build, capsys):
    shutil.rmtree(build / "lvs" / EBUFN)
    before = snapshot(build, files=REPORTS)
    assert scale(build, "nor4_1", "ebufn_2") == 1
    record = build / "lvs" / EBUFN / "result.json"
    assert one_line(capsys) == f"{EBUFN}: no lase lvs result in {record}; run lase lvs first"
    assert snapshot(build, files=REPORTS) == before


def remove_rows(path, cell, corner):
    lines = path.read_text().splitlines(keepends=True)
    header = lines[0].rstrip("\n").split(",")
    cell_column, corner_column = header.index("cell"), header.index("corner")
    kept = [lines[0]]
    for line in lines[1:]:
        fields = line.split(",")
        if fields[cell_column] != cell or fields[corner_column] != corner:
            kept.append(line)
    assert len(kept) < len(lines)
    path.write_text("".join(kept))


@pytest.mark.tools
def test_a_cell_without_rows_at_the_nominal_corner_fails(build, capsys):
    path = build / "results" / "leakage.csv"
    remove_rows(path, NOR4, NOMINAL)
    before = snapshot(build, files=REPORTS)
    assert scale(build, "nor4_1", "ebufn_2") == 1
    assert one_line(capsys) == f"results store {path} holds no point of {NOR4} at {NOMINAL}"
    assert snapshot(build, files=REPORTS) == before


@pytest.mark.tools
def test_a_missing_kit_comparison_fails(build, capsys):
    path = build / "results" / "kitcheck.csv"
    path.unlink()
    before = snapshot(build, files=REPORTS)
    assert scale(build, "nor4_1", "ebufn_2") == 1
    message = one_line(capsys)
    assert message.startswith("no kit comparison") and message.endswith(f"kit comparison in {path}")
    assert snapshot(build, files=REPORTS) == before
