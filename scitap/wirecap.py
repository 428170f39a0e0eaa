from __future__ import annotations

import argparse
import collections
import math
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)")


class CapError(RuntimeError):
    """A netlist that can't be read."""


def farads(text: str) -> float:
    m = VALUE.fullmatch(text)
    unit = m[2].lower() if m else None
    if not m or unit not in SCALE or not math.isfinite(float(m[1])):
        raise CapError(f"not a capacitance: {text!r}")
    return float(m[1]) * SCALE[unit]


def wiring(text: str) -> dict[str, dict[str, float]]:
    """{net: {other net or '0': farads}} from the capacitor lines."""
    parts: dict[str, dict[str, float]] = collections.defaultdict(lambda: collections.defaultdict(float))
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise CapError(f"a capacitor without its value: {line!r}")
        a, b, value = words[1], words[2], farads(words[3])
        parts[a][b] += value
        parts[b][a] += value
    if not parts:
        raise CapError("no capacitor in the netlist")
    return parts


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="each net's wiring capacitance in fF, and its three largest parts "
                                 "(to another net or to ground), from an extracted netlist's capacitors")
    ap.add_argument("netlist")
    ap.add_argument("nets", nargs="+")
    args = ap.parse_args(argv)
    try:
        parts = wiring(Path(args.netlist).read_text())
    except (CapError, OSError) as err:
        print(f"wirecap error: {err}", file=sys.stderr)
        return 1
    missing = [net for net in args.nets if net not in parts]
    if missing:
        print(f"wirecap error: no capacitance on {', '.join(missing)}", file=sys.stderr)
        return 1
    for net in args.nets:
        largest = sorted(parts[net].items(), key=lambda kv: -kv[1])[:3]
        print(f"{net} = {sum(parts[net].values()) * 1e15:.1f} fF  ("
              + ", ".join(f"{other} {value * 1e15:.1f}" for other, value in largest) + ")")
    return 0


if __name__ == "__main__":
    sys.exit(main())
