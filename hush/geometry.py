import math
import re

from hush import sizes as sizing
from hush import template as templates

ROWS = ("n", "p")
LAYERS = {"li1": "locali", "met1": "metal1"}


class LayoutError(Exception):
    pass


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
        self.names = []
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
                        raise LayoutError(f"{self.where(row)}: device {slot.device} is in both rows")
        for device, row in self.devices.items():
            if device not in sizes.get(stick.cell, {}):
                raise LayoutError(f"{self.where(row)}: device {device} of {stick.cell} has no size table")
        try:
            table = sizing.cell_sizes(sizes, stick.cell, list(counts), str(stick.path))
        except sizing.SizesError as error:
            raise LayoutError(str(error)) from error
        for device, size in table.items():
            self.size[device] = {"w": float(size.w), "l": float(size.l), "fingers": size.fingers}
        for device, count in counts.items():
            if count != self.size[device]["fingers"]:
                raise LayoutError(f"{self.where(self.devices[device])}: device {device} has "
                                 f"{count} gate columns but {self.size[device]['fingers']} fingers")

        n_limit = self.template["nwell"]["edge"] - diffusion["n_well_space"] - diffusion["n_base"]
        p_limit = diffusion["p_top"] - self.template["nwell"]["edge"] - diffusion["p_well_enclosure"]
        for device, row in self.devices.items():
            if self.size[device]["w"] > (n_limit if row == "n" else p_limit) + 1e-9:
                raise LayoutError(f"{self.where(row)}: device {device} is wider than the "
                                 f"{row} diffusion band of the template")

        # slot widths
        slots = len(stick.rows["n"]) if stick.rows else 0
        widths = [0.0] * slots
        for row, cells in stick.rows.items():
            for index, slot in enumerate(cells):
                widths[index] = max(widths[index], self.slot_width(cells, index))
        for column, least in stick.columns.items():
            if column >= slots:
                raise LayoutError(f"{stick.path}: column {column} is past the last slot")
            widths[column] = max(widths[column], least)
        block = sum(widths)

        needed = block + 2 * diffusion["side_margin"] if slots else 0
        sites = max(stick.sites, math.ceil(round(needed / site["width"], 6)))
        if sites < 1:
            raise LayoutError(f"{stick.path}: no sites line and no rows")
        self.width = snap(sites * site["width"], self.grid)
        self.height = site["height"]
        self.sites = sites
        # A cell aligned left keeps its left devices where they are when the
        # sizes change, so an input pin on a fixed site column stays on them.
        if stick.align == "left":
            left = diffusion["side_margin"]
        else:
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
        for net, point, number in stick.names:
            self.draw_name(net, point, number)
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
                raise LayoutError(f"{self.where(row)}: gate {slot.device} needs a diffusion node on each side")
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
            raise LayoutError(f"{self.stick.path}: diffusion node in slot {index} has no gate beside it")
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
            raise LayoutError(f"{self.stick.path}:{number}: {error}") from error

    def contact_at(self, text, number):
        match = re.fullmatch(r"(n|p)(\d+)(l|r)?", text)
        row, index, side = match.group(1), int(match.group(2)), match.group(3)
        keys = [(row, index, {"l": "left", "r": "right"}[side])] if side else \
            [(row, index, "both"), (row, index, "left"), (row, index, "right")]
        for key in keys:
            if key in self.contacts:
                return self.contacts[key]
        raise LayoutError(f"{self.stick.path}:{number}: {text} is no contacted diffusion node")

    def gate_at(self, text, number):
        match = re.fullmatch(r"g(\d+)(n|p)?", text)
        column, rows = int(match.group(1)), match.group(2)
        keys = [(column, rows)] if rows else [(column, "np"), (column, "n"), (column, "p")]
        for key in keys:
            if key in self.gate_points:
                return self.gate_points[key]
        raise LayoutError(f"{self.stick.path}:{number}: {text} is no gate contact")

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
                raise LayoutError(f"{self.stick.path}:{number}: a strap cannot start at a rail")
            return previous[0], 0.0 if text == "vgnd" else self.height, "rail"
        if text.startswith("t"):
            if previous is None:
                raise LayoutError(f"{self.stick.path}:{number}: a strap cannot start at a track")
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
            raise LayoutError(f"{self.stick.path}:{number}: a gate contact sits on a met1 track")
        gates = [row for row in ROWS if row in rows and self.stick.rows[row][column].kind == "gate"]
        if column % 2 == 0 or not gates:
            raise LayoutError(f"{self.stick.path}:{number}: column {column} holds no gate")
        nets = {self.stick.rows[row][column].nets[0] for row in gates}
        if len(nets) > 1:
            raise LayoutError(f"{self.stick.path}:{number}: gates of column {column} have different "
                             "nets, so give each row its own contact")
        left, right = self.edges[column]
        # A gate of an odd number of grid steps has its centre between two
        # grid points, where each edge of the contact would snap its own way.
        # The contact takes the grid point to the left.
        x = snap(math.floor(round((left + right) / (2 * self.grid), 6)) * self.grid, self.grid)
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
                    # one poly line serves both devices, so it would give the shorter one the longer gate
                    if self.size[other.device]["l"] != length:
                        raise LayoutError(f"{self.stick.path}: devices {slot.device} and {other.device} share the "
                                          f"gate of column {column} but have lengths {length:g} and "
                                          f"{self.size[other.device]['l']:g} um")
                    if row == "n":
                        y2 = self.band("p", self.size[other.device]["w"])[1] + endcap
                    else:
                        y1 = self.band("n", self.size[other.device]["w"])[0] - endcap
                elif contact is None:
                    raise LayoutError(f"{self.stick.path}: gate {slot.device} in column {column} "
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
        for position, (text, (x, y, kind)) in enumerate(zip(points, resolved)):
            if kind == "contact" and self.net_at(text, number) != net:
                raise LayoutError(f"{self.stick.path}:{number}: {text} is on net "
                                 f"{self.net_at(text, number)}, not {net}")
            if layer == "met1" and kind == "contact":
                size = rules["mcon_size"] / 2
                if text[0] in "np":
                    y = self.landing(text, number, y, end)
                    resolved[position] = (x, y, kind)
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

    def landing(self, text, number, y, end):
        # A met1 landing on the contact of a narrow device would come within
        # met1 spacing of a rail, so it moves toward the cell's middle and the
        # contact's li1 is lengthened to hold it.
        rules, rails = self.rules, self.template["rails"]
        lowest = rails["met1_width"] / 2 + rules["met1_spacing"] + end
        highest = self.height - rails["met1_width"] / 2 - rules["met1_spacing"] - end
        moved = snap(min(max(y, lowest), highest), self.grid)
        if moved != y:
            net, x, low, high = self.contact_at(text, number)
            half = rules["licon_size"] / 2
            self.rect("locali", x - half, min(low, moved - half), x + half, max(high, moved + half))
        return moved

    def draw_pin(self, net, column, low, high, number):
        half = self.template["pins"]["width"] / 2
        # A pin on a node contact takes the site nearest to it, one between two
        # contacts the site nearest their middle, and a negative column counts
        # from the right edge, so each follows the sizes.
        if isinstance(column, str):
            ends = column.split("..")
            x = sum(self.gate_at(end, number)[0] if end.startswith("g") else self.contact_at(end, number)[1]
                    for end in ends) / len(ends)
            site = self.template["site"]["width"]
            column = min(self.sites - 1, max(0, round((x - site / 2) / site)))
        if not -self.sites <= column < self.sites:
            raise LayoutError(f"{self.stick.path}:{number}: site column {column} is outside the cell")
        column %= self.sites
        x = templates.site_centre(self.template, column)
        y1 = min(self.span(low, number) + self.span(high, number))
        y2 = max(self.span(low, number) + self.span(high, number))
        self.labels.append((net, "locali", x - half, y1, x + half, y2))

        # widen the strip over a node or gate contact that it names, so the two merge
        x1, x2 = x - half, x + half
        for level in (low, high):
            if level[0] in "np":
                contact_x = self.contact_at(level, number)[1]
            elif level[0] == "g":
                contact_x = self.gate_at(level, number)[0]
            else:
                continue
            x1, x2 = min(x1, contact_x - half), max(x2, contact_x + half)
        self.rect("locali", x1, y1, x2, y2)

    def draw_name(self, net, point, number):
        # A label on an inner net keeps the net's name in an extraction. It is
        # a point, since Magic writes a label's area as a shape of its own.
        if net in self.ports()[1]:
            raise LayoutError(f"{self.stick.path}:{number}: {net} is a port, so its pin names it")
        if self.net_at(point, number) != net:
            raise LayoutError(f"{self.stick.path}:{number}: {point} is on net {self.net_at(point, number)}, not {net}")
        if point.startswith("g"):
            x, y, low, high = self.gate_at(point, number)
        else:
            name, x, low, high = self.contact_at(point, number)
        x, y = snap(x, self.grid), snap((low + high) / 2, self.grid)
        self.names.append((net, "locali", x, y, x, y))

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
                raise LayoutError(f"{self.stick.path}:{number}: port {net} is given twice")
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
        return hints

