from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# SKY130's routing layers, as its LEF names them
LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
# blocks of a technology LEF, passed over
SKIPPED = ("UNITS", "PROPERTYDEFINITIONS", "SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE")
SIDES = ("N", "E", "S", "W")


class PinError(ValueError):
    """A LEF that can't be read, or a pin that isn't at the edge."""


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = "SIGNAL"
    rects: list[tuple[str, tuple[int, int, int, int]]] = field(default_factory=list)  # layer, box in nm


@dataclass
class Macro:
    name: str
    size: tuple[int, int] = (0, 0)  # nm
    origin: tuple[int, int] = (0, 0)  # nm
    pins: list[Pin] = field(default_factory=list)


@dataclass
class Row:
    pin: str
    direction: str
    use: str
    side: str
    position: int  # nm from the lower-left corner, along the side
    layer: str
    width: int  # nm along the side


def nm(word: str) -> int:
    try:
        return round(float(word) * 1000)
    except ValueError:
        raise PinError(f"not a number: {word!r}") from None


class Words:
    def __init__(self, text: str):
        self.words = re.sub(r"#[^\n]*", " ", text).replace(";", " ; ").split()
        self.at = 0

    def next(self) -> str:
        if self.at >= len(self.words):
            raise PinError("the LEF is cut off")
        self.at += 1
        return self.words[self.at - 1]

    def statement(self) -> list[str]:
        """The words up to the next ';'."""
        out = []
        while (word := self.next()) != ";":
            out.append(word)
        return out

    def end(self, name: str) -> None:
        if (word := self.next()) != name:
            raise PinError(f"END {word} where END {name} was due")


def read_port(words: Words, pin: Pin) -> None:
    layer = None
    while (word := words.next().upper()) != "END":
        rest = words.statement()
        if word == "LAYER":
            if not rest or rest[0] not in LAYERS:
                raise PinError(f"PIN {pin.name}: layer {' '.join(rest) or '(none)'} is not one of {', '.join(LAYERS)}")
            layer = rest[0]
        elif word == "RECT":
            numbers = rest[2:] if rest[:1] == ["MASK"] else rest
            if layer is None or len(numbers) != 4:
                raise PinError(f"PIN {pin.name}: RECT {' '.join(rest)} has no layer or not four numbers")
            x1, y1, x2, y2 = map(nm, numbers)
            pin.rects.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        elif word in ("POLYGON", "PATH", "VIA"):
            raise PinError(f"PIN {pin.name}: a {word}; only RECT is read")
        elif word != "CLASS":
            raise PinError(f"PIN {pin.name}: {word} in a PORT")


def read_pin(words: Words, name: str) -> Pin:
    pin, ports = Pin(name), 0
    while (word := words.next().upper()) != "END":
        if word == "PORT":
            read_port(words, pin)
            ports += 1
            continue
        rest = words.statement()
        if word == "DIRECTION":
            if not rest or rest[0].upper() not in DIRECTIONS:
                raise PinError(f"PIN {name}: DIRECTION {' '.join(rest)}")
            pin.direction = rest[0].upper()
        elif word == "USE":
            if not rest or rest[0].upper() not in USES:
                raise PinError(f"PIN {name}: USE {' '.join(rest)}")
            pin.use = rest[0].upper()
    words.end(name)
    if not ports or not pin.rects:
        raise PinError(f"PIN {name} has no PORT with a RECT")
    if not pin.direction:
        raise PinError(f"PIN {name} has no DIRECTION")
    return pin


def read_macro(words: Words, name: str) -> Macro:
    macro = Macro(name)
    while (word := words.next().upper()) != "END":
        if word == "PIN":
            macro.pins.append(read_pin(words, words.next()))
        elif word in ("OBS", "DENSITY"):
            while words.next().upper() != "END":
                words.statement()
        else:
            rest = words.statement()
            if word == "SIZE":
                if len(rest) != 3 or rest[1].upper() != "BY":
                    raise PinError(f"MACRO {name}: SIZE {' '.join(rest)}")
                macro.size = (nm(rest[0]), nm(rest[2]))
            elif word == "ORIGIN":
                if len(rest) != 2:
                    raise PinError(f"MACRO {name}: ORIGIN {' '.join(rest)}")
                macro.origin = (nm(rest[0]), nm(rest[1]))
    words.end(name)
    if macro.size[0] <= 0 or macro.size[1] <= 0:
        raise PinError(f"MACRO {name} has no SIZE")
    if not macro.pins:
        raise PinError(f"MACRO {name} has no PIN")
    return macro


def read_lef(text: str) -> list[Macro]:
    words, macros = Words(text), []
    while words.at < len(words.words):
        word = words.next()
        if word.upper() == "MACRO":
            macros.append(read_macro(words, words.next()))
        elif word.upper() == "END":
            if words.next().upper() != "LIBRARY":
                raise PinError("END without its block")
            break
        elif word.upper() in SKIPPED:
            name = word if word.upper() in ("UNITS", "PROPERTYDEFINITIONS") else words.next()
            while (words.next(), words.at < len(words.words) and words.words[words.at]) != ("END", name):
                pass
            words.next()
        else:
            words.statement()
    if not macros:
        raise PinError("no MACRO in the LEF")
    return macros


def edges(macro: Macro) -> list[Row]:
    """Each place where a pin's rectangle meets the macro's edge: a pin
    reaching two sides (a corner, a rail across) gives a row for each.
    The ORIGIN moves the geometry so that the lower-left corner is 0, 0."""
    w, h = macro.size
    ox, oy = macro.origin
    rows = []
    for pin in macro.pins:
        found = []
        for layer, (x1, y1, x2, y2) in pin.rects:
            x1, x2, y1, y2 = x1 + ox, x2 + ox, y1 + oy, y2 + oy
            if x1 < 0 or y1 < 0 or x2 > w or y2 > h:
                raise PinError(f"PIN {pin.name}: {layer} box lies outside SIZE")
            along_x, along_y = ((x1 + x2) // 2, x2 - x1), ((y1 + y2) // 2, y2 - y1)
            for side, meets, (position, width) in (("N", y2 == h, along_x), ("E", x2 == w, along_y),
                                                   ("S", y1 == 0, along_x), ("W", x1 == 0, along_y)):
                if meets:
                    found.append(Row(pin.name, pin.direction, pin.use, side, position, layer, width))
        if not found:
            raise PinError(f"PIN {pin.name} does not reach the edge")
        rows += found
    return sorted(rows, key=lambda r: (SIDES.index(r.side), r.position, r.pin))


def um(value: int) -> str:
    return f"{value / 1000:.3f}"


def table(macro: Macro, source: str) -> str:
    lines = [f"Generated by scitap.pins from {source} (make pins); do not edit.",
             "",
             f"# {macro.name} pins",
             "",
             f"The block is {um(macro.size[0])} x {um(macro.size[1])} um. Positions are the centre of each pin "
             "along its side, in um from the block's lower-left corner (x on N and S, y on E and W); the width is "
             "the pin's extent along the side.",
             "",
             "| pin | direction | side | position (um) | layer | width (um) |",
             "|---|---|---|---:|---|---:|"]
    for r in edges(macro):
        kind = r.direction.lower() + ("" if r.use == "SIGNAL" else f", {r.use.lower()}")
        lines.append(f"| {r.pin} | {kind} | {r.side} | {um(r.position)} | {r.layer} | {um(r.width)} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="the pin table of a block from its LEF abstract, in Markdown")
    ap.add_argument("lef")
    ap.add_argument("out")
    ap.add_argument("--macro", help="the MACRO to tabulate (default: the LEF's only one)")
    args = ap.parse_args(argv)
    try:
        macros = read_lef(Path(args.lef).read_text())
        chosen = [m for m in macros if args.macro in (None, m.name)]
        if len(chosen) != 1:
            raise PinError(f"{len(chosen)} macros named {args.macro or '(any)'}: {', '.join(m.name for m in macros)}")
        text = table(chosen[0], args.lef)
    except (PinError, OSError) as err:
        print(f"pins error: {err}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}: {len(chosen[0].pins)} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
