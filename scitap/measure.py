from __future__ import annotations

import argparse
import bisect
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

PERIOD = 100e-9
DEC_READ = 95e-9      # dec is read just before the next rising edge
FLAG_READ = 60e-9     # flag is read mid-chip, after its register and bridge
DECIDE_AT = 50e-9     # the latch decides at clk's fall, 50 ns into the chip
SETTLE_FRACTION = 0.25  # the input has settled within a quarter of the 1-unit overdrive
NONE_FOUND = 999      # the figure when no chip qualifies
COLD_MV = 1.0         # a discharged circuit: every node within 1 mV of 0 at t = 0


class MeasureError(ValueError):
    """Input that can't give a figure."""


@dataclass
class Wave:
    time: list[float]
    cols: dict[str, list[float]]

    def at(self, name: str, t: float) -> float:
        if name not in self.cols:
            raise MeasureError(f"no column {name!r} in the waveform (has {sorted(self.cols)})")
        ts = self.time
        if not ts[0] <= t <= ts[-1]:
            raise MeasureError(f"time {t:.4g} s outside the record {ts[0]:.4g}..{ts[-1]:.4g} s")
        i = bisect.bisect_right(ts, t)
        if i >= len(ts):
            return self.cols[name][-1]
        t0, t1 = ts[i - 1], ts[i]
        v0, v1 = self.cols[name][i - 1], self.cols[name][i]
        return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)

    def level(self, name: str, t: float) -> int:
        return int(self.at(name, t) > 0.5)


def read_wave(path: str | Path) -> Wave:
    """ngspice wrdata with wr_singlescale and wr_vecnames: a header line of
    names, then rows of numbers, time first."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as err:
        raise MeasureError(f"{path}: {err}") from err
    lines = [ln for ln in lines if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no waveform rows")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: header must start with 'time', got {lines[0][:60]!r}")
    names = [_clean(n) for n in names]
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{k}: {len(parts)} values, header has {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as err:
            raise MeasureError(f"{path}:{k}: {err}") from err
    for a, b in zip(rows, rows[1:]):
        if b[0] < a[0]:
            raise MeasureError(f"{path}: time runs backwards at {b[0]}")
    cols = {n: [r[i] for r in rows] for i, n in enumerate(names)}
    return Wave(cols.pop("time"), cols)


def _clean(name: str) -> str:
    """v(decn) -> decn"""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


@dataclass
class Expect:
    kind: str
    release_edge: int
    aligned: int
    chips: list[tuple[int, int, int, int, str]]  # chip, sum, thresh, dec, kind


def read_expect(path: str | Path) -> Expect:
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as err:
        raise MeasureError(f"{path}: {err}") from err
    head = {}
    chips = []
    for k, ln in enumerate(lines, start=1):
        if not ln.strip():
            continue
        if ln.startswith("#"):
            for word in ln[1:].split():
                if "=" in word:
                    key, val = word.split("=", 1)
                    head[key] = val
            continue
        parts = ln.split()
        if len(parts) != 5:
            raise MeasureError(f"{path}:{k}: expected 'chip sum thresh dec kind'")
        try:
            chip, s, t, d = (int(p) for p in parts[:4])
        except ValueError as err:
            raise MeasureError(f"{path}:{k}: {err}") from err
        if d not in (0, 1) or chip != len(chips):
            raise MeasureError(f"{path}:{k}: bad chip line")
        chips.append((chip, s, t, d, parts[4]))
    for key in ("kind", "release_edge", "aligned"):
        if key not in head:
            raise MeasureError(f"{path}: header lacks {key}")
    if not chips:
        raise MeasureError(f"{path}: no chips")
    return Expect(head["kind"], int(head["release_edge"]), int(head["aligned"]), chips)


def t_edge(n: int, t0: float = 0.0) -> float:
    return t0 + n * PERIOD


def flag_errors(wave: Wave, exp: Expect, t0: float = 0.0) -> int:
    """Chips whose flag differs from one flag, high only during the chip
    after the one that holds the aligned window (flag registers dec one edge
    late).  Every chip from the release of reset to the end is judged."""
    if exp.aligned < 0:
        raise MeasureError("the flag case has no aligned chip")
    errors = 0
    for chip, *_ in exp.chips[exp.release_edge:-1]:
        want = int(chip == exp.aligned + 1)
        errors += wave.level("flagn", t_edge(chip, t0) + FLAG_READ) != want
    return errors


def wrong_decisions(wave: Wave, exp: Expect, kind: str, t0: float = 0.0) -> int:
    """Wrong decisions on dec among the chips of one kind (e.g. '3u')."""
    judged = [c for c in exp.chips if c[4] == kind]
    if not judged:
        raise MeasureError(f"no chip of kind {kind!r}")
    return sum(wave.level("decn", t_edge(c[0], t0) + DEC_READ) != c[3] for c in judged)


MIN_TAIL = 16   # correct decisions that must follow, inclusive, for a chip to qualify


def startup_chips(wave: Wave, exp: Expect, kind: str, t_event: float, t0: float = 0.0,
                  min_tail: int = MIN_TAIL, on: str = "flag") -> int:
    """Chips from the event (pd falling, or the start of the supply ramp) to
    the first correct decision after which every decision is correct.  On
    flag (the row's figure) chip n's decision shows during chip n + 1, with
    the logic's blanking; on dec (on="dec") it shows at the end of chip n
    itself, which is the analog part's own start-up.  A decision is counted
    at the chip in which it shows, numbered from 1 for the chip that holds
    the event.  A chip qualifies only if at least min_tail correct decisions
    follow it, itself included, so that a comparator stuck at one level,
    right every other chip, never qualifies (DR10); NONE_FOUND when no chip
    does.  A decision that shows before the event is not judged."""
    if on == "flag":
        col, late, read = "flagn", 1, FLAG_READ
    elif on == "dec":
        col, late, read = "decn", 0, DEC_READ
    else:
        raise MeasureError(f"startup decisions are read on flag or dec, not {on!r}")
    judged = [c for c in exp.chips if c[4] == kind]
    if not judged:
        raise MeasureError(f"no start-up chips of kind {kind!r}")
    first_ok, tail = None, 0
    for chip, _s, _t, want, _k in judged:
        t_read = t_edge(chip + late, t0) + read
        if t_read <= t_event:
            continue                          # shown before power-up ended
        ok = wave.level(col, t_read) == want
        if ok and first_ok is None:
            first_ok, tail = chip, 0
        elif not ok:
            first_ok = None
        tail += ok
    if first_ok is None or tail < min_tail:
        return NONE_FOUND
    shown = first_ok + late                   # the chip in which it shows
    event_chip = math.floor((t_event - t0) / PERIOD + 1e-9)
    return shown - event_chip + 1


def start_max_mv(path: str | Path) -> tuple[float, str, int]:
    """The largest node voltage at t = 0, in mV, its node, and the count of
    nodes read, from the table that ngspice prints under 'Initial Transient
    Solution' in its log (lines 'name value' from the 'Node Voltage' header
    to the first blank line; branch currents, NAME#branch..., left out)."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as err:
        raise MeasureError(f"{path}: {err}") from err
    heads = [k for k, ln in enumerate(lines) if ln.strip() == "Initial Transient Solution"]
    if len(heads) != 1:
        raise MeasureError(f"{path}: {len(heads)} initial transient solutions, not one")
    k = heads[0] + 1
    while k < len(lines) and lines[k].split() != ["Node", "Voltage"]:
        k += 1
    if k >= len(lines) - 1 or set(lines[k + 1].split()) != {"----", "-------"}:
        raise MeasureError(f"{path}: no 'Node Voltage' table after the initial transient solution")
    worst, name, count = -1.0, "", 0
    for n, ln in enumerate(lines[k + 2:], start=k + 3):
        if not ln.strip():
            break
        parts = ln.split()
        if len(parts) != 2:
            raise MeasureError(f"{path}:{n}: expected 'node value'")
        if "#branch" in parts[0].lower():
            continue
        try:
            v = abs(float(parts[1])) * 1e3
        except ValueError as err:
            raise MeasureError(f"{path}:{n}: {err}") from err
        count += 1
        if v > worst:
            worst, name = v, parts[0]
    if not count:
        raise MeasureError(f"{path}: no node voltages at t = 0")
    return worst, name, count


def decide_time_ns(wave: Wave, exp: Expect, prefix: str, t0: float = 0.0) -> float:
    """The worst, over the chips whose kind starts with prefix, of the time
    from the chip's rising edge to dec's last crossing of half supply the
    correct way within the chip; NONE_FOUND where dec is wrong at the chip's
    end."""
    judged = [c for c in exp.chips if c[4].startswith(prefix) and c[4][len(prefix):].isdigit()]
    if not judged:
        raise MeasureError(f"no chip of kind {prefix}N")
    worst = -math.inf
    for chip, _s, _t, want, _k in judged:
        ta, tb = t_edge(chip, t0), t_edge(chip + 1, t0) - 1e-12
        if wave.level("decn", tb) != want:
            return float(NONE_FOUND)
        i0 = bisect.bisect_left(wave.time, ta)
        i1 = bisect.bisect_right(wave.time, tb)
        ts, vs = wave.time[i0:i1], wave.cols["decn"][i0:i1]
        t_cross = ta
        for (ta_, va), (tb_, vb) in zip(zip(ts, vs), zip(ts[1:], vs[1:])):
            if (va > 0.5) != (vb > 0.5) and (vb > 0.5) == bool(want):
                t_cross = ta_ + (0.5 - va) * (tb_ - ta_) / (vb - va)
        worst = max(worst, (t_cross - ta) * 1e9)
    return worst


def _xy(wave: Wave, t: float) -> float:
    return wave.at("xcore.x", t) - wave.at("xcore.y", t)


def unit_volts(wave: Wave, exp: Expect, prefix: str, t0: float = 0.0) -> float:
    """x - y for one unit of net input: half the difference of x - y at the
    decision instants of the chips (kind prefixN) that want 1 and 0, whose
    nets are +1 and -1 units.  It must be positive: a net current into x
    raises x."""
    d = {0: [], 1: []}
    for chip, _s, _t, want, kind in exp.chips:
        if kind.startswith(prefix) and kind[len(prefix):].isdigit():
            d[want].append(_xy(wave, t_edge(chip, t0) + DECIDE_AT))
    if not d[0] or not d[1]:
        raise MeasureError(f"chips of kind {prefix}N want no 1 or no 0: no unit step to scale by")
    unit = (sum(d[1]) / len(d[1]) - sum(d[0]) / len(d[0])) / 2
    if not unit > 0:
        raise MeasureError(f"x - y is {unit:.4g} V a unit: lower at +1 than at -1")
    return unit


def settle_ns(wave: Wave, exp: Expect, prefix: str, unit: float, t0: float = 0.0,
              fraction: float = SETTLE_FRACTION) -> float:
    """The worst, over the chips of kind prefixN, of the time from the
    chip's rising edge to the last instant before the decision at which
    x - y lies more than fraction x unit from its value at the decision."""
    judged = [c for c in exp.chips if c[4].startswith(prefix) and c[4][len(prefix):].isdigit()]
    if not judged:
        raise MeasureError(f"no chip of kind {prefix}N")
    worst = 0.0
    for chip, *_ in judged:
        ta, td = t_edge(chip, t0), t_edge(chip, t0) + DECIDE_AT
        final, band = _xy(wave, td), fraction * unit
        i0, i1 = bisect.bisect_left(wave.time, ta), bisect.bisect_left(wave.time, td)
        ts = [ta] + wave.time[i0:i1] + [td]
        last = ta
        for a, b in zip(ts, ts[1:]):
            ea, eb = abs(_xy(wave, a) - final) - band, abs(_xy(wave, b) - final) - band
            if ea > 0 >= eb:
                last = a + ea * (b - a) / (ea - eb)
            elif eb > 0:
                last = b
        worst = max(worst, (last - ta) * 1e9)
    return worst


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="figures of the whole-core benches from their records")
    ap.add_argument("bench", choices=["flag", "decide", "startup", "recovery"])
    ap.add_argument("expect", help="the case's .expect file")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder")
    ap.add_argument("--events", default="", help="startup: KIND=TIME,... the event of each power-up, in s")
    args = ap.parse_args(argv)
    run = Path(args.dir)
    exp = read_expect(args.expect)
    try:
        if args.bench == "flag":
            print(f"flag_errors = {flag_errors(read_wave(run / 'wave.txt'), exp)}")
        elif args.bench == "decide":
            w = read_wave(run / "wave.txt")
            print(f"wrong_3u = {wrong_decisions(w, exp, '3u')}")
            print(f"wrong_6u = {wrong_decisions(w, exp, '6u')}")
        elif args.bench == "startup":
            events = dict(item.split("=", 1) for item in args.events.split(",") if item)
            if set(events) != {"sa", "sb"}:
                raise MeasureError("startup needs --events sa=T,sb=T")
            # (b) must start from a discharged circuit: the deck's log
            v0, node, count = start_max_mv(run / "run.log")
            if v0 > COLD_MV:
                raise MeasureError(f"not a cold start: {node} at {v0:.4g} mV at t = 0 (limit {COLD_MV} mV)")
            print(f"start_max_mv = {v0:.4f}")
            print(f"start_nodes = {count}")
            w = read_wave(run / "wave.txt")
            worst = 0
            for kind, name in (("sa", "pd"), ("sb", "ramp")):
                n = startup_chips(w, exp, kind, float(events[kind]))
                print(f"chips_{name} = {n}")
                worst = max(worst, n)
            for kind, name in (("sa", "pd"), ("sb", "ramp")):
                print(f"dec_chips_{name} = {startup_chips(w, exp, kind, float(events[kind]), on='dec')}")
            print(f"chips = {worst}")
        elif args.bench == "recovery":
            w = read_wave(run / "wave.txt")
            print(f"decide_ns = {decide_time_ns(w, exp, 'step'):.4f}")
            print(f"deep_ns = {decide_time_ns(w, exp, 'deep'):.4f}")
            unit = unit_volts(w, exp, "step")
            print(f"xy_unit_mv = {unit * 1e3:.6g}")
            print(f"settle_ns = {settle_ns(w, exp, 'step', unit):.4f}")
            print(f"deep_settle_ns = {settle_ns(w, exp, 'deep', unit):.4f}")
    except (MeasureError, OSError, ValueError) as err:
        print(f"measure error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
