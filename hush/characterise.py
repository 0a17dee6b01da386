import argparse
import json
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from hush import liberty, library, spice, verilog

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ROOT / "cells" / "characterisation.toml"
LIMITS = ROOT / "signoff" / "hush.limits.toml"
START_NS = 0.2
SETTLED_PCT = 1.0

SETTING_KEYS = {
    "corners": list, "typical": str, "gmin": float, "slews_ns": list, "loads_pf": list,
    "delay_pct": (int, float), "slew_low_pct": (int, float), "slew_high_pct": (int, float),
    "capacitance_slew_ns": (int, float), "verilog_slew_ns": (int, float), "verilog_load_pf": (int, float),
    "settle_ns": (int, float), "settle_ns_per_pf": (int, float),
}


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_toml(path: Path, what: str) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def load_settings(path=SETTINGS) -> dict:
    settings = read_toml(path, "settings file")
    for key, kind in SETTING_KEYS.items():
        if key not in settings:
            raise CharacteriseError(f"{path}: missing key {key}")
        if isinstance(settings[key], bool) or not isinstance(settings[key], kind):
            raise CharacteriseError(f"{path}: {key} = {settings[key]!r} has the wrong type")
    unknown = sorted(set(settings) - set(SETTING_KEYS))
    if unknown:
        raise CharacteriseError(f"{path}: unknown key {', '.join(unknown)}")

    for key in ("slews_ns", "loads_pf"):
        grid = settings[key]
        if len(grid) < 2 or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in grid):
            raise CharacteriseError(f"{path}: {key} must hold two numbers or more")
        if grid[0] <= 0 or any(later <= earlier for earlier, later in zip(grid, grid[1:])):
            raise CharacteriseError(f"{path}: {key} must be positive and rising")
    for key, grid in (("capacitance_slew_ns", "slews_ns"), ("verilog_slew_ns", "slews_ns"),
                      ("verilog_load_pf", "loads_pf")):
        if settings[key] not in settings[grid]:
            raise CharacteriseError(f"{path}: {key} = {settings[key]} is not a point of {grid}")
    if not 0 < settings["slew_low_pct"] < settings["delay_pct"] < settings["slew_high_pct"] < 100:
        raise CharacteriseError(f"{path}: thresholds must rise from slew_low_pct through delay_pct to slew_high_pct")
    if settings["typical"] not in settings["corners"]:
        raise CharacteriseError(f"{path}: typical corner {settings['typical']} is not in corners")
    return settings


def load_corners(names: list, limits=LIMITS) -> list:
    entries = {entry.get("name"): entry for entry in read_toml(limits, "limits file").get("corner", [])}
    corners = []
    for name in names:
        if name not in entries:
            raise CharacteriseError(f"{limits}: no [[corner]] named {name}")
        entry = entries[name]
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharacteriseError(f"{limits}: corner {name} has no {', '.join(missing)}")
        try:
            corners.append(Corner(name, str(entry["process"]), float(entry["vdd"]), float(entry["temp"])))
        except (TypeError, ValueError):
            raise CharacteriseError(f"{limits}: corner {name} has a supply or temperature that is not a number") from None
    return corners


@dataclass(frozen=True)
class Step:
    arc: int
    side: int
    slew: int
    load: int

    def key(self, figure: str, edge: str) -> str:
        return f"{figure}_{self.arc}_{self.side}_{edge}_{self.slew}_{self.load}"


def timing(settings: dict, slew_ns: float, load_pf: float) -> dict:
    swing = (settings["slew_high_pct"] - settings["slew_low_pct"]) / 100
    ramp = slew_ns / swing
    window = ramp + settings["settle_ns"] + settings["settle_ns_per_pf"] * load_pf
    rise = START_NS
    fall = rise + window
    stop = fall + window
    # a slow sensor ramp takes a longer step, and the deck's tight trtol still resolves the output edge
    step = min(max(0.02, ramp / 5000), max(0.001, (ramp + 15 * load_pf) / 40))
    return {"ramp": ramp, "rise": rise, "fall": fall, "stop": stop, "step": step}


def pwl(points: list) -> str:
    return "[ " + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + " ]"


def constant(level: float) -> str:
    return pwl([(0, level), (1, level)])


def node(pin: str) -> str:
    return {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}.get(pin, pin.lower())


def deck(cell: str, arcs: list, corner: Corner, settings: dict, netlist: Path, cdl_dir: Path) -> tuple:
    ports = library.ports(cell, cdl_dir)
    pins = library.inputs(cell, cdl_dir)
    vdd = corner.vdd
    lines = [f"{cell} at {corner.name}, written by hush/characterise.py"]
    lines += spice.corner_lines(corner.process)
    lines += [
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        # gmin on an .option line outlives reset, where option in .control would not
        f".option gmin={settings['gmin']:g}",
        # trtol 0.1 keeps a Schmitt output's 0.1 ns edge within 3% under a 10 us input ramp
        ".option trtol=0.1",
        f"vvpwr vpwr 0 {vdd:g}",
        f"xdut {' '.join(node(port) for port in ports)} {cell}",
    ]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in pins]
    lines += [f"c{pin.lower()} {pin.lower()} 0 1e-15" for pin in library.cell(cell).outputs]
    lines += [".control", "set num_threads=1"]
    expected = []
    plan = {"leakage": [], "steps": []}

    # leakage in every static input state
    for index, state in enumerate(library.states(pins)):
        for pin, level in state.items():
            lines.append(f"alter @v{pin.lower()}[pwl] = {constant(level * vdd)}")
        name = f"leak_{index}"
        lines += ["op", f"let {name} = -i(vvpwr)", f'echo "{name} = $&{name}"']
        expected.append(name)
        plan["leakage"].append({"name": name, "state": state})

    # every arc at every grid point, input rising then falling
    low = settings["slew_low_pct"] / 100 * vdd
    middle = settings["delay_pct"] / 100 * vdd
    high = settings["slew_high_pct"] / 100 * vdd
    # pin capacitance comes from the first arc of each input, at its first side state
    first_arc = {}
    for arc_index, arc in enumerate(arcs):
        first_arc.setdefault(arc["input"], arc_index)

    for arc_index, arc in enumerate(arcs):
        if arc["sense"] == "non_unate":
            raise CharacteriseError(f"{cell}: arc {arc['input']} to {arc['output']} is non-unate, which is not characterised")
        pin, output = arc["input"].lower(), arc["output"].lower()
        rises = arc["sense"] == "positive_unate"
        for side_index, side in enumerate(arc["sides"]):
            for other, level in side.items():
                lines.append(f"alter @v{other.lower()}[pwl] = {constant(level * vdd)}")
            for slew_index, slew in enumerate(settings["slews_ns"]):
                for load_index, load in enumerate(settings["loads_pf"]):
                    step = Step(arc_index, side_index, slew_index, load_index)
                    times = timing(settings, slew, load)
                    ramp, rise, fall, stop = (times[key] * 1e-9 for key in ("ramp", "rise", "fall", "stop"))
                    wave = [(0, 0), (rise, 0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0), (stop, 0)]
                    lines += [
                        f"alter c{output} {load * 1e-12:.6g}",
                        f"alter @v{pin}[pwl] = {pwl(wave)}",
                        # the run goes on past the last window so that its level probe lies inside
                        f"tran {times['step'] * 1e-9:.4g} {stop + START_NS * 1e-9:.6g} 0 {times['step'] * 1e-9:.4g}",
                    ]
                    for edge, start, end, pin_edge, out_rises in (
                        ("r", rise, fall, "rise", rises), ("f", fall, stop, "fall", not rises)
                    ):
                        out_edge = "rise" if out_rises else "fall"
                        first, second = (low, high) if out_rises else (high, low)
                        names = {figure: step.key(figure, edge) for figure in ("d", "t", "e", "v")}
                        lines += [
                            f"meas tran {names['d']} trig v({pin}) val={middle:.6g} {pin_edge}=1 "
                            f"targ v({output}) val={middle:.6g} {out_edge}=1",
                            f"meas tran {names['t']} trig v({output}) val={first:.6g} {out_edge}=1 "
                            f"targ v({output}) val={second:.6g} {out_edge}=1",
                            f"meas tran {names['e']} integ i(vvpwr) from={start:.6g} to={end:.6g}",
                            f"meas tran {names['v']} find v({output}) at={end:.6g}",
                        ]
                        expected += names.values()
                        if (first_arc[arc["input"]] == arc_index and side_index == 0 and load_index == 0
                                and slew == settings["capacitance_slew_ns"]):
                            names["q"] = step.key("q", edge)
                            lines.append(f"meas tran {names['q']} integ i(v{pin}) from={start:.6g} to={end:.6g}")
                            expected.append(names["q"])
                        plan["steps"].append({**asdict(step), "edge": edge, "output_rises": out_rises,
                                              "window_s": end - start, "names": names})
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", expected, plan


def leakage_states(plan: dict, values: dict, vdd: float) -> list:
    result = []
    for item in plan["leakage"]:
        current = values[item["name"]]
        result.append({"when": library.when(item["state"]), "state": item["state"],
                       "current_a": current, "power_w": current * vdd})
    return result


def tables(cell: str, arcs: list, corner: Corner, settings: dict, plan: dict, values: dict, leakage: list):
    slews, loads = settings["slews_ns"], settings["loads_pf"]
    vdd = corner.vdd
    worst_leakage = max(item["current_a"] for item in leakage)
    results = [{"input": arc["input"], "output": arc["output"], "sense": arc["sense"],
                **{figure: [[None] * len(loads) for _ in slews] for figure in
                   ("cell_rise", "rise_transition", "rise_energy", "cell_fall", "fall_transition", "fall_energy")}}
               for arc in arcs]
    pins = {}

    for step in plan["steps"]:
        names, edge = step["names"], "rise" if step["output_rises"] else "fall"
        at = f"{cell} at {corner.name}, {step['edge']} edge, slew {slews[step['slew']]} ns, load {loads[step['load']]} pF"
        final = values[names["v"]]
        rail = vdd if step["output_rises"] else 0.0
        if abs(final - rail) > SETTLED_PCT / 100 * vdd:
            raise CharacteriseError(f"{at}: output ends at {final:.4g} V, not within {SETTLED_PCT}% of {rail:g} V")
        transition = values[names["t"]]
        if transition <= 0:
            raise CharacteriseError(f"{at}: transition {transition:.4g} s is not positive")

        # energy drawn from VPWR, less leakage and, on a rising output, the charge put on the load
        load = loads[step["load"]] * 1e-12
        energy = -values[names["e"]] * vdd - worst_leakage * vdd * step["window_s"]
        if step["output_rises"]:
            energy -= load * vdd * vdd

        arc = results[step["arc"]]
        row, column = step["slew"], step["load"]
        for figure, value in ((f"cell_{edge}", values[names["d"]] * 1e9),
                              (f"{edge}_transition", transition * 1e9),
                              (f"{edge}_energy", energy * 1e12)):
            # the worst side state sets each entry
            held = arc[figure][row][column]
            arc[figure][row][column] = value if held is None else max(held, value)

        if "q" in names:
            charge = values[names["q"]]
            # the source delivers charge into the pin on a rising input, so i(v) integrates negative
            capacitance = (-charge if step["edge"] == "r" else charge) / vdd * 1e12
            if capacitance <= 0:
                raise CharacteriseError(f"{at}: pin {arc['input']} takes {capacitance:.4g} pF, not a positive charge")
            key = "rise_capacitance" if step["edge"] == "r" else "fall_capacitance"
            pins.setdefault(arc["input"], {})[key] = capacitance

    for arc in results:
        for figure, table in arc.items():
            if isinstance(table, list) and any(value is None for row in table for value in row):
                raise CharacteriseError(f"{cell} at {corner.name}: table {figure} of {arc['input']} to {arc['output']} has gaps")
    return results, pins


def characterise_one(cell: str, corner: Corner, settings: dict, extracted: Path, cdl_dir: Path, folder: Path) -> dict:
    described = library.cell(cell)
    result = {"cell": cell, "corner": corner.name, "role": described.role,
              "leakage": [], "arcs": [], "pins": {}}
    if described.role in ("tap", "fill"):
        return result
    netlist = extracted / f"{cell}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no extracted netlist, run signoff extract first")

    arcs = library.arcs(cell, cdl_dir)
    text, expected, plan = deck(cell, arcs, corner, settings, netlist, cdl_dir)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "characterise.sp"
    path.write_text(text)
    log = spice.run(path, folder)
    values = spice.read_values(log, expected, str(folder / "ngspice.log"))

    result["leakage"] = leakage_states(plan, values, corner.vdd)
    result["arcs"], result["pins"] = tables(cell, arcs, corner, settings, plan, values, result["leakage"])
    for pin in library.inputs(cell, cdl_dir):
        if pin not in result["pins"]:
            raise CharacteriseError(f"{cell}: input {pin} moves no output, so its capacitance was not measured")
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def characterise(cells: list, corners: list, settings: dict, extracted: Path, cdl_dir: Path, work: Path, jobs: int) -> dict:
    tasks = [(cell, corner) for corner in corners for cell in cells]
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(tasks)))) as pool:
        futures = {(cell, corner.name): pool.submit(characterise_one, cell, corner, settings, extracted, cdl_dir,
                                                    work / corner.name / cell)
                   for cell, corner in tasks}
        return {key: future.result() for key, future in futures.items()}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m hush.characterise",
        description="Characterise the extracted cells in ngspice and write the Liberty and Verilog views.",
    )
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to characterise, every cell by default")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of the netlists from signoff extract, build/extracted by default")
    parser.add_argument("--cdl-dir", type=Path, default=ROOT / "cdl", help="schematics for the port order, cdl by default")
    parser.add_argument("--lef-dir", type=Path, default=ROOT / "lef", help="LEF for the cell areas, lef by default")
    parser.add_argument("--lib-dir", type=Path, default=ROOT / "lib", help="Liberty output folder, lib by default")
    parser.add_argument("--verilog-dir", type=Path, default=ROOT / "verilog", help="Verilog output folder, verilog by default")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "characterise", help="run folders")
    parser.add_argument("--settings", type=Path, default=SETTINGS, help="cells/characterisation.toml by default")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="corner definitions, signoff/hush.limits.toml by default")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice processes at once")
    args = parser.parse_args(argv)

    cells = args.cells or list(library.CELLS)
    try:
        for cell in cells:
            library.cell(cell)
        settings = load_settings(args.settings)
        corners = load_corners(settings["corners"], args.limits)
        results = characterise(cells, corners, settings, args.extracted, args.cdl_dir, args.work, args.jobs)
        areas = {cell: liberty.area(args.lef_dir / f"{cell}.lef") for cell in cells}
        written = []
        for corner in corners:
            text = liberty.render(corner, settings, [results[cell, corner.name] for cell in cells], areas, args.cdl_dir)
            path = args.lib_dir / liberty.file_name(corner.name)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            written.append(path)
        typical = next(corner for corner in corners if corner.name == settings["typical"])
        for cell in cells:
            path = args.verilog_dir / f"{cell}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(verilog.render(cell, results[cell, typical.name], settings, args.cdl_dir))
            written.append(path)
    except (CharacteriseError, spice.SpiceError, library.LibraryError, liberty.LibertyError) as error:
        sys.exit(f"characterise: {error}")
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
