import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from lase import leakage
from lase.cli import main
from lase.errors import LaseError, UsageError
from snapshots import snapshot

TESTS = Path(__file__).resolve().parent
CASES = tomllib.loads((TESTS / "cases" / "third_review" / "argument_errors.toml").read_text())


def seed(build: Path) -> Path:
    """Give a build folder a store, a fragment and a library, for runs that must leave them alone."""
    (build / "results").mkdir(parents=True)
    shutil.copyfile(TESTS / "cases" / "store" / "leakage_small.csv", build / "results" / "leakage.csv")
    for part, name in (("fragments", "sky130_fd_sc_hd__demo_inv.lib"), ("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")):
        (build / part / "tt_025C_1v80").mkdir(parents=True)
        shutil.copyfile(TESTS / "cases" / "kitcheck_small.lib", build / part / "tt_025C_1v80" / name)
    return build


@pytest.mark.parametrize("case", CASES["refused"], ids=[case["name"] for case in CASES["refused"]])
def test_refused_command_line_prints_one_line(case, tmp_path, capsys, monkeypatch):
    build = seed(tmp_path / "build")
    before = snapshot(build)
    monkeypatch.chdir(tmp_path)
    status = main(["--build", str(build), *case["args"]])
    captured = capsys.readouterr()
    assert status == case["status"], captured.err
    lines = captured.err.splitlines()
    assert len(lines) == 1 and captured.err.endswith("\n"), captured.err
    if "message" in case:
        assert lines[0] == case["message"].replace("BUILD", str(build))
    else:
        assert lines[0].startswith(case["starts"])
    assert captured.out == ""
    assert snapshot(build) == before
    assert not (build / "cache").exists()


@pytest.mark.parametrize("args", [["--help"], ["leak", "--help"], ["merge", "-h"]], ids=["lase", "leak", "merge"])
def test_help_still_prints_and_exits_0(args, capsys):
    with pytest.raises(SystemExit) as leaving:
        main(args)
    assert leaving.value.code == 0
    captured = capsys.readouterr()
    assert captured.out.startswith("usage: lase") and captured.err == ""


def test_option_value_errors_are_usage_errors_and_lase_errors():
    assert issubclass(UsageError, LaseError)
    for check, text in ((leakage.parse_temperatures, "25,x"), (leakage.parse_supply, "x")):
        with pytest.raises(UsageError):
            check(text)


def test_temperature_just_inside_absolute_zero_is_taken():
    assert leakage.parse_temperatures("-273,25") == [-273.0, 25.0]


@pytest.mark.parametrize("text", ["-274,25", "-273.16,25", "25,-1000"])
def test_temperature_just_past_absolute_zero_is_refused(text):
    with pytest.raises(UsageError, match="below absolute zero, -273.15 C"):
        leakage.parse_temperatures(text)


def test_absolute_zero_itself_is_refused_as_a_fraction_of_a_degree():
    with pytest.raises(UsageError, match="whole degrees, which name the corners, not -273.15"):
        leakage.parse_temperatures("-273.15,25")


@pytest.mark.parametrize("text", ["25,110.5", "25,110.000001", "-40.5,25"])
def test_temperature_with_a_fraction_is_refused(text):
    with pytest.raises(UsageError, match="whole degrees"):
        leakage.parse_temperatures(text)


@pytest.mark.parametrize("text, value", [("0.01", 0.01), ("1.80", 1.8), ("1.6", 1.6), ("5", 5.0)])
def test_supply_just_inside_its_limits_is_taken(text, value):
    assert leakage.parse_supply(text) == value


@pytest.mark.parametrize(
    "text, message",
    [("0", "must be positive"), ("-0.01", "must be positive"), ("1.805", "at most two decimals"), ("1.80001", "at most two decimals")],
)
def test_supply_just_past_its_limits_is_refused(text, message):
    with pytest.raises(UsageError, match=message):
        leakage.parse_supply(text)


def test_a_reader_that_stops_early_gets_no_error_line(tmp_path):
    build = tmp_path / "build"
    (build / "results").mkdir(parents=True)
    shutil.copytree(TESTS / "cases" / "fourth_review" / "extracted", build / "extracted")
    # 400 corners print far more than a pipe holds, so lase is still writing when head has gone
    lines = (TESTS / "cases" / "minstate" / "small.csv").read_text().splitlines(keepends=True)
    nand2 = [line for line in lines if ",sky130_fd_sc_hd__nand2_1,tt_025C_1v80,tt,25.0," in line]
    rows = "".join(
        line.replace(",tt_025C_1v80,tt,25.0,", f",tt_{t:03d}C_1v80,tt,{t}.0,") for t in range(0, 400) for line in nand2
    )
    (build / "results" / "leakage.csv").write_text(lines[0] + rows)
    command = f"{sys.executable} -m lase.cli --build {build} minstate nand2_1 | head -1"
    result = subprocess.run(["bash", "-c", "set -o pipefail; " + command], capture_output=True, text=True)
    assert result.stdout.count("\n") == 1
    assert result.stderr == ""
    assert result.returncode == 141
