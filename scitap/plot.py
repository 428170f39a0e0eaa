from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from scitap import measure, ngspice, sweep, trim
from scitap.measure import PERIOD, MeasureError, Wave, read_expect, read_wave

DPI = 80    # 8 in wide: 640 px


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


def _save(fig, plt, out: str | Path) -> None:
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def plot(run_dir: str | Path, expect: str | Path, out: str | Path) -> None:
    """The flag test: x - y in mV (the latch's input nets, as the extraction
    names them) beside the ideal net of each chip in units, the window sum
    less the threshold, and the decision instants (clk's falling edges);
    below, dec and flag normalised to their supplies, with the chip at which
    the one flag is due."""
    plt = _pyplot()
    wave = _record(run_dir, ("decn", "flagn", "xy_mv"))
    exp = read_expect(expect)
    t_us = [t * 1e6 for t in wave.time]
    fig, (top, bot) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5),
                                   gridspec_kw={"height_ratios": [2, 1]})
    top.plot(t_us, wave.cols["xy_mv"], lw=0.6, color="tab:blue", label="x - y (transistors, mV)")
    top.axhline(0, lw=0.5, color="k")
    top.set_ylabel("x - y (mV)")
    # ideal net: the window shifted in at edge n, less its threshold, held during chip n
    ideal = top.twinx()
    edges = [(c[0] * PERIOD * 1e6, c[1] - c[2]) for c in exp.chips]
    ideal.step([e[0] for e in edges], [e[1] for e in edges], where="post", lw=1.0,
               color="tab:orange", label="ideal sum - threshold (units)")
    decide = [e[0] + PERIOD * 1e6 / 2 for e in edges]
    ideal.plot(decide, [e[1] for e in edges], ls="none", marker="|", ms=6, color="k",
               label="decision (clk falls)")
    ideal.set_ylim(-110, 60)
    ideal.set_ylabel("units")
    top.set_ylim(-440, 240)     # zero at the same height on both axes
    lines = top.get_legend_handles_labels()
    more = ideal.get_legend_handles_labels()
    top.legend(lines[0] + more[0], lines[1] + more[1], loc="upper left", fontsize=8)
    bot.plot(t_us, wave.cols["decn"], lw=0.6, color="tab:gray", label="dec")
    bot.plot(t_us, wave.cols["flagn"], lw=1.0, color="tab:green", label="flag")
    due = (exp.aligned + 1) * PERIOD * 1e6
    bot.axvspan(due, due + PERIOD * 1e6, color="tab:green", alpha=0.15, label="flag due")
    bot.set_ylim(-0.1, 1.1)
    bot.set_xlabel("time (us)")
    bot.set_ylabel("level / supply")
    bot.legend(loc="upper left", fontsize=8)
    _save(fig, plt, out)


BIAS_NODES = {"vnr": "nr", "vbp": "vbp", "vcp": "vcp", "vbn": "vbn", "vcn": "vcn"}
PD_FALL_US = 0.2
BOOST_US = 0.2


def plot_bias(run_dir: str | Path, out: str | Path) -> None:
    plt = _pyplot()
    wave = _record(run_dir, BIAS_NODES)
    t_us = [t * 1e6 for t in wave.time]
    fig, ax = plt.subplots(figsize=(8, 3.8))
    for name, label in BIAS_NODES.items():
        ax.plot(t_us, wave.cols[name], lw=0.9, label=label)
    ax.axvspan(PD_FALL_US, PD_FALL_US + BOOST_US, color="tab:gray", alpha=0.15, label="boost")
    ax.axvline(PD_FALL_US, lw=0.6, color="k")
    ax.set_xlabel("time (us); pd falls at 0.2 us")
    ax.set_ylabel("V")
    ax.legend(loc="center right", fontsize=8)
    _save(fig, plt, out)


# full scale against trim code

def plot_trim(run_dir: str | Path, out: str | Path) -> None:
    """The P and N full-scale sums (N as a size) at every trim code, at 27 C
    and 1.8 V, from the trim_sweep run's log, with the target and the code
    that scitap.trim.pick chooses from the sweep; below, the step from each
    code to the next."""
    sums = sweep.read_sweep_file(Path(run_dir) / f"{sweep.LOG}.log")
    plt = _pyplot()
    fig, (ax, stp) = plt.subplots(2, 1, sharex=True, figsize=(8, 5),
                                  gridspec_kw={"height_ratios": [2, 1]})
    styles = {"p": ("tab:red", "o", "P sum (all taps +7)"), "n": ("tab:blue", "s", "N sum, negated (all taps -7)")}
    for side, (color, mark, label) in styles.items():
        codes = sorted(sums[side])
        ax.plot(codes, [sums[side][c] for c in codes], color=color, marker=mark, ms=3, lw=0.8, label=label)
        best = trim.pick(sums[side], trim.FULL_SCALE)
        ax.plot([best], [sums[side][best]], ls="none", marker=mark, ms=10, mfc="none", mec=color, mew=1.5)
        ax.annotate(f"trim{side} = {best}: {sums[side][best]:.2f} units", (best, sums[side][best]),
                    xytext=(14, -26) if side == "p" else (-14, 22), textcoords="offset points", fontsize=8,
                    ha="left" if side == "p" else "right", color=color,
                    arrowprops={"arrowstyle": "-", "color": color, "lw": 0.6})
        steps = [sums[side][c] - sums[side][c - 1] for c in codes[1:]]
        stp.plot(codes[1:], steps, color=color, marker=mark, ms=3, lw=0.8,
                 label=f"{side.upper()}: {min(steps):.3f} to {max(steps):.3f}")
    ax.axhline(trim.FULL_SCALE, color="k", lw=0.8, ls="--", label="target 105 units")
    ax.axhspan(trim.FULL_SCALE - 3, trim.FULL_SCALE + 3, color="tab:gray", alpha=0.12,
               label="+-3 units (the full-scale limit)")
    ax.set_ylabel("full-scale sum (units)")
    ax.grid(lw=0.3, alpha=0.5)
    ax.legend(loc="upper left", fontsize=8)
    stp.axhline(0, color="k", lw=0.5)
    stp.set_ylim(bottom=min(0.0, stp.get_ylim()[0]))
    stp.set_ylabel("step (units)")
    stp.set_xlabel("trim code (16 nominal)")
    stp.set_xticks(range(0, 32, 4))
    stp.grid(lw=0.3, alpha=0.5)
    stp.legend(loc="lower right", fontsize=8)
    _save(fig, plt, out)


# the offset bench's samples

OFFSET_LINE = re.compile(r"^offset_units\s*=\s*(\S+)\s*$", re.M)
NO_BRACKET = 99      # the offset bench's figure when its range does not bracket the offset


def read_offsets(bench_dir: str | Path, corner: str) -> list[float]:
    """offset_units of every sample of the offset bench at one corner, in
    sample order, from BENCH_DIR/CORNER_sample_N/run.log.  The samples must
    be numbered 1..N with no gap, at least two, each log printing one
    number; a sample whose bisection did not bracket its offset (99) fails."""
    bench_dir = Path(bench_dir)
    found = {}
    for d in bench_dir.glob(f"{corner}_sample_*"):
        m = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", d.name)
        if m and d.is_dir():
            found[int(m[1])] = d
    if len(found) < 2:
        raise MeasureError(f"{bench_dir}: fewer than two {corner} samples")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise MeasureError(f"{bench_dir}: {corner} samples not numbered 1..{len(found)}")
    offsets = []
    for n in sorted(found):
        log = found[n] / "run.log"
        try:
            text = log.read_text()
        except OSError as err:
            raise MeasureError(f"{log}: {err}") from None
        vals = OFFSET_LINE.findall(text)
        if len(vals) != 1:
            raise MeasureError(f"{log}: {len(vals)} offset_units lines, not one")
        try:
            val = float(vals[0])
        except ValueError:
            raise MeasureError(f"{log}: offset_units is not a number: {vals[0]!r}") from None
        if not math.isfinite(val) or val == NO_BRACKET:
            raise MeasureError(f"{log}: no offset found (offset_units = {vals[0]})")
        offsets.append(val)
    return offsets


def mean_sigma(values: list[float]) -> tuple[float, float]:
    """The mean and the sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise MeasureError("a sigma needs two values at least")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


OFFSET_LIMIT = 1.0   # sigma, units
OFFSET_STEP = 0.125  # the bisection's last range, units


def plot_offset(bench_dir: str | Path, corner: str, out: str | Path) -> None:
    """A histogram of the samples' offsets in bins of the bisection's
    resolution, with the mean, mean +- sigma, and normal curves of the
    measured sigma and of the limit's."""
    offs = read_offsets(bench_dir, corner)
    mean, sigma = mean_sigma(offs)
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(8, 3.8))
    lo = math.floor(min(offs + [mean - 3 * OFFSET_LIMIT]) / OFFSET_STEP) * OFFSET_STEP
    hi = math.ceil(max(offs + [mean + 3 * OFFSET_LIMIT]) / OFFSET_STEP) * OFFSET_STEP
    bins = [lo + k * OFFSET_STEP for k in range(round((hi - lo) / OFFSET_STEP) + 1)]
    ax.hist(offs, bins=bins, color="tab:blue", alpha=0.7, edgecolor="white",
            label=f"{len(offs)} samples")
    xs = [lo + (hi - lo) * k / 400 for k in range(401)]
    for s, style, label in ((sigma, "-", f"normal, sigma {sigma:.3f}"),
                            (OFFSET_LIMIT, "--", f"normal, sigma {OFFSET_LIMIT:g} (limit)")):
        scale = len(offs) * OFFSET_STEP / (s * math.sqrt(2 * math.pi))
        ax.plot(xs, [scale * math.exp(-0.5 * ((x - mean) / s) ** 2) for x in xs], "k", ls=style, lw=0.9,
                label=label)
    ax.axvline(mean, color="tab:red", lw=1.2, label=f"mean {mean:+.3f}")
    ax.axvspan(mean - sigma, mean + sigma, color="tab:red", alpha=0.08, label="mean +- sigma")
    ax.axvline(0, color="k", lw=0.4)
    ax.set_xlabel("input offset (units of 0.5 uA)")
    ax.set_ylabel("samples")
    ax.legend(loc="upper left", fontsize=8)
    _save(fig, plt, out)


# start-up

def _spice_number(text: str) -> float:
    try:
        return ngspice.spice_number(text, units=True)
    except ValueError as err:
        raise MeasureError(str(err)) from None


def read_pwl(deck: str | Path, source: str, full: str) -> list[tuple[float, float]]:
    """A PWL source's corners in a deck, (time in s, level / supply): the
    parameter full (e.g. {vdd}) is level 1, a number is a level in volts
    that must be 0.  One line defines the source; anything else fails."""
    try:
        text = Path(deck).read_text()
    except OSError as err:
        raise MeasureError(f"{deck}: {err}") from None
    lines = [ln for ln in text.split("\n") if ln.split() and ln.split()[0].lower() == source.lower()]
    if len(lines) != 1:
        raise MeasureError(f"{deck}: {len(lines)} lines define {source}, not one")
    m = re.search(r"PWL\s*\(([^)]*)\)", lines[0], re.I)
    if not m:
        raise MeasureError(f"{deck}: {source} is not a PWL source")
    words = m[1].split()
    if len(words) < 4 or len(words) % 2:
        raise MeasureError(f"{deck}: {source} has an odd or short PWL list")
    points = []
    for t, v in zip(words[0::2], words[1::2]):
        if v == full:
            level = 1.0
        elif _spice_number(v) == 0:
            level = 0.0
        else:
            raise MeasureError(f"{deck}: {source} level {v!r} is neither 0 nor {full}")
        points.append((_spice_number(t), level))
    if any(b[0] < a[0] for a, b in zip(points, points[1:])):
        raise MeasureError(f"{deck}: {source}'s time runs backwards")
    return points


def bench_events(config: str | Path, bench: str) -> dict[str, float]:
    """The --events of a bench's post command in a configuration (the
    start-up bench's power-up instants, KIND=seconds)."""
    try:
        conf = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise MeasureError(f"{config}: {err}") from None
    posts = [b.get("post", "") for b in conf.get("bench", []) if b.get("name") == bench]
    if len(posts) != 1:
        raise MeasureError(f"{config}: {len(posts)} benches named {bench}")
    m = re.search(r"--events\s+(\S+)", posts[0])
    if not m:
        raise MeasureError(f"{config}: bench {bench} has no --events")
    events = {}
    for item in m[1].split(","):
        kind, sep, val = item.partition("=")
        if not sep:
            raise MeasureError(f"{config}: garbled event {item!r}")
        events[kind] = _spice_number(val)
    return events


def chip_verdicts(wave: Wave, exp: measure.Expect, kind: str, t_event: float,
                  on: str) -> list[tuple[int, bool]]:
    """Each judged decision of one power-up as (chip in which it shows,
    correct), read as scitap.measure.startup_chips reads it: on flag, chip
    n's decision shows during chip n + 1 at 60 ns; on dec, at the end of
    chip n.  A decision that shows before the event is left out."""
    if on == "flag":
        col, late, read = "flagn", 1, measure.FLAG_READ
    elif on == "dec":
        col, late, read = "decn", 0, measure.DEC_READ
    else:
        raise MeasureError(f"decisions are read on flag or dec, not {on!r}")
    judged = [c for c in exp.chips if c[4] == kind]
    if not judged:
        raise MeasureError(f"no start-up chips of kind {kind!r}")
    out = []
    for chip, _s, _t, want, _k in judged:
        t_read = measure.t_edge(chip + late) + read
        if t_read > t_event:
            out.append((chip + late, wave.level(col, t_read) == want))
    return out


STARTUP_KINDS = (("sb", "supply ramp from 0 V"), ("sa", "pd falls"))


def plot_startup(run_dir: str | Path, expect: str | Path, deck: str | Path, config: str | Path,
                 out: str | Path) -> None:
    """The start-up bench: vdda and pd from the deck's sources; dec and flag
    from its record; per chip, whether the decision read on flag (the row's)
    and on dec was correct, with the first chip from which every decision is
    correct (scitap.measure.startup_chips, counted from the event) marked
    for each power-up."""
    wave = _record(run_dir, ("decn", "flagn"))
    exp = read_expect(expect)
    vdda = read_pwl(deck, "Vdda", "{vdd}")
    pd = read_pwl(deck, "Vpd", "{vdd_logic}")
    events = bench_events(config, "startup")
    if set(events) != {k for k, _ in STARTUP_KINDS}:
        raise MeasureError(f"startup events {sorted(events)}, not sa and sb")
    end_us = wave.time[-1] * 1e6
    plt = _pyplot()
    fig, (sup, sig, strip) = plt.subplots(3, 1, sharex=True, figsize=(8, 5.2),
                                          gridspec_kw={"height_ratios": [1, 1, 1.1]})
    for pts, color, style, label in ((vdda, "tab:red", "-", "vdda / vdd"), (pd, "tab:purple", "--", "pd / vccd")):
        ts = [p[0] * 1e6 for p in pts] + [end_us]
        sup.plot(ts, [p[1] for p in pts] + [pts[-1][1]], color=color, ls=style, lw=1.2, label=label)
    sup.set_ylim(-0.1, 1.2)
    sup.set_ylabel("level")
    sup.legend(loc="center right", fontsize=8)
    t_us = [t * 1e6 for t in wave.time]
    sig.plot(t_us, wave.cols["decn"], lw=0.5, color="tab:gray", label="dec")
    sig.plot(t_us, wave.cols["flagn"], lw=0.8, color="tab:green", label="flag")
    sig.set_ylim(-0.1, 1.2)
    sig.set_ylabel("level")
    sig.legend(loc="center right", fontsize=8)
    rows = {"flag": 1, "dec": 0}
    for kind, what in STARTUP_KINDS:
        t_ev = events[kind]
        ev_chip = math.floor(t_ev / PERIOD + 1e-9)
        for on, y in rows.items():
            verdicts = chip_verdicts(wave, exp, kind, t_ev, on)
            for ok, mark, size in ((True, "s", 2.5), (False, "x", 6)):
                xs = [(c + 0.5) * PERIOD * 1e6 for c, v in verdicts if v == ok]
                strip.plot(xs, [y] * len(xs), ls="none", marker=mark, ms=size, mew=1.5,
                           color="tab:green" if ok else "tab:red", zorder=3 - ok,
                           label=("right" if ok else "wrong") if (kind, on) == (STARTUP_KINDS[0][0], "flag") else None)
        n = measure.startup_chips(wave, exp, kind, t_ev)
        for ax in (sup, sig, strip):
            ax.axvline(t_ev * 1e6, color="k", lw=0.6, ls=":")
        if n != measure.NONE_FOUND:
            x = (ev_chip + n - 1) * PERIOD * 1e6
            for ax in (sup, sig, strip):
                ax.axvline(x, color="tab:blue", lw=0.8)
            strip.annotate(f"{what}: chip {n}", (x, 1.45), xytext=(4, 0), textcoords="offset points",
                           fontsize=8, color="tab:blue", va="center")
        else:
            strip.annotate(f"{what}: no chip qualifies", (t_ev * 1e6, 1.45), fontsize=8, color="tab:red")
    strip.set_yticks([0, 1], ["dec", "flag"])
    strip.set_ylim(-0.6, 1.8)
    strip.set_xlim(0, end_us)
    strip.set_xlabel("time (us); dotted: supply ramp starts, pd falls; blue: first chip of all correct")
    strip.legend(loc="lower right", fontsize=8, ncol=2)
    _save(fig, plt, out)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="plots of the benches' records")
    sub = ap.add_subparsers(dest="what", required=True)
    f = sub.add_parser("flag", help="the flag test: x - y, dec and flag")
    f.add_argument("run_dir")
    f.add_argument("expect")
    f.add_argument("out")
    b = sub.add_parser("bias", help="the bias lines after pd falls")
    b.add_argument("run_dir")
    b.add_argument("out")
    t = sub.add_parser("trim", help="full scale against trim code, from the trim_sweep run")
    t.add_argument("run_dir")
    t.add_argument("out")
    o = sub.add_parser("offset", help="the offset bench's samples at one corner")
    o.add_argument("bench_dir", help="the folder that holds CORNER_sample_N/")
    o.add_argument("corner")
    o.add_argument("out")
    s = sub.add_parser("startup", help="the start-up bench: supplies, pd and each chip's decision")
    s.add_argument("run_dir")
    s.add_argument("expect")
    s.add_argument("deck")
    s.add_argument("config")
    s.add_argument("out")
    args = ap.parse_args(argv)
    try:
        if args.what == "flag":
            plot(args.run_dir, args.expect, args.out)
        elif args.what == "bias":
            plot_bias(args.run_dir, args.out)
        elif args.what == "trim":
            plot_trim(args.run_dir, args.out)
        elif args.what == "offset":
            plot_offset(args.bench_dir, args.corner, args.out)
        else:
            plot_startup(args.run_dir, args.expect, args.deck, args.config, args.out)
    except (MeasureError, sweep.SweepError) as err:
        print(f"plot error: {err}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
