import pytest

from scitap import crossings

LOG = """$ signoff sim benches/crossings.toml loop --corner x_ss_cold
loop x_ss_cold: pm_deg=76.9, pm_clamped_deg=63.0
row stability, met on the schematic: 76.9 deg (at least 60) at x_ss_cold
row stability_clamped, missed on the schematic: 58.1 deg (at least 60) at x_ss_cold
Not a sign-off.
exit 0
"""


def test_read_log_known_answer():
    got = crossings.read_log(LOG, "loop", "x_ss_cold")
    assert got["exit"] == 0 and not got["failed"]
    assert got["figures"] == ["pm_deg=76.9, pm_clamped_deg=63.0"]
    assert got["rows"][1].startswith("stability_clamped, missed")


def test_other_corner_lines_are_not_this_run():
    got = crossings.read_log(LOG.replace("loop x_ss_cold:", "loop x_ff_hot_low:"), "loop", "x_ss_cold")
    assert got["figures"] == [] and got["failed"]


def test_exit_status_fails_the_run():
    got = crossings.read_log(LOG.replace("exit 0", "exit 1"), "loop", "x_ss_cold")
    assert got["failed"]


@pytest.mark.parametrize("bad", [LOG.replace("exit 0\n", ""), LOG.split("\n", 1)[1], "", LOG.replace("exit 0", "exit x")])
def test_garbled_log_fails(bad):
    with pytest.raises(crossings.CrossingError):
        crossings.read_log(bad, "loop", "x_ss_cold")


def test_report_lists_misses_and_runs_not_made(tmp_path):
    (tmp_path / "loop.x_ss_cold.log").write_text(LOG)
    (tmp_path / "source.txt").write_text("commit abc1234\n")
    text = crossings.report(tmp_path)
    assert "on commit abc1234, with the layouts" in text
    assert "loop at x_ss_cold: row stability_clamped, missed" in text
    assert "fullscale at x_ss_cold: not run" in text
    assert "loop at x_ss_cold: row stability, met" not in text


def test_report_needs_the_commit_of_its_runs(tmp_path):
    (tmp_path / "loop.x_ss_cold.log").write_text(LOG)
    with pytest.raises(crossings.CrossingError, match="source.txt"):
        crossings.report(tmp_path)
