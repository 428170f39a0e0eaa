import pytest

from scitap import wirecap

NETLIST = """* extracted
.subckt a wire dump_p vssa
X0 wire g s vssa sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 wire dump_p 4.0e-14
Cw1 dump_p wire 1.0e-15
Cw2 wire vssa 2f
C3 vssa dump_p 0.5p
.ends
"""


def test_known_answer_both_orders():
    parts = wirecap.wiring(NETLIST)
    assert sum(parts["wire"].values()) == pytest.approx(43e-15)    # 40 + 1 + 2 fF
    assert parts["dump_p"]["wire"] == pytest.approx(41e-15)         # a b and b a add
    assert sum(parts["dump_p"].values()) == pytest.approx(541e-15)


def test_prints_in_ff(tmp_path, capsys):
    net = tmp_path / "n.spice"
    net.write_text(NETLIST)
    assert wirecap.main([str(net), "wire", "dump_p"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("wire = 43.0 fF  (dump_p 41.0, vssa 2.0")
    assert out[1].startswith("dump_p = 541.0 fF")


@pytest.mark.parametrize("text", [
    "* nothing\n",                                  # no capacitor
    "Cw0 wire dump_p\n",                            # no value
    "Cw0 wire dump_p 4.0e-14x\n",                   # garbled unit
    "Cw0 wire dump_p nan\n",
])
def test_refuses(tmp_path, text):
    with pytest.raises(wirecap.CapError):
        wirecap.wiring(text)
    net = tmp_path / "n.spice"
    net.write_text(text)
    assert wirecap.main([str(net), "wire"]) == 1


def test_missing_file_or_net_fails(tmp_path):
    assert wirecap.main([str(tmp_path / "none.spice"), "wire"]) == 1
    net = tmp_path / "n.spice"
    net.write_text(NETLIST)
    assert wirecap.main([str(net), "vbp"]) == 1
