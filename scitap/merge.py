from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from scitap.ngspice import spice_number

FET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
GEOMETRY = ("ad", "as", "pd", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(ValueError):
    """A netlist line that can't be read."""


def params(tokens: list[str], line: str) -> dict[str, float]:
    out = {}
    for tok in tokens:
        key, eq, val = tok.partition("=")
        try:
            out[key.lower()] = spice_number(val)
        except ValueError:
            raise MergeError(f"not a parameter {tok!r} in: {line}") from None
        if not eq:
            raise MergeError(f"not a parameter {tok!r} in: {line}")
    return out


def merge_fets(lines: list[str]) -> list[str]:
    """The MOSFETs of one flat subcircuit with those in parallel as one
    instance: same model, gate, bulk, w and l, and the same two diffusion
    nets in either order.  The instance keeps the first unit's name and
    drain/source order, has m = mult = the units' count (the kit's
    mismatch divides by sqrt(w*l*mult), so its spread is that of the
    units), and the units' mean areas and perimeters, each unit's taken in
    the first unit's order.  Every other line is kept, in place."""
    groups: dict[tuple, list] = {}
    out: list = []
    for line in lines:
        tok = line.split()
        if line.startswith("+"):
            raise MergeError(f"a continued line: {line}")
        if not tok or tok[0][0] not in "xX" or len(tok) < 6 or not FET.fullmatch(tok[5]):
            out.append(line)
            continue
        name, d, g, s, b, model = tok[:6]
        p = params(tok[6:], line)
        if "w" not in p or "l" not in p:
            raise MergeError(f"no w or l: {line}")
        if "m" in p or "mult" in p:
            raise MergeError(f"a unit with m or mult already: {line}")
        key = (model, g, b, p["w"], p["l"], frozenset((d, s)))
        if key not in groups:
            groups[key] = [name, d, g, s, b, model, []]
            out.append(key)
        first = groups[key]
        unit = {k: p.get(k if d == first[1] else SWAP[k], 0.0) for k in GEOMETRY}
        groups[key][6].append(unit)
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        name, d, g, s, b, model, units = groups[item]
        n = len(units)
        geo = " ".join(f"{k}={sum(u[k] for u in units) / n:.6g}" for k in GEOMETRY)
        merged.append(f"{name} {d} {g} {s} {b} {model} {geo} w={item[3]:g} l={item[4]:g} mult={n} m={n}")
    return merged


def merge_netlist(text: str) -> str:
    return "\n".join(merge_fets(text.splitlines())) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Parallel MOSFETs of an extracted netlist as one instance each")
    ap.add_argument("netlist", type=Path)
    ap.add_argument("out", type=Path)
    args = ap.parse_args(argv)
    try:
        text = args.netlist.read_text()
        out = merge_netlist(text)
    except (OSError, MergeError) as err:
        print(f"merge: {err}", file=sys.stderr)
        return 1
    before = sum(1 for ln in text.splitlines() if ln[:1] in "xX")
    after = sum(1 for ln in out.splitlines() if ln[:1] in "xX")
    args.out.write_text(f"* {args.netlist.name} with parallel MOSFETs merged: written by scitap.merge, do not edit\n"
                        + out)
    print(f"merge: {before} devices -> {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
