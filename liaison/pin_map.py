"""Macro outline and pin map for the datasheet, from the LEF abstract of make layout."""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SIDES = ["bottom", "right", "top", "left", "inside"]
EDGE_TOLERANCE = 1e-3


class PinMapError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    rects: list[tuple[str, float, float, float, float]] = field(default_factory=list)


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: list[Pin]


@dataclass(frozen=True)
class Shape:
    pin: Pin
    side: str
    layer: str
    x: float
    y: float
    width: float
    height: float


def read_lef(path: Path) -> Macro:
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PinMapError(f"{path}: {error.strerror}") from error

    name, size, origin, pins = None, None, (0.0, 0.0), []
    pin, layer = None, None
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        try:
            if words[0] == "MACRO" and name is None:
                name = words[1]
            elif words[0] == "SIZE" and name is not None:
                size = (float(words[1]), float(words[3]))
            elif words[0] == "ORIGIN" and name is not None:
                origin = (float(words[1]), float(words[2]))
            elif words[0] == "PIN":
                pin = Pin(words[1])
                pins.append(pin)
            elif words[0] == "END" and pin is not None and words[1:] == [pin.name]:
                pin, layer = None, None
            elif pin is not None and words[0] == "DIRECTION":
                pin.direction = words[1]
            elif pin is not None and words[0] == "USE":
                pin.use = words[1]
            elif pin is not None and words[0] == "LAYER":
                layer = words[1]
            elif pin is not None and words[0] == "RECT":
                if layer is None:
                    raise PinMapError(f"{path}:{number}: RECT before any LAYER")
                left, bottom, right, top = (float(word) for word in words[1:5])
                pin.rects.append((layer, left + origin[0], bottom + origin[1],
                                  right + origin[0], top + origin[1]))
        except (IndexError, ValueError) as error:
            raise PinMapError(f"{path}:{number}: cannot read {line.strip()!r}") from error

    if name is None or size is None:
        raise PinMapError(f"{path}: no MACRO with a SIZE")
    if not pins:
        raise PinMapError(f"{path}: no PIN")
    for pin in pins:
        if not pin.rects:
            raise PinMapError(f"{path}: pin {pin.name} has no RECT")
    return Macro(name, size[0], size[1], pins)


def merged(rects):
    """Bounding boxes of the groups of rectangles that overlap or abut on one layer."""
    groups = [[rect] for rect in rects]
    joined = True
    while joined:
        joined = False
        for first in range(len(groups)):
            for second in range(first + 1, len(groups)):
                if any(touch(a, b) for a in groups[first] for b in groups[second]):
                    groups[first] += groups.pop(second)
                    joined = True
                    break
            if joined:
                break
    return [(group[0][0], min(r[1] for r in group), min(r[2] for r in group),
             max(r[3] for r in group), max(r[4] for r in group)) for group in groups]


def touch(a, b) -> bool:
    return (a[0] == b[0] and a[1] <= b[3] + EDGE_TOLERANCE and b[1] <= a[3] + EDGE_TOLERANCE
            and a[2] <= b[4] + EDGE_TOLERANCE and b[2] <= a[4] + EDGE_TOLERANCE)


def side(macro: Macro, left, bottom, right, top) -> str:
    edges = {"bottom": bottom, "right": macro.width - right, "top": macro.height - top,
             "left": left}
    touched = [edge for edge, gap in edges.items() if abs(gap) <= EDGE_TOLERANCE]
    if not touched:
        return "inside"

    # a strap along a side also touches the two edges at its ends
    along = ("left", "right") if top - bottom >= right - left else ("bottom", "top")
    preferred = [edge for edge in touched if edge in along]
    return (preferred or touched)[0]


def shapes(macro: Macro) -> list[Shape]:
    found = []
    for pin in macro.pins:
        boxes = [(side(macro, *box[1:]), box) for box in merged(pin.rects)]
        at_edge = [(where, box) for where, box in boxes if where != "inside"]
        if not at_edge:
            layers = sorted({box[0] for _, box in boxes})
            box = ("/".join(layers), min(b[1] for _, b in boxes), min(b[2] for _, b in boxes),
                   max(b[3] for _, b in boxes), max(b[4] for _, b in boxes))
            at_edge = [("inside", box)]
        for where, (layer, left, bottom, right, top) in at_edge:
            found.append(Shape(pin, where, layer, left, bottom, right - left, top - bottom))

    def order(shape):
        along = shape.y if shape.side in ("left", "right") else shape.x
        return SIDES.index(shape.side), along, shape.pin.name

    return sorted(found, key=order)


def subckt_ports(path: Path, name: str) -> list[str]:
    try:
        text = path.read_text().replace("\n+", " ")
    except OSError as error:
        raise PinMapError(f"{path}: {error.strerror}") from error
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if len(found) != 1:
        raise PinMapError(f"{path}: expected one .subckt {name} line, found {len(found)}")
    return found[0].split()


def table(macro: Macro, source: str, commit: str = "", ports: list[str] | None = None) -> str:
    on_commit = f" on commit {commit}" if commit else ""
    lines = [
        f"Generated by `make pin-map` (`python3 -m liaison.pin_map`) from {source}, the LEF "
        f"abstract that `make layout` writes{on_commit}. Positions are the lower-left corner of "
        f"each pin shape on the macro's edge, from the macro's lower-left corner.",
        "",
        f"Outline of `{macro.name}`: {macro.width:.3f} x {macro.height:.3f} um "
        f"({macro.width * macro.height:,.0f} um²).",
        "",
        "| Pin | Side | Layer | x (um) | y (um) | Width (um) | Height (um) | Direction | Use |",
        "|---|---|---|---:|---:|---:|---:|---|---|",
    ]
    for shape in shapes(macro):
        lines.append(f"| {shape.pin.name} | {shape.side} | {shape.layer} | {shape.x:.3f} | "
                     f"{shape.y:.3f} | {shape.width:.3f} | {shape.height:.3f} | "
                     f"{shape.pin.direction.lower()} | {shape.pin.use.lower()} |")

    # what the LEF lacks
    names = [pin.name for pin in macro.pins]
    notes = [
        ("Ports of the SPICE subcircuit with no pin in this LEF",
         [port for port in ports or [] if port not in names]),
        ("Pins with no DIRECTION in this LEF", [pin.name for pin in macro.pins if not pin.direction]),
        ("Pins with no USE in this LEF", [pin.name for pin in macro.pins if not pin.use]),
    ]
    for text, missing in notes:
        if missing:
            lines += ["", f"{text}: {', '.join(missing)}."]
    return "\n".join(lines)


def replace_block(text: str, name: str, block: str, source: str) -> str:
    begin, end = f"<!-- {name}: begin -->", f"<!-- {name}: end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise PinMapError(f"{source}: needs exactly one {begin} before one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{block.rstrip()}\n{end}{tail}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lef", type=Path, default=Path("build/layout/liaison.lef"))
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--commit", default="", help="commit the LEF was built from")
    parser.add_argument("--spice", type=Path, help="netlist whose subcircuit lists the ports")
    args = parser.parse_args(argv)

    try:
        macro = read_lef(args.lef)
        ports = subckt_ports(args.spice, macro.name) if args.spice else None
        block = table(macro, f"`{args.lef}`", args.commit, ports)
        page = replace_block(args.datasheet.read_text(), "pin_map", block, str(args.datasheet))
    except (PinMapError, OSError) as error:
        print(f"pin_map: {error}", file=sys.stderr)
        return 1

    args.datasheet.write_text(page)
    print(f"wrote the pin map of {macro.name} ({len(macro.pins)} pins) into {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
