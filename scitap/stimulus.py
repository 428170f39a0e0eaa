from __future__ import annotations

import dataclasses
import random
import sys
import tomllib
from pathlib import Path

PERIOD_NS = 100.0
TAPS = 15
MAG_MAX = 7
FULL_SCALE = TAPS * MAG_MAX  # 105 units
THR_MAX = 127

# code of x^4 + x + 1, oldest first
CODE_TIME_ORDER = "000111101011001"

# start-up pair: full windows +20 and -19
STARTUP_PATTERN = (-7, 6)


class CaseError(ValueError):
    """A case file that can't be used as it stands."""


def code_bits(seq: str = CODE_TIME_ORDER) -> list[int]:
    """code[k] for tap k: the chip expected k chips before the newest."""
    if len(seq) != TAPS or set(seq) - {"0", "1"}:
        raise CaseError(f"code must be {TAPS} chips of 0 and 1, got {seq!r}")
    return [int(seq[TAPS - 1 - k]) for k in range(TAPS)]


def tap_sign(code_bit: int) -> int:
    """+1 where a positive sample adds, -1 where it subtracts."""
    return -1 if code_bit else 1


def window_sum(values: list[int], n: int, code: list[int]) -> int:
    """Ideal summed current in units during chip n: sum over taps k of the
    signed sample taken at edge n - k times the tap's code sign.  Samples
    before index 0 are zero (the register was cleared)."""
    total = 0
    for k in range(TAPS):
        j = n - k
        if j >= 0:
            total += values[j] * tap_sign(code[k])
    return total


def echo(code_seq: str = CODE_TIME_ORDER, mag: int = MAG_MAX) -> list[int]:
    """The echo in time order: magnitude mag, sign = its code chip."""
    return [(-mag if c == "1" else mag) for c in code_seq]


@dataclasses.dataclass
class Chip:
    """What edge n takes in, and what chip n is judged on."""
    sample: int           # signed value, -7..7
    thresh: int           # 0..127
    kind: str = "-"       # which count a wrong decision goes to ("-": none)
    rst: bool = False     # rst_n low while this chip's sample is presented


@dataclasses.dataclass
class Stimulus:
    title: str
    kind: str
    chips: list[Chip]
    reset_release_edge: int   # first edge after rst_n rises; earlier samples are cleared
    code: list[int]
    aligned_chip: int | None = None

    def sums(self) -> list[int]:
        """Ideal sums; reset clears the register, so a window holds only
        samples taken after the last chip in reset."""
        out, last_rst = [], -1
        for n, c in enumerate(self.chips):
            if c.rst:
                last_rst = n
            vals = [0 if j <= last_rst else ch.sample for j, ch in enumerate(self.chips[:n + 1])]
            out.append(window_sum(vals, n, self.code))
        return out


# ---------------------------------------------------------------- case files

_SCHEMA = {
    "flag": {"idle_before": int, "idle_after": int, "threshold": int, "reset_chips": int},
    "decide": {"seed": int, "chips": int, "reset_chips": int, "margins": list},
    "startup": {"seed": int, "chips": int, "pd_chips": int, "chips_b": int, "off_chips": int,
                "margin": int, "margin_b": int, "margin_fill": int, "fill_chips": int},
    "power": {"seed": int, "chips": int, "reset_chips": int, "threshold": int},
    "recovery": {"seed": int, "reset_chips": int, "threshold": int, "steps": list, "deep_steps": list},
}


def load_case(path: str | Path) -> dict:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise CaseError(f"{path}: {err}") from err
    for key in ("title", "kind"):
        if not isinstance(data.get(key), str):
            raise CaseError(f"{path}: '{key}' must be a string")
    kind = data["kind"]
    if kind not in _SCHEMA:
        raise CaseError(f"{path}: unknown kind {kind!r}")
    params = data.get("stimulus")
    if not isinstance(params, dict):
        raise CaseError(f"{path}: a [stimulus] section is required")
    extra = set(data) - {"title", "kind", "stimulus"}
    if extra:
        raise CaseError(f"{path}: unknown keys {sorted(extra)}")
    schema = _SCHEMA[kind]
    if set(params) != set(schema):
        raise CaseError(f"{path}: [stimulus] needs exactly {sorted(schema)}, got {sorted(params)}")
    for key, typ in schema.items():
        val = params[key]
        if not isinstance(val, typ) or isinstance(val, bool):
            raise CaseError(f"{path}: {key} must be {typ.__name__}")
        if typ is int and val < 0:
            raise CaseError(f"{path}: {key} must not be negative")
    return data


def build(case: dict) -> Stimulus:
    kind, p, title = case["kind"], case["stimulus"], case["title"]
    return _BUILDERS[kind](title, p)


def _reset_pad(p: dict, key: str = "reset_chips") -> list[Chip]:
    # chips while rst_n is low: zero samples, threshold 0, not judged
    return [Chip(0, 0, rst=True) for _ in range(p[key])]


def _flag(title: str, p: dict) -> Stimulus:
    thr = p["threshold"]
    if not 0 <= thr <= THR_MAX:
        raise CaseError("threshold out of 0..127")
    chips = _reset_pad(p)
    start = len(chips)
    seq = [0] * p["idle_before"] + echo() + [0] * p["idle_after"]
    chips += [Chip(v, thr) for v in seq]
    aligned = start + p["idle_before"] + TAPS - 1
    return Stimulus(title, "flag", chips, start, code_bits(), aligned)


def _echo_like(rng: random.Random, n: int) -> list[int]:
    """Random samples with echo-like runs: the last L chips of the echo
    (L 5 to 15) at a random magnitude, a few chips corrupted, between short
    stretches of small random samples; window sums then spread from about
    -20 to 105, with the peak of a run at magnitude times L."""
    out: list[int] = []
    e = echo(mag=1)
    while len(out) < n:
        if rng.random() < 0.8:
            mag = rng.randint(1, MAG_MAX)
            length = rng.randint(5, TAPS)
            for c in e[TAPS - length:]:
                v = c * mag
                if rng.random() < 0.1:
                    v = rng.randint(-MAG_MAX, MAG_MAX)
                out.append(v)
        else:
            out += [rng.randint(-3, 3) for _ in range(rng.randint(1, 4))]
    return out[:n]


def _decide(title: str, p: dict) -> Stimulus:
    margins = p["margins"]
    if not margins or any(not isinstance(m, int) or isinstance(m, bool) or m == 0 for m in margins):
        raise CaseError("margins must be non-zero integers")
    rng = random.Random(p["seed"])
    code = code_bits()
    chips = _reset_pad(p)
    start = len(chips)
    # the first TAPS samples fill the window; every chip after that is judged
    chips += [Chip(v, 0) for v in _echo_like(rng, p["chips"] + TAPS)]
    stim = Stimulus(title, "decide", chips, start, code)
    sums = stim.sums()
    # margins rotate separately over chips with a large sum (30 units or
    # more) and the rest, so that the peaks of the echo-like runs meet every
    # margin in turn
    turn = {True: 0, False: 0}
    for n in range(start + TAPS, len(chips)):
        high = sums[n] >= 30
        m = margins[turn[high] % len(margins)]
        turn[high] += 1
        thr = sums[n] + m
        if 0 <= thr <= THR_MAX:
            chips[n].thresh = thr
            chips[n].kind = f"{abs(m)}u"
        else:
            chips[n].thresh = 0 if thr < 0 else THR_MAX
            chips[n].kind = "-"
    return stim


def _startup(title: str, p: dict) -> Stimulus:
    """Two power-ups in one record: (b) from a discharged circuit, both
    supplies at 0 V and then ramped, rst_n low until the ramp ends (kind
    sb); then (a) pd rises and falls with the supplies up (kind sa).  In
    both the expected decisions alternate from the first judged chip: (b)
    from the first chip after reset, while the window fills, with
    thresholds margin_fill units from its sum for fill_chips chips and
    margin_b units after them; (a) with thresholds margin units from the
    full window's sum."""
    rng = random.Random(p["seed"])
    code = code_bits()
    if not TAPS <= p["pd_chips"] < p["chips"] - 2:
        raise CaseError(f"pd_chips must lie in {TAPS}..{p['chips'] - 3}: the window is full when pd falls")
    if not 0 < p["margin_fill"] <= p["margin_b"] or p["fill_chips"] > p["chips_b"]:
        raise CaseError("need 0 < margin_fill <= margin_b and fill_chips <= chips_b")
    # (b) rst_n low while the supplies are off and ramp (the deck), then
    # from a cleared register, so its first windows are partial: with this
    # code no samples alternate from the first chip with a margin of 4
    # units or more (doc/design-notes.md, start-up), so the first
    # fill_chips take margin_fill and the rest margin_b
    chips = _reset_pad(p, "off_chips")
    first_b = len(chips)
    margins = [p["margin_fill"]] * p["fill_chips"] + [p["margin_b"]] * (p["chips_b"] - p["fill_chips"])
    phase_b = rng.randrange(2)
    chips += [Chip(v, 0, "sb") for v in _alternating(rng, code, margins, phase_b)]
    # (a) pd rises after the last (b) chip's flag has shown (the deck); the
    # register shifts during pd, so its pd_chips fill the window and are not
    # judged; samples alternate -7 and +6 (phase chosen by the seed): the
    # full window's sum alternates +20 and -19
    phase = rng.randrange(2)
    chips += [Chip(STARTUP_PATTERN[(i + phase) % 2], 0, "sa" if i >= p["pd_chips"] else "-")
              for i in range(p["chips"])]
    stim = Stimulus(title, "startup", chips, first_b, code)
    sums = stim.sums()
    for n, c in enumerate(chips):
        if c.kind == "sa":
            # a 1 where the sum is the high one of the pair
            c.thresh = sums[n] - p["margin"] if sums[n] > 0 else sums[n] + p["margin"]
        elif c.kind == "sb":
            m = margins[n - first_b]
            c.thresh = sums[n] - m if (n - first_b + phase_b) % 2 == 0 else sums[n] + m
        if c.kind in ("sa", "sb") and not 0 <= c.thresh <= THR_MAX:
            raise CaseError(f"chip {n}: threshold {c.thresh} outside 0..127")
    return stim


def _alternating(rng: random.Random, code: list[int], margins: list[int], phase: int) -> list[int]:
    """Samples into a cleared register, one a chip, such that from the first
    chip the window's sum S lets the decisions alternate with the threshold
    margins[j] units away inside 0..127: S >= m where a 1 is wanted
    (threshold S - m), and -m <= S <= 127 - m where a 0 is (threshold S + m),
    a 1 wanted first where phase is 0.  Each sample is drawn at random among
    those that keep the next chip reachable; depth-first, so a dead end
    backs up, within a bounded count of tries."""
    sign = [tap_sign(c) for c in code]
    tries = [0]

    def slack(x: list[int]) -> int:
        """S less its least allowed value (negative: not allowed)."""
        j = len(x) - 1
        s = sum(x[j - k] * sign[k] for k in range(min(TAPS, j + 1)))
        if (j + phase) % 2 == 0:
            return s - margins[j]
        return s + margins[j] if s <= THR_MAX - margins[j] else -1

    def grow(x: list[int]) -> bool:
        if len(x) == len(margins):
            return True
        # in random order, then those that leave the sum furthest above its
        # bound first (with the bound nearest, the search dead-ends for
        # every seed tried)
        order = []
        for v in rng.sample(range(-MAG_MAX, MAG_MAX + 1), 2 * MAG_MAX + 1):
            x.append(v)
            order.append((slack(x), v))
            x.pop()
        for sl, v in sorted((o for o in order if o[0] >= 0), key=lambda o: -o[0]):
            tries[0] += 1
            if tries[0] > 100000:
                return False
            x.append(v)
            if grow(x):
                return True
            x.pop()
        return False

    x: list[int] = []
    if not grow(x):
        raise CaseError(f"no samples alternate with margins {sorted(set(margins))} in {tries[0]} tries")
    return x


def _power(title: str, p: dict) -> Stimulus:
    rng = random.Random(p["seed"])
    chips = _reset_pad(p)
    start = len(chips)
    chips += [Chip(rng.randint(-MAG_MAX, MAG_MAX), p["threshold"]) for _ in range(p["chips"])]
    return Stimulus(title, "power", chips, start, code_bits())


def _recovery(title: str, p: dict) -> Stimulus:
    """Each step is [net_before, net_after] in units (sum minus threshold):
    steps (kind stepN) and deep_steps (kind deepN).  For each: 15 fresh
    samples make the window at net_before (kind preX), one more sample makes
    the next window at net_after (the judged chip), then two chips of zero
    samples."""
    rng = random.Random(p["seed"])
    code = code_bits()
    thr0 = p["threshold"]
    if not 0 <= thr0 <= THR_MAX:
        raise CaseError("threshold out of 0..127")
    chips = _reset_pad(p)
    start = len(chips)
    steps = [("step", i, s) for i, s in enumerate(p["steps"])] + \
        [("deep", i, s) for i, s in enumerate(p["deep_steps"])]
    for tag, idx, step in steps:
        if (not isinstance(step, list) or len(step) != 2
                or any(not isinstance(x, int) or isinstance(x, bool) for x in step)):
            raise CaseError("each step is [net_before, net_after]")
        net_a, net_b = step
        xs, thr_a, thr_b = _step_windows(rng, code, net_a, net_b, thr0)
        for j, x in enumerate(xs):
            if j < TAPS - 1:
                chips.append(Chip(x, thr0))
            elif j == TAPS - 1:
                chips.append(Chip(x, thr_a, f"pre{tag}{idx}"))
            else:
                chips.append(Chip(x, thr_b, f"{tag}{idx}"))
        chips += [Chip(0, thr0), Chip(0, thr0)]
    stim = Stimulus(title, "recovery", chips, start, code)
    sums = stim.sums()
    nets = {f"{pre}{tag}{i}": s[col] for tag, i, s in steps for pre, col in (("pre", 0), ("", 1))}
    for n, c in enumerate(chips):
        if c.kind in nets and sums[n] - c.thresh != nets[c.kind]:
            raise CaseError(f"chip {n}: net {sums[n] - c.thresh}, wanted {nets[c.kind]}")
    return stim


def _step_windows(rng: random.Random, code: list[int], net_a: int, net_b: int,
                  thr0: int) -> tuple[list[int], int, int]:
    """16 samples x[0..15] (time order) and two thresholds such that the
    window ending at x[14] has net net_a and the one ending at x[15] net_b.
    Window A: tap k holds x[14-k]; window B: tap k holds x[15-k]."""
    sign = [tap_sign(c) for c in code]
    s_a = net_a + thr0 if -FULL_SCALE <= net_a + thr0 <= FULL_SCALE else \
        max(-FULL_SCALE, min(FULL_SCALE, net_a))
    thr_a = s_a - net_a
    if not 0 <= thr_a <= THR_MAX:
        raise CaseError(f"net {net_a} not reachable")
    # the sums of window B that some threshold in 0..127 turns into net_b
    b_lo, b_hi = max(-FULL_SCALE, net_b), min(FULL_SCALE, net_b + THR_MAX)
    if b_lo > b_hi:
        raise CaseError(f"net {net_b} not reachable")
    want_b = max(b_lo, min(b_hi, net_b + thr0))

    def sums(x: list[int]) -> tuple[int, int]:
        sa = sum(x[14 - k] * sign[k] for k in range(TAPS))
        rest_b = sum(x[15 - k] * sign[k] for k in range(1, TAPS))
        return sa, rest_b

    def cost(x: list[int], lo: int, hi: int) -> int:
        sa, rest_b = sums(x)
        # window B's newest sample (tap 0) can add -7..7 to rest_b
        miss_b = max(0, lo - (rest_b + MAG_MAX), (rest_b - MAG_MAX) - hi)
        return abs(sa - s_a) + miss_b

    x = [rng.randint(-MAG_MAX, MAG_MAX) for _ in range(TAPS)] + [0]
    # first aim window B at the sum that keeps the threshold, then at any
    # sum that some threshold in 0..127 serves
    for lo, hi in ((want_b, want_b), (b_lo, b_hi)):
        best = cost(x, lo, hi)
        for _ in range(20000):
            if best == 0:
                break
            j = rng.randrange(TAPS)
            d = rng.choice((-1, 1))
            if not -MAG_MAX <= x[j] + d <= MAG_MAX:
                continue
            x[j] += d
            c = cost(x, lo, hi)
            if c <= best:
                best = c
            else:
                x[j] -= d
        if best == 0:
            break
    if best:
        raise CaseError(f"step {net_a} -> {net_b}: no samples found")
    _, rest_b = sums(x)
    s_b = max(rest_b - MAG_MAX, min(rest_b + MAG_MAX, want_b))
    s_b = max(b_lo, min(b_hi, s_b))
    x[15] = (s_b - rest_b) * sign[0]
    return x, thr_a, s_b - net_b


_BUILDERS = {"flag": _flag, "decide": _decide, "startup": _startup, "power": _power, "recovery": _recovery}


# ------------------------------------------------------------------- writers

def sample_bits(v: int) -> list[int]:
    """Signed value -> [sign, d2, d1, d0]."""
    if not -MAG_MAX <= v <= MAG_MAX:
        raise CaseError(f"sample {v} out of -7..7")
    mag = abs(v)
    return [1 if v < 0 else 0, (mag >> 2) & 1, (mag >> 1) & 1, mag & 1]


def dsource_text(stim: Stimulus) -> str:
    """d_source vectors, one line per change, at the falling edge before each
    rising edge: columns zero (a constant 0 that pads the logic's input
    word), rst_n, sample_in[3:0], thresh_in[6:0], code[14:0]
    (each bus MSB first).  rst_n rises half way through the low phase before
    the first edge after release; it starts high and falls at 5 ns."""
    lines = [f"* {stim.title}: generated by scitap.stimulus, do not edit",
             "* time zero rst_n s3 s2 s1 s0 t6..t0 c14..c0 (zero pads the logic's input word)"]
    code_str = " ".join(f"{b}s" for b in reversed(stim.code))
    # rst_n starts high and falls at 5 ns, so that the logic's asynchronous
    # reset sees a falling edge (a reset held low from time 0 may not)
    lines.append(f"0.0n 0s 1s {' '.join(['0s'] * 11)} {code_str}")
    for n, c in enumerate(stim.chips):
        t = max(5.0, n * PERIOD_NS - 50.0)
        sbits = " ".join(f"{b}s" for b in sample_bits(c.sample))
        tbits = " ".join(f"{(c.thresh >> i) & 1}s" for i in range(6, -1, -1))
        release = not c.rst and n > 0 and stim.chips[n - 1].rst
        if release:
            # rst_n rises half way through the low phase before this edge
            lines.append(f"{t:.1f}n 0s 0s {sbits} {tbits} {code_str}")
            lines.append(f"{n * PERIOD_NS - 25.0:.1f}n 0s 1s {sbits} {tbits} {code_str}")
        else:
            lines.append(f"{t:.1f}n 0s {0 if c.rst else 1}s {sbits} {tbits} {code_str}")
    return "\n".join(lines) + "\n"


def expect_text(stim: Stimulus) -> str:
    """One line per chip: chip, ideal sum, threshold, expected decision,
    the kind of the chip, and for the flag test the expected flag one chip
    later."""
    sums = stim.sums()
    lines = [f"# {stim.title}: generated by scitap.stimulus, do not edit",
             f"# kind={stim.kind} chips={len(stim.chips)} release_edge={stim.reset_release_edge}"
             f" aligned={stim.aligned_chip if stim.aligned_chip is not None else -1}",
             "# chip sum thresh dec kind"]
    for n, c in enumerate(stim.chips):
        judged = not c.rst
        dec = int(sums[n] > c.thresh) if judged else 0
        lines.append(f"{n} {sums[n]} {c.thresh} {dec} {c.kind if judged else '-'}")
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: python3 -m scitap.stimulus CASE.toml OUTDIR", file=sys.stderr)
        return 2
    case_path, out = Path(argv[1]), Path(argv[2])
    stim = build(load_case(case_path))
    out.mkdir(parents=True, exist_ok=True)
    stem = case_path.stem
    (out / f"{stem}.dsrc").write_text(dsource_text(stim))
    (out / f"{stem}.expect").write_text(expect_text(stim))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
