import pytest

from lase.errors import LaseError
from lase.kits import get_kit


def test_device_model_takes_the_short_or_the_full_name():
    kit = get_kit("sky130_fd_sc_hd")
    assert kit.device_model("pfet_01v8_hvt") == "sky130_fd_pr__pfet_01v8_hvt"
    assert kit.device_model("sky130_fd_pr__nfet_01v8") == "sky130_fd_pr__nfet_01v8"


def test_polarity_of_each_class():
    kit = get_kit("sky130_fd_sc_hd")
    assert kit.polarity("sky130_fd_pr__pfet_01v8_hvt") == "p"
    assert kit.polarity("nfet_01v8_lvt") == "n"
    assert kit.polarity("special_nfet_01v8") == "n"


def test_unknown_device_model_fails_with_its_name():
    kit = get_kit("sky130_fd_sc_hd")
    with pytest.raises(LaseError, match="no device model 'nofet_01v8'"):
        kit.device_model("nofet_01v8")
    with pytest.raises(LaseError, match="no device model 'sky130_fd_pr__nofet'"):
        kit.polarity("sky130_fd_pr__nofet")


def test_unknown_kit_fails():
    with pytest.raises(LaseError, match="unknown kit 'nokit'"):
        get_kit("nokit")
