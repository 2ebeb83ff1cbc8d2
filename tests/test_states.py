import pytest

from lase import leakage, results, states
from lase.errors import LaseError


def test_gmin_shift_just_past_one_percent_is_flagged():
    assert results.below_floor(results.gmin_shift(1.0101e-13, 1.0e-13))
    assert results.below_floor(results.gmin_shift(0.9899e-13, 1.0e-13))


def test_gmin_shift_just_under_one_percent_is_not_flagged():
    assert not results.below_floor(results.gmin_shift(1.0099e-13, 1.0e-13))
    assert not results.below_floor(results.gmin_shift(0.9901e-13, 1.0e-13))


def test_gmin_shift_of_a_zero_check_is_infinite():
    assert results.below_floor(results.gmin_shift(1e-18, 0.0))
    assert not results.below_floor(results.gmin_shift(0.0, 0.0))


def test_gmin_shift_refuses_nan():
    with pytest.raises(LaseError):
        results.gmin_shift(float("nan"), 1e-13)


def test_held_current_just_past_one_nanoamp_counts_as_driven():
    assert states.output_level(1.75, 1.8, 1.01e-9) == "1"
    assert states.output_level(0.05, 1.8, -1.01e-9) == "0"


def test_held_current_just_under_one_nanoamp_floats():
    assert states.output_level(0.08, 1.8, 0.99e-9) == states.FLOAT
    assert states.output_level(1.77, 1.8, -0.99e-9) == states.FLOAT


def test_driven_band_edges():
    assert states.output_level(0.179, 1.8, 1e-3) == "0"
    assert states.output_level(1.621, 1.8, 1e-3) == "1"
    with pytest.raises(LaseError, match="outside"):
        states.output_level(0.181, 1.8, 1e-3)
    with pytest.raises(LaseError, match="outside"):
        states.output_level(1.619, 1.8, 1e-3)


def test_opposite_rail():
    assert states.opposite_rail(0.48, 1.8) == "hold1"
    assert states.opposite_rail(1.77, 1.8) == "hold0"


def test_three_state_function_from_truth_table():
    table = {(0, 0): "0", (0, 1): "Z", (1, 0): "1", (1, 1): "Z"}
    functions = states.derive_functions(["A", "TE_B"], {"Z": table})
    assert functions["Z"].function.replace("(", "").replace(")", "").strip() == "A"
    assert functions["Z"].three_state.replace("(", "").replace(")", "").strip() == "TE_B"


def test_incomplete_truth_table_fails():
    with pytest.raises(LaseError, match="every input state"):
        states.derive_functions(["A", "B"], {"Y": {(0, 0): "1", (0, 1): "0", (1, 0): "0"}})


def test_output_floating_everywhere_fails():
    with pytest.raises(LaseError, match="floats in every state"):
        states.derive_functions(["A"], {"Y": {(0,): "Z", (1,): "Z"}})


def test_other_temperature_disagreeing_fails():
    nominal = {(0,): "1", (1,): "Z"}
    with pytest.raises(LaseError, match="at 110 C"):
        states.check_levels("Z", 110, nominal, {(0,): "1", (1,): "0"})
    states.check_levels("Z", 110, nominal, dict(nominal))


def test_temperature_list_parsing():
    assert leakage.parse_temperatures("25,110") == [25.0, 110.0]
    for bad in ("", "25,x", "25,25"):
        with pytest.raises(LaseError):
            leakage.parse_temperatures(bad)
