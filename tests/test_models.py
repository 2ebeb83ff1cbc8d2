import shutil
import time
from dataclasses import replace
from pathlib import Path

import pytest

from lase import capacitance, devices, leakage, models
from lase.decks import netlist_ports
from lase.errors import LaseError
from lase.spice import Deck, included_files, run_deck

CASES = Path(__file__).resolve().parent / "cases" / "models"
LIBRARY = CASES / "library.lib"
SEED = ["nor4_1", "a2111oi_2", "mux2i_1", "clkinv_8", "ebufn_2", "dlxtp_1"]
CELL_NAMES = {"deep_nfet", "lib_pfet", "twice_nfet", "wrapped_diode"}


def chosen_text(library: Path, section: str, names) -> str:
    top = models.library_section(library, section)
    return models.section_text(top, models.selection(top, {name: "test" for name in names}))


def included(text: str) -> list:
    """The files of the include and .lib lines of model lines, relative to the cases folder."""
    files = []
    for line in text.splitlines():
        words = line.split()
        if words[0] in (".include", ".lib"):
            files.append(str(Path(words[1]).relative_to(CASES)) + (f" {words[2]}" if words[0] == ".lib" else ""))
    return files


def write(folder: Path, name: str, text: str) -> Path:
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# the selection rules

def test_section_parameters_are_kept_verbatim_and_in_order():
    text = chosen_text(LIBRARY, "tt", ["deep_nfet"])
    assert text.splitlines()[:2] == [".param corner_factor=1", ".param Mismatch_Factor=0 process_shift = 0.01"]


def test_nested_subckt_keeps_its_sibling_parameters_and_the_files_they_use():
    text = chosen_text(LIBRARY, "tt", ["deep_nfet"])
    assert included(text) == [
        "parameters.spice",
        "nested/level2/deep_device.spice",
        "nested/level2/deep_params.spice",
    ]
    assert all(Path(line.split()[1]).is_absolute() for line in text.splitlines() if line.startswith(".include"))


def test_unrelated_file_is_left_out_and_its_option_is_kept():
    text = chosen_text(LIBRARY, "tt", CELL_NAMES)
    assert "heavy.spice" not in text
    assert ".option tnom=27" in text.splitlines()


def test_called_section_is_kept_as_a_lib_line():
    assert included(chosen_text(LIBRARY, "tt", ["lib_pfet"])) == ["parameters.spice", "sections.lib pfets"]


def test_file_with_own_lines_and_includes_is_written_whole():
    assert included(chosen_text(LIBRARY, "tt", ["wrapped_diode"])) == ["wrapper.spice"]


@pytest.mark.parametrize(
    "section, order", [("tt", ["first.spice", "second.spice"]), ("swapped", ["second.spice", "first.spice"])]
)
def test_every_file_that_defines_a_needed_name_is_kept_in_the_section_order(section, order):
    assert included(chosen_text(LIBRARY, section, ["twice_nfet"])) == ["parameters.spice", *order, "twice.spice"]


def test_name_defined_twice_in_one_file_keeps_the_file_once():
    top = models.library_section(LIBRARY, "tt")
    [twice] = [part for part in models._walk(top) if part.path.name == "twice.spice"]
    assert {"twice_gain", "twice_nfet", "twice_nmos"} <= twice.content.defines
    assert included(chosen_text(LIBRARY, "tt", ["twice_nfet"])).count("twice.spice") == 1


def test_every_name_of_the_cell_in_the_section_order():
    assert included(chosen_text(LIBRARY, "tt", CELL_NAMES)) == [
        "parameters.spice",
        "nested/level2/deep_device.spice",
        "nested/level2/deep_params.spice",
        "wrapper.spice",
        "sections.lib pfets",
        "first.spice",
        "second.spice",
        "twice.spice",
    ]


def test_sections_and_directives_in_capitals_binned_models_and_inline_comments(tmp_path):
    write(tmp_path, "models.lib", "  .param far_param = 2 ; unused\n")
    library = write(
        tmp_path,
        "corner.lib",
        ".LIB MOS_TT\n  .PARAM Shift = 0.1 $ typical\n  .INCLUDE binned.lib\n.ENDL MOS_TT\n"
        ".LIB mos_ss\n  .include models.lib\n.ENDL mos_ss\n",
    )
    write(tmp_path, "binned.lib", ".MODEL Binned_NMOS.0 nmos level=1 vto={shift}\n.model binned_nmos.1 nmos level=1\n")
    text = chosen_text(library, "mos_tt", ["binned_nmos"])
    assert text.splitlines() == [".PARAM Shift = 0.1", f".include {tmp_path / 'binned.lib'}"]


def test_netlist_names_every_kind_of_element_less_its_own_subckts(tmp_path):
    assert models.netlist_models([CASES / "cell.spice"]) == dict.fromkeys(CELL_NAMES, CASES / "cell.spice")
    netlist = write(
        tmp_path,
        "kinds.spice",
        "* every element kind that names a model\n"
        "M1 d g s b Plain_NMOS w=1u l=1u\n"
        "D1 a c Plain_Diode area=2\n"
        "Q1 c b e sub Plain_NPN 2.0\n"
        "Q2 c b e Other_NPN area=1\n"
        "R1 a b 1k\n"
        "R2 a b Plain_Resistor l=2u\n"
        "C1 a b 1p\n"
        "X1 a b Plain_Subckt params: w=1 l=2\n"
        "X2 a b\n+ continued_subckt w = 1\n"
        "V1 a 0 1.8\n",
    )
    assert set(models.netlist_models([netlist])) == {
        "plain_nmos", "plain_diode", "plain_npn", "other_npn", "plain_resistor", "plain_subckt", "continued_subckt",
    }


def test_netlist_naming_an_unknown_subckt_fails_with_its_name():
    names = models.netlist_models([CASES / "unknown.spice"])
    top = models.library_section(LIBRARY, "tt")
    with pytest.raises(LaseError, match="unknown.spice names no_such_pfet, which no file of section tt of") as error:
        models.selection(top, names)
    assert "\n" not in str(error.value)


# garbled input

@pytest.mark.parametrize(
    "library, section, message",
    [
        (LIBRARY, "ff", f"{LIBRARY} has no section ff"),
        (CASES / "missing_include.lib", "tt", f"{CASES / 'missing_include.lib'} line 3: included file nested/absent.spice does not exist"),
    ],
)
def test_missing_section_or_include_fails_naming_the_file(library, section, message):
    with pytest.raises(LaseError) as error:
        models.library_section(library, section)
    assert str(error.value) == message


@pytest.mark.parametrize(
    "text, message",
    [
        (".lib tt\n.include parameters.spice\n", "section tt has no .endl"),
        (".lib tt\n.control\n.endl tt\n", "line 2: unknown directive .control"),
        ("+ level=1\n.lib tt\n.endl tt\n", "line 1: a continuation line with no line before it"),
        (".lib tt\n.subckt open a b\n.endl tt\n", "subckt open has no .ends"),
        (".lib tt\n.param\n.endl tt\n", "line 2: .param names no parameter"),
        (".lib tt\n.include a.spice b.spice\n.endl tt\n", "line 2: cannot read"),
    ],
)
def test_garbled_library_fails_naming_the_file(tmp_path, text, message):
    library = write(tmp_path, "garbled.lib", text)
    write(tmp_path, "parameters.spice", ".param a = 1\n")
    with pytest.raises(LaseError, match=f"^{library}.*{message}") as error:
        models.library_section(library, "tt")
    assert "\n" not in str(error.value)


def test_include_cycle_fails(tmp_path):
    library = write(tmp_path, "cycle.lib", ".lib tt\n.include a.spice\n.endl tt\n")
    write(tmp_path, "a.spice", ".include b.spice\n")
    write(tmp_path, "b.spice", ".include a.spice\n")
    with pytest.raises(LaseError, match=f"{tmp_path / 'a.spice'} includes itself through {tmp_path / 'b.spice'}"):
        models.library_section(library, "tt")


# reading once, and the cache key

def test_files_are_read_once_and_again_when_changed(tmp_path):
    tree = tmp_path / "models"
    shutil.copytree(CASES, tree)
    models.library_section(tree / "library.lib", "tt")
    before = models._read_lines.cache_info()
    models.library_section(tree / "library.lib", "tt")
    assert models._read_lines.cache_info().misses == before.misses
    (tree / "nested" / "level2" / "deep_params.spice").write_text(".param deep_vth = 0.5 deep_gain = 1.5 deep_extra = 1\n")
    top = models.library_section(tree / "library.lib", "tt")
    assert models._read_lines.cache_info().misses == before.misses + 1
    [params] = [part for part in models._walk(top) if part.path.name == "deep_params.spice"]
    assert "deep_extra" in params.content.defines


@pytest.mark.parametrize(
    "name, changed",
    [("deep_nfet", "nested/level2/deep_params.spice"), ("wrapped_diode", "wrapper_child.spice")],
)
def test_changed_nested_file_changes_the_deck_key(tmp_path, name, changed):
    tree = tmp_path / "models"
    shutil.copytree(CASES, tree)
    text = "* deck\n" + chosen_text(tree / "library.lib", "tt", [name]) + "\n.end\n"
    deck = Deck("models", text)
    hashed = [path for path, _ in included_files(text, tmp_path)]
    assert (tree / changed).resolve() in hashed
    first = deck.key(tmp_path)
    path = tree / changed
    path.write_text(path.read_text().replace("1.", "1.2"))
    assert deck.key(tmp_path) != first


# ngspice

@pytest.mark.spice
def test_small_library_gives_the_operating_point_of_the_whole_section(tmp_path):
    body = (
        ".include cell.spice\nvdd vdd 0 1.8\nvin in 0 0.9\nx1 in out vdd 0 demo_cell\n"
        ".control\nset num_threads=1\nset filetype=binary\nop\nwrite out.raw\n.endc\n.end\n"
    )
    vectors = ("i(vdd)", "v(out)", "v(x1.mid)")
    selected = "* selected\n" + chosen_text(LIBRARY, "tt", models.netlist_models([CASES / "cell.spice"])) + "\n" + body
    whole = f"* whole\n.lib {LIBRARY} tt\n" + body
    plots = [
        run_deck(Deck(name, text, {"cell.spice": CASES / "cell.spice"}, vectors=vectors), tmp_path).plots[0]
        for name, text in (("selected", selected), ("whole", whole))
    ]
    for vector in vectors:
        assert plots[0][vector][0] == plots[1][vector][0]


@pytest.fixture(scope="module")
def seed(kit, extracted):
    build = extracted(*SEED)
    cells = leakage.load_cells(kit, [kit.full_name(name) for name in SEED], build)
    return cells, leakage.find_latches(kit, cells)


def seed_deck(name: str, model_text: str, cells: list, latches: dict, voltages: dict) -> Deck:
    """One state of every seed cell in one deck: the first input high and the rest low, the latch holding 1 against D low."""
    lines, copies, vectors = [], {}, []
    for index, (cell, netlist) in enumerate(cells):
        copies[f"cell{index}.spice"] = netlist
        prefix = f"c{index}_"
        inputs = cell.pins("input")
        latch = latches.get(cell.name)
        if latch is None:
            bits = {pin: int(position == 0) for position, pin in enumerate(inputs)}
        else:
            bits = {latch.enable: 0, latch.data_in: 0}
        lines += [f"v{prefix}{pin} {prefix}{pin} 0 {voltage:g}" for pin, voltage in voltages.items()]
        lines += [f"v{prefix}{pin} {prefix}{pin} 0 {1.8 * bits[pin]:g}" for pin in inputs]
        lines.append(f"x{index} {' '.join(prefix + port for port in netlist_ports(netlist, cell))} {cell.name}")
        if latch is not None:
            lines.append(latch.nodeset(1, 1.8, instance=f"x{index}"))
            vectors.append(f"v({prefix}{latch.output})")
        vectors += [f"i(v{prefix}{pin})" for pin in list(voltages) + inputs]
    text = "\n".join(
        [f"* {name}", model_text, *(f".include {copy}" for copy in copies),
         f".option gmin={leakage.GMIN:g} abstol={leakage.ABSTOL:g}", *lines,
         ".control", "set num_threads=1", "set filetype=binary", "op", "write seed.raw", ".endc", ".end", ""]
    )
    return Deck(name, text, copies, raw="seed.raw", vectors=tuple(vectors))


@pytest.mark.spice
@pytest.mark.tools
def test_seed_cells_draw_the_currents_of_the_whole_section(kit, voltages, seed, tmp_path):
    cells, latches = seed
    selected = models.model_lines(kit, "tt", models.netlist_models([netlist for _, netlist in cells]))
    whole = f".lib {kit.path(kit.models)} {kit.model_section('tt')}"
    runs = {}
    for name, text in (("selected", selected), ("whole", whole)):
        start = time.perf_counter()
        runs[name] = run_deck(seed_deck(name, text, cells, latches, voltages), tmp_path)
        print(f"{name} models: {time.perf_counter() - start:.2f} s")
    vectors = runs["whole"].deck.vectors
    worst = 0.0
    for vector in vectors:
        ours, theirs = float(runs["selected"].plots[0][vector][0]), float(runs["whole"].plots[0][vector][0])
        if vector.startswith("v("):
            assert ours > 0.9 * 1.8 and theirs > 0.9 * 1.8
        assert abs(ours - theirs) <= 1e-9 * max(abs(ours), abs(theirs)), vector
        if ours != theirs:
            worst = max(worst, abs(ours - theirs) / max(abs(ours), abs(theirs)))
    print(f"{len(vectors)} vectors, largest relative difference {worst:.3g}")


@pytest.mark.tools
def test_latch_keeps_the_special_nfet_files_and_no_discrete_model_file(kit, seed):
    cells, _ = seed
    [netlist] = [netlist for cell, netlist in cells if cell.name.endswith("dlxtp_1")]
    files = [Path(line.split()[1]).name for line in models.netlist_lines(kit, "tt", netlist).splitlines() if line.startswith(".include")]
    assert "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice" in files
    assert "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice" in files
    assert not [name for name in files if any(word in name for word in ("rf_", "sonos", "vpp", "all.spice"))]
    assert not [line for line in models.netlist_lines(kit, "tt", netlist).splitlines() if line.startswith(".lib")]


@pytest.mark.tools
def test_deck_writers_load_the_selection(kit, voltages, seed):
    cells, latches = seed
    for cell, netlist in cells:
        selected = models.netlist_lines(kit, "tt", netlist)
        latch = latches.get(cell.name)
        texts = [leakage.leakage_deck(kit, "tt", cell, netlist, voltages, 1.8, [25.0], latch, 1 if latch else None).deck.text]
        pins = capacitance.measured_pins(cell)
        texts += [job.deck.text for job in capacitance.capacitance_decks(kit, "tt", cell, netlist, voltages, 1.8, [25.0], pins, latch)]
        pin = cell.pins("input")[0]
        texts.append(capacitance.admittance_deck(kit, "tt", cell, netlist, voltages, 1.8, pin, pins[pin][0]).text)
        for text in texts:
            assert text.splitlines()[1 : 1 + len(selected.splitlines())] == selected.splitlines()
            assert not [line for line in text.splitlines() if line.lower().startswith(".lib")]
    device_models = leakage.device_models([netlist for _, netlist in cells])
    gate = leakage.gate_current_deck(kit, "tt", device_models, 1.8, 25.0).text.splitlines()
    selected = models.model_lines(kit, "tt", dict.fromkeys(device_models, "the gate current deck")).splitlines()
    assert gate[1 : 1 + len(selected)] == selected


@pytest.mark.spice
def test_the_kits_two_sky130_libraries_give_different_off_currents(kit, tmp_path):
    figures = {}
    for library in (kit.models, *kit.other_models):
        record = replace(kit, models=library)
        for name, polarity, width in (("nfet_01v8", "n", 0.65), ("pfet_01v8_hvt", "p", 1.0)):
            model = record.device_model(name)
            geometry = devices.Geometry(width, 0.15, "one device")
            deck = devices.fit_deck(record, "tt", model, polarity, geometry, 1.8, [25.0])
            job = devices.FitJob(model, polarity, geometry, deck)
            result = devices.run_fit_decks([job], tmp_path / "cache", 1.8)[0]
            figures[(library, name)] = devices.measure(record, "tt", job, result, 1.8)[0].row["off_current"]
    other = kit.other_models[0]
    # lase's library against the kit's second one: channel currents of one off device at 25 C and 1.8 V
    assert figures[(kit.models, "nfet_01v8")] == pytest.approx(113.1e-15, rel=1e-3, abs=0)
    assert figures[(other, "nfet_01v8")] == pytest.approx(99.95e-15, rel=1e-3, abs=0)
    assert figures[(kit.models, "pfet_01v8_hvt")] == pytest.approx(4.571e-15, rel=1e-3, abs=0)
    assert figures[(other, "pfet_01v8_hvt")] == pytest.approx(40.2e-15, rel=1e-3, abs=0)
