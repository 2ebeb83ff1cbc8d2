import os
import shutil
import signal

import pytest

from lase.cli import build_parser, main
from lase.signals import Terminated
from lase.store import read_table
from snapshots import snapshot as built_files

pytestmark = [pytest.mark.spice, pytest.mark.tools]

EBUFN = "sky130_fd_sc_hd__ebufn_2"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
NOMINAL = "tt_025C_1v80"
HOT = "tt_110C_1v80"
PARTS = ("results", "fragments", "lib", "reports")
EARLIER = "/* an earlier run */\n"

# the files that `lase leak --from-store ebufn_2` writes in a build of ebufn_2 and clkinv_8
FROM_STORE_WRITES = sorted([
    "results/functions.csv",
    "results/kitcheck.csv",
    f"fragments/{NOMINAL}/{EBUFN}.lib",
    f"fragments/{HOT}/{EBUFN}.lib",
    f"lib/{NOMINAL}/sky130_fd_sc_hd__{NOMINAL}.lib",
    f"lib/{HOT}/sky130_fd_sc_hd__{HOT}.lib",
    "reports/kit_tt_025C.md",
    "reports/kit_tt_025C.png",
])


@pytest.fixture
def build(clean, tmp_path):
    """A copy of the clean build, whose cache makes every rerun of its decks cheap."""
    folder = tmp_path / "build"
    shutil.copytree(clean, folder)
    return folder


def arguments(build, *words):
    return ["--build", str(build), "leak", "--reports", str(build / "reports"), *words]


def leak(build, *words):
    return main(arguments(build, *words))


def snapshot(build):
    """The content of every file of the store, the fragments, the libraries and the reports."""
    return built_files(build, PARTS)


def restore(build, files):
    for part in PARTS:
        shutil.rmtree(build / part, ignore_errors=True)
    for name, content in files.items():
        (build / name).parent.mkdir(parents=True, exist_ok=True)
        (build / name).write_bytes(content)


def one_line(capsys) -> str:
    error = capsys.readouterr().err.splitlines()
    assert error and error[-1].startswith("lase leak: "), error
    return error[-1]


def mark_liberty(build):
    """Put a comment of an earlier run in place of each fragment's and library's first comment."""
    for part in ("fragments", "lib"):
        for path in (build / part).rglob("*.lib"):
            text = path.read_text()
            path.write_text(EARLIER + text[text.index("*/") + 3 :])


def replace_once(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, (path, old)
    path.write_text(text.replace(old, new))


# case 1: a failed run changes nothing

def test_a_stray_fragment_fails_the_run_before_the_store_is_written(build, capsys):
    folder = build / "fragments" / NOMINAL
    stray = folder / "stray_copy.lib"
    shutil.copyfile(folder / f"{EBUFN}.lib", stray)
    rows = len(read_table(build / "results" / "leakage.csv"))
    before = snapshot(build)
    assert leak(build, "--temp", "25,120", "ebufn_2") == 1
    assert one_line(capsys) == f"lase leak: cell {EBUFN} is in both {folder / f'{EBUFN}.lib'} and {stray}"
    assert snapshot(build) == before
    assert len(read_table(build / "results" / "leakage.csv")) == rows


def test_a_fault_found_at_the_last_corner_leaves_the_first_corner_as_it_was(build, capsys):
    mark_liberty(build)
    garbled = build / "fragments" / HOT / "garbled.lib"
    garbled.write_text("library (garbled) {\n")
    before = snapshot(build)
    assert leak(build, "ebufn_2") == 1
    assert one_line(capsys).startswith(f"lase leak: {garbled} line 1: cannot parse Liberty")
    assert snapshot(build) == before


# case 2: once the writes begin they finish

@pytest.fixture
def marked(build):
    """The build with every file that `lase leak --from-store ebufn_2` writes set apart from what it writes."""
    mark_liberty(build)
    results = build / "results"
    replace_once(results / "functions.csv", f"{EBUFN},Z,(A),(TE_B)", f"{EBUFN},Z,(A),(!TE_B)")
    kitcheck = read_table(results / "kitcheck.csv")
    median = kitcheck[kitcheck["cell"] == EBUFN]["median_error"].iloc[0]
    replace_once(results / "kitcheck.csv", repr(float(median)), "0.25")
    with (build / "reports" / "kit_tt_025C.md").open("a") as handle:
        handle.write("An earlier run.\n")
    with (build / "reports" / "kit_tt_025C.png").open("ab") as handle:
        handle.write(b"an earlier run")
    return build


def interrupt_at_rename(monkeypatch, number, index) -> list:
    """Make a rename of the run send the signal to this process, and record every rename."""
    rename = os.replace
    renamed = []

    def replace(source, target):
        if len(renamed) == index:
            os.kill(os.getpid(), number)
        renamed.append(str(target))
        rename(source, target)

    monkeypatch.setattr(os, "replace", replace)
    return renamed


def differing(files, expected) -> list:
    return sorted(name for name in set(files) | set(expected) if files.get(name) != expected.get(name))


def written_files(marked):
    """The files of an uninterrupted run, and the build put back as it was before it."""
    before = snapshot(marked)
    assert leak(marked, "--from-store", "ebufn_2") == 0
    after = snapshot(marked)
    assert sorted(name for name in after if after[name] != before.get(name)) == FROM_STORE_WRITES
    assert sorted(after) == sorted(before)
    restore(marked, before)
    return after


@pytest.mark.parametrize("index", [0, 3, len(FROM_STORE_WRITES) - 1])
def test_ctrl_c_at_a_rename_leaves_every_file_new(marked, capsys, monkeypatch, index):
    expected = written_files(marked)
    renamed = interrupt_at_rename(monkeypatch, signal.SIGINT, index)
    assert leak(marked, "--from-store", "ebufn_2") == 130
    assert capsys.readouterr().err.splitlines()[-1] == "lase leak: interrupted"
    assert differing(snapshot(marked), expected) == []
    assert len(renamed) == len(FROM_STORE_WRITES)


def test_sigterm_at_the_first_rename_leaves_every_file_new(marked, monkeypatch, termination):
    expected = written_files(marked)
    renamed = interrupt_at_rename(monkeypatch, signal.SIGTERM, 0)
    args = build_parser("leak").parse_args(arguments(marked, "--from-store", "ebufn_2"))
    with pytest.raises(Terminated):
        args.run(args)
    assert differing(snapshot(marked), expected) == []
    assert len(renamed) == len(FROM_STORE_WRITES)


# case 10a: the kit report holds every cell of the store at its corner

def report_rows(build):
    text = (build / "reports" / "kit_tt_025C.md").read_text()
    return [line.split("|")[1].strip() for line in text.splitlines() if line.startswith("| sky130_fd_sc_hd__")]


def test_the_kit_report_lists_every_cell_of_the_store_at_its_corner(clean, build):
    markdown, histogram = build / "reports" / "kit_tt_025C.md", build / "reports" / "kit_tt_025C.png"
    both = (markdown.read_text().replace(str(clean), str(build)), histogram.read_bytes())
    assert sorted(report_rows(build)) == [CLKINV, EBUFN]
    assert leak(build, "ebufn_2") == 0
    assert report_rows(build) == [CLKINV, EBUFN]
    # the run of both cells and the run of ebufn_2 alone give the same report
    assert (markdown.read_text(), histogram.read_bytes()) == both


def edit_first_clkinv_row(build, values: dict) -> tuple:
    """Set columns of clkinv_8's first open row at the nominal corner in the store; its line and fields come back."""
    path = build / "results" / "leakage.csv"
    frame = read_table(path)
    rows = frame[(frame["cell"] == CLKINV) & (frame["corner"] == NOMINAL) & (frame["condition"] == "open")]
    line = int(rows.index[0])
    text = path.read_text().splitlines(keepends=True)
    header = text[0].rstrip("\n").split(",")
    fields = text[line - 1].rstrip("\n").split(",")
    for column, value in values.items():
        fields[header.index(column)] = value
    text[line - 1] = ",".join(fields) + "\n"
    path.write_text("".join(text))
    return path, line, dict(zip(header, fields))


def test_the_kit_report_checks_the_stored_rows_of_every_cell_it_lists(build, capsys):
    path, line, _ = edit_first_clkinv_row(build, {"power_total": "0.001"})
    before = snapshot(build)
    assert leak(build, "ebufn_2") == 1
    message = one_line(capsys)
    assert f"{CLKINV} state " in message and f"({path} line {line})" in message
    assert "power_total 0.001 W is not the sum of its parts" in message
    assert snapshot(build) == before


# the kit report's dominating parts

def test_the_kit_report_counts_the_states_each_part_dominates(build):
    text = (build / "reports" / "kit_tt_025C.md").read_text()
    rows = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| sky130_fd_sc_hd__")}
    assert "| channel 1, n-well 1 |" in rows[CLKINV]
    assert "| n-well 4 |" in rows[EBUFN]


def test_a_stored_row_without_a_part_above_zero_fails_the_kit_report(build, capsys):
    # the terminal currents go to zero with the parts, which the store's reader computes again from them
    parts = ("power_channel", "power_nwell", "power_pwell", "power_gate", "power_output", "power_total")
    currents = ("i_VPWR", "i_VGND", "i_VPB", "i_VNB", "i_A")
    _, _, fields = edit_first_clkinv_row(build, dict.fromkeys(parts + currents, "0.0"))
    before = snapshot(build)
    assert leak(build, "ebufn_2") == 1
    when = fields["when"]
    assert one_line(capsys) == (
        f"lase leak: kit comparison of {CLKINV}: state {when}: no power part is above zero, so none dominates"
    )
    assert snapshot(build) == before
