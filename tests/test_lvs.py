import dataclasses
import hashlib
import json
import os
import re
import shutil
import stat
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from lase import lvs as lase_lvs
from lase.cli import main
from lase.errors import LaseError
from lase.lvs import (
    compare, parse_report, read_extracted, read_subcircuits, reference_netlist, require_match, write_record,
)

FAULT = Path(__file__).parent / "faults" / "nor4_1_nmos_length.py"
EDITS = tomllib.loads((Path(__file__).parent / "cases" / "lvs_edits.toml").read_text())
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


def apply_edit(netlist, case):
    data = netlist.read_bytes()
    if case["edit"] == "cut_in_half":
        netlist.write_bytes(data[:len(data) // 2])
        return
    lines = data.decode().splitlines(keepends=True)
    heads = [line.split()[0].lower() if line.split() else "" for line in lines]
    if case["edit"] == "remove_statement":
        assert heads.count(case["statement"]) == 1
        del lines[heads.index(case["statement"])]
    elif case["edit"] == "swap_ports":
        index = heads.index(".subckt")
        words = lines[index].split()
        first, second = (words.index(port, 2) for port in case["ports"])
        words[first], words[second] = words[second], words[first]
        lines[index] = " ".join(words) + "\n"
    elif case["edit"] in ("remove_parameters", "set_parameter"):
        index = [line.split()[:1] for line in lines].index([case["device"]])
        words = lines[index].split()
        keys = [word.partition("=")[0] for word in words]
        if case["edit"] == "remove_parameters":
            assert all(key in keys for key in case["parameters"])
            words = [word for word, key in zip(words, keys) if key not in case["parameters"]]
        else:
            words[keys.index(case["parameter"])] = f"{case['parameter']}={case['value']}"
        lines[index] = " ".join(words) + "\n"
    else:
        raise ValueError(f"unknown edit {case['edit']} in lvs_edits.toml")
    netlist.write_text("".join(lines))


def record_of(build, cell):
    return json.loads((build / "lvs" / cell / "result.json").read_text())


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def netlist_of(build, kit, cell):
    return build / "extracted" / f"{kit.full_name(cell)}.spice"


@pytest.mark.tools
def test_clean_extractions_pass(kit, capsys, build):
    status, out, err = lvs(capsys, build)
    assert status == 0, err
    assert out == [reference_line(kit), "a2111oi_2: match", "ebufn_2: match", "nor4_1: match"]
    assert (build / "lvs" / NOR4 / "report.txt").is_file()
    for cell in (A2111OI, EBUFN, NOR4):
        netlist = build / "extracted" / f"{cell}.spice"
        assert (build / "lvs" / cell / "netlist.spice").read_bytes() == netlist.read_bytes()
        assert record_of(build, cell) == {
            "cell": cell, "netlist_sha256": sha256(netlist), "matched": True, "summary": "Circuits match uniquely.",
        }
        require_match(build, netlist)


@pytest.mark.tools
def test_netgen_compares_the_copy(kit, build):
    netlist = build / "extracted" / f"{NOR4}.spice"
    assert compare(kit, netlist, build).matched
    log = (build / "lvs" / NOR4 / "netgen.log").read_text()
    assert f"Reading netlist file netlist.spice for netlist.spice {NOR4}" in log
    assert str(netlist) not in log


@pytest.mark.tools
@pytest.mark.parametrize("case", EDITS["fails"], ids=[case["name"] for case in EDITS["fails"]])
def test_edited_netlist_fails(kit, capsys, build, case):
    netlist = netlist_of(build, kit, case["cell"])
    apply_edit(netlist, case)
    status, out, err = lvs(capsys, build)
    assert status == 1
    assert len(err) == 1 and err[0].endswith(f"1 of 3 cells differ from the kit's SPICE netlist: {case['cell']}")
    lines = {line.split(":")[0]: line for line in out[1:]}
    line = lines.pop(case["cell"])
    assert line.startswith(f"{case['cell']}: mismatch, ") and case["summary"] in line
    assert all(other.endswith(": match") for other in lines.values())
    folder = build / "lvs" / kit.full_name(case["cell"])
    record = record_of(build, kit.full_name(case["cell"]))
    assert record["matched"] is False and case["summary"] in record["summary"]
    assert record["netlist_sha256"] == sha256(netlist) == sha256(folder / "netlist.spice")
    if case.get("parse"):
        assert "Parse error in" in line and not (folder / "report.txt").exists()
    with pytest.raises(LaseError) as raised:
        require_match(build, netlist)
    message = str(raised.value)
    assert "lase lvs found that it differs from the kit" in message and case["summary"] in message
    assert "\n" not in message


@pytest.mark.tools
@pytest.mark.parametrize(
    "case", EDITS["changed_after_match"], ids=[case["name"] for case in EDITS["changed_after_match"]]
)
def test_netlist_changed_after_a_match_is_refused(kit, build, case):
    netlist = netlist_of(build, kit, case["cell"])
    assert compare(kit, netlist, build).matched
    require_match(build, netlist)
    apply_edit(netlist, case)
    with pytest.raises(LaseError, match="changed since lase lvs compared it; run lase lvs again"):
        require_match(build, netlist)
    result = compare(kit, netlist, build)
    assert not result.matched and case["summary"] in result.summary
    with pytest.raises(LaseError) as raised:
        require_match(build, netlist)
    message = str(raised.value)
    assert "differs from the kit" in message and case["summary"] in message
    assert message.endswith(f"Report: {result.report}")


@pytest.mark.tools
@pytest.mark.parametrize(
    "body, message",
    [("exit 1", "status 1"), ("exit 0", "no report"), ("exec sleep 20", "ran longer than 1 s")],
)
def test_unfinished_compare_leaves_no_record(kit, build, tmp_path, monkeypatch, body, message):
    netlist = build / "extracted" / f"{NOR4}.spice"
    assert compare(kit, netlist, build).matched
    monkeypatch.setattr(lase_lvs, "NETGEN_TIMEOUT", 1)
    monkeypatch.setenv("PATH", fake_tool(tmp_path / "bin", "netgen", body))
    result = compare(kit, netlist, build)
    assert not result.matched and message in result.summary
    assert not (build / "lvs" / NOR4 / "result.json").exists()
    with pytest.raises(LaseError, match="run lase lvs first"):
        require_match(build, netlist)


@pytest.mark.tools
@pytest.mark.parametrize(
    "garble",
    [
        lambda text: "",
        lambda text: text[:len(text) // 2],
        lambda text: "\x00\x07 garbled ###",
        lambda text: "[]",
        lambda text: json.dumps({key: value for key, value in json.loads(text).items() if key != "summary"}),
        lambda text: json.dumps(json.loads(text) | {"matched": "true"}),
        lambda text: json.dumps(json.loads(text) | {"matched": 1}),
        lambda text: json.dumps(json.loads(text) | {"netlist_sha256": json.loads(text)["netlist_sha256"][:63]}),
        lambda text: json.dumps(json.loads(text) | {"netlist_sha256": json.loads(text)["netlist_sha256"].upper()}),
        lambda text: json.dumps(json.loads(text) | {"cell": EBUFN}),
    ],
    ids=[
        "empty", "cut", "not_json", "list", "no_summary", "matched_text", "matched_number", "short_hash",
        "upper_case_hash", "other_cell",
    ],
)
def test_garbled_record_is_refused(kit, build, garble):
    netlist = build / "extracted" / f"{NOR4}.spice"
    assert compare(kit, netlist, build).matched
    record = build / "lvs" / NOR4 / "result.json"
    record.write_text(garble(record.read_text()))
    with pytest.raises(LaseError, match="is garbled; run lase lvs again"):
        require_match(build, netlist)


def test_netlist_without_lvs_result_is_refused(tmp_path):
    netlist = tmp_path / "extracted" / f"{NOR4}.spice"
    netlist.parent.mkdir()
    netlist.write_text(f".subckt {NOR4} A Y\n.ends\n")
    with pytest.raises(LaseError, match=f"^{NOR4}: no lase lvs result in .*; run lase lvs first$"):
        require_match(tmp_path, netlist)


def test_unreadable_netlist_leaves_no_record(kit, tmp_path):
    record = tmp_path / "lvs" / NOR4 / "result.json"
    record.parent.mkdir(parents=True)
    write_record(record, NOR4, "0" * 64, True, "Circuits match uniquely.")
    result = compare(kit, tmp_path / "extracted" / f"{NOR4}.spice", tmp_path)
    assert not result.matched and "cannot read" in result.summary
    assert not record.exists()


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
    netlist.write_text(f".subckt {NOR4} A B C D VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LaseError, match="netgen is not on PATH"):
        compare(kit, netlist, build)


def test_netlist_of_another_cell_fails(kit, tmp_path):
    netlist = tmp_path / "extracted" / f"{NOR4}.spice"
    netlist.parent.mkdir()
    netlist.write_text(".subckt sky130_fd_sc_hd__nor2_1 A B Y\n.ends\n")
    result = compare(kit, netlist, tmp_path)
    assert not result.matched and f"expects only .subckt {NOR4}" in result.summary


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


NOR4_PORTS = "A B C D VGND VNB VPB VPWR Y"


@pytest.mark.parametrize(
    "ports",
    ["B A C D VGND VNB VPB VPWR Y", "A B C D VGND VNB VPB VPWR", "A B C D VGND VNB VPB VPWR Y Z"],
    ids=["swapped", "one_missing", "one_extra"],
)
def test_port_order_is_checked_before_netgen(kit, tmp_path, monkeypatch, ports):
    netlist = tmp_path / "extracted" / f"{NOR4}.spice"
    netlist.parent.mkdir()
    netlist.write_text(f".subckt {NOR4} {ports}\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    result = compare(kit, netlist, tmp_path)
    assert not result.matched
    assert result.summary == f"The .subckt line lists the ports as {ports}, the kit CDL as {NOR4_PORTS}."
    assert record_of(tmp_path, NOR4)["netlist_sha256"] == sha256(netlist)
    with pytest.raises(LaseError, match=f"{NOR4}: lase lvs found that it differs from the kit, The .subckt line"):
        require_match(tmp_path, netlist)


def test_extracted_netlist_is_read():
    text = (
        "* extracted\n"
        "\n"
        ".SUBCKT cell A\n"
        "+ B\n"
        "X0 A B m\n"
        "X1 A B\n"
        "+ m w=650000u l=1e-6 m=2meg\n"
        "M0 A B A B m w=.5\n"
        "C0 A B 0\n"
        "c1 A B 1.5e-3F\n"
        ".ends cell\n"
        "* end\n"
    )
    assert read_extracted(text.encode(), Path("cell.spice"), "cell") == ("A", "B")


@pytest.mark.parametrize(
    "text, message",
    [
        (b"", "cell.spice: holds no .subckt cell"),
        (b"* nothing\n", "holds no .subckt cell"),
        (b".subckt cell A\n.ends", "cell.spice:2: the last line has no end of line"),
        (b".subckt cell A\n.ends\n\xff\n", "cell.spice:3: the byte at offset 21 is not UTF-8"),
        (b"+ A\n.subckt cell A\n.ends\n", "cell.spice:1: continuation line"),
        (b".subckt cell A\n* note\n+ B\n.ends\n", "cell.spice:3: continuation line"),
        (b".subckt cell A\n\n+ B\n.ends\n", "cell.spice:3: continuation line"),
        (b".subckt cell A\nX0 A B m\n", "subcircuit cell has no .ends"),
        (b".subckt cell A\n.ends\n.subckt other B\n.ends\n", "cell.spice:3: statement after the .ends"),
        (b".subckt cell A\n.ends\n.end\n", "cell.spice:3: statement after the .ends"),
        (b"X0 A B m\n.subckt cell A\n.ends\n", "cell.spice:1: statement outside subcircuit cell"),
        (b".subckt other A\n.ends\n", "cell.spice:1: .subckt other where lase lvs expects only .subckt cell"),
        (b".subckt\n.ends\n", "expects only .subckt cell"),
        (b".subckt cell\n.ends\n", ".subckt cell has no ports"),
        (b".subckt cell A B A\n.ends\n", "port A is listed twice"),
        (b".subckt cell A\n.subckt cell A\n.ends\n", "cell.spice:2: .subckt inside subcircuit cell"),
        (b".subckt cell A\n.ends other\n", ".ends line not understood"),
        (b".subckt cell A\n.ends cell cell\n", ".ends line not understood"),
        (b".subckt cell A\nR0 A B 10\n.ends\n", "cell.spice:2: statement R0 not understood"),
        (b".subckt cell A\n.include models\n.ends\n", "statement .include not understood"),
        (b".subckt cell A\nC0 A B\n.ends\n", "capacitor not understood"),
        (b".subckt cell A\nC0 A B 1f 2\n.ends\n", "capacitor not understood"),
        (b".subckt cell A\nC0 A B 1x\n.ends\n", "capacitor not understood"),
        (b".subckt cell A\nX0 m w=1\n.ends\n", "device X0 not understood"),
        (b".subckt cell A\nM0 A B A m w=1\n.ends\n", "device M0 not understood"),
        (b".subckt cell A\nM0 A B A B A m w=1\n.ends\n", "device M0 not understood"),
        (b".subckt cell A\nX0 A B m w=0.6x\n.ends\n", "parameter w=0.6x of device X0 not understood"),
        (b".subckt cell A\nX0 A B m w=\n.ends\n", "parameter w= of device X0"),
        (b".subckt cell A\nX0 A B m w=1 l\n.ends\n", "parameter l of device X0"),
        (b".subckt cell A\nX0 A B m =1\n.ends\n", "parameter =1 of device X0"),
    ],
)
def test_unparsed_extracted_netlist_fails(text, message):
    with pytest.raises(LaseError, match=re.escape(message)):
        read_extracted(text, Path("cell.spice"), "cell")
