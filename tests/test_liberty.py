import argparse
import copy
import dataclasses
import errno
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest
from liberty.types import Attribute, Define, EscapedString, Group

from lase import cli, liberty
from lase.errors import LaseError
from lase.liberty import (
    FRAGMENT_LIMIT, CellData, PinData, cell_group, corner_header, differences, leakage_scale, merge,
    pg_pins, read_header, read_library, to_leakage_units, unit_scale, write_fragment, write_library,
)

NOTE = "written by lase leak from build/results/leakage.csv"
NOR2_LEAKAGE = [("!A&!B", 2.113e-12), ("!A&B", 4.871e-12), ("A&!B", 3.905e-12), ("A&B", 7.62e-13)]
EBUFN_LEAKAGE = [("!A&!TE_B", 5.25e-12), ("!A&TE_B", 1.875e-12), ("A&!TE_B", 3.4e-12), ("A&TE_B", 9.1e-13)]


@pytest.fixture(scope="module")
def header(kit):
    return read_header(kit)


@pytest.fixture(scope="module")
def shipped(shipped_library):
    # the shipped library parsed whole, its cells left out, as a reference for the header cut
    library = copy.copy(shipped_library[1])
    library.groups = [group for group in library.groups if group.group_name != "cell"]
    return library


def nor2(kit, leakage=NOR2_LEAKAGE, name="sky130_fd_sc_hd__nor2_1"):
    pins = [PinData("A", "input"), PinData("B", "input"), PinData("Y", "output", "!(A|B)")]
    return CellData(name, 4.5, pins, pg_pins(kit), list(leakage))


def ebufn(kit, leakage=EBUFN_LEAKAGE):
    pins = [PinData("A", "input"), PinData("TE_B", "input"), PinData("Z", "output", "A", "TE_B")]
    return CellData("sky130_fd_sc_hd__ebufn_2", 10.0, pins, pg_pins(kit), list(leakage))


def only_cell(library):
    cells = library.get_groups("cell")
    assert len(cells) == 1
    return cells[0]


def unit_header(unit):
    return Group("library", [EscapedString("units")], [Attribute("leakage_power_unit", EscapedString(unit))])


# units

@pytest.mark.parametrize("text, scale", [
    ("1nW", 1e-9), ("1mA", 1e-3), ("1ns", 1e-9), ("1pf", 1e-12), ("1ff", 1e-15), ("1V", 1.0),
    ("1kohm", 1e3), ("10pW", 1e-11), ("100uW", 1e-4), ("1ps", 1e-12), ("1mW", 1e-3),
])
def test_unit_scale(text, scale):
    assert unit_scale(text) == pytest.approx(scale, rel=1e-12, abs=0)


def test_unit_scale_takes_quoted_values():
    assert unit_scale(EscapedString("1nW")) == pytest.approx(1e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", [
    "", "nW", "1", "1e-9", "1xW", "-1nW", "0nW", "1nWatt", "1.2.3nW", "W1", "1nw", "1 n W", "1ohms",
])
def test_unit_scale_refuses_garbled_units(text):
    with pytest.raises(LaseError):
        unit_scale(text)


def test_unit_scale_checks_the_base_unit():
    assert unit_scale("1nW", base="W") == pytest.approx(1e-9, rel=1e-12, abs=0)
    with pytest.raises(LaseError, match="not a unit of W"):
        unit_scale("1ns", base="W")


def test_leakage_scale():
    assert leakage_scale(unit_header("1nW")) == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert leakage_scale(unit_header("1pW")) == pytest.approx(1e-12, rel=1e-12, abs=0)
    with pytest.raises(LaseError):
        leakage_scale(unit_header("1ns"))
    with pytest.raises(LaseError, match="leakage_power_unit"):
        leakage_scale(Group("library", [EscapedString("units")]))


def test_to_leakage_units():
    assert to_leakage_units(1e-12, unit_header("1nW")) == pytest.approx(0.001, rel=1e-12, abs=0)
    assert to_leakage_units(1e-12, unit_header("1pW")) == pytest.approx(1.0, rel=1e-12)
    assert to_leakage_units(2.5e-6, unit_header("1mW")) == pytest.approx(0.0025, rel=1e-12, abs=0)


# header

def test_read_header_matches_a_full_parse(header, shipped):
    assert header.get_groups("cell") == []
    assert differences(shipped, header) == []
    assert differences(header, shipped) == []


def test_written_header_matches_shipped(kit, header, shipped, tmp_path):
    path = tmp_path / "nor2.lib"
    write_fragment(header, nor2(kit), path, NOTE)
    written = read_library(path)
    assert differences(shipped, written, cells=False) == []
    assert written.get_attribute("leakage_power_unit") == shipped.get_attribute("leakage_power_unit")


def test_corner_header_at_110C_changes_only_its_names_and_temperature(kit, shipped):
    corner = corner_header(kit, "tt", 110, 1.8)
    found = {difference.path: difference for difference in differences(shipped, corner)}
    assert set(found) == {
        "library name",
        "library.default_operating_conditions",
        "library.operating_conditions(tt_025C_1v80) name",
        "library.operating_conditions(tt_025C_1v80).temperature",
        "library.nom_temperature",
    }
    assert corner.args == ["sky130_fd_sc_hd__tt_110C_1v80"]
    assert corner.get_attribute("default_operating_conditions") == "tt_110C_1v80"
    conditions = corner.get_group("operating_conditions")
    assert conditions.args == ["tt_110C_1v80"]
    assert conditions.get_attribute("temperature") == 110.0
    assert corner.get_attribute("nom_temperature") == 110.0


def test_written_corner_header_at_110C_and_1v60(kit, shipped, tmp_path):
    path = tmp_path / "nor2.lib"
    write_fragment(corner_header(kit, "tt", 110, 1.6), nor2(kit), path, NOTE)
    written = read_library(path)
    nominal = shipped.get_attribute("nom_voltage")
    maps = shipped.get_attributes("voltage_map")
    raised = [index for index, (_, volts) in enumerate(maps) if volts == nominal]
    assert raised and len(raised) < len(maps)
    found = {difference.path for difference in differences(shipped, written, cells=False)}
    assert found == {
        "library name",
        "library.default_operating_conditions",
        "library.operating_conditions(tt_025C_1v80) name",
        "library.operating_conditions(tt_025C_1v80).temperature",
        "library.operating_conditions(tt_025C_1v80).voltage",
        "library.nom_temperature",
        "library.nom_voltage",
    } | {f"library.voltage_map[{index}]" for index in raised}
    assert written.args == ["sky130_fd_sc_hd__tt_110C_1v60"]
    assert written.get_attribute("nom_voltage") == 1.6
    assert written.get_group("operating_conditions").get_attribute("voltage") == 1.6
    for (name, volts), (written_name, written_volts) in zip(maps, written.get_attributes("voltage_map")):
        assert written_name == name
        assert written_volts == (1.6 if volts == nominal else volts)


def test_corner_header_at_nominal_equals_shipped(kit, shipped):
    assert differences(shipped, corner_header(kit, "tt", 25, 1.8)) == []


def test_corner_header_refuses_unknown_process(kit):
    with pytest.raises(LaseError, match="process"):
        corner_header(kit, "xx", 110, 1.8)


REMOVALS = {
    "nom_voltage": r"^[ \t]*nom_voltage[ \t]*:.*\n",
    "nom_temperature": r"^[ \t]*nom_temperature[ \t]*:.*\n",
    "default_operating_conditions": r"^[ \t]*default_operating_conditions[ \t]*:.*\n",
    "operating_conditions": r"^[ \t]*operating_conditions[ \t]*\([^{]*\{[^}]*\}[ \t]*\n",
    "voltage_map": r"^[ \t]*voltage_map[ \t]*\(.*\n",
    "voltage": r"^[ \t]*voltage[ \t]*:.*\n",
    "temperature": r"^[ \t]*temperature[ \t]*:.*\n",
}


def fake_kit(kit, tmp_path, monkeypatch, text):
    root = tmp_path / "pdk"
    (root / "fake").mkdir(parents=True)
    (root / "fake" / "header.lib").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return dataclasses.replace(kit, pdk="fake", liberty={kit.nominal_liberty: "header.lib"})


def shipped_header_text(kit):
    text = kit.liberty_path(kit.nominal_liberty).read_text()
    return text[: re.search(r"^\s*cell\s*\(", text, re.MULTILINE).start()]


@pytest.mark.parametrize("item", REMOVALS)
def test_corner_header_refuses_a_header_without(kit, tmp_path, monkeypatch, item):
    text, count = re.subn(REMOVALS[item], "", shipped_header_text(kit), flags=re.MULTILINE)
    assert count >= 1
    fake = fake_kit(kit, tmp_path, monkeypatch, text + 'cell ("x") {\n}\n}\n')
    with pytest.raises(LaseError, match=item):
        corner_header(fake, "tt", 110, 1.8)


def test_corner_header_refuses_a_garbled_nominal_voltage(kit, tmp_path, monkeypatch):
    text, count = re.subn(r"nom_voltage[ \t]*:.*;", 'nom_voltage : "high";', shipped_header_text(kit))
    assert count == 1
    fake = fake_kit(kit, tmp_path, monkeypatch, text + 'cell ("x") {\n}\n}\n')
    with pytest.raises(LaseError, match="nom_voltage"):
        corner_header(fake, "tt", 110, 1.8)


def test_read_header_refuses_a_library_without_cells(kit, tmp_path, monkeypatch):
    fake = fake_kit(kit, tmp_path, monkeypatch, shipped_header_text(kit) + "}\n")
    with pytest.raises(LaseError, match="no cell group"):
        read_header(fake)


def test_read_header_refuses_a_garbled_header(kit, tmp_path, monkeypatch):
    text = shipped_header_text(kit).replace("nom_voltage :", "nom_voltage ::", 1)
    fake = fake_kit(kit, tmp_path, monkeypatch, text + 'cell ("x") {\n}\n}\n')
    with pytest.raises(LaseError, match="cannot parse"):
        read_header(fake)


# fragments

def test_pg_pins_follow_the_kit_supplies(kit):
    assert pg_pins(kit) == [
        ("VPWR", "primary_power", "VPWR", "VPB"),
        ("VGND", "primary_ground", "VGND", "VNB"),
        ("VPB", "nwell", "VPB", None),
        ("VNB", "pwell", "VNB", None),
    ]


@pytest.mark.parametrize("make", [nor2, ebufn])
def test_one_leakage_group_per_state(kit, header, tmp_path, make):
    assert header.get_attribute("leakage_power_unit") == "1nW"
    cell = make(kit)
    path = tmp_path / "cell.lib"
    write_fragment(header, cell, path, NOTE)
    groups = only_cell(read_library(path)).get_groups("leakage_power")
    assert len(groups) == len(cell.leakage)
    power_pin = kit.supply("primary_power").pin
    assert power_pin == "VPWR"
    for when, watts in cell.leakage:
        matching = [group for group in groups if group.get_attribute("when") == when]
        assert len(matching) == 1
        assert matching[0].get_attribute("related_pg_pin") == power_pin
        assert matching[0].get_attribute("value") == pytest.approx(watts / 1e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_cell_leakage_power_is_the_mean(kit, header, tmp_path, order):
    cell = nor2(kit, NOR2_LEAKAGE[::order])
    path = tmp_path / "nor2.lib"
    write_fragment(header, cell, path, NOTE)
    mean = sum(watts for _, watts in NOR2_LEAKAGE) / len(NOR2_LEAKAGE)
    value = only_cell(read_library(path)).get_attribute("cell_leakage_power")
    assert value == pytest.approx(mean / 1e-9, rel=1e-9, abs=0)
    assert value != pytest.approx(max(w for _, w in NOR2_LEAKAGE) / 1e-9, rel=1e-3)


def test_fragment_pins(kit, header, tmp_path):
    path = tmp_path / "ebufn.lib"
    write_fragment(header, ebufn(kit), path, NOTE)
    cell = only_cell(read_library(path))
    assert cell.args == ["sky130_fd_sc_hd__ebufn_2"]
    assert cell.get_attribute("area") == 10.0
    pg = {group.args[0].value: group for group in cell.get_groups("pg_pin")}
    assert set(pg) == {"VPWR", "VGND", "VPB", "VNB"}
    assert pg["VPWR"].get_attribute("pg_type") == "primary_power"
    assert pg["VPWR"].get_attribute("related_bias_pin") == "VPB"
    assert pg["VGND"].get_attribute("pg_type") == "primary_ground"
    assert pg["VGND"].get_attribute("related_bias_pin") == "VNB"
    assert pg["VPB"].get_attribute("pg_type") == "nwell"
    assert pg["VNB"].get_attribute("pg_type") == "pwell"
    assert "related_bias_pin" not in pg["VPB"] and "related_bias_pin" not in pg["VNB"]
    pins = {group.args[0].value: group for group in cell.get_groups("pin")}
    assert set(pins) == {"A", "TE_B", "Z"}
    for pin in pins.values():
        assert pin.get_attribute("related_power_pin") == "VPWR"
        assert pin.get_attribute("related_ground_pin") == "VGND"
        assert not [a for a in pin.attributes if "capacitance" in a.name]
    assert pins["A"].get_attribute("direction") == "input"
    assert "function" not in pins["A"]
    assert pins["Z"].get_attribute("direction") == "output"
    assert pins["Z"].get_attribute("function") == "A"
    assert pins["Z"].get_attribute("three_state") == "TE_B"


def test_fragment_starts_with_its_generator(kit, header, tmp_path):
    path = tmp_path / "nor2.lib"
    write_fragment(header, nor2(kit), path, NOTE)
    assert path.read_text().startswith(f"/* {NOTE} */\n")


def test_fragment_round_trip(kit, header, tmp_path):
    first_path, second_path = tmp_path / "first.lib", tmp_path / "second.lib"
    written = write_fragment(header, ebufn(kit), first_path, NOTE)
    parsed = read_library(first_path)
    assert differences(written, parsed) == []
    write_library(parsed, second_path, NOTE)
    assert differences(parsed, read_library(second_path)) == []
    assert second_path.read_text() == first_path.read_text()
    assert second_path.read_text().startswith(f"/* {NOTE} */\n")


def test_fragment_keeps_ten_digits(kit, header, tmp_path):
    path = tmp_path / "nor2.lib"
    leakage = [("!A&!B", 1.23456789012e-12), ("!A&B", 1.0e-15), ("A&!B", 9.87654321e-11), ("A&B", 3.0e-13)]
    write_fragment(header, nor2(kit, leakage), path, NOTE)
    values = {g.get_attribute("when").value: g.get_attribute("value")
              for g in only_cell(read_library(path)).get_groups("leakage_power")}
    for when, watts in leakage:
        assert values[when] == pytest.approx(watts / 1e-9, rel=1e-9, abs=0)


def test_fragment_size_limit(kit, header, tmp_path):
    probe = tmp_path / "probe.lib"
    write_fragment(header, nor2(kit), probe, "x")
    padding = FRAGMENT_LIMIT - len(probe.read_bytes())
    at_limit = tmp_path / "at_limit.lib"
    write_fragment(header, nor2(kit), at_limit, "x" * (padding + 1))
    assert len(at_limit.read_bytes()) == FRAGMENT_LIMIT
    over = tmp_path / "over.lib"
    with pytest.raises(LaseError, match="over the limit"):
        write_fragment(header, nor2(kit), over, "x" * (padding + 2))
    assert not over.exists()


def test_fragment_of_many_states_is_refused(kit, header, tmp_path):
    names = [f"I{index}" for index in range(10)]
    states = []
    for code in range(2 ** len(names)):
        when = "&".join(name if code >> bit & 1 else "!" + name for bit, name in enumerate(names))
        states.append((when, 1e-12 * (1 + code)))
    pins = [PinData(name, "input") for name in names] + [PinData("Y", "output", "I0&I1")]
    cell = CellData("sky130_fd_sc_hd__wide_1", 20.0, pins, pg_pins(kit), states)
    path = tmp_path / "wide.lib"
    with pytest.raises(LaseError, match="over the limit"):
        write_fragment(header, cell, path, NOTE)
    assert not path.exists()


def test_write_fragment_leaves_the_header_alone(kit, header, tmp_path):
    before = copy.deepcopy(header)
    write_fragment(header, nor2(kit), tmp_path / "nor2.lib", NOTE)
    assert differences(before, header) == []


def broken(kit, **changes):
    cell = nor2(kit)
    return dataclasses.replace(cell, **changes)


@pytest.mark.parametrize("change, message", [
    ({"leakage": []}, "no leakage state"),
    ({"leakage": NOR2_LEAKAGE + [("!A&!B", 1e-12)]}, "twice"),
    ({"leakage": NOR2_LEAKAGE[:3] + [("A&C", 1e-12)]}, "names C"),
    ({"leakage": NOR2_LEAKAGE[:3] + [("A$B", 1e-12)]}, "unexpected character"),
    ({"leakage": NOR2_LEAKAGE[:3] + [("A&B", -1e-12)]}, "at or above zero"),
    ({"leakage": NOR2_LEAKAGE[:3] + [("A&B", math.nan)]}, "at or above zero"),
    ({"leakage": NOR2_LEAKAGE[:3] + [("A&B", math.inf)]}, "at or above zero"),
    ({"area": 0.0}, "not positive"),
    ({"area": math.nan}, "not a finite number"),
    ({"pins": [PinData("A", "input"), PinData("A", "input"), PinData("Y", "output", "!A")]}, "twice"),
    ({"pins": [PinData("A", "input"), PinData("B", "in"), PinData("Y", "output", "!(A|B)")]}, "direction"),
    ({"pins": [PinData("A", "input", "B"), PinData("B", "input"), PinData("Y", "output", "!(A|B)")]}, "input pin A"),
    ({"pins": [PinData("A", "input"), PinData("B", "input"), PinData("Y", "output", "!(A|C)")]}, "names C"),
    ({"pg_pins": [("VGND", "primary_ground", "VGND", None)]}, "primary_power"),
    ({"pg_pins": [("VPWR", "primary_power", "VPWR", None), ("VDD", "primary_power", "VPWR", None),
                  ("VGND", "primary_ground", "VGND", None)]}, "primary_power"),
    ({"pg_pins": [("VPWR", "primary_power", "VDDX", None), ("VGND", "primary_ground", "VGND", None)]}, "voltage_map"),
    ({"pg_pins": [("VPWR", "primary_power", "VPWR", "VPB"), ("VGND", "primary_ground", "VGND", None)]}, "bias pin"),
    ({"pg_pins": [("VPWR", "primary_power", "VPWR", None), ("VGND", "primary_ground", "VGND", None),
                  ("VPB", "well", "VPB", None)]}, "pg_type"),
])
def test_fragment_refuses_a_broken_cell(kit, header, tmp_path, change, message):
    path = tmp_path / "broken.lib"
    with pytest.raises(LaseError, match=message):
        write_fragment(header, broken(kit, **change), path, NOTE)
    assert not path.exists()


def test_fragment_refuses_a_header_with_cells(kit, header, tmp_path):
    path = tmp_path / "nor2.lib"
    write_fragment(header, nor2(kit), path, NOTE)
    with pytest.raises(LaseError, match="already holds cells"):
        write_fragment(read_library(path), ebufn(kit), tmp_path / "ebufn.lib", NOTE)


@pytest.mark.parametrize("note", ["", "written by lase */ leak"])
def test_fragment_refuses_a_bad_generator_note(kit, header, tmp_path, note):
    with pytest.raises(LaseError, match="generator note"):
        write_fragment(header, nor2(kit), tmp_path / "nor2.lib", note)


def test_cell_group_converts_with_the_header_unit(kit, header):
    group = cell_group(header, nor2(kit))
    assert group.get_groups("leakage_power")[0].get_attribute("value") == pytest.approx(2.113e-3, rel=1e-9)


# tree comparison

def small_tree(**attributes):
    tree = Group("library", [EscapedString("small")], [Attribute(k, v) for k, v in attributes.items()])
    tree.groups.append(Group("operating_conditions", [EscapedString("typ")], [Attribute("voltage", 1.8)]))
    tree.defines.append(Define("sim_opt", "timing", "string"))
    return tree


@pytest.mark.parametrize("order", [1, -1])
def test_differences_in_both_orders(order):
    one, other = [small_tree(nom_voltage=1.8), small_tree(nom_voltage=1.6)][::order]
    found = differences(one, other)
    assert [d.path for d in found] == ["library.nom_voltage"]
    assert (found[0].first, found[0].second) == (str(one.get_attribute("nom_voltage")),
                                                 str(other.get_attribute("nom_voltage")))


@pytest.mark.parametrize("order", [1, -1])
def test_differences_find_a_missing_attribute_and_group(order):
    plain = small_tree(nom_voltage=1.8)
    more = small_tree(nom_voltage=1.8, nom_temperature=25.0)
    more.groups.append(Group("wire_load", [EscapedString("small")]))
    one, other = [plain, more][::order]
    assert {d.path for d in differences(one, other)} == {"library.nom_temperature", "library.wire_load(small)"}


def test_differences_see_defines_names_and_quotes():
    one = small_tree(mode=EscapedString("top"))
    other = small_tree(mode="top")
    assert [d.path for d in differences(one, other)] == ["library.mode"]
    other = small_tree(mode=EscapedString("top"))
    other.defines.clear()
    assert [d.path for d in differences(one, other)] == ["library defines"]
    other = small_tree(mode=EscapedString("top"))
    other.groups[0].args = [EscapedString("slow")]
    assert [d.path for d in differences(one, other)] == ["library.operating_conditions(typ) name"]


def test_differences_skip_cells_on_request():
    one, other = small_tree(), small_tree()
    other.groups.append(Group("cell", [EscapedString("x")]))
    assert [d.path for d in differences(one, other)] == ["library.cell(x)"]
    assert differences(one, other, cells=False) == []


# merge

@pytest.fixture
def fragments(kit, header, tmp_path):
    folder = tmp_path / "fragments"
    paths = [folder / "nor2.lib", folder / "ebufn.lib"]
    write_fragment(header, nor2(kit), paths[0], NOTE)
    write_fragment(header, ebufn(kit), paths[1], NOTE)
    return paths


def test_merge_of_two_fragments(header, shipped, fragments, tmp_path):
    out = tmp_path / "lib" / "merged.lib"
    merge(fragments, out)
    merged = read_library(out)
    assert out.read_text().startswith("/* written by lase merge from")
    assert [cell.args[0].value for cell in merged.get_groups("cell")] == [
        "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__ebufn_2",
    ]
    assert differences(shipped, merged, cells=False) == []
    for path in fragments:
        fragment_cell = only_cell(read_library(path))
        merged_cell = merged.get_group("cell", fragment_cell.args[0])
        assert differences(fragment_cell, merged_cell) == []


@pytest.mark.parametrize("order", [1, -1])
def test_merge_refuses_a_different_unit(kit, header, fragments, tmp_path, order):
    other_header = copy.deepcopy(header)
    other_header["leakage_power_unit"] = EscapedString("1pW")
    other = tmp_path / "picowatt.lib"
    write_fragment(other_header, nor2(kit, name="sky130_fd_sc_hd__nor2_2"), other, NOTE)
    pair = [fragments[0], other][::order]
    out = tmp_path / "merged.lib"
    with pytest.raises(LaseError) as error:
        merge(pair, out)
    message = str(error.value)
    assert str(pair[0]) in message and str(pair[1]) in message and "leakage_power_unit" in message
    assert not out.exists()


@pytest.mark.parametrize("order", [1, -1])
def test_merge_refuses_another_corner(kit, fragments, tmp_path, order):
    other = tmp_path / "hot.lib"
    write_fragment(corner_header(kit, "tt", 110, 1.8), nor2(kit, name="sky130_fd_sc_hd__nor2_2"), other, NOTE)
    pair = [fragments[0], other][::order]
    with pytest.raises(LaseError) as error:
        merge(pair, tmp_path / "merged.lib")
    assert str(pair[0]) in str(error.value) and str(pair[1]) in str(error.value)


@pytest.mark.parametrize("order", [1, -1])
def test_merge_refuses_a_missing_define(kit, header, fragments, tmp_path, order):
    other_header = copy.deepcopy(header)
    other_header.defines.pop()
    other = tmp_path / "fewer.lib"
    write_fragment(other_header, nor2(kit, name="sky130_fd_sc_hd__nor2_2"), other, NOTE)
    with pytest.raises(LaseError, match="defines"):
        merge([fragments[0], other][::order], tmp_path / "merged.lib")


def test_merge_refuses_a_cell_twice(kit, header, fragments, tmp_path):
    again = tmp_path / "again.lib"
    write_fragment(header, nor2(kit, NOR2_LEAKAGE[::-1]), again, NOTE)
    with pytest.raises(LaseError, match="sky130_fd_sc_hd__nor2_1"):
        merge(fragments + [again], tmp_path / "merged.lib")
    with pytest.raises(LaseError, match="twice"):
        merge([fragments[0], fragments[0]], tmp_path / "merged.lib")


def test_merge_takes_a_fragment_at_the_size_limit_and_refuses_one_past_it(fragments, tmp_path):
    text = fragments[0].read_text()
    filler = FRAGMENT_LIMIT - len(text.encode()) - len("/*  */\n")
    fragments[0].write_text(text + "/* " + "x" * filler + " */\n")
    assert fragments[0].stat().st_size == FRAGMENT_LIMIT
    merge(fragments, tmp_path / "merged.lib")
    fragments[0].write_text(text + "/* " + "x" * (filler + 1) + " */\n")
    with pytest.raises(LaseError, match=f"{FRAGMENT_LIMIT + 1} bytes, over the fragment limit"):
        merge(fragments, tmp_path / "merged.lib")


def test_merge_refuses_nothing_and_garbage(fragments, tmp_path):
    with pytest.raises(LaseError, match="no fragment"):
        merge([], tmp_path / "merged.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(fragments[0].read_text()[:-40])
    with pytest.raises(LaseError, match="cannot parse"):
        merge([fragments[0], garbled], tmp_path / "merged.lib")
    with pytest.raises(LaseError, match="cannot read"):
        merge([fragments[0], tmp_path / "absent.lib"], tmp_path / "merged.lib")


def run_merge(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--kit", default="sky130_fd_sc_hd")
    parser.add_argument("--build", default="build")
    liberty.add_arguments(parser)
    return liberty.run(parser.parse_args(argv))


def test_merge_command_by_corner(kit, header, tmp_path):
    build = tmp_path / "build"
    folder = build / "fragments" / "tt_025C_1v80"
    write_fragment(header, nor2(kit), folder / "sky130_fd_sc_hd__nor2_1.lib", NOTE)
    write_fragment(header, ebufn(kit), folder / "sky130_fd_sc_hd__ebufn_2.lib", NOTE)
    assert run_merge(["--build", str(build), "--corner", "tt_025C_1v80"]) == 0
    out = build / "lib" / "tt_025C_1v80" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    merged = read_library(out)
    assert merged.args == ["sky130_fd_sc_hd__tt_025C_1v80"]
    assert len(merged.get_groups("cell")) == 2


def test_merge_command_refuses_a_corner_without_fragments(tmp_path):
    (tmp_path / "build" / "fragments" / "tt_025C_1v80").mkdir(parents=True)
    with pytest.raises(LaseError, match="no fragment"):
        run_merge(["--build", str(tmp_path / "build"), "--corner", "tt_025C_1v80"])
    with pytest.raises(LaseError, match="no fragment"):
        run_merge(["--build", str(tmp_path / "build"), "--corner", "ss_100C_1v60"])


def test_merge_command_refuses_fragments_of_another_corner(kit, tmp_path):
    build = tmp_path / "build"
    folder = build / "fragments" / "tt_025C_1v80"
    write_fragment(corner_header(kit, "tt", 110, 1.8), nor2(kit), folder / "nor2.lib", NOTE)
    with pytest.raises(LaseError, match="tt_110C_1v80"):
        run_merge(["--build", str(build), "--corner", "tt_025C_1v80"])
    assert not (build / "lib").exists()


def test_merge_command_with_files(fragments, tmp_path):
    out = tmp_path / "out.lib"
    assert run_merge([*map(str, fragments), "-o", str(out)]) == 0
    assert len(read_library(out).get_groups("cell")) == 2
    with pytest.raises(LaseError, match="-o"):
        run_merge([*map(str, fragments)])
    with pytest.raises(LaseError, match="no fragment"):
        run_merge(["-o", str(out)])


# faulty fragments

FAULTS = tomllib.loads((Path(__file__).parent / "cases" / "liberty_faults.toml").read_text())
FIXTURES = {"nor2": nor2, "ebufn": ebufn}
CORNER = "tt_025C_1v80"


def by_name(fault):
    return fault["name"]


def faulty_fragments(kit, header, folder, fault):
    paths = {}
    for key, make in FIXTURES.items():
        cell = make(kit)
        paths[key] = folder / f"{cell.name}.lib"
        write_fragment(header, cell, paths[key], NOTE)
    faulty = paths[fault["cell"]]
    text = faulty.read_text()
    assert text.count(fault["find"]) == 1
    faulty.write_text(text.replace(fault["find"], fault["replace"]))
    return list(paths.values()), faulty


def faulty_cell(kit, fault):
    cell = nor2(kit)
    if "state" in fault:
        when, watts = cell.leakage[fault["state"]]
        cell.leakage[fault["state"]] = (fault.get("when", when), fault.get("leakage", watts))
    if "pin" in fault:
        index = [pin.name for pin in cell.pins].index(fault["pin"])
        cell.pins[index] = dataclasses.replace(cell.pins[index], function=fault["function"])
    return cell


def assert_names(error, path, cell, fault):
    message = str(error.value)
    assert "\n" not in message
    for part in (str(path), f"cell {cell}", fault["group"], fault["shows"]):
        assert part in message


@pytest.mark.parametrize("fault", FAULTS["merge"], ids=by_name)
def test_merge_command_refuses_a_faulty_fragment(kit, header, tmp_path, fault):
    paths, faulty = faulty_fragments(kit, header, tmp_path / "fragments", fault)
    out = tmp_path / "merged.lib"
    out.write_text("an earlier library\n")
    with pytest.raises(LaseError) as error:
        run_merge([*map(str, paths), "-o", str(out)])
    assert_names(error, faulty, FIXTURES[fault["cell"]](kit).name, fault)
    assert out.read_text() == "an earlier library\n"


@pytest.mark.parametrize("fault", FAULTS["merge"], ids=by_name)
def test_merge_command_by_corner_refuses_a_faulty_fragment(kit, header, tmp_path, fault):
    build = tmp_path / "build"
    _, faulty = faulty_fragments(kit, header, build / "fragments" / CORNER, fault)
    with pytest.raises(LaseError) as error:
        run_merge(["--build", str(build), "--corner", CORNER])
    assert_names(error, faulty, FIXTURES[fault["cell"]](kit).name, fault)
    assert not (build / "lib").exists()


@pytest.mark.parametrize("fault", FAULTS["merge_accepted"], ids=by_name)
def test_merge_command_takes_an_edge_value(kit, header, tmp_path, fault):
    paths, _ = faulty_fragments(kit, header, tmp_path / "fragments", fault)
    out = tmp_path / "merged.lib"
    assert run_merge([*map(str, paths), "-o", str(out)]) == 0
    assert len(read_library(out).get_groups("cell")) == 2
    assert fault["replace"] in out.read_text()


@pytest.mark.parametrize("fault", FAULTS["fragment"], ids=by_name)
def test_fragment_names_the_faulty_group(kit, header, tmp_path, fault):
    cell = faulty_cell(kit, fault)
    path = tmp_path / "nor2.lib"
    with pytest.raises(LaseError) as error:
        write_fragment(header, cell, path, NOTE)
    assert_names(error, path, cell.name, fault)
    assert not path.exists()


@pytest.mark.parametrize("fault", FAULTS["fragment_accepted"], ids=by_name)
def test_fragment_takes_an_edge_value(kit, header, tmp_path, fault):
    path = tmp_path / "nor2.lib"
    write_fragment(header, faulty_cell(kit, fault), path, NOTE)
    state = only_cell(read_library(path)).get_groups("leakage_power")[fault["state"]]
    assert state.get_attribute("value") == fault["leakage"]


def merge_command(argv, capsys):
    code = cli.main(["merge", *argv])
    return code, capsys.readouterr().err.splitlines()


def test_merge_command_refuses_a_folder_as_output(fragments, tmp_path, capsys):
    out = tmp_path / "lib"
    out.mkdir()
    code, errors = merge_command([*map(str, fragments), "-o", str(out)], capsys)
    assert (code, errors) == (1, [f"lase merge: cannot write Liberty {out}, which is a folder"])
    assert list(out.iterdir()) == []


def test_merge_command_refuses_an_output_under_a_file(fragments, tmp_path, capsys):
    notes = tmp_path / "notes.txt"
    notes.write_text("notes\n")
    out = notes / "lib" / "merged.lib"
    code, errors = merge_command([*map(str, fragments), "-o", str(out)], capsys)
    assert (code, errors) == (1, [f"lase merge: cannot write Liberty {out}, because {notes} is a file"])
    assert notes.read_text() == "notes\n"


def test_merge_command_refuses_an_output_it_may_not_write(fragments, tmp_path, capsys, monkeypatch):
    # Refuse the write in Python, because the tests may run as root, who writes through any file mode.
    def refuse(self, *args, **kwargs):
        raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(self))

    monkeypatch.setattr(Path, "write_text", refuse)
    out = tmp_path / "lib" / "merged.lib"
    code, errors = merge_command([*map(str, fragments), "-o", str(out)], capsys)
    assert (code, errors) == (1, [f"lase merge: cannot write Liberty {out}: Permission denied"])
    assert not out.exists()


def test_fragment_refuses_a_folder_as_output(kit, header, tmp_path):
    path = tmp_path / "nor2.lib"
    path.mkdir()
    with pytest.raises(LaseError, match="which is a folder"):
        write_fragment(header, nor2(kit), path, NOTE)
    assert list(path.iterdir()) == []


# OpenSTA and Yosys

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def sta_run(script_text, folder):
    script = folder / "check.tcl"
    script.write_text(script_text + "puts lase_script_done\n")
    result = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            timeout=120, cwd=folder)
    output = result.stdout + result.stderr
    problems = [line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]
    if result.returncode != 0:
        problems.append(f"sta exited with {result.returncode}")
    if "lase_script_done" not in result.stdout:
        problems.append("the script did not finish")
    return output, problems


def sta_problems(library, folder):
    return sta_run(f"read_liberty {{{library}}}\n", folder)[1]


def yosys_problems(library, cells):
    result = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {library}"], capture_output=True, text=True,
                            timeout=120)
    output = result.stdout + result.stderr
    problems = [line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]
    if result.returncode != 0:
        problems.append(f"yosys exited with {result.returncode}")
    if f"Imported {cells} cell types from liberty file." not in output:
        problems.append(f"yosys did not import {cells} cells")
    return problems


@pytest.mark.tools
@pytest.mark.parametrize("make", [nor2, ebufn])
def test_opensta_reads_a_fragment(kit, header, tmp_path, make):
    path = tmp_path / "cell.lib"
    write_fragment(header, make(kit), path, NOTE)
    assert sta_problems(path, tmp_path) == []


@pytest.mark.tools
@pytest.mark.parametrize("make", [nor2, ebufn])
def test_yosys_reads_a_fragment(kit, header, tmp_path, make):
    path = tmp_path / "cell.lib"
    write_fragment(header, make(kit), path, NOTE)
    assert yosys_problems(path, 1) == []


@pytest.mark.tools
def test_tools_read_a_merged_library(fragments, tmp_path):
    out = tmp_path / "merged.lib"
    merge(fragments, out)
    assert sta_problems(out, tmp_path) == []
    assert yosys_problems(out, 2) == []


@pytest.mark.tools
def test_tool_checks_catch_a_bad_library(kit, header, tmp_path):
    path = tmp_path / "cell.lib"
    write_fragment(header, nor2(kit), path, NOTE)
    text = path.read_text()
    unknown_port = tmp_path / "unknown_port.lib"
    unknown_port.write_text(text.replace('function : "!(A|B)"', 'function : "!(A|C)"'))
    assert any("unknown port C" in line for line in sta_problems(unknown_port, tmp_path))
    no_direction = tmp_path / "no_direction.lib"
    no_direction.write_text(text.replace('direction : "input";', "", 1))
    assert yosys_problems(no_direction, 1) != []


@pytest.mark.tools
def test_opensta_reports_each_state_total(kit, header, tmp_path):
    path = tmp_path / "nor2.lib"
    write_fragment(header, nor2(kit), path, NOTE)
    (tmp_path / "top.v").write_text(
        "module top (a, b, y);\n  input a, b;\n  output y;\n"
        "  sky130_fd_sc_hd__nor2_1 cell (.A(a), .B(b), .Y(y));\nendmodule\n"
    )
    for when, watts in NOR2_LEAKAGE:
        levels = {name.lstrip("!").lower(): 0 if name.startswith("!") else 1 for name in when.split("&")}
        cases = "".join(f"set_case_analysis {level} {port}\n" for port, level in levels.items())
        output, problems = sta_run(
            f"read_liberty {{{path}}}\nread_verilog top.v\nlink_design top\n{cases}report_power -digits 9\n", tmp_path
        )
        assert problems == []
        total = [line.split() for line in output.splitlines() if line.startswith("Total ")]
        assert len(total) == 1
        assert float(total[0][3]) == pytest.approx(watts, rel=1e-6, abs=0)


LATCH_LEAKAGE = [("!D&!GATE&!Q", 9.8e-12), ("!D&!GATE&Q", 5.7e-12), ("!D&GATE&!Q", 9.7e-12),
                 ("D&!GATE&!Q", 1.23e-11), ("D&!GATE&Q", 8.2e-12), ("D&GATE&Q", 8.1e-12)]


def latch(kit, variables=("IQ", "IQ_N"), function="IQ"):
    pins = [PinData("D", "input"), PinData("GATE", "input"), PinData("Q", "output", function)]
    return CellData(
        "sky130_fd_sc_hd__dlxtp_1", 15.0, pins, pg_pins(kit), list(LATCH_LEAKAGE),
        latch=liberty.LatchData(variables, data_in="D", enable="GATE"),
    )


def test_latch_group_and_its_stored_output_are_written_and_merged(kit, header, tmp_path):
    fragment = tmp_path / "dlxtp_1.lib"
    write_fragment(header, latch(kit), fragment, NOTE)
    merged = merge([fragment], tmp_path / "lib.lib")
    cell = only_cell(merged)
    [group] = cell.get_groups("latch")
    assert [str(argument) for argument in group.args] == ['"IQ"', '"IQ_N"']
    assert str(group["data_in"]) == '"D"' and str(group["enable"]) == '"GATE"'
    [q] = [pin for pin in cell.get_groups("pin") if str(pin.args[0]) == '"Q"']
    assert str(q["function"]) == '"IQ"'
    assert sorted(str(state["when"]) for state in cell.get_groups("leakage_power")) == sorted(
        f'"{when}"' for when, _ in LATCH_LEAKAGE
    )


@pytest.mark.parametrize("variables, function, message", [
    (("IQ", "IQ_N"), "IQX", "names IQX, not a pin"),
    (("IQ", "Q"), "IQ", "are not two names apart from the pins"),
    (("IQ",), "IQ", "are not two names apart from the pins"),
])
def test_latch_group_refuses_bad_variables(kit, header, variables, function, message):
    with pytest.raises(LaseError, match=message):
        cell_group(header, latch(kit, variables, function))


def test_merge_refuses_a_latch_variable_named_like_a_pin(kit, header, tmp_path):
    fragment = tmp_path / "dlxtp_1.lib"
    write_fragment(header, latch(kit), fragment, NOTE)
    fragment.write_text(fragment.read_text().replace('latch ("IQ", "IQ_N")', 'latch ("IQ", "D")'))
    with pytest.raises(LaseError, match="does not name two variables apart from the pins"):
        merge([fragment], tmp_path / "lib.lib")


def pin_capacitances(cell, pin_name):
    [pin] = [pin for pin in cell.get_groups("pin") if str(pin.args[0]) == f'"{pin_name}"']
    return tuple(float(pin[key]) for key in ("rise_capacitance", "fall_capacitance", "capacitance"))


@pytest.mark.parametrize("rise, fall", [(2.5e-15, 1.5e-15), (1.5e-15, 2.5e-15)])
def test_rise_and_fall_capacitance_land_in_their_attributes(kit, header, tmp_path, rise, fall):
    cell = nor2(kit)
    cell.pins[0].capacitance = (rise, fall)
    fragment = tmp_path / "nor2.lib"
    write_fragment(header, cell, fragment, NOTE)
    written = only_cell(merge([fragment], tmp_path / "lib.lib"))
    # the header's capacitive_load_unit is 1 pf
    assert pin_capacitances(written, "A") == pytest.approx((rise * 1e12, fall * 1e12, (rise + fall) / 2 * 1e12))
    assert "capacitance" not in {attribute.name for pin in written.get_groups("pin")[1:] for attribute in pin.attributes}


@pytest.mark.parametrize("capacitance, message", [
    ((0.0, 1e-15), "rise capacitance 0.0, not a positive"),
    ((1e-15, float("nan")), "fall capacitance nan"),
    ((1e-15,), "is not a rise and a fall value"),
])
def test_capacitance_must_be_two_positive_values(kit, header, capacitance, message):
    cell = nor2(kit)
    cell.pins[0].capacitance = capacitance
    with pytest.raises(LaseError, match=message):
        cell_group(header, cell)


def test_capacitance_scale_reads_the_header_unit(header):
    assert liberty.capacitance_scale(header) == pytest.approx(1e-12, rel=1e-6, abs=0)
    changed = copy.deepcopy(header)
    changed["capacitive_load_unit"] = [1.0, EscapedString("ff")]
    assert liberty.capacitance_scale(changed) == pytest.approx(1e-15, rel=1e-6, abs=0)
    changed["capacitive_load_unit"] = [1.0, EscapedString("nW")]
    with pytest.raises(LaseError, match="not a unit of capacitance"):
        liberty.capacitance_scale(changed)


def test_merge_refuses_a_negative_capacitance(kit, header, tmp_path):
    cell = nor2(kit)
    cell.pins[0].capacitance = (2e-15, 1e-15)
    fragment = tmp_path / "nor2.lib"
    write_fragment(header, cell, fragment, NOTE)
    fragment.write_text(fragment.read_text().replace("rise_capacitance : 0.002;", "rise_capacitance : -0.002;"))
    with pytest.raises(LaseError, match="rise_capacitance -0.002, not a positive finite number"):
        merge([fragment], tmp_path / "lib.lib")
