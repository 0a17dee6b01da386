import subprocess
from pathlib import Path

import pytest

from hush import characterise, liberty, spice

from decks import oxide_capacitance

ROOT = Path(__file__).resolve().parent.parent
CORNER = characterise.Corner("tt_025C_3v30", "tt", 3.3, 25.0)
SETTINGS = characterise.load_settings()
KIT = spice.kit_library()


@pytest.fixture(scope="module")
def inv(tmp_path_factory):
    """inv_1 extracted from the committed layout and characterised at tt, as make does."""
    folder = tmp_path_factory.mktemp("inv")
    result = subprocess.run(["signoff", "extract", "signoff/hush.toml", "hush__inv_1", "-D", "views=.",
                             "--to", str(folder / "extracted"), "--out", str(folder / "extract")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = folder / "extracted" / "hush__inv_1.spice"
    figures = characterise.characterise_one("hush__inv_1", CORNER, SETTINGS, folder / "extracted",
                                            ROOT / "cdl", folder / "characterise")
    return netlist, figures, folder


def test_leakage_agrees_with_a_lone_operating_point(inv):
    # the kit's library is loaded with .lib here, apart from the characteriser's expansion
    netlist, figures, folder = inv
    lines = [
        "inv_1 leakage in both input states, one operating point",
        f".lib {KIT} tt",
        f".include {netlist}",
        ".temp 25",
        ".option gmin=1e-15",
        "vvpwr0 vpwr0 0 3.3",
        "vvpwr1 vpwr1 0 3.3",
        "va1 a1 0 3.3",
        "x0 vpwr0 0 vpwr0 0 0 y0 hush__inv_1",
        "x1 vpwr1 0 vpwr1 0 a1 y1 hush__inv_1",
        ".control",
        "op",
        "let low = -i(vvpwr0)",
        "let high = -i(vvpwr1)",
        'echo "low = $&low"',
        'echo "high = $&high"',
        f"echo {spice.DONE}",
        ".endc",
        ".end",
    ]
    alone = spice.run_lines(folder, "leakage", lines, ["low", "high"], spice.KIT_BEHAVIOUR)
    session = {item["when"]: item["current_a"] for item in figures["leakage"]}
    print(f"leakage pA, session and alone: A low {session['!A'] * 1e12:.4g} {alone['low'] * 1e12:.4g},"
          f" A high {session['A'] * 1e12:.4g} {alone['high'] * 1e12:.4g}")
    assert session["!A"] == pytest.approx(alone["low"], rel=0.02)
    assert session["A"] == pytest.approx(alone["high"], rel=0.02)
    assert session["!A"] > 10 * session["A"]


def test_pin_capacitance_near_the_gate_area(inv):
    # gate area times the oxide capacitance, plus the extracted wiring on A
    netlist, figures, _ = inv
    gates = wiring = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[2] == "A":
            sizes = dict(word.split("=") for word in words[6:])
            model = "nhv_model" if "nfet" in words[5] else "phv_model"
            gates += oxide_capacitance(model) * float(sizes["w"]) * float(sizes["l"])
        elif words and words[0].startswith("Cw") and "A" in words[1:3]:
            wiring += float(words[3])
    hand = (gates + wiring) * 1e12
    measured = figures["pins"]["A"]
    print(f"pin A fF: hand {hand * 1e3:.4g} (gates {gates * 1e15:.4g}, wiring {wiring * 1e15:.4g}),"
          f" rise {measured['rise_capacitance'] * 1e3:.4g}, fall {measured['fall_capacitance'] * 1e3:.4g}")
    for figure in ("rise_capacitance", "fall_capacitance"):
        assert 0.75 * hand < measured[figure] < 1.33 * hand, (figure, measured[figure], hand)


def test_delay_agrees_with_a_separate_transient(inv):
    netlist, figures, folder = inv
    row, column = 3, 4
    slew, load = SETTINGS["slews_ns"][row], SETTINGS["loads_pf"][column]
    ramp = slew / 0.6
    lines = [
        "inv_1 delay at one table point",
        f".lib {KIT} tt",
        f".include {netlist}",
        ".temp 25",
        ".option gmin=1e-15",
        "vvpwr vpwr 0 3.3",
        f"va a 0 pwl(0 0 1n 0 {1 + ramp}n 3.3 20n 3.3 {20 + ramp}n 0)",
        "x0 vpwr 0 vpwr 0 a y hush__inv_1",
        f"cy y 0 {load}p",
        ".control",
        "tran 2p 40n",
        "meas tran fall trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1",
        "meas tran rise trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1",
        f"echo {spice.DONE}",
        ".endc",
        ".end",
    ]
    alone = spice.run_lines(folder, "delay", lines, ["fall", "rise"], spice.KIT_BEHAVIOUR)
    arc = figures["arcs"][0]
    table_rise, table_fall = arc["cell_rise"][row][column], arc["cell_fall"][row][column]
    print(f"delay ps at {slew} ns and {load} pF, table and alone: rise {table_rise * 1e3:.4g} {alone['rise'] * 1e12:.4g},"
          f" fall {table_fall * 1e3:.4g} {alone['fall'] * 1e12:.4g}")
    assert table_rise == pytest.approx(alone["rise"] * 1e9, rel=0.02)
    assert table_fall == pytest.approx(alone["fall"] * 1e9, rel=0.02)
    # the edges differ by more than the tolerance, so a swap would fail
    assert abs(table_rise - table_fall) > 0.05 * table_fall


SLOW = characterise.load_corners(["ss_125C_3v00"])[0]


@pytest.mark.parametrize("slew_ns, load_pf", [(10.0, 0.0005), (600.0, 0.1)])
def test_slow_corner_fall_agrees_in_the_mode_of_signoff(inv, slew_ns, load_pf):
    netlist, _, folder = inv
    text = (ROOT / "lib" / "hush__ss_125C_3v00.lib").read_text()
    slews, loads, rows = liberty.read_indexed(text, "hush__inv_1", "Y", "A", "cell_fall")
    table = rows[slews.index(slew_ns)][loads.index(load_pf)]

    ramp_ns = slew_ns / 0.6
    half = SLOW.vdd / 2
    lines = [
        f"inv_1 falling output at {slew_ns} ns and {load_pf} pF, ss_125C_3v00",
        f".lib {KIT} ss",
        f".include {netlist}",
        f".temp {SLOW.temp}",
        ".option gmin=1e-15",
        f"vvpwr vpwr 0 {SLOW.vdd}",
        f"va a 0 pwl(0 0 1n 0 {1 + ramp_ns}n {SLOW.vdd})",
        "x0 vpwr 0 vpwr 0 a y hush__inv_1",
        f"cy y 0 {load_pf}p",
        ".control",
        f"tran 1p {1 + 1.2 * ramp_ns + 20}n 0 {ramp_ns / 2000}n",
        f"meas tran fall trig v(a) val={half} rise=1 targ v(y) val={half} fall=1",
        f"echo {spice.DONE}",
        ".endc",
        ".end",
    ]
    alone = spice.run_lines(folder, f"slow_fall_{slew_ns:g}", lines, ["fall"], spice.KIT_BEHAVIOUR)["fall"] * 1e9
    print(f"inv_1 fall at ss_125C_3v00, {slew_ns} ns and {load_pf} pF: table {table:.4g} ns, alone {alone:.4g} ns")
    assert abs(table - alone) <= max(0.05 * abs(alone), 0.002)
