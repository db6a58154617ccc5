#!/usr/bin/env python3
"""Size and pin rectangles of a macro in a LEF file."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# one grid step of the kit, in um
TOLERANCE = 0.005

EDGES = ("left", "right", "bottom", "top")
WORD = re.compile(r'"[^"]*"|#.*|;|[^\s;"#]+')

# library blocks closed by END and their keyword, and those closed by END and their name
KEYWORD_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}
NAMED_BLOCKS = {"SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"}

MACRO_STATEMENTS = {"CLASS", "FOREIGN", "ORIGIN", "EEQ", "SIZE", "SYMMETRY", "SITE", "PROPERTY", "SOURCE",
                    "FIXEDMASK"}
PIN_STATEMENTS = {"DIRECTION", "USE", "SHAPE", "PROPERTY", "MUSTJOIN", "TAPERRULE", "NETEXPR",
                  "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY"}


class LefError(Exception):
    pass


class NoMacro(LefError):
    pass


@dataclass
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def centre(self):
        return (self.x1 + self.x2) / 2, (self.y1 + self.y2) / 2

    @property
    def size(self):
        return self.x2 - self.x1, self.y2 - self.y1


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    rects: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict


# reading

class Words:
    """The words of a LEF file, comments dropped, a quoted string and ';' each one word."""

    def __init__(self, path, text):
        self.path = path
        self.items = []
        for number, line in enumerate(text.splitlines(), 1):
            for word in WORD.findall(line):
                if word.startswith("#"):
                    break
                self.items.append((word, number))
        self.index = 0

    def next(self, inside):
        if self.index >= len(self.items):
            raise LefError(f"{self.path}: ends inside {inside}")
        word, _ = self.items[self.index]
        self.index += 1
        return word

    def done(self):
        return self.index >= len(self.items)

    def line(self):
        """The line of the last word read."""
        return self.items[self.index - 1][1] if self.index else 0

    def statement(self, inside):
        """The words up to the next ';'."""
        words = []
        while (word := self.next(inside)) != ";":
            words.append(word)
        return words

    def number(self, word, what):
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise LefError(f"{self.path}:{self.line()}: {what} is not a number: {word!r}")
        return value

    def skip_block(self, name, inside):
        """Everything up to 'END name'."""
        while True:
            word = self.next(inside)
            if word == "END" and self.next(inside) == name:
                return


def read_port(words, pin, inside):
    layer = None
    while True:
        word = words.next(inside)
        if word == "END":
            return
        statement = words.statement(inside)
        if word == "LAYER":
            if not statement:
                raise LefError(f"{words.path}:{words.line()}: LAYER without a name in {inside}")
            layer = statement[0]
        elif word == "RECT":
            if statement[:1] == ["MASK"]:
                statement = statement[2:]
            if len(statement) != 4:
                raise LefError(f"{words.path}:{words.line()}: RECT needs four numbers in {inside}")
            if layer is None:
                raise LefError(f"{words.path}:{words.line()}: RECT before any LAYER in {inside}")
            x1, y1, x2, y2 = (words.number(value, "a RECT corner") for value in statement)
            pin.rects.append(Rect(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        elif word in ("POLYGON", "VIA"):
            raise LefError(f"{words.path}:{words.line()}: {word} in {inside}, which this reader does not place")
        elif word not in ("CLASS", "WIDTH"):
            raise LefError(f"{words.path}:{words.line()}: unknown statement {word} in {inside}")


def close(words, name, inside):
    end = words.next(inside)
    if end != name:
        raise LefError(f"{words.path}:{words.line()}: END {end} closes {inside}")


def read_pin(words, name, macro_name):
    inside = f"PIN {name} of {macro_name}"
    pin = Pin(name)
    while True:
        word = words.next(inside)
        if word == "END":
            close(words, name, inside)
            return pin
        if word == "PORT":
            read_port(words, pin, inside)
            continue
        if word not in PIN_STATEMENTS and not word.startswith("ANTENNA"):
            raise LefError(f"{words.path}:{words.line()}: unknown statement {word} in {inside}")
        statement = words.statement(inside)
        if word == "DIRECTION":
            pin.direction = " ".join(statement).lower()
        elif word == "USE":
            pin.use = " ".join(statement).lower()


def read_macro(words, name):
    inside = f"MACRO {name}"
    size, origin, pins = None, (0.0, 0.0), {}
    while True:
        word = words.next(inside)
        if word == "END":
            close(words, name, inside)
            break
        if word == "PIN":
            pin_name = words.next(inside)
            if pin_name in pins:
                raise LefError(f"{words.path}:{words.line()}: PIN {pin_name} twice in {inside}")
            pins[pin_name] = read_pin(words, pin_name, name)
        elif word in ("OBS", "DENSITY"):
            while words.next(inside) != "END":
                pass
        elif word in MACRO_STATEMENTS:
            statement = words.statement(inside)
            if word == "SIZE":
                if len(statement) != 3 or statement[1] != "BY":
                    raise LefError(f"{words.path}:{words.line()}: SIZE is not 'w BY h' in {inside}")
                size = (words.number(statement[0], "the width"), words.number(statement[2], "the height"))
            elif word == "ORIGIN":
                if len(statement) != 2:
                    raise LefError(f"{words.path}:{words.line()}: ORIGIN needs two numbers in {inside}")
                origin = tuple(words.number(value, "the origin") for value in statement)
        else:
            raise LefError(f"{words.path}:{words.line()}: unknown statement {word} in {inside}")

    if size is None:
        raise LefError(f"{words.path}: {inside} has no SIZE")
    if size[0] <= 0 or size[1] <= 0:
        raise LefError(f"{words.path}: {inside} has an empty SIZE")
    if not pins:
        raise LefError(f"{words.path}: {inside} has no PIN")

    # LEF draws the macro's box from minus the origin, so the rectangles move by
    # the origin to put its lower-left corner at zero.
    for pin in pins.values():
        if not pin.rects:
            raise LefError(f"{words.path}: PIN {pin.name} of {name} has no rectangle")
        for rect in pin.rects:
            rect.x1 += origin[0]
            rect.x2 += origin[0]
            rect.y1 += origin[1]
            rect.y2 += origin[1]
    return Macro(name, size[0], size[1], pins)


def read_lef(path, name):
    """The named macro of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"no LEF {path}")
    words = Words(path, path.read_text(errors="replace"))
    macros = {}
    while not words.done():
        word = words.next("the library")
        if word == "MACRO":
            macro_name = words.next("the library")
            macros[macro_name] = read_macro(words, macro_name)
        elif word == "END":
            if words.next("the library") == "LIBRARY":
                break
        elif word in KEYWORD_BLOCKS:
            words.skip_block(word, word)
        elif word in NAMED_BLOCKS:
            block = words.next("the library")
            words.skip_block(block, f"{word} {block}")
        elif word == "BEGINEXT":
            while words.next("BEGINEXT") != "ENDEXT":
                pass
        else:
            words.statement(f"{word} of the library")
    else:
        raise LefError(f"{path}: ends without END LIBRARY")
    if name not in macros:
        found = ", ".join(sorted(macros)) or "none"
        raise NoMacro(f"{path}: no MACRO {name} (found {found})")
    return macros[name]


# placing

def edges(rect, width, height):
    """The sides of the macro's box that a rectangle reaches."""
    reach = (rect.x1 <= TOLERANCE, rect.x2 >= width - TOLERANCE,
             rect.y1 <= TOLERANCE, rect.y2 >= height - TOLERANCE)
    return [edge for edge, touches in zip(EDGES, reach) if touches]


def pin_rows(macro, order=()):
    """One row a boundary rectangle: pin, direction, edge, layer, centre and size.

    Pins follow the given order, then the others by name, and the rectangles of
    a pin go by edge and position. Rectangles inside the box are counted apart,
    because Magic writes the whole of a pin's net under its PIN."""
    rank = {name: index for index, name in enumerate(order)}
    names = sorted(macro.pins, key=lambda name: (rank.get(name, len(rank)), name))
    rows, inner = [], 0
    for name in names:
        pin = macro.pins[name]
        placed = []
        for rect in pin.rects:
            sides = edges(rect, macro.width, macro.height)
            if sides:
                placed.append((sides, rect))
            else:
                inner += 1
        if not placed:
            raise LefError(f"PIN {name} of {macro.name} does not reach the macro's boundary")
        placed.sort(key=lambda item: (EDGES.index(item[0][0]), item[1].centre, item[1].layer))
        for sides, rect in placed:
            kind = pin.use if pin.use in ("power", "ground") else pin.direction
            rows.append({"pin": name, "direction": kind, "edge": " and ".join(sides),
                         "layer": rect.layer, "centre": rect.centre, "size": rect.size})
    return rows, inner


def pin_table(macro, order=()):
    rows, inner = pin_rows(macro, order)
    lines = ["| Pin | Direction | Edge | Layer | Centre x, y (µm) | Size w × h (µm) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        (x, y), (w, h) = row["centre"], row["size"]
        lines.append(f"| {row['pin']} | {row['direction']} | {row['edge']} | {row['layer']} "
                     f"| {x:.3f}, {y:.3f} | {w:.3f} × {h:.3f} |")
    return "\n".join(lines), inner


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lef", type=Path)
    parser.add_argument("macro")
    args = parser.parse_args(argv)
    try:
        macro = read_lef(args.lef, args.macro)
        table, inner = pin_table(macro)
    except LefError as error:
        print(f"lef_pins: {error}", file=sys.stderr)
        return 1
    print(f"{macro.name}: {macro.width:.3f} × {macro.height:.3f} µm\n\n{table}")
    if inner:
        print(f"\n{inner} more pin rectangles lie inside the macro")
    return 0


if __name__ == "__main__":
    sys.exit(main())
