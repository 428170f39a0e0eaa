import math

import pytest

from scitap import measure, plot, sweep
from tests.test_measure import _two_powerups, expect_text, steps, wave_text, write

P = measure.PERIOD
PNG = b"\x89PNG\r\n\x1a\n"


# flag and bias

def test_plot_writes_png(tmp_path):
    chips = [(0, 64, 0, "-"), (105, 64, 1, "-"), (0, 64, 0, "-")]
    write(tmp_path, "e.expect", expect_text(chips, kind="flag", aligned=1))
    rows = [(n * P + dt, 0.0, float(n == 2), 105.0 * (n == 1)) for n in range(3) for dt in (1e-9, 90e-9)]
    write(tmp_path, "wave.txt", wave_text(rows, names=("decn", "flagn", "xy_mv")))
    out = tmp_path / "f.png"
    plot.plot(tmp_path, tmp_path / "e.expect", out)
    assert out.read_bytes()[:8] == PNG


def test_plot_needs_the_sum(tmp_path):
    write(tmp_path, "e.expect", expect_text([(0, 64, 0, "-")] * 2, kind="flag", aligned=0))
    rows = [(n * P, 0.0, 0.0) for n in range(3)]
    write(tmp_path, "wave.txt", wave_text(rows))
    with pytest.raises(measure.MeasureError):
        plot.plot(tmp_path, tmp_path / "e.expect", tmp_path / "f.png")


def test_bias_plot_writes_png(tmp_path):
    rows = [(k * 1e-7, 0.6, 1.0, 1.2, 0.5, 0.7) for k in range(5)]
    write(tmp_path, "wave.txt", wave_text(rows, names=("vnr", "vbp", "vcp", "vbn", "vcn")))
    out = tmp_path / "b.png"
    plot.plot_bias(tmp_path, out)
    assert out.read_bytes()[:8] == PNG


def test_bias_plot_needs_every_node(tmp_path):
    rows = [(k * 1e-7, 0.6, 1.0, 1.2, 0.5) for k in range(5)]
    write(tmp_path, "wave.txt", wave_text(rows, names=("vnr", "vbp", "vcp", "vbn")))
    with pytest.raises(measure.MeasureError):
        plot.plot_bias(tmp_path, tmp_path / "b.png")


# full scale against trim code

def sweep_log(p=lambda c: 90 + c, n=lambda c: 100 + 0.5 * c, skip=(), extra=""):
    lines = ["Doing analysis at TEMP = 27.000000"]
    for side, f in (("p", p), ("n", n)):
        lines += [f"SUM {side} {c} {f(c):.6g}" for c in range(32) if (side, c) not in skip]
    return "\n".join(lines) + "\n" + extra + "SWEEP DONE\n"


def test_sweep_control_reads_every_code_at_the_trim_point():
    ctl = sweep.sweep_control()
    assert ctl.count("op") == 64
    assert "alter vdda dc=1.8" in ctl and "alter vlog dc=1.8" in ctl and "option temp=27" in ctl
    # the N side's sum is negated into a size, the P side's is not
    assert "let s = -1 * i(vmeas) / 5e-07" in ctl and "let s = 1 * i(vmeas) / 5e-07" in ctl
    i_p, i_n = ctl.index("alter vpon dc=1"), ctl.index("alter vnon dc=1")
    assert "alter vcodep dc=31" in ctl[i_p:i_n] and "alter vcoden dc=0" in ctl[i_n:]


def test_read_sweep_known_answer_and_pick():
    sums = sweep.read_sweep(sweep_log())
    assert sums["p"][15] == 105 and sums["n"][10] == 105 and sums["n"][11] == 105.5
    assert len(sums["p"]) == len(sums["n"]) == 32
    assert sweep.trim.pick(sums["p"], 105) == 15
    assert sweep.trim.pick(sums["n"], 105) == 10


@pytest.mark.parametrize("bad", [
    sweep_log(skip={("n", 7)}),                        # a code missing
    sweep_log(skip={("p", c) for c in range(32)}),     # a side missing
    sweep_log(extra="SUM p 3 104.0\n"),                # a code read twice
    sweep_log(extra="SUM p 3 nan\n"),
    sweep_log(extra="SUM q 3 104.0\n"),
    sweep_log(extra="SUM p 32 104.0\n"),
    "",
])
def test_read_sweep_refuses_an_incomplete_or_garbled_log(bad):
    with pytest.raises(sweep.SweepError):
        sweep.read_sweep(bad)


def test_trim_plot_writes_png_and_refuses_a_garbled_run(tmp_path):
    write(tmp_path, "trim_sweep.log", sweep_log())
    out = tmp_path / "t.png"
    plot.plot_trim(tmp_path, out)
    assert out.read_bytes()[:8] == PNG
    bad = tmp_path / "bad"
    bad.mkdir()
    write(bad, "trim_sweep.log", sweep_log(skip={("p", 31)}))
    with pytest.raises(sweep.SweepError):
        plot.plot_trim(bad, bad / "t.png")
    with pytest.raises(sweep.SweepError):
        plot.plot_trim(tmp_path / "none", bad / "t.png")
    assert not (bad / "t.png").exists()


def test_sweep_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sweep.main(["trim"]) == 1


# the offset bench's samples

def offset_runs(root, values, corner="tt", text=None):
    for k, v in enumerate(values, start=1):
        d = root / f"{corner}_sample_{k}"
        d.mkdir(parents=True)
        body = text if text is not None else f"trial iin_u 0.5 dec 1.8\noffset_units = {v}\n"
        write(d, "run.log", "Doing analysis at TEMP = 27\n" + body + "Note: done\n")
    return root


def test_offsets_known_mean_and_sigma(tmp_path):
    # mean -0.25, deviations -1 and +1 half the time: sample sigma sqrt(4/3)
    vals = [-1.25, 0.75, -1.25, 0.75]
    offset_runs(tmp_path, vals)
    offset_runs(tmp_path, [9.0, 9.0], corner="ss_cold")      # another corner is not read
    got = plot.read_offsets(tmp_path, "tt")
    assert got == vals
    mean, sigma = plot.mean_sigma(got)
    assert mean == pytest.approx(-0.25)
    assert sigma == pytest.approx(math.sqrt(4 / 3))


def test_offsets_keep_sample_order(tmp_path):
    vals = [float(k) / 8 for k in range(1, 13)]    # sample 10 sorts before 2 as text
    assert plot.read_offsets(offset_runs(tmp_path, vals), "tt") == vals


def test_offset_plot_writes_png(tmp_path):
    offset_runs(tmp_path, [0.0625, 0.3125, -0.1875, 0.5625, 0.1875])
    out = tmp_path / "o.png"
    plot.plot_offset(tmp_path, "tt", out)
    assert out.read_bytes()[:8] == PNG


@pytest.mark.parametrize("text", [
    "offset_units = abc\n",
    "offset_units = 99\n",                         # the range did not bracket
    "offset_units = 0.5\noffset_units = 0.5\n",
    "trial iin_u 0.5 dec 1.8\n",                   # no figure
])
def test_offsets_refuse_a_garbled_log(tmp_path, text):
    offset_runs(tmp_path, [0.1, 0.2, 0.3], text=text)
    with pytest.raises(measure.MeasureError):
        plot.plot_offset(tmp_path, "tt", tmp_path / "o.png")
    assert not (tmp_path / "o.png").exists()


def test_offsets_refuse_missing_samples(tmp_path):
    with pytest.raises(measure.MeasureError):
        plot.read_offsets(tmp_path, "tt")                       # none
    offset_runs(tmp_path, [0.1])
    with pytest.raises(measure.MeasureError):
        plot.read_offsets(tmp_path, "tt")                       # one
    (tmp_path / "tt_sample_3").mkdir()
    write(tmp_path / "tt_sample_3", "run.log", "offset_units = 0.2\n")
    with pytest.raises(measure.MeasureError):
        plot.read_offsets(tmp_path, "tt")                       # 2 missing
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(measure.MeasureError):
        plot.read_offsets(tmp_path, "tt")                       # 2 has no log


# start-up

DECK = """Scitap start-up
Vdda vdda 0 PWL(0 {vdd} 6.3u {vdd} 6.35u 0 7.25u 0 7.45u {vdd})
Vpd pd_s 0 PWL(0 {vdd_logic} 1.85u {vdd_logic} 1.851u 0)
Vbad b 0 PWL(0 {vdd} 1u 0.9)
.end
"""


def test_read_pwl_known_answer(tmp_path):
    deck = write(tmp_path, "d.sp", DECK)
    flat = lambda pts: [x for pt in pts for x in pt]    # noqa: E731
    assert flat(plot.read_pwl(deck, "Vdda", "{vdd}")) == pytest.approx(
        [0, 1, 6.3e-6, 1, 6.35e-6, 0, 7.25e-6, 0, 7.45e-6, 1])
    assert flat(plot.read_pwl(deck, "vpd", "{vdd_logic}")) == pytest.approx([0, 1, 1.85e-6, 1, 1.851e-6, 0])


def test_read_pwl_refuses_what_it_cannot_read(tmp_path):
    deck = write(tmp_path, "d.sp", DECK)
    with pytest.raises(measure.MeasureError):
        plot.read_pwl(deck, "Vbad", "{vdd}")          # a level that is neither 0 nor the supply
    with pytest.raises(measure.MeasureError):
        plot.read_pwl(deck, "Vdda", "{vdd_logic}")    # another supply's parameter
    with pytest.raises(measure.MeasureError):
        plot.read_pwl(deck, "Vccd", "{vdd_logic}")    # not in the deck
    with pytest.raises(measure.MeasureError):
        plot.read_pwl(tmp_path / "none.sp", "Vdda", "{vdd}")


def test_bench_events_from_the_configuration(tmp_path):
    conf = write(tmp_path, "c.toml", '[[bench]]\nname = "flag"\ndeck = "f.sp"\n\n[[bench]]\nname = "startup"\n'
                 'deck = "s.sp"\npost = "python3 -m scitap.measure startup x --events sa=1.85e-6,sb=7.25u"\n')
    assert plot.bench_events(conf, "startup") == pytest.approx({"sa": 1.85e-6, "sb": 7.25e-6})
    with pytest.raises(measure.MeasureError):
        plot.bench_events(conf, "flag")               # no --events
    with pytest.raises(measure.MeasureError):
        plot.bench_events(conf, "power")              # no such bench
    bad = write(tmp_path, "b.toml", '[[bench]]\nname = "startup"\npost = "m --events sa1.85e-6"\n')
    with pytest.raises(measure.MeasureError):
        plot.bench_events(bad, "startup")


def test_chip_verdicts_known_answer(tmp_path):
    # flag wrong (held at 0) up to chip 5 after pd: the chips that show a 1
    # there are wrong; dec right throughout
    e, run = _two_powerups(tmp_path, 5, 0, "a")
    w = measure.read_wave(run / "wave.txt")
    exp = measure.read_expect(e)
    flag = plot.chip_verdicts(w, exp, "sa", 50e-9, "flag")
    assert flag[0] == (1, False)                      # chip 0's decision (1) shows in chip 1, flag at 0
    assert [c for c, ok in flag if not ok] == [1, 3]
    assert all(ok for _, ok in plot.chip_verdicts(w, exp, "sa", 50e-9, "dec"))
    # decisions shown before the event are left out
    assert plot.chip_verdicts(w, exp, "sa", 350e-9, "flag")[0][0] == 3   # read at 360 ns
    assert plot.chip_verdicts(w, exp, "sa", 370e-9, "flag")[0][0] == 4
    with pytest.raises(measure.MeasureError):
        plot.chip_verdicts(w, exp, "sc", 50e-9, "flag")
    with pytest.raises(measure.MeasureError):
        plot.chip_verdicts(w, exp, "sa", 50e-9, "clk")


def _startup_files(tmp_path, late_a, late_b):
    e, run = _two_powerups(tmp_path, late_a, late_b, "run")
    deck = write(tmp_path, "s.sp", DECK)
    conf = write(tmp_path, "c.toml", '[[bench]]\nname = "startup"\ndeck = "s.sp"\n'
                 f'post = "python3 -m scitap.measure startup x --events sa=50e-9,sb={24 * P + 50e-9!r}"\n')
    return e, run, deck, conf


def test_startup_plot_writes_png(tmp_path):
    e, run, deck, conf = _startup_files(tmp_path, 5, 0)
    out = tmp_path / "s.png"
    plot.plot_startup(run, e, deck, conf, out)
    assert out.read_bytes()[:8] == PNG


def test_startup_plot_refuses_a_garbled_record(tmp_path):
    e, run, deck, conf = _startup_files(tmp_path, 5, 0)
    write(run, "wave.txt", "time v(decn) v(flagn)\n0 0 0\n1e-9 0 x\n2e-9 0 0\n")
    with pytest.raises(measure.MeasureError):
        plot.plot_startup(run, e, deck, conf, tmp_path / "s.png")
    write(run, "wave.txt", wave_text(steps([(0,)] * 50, (1e-9, 99e-9)), names=("decn",)))
    with pytest.raises(measure.MeasureError):
        plot.plot_startup(run, e, deck, conf, tmp_path / "s.png")   # no flag column
    assert not (tmp_path / "s.png").exists()


def test_main_fails_without_a_record(tmp_path, capsys):
    assert plot.main(["offset", str(tmp_path), "tt", str(tmp_path / "o.png")]) == 1
    assert plot.main(["trim", str(tmp_path), str(tmp_path / "t.png")]) == 1
    assert "plot error" in capsys.readouterr().err
