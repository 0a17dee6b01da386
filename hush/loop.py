import argparse
import csv
import hashlib
import io
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, as_completed, wait
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from hush import characterise, magic, spice, stick
from hush import sizes as sizing
from hush.geometry import LayoutError

ROOT = Path(__file__).resolve().parent.parent
POINTS = ROOT / "cells" / "loop.toml"
LIMITS = ROOT / "signoff" / "hush.limits.toml"
HDL21 = ROOT / ".venv-hdl21" / "bin" / "python"
SETTING_KEYS = {"ranked_gmin": float, "bench_gmin": float}
# the settings of each limits file, in its [limits."FILE"] table
PLAN_KEYS = ("objective_corner", "delay_corner", "threshold_ramp_s", "screening_corners", "report_corners")
CORNER_KEYS = ("name", "process", "vdd", "temp")
TOOLS = ("ngspice", "magic", "netgen", "signoff")
# The loop runs in the mode of signoff's benches. In ngspice's own mode the
# falling threshold of schmitt_buf_1 at ss_125C_3v00 read 0.02% of VDD below
# its bench's.
BEHAVIOUR = spice.KIT_BEHAVIOUR

# The loop's figures at one corner, in the order of the CSV. Leakage is the
# supply current with A held low and high, at the ranked gmin and at the
# benches' gmin.
FIGURES = ("vth_rise_pct", "vth_fall_pct", "hysteresis_pct", "tpd_5f_ns", "tpd_50f_ns", "energy_fj",
           "idd_low_pa", "idd_high_pa", "idd_low_bench_pa", "idd_high_bench_pa")

SUMMARY = ("index", "name", "feasible", "front", "chosen", "failed", "reason", "corners", "sites", "width_um",
           "leakage_pa", "leakage_bench_pa", "gmin_share_pa", "tpd_50f_worst_ns")
FIGURE_SUMMARY = ("width_um", "leakage_pa", "leakage_bench_pa", "gmin_share_pa", "tpd_50f_worst_ns")
# A point that passed the corners it ran but did not run them all is
# screened, which is neither feasible nor a failure.
VERDICTS = ("yes", "no", "screened")
# The journal's deck is written for this netlist, so that its identity does
# not depend on the run folder.
PLACEHOLDER = Path("/loop/point/extracted/netlist.spice")


@dataclass(frozen=True)
class Cell:
    name: str
    bench: str
    devices: tuple
    inverting: bool

    @property
    def config(self) -> str:
        return f"signoff/loop_{self.bench}.toml"

    def row_figures(self) -> dict:
        # each specification row of the cell is judged on one figure of the loop
        return {
            f"{self.bench}_dc.a_vth_rise_pct": "vth_rise_pct",
            f"{self.bench}_dc.a_vth_fall_pct": "vth_fall_pct",
            f"{self.bench}_dc.a_hysteresis_pct": "hysteresis_pct",
            f"{self.bench}_dc.idd_max_pa": "idd_max_bench_pa",
            f"{self.bench}_tran.tpd_50f_ns": "tpd_50f_ns",
            f"{self.name}.width_um": "width_um",
        }


CELLS = {
    "hush__schmitt_buf_1": Cell("hush__schmitt_buf_1", "schmitt_buf_1",
                                ("M1", "M2", "M3", "M4", "M5", "M6", "MN7", "MP7"), False),
    "hush__schmitt_inv_1": Cell("hush__schmitt_inv_1", "schmitt_inv_1", ("M1", "M2", "M3", "M4", "M5", "M6"), True),
}


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    index: int
    name: str
    cell: str
    sizes: dict

    def size_columns(self) -> dict:
        columns = {}
        for device in CELLS[self.cell].devices:
            size = self.sizes[device]
            columns.update({f"{device}_w": str(size.w), f"{device}_l": str(size.l),
                            f"{device}_fingers": str(size.fingers)})
        return columns


@dataclass(frozen=True)
class Limit:
    row: str
    figure: str
    low: float | None
    high: float | None
    unit: str


@dataclass
class Setup:
    cell: Cell
    corners: list
    limits: list
    settings: dict
    command: str = ""
    commit: str = ""

    @property
    def report(self) -> list:
        return list(self.settings["report_corners"])

    @property
    def sequence(self) -> list:
        return sequence(self.corners, self.settings)

    @property
    def screening(self) -> list:
        return self.sequence[:1 + len(self.settings["screening_corners"])]


@dataclass
class Built:
    point: Point
    folder: Path
    sites: int = 0
    width_um: float = 0.0
    reason: str = ""
    stage: str = "build"
    corners: dict = field(default_factory=dict)
    errors: dict = field(default_factory=dict)


def read_toml(path: Path, what: str) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LoopError(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as error:
        raise LoopError(f"{path}: {error}") from None


def known_cell(name, where) -> Cell:
    if name not in CELLS:
        raise LoopError(f"{where}: cell {name!r} is not one of the loop's cells, {', '.join(CELLS)}")
    return CELLS[name]


def limits_path(name: str) -> Path:
    path = Path(name)
    return path if path.is_absolute() else ROOT / path


def corner_names(path: Path) -> list:
    names = [entry.get("name") for entry in read_toml(path, "limits file").get("corner", [])]
    if not names:
        raise LoopError(f"{path}: no [[corner]]")
    return names


def report_corner(entry, where: str) -> characterise.Corner:
    if not isinstance(entry, dict):
        raise LoopError(f"{where}: a report corner is not a table of {', '.join(CORNER_KEYS)}")
    missing = [key for key in CORNER_KEYS if key not in entry]
    unknown = sorted(set(entry) - set(CORNER_KEYS))
    if missing or unknown:
        raise LoopError(f"{where}: report corner {entry.get('name', '?')} needs {', '.join(CORNER_KEYS)} "
                        f"and nothing else")
    if not isinstance(entry["name"], str) or not isinstance(entry["process"], str) or \
            any(isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)) for key in ("vdd", "temp")):
        raise LoopError(f"{where}: report corner {entry['name']} needs a name, a process and numbers for vdd and temp")
    return characterise.Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))


def load_plan(path: Path, name: str, entry) -> dict:
    # the settings of one limits file, each corner checked against that file and named once
    where = f'{path}: [limits."{name}"]'
    if not isinstance(entry, dict):
        raise LoopError(f"{where} is not a table")
    missing = [key for key in PLAN_KEYS if key not in entry]
    if missing:
        raise LoopError(f"{where} has no {', '.join(missing)}")
    unknown = sorted(set(entry) - set(PLAN_KEYS))
    if unknown:
        raise LoopError(f"{where} has unknown setting {', '.join(unknown)}")
    for key in ("objective_corner", "delay_corner"):
        if not isinstance(entry[key], str):
            raise LoopError(f"{where}: {key} is not a corner name")
    ramp = entry["threshold_ramp_s"]
    if isinstance(ramp, bool) or not isinstance(ramp, (int, float)) or not ramp > 0:
        raise LoopError(f"{where}: threshold_ramp_s is not a time in seconds above zero")
    screening = entry["screening_corners"]
    if not isinstance(screening, list) or not all(isinstance(corner, str) for corner in screening):
        raise LoopError(f"{where}: screening_corners is not a list of corner names")
    if not isinstance(entry["report_corners"], list):
        raise LoopError(f"{where}: report_corners is not a list of corners")

    # every corner named for the file must be one of its corners
    try:
        held = corner_names(limits_path(name))
    except LoopError as error:
        raise LoopError(f"{where}: {error}") from None
    named = [("objective_corner", entry["objective_corner"]), ("delay_corner", entry["delay_corner"])]
    for key, corner in named + [("screening_corners", corner) for corner in screening]:
        if corner not in held:
            raise LoopError(f"{path}: {key} of {name} names {corner}, which {name} does not hold")
    first = [entry["objective_corner"], *screening]
    twice = sorted({corner for corner in first if first.count(corner) > 1})
    if twice:
        raise LoopError(f"{where}: {', '.join(twice)} is named twice among the objective and screening corners")

    # the report corners are the loop's own and judge nothing
    report = [report_corner(corner, where) for corner in entry["report_corners"]]
    for corner in report:
        if corner.name in held:
            raise LoopError(f"{path}: report_corners of {name} names {corner.name}, which {name} holds and judges")
    names = [corner.name for corner in report]
    twice = sorted({corner for corner in names if names.count(corner) > 1})
    if twice:
        raise LoopError(f"{where}: report corner {', '.join(twice)} is given twice")
    return {"objective_corner": entry["objective_corner"], "delay_corner": entry["delay_corner"],
            "threshold_ramp_s": Decimal(str(ramp)), "screening_corners": tuple(screening),
            "report_corners": tuple(report)}


def load_settings(path=POINTS) -> dict:
    # the gmins, the limits file of each cell and the settings of each limits file
    table = read_toml(path, "points file")
    settings = table.get("settings")
    if not isinstance(settings, dict):
        raise LoopError(f"{path}: no [settings] table")
    for key, kind in SETTING_KEYS.items():
        if not isinstance(settings.get(key), kind):
            raise LoopError(f"{path}: settings.{key} is missing or not a {kind.__name__}")
    unknown = sorted(set(settings) - set(SETTING_KEYS))
    if unknown:
        raise LoopError(f"{path}: unknown setting {', '.join(unknown)}")

    plans = table.get("limits")
    if not isinstance(plans, dict) or not plans:
        raise LoopError(f'{path}: no [limits."FILE"] table of the settings of a limits file')
    checked = {name: load_plan(path, name, entry) for name, entry in plans.items()}

    cells = table.get("cells")
    if not isinstance(cells, dict) or not cells:
        raise LoopError(f"{path}: no [cells] table naming the limits file of each cell")
    for cell, name in cells.items():
        known_cell(cell, f"{path} [cells]")
        if not isinstance(name, str):
            raise LoopError(f"{path}: cells.{cell} is not the path of a limits file")
        if name not in checked:
            raise LoopError(f'{path}: cells.{cell} names {name}, which has no [limits."{name}"] table')
    return {**settings, "cells": dict(cells), "limits": checked}


def cell_settings(settings: dict, cell: str, path=POINTS) -> dict:
    # the gmins and the settings of the cell's limits file, in one table
    if cell not in settings["cells"]:
        raise LoopError(f"{path}: [cells] names no limits file for {cell}")
    name = settings["cells"][cell]
    return {"ranked_gmin": settings["ranked_gmin"], "bench_gmin": settings["bench_gmin"], **settings["limits"][name],
            "limits_file": name, "limits_path": limits_path(name)}


def cell_setup(cell_name: str, path=POINTS, command: str = "", commit: str = "") -> Setup:
    cell = known_cell(cell_name, path)
    settings = cell_settings(load_settings(path), cell.name, path)
    corners, limits = load_limits(cell, settings["limits_path"])
    return Setup(cell, corners, limits, settings, command, commit)


def sequence(corners: list, settings: dict) -> list:
    # the objective corner, the screening corners, then the rest in the order of the limits file
    first = [settings["objective_corner"], *settings["screening_corners"]]
    return first + [corner.name for corner in corners if corner.name not in first]


def size_of(values, cell: str, device: str, where: str) -> sizing.Size:
    decimal = {key: Decimal(str(value)) if isinstance(value, float) else value for key, value in values.items()}
    try:
        return sizing.size(decimal, cell, device, where)
    except sizing.SizesError as error:
        raise LoopError(str(error)) from None


def load_points(path=POINTS) -> tuple:
    settings = load_settings(path)
    points = []
    for index, entry in enumerate(read_toml(path, "points file").get("point", [])):
        name = entry.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise LoopError(f"{path}: point {index} has no name of lower-case letters, digits and _")
        if any(point.name == name for point in points):
            raise LoopError(f"{path}: point {name} is given twice")
        cell = known_cell(entry.get("cell"), f"{path} point {name}")
        devices = {key: value for key, value in entry.items() if key not in ("name", "about", "cell")}
        if sorted(devices) != sorted(cell.devices):
            raise LoopError(f"{path}: point {name} sizes {', '.join(sorted(devices))}, "
                            f"where {cell.name} has {', '.join(cell.devices)}")
        sizes = {}
        for device in cell.devices:
            values = devices[device]
            if not isinstance(values, dict) or sorted(values) != sorted(sizing.KEYS):
                raise LoopError(f"{path}: point {name} device {device} needs w, l and fingers")
            sizes[device] = size_of(values, cell.name, device, f"{path} point {name}")
        points.append(Point(index, name, cell.name, sizes))
    if not points:
        raise LoopError(f"{path}: no [[point]]")
    return points, settings


def load_grid(cell_name: str, path=POINTS) -> list:
    # The grid of a cell is the product of every device's widths and lengths
    # in the order written, and a point's index is its place in that product.
    cell = known_cell(cell_name, path)
    grid = read_toml(path, "grid file").get("grid", {}).get(cell.name)
    if not isinstance(grid, dict):
        raise LoopError(f"{path}: no [grid.{cell.name}] table")
    if sorted(grid) != sorted(cell.devices):
        raise LoopError(f"{path}: grid of {cell.name} sizes {', '.join(sorted(grid))}, "
                        f"where the cell has {', '.join(cell.devices)}")

    axes, ratios, followers = [], {}, {}
    where = f"{path} grid of {cell.name}"
    for device in cell.devices:
        entry = grid[device]
        if sorted(entry) == ["like", "ratio"]:
            if entry["like"] not in cell.devices or sorted(grid[entry["like"]]) != ["l", "w"]:
                raise LoopError(f"{where}: {device} follows {entry['like']!r}, which is no swept device")
            ratios[device] = (entry["like"], Decimal(str(entry["ratio"])))
            continue
        if sorted(entry) == ["length_of", "w"]:
            # two devices on one gate column share its poly line, so they take one length
            followed = entry["length_of"]
            if followed not in cell.devices or sorted(grid[followed]) != ["l", "w"]:
                raise LoopError(f"{where}: {device} takes the length of {followed!r}, "
                                "which is no device with lengths of its own")
            if not isinstance(entry["w"], list) or not entry["w"]:
                raise LoopError(f"{where}: {device}.w is empty")
            followers[device] = followed
            continue
        if sorted(entry) != ["l", "w"]:
            raise LoopError(f"{where}: {device} needs lists w and l, like and ratio, or w and length_of")
        for key in ("w", "l"):
            if not isinstance(entry[key], list) or not entry[key]:
                raise LoopError(f"{where}: {device}.{key} is empty")
        pairs = [size_of({"w": w, "l": l, "fingers": 1}, cell.name, device, where)
                 for w in entry["w"] for l in entry["l"]]
        axes.append((device, [(size.w, size.l) for size in pairs]))
    for device, followed in followers.items():
        pairs = [size_of({"w": w, "l": l, "fingers": 1}, cell.name, device, where)
                 for w in grid[device]["w"] for l in grid[followed]["l"]]
        axes.append((device, list(dict.fromkeys(size.w for size in pairs))))
    axes.sort(key=lambda axis: cell.devices.index(axis[0]))

    points = []
    for index, choice in enumerate(itertools.product(*(values for device, values in axes))):
        sizes = {device: sizing.Size(*value, 1) for (device, _), value in zip(axes, choice) if device not in followers}
        for device, followed in followers.items():
            width = choice[[axis[0] for axis in axes].index(device)]
            sizes[device] = sizing.Size(width, sizes[followed].l, 1)
        for device, (like, ratio) in ratios.items():
            width = (sizes[like].w * ratio).quantize(Decimal("0.01"))
            sizes[device] = sizing.Size(width, sizes[like].l, 1)
        points.append(Point(index, f"g{index:05d}", cell.name, {device: sizes[device] for device in cell.devices}))
    return points


def load_limits(cell: Cell, path=LIMITS) -> tuple:
    table = read_toml(path, "limits file")
    names = [entry.get("name") for entry in table.get("corner", [])]
    if not names:
        raise LoopError(f"{path}: no [[corner]]")
    try:
        corners = characterise.load_corners(names, path)
    except characterise.CharacteriseError as error:
        raise LoopError(str(error)) from None

    figures = cell.row_figures()
    limits = []
    for row in table.get("spec", []):
        figure = row.get("figure", "")
        if row.get("cell") != cell.name and not figure.startswith(f"{cell.name}."):
            continue
        if figure not in figures:
            raise LoopError(f"{path}: row {row.get('name')} bounds {figure}, which the loop does not measure")
        limits.append(Limit(row["name"], figures[figure], row.get("min"), row.get("max"), row.get("unit", "")))
    missing = sorted(figure for figure, name in figures.items() if not any(limit.figure == name for limit in limits))
    if missing:
        raise LoopError(f"{path}: no row bounds {', '.join(missing)}")
    return corners, limits


def columns(cell: Cell, corners: list) -> list:
    sizes = [f"{device}_{key}" for device in cell.devices for key in ("w", "l", "fingers")]
    figures = [f"{corner.name}.{figure}" for corner in corners for figure in FIGURES]
    return list(SUMMARY) + sizes + figures


def run_tool(command: list, folder: Path, what: str) -> subprocess.CompletedProcess:
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise LoopError(f"{command[0]} is not on the PATH") from None
    (folder / f"{what}.log").write_text(result.stdout + result.stderr)
    return result


def sizes_text(point: Point) -> str:
    lines = [f"# sizes of loop point {point.name}, written by python -m hush.loop", ""]
    for device in CELLS[point.cell].devices:
        size = point.sizes[device]
        lines += [f"[{point.cell}.{device}]", f"w = {size.w}", f"l = {size.l}", f"fingers = {size.fingers}", ""]
    return "\n".join(lines)


def checked_reason(report_path: Path) -> str:
    # the failed items of a signoff run, or an empty string when all passed; a report that cannot be read fails
    try:
        checks = json.loads(report_path.read_text())["checks"]
        failed = []
        for check in ("drc", "lvs"):
            if check not in checks:
                return f"{report_path}: the report holds no {check} check"
            if checks[check]["status"] != "pass":
                items = [item for item in checks[check].get("items", []) if item.get("status") != "pass"]
                text = "; ".join(f"{item.get('name')}: {item.get('text')}" for item in items[:2]) or "no item text"
                failed.append(f"{check} failed ({text})")
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        return f"{report_path}: no readable signoff report ({type(error).__name__}: {error})"
    return "; ".join(failed)


def build(point: Point, folder: Path, width_cap: float) -> Built:
    # stick, netlist, drc and lvs, and extraction of one point in its own folder
    cell = CELLS[point.cell]
    built = Built(point, folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sizes_path = folder / "sizes.toml"
    sizes_path.write_text(sizes_text(point))

    # stick, whose width is judged before anything is drawn
    try:
        geometry = stick.layout(cell.name, sizes_path)
    except (stick.StickError, LayoutError, sizing.SizesError) as error:
        built.reason = f"stick failed: {error}"
        return built
    built.sites, built.width_um = geometry.sites, round(geometry.width, 2)
    if geometry.width > width_cap + 1e-9:
        built.reason = f"{geometry.sites} sites are {geometry.width:.2f} um, over the width cap of {width_cap:.2f} um"
        built.stage = "width"
        return built

    # netlist
    result = run_tool([str(HDL21), "-m", "hush.netlist", cell.name, "--sizes", str(sizes_path),
                       "--cdl-dir", str(folder / "cdl"), "--spice-dir", str(folder / "spice")], folder, "netlist")
    if result.returncode != 0:
        built.reason = f"netlist failed: {(result.stderr.strip().splitlines() or ['no message'])[-1]}"
        return built

    # layout
    try:
        magic.write(geometry, folder / "mag", folder / "lef", folder / "stick")
    except LayoutError as error:
        built.reason = f"stick failed: {error}"
        return built

    # drc and lvs
    variable = f"build={folder}"
    result = run_tool(["signoff", "run", cell.config, "-D", variable, "--only", "drc,lvs",
                       "--out", str(folder / "signoff")], folder, "signoff")
    if result.returncode not in (0, 1):
        built.reason = f"signoff exited with {result.returncode}, see {folder / 'signoff.log'}"
        return built
    built.reason = checked_reason(folder / "signoff" / "report.json")
    if built.reason:
        return built

    # extraction
    result = run_tool(["signoff", "extract", cell.config, "-D", variable, "--to", str(folder / "extracted"),
                       "--out", str(folder / "extract")], folder, "extract")
    if result.returncode != 0 or not (folder / "extracted" / f"{cell.name}.spice").is_file():
        built.reason = f"extraction failed, see {folder / 'extract.log'}"
    return built


def spice_time(seconds: Decimal) -> str:
    # a time with the largest suffix that leaves a whole part, as 2n, 22u or 420m
    for suffix, scale in (("", 0), ("m", 3), ("u", 6), ("n", 9), ("p", 12)):
        value = Decimal(seconds).scaleb(scale)
        if value >= 1 or suffix == "p":
            return f"{value.normalize():f}{suffix}"


def spoken_time(seconds: Decimal) -> str:
    text = spice_time(seconds)
    number = text.rstrip("mnpu")
    return f"{number} {dict(m='ms', u='us', n='ns', p='ps').get(text[len(number):], 's')}"


def deck(cell: str, corner, netlist: Path, settings: dict, instance: str = "", inverting: bool | None = None) -> list:
    # One cell serves every figure, its input and load altered between the
    # analyses, since each further cell in the deck adds to every transient.
    vdd = f"{corner.vdd:g}"
    # Each ramp of the thresholds is followed by a tenth of its length at the
    # top and runs in 10,000 steps, so 20 us ramps take the step of 2 ns.
    ramp = Decimal(settings["threshold_ramp_s"])
    top, end, step = (spice_time(ramp * Decimal(factor)) for factor in ("1.1", "2.1", "0.0001"))
    instance = instance or f"Xdut vpwr 0 vpwr 0 a x {cell}"
    inverting = CELLS[cell].inverting if inverting is None else inverting
    # the output edge that follows a rising and a falling input
    after_rise, after_fall = ("fall", "rise") if inverting else ("rise", "fall")
    lines = [f"{cell} loop point at {corner.name}, written by hush/loop.py"]
    lines += spice.corner_lines(corner.process)
    lines += [
        f".temp {corner.temp:g}",
        f".include {netlist.resolve()}",
        # The transients run at the benches' gmin, since at 1e-18 the ramps put
        # the thresholds up to 0.013% of VDD away from the DC bench's.
        f".option gmin={settings['bench_gmin']:g}",
        f"Vdd vpwr 0 {vdd}",
        # A follows a share of the supply through a controlled source, as in the
        # DC bench. A source on A itself, in the same mode of ngspice, put a
        # threshold of schmitt_buf_1 0.011% of VDD from the bench's.
        f"Vshare share 0 dc 0 pwl(0 0 {spice_time(ramp)} 1 {top} 1 {end} 0)",
        f"Ea a 0 share 0 {vdd}",
        instance,
        "Cload x 0 5f",
        "Bpct pct 0 v=100*v(share)",
        "Bhalf half 0 v=v(x)/v(vpwr)",
        ".control",
        "set num_threads=1",
        "",
        f"* thresholds on the unloaded cell, from the {spoken_time(ramp)} ramps of the DC bench",
        "alter Cload=0",
        f"tran {step} {end}",
        f"meas tran vth_rise_pct find v(pct) when v(half)=0.5 {after_rise}=1",
        f"meas tran vth_fall_pct find v(pct) when v(half)=0.5 {after_fall}=1",
        "let hysteresis_pct = vth_rise_pct - vth_fall_pct",
        "print hysteresis_pct",
        "",
        "* delay and energy with the 1 ns edges of the transient bench",
        "alter @Vshare[pwl] = [ 0 0 1n 0 2n 1 21n 1 22n 0 41n 0 ]",
        "alter Cload=5f",
        "tran 1p 41n",
        f"meas tran rise_5f trig v(pct) val=50 rise=1 targ v(half) val=0.5 {after_rise}=1",
        f"meas tran fall_5f trig v(pct) val=50 fall=1 targ v(half) val=0.5 {after_fall}=1",
        "meas tran charge_5f integ i(Vdd) from=0 to=41n",
        # each analysis makes a new plot, so the figures of one are printed before the next
        "let tpd_5f_ns = 1e9 * ((fall_5f ge rise_5f) * fall_5f + (fall_5f lt rise_5f) * rise_5f)",
        f"let energy_fj = -1e15 * charge_5f * {vdd}",
        "print tpd_5f_ns energy_fj",
        "alter Cload=50f",
        "tran 1p 41n",
        f"meas tran rise_50f trig v(pct) val=50 rise=1 targ v(half) val=0.5 {after_rise}=1",
        f"meas tran fall_50f trig v(pct) val=50 fall=1 targ v(half) val=0.5 {after_fall}=1",
        "let tpd_50f_ns = 1e9 * ((fall_50f ge rise_50f) * fall_50f + (fall_50f lt rise_50f) * rise_50f)",
        "print tpd_50f_ns",
        "",
        "* supply current with A held at each rail, at the benches' gmin and then the ranked one",
        "alter Vshare dc=0",
        "op",
        "let idd_low_bench_pa = -1e12 * i(Vdd)",
        "print idd_low_bench_pa",
        "alter Vshare dc=1",
        "op",
        "let idd_high_bench_pa = -1e12 * i(Vdd)",
        "print idd_high_bench_pa",
        "",
        # Without a reset the option holds for the operating points below. The
        # independent decks of the loop's tests check the figures at both gmins.
        f"option gmin={settings['ranked_gmin']:g}",
        "alter Vshare dc=0",
        "op",
        "let idd_low_pa = -1e12 * i(Vdd)",
        "print idd_low_pa",
        "alter Vshare dc=1",
        "op",
        "let idd_high_pa = -1e12 * i(Vdd)",
        "print idd_high_pa",
        f"echo {spice.DONE}",
        ".endc",
        ".end",
    ]
    return lines


def measure(built: Built, corner, settings: dict) -> dict:
    # one ngspice process at one corner, in a folder of its own
    folder = built.folder / corner.name
    netlist = built.folder / "extracted" / f"{built.point.cell}.spice"
    return spice.run_lines(folder, "measure", deck(built.point.cell, corner, netlist, settings), FIGURES, BEHAVIOUR)


def judge(figures: dict, width_um: float, corners: list, limits: list) -> list:
    # every failed limit as (corner, row, text), in the order of corners and rows
    failed = []
    for corner in corners:
        values = dict(figures[corner.name])
        values["idd_max_bench_pa"] = max(values["idd_low_bench_pa"], values["idd_high_bench_pa"])
        values["width_um"] = width_um
        for limit in limits:
            value = values[limit.figure]
            if limit.low is not None and value < limit.low:
                failed.append((corner.name, limit.row, f"{value:.4g} {limit.unit} under {limit.low:g}"))
            elif limit.high is not None and value > limit.high:
                failed.append((corner.name, limit.row, f"{value:.4g} {limit.unit} over {limit.high:g}"))
    return failed


def summary(built: Built, corners: list, limits: list, settings: dict) -> dict:
    row = {key: "" for key in columns(CELLS[built.point.cell], corners)}
    row.update(index=str(built.point.index), name=built.point.name, front="no", chosen="no")
    row.update(built.point.size_columns())
    if built.sites:
        row.update(sites=str(built.sites), width_um=f"{built.width_um:.2f}")
    ran = [name for name in sequence(corners, settings) if name in built.corners or name in built.errors]
    row["corners"] = " ".join(ran)
    if built.reason and built.stage != "measure":
        row.update(feasible="no", failed=built.stage, reason=built.reason)
        return row

    # figures of the corners run
    measured = [corner for corner in corners if corner.name in built.corners]
    for corner in measured:
        for figure in FIGURES:
            row[f"{corner.name}.{figure}"] = f"{built.corners[corner.name][figure]:.6g}"
    typical = built.corners.get(settings["objective_corner"])
    if typical:
        # the bench figure and gmin's share are taken in the state that leaks most at the ranked gmin
        state = max(("low", "high"), key=lambda state: (typical[f"idd_{state}_pa"], typical[f"idd_{state}_bench_pa"]))
        leakage, bench = typical[f"idd_{state}_pa"], typical[f"idd_{state}_bench_pa"]
        worst = max(built.corners[corner.name]["tpd_50f_ns"] for corner in measured)
        row.update(leakage_pa=f"{leakage:.6g}", leakage_bench_pa=f"{bench:.6g}",
                   gmin_share_pa=f"{bench - leakage:.6g}", tpd_50f_worst_ns=f"{worst:.6g}")

    # verdict
    errors = [name for name in ran if name in built.errors]
    if built.reason or errors:
        reason = built.reason or f"{errors[0]}: {built.errors[errors[0]]}"
        row.update(feasible="no", failed="measure", reason=reason)
        return row
    failed = judge(built.corners, built.width_um, measured, limits)
    if failed:
        row["feasible"] = "no"
    else:
        row["feasible"] = "yes" if len(ran) == len(corners) else "screened"
    row["failed"] = " ".join(f"{corner}:{name}" for corner, name, text in failed)
    row["reason"] = "; ".join(f"{corner} {name} {text}" for corner, name, text in failed)
    return row


def known(row: dict) -> dict:
    # what the scheduler reads of a row
    point = {"name": row["name"], "index": int(row["index"]), "ran": tuple(row["corners"].split()),
             "failed": row["feasible"] == "no", "usable": row["failed"] not in ("build", "width")}
    if not point["failed"] and row["leakage_pa"]:
        figures = numbers(row)
        point.update({key: figures[key] for key in FIGURE_SUMMARY if key != "leakage_bench_pa"})
    return point


def screening_step(point: dict, screening: list) -> list:
    # the next screening corner of a point, none once it has failed or run them all
    if point["failed"]:
        return []
    return [corner for corner in screening if corner not in point["ran"]][:1]


def remaining(points: list, names: set, corners: list) -> dict:
    steps = {}
    for point in sorted(points, key=lambda point: point["index"]):
        rest = [corner for corner in corners if corner not in point["ran"]]
        if point["name"] in names and rest:
            steps[point["name"]] = rest
    return steps


def front_round(points: list, corners: list) -> dict:
    # The front and the tie set are taken among the points that have failed no
    # corner, with the slowest delay of the corners run as a lower bound, and
    # each member that has not run every corner runs the rest.
    candidates = [dict(point, feasible=True) for point in points if not point["failed"]]
    members = front(candidates) | {point["name"] for point in tie_set(candidates)}
    steps = remaining(candidates, members, corners)
    if steps:
        return steps

    # Domination by a point that has run every corner is exact, since the
    # other point's delay can only rise above its bound. A point kept off the
    # front only by points that have not makes those points run, because the
    # leakage tie makes domination intransitive, and a chain of them that ends
    # at a member of the front does not show that the member dominates it.
    unsettled = set()
    for point in candidates:
        if point["name"] in members:
            continue
        above = [other for other in candidates if other is not point and dominates(other, point)]
        if not any(set(corners) <= set(other["ran"]) for other in above):
            unsettled |= {other["name"] for other in above}
    return remaining(candidates, unsettled, corners)


def next_corners(points: list, screening: list, corners: list, every: bool = False) -> dict:
    # The corners that each point runs next, by name, from what is known so
    # far. A point runs the screening corners one at a time and stops at its
    # first failure; the rest wait for the front rounds, which start once no
    # point is left in the screening.
    if every:
        return remaining([point for point in points if point["usable"]], {point["name"] for point in points}, corners)
    steps = {point["name"]: step for point in points if (step := screening_step(point, screening))}
    return steps or front_round(points, corners)


def dominates(first: dict, second: dict) -> bool:
    # Leakage differences within gmin's share of either point are ties, since
    # gmin alone moves the figure that much.
    tie = max(abs(first["gmin_share_pa"]), abs(second["gmin_share_pa"]))
    leakage = first["leakage_pa"] - second["leakage_pa"]
    better = [leakage < -tie, first["tpd_50f_worst_ns"] < second["tpd_50f_worst_ns"],
              first["width_um"] < second["width_um"]]
    worse = [leakage > tie, first["tpd_50f_worst_ns"] > second["tpd_50f_worst_ns"],
             first["width_um"] > second["width_um"]]
    return any(better) and not any(worse)


def front(points: list) -> set:
    # names of the feasible points that no other feasible point dominates
    feasible = [point for point in points if point["feasible"]]
    return {point["name"] for point in feasible
            if not any(dominates(other, point) for other in feasible if other is not point)}


def numbers(row: dict, delay_corner: str = "") -> dict:
    point = {"name": row["name"], "index": int(row["index"]), "feasible": row["feasible"] == "yes",
             "leakage_pa": float(row["leakage_pa"]), "gmin_share_pa": float(row["gmin_share_pa"]),
             "tpd_50f_worst_ns": float(row["tpd_50f_worst_ns"]), "width_um": float(row["width_um"])}
    if delay_corner:
        point["delay_ns"] = float(row[f"{delay_corner}.tpd_50f_ns"])
    return point


def tie_set(points: list) -> list:
    # The tie set is measured from the least point and never pairwise, since a
    # pairwise tie is not transitive and the choice would follow the order of
    # the rows.
    feasible = [point for point in points if point["feasible"]]
    if not feasible:
        return []
    least = min(feasible, key=lambda point: (point["leakage_pa"], point["index"]))
    return [point for point in feasible if point["leakage_pa"] - least["leakage_pa"] <= abs(least["gmin_share_pa"])]


def choose(points: list) -> str:
    # the grid index settles any remaining tie, for the same reason
    tied = tie_set(points)
    if not tied:
        return ""
    return min(tied, key=lambda point: (point["delay_ns"], point["width_um"], point["index"]))["name"]


def mark_front(rows: list, delay_corner: str) -> None:
    feasible = [numbers(row, delay_corner) for row in rows if row["feasible"] == "yes"]
    names = front(feasible)
    chosen = choose(feasible)
    for row in rows:
        row["front"] = "yes" if row["name"] in names else "no"
        row["chosen"] = "yes" if row["name"] == chosen else "no"


def csv_line(values: list) -> str:
    for value in values:
        if "\n" in value or "\r" in value:
            raise LoopError(f"value {value!r} holds a line break")
    stream = io.StringIO()
    csv.writer(stream, lineterminator="").writerow(values)
    return stream.getvalue()


def csv_fields(line: str, where: str) -> list:
    try:
        fields = next(csv.reader([line], strict=True))
    except (csv.Error, StopIteration) as error:
        raise LoopError(f"{where}: not a CSV row ({error})") from None
    return fields


class Journal:
    # Each finished step of a point is appended as one whole line and flushed,
    # so a run that is stopped loses only the steps under way, and a point's
    # last line is the one that counts. The first line names the identity of
    # the deck, so that a resumed run never mixes the rows of two decks.

    def __init__(self, path: Path, names: list, identity: str):
        self.path = Path(path)
        self.names = names
        self.identity = identity

    def read(self) -> dict:
        rows = {}
        if not self.path.exists():
            return rows
        text = self.path.read_text()
        lines = text.split("\n")
        if lines and lines[-1]:
            # a last line without its line end was cut short and is run again
            print(f"{self.path}: the last row is cut short and is run again", flush=True)
            text = "\n".join(lines[:-1]) + "\n" if len(lines) > 1 else ""
            self.path.write_text(text)
            lines = text.split("\n")
        lines = lines[:-1]
        if not lines:
            return rows
        if not lines[0].startswith("# deck "):
            raise LoopError(f"{self.path}:1: no deck identity, so the journal is from another version of the loop")
        if lines[0] != f"# deck {self.identity}":
            raise LoopError(f"{self.path}:1: the journal was written with deck {lines[0][7:19]} and this run's deck is "
                            f"{self.identity[:12]}, so the corner deck or the limits file changed; its rows would "
                            "mix with this run's, so run in a fresh folder")
        if len(lines) == 1:
            self.path.write_text("")
            return rows
        if lines[1] != ",".join(self.names):
            raise LoopError(f"{self.path}:2: the columns differ from this loop's, so the journal is from another version")
        for number, line in enumerate(lines[2:], 3):
            row = parse_row(line, self.names, f"{self.path}:{number}")
            rows[row["name"]] = row
        return rows

    def start(self) -> None:
        if not self.path.exists() or self.path.stat().st_size == 0:
            self.write(f"# deck {self.identity}\n" + ",".join(self.names) + "\n")

    def append(self, row: dict) -> None:
        self.write(csv_line([row[name] for name in self.names]) + "\n")

    def write(self, text: str) -> None:
        with self.path.open("a") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())


def table_corners(names: list) -> list:
    return list(dict.fromkeys(name.partition(".")[0] for name in names if "." in name))


def parse_row(line: str, names: list, where: str) -> dict:
    values = csv_fields(line, where)
    if len(values) != len(names):
        raise LoopError(f"{where}: {len(values)} fields where {len(names)} columns are named")
    row = dict(zip(names, values))
    if row["feasible"] not in VERDICTS:
        raise LoopError(f"{where}: feasible must be {', '.join(VERDICTS)}")
    if any(row[key] not in ("yes", "no") for key in ("front", "chosen")):
        raise LoopError(f"{where}: front and chosen must be yes or no")
    if row["feasible"] != "yes" and "yes" in (row["front"], row["chosen"]):
        raise LoopError(f"{where}: a point that is not feasible is on the front or chosen")
    if not row["index"].isdigit() or not row["name"]:
        raise LoopError(f"{where}: no index or name")
    for name in names[len(SUMMARY):] + list(FIGURE_SUMMARY) + ["sites"]:
        if row[name] and not spice.NUMBER.fullmatch(row[name]):
            raise LoopError(f"{where}: {name} = {row[name]!r} is not a number")

    # the corners named as run, and their figures
    corners = table_corners(names)
    ran = row["corners"].split()
    if len(set(ran)) != len(ran) or not set(ran) <= set(corners):
        raise LoopError(f"{where}: corners {row['corners']!r} are not corners of the table, each named once")
    for corner in corners:
        present = [bool(row[f"{corner}.{figure}"]) for figure in FIGURES]
        if any(present) and corner not in ran:
            raise LoopError(f"{where}: figures at {corner}, which the row does not name as run")
        if any(present) and not all(present):
            raise LoopError(f"{where}: some figures at {corner} are missing")
        if corner in ran and not any(present) and row["failed"] != "measure":
            raise LoopError(f"{where}: no figures at {corner}, which the row names as run")
    if row["feasible"] == "yes" and len(ran) != len(corners):
        raise LoopError(f"{where}: a feasible point did not run every corner")
    if row["feasible"] == "screened" and len(ran) == len(corners):
        raise LoopError(f"{where}: a point that ran every corner is marked screened")
    return row


def read_table(path: Path) -> tuple:
    # the header line and the rows of a written table
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("# "):
        raise LoopError(f"{path}: no header line and column line")
    names = lines[1].split(",")
    if names[:len(SUMMARY)] != list(SUMMARY):
        raise LoopError(f"{path}:2: the columns do not begin with {', '.join(SUMMARY)}")
    rows = [parse_row(line, names, f"{path}:{number}") for number, line in enumerate(lines[2:], 3)]
    return lines[0], names, rows


def compare_tables(committed: list, fresh: list, share: float) -> list:
    # every difference of the fresh rows from the committed ones, matched by name
    problems = []
    wanted = [row["name"] for row in committed]
    found = {row["name"]: row for row in fresh}
    if sorted(wanted) != sorted(found):
        problems.append(f"points {', '.join(sorted(found))} where {', '.join(sorted(wanted))} were committed")
    for old in committed:
        new = found.get(old["name"])
        if new is None:
            continue
        for key in ("feasible", "front", "chosen", "failed", "corners", "sites"):
            if old[key] != new[key]:
                problems.append(f"{old['name']}: {key} is {new[key]!r} where {old[key]!r} was committed")
        numeric = [key for key in old if key in FIGURE_SUMMARY or key not in SUMMARY]
        for key in numeric:
            if key not in new or (old[key] == "") != (new[key] == ""):
                problems.append(f"{old['name']}: {key} is {new.get(key)!r} where {old[key]!r} was committed")
                continue
            if not old[key]:
                continue
            before, after = float(old[key]), float(new[key])
            if abs(after - before) > share * max(abs(before), abs(after)):
                problems.append(f"{old['name']}: {key} is {after:g} where {before:g} was committed")
    return problems


def write_table(path: Path, rows: list, names: list, setup: Setup) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# written by {setup.command} at {setup.commit}", ",".join(names)]
    lines += [csv_line([row[name] for name in names]) for row in sorted(rows, key=lambda row: int(row["index"]))]
    path.write_text("\n".join(lines) + "\n")


def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise LoopError("git is not on the PATH, so the table cannot name its commit") from None
    if head.returncode != 0:
        raise LoopError(f"git cannot name the commit: {head.stderr.strip()}")
    # the tables and plots that the loop itself writes do not count as changes
    changed = [line for line in status.stdout.splitlines() if not line[3:].startswith("runs/pareto/")]
    local = " with local changes" if changed else ""
    return f"commit {head.stdout.strip()}{local}"


def width_cap(cell: Cell, limits: list) -> float:
    caps = [limit.high for limit in limits if limit.figure == "width_um" and limit.high is not None]
    if len(caps) != 1:
        raise LoopError(f"{len(caps)} width caps of {cell.name} in the limits file, not one")
    return caps[0]


def identity(setup: Setup) -> str:
    # every corner deck that the run may write, at a placeholder netlist, and the limits file
    digest = hashlib.sha256(f"ngbehavior={BEHAVIOUR}\n".encode())
    for corner in setup.corners + setup.report:
        lines = deck(setup.cell.name, corner, PLACEHOLDER, setup.settings)
        digest.update(("\n".join(lines) + "\n").encode())
    try:
        digest.update(Path(setup.settings["limits_path"]).read_bytes())
    except OSError as error:
        raise LoopError(f"{setup.settings['limits_path']}: {error.strerror}") from None
    return digest.hexdigest()


def rounded(figures: dict) -> dict:
    # Figures are kept to the six digits of the table, so that a resumed run
    # judges the same numbers as a run straight through.
    return {name: float(f"{value:.6g}") for name, value in figures.items()}


def restored(point: Point, row: dict, folder: Path) -> Built:
    # a point as its last row in the journal left it
    built = Built(point, folder, int(row["sites"] or 0), float(row["width_um"] or 0))
    for corner in row["corners"].split():
        if row[f"{corner}.{FIGURES[0]}"]:
            built.corners[corner] = {figure: float(row[f"{corner}.{figure}"]) for figure in FIGURES}
        else:
            built.errors[corner] = ""
    if row["failed"] in ("build", "width", "measure"):
        built.reason, built.stage = row["reason"], row["failed"]
    return built


def run(points: list, setup: Setup, work: Path, jobs: int, stop_after: int | None = None,
        every: bool = False) -> list:
    # The rows of the points, in their order. With every, each point runs
    # every corner; otherwise it runs the screening and the front rounds. With
    # stop_after only that many new points are screened.
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise LoopError(f"{tool} is not on the PATH")
    if any(point.cell != setup.cell.name for point in points):
        raise LoopError(f"a run holds points of {setup.cell.name} only")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    journal = Journal(work / "points.csv", columns(setup.cell, setup.corners), identity(setup))
    rows = journal.read()
    by_name = {point.name: point for point in points}
    for name, row in rows.items():
        point = by_name.get(name)
        if point is None or any(row[key] != value for key, value in point.size_columns().items()):
            raise LoopError(f"{journal.path}: point {name} is not a point of this run with these sizes")
    journal.start()
    builds = {name: restored(by_name[name], row, work / name) for name, row in rows.items()}
    todo = [point for point in points if point.name not in rows]
    if stop_after is not None:
        todo = todo[:stop_after]
    total = len(points)
    word = "run" if every else "screened"
    print(f"{len(rows)} of {total} points already in {journal.path}, {len(todo)} to be {word} on {jobs} processes",
          flush=True)

    cap = width_cap(setup.cell, setup.limits)
    by_corner = {corner.name: corner for corner in setup.corners}
    first = setup.sequence if every else setup.screening
    counts = {"runs": 0, "round": 0}

    def row_of(name: str) -> dict:
        return summary(builds[name], setup.corners, setup.limits, setup.settings)

    def record(name: str) -> dict:
        row = row_of(name)
        journal.append(row)
        rows[name] = row
        return row

    def finish(name: str) -> None:
        row = record(name)
        passed = sum(other["feasible"] != "no" for other in rows.values())
        verdict = {"yes": "feasible", "screened": "passed the screening"}.get(row["feasible"],
                                                                              f"infeasible: {row['reason']}")
        print(f"point {len(rows)} of {total} {word} ({name}), {verdict}; {total - len(rows)} left, "
              f"{passed} passed so far", flush=True)

    # Builds are fed in as the pool drains, so the corners of a built point
    # run before further points are built and points finish one by one.
    waiting = iter(todo)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        pending = {}

        def feed() -> None:
            while len(pending) < jobs:
                point = next(waiting, None)
                if point is None:
                    return
                pending[pool.submit(build, point, work / point.name, cap)] = (point.name, None)

        def submit(name: str, corners: list) -> None:
            for corner in corners:
                pending[pool.submit(measure, builds[name], by_corner[corner], setup.settings)] = (name, corner)

        def to_do() -> str:
            if counts["round"]:
                return f"{len(pending)} to do in front round {counts['round']}"
            left = 0
            for point in todo:
                if point.name not in rows:
                    built = builds.get(point.name)
                    left += len(first) - (len(built.corners) + len(built.errors) if built else 0)
            # a point of the screening may stop at a failure, so the count is a bound
            return f"{left} to do" if every else f"at most {left} to do"

        def advance(name: str) -> None:
            # the next step of a point that has not finished its first corners, or its row
            point = known(row_of(name))
            if every:
                step = [corner for corner in first if corner not in point["ran"]] if point["usable"] else []
            else:
                step = screening_step(point, first)
            if step:
                submit(name, step)
            else:
                finish(name)

        feed()
        while True:
            if not pending:
                if len(rows) < total:
                    break
                steps = next_corners([known(row) for row in rows.values()], setup.screening, setup.sequence, every)
                if not steps:
                    break
                counts["round"] += 1
                print(f"front round {counts['round']}: {len(steps)} points of the front and the tie set run "
                      f"{sum(map(len, steps.values()))} further corners", flush=True)
                for name, corners in steps.items():
                    netlist = work / name / "extracted" / f"{setup.cell.name}.spice"
                    if not netlist.is_file():
                        raise LoopError(f"{netlist}: the extracted netlist of a point in the journal is gone, "
                                        "so its further corners cannot run; run in a fresh folder")
                    submit(name, corners)
                continue

            completed, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in completed:
                name, corner = pending.pop(future)
                try:
                    result = future.result()
                except BrokenProcessPool:
                    raise LoopError(f"a worker process died while {name} ran; the journal keeps what finished, "
                                    "so run again to resume") from None
                except Exception as error:
                    # a point whose tool or deck fails in any way is infeasible, and the run goes on
                    result = error

                if corner is None:
                    if isinstance(result, Exception):
                        result = Built(by_name[name], work / name,
                                       reason=f"build failed: {type(result).__name__}: {result}")
                    builds[name] = result
                    advance(name)
                    continue

                counts["runs"] += 1
                if isinstance(result, spice.SpiceError):
                    builds[name].errors[corner] = str(result)
                elif isinstance(result, Exception):
                    builds[name].errors[corner] = f"{type(result).__name__}: {result}"
                else:
                    builds[name].corners[corner] = rounded(result)
                note = "failed" if corner in builds[name].errors else "measured"
                print(f"point {name} at {corner} {note}, {counts['runs']} corner runs done, {to_do()}", flush=True)
                if any(other == name for other, _ in pending.values()):
                    continue
                if name in rows:
                    record(name)
                else:
                    advance(name)
            feed()
    return [rows[point.name] for point in points if point.name in rows]


def report(rows: list, points: list, setup: Setup, work: Path, corners: list, jobs: int) -> dict:
    # the figures of the front's points at the corners that are reported and not judged
    reported = {row["name"] for row in rows if "yes" in (row["front"], row["chosen"])}
    tasks = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for point in points:
            if point.name not in reported:
                continue
            folder = Path(work).resolve() / point.name
            built = Built(point, folder)
            if not (folder / "extracted" / f"{point.cell}.spice").is_file():
                raise LoopError(f"{folder}: no extracted netlist of a point on the front; run the sweep again")
            for corner in corners:
                tasks[pool.submit(measure, built, corner, setup.settings)] = (point.name, corner.name)
        figures = {}
        for count, future in enumerate(as_completed(tasks), 1):
            name, corner = tasks[future]
            try:
                figures.setdefault(name, {})[corner] = future.result()
            except spice.SpiceError as error:
                raise LoopError(f"point {name} at {corner}: {error}") from None
            print(f"point {name} at {corner} measured, report run {count} of {len(tasks)}", flush=True)
    return figures


def write_front(path: Path, rows: list, names: list, figures: dict, corners: list, setup: Setup) -> None:
    extra = [f"{corner.name}.{figure}" for corner in corners for figure in FIGURES]
    front_rows = []
    for row in rows:
        if "yes" not in (row["front"], row["chosen"]):
            continue
        row = dict(row)
        row["corners"] = " ".join([*row["corners"].split(), *(corner.name for corner in corners)])
        for corner in corners:
            for figure in FIGURES:
                row[f"{corner.name}.{figure}"] = f"{figures[row['name']][corner.name][figure]:.6g}"
        front_rows.append(row)
    write_table(path, front_rows, names + extra, setup)


def plot(path: Path, rows: list, cell: Cell, settings: dict) -> None:
    # leakage against the slowest tpd at 50 fF, with fixed metadata and id salt so a rebuild gives the same bytes
    import matplotlib
    matplotlib.use("svg")
    matplotlib.rcParams["svg.hashsalt"] = "hush"
    from matplotlib import pyplot

    drawn = [row for row in rows if row["leakage_pa"]]
    groups = {}
    for row in drawn:
        if row["feasible"] == "yes":
            key = "feasible"
        elif row["feasible"] == "screened":
            key = "passed the screening only"
        else:
            first = row["failed"].split()[0]
            key = "fails " + (first.partition(":")[2].removeprefix(f"{cell.bench}_") if ":" in first else first)
        groups.setdefault(key, []).append(row)
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    markers = iter("oxsd^v<>p*h")
    for key in sorted(groups, key=lambda key: (key != "feasible", key)):
        points = groups[key]
        axes.scatter([float(row["tpd_50f_worst_ns"]) for row in points], [float(row["leakage_pa"]) for row in points],
                     s=10, marker=next(markers), label=f"{key} ({len(points)})",
                     color="0.6" if key == "feasible" else None)
    on_front = sorted((row for row in drawn if row["front"] == "yes"), key=lambda row: float(row["tpd_50f_worst_ns"]))
    axes.plot([float(row["tpd_50f_worst_ns"]) for row in on_front], [float(row["leakage_pa"]) for row in on_front],
              color="black", marker="o", markersize=4, linewidth=1, label=f"front ({len(on_front)})")
    for row in drawn:
        if row["chosen"] == "yes":
            axes.scatter([float(row["tpd_50f_worst_ns"])], [float(row["leakage_pa"])], s=120, marker="*",
                         color="red", zorder=3, label=f"chosen ({row['name']})")
    undrawn = len(rows) - len(drawn)
    axes.set_xlabel("slowest tpd into 50 fF of the corners run (ns)")
    axes.set_ylabel(f"leakage at {settings['objective_corner']}, gmin {settings['ranked_gmin']:g} (pA)")
    axes.set_yscale("log")
    axes.set_title(f"{cell.name}: {len(rows)} points, {undrawn} without figures (over the cap or failed layout)",
                   fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, format="svg", metadata={"Date": None, "Creator": "python -m hush.loop --sweep"})
    pyplot.close(figure)


def describe(rows: list, settings: dict) -> None:
    for row in sorted(rows, key=lambda row: (row["feasible"] != "yes", float(row["leakage_pa"] or "inf"))):
        if row["feasible"] != "yes":
            continue
        share = float(row["gmin_share_pa"]) / float(row["leakage_bench_pa"]) * 100
        marks = "".join(text for key, text in (("front", ", on the front"), ("chosen", ", chosen")) if row[key] == "yes")
        print(f"{row['name']}: {row['leakage_pa']} pA at gmin {settings['ranked_gmin']:g}, "
              f"{row['leakage_bench_pa']} pA at {settings['bench_gmin']:g} (gmin's share {share:.1f}%), "
              f"tpd {row['tpd_50f_worst_ns']} ns, {row['sites']} sites{marks}")
    counts = {verdict: sum(row["feasible"] == verdict for row in rows) for verdict in VERDICTS}
    print(f"{counts['yes']} feasible points, {counts['screened']} that passed the screening and ran no further, "
          f"and {counts['no']} infeasible points")


KIT_SPICE = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
KIT_BUFFER = "sky130_fd_sc_hd__buf_1"
# the kit's cell at its own supply, with its port order A VGND VNB VPB VPWR X
KIT_CORNER = characterise.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
KIT_INSTANCE = f"Xdut a 0 0 vpwr vpwr x {KIT_BUFFER}"
KIT_AREA_UM2 = 1.38 * 2.72


def context(setup: Setup, work: Path) -> list:
    # schmitt_buf_1 as committed beside the kit's buf_1 at 1.8 V, both through the loop's deck at tt
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cell, settings = setup.cell, setup.settings
    result = run_tool(["signoff", "extract", "signoff/hush.toml", cell.name, "-D", "views=.",
                       "--to", str(work / "extracted"), "--out", str(work / "extract")], work, "extract")
    if result.returncode != 0:
        raise LoopError(f"signoff extract failed, see {work / 'extract.log'}")
    typical = next(corner for corner in setup.corners if corner.name == settings["objective_corner"])
    ours = spice.run_lines(work / cell.name, "measure",
                           deck(cell.name, typical, work / "extracted" / f"{cell.name}.spice", settings), FIGURES,
                           BEHAVIOUR)
    kit = spice.run_lines(work / KIT_BUFFER, "measure",
                          deck(KIT_BUFFER, KIT_CORNER, Path(magic.pdk_root()) / KIT_SPICE, settings,
                               KIT_INSTANCE, False), FIGURES, BEHAVIOUR)
    layout = stick.layout(cell.name)
    return [(cell.name, typical.name, ours, layout.width * layout.height),
            (KIT_BUFFER, KIT_CORNER.name, kit, KIT_AREA_UM2)]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m hush.loop",
        description="Build, extract and measure loop points at the corners of their limits file.",
    )
    parser.add_argument("points", nargs="*", metavar="POINT", help="points to run, every one by default")
    parser.add_argument("--sweep", metavar="CELL", help="run the grid of CELL in place of the fixed points")
    parser.add_argument("--every-corner", action="store_true",
                        help="with --sweep, run every point at every corner in place of the screening, for comparison")
    parser.add_argument("--points-file", type=Path, default=POINTS,
                        help="settings, fixed points and grids, cells/loop.toml by default")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "loop" / "ci", help="run folder")
    parser.add_argument("--csv", type=Path, help="table to write, WORK/table.csv by default")
    parser.add_argument("--front", type=Path,
                        help="with --sweep over the whole grid, the front's table to write; its plot goes beside it")
    parser.add_argument("--stop-after", type=int, metavar="COUNT", help="screen or run only this many new points, then stop")
    parser.add_argument("--context", action="store_true",
                        help=f"print the committed schmitt_buf_1 beside {KIT_BUFFER} at 1.8 V, as context only")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="processes, the count of cores that this process may use by default")
    args = parser.parse_args(argv)

    try:
        # a front of named points is no front of the grid, so it never takes the committed file's place
        if args.front and args.points:
            raise LoopError("--front is refused with named points, whose front is marked in the table of --work")
        if args.front and not args.sweep:
            raise LoopError("--front writes the front of a sweep and needs --sweep")
        if args.every_corner and not args.sweep:
            raise LoopError("--every-corner needs --sweep, since the fixed points run every corner")
        if args.context:
            setup = cell_setup("hush__schmitt_buf_1", args.points_file)
            settings = setup.settings
            for name, corner, figures, area in context(setup, args.work / "context"):
                print(f"{name} at {corner}: leakage {figures['idd_low_pa']:.4g} pA with A low and "
                      f"{figures['idd_high_pa']:.4g} pA with A high at gmin {settings['ranked_gmin']:g}, "
                      f"{figures['idd_low_bench_pa']:.4g} and {figures['idd_high_bench_pa']:.4g} pA at "
                      f"{settings['bench_gmin']:g}; tpd {figures['tpd_5f_ns']:.4g} ns into 5 fF and "
                      f"{figures['tpd_50f_ns']:.4g} ns into 50 fF; {figures['energy_fj']:.4g} fJ; {area:.2f} um2")
            return 0
        if args.sweep:
            points = load_grid(args.sweep, args.points_file)
        else:
            points, _ = load_points(args.points_file)
        unknown = sorted(set(args.points) - {point.name for point in points})
        if unknown:
            raise LoopError(f"{args.points_file}: no point {', '.join(unknown)}")
        points = [point for point in points if not args.points or point.name in args.points]
        command = "python -m hush.loop " + " ".join(argv if argv is not None else sys.argv[1:])
        setup = cell_setup(points[0].cell, args.points_file, command.strip(), commit())
        settings = setup.settings
        every = not args.sweep or args.every_corner
        rows = run(points, setup, args.work, max(1, args.jobs), args.stop_after, every)
        if len(rows) < len(points):
            print(f"stopped after {args.stop_after} new points, {len(points) - len(rows)} left", flush=True)
            return 0
        mark_front(rows, settings["delay_corner"])
        table = args.csv or args.work / "table.csv"
        names = columns(setup.cell, setup.corners)
        write_table(table, rows, names, setup)
        if args.front:
            figures = report(rows, points, setup, args.work, setup.report, max(1, args.jobs))
            write_front(args.front, rows, names, figures, setup.report, setup)
            plot(args.front.with_suffix(".svg"), rows, setup.cell, settings)
    except (LoopError, spice.SpiceError) as error:
        sys.exit(f"loop: {error}")

    describe(rows, settings)
    print(f"wrote {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
