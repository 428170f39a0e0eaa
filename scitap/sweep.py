from __future__ import annotations

import argparse
import sys
from pathlib import Path

from scitap import ngspice, trim

LOG = "trim_sweep"


class SweepError(RuntimeError):
    """A sweep that gave no complete answer."""


def sweep_control() -> list[str]:
    """ngspice control lines that read the full-scale sum at every trim code
    of each side, at 27 C and 1.8 V (vdda and the logic level), as the trim
    search does: every P cell on the wire for the P side, every N cell for
    the N side, the other side's code at mid code (16).  Each code is echoed
    as "SUM side code units", the N side's sum negated, as
    scitap.trim.search_control echoes it."""
    ctl = ["set num_threads=1", "alter vdda dc=1.8", "alter vlog dc=1.8", "option temp=27"]
    for side in "pn":
        other = "n" if side == "p" else "p"
        sign = 1 if side == "p" else -1
        ctl += [f"alter v{side}on dc=1", f"alter v{other}on dc=0",
                f"alter vcode{side} dc=16", f"alter vcode{other} dc=16"]
        for code in trim.CODES:
            ctl += [f"alter vcode{side} dc={code}", "op",
                    f"let s = {sign} * i(vmeas) / {trim.UNIT}",
                    f'echo "SUM {side} {code} $&s"', "destroy all"]
    return ctl + ["echo SWEEP DONE"]


def read_sweep(log: str) -> dict[str, dict[int, float]]:
    """The sums echoed by sweep_control: {side: {code: units}}, each side's
    sum as a size (N negated).  Every code 0..31 of both sides must be there,
    once; a garbled line fails as in scitap.trim.read_sums."""
    counts: dict[tuple[str, str], int] = {}
    for line in log.splitlines():
        if line.startswith("SUM "):
            key = tuple(line.split()[1:3])
            counts[key] = counts.get(key, 0) + 1
    if any(n > 1 for n in counts.values()):
        raise SweepError("a code was read twice")
    try:
        sums = trim.read_sums(log, "SUM")
    except ngspice.SimError as err:
        raise SweepError(str(err)) from None
    for side in "pn":
        lack = sorted(set(trim.CODES) - set(sums[side]))
        if lack:
            raise SweepError(f"side {side} lacks codes {lack}")
    return sums


def read_sweep_file(path: str | Path) -> dict[str, dict[int, float]]:
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise SweepError(f"{path}: {err}") from None
    return read_sweep(text)


def trim_sweep(workdir: Path) -> dict[str, dict[int, float]]:
    text = ("Scitap full scale against trim code\n" + ngspice.header() + trim.fixture()
            + "\n.control\n" + "\n".join(sweep_control()) + "\n.endc\n.end\n")
    return read_sweep(ngspice.run(text, LOG, workdir))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="full scale against trim code, every code of each side")
    sub = ap.add_subparsers(dest="what", required=True)
    sub.add_parser("trim", help="P and N full-scale sums for codes 0..31 at 27 C and 1.8 V")
    ap.parse_args(argv)
    try:
        sums = trim_sweep(Path(ngspice.env("SIGNOFF_DIR")))
    except (SweepError, ngspice.SimError, OSError) as err:
        print(f"sweep error: {err}", file=sys.stderr)
        return 1
    for side in "pn":
        code = trim.pick(sums[side], trim.FULL_SCALE)
        print(f"trim{side}_code = {code}")
        print(f"fs_{side}_units = {sums[side][code]:.6g}")
        print(f"step_{side}_units = {(sums[side][31] - sums[side][0]) / 31:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
