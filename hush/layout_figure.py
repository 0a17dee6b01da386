import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import matplotlib
import matplotlib.colors
import matplotlib.path
import matplotlib.patches

from hush import gds, xor
from hush.geometry import LayoutError

DRAWN = ["nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "licon1.drawing", "li1.drawing",
         "mcon.drawing", "met1.drawing", "via.drawing", "met2.drawing"]
CONTACTS = {"licon1.drawing", "mcon.drawing", "via.drawing"}
LABELS = [name for pair in gds.PINS.values() for name in pair]

FILL_ALPHA = 0.4
CONTACT_ALPHA = 0.85
FONT_SIZE = 6

# margin about the drawing in um
PAD = 0.15

# figure size in inches, and at most 0.28 inch to the um, the size at which a datasheet prints it
SCALE = 0.28
WIDEST = 6.3
NARROWEST = 2.0
LEFT = 0.45
RIGHT = 0.1
TOP = 0.08
BOTTOM = 0.34
LEGEND_ROW = 0.15
LEGEND_WIDTH = 0.65


class LayoutFigureError(Exception):
    pass


def kit_colours(names, path=None):
    try:
        path, entries = gds.layer_properties(path)
    except LayoutError as error:
        raise LayoutFigureError(str(error)) from error
    colours = {}
    for entry in entries:
        name, fill, frame = entry.findtext("name"), entry.findtext("fill-color"), entry.findtext("frame-color")
        if name is None or fill is None or frame is None:
            continue
        colours[name.split(" - ")[0].strip()] = (fill.strip(), frame.strip())
    missing = [name for name in names if name not in colours]
    if missing:
        raise LayoutFigureError(f"{path}: no colour for {', '.join(missing)}")
    for name in names:
        for colour in colours[name]:
            if not matplotlib.colors.is_color_like(colour):
                raise LayoutFigureError(f"{path}: {name} has the colour {colour!r}")
    return colours


def read(path, cell):
    try:
        return xor.read(path, cell)
    except xor.XorError as error:
        raise LayoutFigureError(str(error)) from error


def region(layout, key):
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def labels(layout, layers):
    found = {}
    for name in LABELS:
        index = layout.find_layer(*layers[name])
        if index is None:
            continue
        texts = db.Texts(layout.top_cell().begin_shapes_rec(index))
        for text, x, y in sorted((text.string, text.x, text.y) for text in texts.each()):
            found.setdefault(text, (x, y))
    return found


def oriented(points, clockwise):
    # Matplotlib fills a path by the nonzero rule, so a hole shows only when
    # it winds against its hull.
    area = sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]))
    return points[::-1] if (area < 0) != clockwise else points


def outline(polygon, dbu):
    rings = [oriented([(point.x, point.y) for point in polygon.each_point_hull()], clockwise=False)]
    rings += [oriented([(point.x, point.y) for point in polygon.each_point_hole(hole)], clockwise=True)
              for hole in range(polygon.holes())]
    vertices, codes = [], []
    for ring in rings:
        vertices += [(x * dbu, y * dbu) for x, y in ring] + [(0.0, 0.0)]
        codes += [matplotlib.path.Path.MOVETO] + [matplotlib.path.Path.LINETO] * (len(ring) - 1)
        codes += [matplotlib.path.Path.CLOSEPOLY]
    return matplotlib.path.Path(vertices, codes)


def place(name, anchor, placed):
    # Take the first corner of the marker where the name clears the names
    # already drawn, as VGND and VNB often share a spot on the bottom rail.
    # Sizes are in inches, the text's estimated from the font size.
    width = len(name) * 0.62 * FONT_SIZE / 72 + 0.06
    height = 1.3 * FONT_SIZE / 72
    x, y = anchor
    corners = []
    for right, up in [(True, True), (False, True), (True, False), (False, False)]:
        left = x if right else x - width
        bottom = y if up else y - height
        corners.append(((right, up), (left, bottom, left + width, bottom + height)))
    free = [corner for corner in corners if not any(overlap(corner[1], other) for other in placed)]
    side, box = (free or corners)[0]
    placed.append(box)
    return side


def overlap(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def header(path, creator):
    # The XML declaration goes because no comment may come before it, and
    # UTF-8 needs none.
    data = path.read_bytes()
    first, _, rest = data.partition(b"\n")
    if first.startswith(b"<?xml"):
        data = rest
    path.write_bytes(f"<!-- Written by {creator}. Do not edit. -->\n".encode() + data)
    try:
        ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LayoutFigureError(f"{path}: does not parse after the header was written ({error})") from error


def draw(gds_path: Path, cell: str, svg_path: Path, pins: list, site_width: float, row_height: float,
         creator: str) -> None:
    gds_path, svg_path = Path(gds_path), Path(svg_path)
    try:
        layers = gds.kit_layers()
    except LayoutError as error:
        raise LayoutFigureError(str(error)) from error
    if "--" in creator or creator.endswith("-"):
        raise LayoutFigureError(f"creator {creator!r} cannot go in an XML comment")
    layout = read(gds_path, cell)
    dbu = layout.dbu

    # cell outline
    boundary = region(layout, layers[gds.BOUNDARY]).bbox()
    if boundary.empty():
        raise LayoutFigureError(f"{gds_path}: {cell} has no {gds.BOUNDARY}")
    if boundary.height() != round(row_height / dbu):
        raise LayoutFigureError(f"{gds_path}: {cell} is {boundary.height() * dbu:g} um high, "
                                f"not one row of {row_height:g} um")
    site = round(site_width / dbu)
    if site <= 0 or boundary.width() % site:
        raise LayoutFigureError(f"{gds_path}: {cell} is {boundary.width() * dbu:g} um wide, "
                                f"not a whole number of {site_width:g} um sites")

    # layers and pins
    shapes = {}
    for name in DRAWN:
        if name not in layers:
            continue
        merged = region(layout, layers[name])
        if merged.is_empty():
            continue
        shapes[name] = merged
    colours = kit_colours(shapes)
    found = labels(layout, layers)
    missing = [pin for pin in pins if pin not in found]
    if missing:
        raise LayoutFigureError(f"{gds_path}: {cell} has no label for {', '.join(missing)}")

    # extent in um
    extent = boundary.dup()
    for merged in shapes.values():
        extent += merged.bbox()
    for pin in pins:
        extent += db.Point(*found[pin])
    x1, y1 = extent.left * dbu - PAD, extent.bottom * dbu - PAD
    x2, y2 = extent.right * dbu + PAD, extent.top * dbu + PAD

    # figure size, with the legend in one column at the right
    scale = min(SCALE, (WIDEST - LEFT - RIGHT - LEGEND_WIDTH) / (x2 - x1))
    plot_width, plot_height = (x2 - x1) * scale, (y2 - y1) * scale
    width = max(NARROWEST, plot_width + LEFT + RIGHT + LEGEND_WIDTH)
    height = max(plot_height + TOP + BOTTOM, len(shapes) * LEGEND_ROW + TOP + BOTTOM)

    matplotlib.use("svg")
    matplotlib.rcParams["svg.hashsalt"] = "hush"
    from matplotlib import pyplot

    figure = pyplot.figure(figsize=(width, height))
    try:
        left = LEFT + (width - LEFT - RIGHT - LEGEND_WIDTH - plot_width) / 2
        axes = figure.add_axes((left / width, BOTTOM / height, plot_width / width, plot_height / height))

        # layer polygons
        handles = []
        for name, merged in shapes.items():
            fill, frame = colours[name]
            alpha = CONTACT_ALPHA if name in CONTACTS else FILL_ALPHA
            face, edge = matplotlib.colors.to_rgba(fill, alpha), matplotlib.colors.to_rgba(frame)
            polygons = sorted(merged.each(), key=lambda polygon: [(point.x, point.y)
                                                                  for point in polygon.each_point_hull()])
            for polygon in polygons:
                axes.add_patch(matplotlib.patches.PathPatch(outline(polygon, dbu), facecolor=face, edgecolor=edge,
                                                            linewidth=0.4))
            handles.append(matplotlib.patches.Patch(facecolor=face, edgecolor=edge, linewidth=0.4,
                                                    label=name.split(".")[0]))

        # site grid and outline
        bottom, top = boundary.bottom * dbu, boundary.top * dbu
        for x in range(boundary.left + site, boundary.right, site):
            axes.plot([x * dbu, x * dbu], [bottom, top], color="0.55", linewidth=0.4,
                      linestyle=(0, (3, 3)), zorder=3)
        axes.add_patch(matplotlib.patches.Rectangle((boundary.left * dbu, bottom), boundary.width() * dbu,
                                                    boundary.height() * dbu, fill=False, edgecolor="0.15",
                                                    linewidth=0.9, zorder=4))

        # pin names
        placed = []
        for pin in sorted(set(pins)):
            x, y = found[pin][0] * dbu, found[pin][1] * dbu
            anchor = ((x - x1) * scale, (y - y1) * scale)
            right, up = place(pin, anchor, placed)
            axes.plot([x], [y], marker="+", markersize=4, markeredgewidth=0.8, color="black", zorder=5)
            axes.annotate(pin, (x, y), xytext=(2 if right else -2, 2 if up else -2), textcoords="offset points",
                          ha="left" if right else "right", va="bottom" if up else "top", fontsize=FONT_SIZE,
                          zorder=6, bbox={"boxstyle": "square,pad=0.1", "facecolor": "white", "edgecolor": "none",
                                          "alpha": 0.7})

        axes.set_xlim(x1, x2)
        axes.set_ylim(y1, y2)
        axes.set_aspect("equal")
        axes.set_xlabel("x (um)", fontsize=FONT_SIZE)
        axes.set_ylabel("y (um)", fontsize=FONT_SIZE)
        axes.tick_params(labelsize=FONT_SIZE, width=0.5, length=2.5)
        for spine in axes.spines.values():
            spine.set_linewidth(0.5)
        figure.legend(handles=handles, loc="center right", ncol=1, fontsize=FONT_SIZE, frameon=False,
                      handlelength=1.2, handleheight=0.8, borderaxespad=0.2)
        figure.savefig(svg_path, format="svg", metadata={"Date": None, "Creator": creator})
    finally:
        pyplot.close(figure)

    header(svg_path, creator)
