from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from scitap import measure
from scitap.ngspice import OP_OPTIONS, SimError, bench_deck, corner, env, header, is_number, run

UNIT = 0.5e-6
FULL_SCALE = 105
CODES = range(32)


class TrimError(SimError):
    """A trim search that gave no answer."""


TRIM_PINS = " ".join(f"tp{i}" for i in range(5)) + " " + " ".join(f"tn{i}" for i in range(5))


def supplies() -> list[str]:
    """vdda and the logic level vlog at the corner's values, and the
    reference current, a pfet mirror from vdda as in benches/core_tb.inc:
    the first lines of every fixture, so that their devices draw their
    mismatch first."""
    return [
        "Vdda vdda 0 {vdd}",
        "Vlog vlog 0 {vdd_logic}",
        "Erefsup vrefsup 0 vdda 0 1",
        "XPref1 gref gref vrefsup vrefsup sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Iref0 gref 0 5u",
        "XPref2 iref gref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ]


def fixture() -> str:
    """The blocks joined as in scitap_core, with static logic inputs, the trim
    bits decoded from the code sources vcodep and vcoden, and a 0 V source
    (vmeas) on the array's wire pin.  The logic level is the source vlog, the
    analog supply vdda; both start at the corner's values."""
    pon = " ".join("pa" for _ in range(45))
    non = " ".join("na" for _ in range(45))
    thr = " ".join("0" for _ in range(7))
    lines = [
        *supplies(),
        # every P cell (pa) or every N cell (na) to the wire: 0 or 1 times the logic level
        "Vpon pon 0 0",
        "Bpa pa_s 0 V = v(vlog) * v(pon)",
        "Rpa pa_s pa 1k",
        "Vnon non 0 0",
        "Bna na_s 0 V = v(vlog) * v(non)",
        "Rna na_s na 1k",
        "Bclk clk 0 V = v(vlog)",
        "Vcodep codep 0 16",
        "Vcoden coden 0 16",
    ]
    for side, p in (("p", "tp"), ("n", "tn")):
        for i in range(5):
            # bit i of the code; the code sits on integers, 0.01 keeps floor clear of rounding
            lines.append(f"Bt{side}{i} {p}{i}_s 0 V = v(vlog) * (floor(v(code{side}) / {2**i} + 0.01)"
                         f" - 2 * floor(v(code{side}) / {2**(i + 1)} + 0.01))")
            lines.append(f"Rt{side}{i} {p}{i}_s {p}{i} 1k")
    lines += [
        f"Xbias vdda 0 iref 0 0 {TRIM_PINS} vbp vcp vbn vcn vbb scitap_bias",
        f"Xarray vdda 0 0 wa dump_p dump_n vbp vcp vbn vcn {pon} {non} scitap_array",
        "Vmeas wa wire 0",
        f"Xdac vdda 0 0 wire dump_n vbn vcn {thr} scitap_dac",
        "Xrgc vdda 0 0 wire x y vbp vcp vbn vcn vbb scitap_rgc",
        "Xlatch vdda 0 0 clk x y dec scitap_latch",
    ]
    return "\n".join(lines)


def search_control(side: str, target: float) -> list[str]:
    """ngspice control lines that bisect side's code (p or n) for the first
    code whose sum reaches target (on both sides the sum's size rises with
    the code), then read that code's two neighbours; every code read is
    echoed as "SUM side code units", the N side's sum negated.  The state
    lives in string variables: each op makes a new plot, and destroy all
    would take vectors made in it."""
    sign = 1 if side == "p" else -1
    read = [f"alter vcode{side} dc = $midv", "op", f"let s = {sign} * i(vmeas) / {UNIT}",
            f'echo "SUM {side} $midv $&s"']
    ctl = ["set lo = 0", "set hi = 31", "repeat 5", "destroy all",
           "let lov = $lo", "let hiv = $hi", "let mid = floor((lov + hiv) / 2)", 'set midv = "$&mid"',
           *read, f"if s < {target}", "let t = mid + 1", 'set lo = "$&t"', "else", 'set hi = "$midv"', "end",
           "end"]
    for step in ("- 1", "+ 1"):
        ctl += ["destroy all", f"let mid = $lo {step}", 'set midv = "$&mid"',
                "if mid >= 0", "if mid <= 31", *read, "end", "end"]
    return ctl + ["destroy all"]


def read_sums(log: str, tag: str) -> dict[str, dict[int, float]]:
    """The values echoed by search_control (tag "SUM", units) or by the
    corner run ("FS", amperes), signed as printed: {side: {code: value}}.  A garbled line, a code
    out of 0..31 or no sum for a side fails."""
    sums: dict[str, dict[int, float]] = {"p": {}, "n": {}}
    for line in log.splitlines():
        if not line.startswith(tag + " "):
            continue
        m = re.fullmatch(rf"{tag} ([pn]) (\S+) (\S+)\s*", line)
        if not m or not is_number(m[2]) or not is_number(m[3]):
            raise TrimError(f"unreadable line: {line!r}")
        code = round(float(m[2]))
        if abs(float(m[2]) - code) > 1e-6 or code not in CODES:
            raise TrimError(f"not a code: {line!r}")
        sums[m[1]][code] = float(m[3])
    for side in "pn":
        if not sums[side]:
            raise TrimError(f"no {tag} line for side {side}")
    return sums


def search(workdir: Path, at_corner: bool = True) -> tuple[int, int, dict]:
    """Both trim codes at 27 C and 1.8 V, then (at_corner) the full scale
    with them at the corner's supply and temperature, in a second run.
    Returns the codes and {"p"|"n": {code: units read}, "fs_p"|"fs_n":
    units at the corner, signed}.  The corner's currents are echoed in
    amperes, so that ngspice's six digits give 0.001 unit."""
    vdd, vdd_logic, temp = corner()
    ctl = ["set num_threads=1", *OP_OPTIONS, "alter vdda dc=1.8", "alter vlog dc=1.8", "option temp=27"]
    for side in "pn":
        other = "n" if side == "p" else "p"
        ctl += [f"alter v{side}on dc=1", f"alter v{other}on dc=0"] + search_control(side, FULL_SCALE)
    ctl += ["echo SEARCH DONE"]
    text = "Scitap trim search\n" + header() + fixture() + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    log = run(text, "trim_search", workdir)
    sums = read_sums(log, "SUM")
    code_p = pick(sums["p"], FULL_SCALE)
    code_n = pick(sums["n"], FULL_SCALE)
    if not at_corner:
        return code_p, code_n, {"p": sums["p"], "n": sums["n"]}
    ctl = ["set num_threads=1", *OP_OPTIONS, f"alter vcodep dc={code_p}", f"alter vcoden dc={code_n}",
           f"alter vdda dc={vdd}", f"alter vlog dc={vdd_logic}", f"option temp={temp}"]
    for side, code in (("p", code_p), ("n", code_n)):
        other = "n" if side == "p" else "p"
        ctl += [f"alter v{side}on dc=1", f"alter v{other}on dc=0", "op",
                "let s = i(vmeas)", f'echo "FS {side} {code} $&s"', "destroy all"]
    text = "Scitap full scale at the corner\n" + header() + fixture() + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    fs = read_sums(run(text, "fullscale", workdir), "FS")
    return code_p, code_n, {"p": sums["p"], "n": sums["n"], "fs_p": fs["p"][code_p] / UNIT, "fs_n": fs["n"][code_n] / UNIT}


def pick(sums: dict[int, float], target: float) -> int:
    """The code whose sum is nearest target; on a tie, the code nearer 16."""
    if not sums:
        raise TrimError("no sums to pick from")
    return min(sums, key=lambda c: (abs(sums[c] - target), abs(c - 16)))


def fullscale(workdir: Path) -> dict[str, float]:
    code_p, code_n, got = search(workdir)
    return {"pos_err_units": got["fs_p"] - FULL_SCALE, "neg_err_units": got["fs_n"] + FULL_SCALE,
            "trimp_code": code_p, "trimn_code": code_n}


def deck_with_trim(deck: Path, code_p: int, code_n: int, root: Path) -> str:
    """A bench deck with the trim codes set and the cells taken from
    $SIGNOFF_NETLIST in place of the deck's own includes of the cell files."""
    return bench_deck(deck, root, f".param trimp_code={code_p} trimn_code={code_n}\n")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="the single trim, and the benches that reuse it")
    sub = ap.add_subparsers(dest="what", required=True)
    sub.add_parser("fullscale")
    r = sub.add_parser("run")
    r.add_argument("deck")
    r.add_argument("--measure", required=True, choices=["decide", "recovery", "flag", "startup"])
    r.add_argument("--expect", required=True)
    args = ap.parse_args(argv)
    try:
        workdir = Path(env("SIGNOFF_DIR"))
        if args.what == "fullscale":
            for key, val in fullscale(workdir).items():
                print(f"{key} = {val:.6g}" if isinstance(val, float) else f"{key} = {val}")
            return 0
        code_p, code_n, _ = search(workdir)
        print(f"trimp_code = {code_p}")
        print(f"trimn_code = {code_n}")
        run(deck_with_trim(Path(args.deck), code_p, code_n, Path.cwd()), "bench", workdir)
        sys.stdout.flush()
        return measure.main([args.measure, args.expect, "--dir", str(workdir)])
    except (SimError, OSError) as err:
        print(f"trim error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
