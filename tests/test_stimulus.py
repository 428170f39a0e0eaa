import random
import re
from pathlib import Path

import pytest

from scitap import stimulus as st

CASES = Path(__file__).parent / "cases"


def test_code_pairs_tap_k_with_chip_k_before_newest():
    code = st.code_bits()
    # tap 0 holds the newest chip, the last of the code in time order
    assert code[0] == int(st.CODE_TIME_ORDER[-1])
    assert code[14] == int(st.CODE_TIME_ORDER[0])


def test_flag_echo_known_answer():
    stim = st.build(st.load_case(CASES / "flag.toml"))
    sums = stim.sums()
    assert sums[stim.aligned_chip] == 105
    others = [s for n, s in enumerate(sums) if n != stim.aligned_chip]
    assert min(others) == -21 and max(others) == 14
    # the aligned chip is the edge that shifts in the last echo chip
    assert stim.aligned_chip == 2 + 25 + 15 - 1


def test_reversed_pairing_would_miss_the_echo():
    # DR1: pairing code[k] with the chip k chips after the oldest (the
    # reverse) correlates the code with its own reverse and never reaches 64
    stim = st.build(st.load_case(CASES / "flag.toml"))
    stim.code = list(reversed(stim.code))
    assert max(stim.sums()) < 64


def test_window_sum_sign_and_order():
    code = st.code_bits()
    vals = [0] * 14 + [5]
    # the newest sample sits at tap 0: +5 where code[0] is 0, -5 where 1
    assert st.window_sum(vals, 14, code) == (5 if code[0] == 0 else -5)
    vals = [3] + [0] * 14
    assert st.window_sum(vals, 14, code) == (3 if code[14] == 0 else -3)


def test_decide_margins_are_three_and_six_units():
    stim = st.build(st.load_case(CASES / "decide.toml"))
    sums = stim.sums()
    kinds = {c.kind for c in stim.chips}
    assert {"3u", "6u"} <= kinds
    for n, c in enumerate(stim.chips):
        if c.kind in ("3u", "6u"):
            assert abs(c.thresh - sums[n]) == int(c.kind[0])
            assert 0 <= c.thresh <= 127
    assert max(sums) >= 60      # the echo-like runs reach high sums


@pytest.mark.parametrize("stem", ["startup", "startup_slow"])
def test_startup_margins_and_alternation(stem):
    case = st.load_case(CASES / f"{stem}.toml")
    p = case["stimulus"]
    stim = st.build(case)
    sums = stim.sums()
    # the record begins with (b): rst_n low from the first chip
    assert all(c.rst for c in stim.chips[:p["off_chips"]])
    for kind in ("sa", "sb"):
        judged = [n for n, c in enumerate(stim.chips) if c.kind == kind]
        dec = [int(sums[n] > stim.chips[n].thresh) for n in judged]
        # every judged decision alternates, from the first judged chip
        assert len(dec) >= 40 and all(x != y for x, y in zip(dec, dec[1:]))
        assert judged == list(range(judged[0], judged[0] + len(judged)))
        assert all(0 <= stim.chips[n].thresh <= st.THR_MAX for n in judged)
        if kind == "sa":
            # after pd falls the window is full; (a) follows (b)
            assert judged[0] == p["off_chips"] + p["chips_b"] + p["pd_chips"]
            assert judged[-1] == len(stim.chips) - 1
            assert all(abs(stim.chips[n].thresh - sums[n]) == 20 for n in judged)
        else:
            # (b) starts at the first chip after reset, with the window empty
            first = judged[0]
            assert stim.chips[first - 1].rst and not stim.chips[first].rst
            assert first == p["off_chips"] == stim.reset_release_edge
            assert sums[first] == st.window_sum([stim.chips[first].sample], 0, stim.code)
            gaps = [abs(stim.chips[n].thresh - sums[n]) for n in judged]
            assert gaps == [3] * 6 + [6] * (len(judged) - 6)
            # a comparator stuck at either level is wrong on the first or second chip
            assert dec[:2] in ([0, 1], [1, 0])


def test_alternation_from_an_empty_window():
    code = st.code_bits()
    x = st._alternating(random.Random(1), code, [3] * 6 + [6] * 20, 1)
    sums = [st.window_sum(x, n, code) for n in range(len(x))]
    assert sums[0] >= -3 and sums[1] >= 3 and sums[7] >= 6    # 0 first, then 1
    # with a margin of 6 from the first chip no samples alternate
    for phase in (0, 1):
        with pytest.raises(st.CaseError):
            st._alternating(random.Random(1), code, [6] * 20, phase)


ROOT = Path(__file__).resolve().parent.parent


def _pwl(deck: str, name: str) -> list[tuple[float, str]]:
    m = re.search(rf"(?m)^{name} \S+ 0 PWL\(([^)]*)\)$", deck)
    assert m, f"the deck's {name} is not one PWL line"
    w = m[1].split()
    scale = {"n": 1e-9, "u": 1e-6}
    return [(float(t[:-1]) * scale[t[-1]] if t[-1] in scale else float(t), v) for t, v in zip(w[0::2], w[1::2])]


@pytest.mark.parametrize("stem, config, ramp_ns, sb_at", [
    ("startup", "signoff/scitap.toml", 200, "start"),          # the row's bench
    ("startup", "signoff/scitap_bias.toml", 200, "start"),     # the drawn bias's
    ("startup_slow", "benches/plots.toml", 10000, "end"),      # make startup_slow
])
def test_startup_deck_matches_the_case_and_the_events(stem, config, ramp_ns, sb_at):
    case = st.load_case(CASES / f"{stem}.toml")["stimulus"]
    deck = (ROOT / "benches" / f"{stem}.sp").read_text()
    assert f"build/stim/{stem}.dsrc" in deck
    ns = 1e-9
    release = (case["off_chips"] * st.PERIOD_NS - 25.0) * ns     # rst_n rises
    for name, full in (("Vdda", "{vdd}"), ("Vccd", "{vdd_logic}")):
        # from 0 V at t = 0, one ramp of 200 ns that ends before rst_n rises
        pts = _pwl(deck, name)
        assert pts[0] == (0.0, "0") and pts[1][1] == "0" and [v for _, v in pts[2:]] == [full]
        assert pts[2][0] - pts[1][0] == pytest.approx(ramp_ns * ns)
        assert pts[2][0] < release
        ramp = pts[1][0] if sb_at == "start" else pts[2][0]
    # pd: low through (b); rises after the last (b) chip's flag is read (60 ns
    # into the next chip) and before that chip's decision (50 ns into the
    # chip after); falls 50 ns before the first judged chip of (a)
    pts = _pwl(deck, "Vpd")
    assert [v for _, v in pts] == ["0", "0", "{vdd_logic}", "{vdd_logic}", "0"]
    first_pd = case["off_chips"] + case["chips_b"]
    rise = pts[1][0] / ns - first_pd * st.PERIOD_NS
    assert 60.0 < rise < st.PERIOD_NS
    fall_chip = (pts[3][0] / ns + 50.0) / st.PERIOD_NS
    assert fall_chip == pytest.approx(first_pd + case["pd_chips"])
    # the record holds the last chip's flag (shown 60 ns into the chip after it)
    m = re.search(r"(?m)^tran \S+ (\S+)u ", deck)
    n_chips = case["off_chips"] + case["chips_b"] + case["chips"]
    assert float(m[1]) * 1e3 >= n_chips * st.PERIOD_NS + 60.0
    # the measure's events in the configuration: sb at the ramp's start, sa at pd's fall
    conf = (ROOT / config).read_text()
    ev = re.search(rf"{stem}\.expect --events sa=(\S+),sb=(\S+)\"", conf)
    assert ev and float(ev[1]) == pytest.approx(pts[3][0]) and float(ev[2]) == pytest.approx(ramp)


def test_recovery_steps_hit_their_nets():
    stim = st.build(st.load_case(CASES / "recovery.toml"))
    sums = stim.sums()
    nets = {c.kind: sums[n] - c.thresh for n, c in enumerate(stim.chips) if c.kind != "-"}
    assert nets["step0"] == 1 and nets["prestep0"] == -40
    assert nets["step1"] == -1 and nets["prestep1"] == 40
    assert nets["deep0"] == 1 and nets["predeep0"] == -209
    assert nets["deep1"] == -1 and nets["predeep1"] == 105


def test_seeded_cases_repeat():
    a = st.dsource_text(st.build(st.load_case(CASES / "decide.toml")))
    b = st.dsource_text(st.build(st.load_case(CASES / "decide.toml")))
    assert a == b


def test_dsource_bits_and_reset():
    stim = st.build(st.load_case(CASES / "flag.toml"))
    lines = [ln.split() for ln in st.dsource_text(stim).splitlines() if not ln.startswith("*")]
    assert all(len(ln) == 1 + 1 + 1 + 4 + 7 + 15 for ln in lines)
    # rst_n: starts high, falls at 5 ns, rises at 175 ns (before edge 2)
    assert lines[0][0] == "0.0n" and lines[0][2] == "1s"
    assert lines[1][0] == "5.0n" and lines[1][2] == "0s"
    rise = [ln for ln in lines if ln[2] == "1s" and ln[0] != "0.0n"][0]
    assert rise[0] == "175.0n"
    # the echo's first chip: magnitude 7, sign = code chip 0 (0): 0 1 1 1
    n = 2 + 25
    row = [ln for ln in lines if ln[0] == f"{n * 100 - 50:.1f}n"][0]
    assert row[3:7] == ["0s", "1s", "1s", "1s"]
    # threshold 64 = 1000000
    assert row[7:14] == ["1s"] + ["0s"] * 6
    assert st.sample_bits(-5) == [1, 1, 0, 1]


@pytest.mark.parametrize("text, why", [
    ("", "kind"),
    ('title = "t"\nkind = "flag"\n', "stimulus"),
    ('title = "t"\nkind = "flag"\n[stimulus]\nidle_before = 25\n', "exactly"),
    ('title = "t"\nkind = "flag"\n[stimulus]\nidle_before = "25"\nidle_after = 35\nthreshold = 64\nreset_chips = 2\n', "int"),
    ('title = "t"\nkind = "flag"\n[stimulus]\nidle_before = 25\nidle_after = 35\nthreshold = 64\nreset_chips = 2\nseed = 1\n', "exactly"),
    ('title = "t"\nkind = "nokind"\n[stimulus]\n', "unknown kind"),
    ('title = "t"\nkind = "decide"\n[stimulus\nseed = 1\n', "bad.toml"),
    ('title = "t"\nkind = "decide"\nextra = 1\n[stimulus]\n', "unknown keys"),
])
def test_garbled_case_fails(tmp_path, text, why):
    p = tmp_path / "bad.toml"
    p.write_text(text)
    with pytest.raises(st.CaseError, match=why):
        st.load_case(p)


def test_missing_case_fails(tmp_path):
    with pytest.raises(st.CaseError):
        st.load_case(tmp_path / "none.toml")


def test_out_of_range_threshold_fails(tmp_path):
    p = tmp_path / "f.toml"
    p.write_text('title = "t"\nkind = "flag"\n[stimulus]\nidle_before = 25\nidle_after = 35\n'
                 'threshold = 128\nreset_chips = 2\n')
    with pytest.raises(st.CaseError, match="threshold"):
        st.build(st.load_case(p))
