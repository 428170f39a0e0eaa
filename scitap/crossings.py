from __future__ import annotations

import argparse
import datetime
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/crossings.toml"
LOGS = Path("build/crossings")
RECORD = Path("doc/crossings.md")

SHORT = ["x_ss_cold", "x_ff_hot_low", "x_ss_rc_low", "x_ff_rc_high"]
SUPPLIES = ["x_vdda_hi", "x_vdda_lo"]
PLAN: dict[str, list[str]] = {
    "fullscale": SHORT,
    "loop": SHORT,
    "offset": SHORT,
    "blk_bias": SHORT,
    "recovery": ["x_ss_cold", "x_ss_rc_low"],
    "decide": SHORT + SUPPLIES,
    "pd": SUPPLIES,
    "power": SUPPLIES,
}
SAMPLES = {"offset": 3}

CORNERS = {
    "x_ss_cold": "ss, -40 C, 1.62 V, typical passives",
    "x_ff_hot_low": "ff, 85 C, 1.62 V, low res and cap",
    "x_ss_rc_low": "ss, -40 C, 1.62 V, low res and cap",
    "x_ff_rc_high": "ff, 85 C, 1.98 V, high res and cap",
    "x_vdda_hi": "tt, 27 C, vdda 1.98 V, vdd_logic 1.62 V",
    "x_vdda_lo": "tt, 27 C, vdda 1.62 V, vdd_logic 1.98 V",
}


class CrossingError(ValueError):
    """A log that can't be read."""


def command(bench: str, corner: str) -> list[str]:
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if bench in SAMPLES:
        cmd += ["--samples", str(SAMPLES[bench])]
    return cmd


def run_bench(bench: str, corners: list[str]) -> None:
    """One bench at its corners, one after the other (a bench's runs share
    its folder)."""
    for corner in corners:
        cmd = command(bench, corner)
        proc = subprocess.run(cmd, capture_output=True, text=True)
        text = f"$ {' '.join(cmd)}\n{proc.stdout}{proc.stderr}exit {proc.returncode}\n"
        (LOGS / f"{bench}.{corner}.log").write_text(text)
        print(f"crossings: {bench} at {corner}: exit {proc.returncode}", flush=True)


def read_log(text: str, bench: str, corner: str) -> dict:
    """What one run printed: its command, exit status, the bench's figure
    lines and signoff's row lines.  A log with no command line or no exit
    line is garbled."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("$ signoff sim "):
        raise CrossingError(f"{bench} at {corner}: no command line")
    if not lines[-1].startswith("exit ") or not lines[-1][5:].lstrip("-").isdigit():
        raise CrossingError(f"{bench} at {corner}: no exit line")
    figures = [ln.split(": ", 1)[1] for ln in lines[1:-1]
               if ln.startswith(f"{bench} {corner}") and ": " in ln]
    rows = [ln[4:] for ln in lines[1:-1] if ln.startswith("row ")]
    return {"command": lines[0][2:], "exit": int(lines[-1][5:]), "figures": figures, "rows": rows,
            "failed": int(lines[-1][5:]) != 0 or not figures}


def source(logs: Path = LOGS) -> str:
    """The commit the runs were made on, and whether the work tree differed,
    as `run` wrote it before its first run."""
    path = logs / "source.txt"
    if not path.is_file():
        raise CrossingError(f"{path} is missing: which commit the runs were made on is not known")
    return path.read_text().strip()


def current_source() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise CrossingError("no git commit to name")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")


def report(logs: Path = LOGS) -> str:
    """The record, from every planned log; a planned run with no log is
    written as not run."""
    out = ["# Scitap crossings",
           "",
           "Written by `make crossings` (scitap/crossings.py) from the logs of its",
           f"runs, {datetime.date.today().isoformat()}, on {source(logs)}, with the layouts (extracted)",
           "and schematics that signoff/scitap.toml names.  Each block's shortest bench, once at",
           "each crossing of the ranges; offset with "
           f"{SAMPLES['offset']} mismatch samples.",
           "",
           "| crossing | corner |",
           "|---|---|"]
    out += [f"| {name} | {what} |" for name, what in CORNERS.items()]
    failures = []
    for bench, corners in PLAN.items():
        out += ["", f"## {bench}", ""]
        for corner in corners:
            path = logs / f"{bench}.{corner}.log"
            if not path.is_file():
                out.append(f"- **{corner}**: not run (no log)")
                failures.append(f"{bench} at {corner}: not run")
                continue
            got = read_log(path.read_text(), bench, corner)
            head = f"- **{corner}**: `{got['command']}`, exit {got['exit']}"
            if got["failed"]:
                head += ", **no figures: the run failed**"
                failures.append(f"{bench} at {corner}: failed")
            out.append(head)
            out += [f"  - {fig}" for fig in got["figures"]]
            out += [f"  - row {row}" for row in got["rows"]]
            failures += [f"{bench} at {corner}: row {row}" for row in got["rows"] if ", missed" in row]
    out += ["", "## Failures and misses", ""]
    out += [f"- {f}" for f in failures] or ["- none"]
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="the crossing runs and their record")
    ap.add_argument("what", choices=["run", "report"])
    ap.add_argument("--jobs", type=int, default=2, help="benches run side by side")
    args = ap.parse_args(argv)
    if args.what == "run":
        LOGS.mkdir(parents=True, exist_ok=True)
        (LOGS / "source.txt").write_text(current_source() + "\n")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for fut in [pool.submit(run_bench, b, c) for b, c in PLAN.items()]:
                fut.result()
    try:
        text = report()
    except CrossingError as err:
        print(f"crossings: {err}", file=sys.stderr)
        return 1
    RECORD.write_text(text)
    print(f"crossings: wrote {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
