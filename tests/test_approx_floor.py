import pytest


def test_default_absolute_tolerance_accepts_any_femtofarad_figure():
    # pytest.approx also accepts anything within 1e-12 of the expected value, so the tests compare
    # farads, amperes, coulombs and watts with abs=0 to leave only the relative tolerance
    assert 2e-15 == pytest.approx(4.7e-15, rel=1e-3)
    assert 2e-15 != pytest.approx(4.7e-15, rel=1e-3, abs=0)
    assert 4.7e-15 * (1 + 0.9e-3) == pytest.approx(4.7e-15, rel=1e-3, abs=0)
    assert 4.7e-15 * (1 + 1.1e-3) != pytest.approx(4.7e-15, rel=1e-3, abs=0)


def test_absolute_tolerance_alone_drops_the_default_relative_one():
    # with abs given and rel not, pytest.approx compares to abs alone, so abs=0 comes with rel=1e-6
    # wherever the default relative tolerance was meant
    assert 1e-15 * (1 + 1e-9) != pytest.approx(1e-15, abs=0)
    assert 1e-15 * (1 + 1e-9) == pytest.approx(1e-15, rel=1e-6, abs=0)
