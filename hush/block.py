import argparse
import json
import re
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "hush__tt_025C_3v30.lib"

# Yosys has no time limit of its own, and a block's netlists take it seconds.
TIMEOUT = 600

# The cells that the platform keeps with set_dont_touch, as HUSH_KEEP_CELLS
# in platform/hush/config.mk names them.
KEEP = ("hush__schmitt_*", "hush__srlatch_*")

# The pins of each kept cell that take a Schmitt input, in front of which the
# flow may put no buffer, as HUSH_SCHMITT_PINS in platform/hush/config.mk names
# them. B of the NAND is a plain input.
SCHMITT_PINS = {
    "hush__schmitt_inv_1": ("A",),
    "hush__schmitt_buf_1": ("A",),
    "hush__schmitt_inv_2": ("A",),
    "hush__schmitt_nand2_1": ("A",),
    "hush__srlatch_n_1": ("S_N", "R_N"),
}

SIMPLE = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
DUMPED_CELL = re.compile(r"^ *AST_CELL <.*:(\d+)\.\d+-\d+\.\d+> str='\\(.*)'$", re.M)


class BlockError(Exception):
    pass


@dataclass
class Instance:
    name: str
    master: str
    line: int
    # pin to net, None for a pin left open
    pins: dict = field(default_factory=dict)
    # pin to input, output or inout, for the masters that the Liberty holds
    directions: dict = field(default_factory=dict)


@dataclass
class Netlist:
    path: Path
    module: str = ""
    inputs: list = field(default_factory=list)
    instances: dict = field(default_factory=dict)

    def counts(self):
        return Counter(instance.master for instance in self.instances.values())


def kept(master):
    return any(fnmatchcase(master, pattern) for pattern in KEEP)


def name(body):
    # Yosys drops the backslash of an escaped name; any name that needs one gets it back
    return body if SIMPLE.fullmatch(body) else "\\" + body


def yosys(path):
    """Yosys's JSON of a netlist, with the cells as blackboxes, and the log of its reading."""
    with tempfile.TemporaryDirectory(prefix="hush-block-") as folder:
        log, output = Path(folder) / "yosys.log", Path(folder) / "netlist.json"
        script = (f'read_liberty -lib "{LIBERTY}"; '
                  f'read_verilog -noblackbox -dump_ast1 -no_dump_ptr "{path.resolve()}"; write_json "{output}"')
        try:
            result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], cwd=folder, capture_output=True,
                                    text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise BlockError(f"{path}: Yosys, which reads the netlist, is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise BlockError(f"{path}: Yosys did not read the netlist in {TIMEOUT} s") from None
        text = log.read_text() if log.is_file() else ""
        if result.returncode:
            # Yosys misplaces an unexpected end of file, so that error goes without its line.
            found = re.search(rf"^{re.escape(str(path.resolve()))}:(\d+): ERROR: (.*)$", text, re.M)
            if found and "end of file" not in found.group(2):
                raise BlockError(f"{path}:{found.group(1)}: {found.group(2)}")
            found = re.search(r"ERROR: (.*)", text + result.stderr)
            raise BlockError(f"{path}: Yosys cannot read the netlist: "
                             f"{found.group(1) if found else f'exit code {result.returncode}'}")
        return json.loads(output.read_text()), text


def labels(net, entry):
    """Each bit of a port or net of Yosys's JSON with its name, as net[index] for a vector."""
    bits, offset, upto = entry["bits"], entry.get("offset", 0), entry.get("upto", 0)
    if len(bits) == 1 and not offset:
        return [(bits[0], name(net))]
    return [(bit, f"{name(net)}[{offset + (len(bits) - 1 - index if upto else index)}]")
            for index, bit in enumerate(bits)]


def read(path):
    """The input port bits and the instances of the one module of a flat structural netlist."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such netlist file")
    design, log = yosys(path)
    modules = {module: body for module, body in design["modules"].items() if "blackbox" not in body["attributes"]}
    if not modules:
        raise BlockError(f"{path}: no module")
    if len(modules) > 1:
        raise BlockError(f"{path}: {len(modules)} modules, {', '.join(map(name, modules))}, where the reader takes one")
    (module, body), = modules.items()

    # an assignment joins two nets into one bit, named after an input port bit, else an output port bit, else a wire
    ports = body["ports"].items()
    named = ([item for item in ports if item[1]["direction"] == "input"]
             + [item for item in ports if item[1]["direction"] != "input"]
             + sorted(body["netnames"].items(), key=lambda item: item[1]["hide_name"]))
    nets = {}
    for net, entry in named:
        for bit, label in labels(net, entry):
            nets.setdefault(bit, label)
    netlist = Netlist(path=path, module=name(module), inputs=[
        label for net, entry in ports if entry["direction"] == "input" for _, label in reversed(labels(net, entry))])

    hidden = [entry["type"] for entry in body["cells"].values() if entry["hide_name"]]
    if hidden:
        raise BlockError(f"{path}: Yosys reads an expression as a {hidden[0]} cell, where the reader takes only "
                         "instances and assignments")

    # A cell's src attribute, which synthesis sets to a line of the design, overrides
    # the line in the netlist, so the line comes from the syntax tree dumped in the log.
    lines = {name(cell): int(line) for line, cell in DUMPED_CELL.findall(log)}
    for cell, entry in sorted(body["cells"].items(), key=lambda item: lines[name(item[0])]):
        each = Instance(name=name(cell), master=name(entry["type"]), line=lines[name(cell)],
                        directions={name(pin): way for pin, way in entry.get("port_directions", {}).items()})
        for pin, bits in entry["connections"].items():
            if pin.startswith("$"):
                raise BlockError(f"{path}:{each.line}: {each.name} connects its pins by position")
            if len(bits) > 1:
                raise BlockError(f"{path}:{each.line}: pin {pin} of {each.name} is connected to {len(bits)} bits")
            each.pins[name(pin)] = (nets[bits[0]] if isinstance(bits[0], int) else f"1'b{bits[0]}") if bits else None
        netlist.instances[each.name] = each
    return netlist


def compare_counts(synth, final):
    """Each kept master whose count after synthesis differs from its count in the final netlist."""
    counts = synth.counts(), final.counts()
    return [f"{master}: {counts[0][master]} after synthesis, {counts[1][master]} in the final netlist"
            for master in sorted(set(counts[0]) | set(counts[1]))
            if kept(master) and counts[0][master] != counts[1][master]]


def drivers(netlist):
    """The drivers of each net: an input port bit as (None, bit), a cell output as (instance, pin)."""
    result = {}
    for port in netlist.inputs:
        result.setdefault(port, []).append((None, port))
    for each in netlist.instances.values():
        for pin, net in each.pins.items():
            if net is not None and each.directions.get(pin) in ("output", "inout"):
                result.setdefault(net, []).append((each.name, pin))
    return result


def describe(netlist, driver):
    instance, pin = driver
    return f"input {pin}" if instance is None else f"{instance} ({netlist.instances[instance].master}) {pin}"


def port_pins(netlist):
    """Each Schmitt pin on an input port bit, as instance, pin and port bit."""
    inputs = set(netlist.inputs)
    return [(each, pin, each.pins.get(pin)) for each in netlist.instances.values()
            for pin in SCHMITT_PINS.get(each.master, ()) if each.pins.get(pin) in inputs]


def cell_pins(netlist):
    """Each Schmitt pin fed by a cell output alone, as instance, pin and the driving instance and pin."""
    feeds = drivers(netlist)
    found = [(each, pin, feeds.get(each.pins.get(pin), [])) for each in netlist.instances.values()
             for pin in SCHMITT_PINS.get(each.master, ())]
    return [(each, pin, driver[0]) for each, pin, driver in found if len(driver) == 1 and driver[0][0] is not None]


def unbuffered_inputs(synth, final):
    """Each Schmitt pin on an input port or a cell output after synthesis that the final netlist feeds otherwise."""
    problems = [f"{each.name}: no Schmitt pins are known for {each.master}"
                for each in synth.instances.values() if kept(each.master) and each.master not in SCHMITT_PINS]
    expected = [(each, pin, (None, port)) for each, pin, port in port_pins(synth)] + cell_pins(synth)
    feeds = drivers(final)
    for each, pin, driver in expected:
        label = f"{each.name} ({each.master}) {pin} on {describe(synth, driver)}"
        placed = final.instances.get(each.name)
        net = placed and placed.pins.get(pin)
        if placed is None:
            problems.append(f"{label}: no such instance in the final netlist")
        elif placed.master != each.master:
            problems.append(f"{label}: the final netlist makes it a {placed.master}")
        elif net is None:
            problems.append(f"{label}: the pin is open in the final netlist")
        elif driver[0] is None and net != driver[1]:
            problems.append(f"{label}: the final netlist puts the pin on {net}, "
                            "so a cell stands between the port and the pin")
        elif driver[0] is not None and feeds.get(net) != [driver]:
            found = " and ".join(describe(final, other) for other in feeds.get(net, [])) or "nothing"
            problems.append(f"{label}: the final netlist puts the pin on {net}, driven by {found}")
    return problems


def many(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m hush.block",
        description="Check that place and route kept every Schmitt and latch instance of a block "
                    "and put no cell between a Schmitt pin and the input port or cell output that fed it.",
    )
    parser.add_argument("synth", type=Path, metavar="SYNTH", help="the netlist after synthesis, 1_2_yosys.v")
    parser.add_argument("final", type=Path, metavar="FINAL", help="the final netlist, 6_final.v")
    args = parser.parse_args(argv)
    try:
        synth, final = read(args.synth), read(args.final)
    except BlockError as error:
        sys.exit(f"block: {error}")

    counts = synth.counts(), final.counts()
    print(f"{'cell':24} {'synthesis':>9} {'final':>9}")
    for master in sorted(set(counts[0]) | set(counts[1])):
        print(f"{master:24} {counts[0][master]:9} {counts[1][master]:9}{'  kept' if kept(master) else ''}")
    problems = compare_counts(synth, final) + unbuffered_inputs(synth, final)
    cells, ports = many(len(cell_pins(synth)), "Schmitt pin"), many(len(port_pins(synth)), "Schmitt pin")
    print(f"{cells} on cell outputs and {ports} on input ports after synthesis, {many(len(problems), 'problem')}")
    for problem in problems:
        print(f"  {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
