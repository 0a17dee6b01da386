import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from hush import gds
from hush import magic
from hush import sizes as sizing
from hush import template as templates
from hush.geometry import LAYERS, ROWS, Geometry, LayoutError

STICKS = templates.ROOT / "sticks"


class StickError(Exception):
    pass


@dataclass
class Slot:
    kind: str
    nets: list = field(default_factory=list)
    device: str = ""


@dataclass
class Stick:
    path: Path
    cell: str = ""
    sites: int = 0
    rows: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)
    straps: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    names: list = field(default_factory=list)
    lines: dict = field(default_factory=dict)
    columns: dict = field(default_factory=dict)
    align: str = "centre"


NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
POINT = re.compile(r"(n|p)(\d+)(l|r)?$|g(\d+)(n|p)?$|(vgnd|vpwr)$|t(\d+)$")
LEVEL = re.compile(r"t(\d+)$|(n|p)(\d+)(l|r)?$|g(\d+)(n|p)?$")
BETWEEN = re.compile(r"((n|p)\d+(l|r)?|g\d+(n|p)?)\.\.((n|p)\d+(l|r)?|g\d+(n|p)?)$")


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise StickError(f"{path}: no such stick file")
    stick = Stick(path=path)

    def fail(number, message):
        raise StickError(f"{path}:{number}: {message}")

    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword, arguments = words[0], words[1:]

        if keyword == "cell":
            if len(arguments) != 1 or not NAME.match(arguments[0]):
                fail(number, "cell takes one cell name")
            stick.cell = arguments[0]
        elif keyword == "sites":
            if len(arguments) != 1 or not arguments[0].isdigit() or int(arguments[0]) < 1:
                fail(number, "sites takes one whole number of at least 1")
            stick.sites = int(arguments[0])
        elif keyword in ROWS:
            if keyword in stick.rows:
                fail(number, f"row {keyword} is given twice")
            stick.rows[keyword] = [parse_slot(token, index, lambda message: fail(number, message))
                                   for index, token in enumerate(arguments)]
            stick.lines[keyword] = number
        elif keyword == "gate":
            if len(arguments) != 2:
                fail(number, "gate takes a column and a level")
            column, level = arguments
            match = re.fullmatch(r"(\d+)(?:\.(n|p))?", column)
            if not match or not LEVEL.match(level):
                fail(number, f"gate column {column} or level {level} is not understood")
            key = (int(match.group(1)), match.group(2) or "np")
            if key in stick.gates:
                fail(number, f"gate {column} is given twice")
            stick.gates[key] = (level, number)
        elif keyword == "column":
            if len(arguments) != 2 or not arguments[0].isdigit() or int(arguments[0]) % 2 != 1 \
                    or not re.fullmatch(r"\d+(\.\d+)?", arguments[1]):
                fail(number, "column takes an odd gate column and its least width in um")
            if int(arguments[0]) in stick.columns:
                fail(number, f"column {arguments[0]} is given twice")
            stick.columns[int(arguments[0])] = float(arguments[1])
        elif keyword == "align":
            if arguments not in (["left"], ["centre"]):
                fail(number, "align takes left or centre")
            stick.align = arguments[0]
        elif keyword == "strap":
            if len(arguments) < 4:
                fail(number, "strap takes a layer, a net and at least two points")
            layer, net, points = arguments[0], arguments[1], arguments[2:]
            if layer not in LAYERS:
                fail(number, f"strap layer {layer} is not li1 or met1")
            for point in points:
                if not POINT.match(point):
                    fail(number, f"strap point {point} is not understood")
            stick.straps.append((layer, net, points, number))
        elif keyword in ("input", "output"):
            if len(arguments) != 4 or not NAME.match(arguments[0]) \
                    or not (re.fullmatch(r"-?\d+", arguments[1]) or re.fullmatch(r"(n|p)\d+(l|r)?", arguments[1])
                            or BETWEEN.match(arguments[1])):
                fail(number, f"{keyword} takes a net, a site column, a node contact or two contacts, and two levels")
            net, column, low, high = arguments
            for level in (low, high):
                if not LEVEL.match(level):
                    fail(number, f"pin level {level} is not understood")
            column = int(column) if re.fullmatch(r"-?\d+", column) else column
            stick.pins.append((keyword, net, column, low, high, number))
        elif keyword == "label":
            if len(arguments) != 2 or not NAME.match(arguments[0]) or not LEVEL.match(arguments[1]) \
                    or arguments[1].startswith("t"):
                fail(number, "label takes a net and a node or gate contact")
            stick.names.append((arguments[0], arguments[1], number))
        elif keyword in ("ptap", "ntap"):
            if len(arguments) != 1 or not NAME.match(arguments[0]):
                fail(number, f"{keyword} takes one net")
            stick.taps.append((keyword, arguments[0], number))
        else:
            fail(number, f"unknown keyword {keyword}")

    if not stick.cell:
        raise StickError(f"{path}: no cell line")
    if set(stick.rows) not in (set(), set(ROWS)):
        raise StickError(f"{path}: give both rows n and p, or neither")
    if stick.rows and len(stick.rows["n"]) != len(stick.rows["p"]):
        raise StickError(f"{path}:{stick.lines['p']}: rows n and p have different slot counts")
    for row in stick.rows.values():
        for index, slot in enumerate(row):
            if (slot.kind == "gate") != (index % 2 == 1) and slot.kind != "empty":
                line = stick.lines["n" if row is stick.rows["n"] else "p"]
                raise StickError(f"{path}:{line}: slot {index} must be a "
                                 f"{'gate' if index % 2 else 'diffusion node'}")
    return stick


def parse_slot(token, index, fail):
    if token == ".":
        return Slot("empty")
    if ":" in token:
        device, _, net = token.partition(":")
        if not NAME.match(device) or not NAME.match(net):
            fail(f"gate {token} is not DEVICE:NET")
        return Slot("gate", [net], device)
    nets = token.split("|")
    if len(nets) > 2 or not all(NAME.match(net.lstrip("~")) for net in nets):
        fail(f"diffusion node {token} is not understood")
    return Slot("break" if len(nets) == 2 else "node", nets)


def layout(cell, sizes_path=sizing.SIZES, template_path=templates.TEMPLATE):
    template = templates.load(template_path)
    sizes = sizing.load(sizes_path)
    stick = parse(STICKS / f"{cell}.stick")
    if stick.cell != cell:
        raise StickError(f"{stick.path}: cell line names {stick.cell}")
    return Geometry(stick, sizes, template)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hush.stick")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--writer", choices=("magic", "gdstk"), default="magic")
    parser.add_argument("--mag", default="mag")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--work", default="build/stick")
    arguments = parser.parse_args(argv)
    cells = arguments.cells or sorted(path.stem for path in STICKS.glob("*.stick"))
    try:
        if arguments.writer == "magic":
            template = templates.load()
            Path(arguments.lef).mkdir(parents=True, exist_ok=True)
            (Path(arguments.lef) / f"{template['site']['name']}.lef").write_text(magic.site_lef(template))
        else:
            layers = gds.kit_layers()
        for cell in cells:
            geometry = layout(cell)
            if arguments.writer == "magic":
                magic.write(geometry, arguments.mag, arguments.lef, arguments.work)
            else:
                gds.write(geometry, arguments.gds, layers)
            print(f"{cell}: {geometry.sites} sites, {geometry.width:.2f} um wide")
    except (StickError, LayoutError, sizing.SizesError, templates.TemplateError) as error:
        print(f"stick: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
