"""The trim search's choice, and its refusal to run outside signoff."""
import pytest

from scitap import trim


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


def test_deck_with_trim_drops_cell_includes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.include $ROOT/spice/scitap_rgc.sp\n.include $ROOT/spice/scitap_core.sp\n.end\n")
    out = trim.deck_with_trim(deck, 12, 19, tmp_path)
    assert "scitap_rgc.sp" not in out
    assert f"{tmp_path}/spice/scitap_core.sp" in out
    assert ".param trimp_code=12 trimn_code=19" in out
    assert out.startswith("title\n.include /h.spice\n.include /n.spice\n")
