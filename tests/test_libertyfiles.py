import argparse
import re
import tempfile
from collections import Counter
from pathlib import Path

import pytest
from liberty.types import Attribute

from lase import cli, libertyfiles, liberty
from lase.errors import LaseError
from lase.libertyfiles import Census, compare_census, read_checked, subset, text_census, tree_census
from lase.liberty import (
    CellData, LatchData, PinData, differences, locate_fault, merge, pg_pins, read_header, read_library,
    write_fragment, write_library,
)
from snapshots import BUILT, snapshot as built_files

NOTE = "written by tests/test_libertyfiles.py"
INVERTER = "sky130_fd_sc_hd__inv_1"


@pytest.fixture
def written(kit, tmp_path):
    """A merged library of two fragments, one of them a latch; the leakage figures are made up for the file tests."""
    header = read_header(kit)
    nor2 = CellData(
        "sky130_fd_sc_hd__nor2_1", 4.5,
        [PinData("A", "input", capacitance=(2.3e-15, 2.4e-15)), PinData("B", "input"), PinData("Y", "output", "!(A|B)")],
        pg_pins(kit), [("!A&!B", 2.1e-12), ("!A&B", 4.9e-12), ("A&!B", 3.9e-12), ("A&B", 7.6e-13)],
    )
    latch = CellData(
        "sky130_fd_sc_hd__dlxtp_1", 15.0,
        [PinData("D", "input"), PinData("GATE", "input"), PinData("Q", "output", "IQ")],
        pg_pins(kit), [("!D&!GATE&!Q", 1.1e-11), ("D&GATE&Q", 1.3e-11)], LatchData(("IQ", "IQ_N"), "D", "GATE"),
    )
    fragments = [tmp_path / "fragments" / f"{cell.name}.lib" for cell in (nor2, latch)]
    for cell, path in zip((nor2, latch), fragments):
        write_fragment(header, cell, path, NOTE)
    merged = tmp_path / "lib" / "merged.lib"
    merge(fragments, merged)
    return fragments, merged


def arguments(command, argv, build="build"):
    parser = argparse.ArgumentParser()
    parser.add_argument("--kit", default="sky130_fd_sc_hd")
    parser.add_argument("--build", default=build)
    getattr(libertyfiles, f"add_{command}_arguments")(parser)
    return parser.parse_args(argv)


def changed_once(text: str, cell: str, attribute: str, value: str) -> str:
    """The text with the first simple attribute of that name after the cell's opening set to another value."""
    start = text.index(f'cell ("{cell}")')
    pattern = re.compile(rf"({attribute} : )([^;]+);")
    match = pattern.search(text, start)
    assert match and match.group(2) != value
    return text[: match.start(2)] + value + text[match.end(2):]


# round trip of the shipped library

def test_changed_attribute_of_shipped_library_names_its_group(shipped_library):
    path, library, _ = shipped_library
    with tempfile.TemporaryDirectory(prefix="lase-test-round-trip-") as folder:
        written = Path(folder) / "written.lib"
        text = write_library(library, written, NOTE, check=False)
        written.write_text(changed_once(text, INVERTER, "capacitance", "0.00123"))
        found = differences(library, read_library(written))
    assert [difference.path for difference in found] == [f"library.cell({INVERTER}).pin(A).capacitance"]
    assert found[0].second == "0.00123"


def test_parse_command_round_trip_leaves_nothing(shipped_library, capsys, monkeypatch, tmp_path):
    path = shipped_library[0]
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(scratch))
    # The command gets the session's parse of the shipped file, which read_checked made, and parses its written copy itself.
    monkeypatch.setattr(
        libertyfiles, "read_checked", lambda name: shipped_library[1:] if Path(name) == path else read_checked(name)
    )
    assert libertyfiles.run_parse(arguments("parse", ["--round-trip", str(path)])) == 0
    out = capsys.readouterr().out
    assert "cells       428" in out and "round trip  identical: 25874 groups" in out
    # The written copy of a shipped library lives only in a temporary folder, which is removed at the end.
    assert list(scratch.iterdir()) == []


# round trip of written libraries

def test_written_library_and_fragments_round_trip(written, capsys):
    fragments, merged = written
    files = [str(path) for path in [*fragments, merged]]
    assert libertyfiles.run_parse(arguments("parse", ["--round-trip", "--cells", *files])) == 0
    out = capsys.readouterr().out
    assert out.count("round trip  identical") == 3
    assert "    latch" in out and "    sky130_fd_sc_hd__dlxtp_1" in out


@pytest.mark.parametrize("order", [1, -1])
def test_changed_attribute_of_written_library_names_its_group(written, tmp_path, order):
    _, merged = written
    original = read_library(merged)
    changed = tmp_path / "changed.lib"
    changed.write_text(changed_once(merged.read_text(), "sky130_fd_sc_hd__nor2_1", "rise_capacitance", "0.0025"))
    one, other = [original, read_library(changed)][::order]
    found = differences(one, other)
    assert [difference.path for difference in found] == ["library.cell(sky130_fd_sc_hd__nor2_1).pin(A).rise_capacitance"]


def test_changed_when_names_its_leakage_group(written, tmp_path):
    _, merged = written
    changed = tmp_path / "changed.lib"
    changed.write_text(merged.read_text().replace('when : "A&!B"', 'when : "!A&B&B"'))
    found = differences(read_library(merged), read_library(changed))
    assert [difference.path for difference in found] == ["library.cell(sky130_fd_sc_hd__nor2_1).leakage_power[2].when"]


def test_write_library_refuses_a_tree_that_does_not_parse_back(kit, tmp_path):
    header = read_header(kit)
    header.attributes.append(Attribute("comment", "two words"))
    path = tmp_path / "broken.lib"
    with pytest.raises(LaseError, match="broken.lib"):
        write_library(header, path, NOTE)
    assert not path.exists() and not path.with_name("broken.lib.partial").exists()


# garbled input

GARBLED = [
    ("unclosed_group", 'library (x) {\n  a : 1;\n  cell (c) {\n    area : 2;\n  }\n', 1, "not closed at the end"),
    ("unclosed_inner_group", 'library (x) {\n  cell (c) {\n    pin (A) {\n      direction : input;\n  }\n', 2, "not closed"),
    ("unterminated_string", 'library (x) {\n  a : 1;\n  b : "abc;\n  c : 2;\n}\n', 3, "string"),
    ("unclosed_comment", 'library (x) {\n  a : 1;\n  /* note\n  c : 2;\n}\n', 3, "comment"),
    ("stray_brace", 'library (x) {\n  a : 1;\n}\n}\n', 4, "closes no group"),
    ("missing_colon", 'library (x) {\n  a : 1;\n  b ; 3;\n}\n', 3, "expected"),
]


@pytest.mark.parametrize("name, text, line, reason", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_file_fails_with_its_name_and_line(tmp_path, capsys, name, text, line, reason):
    path = tmp_path / f"{name}.lib"
    path.write_text(text)
    with pytest.raises(LaseError) as error:
        read_checked(path)
    message = str(error.value)
    assert message.startswith(f"{path} line {line}: cannot parse Liberty") and reason in message
    assert cli.main(["parse", str(path)]) == 1
    assert f"{path} line {line}" in capsys.readouterr().err


def test_missing_and_binary_files_fail(tmp_path, capsys):
    with pytest.raises(LaseError, match="cannot read Liberty .*absent.lib"):
        read_checked(tmp_path / "absent.lib")
    binary = tmp_path / "binary.lib"
    binary.write_bytes(b"library (x) {\xff\xfe}\n")
    with pytest.raises(LaseError, match="binary.lib: not text"):
        read_checked(binary)
    assert cli.main(["parse", str(tmp_path / "absent.lib")]) == 1
    assert "absent.lib" in capsys.readouterr().err


def test_locate_fault_passes_strings_and_comments_holding_braces():
    text = 'library (x) {\n  /* { " */\n  a : "{;:";\n  b : "one \\\n two";\n}\n'
    assert locate_fault(text) is None
    assert liberty.parse_text(text, "text").get_attribute("a") == "{;:"


# census

def test_text_census_counts_statements_outside_strings_and_comments():
    text = (
        'library (x) {\n  define (d, cell, string);\n  /* y : 1; z (1) { } */\n  a : "b : c { }";\n'
        '  technology ("cmos");\n  cell (c) {\n    pin (A) { direction : input; }\n  }\n}\n'
    )
    census = text_census(text)
    assert census == Census(Counter(library=1, cell=1, pin=1), simple=2, complex=1, defines=1)
    assert tree_census(liberty.parse_text(text, "text")) == census


@pytest.mark.parametrize("order", [1, -1])
def test_compare_census_finds_a_group_lost_in_either_order(order):
    full = Census(Counter(library=1, cell=2, pin=4), simple=10, complex=2, defines=1)
    short = Census(Counter(library=1, cell=2, pin=3), simple=10, complex=2, defines=1)
    one, other = [full, short][::order]
    with pytest.raises(LaseError, match=f"opens {one.groups['pin']} pin groups and the parse holds {other.groups['pin']}"):
        compare_census(one, other, "file")


@pytest.mark.parametrize("name", ["simple", "complex", "defines"])
def test_compare_census_finds_a_lost_attribute_or_define(name):
    one = Census(Counter(library=1), simple=3, complex=2, defines=1)
    other = Census(Counter(library=1), simple=3, complex=2, defines=1)
    setattr(other, name, getattr(other, name) - 1)
    with pytest.raises(LaseError, match=name):
        compare_census(one, other, "file")


# subset

def test_subset_keeps_the_header_and_the_named_cells_in_library_order(written, tmp_path, capsys):
    _, merged = written
    out = tmp_path / "subset.lib"
    argv = [str(merged), "dlxtp_1", "sky130_fd_sc_hd__nor2_1", "-o", str(out)]
    assert libertyfiles.run_subset(arguments("subset", argv)) == 0
    assert "2 of 2 cells" in capsys.readouterr().out
    original, kept = read_library(merged), read_library(out)
    assert differences(original, kept) == []
    single = tmp_path / "single.lib"
    assert libertyfiles.run_subset(arguments("subset", [str(merged), "dlxtp_1", "-o", str(single)])) == 0
    kept = read_library(single)
    assert differences(original, kept, cells=False) == []
    assert [liberty.text_value(cell.args[0]) for cell in kept.get_groups("cell")] == ["sky130_fd_sc_hd__dlxtp_1"]
    assert differences(original.get_groups("cell")[1], kept.get_groups("cell")[0]) == []


def test_subset_refuses_a_cell_the_file_does_not_hold(written, tmp_path, capsys):
    _, merged = written
    out = tmp_path / "subset.lib"
    with pytest.raises(LaseError, match=r"holds no cell named inv_1, nand2_1$"):
        subset(read_library(merged), ["nor2_1", "inv_1", "nand2_1"], merged)
    assert cli.main(["subset", str(merged), "inv_1", "-o", str(out)]) == 1
    assert "holds no cell named inv_1" in capsys.readouterr().err
    assert not out.exists()


def test_subset_and_write_refuse_their_own_source(written, capsys):
    _, merged = written
    before = merged.read_text()
    assert cli.main(["subset", str(merged), "nor2_1", "-o", str(merged)]) == 1
    assert cli.main(["write", str(merged), "-o", str(merged)]) == 1
    assert capsys.readouterr().err.count("is the file being read") == 2
    assert merged.read_text() == before


# write

def test_write_command_gives_an_equal_library(written, tmp_path, capsys):
    _, merged = written
    out = tmp_path / "copy" / "written.lib"
    assert cli.main(["write", str(merged), "-o", str(out)]) == 0
    assert "parsed back equal" in capsys.readouterr().out
    assert out.read_text().startswith(f"/* written by lase write from {merged} */")
    assert differences(read_library(merged), read_library(out)) == []


def test_parse_summary_counts_groups_by_kind(written, capsys):
    _, merged = written
    assert cli.main(["parse", str(merged)]) == 0
    out = capsys.readouterr().out
    rows = dict(re.findall(r"^    (\w+)\s+(\d+)$", out, re.MULTILINE))
    assert rows["cell"] == "2" and rows["leakage_power"] == "6" and rows["latch"] == "1" and rows["pin"] == "6"
    assert "cells       2" in out and "cell names" not in out


# a cell held twice

CASES = Path(__file__).resolve().parent / "cases" / "third_review"
DOUBLED = CASES / "doubled_cell.lib"
TWO_CELLS = CASES / "two_cells.lib"
DOUBLED_MESSAGE = "cell sky130_fd_sc_hd__inv_1 is held twice, in the groups beginning on lines 4 and 28"
STORE_LIBRARY = Path("lib") / "tt_025C_1v80" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.fixture
def build(tmp_path):
    """A build folder holding a store file, a fragment, a library and a mapping table."""
    folder = tmp_path / "build"
    for part in ("fragments/tt_025C_1v80/sky130_fd_sc_hd__inv_1.lib", str(STORE_LIBRARY)):
        (folder / part).parent.mkdir(parents=True)
        (folder / part).write_text(TWO_CELLS.read_text())
    (folder / "results").mkdir()
    (folder / "results" / "leakage.csv").write_text("kit,cell,corner\nsky130_fd_sc_hd,sky130_fd_sc_hd__inv_1,tt\n")
    (folder / "map").mkdir()
    (folder / "map" / "mapping.csv").write_text("library,file,design,instances,cells,reason\n")
    return folder


def doubled_commands(build):
    output = str(build / STORE_LIBRARY)
    return {
        "parse": ["parse", str(DOUBLED)],
        "write": ["write", str(DOUBLED), "-o", output],
        "subset": ["subset", str(DOUBLED), "nor2_1", "-o", output],
        "map": ["--build", str(build), "map", str(DOUBLED)],
        "verify": ["--build", str(build), "verify", str(DOUBLED)],
    }


@pytest.mark.parametrize("command", ["parse", "write", "subset", "map", "verify"])
def test_cell_held_twice_is_refused_naming_both_lines(build, capsys, command):
    before = snapshot(build)
    assert cli.main(doubled_commands(build)[command]) == 1
    output = capsys.readouterr()
    assert output.err == f"lase {command}: {DOUBLED}: {DOUBLED_MESSAGE}\n"
    assert output.out == ""
    assert snapshot(build) == before


@pytest.mark.parametrize("command", ["parse", "write", "subset"])
def test_library_of_two_different_cells_passes(build, tmp_path, capsys, command):
    out = tmp_path / "out.lib"
    argv = {
        "parse": ["parse", "--round-trip", str(TWO_CELLS)],
        "write": ["write", str(TWO_CELLS), "-o", str(out)],
        "subset": ["subset", str(TWO_CELLS), "nor2_1", "inv_1", "-o", str(out)],
    }[command]
    assert cli.main(argv) == 0
    assert capsys.readouterr().err == ""
    if command != "parse":
        assert differences(read_library(TWO_CELLS), read_library(out)) == []


def test_cell_held_three_times_names_every_line(tmp_path):
    path = tmp_path / "three.lib"
    cell = 'cell (inv) {\n  area : 1;\n}\n'
    path.write_text("library (three) {\n" + cell + "cell (buf) {\n}\n" + cell + cell + "}\n")
    message = f"{path}: cell inv is held 3 times, in the groups beginning on lines 2, 7 and 10"
    with pytest.raises(LaseError, match=f"^{re.escape(message)}$"):
        read_checked(path)


def test_second_doubled_cell_is_counted(tmp_path):
    path = tmp_path / "two_doubled.lib"
    path.write_text('library (x) {\ncell (buf) {\n}\ncell (inv) {\n}\ncell ("inv") {\n}\ncell (buf) {\n}\n}\n')
    message = "cell buf is held twice, in the groups beginning on lines 2 and 8, and 1 other cell is held more than once"
    with pytest.raises(LaseError, match=f"{re.escape(message)}$"):
        read_checked(path)


def test_cell_in_a_string_or_comment_moves_no_line(tmp_path):
    path = tmp_path / "hidden.lib"
    path.write_text(
        'library (x) {\n  comment : "cell (inv) {\n }";\n  /* cell (inv) {\n  } */\n'
        '  cell (inv) {\n  }\n  cell (inv) {\n  }\n}\n'
    )
    with pytest.raises(LaseError, match=r"cell inv is held twice, in the groups beginning on lines 6 and 8$"):
        read_checked(path)


def snapshot(build):
    """The content of every file of the store, the fragments, the libraries and the mapping table."""
    return built_files(build, BUILT, ("map/mapping.csv",))
