"""The flag test's plot: the summed current on the wire and the flag.

    python3 -m scitap.plot RUN_DIR EXPECT OUT.png

RUN_DIR holds the flag deck's wave.txt (time, decn, flagn, sum_units); EXPECT
is the case's expectation file (scitap.stimulus).  The top panel draws the
array's current into the wire in units (from the taps' wire switches) with
the ideal window sum of each chip and the threshold; the bottom panel draws
dec and flag, normalised to their supplies, with the chip at which the one
flag is due.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from scitap.measure import PERIOD, MeasureError, read_expect, read_wave


def plot(run_dir: str | Path, expect: str | Path, out: str | Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = read_wave(Path(run_dir) / "wave.txt")
    exp = read_expect(expect)
    for name in ("decn", "flagn", "sum_units"):
        if name not in wave.cols:
            raise MeasureError(f"no column {name!r} in {run_dir}/wave.txt")
    t_us = [t * 1e6 for t in wave.time]
    fig, (top, bot) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5),
                                   gridspec_kw={"height_ratios": [2, 1]})
    top.plot(t_us, wave.cols["sum_units"], lw=0.6, color="tab:blue", label="summed current (transistors)")
    # ideal window sum: the window shifted in at edge n is held during chip n
    edges = [(c[0] * PERIOD * 1e6, c[1], c[2]) for c in exp.chips]
    top.step([e[0] for e in edges], [e[1] for e in edges], where="post", lw=1.0,
             color="tab:orange", label="ideal window sum")
    top.step([e[0] for e in edges], [e[2] for e in edges], where="post", lw=0.8,
             color="tab:red", ls="--", label="threshold")
    top.set_ylim(-40, 125)
    top.set_ylabel("units (0.5 uA)")
    top.legend(loc="upper left", fontsize=7)
    bot.plot(t_us, wave.cols["decn"], lw=0.6, color="tab:gray", label="dec")
    bot.plot(t_us, wave.cols["flagn"], lw=1.0, color="tab:green", label="flag")
    due = (exp.aligned + 1) * PERIOD * 1e6
    bot.axvspan(due, due + PERIOD * 1e6, color="tab:green", alpha=0.15, label="flag due")
    bot.set_ylim(-0.1, 1.1)
    bot.set_xlabel("time (us)")
    bot.set_ylabel("level / supply")
    bot.legend(loc="upper left", fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run_dir")
    ap.add_argument("expect")
    ap.add_argument("out")
    args = ap.parse_args(argv)
    try:
        plot(args.run_dir, args.expect, args.out)
    except MeasureError as err:
        print(f"plot error: {err}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
