import copy
import functools

import pytest
from liberty.types import Attribute, EscapedString, Group

from lase import leakage, liberty, reportpower
from lase.cli import main
from lase.errors import LaseError
from lase.extract import extract_cell
from lase.reportpower import ReportPowerMiss, check_report_power, stored_states
from lase.store import read_table
from lase.views import read_lef_areas

pytestmark = [pytest.mark.spice, pytest.mark.tools]

CORNER = "tt_025C_1v80"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
NOR4 = "sky130_fd_sc_hd__nor4_1"
NWELL_STATE = "!A&!B&!C&D"


@pytest.fixture(scope="module")
def build(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("build")
    for cell in (EBUFN, NOR4):
        extract_cell(kit, cell, folder)
    assert main(["--build", str(folder), "lvs"]) == 0
    reports = tmp_path_factory.mktemp("reports")
    arguments = ["--build", str(folder), "leak", "--temp", "25", "--reports", str(reports), "ebufn_2", "nor4_1"]
    assert main(arguments) == 0
    return folder


@pytest.fixture(scope="module")
def store(build):
    return build / "results" / "leakage.csv"


@pytest.fixture(scope="module")
def stored(kit, build):
    """The open states of a cell at a corner, as the store's reader gives them."""
    return functools.partial(stored_states, kit, build)


@pytest.fixture(scope="module")
def ebufn_library(build):
    return build / "lib" / CORNER / f"sky130_fd_sc_hd__{CORNER}.lib"


@pytest.fixture(scope="module")
def nor4_library(kit, build, stored, tmp_path_factory):
    """nor4_1 is left out of the libraries that lase leak writes, so its library is written here by the same writer."""
    [(cell, _)] = leakage.load_cells(kit, [NOR4], build)
    functions = read_table(build / "results" / "functions.csv")
    functions = {row["pin"]: row for _, row in functions[functions["cell"] == NOR4].iterrows()}
    pins = []
    for pin in cell.ports:
        if pin in kit.power_pins:
            continue
        function = functions.get(pin)
        expression = None if function is None else function["function"]
        pins.append(liberty.PinData(pin, cell.directions[pin], function=expression))
    data = liberty.CellData(
        name=NOR4,
        area=read_lef_areas(kit.path(kit.lef))[NOR4],
        pins=pins,
        pg_pins=liberty.pg_pins(kit),
        leakage=[(when, total) for when, _, total in stored(NOR4, CORNER)],
    )
    path = tmp_path_factory.mktemp("nor4") / "nor4_1.lib"
    liberty.write_fragment(liberty.corner_header(kit, "tt", 25.0, 1.8), data, path, "written from the results store")
    return path


def scaled(states, when, factor):
    return [(w, bits, total * factor if w == when else total) for w, bits, total in states]


def test_ebufn_every_state_agrees(stored, ebufn_library, tmp_path):
    states = stored(EBUFN, CORNER)
    rows = check_report_power(ebufn_library, EBUFN, states, tmp_path)
    assert [row.when for row in rows] == [when for when, _, _ in states]
    assert len(rows) == 4
    assert all(row.passed and row.error <= reportpower.BOUND for row in rows)


def test_nor4_every_state_agrees(stored, nor4_library, tmp_path):
    [cell] = liberty.read_library(nor4_library).get_groups("cell")
    assert {str(group["related_pg_pin"]).strip('"') for group in cell.get_groups("leakage_power")} == {"VPWR"}
    states = stored(NOR4, CORNER)
    rows = check_report_power(nor4_library, NOR4, states, tmp_path)
    assert len(rows) == 16
    assert all(row.passed for row in rows)


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_planted_mismatch_fails(stored, ebufn_library, tmp_path, factor):
    states = scaled(stored(EBUFN, CORNER), "!A&TE_B", factor)
    with pytest.raises(ReportPowerMiss, match=r"misses 1 of 4 states .*!A&TE_B") as caught:
        check_report_power(ebufn_library, EBUFN, states, tmp_path)
    assert [row.when for row in caught.value.rows if not row.passed] == ["!A&TE_B"]


@pytest.mark.parametrize("factor", [1.00095, 0.99905])
def test_just_inside_bound_passes(stored, ebufn_library, tmp_path, factor):
    states = scaled(stored(EBUFN, CORNER), "A&TE_B", factor)
    rows = check_report_power(ebufn_library, EBUFN, states, tmp_path)
    [row] = [row for row in rows if row.when == "A&TE_B"]
    assert 0.9e-3 < row.error <= reportpower.BOUND


@pytest.mark.parametrize("factor", [1.00105, 0.99895])
def test_just_past_bound_fails(stored, ebufn_library, tmp_path, factor):
    states = scaled(stored(EBUFN, CORNER), "A&TE_B", factor)
    with pytest.raises(ReportPowerMiss, match="misses 1 of 4") as caught:
        check_report_power(ebufn_library, EBUFN, states, tmp_path)
    [row] = [row for row in caught.value.rows if row.when == "A&TE_B"]
    assert reportpower.BOUND < row.error < 1.1e-3


def test_nwell_groups_are_dropped(store, stored, nor4_library, tmp_path):
    """A library that gives VPB its own group per state loses that part in report_power, and the check sees it."""
    frame = read_table(store)
    rows = frame[(frame["cell"] == NOR4) & (frame["corner"] == CORNER) & (frame["condition"] == "open")]
    nwell = {row["when"]: row["power_nwell"] for _, row in rows.iterrows()}
    library = liberty.read_library(nor4_library)
    scale = liberty.leakage_scale(library)
    [cell] = library.get_groups("cell")
    split = []
    for group in cell.get_groups("leakage_power"):
        when = str(group["when"]).strip('"')
        primary = copy.deepcopy(group)
        primary["value"] = float(f"{float(group['value']) - nwell[when] / scale:.10g}")
        well = Group("leakage_power", [], [
            Attribute("when", EscapedString(when)),
            Attribute("related_pg_pin", EscapedString("VPB")),
            Attribute("value", float(f"{nwell[when] / scale:.10g}")),
        ])
        split += [primary, well]
    cell.groups = split + [group for group in cell.groups if group.group_name != "leakage_power"]
    path = tmp_path / "split.lib"
    liberty.write_library(library, path, "nor4_1 with its n-well part in groups of VPB")

    states = stored(NOR4, CORNER)
    with pytest.raises(ReportPowerMiss) as caught:
        check_report_power(path, NOR4, states, tmp_path / "run")
    reported = {row.when: row for row in caught.value.rows}
    totals = {when: total for when, _, total in states}
    state = reported[NWELL_STATE]
    assert not state.passed
    assert nwell[NWELL_STATE] / totals[NWELL_STATE] > 0.99
    assert state.reported == pytest.approx(totals[NWELL_STATE] - nwell[NWELL_STATE], rel=1e-3, abs=0)
    # a state is caught exactly when its n-well part exceeds the bound
    for when, row in reported.items():
        assert row.passed == (nwell[when] / totals[when] <= reportpower.BOUND), when


def test_power_unit_is_read(stored, ebufn_library, tmp_path):
    text = ebufn_library.read_text()
    assert text.count('leakage_power_unit : "1nW";') == 1
    path = tmp_path / "picowatt.lib"
    path.write_text(text.replace('leakage_power_unit : "1nW";', 'leakage_power_unit : "1pW";'))
    with pytest.raises(ReportPowerMiss, match="misses 4 of 4") as caught:
        check_report_power(path, EBUFN, stored(EBUFN, CORNER), tmp_path / "run")
    for row in caught.value.rows:
        assert row.reported == pytest.approx(row.expected / 1000, rel=1e-6, abs=0)


def test_missing_library_fails_in_sta(stored, ebufn_library, tmp_path):
    states = reportpower.write_inputs(ebufn_library, EBUFN, stored(EBUFN, CORNER), tmp_path)
    with pytest.raises(LaseError, match=r"line 1: cannot read 'Error: cannot read file .*absent\.lib"):
        reportpower.run_sta(tmp_path / "absent.lib", states, tmp_path)


def test_unconnected_input_fails(stored, ebufn_library, tmp_path):
    states = reportpower.write_inputs(ebufn_library, EBUFN, stored(EBUFN, CORNER), tmp_path)
    netlist = tmp_path / "cell.v"
    netlist.write_text(netlist.read_text().replace(".TE_B(TE_B)", ".TE_B()"))
    with pytest.raises(LaseError, match="u1/TE_B sees X"):
        reportpower.run_sta(ebufn_library, states, tmp_path)


def test_garbled_states_file_fails(stored, ebufn_library, tmp_path):
    states = reportpower.write_inputs(ebufn_library, EBUFN, stored(EBUFN, CORNER), tmp_path)
    lines = (tmp_path / "states.txt").read_text().splitlines()
    (tmp_path / "states.txt").write_text("\n".join([lines[0], lines[1].replace("TE_B 1", "TE_B"), *lines[2:]]) + "\n")
    with pytest.raises(LaseError, match="cannot read 'state !A&TE_B sets {A 0 TE_B}, not every input"):
        reportpower.run_sta(ebufn_library, states, tmp_path)


def test_sta_missing_from_path_fails(stored, ebufn_library, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LaseError, match="sta is not on PATH"):
        check_report_power(ebufn_library, EBUFN, stored(EBUFN, CORNER), tmp_path / "run")


@pytest.fixture
def output(stored, ebufn_library, tmp_path):
    states = stored(EBUFN, CORNER)
    check_report_power(ebufn_library, EBUFN, states, tmp_path)
    return states, (tmp_path / "sta.log").read_text().splitlines(), tmp_path / "sta.log"


def test_unparsed_line_fails(output):
    states, lines, log = output
    with pytest.raises(LaseError, match="line 3: cannot read"):
        reportpower.parse_output("\n".join(lines[:2] + ["Warning: something"] + lines[2:]), states, 0, log)


def test_missing_state_fails(output):
    states, lines, log = output
    text = "\n".join(lines[:1] + lines[2:-1] + [lines[-1].replace("states 4", "states 3")])
    with pytest.raises(LaseError, match=r"missing \['!A&TE_B'\]"):
        reportpower.parse_output(text, states, 0, log)


def test_missing_summary_fails(output):
    states, lines, log = output
    with pytest.raises(LaseError, match="without its summary"):
        reportpower.parse_output("\n".join(lines[:-1]), states, 0, log)


@pytest.mark.parametrize("status", [1, 2])
def test_nonzero_exit_with_every_state_passing_fails(output, status):
    states, lines, log = output
    with pytest.raises(LaseError, match=f"exit status {status}"):
        reportpower.parse_output("\n".join(lines), states, status, log)


def test_error_figure_against_reported_fails(output):
    states, lines, log = output
    edited = [lines[0].rsplit(" ", 3)[0] + " error 5.000e-03 pass", *lines[1:]]
    with pytest.raises(LaseError, match="has error"):
        reportpower.parse_output("\n".join(edited), states, 0, log)


def test_fail_verdict_against_figures_fails(output):
    states, lines, log = output
    edited = [lines[0].replace(" pass", " fail"), *lines[1:-1], lines[-1].replace("failed 0", "failed 1")]
    with pytest.raises(LaseError, match="has error"):
        reportpower.parse_output("\n".join(edited), states, 1, log)


def test_state_without_every_input_is_refused(stored, ebufn_library, tmp_path):
    states = [(when, {"A": bits["A"]}, total) for when, bits, total in stored(EBUFN, CORNER)]
    with pytest.raises(LaseError, match="where the cell's inputs are"):
        check_report_power(ebufn_library, EBUFN, states, tmp_path)


def test_cell_absent_from_library_is_refused(stored, ebufn_library, tmp_path):
    with pytest.raises(LaseError, match=f"0 cells named {NOR4}"):
        check_report_power(ebufn_library, NOR4, stored(NOR4, CORNER), tmp_path)


def test_state_absent_from_store_is_refused(stored):
    with pytest.raises(LaseError, match="holds no point of sky130_fd_sc_hd__ebufn_2 at tt_085C_1v80"):
        stored(EBUFN, "tt_085C_1v80")
