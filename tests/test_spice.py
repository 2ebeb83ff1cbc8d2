import struct

import pytest

from lase.errors import LaseError
from lase.spice import Deck, read_raw, run_deck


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
    assert plot["i(v1)"][0] == pytest.approx(-0.5e-3, rel=1e-9)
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
