import os
import shutil
import tomllib
from pathlib import Path

import pytest

from lase import cli, verify
from lase.devices import COLUMNS as FIT_COLUMNS
from lase.liberty import read_library
from snapshots import snapshot

TESTS = Path(__file__).resolve().parent
CASES = tomllib.loads((TESTS / "cases" / "fourth_review" / "output_paths.toml").read_text())
SAMPLE = TESTS.parent / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
STORE = TESTS / "cases" / "minstate" / "small.csv"
NETLISTS = TESTS / "cases" / "fourth_review" / "extracted"
FRAGMENT = "build/fragments/tt_025C_1v80/sky130_fd_sc_hd__ebufn_2.lib"
LIBRARY = "build/lib/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.fixture
def scratch(tmp_path, monkeypatch):
    """A scratch folder, made the working folder, with a build of a small store, its fits, a fragment and a library."""
    results = tmp_path / "build" / "results"
    results.mkdir(parents=True)
    shutil.copyfile(STORE, results / "leakage.csv")
    (results / "fits.csv").write_text(",".join(FIT_COLUMNS) + "\n")
    (results / ".lock").touch()
    for name in (FRAGMENT, LIBRARY):
        (tmp_path / name).parent.mkdir(parents=True)
        shutil.copyfile(SAMPLE, tmp_path / name)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def everything(folder: Path) -> dict:
    """Every file under the folder with its bytes, and every symbolic link with its target."""
    found = snapshot(folder, ("",))
    found.update({str(path.relative_to(folder)): os.readlink(path) for path in folder.rglob("*") if path.is_symlink()})
    return found


def lase(argv, capsys) -> tuple:
    status = cli.main(argv)
    captured = capsys.readouterr()
    return status, captured.err.splitlines(), captured.out


# output paths refused before any run

@pytest.mark.parametrize("case", CASES["refused"], ids=[case["name"] for case in CASES["refused"]])
def test_an_output_path_is_refused_before_the_run(case, scratch, capsys):
    for name, text in case.get("files", {}).items():
        (scratch / name).parent.mkdir(parents=True, exist_ok=True)
        (scratch / name).write_text(text)
    for name, target in case.get("links", {}).items():
        (scratch / name).symlink_to(target)
    for name, target in case.get("hard_links", {}).items():
        os.link(scratch / target, scratch / name)
    before = everything(scratch)
    assert lase(["--build", "build", *case["args"]], capsys) == (1, [case["message"]], "")
    assert everything(scratch) == before


def test_a_report_beside_the_store_is_written(scratch, capsys):
    shutil.copytree(NETLISTS, scratch / "build" / "extracted")
    before = everything(scratch / "build" / "results")
    status, errors, out = lase(["--build", "build", "minstate", "nand2_1", "--report", "build/results.md"], capsys)
    assert (status, errors) == (0, [])
    assert (scratch / "build" / "results.md").read_text().startswith("# ")
    assert everything(scratch / "build" / "results") == before


def test_a_library_beside_the_store_is_written(scratch, capsys):
    before = everything(scratch / "build" / "results")
    status, errors, out = lase(["--build", "build", "merge", FRAGMENT, "-o", "build/results_merged.lib"], capsys)
    assert (status, errors, out) == (0, [], "build/results_merged.lib: 2 cells\n")
    assert len(read_library(scratch / "build" / "results_merged.lib").get_groups("cell")) == 2
    assert everything(scratch / "build" / "results") == before


def test_a_link_to_a_file_outside_the_store_is_taken_as_that_file(scratch, capsys):
    shutil.copytree(NETLISTS, scratch / "build" / "extracted")
    (scratch / "reports").mkdir()
    (scratch / "report.md").symlink_to("reports/minstate.md")
    status, errors, _ = lase(["--build", "build", "minstate", "nand2_1", "--report", "report.md"], capsys)
    assert (status, errors) == (0, [])
    assert (scratch / "report.md").read_text().startswith("# ")


@pytest.fixture
def whole(fitted, tmp_path):
    """A copy of a build with its store, fits and extracted netlists."""
    build = tmp_path / "build"
    shutil.copytree(fitted[0], build)
    return build


@pytest.mark.spice
@pytest.mark.tools
def test_predict_leaves_the_fits_of_a_whole_build_alone(whole, capsys):
    build = whole
    fits = build / "results" / "fits.csv"
    before = everything(build)
    status, errors, out = lase(["--build", str(build), "predict", "nor4_1", "--report", str(fits)], capsys)
    message = f"lase predict: report {fits} lies in the results store {build / 'results'}; name a path outside it"
    assert (status, errors, out) == (1, [message], "")
    assert everything(build) == before


@pytest.mark.spice
@pytest.mark.tools
def test_kitgap_refuses_a_report_that_is_its_plot_before_printing_its_tables(whole, tmp_path, capsys):
    build = whole
    plot = tmp_path / "gap.png"
    plot.write_text("an earlier plot\n")
    before = everything(tmp_path)
    status, errors, out = lase(["--build", str(build), "kitgap", "nor4_1", "--report", str(plot)], capsys)
    assert (status, errors, out) == (1, [f"lase kitgap: report {plot} and its plot {plot} are one file; name another output"], "")
    assert everything(tmp_path) == before


# an unknown kit

KIT_COMMANDS = {
    "extract": ["nor4_1"],
    "lvs": [],
    "leak": ["clkinv_8"],
    "fit": ["nfet_01v8"],
    "scale": ["--temp", "85", "--vdd", "1.65", "clkinv_8"],
    "merge": [FRAGMENT, "-o", "out.lib"],
    "parse": [LIBRARY],
    "write": [LIBRARY, "-o", "out.lib"],
    "subset": [LIBRARY, "ebufn_2", "-o", "out.lib"],
    "predict": ["nor4_1"],
    "kitgap": ["--report", "gap.md"],
    "map": [],
    "verify": [],
    "minstate": ["--report", "minstate.md"],
}


def test_every_command_is_tried_with_an_unknown_kit():
    assert set(KIT_COMMANDS) == set(cli.COMMANDS)


@pytest.mark.parametrize("command", list(KIT_COMMANDS))
def test_every_command_refuses_an_unknown_kit_and_writes_nothing(command, scratch, capsys):
    before = everything(scratch)
    status, errors, out = lase(["--kit", "nokit", "--build", "build", command, *KIT_COMMANDS[command]], capsys)
    assert (status, errors, out) == (1, [f"lase {command}: unknown kit 'nokit'; known kits: sky130_fd_sc_hd"], "")
    assert everything(scratch) == before


def test_an_argument_error_still_comes_before_an_unknown_kit(scratch, capsys):
    status, errors, _ = lase(["--kit", "nokit", "merge", FRAGMENT, "--bogus"], capsys)
    assert (status, errors) == (2, ["lase merge: unrecognized arguments: --bogus"])


# a fragment named twice

@pytest.mark.parametrize(
    "fragments, message",
    [
        ([FRAGMENT, FRAGMENT], f"fragment {FRAGMENT} is named twice"),
        ([FRAGMENT, LIBRARY, FRAGMENT], f"fragment {FRAGMENT} is named twice"),
        ([f"./{FRAGMENT}", "build/fragments/../" + FRAGMENT.removeprefix("build/")],
         f"fragment {FRAGMENT} is named twice, also as build/fragments/../{FRAGMENT.removeprefix('build/')}"),
    ],
    ids=["twice", "apart", "spelled_another_way"],
)
def test_merge_names_a_fragment_named_twice(fragments, message, scratch, capsys):
    before = everything(scratch)
    assert lase(["merge", *fragments, "-o", "out.lib"], capsys) == (1, [f"lase merge: {message}"], "")
    assert everything(scratch) == before


def test_merge_still_names_a_cell_held_by_two_fragments(scratch, capsys):
    status, errors, _ = lase(["merge", FRAGMENT, LIBRARY, "-o", "out.lib"], capsys)
    assert status == 1
    assert errors == [f"lase merge: cell sky130_fd_sc_hd__dlxtp_1 is in both {FRAGMENT} and {LIBRARY}"]
    assert not (scratch / "out.lib").exists()


# the output folder of lase verify

@pytest.mark.spice
@pytest.mark.tools
def test_verify_refuses_a_file_in_place_of_its_folder_before_any_deck(clean, tmp_path, capsys, monkeypatch):
    build = tmp_path / "build"
    shutil.copytree(clean, build)
    (build / "verify").write_text("an earlier file\n")
    started = []
    run_decks = verify.run_decks

    def counted(decks, *args, **kwargs):
        started.append(len(decks))
        return run_decks(decks, *args, **kwargs)

    monkeypatch.setattr(verify, "run_decks", counted)
    before = everything(build)
    status, errors, out = lase(["--build", str(build), "verify"], capsys)
    assert started == []
    assert (status, errors, out) == (1, [f"lase verify: output folder {build / 'verify'} is a file, not a folder"], "")
    assert everything(build) == before
