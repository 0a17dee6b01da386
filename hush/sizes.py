import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from hush import template as templates

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "cells" / "sizes.toml"

# the thick-oxide limits are the template's, read as Decimal like the sizes
RULES = templates.load()["rules"]
MIN_L = Decimal(str(RULES["gate_length_min"]))
MIN_W = Decimal(str(RULES["device_width_min"]))
KEYS = ("w", "l", "fingers")


class SizesError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    w: Decimal
    l: Decimal
    fingers: int

    @property
    def total_w(self) -> Decimal:
        return self.w * self.fingers


def load(path=SIZES) -> dict:
    path = Path(path)
    try:
        with path.open("rb") as stream:
            # floats are read as Decimal so that w * fingers prints as written
            return tomllib.load(stream, parse_float=Decimal)
    except FileNotFoundError:
        raise SizesError(f"{path}: no such sizes file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from None


def cell_sizes(table: dict, cell: str, devices, where="cells/sizes.toml") -> dict:
    entries = table.get(cell, {})
    sizes = {}
    for device in devices:
        entry = entries.get(device)
        if not isinstance(entry, dict):
            raise SizesError(f"{where}: {cell} device {device} has no table [{cell}.{device}]")
        for key in KEYS:
            if key not in entry:
                raise SizesError(f"{where}: {cell} device {device} lacks key {key}")
        sizes[device] = size(entry, cell, device, where)

    for device in entries:
        if device not in devices:
            raise SizesError(f"{where}: {cell} has no device {device}, but [{cell}.{device}] sizes it")
    return sizes


def size(entry: dict, cell: str, device: str, where: str) -> Size:
    w, l, fingers = (entry[key] for key in KEYS)
    for key, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, Decimal)) or value <= 0:
            raise SizesError(f"{where}: {cell} device {device} has {key} = {value}, not a positive number of um")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizesError(f"{where}: {cell} device {device} has fingers = {fingers}, not a positive integer")
    if w < MIN_W:
        raise SizesError(
            f"{where}: {cell} device {device} has w = {w} um, under the {MIN_W} um minimum of the thick-oxide devices"
        )
    if l < MIN_L:
        raise SizesError(
            f"{where}: {cell} device {device} has l = {l} um, under the {MIN_L} um minimum of the thick-oxide devices"
        )
    return Size(Decimal(w), Decimal(l), fingers)
