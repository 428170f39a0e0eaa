import pytest

from scitap import merge

UNITS = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.42 l=2
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.2 ps=2 w=0.42 l=2
X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=2
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=2
X4 a g vss vss sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=2
X5 a b vss sky130_fd_pr__res_high_po_0p35 l=60
C0 a vss 1.5f
X6 a g vss vss sky130_fd_pr__nfet_01v8 ad=1.2k pd=1 as=0.3 ps=3 w=0.42 l=2
.ends cell
"""


def test_parallel_units_merge_in_the_first_units_order():
    out = merge.merge_netlist(UNITS).splitlines()
    fets = [ln for ln in out if ln.startswith("X") and "fet" in ln]
    # X0, X1 (drain and source swapped) and X6: one instance of three units
    assert fets[0] == ("X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=400.1 as=0.366667 pd=1.33333 ps=3.66667 "
                       "w=0.42 l=2 mult=3 m=3")
    # another drain net, another width, another model: apart
    assert [ln.split()[0] for ln in fets] == ["X0", "X2", "X3", "X4"]
    assert all("mult=1 m=1" in ln for ln in fets[1:])
    # resistors, capacitors and the subcircuit's lines kept, in place
    assert out[:2] == UNITS.splitlines()[:2]
    assert "X5 a b vss sky130_fd_pr__res_high_po_0p35 l=60" in out and "C0 a vss 1.5f" in out
    assert out[-1] == ".ends cell"


def test_spice_numbers():
    assert merge.spice_number("1.10812k") == pytest.approx(1108.12)
    assert merge.spice_number("2meg") == pytest.approx(2e6)
    assert merge.spice_number("0.5u") == pytest.approx(5e-7)
    assert merge.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(ValueError):
        merge.spice_number("0.5x")


@pytest.mark.parametrize("line, what", [
    ("X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42", "no w or l"),
    ("X0 a g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=4", "m or mult"),
    ("X0 a g vss vss sky130_fd_pr__nfet_01v8 w=abc l=2", "not a parameter"),
    ("X0 a g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l 2", "not a parameter"),
    ("+ w=0.42 l=2", "continued"),
])
def test_unreadable_units_fail(line, what):
    with pytest.raises(merge.MergeError, match=what):
        merge.merge_fets([line])


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
