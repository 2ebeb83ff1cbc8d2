import os
import tomllib
from pathlib import Path

import pytest

from lase import cli, leakage
from lase.errors import LaseError
from lase.outputs import Outputs
from lase.liberty import corner_header, read_header, read_library, write_fragment
from test_liberty import FIXTURES, NOTE, assert_names, by_name, ebufn, faulty_fragments, nor2, run_merge

CASES = Path(__file__).parent / "cases" / "third_review"
RELATED = tomllib.loads((CASES / "merge_related_pins.toml").read_text())
NOMINAL = "tt_025C_1v80"
HOT = "tt_110C_1v80"
NOR2 = "sky130_fd_sc_hd__nor2_1"
EBUFN = "sky130_fd_sc_hd__ebufn_2"


@pytest.fixture(scope="module")
def header(kit):
    return read_header(kit)


@pytest.fixture
def fragments(kit, header, tmp_path):
    folder = tmp_path / "fragments"
    paths = [folder / "nor2.lib", folder / "ebufn.lib"]
    write_fragment(header, nor2(kit), paths[0], NOTE)
    write_fragment(header, ebufn(kit), paths[1], NOTE)
    return paths


def merge_command(argv, capsys):
    code = cli.main(["merge", *argv])
    return code, capsys.readouterr().err.splitlines()


def contents(folder: Path) -> dict:
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


# an output that merge must not replace

@pytest.mark.parametrize("index", [0, 1])
def test_merge_refuses_an_output_that_is_one_of_its_inputs(fragments, tmp_path, capsys, index):
    before = contents(tmp_path)
    out = fragments[index]
    code, errors = merge_command([*map(str, fragments), "-o", str(out)], capsys)
    assert (code, errors) == (1, [f"lase merge: output {out} is the input fragment {out}; name another output"])
    assert contents(tmp_path) == before


def test_merge_refuses_an_input_named_by_another_path(fragments, tmp_path, capsys):
    link = tmp_path / "link.lib"
    link.symlink_to(fragments[0])
    before = contents(tmp_path)
    spelled = tmp_path / "fragments" / ".." / "fragments" / "ebufn.lib"
    for out, named in ((link, fragments[0]), (spelled, fragments[1])):
        code, errors = merge_command([*map(str, fragments), "-o", str(out)], capsys)
        assert (code, errors) == (1, [f"lase merge: output {out} is the input fragment {named}; name another output"])
    assert contents(tmp_path) == before


def test_merge_refuses_to_replace_a_library_of_another_corner(kit, fragments, tmp_path, capsys):
    hot = tmp_path / "lib" / f"{kit.name}__{HOT}.lib"
    write_fragment(corner_header(kit, "tt", 110, 1.8), nor2(kit), hot, NOTE)
    before = contents(tmp_path)
    code, errors = merge_command([*map(str, fragments), "-o", str(hot)], capsys)
    assert code == 1 and len(errors) == 1
    assert errors[0].startswith(
        f"lase merge: output {hot} is a library whose header differs from that of {fragments[0]}: "
    )
    assert f"{kit.name}__{HOT}" in errors[0] and f"{kit.name}__{NOMINAL}" in errors[0]
    assert contents(tmp_path) == before


def test_merge_by_corner_refuses_to_replace_a_library_of_another_corner(kit, header, tmp_path, capsys):
    build = tmp_path / "build"
    write_fragment(header, nor2(kit), build / "fragments" / NOMINAL / f"{NOR2}.lib", NOTE)
    out = build / "lib" / NOMINAL / f"{kit.name}__{NOMINAL}.lib"
    write_fragment(corner_header(kit, "tt", 110, 1.8), ebufn(kit), out, NOTE)
    before = contents(tmp_path)
    code = cli.main(["--build", str(build), "merge", "--corner", NOMINAL])
    errors = capsys.readouterr().err.splitlines()
    assert code == 1 and len(errors) == 1
    assert errors[0].startswith(f"lase merge: output {out} is a library whose header differs from that of ")
    assert contents(tmp_path) == before


def test_merge_refuses_to_replace_a_file_that_is_not_liberty(fragments, tmp_path, capsys):
    out = tmp_path / "design.v"
    out.write_text("module top(); endmodule\n")
    code, errors = merge_command([*map(str, fragments), "-o", str(out)], capsys)
    assert code == 1 and len(errors) == 1
    assert errors[0].startswith(f"lase merge: output {out} is not a Liberty library that merge may replace: ")
    assert out.read_text() == "module top(); endmodule\n"


def test_merge_replaces_a_library_of_its_own_corner(kit, header, fragments, tmp_path, capsys):
    out = tmp_path / "lib" / "merged.lib"
    write_fragment(header, nor2(kit, name="sky130_fd_sc_hd__nor2_2"), out, NOTE)
    code, errors = merge_command([*map(str, fragments), "-o", str(out)], capsys)
    assert (code, errors) == (0, [])
    assert [cell.args[0].value for cell in read_library(out).get_groups("cell")] == [NOR2, EBUFN]
    assert [path.name for path in out.parent.iterdir()] == ["merged.lib"]


# related pins

@pytest.mark.parametrize("fault", RELATED["merge"], ids=by_name)
def test_merge_refuses_a_related_pin_that_is_no_pg_pin(kit, header, tmp_path, fault):
    paths, faulty = faulty_fragments(kit, header, tmp_path / "fragments", fault)
    out = tmp_path / "merged.lib"
    out.write_text("an earlier library\n")
    with pytest.raises(LaseError) as error:
        run_merge([*map(str, paths), "-o", str(out)])
    assert_names(error, faulty, FIXTURES[fault["cell"]](kit).name, fault)
    assert out.read_text() == "an earlier library\n"


@pytest.mark.parametrize("fault", RELATED["merge_accepted"], ids=by_name)
def test_merge_takes_related_pins_that_name_pg_pins(kit, header, tmp_path, fault):
    paths, _ = faulty_fragments(kit, header, tmp_path / "fragments", fault)
    out = tmp_path / "merged.lib"
    assert run_merge([*map(str, paths), "-o", str(out)]) == 0
    assert len(read_library(out).get_groups("cell")) == 2


# the libraries of a lase leak run, merged in memory

def prepared(kit, header, cells):
    return [(NOMINAL, header, name, data) for name, data in cells]


def write_libraries(kit, entries, build) -> list:
    outputs = Outputs()
    messages = leakage.add_libraries(kit, entries, build, "written by the test", outputs)
    outputs.write()
    return [line for _, line in messages]


def test_leak_libraries_merge_what_the_folder_will_hold(kit, header, tmp_path):
    build = tmp_path / "build"
    folder = build / "fragments" / NOMINAL
    write_fragment(header, nor2(kit), folder / f"{NOR2}.lib", NOTE)
    left_out = folder / "sky130_fd_sc_hd__clkinv_8.lib"
    write_fragment(header, nor2(kit, name="sky130_fd_sc_hd__clkinv_8"), left_out, NOTE)
    entries = prepared(kit, header, [(EBUFN, ebufn(kit)), ("sky130_fd_sc_hd__clkinv_8", None)])
    out = build / "lib" / NOMINAL / f"{kit.name}__{NOMINAL}.lib"
    assert write_libraries(kit, entries, build) == [f"{out}: 2 cells"]
    assert sorted(path.name for path in folder.iterdir()) == [f"{EBUFN}.lib", f"{NOR2}.lib"]
    assert [cell.args[0].value for cell in read_library(out).get_groups("cell")] == [EBUFN, NOR2]


def test_leak_libraries_refuse_a_stray_copy_before_writing(kit, header, tmp_path):
    build = tmp_path / "build"
    folder = build / "fragments" / NOMINAL
    write_fragment(header, ebufn(kit), folder / "copy.lib", NOTE)
    before = contents(tmp_path)
    with pytest.raises(LaseError) as error:
        write_libraries(kit, prepared(kit, header, [(EBUFN, ebufn(kit))]), build)
    assert str(error.value) == f"cell {EBUFN} is in both {folder / 'copy.lib'} and {folder / f'{EBUFN}.lib'}"
    assert contents(tmp_path) == before


def test_leak_libraries_check_every_corner_before_writing_any(kit, header, tmp_path):
    build = tmp_path / "build"
    garbled = build / "fragments" / HOT / "garbled.lib"
    garbled.parent.mkdir(parents=True)
    garbled.write_text("library (garbled) {\n")
    hot = corner_header(kit, "tt", 110, 1.8)
    entries = prepared(kit, header, [(EBUFN, ebufn(kit))]) + [(HOT, hot, EBUFN, ebufn(kit))]
    before = contents(tmp_path)
    with pytest.raises(LaseError, match=f"{garbled} line 1: cannot parse Liberty"):
        write_libraries(kit, entries, build)
    assert contents(tmp_path) == before
    assert not (build / "fragments" / NOMINAL).exists()


def test_leak_libraries_remove_the_library_of_a_corner_left_empty(kit, header, tmp_path):
    build = tmp_path / "build"
    fragment = build / "fragments" / NOMINAL / f"{EBUFN}.lib"
    library = build / "lib" / NOMINAL / f"{kit.name}__{NOMINAL}.lib"
    write_fragment(header, ebufn(kit), fragment, NOTE)
    write_fragment(header, ebufn(kit), library, NOTE)
    lines = write_libraries(kit, prepared(kit, header, [(EBUFN, None)]), build)
    assert lines == [f"no library at {NOMINAL}: every cell was left out"]
    assert not fragment.exists() and not library.exists()


def test_leak_libraries_leave_no_temporary_file_when_a_write_fails(kit, header, tmp_path):
    build = tmp_path / "build"
    library = build / "lib" / NOMINAL / f"{kit.name}__{NOMINAL}.lib"
    library.mkdir(parents=True)
    with pytest.raises(LaseError, match=f"{library}, which is a folder"):
        write_libraries(kit, prepared(kit, header, [(EBUFN, ebufn(kit))]), build)
    assert [path for path in build.rglob("*") if path.is_file()] == []
    assert os.listdir(library) == []
