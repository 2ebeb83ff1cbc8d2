import hashlib
import json
import struct
from pathlib import Path

import pytest

from lase import decks
from lase.errors import LaseError
from lase.spice import Deck, check_one_thread, read_raw, run_deck, run_decks


def raw_plot(names, rows, plotname="Operating Point"):
    lines = [
        "Title: * synthetic",
        "Date: Sat Jan  1 00:00:00  2000",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Binary:")
    body = b"".join(struct.pack("<%dd" % len(row), *row) for row in rows)
    return ("\n".join(lines) + "\n").encode() + body


def test_reader_on_synthetic_plots(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(raw_plot(["v(a)", "i(vb)"], [[1.25, -3e-15]]) + raw_plot(["v(a)", "i(vb)"], [[0.5, 7e-18]]))
    plots = read_raw(path)
    assert len(plots) == 2
    assert plots[0]["v(a)"][0] == 1.25
    assert plots[0]["I(VB)"][0] == -3e-15
    assert plots[1]["i(vb)"][0] == 7e-18


def test_reader_fails_on_cut_file(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(raw_plot(["v(a)"], [[1.0]])[:-3])
    with pytest.raises(LaseError, match="cut short"):
        read_raw(path)


def test_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(LaseError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


def test_reader_fails_on_garbled_header(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nthis is not a header line\nBinary:\n")
    with pytest.raises(LaseError):
        read_raw(path)


DIVIDER = """* divider
v1 top 0 2
r1 top mid 1k
r2 mid 0 3k
.control
set num_threads=1
set filetype=binary
op
write out.raw
.endc
.end
"""


@pytest.mark.spice
def test_reader_on_ngspice_divider(tmp_path):
    deck = Deck("divider", DIVIDER, raw="out.raw", vectors=("v(mid)", "i(v1)"))
    result = run_deck(deck, tmp_path)
    plot = result.plots[0]
    assert plot["v(mid)"][0] == pytest.approx(1.5, rel=1e-9)
    assert plot["i(v1)"][0] == pytest.approx(-0.5e-3, rel=1e-9, abs=0)
    again = run_deck(deck, tmp_path)
    assert again.cached and again.key == result.key


@pytest.mark.spice
def test_ngspice_error_fails_with_deck_and_log(tmp_path):
    text = DIVIDER.replace("r2 mid 0 3k", "x1 mid 0 nosuchcell")
    with pytest.raises(LaseError) as error:
        run_deck(Deck("broken", text, raw="out.raw"), tmp_path)
    message = str(error.value)
    assert "deck.sp" in message and "ngspice.log" in message


@pytest.mark.spice
def test_nan_fails_with_deck_and_log(tmp_path):
    text = DIVIDER.replace("write out.raw", "let big = 1e308*10\nlet n = big - big\nwrite out.raw v(mid) n")
    with pytest.raises(LaseError) as error:
        run_deck(Deck("nan", text, raw="out.raw", vectors=("n",)), tmp_path)
    message = str(error.value)
    assert "non-finite" in message and "deck.sp" in message and "ngspice.log" in message


@pytest.mark.spice
def test_missing_vector_fails(tmp_path):
    with pytest.raises(LaseError, match="missing"):
        run_deck(Deck("divider", DIVIDER, raw="out.raw", vectors=("v(nowhere)",)), tmp_path)


@pytest.mark.spice
def test_plot_count_is_checked(tmp_path):
    with pytest.raises(LaseError, match="2 were expected"):
        run_deck(Deck("divider", DIVIDER, raw="out.raw", plots=2), tmp_path)


def test_changed_netlist_changes_key(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt c a b\nr1 a b 1k\n.ends\n")
    text = "* t\n.include cell.spice\n.end\n"
    first = Deck("t", text, copies={"cell.spice": netlist}).key(tmp_path)
    netlist.write_text(".subckt c a b\nr1 a b 2k\n.ends\n")
    second = Deck("t", text, copies={"cell.spice": netlist}).key(tmp_path)
    assert first != second


def test_changed_included_model_changes_key(tmp_path):
    (tmp_path / "models").mkdir()
    top = tmp_path / "models" / "top.lib"
    inner = tmp_path / "models" / "inner.spice"
    top.write_text(".lib tt\n.include inner.spice\n.endl tt\n")
    inner.write_text(".model n nmos level=1\n")
    text = f"* t\n.lib {top} tt\n.end\n"
    first = Deck("t", text).key(tmp_path)
    inner.write_text(".model n nmos level=1 vto=0.5\n")
    assert Deck("t", text).key(tmp_path) != first


def test_missing_include_fails(tmp_path):
    with pytest.raises(LaseError, match="cannot be read"):
        Deck("t", "* t\n.include nothing.spice\n.end\n").key(tmp_path)


@pytest.mark.spice
def test_reader_agrees_with_spicelib(tmp_path):
    from spicelib import RawRead

    deck = Deck("divider", DIVIDER, raw="out.raw", vectors=("v(mid)", "i(v1)"))
    result = run_deck(deck, tmp_path)
    other = RawRead(str(result.folder / "out.raw"), verbose=False)
    for vector in ("v(mid)", "i(v1)", "v(top)"):
        assert result.plots[0][vector][0] == other.get_trace(vector).get_wave()[0]


def scale_value(raw, vector, factor):
    data = bytearray(raw.read_bytes())
    column = read_raw(raw)[0].names.index(vector)
    offset = data.index(b"Binary:\n") + len(b"Binary:\n") + 8 * column
    (value,) = struct.unpack_from("<d", data, offset)
    struct.pack_into("<d", data, offset, value * factor)
    raw.write_bytes(bytes(data))


def rehash(folder):
    record = json.loads((folder / "done.json").read_text())
    record["raw_sha256"] = hashlib.sha256((folder / "out.raw").read_bytes()).hexdigest()
    (folder / "done.json").write_text(json.dumps(record))


def rerun_lines(capsys):
    return [line for line in capsys.readouterr().err.splitlines() if "is run again" in line]


@pytest.mark.spice
def test_done_record_holds_raw_hash(tmp_path):
    result = run_deck(Deck("divider", DIVIDER, raw="out.raw"), tmp_path)
    record = json.loads((result.folder / "done.json").read_text())
    assert record["deck"] == "divider" and record["raw"] == "out.raw" and record["plots"] == 1
    assert record["raw_sha256"] == hashlib.sha256((result.folder / "out.raw").read_bytes()).hexdigest()


@pytest.mark.spice
def test_scaled_raw_value_is_run_again(tmp_path, capsys):
    deck = Deck("divider", DIVIDER, raw="out.raw", vectors=("v(mid)", "i(v1)"))
    first = run_deck(deck, tmp_path)
    scale_value(first.folder / "out.raw", "v(mid)", 1.008)
    assert read_raw(first.folder / "out.raw")[0]["v(mid)"][0] == pytest.approx(1.5 * 1.008, rel=1e-12)
    capsys.readouterr()
    again = run_deck(deck, tmp_path)
    assert not again.cached
    assert again.plots[0]["v(mid)"][0] == first.plots[0]["v(mid)"][0]
    lines = rerun_lines(capsys)
    assert len(lines) == 1
    assert str(first.folder) in lines[0] and "divider" in lines[0] and "does not match the hash" in lines[0]
    third = run_deck(deck, tmp_path)
    assert third.cached and rerun_lines(capsys) == []


def garble_done(folder):
    (folder / "done.json").write_text('{"deck": "divider", "raw_sha256": ')


def old_done(folder):
    (folder / "done.json").write_text(json.dumps({"deck": "divider", "plots": 1}))


def unreadable_done(folder):
    (folder / "done.json").unlink()
    (folder / "done.json").mkdir()


def remove_done(folder):
    (folder / "done.json").unlink()


def remove_raw(folder):
    (folder / "out.raw").unlink()


def cut_raw(folder):
    (folder / "out.raw").write_bytes((folder / "out.raw").read_bytes()[:-3])


def cut_raw_with_its_hash(folder):
    cut_raw(folder)
    rehash(folder)


def nan_raw_with_its_hash(folder):
    scale_value(folder / "out.raw", "v(mid)", float("nan"))
    rehash(folder)


DAMAGE = [
    (garble_done, "done.json does not parse"),
    (old_done, "done.json holds no hash"),
    (unreadable_done, "done.json cannot be read"),
    (remove_done, "done.json is missing"),
    (remove_raw, "out.raw cannot be read"),
    (cut_raw, "does not match the hash"),
    (cut_raw_with_its_hash, "cut short"),
    (nan_raw_with_its_hash, "non-finite value in v(mid)"),
]


@pytest.mark.spice
@pytest.mark.parametrize("damage, reason", DAMAGE, ids=[damage.__name__ for damage, _ in DAMAGE])
def test_damaged_cache_entry_is_run_again(tmp_path, capsys, damage, reason):
    deck = Deck("divider", DIVIDER, raw="out.raw", vectors=("v(mid)", "i(v1)"))
    first = run_deck(deck, tmp_path)
    damage(first.folder)
    capsys.readouterr()
    again = run_deck(deck, tmp_path)
    assert not again.cached
    assert again.plots[0]["v(mid)"][0] == first.plots[0]["v(mid)"][0]
    lines = rerun_lines(capsys)
    assert len(lines) == 1 and str(first.folder) in lines[0] and reason in lines[0]
    assert run_deck(deck, tmp_path).cached


@pytest.mark.spice
def test_fresh_run_failure_after_rerun_still_fails(tmp_path, capsys):
    run_deck(Deck("divider", DIVIDER, raw="out.raw"), tmp_path)
    capsys.readouterr()
    expecting_two = Deck("divider", DIVIDER, raw="out.raw", plots=2)
    for _ in range(2):
        with pytest.raises(LaseError, match="2 were expected") as error:
            run_deck(expecting_two, tmp_path)
        assert "is run again" not in str(error.value)
    lines = rerun_lines(capsys)
    assert len(lines) == 2
    assert "2 were expected" in lines[0] and "done.json is missing" in lines[1]
    assert not list(tmp_path.glob("*/done.json"))


@pytest.mark.spice
def test_fresh_ngspice_failure_leaves_no_done_record(tmp_path):
    text = DIVIDER.replace("r2 mid 0 3k", "x1 mid 0 nosuchcell")
    for _ in range(2):
        with pytest.raises(LaseError, match="ngspice exited 1"):
            run_deck(Deck("broken", text, raw="out.raw"), tmp_path)
    assert not list(tmp_path.glob("*/done.json"))


def test_reader_fails_on_garbled_variable_count(tmp_path):
    path = tmp_path / "count.raw"
    path.write_bytes(raw_plot(["v(a)"], [[1.0]]).replace(b"No. Variables: 1", b"No. Variables: x"))
    with pytest.raises(LaseError, match="no variable count"):
        read_raw(path)


def test_reader_fails_on_cut_variable_list(tmp_path):
    path = tmp_path / "list.raw"
    path.write_bytes(raw_plot(["v(a)", "v(b)"], [[1.0, 2.0]]).split(b"\t1\tv(b)")[0])
    with pytest.raises(LaseError, match="variable list is cut short"):
        read_raw(path)


@pytest.mark.spice
def test_run_decks_keeps_deck_order(tmp_path):
    decks = [
        Deck(f"divider{ohms}", DIVIDER.replace("r2 mid 0 3k", f"r2 mid 0 {ohms}"), raw="out.raw", vectors=("v(mid)",))
        for ohms in (1000, 3000, 9000, 4000, 7000)
    ]
    results = run_decks(decks, tmp_path, workers=2)
    assert [result.deck.name for result in results] == [deck.name for deck in decks]
    for ohms, result in zip((1000, 3000, 9000, 4000, 7000), results):
        assert result.plots[0]["v(mid)"][0] == pytest.approx(2 * ohms / (1000 + ohms), rel=1e-9)
    assert all(result.cached for result in run_decks(decks, tmp_path, workers=2))


@pytest.mark.spice
def test_one_deck_run_twice_at_once_is_simulated_once(tmp_path):
    deck = Deck("divider", DIVIDER, raw="out.raw", vectors=("v(mid)", "i(v1)"))
    first, second = run_decks([deck, deck], tmp_path, workers=2)
    assert first.key == second.key
    assert sorted([first.cached, second.cached]) == [False, True]
    assert first.plots[0]["v(mid)"][0] == second.plots[0]["v(mid)"][0] == pytest.approx(1.5, rel=1e-9)


@pytest.mark.parametrize(
    "control",
    [
        ".control\nset filetype=binary\nop\nwrite out.raw\n.endc\n",
        ".control\nset filetype=binary\nset num_threads=1\nop\nwrite out.raw\n.endc\n",
        ".control\nset num_threads=2\nop\nwrite out.raw\n.endc\n",
        ".op\n",
    ],
    ids=["no thread line", "thread line after another command", "two threads", "no control block"],
)
def test_deck_that_leaves_ngspice_two_threads_is_refused_before_any_runs(tmp_path, control):
    good = Deck("divider", DIVIDER, raw="out.raw")
    bad = Deck("unthreaded", DIVIDER[: DIVIDER.index(".control")] + control + ".end\n", raw="out.raw")
    with pytest.raises(LaseError, match="deck unthreaded does not start its .control block with 'set num_threads=1'"):
        run_decks([good, bad], tmp_path)
    assert not any(tmp_path.iterdir())


def test_every_deck_template_sets_one_thread():
    for template in sorted(Path(decks.__file__).parent.glob("*.sp")):
        check_one_thread(Deck(template.name, template.read_text()))
