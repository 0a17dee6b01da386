import shlex
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from hush.sizes import MIN_L

MODELS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
SIZE_KEYS = ("w", "l", "nf", "m", "mult")

# junction areas, perimeters and stress distances are dropped, since netgen ignores them
DROPPED_KEYS = ("ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd")


class CdlError(Exception):
    pass


@dataclass
class Device:
    name: str
    nets: tuple
    model: str
    w: Decimal
    l: Decimal
    fingers: int


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)


def read(path) -> str:
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise CdlError(f"{path}: no such netlist") from None


def logical_lines(text: str, where: str):
    statement = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if statement is None:
                raise CdlError(f"{where}:{number}: continuation line with nothing to continue")
            statement[1] += " " + stripped[1:]
            continue
        if statement is not None:
            yield statement
        statement = [number, stripped]
    if statement is not None:
        yield statement


def parse(text: str, where: str = "netlist") -> list:
    subckts = []
    current = None
    for number, line in logical_lines(text, where):
        at = f"{where}:{number}"
        try:
            tokens = shlex.split(line)
        except ValueError as error:
            raise CdlError(f"{at}: {error}: {line}") from None
        head = tokens[0].lower()

        if head == ".subckt":
            if current is not None:
                raise CdlError(f"{at}: .subckt inside {current.name}")
            if len(tokens) < 2 or any("=" in token for token in tokens):
                raise CdlError(f"{at}: expected .subckt NAME PORTS without parameters: {line}")
            current = Subckt(tokens[1], tokens[2:])
        elif head == ".ends":
            if current is None:
                raise CdlError(f"{at}: .ends without .subckt")
            subckts.append(current)
            current = None
        elif head.startswith("x") and current is not None:
            current.devices.append(device(tokens, f"{at}: {current.name}"))
        else:
            raise CdlError(f"{at}: unexpected line: {line}")

    if current is not None:
        raise CdlError(f"{where}: {current.name} has no .ends")
    if not subckts:
        raise CdlError(f"{where}: no subcircuit")
    return subckts


def device(tokens: list, at: str) -> Device:
    name = tokens[0][1:]
    if not name or len(tokens) < 6 or any("=" in token for token in tokens[:6]):
        raise CdlError(f"{at}: expected XNAME D G S B MODEL and parameters: {' '.join(tokens)}")
    nets, model = tuple(tokens[1:5]), tokens[5]
    at = f"{at} {name}"
    if model not in MODELS:
        raise CdlError(f"{at}: model {model} is not a thick-oxide device ({', '.join(MODELS)})")

    params = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        key = key.lower()
        if not equals or not value:
            raise CdlError(f"{at}: expected KEY=VALUE, found {token}")
        if key in params:
            raise CdlError(f"{at}: {key} given twice")
        if key not in SIZE_KEYS + DROPPED_KEYS:
            raise CdlError(f"{at}: unknown parameter {key}")
        params[key] = value

    w = number(params, "w", at)
    l = number(params, "l", at)
    fingers = number(params, "nf", at, "1")
    if w <= 0:
        raise CdlError(f"{at}: w = {w} um is not positive")
    if l < MIN_L:
        raise CdlError(f"{at}: l = {l} um is under the {MIN_L} um minimum of the thick-oxide devices")
    if fingers < 1 or fingers != fingers.to_integral_value():
        raise CdlError(f"{at}: nf = {fingers} is not a positive integer")
    for key in ("m", "mult"):
        if number(params, key, at, "1") != 1:
            raise CdlError(f"{at}: {key} = {params[key]}, but the library draws every device once")
    return Device(name, nets, model, w, l, int(fingers))


def number(params: dict, key: str, at: str, default=None) -> Decimal:
    value = params.get(key, default)
    if value is None:
        raise CdlError(f"{at}: no {key}")
    try:
        result = Decimal(value)
    except InvalidOperation:
        raise CdlError(f"{at}: {key} = {value} is not a plain number") from None
    if not result.is_finite():
        raise CdlError(f"{at}: {key} = {value} is not a plain number")
    return result


def text(value: Decimal) -> str:
    return format(value.normalize(), "f")


def render(subckt: Subckt, header: str) -> str:
    lines = [f"* {header}", "", f".subckt {subckt.name} {' '.join(subckt.ports)}".rstrip()]
    for item in subckt.devices:
        # A device is one line with its total w and nf = fingers. Magic extracts each
        # finger as a device of its own, and the sky130A netgen setup adds the w of
        # parallel devices and ignores nf, so both sides reduce to one device of total w.
        lines.append(
            f"X{item.name} {' '.join(item.nets)} {item.model} "
            f"w={text(item.w)} l={text(item.l)} nf={item.fingers} m=1"
        )
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def spice_to_cdl(spice: str, header: str, where: str = "netlist") -> dict:
    return {subckt.name: render(subckt, header) for subckt in parse(spice, where)}


def convert(path, header: str) -> dict:
    return spice_to_cdl(read(path), header, str(path))
