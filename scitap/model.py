from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from scitap import ngspice, trim
from scitap.stimulus import CODE_TIME_ORDER, code_bits

UNIT = trim.UNIT
FULL_SCALE = trim.FULL_SCALE
TAPS = 15
MAG_BITS = 3
THR_BITS = 7
MAG_MAX = 2 ** MAG_BITS - 1
THR_MAX = 2 ** THR_BITS - 1
CODE = np.array(code_bits(), dtype=np.int64)
PATTERN_SALT = 0x5C17A9
PARAMS_FILE = "model_params.json"

# datasheet setting of the quantiser and threshold (doc/design-notes.md, Error model)
QUANT_STEP_SIGMA = 0.5
THRESHOLD_UNITS = 26
FRAME_CHIPS = 60
SNR_DB = 2.0
MC_FRAMES = 20000
MC_SALT = 0xD37EC7


class ModelError(RuntimeError):
    """A parameter file or a simulation that gives no usable answer."""


@dataclass
class Params:
    """The error model's parameters, all currents in units of I_unit."""
    g_p: float
    g_n: float
    e_p: np.ndarray
    e_n: np.ndarray
    e_dac: np.ndarray
    i_0: float
    offset: float
    noise_rms: float
    info: dict = field(default_factory=dict)

    @classmethod
    def ideal(cls) -> "Params":
        """Unit gains, no cell error, no baseline, offset or noise."""
        return cls(1.0, 1.0, np.zeros((TAPS, MAG_BITS)), np.zeros((TAPS, MAG_BITS)),
                   np.zeros(THR_BITS), 0.0, 0.0, 0.0)


# --- parameter file ----------------------------------------------------------

SCALARS = ("g_p", "g_n", "i_0", "offset", "noise_rms")
ARRAYS = {"e_p": (TAPS, MAG_BITS), "e_n": (TAPS, MAG_BITS), "e_dac": (THR_BITS,)}


def save_params(p: Params, path: Path) -> None:
    """Write the parameters as JSON."""
    data = {k: float(getattr(p, k)) for k in SCALARS}
    data.update({k: getattr(p, k).tolist() for k in ARRAYS})
    data["info"] = p.info
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load_params(path: Path) -> Params:
    """Read a parameter file; a missing, garbled or incomplete one fails."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as err:
        raise ModelError(f"parameter file {path}: {err}") from None
    if not isinstance(data, dict):
        raise ModelError(f"parameter file {path}: not a table")
    vals = {}
    for k in SCALARS:
        v = data.get(k)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ModelError(f"parameter file {path}: {k} missing or not a number")
        vals[k] = float(v)
    for k, shape in ARRAYS.items():
        try:
            arr = np.array(data[k], dtype=float)
        except (KeyError, ValueError, TypeError):
            raise ModelError(f"parameter file {path}: {k} missing or not numbers") from None
        if arr.shape != shape or not np.all(np.isfinite(arr)):
            raise ModelError(f"parameter file {path}: {k} is not {shape} finite numbers")
        vals[k] = arr
    if vals["g_p"] <= 0 or vals["g_n"] <= 0 or vals["noise_rms"] < 0:
        raise ModelError(f"parameter file {path}: a gain or the noise out of range")
    info = data.get("info", {})
    return Params(info=info if isinstance(info, dict) else {}, **vals)


# --- the equations -----------------------------------------------------------

def tap_signs(sign: np.ndarray, code: np.ndarray = CODE) -> np.ndarray:
    """t_k = sign_k XOR c_k: 0 steers tap k's cells to the P side."""
    return np.bitwise_xor(np.asarray(sign, dtype=np.int64), code)


def mag_bits(mag: np.ndarray) -> np.ndarray:
    """b_ki: bit i of magnitude m_k, shape (..., TAPS, MAG_BITS)."""
    mag = np.asarray(mag, dtype=np.int64)
    if np.any((mag < 0) | (mag > MAG_MAX)):
        raise ModelError("a magnitude outside 0..7")
    return (mag[..., None] >> np.arange(MAG_BITS)) & 1


def thr_bits(thr: np.ndarray) -> np.ndarray:
    """d_j: bit j of the threshold, shape (..., THR_BITS)."""
    thr = np.asarray(thr, dtype=np.int64)
    if np.any((thr < 0) | (thr > THR_MAX)):
        raise ModelError("a threshold outside 0..127")
    return (thr[..., None] >> np.arange(THR_BITS)) & 1


def summed_current(p: Params, sign, mag, thr=0, code: np.ndarray = CODE) -> np.ndarray:
    """I = I_0 + sum_k,i b_ki 2^i [(1 - t_k) G_P (1 + e_P,ki) - t_k G_N (1 + e_N,ki)]
         - sum_j d_j 2^j G_N (1 + e_D,j), in units."""
    t = tap_signs(sign, code)[..., None]
    b = mag_bits(mag)
    w = 2.0 ** np.arange(MAG_BITS)
    i_p = ((1 - t) * b * w * p.g_p * (1 + p.e_p)).sum(axis=(-2, -1))
    i_n = (t * b * w * p.g_n * (1 + p.e_n)).sum(axis=(-2, -1))
    i_dac = (thr_bits(thr) * 2.0 ** np.arange(THR_BITS) * p.g_n * (1 + p.e_dac)).sum(axis=-1)
    return p.i_0 + i_p - i_n - i_dac


def decide(p: Params, current: np.ndarray, rng: np.random.Generator) -> np.ndarray:
    """dec = 1 where I > V_os + n, n drawn from N(0, sigma_n)."""
    current = np.asarray(current, dtype=float)
    return current > p.offset + p.noise_rms * rng.standard_normal(current.shape)


def ideal_sum(sign, mag, code: np.ndarray = CODE) -> np.ndarray:
    """The window sum with no error: sum_k (1 - 2 t_k) m_k."""
    return ((1 - 2 * tap_signs(sign, code)) * np.asarray(mag)).sum(axis=-1)


def worst_difference_pct(model, transistors) -> float:
    """max |I_model - I_transistors| over the patterns, in % of full scale."""
    a = np.asarray(model, dtype=float)
    b = np.asarray(transistors, dtype=float)
    if a.shape != b.shape or a.size == 0:
        raise ModelError(f"{a.size} model values against {b.size} transistor values")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ModelError("a current that is not a number")
    return float(np.max(np.abs(a - b)) / FULL_SCALE * 100)


# --- cell errors from the block runs ----------------------------------------

def cell_params(i_cells_p, i_cells_n, i_dac, i_0: float, fs_p: float, fs_n: float) -> dict:
    """G_P = FS_P / 105 and G_N = |FS_N| / 105 (trimmed full scales);
    e = I_cell / (2^i G) - 1, each cell's own current less the baseline."""
    g_p, g_n = fs_p / FULL_SCALE, -fs_n / FULL_SCALE
    if g_p <= 0 or g_n <= 0:
        raise ModelError(f"full scales of the wrong sign: {fs_p}, {fs_n}")
    w = 2.0 ** np.arange(MAG_BITS)
    e_p = (np.asarray(i_cells_p) - i_0) / (w * g_p) - 1
    e_n = -(np.asarray(i_cells_n) - i_0) / (w * g_n) - 1
    e_dac = -(np.asarray(i_dac) - i_0) / (2.0 ** np.arange(THR_BITS) * g_n) - 1
    return {"g_p": g_p, "g_n": g_n, "e_p": e_p, "e_n": e_n, "e_dac": e_dac}


# --- noise -------------------------------------------------------------------

def integrated_rms(freq, density) -> float:
    """sqrt of the trapezoid integral of density^2 over freq."""
    f = np.asarray(freq, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.size < 2 or f.shape != s.shape or not np.all(np.isfinite(s)) or np.any(np.diff(f) <= 0):
        raise ModelError("a noise spectrum that can't be integrated")
    return float(math.sqrt(np.sum((s[1:] ** 2 + s[:-1] ** 2) / 2 * np.diff(f))))


def band_rms(freq, density, f_hi: float) -> float:
    """integrated_rms from the first frequency up to f_hi, the density
    interpolated at f_hi."""
    f = np.asarray(freq, dtype=float)
    s = np.asarray(density, dtype=float)
    if not f[0] < f_hi <= f[-1]:
        raise ModelError(f"band edge {f_hi:g} Hz outside the spectrum")
    keep = f < f_hi
    return integrated_rms(np.append(f[keep], f_hi), np.append(s[keep], np.interp(f_hi, f, s)))


def read_wrdata(path: Path, columns: int) -> np.ndarray:
    """ngspice wrdata: pairs of (scale, value) columns; returns the scale
    and the values, shape (columns + 1, n)."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError) as err:
        raise ModelError(f"noise data {path}: {err}") from None
    if data.ndim != 2 or data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise ModelError(f"noise data {path}: not {columns} columns")
    return np.vstack([data[:, 0]] + [data[:, 2 * c + 1] for c in range(columns)])


# --- tap patterns ------------------------------------------------------------

@dataclass
class Pattern:
    sign: np.ndarray
    mag: np.ndarray
    thr: int


def patterns(seed: int, n_random: int = 20) -> list[Pattern]:
    """All taps +7 and all -7 (threshold 0), one window near +100 and one
    near -100 units, then n_random random windows with random thresholds;
    seeded from the run's seed and a constant."""
    rng = np.random.default_rng([seed, PATTERN_SALT])
    out = []
    for want in (+1, -1):
        sign = (CODE if want > 0 else 1 - CODE).copy()
        out.append(Pattern(sign, np.full(TAPS, MAG_MAX), 0))
    for want in (+1, -1):
        while True:
            mag = rng.integers(5, MAG_MAX + 1, TAPS)
            sign = (CODE if want > 0 else 1 - CODE).copy()
            if 95 <= abs(int(ideal_sum(sign, mag))) <= 104:
                break
        out.append(Pattern(sign, mag, int(rng.integers(0, 8))))
    for _ in range(n_random):
        mag = rng.integers(0, MAG_MAX + 1, TAPS)
        sign = rng.integers(0, 2, TAPS)
        out.append(Pattern(sign, mag, int(rng.integers(0, THR_MAX + 1))))
    return out


# --- the transistor fixture --------------------------------------------------

def fixture(code_p: int, code_n: int) -> str:
    """The blocks joined as in scitap_core (scitap.trim.fixture's order, so
    that a sample's mismatch draws match), with one 0/1 logic source per
    cell bit (cp_k_i, cn_k_i, cd_j, each through 1k), the trim codes as
    static bits, a 0 V source vsum between the wire and the input stage,
    a DC current iin into the wire, and a clock that is high at DC (the
    latch equalised) and runs at 10 MHz in a transient."""
    lines = [
        *trim.supplies(),
        "Vclk clk_s 0 PULSE({vdd_logic} 0 50n 1n 1n 49n 100n)",
        "Rclk clk_s clk 1k",
        "Iin 0 wire dc 0 ac 1",
    ]
    for side, bits, count in (("p", MAG_BITS, TAPS), ("n", MAG_BITS, TAPS), ("d", THR_BITS, 1)):
        for k in range(count):
            for i in range(bits):
                name = f"c{side}{k}_{i}" if side != "d" else f"cd{i}"
                lines.append(f"V{name} {name}_s 0 0")
                lines.append(f"R{name} {name}_s {name} 1k")
    for side, code in (("p", code_p), ("n", code_n)):
        for i in range(5):
            lines.append(f"Vt{side}{i} t{side}{i} 0 {{vdd_logic * {(code >> i) & 1}}}")
    pon = " ".join(f"cp{k}_{i}" for k in range(TAPS) for i in range(MAG_BITS))
    non = " ".join(f"cn{k}_{i}" for k in range(TAPS) for i in range(MAG_BITS))
    thr = " ".join(f"cd{j}" for j in range(THR_BITS))
    lines += [
        f"Xbias vdda 0 iref 0 0 {trim.TRIM_PINS} vbp vcp vbn vcn vbb scitap_bias",
        f"Xarray vdda 0 0 wire dump_p dump_n vbp vcp vbn vcn {pon} {non} scitap_array",
        f"Xdac vdda 0 0 wire dump_n vbn vcn {thr} scitap_dac",
        "Vsum wire wr 0",
        "Xrgc vdda 0 0 wr x y vbp vcp vbn vcn vbb scitap_rgc",
        "Xlatch vdda 0 0 clk x y dec scitap_latch",
    ]
    return "\n".join(lines)


def set_inputs(sign=None, mag=None, thr: int = 0, only: str | None = None, level: float = 1.8) -> list[str]:
    """alter lines for every cell source: a pattern (sign, mag, thr), or one
    source alone (only), or every cell dumped."""
    on = set()
    if only is not None:
        on.add(only)
    elif sign is not None:
        t = tap_signs(sign)
        b = mag_bits(mag)
        for k in range(TAPS):
            for i in range(MAG_BITS):
                if b[k, i]:
                    on.add(f"c{'n' if t[k] else 'p'}{k}_{i}")
        on |= {f"cd{j}" for j in range(THR_BITS) if (thr >> j) & 1}
    names = [f"c{s}{k}_{i}" for s in "pn" for k in range(TAPS) for i in range(MAG_BITS)]
    names += [f"cd{j}" for j in range(THR_BITS)]
    return [f"alter v{n} dc={level if n in on else 0}" for n in names]


def op_lines(tag: str, alters: list[str], more: list[str] = ()) -> list[str]:
    """One operating point, its summed current echoed in amperes."""
    return [*alters, "op", "let s = i(vsum)", f'echo "{tag} $&s"', *more, "destroy all"]


def read_tagged(log: str) -> dict[str, float]:
    """The "TAG value" lines of a run; a garbled or repeated line fails."""
    out = {}
    for line in log.splitlines():
        m = re.fullmatch(r"(BASE|CELL_\S+|PAT_\d+|OFFSET|H0)\s+(\S+)\s*", line)
        if not m:
            continue
        if m[1] in out or not ngspice.is_number(m[2]):
            raise ModelError(f"unreadable or repeated line: {line!r}")
        out[m[1]] = float(m[2])
    return out


def offset_control() -> list[str]:
    """Bisection of the input current at which dec turns to 1, as
    benches/offset.sp but 7 trials of 2 clocks, in one transient stopped at
    each trial's end, iin changed by alter, resumed; every cell dumped."""
    return [
        "save v(dec) v(vdda)",
        "set lov = -8", "set hiv = 8", 'set midv = "0"', "alter iin dc = 0",
        "stop when time > 200n", "tran 0.1n 1400n 0 0.5n",
        "let t = 1",
        "while t <= 7",
        "  let tr = t * 200e-9 - 10e-9", "  let dv = -1",
        "  meas tran dv FIND v(dec) AT=$&tr",
        "  let vh = v(vdda)[0]/2",
        "  if dv > vh", '    set hiv = "$midv"', "  else", '    set lov = "$midv"', "  end",
        '  echo "trial iin_u $midv dec $&dv"',
        "  if t < 7",
        "    let lo = $lov", "    let hi = $hiv", "    let mid = (lo + hi)/2", '    set midv = "$&mid"',
        "    let iin_a = mid * 0.5e-6", "    alter iin dc = $&iin_a", "    delete all",
        "    let tn = (t + 1) * 200e-9", "    stop when time > $&tn", "    resume",
        "  end",
        "  let t = t + 1",
        "end",
        "let lo = $lov", "let hi = $hiv", "let off = (lo + hi)/2",
        "if lo < -7.99", "  let off = 99", "end", "if hi > 7.99", "  let off = 99", "end",
        'echo "OFFSET $&off"',
    ]


# Two runs at the corner, on the same fixture and draws.  From a cold start
# each operating point falls back to gmin stepping (doc/design-notes.md,
# Simulation time).  The first run takes the operating points far from the
# baseline that way: the baseline (every cell dumped), the DAC bits of 8 to
# 64 units and the patterns.  The baseline's voltages on the lines between
# the blocks are the nodesets of the second run, whose operating points
# (each tap cell and DAC bit of at most 4 units alone) then converge by
# Newton alone in about 30 iterations.  ngspice visits every node for each
# nodeset at each iteration that holds them, so the nodesets are these 11
# lines, the bias's nr and pm and the DAC's three power-down logic nodes,
# and no more: held at every net of the bias, input stage and latch as
# well, the same iterations took three times as long.  Without nr and pm,
# Newton cycled at tt samples 1 and 2 and ff_hot sample 1 (.ci/run on
# a76bc06), without the DAC's nodes at ss_cold sample 2 (.ci/run on
# 8f99960), and each operating point fell back to gmin stepping, 4.5 s in
# place of 0.5 s.
SEED_NETS = ("vbp", "vcp", "vbn", "vcn", "vbb", "wire", "wr", "x", "y", "dump_p", "dump_n",
             "xbias.nr", "xbias.pm", "xdac.vsw", "xdac.pdb_l", "xdac.pdt_l")
SEED_FILE = "seed_op.txt"
NEAR_BITS = range(3)            # DAC bits of 1, 2 and 4 units: from the nodesets
FAR_BITS = range(3, THR_BITS)   # 8 to 64 units: from cold
# with the nodesets: Newton first (dynamic gmin stepping, the fallback,
# drops them); larger gmin steps should it fall back
NODESET_OPTIONS = ("option gminfactor=30",)


def read_print_all(path: Path) -> dict[str, float]:
    """The "name = value" lines of ngspice's print all; a garbled line or
    a missing file fails."""
    if not path.is_file():
        raise ModelError(f"{path.name} is missing: the baseline's operating point was not written")
    out = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not m or not ngspice.is_number(m[2]):
            raise ModelError(f"unreadable line in {path.name}: {line!r}")
        out[m[1]] = float(m[2])
    return out


def seed_nodesets(values: dict[str, float]) -> list[str]:
    """.nodeset lines for the lines between the blocks (SEED_NETS), at the
    baseline's voltages; each must be in the baseline."""
    missing = [n for n in SEED_NETS if n not in values]
    if missing:
        raise ModelError(f"the baseline's operating point has no {', '.join(missing)}")
    return [f".nodeset v({n})={values[n]:.9g}" for n in SEED_NETS]


def model_deck(title: str, code_p: int, code_n: int, ctl: list[str], nodesets: list[str] = ()) -> str:
    """The fixture, the nodesets and the poly resistor, then ctl."""
    return (f"Scitap error model: {title}\n" + ngspice.header() + fixture(code_p, code_n) + "\n"
            + "".join(n + "\n" for n in nodesets) + POLY + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n")


def need_tags(got: dict, need: list[str], run: str) -> None:
    missing = [k for k in need if k not in got]
    if missing:
        raise ModelError(f"{run} gave no {', '.join(missing[:5])}")


def far_run(workdir: Path, code_p: int, code_n: int, pats: list[Pattern], level: float) -> dict:
    """The first run: the baseline, whose operating point is written out,
    each DAC bit alone and the patterns, each from cold.  Returns the tagged
    currents and the second run's nodesets."""
    ctl = ["set num_threads=1", *ngspice.OP_OPTIONS]
    ctl += op_lines("BASE", set_inputs(level=level), [f"print all > {SEED_FILE}"])
    for j in FAR_BITS:
        ctl += op_lines(f"CELL_d{j}", set_inputs(only=f"cd{j}", level=level))
    for n, pat in enumerate(pats):
        ctl += op_lines(f"PAT_{n}", set_inputs(pat.sign, pat.mag, pat.thr, level=level))
    got = read_tagged(ngspice.run(model_deck("baseline, DAC bits and patterns", code_p, code_n, ctl),
                                  "model_far", workdir))
    need_tags(got, ["BASE"] + [f"CELL_d{j}" for j in FAR_BITS] + [f"PAT_{n}" for n in range(len(pats))],
              "model_far")
    got["nodesets"] = seed_nodesets(read_print_all(workdir / SEED_FILE))
    return got


def cells_run(workdir: Path, code_p: int, code_n: int, level: float, nodesets: list[str]) -> dict:
    """The second run, from the baseline's nodesets: each tap cell alone,
    the offset bisection, then with every cell dumped the noise of the
    input stage and latch and the poly resistor's noise check.  Returns the
    tagged currents, the noise figures and the poly resistor's noise
    against 4kTR."""
    ctl = ["set num_threads=1", *NODESET_OPTIONS]
    first = ["let rr = v(rpoly) / 1e-6", 'echo "RPOLY $&rr"']
    for s in "pn":
        for k in range(TAPS):
            for i in range(MAG_BITS):
                ctl += op_lines(f"CELL_{s}{k}_{i}", set_inputs(only=f"c{s}{k}_{i}", level=level), first)
                first = []
    for j in NEAR_BITS:
        ctl += op_lines(f"CELL_d{j}", set_inputs(only=f"cd{j}", level=level))
    ctl += set_inputs(level=level) + offset_control()
    ctl += ["delete all", "destroy all", "alter iin dc = 0", *set_inputs(level=level), *noise_control()]
    log = ngspice.run(model_deck("cells, offset and noise", code_p, code_n, ctl, nodesets), "model_cells", workdir)
    got = read_tagged(log)
    need_tags(got, ["OFFSET"] + [f"CELL_{s}{k}_{i}" for s in "pn" for k in range(TAPS) for i in range(MAG_BITS)]
              + [f"CELL_d{j}" for j in NEAR_BITS],
              "model_cells")
    if got["OFFSET"] == 99:
        raise ModelError("the offset bisection's range -8..8 units did not bracket the offset")
    got["noise"] = noise_figures(workdir, log)
    got["poly"] = poly_ratio(log)
    return got


NOISE_F = (1e4, 1e10)
# every operating point of the fixture falls back to dynamic gmin stepping
# (doc/design-notes.md, Error model): larger gmin steps, and no direct
# Newton attempt first; the same currents to six digits


def noise_control() -> list[str]:
    """.noise of the input stage and latch at the operating point of the
    equalise phase (clk high, every cell dumped), output v(p) - v(q) of the
    latch's input pair and v(x) - v(y), input iin; then the poly resistor
    alone.  ngspice's default solver: KLU breaks .noise."""
    return ["option sparse", 'echo "NOISE START"',
            f"noise v(xlatch.p, xlatch.q) iin dec 20 {NOISE_F[0]:g} {NOISE_F[1]:g}",
            "setplot noise1", "wrdata noise_pq.txt onoise_spectrum inoise_spectrum",
            f"noise v(x, y) iin dec 20 {NOISE_F[0]:g} {NOISE_F[1]:g}",
            "setplot noise3", "wrdata noise_xy.txt onoise_spectrum inoise_spectrum",
            "noise v(rpoly) ipoly lin 2 1e3 2e3", "setplot noise5",
            "let dn = onoise_spectrum[0]", 'echo "NPOLY $&dn"']


def noise_figures(workdir: Path, log: str) -> dict:
    """The noise runs' figures; each .noise must have run on ngspice's
    default solver."""
    after = log.split("NOISE START", 1)
    solvers = set(re.findall(r"Using (\S+(?: \S+)?) as Direct Linear Solver", after[1] if len(after) == 2 else ""))
    if not solvers or any("KLU" in s for s in solvers):
        raise ModelError(f"the noise runs used {solvers or 'no solver line'}: .noise needs the default solver")
    out = {"solver": sorted(solvers)}
    f_xy, on_xy, in_xy = read_wrdata(workdir / "noise_xy.txt", 2)
    f_pq, on_pq, in_pq = read_wrdata(workdir / "noise_pq.txt", 2)
    h_xy = on_xy / in_xy
    f_3db = float(f_xy[np.argmax(h_xy < h_xy[0] / math.sqrt(2))])
    if f_3db <= f_xy[0]:
        raise ModelError("the input stage's bandwidth is not inside the noise run's range")
    out["xy_rms_units"] = integrated_rms(f_xy, on_xy) / h_xy[0] / UNIT
    out["f3db_xy_hz"] = f_3db
    out["nbw_hz"] = math.pi / 2 * f_3db
    out["pq_density_units_1mhz"] = float(np.interp(1e6, f_pq, in_pq) / UNIT)
    out["rms_units"] = band_rms(f_pq, in_pq, out["nbw_hz"]) / UNIT
    return out


# the kit's high-resistance poly makes thermal noise: one res_high_po_0p35
# (l=62, the input stage's booster resistor) fed by a current source, apart
# from the fixture, last so that the fixture's devices keep their draws
POLY = "Ipoly 0 rpoly dc 1u ac 1\nXRpoly rpoly 0 0 sky130_fd_pr__res_high_po_0p35 l=62"


def poly_ratio(log: str) -> float:
    """The poly resistor's noise density at 1 kHz against sqrt(4kTR)."""
    vals = dict(re.findall(r"(?m)^(RPOLY|NPOLY) (\S+)\s*$", log))
    if set(vals) != {"RPOLY", "NPOLY"} or not all(ngspice.is_number(v) for v in vals.values()):
        raise ModelError("the poly resistor's noise check gave no figure")
    temp = float(ngspice.env("SIGNOFF_TEMP")) + 273.15
    return float(vals["NPOLY"]) / math.sqrt(4 * 1.380649e-23 * temp * float(vals["RPOLY"]))


# --- detection ---------------------------------------------------------------

def quantise(r: np.ndarray, step: float) -> tuple[np.ndarray, np.ndarray]:
    """4-bit signed magnitude: sign = r < 0, m = min(7, round(|r| / step))."""
    return (r < 0).astype(np.int64), np.minimum(MAG_MAX, np.floor(np.abs(r) / step + 0.5)).astype(np.int64)


def chip_stream(frames: int, snr_db: float, rng: np.random.Generator, amplitude: float | None = None,
                noise: float = 1.0):
    """Frames of FRAME_CHIPS chips, each starting with the 15-chip echo
    (chip value +1 for code chip 0, -1 for 1, times A) and then noise
    alone, in white Gaussian noise of rms 1 (or noise); A = 10^(SNR/20).  TAPS - 1
    chips of noise come first, so that every window is full.  Returns the
    samples and, for every window, its chip's place in its frame (the
    aligned chip is TAPS - 1)."""
    a = 10 ** (snr_db / 20) if amplitude is None else amplitude
    chips = 1 - 2 * np.array([int(c) for c in CODE_TIME_ORDER])
    frame = np.zeros(FRAME_CHIPS)
    frame[:TAPS] = a * chips
    r = np.concatenate([np.zeros(TAPS - 1), np.tile(frame, frames)])
    r = r + noise * rng.standard_normal(r.size)
    place = np.tile(np.arange(FRAME_CHIPS), frames)
    return r, place


def detection(p: Params, snr_db: float = SNR_DB, frames: int = MC_FRAMES, seed: int = 1,
              step: float = QUANT_STEP_SIGMA, threshold: int = THRESHOLD_UNITS,
              amplitude: float | None = None, noise: float = 1.0, chunk: int = 2000) -> dict:
    """Monte Carlo of the model's decisions on the sensor's chip stream:
    detect_prob = share of aligned chips flagged; false_per_chip = flags
    per chip at every other chip (noise alone and the echo's sidelobes),
    also given apart (noise_only, sidelobe)."""
    rng = np.random.default_rng([seed, MC_SALT, int(round(snr_db * 100)) & 0xFFFF])
    hits = {"aligned": 0, "sidelobe": 0, "noise": 0}
    counts = {"aligned": 0, "sidelobe": 0, "noise": 0}
    done = 0
    while done < frames:
        n = min(chunk, frames - done)
        r, place = chip_stream(n, snr_db, rng, amplitude, noise)
        sign, mag = quantise(r, step)
        win = np.lib.stride_tricks.sliding_window_view(np.arange(r.size), TAPS)[:, ::-1]
        dec = decide(p, summed_current(p, sign[win], mag[win], threshold), rng)
        kinds = {"aligned": place == TAPS - 1, "sidelobe": (place < 2 * TAPS - 1) & (place != TAPS - 1),
                 "noise": place >= 2 * TAPS - 1}
        for k, sel in kinds.items():
            hits[k] += int(dec[sel].sum())
            counts[k] += int(sel.sum())
        done += n
    others = counts["sidelobe"] + counts["noise"]
    return {"detect_prob": hits["aligned"] / counts["aligned"],
            "false_per_chip": (hits["sidelobe"] + hits["noise"]) / others,
            "false_noise_only": hits["noise"] / counts["noise"],
            "false_sidelobe": hits["sidelobe"] / counts["sidelobe"],
            "aligned_chips": counts["aligned"], "other_chips": others, "noise_chips": counts["noise"]}


# --- commands ----------------------------------------------------------------

def bench(workdir: Path) -> int:
    """The model bench: block runs, parameters, comparison, detection."""
    t0 = time.monotonic()
    seed = int(ngspice.env("SIGNOFF_SEED"))
    level = float(ngspice.env("SIGNOFF_VDD_LOGIC"))
    code_p, code_n, got = trim.search(workdir, at_corner=False)
    t_trim = time.monotonic() - t0
    pats = patterns(seed)
    far = far_run(workdir, code_p, code_n, pats, level)
    nodesets = far.pop("nodesets")
    cells = {**far, **cells_run(workdir, code_p, code_n, level, nodesets)}
    t_cells = time.monotonic() - t0 - t_trim
    noise, poly = cells["noise"], cells["poly"]
    if not 0.7 < poly < 1.3:
        raise ModelError(f"the poly resistor's noise is {poly:.3f} of 4kTR: .noise would read low")
    u = 1 / UNIT
    # the trimmed full scales at the corner: patterns 0 and 1, every tap at
    # +7 and at -7 with the threshold at 0
    fs_p, fs_n = cells["PAT_0"] * u, cells["PAT_1"] * u
    i_0 = cells["BASE"] * u
    i_p = np.array([[cells[f"CELL_p{k}_{i}"] * u for i in range(MAG_BITS)] for k in range(TAPS)])
    i_n = np.array([[cells[f"CELL_n{k}_{i}"] * u for i in range(MAG_BITS)] for k in range(TAPS)])
    i_d = np.array([cells[f"CELL_d{j}"] * u for j in range(THR_BITS)])
    noise_rms = noise["rms_units"]
    p = Params(**cell_params(i_p, i_n, i_d, i_0, fs_p, fs_n), i_0=i_0,
               offset=cells["OFFSET"] + i_0, noise_rms=noise_rms,
               info={"corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": seed,
                     "trimp_code": code_p, "trimn_code": code_n,
                     "fs_p_units": fs_p, "fs_n_units": fs_n,
                     "offset_iin_units": cells["OFFSET"], "noise": noise, "poly_noise_ratio": poly,
                     "nodesets": len(nodesets),
                     "seconds": {"trim": t_trim, "cells_offset_noise": t_cells}})
    save_params(p, workdir / PARAMS_FILE)
    p = load_params(workdir / PARAMS_FILE)
    model = np.array([summed_current(p, pat.sign, pat.mag, pat.thr) for pat in pats])
    meas = np.array([cells[f"PAT_{n}"] * u for n in range(len(pats))])
    lines = ["pattern ideal thr model transistors diff (units)"]
    for n, pat in enumerate(pats):
        lines.append(f"{n} {int(ideal_sum(pat.sign, pat.mag))} {pat.thr} {model[n]:.4f} {meas[n]:.4f} "
                     f"{model[n] - meas[n]:+.4f}")
    (workdir / "model_patterns.txt").write_text("\n".join(lines) + "\n")
    agree = worst_difference_pct(model, meas)
    det = detection(p, seed=seed)
    print(f"trimp_code = {code_p}")
    print(f"trimn_code = {code_n}")
    print(f"g_p = {p.g_p:.6f}")
    print(f"g_n = {p.g_n:.6f}")
    print(f"unit_sigma_pct = {100 * np.std(np.concatenate([p.e_p[:, 0], p.e_n[:, 0]])):.6g}")
    print(f"baseline_units = {p.i_0:.6g}")
    print(f"offset_units = {p.offset:.6g}")
    print(f"noise_units_rms = {p.noise_rms:.6g}")
    print(f"patterns = {len(pats)}")
    print(f"agree_pct = {agree:.6g}")
    print(f"detect_prob = {det['detect_prob']:.6g}")
    print(f"false_per_chip = {det['false_per_chip']:.6g}")
    print(f"false_noise_only = {det['false_noise_only']:.6g}")
    print(f"false_sidelobe = {det['false_sidelobe']:.6g}")
    print(f"mc_aligned_chips = {det['aligned_chips']}")
    print(f"mc_other_chips = {det['other_chips']}")
    print(f"run_seconds = {time.monotonic() - t0:.1f}")
    return 0


def curve(params: Path, out: Path, frames: int = 10000) -> None:
    """Detection probability and false flags per chip against chip SNR,
    from the model with one run's parameters."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    p = load_params(params)
    snrs = np.arange(-4.0, 8.01, 1.0)
    res = [detection(p, snr_db=s, frames=frames, seed=int(p.info.get("seed", 1))) for s in snrs]
    floor = 1 / res[0]["other_chips"]
    fig, (top, bot) = plt.subplots(2, 1, figsize=(5.0, 4.8), dpi=100, sharex=True)
    top.plot(snrs, [r["detect_prob"] for r in res], "o-", color="C0")
    top.axhline(0.9, color="k", lw=0.6, ls=":")
    top.set_ylabel("detection probability")
    top.set_ylim(0, 1.02)
    bot.plot(snrs, [max(r["false_per_chip"], floor) for r in res], "s-", color="C3",
             label="every chip but the aligned one")
    bot.plot(snrs, [max(r["false_noise_only"], floor) for r in res], "^--", color="C1",
             label="chips of noise alone")
    bot.axhline(1e-3, color="k", lw=0.6, ls=":")
    bot.set_yscale("log")
    bot.set_ylim(1e-5, 1e-2)
    bot.set_ylabel("false flags per chip")
    bot.set_xlabel("chip SNR (dB)")
    bot.legend(fontsize=7, loc="upper left")
    for ax in (top, bot):
        ax.grid(True, which="both", lw=0.3)
    top.set_title(f"Model, parameters of the model bench at {p.info.get('corner', '?')} sample "
                  f"{p.info.get('seed', '?')}\n(the five blocks extracted)\n"
                  f"quantiser step {QUANT_STEP_SIGMA} x noise rms, threshold {THRESHOLD_UNITS} units;\n"
                  f"{res[0]['aligned_chips']} echoes, {res[0]['other_chips']} other chips a point", fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="the error model: its bench and its detection curve")
    sub = ap.add_subparsers(dest="what", required=True)
    sub.add_parser("bench")
    c = sub.add_parser("curve")
    c.add_argument("params")
    c.add_argument("out")
    args = ap.parse_args(argv)
    try:
        if args.what == "bench":
            return bench(Path(ngspice.env("SIGNOFF_DIR")))
        curve(Path(args.params), Path(args.out))
        return 0
    except (ModelError, ngspice.SimError, OSError) as err:
        print(f"model error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
