import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk

from hush.geometry import LayoutError, snap

LAYER_PROPERTIES = Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Each paint layer of the geometry, as the kit layers that Magic writes for
# it. A contact paints the layers above and below its cut.
MASKS = {
    "mvndiff": ["diff.drawing"],
    "mvpdiff": ["diff.drawing"],
    "mvnsd": ["tap.drawing"],
    "mvpsd": ["tap.drawing"],
    "poly": ["poly.drawing"],
    "mvndc": ["diff.drawing", "licon1.drawing", "li1.drawing"],
    "mvpdc": ["diff.drawing", "licon1.drawing", "li1.drawing"],
    "mvnsc": ["tap.drawing", "licon1.drawing", "li1.drawing"],
    "mvpsc": ["tap.drawing", "licon1.drawing", "li1.drawing"],
    "pc": ["poly.drawing", "licon1.drawing", "li1.drawing"],
    "locali": ["li1.drawing"],
    "viali": ["li1.drawing", "mcon.drawing", "met1.drawing"],
    "metal1": ["met1.drawing"],
    "nwell": ["nwell.drawing"],
    "pwell": [],
}

PINS = {
    "locali": ("li1.pin", "li1.label"),
    "metal1": ("met1.pin", "met1.label"),
    "nwell": ("nwell.pin", "nwell.label"),
    "pwell": ("pwell.pin", "pwell.label"),
}

HINTS = {"HVI": "hvi.drawing", "HVNTM": "hvntm.drawing", "NSDM": "nsdm.drawing", "PSDM": "psdm.drawing"}

BOUNDARY = "prBoundary.boundary"

# growths in um, as the gdsii output style of the kit's Magic tech file
# gives them
IMPLANT_ENCLOSURE = 0.125
HVI_ENCLOSURE = 0.185
HVI_LEAST = 0.84
NPC_ENCLOSURE = 0.1
NPC_SPACING = 0.27

N_TYPE = {"mvndiff", "mvnsd", "mvndc", "mvnsc"}
P_TYPE = {"mvpdiff", "mvpsd", "mvpdc", "mvpsc"}
P_TAP = {"mvpsd", "mvpsc"}


def needed():
    names = {name for layers in MASKS.values() for name in layers}
    names |= {name for pair in PINS.values() for name in pair}
    return names | set(HINTS.values()) | {BOUNDARY, "npc.drawing"}


def layer_properties(path=None):
    """The entries of the kit's KLayout layer properties, each a properties element."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise LayoutError("PDK_ROOT is not set, so the kit's layer properties cannot be read")
        path = Path(root) / LAYER_PROPERTIES
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layer properties file")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LayoutError(f"{path}: {error}") from error
    return path, list(tree.getroot().iter("properties"))


def kit_layers(path=None):
    path, entries = layer_properties(path)
    layers = {}
    for entry in entries:
        name, source = entry.findtext("name"), entry.findtext("source")
        if name is None or source is None or " - " not in name:
            continue
        name = name.split(" - ")[0].strip()
        number = source.split("@")[0]
        try:
            layer, datatype = (int(part) for part in number.split("/"))
        except ValueError as error:
            raise LayoutError(f"{path}: layer {name} has the source {source}") from error
        layers[name] = (layer, datatype)
    missing = sorted(needed() - set(layers))
    if missing:
        raise LayoutError(f"{path}: no layer {', '.join(missing)}")
    return layers


def box(x1, y1, x2, y2):
    return gdstk.rectangle((x1, y1), (x2, y2))


def grown(shapes, distance):
    return [box(x1 - distance, y1 - distance, x2 + distance, y2 + distance) for x1, y1, x2, y2 in shapes]


def least(polygons, size, grid):
    # widen a merged piece narrower than size about its centre
    result = []
    for polygon in polygons:
        (x1, y1), (x2, y2) = polygon.bounding_box()
        if x2 - x1 >= size and y2 - y1 >= size:
            result.append(polygon)
            continue
        if x2 - x1 < size:
            x1, x2 = (x1 + x2 - size) / 2, (x1 + x2 + size) / 2
        if y2 - y1 < size:
            y1, y2 = (y1 + y2 - size) / 2, (y1 + y2 + size) / 2
        result += union([polygon], [box(snap(x1, grid), snap(y1, grid), snap(x2, grid), snap(y2, grid))])
    return result


def union(*groups):
    polygons = [polygon for group in groups for polygon in group]
    return gdstk.boolean(polygons, [], "or") if polygons else []


def derived(geometry):
    def of(kinds):
        return [shape[1:] for shape in geometry.shapes if shape[0] in kinds]

    thick = union(grown(of(N_TYPE | P_TYPE), HVI_ENCLOSURE))
    growth = {
        "HVI": least(thick, HVI_LEAST, geometry.grid),
        "HVNTM": grown(of({"mvndiff", "mvndc"}), HVI_ENCLOSURE),
        "NSDM": grown(of(N_TYPE), IMPLANT_ENCLOSURE),
        "PSDM": grown(of(P_TYPE), IMPLANT_ENCLOSURE),
    }
    masks = {HINTS[name]: union([box(*hint) for hint in boxes], growth[name])
             for name, boxes in geometry.mask_hints().items()}

    # hvntm stays clear of the p taps
    block = grown(of(P_TAP), HVI_ENCLOSURE)
    if block:
        masks["hvntm.drawing"] = gdstk.boolean(masks["hvntm.drawing"], block, "not")

    # npc around each poly contact, with gaps under its spacing filled
    cuts = grown(of({"pc"}), NPC_ENCLOSURE)
    half = NPC_SPACING / 2
    masks["npc.drawing"] = gdstk.offset(gdstk.offset(cuts, half, join="miter"), -half, join="miter") \
        if cuts else []
    return masks


def cell(geometry, layers):
    top = gdstk.Cell(geometry.stick.cell)

    def add(name, polygons):
        layer, datatype = layers[name]
        for polygon in polygons:
            top.add(gdstk.Polygon(polygon.points, layer=layer, datatype=datatype))

    drawn = {}
    for paint, x1, y1, x2, y2 in geometry.shapes:
        if paint not in MASKS:
            raise LayoutError(f"{geometry.stick.path}: no kit layer for {paint}")
        for name in MASKS[paint]:
            drawn.setdefault(name, []).append(box(x1, y1, x2, y2))
    for name, polygons in drawn.items():
        add(name, union(polygons))
    for name, polygons in derived(geometry).items():
        add(name, polygons)
    add(BOUNDARY, [box(0, 0, geometry.width, geometry.height)])

    # pins and labels in port order
    order, classes = geometry.ports()
    labels = {}
    for net, paint, x1, y1, x2, y2 in geometry.labels:
        if net not in classes:
            raise LayoutError(f"{geometry.stick.path}: label {net} is no port")
        labels.setdefault(net, (paint, x1, y1, x2, y2))
    missing = [net for net in order if net not in labels]
    if missing:
        raise LayoutError(f"{geometry.stick.path}: ports {missing} have no pin shape")
    for net in order:
        paint, x1, y1, x2, y2 = labels[net]
        pin, label = PINS[paint]
        add(pin, [box(x1, y1, x2, y2)])
        layer, texttype = layers[label]
        centre = (snap((x1 + x2) / 2, geometry.grid), snap((y1 + y2) / 2, geometry.grid))
        top.add(gdstk.Label(net, centre, layer=layer, texttype=texttype))

    # an inner net has a text at a point, and no pin or label shape
    for net, paint, x1, y1, x2, y2 in geometry.names:
        layer, texttype = layers[PINS[paint][1]]
        centre = (snap((x1 + x2) / 2, geometry.grid), snap((y1 + y2) / 2, geometry.grid))
        top.add(gdstk.Label(net, centre, layer=layer, texttype=texttype))
    return top


def write(geometry, folder, layers):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{geometry.stick.cell}.gds"
    path.unlink(missing_ok=True)
    library = gdstk.Library(geometry.stick.cell, unit=1e-6, precision=1e-9)
    library.add(cell(geometry, layers))
    library.write_gds(path)
    return path
