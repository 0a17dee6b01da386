import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from hush import cdl, characterise, compare, layout_figure, liberty, library, magic, spice
from hush.geometry import LayoutError

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python -m hush.datasheet"
MAKE = "make datasheets"
CONFIG = "signoff/hush.toml"
LIMITS = ROOT / "signoff" / "hush.limits.toml"
PULSE_BENCH = "srlatch_n_1_tran"
PULSE_DECK = ROOT / "benches" / "hush__srlatch_n_1_tran.sp"
PULSE_FIGURES = ("set_pulse_fast_ns", "set_pulse_slow_ns")
SITE_LEF = ROOT / "lef" / "hushsite.lef"
SLOW_SLEW_NS = 10000.0
LOADS_PF = (0.005, 0.05)
# a sweep of 5000 steps puts a threshold within 0.02% of VDD of the jump
SWEEP_STEPS = 5000
AGREEMENT_PCT = 0.5
SUPPLY_SWEEP = "VPWR"
COUNTS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight", 9: "nine", 10: "ten"}
# the text width of the print style less the padding of a table of two columns, in points
SIDE_BY_SIDE_PT = 480

DESCRIPTIONS = {
    "hush__tap_1": "Well and substrate tie. The flow places it between row cells, and it has no transistors.",
    "hush__fill_1": "Filler of one site, with the rails and wells of the row and no transistors.",
    "hush__conb_1": "Constant tie. HI is held at VPWR and LO at VGND by devices, so that no gate of the block is tied to a rail.",
    "hush__inv_1": "Plain inverter, the inverter that synthesis maps onto.",
    "hush__schmitt_inv_1": "Schmitt-trigger inverter for slow or noisy inputs.",
    "hush__schmitt_buf_1": "Schmitt-trigger buffer for slow or noisy inputs.",
    "hush__buf_2": "Plain buffer of double drive, the buffer that the resizer of the flow inserts.",
    "hush__schmitt_inv_2": "Schmitt-trigger inverter of double drive.",
    "hush__schmitt_nand2_1": "Two-input NAND with a Schmitt input A and a plain input B.",
    "hush__srlatch_n_1": "SR latch of two Schmitt NAND gates, with active-low set and reset inputs and buffered outputs.",
}
SUPPLY_TYPES = {"VPWR": "power", "VGND": "ground", "VPB": "n-well", "VNB": "p-well"}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class SchmittPin:
    cell: str
    pin: str
    bench: str
    rise_max: float
    fall_min: float
    hysteresis_min: float


@dataclass(frozen=True)
class Sweep:
    tag: str
    source: str
    side: tuple
    outputs: tuple


def schmitt_pins(limits=LIMITS) -> dict:
    """The Schmitt pins of each cell, from the threshold rows of the specification."""
    rows = characterise.read_toml(limits, "limits file").get("spec", [])
    figures = {row.get("figure"): row for row in rows}
    found = {}
    for row in rows:
        match = re.fullmatch(r"(\w+)\.(\w+)_vth_rise_pct", row.get("figure", ""))
        if not match:
            continue
        bench, prefix = match.groups()
        partners = {kind: figures.get(f"{bench}.{prefix}_{kind}_pct") for kind in ("vth_fall", "hysteresis")}
        missing = [kind for kind, partner in partners.items() if partner is None]
        if missing or "cell" not in row or "max" not in row:
            raise DatasheetError(f"{limits}: row {row.get('name')} lacks its cell, its bound or the rows "
                                 f"{', '.join(missing) or 'of its pin'}")
        if any("min" not in partner for partner in partners.values()):
            raise DatasheetError(f"{limits}: the falling threshold and hysteresis rows of {row.get('name')} need a min")
        pin = SchmittPin(row["cell"], prefix.upper(), bench, float(row["max"]),
                         float(partners["vth_fall"]["min"]), float(partners["hysteresis"]["min"]))
        found.setdefault(pin.cell, []).append(pin)
    return found


def supply_corners(corners: list, typical: str) -> list:
    """The corners whose supply lies within 10% of the typical corner's, the corners of one supply."""
    named = {corner.name: corner for corner in corners}
    if typical not in named:
        raise DatasheetError(f"the limits file has no [[corner]] named {typical}, the typical corner")
    nominal = named[typical].vdd
    return [corner for corner in corners if abs(corner.vdd - nominal) <= 0.1 * nominal + 1e-9]


def limits_corners(limits=LIMITS) -> list:
    names = [entry.get("name") for entry in characterise.read_toml(limits, "limits file").get("corner", [])]
    if not names:
        raise DatasheetError(f"{limits}: no [[corner]] entries")
    return characterise.load_corners(names, limits)


def sweeps_of(cell: str, pins: list, schmitt: list, typical: bool) -> list:
    """The transfer curves that the DC run takes of one cell at one corner."""
    described = library.cell(cell)
    if described.role in ("tap", "fill"):
        return []
    if not pins:
        # a tie has no input, so its outputs are swept against the supply, and only at the typical corner
        return [Sweep(SUPPLY_SWEEP.lower(), SUPPLY_SWEEP, (), tuple(described.outputs))] if typical else []
    chosen = [item.pin for item in schmitt] if schmitt else (pins if typical else [])
    result = []
    for pin in chosen:
        if pin not in pins:
            raise DatasheetError(f"{cell}: Schmitt pin {pin} of the specification is not an input")
        if described.role == "latch":
            # as the DC bench holds it, every other input low, and the output that then follows the pin
            side = {other: 0 for other in pins if other != pin}
            low = library.next_state(described, {**side, pin: 0})
            high = library.next_state(described, {**side, pin: 1})
            outputs = [output for output, function in described.functions.items()
                       if library.evaluate(function, low) != library.evaluate(function, high)]
        else:
            arcs = [arc for arc in library.find_arcs(described.functions, pins) if arc["input"] == pin]
            side = arcs[0]["sides"][0] if arcs else {}
            outputs = [arcs[0]["output"]] if arcs else []
        if len(outputs) != 1:
            raise DatasheetError(f"{cell}: {pin} moves {len(outputs)} outputs in its sweep, not one")
        result.append(Sweep(pin.lower(), pin, tuple(sorted(side.items())), tuple(outputs)))
    return result


def sweep_commands(source: str, vdd: float, files: dict, outputs: tuple) -> list:
    """The DC sweeps of one source up and down across the supply, each written to its file."""
    step = vdd / SWEEP_STEPS
    probes = " ".join(f"v({output.lower()})" for output in outputs)
    lines = []
    # Each sweep is told to stop half a step past its end, because ngspice
    # adds up the steps and at 5.5 V the sum passed the end and dropped the last point.
    for direction, start, stop, signed in (("up", 0, vdd, step), ("down", vdd, 0, -step)):
        lines += [f"dc {source} {start:g} {stop + signed / 2:.8g} {signed:.6g}", f"wrdata {files[direction]} {probes}"]
    return lines


def dc_deck(cell: str, corner, settings: dict, netlist: Path, cdl_dir: Path, sweeps: list, folder: Path) -> tuple:
    described = library.cell(cell)
    latch = described.role == "latch"
    pins = library.inputs(cell, cdl_dir)
    ports = library.ports(cell, cdl_dir)
    vdd = corner.vdd
    lines = [f"{cell} DC run at {corner.name}, written by {COMMAND}"]
    lines += spice.corner_lines(corner.process)
    lines += [
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        f".option gmin={settings['gmin']:g}",
        # Newton's default limits left some operating points, and the points where a Schmitt output jumps, to gmin
        # or source stepping, whose warning on failure the strict reader refuses. Source stepping also gave six
        # times the leakage of schmitt_nand2_1 at fs_n40C_3v30, so Newton is given the iterations to get there.
        ".option itl1=5000 itl2=1000",
        f"vvpwr vpwr 0 dc {vdd:g}",
        f"xdut {' '.join(characterise.node(port) for port in ports)} {cell}",
    ]
    lines += [f"v{pin.lower()} {pin.lower()} 0 dc 0" for pin in pins]
    held = library.leakage_states(described, pins) if latch else []
    if latch:
        lines.append(".param " + " ".join(f"{node}_level={characterise.nodeset(level, vdd):g}"
                                          for node, level in held[0]["nodes"].items()))
        lines.append(".nodeset " + " ".join(f"v(xdut.{node})={{{node}_level}}" for node in described.nodes))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    expected = []
    plan = {"leakage": [], "sweeps": []}

    # transfer curves up and down
    for sweep in sweeps:
        for pin, level in sweep.side:
            lines.append(f"alter @v{pin.lower()}[dc] = {level * vdd:g}")
        files = {direction: folder / f"{sweep.tag}_{direction}.txt" for direction in ("up", "down")}
        lines += sweep_commands(f"v{sweep.source.lower()}", vdd, files, sweep.outputs)
        if sweep.source == SUPPLY_SWEEP:
            lines.append(f"alter @vvpwr[dc] = {vdd:g}")
        plan["sweeps"].append({"sweep": sweep, "files": files})

    # supply current in every static state
    if latch:
        for index, item in enumerate(held):
            lines += [f"alterparam {node}_level={characterise.nodeset(level, vdd):g}" for node, level in item["nodes"].items()]
            lines.append("reset")
            lines += [f"alter @v{pin.lower()}[dc] = {level * vdd:g}" for pin, level in item["inputs"].items()]
            names = {"current": f"leak_{index}", **{node: f"{node}_{index}" for node in described.nodes}}
            lines += ["op", f"let {names['current']} = -i(vvpwr)"]
            lines += [f"let {names[node]} = v(xdut.{node})" for node in described.nodes]
            lines += [f'echo "{name} = $&{name}"' for name in names.values()]
            expected += names.values()
            plan["leakage"].append({**item, "names": names})
    else:
        for index, state in enumerate(library.states(pins)):
            lines += [f"alter @v{pin.lower()}[dc] = {level * vdd:g}" for pin, level in state.items()]
            name = f"leak_{index}"
            lines += ["op", f"let {name} = -i(vvpwr)", f'echo "{name} = $&{name}"']
            expected.append(name)
            plan["leakage"].append({"name": name, "state": state})
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return lines, expected, plan


def read_sweep(path: Path, outputs: tuple, start: float, stop: float) -> tuple:
    """The swept level and each output's level, from a file that wrdata wrote."""
    where = str(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{where}: the DC run wrote no sweep") from None
    lines = text.splitlines()
    if not lines:
        raise DatasheetError(f"{where}: the sweep is empty")
    header = lines[0].split()
    wanted = [f"v({output.lower()})" for output in outputs]
    if header[1:] != wanted:
        raise DatasheetError(f"{where}: columns {' '.join(header)}, expected the sweep and {' '.join(wanted)}")
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise DatasheetError(f"{where}: a line that is not numbers") from None
    if data.shape != (SWEEP_STEPS + 1, len(outputs) + 1) or not numpy.isfinite(data).all():
        raise DatasheetError(f"{where}: expected {SWEEP_STEPS + 1} finite rows of {len(outputs) + 1} numbers")
    swept = data[:, 0]
    if abs(swept[0] - start) > 1e-9 or abs(swept[-1] - stop) > 1e-6 * max(abs(stop), 1):
        raise DatasheetError(f"{where}: the sweep runs from {swept[0]:g} to {swept[-1]:g}, not {start:g} to {stop:g}")
    return swept, {output: data[:, index + 1] for index, output in enumerate(outputs)}


def crossing(swept, levels, half: float, where: str) -> float:
    """The swept level at which the output crosses half the supply, once."""
    above = numpy.asarray(levels) > half
    changes = numpy.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise DatasheetError(f"{where}: the output never crosses VDD/2 ({half:g} V)")
    if len(changes) > 1:
        raise DatasheetError(f"{where}: the output crosses VDD/2 {len(changes)} times, not once")
    index = changes[0]
    first, second = levels[index], levels[index + 1]
    share = (half - first) / (second - first)
    return float(swept[index] + share * (swept[index + 1] - swept[index]))


def run_dc(cell: str, corner, settings: dict, netlist: Path, cdl_dir: Path, sweeps: list, folder: Path) -> dict:
    described = library.cell(cell)
    if not netlist.is_file():
        raise DatasheetError(f"{netlist}: no extracted netlist")
    folder.mkdir(parents=True, exist_ok=True)
    lines, expected, plan = dc_deck(cell, corner, settings, netlist, cdl_dir, sweeps, folder)
    for item in plan["sweeps"]:
        for path in item["files"].values():
            path.unlink(missing_ok=True)
    where = f"{cell} at {corner.name}"
    try:
        values = spice.run_lines(folder, "dc", lines, expected)
    except spice.SpiceError as error:
        raise DatasheetError(f"DC run of {where} failed: {error}") from None

    if described.role == "latch":
        try:
            leakage = characterise.latch_leakage(cell, plan, values, corner.vdd)
        except characterise.CharacteriseError as error:
            raise DatasheetError(str(error)) from None
    else:
        leakage = characterise.leakage_states(plan, values, corner.vdd)

    curves, thresholds = {}, {}
    for item in plan["sweeps"]:
        sweep, files = item["sweep"], item["files"]
        up = read_sweep(files["up"], sweep.outputs, 0.0, corner.vdd)
        down = read_sweep(files["down"], sweep.outputs, corner.vdd, 0.0)
        curves[sweep.tag] = {"up": up, "down": down}
        if sweep.source == SUPPLY_SWEEP:
            continue
        output = sweep.outputs[0]
        half = corner.vdd / 2
        rise = crossing(up[0], up[1][output], half, f"{where}, {sweep.source} rising")
        fall = crossing(down[0], down[1][output], half, f"{where}, {sweep.source} falling")
        thresholds[sweep.source] = {"rise_v": rise, "fall_v": fall}
    return {"leakage": leakage, "curves": curves, "thresholds": thresholds, "vdd": corner.vdd}


def signoff_sim(benches: list, corners: list, folder: Path) -> str:
    command = ["signoff", "sim", CONFIG, *benches, "-D", "views=.", "--corner", ",".join(corner.name for corner in corners),
               "--out", str(folder.resolve())]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("signoff is not on the PATH") from None
    output = result.stdout + result.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff_sim.txt").write_text(output)
    if result.returncode != 0:
        raise DatasheetError(f"{' '.join(command)} exited with {result.returncode}, see {folder / 'signoff_sim.txt'}")
    return output


def bench_thresholds(output: str, pins: list, corners: list) -> dict:
    result = {}
    for pin in pins:
        names = [f"{pin.pin.lower()}_vth_rise_pct", f"{pin.pin.lower()}_vth_fall_pct"]
        for corner in corners:
            try:
                figures = spice.sim_figures(output, pin.bench, corner.name, names)
            except spice.SpiceError as error:
                raise DatasheetError(str(error)) from None
            result[pin.cell, pin.pin, corner.name] = {"rise_pct": figures[names[0]], "fall_pct": figures[names[1]]}
    return result


def disagreements(ours: dict, bench: dict, vdd: float, where: str) -> list:
    """Each threshold of the VTC that lies further than AGREEMENT_PCT of VDD from the DC bench's."""
    lines = []
    for edge in ("rise", "fall"):
        own = ours[f"{edge}_v"] / vdd * 100
        theirs = bench[f"{edge}_pct"]
        if not abs(own - theirs) <= AGREEMENT_PCT:
            lines.append(f"{where}: Vth{'+' if edge == 'rise' else '-'} of the VTC is {own:.3f}% of VDD and the DC "
                         f"bench's {theirs:.3f}%, more than {AGREEMENT_PCT:g}% apart")
    return lines


def pulse_slews(settings: dict, deck=PULSE_DECK) -> tuple:
    """The two slews at which the latch's transient bench finds the least set pulse."""
    try:
        text = Path(deck).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{deck}: no such bench") from None
    found = re.findall(r"^\s*foreach\s+slew\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{deck}: expected one line foreach slew FAST SLOW, found {len(found)}")
    slews = tuple(float(value) for value in found[0])
    if slews != (settings["slews_ns"][0], SLOW_SLEW_NS):
        raise DatasheetError(f"{deck}: the pulse search runs at {slews[0]:g} and {slews[1]:g} ns, not at the grid's "
                             f"smallest slew {settings['slews_ns'][0]:g} ns and {SLOW_SLEW_NS:g} ns")
    return slews


def pulses(output: str, corners: list) -> dict:
    result = {}
    for corner in corners:
        try:
            result[corner.name] = spice.sim_figures(output, PULSE_BENCH, corner.name, PULSE_FIGURES)
        except spice.SpiceError as error:
            raise DatasheetError(str(error)) from None
    return result


def write_gds(cells: list, mag_dir: Path, folder: Path) -> Path:
    """Magic's GDS of each committed .mag."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for cell in cells:
        mag = (mag_dir / f"{cell}.mag").resolve()
        if not mag.is_file():
            raise DatasheetError(f"{mag}: no such .mag")
        (folder / f"{cell}.gds").unlink(missing_ok=True)
        lines += [f"load {mag}", f"gds write {folder / cell}.gds"]
    script = folder / "gds.tcl"
    script.write_text("\n".join(lines + ["quit -noprompt"]) + "\n")
    try:
        code, output = magic.run(script, folder, folder / "gds.log")
    except LayoutError as error:
        raise DatasheetError(str(error)) from None
    line = magic.reported(output)
    missing = [cell for cell in cells if not (folder / f"{cell}.gds").is_file()]
    if code != 0 or line or missing:
        raise DatasheetError(f"Magic did not write the GDS of {' '.join(missing) or 'every cell'}"
                             f"{' (' + line + ')' if line else ''}, see {folder / 'gds.log'}")
    return folder


def read_libraries(lib_dir: Path, names: list) -> dict:
    texts = {}
    for name in names:
        path = lib_dir / liberty.file_name(name)
        try:
            texts[name] = (path, path.read_text())
        except FileNotFoundError:
            raise DatasheetError(f"{path}: no such Liberty file") from None
    return texts


def cell_body(path: Path, text: str, cell: str) -> str:
    found = liberty.blocks(text, rf'cell\s*\("{re.escape(cell)}"\)')
    if len(found) != 1:
        raise DatasheetError(f"{path}: no cell {cell}" if not found else f"{path}: cell {cell} appears {len(found)} times")
    return found[0]


def pin_figures(path: Path, text: str, cell: str, pin: str) -> dict:
    body = liberty.one(cell_body(path, text, cell), rf'pin\s*\("{re.escape(pin)}"\)', f"{path} cell {cell}")
    result = {}
    for name in ("rise_capacitance", "fall_capacitance", "max_capacitance", "direction"):
        found = re.findall(rf"\b{name}\s*:\s*([^;]+);", body)
        if len(found) > 1:
            raise DatasheetError(f"{path}: pin {cell}/{pin} has {len(found)} {name} lines")
        if found:
            value = found[0].strip()
            result[name] = value if name == "direction" else liberty.numbers(value, f"{path} {cell}/{pin} {name}")[0]
    return result


def timing_rows(path: Path, text: str, cell: str, arcs: list, slews: tuple) -> list:
    """Delay, transition and energy of each output edge of each arc, at the two slews and two loads."""
    cell_body(path, text, cell)
    rows = []
    for arc in arcs:
        edges = [arc["output_edge"]] if "output_edge" in arc else ["rise", "fall"]
        for edge in edges:
            tables = {figure: liberty.read_indexed(text, cell, arc["output"], arc["input"], name) for figure, name in
                      (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition"), ("energy", f"{edge}_power"))}
            row = {"input": arc["input"], "output": arc["output"], "edge": edge, "points": {}}
            for slew in slews:
                if slew not in tables["delay"][0]:
                    raise DatasheetError(f"{path}: slew {slew:g} ns is not a point of the grid of {cell}")
                for load in LOADS_PF:
                    row["points"][slew, load] = {figure: liberty.interpolate(*tables[figure], slew, load)
                                                 for figure in ("delay", "transition", "energy")}
            rows.append(row)
    return rows


def site_size(path=SITE_LEF) -> tuple:
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such site LEF") from None
    sizes = liberty.SIZE.findall(text)
    if len(sizes) != 1:
        raise DatasheetError(f"{path}: expected one SIZE line, found {len(sizes)}")
    return tuple(float(value) for value in sizes[0])


def cell_size(lef: Path, site: tuple) -> dict:
    try:
        text = lef.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{lef}: no such LEF file") from None
    sizes = liberty.SIZE.findall(text)
    if len(sizes) != 1:
        raise DatasheetError(f"{lef}: expected one SIZE line, found {len(sizes)}")
    width, height = (float(value) for value in sizes[0])
    sites = width / site[0]
    if abs(sites - round(sites)) > 1e-6 or abs(height - site[1]) > 1e-6:
        raise DatasheetError(f"{lef}: SIZE {width:g} by {height:g} is not a whole number of sites")
    return {"width_um": width, "height_um": height, "sites": round(sites), "area_um2": round(width * height, 6)}


def transistors(cdl_dir: Path, cell: str) -> tuple:
    path = cdl_dir / f"{cell}.cdl"
    try:
        subckts = cdl.parse(cdl.read(path), str(path))
    except cdl.CdlError as error:
        raise DatasheetError(str(error)) from None
    for subckt in subckts:
        if subckt.name == cell:
            return len(subckt.devices), sum(device.fingers for device in subckt.devices)
    raise DatasheetError(f"{path}: no subcircuit {cell}")


def context(cell: str, ours: tuple, kit: tuple, arcs: list, settings: dict):
    """The kit's cell of the same function beside this one, from hush.compare, or None."""
    if cell not in compare.PAIRS:
        return None
    kit_cell = compare.PAIRS[cell]
    chosen = arcs[:1]
    loads = [settings["verilog_load_pf"]]
    try:
        own = compare.figures(ours[1], cell, chosen, settings["verilog_slew_ns"], loads, ours[0].name)
        theirs = compare.figures(kit[1], kit_cell, chosen, settings["verilog_slew_ns"], loads, kit[0].name)
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from None
    return {"kit_cell": kit_cell, "kit_file": kit[0].name, "rows": [(label, own[label], theirs[label]) for label in own]}


@dataclass
class Sheet:
    cell: str
    corners: list
    typical: str
    liberty_corners: list
    slews: tuple
    pins: list
    outputs: list
    supplies: list
    schmitt: list
    dc: dict
    pin_figures: dict
    timing: dict
    size: dict
    devices: tuple
    context: object
    pulses: dict
    libraries: dict
    pulse_slews: tuple
    gmin: float
    gds: Path
    site: tuple


def build(cells: list, settings: dict, corners: list, schmitt: dict, folder: Path, lib_dir: Path, lef_dir: Path,
          mag_dir: Path, cdl_dir: Path, kit_liberty: Path, jobs: int) -> dict:
    """Every figure of every page, from the views, the DC runs and the benches."""
    folder = folder.resolve()
    names = [corner.name for corner in corners]
    for name in settings["corners"]:
        if name not in names:
            raise DatasheetError(f"the limits file has no [[corner]] named {name}, a corner of the Liberty files")
    typical = settings["typical"]
    libraries = read_libraries(lib_dir, settings["corners"])
    for cell in cells:
        for path, text in libraries.values():
            cell_body(path, text, cell)
    slews = (settings["slews_ns"][0], SLOW_SLEW_NS)
    site = site_size()
    latch = [cell for cell in cells if library.cell(cell).role == "latch"]
    pulse_at = pulse_slews(settings) if latch else ()

    # extraction of the committed layouts
    extracted = folder / "extracted"
    command = ["signoff", "extract", CONFIG, *cells, "-D", "views=.", "--to", str(extracted), "--out", str(folder / "extract")]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("signoff is not on the PATH") from None
    if result.returncode != 0:
        raise DatasheetError(f"{' '.join(command)} exited with {result.returncode}: {result.stdout[-500:]}{result.stderr[-500:]}")

    benches = sorted({pin.bench for cell in cells for pin in schmitt.get(cell, [])})
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        pulse_run = pool.submit(signoff_sim, [PULSE_BENCH], corners, folder / "pulse") if latch else None
        bench_run = pool.submit(signoff_sim, benches, corners, folder / "benches") if benches else None
        runs = {}
        for cell in cells:
            pins = library.inputs(cell, cdl_dir)
            for corner in corners:
                sweeps = sweeps_of(cell, pins, schmitt.get(cell, []), corner.name == typical)
                if library.cell(cell).role in ("tap", "fill"):
                    continue
                runs[cell, corner.name] = pool.submit(run_dc, cell, corner, settings, extracted / f"{cell}.spice",
                                                      cdl_dir, sweeps, folder / "dc" / corner.name / cell)
        gds = write_gds(cells, mag_dir, folder / "gds")
        dc = {key: run.result() for key, run in runs.items()}
        bench = bench_thresholds(bench_run.result(), [pin for cell in cells for pin in schmitt.get(cell, [])],
                                 corners) if bench_run else {}
        latch_pulses = pulses(pulse_run.result(), corners) if pulse_run else {}

    # the VTC's thresholds against the DC bench's, at every corner
    refused = []
    for cell in cells:
        for pin in schmitt.get(cell, []):
            for corner in corners:
                ours = dc[cell, corner.name]["thresholds"][pin.pin]
                refused += disagreements(ours, bench[cell, pin.pin, corner.name], corner.vdd,
                                         f"{cell} {pin.pin} at {corner.name}")
    if refused:
        raise DatasheetError("the page is refused:\n  " + "\n  ".join(refused))

    try:
        kit = (kit_liberty, kit_liberty.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{kit_liberty}: no such Liberty file of the kit") from None
    sheets = {}
    for cell in cells:
        pins = library.inputs(cell, cdl_dir)
        described = library.cell(cell)
        ports = library.ports(cell, cdl_dir)
        arcs = library.arcs(cell, cdl_dir)
        typical_path, typical_text = libraries[typical]
        sheets[cell] = Sheet(
            cell=cell, corners=corners, typical=typical, liberty_corners=list(settings["corners"]), slews=slews,
            pins=pins, outputs=described.outputs, supplies=[port for port in ports if port in library.SUPPLIES],
            schmitt=schmitt.get(cell, []),
            dc={corner.name: dc.get((cell, corner.name)) for corner in corners},
            pin_figures={pin: pin_figures(typical_path, typical_text, cell, pin) for pin in pins + described.outputs},
            timing={name: timing_rows(*libraries[name], cell, arcs, slews) for name in settings["corners"]},
            size=cell_size(lef_dir / f"{cell}.lef", site), devices=transistors(cdl_dir, cell),
            context=context(cell, libraries[typical], kit, arcs, settings),
            pulses=latch_pulses if described.role == "latch" else {},
            libraries={name: libraries[name][0] for name in settings["corners"]}, pulse_slews=pulse_at,
            gmin=settings["gmin"], gds=gds / f"{cell}.gds", site=site,
        )
    return sheets


def number(value: float, digits: int = 4) -> str:
    # large figures keep their whole digits, since 1.496e+05 fJ reads worse than 149600 fJ
    if abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    return f"{value:.{digits}g}"


def table(header: list, rows: list, widths: list = None) -> list:
    lines = [".. list-table::"]
    if header:
        lines.append("   :header-rows: 1")
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in ([header] if header else []) + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {item}".rstrip() for item in row[1:]]
    return lines + [""]


def heading(text: str, mark: str) -> list:
    return [text, mark * len(text), ""]


def levels(state: dict) -> str:
    return " ".join(f"{pin}={level}" for pin, level in state.items()) or "no inputs"


def liberty_name(sheet: Sheet, corner: str) -> str:
    return f"lib/{sheet.libraries[corner].name}"


def dc_source(sheet: Sheet) -> str:
    return f"the DC run of {COMMAND} on the netlist of signoff extract"


def function_lines(sheet: Sheet) -> list:
    described = library.cell(sheet.cell)
    line = DESCRIPTIONS[sheet.cell]
    if sheet.schmitt:
        names = " and ".join(pin.pin for pin in sheet.schmitt)
        line += f" Schmitt {'pins' if len(sheet.schmitt) > 1 else 'pin'}: {names}."
    lines = [line, ""]
    if described.role == "latch":
        columns = []
        for inputs, state in described.table:
            if state is None:
                columns.append([*(str(inputs[pin]) for pin in sheet.pins), *("held" for _ in sheet.outputs), "hold"])
                continue
            outputs = [str(int(library.evaluate(described.functions[output], state))) for output in sheet.outputs]
            note = "set" if outputs[0] == "1" else "reset"
            if not library.evaluate(described.legal, inputs):
                note = "not allowed"
            columns.append([*(str(inputs[pin]) for pin in sheet.pins), *outputs, note])
        names = [*sheet.pins, *sheet.outputs, "Action"]
        rows = [[name, *(column[index] for column in columns)] for index, name in enumerate(names)]
        lines += table([], rows, [16] + [21] * len(columns))
        lines += ["S_N = R_N = 0 is not allowed. It gives Q = Q_N = 0, and the state after both inputs rise is not "
                  "defined.", ""]
    elif described.functions:
        states = library.states(sheet.pins)
        rows = [[pin, *(str(state[pin]) for state in states)] for pin in sheet.pins]
        rows += [[output, *(str(int(library.evaluate(function, state))) for state in states)]
                 for output, function in described.functions.items()]
        functions = ", ".join(f"{output} = {function}" for output, function in described.functions.items())
        lines[0] = f"{DESCRIPTIONS[sheet.cell]} {functions}.{line[len(DESCRIPTIONS[sheet.cell]):]}"
        lines += table([], rows, [16] + [12] * len(states))
    return lines


def pins_lines(sheet: Sheet) -> list:
    lines = heading("Pins", "-")
    typical = sheet.dc.get(sheet.typical)
    rows = []
    for pin in sheet.pins:
        figures = sheet.pin_figures[pin]
        note = "plain input"
        if any(item.pin == pin for item in sheet.schmitt):
            found = typical["thresholds"][pin]
            note = f"Schmitt, Vth+ {number(found['rise_v'])} V, Vth- {number(found['fall_v'])} V"
        rows.append([pin, "input", f"{number(figures['rise_capacitance'] * 1e3)} / {number(figures['fall_capacitance'] * 1e3)}",
                     note])
    for pin in sheet.outputs:
        figures = sheet.pin_figures[pin]
        load = f"at most {number(figures['max_capacitance'] * 1e3)} fF" if "max_capacitance" in figures else "tie output"
        rows.append([pin, "output", "", load])
    supplies = ", ".join(f"{port} ({SUPPLY_TYPES[port]})" for port in sheet.supplies)
    text = f"Supply pins: {supplies}."
    if rows:
        lines += table(["Pin", "Direction", "Capacitance rise / fall (fF)", "Thresholds or load"], rows, [10, 12, 30, 48])
        text += f" Figures at {sheet.typical}, from {liberty_name(sheet, sheet.typical)}" + (
            f" and {dc_source(sheet)}." if sheet.schmitt else ".")
    return lines + [text, ""]


def shown_state(sheet: Sheet, state: dict) -> dict:
    """The input levels of a state, and for a latch the first output, which names its stored state."""
    kept = sheet.pins + (sheet.outputs[:1] if library.cell(sheet.cell).role == "latch" else [])
    return {pin: state[pin] for pin in kept}


def threshold_cell(volts: float, vdd: float) -> str:
    return f"{number(volts)} V, {volts / vdd * 100:.2f}%"


def corners_lines(sheet: Sheet) -> list:
    count = COUNTS.get(len(sheet.corners), str(len(sheet.corners)))
    supply = next(corner.vdd for corner in sheet.corners if corner.name == sheet.typical)
    lines = heading(f"Figures at the {count} corners of the {supply:g} V supply", "-")
    if not any(sheet.dc.values()):
        return lines + ["The cell has no transistors, so it has no thresholds and draws no current.", ""]
    header = ["Figure", *(corner.name for corner in sheet.corners)]
    rows = []
    for pin in sheet.schmitt:
        for label, key in (("Vth+", "rise_v"), ("Vth-", "fall_v"), ("hysteresis", None)):
            row = [f"{pin.pin} {label}"]
            for corner in sheet.corners:
                found = sheet.dc[corner.name]["thresholds"][pin.pin]
                volts = found[key] if key else found["rise_v"] - found["fall_v"]
                row.append(threshold_cell(volts, corner.vdd))
            rows.append(row)
    worst = {corner.name: max(sheet.dc[corner.name]["leakage"], key=lambda item: item["current_a"]) for corner in sheet.corners}
    rows.append(["Leakage (pA)", *(number(worst[corner.name]["current_a"] * 1e12) for corner in sheet.corners)])
    rows.append(["in the state", *(levels(shown_state(sheet, worst[corner.name]["state"])) for corner in sheet.corners)])
    lines += table(header, rows, [16] + [17] * len(sheet.corners))
    text = "Thresholds are where the output crosses VDD/2 in a DC sweep up and down. " if sheet.schmitt else ""
    lines += [f"{text}Leakage is the supply current in the worst static state, at gmin {number(sheet.gmin)}. "
              f"From {dc_source(sheet)}.", ""]
    return lines


def timing_lines(sheet: Sheet) -> list:
    lines = heading("Timing and energy", "-")
    if not sheet.timing[sheet.typical]:
        return lines + ["The cell has no timing arcs.", ""]
    columns = [(corner, index) for index in range(len(sheet.timing[sheet.typical])) for corner in sheet.liberty_corners]
    header = ["Input slew, load"]
    for corner, index in columns:
        row = sheet.timing[corner][index]
        header.append(f"{row['input']} to {row['output']} {row['edge']}, {corner}")
    rows = []
    for slew in sheet.slews:
        for load in LOADS_PF:
            rows.append([f"{slew_text(slew)}, {number(load * 1e3)} fF",
                         *("/".join(number(sheet.timing[corner][index]["points"][slew, load][figure], 3)
                                    for figure in ("delay", "transition")) for corner, index in columns)])
    for slew in sheet.slews:
        rows.append([f"Energy (fJ), {slew_text(slew)}, {number(LOADS_PF[0] * 1e3)} fF",
                     *(number(sheet.timing[corner][index]["points"][slew, LOADS_PF[0]]["energy"] * 1e3, 3)
                       for corner, index in columns)])
    sources = " and ".join(liberty_name(sheet, corner) for corner in sheet.liberty_corners)
    lines += table(header, rows, [16] + [84 // len(columns)] * len(columns))
    lines += [f"Delay/output transition in ns, and the internal energy of the output edge. The "
              f"{number(LOADS_PF[1] * 1e3)} fF figures are interpolated linearly between the grid's loads, as a timer "
              f"does. From {sources}, written by make views.", ""]
    if sheet.pulses:
        rows = []
        for index, slew in enumerate(sheet.pulse_slews):
            rows.append([slew_text(slew), *(number(sheet.pulses[corner.name][PULSE_FIGURES[index]]) for corner in sheet.corners)])
        lines += table(["Least set pulse (ns)", *(corner.name for corner in sheet.corners)], rows,
                       [16] + [17] * len(sheet.corners))
        lines += [f"The least low pulse on S_N that sets the latch with 0.1 pF on each output, from signoff sim "
                  f"{CONFIG} {PULSE_BENCH}. A set pulse must outlast the entry of the coldest corner in use.", ""]
    return lines


def slew_text(slew: float) -> str:
    return f"{number(slew / 1000)} us" if slew >= 1000 else f"{number(slew)} ns"


def size_lines(sheet: Sheet) -> list:
    size = sheet.size
    devices, fingers = sheet.devices
    count = f"{devices} transistors" + (f" of {fingers} fingers" if fingers != devices else "")
    lines = heading("Size", "-")
    text = (f"{size['sites']} sites, {number(size['width_um'])} um by {number(size['height_um'])} um, "
            f"{number(size['area_um2'])} um2, {count}, from lef/{sheet.cell}.lef and cdl/{sheet.cell}.cdl.")
    if not sheet.context:
        return lines + [f"{text} python -m hush.compare pairs no kit cell with it.", ""]
    lines += [text, ""]
    if sheet.context:
        labels = [short_label(label) for label, _, _ in sheet.context["rows"]]
        rows = [[sheet.cell, *(number(own) for _, own, _ in sheet.context["rows"])],
                [f"{sheet.context['kit_cell']}, 1.8 V", *(number(kit) for _, _, kit in sheet.context["rows"])]]
        lines += table(["Cell", *labels], rows, [28] + [72 // len(labels)] * len(labels))
        lines += [f"For context only, the kit's cell of the same function from {sheet.context['kit_file']}, as "
                  f"python -m hush.compare prints it at a 0.2 ns slew.", ""]
    return lines


def short_label(label: str) -> str:
    """hush.compare's label of a figure, shortened to fit a narrow column."""
    label = label.replace(", mean of the states", ", mean").replace(", rise plus fall", ", rise + fall")
    label = re.sub(r" delay at ([\d.]+) pF \(ps\)", lambda found: f", {number(float(found.group(1)) * 1e3)} fF (ps)", label)
    return label[:1].upper() + label[1:]


def svg_size(path: Path) -> tuple:
    head = path.read_text()[:2000]
    found = re.search(r'<svg[^>]*\bwidth="([\d.]+)pt"[^>]*\bheight="([\d.]+)pt"', head)
    if not found:
        raise DatasheetError(f"{path}: no width and height in points")
    return float(found.group(1)), float(found.group(2))


def figure_lines(sheet: Sheet, folder: Path) -> list:
    layout = f"{sheet.cell}_layout.svg"
    layout_text = f"Magic's GDS of mag/{sheet.cell}.mag on the {number(sheet.site[0])} um site grid"
    if not any(data and data["curves"] for data in sheet.dc.values()):
        height = svg_size(folder / layout)[1]
        return [f".. figure:: {layout}", f"   :height: {height / 72:.2f}in", "", f"   {sentence(layout_text)}.", ""]
    if sheet.schmitt:
        vtc_text = (f"output against input at {COUNTS.get(len(sheet.corners), len(sheet.corners))} corners, "
                    f"up solid and down dashed, with the bounds of "
                    f"{number(sheet.schmitt[0].fall_min)}% and {number(sheet.schmitt[0].rise_max)}%")
    elif sheet.pins:
        vtc_text = f"the transfer curve at {sheet.typical}, up and down"
    else:
        vtc_text = f"the outputs against the supply as it ramps at {sheet.typical}"
    vtc_text += f", from the DC run of {COMMAND}"
    # side by side at the size they were drawn, both shrunk alike where the pair is wider than the page
    sizes = [svg_size(folder / name) for name in (f"{sheet.cell}_vtc.svg", layout)]
    scale = min(1.0, SIDE_BY_SIDE_PT / sum(width for width, _ in sizes))
    lines = [".. list-table::", f"   :widths: {' '.join(str(round(100 * width / sum(w for w, _ in sizes))) for width, _ in sizes)}", ""]
    lines += [f"   * - .. image:: {sheet.cell}_vtc.svg", f"          :height: {sizes[0][1] * scale / 72:.2f}in", "",
              f"     - .. image:: {layout}", f"          :height: {sizes[1][1] * scale / 72:.2f}in", ""]
    return lines + [f"Left, {vtc_text}. Right, {layout_text}.", ""]


def sentence(text: str) -> str:
    return text[:1].upper() + text[1:]


def usage_lines(sheet: Sheet) -> list:
    lines = heading("Usage", "-")
    if sheet.schmitt:
        names = " and ".join(pin.pin for pin in sheet.schmitt)
        text = (f"Drive {names} straight from a port or from another cell's output, never through a buffer, which "
                "would switch before the hysteresis acts. The platform keeps buffers off these nets with "
                "DONT_BUFFER_PORTS and set_dont_touch. ")
    else:
        text = ""
    reads = ", ".join(liberty_name(sheet, corner) for corner in sheet.liberty_corners)
    return lines + [f"{text}Read {reads}, lef/hushsite.lef and lef/{sheet.cell}.lef.", ""]


def render(sheet: Sheet, folder: Path) -> str:
    lines = [f".. Written by {COMMAND} ({MAKE}) from the committed views and its own DC run. Do not edit.", ""]
    lines += heading(sheet.cell, "=")
    lines += function_lines(sheet)
    for part in (pins_lines, corners_lines, timing_lines, size_lines):
        lines += part(sheet)
    lines += figure_lines(sheet, folder)
    lines += usage_lines(sheet)
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


CORNER_COLOURS = ("black", "tab:blue", "tab:red", "tab:green", "tab:orange")
OUTPUT_COLOURS = ("tab:blue", "tab:red")
PANEL_INCHES = 2.2
LEGEND_INCHES = 0.85


def plot_vtc(sheet: Sheet, path: Path) -> None:
    import matplotlib
    matplotlib.use("svg")
    matplotlib.rcParams["svg.hashsalt"] = "hush"
    matplotlib.rcParams["font.size"] = 6
    from matplotlib import pyplot

    panels = [pin.pin for pin in sheet.schmitt] or sheet.pins or [SUPPLY_SWEEP]
    width = PANEL_INCHES * len(panels) + LEGEND_INCHES
    figure, axes = pyplot.subplots(1, len(panels), figsize=(width, 1.9), squeeze=False)
    for axis, source in zip(axes[0], panels):
        tag = source.lower()
        for corner, colour in zip(sheet.corners, CORNER_COLOURS):
            data = sheet.dc[corner.name]
            if not data or tag not in data["curves"]:
                continue
            for direction, style in (("up", "-"), ("down", "--")):
                swept, outputs = data["curves"][tag][direction]
                for (output, levels), tint in zip(sorted(outputs.items()), OUTPUT_COLOURS):
                    if source == SUPPLY_SWEEP:
                        axis.plot(swept, levels, style, color=tint, linewidth=0.9, label=f"{output}, {direction}")
                    else:
                        label = corner.name if direction == "up" else None
                        axis.plot(swept / corner.vdd * 100, levels / corner.vdd * 100, style, color=colour,
                                  linewidth=0.9, label=label)
        if source == SUPPLY_SWEEP:
            axis.set_xlabel("VPWR (V)")
            axis.set_ylabel("output (V)")
        else:
            output = next(data["curves"][tag]["up"][1] for data in sheet.dc.values() if data and tag in data["curves"])
            axis.set_xlabel(f"{source} (% of VDD)")
            axis.set_ylabel(f"{next(iter(sorted(output)))} (% of VDD)")
            for pin in sheet.schmitt:
                if pin.pin == source:
                    for bound in (pin.fall_min, pin.rise_max):
                        axis.axvline(bound, color="grey", linewidth=0.7, linestyle=":")
            axis.set_xlim(0, 100)
            axis.set_ylim(-3, 103)
        axis.grid(True, linewidth=0.3)

    # one legend at the right, clear of the curves
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.tight_layout(rect=(0, 0, 1 - LEGEND_INCHES / width, 1))
    figure.legend(handles, labels, loc="center right", fontsize=5.5, frameon=False, handlelength=1.5)
    figure.savefig(path, format="svg", metadata={"Date": None, "Creator": COMMAND})
    pyplot.close(figure)
    layout_figure.header(path, f"{COMMAND} ({MAKE})")


def write_pages(sheets: dict, folder: Path) -> list:
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, sheet in sheets.items():
        if any(data and data["curves"] for data in sheet.dc.values()):
            plot_vtc(sheet, folder / f"{cell}_vtc.svg")
            written.append(folder / f"{cell}_vtc.svg")
        pins = [*sheet.pins, *sheet.outputs, *sheet.supplies]
        try:
            layout_figure.draw(sheet.gds, cell, folder / f"{cell}_layout.svg", pins, sheet.site[0], sheet.site[1],
                               f"{COMMAND} ({MAKE})")
        except layout_figure.LayoutFigureError as error:
            raise DatasheetError(str(error)) from None
        written.append(folder / f"{cell}_layout.svg")
        page = folder / f"{cell}.rst"
        page.write_text(render(sheet, folder))
        written.append(page)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=f"{COMMAND}",
                                     description="Write the one-page datasheet of each cell and its two figures.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to write, every cell by default")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheets", help="doc/datasheets by default")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "datasheets", help="run folders")
    parser.add_argument("--lib-dir", type=Path, default=ROOT / "lib")
    parser.add_argument("--lef-dir", type=Path, default=ROOT / "lef")
    parser.add_argument("--mag-dir", type=Path, default=ROOT / "mag")
    parser.add_argument("--cdl-dir", type=Path, default=ROOT / "cdl")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="corners and specification rows")
    parser.add_argument("--kit", type=Path, help="the kit's Liberty file, sky130_fd_sc_hd at tt, 25 C, 1.8 V by default")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="runs at once")
    args = parser.parse_args(argv)

    try:
        cells = args.cells or list(library.CELLS)
        for cell in cells:
            library.cell(cell)
        settings = characterise.load_settings()
        # The pages give the corners of the typical corner's supply. The 5.0 V
        # corners join them with the Liberty files of the 5.0 V option.
        corners = supply_corners(limits_corners(args.limits), settings["typical"])
        kit = args.kit or Path(os.environ.get("PDK_ROOT", "")) / compare.KIT_LIBERTY
        sheets = build(cells, settings, corners, schmitt_pins(args.limits), args.work, args.lib_dir, args.lef_dir,
                       args.mag_dir, args.cdl_dir, kit, args.jobs)
        # every page is written in the run folder first, so a failure leaves the output folder as it was
        staged = args.work / "pages"
        for path in staged.glob("*"):
            path.unlink()
        written = write_pages(sheets, staged)
    except (DatasheetError, characterise.CharacteriseError, library.LibraryError, liberty.LibertyError,
            spice.SpiceError, layout_figure.LayoutFigureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for path in written:
        target = args.out / path.name
        target.write_bytes(path.read_bytes())
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
