import csv
import re
import shutil
import tempfile
from collections import Counter
from pathlib import Path

import pytest

from lase import cli, liberty, libertyfiles, mapping
from lase.errors import LaseError
from lase.liberty import CellData, LatchData, PinData, merge, pg_pins, read_header, write_fragment
from snapshots import BUILT, snapshot as built_files

LIBRARY = "sky130_fd_sc_hd__tt_025C_1v80"
NOTE = "written by test_mapping"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"
COMBINATIONAL = ["inv_1", "buf_1", "nand2_1", "nor2_1"]

# Mapping reads only functions, so these leakage values are made-up fixture numbers and no measured ones.
EBUFN_LEAKAGE = [("!A&!TE_B", 5.25e-12), ("!A&TE_B", 1.875e-12), ("A&!TE_B", 3.4e-12), ("A&TE_B", 9.1e-13)]
LATCH_LEAKAGE = [("!D&!GATE&!Q", 9.8e-12), ("D&GATE&Q", 8.1e-12)]

CASES = """
library (classify_cases) {
  cell (buffer) {
    pin (A) { direction : input; }
    pin (X) { direction : output; function : "A"; }
  }
  cell (inverter) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (nand2) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A&B)"; }
  }
  cell (and2) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (X) { direction : output; function : "A&B"; }
  }
  cell (xor2) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (X) { direction : output; function : "A^B"; }
  }
  cell (and3) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (C) { direction : input; }
    pin (X) { direction : output; function : "A&B&C"; }
  }
  cell (ebufn) {
    pin (A) { direction : input; }
    pin (TE_B) { direction : input; }
    pin (Z) { direction : output; function : "A"; three_state : "TE_B"; }
  }
  cell (spare_inverter) {
    dont_use : true;
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (dfxtp) {
    ff (IQ, IQ_N) { next_state : "D"; clocked_on : "CLK"; }
    pin (D) { direction : input; }
    pin (CLK) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (dlxtp) {
    latch (IQ, IQ_N) { data_in : "D"; enable : "GATE"; }
    pin (D) { direction : input; }
    pin (GATE) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (dlxtn) {
    latch (IQ, IQ_N) { data_in : "D"; enable : "!GATE_N"; }
    pin (D) { direction : input; }
    pin (GATE_N) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }
}
"""


@pytest.fixture(scope="module")
def header(kit):
    return read_header(kit)


@pytest.fixture(scope="module")
def complete(shipped_library):
    # Part of a shipped library is written only into a temporary folder, which is removed at the end.
    with tempfile.TemporaryDirectory(prefix="lase-test-mapping-") as folder:
        path = Path(folder) / "complete.lib"
        kept = libertyfiles.subset(shipped_library[1], [*COMBINATIONAL, "dlxtp_1"], "the shipped tt library")
        liberty.write_library(kept, path, f"{NOTE} from the shipped tt library")
        yield path


def ebufn(kit):
    pins = [PinData("A", "input"), PinData("TE_B", "input"), PinData("Z", "output", "A", "TE_B")]
    return CellData(EBUFN, 10.0, pins, pg_pins(kit), list(EBUFN_LEAKAGE))


def dlxtp(kit):
    pins = [PinData("D", "input"), PinData("GATE", "input"), PinData("Q", "output", "IQ")]
    return CellData(DLXTP, 15.0, pins, pg_pins(kit), list(LATCH_LEAKAGE), latch=LatchData(("IQ", "IQ_N"), "D", "GATE"))


def written(header, cells, folder):
    fragments = []
    for cell in cells:
        fragments.append(folder / "fragments" / f"{cell.name}.lib")
        write_fragment(header, cell, fragments[-1], NOTE)
    merge(fragments, folder / "library.lib")
    return folder / "library.lib"


def pending(folder, *rows):
    path = folder / "pending"
    path.write_text("# rows for the mapping tests\n" + "".join(f"{row}\n" for row in rows))
    return path


def map_command(tmp_path, capsys, *argv):
    code = cli.main(["--build", str(tmp_path / "build"), "map", *map(str, argv)])
    output = capsys.readouterr()
    return code, output.out, output.err


def table(tmp_path):
    with (tmp_path / "build" / "map" / "mapping.csv").open(newline="") as rows:
        return list(csv.DictReader(rows))


# cell kinds

def test_classify_sorts_each_cell_by_need():
    kinds = mapping.classify(liberty.parse_text(CASES, "cases"), "cases")
    assert kinds.cells == {
        "buffer": ["buffer"],
        "inverter": ["inverter"],
        "two_input_gate": ["nand2", "and2"],
        "other_gate": ["xor2", "and3"],
        "latch": ["dlxtp"],
    }
    assert sorted(kinds.unused) == ["dfxtp", "dlxtn", "ebufn", "spare_inverter"]


@pytest.mark.parametrize("cell, lacks", [
    ("ebufn", "three-state output"),
    ("spare_inverter", "marked dont_use"),
    ("dfxtp", "flip-flop"),
    ("dlxtn", "positive enable pin"),
])
def test_classify_names_what_an_unused_cell_lacks(cell, lacks):
    kinds = mapping.classify(liberty.parse_text(CASES, "cases"), "cases")
    assert lacks in kinds.unused[cell]


@pytest.mark.parametrize("function, kind", [
    ("A", "buffer"),
    ("!A", "inverter"),
    ("A&B", "two_input_gate"),
    ("!(A&B)", "two_input_gate"),
    ("A|B", "two_input_gate"),
    ("!(A|B)", "two_input_gate"),
    ("A^B", "other_gate"),
    ("!(A^B)", "other_gate"),
    ("A&B&C", "other_gate"),
    ("!(A|B|C)", "other_gate"),
])
def test_classify_counts_true_rows(function, kind):
    text = (
        'library (one) { cell (gate) { pin (A) { direction : input; } pin (B) { direction : input; } '
        f'pin (C) {{ direction : input; }} pin (Y) {{ direction : output; function : "{function}"; }} }} }}'
    )
    assert mapping.classify(liberty.parse_text(text, "one"), "one").cells == {kind: ["gate"]}


def test_no_design_reason_names_each_missing_need():
    kinds = mapping.classify(liberty.parse_text(CASES, "cases"), "cases")
    kinds.cells.pop("latch")
    kinds.cells.pop("buffer")
    reason = mapping.no_design_reason(mapping.read_designs(), kinds)
    assert "transparent_latch needs a latch" in reason
    assert "comparator needs a buffer" in reason
    assert "ebufn has a three-state output" in reason
    assert "spare_inverter is marked dont_use" in reason


# design list

DESIGN = '[[design]]\nname = "{name}"\nfile = "{file}"\ntop = "comparator"\nneeds = {needs}\n'


def designs_folder(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(mapping.DESIGNS / "comparator.v", folder)
    (folder / "designs.toml").write_text(text)
    return folder


def test_committed_designs_read():
    designs = mapping.read_designs()
    assert [(design.name, design.top, design.needs) for design in designs] == [
        ("transparent_latch", "transparent_latch", ("latch",)),
        ("comparator", "comparator", ("buffer", "inverter", "two_input_gate")),
    ]
    assert all(design.file.is_file() for design in designs)


@pytest.mark.parametrize("text, message", [
    ('[[design]\nname = "comparator"\n', "at line 1, column 9"),
    (DESIGN.format(name="comparator", file="comparator.v", needs='["flip_flop"]'), "not a list of"),
    (DESIGN.format(name="comparator", file="absent.v", needs='["inverter"]'), "does not exist"),
    (DESIGN.format(name="comparator", file="comparator.v", needs='["inverter"]') * 2, "names a design twice"),
    ('[[design]]\nname = "comparator"\nfile = "comparator.v"\nneeds = ["inverter"]\n', "exactly the keys"),
    ("", "holds no [[design]] list"),
], ids=["garbled", "unknown_need", "missing_file", "duplicate_name", "missing_key", "empty"])
def test_faulty_designs_fail_naming_the_file(tmp_path, text, message):
    folder = designs_folder(tmp_path / "designs", text)
    with pytest.raises(LaseError, match=re.escape(message)) as error:
        mapping.read_designs(folder)
    assert str(folder / "designs.toml") in str(error.value)


def test_missing_design_list_fails(tmp_path):
    with pytest.raises(LaseError, match="cannot read the mapping designs"):
        mapping.read_designs(tmp_path)


# OpenSTA output and mapped netlists

CLEAN = "instance _0_ inv_1\ninstance _1_ nand2_1\ninstance _2_ inv_1\ninstances 3\n"


def test_clean_sta_output_gives_the_linked_cells(tmp_path):
    assert mapping.read_sta_output(CLEAN, 0, tmp_path / "sta.log") == Counter({"inv_1": 2, "nand2_1": 1})


def test_sta_warning_fails_naming_the_log_line(tmp_path):
    text = CLEAN.replace("instance _1_", "Warning: mapped.v line 4, module nand2_1 not found.\ninstance _1_")
    log = tmp_path / "sta.log"
    with pytest.raises(LaseError) as error:
        mapping.read_sta_output(text, 0, log)
    assert f"{log} line 2: 'Warning: mapped.v line 4, module nand2_1 not found.'" in str(error.value)


@pytest.mark.parametrize("text", [
    "",
    "\n" + CLEAN,
    CLEAN + "instance _3_ inv_1\n",
    CLEAN + "instances 3\n",
])
def test_sta_output_with_any_other_line_or_no_count_fails(tmp_path, text):
    with pytest.raises(LaseError, match="sta.log"):
        mapping.read_sta_output(text, 0, tmp_path / "sta.log")


@pytest.mark.parametrize("count", [2, 4])
def test_sta_count_that_disagrees_fails(tmp_path, count):
    text = CLEAN.replace("instances 3", f"instances {count}")
    with pytest.raises(LaseError, match=f"counted {count} instances and listed 3"):
        mapping.read_sta_output(text, 0, tmp_path / "sta.log")


def test_sta_without_count_fails(tmp_path):
    with pytest.raises(LaseError, match="before its instance count"):
        mapping.read_sta_output(CLEAN.replace("instances 3\n", ""), 0, tmp_path / "sta.log")


def test_sta_nonzero_status_fails(tmp_path):
    with pytest.raises(LaseError, match="exit status 1"):
        mapping.read_sta_output(CLEAN, 1, tmp_path / "sta.log")


def test_mapped_instances_are_counted_by_cell():
    text = "module top(a, y);\n  inv_1 _0_ (\n    .A(a),\n    .Y(n)\n  );\n  inv_1 _1_ (\n    .A(n),\n    .Y(y)\n  );\nendmodule\n"
    assert mapping.mapped_instances(text, "mapped.v") == Counter({"inv_1": 2})


def test_netlist_without_instances_fails():
    with pytest.raises(LaseError, match="mapped.v holds no instance"):
        mapping.mapped_instances("module top(a, y);\n  assign y = a;\nendmodule\n", "mapped.v")


# command

def test_library_name_of_the_header(header):
    assert liberty.text_value(header.args[0]) == LIBRARY


def test_library_of_ebufn_2_alone_maps_no_design(kit, header, tmp_path, capsys):
    library = tmp_path / "ebufn_2.lib"
    write_fragment(header, ebufn(kit), library, NOTE)
    code, output, errors = map_command(tmp_path, capsys, library)
    assert code == 1
    assert f"lase map: {LIBRARY} maps no design and has no pending row mapping:{LIBRARY}" in errors
    assert f"{EBUFN} has a three-state output" in output
    assert not (tmp_path / "build" / "map" / "mapping.csv").exists()
    assert not (tmp_path / "build" / "map" / "ebufn_2").exists()


def test_library_that_maps_no_design_passes_on_the_pending_list(kit, header, tmp_path, capsys):
    library = tmp_path / "ebufn_2.lib"
    write_fragment(header, ebufn(kit), library, NOTE)
    listed = pending(tmp_path, f"mapping:{LIBRARY}  no cell for any design")
    code, output, errors = map_command(tmp_path, capsys, library, "--pending", listed)
    assert (code, errors) == (0, "")
    assert "0 of 1 libraries map a design" in output
    assert f"{EBUFN} has a three-state output" in table(tmp_path)[0]["reason"]


@pytest.mark.parametrize("row", [
    "mapping:sky130_fd_sc_hd__ss_100C_1v60  another corner",
    f"mapping:{LIBRARY}x  a longer name",
    f"lase:liberty:{LIBRARY}  another check",
])
def test_pending_list_without_the_row_fails(kit, header, tmp_path, capsys, row):
    library = tmp_path / "ebufn_2.lib"
    write_fragment(header, ebufn(kit), library, NOTE)
    code, _, errors = map_command(tmp_path, capsys, library, "--pending", pending(tmp_path, row))
    assert code == 1
    assert "maps no design and has no pending row" in errors


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the pending list"),
    (f"mapping:{LIBRARY}\n", "has no reason"),
])
def test_missing_or_garbled_pending_list_fails(kit, header, tmp_path, capsys, text, message):
    library = tmp_path / "ebufn_2.lib"
    write_fragment(header, ebufn(kit), library, NOTE)
    listed = tmp_path / "pending"
    if text is not None:
        listed.write_text(text)
    code, _, errors = map_command(tmp_path, capsys, library, "--pending", listed)
    assert code == 1
    assert message in errors
    assert not (tmp_path / "build" / "map").exists()


def test_command_without_libraries_fails(tmp_path, capsys):
    code, _, errors = map_command(tmp_path, capsys)
    assert code == 1
    assert f"no library in {tmp_path / 'build' / 'lib'}" in errors


def test_libraries_sharing_a_file_name_fail(kit, header, tmp_path, capsys):
    for folder in ("one", "two"):
        write_fragment(header, ebufn(kit), tmp_path / folder / "cells.lib", NOTE)
    code, _, errors = map_command(tmp_path, capsys, tmp_path / "one" / "cells.lib", tmp_path / "two" / "cells.lib")
    assert code == 1
    assert "two libraries share a file name" in errors


@pytest.mark.tools
def test_latch_library_maps_the_transparent_latch(kit, header, tmp_path, capsys):
    library = written(header, [ebufn(kit), dlxtp(kit)], tmp_path)
    code, output, _ = map_command(tmp_path, capsys, library)
    assert code == 0
    assert f"{LIBRARY}: transparent_latch mapped, 2 instances, {DLXTP}x2" in output.splitlines()
    assert [(row["design"], row["instances"], row["cells"], row["reason"]) for row in table(tmp_path)] == [
        ("transparent_latch", "2", f"{DLXTP}x2", ""),
    ]
    run = tmp_path / "build" / "map" / "library" / "transparent_latch"
    assert mapping.read_sta_output((run / "sta.log").read_text(), 0, run / "sta.log") == Counter({DLXTP: 2})
    assert mapping.mapped_instances((run / "mapped.v").read_text(), run / "mapped.v") == Counter({DLXTP: 2})


@pytest.mark.tools
def test_mapped_library_on_the_pending_list_fails(kit, header, tmp_path, capsys):
    library = written(header, [ebufn(kit), dlxtp(kit)], tmp_path)
    listed = pending(tmp_path, f"mapping:{LIBRARY}  no cell for any design")
    code, output, errors = map_command(tmp_path, capsys, library, "--pending", listed)
    assert code == 1
    assert f"{LIBRARY} maps a design but stands on the pending list as mapping:{LIBRARY}" in errors
    assert f"{LIBRARY}: transparent_latch mapped, 2 instances, {DLXTP}x2" in output.splitlines()
    assert not (tmp_path / "build" / "map" / "mapping.csv").exists()


def test_complete_subset_holds_every_need(complete):
    kinds = mapping.classify(liberty.read_library(complete), complete)
    assert kinds.unused == {}
    assert kinds.cells == {
        "inverter": ["sky130_fd_sc_hd__inv_1"],
        "buffer": ["sky130_fd_sc_hd__buf_1"],
        "two_input_gate": ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1"],
        "latch": [DLXTP],
    }


@pytest.mark.tools
def test_complete_subset_maps_both_designs(complete, tmp_path, capsys):
    code, _, errors = map_command(tmp_path, capsys, complete)
    assert (code, errors) == (0, "")
    rows = {row["design"]: row for row in table(tmp_path)}
    assert sorted(rows) == ["comparator", "transparent_latch"]
    assert rows["transparent_latch"]["cells"] == f"{DLXTP}x2"
    folder = tmp_path / "build" / "map" / "complete"
    linked = {}
    for design in rows:
        log = folder / design / "sta.log"
        assert "warning" not in log.read_text().lower()
        linked[design] = mapping.read_sta_output(log.read_text(), 0, log)
        assert sum(linked[design].values()) == int(rows[design]["instances"])
    allowed = {f"sky130_fd_sc_hd__{name}" for name in COMBINATIONAL}
    assert linked["comparator"] and set(linked["comparator"]) <= allowed


# yosys failures

@pytest.fixture
def broken_design(tmp_path):
    folder = tmp_path / "designs"
    folder.mkdir()
    (folder / "broken.v").write_text("module broken (input a, output y)\n  assign y = a;\nendmodule\n")
    (folder / "designs.toml").write_text(
        '[[design]]\nname = "broken"\nfile = "broken.v"\ntop = "broken"\nneeds = ["latch"]\n'
    )
    return folder


@pytest.mark.tools
def test_verilog_syntax_error_fails_naming_the_log(kit, header, tmp_path, capsys, broken_design):
    library = written(header, [dlxtp(kit)], tmp_path)
    code, _, errors = map_command(tmp_path, capsys, library, "--designs", broken_design)
    log = tmp_path / "build" / "map" / "library" / "broken" / "yosys.log"
    assert code == 1
    assert f"yosys failed to map broken onto {LIBRARY}" in errors
    assert errors.rstrip().endswith(f"see {log}")
    assert "syntax error" in log.read_text()


@pytest.mark.tools
def test_verilog_syntax_error_message_quotes_the_yosys_error(kit, header, tmp_path, capsys, broken_design):
    library = written(header, [dlxtp(kit)], tmp_path)
    _, _, errors = map_command(tmp_path, capsys, library, "--designs", broken_design)
    assert "ERROR: syntax error" in errors


@pytest.mark.tools
@pytest.mark.parametrize("terminal", [None, "dumb"])
def test_comparator_maps_whatever_the_terminal(complete, tmp_path, capsys, monkeypatch, terminal):
    # CI runs without a terminal type, where Yosys 0.69 and its ABC process once waited on each other.
    if terminal is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", terminal)
    code, _, errors = map_command(tmp_path, capsys, complete)
    assert (code, errors) == (0, "")
    assert {row["design"] for row in table(tmp_path)} == {"comparator", "transparent_latch"}


# functions that do not parse or name what the cell lacks

CASES_FOLDER = Path(__file__).resolve().parent / "cases" / "third_review"
UNPARSED = CASES_FOLDER / "map_function_unparsed.lib"
UNKNOWN_PIN = CASES_FOLDER / "map_function_unknown_pin.lib"
EBUFN_ALONE = CASES_FOLDER / "map_ebufn_2_alone.lib"
OLD_TABLE = "library,file,design,instances,cells,reason\nold,old.lib,comparator,3,inv_1x3,\n"


@pytest.fixture
def build(tmp_path):
    """A build folder holding a store file, a fragment and a library, and a mapping table unless it is removed."""
    folder = tmp_path / "build"
    for part in ("fragments/tt_025C_1v80", "lib/tt_025C_1v80"):
        (folder / part).mkdir(parents=True)
        shutil.copy(EBUFN_ALONE, folder / part / f"{EBUFN}.lib")
    (folder / "results").mkdir()
    (folder / "results" / "leakage.csv").write_text("kit,cell,corner\nsky130_fd_sc_hd,sky130_fd_sc_hd__ebufn_2,tt\n")
    (folder / "map").mkdir()
    (folder / "map" / "mapping.csv").write_text(OLD_TABLE)
    return folder


@pytest.mark.parametrize("library, cause", [
    (UNPARSED, 'has function "(IQ&", which does not parse: expression ends where an operand is expected at position 4'),
    (UNKNOWN_PIN, 'has function "IQ&NOPIN", which names NOPIN, not a pin or state variable of the cell'),
], ids=["unparsed", "unknown_pin"])
def test_faulty_function_fails_naming_file_cell_and_pin(build, tmp_path, capsys, library, cause):
    before = snapshot(build)
    code, _, errors = map_command(tmp_path, capsys, library)
    assert code == 1
    assert errors == f"lase map: {library}: cell {DLXTP} pin Q {cause}\n"
    assert snapshot(build) == before


def cell_text(function="IQ", three_state=None, enable="GATE", dont_use=False):
    lines = ["library (one) {", "  cell (dlxtp) {"]
    lines += ["    dont_use : true;"] if dont_use else []
    lines += [f'    latch (IQ, IQ_N) {{ data_in : "D"; enable : "{enable}"; }}']
    lines += ["    pin (D) { direction : input; }", "    pin (GATE) { direction : input; }"]
    extra = f' three_state : "{three_state}";' if three_state else ""
    lines += [f'    pin (Q) {{ direction : output; function : "{function}";{extra} }}', "  }", "}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, message", [
    (cell_text(function="IQ&NOPIN", dont_use=True), 'pin Q has function "IQ&NOPIN", which names NOPIN'),
    (cell_text(function="!(D|NOPIN|OTHER)"), "which names NOPIN, OTHER, not pins or state variables of the cell"),
    (cell_text(function="IQ|"), 'pin Q has function "IQ|", which does not parse'),
    (cell_text(three_state="NOPIN"), 'pin Q has three_state "NOPIN", which names NOPIN'),
    (cell_text(enable="GATE&"), 'latch has enable "GATE&", which does not parse'),
    (cell_text(enable="IQ"), 'latch has enable "IQ", which names IQ, not a pin or state variable of the cell'),
], ids=["dont_use_cell", "two_names", "unparsed", "three_state", "latch_enable_unparsed", "latch_enable_variable"])
def test_classify_refuses_a_faulty_expression_naming_cell_and_pin(text, message):
    with pytest.raises(LaseError, match=f"^one.lib: cell dlxtp .*{re.escape(message)}"):
        mapping.classify(liberty.parse_text(text, "one.lib"), "one.lib")


@pytest.mark.parametrize("function, kind", [
    ("IQ", "latch"),
    ("IQ_N", None),
    ("D", None),
    ("GATE&D", None),
])
def test_classify_takes_a_function_of_pins_and_state_variables(function, kind):
    kinds = mapping.classify(liberty.parse_text(cell_text(function=function), "one.lib"), "one.lib")
    if kind:
        assert kinds.cells == {kind: ["dlxtp"]}
    else:
        assert kinds.cells == {} and "a latch without" in kinds.unused["dlxtp"]


def test_gate_function_naming_another_output_is_taken():
    text = (
        'library (one) { cell (gate) { pin (A) { direction : input; } '
        'pin (Y) { direction : output; function : "!A"; } pin (Z) { direction : output; function : "!Y"; } } }'
    )
    kinds = mapping.classify(liberty.parse_text(text, "one.lib"), "one.lib")
    assert kinds.unused == {"gate": "2 outputs, where abc maps cells of one"}


def test_gate_function_naming_an_absent_pin_fails():
    text = (
        'library (one) { cell (gate) { pin (A) { direction : input; } '
        'pin (Y) { direction : output; function : "A&B"; } } }'
    )
    with pytest.raises(LaseError, match='^one.lib: cell gate pin Y has function "A&B", which names B, not a pin'):
        mapping.classify(liberty.parse_text(text, "one.lib"), "one.lib")


# the mapping table of a failed run

@pytest.mark.parametrize("old", [OLD_TABLE, None], ids=["old_table", "no_table"])
def test_failed_run_leaves_the_mapping_table_as_it_was(build, tmp_path, capsys, old):
    if old is None:
        (build / "map" / "mapping.csv").unlink()
    before = snapshot(build)
    code, output, errors = map_command(tmp_path, capsys, EBUFN_ALONE)
    assert code == 1
    assert errors == f"lase map: {LIBRARY} maps no design and has no pending row mapping:{LIBRARY}\n"
    assert f"{EBUFN} has a three-state output" in output
    assert snapshot(build) == before


def test_passing_run_writes_the_table_over_the_old_one(build, tmp_path, capsys):
    listed = pending(tmp_path, f"mapping:{LIBRARY}  no cell for any design")
    code, _, errors = map_command(tmp_path, capsys, EBUFN_ALONE, "--pending", listed)
    assert (code, errors) == (0, "")
    [row] = table(tmp_path)
    assert (row["library"], row["file"], row["design"], row["instances"]) == (LIBRARY, str(EBUFN_ALONE), "", "0")


@pytest.mark.tools
def test_failed_run_after_a_mapped_library_keeps_the_last_table(complete, build, tmp_path, capsys):
    code, _, errors = map_command(tmp_path, capsys, complete)
    assert (code, errors) == (0, "")
    before = snapshot(build)
    assert len(table(tmp_path)) == 2
    code, output, errors = map_command(tmp_path, capsys, complete, EBUFN_ALONE)
    assert code == 1
    assert errors == f"lase map: {LIBRARY} maps no design and has no pending row mapping:{LIBRARY}\n"
    assert output.count("mapped, ") == 2
    assert snapshot(build) == before


def snapshot(build):
    """The content of every file of the store, the fragments, the libraries and the mapping table."""
    return built_files(build, BUILT, ("map/mapping.csv",))
