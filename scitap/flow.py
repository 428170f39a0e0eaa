from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

STAGE_DIR = "sky130hd/scitap_logic/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIMING_LINE = re.compile(r"slack (slow|fast) (setup|hold) (-?\d+\.\d+)")
DRC_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def read_timing(path: Path) -> dict[tuple[str, str], float]:
    """Worst slack in ns by (corner, check), as flow/report.tcl writes it."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise FlowError(f"no timing report: {err}") from err
    slacks: dict[tuple[str, str], float] = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = TIMING_LINE.fullmatch(line.strip())
        if not m:
            raise FlowError(f"{path}:{n}: unread line {line!r}")
        key = (m.group(1), m.group(2))
        if key in slacks:
            raise FlowError(f"{path}:{n}: {key[0]} {key[1]} given twice")
        slacks[key] = float(m.group(3))
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slacks]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst(slacks: dict[tuple[str, str], float], check: str) -> tuple[float, str]:
    """The least slack of one check over the corners, and its corner."""
    value, corner = min((slacks[(c, check)], c) for c in CORNERS)
    return value, corner


def read_route_violations(metrics: Path, drc_report: Path) -> int:
    """The detailed router's violation count; its DRC report must agree."""
    try:
        data = json.loads(Path(metrics).read_text())
    except (OSError, ValueError) as err:
        raise FlowError(f"route metrics unread: {err}") from err
    count = data.get(DRC_KEY) if isinstance(data, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{metrics}: no integer {DRC_KEY}")
    try:
        lines = Path(drc_report).read_text().splitlines()
    except OSError as err:
        raise FlowError(f"no DRC report: {err}") from err
    listed = 0
    for n, line in enumerate(lines, 1):
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"{drc_report}:{n}: unread line {line!r}")
    if listed != count:
        raise FlowError(f"{drc_report} lists {listed} violations, the metrics {count}")
    return count


def read_cells(metrics: Path) -> tuple[int, float]:
    """Standard cells placed (fill excluded) and their area in um2."""
    try:
        data = json.loads(Path(metrics).read_text())
        count = data["finish__design__instance__count__stdcell"]
        area = float(data["finish__design__instance__area__stdcell"])
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise FlowError(f"final metrics unread: {err}") from err
    if not isinstance(count, int) or not math.isfinite(area):
        raise FlowError(f"{metrics}: cell count or area not a number")
    return count, area


def figures(work: Path) -> list[tuple[str, object]]:
    work = Path(work)
    logs = work / "logs" / STAGE_DIR
    reports = work / "reports" / STAGE_DIR
    slacks = read_timing(work / "timing.txt")
    setup, _ = worst(slacks, "setup")
    hold, _ = worst(slacks, "hold")
    out: list[tuple[str, object]] = [
        ("route_violations", read_route_violations(logs / "5_2_route.json",
                                                   reports / "5_route_drc.rpt")),
        ("setup_slack_ns", f"{setup:.4f}"),
        ("hold_slack_ns", f"{hold:.4f}"),
    ]
    for c in CORNERS:
        for k in CHECKS:
            out.append((f"{k}_slack_{c}_ns", f"{slacks[(c, k)]:.4f}"))
    cells, area = read_cells(logs / "6_report.json")
    out += [("cells", cells), ("cell_area_um2", f"{area:.1f}")]
    return out


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python3 -m scitap.flow WORK_DIR", file=sys.stderr)
        return 2
    try:
        rows = figures(Path(argv[1]))
    except FlowError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
