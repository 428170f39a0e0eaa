from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

# the five blocks, then the core that joins them (drawn: its extraction is
# flat, and a configuration that lists it has the blocks too, for the trim)
BLOCKS = ("scitap_bias", "scitap_array", "scitap_dac", "scitap_rgc", "scitap_latch", "scitap_core")
# control lines before the operating points of the blocks joined: each of
# them falls back to dynamic gmin stepping, even from a converged neighbour
# (doc/design-notes.md, simulation time), so no direct Newton attempt
# first, and larger gmin steps; the same currents to six digits
OP_OPTIONS = ("option noopiter", "option gminfactor=30")
CELL_FILES = re.compile(r"(?im)^\s*\.include\s+\S*/spice/scitap_(bias|tap|array|dac|rgc|latch|core)\.sp\s*$")


class SimError(RuntimeError):
    """A simulation that gave no answer, or a run outside signoff."""


def env(name: str) -> str:
    val = os.environ.get(name)
    if not val:
        raise SimError(f"${name} is not set: run under signoff")
    return val


def corner() -> tuple[float, float, float]:
    """The corner's vdd, vdd_logic and temperature, as signoff sets them."""
    try:
        return (float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDD_LOGIC")), float(env("SIGNOFF_TEMP")))
    except ValueError as err:
        raise SimError(f"a corner value is not a number: {err}") from None


def is_number(text: str) -> bool:
    """A finite number (nan and inf are no figures)."""
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6,
               "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?([a-z]*)")


def spice_number(text: str, units: bool = False) -> float:
    """A SPICE number with its scale suffix (1.10812k, 0.5u, 2meg); with
    units, letters after the suffix (5ns, 1.5fF) are let pass as SPICE
    does.  Anything else raises ValueError."""
    m = SPICE_NUMBER.fullmatch(text.lower())
    if not m or (m[3] and not units):
        raise ValueError(f"not a number: {text!r}")
    return float(m[1]) * SPICE_SCALE[m[2] or ""]


def run(deck_text: str, name: str, workdir: Path) -> str:
    """ngspice in batch on NAME.sp in workdir; the log is NAME.log.  An exit
    status, an error or a fatal line fails."""
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0 or re.search(r"(?im)^\s*error|fatal", log):
        raise SimError(f"ngspice failed on {deck}: see {name}.log")
    return log


def header(root: Path | None = None) -> str:
    """The includes of every deck: signoff's header and netlist, then the
    blocks that the netlist lacks, from their files in ROOT/spice (a
    configuration may list one block alone, drawn)."""
    netlist = Path(env("SIGNOFF_NETLIST"))
    lines = [f".include {env('SIGNOFF_HEADER')}", f".include {netlist}"]
    for block in missing_blocks(netlist):
        path = (root or Path.cwd()) / "spice" / f"{block}.sp"
        if not path.is_file():
            raise SimError(f"{block} is neither in {netlist} nor in {path}")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def defined_subckts(netlist: Path, seen: set[Path] | None = None) -> set[str]:
    """The subcircuits that a netlist defines, through its own includes."""
    seen = set() if seen is None else seen
    if netlist in seen:
        return set()
    seen.add(netlist)
    try:
        text = netlist.read_text()
    except OSError as err:
        raise SimError(f"the netlist {netlist} can't be read: {err}") from None
    names = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    for inc in re.findall(r"(?im)^\s*\.include\s+\"?([^\s\"]+)", text):
        path = Path(inc) if Path(inc).is_absolute() else netlist.parent / inc
        names |= defined_subckts(path, seen)
    return names


def missing_blocks(netlist: Path) -> list[str]:
    """The blocks that the netlist lacks; scitap_array's file needs
    scitap_tap's too."""
    have = defined_subckts(netlist)
    missing = [block for block in BLOCKS if block not in have]
    if "scitap_array" in missing and "scitap_tap" not in have:
        missing.append("scitap_tap")
    return missing


def bench_deck(deck: Path, root: Path, extra: str = "") -> str:
    """A bench deck with $ROOT set, signoff's header and netlist and the
    blocks that the netlist lacks in place of the deck's own includes of
    the cell files, and extra lines after them."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), deck.read_text())
    lines = text.split("\n")
    body = CELL_FILES.sub("", "\n".join(lines[1:]))
    return f"{lines[0]}\n{header(root)}{extra}{body}"
