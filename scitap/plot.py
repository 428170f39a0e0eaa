"""Plots of the benches' records.

    python3 -m scitap.plot flag RUN_DIR EXPECT OUT.png
    python3 -m scitap.plot bias RUN_DIR OUT.png

flag: the flag test's net current as the latch sees it, and the flag.

RUN_DIR holds the flag deck's wave.txt (time, decn, flagn, net_units); EXPECT
is the case's expectation file (scitap.stimulus).  The top panel draws x - y
in units (the latch's input diodes) with the ideal net of each chip, the
window sum less the threshold, and marks the decision instants (clk's falling
edges); the bottom panel draws dec and flag, normalised to their supplies,
with the chip at which the one flag is due.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from scitap.measure import PERIOD, MeasureError, Wave, read_expect, read_wave


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _record(run_dir: str | Path, names) -> Wave:
    """A bench's wave.txt, which must hold every named column."""
    wave = read_wave(Path(run_dir) / "wave.txt")
    for name in names:
        if name not in wave.cols:
            raise MeasureError(f"no column {name!r} in {run_dir}/wave.txt")
    return wave


def plot(run_dir: str | Path, expect: str | Path, out: str | Path) -> None:
    plt = _pyplot()
    wave = _record(run_dir, ("decn", "flagn", "net_units"))
    exp = read_expect(expect)
    t_us = [t * 1e6 for t in wave.time]
    fig, (top, bot) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5),
                                   gridspec_kw={"height_ratios": [2, 1]})
    top.plot(t_us, wave.cols["net_units"], lw=0.6, color="tab:blue", label="x - y (transistors)")
    # ideal net: the window shifted in at edge n, less its threshold, held during chip n
    edges = [(c[0] * PERIOD * 1e6, c[1] - c[2]) for c in exp.chips]
    top.step([e[0] for e in edges], [e[1] for e in edges], where="post", lw=1.0,
             color="tab:orange", label="ideal sum - threshold")
    decide = [e[0] + PERIOD * 1e6 / 2 for e in edges]
    top.plot(decide, [e[1] for e in edges], ls="none", marker="|", ms=6, color="k",
             label="decision (clk falls)")
    top.axhline(0, lw=0.5, color="k")
    top.set_ylim(-110, 60)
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


BIAS_NODES = {"vnr": "nr", "vbp": "vbp", "vcp": "vcp", "vbn": "vbn", "vcn": "vcn"}
PD_FALL_US = 0.2
BOOST_US = 0.2


def plot_bias(run_dir: str | Path, out: str | Path) -> None:
    plt = _pyplot()
    wave = _record(run_dir, BIAS_NODES)
    t_us = [t * 1e6 for t in wave.time]
    fig, ax = plt.subplots(figsize=(7, 3.5))
    for name, label in BIAS_NODES.items():
        ax.plot(t_us, wave.cols[name], lw=0.9, label=label)
    ax.axvspan(PD_FALL_US, PD_FALL_US + BOOST_US, color="tab:gray", alpha=0.15, label="boost")
    ax.axvline(PD_FALL_US, lw=0.6, color="k")
    ax.set_xlabel("time (us); pd falls at 0.2 us")
    ax.set_ylabel("V")
    ax.legend(loc="center right", fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="what", required=True)
    f = sub.add_parser("flag")
    f.add_argument("run_dir")
    f.add_argument("expect")
    f.add_argument("out")
    b = sub.add_parser("bias")
    b.add_argument("run_dir")
    b.add_argument("out")
    args = ap.parse_args(argv)
    try:
        if args.what == "flag":
            plot(args.run_dir, args.expect, args.out)
        else:
            plot_bias(args.run_dir, args.out)
    except MeasureError as err:
        print(f"plot error: {err}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
