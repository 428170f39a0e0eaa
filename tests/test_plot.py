import pytest

from scitap import measure, plot
from tests.test_measure import expect_text, wave_text, write

P = measure.PERIOD


def test_plot_writes_png(tmp_path):
    chips = [(0, 64, 0, "-"), (105, 64, 1, "-"), (0, 64, 0, "-")]
    write(tmp_path, "e.expect", expect_text(chips, kind="flag", aligned=1))
    rows = [(n * P + dt, 0.0, float(n == 2), 105.0 * (n == 1)) for n in range(3) for dt in (1e-9, 90e-9)]
    write(tmp_path, "wave.txt", wave_text(rows, names=("decn", "flagn", "net_units")))
    out = tmp_path / "f.png"
    plot.plot(tmp_path, tmp_path / "e.expect", out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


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
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_bias_plot_needs_every_node(tmp_path):
    rows = [(k * 1e-7, 0.6, 1.0, 1.2, 0.5) for k in range(5)]
    write(tmp_path, "wave.txt", wave_text(rows, names=("vnr", "vbp", "vcp", "vbn")))
    with pytest.raises(measure.MeasureError):
        plot.plot_bias(tmp_path, tmp_path / "b.png")
