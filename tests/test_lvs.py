import dataclasses
import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from lase.cli import main
from lase.errors import LaseError
from lase.kits import get_kit
from lase.lvs import compare, parse_report, read_subcircuits, reference_netlist

FAULT = Path(__file__).parent / "faults" / "nor4_1_nmos_length.py"
NOR4 = "sky130_fd_sc_hd__nor4_1"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
A2111OI = "sky130_fd_sc_hd__a2111oi_2"

CLEAN_REPORT = """\
Subcircuit summary:
Circuit 1: sky130_fd_sc_hd__nor4_1         |Circuit 2: sky130_fd_sc_hd__nor4_1
sky130_fd_pr__nfet_01v8 (4)                |sky130_fd_pr__nfet_01v8 (4)
Number of devices: 8                       |Number of devices: 8
---------------------------------------------------------------------------------------
Netlists match uniquely.
Cell pin lists are equivalent.
Device classes sky130_fd_sc_hd__nor4_1 and sky130_fd_sc_hd__nor4_1 are equivalent.

Final result: Circuits match uniquely.
.
"""

PROPERTY_REPORT = """\
Netlists match uniquely with property errors.
sky130_fd_pr__nfet_01v8:0 vs. sky130_fd_pr__nfet_01v8:0:
 l circuit1: 0.3   circuit2: 0.15   (delta=66.7%, cutoff=0.0001%)

Final result: Circuits match uniquely.
Property errors were found.
"""


@pytest.fixture(scope="module")
def kit():
    return get_kit("sky130_fd_sc_hd")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    build = tmp_path_factory.mktemp("extraction")
    # two cells a call keeps Magic to two runs at once
    assert main(["--build", str(build), "extract", "nor4_1", "ebufn_2"]) == 0
    assert main(["--build", str(build), "extract", "a2111oi_2"]) == 0
    return build / "extracted"


@pytest.fixture
def build(extracted, tmp_path):
    shutil.copytree(extracted, tmp_path / "build" / "extracted")
    return tmp_path / "build"


def lvs(capsys, build):
    status = main(["--build", str(build), "lvs"])
    captured = capsys.readouterr()
    return status, captured.out.strip().splitlines(), captured.err.strip().splitlines()


def reference_line(kit):
    return f"reference netlist: {kit.path(kit.spice)}"


def summary_columns(report, label):
    lines = re.findall(rf"^{label}: (\d+) +\|{label}: (\d+)\s*$", report, re.M)
    assert lines, f"no {label} line in the report"
    return lines[-1]


def write_spice(folder, text):
    path = folder / "library.spice"
    path.write_text(text)
    return path


def fake_tool(folder, name, body):
    folder.mkdir(parents=True, exist_ok=True)
    tool = folder / name
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    return str(folder) + os.pathsep + os.environ["PATH"]


def edit(netlist, old, new):
    text = netlist.read_text()
    assert old in text
    netlist.write_text(text.replace(old, new, 1))


@pytest.mark.tools
def test_clean_extractions_pass(kit, capsys, build):
    status, out, err = lvs(capsys, build)
    assert status == 0, err
    assert out == [reference_line(kit), "a2111oi_2: match", "ebufn_2: match", "nor4_1: match"]
    assert (build / "lvs" / NOR4 / "report.txt").is_file()


@pytest.mark.tools
def test_clean_a2111oi_2_matches_the_layout_topology(kit, build):
    # The kit's CDL draws each two-finger stack as one m=2 pair on one inner node, which the
    # layout does not, so a match here needs the reference with the layout's separate nodes.
    result = compare(kit, build / "extracted" / f"{A2111OI}.spice", build)
    assert result.matched, result.summary
    reference = (build / "lvs" / A2111OI / "reference.spice").read_text()
    assert all(node in reference for node in ("a_923_47#", "a_684_47#", "a_115_297#", "a_287_297#"))
    report = result.report.read_text()
    devices = summary_columns(report, "Number of devices")
    nets = summary_columns(report, "Number of nets")
    assert devices[0] == devices[1] and nets[0] == nets[1]
    for model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"):
        counts = re.findall(rf"^{model} \((\d+)->\d+\) +\|{model} \((\d+)->\d+\)", report, re.M)
        assert counts == [("10", "10")]


@pytest.mark.tools
def test_doubled_nmos_length_fails_on_nor4_1(kit, capsys, build):
    subprocess.run([sys.executable, str(FAULT), str(build / "extracted" / f"{NOR4}.spice")], check=True)
    status, out, err = lvs(capsys, build)
    assert status == 1
    assert out[:3] == [reference_line(kit), "a2111oi_2: match", "ebufn_2: match"]
    assert out[3].startswith("nor4_1: mismatch") and "l circuit1: 0.3" in out[3]
    assert len(err) == 1 and "nor4_1" in err[0] and "ebufn_2" not in err[0]


@pytest.mark.tools
@pytest.mark.parametrize(
    "drawn, width",
    [("w=0.65", "0.651"), ("w=0.65", "0.649"), ("w=0.65", "0.650002"), ("w=0.65", "0.649998"), ("w=1", "1.001")],
)
def test_width_just_past_the_tolerance_fails(kit, build, drawn, width):
    # The reference writes these widths as 650000u and 1e+06u. 0.15% is inside the kit setup's
    # 1% tolerance, so those cases fail only with lase's tolerance of 1e-6.
    netlist = build / "extracted" / f"{NOR4}.spice"
    edit(netlist, f"{drawn} l=0.15", f"w={width} l=0.15")
    result = compare(kit, netlist, build)
    assert not result.matched
    assert "Property errors were found." in result.summary
    assert re.search(rf"w circuit1: {re.escape(width)} +circuit2: {drawn[2:]} ", result.summary)


@pytest.mark.tools
@pytest.mark.parametrize("width", ["0.6500003", "0.6499997"])
def test_width_inside_the_tolerance_matches(kit, build, width):
    netlist = build / "extracted" / f"{NOR4}.spice"
    edit(netlist, "w=0.65 l=0.15", f"w={width} l=0.15")
    result = compare(kit, netlist, build)
    assert result.matched, result.summary


@pytest.mark.tools
def test_device_kind_change_fails(kit, build):
    netlist = build / "extracted" / f"{NOR4}.spice"
    edit(netlist, "sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_lvt ")
    assert not compare(kit, netlist, build).matched


@pytest.mark.tools
def test_missing_device_fails(kit, build):
    netlist = build / "extracted" / f"{EBUFN}.spice"
    lines = netlist.read_text().splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if line.startswith("X"))
    netlist.write_text("".join(lines[:first] + lines[first + 1:]))
    assert not compare(kit, netlist, build).matched


def test_fault_script_uses_project_relative_path(tmp_path):
    target = tmp_path / "build" / "extracted" / f"{NOR4}.spice"
    target.parent.mkdir(parents=True)
    target.write_text(
        f".subckt {NOR4} A Y VGND VNB\n"
        "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
        "X1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.65 l=0.15\n"
        "X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\n"
        "X3 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n"
    )
    subprocess.run([sys.executable, str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    lines = target.read_text().splitlines()
    assert lines[3] == "X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.3"
    assert lines[1].endswith("l=0.15") and lines[2].endswith("l=0.15") and lines[4].endswith("l=0.15")


@pytest.mark.parametrize(
    "text", [None, f".subckt {NOR4} A Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n"]
)
def test_fault_script_fails_without_its_device(tmp_path, text):
    target = tmp_path / "nor4_1.spice"
    if text is not None:
        target.write_text(text)
    run = subprocess.run([sys.executable, str(FAULT), str(target)], capture_output=True, text=True)
    assert run.returncode != 0 and "nor4_1 fault" in run.stderr


def test_empty_extracted_folder_fails(tmp_path, capsys):
    (tmp_path / "extracted").mkdir()
    status, out, err = lvs(capsys, tmp_path)
    assert status == 1 and len(err) == 1 and "no extracted netlist" in err[0]


def test_missing_extracted_folder_fails(tmp_path, capsys):
    status, out, err = lvs(capsys, tmp_path / "nothing")
    assert status == 1 and len(err) == 1


def test_unknown_kit_fails(tmp_path, capsys):
    status = main(["--kit", "nokit", "--build", str(tmp_path), "lvs"])
    err = capsys.readouterr().err.strip().splitlines()
    assert status == 1 and len(err) == 1 and "nokit" in err[0]


def test_clean_report_matches():
    assert parse_report(CLEAN_REPORT) == (True, "Circuits match uniquely.")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "Netgen 1.5 crashed\x00\x07 garbled ##### lines\nFinal res",
        "Final result:\n",
        "Final result: Circuits match\n",
        "Final result: Circuits match uniquely. Extra words\n",
        PROPERTY_REPORT,
        "Final result: Netlists do not match.\n",
        "Final result: Top level cell failed pin matching.\n",
        CLEAN_REPORT.replace("Number of devices: 8\n", "Number of devices: 9 **Mismatch**\n"),
        CLEAN_REPORT + "\nFinal result: Netlists do not match.\n",
    ],
)
def test_anything_but_a_clean_report_fails(text):
    matched, summary = parse_report(text)
    assert not matched and summary


def test_property_error_is_named_in_summary():
    matched, summary = parse_report(PROPERTY_REPORT)
    assert not matched
    assert "Property errors were found." in summary and "l circuit1: 0.3" in summary


def fake_netgen_result(kit, build, monkeypatch, tmp_path, body):
    monkeypatch.setenv("PATH", fake_tool(tmp_path / "bin", "netgen", body))
    return compare(kit, build / "extracted" / f"{NOR4}.spice", build)


@pytest.mark.parametrize(
    "body, message",
    [
        ("exit 0", "no report"),
        ('echo "garbled ### output" > "$6"', "no final result"),
        ("exit 1", "status 1"),
    ],
)
def test_missing_or_garbled_netgen_report_fails(kit, tmp_path, monkeypatch, body, message):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    (build / "extracted" / f"{NOR4}.spice").write_text(
        f".subckt {NOR4} A B C D VGND VNB VPB VPWR Y\n"
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n"
    )
    result = fake_netgen_result(kit, build, monkeypatch, tmp_path, body)
    assert not result.matched and message in result.summary


def test_missing_netgen_fails(kit, tmp_path, monkeypatch):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    netlist = build / "extracted" / f"{NOR4}.spice"
    netlist.write_text(f".subckt {NOR4} A Y\n.ends\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LaseError, match="netgen is not on PATH"):
        compare(kit, netlist, build)


def test_netlist_of_another_cell_fails(kit, tmp_path):
    netlist = tmp_path / "extracted" / f"{NOR4}.spice"
    netlist.parent.mkdir()
    netlist.write_text(".subckt sky130_fd_sc_hd__nor2_1 A B Y\n.ends\n")
    result = compare(kit, netlist, tmp_path)
    assert not result.matched and "no .subckt" in result.summary


def test_cell_outside_the_reference_fails(kit, tmp_path):
    netlist = tmp_path / "extracted" / "sky130_fd_sc_hd__nor9_1.spice"
    netlist.parent.mkdir()
    netlist.write_text(".subckt sky130_fd_sc_hd__nor9_1 A Y\n.ends\n")
    result = compare(kit, netlist, tmp_path)
    assert not result.matched and "not in the SPICE netlist" in result.summary


def test_missing_reference_fails(kit, tmp_path):
    netlist = tmp_path / "extracted" / f"{NOR4}.spice"
    netlist.parent.mkdir()
    netlist.write_text(f".subckt {NOR4} A Y\n.ends\n")
    with pytest.raises(LaseError, match="missing file"):
        compare(dataclasses.replace(kit, spice="nothing/none.spice"), netlist, tmp_path)


def test_reference_holds_the_cell_and_its_callees_first(tmp_path):
    path = write_spice(tmp_path, (
        "* library\n"
        ".subckt inv A Y VGND VPWR\n"
        "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
        ".ends\n"
        ".subckt unused A Y\n.ends\n"
        ".subckt pair A\n+ Y VGND VPWR\n"
        "Xinv_0 A B VGND VPWR inv\n"
        "Xinv_1 B Y VGND\n+ VPWR inv\n"
        ".ends\n"
    ))
    text = reference_netlist(read_subcircuits(path), "pair")
    assert text.splitlines() == [
        ".subckt inv A Y VGND VPWR",
        "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        ".ends",
        ".subckt pair A",
        "+ Y VGND VPWR",
        "Xinv_0 A B VGND VPWR inv",
        "Xinv_1 B Y VGND",
        "+ VPWR inv",
        ".ends",
    ]


def test_kit_reference_of_a_hierarchical_cell(kit):
    subcircuits = read_subcircuits(kit.path(kit.spice))
    text = reference_netlist(subcircuits, "sky130_fd_sc_hd__macro_sparecell")
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert names[-1] == "sky130_fd_sc_hd__macro_sparecell"
    assert sorted(names[:-1]) == [
        "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_2", "sky130_fd_sc_hd__nor2_2",
    ]


@pytest.mark.parametrize(
    "text",
    [".subckt loop A\nX0 A loop\n.ends\n", ".subckt loop A\nX0 A other\n.ends\n.subckt other A\nX0 A loop\n.ends\n"],
)
def test_reference_refuses_a_loop_of_calls(tmp_path, text):
    with pytest.raises(LaseError, match="form a loop"):
        reference_netlist(read_subcircuits(write_spice(tmp_path, text)), "loop")


@pytest.mark.parametrize(
    "text, message",
    [
        (".subckt cell A\nX0 A B model\n", "no .ends"),
        (".subckt cell A\n.subckt inner B\n.ends\n.ends\n", "not understood"),
        (".subckt\n.ends\n", "not understood"),
        ("X0 A B model\n.ends\n", ".ends outside"),
        (".subckt cell A\n.ends\n.subckt cell B\n.ends\n", "defined twice"),
    ],
)
def test_garbled_reference_fails(tmp_path, text, message):
    with pytest.raises(LaseError, match=message):
        read_subcircuits(write_spice(tmp_path, text))
