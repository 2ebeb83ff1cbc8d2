import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
REPORT = ROOT / "reports" / "kit_tt_025C.md"
ACCURACY_WORDS = ("kitcheck", "kit-comparison", "kit_comparison", "accuracy", "unseen", "second-simulation-gate")


def pending_rows() -> dict:
    rows = {}
    for line in PENDING.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        assert reason.strip(), f"pending row {key} has no reason"
        assert key not in rows, f"pending row {key} appears twice"
        rows[key] = reason.strip()
    return rows


def report_medians() -> dict:
    medians = {}
    for line in REPORT.read_text().splitlines():
        match = re.match(r"\|\s*(sky130_fd_sc_hd__\w+)\s*\|\s*\d+\s*\|\s*([\d.]+)%\s*\|.*\|\s*(pass|fail)\s*\|$", line)
        if match:
            medians[match.group(1)] = (match.group(2), match.group(3))
    assert medians, f"no cell rows found in {REPORT}"
    return medians


def test_every_left_out_cell_is_listed_with_the_reported_median():
    rows = pending_rows()
    for cell, (median, result) in report_medians().items():
        key = f"lase:liberty:{cell}/*/present"
        if result == "fail":
            assert key in rows, f"{cell} misses the kit bound but has no pending row"
            assert f"median {median}%" in rows[key], f"{key} does not state the reported median {median}%"
        else:
            assert key not in rows, f"{cell} passes the kit bound but stands on the pending list"


def test_no_accuracy_check_stands_on_the_list():
    for key, reason in pending_rows().items():
        lowered = key.lower()
        assert not any(word in lowered for word in ACCURACY_WORDS), f"accuracy check {key} stands on the pending list"


def test_parser_finds_a_missing_median(tmp_path, monkeypatch):
    report = tmp_path / "kit.md"
    report.write_text("| sky130_fd_sc_hd__nor4_1 | 16 | 94.5% | `A` | +1.0% | fail |\n")
    pending = tmp_path / "pending"
    pending.write_text("lase:liberty:sky130_fd_sc_hd__nor4_1/*/present  left out: median 90.0%\n")
    monkeypatch.setattr(sys.modules[__name__], "REPORT", report)
    monkeypatch.setattr(sys.modules[__name__], "PENDING", pending)
    try:
        test_every_left_out_cell_is_listed_with_the_reported_median()
    except AssertionError as error:
        assert "94.5%" in str(error)
    else:
        raise AssertionError("a pending row with the wrong median passed")
