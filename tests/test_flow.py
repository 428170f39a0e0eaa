import json

import pytest

from scitap import flow as f


def timing(tmp_path, lines):
    p = tmp_path / "timing.txt"
    p.write_text("\n".join(lines) + "\n")
    return p


KNOWN = ["slack slow setup 4.6247", "slack slow hold 0.8144",
         "slack fast setup 8.1586", "slack fast hold 0.1098"]


def work_dir(tmp_path, drc=0, drc_lines=None, timing_lines=KNOWN):
    logs = tmp_path / "logs" / f.STAGE_DIR
    reports = tmp_path / "reports" / f.STAGE_DIR
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({f.DRC_KEY: drc, "other": 1}))
    (reports / "5_route_drc.rpt").write_text("\n".join(drc_lines or []) + "\n")
    (logs / "6_report.json").write_text(json.dumps({
        "finish__design__instance__count__stdcell": 582,
        "finish__design__instance__area__stdcell": 5426.45}))
    timing(tmp_path, timing_lines)
    return tmp_path


def test_known_worst(tmp_path):
    s = f.read_timing(timing(tmp_path, KNOWN))
    assert f.worst(s, "setup") == (pytest.approx(4.6247), "slow")
    assert f.worst(s, "hold") == (pytest.approx(0.1098), "fast")


@pytest.mark.parametrize("order", [0, 1])
def test_worse_corner_either_order(tmp_path, order):
    lines = ["slack slow setup 3.0", "slack slow hold -0.2500",
             "slack fast setup -1.5", "slack fast hold 0.3"]
    if order:
        lines = lines[2:] + lines[:2]
    s = f.read_timing(timing(tmp_path, lines))
    assert f.worst(s, "setup") == (pytest.approx(-1.5), "fast")
    assert f.worst(s, "hold") == (pytest.approx(-0.25), "slow")


@pytest.mark.parametrize("lines", [
    [],                                               # empty
    KNOWN[:3],                                        # a corner's hold missing
    KNOWN + ["slack fast hold 0.2"],                  # given twice
    KNOWN[:3] + ["slack fast hold nan"],              # not a number
    KNOWN[:3] + ["slack fast hold"],                  # no value
    KNOWN + ["worst slack max 1.0"],                  # unread line
    [l.replace("slow", "typ") for l in KNOWN],        # unknown corner
])
def test_garbled_timing_fails(tmp_path, lines):
    with pytest.raises(f.FlowError):
        f.read_timing(timing(tmp_path, lines))


def test_missing_timing_fails(tmp_path):
    with pytest.raises(f.FlowError):
        f.read_timing(tmp_path / "none.txt")


def test_figures_known(tmp_path):
    rows = dict(f.figures(work_dir(tmp_path)))
    assert rows["route_violations"] == 0
    assert float(rows["setup_slack_ns"]) == pytest.approx(4.6247)
    assert float(rows["hold_slack_ns"]) == pytest.approx(0.1098)
    assert rows["cells"] == 582


def test_route_violations_counted(tmp_path):
    listed = ["violation type: Short", "\tsrcs: net1 net2",
              "\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1"] * 3
    rows = dict(f.figures(work_dir(tmp_path, drc=3, drc_lines=listed)))
    assert rows["route_violations"] == 3


@pytest.mark.parametrize("drc, lines", [
    (0, ["violation type: Short", "\tsrcs: a b"]),   # report and metrics disagree
    (2, []),
    (0, ["garbage"]),
    (-1, []),
    ("0", []),
])
def test_route_report_disagrees_or_garbled(tmp_path, drc, lines):
    with pytest.raises(f.FlowError):
        f.figures(work_dir(tmp_path, drc=drc, drc_lines=lines))


def test_route_metrics_missing_key(tmp_path):
    w = work_dir(tmp_path)
    (w / "logs" / f.STAGE_DIR / "5_2_route.json").write_text("{}")
    with pytest.raises(f.FlowError):
        f.figures(w)


def test_route_metrics_not_json(tmp_path):
    w = work_dir(tmp_path)
    (w / "logs" / f.STAGE_DIR / "5_2_route.json").write_text("{detailed")
    with pytest.raises(f.FlowError):
        f.figures(w)


def test_missing_drc_report_fails(tmp_path):
    w = work_dir(tmp_path)
    (w / "reports" / f.STAGE_DIR / "5_route_drc.rpt").unlink()
    with pytest.raises(f.FlowError):
        f.figures(w)


def test_main_prints_and_fails(tmp_path, capsys):
    assert f.main(["flow", str(work_dir(tmp_path / "a"))]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:3] == ["route_violations = 0", "setup_slack_ns = 4.6247",
                       "hold_slack_ns = 0.1098"]
    assert f.main(["flow", str(tmp_path / "missing")]) == 1
