import pytest
from test_ngspice import _netlist

from scitap import ngspice, trim


def test_pick_nearest_and_both_orders():
    sums = {14: 103.0, 15: 104.4, 16: 105.9, 17: 107.0}
    assert trim.pick(sums, 105) == 15          # 0.6 away against 0.9
    rev = {c: 210 - s for c, s in sums.items()}   # falling with the code
    assert trim.pick(rev, 105) == 15
    neg = {c: -s for c, s in sums.items()}
    assert trim.pick(neg, -105) == 15
    assert trim.pick(neg, 105) == 14           # the sign matters


def test_pick_tie_goes_to_mid_code():
    assert trim.pick({15: 104.0, 17: 106.0}, 105) in (15, 17)
    assert trim.pick({10: 104.0, 17: 106.0}, 105) == 17


def test_pick_empty_fails():
    with pytest.raises(trim.TrimError):
        trim.pick({}, 105)


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main(["fullscale"]) == 1


def _netlist(path, *names):
    path.write_text("* cells\n" + "".join(f".subckt {n} a b\nR1 a b 1k\n.ends {n}\n" for n in names))
    return path


def test_deck_with_trim_drops_cell_includes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    net = _netlist(tmp_path / "n.spice", *ngspice.BLOCKS, "scitap_tap")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.include $ROOT/spice/scitap_rgc.sp\n.include $ROOT/spice/scitap_core.sp\n.end\n")
    out = trim.deck_with_trim(deck, 12, 19, tmp_path)
    assert "scitap_rgc.sp" not in out and "scitap_core.sp" not in out
    assert ".param trimp_code=12 trimn_code=19" in out
    assert out.startswith(f"title\n.include /h.spice\n.include {net}\n.param")
    # the drawn blocks without the drawn core: the core's schematic joins them
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "scitap_core.sp").write_text("")
    _netlist(net, *ngspice.BLOCKS[:-1], "scitap_tap")
    out = trim.deck_with_trim(deck, 12, 19, tmp_path)
    assert out.count(f"{tmp_path}/spice/scitap_core.sp") == 1
    assert out.startswith(f"title\n.include /h.spice\n.include {net}\n.include {tmp_path}/spice/scitap_core.sp\n.param")


def test_read_sums_known_answer():
    log = "noise\nSUM p 15 1.0340e+02\nSUM p 23 1.1000e+02\nSUM n 16 1.0440e+02\nSUM n 17 105.3\n"
    sums = trim.read_sums(log, "SUM")
    assert sums == {"p": {15: 103.4, 23: 110.0}, "n": {16: 104.4, 17: 105.3}}
    assert trim.pick(sums["p"], 105) == 15 and trim.pick(sums["n"], 105) == 17
    fs = trim.read_sums("FS p 17 105.08\nFS n 17 -104.73\n", "FS")
    assert fs["n"][17] == pytest.approx(-104.73)      # the sign is kept


@pytest.mark.parametrize("log", [
    "SUM p 15 103.4\n",                          # no N side
    "SUM p 15 103.4\nSUM n 32 104.0\n",         # not a code
    "SUM p 15.5 103.4\nSUM n 16 104.0\n",       # not an integer
    "SUM p 15 nan\nSUM n 16 104.0\n",           # no number
    "SUM p 15 1.03e+02 x\nSUM n 16 104.0\n",    # garbled
    "",
])
def test_read_sums_refuses(log):
    with pytest.raises(trim.TrimError):
        trim.read_sums(log, "SUM")


def test_search_control_bisects_then_reads_neighbours():
    ctl = "\n".join(trim.search_control("n", 105))
    assert ctl.count("\nop\n") == 3 and "repeat 5" in ctl
    assert "let s = -1 * i(vmeas)" in ctl and "if s < 105" in ctl
