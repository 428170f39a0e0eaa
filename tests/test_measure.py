import math

import pytest

from scitap import measure as m

P = m.PERIOD


def expect_text(chips, kind="decide", release=0, aligned=-1):
    lines = [f"# kind={kind} chips={len(chips)} release_edge={release} aligned={aligned}"]
    lines += [f"{n} {s} {t} {d} {k}" for n, (s, t, d, k) in enumerate(chips)]
    return "\n".join(lines) + "\n"


def wave_text(points, names=("decn", "flagn")):
    """points: (time, values...) rows"""
    head = "time " + " ".join(f"v({n})" for n in names)
    return head + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in points) + "\n"


def steps(levels, col_times):
    """A waveform of digital levels per chip, switching 1 ns after the given
    offset in each chip."""
    rows = []
    for n, lv in enumerate(levels):
        t0 = n * P
        rows.append((t0 + col_times[0],) + tuple(lv))
        rows.append((t0 + col_times[1],) + tuple(lv))
    return rows


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_wrong_decisions_counts_by_kind(tmp_path):
    chips = [(10, 7, 1, "3u"), (10, 13, 0, "3u"), (10, 4, 1, "6u"), (10, 16, 0, "6u")]
    e = m.read_expect(write(tmp_path, "e", expect_text(chips)))
    # dec right on chip 0, wrong on 1 (1 for 0), right on 2, wrong on 3
    lv = [(1, 0), (1, 0), (1, 0), (1, 0)]
    w = m.read_wave(write(tmp_path, "w", wave_text(steps(lv, (1e-9, 99e-9)))))
    assert m.wrong_decisions(w, e, "3u") == 1
    assert m.wrong_decisions(w, e, "6u") == 1
    with pytest.raises(m.MeasureError):
        m.wrong_decisions(w, e, "9u")


def test_flag_errors_one_chip_late(tmp_path):
    chips = [(0, 64, 0, "-")] * 3 + [(105, 64, 1, "-")] + [(0, 64, 0, "-")] * 3
    e = m.read_expect(write(tmp_path, "e", expect_text(chips, "flag", 1, 3)))
    good = [(0, 0)] * 4 + [(0, 1)] + [(0, 0)] * 2
    w = m.read_wave(write(tmp_path, "w", wave_text(steps(good, (1e-9, 99e-9)))))
    assert m.flag_errors(w, e) == 0
    # a flag in the aligned chip itself (not one late) is two errors
    early = [(0, 0)] * 3 + [(0, 1)] + [(0, 0)] * 3
    w = m.read_wave(write(tmp_path, "w2", wave_text(steps(early, (1e-9, 99e-9)))))
    assert m.flag_errors(w, e) == 2
    none = [(0, 0)] * 7
    w = m.read_wave(write(tmp_path, "w3", wave_text(steps(none, (1e-9, 99e-9)))))
    assert m.flag_errors(w, e) == 1


def test_decide_time_known_answer_and_worst_in_both_orders(tmp_path):
    chips = [(0, 10, 0, "-"), (20, 10, 1, "step0"), (0, 10, 0, "-"), (0, 10, 0, "step1")]
    e = m.read_expect(write(tmp_path, "e", expect_text(chips)))
    # chip 1: dec rises through 0.5 at 54 ns; chip 3: falls through 0.5 at 58 ns
    rows = [(0.0, 0, 0), (1 * P + 53e-9, 0, 0), (1 * P + 55e-9, 1, 0), (3 * P + 57e-9, 1, 0),
            (3 * P + 59e-9, 0, 0), (4 * P, 0, 0)]
    w = m.read_wave(write(tmp_path, "w", wave_text(rows)))
    assert m.decide_time_ns(w, e, "step") == pytest.approx(58.0, abs=1e-6)
    # the same times in the other order
    rows = [(0.0, 0, 0), (1 * P + 57e-9, 0, 0), (1 * P + 59e-9, 1, 0), (3 * P + 53e-9, 1, 0),
            (3 * P + 55e-9, 0, 0), (4 * P, 0, 0)]
    w = m.read_wave(write(tmp_path, "w2", wave_text(rows)))
    assert m.decide_time_ns(w, e, "step") == pytest.approx(58.0, abs=1e-6)


def test_decide_time_wrong_way_is_none_found(tmp_path):
    chips = [(0, 10, 0, "-"), (20, 10, 1, "step0")]
    e = m.read_expect(write(tmp_path, "e", expect_text(chips)))
    # dec falls in the judged chip: the wrong way
    rows = [(0.0, 1, 0), (1 * P + 53e-9, 1, 0), (1 * P + 55e-9, 0, 0), (2 * P, 0, 0)]
    w = m.read_wave(write(tmp_path, "w", wave_text(rows)))
    assert m.decide_time_ns(w, e, "step") == m.NONE_FOUND


def test_startup_chips_counts_from_the_event(tmp_path):
    # decisions alternate 1, 0; flag shows chip n's decision during chip n+1
    want = [1, 0, 1, 0, 1, 0, 1, 0]
    chips = [(0, 0, d, "sa") for d in want]
    e = m.read_expect(write(tmp_path, "e", expect_text(chips, "startup")))
    shown = [0] + want[:-1]          # flag during chip n = decision of n-1
    # wrong until chip 4 (flag held 0): chips 1 and 3 show 1 and are wrong
    seen = [0, 0, 0, 0] + shown[4:] + [want[-1]]
    w = m.read_wave(write(tmp_path, "w", wave_text(steps([(0, f) for f in seen], (1e-9, 99e-9)))))
    # chip 4's flag (decision of chip 3) is the first of the correct tail;
    # event at 150 ns lies in chip 1: counted 4 - 1 + 1 = 4
    assert m.startup_chips(w, e, "sa", 150e-9, min_tail=2) == 4
    assert m.startup_chips(w, e, "sa", 150e-9, min_tail=6) == m.NONE_FOUND
    # all flags stuck at 0: wrong every other chip, to the end
    w = m.read_wave(write(tmp_path, "w2", wave_text(steps([(0, 0)] * 9, (1e-9, 99e-9)))))
    assert m.startup_chips(w, e, "sa", 150e-9, min_tail=2) == m.NONE_FOUND


def test_startup_ignores_decisions_shown_before_the_event(tmp_path):
    want = [0, 1, 0, 1, 0, 1, 0, 1]
    chips = [(0, 0, d, "sa") for d in want]
    e = m.read_expect(write(tmp_path, "e", expect_text(chips, "startup")))
    shown = [0] + want[:-1]
    w = m.read_wave(write(tmp_path, "w", wave_text(steps([(0, f) for f in shown + [want[-1]]], (1e-9, 99e-9)))))
    # every flag right from the start; the event at 350 ns (chip 3): the
    # first decision judged is chip 2's, shown in chip 3: counted 1
    assert m.startup_chips(w, e, "sa", 350e-9, min_tail=2) == 1
    assert m.startup_chips(w, e, "sa", 50e-9, min_tail=2) == 2   # counted from chip 0


def test_startup_on_dec_counts_in_the_same_chip(tmp_path):
    # dec shows chip n's decision at the end of chip n itself
    want = [1, 0, 1, 0, 1, 0, 1, 0]
    chips = [(0, 0, d, "sa") for d in want]
    e = m.read_expect(write(tmp_path, "e", expect_text(chips, "startup")))
    # dec stuck at 0 until chip 3: chips 0 and 2 wrong, right from chip 3 on
    dec = [0, 0, 0] + want[3:]
    w = m.read_wave(write(tmp_path, "w", wave_text(steps([(d, 0) for d in dec], (1e-9, 99e-9)))))
    # event at 150 ns (chip 1): chip 3 counted 3 - 1 + 1 = 3
    assert m.startup_chips(w, e, "sa", 150e-9, min_tail=2, on="dec") == 3
    # the same levels read on flag are one chip late: wrong nearly throughout
    w2 = m.read_wave(write(tmp_path, "w2", wave_text(steps([(0, d) for d in dec + [0]], (1e-9, 99e-9)))))
    assert m.startup_chips(w2, e, "sa", 150e-9, min_tail=2) == m.NONE_FOUND
    with pytest.raises(m.MeasureError):
        m.startup_chips(w, e, "sa", 150e-9, on="clk")


def _two_powerups(tmp_path, late_a, late_b, name):
    """24 alternating chips after each event (sa from chip 0, sb from chip
    24); flag right from chip late_a (sa) and late_b chips after 24 (sb),
    held at 0 before; dec right throughout."""
    want = [(n + 1) % 2 for n in range(24)]
    chips = [(0, 0, d, "sa") for d in want] + [(0, 0, d, "sb") for d in want]
    e = write(tmp_path, "e_" + name, expect_text(chips, "startup"))
    dec = want + want
    shown = [0] + dec[:-1]
    flag = [f if (n >= late_a and n < 24) or n >= 24 + late_b else 0 for n, f in enumerate(shown)]
    levels = [(d, f) for d, f in zip(dec, flag)] + [(0, dec[-1])]
    run = tmp_path / name
    run.mkdir()
    write(run, "wave.txt", wave_text(steps(levels, (1e-9, 99e-9))))
    write(run, "run.log", COLD_OP)
    return e, run


# the initial transient solution as ngspice's log prints it: node voltages,
# and branch currents that the cold-start check leaves out
COLD_HEAD = ("Circuit: x\n\nInitial Transient Solution\n--------------------------\n\n"
             "Node                                   Voltage\n----                                   -------\n")
COLD_ROWS = ["vdda                                         0", "vdda#branch                             5e-06",
             "xcore.xbias.nr                       3.78e-17", "gref                             -2.5e-07",
             "flag                                  1.2e-07"]
COLD_OP = COLD_HEAD + "\n".join(COLD_ROWS) + "\n\n\nNo. of Data Rows : 3\n"


def test_startup_main_prints_the_worse_in_both_orders(tmp_path, capsys):
    events = f"--events=sa=50e-9,sb={24 * P + 50e-9!r}"
    # flag wrong (held at 0) up to chip 5 after pd, right from the start after the ramp;
    # flag shows a decision one chip late, so 2 is the least
    e, run = _two_powerups(tmp_path, 5, 0, "a_worse")
    assert m.main(["startup", str(e), "--dir", str(run), events]) == 0
    got = printed(capsys.readouterr().out)
    assert (got["chips_pd"], got["chips_ramp"], got["chips"]) == ("5", "2", "5")
    assert (got["dec_chips_pd"], got["dec_chips_ramp"]) == ("1", "1")
    assert (got["start_max_mv"], got["start_nodes"]) == ("0.0003", "4")
    # the other way round
    e, run = _two_powerups(tmp_path, 0, 7, "b_worse")
    assert m.main(["startup", str(e), "--dir", str(run), events]) == 0
    got = printed(capsys.readouterr().out)
    assert (got["chips_pd"], got["chips_ramp"], got["chips"]) == ("2", "7", "7")


def printed(out):
    """The figures that a main printed, name by name."""
    return dict(line.split(" = ", 1) for line in out.splitlines() if " = " in line)


def test_startup_main_fails_without_events_or_wave(tmp_path, capsys):
    e, run = _two_powerups(tmp_path, 0, 0, "ok")
    assert m.main(["startup", str(e), "--dir", str(run)]) == 1
    assert m.main(["startup", str(e), "--dir", str(tmp_path), "--events=sa=50e-9,sb=2.45e-6"]) == 1
    assert "measure error" in capsys.readouterr().err


def test_start_max_known_answer_in_both_orders(tmp_path):
    # the largest node voltage in mV, whatever its place; branch currents left out
    v, node, n = m.start_max_mv(write(tmp_path, "log", COLD_OP))
    assert v == pytest.approx(2.5e-4) and node == "gref" and n == 4
    flipped = COLD_HEAD + "\n".join(reversed(COLD_ROWS)) + "\n\n"
    v2, node2, _ = m.start_max_mv(write(tmp_path, "log2", flipped))
    assert (v2, node2) == (v, node)
    # a node twice as high reads twice as high; a branch current never counts
    rows = COLD_ROWS + ["iref#branch 9", "xcore.wire -5e-07"]
    v3, node3, _ = m.start_max_mv(write(tmp_path, "log3", COLD_HEAD + "\n".join(rows) + "\n\n"))
    assert (v3, node3) == (pytest.approx(5e-4), "xcore.wire")
    # the table ends at the first blank line
    v4, _, n4 = m.start_max_mv(write(tmp_path, "log4", COLD_OP + "\nnr 0.4\n"))
    assert (v4, n4) == (v, n)


def test_start_refuses_a_charged_or_garbled_log(tmp_path, capsys):
    for text in ["", COLD_HEAD, COLD_HEAD + "vdda#branch 0\n\n", COLD_HEAD + "vdda = 0\n\n",
                 COLD_HEAD + "vdda x\n\n", COLD_OP.replace("Initial Transient Solution", "Initial Solution"),
                 COLD_OP + COLD_OP, COLD_OP.replace("Voltage", "Volts")]:
        with pytest.raises(m.MeasureError):
            m.start_max_mv(write(tmp_path, "log", text))
    with pytest.raises(m.MeasureError):
        m.start_max_mv(tmp_path / "none.log")
    events = f"--events=sa=50e-9,sb={24 * P + 50e-9!r}"
    # a node left charged (a brown-out's 0.4 V on nr) fails the bench
    e, run = _two_powerups(tmp_path, 0, 0, "warm")
    write(run, "run.log", COLD_HEAD + "\n".join(COLD_ROWS + ["xcore.xbias.nr 0.40"]) + "\n\n")
    assert m.main(["startup", str(e), "--dir", str(run), events]) == 1
    assert "not a cold start" in capsys.readouterr().err
    # and so does a missing log
    (run / "run.log").unlink()
    assert m.main(["startup", str(e), "--dir", str(run), events]) == 1
    assert "measure error" in capsys.readouterr().err


def test_garbled_wave_fails(tmp_path):
    for text in ["", "time v(decn)\n1 2\n", "x v(decn)\n0 0\n1 1\n2 2\n",
                 "time v(decn)\n0 0\n1\n2 1\n", "time v(decn)\n0 0\n1 a\n2 1\n",
                 "time v(decn)\n1 0\n0 1\n2 1\n"]:
        with pytest.raises(m.MeasureError):
            m.read_wave(write(tmp_path, "w", text))
    with pytest.raises(m.MeasureError):
        m.read_wave(tmp_path / "missing.txt")


def test_missing_column_and_time_out_of_record_fail(tmp_path):
    w = m.read_wave(write(tmp_path, "w", wave_text([(0, 0, 0), (1e-7, 1, 1)])))
    with pytest.raises(m.MeasureError):
        w.at("nothere", 0.5e-7)
    with pytest.raises(m.MeasureError):
        w.at("decn", 2e-7)


def test_garbled_expect_fails(tmp_path):
    for text in ["0 1 2 3 x\n", "# kind=flag release_edge=0 aligned=-1\n0 1 2\n",
                 "# kind=flag release_edge=0 aligned=-1\n1 1 2 0 -\n",
                 "# kind=flag release_edge=0 aligned=-1\n0 1 2 5 -\n",
                 "# kind=flag release_edge=0 aligned=-1\n"]:
        with pytest.raises(m.MeasureError):
            m.read_expect(write(tmp_path, "e", text))


def test_main_fails_on_missing_wave(tmp_path, capsys):
    e = write(tmp_path, "e", expect_text([(0, 0, 0, "3u"), (0, 0, 0, "6u")]))
    assert m.main(["decide", str(e), "--dir", str(tmp_path)]) == 1
    assert "measure error" in capsys.readouterr().err


def settling_wave(taus, v0s, vfs):
    """x - y in each chip: vf + (v0 - vf) exp(-(t - t_chip) / tau), on x
    with y at 0.9 V; dec and flag at 0."""
    rows = []
    for n, (tau, v0, vf) in enumerate(zip(taus, v0s, vfs)):
        for i in range(1000):
            t = i * 0.1e-9
            xy = vf + (v0 - vf) * math.exp(-t / tau)
            rows.append((n * P + t, 0, 0, 0.9 + xy, 0.9))
    return wave_text(rows, ("decn", "flagn", "xcore.x", "xcore.y"))


def settle_answer(tau, v0, vf, band):
    return -tau * math.log(band / abs(v0 - vf) + math.exp(-m.DECIDE_AT / tau)) * 1e9


@pytest.mark.parametrize("tau1, tau2", [(5e-9, 8e-9), (8e-9, 5e-9)])
def test_settle_known_answer_and_worst_in_both_orders(tmp_path, tau1, tau2):
    chips = [(-40, 0, 0, "prestep0"), (1, 0, 1, "step0"), (40, 0, 0, "prestep1"), (-1, 0, 0, "step1")]
    e = m.read_expect(write(tmp_path, "e", expect_text(chips, "recovery")))
    w = m.read_wave(write(tmp_path, "w", settling_wave(
        [1e-9, tau1, 1e-9, tau2], [0, -0.030, 0, 0.030], [-0.030, 0.002, 0.030, -0.002])))
    unit = m.unit_volts(w, e, "step")
    at_dec = [vf + (v0 - vf) * math.exp(-m.DECIDE_AT / tau) for tau, v0, vf in ((tau1, -0.030, 0.002), (tau2, 0.030, -0.002))]
    assert unit == pytest.approx((at_dec[0] - at_dec[1]) / 2, rel=1e-4)
    assert unit == pytest.approx(0.002, rel=0.03)
    band = unit / 4
    want = max(settle_answer(tau1, -0.030, 0.002, band), settle_answer(tau2, 0.030, -0.002, band))
    assert m.settle_ns(w, e, "step", unit) == pytest.approx(want, abs=0.05)
    assert 20 < want < 34
    # a quarter of the unit by default; half of it settles sooner
    assert m.settle_ns(w, e, "step", unit, fraction=0.5) < want


def test_settle_refuses_swapped_inputs_and_missing_columns(tmp_path):
    chips = [(-40, 0, 0, "prestep0"), (1, 0, 1, "step0"), (40, 0, 0, "prestep1"), (-1, 0, 0, "step1")]
    e = m.read_expect(write(tmp_path, "e", expect_text(chips, "recovery")))
    # x and y swapped: x - y falls for a positive net
    w = m.read_wave(write(tmp_path, "w", settling_wave(
        [1e-9, 5e-9, 1e-9, 5e-9], [0, 0.030, 0, -0.030], [0.030, -0.002, -0.030, 0.002])))
    with pytest.raises(m.MeasureError):
        m.unit_volts(w, e, "step")
    w = m.read_wave(write(tmp_path, "w2", wave_text(steps([(0, 0)] * 4, (1e-9, 99e-9)))))
    with pytest.raises(m.MeasureError):
        m.unit_volts(w, e, "step")
    with pytest.raises(m.MeasureError):
        m.settle_ns(w, e, "deep", 0.002)
