import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from hush import characterise, datasheet, liberty, library, spice

ROOT = Path(__file__).resolve().parent.parent
PAGES = ROOT / "doc" / "datasheets"
CASES = ROOT / "tests" / "cases"
STYLE = PAGES / "print.yaml"
RST2PDF = Path(sys.executable).parent / "rst2pdf"
A4_POINTS = (595.28, 841.89)
CORNERS = ["tt_025C_3v30", "ss_125C_3v00", "ff_125C_3v60", "sf_n40C_3v30", "fs_n40C_3v30"]
LIBERTY_CORNERS = {"tt_025C_3v30": 3.3, "ss_125C_3v00": 3.0}
# a cell of each kind: plain, Schmitt and latch
KINDS = ["hush__inv_1", "hush__schmitt_inv_1", "hush__srlatch_n_1"]


def tables(cell: str) -> list:
    """The list-tables of a committed page, each a list of rows of cell texts."""
    found, rows = [], None
    for line in (PAGES / f"{cell}.rst").read_text().splitlines():
        if line.startswith(".. list-table::"):
            rows = []
            found.append(rows)
        elif rows is not None and line.startswith("   * - "):
            rows.append([line[7:]])
        elif rows is not None and line.startswith("     - "):
            rows[-1].append(line[7:])
        elif rows is not None and line.strip() == "-":
            rows[-1].append("")
    return found


def table_starting(cell: str, first: str) -> list:
    matches = [rows for rows in tables(cell) if rows and rows[0][0] == first]
    assert len(matches) == 1, f"{cell}: {len(matches)} tables start with {first!r}"
    return matches[0]


def rounded(shown: str, value: float, digits: int) -> bool:
    """Whether the printed figure is value rounded to the given significant digits."""
    printed = float(shown)
    if value == 0:
        return printed == 0
    # figures of more whole digits than that are printed whole
    step = 1.0 if abs(value) >= 10 ** digits else 10 ** (math.floor(math.log10(abs(value))) - digits + 1)
    return abs(printed - value) <= 0.51 * step


def liberty_text(corner: str) -> str:
    return (ROOT / "lib" / liberty.file_name(corner)).read_text()


def generator(*arguments, tmp_path: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "hush.datasheet", *arguments, "--work", str(tmp_path / "work")],
                          cwd=ROOT, capture_output=True, text=True)


# the pages and their figures

def test_every_cell_has_its_page_and_figures():
    for cell, described in library.CELLS.items():
        page = PAGES / f"{cell}.rst"
        assert page.is_file(), f"{page} is missing; make datasheets writes it"
        assert "Written by python -m hush.datasheet" in page.read_text().splitlines()[0]
        figures = [f"{cell}_layout.svg"] + ([] if described.role in ("tap", "fill") else [f"{cell}_vtc.svg"])
        for name in figures:
            assert (PAGES / name).is_file(), f"{name} is missing"
            assert "Written by python -m hush.datasheet" in (PAGES / name).read_text().splitlines()[0]
            assert name in page.read_text()


@pytest.mark.parametrize("cell", list(library.CELLS))
def test_page_fits_one_a4_page(cell, tmp_path):
    output = tmp_path / f"{cell}.pdf"
    result = subprocess.run([str(RST2PDF), str(PAGES / f"{cell}.rst"), "-s", str(STYLE), "-o", str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    # rst2pdf shrinks an image that does not fit and says so, which would hide an overfull page
    assert not result.stdout.strip() and not result.stderr.strip(), result.stdout + result.stderr
    data = output.read_bytes()
    pages = re.findall(rb"/Type\s*/Page[^s]", data)
    assert len(pages) == 1, f"{cell} prints on {len(pages)} pages"
    boxes = {tuple(round(float(value), 2) for value in box.split()[2:])
             for box in re.findall(rb"/MediaBox\s*\[\s*([\d.\s]+)\]", data)}
    assert boxes == {A4_POINTS}


def test_a_page_names_no_commit():
    for page in PAGES.glob("*.rst"):
        text = page.read_text()
        assert not re.search(r"\bcommit\s+\S*\d", text), page
        # a hash holds letters and digits, where a figure such as 0.0001488 holds digits alone
        assert not re.search(r"\b(?=[0-9a-f]*[a-f])(?=[0-9a-f]*\d)[0-9a-f]{7,40}\b", text), page


def test_page_is_the_same_built_twice(tmp_path):
    for run in ("first", "second"):
        result = generator("hush__inv_1", "--out", str(tmp_path / run), tmp_path=tmp_path / f"{run}_work")
        assert result.returncode == 0, result.stdout + result.stderr
    names = sorted(path.name for path in (tmp_path / "first").iterdir())
    assert names == ["hush__inv_1.rst", "hush__inv_1_layout.svg", "hush__inv_1_vtc.svg"]
    for name in names:
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes(), name


# figures read back from the pages

@pytest.mark.parametrize("cell", KINDS)
def test_timing_figures_are_the_liberty_values(cell):
    rows = table_starting(cell, "Input slew, load")
    header, body = rows[0], rows[1:]
    checked = 0
    for column, label in enumerate(header[1:], 1):
        found = re.fullmatch(r"(\w+) to (\w+) (rise|fall), (\w+)", label)
        assert found, label
        pin, output, edge, corner = found.groups()
        text = liberty_text(corner)
        for row in body:
            point = re.fullmatch(r"(?:Energy \(fJ\), )?([\d.]+) (ns|us), ([\d.]+) fF", row[0])
            assert point, row[0]
            slew = float(point.group(1)) * (1000 if point.group(2) == "us" else 1)
            load = float(point.group(3)) / 1000
            if row[0].startswith("Energy"):
                slews, loads, values = liberty.read_indexed(text, cell, output, pin, f"{edge}_power")
                expected = [numpy.interp(load, loads, values[slews.index(slew)]) * 1e3]
                shown = [row[column]]
            else:
                expected = []
                for figure in (f"cell_{edge}", f"{edge}_transition"):
                    slews, loads, values = liberty.read_indexed(text, cell, output, pin, figure)
                    expected.append(numpy.interp(load, loads, values[slews.index(slew)]))
                shown = row[column].split("/")
            for printed, value in zip(shown, expected):
                assert rounded(printed, value, 3), f"{cell} {label} at {row[0]}: page {printed}, Liberty {value:.6g}"
                checked += 1
    assert checked >= 20


def test_fifty_femtofarad_figure_is_interpolated_between_the_grid_loads():
    # hand calculation: inv_1's rise delay at the smallest slew, between the grid's 40 fF and 100 fF
    slews, loads, values = liberty.read_indexed(liberty_text("tt_025C_3v30"), "hush__inv_1", "Y", "A", "cell_rise")
    low, high = loads.index(0.04), loads.index(0.1)
    calculated = values[0][low] + (0.05 - 0.04) / (0.1 - 0.04) * (values[0][high] - values[0][low])
    rows = table_starting("hush__inv_1", "Input slew, load")
    column = rows[0].index("A to Y rise, tt_025C_3v30")
    shown = next(row[column] for row in rows if row[0] == "0.02 ns, 50 fF").split("/")[0]
    assert rounded(shown, calculated, 3)
    assert not rounded(shown, values[0][low], 3) and not rounded(shown, values[0][high], 3)


@pytest.mark.parametrize("cell", KINDS)
def test_pin_capacitance_and_size_are_those_of_the_views(cell):
    rows = table_starting(cell, "Pin")
    body = liberty.one(liberty_text("tt_025C_3v30"), rf'cell\s*\("{cell}"\)', "library")
    for row in rows[1:]:
        if row[1] != "input":
            continue
        pin_body = liberty.one(body, rf'pin\s*\("{row[0]}"\)', cell)
        rise, fall = row[2].split("/")
        for shown, name in ((rise, "rise_capacitance"), (fall, "fall_capacitance")):
            value = float(re.search(rf"\b{name}\s*:\s*([^;]+);", pin_body).group(1)) * 1e3
            assert rounded(shown, value, 4), f"{cell} {row[0]} {name}"

    text = (PAGES / f"{cell}.rst").read_text()
    found = re.search(r"(\d+) sites, ([\d.]+) um by ([\d.]+) um, ([\d.]+) um2, (\d+) transistors", text)
    width, height = (float(value) for value in liberty.SIZE.findall((ROOT / "lef" / f"{cell}.lef").read_text())[0])
    assert int(found.group(1)) == round(width / 0.48)
    assert rounded(found.group(4), width * height, 4)
    devices = [line for line in (ROOT / "cdl" / f"{cell}.cdl").read_text().splitlines() if line.startswith("X")]
    assert int(found.group(5)) == len(devices)


@pytest.mark.parametrize("cell", KINDS)
def test_leakage_agrees_with_the_characteriser(cell):
    # a second simulation: the Liberty leakage comes from the characteriser's own operating points
    rows = table_starting(cell, "Figure")
    leakage = next(row for row in rows if row[0] == "Leakage (pA)")
    for corner, vdd in LIBERTY_CORNERS.items():
        body = liberty.one(liberty_text(corner), rf'cell\s*\("{cell}"\)', "library")
        powers = [float(value) for value in re.findall(r"leakage_power \(\) \{[^}]*value : ([^;]+);", body)]
        worst = max(powers) / vdd
        shown = float(leakage[rows[0].index(corner)])
        assert abs(shown - worst) <= 0.02 * worst, f"{cell} at {corner}: page {shown} pA, Liberty {worst:.4g} pA"


# thresholds against the DC bench, and the latch's pulse

@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    result = subprocess.run(["signoff", "sim", "signoff/hush.toml", "schmitt_inv_1_dc", "srlatch_n_1_dc", "-D",
                             "views=.", "--corner", ",".join(CORNERS), "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


@pytest.mark.parametrize("cell, bench, pins", [("hush__schmitt_inv_1", "schmitt_inv_1_dc", ["A"]),
                                               ("hush__srlatch_n_1", "srlatch_n_1_dc", ["S_N", "R_N"])])
def test_thresholds_on_the_page_agree_with_the_dc_bench(bench_output, cell, bench, pins):
    rows = table_starting(cell, "Figure")
    for pin in pins:
        for label, edge in (("Vth+", "rise"), ("Vth-", "fall")):
            row = next(row for row in rows if row[0] == f"{pin} {label}")
            for corner in CORNERS:
                name = f"{pin.lower()}_vth_{edge}_pct"
                figure = spice.sim_figures(bench_output, bench, corner, [name])[name]
                shown = float(re.search(r"([\d.]+)%", row[rows[0].index(corner)]).group(1))
                assert abs(shown - figure) <= datasheet.AGREEMENT_PCT, f"{cell} {pin} {label} at {corner}"


def test_latch_pulse_table_holds_five_corners_and_the_bench_figure(tmp_path):
    rows = table_starting("hush__srlatch_n_1", "Least set pulse (ns)")
    assert rows[0][1:] == CORNERS
    assert [row[0] for row in rows[1:]] == ["0.02 ns", "10 us"]
    result = subprocess.run(["signoff", "sim", "signoff/hush.toml", datasheet.PULSE_BENCH, "-D", "views=.",
                             "--corner", "sf_n40C_3v30", "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = spice.sim_figures(result.stdout + result.stderr, datasheet.PULSE_BENCH, "sf_n40C_3v30",
                                datasheet.PULSE_FIGURES)
    column = rows[0].index("sf_n40C_3v30")
    for row, name in zip(rows[1:], datasheet.PULSE_FIGURES):
        assert rounded(row[column], figures[name], 4), f"{row[0]}: page {row[column]}, bench {figures[name]}"

    # the Liberty entry at tt would pass a pulse that leaves the latch unset at sf_n40C_3v30
    slews, widths = datasheet_pulse_widths("tt_025C_3v30")
    assert widths[slews.index(10000.0)] < float(rows[2][column])


def datasheet_pulse_widths(corner: str) -> tuple:
    text = liberty_text(corner)
    body = liberty.one(liberty.one(text, r'cell\s*\("hush__srlatch_n_1"\)', "library"), r'pin\s*\("S_N"\)', "latch")
    group = liberty.one(body, r"timing\s*\(\)", "S_N")
    values = liberty.numbers(re.search(r'values\s*\(\s*"([^"]*)"', group).group(1), "S_N widths")
    template = liberty.one(text, r'lu_table_template\s*\("hush_pulse"\)', "library")
    slews = liberty.numbers(re.search(r'index_1\s*\(\s*"([^"]*)"', template).group(1), "slews")
    return slews, values


# checks of the generator

def test_thresholds_just_past_the_agreement_are_refused():
    vdd = 3.3
    bench = {"rise_pct": 60.0, "fall_pct": 35.0}
    inside = {"rise_v": (60.0 + 0.49) / 100 * vdd, "fall_v": (35.0 - 0.49) / 100 * vdd}
    assert datasheet.disagreements(inside, bench, vdd, "case") == []
    for rise, fall in ((60.51, 35.0), (59.49, 35.0), (60.0, 35.51), (60.0, 34.49)):
        ours = {"rise_v": rise / 100 * vdd, "fall_v": fall / 100 * vdd}
        found = datasheet.disagreements(ours, bench, vdd, "case")
        assert len(found) == 1 and "more than 0.5% apart" in found[0], (rise, fall)


def test_crossing_is_read_once_between_points():
    swept = numpy.array([0.0, 1.0, 2.0, 3.0])
    assert datasheet.crossing(swept, numpy.array([3.3, 3.3, 0.0, 0.0]), 1.65, "case") == pytest.approx(1.5)
    assert datasheet.crossing(swept, numpy.array([0.0, 0.0, 0.0, 3.3]), 1.65, "case") == pytest.approx(2.5)
    with pytest.raises(datasheet.DatasheetError, match="never crosses VDD/2"):
        datasheet.crossing(swept, numpy.array([3.3, 3.2, 3.1, 3.0]), 1.65, "case")
    with pytest.raises(datasheet.DatasheetError, match="3 times"):
        datasheet.crossing(swept, numpy.array([0.0, 3.3, 0.0, 3.3]), 1.65, "case")


def sweep_file(path: Path, lines: list) -> Path:
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_garbled_sweep_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "SWEEP_STEPS", 2)
    good = ["v-sweep v(y)", "0 3.3", "1.65 0", "3.3 0"]
    swept, levels = datasheet.read_sweep(sweep_file(tmp_path / "good.txt", good), ("Y",), 0.0, 3.3)
    assert list(swept) == [0.0, 1.65, 3.3] and list(levels["Y"]) == [3.3, 0.0, 0.0]
    cases = {
        "columns": ["v-sweep v(a)", "0 3.3", "1.65 0", "3.3 0"],
        "not numbers": ["v-sweep v(y)", "0 3.3", "1.65 oops", "3.3 0"],
        "expected 3": ["v-sweep v(y)", "0 3.3", "3.3 0"],
        "runs from": ["v-sweep v(y)", "0 3.3", "1 0", "2 0"],
    }
    for message, lines in cases.items():
        with pytest.raises(datasheet.DatasheetError, match=message):
            datasheet.read_sweep(sweep_file(tmp_path / "case.txt", lines), ("Y",), 0.0, 3.3)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(datasheet.DatasheetError, match="empty"):
        datasheet.read_sweep(tmp_path / "empty.txt", ("Y",), 0.0, 3.3)
    with pytest.raises(datasheet.DatasheetError, match="wrote no sweep"):
        datasheet.read_sweep(tmp_path / "missing.txt", ("Y",), 0.0, 3.3)


@pytest.mark.parametrize("vdd", [3.3, 5.5])
def test_sweeps_keep_their_last_point_at_every_supply(tmp_path, vdd):
    # at 5.5 V ngspice's summed steps once passed the end and dropped the last point
    files = {direction: tmp_path / f"{direction}.txt" for direction in ("up", "down")}
    deck = ["divider swept across the supply", "va a 0 dc 0", "rtop a y 1k", "rbottom y 0 1k", ".control",
            "set wr_singlescale", "set wr_vecnames",
            *datasheet.sweep_commands("va", vdd, files, ("Y",)), ".endc", ".end"]
    (tmp_path / "sweep.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for direction, start, stop in (("up", 0.0, vdd), ("down", vdd, 0.0)):
        swept, levels = datasheet.read_sweep(files[direction], ("Y",), start, stop)
        assert levels["Y"][-1] == pytest.approx(stop / 2, abs=1e-6)


def test_pages_take_the_corners_of_the_typical_supply():
    corners = datasheet.limits_corners()
    assert [corner.name for corner in corners][:len(CORNERS)] == CORNERS and len(corners) == 10
    kept = datasheet.supply_corners(corners, "tt_025C_3v30")
    assert [corner.name for corner in kept] == CORNERS
    assert [corner.name for corner in datasheet.supply_corners(corners[::-1], "tt_025C_3v30")] == CORNERS[::-1]
    five = [corner.name for corner in datasheet.supply_corners(corners, "tt_025C_5v00")]
    assert five == ["tt_025C_5v00", "ss_125C_4v50", "ff_125C_5v50", "sf_n40C_5v00", "fs_n40C_5v00"]
    with pytest.raises(datasheet.DatasheetError, match="no \\[\\[corner\\]\\] named tt_025C_1v80"):
        datasheet.supply_corners(corners, "tt_025C_1v80")

    # 10% of the typical supply is the bound, kept just inside and dropped just past
    edge = [corners[0], characterise.Corner("ff_125C_3v63", "ff", 3.63, 125.0),
            characterise.Corner("ff_125C_3v64", "ff", 3.64, 125.0)]
    assert [corner.name for corner in datasheet.supply_corners(edge, "tt_025C_3v30")] == ["tt_025C_3v30", "ff_125C_3v63"]


def test_a_bench_figure_missing_from_signoff_sim_is_refused():
    pins = datasheet.schmitt_pins()["hush__schmitt_inv_1"]
    corner = datasheet.limits_corners()[0]
    output = f"schmitt_inv_1_dc {corner.name}: a_vth_rise_pct=61.4, idd_max_pa=0.19\n"
    with pytest.raises(datasheet.DatasheetError, match="a_vth_fall_pct"):
        datasheet.bench_thresholds(output, pins, [corner])


def test_the_pulse_bench_must_run_at_the_grid_slews(tmp_path):
    settings = {"slews_ns": [0.02, 0.06, 10000.0]}
    text = datasheet.PULSE_DECK.read_text()
    assert datasheet.pulse_slews(settings) == (0.02, 10000.0)
    moved = tmp_path / "moved.sp"
    moved.write_text(text.replace("foreach slew 0.02 10000", "foreach slew 0.06 10000"))
    with pytest.raises(datasheet.DatasheetError, match="not at the grid's smallest slew"):
        datasheet.pulse_slews(settings, moved)
    doubled = tmp_path / "doubled.sp"
    doubled.write_text(text + "foreach slew 0.02 10000\n")
    with pytest.raises(datasheet.DatasheetError, match="found 2"):
        datasheet.pulse_slews(settings, doubled)


def test_a_threshold_row_without_its_partners_is_refused(tmp_path):
    text = (ROOT / "signoff" / "hush.limits.toml").read_text()
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace('figure = "schmitt_inv_1_dc.a_vth_fall_pct"', 'figure = "schmitt_inv_1_dc.other_pct"'))
    with pytest.raises(datasheet.DatasheetError, match="vth_fall"):
        datasheet.schmitt_pins(limits)


def assert_refused(result, message: str, out: Path) -> None:
    assert result.returncode == 1, result.stdout + result.stderr
    assert message in result.stderr, result.stderr
    assert not out.exists() or not any(out.iterdir()), "a page was written"


def test_a_liberty_file_without_the_cell_is_refused(tmp_path):
    folder = tmp_path / "lib"
    shutil.copytree(ROOT / "lib", folder)
    path = folder / liberty.file_name("ss_125C_3v00")
    path.write_text(path.read_text().replace('cell ("hush__inv_1")', 'cell ("hush__inv_9")'))
    out = tmp_path / "out"
    result = generator("hush__inv_1", "--lib-dir", str(folder), "--out", str(out), tmp_path=tmp_path)
    assert_refused(result, f"{path}: no cell hush__inv_1", out)


def test_a_corner_missing_from_the_limits_file_is_refused(tmp_path):
    text = (ROOT / "signoff" / "hush.limits.toml").read_text()
    block = '[[corner]]\nname = "ss_125C_3v00"\nprocess = "ss"\nvdd = 3.0\ntemp = 125\n'
    assert block in text
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace(block, ""))
    out = tmp_path / "out"
    result = generator("hush__inv_1", "--limits", str(limits), "--out", str(out), tmp_path=tmp_path)
    assert_refused(result, "no [[corner]] named ss_125C_3v00", out)


def test_a_failed_dc_run_is_refused(tmp_path):
    corner = datasheet.limits_corners()[0]
    settings = {"gmin": 1e-15}
    sweeps = datasheet.sweeps_of("hush__inv_1", ["A"], [], True)
    with pytest.raises(datasheet.DatasheetError, match="DC run of hush__inv_1 at tt_025C_3v30 failed"):
        datasheet.run_dc("hush__inv_1", corner, settings, CASES / "datasheet_unknown_model.spice", ROOT / "cdl", sweeps,
                         tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="no extracted netlist"):
        datasheet.run_dc("hush__inv_1", corner, settings, tmp_path / "missing.spice", ROOT / "cdl", sweeps, tmp_path)


def test_an_input_that_moves_no_output_is_refused(tmp_path):
    # a schematic with a port more than the cell's function reads, which no sweep can show
    folder = tmp_path / "cdl"
    shutil.copytree(ROOT / "cdl", folder)
    path = folder / "hush__inv_1.cdl"
    path.write_text(path.read_text().replace(".subckt hush__inv_1 VPWR VGND VPB VNB A Y",
                                             ".subckt hush__inv_1 VPWR VGND VPB VNB A EXTRA Y"))
    out = tmp_path / "out"
    result = generator("hush__inv_1", "--cdl-dir", str(folder), "--out", str(out), tmp_path=tmp_path)
    assert_refused(result, "EXTRA moves 0 outputs in its sweep, not one", out)
