import collections
import os
import stat

import pytest

from lase.cli import main
from lase.errors import LaseError
from lase.extract import device_lines, extract_cell, order_ports, sort_capacitors
from lase.views import read_cdl

NOR4 = "sky130_fd_sc_hd__nor4_1"
NOR4_PORTS = ("A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y")


def fake_tool(folder, name, body):
    folder.mkdir(parents=True, exist_ok=True)
    tool = folder / name
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    return folder


def subckt_ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return tuple(words[2:])
    raise AssertionError(f"no .subckt {cell}")


def model_counts(text):
    counts = collections.Counter()
    for line in device_lines(text):
        counts[[word for word in line.split() if "=" not in word][-1]] += 1
    return counts


@pytest.mark.tools
def test_nor4_1_keeps_cdl_ports_and_kit_models(kit, tmp_path):
    netlist = extract_cell(kit, NOR4, tmp_path)
    assert netlist == tmp_path / "extracted" / f"{NOR4}.spice"
    text = netlist.read_text()
    cdl = read_cdl(kit.path(kit.cdl))[NOR4]
    assert subckt_ports(text, NOR4) == cdl.ports
    cdl_counts = collections.Counter(line.split()[5] for line in cdl.devices)
    assert model_counts(text) == {f"sky130_fd_pr__{model}": count for model, count in cdl_counts.items()}
    assert model_counts(text) == {"sky130_fd_pr__nfet_01v8": 4, "sky130_fd_pr__pfet_01v8_hvt": 4}
    capacitors = [line.split() for line in text.splitlines() if line.startswith("C")]
    assert any(float(words[3].rstrip("f")) > 0 for words in capacitors)
    folder = tmp_path / "extract" / NOR4
    assert {"extract.tcl", "magic.log", f"{NOR4}.ext"} <= {path.name for path in folder.iterdir()}


def test_ports_are_rewritten_into_cdl_order():
    text = f".subckt {NOR4} Y VPWR A\n+ B C D VGND VNB VPB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n"
    assert subckt_ports(order_ports(text, NOR4, NOR4_PORTS), NOR4) == NOR4_PORTS


@pytest.mark.parametrize(
    "ports, message",
    [
        ("A B C D VGND VNB VPB VPWR", "missing Y"),
        ("A B C D VGND VNB VPB VPWR Y Z", "extra Z"),
        ("A B C D VGND VNB VPB VPWR Y Y", "differ"),
    ],
)
def test_port_set_differing_from_cdl_fails(ports, message):
    with pytest.raises(LaseError, match=message):
        order_ports(f".subckt {NOR4} {ports}\n.ends\n", NOR4, NOR4_PORTS)


def test_netlist_without_the_cell_fails():
    with pytest.raises(LaseError, match="no .subckt"):
        order_ports(".subckt other A\n.ends\n", NOR4, NOR4_PORTS)


def run_cli(capsys, *argv):
    status = main(list(argv))
    captured = capsys.readouterr()
    return status, captured.err.strip().splitlines()


def test_unknown_cell_fails_before_any_run(tmp_path, capsys):
    status, errors = run_cli(capsys, "--build", str(tmp_path), "extract", "nor4_1", "nor9_1")
    assert status == 1
    assert len(errors) == 1 and "nor9_1" in errors[0]
    assert not (tmp_path / "extract").exists()


def test_unknown_kit_fails(tmp_path, capsys):
    status, errors = run_cli(capsys, "--kit", "nokit", "--build", str(tmp_path), "extract", "nor4_1")
    assert status == 1
    assert len(errors) == 1 and "nokit" in errors[0]


@pytest.mark.parametrize(
    "body, message",
    [
        ("exit 2", "status 2"),
        ('echo "Error: cell not found"', "Error: cell not found"),
        ("echo \"File x couldn't be read\"", "couldn't be read"),
        ("exit 0", "no netlist"),
    ],
)
def test_failed_magic_run_names_its_log(kit, tmp_path, monkeypatch, body, message):
    monkeypatch.setenv("PATH", str(fake_tool(tmp_path / "bin", "magic", body)) + os.pathsep + os.environ["PATH"])
    with pytest.raises(LaseError, match=message) as caught:
        extract_cell(kit, NOR4, tmp_path / "build")
    assert str(tmp_path / "build" / "extract" / NOR4 / "magic.log") in str(caught.value)
    assert not (tmp_path / "build" / "extracted" / f"{NOR4}.spice").exists()


def test_netlist_without_devices_fails(kit, tmp_path, monkeypatch):
    body = f'printf ".subckt {NOR4} {" ".join(NOR4_PORTS)}\\n.ends\\n" > {NOR4}.spice'
    monkeypatch.setenv("PATH", str(fake_tool(tmp_path / "bin", "magic", body)) + os.pathsep + os.environ["PATH"])
    with pytest.raises(LaseError, match="no device"):
        extract_cell(kit, NOR4, tmp_path / "build")


def test_missing_magic_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LaseError, match="magic is not on PATH"):
        extract_cell(kit, NOR4, tmp_path / "build")


def test_capacitor_order_does_not_depend_on_magic():
    head = ".subckt c A B Y\nX0 Y A B B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    first = head + "C0 A Y 0.1f\nC1 B A 0.2f\nC2 Y B 0\n.ends\n"
    second = head + "C0 B Y 0\nC1 Y A 0.1f\nC2 A B 0.2f\n.ends\n"
    assert sort_capacitors(first) == sort_capacitors(second)
    assert "C0 A B 0.2f" in sort_capacitors(first)
    assert sort_capacitors(first).splitlines()[1].startswith("X0 ")


def test_two_capacitors_on_one_pair_fail():
    with pytest.raises(LaseError, match="same nodes"):
        sort_capacitors(".subckt c A B\nC0 A B 1f\nC1 B A 2f\n.ends\n")
