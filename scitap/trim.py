"""The single trim, and the benches that reuse it.

    python3 -m scitap.trim fullscale
        the trim search, then pos_err_units and neg_err_units at the corner
    python3 -m scitap.trim run DECK --measure BENCH --expect FILE
        the trim search, then DECK with those codes, then scitap.measure

Run by signoff as command benches: $SIGNOFF_HEADER (models, corner, seed,
corner parameters) and $SIGNOFF_NETLIST (the cells) are included in every
deck written here; the decks run in $SIGNOFF_DIR.

The search (architecture.md, benches, fullscale): at the corner's process and
mismatch sample but at 27 C and 1.8 V (vdda and vdd_logic), trim_p is the code
whose all-taps-at-+7 sum, threshold 0, is nearest +105 units, and trim_n the
code whose all-at--7 sum is nearest -105.  The sum is the array's current into
the wire, read by a 0 V source between the array's wire pin and the wire,
which the regulated cascode holds; the latch loads x and y.  Every code is
tried (32 each way): the search needs no monotonic trim.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from scitap import measure

UNIT = 0.5e-6
FULL_SCALE = 105
CODES = range(32)
CELL_FILES = re.compile(r"(?im)^\s*\.include\s+\S*/spice/scitap_(bias|tap|array|dac|rgc|latch)\.sp\s*$")


class TrimError(RuntimeError):
    """A simulation that gave no answer."""


def _env(name: str) -> str:
    val = os.environ.get(name)
    if not val:
        raise TrimError(f"${name} is not set: run under signoff")
    return val


def fixture() -> str:
    """The blocks joined as in scitap_core, with static logic inputs and a
    0 V source on the array's wire pin."""
    pon = " ".join("pa" for _ in range(45))
    non = " ".join("na" for _ in range(45))
    thr = " ".join("0" for _ in range(7))
    trims = " ".join(f"tp{i}" for i in range(5)) + " " + " ".join(f"tn{i}" for i in range(5))
    lines = [
        ".param trimp_code=16 trimn_code=16 pon_on=0 non_on=0",
        ".func trimbit(c, i) {floor(c / pow(2, i)) - 2 * floor(c / pow(2, i + 1))}",
        "Vdda vdda 0 {vdd}",
        # reference current: a pfet mirror from vdda, as in benches/core_tb.inc
        "Erefsup vrefsup 0 vdda 0 1",
        "XPref1 gref gref vrefsup vrefsup sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Iref0 gref 0 5u",
        "XPref2 iref gref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Vpa pa_s 0 {vdd_logic * pon_on}",
        "Rpa pa_s pa 1k",
        "Vna na_s 0 {vdd_logic * non_on}",
        "Rna na_s na 1k",
        "Vclk clk 0 {vdd_logic}",
    ]
    for side, p in (("p", "tp"), ("n", "tn")):
        for i in range(5):
            lines.append(f"Vt{side}{i} {p}{i} 0 {{vdd_logic * trimbit(trim{side}_code, {i})}}")
    lines += [
        f"Xbias vdda 0 iref 0 0 {trims} vbp vcp vbn vcn vbb scitap_bias",
        f"Xarray vdda 0 0 wa dump_p dump_n vbp vcp vbn vcn {pon} {non} scitap_array",
        "Vmeas wa wire 0",
        f"Xdac vdda 0 0 wire dump_n vbn vcn {thr} scitap_dac",
        "Xrgc vdda 0 0 wire x y vbp vcp vbn vcn vbb scitap_rgc",
        "Xlatch vdda 0 0 clk x y dec scitap_latch",
    ]
    return "\n".join(lines)


def run_ngspice(deck_text: str, name: str, workdir: Path) -> str:
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0 or re.search(r"(?im)^\s*error|fatal", log):
        raise TrimError(f"ngspice failed on {deck}: see {name}.log")
    return log


def _header() -> str:
    return (f".include {_env('SIGNOFF_HEADER')}\n.include {_env('SIGNOFF_NETLIST')}\n")


def search(workdir: Path) -> tuple[int, int, dict]:
    """Both trim codes at 27 C and 1.8 V; returns them and every sum tried."""
    ctl = ["set num_threads=1"]
    for side, on in (("p", "pon_on"), ("n", "non_on")):
        for c in CODES:
            ctl += [f"alterparam trim{side}_code={c}", f"alterparam {on}=1",
                    f"alterparam {'non_on' if on == 'pon_on' else 'pon_on'}=0",
                    "alterparam vdd=1.8", "alterparam vdd_logic=1.8", "reset",
                    # .temp comes back with every reset: set 27 C after it
                    "option temp=27", "op", "let iw = i(vmeas)", f'echo "SUM {side} {c} $&iw"']
    text = "Scitap trim search\n" + _header() + fixture() + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    log = run_ngspice(text, "trim_search", workdir)
    sums = {"p": {}, "n": {}}
    for m in re.finditer(r"(?m)^SUM ([pn]) (\d+) (\S+)\s*$", log):
        sums[m[1]][int(m[2])] = float(m[3]) / UNIT
    for side in "pn":
        if sorted(sums[side]) != list(CODES):
            raise TrimError(f"trim search: {len(sums[side])} of 32 {side} codes gave a sum")
    code_p = pick(sums["p"], +FULL_SCALE)
    code_n = pick(sums["n"], -FULL_SCALE)
    return code_p, code_n, sums


def pick(sums: dict[int, float], target: float) -> int:
    """The code whose sum is nearest target; on a tie, the code nearer 16."""
    if not sums:
        raise TrimError("no sums to pick from")
    return min(sums, key=lambda c: (abs(sums[c] - target), abs(c - 16)))


def fullscale(workdir: Path) -> dict[str, float]:
    code_p, code_n, _ = search(workdir)
    ctl = ["set num_threads=1"]
    for side, pon, non in (("p", 1, 0), ("n", 0, 1)):
        ctl += [f"alterparam trimp_code={code_p}", f"alterparam trimn_code={code_n}",
                f"alterparam pon_on={pon}", f"alterparam non_on={non}", "reset", "op",
                "let iw = i(vmeas)", f'echo "FS {side} $&iw"']
    text = "Scitap full scale at the corner\n" + _header() + fixture() + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    log = run_ngspice(text, "fullscale", workdir)
    got = {m[1]: float(m[2]) / UNIT for m in re.finditer(r"(?m)^FS ([pn]) (\S+)\s*$", log)}
    if set(got) != {"p", "n"}:
        raise TrimError("full-scale run gave no sum")
    return {"pos_err_units": got["p"] - FULL_SCALE, "neg_err_units": got["n"] + FULL_SCALE,
            "trimp_code": code_p, "trimn_code": code_n}


def deck_with_trim(deck: Path, code_p: int, code_n: int, root: Path) -> str:
    """A bench deck with the trim codes set and the cells taken from
    $SIGNOFF_NETLIST in place of the deck's own includes of the cell files."""
    text = deck.read_text()
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), text)
    lines = text.split("\n")
    body = CELL_FILES.sub("", "\n".join(lines[1:]))
    return (f"{lines[0]}\n{_header()}.param trimp_code={code_p} trimn_code={code_n}\n{body}")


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
        workdir = Path(_env("SIGNOFF_DIR"))
        if args.what == "fullscale":
            for key, val in fullscale(workdir).items():
                print(f"{key} = {val:.6g}" if isinstance(val, float) else f"{key} = {val}")
            return 0
        code_p, code_n, _ = search(workdir)
        print(f"trimp_code = {code_p}")
        print(f"trimn_code = {code_n}")
        run_ngspice(deck_with_trim(Path(args.deck), code_p, code_n, Path.cwd()), "bench", workdir)
        sys.stdout.flush()
        return measure.main([args.measure, args.expect, "--dir", str(workdir)])
    except (TrimError, OSError) as err:
        print(f"trim error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
