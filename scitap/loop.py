from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

from scitap import ngspice

CELL = "scitap_rgc"
BROKEN = "scitap_rgc_loop"     # the cell with the booster's gate on brk
BREAK = "brk"
FIGURES = ("pm_deg", "pm_clamped_deg", "peak_gain_db", "crossing_clamped_states", "ugf_mhz")


class LoopError(RuntimeError):
    """A netlist or a log that can't give the loop."""


def _lines(text: str) -> list[str]:
    """SPICE lines with their '+' continuations joined."""
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def _words(line: str) -> list[str]:
    """A line's words without its inline comment."""
    return re.split(r"\s[$;]", " " + line, maxsplit=1)[0].split()


def subckt(text: str, name: str) -> list[str]:
    """The lines of subcircuit name, from .subckt to .ends; exactly one."""
    lines = _lines(text)
    starts = [i for i, ln in enumerate(lines) if _words(ln)[:2] and [w.lower() for w in _words(ln)[:2]] == [".subckt", name]]
    if len(starts) != 1:
        raise LoopError(f"{len(starts)} definitions of {name}, not one")
    for j in range(starts[0] + 1, len(lines)):
        words = _words(lines[j])
        if words and words[0].lower() == ".ends":
            return lines[starts[0]:j + 1]
        if words and words[0].lower() == ".subckt":
            break
    raise LoopError(f"{name} has no .ends")


def broken(text: str) -> tuple[str, float]:
    """scitap_rgc from a netlist, renamed scitap_rgc_loop, with the booster's
    gate moved from wire to brk, an inner node.  The booster is found by its
    terminals, as extraction renames devices: every pfet with its gate on
    wire and its drain (or source) on g1.  Returns the subcircuit and the
    booster's width in um, summed over its fingers."""
    lines = subckt(text, CELL)
    head = _words(lines[0])
    if "wire" not in [w.lower() for w in head[2:]]:
        raise LoopError(f"{CELL} has no port wire")
    body, width = [], 0.0
    for line in lines[1:-1]:
        words = _words(line)
        if any(w.lower() == BREAK for w in words):
            raise LoopError(f"{CELL} already has a node {BREAK}: {line!r}")
        if words and words[0][0] in "xXmM" and len(words) >= 6 and "pfet" in words[5].lower():
            d, g, s = (w.lower() for w in words[1:4])
            if g == "wire" and "g1" in (d, s):
                width += _width(words)
                words[2] = BREAK
                body.append(" ".join(words))
                continue
        body.append(line)
    if width <= 0:
        raise LoopError(f"no pfet in {CELL} with its gate on wire and its drain on g1")
    return "\n".join([".subckt " + BROKEN + " " + " ".join(head[2:]), *body, ".ends " + BROKEN]) + "\n", width


def _width(words: list[str]) -> float:
    """W times m (or mult) of a device line, in um."""
    vals = {}
    for w in words[6:]:
        key, _, val = w.partition("=")
        vals[key.lower()] = val
    try:
        width = float(vals["w"]) * float(vals.get("m", vals.get("mult", "1")))
    except (KeyError, ValueError):
        raise LoopError(f"a device without a readable W: {' '.join(words)!r}") from None
    if not math.isfinite(width) or width <= 0:
        raise LoopError(f"a device with W {width}: {' '.join(words)!r}")
    return width


def source(netlist: Path, root: Path) -> str:
    """The text that defines scitap_rgc: the netlist, or the block's own file
    where the netlist lacks it (a configuration that lists other blocks)."""
    try:
        text = netlist.read_text()
    except OSError as err:
        raise LoopError(f"the netlist {netlist} can't be read: {err}") from None
    if re.search(rf"(?im)^\s*\.subckt\s+{CELL}\s", text):
        return text
    if CELL in ngspice.defined_subckts(netlist):
        raise LoopError(f"{CELL} is defined in a file that {netlist} includes: not read")
    return (root / "spice" / f"{CELL}.sp").read_text()


def figures(log: str) -> dict[str, float]:
    """The bench's figures from ngspice's print lines, "name = value", each once."""
    got: dict[str, float] = {}
    for line in log.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not m or m[1] not in FIGURES:
            continue
        if m[1] in got:
            raise LoopError(f"{m[1]} printed twice")
        try:
            got[m[1]] = float(m[2])
        except ValueError:
            raise LoopError(f"unreadable figure: {line!r}") from None
        if not math.isfinite(got[m[1]]):
            raise LoopError(f"not a number: {line!r}")
    missing = [f for f in FIGURES if f not in got]
    if missing:
        raise LoopError(f"no {', '.join(missing)} in the log")
    return got


def deck(path: Path, root: Path, cell_file: Path) -> str:
    """The bench deck with signoff's header and netlist, the blocks that the
    netlist lacks, and the broken cell, in place of its own includes."""
    return ngspice.bench_deck(path, root, f".include {cell_file}\n")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="the regulated cascode's loop, broken at the booster's gate, "
                                 "on the netlist that signoff gives (schematic or extracted)")
    ap.add_argument("deck")
    args = ap.parse_args(argv)
    try:
        workdir = Path(ngspice.env("SIGNOFF_DIR"))
        root = Path.cwd()
        cell, width = broken(source(Path(ngspice.env("SIGNOFF_NETLIST")), root))
        cell_file = workdir / f"{BROKEN}.spice"
        cell_file.write_text(f"* {CELL} with the booster's gate on {BREAK} ({width:g} um of W moved)\n" + cell)
        log = ngspice.run(deck(Path(args.deck), root, cell_file), "loop", workdir)
        got = figures(log)
    except (LoopError, ngspice.SimError, OSError) as err:
        print(f"loop error: {err}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("net ") or "unity crossing" in line:
            print(line)
    print(f"booster width moved: {width:g} um")
    for name in FIGURES:
        print(f"{name} = {got[name]!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
