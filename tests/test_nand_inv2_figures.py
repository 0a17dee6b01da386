import subprocess
from pathlib import Path

import pytest

from hush import characterise, compare, liberty, spice

from decks import bench_lines, control_run, extract, oxide_capacitance

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_3v30"
VDD = 3.3
KIT = spice.kit_library()
DC_BENCH = ROOT / "benches" / "hush__schmitt_nand2_1_dc.sp"
STATES = ["a_low_b_low", "a_low_b_high", "a_high_b_low", "a_high_b_high"]
LEVELS = {"a_low_b_low": (0, 0), "a_low_b_high": (0, 1), "a_high_b_low": (1, 0), "a_high_b_high": (1, 1)}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """schmitt_nand2_1, schmitt_inv_1 and schmitt_inv_2 extracted from their committed layouts."""
    folder = tmp_path_factory.mktemp("nand")
    extract(folder, ["hush__schmitt_nand2_1", "hush__schmitt_inv_1", "hush__schmitt_inv_2"])
    return folder


@pytest.fixture(scope="module")
def dc(tmp_path_factory):
    # the runs go to a tmp folder, since build/signoff is shared with other runs
    folder = tmp_path_factory.mktemp("nand_dc")
    result = subprocess.run(["signoff", "sim", "signoff/hush.toml", "schmitt_nand2_1_dc", "-D", "views=.",
                             "--corner", CORNER, "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff sim exited with {result.returncode}:\n{result.stdout}{result.stderr}"
    return spice.sim_figures(result.stdout, "schmitt_nand2_1_dc", CORNER,
                             [f"idd_{state}_pa" for state in STATES] + ["idd_max_pa"])


def test_leakage_of_each_state_agrees_with_a_lone_operating_point(extracted, dc):
    # one copy of the cell in each input state, each with a supply of its own
    lines = [
        "schmitt_nand2_1 leakage in its four input states, one operating point",
        f".lib {KIT} tt",
        f".include {extracted / 'extracted' / 'hush__schmitt_nand2_1.spice'}",
        ".temp 25",
        ".option gmin=1e-15",
        f"vhigh high 0 {VDD}",
    ]
    for state, (a, b) in LEVELS.items():
        lines += [f"vvpwr_{state} vpwr_{state} 0 {VDD}",
                  f"x_{state} vpwr_{state} 0 vpwr_{state} 0 {'high' if a else '0'} {'high' if b else '0'} "
                  f"y_{state} hush__schmitt_nand2_1"]
    lines += [".control", "op"]
    for state in STATES:
        lines += [f"let {state} = -1e12 * i(vvpwr_{state})", f'echo "{state} = $&{state}"']
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    alone = spice.run_lines(extracted, "leakage", lines, STATES)
    for state in STATES:
        print(f"{state} pA, bench and alone: {dc[f'idd_{state}_pa']:.5g} {alone[state]:.5g}")
        assert dc[f"idd_{state}_pa"] == pytest.approx(alone[state], rel=0.02)
    # design-review finding 15: A high with B low is the worst state
    assert max(alone, key=alone.get) == "a_high_b_low"
    assert dc["idd_max_pa"] == pytest.approx(alone["a_high_b_low"], rel=0.02)


@pytest.mark.parametrize("currents", [(5.0, 1.0, 2.0, 3.0), (1.0, 5.0, 3.0, 2.0), (1.0, 2.0, 5.0, 3.0),
                                      (3.0, 2.0, 1.0, 5.0)])
def test_largest_state_is_picked_in_any_order(tmp_path, currents):
    low_low, low_high, high_low, high_high = currents
    lines = [f"set low_low = {low_low}", f"set low_high = {low_high}", f"set high_low = {high_low}",
             f"let idd_a_high_b_high_pa = {high_high}"]
    lines += bench_lines(DC_BENCH, "compose idd_states", "print idd_max_pa")
    values = spice.read_values(control_run(tmp_path, "largest_state", lines), ["idd_max_pa"])
    assert values["idd_max_pa"] == 5.0


def pin_hand(netlist: Path, pin: str) -> tuple:
    """Gate area on the pin times the oxide capacitance, and the extracted wiring of the pin, in F."""
    gates = wiring = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[2] == pin:
            sizes = dict(word.split("=") for word in words[6:])
            model = "nhv_model" if "nfet" in words[5] else "phv_model"
            gates += oxide_capacitance(model) * float(sizes["w"]) * float(sizes["l"])
        elif words and words[0].startswith("Cw") and pin in words[1:3]:
            wiring += float(words[3])
    return gates, wiring


def test_capacitance_of_b_near_its_gate_area(extracted):
    # B carries only MNB and MPB, a little over half the gate area of A, so a
    # swapped pin or a factor of 2 falls outside the bounds
    netlist = extracted / "extracted" / "hush__schmitt_nand2_1.spice"
    typical = (ROOT / "lib" / "hush__tt_025C_3v30.lib").read_text()
    cell = liberty.one(typical, r'cell\s*\("hush__schmitt_nand2_1"\)', "typical library")
    hands = {}
    for pin in ("A", "B"):
        gates, wiring = pin_hand(netlist, pin)
        hands[pin] = (gates + wiring) * 1e12
        body = liberty.one(cell, rf'pin\s*\("{pin}"\)', "hush__schmitt_nand2_1")
        for figure in ("rise_capacitance", "fall_capacitance"):
            value = float(compare.attribute(body, figure, f"pin {pin}"))
            print(f"pin {pin} {figure} fF: hand {hands[pin] * 1e3:.4g}, Liberty {value * 1e3:.4g}")
            assert 0.75 * hands[pin] < value < 1.33 * hands[pin], (pin, figure, value, hands[pin])
    assert hands["A"] > 1.5 * hands["B"]


def test_schmitt_inv_2_drives_twice_schmitt_inv_1(extracted):
    # output current with the output held at half the supply, the input at
    # each rail; every device of schmitt_inv_2 is two fingers of schmitt_inv_1's
    lines = [
        "schmitt_inv_1 and schmitt_inv_2 output current into a held output",
        f".lib {KIT} tt",
        f".include {extracted / 'extracted' / 'hush__schmitt_inv_1.spice'}",
        f".include {extracted / 'extracted' / 'hush__schmitt_inv_2.spice'}",
        ".temp 25",
        f"vvpwr vpwr 0 {VDD}",
        f"vhigh high 0 {VDD}",
    ]
    for cell in ("1", "2"):
        for level, gate in (("high", "high"), ("low", "0")):
            name = f"{cell}_{level}"
            lines += [f"vy_{name} y_{name} 0 {VDD / 2}",
                      f"x_{name} vpwr 0 vpwr 0 {gate} y_{name} hush__schmitt_inv_{cell}"]
    lines += [".control", "op"]
    names = []
    for cell in ("1", "2"):
        for level in ("high", "low"):
            name = f"sink_{cell}_{level}"
            # the held output's source delivers what the cell sinks
            lines += [f"let {name} = -i(vy_{cell}_{level})", f'echo "{name} = $&{name}"']
            names.append(name)
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    currents = spice.run_lines(extracted, "drive", lines, names)
    # with A high the cell sinks current from the held output, with A low it sources it
    pull_down = currents["sink_2_high"] / currents["sink_1_high"]
    pull_up = currents["sink_2_low"] / currents["sink_1_low"]
    print(f"output current uA at VDD/2, schmitt_inv_1 and schmitt_inv_2: pull-down {currents['sink_1_high'] * 1e6:.4g}"
          f" {currents['sink_2_high'] * 1e6:.4g}, pull-up {-currents['sink_1_low'] * 1e6:.4g}"
          f" {-currents['sink_2_low'] * 1e6:.4g}; ratios {pull_down:.3f} {pull_up:.3f}")
    assert currents["sink_1_high"] > 0 > currents["sink_1_low"]
    assert 1.8 < pull_down < 2.2
    assert 1.8 < pull_up < 2.2


def fine_step(folder: Path, netlist: Path, corner: tuple, slew_ns: float, load_pf: float, input_rises: bool) -> dict:
    """Delay and output transition of schmitt_inv_2 at one table point, from a run whose step is held to 0.1 ns."""
    process, vdd, temp = corner
    ramp_ns = slew_ns / 0.6
    start_ns = 10.0
    low, high = (0, vdd) if input_rises else (vdd, 0)
    edge, out_edge = ("rise", "fall") if input_rises else ("fall", "rise")
    first, second = (0.8 * vdd, 0.2 * vdd) if input_rises else (0.2 * vdd, 0.8 * vdd)
    lines = [
        f"schmitt_inv_2 at a {slew_ns} ns input slew and {load_pf} pF, 0.1 ns step",
        *spice.corner_lines(process),
        f".include {netlist}",
        f".temp {temp}",
        ".option gmin=1e-15",
        f"vvpwr vpwr 0 {vdd}",
        f"va a 0 pwl(0 {low} {start_ns}n {low} {start_ns + ramp_ns}n {high})",
        "xinv vpwr 0 vpwr 0 a y hush__schmitt_inv_2",
        f"cy y 0 {load_pf}p",
        ".control",
        f"tran 10p {start_ns + ramp_ns * 0.75}n 0 0.1n",
        f"meas tran delay trig v(a) val={0.5 * vdd} {edge}=1 targ v(y) val={0.5 * vdd} {out_edge}=1",
        f"meas tran transition trig v(y) val={first} {out_edge}=1 targ v(y) val={second} {out_edge}=1",
        f"echo {spice.DONE}",
        ".endc",
        ".end",
    ]
    name = f"fine_{process}_{edge}"
    return spice.run_lines(folder, name, lines, ["delay", "transition"], spice.KIT_BEHAVIOUR)


# Signoff's arcs check runs these points with a largest step of about 420 ns,
# and its figure moves with that step, so runs with a 0.1 ns step stand in
# here. The rise at ss_125C_3v00 is on signoff/pending.
@pytest.mark.parametrize("corner, load_pf, input_rises", [
    ("tt_025C_3v30", 0.1, True),
    ("ss_125C_3v00", 0.002, True),
    ("ss_125C_3v00", 0.002, False),
])
def test_slowest_slew_table_points_agree_with_a_fine_step_run(extracted, corner, load_pf, input_rises):
    settings = characterise.load_settings()
    slew_ns = 2500.0
    row, column = settings["slews_ns"].index(slew_ns), settings["loads_pf"].index(load_pf)
    [found] = characterise.load_corners([corner])
    text = (ROOT / "lib" / f"hush__{corner}.lib").read_text()
    out_edge = "fall" if input_rises else "rise"
    delay = liberty.read_table(text, "hush__schmitt_inv_2", "Y", "A", f"cell_{out_edge}")[row][column]
    transition = liberty.read_table(text, "hush__schmitt_inv_2", "Y", "A", f"{out_edge}_transition")[row][column]
    fine = fine_step(extracted, extracted / "extracted" / "hush__schmitt_inv_2.spice",
                     (found.process, found.vdd, found.temp), slew_ns, load_pf, input_rises)
    print(f"schmitt_inv_2 at {corner}, {slew_ns} ns and {load_pf} pF, Y {out_edge}, table and 0.1 ns run:"
          f" delay {delay:.5g} {fine['delay'] * 1e9:.5g} ns, transition {transition:.4g} {fine['transition'] * 1e9:.4g} ns")
    assert delay == pytest.approx(fine["delay"] * 1e9, rel=0.05)
    assert transition == pytest.approx(fine["transition"] * 1e9, rel=0.05)
