import argparse
import json
import sys
from pathlib import Path

import hdl21 as h

from hush import cdl, circuits
from hush import sizes as sizing

ROOT = Path(__file__).resolve().parent.parent
SPICE_DIR = ROOT / "build" / "netlist"
CDL_DIR = ROOT / "cdl"
COMMAND = ".venv-hdl21/bin/python -m hush.netlist"


def relative(path: Path) -> str:
    path = path.resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def modules(sizes_path: Path, cells: list) -> dict:
    table = sizing.load(sizes_path)
    where = relative(sizes_path)
    result = {}
    for cell in cells:
        sizes = sizing.cell_sizes(table, cell, circuits.devices(cell), where)
        result[cell] = circuits.module(cell, sizes)
    return result


def um(value) -> float:
    if not isinstance(value, h.Prefixed):
        raise cdl.CdlError(f"{value!r} is not a number")
    return float(value.number.scaleb(value.prefix.value))


def describe(module: h.Module) -> dict:
    devices = []
    for name, instance in module.instances.items():
        params = instance.of.params
        devices.append(
            {
                "name": name,
                "model": instance.of.module.name,
                "w": um(params.w),
                "l": um(params.l),
                "fingers": int(um(params.nf)),
                "connections": {port: signal.name for port, signal in instance.conns.items()},
            }
        )
    return {"cell": module.name, "ports": list(module.ports), "devices": devices}


def write(modules: dict, sizes_path: Path, spice_dir: Path, cdl_dir: Path) -> list:
    header = f"Written by {COMMAND} from hush/circuits.py and {relative(sizes_path)}."
    spice_dir.mkdir(parents=True, exist_ok=True)

    # spice netlists
    spice_paths = {}
    for cell, module in modules.items():
        spice_paths[cell] = spice_dir / f"{cell}.spice"
        with spice_paths[cell].open("w") as stream:
            h.netlist(module, stream, fmt="spice")

    # cdl from the spice text
    texts = {}
    for cell, path in spice_paths.items():
        converted = cdl.convert(path, header)
        if list(converted) != [cell]:
            raise cdl.CdlError(f"{path}: holds {', '.join(converted)} where only {cell} was expected")
        texts[cell] = converted[cell]

    # write only after every cell converted
    cdl_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        path = cdl_dir / f"{cell}.cdl"
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m hush.netlist",
        description="Write the SPICE netlist and the CDL of each cell from its Hdl21 module.",
    )
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to write, every cell by default")
    parser.add_argument("--sizes", type=Path, default=sizing.SIZES, help="device sizes, cells/sizes.toml by default")
    parser.add_argument("--spice-dir", type=Path, default=SPICE_DIR, help="SPICE output folder, build/netlist by default")
    parser.add_argument("--cdl-dir", type=Path, default=CDL_DIR, help="CDL output folder, cdl by default")
    parser.add_argument("--describe", metavar="CELL", help="print the ports and devices of CELL as JSON and write nothing")
    args = parser.parse_args(argv)

    cells = [args.describe] if args.describe else args.cells or list(circuits.CELLS)
    for cell in cells:
        if cell not in circuits.CELLS:
            parser.error(f"unknown cell {cell}, known cells are {', '.join(circuits.CELLS)}")

    try:
        built = modules(args.sizes, cells)
        if args.describe:
            print(json.dumps(describe(built[args.describe]), indent=2))
            return 0
        for path in write(built, args.sizes, args.spice_dir, args.cdl_dir):
            print(f"wrote {relative(path)}")
    except (sizing.SizesError, cdl.CdlError) as error:
        sys.exit(f"netlist: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
