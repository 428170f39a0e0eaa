import pytest

from scitap import ngspice


def _netlist(path, *names):
    path.write_text("* cells\n" + "".join(f".subckt {n} a b\nR1 a b 1k\n.ends {n}\n" for n in names))
    return path


def test_header_adds_the_blocks_that_the_netlist_lacks(tmp_path, monkeypatch):
    # the drawn array's configuration: the extracted array alone, flat
    for block in ngspice.BLOCKS + ("scitap_tap",):
        (tmp_path / "spice").mkdir(exist_ok=True)
        (tmp_path / "spice" / f"{block}.sp").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    net = _netlist(tmp_path / "n.spice", "SCITAP_ARRAY")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    lines = ngspice.header(tmp_path).split("\n")
    added = [line.split("/")[-1] for line in lines[2:] if line]
    assert added == ["scitap_bias.sp", "scitap_dac.sp", "scitap_rgc.sp", "scitap_latch.sp", "scitap_core.sp"]
    # a netlist that includes another that defines the rest adds nothing
    _netlist(tmp_path / "more.spice", "scitap_bias", "scitap_dac", "scitap_rgc", "scitap_latch", "scitap_core")
    net.write_text(net.read_text() + ".include more.spice\n")
    assert ngspice.header(tmp_path).count(".include") == 2
    # no array: its file and the tap's
    _netlist(net, "scitap_bias", "scitap_dac", "scitap_rgc", "scitap_latch", "scitap_core")
    assert ngspice.missing_blocks(net) == ["scitap_array", "scitap_tap"]
    # the blocks alone, drawn: the core's schematic joins them
    _netlist(net, "scitap_bias", "scitap_array", "scitap_dac", "scitap_rgc", "scitap_latch")
    assert ngspice.missing_blocks(net) == ["scitap_core"]


def test_header_refuses_a_missing_netlist_or_block_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(ngspice.SimError):
        ngspice.header(tmp_path)
    net = _netlist(tmp_path / "n.spice", "scitap_array")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    with pytest.raises(ngspice.SimError, match="scitap_bias"):
        ngspice.header(tmp_path)          # no spice/ folder here


@pytest.mark.parametrize("text, ok", [("1.5e-06", True), ("-0", True), ("nan", False), ("inf", False),
                                      ("1.5e-06x", False), ("", False)])
def test_is_number(text, ok):
    assert ngspice.is_number(text) is ok


def test_corner_refuses_a_missing_or_garbled_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert ngspice.corner() == (1.62, 1.8, -40.0)
    monkeypatch.setenv("SIGNOFF_TEMP", "cold")
    with pytest.raises(ngspice.SimError):
        ngspice.corner()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(ngspice.SimError):
        ngspice.corner()
