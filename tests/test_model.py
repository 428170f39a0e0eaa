import json

import numpy as np
import pytest

from scitap import model, stimulus
from scitap.model import CODE, TAPS, Params


def _echo_stream(pad=20):
    """The flag bench's echo (magnitude 7, sign = code chip) among zeros,
    in time order."""
    return [0] * pad + stimulus.echo() + [0] * pad


def _windows(values):
    """Sign and magnitude of every full window, tap k = the sample k chips old."""
    v = np.array(values)
    win = np.lib.stride_tricks.sliding_window_view(v, TAPS)[:, ::-1]
    return (win < 0).astype(int), np.abs(win)


def test_ideal_aligned_echo_gives_full_scale_and_the_flag_sidelobes():
    sign, mag = _windows(_echo_stream())
    sums = model.summed_current(Params.ideal(), sign, mag)
    ideal = [stimulus.window_sum(_echo_stream(), n, stimulus.code_bits())
             for n in range(TAPS - 1, len(_echo_stream()))]
    assert np.allclose(sums, ideal)
    assert sums.max() == pytest.approx(105)
    assert np.sum(np.isclose(sums, 105)) == 1
    others = np.delete(sums, np.argmax(sums))
    assert others.min() == pytest.approx(-21) and others.max() == pytest.approx(14)


def test_all_minus_seven_and_the_threshold():
    p = Params.ideal()
    assert model.summed_current(p, 1 - CODE, np.full(TAPS, 7)) == pytest.approx(-105)
    assert model.summed_current(p, CODE, np.full(TAPS, 7), thr=64) == pytest.approx(41)
    assert model.summed_current(p, CODE, np.zeros(TAPS, int), thr=127) == pytest.approx(-127)


def test_pn_gain_moves_positive_scale_only():
    p = Params.ideal()
    p.g_p = 1.1
    assert model.summed_current(p, CODE, np.full(TAPS, 7)) == pytest.approx(115.5)
    assert model.summed_current(p, 1 - CODE, np.full(TAPS, 7)) == pytest.approx(-105)


def test_cell_error_weight_and_sign():
    p = Params.ideal()
    p.e_p[3, 2] = 0.05        # tap 3, the 4-unit P cell, 5 % high
    p.e_n[3, 2] = -0.10       # its N cell, 10 % low
    mag = np.zeros(TAPS, int)
    mag[3] = 4
    sign = CODE.copy()
    assert model.summed_current(p, sign, mag) == pytest.approx(4.2)
    sign[3] ^= 1
    assert model.summed_current(p, sign, mag) == pytest.approx(-3.6)


def test_dac_bit_error_and_baseline():
    p = Params.ideal()
    p.e_dac[6] = 0.02
    p.i_0 = 0.25
    p.g_n = 0.9
    assert model.summed_current(p, CODE, np.zeros(TAPS, int), thr=64) == pytest.approx(0.25 - 64 * 0.9 * 1.02)


def test_cell_params_recover_the_errors():
    i_p = np.tile([1.0, 2.0, 4.0], (TAPS, 1)) * 1.1
    i_p[0, 0] = 1.1 * 1.03
    i_n = -np.tile([1.0, 2.0, 4.0], (TAPS, 1))
    i_d = -(2.0 ** np.arange(7))
    got = model.cell_params(i_p + 0.01, i_n + 0.01, i_d + 0.01, 0.01, 115.5, -105)
    assert got["g_p"] == pytest.approx(1.1) and got["g_n"] == pytest.approx(1.0)
    assert got["e_p"][0, 0] == pytest.approx(0.03)
    assert np.allclose(got["e_p"].ravel()[1:], 0)
    assert np.allclose(got["e_n"], 0) and np.allclose(got["e_dac"], 0)
    with pytest.raises(model.ModelError):
        model.cell_params(i_p, i_n, i_d, 0, 105, 105)


def test_worst_difference_both_orders():
    a = [10.0, 20.0, -30.0]
    b = [10.5, 17.9, -30.0]
    assert model.worst_difference_pct(a, b) == pytest.approx(2.1 / 105 * 100)
    assert model.worst_difference_pct(b, a) == pytest.approx(2.1 / 105 * 100)
    assert model.worst_difference_pct([0.0, 5.0], [0.0, 5.0 - 2.1]) == pytest.approx(2.0)
    with pytest.raises(model.ModelError):
        model.worst_difference_pct([1.0], [1.0, 2.0])
    with pytest.raises(model.ModelError):
        model.worst_difference_pct([1.0], [float("nan")])
    with pytest.raises(model.ModelError):
        model.worst_difference_pct([], [])


def test_magnitude_and_threshold_out_of_range_fail():
    p = Params.ideal()
    with pytest.raises(model.ModelError):
        model.summed_current(p, CODE, np.full(TAPS, 8))
    with pytest.raises(model.ModelError):
        model.summed_current(p, CODE, np.zeros(TAPS, int), thr=128)


def test_decision_offset_and_noise():
    p = Params.ideal()
    p.offset = 0.5
    rng = np.random.default_rng(1)
    assert list(model.decide(p, [0.4, 0.6, -3.0], rng)) == [False, True, False]
    p.noise_rms = 1.0
    dec = model.decide(p, np.full(200000, 0.5 + 1.0), rng)
    assert dec.mean() == pytest.approx(0.8413, abs=0.005)     # one sigma above the offset


def _good(tmp_path):
    p = Params.ideal()
    p.offset = 0.2
    p.noise_rms = 0.1
    path = tmp_path / "params.json"
    model.save_params(p, path)
    return path


def test_parameter_file_round_trip(tmp_path):
    p = model.load_params(_good(tmp_path))
    assert p.offset == 0.2 and p.noise_rms == 0.1 and p.e_p.shape == (TAPS, 3)


def test_parameter_file_missing_garbled_incomplete(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_params(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"g_p": 1.0, "g_n": ')
    with pytest.raises(model.ModelError):
        model.load_params(bad)
    data = json.loads(_good(tmp_path).read_text())
    for key, val in (("offset", None), ("e_p", [[0.0] * 3] * 14), ("g_n", "one"), ("noise_rms", float("nan")),
                     ("e_dac", [0.0] * 6), ("g_p", -1.0)):
        broken = dict(data)
        if val is None:
            del broken[key]
        else:
            broken[key] = val
        bad.write_text(json.dumps(broken))
        with pytest.raises(model.ModelError):
            model.load_params(bad)


def test_patterns_seeded_and_near_full_scale():
    a, b, c = model.patterns(1), model.patterns(1), model.patterns(2)
    assert len(a) >= 24
    assert all(np.array_equal(x.mag, y.mag) and x.thr == y.thr for x, y in zip(a, b))
    assert any(not np.array_equal(x.mag, y.mag) for x, y in zip(a, c))
    sums = [int(model.ideal_sum(x.sign, x.mag)) for x in a]
    assert sums[0] == 105 and sums[1] == -105
    assert 95 <= sums[2] <= 104 and -104 <= sums[3] <= -95


def test_set_inputs_steers_the_right_cells():
    sign = CODE.copy()
    sign[0] ^= 1                      # tap 0 negative
    mag = np.zeros(TAPS, int)
    mag[0], mag[1] = 5, 2
    lines = model.set_inputs(sign, mag, thr=65, level=1.5)
    on = sorted(line.split()[1][1:] for line in lines if line.endswith("dc=1.5"))
    assert on == ["cd0", "cd6", "cn0_0", "cn0_2", "cp1_1"]
    assert len(lines) == 2 * TAPS * 3 + 7


def test_integrated_rms_known_answer_and_refusals():
    f = np.linspace(0, 1e6, 11)
    assert model.integrated_rms(f, np.full(11, 2e-9)) == pytest.approx(2e-9 * 1e3)
    assert model.band_rms(f, np.full(11, 2e-9), 2.5e5) == pytest.approx(2e-9 * 500)
    with pytest.raises(model.ModelError):
        model.integrated_rms(f[::-1], np.ones(11))
    with pytest.raises(model.ModelError):
        model.band_rms(f, np.ones(11), 2e6)


def test_read_wrdata(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text("1e3 2e-6 1e3 4e-9\n1e4 1e-6 1e4 3e-9\n")
    f, a, b = model.read_wrdata(path, 2)
    assert list(f) == [1e3, 1e4] and list(a) == [2e-6, 1e-6] and list(b) == [4e-9, 3e-9]
    path.write_text("1e3 2e-6\n")
    with pytest.raises(model.ModelError):
        model.read_wrdata(path, 2)
    with pytest.raises(model.ModelError):
        model.read_wrdata(tmp_path / "none.txt", 2)


def test_read_tagged_refuses_garbled_and_repeated():
    assert model.read_tagged("x\nBASE -3.9e-11\nPAT_0 5.2e-05\n") == {"BASE": -3.9e-11, "PAT_0": 5.2e-05}
    with pytest.raises(model.ModelError):
        model.read_tagged("BASE nan\n")
    with pytest.raises(model.ModelError):
        model.read_tagged("PAT_0 1\nPAT_0 2\n")


def test_quantiser():
    sign, mag = model.quantise(np.array([0.1, -0.3, 0.74, -0.76, 9.0]), 0.5)
    assert list(sign) == [0, 1, 0, 1, 0]
    assert list(mag) == [0, 1, 1, 2, 7]


def test_detection_without_noise_is_certain():
    p = Params.ideal()
    got = model.detection(p, frames=50, amplitude=7 * 0.5, noise=0.0)
    assert got["detect_prob"] == 1.0 and got["false_per_chip"] == 0.0


def test_detection_of_noise_alone_at_the_threshold_rate():
    # no echo: the window sum of 15 quantised N(0,1) samples, step 0.5,
    # has sd sqrt(15 * E[q^2]); the share above the threshold follows
    p = Params.ideal()
    rng = np.random.default_rng(3)
    _, mag = model.quantise(rng.standard_normal(200000), 0.5)
    sd = np.sqrt(TAPS * np.mean(mag.astype(float) ** 2))
    thr = 16
    expect = 0.5 * (1 - __import__("math").erf((thr + 0.5) / sd / np.sqrt(2)))
    got = model.detection(p, snr_db=0, frames=3000, amplitude=0.0, threshold=thr)
    assert got["detect_prob"] == pytest.approx(expect, rel=0.5)
    assert got["false_per_chip"] == pytest.approx(expect, rel=0.25)
    assert 0.01 < expect < 0.1


def test_seed_nodesets_hold_the_lines_between_blocks():
    vals = {n: 0.5 + 0.01 * k for k, n in enumerate(model.SEED_NETS)}
    vals.update({"xbias.nst": 0.26, "xarray.n1": 0.5, "m.xrgc.x1.msky130_fd_pr__nfet_01v8#body": 0.3})
    lines = model.seed_nodesets(vals)
    assert len(lines) == len(model.SEED_NETS) == 16
    assert lines[0] == ".nodeset v(vbp)=0.5"
    assert ".nodeset v(dump_n)=0.6" in lines
    assert ".nodeset v(xbias.pm)=0.62" in lines
    assert not any("xbias.nst" in ln or "xarray" in ln or "#" in ln for ln in lines)


def test_seed_nodesets_refuse_a_baseline_without_the_lines():
    vals = {n: 0.9 for n in model.SEED_NETS}
    del vals["vbn"]
    with pytest.raises(model.ModelError, match="vbn"):
        model.seed_nodesets(vals)


def test_read_print_all(tmp_path):
    f = tmp_path / "seed_op.txt"
    f.write_text("vbp = 7.9370359445e-01\nxbias.nr = 5.5442472127e-01\n\n")
    assert model.read_print_all(f) == {"vbp": 0.79370359445, "xbias.nr": 0.55442472127}
    f.write_text("vbp = 7.93e-01\nxbias.nr = nan\n")
    with pytest.raises(model.ModelError, match="unreadable"):
        model.read_print_all(f)
    f.write_text("vbp 7.93e-01\n")
    with pytest.raises(model.ModelError, match="unreadable"):
        model.read_print_all(f)
    with pytest.raises(model.ModelError, match="missing"):
        model.read_print_all(tmp_path / "none.txt")
