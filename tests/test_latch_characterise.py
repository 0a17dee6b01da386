import re
from pathlib import Path

import pytest

from hush import characterise, liberty, spice

ROOT = Path(__file__).resolve().parent.parent
LATCH = "hush__srlatch_n_1"
SETTINGS = characterise.load_settings()
TYPICAL = characterise.load_corners([SETTINGS["typical"]])[0]
SLOW = characterise.load_corners(["ss_125C_3v00"])[0]
HEAVIEST = SETTINGS["loads_pf"][-1]
SWING = (SETTINGS["slew_high_pct"] - SETTINGS["slew_low_pct"]) / 100
KIT = spice.kit_library()


@pytest.fixture(scope="module")
def extracted(tmp_path_factory, latch_netlist):
    return tmp_path_factory.mktemp("latch_runs"), latch_netlist


def expanded(corner, netlist: Path, title: str) -> list:
    return [title, *spice.corner_lines(corner.process), f".include {netlist}", f".temp {corner.temp:g}",
            ".option gmin=1e-15", f"vvpwr vpwr 0 {corner.vdd:g}"]


def operating_point(folder, netlist, name: str, nodeset: str) -> dict:
    # one latch with both inputs high and the named nodeset
    lines = expanded(TYPICAL, netlist, f"srlatch_n_1 stored state, {name}")
    lines += [nodeset, f"xdut vpwr 0 vpwr 0 vpwr vpwr q q_n {LATCH}", ".control", "op", "let current = -i(vvpwr)"]
    names = {"sq": "v(xdut.sq)", "sqn": "v(xdut.sqn)", "q": "v(q)", "qn": "v(q_n)"}
    lines += [f"let {name} = {probe}" for name, probe in names.items()]
    lines += [f'echo "{name} = $&{name}"' for name in ["current", *names]]
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    values = spice.run_lines(folder, name, lines, ["current", *names], spice.KIT_BEHAVIOUR)
    print(f"{name}: sq {values['sq']:.4g} V, sqn {values['sqn']:.4g} V, Q {values['q']:.4g} V, "
          f"Q_N {values['qn']:.4g} V, supply {values['current']:.4g} A")
    return values


def guard(values: dict, asked: dict, name: str) -> None:
    characterise.check_state({"sq": values["sq"], "sqn": values["sqn"]}, asked, values["current"], TYPICAL.vdd, name)


INSIDE = characterise.NODESET_INSIDE * TYPICAL.vdd
SET, RESET = {"sq": 1, "sqn": 0}, {"sq": 0, "sqn": 1}


@pytest.mark.parametrize("name, asked", [("inner_set", SET), ("inner_reset", RESET)])
def test_nodeset_on_the_inner_nodes_holds_the_state(extracted, name, asked):
    folder, netlist = extracted
    levels = {node: TYPICAL.vdd - INSIDE if level else INSIDE for node, level in asked.items()}
    values = operating_point(folder, netlist, name, f".nodeset v(xdut.sq)={levels['sq']:g} v(xdut.sqn)={levels['sqn']:g}")
    guard(values, asked, name)


@pytest.mark.parametrize("name, nodeset", [
    # on this netlist a plain op and a nodeset on the outputs both land in the set state, whatever was asked
    ("plain", "* no nodeset"),
    ("outputs", f".nodeset v(q)=0 v(q_n)={TYPICAL.vdd:g}"),
])
def test_state_asked_without_the_inner_nodes_is_refused(extracted, name, nodeset):
    folder, netlist = extracted
    values = operating_point(folder, netlist, name, nodeset)
    with pytest.raises(characterise.CharacteriseError, match="did not hold the state"):
        guard(values, RESET, name)


def test_metastable_point_is_refused_though_the_outputs_look_stored(extracted):
    # design-review finding 14: the output inverters hold Q and Q_N within 10% of the rail there
    folder, netlist = extracted
    middle = 0.4 * TYPICAL.vdd
    values = operating_point(folder, netlist, "metastable", f".nodeset v(xdut.sq)={middle:g} v(xdut.sqn)={middle:g}")
    assert min(values["q"], values["qn"]) > 0.9 * TYPICAL.vdd
    for asked in (SET, RESET):
        with pytest.raises(characterise.CharacteriseError, match="did not hold the state"):
            guard(values, asked, "metastable")
    with pytest.raises(characterise.CharacteriseError, match="not under 1e-06 A"):
        guard({**values, "sq": TYPICAL.vdd, "sqn": 0.0}, SET, "metastable current")


def test_other_output_load_barely_moves_the_set_delay(extracted):
    # S_N to Q_N at ss with Q at no load and at max_capacitance, at the fastest slew where the latch's own delay is least
    folder, netlist = extracted
    vdd, slew = SLOW.vdd, SETTINGS["slews_ns"][0]
    ramp, loads = slew / SWING, SETTINGS["loads_pf"][:3:2]
    lines = expanded(SLOW, netlist, "srlatch_n_1 set delay against the load on the other output")
    lines += [f"vr_n r_n 0 pwl(0 0 1n 0 {1 + ramp}n {vdd:g})",
              f"vs_n s_n 0 pwl(0 {vdd:g} 20n {vdd:g} {20 + ramp}n 0)"]
    for index, load in enumerate(loads):
        for other, other_load in (("bare", 0), ("loaded", HEAVIEST)):
            name = f"{other}{index}"
            lines += [f"x{name} vpwr 0 vpwr 0 s_n r_n q_{name} qn_{name} {LATCH}",
                      f"cq_{name} q_{name} 0 {other_load}p", f"cqn_{name} qn_{name} 0 {load}p"]
    lines += [".control", "tran 5p 40n 0 5p"]
    names = []
    for index in range(len(loads)):
        for other in ("bare", "loaded"):
            lines.append(f"meas tran {other}{index} trig v(s_n) val={vdd / 2:g} fall=1 targ v(qn_{other}{index}) "
                         f"val={vdd / 2:g} fall=1")
            names.append(f"{other}{index}")
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    delays = spice.run_lines(folder, "other_load", lines, names, spice.KIT_BEHAVIOUR)
    for index, load in enumerate(loads):
        bare, loaded = delays[f"bare{index}"], delays[f"loaded{index}"]
        print(f"S_N to Q_N at ss, slew {slew} ns, Q_N at {load} pF: {bare * 1e12:.5g} ps with Q bare, "
              f"{loaded * 1e12:.5g} ps with Q at {HEAVIEST} pF, {(loaded - bare) / bare * 100:+.3f}%")
        assert abs(loaded - bare) < 0.02 * bare


def least_width(pin: str, slew: float) -> float:
    text = (ROOT / "lib" / liberty.file_name(TYPICAL.name)).read_text()
    body = liberty.one(liberty.one(text, rf'cell\s*\("{LATCH}"\)', "typical"), rf'pin\s*\("{pin}"\)', LATCH)
    group = liberty.one(body, r"timing\s*\(\)", pin)
    values = liberty.numbers(re.search(r'fall_constraint\s*\("hush_pulse"\)\s*\{\s*values\s*\("([^"]*)"\)', group).group(1), pin)
    return values[SETTINGS["slews_ns"].index(slew)]


def low_pulse(begin: float, width: float, ramp: float, vdd: float) -> str:
    # the width is taken at 50%, and a pulse shorter than its ramp turns back before the rail
    if width >= ramp:
        points = [(begin, vdd), (begin + ramp, 0), (begin + width, 0), (begin + width + ramp, vdd)]
    else:
        points = [(begin, vdd), (begin + (ramp + width) / 2, vdd / 2 - vdd * width / (2 * ramp)),
                  (begin + width + ramp, vdd)]
    return "pwl(0 " + f"{vdd:g} " + " ".join(f"{time:.6g}n {level:.6g}" for time, level in points) + ")"


def test_pulse_width_sets_the_latch_and_falls_short_below_it(extracted):
    # the typical Liberty widths against a separate deck that loads the kit with .lib
    folder, netlist = extracted
    vdd = TYPICAL.vdd
    cases = [("S_N", "R_N", 0.2), ("R_N", "S_N", 150.0)]
    lines = ["srlatch_n_1 pulses of 0.9 and 1.1 times the Liberty width", f".lib {KIT} {TYPICAL.process}",
             f".include {netlist}", f".temp {TYPICAL.temp:g}", ".option gmin=1e-15", f"vvpwr vpwr 0 {vdd:g}"]
    widths = {}
    for pin, opener, slew in cases:
        ramp, width = slew / SWING, least_width(pin, slew)
        widths[pin] = (slew, width)
        for factor in (0.9, 1.1):
            name = f"{pin.lower()}{round(factor * 10)}"
            pins = {pin: low_pulse(10, factor * width, ramp, vdd), opener: f"pwl(0 0 1n 0 1.1n {vdd:g})"}
            lines += [f"v{name}_{port.lower()} {name}_{port.lower()} 0 {wave}" for port, wave in pins.items()]
            lines += [f"x{name} vpwr 0 vpwr 0 {name}_s_n {name}_r_n {name}_q {name}_qn {LATCH}",
                      f"c{name}_q {name}_q 0 {HEAVIEST}p", f"c{name}_qn {name}_qn 0 {HEAVIEST}p"]
    stop = 10 + max(2 * slew / SWING + 1.1 * width for slew, width in widths.values()) + 100
    lines += [".control", f"tran 50p {stop + 1:.6g}n 0 50p"]
    names = []
    for pin, _, _ in cases:
        for factor in (9, 11):
            for output in ("q", "qn"):
                lines.append(f"meas tran {pin.lower()}{factor}_{output} find v({pin.lower()}{factor}_{output}) at={stop:.6g}n")
                names.append(f"{pin.lower()}{factor}_{output}")
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    levels = spice.run_lines(folder, "pulse", lines, names, spice.KIT_BEHAVIOUR)
    for pin, _, _ in cases:
        slew, width = widths[pin]
        # S_N low sets Q high and R_N low sets Q_N high
        rises, falls = ("q", "qn") if pin == "S_N" else ("qn", "q")
        print(f"{pin} at slew {slew} ns, Liberty width {width:.5g} ns: 0.9 times leaves {rises} at "
              f"{levels[f'{pin.lower()}9_{rises}']:.4g} V, 1.1 times sets it to {levels[f'{pin.lower()}11_{rises}']:.4g} V")
        assert levels[f"{pin.lower()}11_{rises}"] > 0.9 * vdd and levels[f"{pin.lower()}11_{falls}"] < 0.1 * vdd
        assert levels[f"{pin.lower()}9_{rises}"] < 0.1 * vdd and levels[f"{pin.lower()}9_{falls}"] > 0.9 * vdd


@pytest.mark.parametrize("corner_name, output, load", [("tt_025C_3v30", "Q_N", 0.015), ("ss_125C_3v00", "Q", 0.005)])
def test_slow_set_matches_its_table_with_a_fine_step(extracted, corner_name, output, load):
    # signoff's arcs check runs these 600 ns points with a 100 ns largest step, and its figure moves with that step
    folder, netlist = extracted
    corner = characterise.load_corners([corner_name])[0]
    vdd, slew = corner.vdd, 600.0
    ramp, rises = slew / SWING, output == "Q"
    loads = {"Q": HEAVIEST, "Q_N": HEAVIEST, output: load}
    lines = expanded(corner, netlist, f"srlatch_n_1 S_N to {output} at 600 ns")
    lines += [f"vr_n r_n 0 pwl(0 0 1n 0 1.1n {vdd:g})", f"vs_n s_n 0 pwl(0 {vdd:g} 50n {vdd:g} {50 + ramp:g}n 0)",
              f"xdut vpwr 0 vpwr 0 s_n r_n q q_n {LATCH}", f"cq q 0 {loads['Q']}p", f"cq_n q_n 0 {loads['Q_N']}p",
              ".control", f"tran 50p {100 + ramp:g}n 0 50p"]
    edge, first, second = ("rise", 0.2, 0.8) if rises else ("fall", 0.8, 0.2)
    node = output.lower()
    lines += [f"meas tran delay trig v(s_n) val={vdd / 2:g} fall=1 targ v({node}) val={vdd / 2:g} {edge}=1",
              f"meas tran slew trig v({node}) val={first * vdd:g} {edge}=1 targ v({node}) val={second * vdd:g} {edge}=1",
              f"echo {spice.DONE}", ".endc", ".end"]
    alone = spice.run_lines(folder, f"slow_{corner_name}", lines, ["delay", "slew"], spice.KIT_BEHAVIOUR)
    text = (ROOT / "lib" / liberty.file_name(corner_name)).read_text()
    row, column = SETTINGS["slews_ns"].index(slew), SETTINGS["loads_pf"].index(load)
    delay = liberty.read_table(text, LATCH, output, "S_N", f"cell_{edge}")[row][column]
    transition = liberty.read_table(text, LATCH, output, "S_N", f"{edge}_transition")[row][column]
    print(f"S_N to {output} at {corner_name}, 600 ns and {load} pF: delay {delay:.5g} ns in the table, "
          f"{alone['delay'] * 1e9:.5g} ns alone; transition {transition * 1e3:.4g} ps and {alone['slew'] * 1e12:.4g} ps")
    assert alone["delay"] * 1e9 == pytest.approx(delay, rel=0.05)
    assert alone["slew"] * 1e9 == pytest.approx(transition, rel=0.05)


def input_energy(pin: str, edge: str, slew: float) -> float:
    text = (ROOT / "lib" / liberty.file_name(TYPICAL.name)).read_text()
    body = liberty.one(liberty.one(text, rf'cell\s*\("{LATCH}"\)', "typical"), rf'pin\s*\("{pin}"\)', LATCH)
    group = liberty.one(body, r"internal_power\s*\(\)", pin)
    values = re.search(rf'{edge}_power\s*\("hush_input_energy"\)\s*\{{\s*values\s*\("([^"]*)"\)', group).group(1)
    return liberty.numbers(values, pin)[SETTINGS["slews_ns"].index(slew)]


def test_set_energy_and_the_edges_after_it_that_move_nothing_match_a_separate_deck(extracted):
    # S_N sets the latch at 0.2 ns into 5 fF, where Q rises into 0.1 pF and its charge must come off, then rises
    # and falls again with the latch set
    folder, netlist = extracted
    vdd, slew, load = TYPICAL.vdd, 0.2, 0.005
    ramp = slew / SWING
    wave = [(0, vdd), (100, vdd), (100 + ramp, 0), (300, 0), (300 + ramp, vdd), (500, vdd), (500 + ramp, 0)]
    lines = ["srlatch_n_1 energy of a set and of the edges of S_N after it", f".lib {KIT} {TYPICAL.process}",
             f".include {netlist}", f".temp {TYPICAL.temp:g}", ".option gmin=1e-15", f"vvpwr vpwr 0 {vdd:g}",
             f"vr_n r_n 0 pwl(0 0 1n 0 1.1n {vdd:g})",
             "vs_n s_n 0 pwl(" + " ".join(f"{time:g}n {level:g}" for time, level in wave) + ")",
             f"xdut vpwr 0 vpwr 0 s_n r_n q q_n {LATCH}", f"cq q 0 {HEAVIEST}p", f"cq_n q_n 0 {load}p",
             ".control", "tran 10p 700n 0 10p",
             "meas tran set integ i(vvpwr) from=100n to=300n", "meas tran back integ i(vvpwr) from=300n to=500n",
             "meas tran again integ i(vvpwr) from=500n to=700n",
             # a measure named q would hide the node q from the measures after it
             "meas tran set_q find v(q) at=299n", "meas tran held_q find v(q) at=699n",
             f"echo {spice.DONE}", ".endc", ".end"]
    alone = spice.run_lines(folder, "energy", lines, ["set", "back", "again", "set_q", "held_q"],
                           spice.KIT_BEHAVIOUR)
    assert alone["set_q"] > 0.99 * vdd and alone["held_q"] > 0.99 * vdd
    # the latch leaks 2 pW, which over these 200 ns windows is 0.4 aJ and is left in
    set_energy = -alone["set"] * vdd - HEAVIEST * 1e-12 * vdd ** 2
    rise_energy, fall_energy = -alone["back"] * vdd, -alone["again"] * vdd
    text = (ROOT / "lib" / liberty.file_name(TYPICAL.name)).read_text()
    row, column = SETTINGS["slews_ns"].index(slew), SETTINGS["loads_pf"].index(load)
    table = liberty.read_table(text, LATCH, "Q_N", "S_N", "fall_power")[row][column]
    rise, fall = input_energy("S_N", "rise", slew), input_energy("S_N", "fall", slew)
    print(f"S_N to Q_N at {slew} ns and {load} pF: {table * 1e3:.5g} fJ in the table and {fall * 1e3:.5g} fJ of the fall "
          f"of S_N, {set_energy * 1e15:.5g} fJ alone after {HEAVIEST * vdd ** 2 * 1e3:.5g} fJ of Q's load; "
          f"S_N rising {rise * 1e3:.4g} fJ and {rise_energy * 1e15:.4g} fJ; S_N falling with the latch set "
          f"{fall * 1e3:.4g} fJ and {fall_energy * 1e15:.4g} fJ")
    # the output table leaves out the fall of the input, which the input's own group counts at every fall
    assert set_energy * 1e12 == pytest.approx(table + fall, rel=0.03)
    assert rise_energy * 1e12 == pytest.approx(rise, rel=0.05)
    # a fall that set the latch would draw some 330 fJ, five times the entry
    assert fall_energy * 1e12 == pytest.approx(fall, rel=0.03)
