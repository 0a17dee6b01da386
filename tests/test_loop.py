import importlib.util
import os
import shutil
import subprocess
import tomllib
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


# judgement at the five corners

def test_case_figures_pass():
    figures, width = case_figures()
    assert failed_rows(figures, width) == []


@pytest.mark.parametrize("corner, figure, value, row", [
    ("ff_125C_3v60", "hysteresis_pct", 19.99, "schmitt_buf_1_hysteresis"),
    ("fs_n40C_3v30", "vth_rise_pct", 70.01, "schmitt_buf_1_vth_rise"),
    ("sf_n40C_3v30", "vth_fall_pct", 29.99, "schmitt_buf_1_vth_fall"),
    ("ss_125C_3v00", "tpd_50f_ns", 2.001, "schmitt_buf_1_delay"),
    ("ff_125C_3v60", "idd_high_bench_pa", 10000.1, "schmitt_buf_1_leakage"),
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
    corners, limits = limits_and_corners()
    points, settings = loop.load_points()
    built = loop.Built(points[0], Path("."), 11, width, corners=figures)
    return loop.summary(built, corners, limits, settings)


def test_leakage_takes_the_larger_state_in_either_order():
    figures, width = case_figures()
    leakage = []
    for low, high in ((1.0, 3.0), (3.0, 1.0)):
        figures["tt_025C_3v30"].update(idd_low_pa=low, idd_high_pa=high)
        leakage.append(float(case_summary(figures, width)["leakage_pa"]))
    assert leakage == [3.0, 3.0]


def test_delay_takes_the_slowest_corner():
    figures, width = case_figures()
    for name, value in (("tt_025C_3v30", 1.95), ("fs_n40C_3v30", 1.97)):
        figures[name]["tpd_50f_ns"] = value
        assert float(case_summary(figures, width)["tpd_50f_worst_ns"]) == value


def test_failed_measure_is_written_infeasible_with_its_reason():
    corners, limits = limits_and_corners()
    points, settings = loop.load_points()
    built = loop.Built(points[0], Path("."), 11, 5.28, reason="ss_125C_3v00: the log is cut short", stage="measure")
    row = loop.summary(built, corners, limits, settings)
    assert (row["feasible"], row["failed"], row["reason"]) == ("no", "measure", "ss_125C_3v00: the log is cut short")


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


@pytest.fixture(scope="module", params=list(loop.CELLS))
def rebuilt(request, tmp_path_factory):
    cell = loop.CELLS[request.param]
    settings = loop.load_settings()
    corners, limits = loop.load_limits(cell)
    committed = chosen_row(cell.name)
    setup = loop.Setup(cell, corners, limits, settings, "pytest", "test")
    folder = tmp_path_factory.mktemp("loop")
    point = point_of(committed, cell.name)
    rows = loop.run([point], setup, folder, len(os.sched_getaffinity(0)))
    return cell, folder / point.name, rows[0], committed, corners, settings


def test_rebuild_matches_its_committed_row(rebuilt):
    cell, folder, row, committed, corners, settings = rebuilt
    names = loop.columns(cell, corners)
    row["front"], row["chosen"] = committed["front"], committed["chosen"]
    problems = loop.compare_tables([{name: committed[name] for name in names}], [row], SHARE)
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
    names = journal_path.read_text().splitlines()[0].split(",")
    rows = loop.Journal(journal_path, names).read()
    assert list(rows) == ["library"]
    assert journal_path.read_text().endswith("\n")


def test_journal_with_a_garbled_row_fails(tmp_path):
    lines = (CASES / "loop_table_garbled.csv").read_text().splitlines()[1:]
    journal_path = tmp_path / "points.csv"
    journal_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loop.LoopError, match=r"points\.csv:3: ss_125C_3v00\.tpd_50f_ns"):
        loop.Journal(journal_path, lines[0].split(",")).read()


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

def test_comparison_catches_a_figure_just_past_two_percent():
    rows = loop.read_table(COMMITTED)[2]
    key = "ss_125C_3v00.tpd_50f_ns"
    for factor, expected in ((1.021, 1), (0.979, 1), (1.019, 0), (0.981, 0)):
        moved = [dict(row) for row in rows]
        library = next(row for row in moved if row["name"] == "library")
        library[key] = f"{float(library[key]) * factor:.6g}"
        assert len(loop.compare_tables(rows, moved, SHARE)) == expected, factor


def test_comparison_catches_a_missing_point_and_a_changed_verdict():
    rows = loop.read_table(COMMITTED)[2]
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
    assert [(str(point.sizes["M1"].l), str(point.sizes["M5"].l)) for point in points] == \
        [("0.65", "0.55"), ("0.65", "1.2"), ("1.2", "0.55"), ("1.2", "1.2")]
    assert str(points[0].sizes["MP7"].w) == "1.07" and points[0].sizes["MP7"].l == points[0].sizes["MN7"].l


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
    settings = loop.load_settings(CASES / "loop_grid_small.toml")
    corners, limits = loop.load_limits(BUFFER)
    points = loop.load_grid(BUFFER.name, CASES / "loop_grid_small.toml")
    setup = loop.Setup(BUFFER, corners, limits, settings, "pytest", "test")
    return loop.run(points, setup, folder, len(os.sched_getaffinity(0)), stop_after)


def table_text(rows, folder: Path) -> list:
    loop.mark_front(rows, "ss_125C_3v00")
    corners, _ = loop.load_limits(BUFFER)
    setup = loop.Setup(BUFFER, corners, [], {}, "pytest", "test")
    loop.write_table(folder / "table.csv", rows, loop.columns(BUFFER, corners), setup)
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
