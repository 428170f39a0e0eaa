import pytest

from scitap import loop

SCHEMATIC = """* schematic
.subckt scitap_rgc vdda vssa pd wire x y vbp vcp vbn vcn vbb
XMb1 g1 wire vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 $ the booster
XMcg x g1 wire vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35
XMb1r g1r wr vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
.ends scitap_rgc
"""

# extracted: devices renumbered, the booster in fingers, drain and source either way
EXTRACTED = """* scitap_rgc, extracted by Magic
.subckt scitap_rgc vdda vssa pd wire x y vbp vcp vbn vcn vbb
X0 vdda wire g1 vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.15 ps=1.3 w=1 l=0.5
X1 g1 wire vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=0.15 pd=1.3
+ as=0.29 ps=2.58 w=3 l=0.5
X2 g1 wire g1 vssa sky130_fd_pr__nfet_01v8 w=1 l=1
X3 x g1 wire vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
C0 wire vssa 1.5e-14
.ends
"""


def test_schematic_booster_moved():
    text, width = loop.broken(SCHEMATIC)
    lines = text.splitlines()
    assert lines[0] == ".subckt scitap_rgc_loop vdda vssa pd wire x y vbp vcp vbn vcn vbb"
    assert lines[1].split()[:5] == ["XMb1", "g1", "brk", "vdda", "vdda"]
    assert lines[2] == "XMcg x g1 wire vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35"
    assert lines[3].split()[2] == "wr"
    assert lines[-1] == ".ends scitap_rgc_loop"
    assert width == pytest.approx(4)


def test_extracted_fingers_moved_and_nothing_else():
    text, width = loop.broken(EXTRACTED)
    gates = [line.split()[2] for line in text.splitlines() if line.startswith("X")]
    assert gates == ["brk", "brk", "wire", "g1"]     # an nfet or a pfet on g1's gate stays
    assert width == pytest.approx(4)
    assert "C0 wire vssa 1.5e-14" in text


@pytest.mark.parametrize("text", [
    "* no cell\n",
    SCHEMATIC.replace("g1 wire vdda vdda", "g1 vdda vdda vdda"),         # no booster
    SCHEMATIC.replace(".ends scitap_rgc\n", ""),                          # no .ends
    SCHEMATIC + SCHEMATIC,                                                # defined twice
    SCHEMATIC.replace("XMcg x g1", "XMcg brk g1"),                        # brk taken
    SCHEMATIC.replace("W=4 L=0.5 ad=1.16 $", "L=0.5 ad=1.16 $"),          # no width
])
def test_garbled_netlist_fails(text):
    with pytest.raises(loop.LoopError):
        loop.broken(text)


LOG = """net -16 dc_gain_db 9.37714 pm 77.4214 ugf_mhz 48.0231 peak_above_db -35.13
pm_deg = 7.461002e+01
pm_clamped_deg = 8.075965e+01
peak_gain_db = -3.14037e+00
crossing_clamped_states = 3.000000e+00
ugf_mhz = 7.021105e+01
"""


def test_figures_known_answer():
    got = loop.figures(LOG)
    assert got == pytest.approx({"pm_deg": 74.61002, "pm_clamped_deg": 80.75965, "peak_gain_db": -3.14037,
                                 "crossing_clamped_states": 3, "ugf_mhz": 70.21105})


@pytest.mark.parametrize("log", [
    LOG.replace("ugf_mhz = 7.021105e+01\n", ""),                 # missing
    LOG.replace("7.461002e+01", "7.46x"),                        # garbled
    LOG.replace("7.461002e+01", "nan"),
    LOG + "pm_deg = 1\n",                                        # twice
])
def test_garbled_log_fails(log):
    with pytest.raises(loop.LoopError):
        loop.figures(log)


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop.main(["benches/loop.sp"]) == 1
