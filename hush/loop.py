import argparse
import csv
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
SETTING_KEYS = {"objective_corner": str, "delay_corner": str, "ranked_gmin": float, "bench_gmin": float}
TOOLS = ("ngspice", "magic", "netgen", "signoff")

# The loop's figures at one corner, in the order of the CSV. Leakage is the
# supply current with A held low and high, at the ranked gmin and at the
# benches' gmin.
FIGURES = ("vth_rise_pct", "vth_fall_pct", "hysteresis_pct", "tpd_5f_ns", "tpd_50f_ns", "energy_fj",
           "idd_low_pa", "idd_high_pa", "idd_low_bench_pa", "idd_high_bench_pa")

SUMMARY = ("index", "name", "feasible", "front", "chosen", "failed", "reason", "sites", "width_um",
           "leakage_pa", "leakage_bench_pa", "gmin_share_pa", "tpd_50f_worst_ns")
FIGURE_SUMMARY = ("width_um", "leakage_pa", "leakage_bench_pa", "gmin_share_pa", "tpd_50f_worst_ns")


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


@dataclass
class Built:
    point: Point
    folder: Path
    sites: int = 0
    width_um: float = 0.0
    reason: str = ""
    stage: str = "build"
    corners: dict = field(default_factory=dict)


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


def load_settings(path=POINTS) -> dict:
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
    return settings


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

    axes, ratios = [], {}
    for device in cell.devices:
        entry = grid[device]
        where = f"{path} grid of {cell.name}"
        if sorted(entry) == ["like", "ratio"]:
            if entry["like"] not in cell.devices or "ratio" in grid[entry["like"]]:
                raise LoopError(f"{where}: {device} follows {entry['like']!r}, which is no swept device")
            ratios[device] = (entry["like"], Decimal(str(entry["ratio"])))
            continue
        if sorted(entry) != ["l", "w"]:
            raise LoopError(f"{where}: {device} needs lists w and l, or like and ratio")
        for key in ("w", "l"):
            if not isinstance(entry[key], list) or not entry[key]:
                raise LoopError(f"{where}: {device}.{key} is empty")
        pairs = [size_of({"w": w, "l": l, "fingers": 1}, cell.name, device, where)
                 for w in entry["w"] for l in entry["l"]]
        axes.append((device, [(size.w, size.l) for size in pairs]))

    points = []
    for index, choice in enumerate(itertools.product(*(values for device, values in axes))):
        sizes = {device: sizing.Size(w, l, 1) for (device, _), (w, l) in zip(axes, choice)}
        for device, (like, ratio) in ratios.items():
            width = (sizes[like].w * ratio).quantize(Decimal("0.01"))
            sizes[device] = sizing.Size(width, sizes[like].l, 1)
        points.append(Point(index, f"g{index:05d}", cell.name, {device: sizes[device] for device in cell.devices}))
    return points


def load_report_corners(path=POINTS) -> list:
    corners = []
    for entry in read_toml(path, "points file").get("report_corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise LoopError(f"{path}: a report corner has no {', '.join(missing)}")
        corners.append(characterise.Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    return corners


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
    # the failed items of a signoff run, or an empty string when all passed
    try:
        report = json.loads(report_path.read_text())
        checks = report["checks"]
    except (OSError, ValueError, KeyError) as error:
        raise LoopError(f"{report_path}: no readable signoff report ({error})") from None
    failed = []
    for check in ("drc", "lvs"):
        if check not in checks:
            raise LoopError(f"{report_path}: the report holds no {check} check")
        if checks[check].get("status") != "pass":
            items = [item for item in checks[check].get("items", []) if item.get("status") != "pass"]
            text = "; ".join(f"{item.get('name')}: {item.get('text')}" for item in items[:2]) or "no item text"
            failed.append(f"{check} failed ({text})")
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
    built.sites, built.width_um = geometry.sites, geometry.width
    if geometry.width > width_cap + 1e-9:
        built.reason = f"{geometry.sites} sites are {geometry.width:.2f} um, over the width cap of {width_cap:.2f} um"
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
        raise LoopError(f"signoff could not run on {folder}, see {folder / 'signoff.log'}")
    built.reason = checked_reason(folder / "signoff" / "report.json")
    if built.reason:
        return built

    # extraction
    result = run_tool(["signoff", "extract", cell.config, "-D", variable, "--to", str(folder / "extracted"),
                       "--out", str(folder / "extract")], folder, "extract")
    if result.returncode != 0 or not (folder / "extracted" / f"{cell.name}.spice").is_file():
        built.reason = f"extraction failed, see {folder / 'extract.log'}"
    return built


def deck(cell: str, corner, netlist: Path, settings: dict, instance: str = "", inverting: bool | None = None) -> list:
    # One cell serves every figure, its input and load altered between the
    # analyses, since each further cell in the deck adds to every transient.
    vdd = f"{corner.vdd:g}"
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
        f"Vin a 0 dc 0 pwl(0 0 20u {vdd} 22u {vdd} 42u 0)",
        instance,
        "Cload x 0 5f",
        "Bpct pct 0 v=100*v(a)/v(vpwr)",
        "Bhalf half 0 v=v(x)/v(vpwr)",
        ".control",
        "set num_threads=1",
        "",
        "* thresholds on the unloaded cell, from the 20 us ramps of the DC bench",
        "alter Cload=0",
        "tran 2n 42u",
        f"meas tran vth_rise_pct find v(pct) when v(half)=0.5 {after_rise}=1",
        f"meas tran vth_fall_pct find v(pct) when v(half)=0.5 {after_fall}=1",
        "let hysteresis_pct = vth_rise_pct - vth_fall_pct",
        "print hysteresis_pct",
        "",
        "* delay and energy with the 1 ns edges of the transient bench",
        f"alter @Vin[pwl] = [ 0 0 1n 0 2n {vdd} 21n {vdd} 22n 0 41n 0 ]",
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
        "alter Vin dc=0",
        "op",
        "let idd_low_bench_pa = -1e12 * i(Vdd)",
        "print idd_low_bench_pa",
        f"alter Vin dc={vdd}",
        "op",
        "let idd_high_bench_pa = -1e12 * i(Vdd)",
        "print idd_high_bench_pa",
        "",
        # Without a reset the option holds for the operating points below. The
        # independent decks of the loop's tests check the figures at both gmins.
        f"option gmin={settings['ranked_gmin']:g}",
        "alter Vin dc=0",
        "op",
        "let idd_low_pa = -1e12 * i(Vdd)",
        "print idd_low_pa",
        f"alter Vin dc={vdd}",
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
    return spice.run_lines(folder, "measure", deck(built.point.cell, corner, netlist, settings), FIGURES)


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
    if built.reason:
        row.update(feasible="no", failed=built.stage, reason=built.reason)
        return row

    for corner in corners:
        for figure in FIGURES:
            row[f"{corner.name}.{figure}"] = f"{built.corners[corner.name][figure]:.6g}"
    typical = built.corners[settings["objective_corner"]]
    leakage = max(typical["idd_low_pa"], typical["idd_high_pa"])
    bench = max(typical["idd_low_bench_pa"], typical["idd_high_bench_pa"])
    worst = max(built.corners[corner.name]["tpd_50f_ns"] for corner in corners)
    row.update(leakage_pa=f"{leakage:.6g}", leakage_bench_pa=f"{bench:.6g}", gmin_share_pa=f"{bench - leakage:.6g}",
               tpd_50f_worst_ns=f"{worst:.6g}")

    failed = judge(built.corners, built.width_um, corners, limits)
    row["feasible"] = "no" if failed else "yes"
    row["failed"] = " ".join(f"{corner}:{name}" for corner, name, text in failed)
    row["reason"] = "; ".join(f"{corner} {name} {text}" for corner, name, text in failed)
    return row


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


def choose(points: list) -> str:
    # The tie set is measured from the least point and never pairwise, since a
    # pairwise tie is not transitive and the choice would follow the order of
    # the rows. The grid index settles any remaining tie for the same reason.
    feasible = [point for point in points if point["feasible"]]
    if not feasible:
        return ""
    least = min(feasible, key=lambda point: (point["leakage_pa"], point["index"]))
    tied = [point for point in feasible if point["leakage_pa"] - least["leakage_pa"] <= abs(least["gmin_share_pa"])]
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
    # Each finished point is appended as one whole line and flushed, so a run
    # that is stopped loses only the points under way.

    def __init__(self, path: Path, names: list):
        self.path = Path(path)
        self.names = names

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
        if lines[0] != ",".join(self.names):
            raise LoopError(f"{self.path}:1: the columns differ from this loop's, so the journal is from another version")
        for number, line in enumerate(lines[1:], 2):
            row = parse_row(line, self.names, f"{self.path}:{number}")
            rows[row["name"]] = row
        return rows

    def append(self, row: dict) -> None:
        fresh = not self.path.exists() or self.path.stat().st_size == 0
        with self.path.open("a") as stream:
            if fresh:
                stream.write(",".join(self.names) + "\n")
            stream.write(csv_line([row[name] for name in self.names]) + "\n")
            stream.flush()
            os.fsync(stream.fileno())


def parse_row(line: str, names: list, where: str) -> dict:
    values = csv_fields(line, where)
    if len(values) != len(names):
        raise LoopError(f"{where}: {len(values)} fields where {len(names)} columns are named")
    row = dict(zip(names, values))
    if any(row[key] not in ("yes", "no") for key in ("feasible", "front", "chosen")):
        raise LoopError(f"{where}: feasible, front and chosen must be yes or no")
    if not row["index"].isdigit() or not row["name"]:
        raise LoopError(f"{where}: no index or name")
    for name in names[len(SUMMARY):] + list(FIGURE_SUMMARY) + ["sites"]:
        if row[name] and not spice.NUMBER.fullmatch(row[name]):
            raise LoopError(f"{where}: {name} = {row[name]!r} is not a number")
    if row["feasible"] == "yes" and any(not row[name] for name in names[len(SUMMARY):]):
        raise LoopError(f"{where}: a feasible point lacks figures")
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
        for key in ("feasible", "front", "chosen", "failed", "sites"):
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


def run(points: list, setup: Setup, work: Path, jobs: int, stop_after: int | None = None) -> list:
    # the rows of the points, in their order; with stop_after only that many new points are run
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise LoopError(f"{tool} is not on the PATH")
    corner_names = [corner.name for corner in setup.corners]
    for key in ("objective_corner", "delay_corner"):
        if setup.settings[key] not in corner_names:
            raise LoopError(f"{key} {setup.settings[key]} is not a corner of the limits file")
    if any(point.cell != setup.cell.name for point in points):
        raise LoopError(f"a run holds points of {setup.cell.name} only")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    names = columns(setup.cell, setup.corners)
    journal = Journal(work / "points.csv", names)
    done = journal.read()
    for name, row in done.items():
        point = next((point for point in points if point.name == name), None)
        if point is None or any(row[key] != value for key, value in point.size_columns().items()):
            raise LoopError(f"{journal.path}: point {name} is not a point of this run with these sizes")
    todo = [point for point in points if point.name not in done]
    if stop_after is not None:
        todo = todo[:stop_after]
    total = len(points)
    print(f"{len(done)} of {total} points already in {journal.path}, {len(todo)} to run on {jobs} processes",
          flush=True)

    cap = width_cap(setup.cell, setup.limits)
    runs = len(todo) * len(setup.corners)
    finished = {"points": len(done), "runs": 0}

    def finish(built):
        row = summary(built, setup.corners, setup.limits, setup.settings)
        journal.append(row)
        done[built.point.name] = row
        finished["points"] += 1
        feasible = sum(row["feasible"] == "yes" for row in done.values())
        verdict = "feasible" if row["feasible"] == "yes" else f"infeasible: {row['reason']}"
        print(f"point {finished['points']} of {total} ({built.point.name}) {verdict}; "
              f"{total - finished['points']} left, {feasible} feasible so far", flush=True)

    # Builds are fed in as the pool drains, so the corners of a built point
    # run before further points are built and points finish one by one.
    waiting = iter(todo)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        pending = {}
        builds = {}

        def feed():
            while len(pending) < jobs:
                point = next(waiting, None)
                if point is None:
                    return
                pending[pool.submit(build, point, work / point.name, cap)] = (point, None)

        feed()
        while pending:
            completed, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in completed:
                point, corner = pending.pop(future)
                if corner is None:
                    built = future.result()
                    builds[point.name] = built
                    if built.reason:
                        runs -= len(setup.corners)
                        finish(built)
                        continue
                    for each in setup.corners:
                        pending[pool.submit(measure, built, each, setup.settings)] = (point, each)
                    continue

                built = builds[point.name]
                finished["runs"] += 1
                try:
                    built.corners[corner.name] = future.result()
                    note = "measured"
                except spice.SpiceError as error:
                    if not built.reason:
                        built.reason, built.stage = f"{corner.name}: {error}", "measure"
                    built.corners[corner.name] = None
                    note = "failed"
                print(f"point {point.name} at {corner.name} {note}, corner run {finished['runs']} of {runs}",
                      flush=True)
                if len(built.corners) == len(setup.corners):
                    finish(built)
            feed()
    return [done[point.name] for point in points if point.name in done]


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
        for corner in corners:
            for figure in FIGURES:
                row[f"{corner.name}.{figure}"] = f"{figures[row['name']][corner.name][figure]:.6g}"
        front_rows.append(row)
    write_table(path, front_rows, names + extra, setup)


def plot(path: Path, rows: list, cell: Cell) -> None:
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
        else:
            first = row["failed"].split()[0]
            key = "fails " + first.partition(":")[2].removeprefix(f"{cell.bench}_")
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
    axes.set_xlabel("slowest tpd into 50 fF of the five corners (ns)")
    axes.set_ylabel("leakage at tt_025C_3v30, gmin 1e-18 (pA)")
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
    infeasible = [row for row in rows if row["feasible"] != "yes"]
    print(f"{len(rows) - len(infeasible)} feasible and {len(infeasible)} infeasible points")


KIT_SPICE = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
KIT_BUFFER = "sky130_fd_sc_hd__buf_1"
# the kit's cell at its own supply, with its port order A VGND VNB VPB VPWR X
KIT_CORNER = characterise.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
KIT_INSTANCE = f"Xdut a 0 0 vpwr vpwr x {KIT_BUFFER}"
KIT_AREA_UM2 = 1.38 * 2.72


def context(settings: dict, work: Path) -> list:
    # schmitt_buf_1 as committed beside the kit's buf_1 at 1.8 V, both through the loop's deck at tt
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cell = CELLS["hush__schmitt_buf_1"]
    result = run_tool(["signoff", "extract", "signoff/hush.toml", cell.name, "-D", "views=.",
                       "--to", str(work / "extracted"), "--out", str(work / "extract")], work, "extract")
    if result.returncode != 0:
        raise LoopError(f"signoff extract failed, see {work / 'extract.log'}")
    corners, limits = load_limits(cell)
    typical = next(corner for corner in corners if corner.name == settings["objective_corner"])
    ours = spice.run_lines(work / cell.name, "measure",
                           deck(cell.name, typical, work / "extracted" / f"{cell.name}.spice", settings), FIGURES)
    kit = spice.run_lines(work / KIT_BUFFER, "measure",
                          deck(KIT_BUFFER, KIT_CORNER, Path(magic.pdk_root()) / KIT_SPICE, settings,
                               KIT_INSTANCE, False), FIGURES)
    layout = stick.layout(cell.name)
    return [(cell.name, typical.name, ours, layout.width * layout.height),
            (KIT_BUFFER, KIT_CORNER.name, kit, KIT_AREA_UM2)]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m hush.loop",
        description="Build, extract and measure loop points at the corners of the limits file.",
    )
    parser.add_argument("points", nargs="*", metavar="POINT", help="points to run, every one by default")
    parser.add_argument("--sweep", metavar="CELL", help="run the grid of CELL in place of the fixed points")
    parser.add_argument("--points-file", type=Path, default=POINTS,
                        help="settings, fixed points and grids, cells/loop.toml by default")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="corners and rows, signoff/hush.limits.toml by default")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "loop" / "ci", help="run folder")
    parser.add_argument("--csv", type=Path, help="table to write, WORK/table.csv by default")
    parser.add_argument("--front", type=Path, help="with --sweep, the front's table to write; its plot goes beside it")
    parser.add_argument("--stop-after", type=int, metavar="COUNT", help="run only this many new points, then stop")
    parser.add_argument("--context", action="store_true",
                        help=f"print the committed schmitt_buf_1 beside {KIT_BUFFER} at 1.8 V, as context only")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="processes, the count of cores that this process may use by default")
    args = parser.parse_args(argv)

    try:
        settings = load_settings(args.points_file)
        if args.context:
            for name, corner, figures, area in context(settings, args.work / "context"):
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
        cell = CELLS[points[0].cell]
        corners, limits = load_limits(cell, args.limits)
        command = "python -m hush.loop " + " ".join(argv if argv is not None else sys.argv[1:])
        setup = Setup(cell, corners, limits, settings, command.strip(), commit())
        rows = run(points, setup, args.work, max(1, args.jobs), args.stop_after)
        if len(rows) < len(points):
            print(f"stopped after {args.stop_after} new points, {len(points) - len(rows)} left", flush=True)
            return 0
        mark_front(rows, settings["delay_corner"])
        table = args.csv or args.work / "table.csv"
        names = columns(cell, corners)
        write_table(table, rows, names, setup)
        if args.sweep and args.front:
            extra = load_report_corners(args.points_file)
            figures = report(rows, points, setup, args.work, extra, max(1, args.jobs))
            write_front(args.front, rows, names, figures, extra, setup)
            plot(args.front.with_suffix(".svg"), rows, cell)
    except (LoopError, spice.SpiceError) as error:
        sys.exit(f"loop: {error}")

    describe(rows, settings)
    print(f"wrote {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
