import importlib.util
import os
import re
import shutil
import subprocess
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

from hush import loop, spice
from hush import sizes as sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COMMITTED = ROOT / "runs" / "pareto" / "ci.csv"
FRESH = ROOT / "build" / "loop" / "ci" / "table.csv"
SHARE = 0.02
# The loop's ramp and the DC bench's are the same, so their thresholds agree
# far closer than the 0.05% of VDD by which a DC sweep differs from both.
THRESHOLD_PCT = 0.01
BUFFER = loop.CELLS["hush__schmitt_buf_1"]


def fresh_rows() -> dict:
    if not FRESH.is_file():
        pytest.fail(f"{FRESH} is missing; make loop writes it")
    return {row["name"]: row for row in loop.read_table(FRESH)[2]}


def case_figures() -> tuple:
    table = tomllib.loads((CASES / "loop_figures.toml").read_text())
    width = table.pop("width_um")
    return table, width


def limits_and_corners():
    corners, limits = loop.load_limits(BUFFER)
    return corners, limits


def buffer_setup(path=loop.POINTS) -> loop.Setup:
    return loop.cell_setup(BUFFER.name, path, "pytest", "test")


def failed_rows(figures, width):
    corners, limits = limits_and_corners()
    return [(corner, row) for corner, row, text in loop.judge(figures, width, corners, limits)]


# the six CI points

def test_ci_points_match_committed():
    committed = loop.read_table(COMMITTED)[2]
    problems = loop.compare_tables(committed, list(fresh_rows().values()), SHARE)
    assert not problems, "the fresh table differs from the committed one:\n" + "\n".join(problems)


def test_minimum_point_fails_at_sf():
    row = fresh_rows()["minimum"]
    assert row["feasible"] == "no"
    assert "sf_n40C_3v30:schmitt_buf_1_vth_fall" in row["failed"].split()


def test_long_output_point_fails_on_delay_at_ss():
    row = fresh_rows()["long_output"]
    assert row["feasible"] == "no"
    assert "ss_125C_3v00:schmitt_buf_1_delay" in row["failed"].split()


# judgement at the ten corners

def test_case_figures_pass():
    figures, width = case_figures()
    assert failed_rows(figures, width) == []


@pytest.mark.parametrize("corner, figure, value, row", [
    ("ff_125C_3v60", "hysteresis_pct", 19.99, "schmitt_buf_1_hysteresis"),
    ("fs_n40C_3v30", "vth_rise_pct", 70.01, "schmitt_buf_1_vth_rise"),
    ("sf_n40C_3v30", "vth_fall_pct", 29.99, "schmitt_buf_1_vth_fall"),
    ("ss_125C_3v00", "tpd_50f_ns", 2.001, "schmitt_buf_1_delay"),
    ("ff_125C_3v60", "idd_high_bench_pa", 10000.1, "schmitt_buf_1_leakage"),
    ("ff_125C_5v50", "hysteresis_pct", 19.99, "schmitt_buf_1_hysteresis"),
    ("fs_n40C_5v00", "vth_rise_pct", 70.01, "schmitt_buf_1_vth_rise"),
    ("sf_n40C_5v00", "vth_fall_pct", 29.99, "schmitt_buf_1_vth_fall"),
    ("ss_125C_4v50", "tpd_50f_ns", 2.001, "schmitt_buf_1_delay"),
    ("ff_125C_5v50", "idd_low_bench_pa", 10000.1, "schmitt_buf_1_leakage"),
])
def test_figure_just_past_its_limit_fails_at_that_corner_only(corner, figure, value, row):
    figures, width = case_figures()
    figures[corner][figure] = value
    assert failed_rows(figures, width) == [(corner, row)]


@pytest.mark.parametrize("corner, figure, value", [
    ("ff_125C_3v60", "hysteresis_pct", 20.01),
    ("fs_n40C_3v30", "vth_rise_pct", 69.99),
    ("sf_n40C_3v30", "vth_fall_pct", 30.01),
    ("ss_125C_3v00", "tpd_50f_ns", 1.999),
    ("ff_125C_3v60", "idd_high_bench_pa", 9999.9),
    ("ff_125C_5v50", "hysteresis_pct", 20.01),
    ("fs_n40C_5v00", "vth_rise_pct", 69.99),
    ("sf_n40C_5v00", "vth_fall_pct", 30.01),
    ("ss_125C_4v50", "tpd_50f_ns", 1.999),
    ("ff_125C_5v50", "idd_low_bench_pa", 9999.9),
])
def test_figure_just_inside_its_limit_passes(corner, figure, value):
    figures, width = case_figures()
    figures[corner][figure] = value
    assert failed_rows(figures, width) == []


def test_width_just_past_the_cap_fails_at_every_corner():
    figures, width = case_figures()
    corners, limits = limits_and_corners()
    assert failed_rows(figures, 5.29) == [(corner.name, "schmitt_buf_1_width") for corner in corners]
    assert failed_rows(figures, 5.27) == []


def test_limits_come_from_the_limits_file():
    corners, limits = limits_and_corners()
    bounds = {limit.row: (limit.low, limit.high) for limit in limits}
    table = tomllib.loads(loop.LIMITS.read_text())
    for row in table["spec"]:
        if row["name"] in bounds:
            assert bounds[row["name"]] == (row.get("min"), row.get("max"))
    assert [corner.name for corner in corners] == [entry["name"] for entry in table["corner"]]
    assert len(bounds) == 6


# the figures of a row

def case_summary(figures, width):
    setup = buffer_setup()
    points, _ = loop.load_points()
    built = loop.Built(points[0], Path("."), 11, width, corners=figures)
    return loop.summary(built, setup.corners, setup.limits, setup.settings)


def test_leakage_takes_the_larger_state_in_either_order():
    figures, width = case_figures()
    leakage = []
    for low, high in ((1.0, 3.0), (3.0, 1.0)):
        figures["tt_025C_3v30"].update(idd_low_pa=low, idd_high_pa=high)
        leakage.append(float(case_summary(figures, width)["leakage_pa"]))
    assert leakage == [3.0, 3.0]


@pytest.mark.parametrize("low, high", [("low", "high"), ("high", "low")])
def test_gmin_share_comes_from_the_worst_state_in_either_order(low, high):
    # the worse state at 1e-18 leaks less at 1e-15 than the other state does
    figures, width = case_figures()
    figures["tt_025C_3v30"].update({f"idd_{low}_pa": 1.0, f"idd_{low}_bench_pa": 5.0,
                                    f"idd_{high}_pa": 3.0, f"idd_{high}_bench_pa": 3.1})
    row = case_summary(figures, width)
    assert (float(row["leakage_pa"]), float(row["leakage_bench_pa"])) == (3.0, 3.1)
    assert float(row["gmin_share_pa"]) == pytest.approx(0.1)


def test_delay_takes_the_slowest_corner():
    figures, width = case_figures()
    for name, value in (("tt_025C_3v30", 1.95), ("fs_n40C_3v30", 1.97)):
        figures[name]["tpd_50f_ns"] = value
        assert float(case_summary(figures, width)["tpd_50f_worst_ns"]) == value


def test_failed_measure_is_written_infeasible_with_its_reason():
    setup = buffer_setup()
    points, _ = loop.load_points()
    built = loop.Built(points[0], Path("."), 11, 5.28, reason="ss_125C_3v00: the log is cut short", stage="measure")
    row = loop.summary(built, setup.corners, setup.limits, setup.settings)
    assert (row["feasible"], row["failed"], row["reason"]) == ("no", "measure", "ss_125C_3v00: the log is cut short")


def test_failed_corner_run_names_the_first_in_the_running_order():
    # ff_125C_5v50 fails before ss_125C_3v00 finishes, but ss_125C_3v00 runs first
    figures, width = case_figures()
    setup = buffer_setup()
    points, _ = loop.load_points()
    built = loop.Built(points[0], Path("."), 11, width, corners={"tt_025C_3v30": figures["tt_025C_3v30"]})
    built.errors = {"ff_125C_5v50": "the log is cut short", "ss_125C_3v00": "ngspice exited with 1"}
    row = loop.summary(built, setup.corners, setup.limits, setup.settings)
    assert (row["feasible"], row["failed"], row["reason"]) == ("no", "measure", "ss_125C_3v00: ngspice exited with 1")
    assert row["corners"] == "tt_025C_3v30 ss_125C_3v00 ff_125C_5v50"


# Pareto front

def point(name, leakage, delay, width, share=0.01, feasible=True):
    return {"name": name, "feasible": feasible, "leakage_pa": leakage, "gmin_share_pa": share,
            "tpd_50f_worst_ns": delay, "width_um": width}


def test_front_is_the_same_in_both_orders():
    points = [point("slow_small", 1.0, 1.9, 5.28), point("fast", 3.0, 1.2, 5.28), point("narrow", 2.0, 1.8, 4.8),
              point("dominated", 2.5, 1.95, 5.28)]
    assert loop.front(points) == loop.front(points[::-1]) == {"slow_small", "fast", "narrow"}


def test_point_worse_in_every_figure_is_never_on_the_front():
    good, bad = point("good", 1.0, 1.5, 4.8), point("bad", 2.0, 1.9, 5.28)
    assert loop.front([good, bad]) == loop.front([bad, good]) == {"good"}


def test_infeasible_point_is_never_on_the_front():
    assert loop.front([point("good", 1.0, 1.5, 4.8), point("cheap", 0.5, 1.0, 4.0, feasible=False)]) == {"good"}


def test_leakage_within_gmin_share_is_a_tie():
    # the second leaks 0.005 pA more, within the share, and is narrower
    first, second = point("first", 1.000, 1.5, 5.28), point("second", 1.005, 1.5, 4.8)
    assert loop.front([first, second]) == loop.front([second, first]) == {"second"}
    first, second = point("first", 1.000, 1.5, 5.28), point("second", 1.020, 1.5, 4.8)
    assert loop.front([first, second]) == {"first", "second"}


# the chosen points, rebuilt from scratch

def front_path(cell: str) -> Path:
    return ROOT / "runs" / "pareto" / f"{cell}-front.csv"


def chosen_row(cell: str) -> dict:
    rows = [row for row in loop.read_table(front_path(cell))[2] if row["chosen"] == "yes"]
    assert len(rows) == 1, f"{front_path(cell)} marks {len(rows)} chosen points, not one"
    return rows[0]


def point_of(row: dict, cell: str) -> loop.Point:
    sizes = {device: loop.size_of({"w": float(row[f"{device}_w"]), "l": float(row[f"{device}_l"]),
                                   "fingers": int(row[f"{device}_fingers"])}, cell, device, "front")
             for device in loop.CELLS[cell].devices}
    return loop.Point(int(row["index"]), row["name"], cell, sizes)


def library_point(committed: dict, folder: Path) -> dict:
    # make loop builds the CI point library from scratch at every corner, and
    # its sizes are those of cells/sizes.toml, so schmitt_buf_1's chosen point
    # is taken from there and not built a second time
    row = fresh_rows()["library"]
    devices = [f"{device}_{key}" for device in BUFFER.devices for key in ("w", "l", "fingers")]
    differ = [name for name in devices if row[name] != committed[name]]
    assert not differ, f"the CI point library differs from the chosen point in {', '.join(differ)}"
    shutil.copytree(FRESH.parent / "library" / "extracted", folder / "extracted")
    return {**row, "index": committed["index"], "name": committed["name"]}


@pytest.fixture(scope="module", params=list(loop.CELLS))
def rebuilt(request, tmp_path_factory):
    cell = loop.CELLS[request.param]
    setup = loop.cell_setup(cell.name, command="pytest", commit="test")
    committed = chosen_row(cell.name)
    folder = tmp_path_factory.mktemp("loop")
    point = point_of(committed, cell.name)
    if cell is BUFFER:
        return cell, folder, library_point(committed, folder), committed, setup.corners, setup.settings
    rows = loop.run([point], setup, folder, len(os.sched_getaffinity(0)), every=True)
    return cell, folder / point.name, rows[0], committed, setup.corners, setup.settings


def test_rebuild_matches_its_committed_row(rebuilt):
    cell, folder, row, committed, corners, settings = rebuilt
    names = loop.columns(cell, corners)
    row["front"], row["chosen"] = committed["front"], committed["chosen"]
    # the front's row also names the report corners, which the rebuild does not run
    judged = {corner.name for corner in corners}
    expected = {name: committed[name] for name in names}
    expected["corners"] = " ".join(corner for corner in committed["corners"].split() if corner in judged)
    problems = loop.compare_tables([expected], [row], SHARE)
    assert not problems, "the rebuilt point differs from the committed row:\n" + "\n".join(problems)


def test_chosen_sizes_are_the_library_sizes(rebuilt):
    cell, folder, row, committed, corners, settings = rebuilt
    table = sizing.load()[cell.name]
    for device in cell.devices:
        size = table[device]
        assert (str(size["w"]), str(size["l"]), str(size["fingers"])) == \
            (committed[f"{device}_w"], committed[f"{device}_l"], committed[f"{device}_fingers"]), device


def operating_point(folder: Path, cell: str, corner, gmin: float, level: float) -> float:
    # supply current of the extracted cell in a lone .op deck, in pA
    netlist = folder / "extracted" / f"{cell}.spice"
    lines = [f"{cell} alone at {corner.name}, gmin {gmin:g}, A at {level:g} V",
             *spice.corner_lines(corner.process), f".temp {corner.temp:g}", f".include {netlist}",
             f".option gmin={gmin:g}", f"Vdd vpwr 0 {corner.vdd:g}", f"Va a 0 {level:g}",
             f"Xdut vpwr 0 vpwr 0 a x {cell}", ".control", "op", "let idd_pa = -1e12 * i(Vdd)",
             "print idd_pa", f"echo {spice.DONE}", ".endc", ".end"]
    name = f"op_{corner.name}_{gmin:g}_{level:g}".replace(".", "p").replace("-", "m")
    return spice.run_lines(folder / "independent", name, lines, ["idd_pa"])["idd_pa"]


def test_independent_operating_point_gives_the_leakage(rebuilt):
    cell, folder, row, committed, corners, settings = rebuilt
    corner = next(corner for corner in corners if corner.name == settings["objective_corner"])
    assert row["failed"] not in ("build", "measure"), f"the loop gave no leakage: {row['reason']}"
    for state, level in (("low", 0.0), ("high", corner.vdd)):
        for figure, gmin in ((f"idd_{state}_pa", settings["ranked_gmin"]),
                             (f"idd_{state}_bench_pa", settings["bench_gmin"])):
            loop_figure = float(row[f"{corner.name}.{figure}"])
            alone = operating_point(folder, cell.name, corner, gmin, level)
            assert abs(loop_figure - alone) <= SHARE * alone, \
                f"{figure}: the loop gives {loop_figure:g} pA and a lone operating point {alone:g} pA"


def test_gmin_of_1e18_is_small_enough(rebuilt):
    cell, folder, row, committed, corners, settings = rebuilt
    corner = next(corner for corner in corners if corner.name == settings["objective_corner"])
    for level in (0.0, corner.vdd):
        ranked = operating_point(folder, cell.name, corner, settings["ranked_gmin"], level)
        smaller = operating_point(folder, cell.name, corner, 1e-20, level)
        assert abs(ranked - smaller) <= 0.01 * smaller, f"A at {level:g} V: {ranked:g} pA against {smaller:g} pA"


def test_thresholds_equal_the_dc_bench(rebuilt, tmp_path):
    # the bench is run by signoff sim on the committed cell, which has the chosen sizes
    cell, folder, row, committed, corners, settings = rebuilt
    bench = f"{cell.bench}_dc"
    names = ",".join(corner.name for corner in corners)
    result = subprocess.run(["signoff", "sim", "signoff/hush.toml", bench, "--corner", names, "-D", "views=.",
                             "--out", str(tmp_path / "sim")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for corner in corners:
        printed = spice.sim_figures(result.stdout, bench, corner.name, ["a_vth_rise_pct", "a_vth_fall_pct"])
        for figure in ("vth_rise", "vth_fall"):
            loop_figure = float(row[f"{corner.name}.{figure}_pct"])
            assert abs(loop_figure - printed[f"a_{figure}_pct"]) <= THRESHOLD_PCT, \
                f"{corner.name} {figure}: the loop gives {loop_figure:g}% and the bench {printed[f'a_{figure}_pct']:g}%"


# missing or garbled input

def test_missing_limits_file():
    with pytest.raises(loop.LoopError, match=r"nokit\.limits\.toml: no such limits file"):
        loop.load_limits(BUFFER, CASES / "nokit.limits.toml")


def test_corner_without_a_supply(tmp_path):
    text = loop.LIMITS.read_text().replace("vdd = 3.0\n", "", 1)
    broken = tmp_path / "limits.toml"
    broken.write_text(text)
    with pytest.raises(loop.LoopError, match=r"corner ss_125C_3v00 has no vdd"):
        loop.load_limits(BUFFER, broken)


def test_garbled_table_row():
    with pytest.raises(loop.LoopError, match=r"loop_table_garbled\.csv:4: ss_125C_3v00\.tpd_50f_ns = '1\.786\.35'"):
        loop.read_table(CASES / "loop_table_garbled.csv")


def test_journal_cut_short_drops_its_last_row(tmp_path):
    journal_path = tmp_path / "points.csv"
    shutil.copy(CASES / "loop_journal_cut.csv", journal_path)
    head, columns = journal_path.read_text().splitlines()[:2]
    rows = loop.Journal(journal_path, columns.split(","), head.removeprefix("# deck ")).read()
    assert list(rows) == ["library"]
    assert journal_path.read_text().endswith("\n")


def test_journal_with_a_garbled_row_fails(tmp_path):
    lines = (CASES / "loop_table_garbled.csv").read_text().splitlines()[1:]
    journal_path = tmp_path / "points.csv"
    journal_path.write_text("# deck case\n" + "\n".join(lines) + "\n")
    with pytest.raises(loop.LoopError, match=r"points\.csv:4: ss_125C_3v00\.tpd_50f_ns"):
        loop.Journal(journal_path, lines[0].split(","), "case").read()


def test_ngspice_log_cut_short():
    with pytest.raises(spice.SpiceError, match=r"the log is cut short"):
        spice.read_values((CASES / "loop_measure_cut.out").read_text(), loop.FIGURES, "loop_measure_cut.out")


def test_point_file_without_a_device(tmp_path):
    text = loop.POINTS.read_text().replace("MP7 = { w = 0.42, l = 0.5, fingers = 1 }\n", "", 1)
    broken = tmp_path / "points.toml"
    broken.write_text(text)
    with pytest.raises(loop.LoopError, match=r"point minimum sizes M1, M2, M3, M4, M5, M6, MN7, where"):
        loop.load_points(broken)


# compared within 2%

def case_rows() -> list:
    # the feasible case point and a point over the cap, as rows of a table
    return loop.read_table(CASES / "loop_table_case.csv")[2]


def test_comparison_catches_a_figure_just_past_two_percent():
    rows = case_rows()
    key = "ss_125C_3v00.tpd_50f_ns"
    for factor, expected in ((1.021, 1), (0.979, 1), (1.019, 0), (0.981, 0)):
        moved = [dict(row) for row in rows]
        library = next(row for row in moved if row["name"] == "library")
        library[key] = f"{float(library[key]) * factor:.6g}"
        assert len(loop.compare_tables(rows, moved, SHARE)) == expected, factor


def test_comparison_catches_a_missing_point_and_a_changed_verdict():
    rows = case_rows()
    assert loop.compare_tables(rows, rows[1:], SHARE)
    changed = [dict(row) for row in rows]
    changed[0]["feasible"] = "yes" if changed[0]["feasible"] == "no" else "no"
    assert loop.compare_tables(rows, changed, SHARE)


# the chosen point

def ranked(name, index, leakage, delay, width=5.28, share=0.013):
    return {"name": name, "index": index, "feasible": True, "leakage_pa": leakage, "gmin_share_pa": share,
            "delay_ns": delay, "tpd_50f_worst_ns": delay, "width_um": width}


def chain():
    # A ties B and B ties C, but C lies past the share from A
    return [ranked("a", 0, 1.000, 1.9), ranked("b", 1, 1.010, 1.8), ranked("c", 2, 1.020, 1.7)]


def test_chosen_point_is_the_least_leakage_in_either_order():
    points = [ranked("low", 3, 1.0, 1.9), ranked("high", 1, 2.0, 1.2), ranked("middle", 2, 1.5, 1.5)]
    assert loop.choose(points) == loop.choose(points[::-1]) == "low"


def test_tie_is_broken_by_delay_then_width():
    assert loop.choose([ranked("a", 0, 1.000, 1.9), ranked("b", 1, 1.012, 1.8)]) == "b"
    assert loop.choose([ranked("a", 0, 1.000, 1.8, 5.28), ranked("b", 1, 1.012, 1.8, 4.8)]) == "b"
    assert loop.choose([ranked("a", 0, 1.000, 1.9), ranked("b", 1, 1.014, 1.8)]) == "a"


def test_three_point_chain_picks_the_same_point_in_both_orders():
    assert loop.choose(chain()) == loop.choose(chain()[::-1]) == "b"


def test_exchanged_rule_picks_another_point(tmp_path):
    shutil.copytree(ROOT / "hush", tmp_path / "hush")
    result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "chosen_exchanged.patch")],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("exchanged_loop", tmp_path / "hush" / "loop.py")
    exchanged = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(exchanged)
    assert exchanged.choose(chain()) != loop.choose(chain())
    assert exchanged.choose(chain()[::-1]) != "b"


# the grid

def test_grid_in_product_order():
    points = loop.load_grid(BUFFER.name, CASES / "loop_grid_small.toml")
    assert [point.name for point in points] == ["g00000", "g00001", "g00002", "g00003"]
    assert [(str(point.sizes["M1"].l), str(point.sizes["M5"].l), str(point.sizes["MN7"].w)) for point in points] == \
        [("0.65", "0.65", "0.6"), ("0.65", "0.65", "0.72"), ("1.2", "1.2", "0.6"), ("1.2", "1.2", "0.72")]
    assert all(point.sizes["M3"].l == point.sizes["M6"].l and point.sizes["M2"].l == point.sizes["M4"].l
               for point in points)
    assert str(points[0].sizes["MP7"].w) == "1.07" and points[0].sizes["MP7"].l == points[0].sizes["MN7"].l


@pytest.mark.parametrize("entry, message", [
    ('M5 = { w = [0.55], length_of = "MP7" }', r"M5 takes the length of 'MP7', which is no device with lengths"),
    ('M5 = { w = [0.55], length_of = "M3" }', r"M5 takes the length of 'M3', which is no device with lengths"),
    ('M5 = { w = [0.55], length_of = "M9" }', r"M5 takes the length of 'M9', which is no device with lengths"),
    ('M5 = { w = [], length_of = "M1" }', r"M5\.w is empty"),
    ('M5 = { w = [0.3], length_of = "M1" }', r"hush__schmitt_buf_1"),
    ('M5 = { w = [0.55], l = [0.65], length_of = "M1" }', r"M5 needs lists w and l, like and ratio, or w and length_of"),
])
def test_grid_length_of_a_device_that_has_none_is_refused(tmp_path, entry, message):
    case = tmp_path / "grid.toml"
    case.write_text(re.sub(r"^M5 = .*$", entry, (CASES / "loop_grid_small.toml").read_text(), flags=re.M))
    with pytest.raises(loop.LoopError, match=message):
        loop.load_grid(BUFFER.name, case)


def test_missing_grid_file():
    with pytest.raises(loop.LoopError, match=r"nokit_grid\.toml: no such grid file"):
        loop.load_grid(BUFFER.name, CASES / "nokit_grid.toml")


def test_empty_grid():
    with pytest.raises(loop.LoopError, match=r"M1\.w is empty"):
        loop.load_grid(BUFFER.name, CASES / "loop_grid_empty.toml")


def test_grid_under_the_length_floor():
    with pytest.raises(loop.LoopError, match=r"device M4 has l = 0\.45 um, under the 0\.5 um minimum"):
        loop.load_grid(BUFFER.name, CASES / "loop_grid_short.toml")


def small_run(folder: Path, stop_after=None):
    setup = buffer_setup(CASES / "loop_grid_small.toml")
    points = loop.load_grid(BUFFER.name, CASES / "loop_grid_small.toml")
    return loop.run(points, setup, folder, len(os.sched_getaffinity(0)), stop_after)


def table_text(rows, folder: Path) -> list:
    loop.mark_front(rows, "ss_125C_3v00")
    setup = buffer_setup(CASES / "loop_grid_small.toml")
    loop.write_table(folder / "table.csv", rows, loop.columns(BUFFER, setup.corners), setup)
    return (folder / "table.csv").read_text().splitlines()


def test_stopped_sweep_resumes_to_the_same_table(tmp_path):
    whole = table_text(small_run(tmp_path / "whole"), tmp_path / "whole")
    assert len(small_run(tmp_path / "parts", stop_after=2)) == 2
    journal = tmp_path / "parts" / "points.csv"
    lines = journal.read_text().splitlines()
    journal.write_text("\n".join(lines) + "\n" + lines[-1][:40])
    assert len(small_run(tmp_path / "parts", stop_after=1)) == 3
    lines = journal.read_text().splitlines()
    journal.write_text("\n".join(lines[:-1]) + "\n" + lines[-1][:40])
    parts = table_text(small_run(tmp_path / "parts"), tmp_path / "parts")
    assert parts == whole
    assert [line.split(",")[1] for line in whole[2:]] == ["g00000", "g00001", "g00002", "g00003"]


# the settings of each limits file

def test_settings_name_each_corner_once():
    settings = loop.load_settings()
    plan = settings["limits"]["signoff/hush.limits.toml"]
    held = loop.corner_names(loop.LIMITS)
    assert plan["objective_corner"] == "tt_025C_3v30" and plan["delay_corner"] == "ss_125C_3v00"
    assert plan["screening_corners"] == ("ss_125C_3v00", "ff_125C_5v50", "sf_n40C_3v30")
    assert len(held) == 10 and not {corner.name for corner in plan["report_corners"]} & set(held)
    assert len(plan["report_corners"]) == 6
    assert settings["limits"]["signoff/hush_lv.limits.toml"]["threshold_ramp_s"] == Decimal("0.2")
    assert set(settings["cells"].values()) == {"signoff/hush.limits.toml"}


def edited_points(tmp_path: Path, old: str, new: str) -> Path:
    text = loop.POINTS.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "loop.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, setting, corner", [
    ('objective_corner = "tt_025C_3v30"', 'objective_corner = "tt_025C_1v80"', "objective_corner", "tt_025C_1v80"),
    ('delay_corner = "ss_125C_3v00"', 'delay_corner = "ss_n40C_1v60"', "delay_corner", "ss_n40C_1v60"),
    ('"ff_125C_5v50", "sf_n40C_3v30"]', '"ff_125C_5v50", "sf_n40C_1v80"]', "screening_corners", "sf_n40C_1v80"),
    ('delay_corner = "ss_n40C_1v60"', 'delay_corner = "ss_125C_3v00"', "delay_corner", "ss_125C_3v00"),
])
def test_setting_naming_a_corner_missing_from_its_limits_file_is_refused(tmp_path, old, new, setting, corner):
    path = edited_points(tmp_path, old, new)
    with pytest.raises(loop.LoopError) as error:
        loop.load_settings(path)
    message = str(error.value)
    assert str(path) in message and setting in message and corner in message and "limits.toml" in message


@pytest.mark.parametrize("old, new, says", [
    ('[cells]\nhush__schmitt_buf_1 = "signoff/hush.limits.toml"\nhush__schmitt_inv_1 = "signoff/hush.limits.toml"\n',
     "", r"no \[cells\] table"),
    ('hush__schmitt_inv_1 = "signoff/hush.limits.toml"', 'hush__schmitt_inv_1 = "signoff/hush_5v.limits.toml"',
     r'names signoff/hush_5v\.limits\.toml, which has no \[limits\."signoff/hush_5v\.limits\.toml"\] table'),
    ('[limits."signoff/hush_lv.limits.toml"]', '[limits."signoff/hush_missing.limits.toml"]',
     r"hush_missing\.limits\.toml: no such limits file"),
    ("threshold_ramp_s = 20e-6", 'threshold_ramp_s = "20u"', "threshold_ramp_s is not a time in seconds"),
    ("threshold_ramp_s = 20e-6", "threshold_ramp_s = 0.0", "threshold_ramp_s is not a time in seconds above zero"),
    ('delay_corner = "ss_125C_3v00"\n', "", "has no delay_corner"),
    ('screening_corners = ["ss_125C_3v00", "ff_125C_5v50", "sf_n40C_3v30"]', 'screening_corners = "ff_125C_5v50"',
     "screening_corners is not a list of corner names"),
    ('"ss_125C_3v00", "ff_125C_5v50", "sf_n40C_3v30"]', '"ss_125C_3v00", "tt_025C_3v30", "sf_n40C_3v30"]',
     "tt_025C_3v30 is named twice among the objective and screening corners"),
    ('{ name = "tt_125C_3v30", process = "tt", vdd = 3.3, temp = 125 }', '{ name = "tt_125C_3v30", process = "tt", temp = 125 }',
     "report corner tt_125C_3v30 needs name, process, vdd, temp"),
    ('{ name = "ss_125C_5v00", process = "ss", vdd = 5.0, temp = 125 }',
     '{ name = "ss_125C_4v50", process = "ss", vdd = 4.5, temp = 125 }', "names ss_125C_4v50, which .* holds and judges"),
    ('{ name = "ss_125C_5v00", process = "ss", vdd = 5.0, temp = 125 }',
     '{ name = "tt_125C_5v00", process = "tt", vdd = 5.0, temp = 125 }', "report corner tt_125C_5v00 is given twice"),
    ("ranked_gmin = 1e-18", "ranked_gmin = 1e-18\nobjective_corner = 1", "unknown setting objective_corner"),
    ("threshold_ramp_s = 20e-6", "threshold_ramp_s = 20e-6\nramp = 1", "unknown setting ramp"),
    ("threshold_ramp_s = 0.2", "threshold_ramp_s = 0.2.1", "Expected|Invalid|invalid"),
])
def test_missing_or_garbled_settings_name_the_file(tmp_path, old, new, says):
    path = edited_points(tmp_path, old, new)
    with pytest.raises(loop.LoopError, match=says) as error:
        loop.load_settings(path)
    assert str(path) in str(error.value)


def test_cell_without_a_limits_file_is_refused(tmp_path):
    path = edited_points(tmp_path, 'hush__schmitt_inv_1 = "signoff/hush.limits.toml"\n', "")
    with pytest.raises(loop.LoopError, match=r"\[cells\] names no limits file for hush__schmitt_inv_1"):
        loop.cell_setup("hush__schmitt_inv_1", path)


@pytest.mark.parametrize("ramp, lines", [
    ("20e-6", ["Vshare share 0 dc 0 pwl(0 0 20u 1 22u 1 42u 0)", "Ea a 0 share 0 3.3", "tran 2n 42u",
               "* thresholds on the unloaded cell, from the 20 us ramps of the DC bench"]),
    ("0.2", ["Vshare share 0 dc 0 pwl(0 0 200m 1 220m 1 420m 0)", "Ea a 0 share 0 3.3", "tran 20u 420m",
             "* thresholds on the unloaded cell, from the 200 ms ramps of the DC bench"]),
])
def test_threshold_step_scales_with_the_ramp(ramp, lines):
    setup = buffer_setup()
    settings = dict(setup.settings, threshold_ramp_s=Decimal(ramp))
    text = loop.deck(BUFFER.name, setup.corners[0], loop.PLACEHOLDER, settings)
    assert all(line in text for line in lines)


# the screening and the front rounds

SCREENING = ["tt_025C_3v30", "ff_125C_5v50", "sf_n40C_3v30", "ss_125C_3v00"]


def screened(name, index, leakage, delay, ran=tuple(SCREENING), failed=False, width=5.28, share=0.01):
    return {"name": name, "index": index, "ran": tuple(ran), "failed": failed, "usable": True,
            "leakage_pa": leakage, "gmin_share_pa": share, "tpd_50f_worst_ns": delay, "width_um": width}


def test_screening_runs_one_corner_at_a_time_in_its_order():
    sequence = buffer_setup().sequence
    for done in range(len(SCREENING)):
        point = screened("p", 0, 1.0, 1.5, ran=SCREENING[:done])
        assert loop.next_corners([point], SCREENING, sequence) == {"p": [SCREENING[done]]}


def test_screening_stops_at_the_first_failure_and_the_front_waits_for_it():
    sequence = buffer_setup().sequence
    failed = screened("failed", 0, 1.0, 1.5, ran=SCREENING[:2], failed=True)
    waiting = screened("waiting", 1, 2.0, 1.5, ran=SCREENING[:3])
    passed = screened("passed", 2, 3.0, 1.5)
    assert loop.next_corners([failed, waiting, passed], SCREENING, sequence) == {"waiting": ["ss_125C_3v00"]}
    assert loop.next_corners([failed, passed], SCREENING, sequence) == {"passed": sequence[len(SCREENING):]}


def test_point_kept_off_the_front_only_by_unfinished_points_runs_them():
    # Q keeps P off the front and R keeps Q off it, but R leaks past the tie
    # from P, so only Q's further corners can settle whether P is on the front
    sequence = buffer_setup().sequence
    least = screened("least", 0, 0.50, 3.0, ran=sequence)
    r = screened("r", 1, 1.045, 1.0, ran=sequence)
    q = screened("q", 2, 1.02, 1.2, share=0.03)
    p = screened("p", 3, 1.00, 1.3)
    assert loop.dominates(q, p) and loop.dominates(r, q) and not loop.dominates(r, p)
    rest = sequence[len(SCREENING):]
    assert loop.next_corners([least, r, q, p], SCREENING, sequence) == {"q": rest}
    q.update(ran=tuple(sequence), tpd_50f_worst_ns=1.4)
    assert loop.next_corners([least, r, q, p], SCREENING, sequence) == {"p": rest}


def lazy_case() -> list:
    # the made-up points of loop_lazy_grid.toml as points, sites and figures at every corner
    base, width = case_figures()
    table = tomllib.loads((CASES / "loop_lazy_grid.toml").read_text())
    library = next(point for point in loop.load_points()[0] if point.name == "library")
    points = []
    for index, entry in enumerate(table["point"]):
        figures = {corner: dict(values) for corner, values in base.items()}
        for key, value in entry["set"].items():
            corner, figure = key.split(".")
            figures[corner][figure] = value
        points.append((loop.Point(index, entry["name"], BUFFER.name, library.sizes), entry.get("sites", 11), figures))
    return points


def drive(every: bool) -> tuple:
    # the scheduler on made-up figures, every point taking its next step at once, as the rounds of loop.run do
    setup = buffer_setup()
    cap = loop.width_cap(BUFFER, setup.limits)
    builts, figures = {}, {}
    for point, sites, point_figures in lazy_case():
        built = loop.Built(point, Path("."), sites, round(sites * 0.48, 2))
        if built.width_um > cap:
            built.reason, built.stage = f"{sites} sites are {built.width_um:.2f} um", "width"
        builts[point.name], figures[point.name] = built, point_figures
    runs = 0
    while True:
        rows = [loop.summary(built, setup.corners, setup.limits, setup.settings) for built in builts.values()]
        steps = loop.next_corners([loop.known(row) for row in rows], setup.screening, setup.sequence, every)
        if not steps:
            break
        for name, corners in steps.items():
            builts[name].corners.update({corner: figures[name][corner] for corner in corners})
            runs += len(corners)
    loop.mark_front(rows, setup.settings["delay_corner"])
    return {row["name"]: row for row in rows}, runs


def test_screened_sweep_chooses_the_point_of_a_sweep_at_every_corner():
    lazy, lazy_runs = drive(every=False)
    every, every_runs = drive(every=True)
    chosen = [name for name, row in lazy.items() if row["chosen"] == "yes"]
    assert chosen == [name for name, row in every.items() if row["chosen"] == "yes"] == ["second_tie"]
    assert {name for name, row in lazy.items() if row["front"] == "yes"} == \
        {name for name, row in every.items() if row["front"] == "yes"} == {"second_tie", "hidden"}
    assert lazy_runs < every_runs
    assert lazy["dominated"]["feasible"] == "screened" and lazy["fails_screening"]["corners"] == \
        "tt_025C_3v30 ss_125C_3v00 ff_125C_5v50"
    assert lazy["over_cap"]["failed"] == every["over_cap"]["failed"] == "width"


def test_row_that_skipped_a_corner_is_never_feasible():
    rows, _ = drive(every=False)
    corners = len(buffer_setup().corners)
    skipped = [row for row in rows.values() if len(row["corners"].split()) < corners]
    assert skipped and all(row["feasible"] != "yes" and row["front"] == row["chosen"] == "no" for row in skipped)
    names = loop.columns(BUFFER, buffer_setup().corners)
    library = next(row for row in case_rows() if row["name"] == "library")
    cut = dict(library, corners=" ".join(library["corners"].split()[:4]))
    for name in names:
        if "." in name and name.partition(".")[0] not in cut["corners"].split():
            cut[name] = ""
    with pytest.raises(loop.LoopError, match="a feasible point did not run every corner"):
        loop.parse_row(loop.csv_line([cut[name] for name in names]), names, "case")


def test_point_failing_only_outside_the_screening_is_never_chosen():
    for every in (False, True):
        rows, _ = drive(every)
        row = rows["least_fails_late"]
        assert (row["feasible"], row["front"], row["chosen"]) == ("no", "no", "no")
        assert row["failed"] == "fs_n40C_5v00:schmitt_buf_1_vth_rise"


# width, failed tools, resume and named points

def test_point_one_site_over_its_cap_reads_width(tmp_path):
    # the first build, under a cap of nothing, only gives the point's width
    setup = buffer_setup()
    minimum = next(point for point in loop.load_points()[0] if point.name == "minimum")
    first = loop.build(minimum, tmp_path / "minimum", 0.0)
    assert first.stage == "width", first.reason
    sites, width = first.sites, first.width_um
    cap = width - width / sites
    built = loop.build(minimum, tmp_path / "minimum", cap)
    row = loop.summary(built, setup.corners, setup.limits, setup.settings)
    assert (row["feasible"], row["failed"], row["sites"]) == ("no", "width", str(sites))
    assert row["reason"] == f"{sites} sites are {width:.2f} um, over the width cap of {cap:.2f} um"


def test_unreadable_signoff_report_is_a_reason_and_not_a_stop(tmp_path):
    assert "no readable signoff report" in loop.checked_reason(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"checks": {"drc": {"status": "pass"}')
    assert "no readable signoff report" in loop.checked_reason(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"checks": {"drc": {"status": "pass"}}}')
    assert "the report holds no lvs check" in loop.checked_reason(tmp_path / "report.json")


FAKE_SIGNOFF = """#!/bin/sh
# stands in for signoff: exits 2 on the folder of the point minimum, passes
# drc and lvs on any other point and extracts nothing
case "$*" in
    */minimum\\ *) echo "fake signoff cannot run" >&2; exit 2 ;;
esac
if [ "$1" = run ]; then
    out=$(echo "$*" | sed 's/.*--out //')
    mkdir -p "$out"
    echo '{"checks": {"drc": {"status": "pass"}, "lvs": {"status": "pass"}}}' > "$out/report.json"
    exit 0
fi
exit 1
"""


def test_signoff_exit_code_2_marks_one_point_and_the_run_goes_on(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "signoff").write_text(FAKE_SIGNOFF)
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    points = [point for point in loop.load_points()[0] if point.name in ("minimum", "long_input")]
    rows = {row["name"]: row for row in loop.run(points, buffer_setup(), tmp_path / "work", 2, every=True)}
    assert (rows["minimum"]["feasible"], rows["minimum"]["failed"]) == ("no", "build")
    assert rows["minimum"]["reason"].startswith("signoff exited with 2")
    assert (rows["long_input"]["feasible"], rows["long_input"]["failed"]) == ("no", "build")
    assert rows["long_input"]["reason"].startswith("extraction failed")


def test_resume_after_the_deck_or_the_limits_changed_is_refused(tmp_path):
    points = loop.load_grid(BUFFER.name, CASES / "loop_grid_small.toml")
    setup = buffer_setup(CASES / "loop_grid_small.toml")
    assert loop.run(points, setup, tmp_path, 1, stop_after=0) == []
    assert (tmp_path / "points.csv").read_text().startswith(f"# deck {loop.identity(setup)}\n")

    changed = loop.Setup(setup.cell, setup.corners, setup.limits, dict(setup.settings, bench_gmin=1e-14))
    with pytest.raises(loop.LoopError, match=r"points\.csv:1: the journal was written with deck .* changed"):
        loop.run(points, changed, tmp_path, 1)

    limits = tmp_path / "hush.limits.toml"
    limits.write_text(loop.LIMITS.read_text() + "\n")
    changed = loop.Setup(setup.cell, setup.corners, setup.limits, dict(setup.settings, limits_path=limits))
    with pytest.raises(loop.LoopError, match=r"points\.csv:1: the journal was written with deck .* changed"):
        loop.run(points, changed, tmp_path, 1)


def test_journal_without_a_deck_identity_is_refused(tmp_path):
    lines = (CASES / "loop_journal_cut.csv").read_text().splitlines()
    journal_path = tmp_path / "points.csv"
    journal_path.write_text("\n".join(lines[1:3]) + "\n")
    with pytest.raises(loop.LoopError, match=r"points\.csv:1: no deck identity"):
        loop.Journal(journal_path, lines[1].split(","), "case").read()


def test_front_with_named_points_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="--front is refused with named points"):
        loop.main(["--sweep", BUFFER.name, "g00000", "--front", str(tmp_path / "front.csv"), "--work", str(tmp_path)])
    assert not (tmp_path / "front.csv").exists()
