import re
import subprocess
from pathlib import Path

import pytest

from hush import characterise, compare, liberty, library, verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SETTINGS = characterise.load_settings()
TYPICAL = (ROOT / "lib" / liberty.file_name(SETTINGS["typical"])).read_text()
SPECIFY = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+)\);", re.MULTILINE)
EDGE_SPECIFY = re.compile(r"^\s*\(negedge (\w+) => \((\w+) ([-+]): (\w+)\)\) = \(([-\d.]+)\);", re.MULTILINE)
LATCH = "hush__srlatch_n_1"


def test_area_is_the_lef_size():
    assert liberty.area(ROOT / "lef" / "hush__inv_1.lef") == pytest.approx(1.92 * 4.07)


@pytest.mark.parametrize("case, message", [
    ("lef_two_sizes.lef", "expected one SIZE line, found 2"),
    ("lef_garbled_size.lef", "not a pair of numbers"),
    ("lef_absent.lef", "no such LEF file"),
])
def test_bad_lef_fails(case, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.area(CASES / case)


def test_table_reads():
    table = liberty.read_table(TYPICAL, "hush__inv_1", "Y", "A", "cell_fall")
    assert len(table) == len(SETTINGS["slews_ns"])
    assert all(len(row) == len(SETTINGS["loads_pf"]) for row in table)
    # delay grows with load along every row
    assert all(later > earlier for row in table for earlier, later in zip(row, row[1:]))


@pytest.mark.parametrize("case, arguments, message", [
    ("liberty_open_group.lib", ("hush__inv_1", "Y", "A", "cell_rise"), "not closed"),
    ("liberty_garbled_value.lib", ("hush__inv_1", "Y", "A", "cell_rise"), "not a number"),
    ("liberty_garbled_value.lib", ("hush__inv_1", "Y", "B", "cell_rise"), "found 0"),
    ("liberty_garbled_value.lib", ("hush__nokit_1", "Y", "A", "cell_rise"), "found 0"),
])
def test_bad_liberty_fails(case, arguments, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.read_table((CASES / case).read_text(), *arguments)


@pytest.mark.parametrize("function, expected", [
    ("!A", "~A"), ("!(A & B)", "~( A & B )"), ("1", "1'b1"), ("0", "1'b0"),
])
def test_functions_translate(function, expected):
    assert verilog.expression(function) == expected


def test_specify_delays_are_the_named_table_entries():
    # each committed specify delay is the typical entry at the grid point that the file names
    row = SETTINGS["slews_ns"].index(SETTINGS["verilog_slew_ns"])
    column = SETTINGS["loads_pf"].index(SETTINGS["verilog_load_pf"])
    checked = 0
    for cell in library.CELLS:
        text = (ROOT / "verilog" / f"{cell}.v").read_text()
        arcs = library.arcs(cell)
        paths = SPECIFY.findall(text)
        edges = EDGE_SPECIFY.findall(text)
        assert len(paths) + len(edges) == len(arcs), cell
        if arcs:
            assert f"input transition {SETTINGS['verilog_slew_ns']:g} ns and load {SETTINGS['verilog_load_pf']:g} pF" in text
        for pin, output, rise, fall in paths:
            for figure, value in (("cell_rise", rise), ("cell_fall", fall)):
                entry = liberty.read_table(TYPICAL, cell, output, pin, figure)[row][column]
                assert float(value) == pytest.approx(entry, abs=0.0005), (cell, figure)
                checked += 1
        # a latch path has one delay, that of the output edge which its polarity gives
        for pin, output, polarity, source, delay in edges:
            arc = next(arc for arc in arcs if (arc["input"], arc["output"]) == (pin, output))
            assert source == pin and polarity == ("-" if arc["output_edge"] == "rise" else "+")
            entry = liberty.read_table(TYPICAL, cell, output, pin, f"cell_{arc['output_edge']}")[row][column]
            assert float(delay) == pytest.approx(entry, abs=0.0005), (cell, pin, output)
            checked += 1
    assert checked == 18


def test_rise_and_fall_differ_at_the_named_point():
    # otherwise a swap of rise and fall in the specify line would go unseen
    row = SETTINGS["slews_ns"].index(SETTINGS["verilog_slew_ns"])
    column = SETTINGS["loads_pf"].index(SETTINGS["verilog_load_pf"])
    rise = liberty.read_table(TYPICAL, "hush__inv_1", "Y", "A", "cell_rise")[row][column]
    fall = liberty.read_table(TYPICAL, "hush__inv_1", "Y", "A", "cell_fall")[row][column]
    assert abs(rise - fall) > 0.002


FIRST, SECOND = [0.1, 0.2, 0.4], [1.0, 2.0]
ROWS = [[10.0, 20.0], [30.0, 50.0], [70.0, 110.0]]


@pytest.mark.parametrize("x, y, expected", [
    (0.1, 1.0, 10.0), (0.4, 2.0, 110.0), (0.2, 2.0, 50.0),
    (0.15, 1.5, (10 + 20 + 30 + 50) / 4),
    (0.3, 1.0, 50.0), (0.4, 1.25, 80.0),
])
def test_interpolation_inside_the_table(x, y, expected):
    assert liberty.interpolate(FIRST, SECOND, ROWS, x, y) == pytest.approx(expected)


@pytest.mark.parametrize("x, y", [(0.05, 1.0), (0.5, 1.0), (0.2, 0.5), (0.2, 2.5)])
def test_interpolation_beyond_the_table_fails(x, y):
    with pytest.raises(liberty.LibertyError, match="outside"):
        liberty.interpolate(FIRST, SECOND, ROWS, x, y)


def test_template_indexes_are_read():
    first, second, _ = liberty.read_indexed(TYPICAL, "hush__inv_1", "Y", "A", "rise_power")
    assert first == SETTINGS["slews_ns"] and second == SETTINGS["loads_pf"]


def test_leakage_units():
    assert compare.leakage_scale(TYPICAL, "typical") == 1.0
    with pytest.raises(liberty.LibertyError, match="unknown leakage_power_unit 1fW"):
        compare.leakage_scale((CASES / "liberty_units_garbled.lib").read_text(), "case")
    with pytest.raises(liberty.LibertyError, match="time_unit is not 1ns"):
        compare.leakage_scale((CASES / "liberty_units_ps.lib").read_text(), "case")


def test_comparison_figures_are_table_points():
    arcs = library.arcs("hush__inv_1")
    figures = compare.figures(TYPICAL, "hush__inv_1", arcs, SETTINGS["verilog_slew_ns"],
                              [SETTINGS["verilog_load_pf"]], "typical")
    row = SETTINGS["slews_ns"].index(SETTINGS["verilog_slew_ns"])
    column = SETTINGS["loads_pf"].index(SETTINGS["verilog_load_pf"])
    rise = liberty.read_table(TYPICAL, "hush__inv_1", "Y", "A", "cell_rise")[row][column]
    assert figures[f"A to Y rise delay at {SETTINGS['verilog_load_pf']:g} pF (ps)"] == pytest.approx(rise * 1e3)
    assert figures["area (um2)"] == pytest.approx(1.92 * 4.07)


def test_latch_liberty_carries_its_statetable_and_states():
    body = liberty.one(TYPICAL, rf'cell\s*\("{LATCH}"\)', "typical")
    table = liberty.one(body, r'statetable\s*\("S_N R_N",\s*"sq sqn"\)', LATCH)
    rows = [row.strip() for row in re.search(r'table\s*:\s*"(.*?)"', table, re.DOTALL).group(1).replace("\\", "").split(",")]
    assert rows == ["L H : - - : H L", "H L : - - : L H", "L L : - - : H H", "H H : - - : N N"]
    assert "S_N = R_N = 0 is not allowed. The transistors then hold sq = sqn = 1, so Q = Q_N = 0." in body
    whens = re.findall(r'when\s*:\s*"([^"]*)"', body)
    assert sorted(whens) == sorted(["!S_N & R_N & Q & !Q_N", "S_N & !R_N & !Q & Q_N",
                                    "S_N & R_N & Q & !Q_N", "S_N & R_N & !Q & Q_N"])
    for output, function in (("Q", "!sqn"), ("Q_N", "!sq")):
        pin = liberty.one(body, rf'pin\s*\("{output}"\)', LATCH)
        assert f'state_function : "{function}";' in pin


@pytest.mark.parametrize("pin", ["S_N", "R_N"])
def test_pulse_widths_grow_with_slew(pin):
    body = liberty.one(TYPICAL, rf'cell\s*\("{LATCH}"\)', "typical")
    group = liberty.one(liberty.one(body, rf'pin\s*\("{pin}"\)', LATCH), r'timing\s*\(\)', pin)
    assert re.search(r"timing_type\s*:\s*min_pulse_width;", group)
    values = liberty.numbers(re.search(r'fall_constraint\s*\("hush_pulse"\)\s*\{\s*values\s*\("([^"]*)"\)', group).group(1), pin)
    assert len(values) == len(SETTINGS["slews_ns"])
    assert all(later > earlier for earlier, later in zip(values, values[1:]))


def test_latch_model_follows_its_statetable(tmp_path):
    # the bench walks set, hold, reset, hold and both inputs low, and prints Q and Q_N after each
    binary = tmp_path / "latch.vvp"
    compiled = subprocess.run(["iverilog", "-o", str(binary), str(ROOT / "verilog" / f"{LATCH}.v"),
                               str(CASES / "srlatch_bench.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = [line.split() for line in run.stdout.splitlines() if line.startswith("S_N=")]
    assert lines == [["S_N=0", "R_N=1", "Q=1", "Q_N=0"], ["S_N=1", "R_N=1", "Q=1", "Q_N=0"],
                     ["S_N=1", "R_N=0", "Q=0", "Q_N=1"], ["S_N=1", "R_N=1", "Q=0", "Q_N=1"],
                     ["S_N=0", "R_N=0", "Q=0", "Q_N=0"]]
