import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from hush import sizes as sizing
from hush import template as templates

ROOT = templates.ROOT
STICKS = ROOT / "sticks"
MAGICRC = Path("sky130A/libs.tech/magic/sky130A.magicrc")

# Magic stamps the save time into every .mag, so the generator writes this
# value instead and two builds give the same file.
TIMESTAMP = 0

ROWS = ("n", "p")
LAYERS = {"li1": "locali", "met1": "metal1"}
PORT_USE = {"VPWR": "power", "VGND": "ground", "VPB": "power", "VNB": "ground"}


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
    lines: dict = field(default_factory=dict)


NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
POINT = re.compile(r"(n|p)(\d+)(l|r)?$|g(\d+)(n|p)?$|(vgnd|vpwr)$|t(\d+)$")
LEVEL = re.compile(r"t(\d+)$|(n|p)(\d+)(l|r)?$|g(\d+)(n|p)?$")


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
            if len(arguments) != 4 or not NAME.match(arguments[0]) or not arguments[1].isdigit():
                fail(number, f"{keyword} takes a net, a site column and two levels")
            net, column, low, high = arguments
            for level in (low, high):
                if not LEVEL.match(level):
                    fail(number, f"pin level {level} is not understood")
            stick.pins.append((keyword, net, int(column), low, high, number))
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


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


class Geometry:
    def __init__(self, stick, sizes, template):
        self.stick = stick
        self.template = template
        self.rules = template["rules"]
        self.grid = template["grid"]["manufacturing"]
        self.shapes = []
        self.labels = []
        self.devices = {}
        self.size = {}
        self.build(sizes)

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1, self.grid), snap(x2, self.grid)))
        y1, y2 = sorted((snap(y1, self.grid), snap(y2, self.grid)))
        if x2 > x1 and y2 > y1:
            self.shapes.append((layer, x1, y1, x2, y2))

    def where(self, row):
        return f"{self.stick.path}:{self.stick.lines[row]}"

    def build(self, sizes):
        stick, rules = self.stick, self.rules
        site = self.template["site"]
        diffusion = self.template["diffusion"]

        # device sizes
        counts = {}
        for row, slots in stick.rows.items():
            for slot in slots:
                if slot.kind == "gate":
                    counts[slot.device] = counts.get(slot.device, 0) + 1
                    self.devices.setdefault(slot.device, row)
                    if self.devices[slot.device] != row:
                        raise StickError(f"{self.where(row)}: device {slot.device} is in both rows")
        for device, row in self.devices.items():
            if device not in sizes.get(stick.cell, {}):
                raise StickError(f"{self.where(row)}: device {device} of {stick.cell} has no size table")
        try:
            table = sizing.cell_sizes(sizes, stick.cell, list(counts), str(stick.path))
        except sizing.SizesError as error:
            raise StickError(str(error)) from error
        for device, size in table.items():
            self.size[device] = {"w": float(size.w), "l": float(size.l), "fingers": size.fingers}
        for device, count in counts.items():
            if count != self.size[device]["fingers"]:
                raise StickError(f"{self.where(self.devices[device])}: device {device} has "
                                 f"{count} gate columns but {self.size[device]['fingers']} fingers")

        n_limit = self.template["nwell"]["edge"] - diffusion["n_well_space"] - diffusion["n_base"]
        p_limit = diffusion["p_top"] - self.template["nwell"]["edge"] - diffusion["p_well_enclosure"]
        for device, row in self.devices.items():
            if self.size[device]["w"] > (n_limit if row == "n" else p_limit) + 1e-9:
                raise StickError(f"{self.where(row)}: device {device} is wider than the "
                                 f"{row} diffusion band of the template")

        # slot widths
        slots = len(stick.rows["n"]) if stick.rows else 0
        widths = [0.0] * slots
        for row, cells in stick.rows.items():
            for index, slot in enumerate(cells):
                widths[index] = max(widths[index], self.slot_width(cells, index))
        block = sum(widths)

        needed = block + 2 * diffusion["side_margin"] if slots else 0
        sites = max(stick.sites, math.ceil(round(needed / site["width"], 6)))
        if sites < 1:
            raise StickError(f"{stick.path}: no sites line and no rows")
        self.width = snap(sites * site["width"], self.grid)
        self.height = site["height"]
        self.sites = sites
        left = snap((self.width - block) / 2, self.grid)

        self.edges = []
        x = left
        for width in widths:
            self.edges.append((x, x + width))
            x += width

        self.contacts = {}
        self.gate_points = {}
        for row in stick.rows:
            self.draw_row(row)
        for (column, rows), (level, number) in stick.gates.items():
            self.draw_gate_contact(column, rows, level, number)
        self.draw_gate_poly()
        for tap, net, number in stick.taps:
            self.draw_tap(tap, net)
        for layer, net, points, number in stick.straps:
            self.draw_strap(layer, net, points, number)
        for direction, net, column, low, high, number in stick.pins:
            self.draw_pin(net, column, low, high, number)
        self.draw_rails()
        self.draw_wells()

    def slot_width(self, cells, index):
        rules = self.rules
        slot = cells[index]
        if slot.kind == "empty":
            return 0.0
        if slot.kind == "gate":
            return self.size[slot.device]["l"]
        if slot.kind == "break":
            return self.end_width(slot.nets[0]) + rules["diff_spacing"] + self.end_width(slot.nets[1])
        if all(self.gated(cells, index)):
            # the wider device keeps its drain overhang and poly spacing past the narrower one
            unequal = self.size[cells[index - 1].device]["w"] != self.size[cells[index + 1].device]["w"]
            stepped = rules["diff_overhang"] + rules["poly_diff_spacing"] if unequal else 0.0
            if slot.nets[0].startswith("~"):
                return max(rules["poly_spacing"], stepped)
            return max(2 * rules["licon_gate_spacing"] + rules["licon_size"], stepped)
        return self.end_width(slot.nets[0])

    def end_width(self, net):
        rules = self.rules
        if net.startswith("~"):
            return rules["diff_overhang"]
        return rules["licon_gate_spacing"] + rules["licon_size"] + rules["licon_diff_end"]

    def band(self, row, width):
        diffusion = self.template["diffusion"]
        if row == "n":
            return diffusion["n_base"], diffusion["n_base"] + width
        return diffusion["p_top"] - width, diffusion["p_top"]

    def draw_row(self, row):
        rules = self.rules
        cells = self.stick.rows[row]
        layer = "mvndiff" if row == "n" else "mvpdiff"
        contact = "mvndc" if row == "n" else "mvpdc"

        for index, slot in enumerate(cells):
            if slot.kind != "gate":
                continue
            left_node, right_node = cells[index - 1], cells[index + 1] if index + 1 < len(cells) else None
            if right_node is None or left_node.kind == "empty" or right_node.kind == "empty":
                raise StickError(f"{self.where(row)}: gate {slot.device} needs a diffusion node on each side")
            x1 = self.node_reach(cells, index - 1, "right")
            x2 = self.node_reach(cells, index + 1, "left")

            # a device wider than the one across a shared node stops short of its gate (poly.4)
            width = self.size[slot.device]["w"]
            if self.narrower_across(cells, index, -1):
                x1 += rules["poly_diff_spacing"]
            if self.narrower_across(cells, index, 1):
                x2 -= rules["poly_diff_spacing"]
            y1, y2 = self.band(row, width)
            self.rect(layer, x1, y1, x2, y2)

        for index, slot in enumerate(cells):
            if slot.kind not in ("node", "break"):
                continue
            sides = [("left", slot.nets[0]), ("right", slot.nets[-1])] if slot.kind == "break" \
                else [("both", slot.nets[0])]
            for side, net in sides:
                if net.startswith("~"):
                    continue
                x1, x2 = self.contact_span(cells, index, side)
                width = min(self.size[cells[neighbour].device]["w"]
                            for neighbour in self.neighbours(cells, index, side))
                y1, y2 = self.band(row, width)
                count = max(1, int((width - 2 * rules["licon_diff_end"] + rules["licon_spacing"])
                                   / (rules["licon_size"] + rules["licon_spacing"]) + 1e-9))
                stack = count * rules["licon_size"] + (count - 1) * rules["licon_spacing"]
                bottom = snap((y1 + y2 - stack) / 2, self.grid)
                for step in range(count):
                    y = bottom + step * (rules["licon_size"] + rules["licon_spacing"])
                    self.rect(contact, x1, y, x2, y + rules["licon_size"])
                low = bottom - rules["li_licon_end"]
                high = bottom + stack + rules["li_licon_end"]
                self.rect("locali", x1, low, x2, high)
                self.contacts[(row, index, side)] = (net, (x1 + x2) / 2, low, high)

    def narrower_across(self, cells, index, step):
        node, other = index + step, index + 2 * step
        if not 0 <= other < len(cells) or cells[node].kind != "node" or cells[other].kind != "gate":
            return False
        return self.size[cells[other].device]["w"] < self.size[cells[index].device]["w"]

    def neighbours(self, cells, index, side):
        found = []
        if side in ("left", "both") and index > 0 and cells[index - 1].kind == "gate":
            found.append(index - 1)
        if side in ("right", "both") and index + 1 < len(cells) and cells[index + 1].kind == "gate":
            found.append(index + 1)
        if not found:
            raise StickError(f"{self.stick.path}: diffusion node in slot {index} has no gate beside it")
        return found

    def gated(self, cells, index):
        left = index > 0 and cells[index - 1].kind == "gate"
        right = index + 1 < len(cells) and cells[index + 1].kind == "gate"
        return left, right

    def contact_span(self, cells, index, side):
        rules = self.rules
        left, right = self.edges[index]
        gate_left, gate_right = self.gated(cells, index)
        if side == "left" or (side == "both" and gate_left and not gate_right):
            x1 = left + rules["licon_gate_spacing"]
        elif side == "right" or (side == "both" and gate_right and not gate_left):
            x1 = right - rules["licon_gate_spacing"] - rules["licon_size"]
        else:
            x1 = (left + right - rules["licon_size"]) / 2
        x1 = snap(x1, self.grid)
        return x1, x1 + rules["licon_size"]

    def node_reach(self, cells, index, toward):
        slot = cells[index]
        left, right = self.edges[index]
        if slot.kind == "break":
            if toward == "right":
                return right - self.end_width(slot.nets[1])
            return left + self.end_width(slot.nets[0])
        gate_left, gate_right = self.gated(cells, index)
        if gate_left and gate_right:
            return left if toward == "right" else right
        if toward == "right":
            return right - self.end_width(slot.nets[0])
        return left + self.end_width(slot.nets[0])

    def track(self, text, number):
        try:
            return templates.met1_track(self.template, int(text[1:]))
        except templates.TemplateError as error:
            raise StickError(f"{self.stick.path}:{number}: {error}") from error

    def contact_at(self, text, number):
        match = re.fullmatch(r"(n|p)(\d+)(l|r)?", text)
        row, index, side = match.group(1), int(match.group(2)), match.group(3)
        keys = [(row, index, {"l": "left", "r": "right"}[side])] if side else \
            [(row, index, "both"), (row, index, "left"), (row, index, "right")]
        for key in keys:
            if key in self.contacts:
                return self.contacts[key]
        raise StickError(f"{self.stick.path}:{number}: {text} is no contacted diffusion node")

    def gate_at(self, text, number):
        match = re.fullmatch(r"g(\d+)(n|p)?", text)
        column, rows = int(match.group(1)), match.group(2)
        keys = [(column, rows)] if rows else [(column, "np"), (column, "n"), (column, "p")]
        for key in keys:
            if key in self.gate_points:
                return self.gate_points[key]
        raise StickError(f"{self.stick.path}:{number}: {text} is no gate contact")

    def span(self, text, number):
        # the y range that a level covers, for pins
        if text.startswith("t"):
            y = self.track(text, number)
            half = self.rules["li_width"] / 2
            return y - half, y + half
        if text.startswith("g"):
            return self.gate_at(text, number)[2:]
        return self.contact_at(text, number)[2:]

    def point(self, text, previous, number):
        if text in ("vgnd", "vpwr"):
            if previous is None:
                raise StickError(f"{self.stick.path}:{number}: a strap cannot start at a rail")
            return previous[0], 0.0 if text == "vgnd" else self.height, "rail"
        if text.startswith("t"):
            if previous is None:
                raise StickError(f"{self.stick.path}:{number}: a strap cannot start at a track")
            return previous[0], self.track(text, number), "track"
        if text.startswith("g"):
            x, y, low, high = self.gate_at(text, number)
            return x, y, "contact"
        net, x, low, high = self.contact_at(text, number)
        return x, (low + high) / 2, "contact"

    def net_at(self, text, number):
        if text.startswith("g"):
            self.gate_at(text, number)
            match = re.fullmatch(r"g(\d+)(n|p)?", text)
            column = int(match.group(1))
            rows = [row for row in ROWS if row in (match.group(2) or "np")
                    and self.stick.rows[row][column].kind == "gate"]
            return self.stick.rows[rows[0]][column].nets[0]
        return self.contact_at(text, number)[0]

    def draw_gate_contact(self, column, rows, level, number):
        rules = self.rules
        if not level.startswith("t"):
            raise StickError(f"{self.stick.path}:{number}: a gate contact sits on a met1 track")
        gates = [row for row in ROWS if row in rows and self.stick.rows[row][column].kind == "gate"]
        if column % 2 == 0 or not gates:
            raise StickError(f"{self.stick.path}:{number}: column {column} holds no gate")
        nets = {self.stick.rows[row][column].nets[0] for row in gates}
        if len(nets) > 1:
            raise StickError(f"{self.stick.path}:{number}: gates of column {column} have different "
                             "nets, so give each row its own contact")
        left, right = self.edges[column]
        x = (left + right) / 2
        y = self.track(level, number)
        half = rules["licon_size"] / 2
        self.rect("pc", x - half, y - half, x + half, y + half)
        low, high = y - half - rules["li_licon_end"], y + half + rules["li_licon_end"]
        self.rect("locali", x - half, low, x + half, high)
        self.gate_points[(column, rows)] = (x, y, low, high)

    def draw_gate_poly(self):
        rules = self.rules
        if not self.stick.rows:
            return
        endcap = rules["poly_endcap"]
        reach = rules["licon_size"] / 2 + rules["licon_poly_end"]
        for column in range(1, len(self.stick.rows["n"]), 2):
            left, right = self.edges[column]
            for row in ROWS:
                slot = self.stick.rows[row][column]
                if slot.kind != "gate":
                    continue
                length = self.size[slot.device]["l"]
                x1 = (left + right - length) / 2
                y1, y2 = self.band(row, self.size[slot.device]["w"])
                y1, y2 = y1 - endcap, y2 + endcap
                contact = self.gate_points.get((column, row)) or self.gate_points.get((column, "np"))
                other = self.stick.rows["p" if row == "n" else "n"][column]
                if (column, "np") in self.gate_points and other.kind == "gate":
                    if row == "n":
                        y2 = self.band("p", self.size[other.device]["w"])[1] + endcap
                    else:
                        y1 = self.band("n", self.size[other.device]["w"])[0] - endcap
                elif contact is None:
                    raise StickError(f"{self.stick.path}: gate {slot.device} in column {column} "
                                     "has no gate contact")
                else:
                    y1 = min(y1, contact[1] - reach)
                    y2 = max(y2, contact[1] + reach)
                self.rect("poly", x1, y1, x1 + length, y2)

    def draw_tap(self, kind, net):
        rules, tap = self.rules, self.template["tap"]
        if kind == "ptap":
            y1, y2, layer, contact, rail = tap["ptap_bottom"], tap["ptap_top"], "mvpsd", "mvpsc", 0.0
        else:
            y1, y2, layer, contact, rail = tap["ntap_bottom"], tap["ntap_top"], "mvnsd", "mvnsc", self.height
        width = tap[f"{kind}_width"]
        x1 = (self.width - width) / 2
        self.rect(layer, x1, y1, x1 + width, y2)
        half = rules["licon_size"] / 2
        x, y = self.width / 2, (y1 + y2) / 2
        self.rect(contact, x - half, y - half, x + half, y + half)
        # the p tap's contact sits on the VGND line, where the rail's li1
        # already encloses it
        if kind == "ntap":
            end = half + rules["li_licon_end"]
            self.rect("locali", x - half, y - end, x + half, rail)

    def draw_strap(self, layer, net, points, number):
        rules = self.rules
        if layer == "li1":
            half, end = rules["li_width"] / 2, rules["li_width"] / 2
        else:
            half = rules["mcon_size"] / 2 + rules["mcon_met1_side"]
            end = rules["mcon_size"] / 2 + rules["mcon_met1_end"]
        paint = LAYERS[layer]
        resolved = []
        for text in points:
            resolved.append(self.point(text, resolved[-1] if resolved else None, number))
        for text, (x, y, kind) in zip(points, resolved):
            if kind == "contact" and self.net_at(text, number) != net:
                raise StickError(f"{self.stick.path}:{number}: {text} is on net "
                                 f"{self.net_at(text, number)}, not {net}")
            if layer == "met1" and kind == "contact":
                size = rules["mcon_size"] / 2
                self.rect("viali", x - size, y - size, x + size, y + size)
        for (x1, y1, kind1), (x2, y2, kind2) in zip(resolved, resolved[1:]):
            if kind1 == "track":
                corner = (x2, y1)
            else:
                corner = (x1, y2)
            for (ax, ay), (bx, by) in (((x1, y1), corner), (corner, (x2, y2))):
                if ax == bx and ay == by:
                    continue
                self.rect(paint, min(ax, bx) - end if ay == by else ax - half,
                          min(ay, by) - end if ax == bx else ay - half,
                          max(ax, bx) + end if ay == by else ax + half,
                          max(ay, by) + end if ax == bx else ay + half)

    def draw_pin(self, net, column, low, high, number):
        half = self.template["pins"]["width"] / 2
        x = templates.site_centre(self.template, column)
        if column >= self.sites:
            raise StickError(f"{self.stick.path}:{number}: site column {column} is outside the cell")
        y1 = min(self.span(low, number) + self.span(high, number))
        y2 = max(self.span(low, number) + self.span(high, number))
        self.labels.append((net, "locali", x - half, y1, x + half, y2))

        # widen the strip over a node contact that it names, so the two merge
        x1, x2 = x - half, x + half
        for level in (low, high):
            if level[0] in "np":
                contact_x = self.contact_at(level, number)[1]
                x1, x2 = min(x1, contact_x - half), max(x2, contact_x + half)
        self.rect("locali", x1, y1, x2, y2)

    def draw_rails(self):
        rails, rules = self.template["rails"], self.rules
        width, height = self.width, self.height
        for net, y in (("VGND", 0.0), ("VPWR", height)):
            self.rect("locali", 0, y - rails["li1_width"] / 2, width, y + rails["li1_width"] / 2)
            self.rect("metal1", 0, y - rails["met1_width"] / 2, width, y + rails["met1_width"] / 2)
            for site in range(self.sites):
                x = templates.site_centre(self.template, site)
                size = rules["mcon_size"] / 2
                self.rect("viali", x - size, y - size, x + size, y + size)
            self.labels.append((net, "metal1", 0, y - rails["met1_width"] / 2,
                                width, y + rails["met1_width"] / 2))

    def draw_wells(self):
        nwell = self.template["nwell"]
        side = nwell["side_overhang"]
        self.rect("nwell", -side, nwell["edge"], self.width + side, self.height + nwell["overhang"])
        # A cell without taps names its wells VPB and VNB. The pwell shape is
        # only a marker for the substrate's label, and Magic writes no mask
        # layer for it.
        if not self.stick.taps:
            self.labels.append(("VPB", "nwell", 0, nwell["edge"], self.width, self.height))
            marker = (0, 0, self.width, self.template["rails"]["li1_width"] / 2)
            self.rect("pwell", *marker)
            self.labels.append(("VNB", "pwell", *marker))

    def ports(self):
        order = ["VPWR", "VGND"] + ([] if self.stick.taps else ["VPB", "VNB"])
        classes = {net: "bidirectional" for net in order}
        for direction, net, column, low, high, number in self.stick.pins:
            if net in classes:
                raise StickError(f"{self.stick.path}:{number}: port {net} is given twice")
            order.append(net)
            classes[net] = direction
        return order, classes

    def mask_hints(self):
        masks, width, height = self.template["masks"], self.width, self.height
        split = masks["implant_split"]
        hints = {"HVI": [(-masks["hvi_side"], masks["hvi_bottom"], width + masks["hvi_side"], masks["hvi_top"])]}
        hints["HVNTM"] = [(0, masks["hvntm_bottom"], width, masks["hvntm_top"])]
        lower = (0, masks["nsdm_bottom"], width, split)
        if self.stick.taps:
            tap = self.template["tap"]
            hints["PSDM"] = [(0, tap["ptap_implant_bottom"], width, tap["ptap_implant_top"]),
                             (0, split, width, tap["ntap_implant_bottom"]),
                             (0, tap["ntap_implant_top"], width, height)]
            hints["NSDM"] = [lower, (0, tap["ntap_implant_bottom"], width, tap["ntap_implant_top"])]
        else:
            hints["NSDM"] = [lower]
            hints["PSDM"] = [(0, split, width, height)]
        return {name: " ".join(str(self.units(value)) for box in boxes for value in box)
                for name, boxes in hints.items()}

    def units(self, value):
        return int(round(value / self.grid))


PAINT_ORDER = ["mvndiff", "mvpdiff", "mvpsd", "mvnsd", "poly", "mvndc", "mvpdc", "mvpsc", "mvnsc",
               "pc", "locali", "viali", "metal1", "nwell", "pwell"]


def magic_script(geometry, cell, lef_path):
    lines = ["drc off", "snap internal", f"load {geometry.stick.cell} -force"]
    for layer in PAINT_ORDER:
        for name, x1, y1, x2, y2 in geometry.shapes:
            if name == layer:
                lines.append(f"box {x1}um {y1}um {x2}um {y2}um")
                lines.append(f"paint {layer}")
    unknown = {name for name, *_ in geometry.shapes} - set(PAINT_ORDER)
    if unknown:
        raise StickError(f"no paint order for {sorted(unknown)}")

    order, classes = geometry.ports()
    labelled = set()
    for net, layer, x1, y1, x2, y2 in geometry.labels:
        if net in labelled:
            continue
        if net not in classes:
            raise StickError(f"{geometry.stick.path}: label {net} is no port")
        labelled.add(net)
        lines.append(f"box {x1}um {y1}um {x2}um {y2}um")
        lines.append(f"label {net} FreeSans 0.1um 0 0 0 c {layer}")
        lines.append(f"port make {order.index(net) + 1}")
        lines.append(f"port use {PORT_USE.get(net, 'signal')}")
        lines.append(f"port class {classes[net]}")
    missing = [net for net in order if net not in labelled]
    if missing:
        raise StickError(f"{geometry.stick.path}: ports {missing} have no pin shape")

    box = f"0 0 {geometry.units(geometry.width)} {geometry.units(geometry.height)}"
    lines += [
        f'property FIXED_BBOX "{box}"',
        "property LEFclass CORE",
        f"property LEFsite {geometry.template['site']['name']}",
        f"property LEFsymmetry {{{geometry.template['site']['macro_symmetry']}}}",
        "select top cell",
        f"save {cell}",
        f"lef write {lef_path}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def finish_mag(path, hints):
    # Magic 8.3.629 reads MASKHINTS_ values from a .mag file but writes back
    # empty ones when they are set by the property command, so the hint lines
    # are written into the saved file here, with the fixed timestamp.
    text = Path(path).read_text()
    head, sep, tail = text.partition("<< properties >>\n")
    if not sep:
        raise StickError(f"{path}: Magic wrote no properties section")
    body, end, rest = tail.partition("<< end >>")
    if not end:
        raise StickError(f"{path}: Magic wrote no end line")
    properties = [line for line in body.splitlines() if not line.startswith("string MASKHINTS_")]
    properties += [f"string MASKHINTS_{name} {value}" for name, value in hints.items()]
    properties.sort(key=lambda line: line.split()[1])
    head, count = re.subn(r"^timestamp \d+$", f"timestamp {TIMESTAMP}", head, flags=re.M)
    if count != 1:
        raise StickError(f"{path}: no timestamp line")
    Path(path).write_text(head + sep + "\n".join(properties) + "\n" + end + rest)


def finish_lef(path, command):
    text = Path(path).read_text()
    Path(path).write_text(f"# written by {command} from sticks/ and cells/sizes.toml\n" + text)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MAGICRC).is_file():
        raise StickError("PDK_ROOT does not hold sky130A's magicrc")
    return Path(root)


def build(cell, mag_folder, lef_folder, work, sizes_path=sizing.SIZES, template_path=templates.TEMPLATE):
    template = templates.load(template_path)
    sizes = sizing.load(sizes_path)
    stick = parse(STICKS / f"{cell}.stick")
    if stick.cell != cell:
        raise StickError(f"{stick.path}: cell line names {stick.cell}")
    geometry = Geometry(stick, sizes, template)

    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    mag_path = (Path(mag_folder) / f"{cell}.mag").resolve()
    lef_path = (Path(lef_folder) / f"{cell}.lef").resolve()
    mag_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    for path in (mag_path, lef_path):
        path.unlink(missing_ok=True)
    script = work / f"{cell}.tcl"
    script.write_text(magic_script(geometry, cell, lef_path))

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(pdk_root() / MAGICRC), str(script)]
    try:
        result = subprocess.run(command, cwd=mag_path.parent, capture_output=True, text=True,
                                timeout=300, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StickError(f"Magic did not run on {cell}: {error}") from error
    (work / f"{cell}.magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not mag_path.is_file() or not lef_path.is_file():
        raise StickError(f"Magic failed on {cell} (exit {result.returncode}), "
                         f"see {work / (cell + '.magic.log')}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.startswith("Error") or "couldn't" in line and "couldn't be read" not in line:
            raise StickError(f"Magic reported on {cell}: {line}")
    finish_mag(mag_path, geometry.mask_hints())
    finish_lef(lef_path, "python -m hush.stick")
    return geometry


def site_lef(template):
    site = template["site"]
    return (f"# written by python -m hush.stick from tech/template.toml\n"
            f"VERSION 5.7 ;\n"
            f"SITE {site['name']}\n"
            f"  CLASS {site['class']} ;\n"
            f"  SYMMETRY {site['symmetry']} ;\n"
            f"  SIZE {site['width']:.3f} BY {site['height']:.3f} ;\n"
            f"END {site['name']}\n"
            f"END LIBRARY\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hush.stick")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--mag", default="mag")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--work", default="build/stick")
    arguments = parser.parse_args(argv)
    cells = arguments.cells or sorted(path.stem for path in STICKS.glob("*.stick"))
    try:
        template = templates.load()
        Path(arguments.lef).mkdir(parents=True, exist_ok=True)
        (Path(arguments.lef) / f"{template['site']['name']}.lef").write_text(site_lef(template))
        for cell in cells:
            geometry = build(cell, arguments.mag, arguments.lef, arguments.work)
            print(f"{cell}: {geometry.sites} sites, {geometry.width:.2f} um wide")
    except (StickError, sizing.SizesError, templates.TemplateError) as error:
        print(f"stick: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
