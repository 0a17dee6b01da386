import argparse
import json
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from hush import liberty, library, spice, verilog

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ROOT / "cells" / "characterisation.toml"
LIMITS = ROOT / "signoff" / "hush.limits.toml"
START_NS = 0.2
SETTLED_PCT = 1.0
# A stored state of a latch is accepted only with its nodes this near their
# rails and its supply current under this, since an op does not choose the
# state and can land on the metastable point.
STATE_RAIL_PCT = 10.0
STATE_CURRENT_A = 1e-6
# The latch's fastest output edge takes 0.16 ns, so its runs hold the step to
# 10 ps at least, where inv_1 needs 1 ps. A bisection trial decides only
# whether the latch set, and a slow ramp takes a thousandth of it as its step.
LATCH_STEP_NS = 0.01
PULSE_STEP_SHARE = 1000
# An edge of a latch input that moves no output moves a charge of some 20 fC.
# At an input transition of 10 us a 5000th of the ramp as the step put the
# rise 20% off the figure of a 100000th, and a 20000th put it 6% off.
IDLE_STEP_SHARE = 20000
# Newton from a nodeset on the rails themselves failed at ss_125C_3v00, and
# gmin stepping then found the metastable point, so the nodeset lies inside
NODESET_INSIDE = 0.05
# a 10 us ramp puts edges near 30 us, where 6 digits would merge points 33 ps apart
TIME_DIGITS = 10

SETTING_KEYS = {
    "corners": list, "typical": str, "gmin": float, "slews_ns": list, "loads_pf": list,
    "delay_pct": (int, float), "slew_low_pct": (int, float), "slew_high_pct": (int, float),
    "capacitance_slew_ns": (int, float), "verilog_slew_ns": (int, float), "verilog_load_pf": (int, float),
    "settle_ns": (int, float), "settle_ns_per_pf": (int, float),
    "pulse_steps": int, "pulse_top_ns": (int, float), "pulse_margin_pct": (int, float),
}


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_toml(path: Path, what: str) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def load_settings(path=SETTINGS) -> dict:
    settings = read_toml(path, "settings file")
    for key, kind in SETTING_KEYS.items():
        if key not in settings:
            raise CharacteriseError(f"{path}: missing key {key}")
        if isinstance(settings[key], bool) or not isinstance(settings[key], kind):
            raise CharacteriseError(f"{path}: {key} = {settings[key]!r} has the wrong type")
    unknown = sorted(set(settings) - set(SETTING_KEYS))
    if unknown:
        raise CharacteriseError(f"{path}: unknown key {', '.join(unknown)}")

    for key in ("slews_ns", "loads_pf"):
        grid = settings[key]
        if len(grid) < 2 or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in grid):
            raise CharacteriseError(f"{path}: {key} must hold two numbers or more")
        if grid[0] <= 0 or any(later <= earlier for earlier, later in zip(grid, grid[1:])):
            raise CharacteriseError(f"{path}: {key} must be positive and rising")
    for key, grid in (("capacitance_slew_ns", "slews_ns"), ("verilog_slew_ns", "slews_ns"),
                      ("verilog_load_pf", "loads_pf")):
        if settings[key] not in settings[grid]:
            raise CharacteriseError(f"{path}: {key} = {settings[key]} is not a point of {grid}")
    if not 0 < settings["slew_low_pct"] < settings["delay_pct"] < settings["slew_high_pct"] < 100:
        raise CharacteriseError(f"{path}: thresholds must rise from slew_low_pct through delay_pct to slew_high_pct")
    if settings["typical"] not in settings["corners"]:
        raise CharacteriseError(f"{path}: typical corner {settings['typical']} is not in corners")
    if settings["pulse_steps"] < 1 or settings["pulse_top_ns"] <= 0:
        raise CharacteriseError(f"{path}: pulse_steps and pulse_top_ns must be positive")
    # signoff's arcs check requires the latch to fail 30% short of the width, so the margin stays well inside that
    if not 0 <= settings["pulse_margin_pct"] <= 10:
        raise CharacteriseError(f"{path}: pulse_margin_pct = {settings['pulse_margin_pct']} is not from 0 to 10")
    return settings


def load_corners(names: list, limits=LIMITS) -> list:
    entries = {entry.get("name"): entry for entry in read_toml(limits, "limits file").get("corner", [])}
    corners = []
    for name in names:
        if name not in entries:
            raise CharacteriseError(f"{limits}: no [[corner]] named {name}")
        entry = entries[name]
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharacteriseError(f"{limits}: corner {name} has no {', '.join(missing)}")
        try:
            corners.append(Corner(name, str(entry["process"]), float(entry["vdd"]), float(entry["temp"])))
        except (TypeError, ValueError):
            raise CharacteriseError(f"{limits}: corner {name} has a supply or temperature that is not a number") from None
    return corners


@dataclass(frozen=True)
class Step:
    arc: int
    side: int
    slew: int
    load: int

    def key(self, figure: str, edge: str) -> str:
        return f"{figure}_{self.arc}_{self.side}_{edge}_{self.slew}_{self.load}"


def timing(settings: dict, slew_ns: float, load_pf: float, least_step_ns: float = 0.001) -> dict:
    swing = (settings["slew_high_pct"] - settings["slew_low_pct"]) / 100
    ramp = slew_ns / swing
    window = ramp + settings["settle_ns"] + settings["settle_ns_per_pf"] * load_pf
    rise = START_NS
    fall = rise + window
    stop = fall + window
    # a slow sensor ramp takes a longer step, and the deck's tight trtol still resolves the output edge
    step = min(max(0.02, ramp / 5000), max(least_step_ns, (ramp + 15 * load_pf) / 40))
    return {"ramp": ramp, "rise": rise, "fall": fall, "stop": stop, "step": step}


def pwl(points: list, digits: int = 6) -> str:
    return "[ " + " ".join(f"{time:.{digits}g} {level:.6g}" for time, level in points) + " ]"


def constant(level: float) -> str:
    return pwl([(0, level), (1, level)])


def node(pin: str) -> str:
    return {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}.get(pin, pin.lower())


def preamble(cell: str, corner: Corner, settings: dict, netlist: Path, cdl_dir: Path) -> list:
    ports = library.ports(cell, cdl_dir)
    lines = [f"{cell} at {corner.name}, written by hush/characterise.py"]
    lines += spice.corner_lines(corner.process)
    lines += [
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        # gmin on an .option line outlives reset, where option in .control would not
        f".option gmin={settings['gmin']:g}",
        # trtol 0.1 keeps a Schmitt output's 0.1 ns edge within 3% under a 10 us input ramp
        ".option trtol=0.1",
        f"vvpwr vpwr 0 {corner.vdd:g}",
        f"xdut {' '.join(node(port) for port in ports)} {cell}",
    ]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in library.inputs(cell, cdl_dir)]
    return lines


def deck(cell: str, arcs: list, corner: Corner, settings: dict, netlist: Path, cdl_dir: Path) -> tuple:
    pins = library.inputs(cell, cdl_dir)
    vdd = corner.vdd
    lines = preamble(cell, corner, settings, netlist, cdl_dir)
    lines += [f"c{pin.lower()} {pin.lower()} 0 1e-15" for pin in library.cell(cell).outputs]
    lines += [".control", "set num_threads=1"]
    expected = []
    plan = {"leakage": [], "steps": []}

    # leakage in every static input state
    for index, state in enumerate(library.states(pins)):
        for pin, level in state.items():
            lines.append(f"alter @v{pin.lower()}[pwl] = {constant(level * vdd)}")
        name = f"leak_{index}"
        lines += ["op", f"let {name} = -i(vvpwr)", f'echo "{name} = $&{name}"']
        expected.append(name)
        plan["leakage"].append({"name": name, "state": state})

    # every arc at every grid point, input rising then falling
    low = settings["slew_low_pct"] / 100 * vdd
    middle = settings["delay_pct"] / 100 * vdd
    high = settings["slew_high_pct"] / 100 * vdd
    # pin capacitance comes from the first arc of each input, at its first side state
    first_arc = {}
    for arc_index, arc in enumerate(arcs):
        first_arc.setdefault(arc["input"], arc_index)

    for arc_index, arc in enumerate(arcs):
        if arc["sense"] == "non_unate":
            raise CharacteriseError(f"{cell}: arc {arc['input']} to {arc['output']} is non-unate, which is not characterised")
        pin, output = arc["input"].lower(), arc["output"].lower()
        rises = arc["sense"] == "positive_unate"
        for side_index, side in enumerate(arc["sides"]):
            for other, level in side.items():
                lines.append(f"alter @v{other.lower()}[pwl] = {constant(level * vdd)}")
            for slew_index, slew in enumerate(settings["slews_ns"]):
                for load_index, load in enumerate(settings["loads_pf"]):
                    step = Step(arc_index, side_index, slew_index, load_index)
                    times = timing(settings, slew, load)
                    ramp, rise, fall, stop = (times[key] * 1e-9 for key in ("ramp", "rise", "fall", "stop"))
                    wave = [(0, 0), (rise, 0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0), (stop, 0)]
                    lines += [
                        f"alter c{output} {load * 1e-12:.6g}",
                        f"alter @v{pin}[pwl] = {pwl(wave)}",
                        # the run goes on past the last window so that its level probe lies inside
                        f"tran {times['step'] * 1e-9:.4g} {stop + START_NS * 1e-9:.6g} 0 {times['step'] * 1e-9:.4g}",
                    ]
                    for edge, start, end, pin_edge, out_rises in (
                        ("r", rise, fall, "rise", rises), ("f", fall, stop, "fall", not rises)
                    ):
                        out_edge = "rise" if out_rises else "fall"
                        first, second = (low, high) if out_rises else (high, low)
                        names = {figure: step.key(figure, edge) for figure in ("d", "t", "e", "v")}
                        lines += [
                            f"meas tran {names['d']} trig v({pin}) val={middle:.6g} {pin_edge}=1 "
                            f"targ v({output}) val={middle:.6g} {out_edge}=1",
                            f"meas tran {names['t']} trig v({output}) val={first:.6g} {out_edge}=1 "
                            f"targ v({output}) val={second:.6g} {out_edge}=1",
                            f"meas tran {names['e']} integ i(vvpwr) from={start:.6g} to={end:.6g}",
                            f"meas tran {names['v']} find v({output}) at={end:.6g}",
                        ]
                        expected += names.values()
                        if (first_arc[arc["input"]] == arc_index and side_index == 0 and load_index == 0
                                and slew == settings["capacitance_slew_ns"]):
                            names["q"] = step.key("q", edge)
                            lines.append(f"meas tran {names['q']} integ i(v{pin}) from={start:.6g} to={end:.6g}")
                            expected.append(names["q"])
                        plan["steps"].append({**asdict(step), "edge": edge, "output_rises": out_rises,
                                              "window_s": end - start, "names": names})
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", expected, plan


def leakage_states(plan: dict, values: dict, vdd: float) -> list:
    result = []
    for item in plan["leakage"]:
        current = values[item["name"]]
        result.append({"when": library.when(item["state"]), "state": item["state"],
                       "current_a": current, "power_w": current * vdd})
    return result


def pin_capacitance(charge: float, edge: str, vdd: float, where: str) -> tuple:
    # the source delivers charge into the pin on a rising input, so i(v) integrates negative
    capacitance = (-charge if edge == "r" else charge) / vdd * 1e12
    if capacitance <= 0:
        raise CharacteriseError(f"{where} takes {capacitance:.4g} pF, not a positive charge")
    return ("rise_capacitance" if edge == "r" else "fall_capacitance"), capacitance


def tables(cell: str, arcs: list, corner: Corner, settings: dict, plan: dict, values: dict, leakage: list):
    slews, loads = settings["slews_ns"], settings["loads_pf"]
    vdd = corner.vdd
    worst_leakage = max(item["current_a"] for item in leakage)
    results = [{"input": arc["input"], "output": arc["output"], "sense": arc["sense"],
                **{figure: [[None] * len(loads) for _ in slews] for figure in
                   ("cell_rise", "rise_transition", "rise_energy", "cell_fall", "fall_transition", "fall_energy")}}
               for arc in arcs]
    pins = {}

    for step in plan["steps"]:
        names, edge = step["names"], "rise" if step["output_rises"] else "fall"
        at = f"{cell} at {corner.name}, {step['edge']} edge, slew {slews[step['slew']]} ns, load {loads[step['load']]} pF"
        final = values[names["v"]]
        rail = vdd if step["output_rises"] else 0.0
        if abs(final - rail) > SETTLED_PCT / 100 * vdd:
            raise CharacteriseError(f"{at}: output ends at {final:.4g} V, not within {SETTLED_PCT}% of {rail:g} V")
        transition = values[names["t"]]
        if transition <= 0:
            raise CharacteriseError(f"{at}: transition {transition:.4g} s is not positive")

        # energy drawn from VPWR, less leakage and, on a rising output, the charge put on the load
        load = loads[step["load"]] * 1e-12
        energy = -values[names["e"]] * vdd - worst_leakage * vdd * step["window_s"]
        if step["output_rises"]:
            energy -= load * vdd * vdd

        arc = results[step["arc"]]
        row, column = step["slew"], step["load"]
        for figure, value in ((f"cell_{edge}", values[names["d"]] * 1e9),
                              (f"{edge}_transition", transition * 1e9),
                              (f"{edge}_energy", energy * 1e12)):
            # the worst side state sets each entry
            held = arc[figure][row][column]
            arc[figure][row][column] = value if held is None else max(held, value)

        if "q" in names:
            key, capacitance = pin_capacitance(values[names["q"]], step["edge"], vdd, f"{at}: pin {arc['input']}")
            pins.setdefault(arc["input"], {})[key] = capacitance

    for arc in results:
        for figure, table in arc.items():
            if isinstance(table, list) and any(value is None for row in table for value in row):
                raise CharacteriseError(f"{cell} at {corner.name}: table {figure} of {arc['input']} to {arc['output']} has gaps")
    return results, pins


def check_state(levels: dict, expected: dict, current: float, vdd: float, where: str) -> None:
    """Refuse an operating point of a latch that is not the stored state that its nodeset asked for."""
    if len(set(expected.values())) != 2:
        raise CharacteriseError(f"{where}: the asked state {expected} does not put the nodes at opposite rails")
    limit = STATE_RAIL_PCT / 100 * vdd
    for node, level in expected.items():
        rail = vdd if level else 0.0
        if abs(levels[node] - rail) > limit:
            raise CharacteriseError(f"{where}: {node} = {levels[node]:.4g} V is not within {STATE_RAIL_PCT:g}% of "
                                    f"{rail:g} V, so the latch did not hold the state")
    if current >= STATE_CURRENT_A:
        raise CharacteriseError(f"{where}: the supply draws {current:.4g} A, not under {STATE_CURRENT_A:g} A, "
                                "so the latch did not hold the state")


def nodeset(level: int, vdd: float) -> float:
    return vdd * (1 - NODESET_INSIDE) if level else vdd * NODESET_INSIDE


def openers(described, pins: list, state: dict) -> list:
    """The inputs whose low level, with the others high, sets the state."""
    return [pin for pin in pins
            if library.next_state(described, {other: int(other != pin) for other in pins}) == state]


def latch_deck(cell: str, arcs: list, corner: Corner, settings: dict, netlist: Path, cdl_dir: Path) -> tuple:
    described = library.cell(cell)
    pins = library.inputs(cell, cdl_dir)
    outputs = described.outputs
    vdd = corner.vdd
    slews, loads = settings["slews_ns"], settings["loads_pf"]
    heaviest = loads[-1]
    swing = (settings["slew_high_pct"] - settings["slew_low_pct"]) / 100
    low, middle, high = (settings[key] / 100 * vdd for key in ("slew_low_pct", "delay_pct", "slew_high_pct"))
    fast = slews[0] / swing
    quiet = settings["settle_ns"]
    settle = settings["settle_ns"] + settings["settle_ns_per_pf"] * heaviest
    held = library.leakage_states(described, pins)

    # each pin's arcs start where the one before left the latch, and the first pin's where some input sets it
    for pin, following in zip(pins, pins[1:]):
        if openers(described, pins, described.starts[following]) != [pin]:
            raise CharacteriseError(f"{cell}: {pin} low does not leave the state from which {following} starts")
    first = openers(described, pins, described.starts[pins[0]])
    if len(first) != 1:
        raise CharacteriseError(f"{cell}: no single input sets the state from which {pins[0]} starts")

    # A nodeset line holds one level per node, so each leakage state moves it
    # with alterparam and reset, and the sources are set again after.
    lines = preamble(cell, corner, settings, netlist, cdl_dir)
    lines.append(".param " + " ".join(f"{node}_level={nodeset(level, vdd):g}" for node, level in held[0]["nodes"].items()))
    lines.append(".nodeset " + " ".join(f"v(xdut.{node})={{{node}_level}}" for node in described.nodes))
    lines += [f"c{output.lower()} {output.lower()} 0 1e-15" for output in outputs]
    lines += [".control", "set num_threads=1"]
    expected = []
    plan = {"leakage": [], "steps": [], "pins": [], "idle": [], "pulses": []}

    # leakage in each stored and each set state
    for index, item in enumerate(held):
        lines += [f"alterparam {node}_level={nodeset(level, vdd):g}" for node, level in item["nodes"].items()]
        lines.append("reset")
        lines += [f"alter @v{pin.lower()}[pwl] = {constant(level * vdd)}" for pin, level in item["inputs"].items()]
        names = {"current": f"leak_{index}", **{node: f"{node}_{index}" for node in described.nodes}}
        lines += ["op", f"let {names['current']} = -i(vvpwr)"]
        lines += [f"let {names[node]} = v(xdut.{node})" for node in described.nodes]
        lines += [f'echo "{name} = $&{name}"' for name in names.values()]
        expected += names.values()
        plan["leakage"].append({**item, "names": names})

    lines.append("save " + " ".join([f"v({name.lower()})" for name in pins + outputs]
                                    + [f"v{pin.lower()}#branch" for pin in pins] + ["vvpwr#branch"]))

    # the outputs after each input's fall, and those that it takes high
    after = {}
    for pin in pins:
        state = library.next_state(described, {other: int(other != pin) for other in pins})
        after[pin] = {output: int(library.evaluate(function, state)) for output, function in described.functions.items()}
    raised = {pin: [arc["output"] for arc in arcs if arc["input"] == pin and arc["output_edge"] == "rise"] for pin in pins}

    # Every grid point runs once per output, that output at the grid load and
    # the other at the largest. The input that sets the first pin's start
    # state is low when the run starts, so that the operating point needs no
    # nodeset, and each pin then falls and rises in turn. A rising input moves
    # no output, so it takes the fastest ramp of the grid and a short settling
    # time, apart from the slew at which the pin capacitance is measured. Every
    # fall settles both outputs, since its energy counts the charge of both.
    for slew_index, slew in enumerate(slews):
        ramp = slew / swing
        measured = slew == settings["capacitance_slew_ns"]
        back = ramp if measured else fast
        for load_index, load in enumerate(loads):
            step_ns = timing(settings, slew, load, LATCH_STEP_NS)["step"]
            edges, time = {}, START_NS + fast + quiet
            for pin in pins:
                last = pin == pins[-1]
                rise = time + ramp + settle
                edges[pin] = (time, rise, rise + back + quiet if measured or not last else rise)
                time = edges[pin][2]
            stop = time
            for pin in pins:
                fall, rise, _ = edges[pin]
                opening = [(0, 0), (START_NS, 0), (START_NS + fast, vdd)] if pin == first[0] else [(0, vdd)]
                wave = opening + [(fall, vdd), (fall + ramp, 0), (rise, 0), (rise + back, vdd)]
                lines.append(f"alter @v{pin.lower()}[pwl] = {pwl([(at * 1e-9, level) for at, level in wave], TIME_DIGITS)}")

            for output in outputs:
                held = {other: load if other == output else heaviest for other in outputs}
                lines += [f"alter c{other.lower()} {held[other] * 1e-12:.6g}" for other in outputs]
                lines.append(f"tran {step_ns * 1e-9:.4g} {(stop + START_NS) * 1e-9:.10g} 0 {step_ns * 1e-9:.4g}")
                for arc_index, arc in enumerate(arcs):
                    if arc["output"] != output:
                        continue
                    pin, out, edge = arc["input"].lower(), output.lower(), arc["output_edge"]
                    begin, end = (at * 1e-9 for at in edges[arc["input"]][:2])
                    first_level, second_level = (low, high) if edge == "rise" else (high, low)
                    step = Step(arc_index, 0, slew_index, load_index)
                    names = {figure: step.key(figure, "f") for figure in ("d", "t", "v", "e")}
                    others = {step.key(f"o{index}", "f"): other for index, other in enumerate(outputs) if other != output}
                    lines += [
                        f"meas tran {names['d']} trig v({pin}) val={middle:.6g} td={begin:.10g} fall=1 "
                        f"targ v({out}) val={middle:.6g} td={begin:.10g} {edge}=1",
                        f"meas tran {names['t']} trig v({out}) val={first_level:.6g} td={begin:.10g} {edge}=1 "
                        f"targ v({out}) val={second_level:.6g} td={begin:.10g} {edge}=1",
                        f"meas tran {names['v']} find v({out}) at={end:.10g}",
                        f"meas tran {names['e']} integ i(vvpwr) from={begin:.10g} to={end:.10g}",
                    ]
                    lines += [f"meas tran {name} find v({other.lower()}) at={end:.10g}" for name, other in others.items()]
                    expected += [*names.values(), *others]
                    plan["steps"].append({**asdict(step), "output_rises": edge == "rise", "names": names,
                                          "others": {name: after[arc["input"]][other] for name, other in others.items()},
                                          "window_s": end - begin,
                                          "charged_pf": sum(held[other] for other in raised[arc["input"]])})
                if measured and load_index == 0 and output == outputs[0]:
                    for pin in pins:
                        fall, rise, end = edges[pin]
                        for edge, begin, finish in (("f", fall, rise), ("r", rise, end)):
                            name = f"q_{pin.lower()}_{edge}"
                            lines.append(f"meas tran {name} integ i(v{pin.lower()}) from={begin * 1e-9:.10g} to={finish * 1e-9:.10g}")
                            expected.append(name)
                            plan["pins"].append({"pin": pin, "edge": edge, "name": name})
                lines.append("destroy all")

    # The edges of each input that move no output, at every grid slew with
    # both outputs at the largest load. Each pin falls with the fastest ramp,
    # which sets its state, then rises and falls again with the ramp of the
    # slew, which leaves that state as it is, and rises with the fastest ramp
    # before the next pin starts. The supply's charge over each slow edge and
    # a settling time gives its energy.
    lines += [f"alter c{output.lower()} {heaviest * 1e-12:.6g}" for output in outputs]
    for slew_index, slew in enumerate(slews):
        ramp = slew / swing
        step_ns = min(timing(settings, slew, heaviest, LATCH_STEP_NS)["step"], max(LATCH_STEP_NS, ramp / IDLE_STEP_SHARE))
        edges, time = {}, START_NS + fast + quiet
        for pin in pins:
            rise = time + fast + settle
            again = rise + ramp + quiet
            back = again + ramp + quiet
            edges[pin] = {"set": time, "r": (rise, again), "f": (again, back), "back": back}
            time = back + fast + quiet
        for pin in pins:
            times = edges[pin]
            opening = [(0, 0), (START_NS, 0), (START_NS + fast, vdd)] if pin == first[0] else [(0, vdd)]
            wave = opening + [(times["set"], vdd), (times["set"] + fast, 0), (times["r"][0], 0),
                              (times["r"][0] + ramp, vdd), (times["f"][0], vdd), (times["f"][0] + ramp, 0),
                              (times["back"], 0), (times["back"] + fast, vdd)]
            lines.append(f"alter @v{pin.lower()}[pwl] = {pwl([(at * 1e-9, level) for at, level in wave], TIME_DIGITS)}")
        lines.append(f"tran {step_ns * 1e-9:.4g} {(time + START_NS) * 1e-9:.10g} 0 {step_ns * 1e-9:.4g}")
        for pin_index, pin in enumerate(pins):
            for edge in ("r", "f"):
                begin, end = (at * 1e-9 for at in edges[pin][edge])
                name = f"e{edge}_{pin_index}_{slew_index}"
                probes = {f"{name}_{index}": output for index, output in enumerate(outputs)}
                lines.append(f"meas tran {name} integ i(vvpwr) from={begin:.10g} to={end:.10g}")
                lines += [f"meas tran {probe} find v({output.lower()}) at={end:.10g}" for probe, output in probes.items()]
                expected += [name, *probes]
                plan["idle"].append({"pin": pin, "edge": edge, "slew": slew_index, "name": name, "window_s": end - begin,
                                     "levels": {probe: after[pin][output] for probe, output in probes.items()}})
        lines.append("destroy all")

    # The least low pulse on each pin that sets the latch, by bisection from
    # its start state with both outputs at the largest load. The shell
    # variables lo and hi hold the bracket across the plots of the runs, and
    # each run ends a settling time after its pulse.
    begin = START_NS + fast + quiet
    for pin_index, pin in enumerate(pins):
        opener = openers(described, pins, described.starts[pin])
        rising = [arc["output"] for arc in arcs if arc["input"] == pin and arc["output_edge"] == "rise"]
        if len(opener) != 1 or len(rising) != 1:
            raise CharacteriseError(f"{cell}: {pin} needs one input that sets its start state and one output that it sets high")
        source = f"@v{pin.lower()}[pwl]"
        for other in pins:
            if other != pin:
                wave = [(0, 0), (START_NS, 0), (START_NS + fast, vdd)] if other == opener[0] else [(0, vdd), (1, vdd)]
                lines.append(f"alter @v{other.lower()}[pwl] = {pwl([(at * 1e-9, level) for at, level in wave], TIME_DIGITS)}")
        for slew_index, slew in enumerate(slews):
            ramp = slew / swing
            top = ramp + settings["pulse_top_ns"]
            step_ns = max(timing(settings, slew, heaviest, LATCH_STEP_NS)["step"], ramp / PULSE_STEP_SHARE)
            ramp_s, begin_s = ramp * 1e-9, begin * 1e-9
            lines += ["set lo = 0", f"set hi = {top * 1e-9:.10g}"]
            trials = []
            for trial in range(settings["pulse_steps"] + 1):
                names = {"width": f"pw_{pin_index}_{slew_index}_{trial}",
                         **{output: f"pv_{pin_index}_{slew_index}_{trial}_{index}" for index, output in enumerate(outputs)}}
                # a pulse shorter than its ramp turns back before the rail, and its width is still taken at 50%
                lines += [
                    f"let pulse = {top * 1e-9:.10g}" if trial == 0 else "let pulse = ($lo + $hi) / 2",
                    'set width = "$&pulse"',
                    f"let finish = {begin_s:.10g} + pulse + {(ramp + settle) * 1e-9:.10g}",
                    'set finish = "$&finish"',
                    f"let until = finish + {START_NS * 1e-9:.10g}",
                    'set until = "$&until"',
                    f"if pulse >= {ramp_s:.10g}",
                    f"let ta = {begin_s:.10g} + {ramp_s:.10g}",
                    f"let tb = {begin_s:.10g} + pulse",
                    f"let tc = tb + {ramp_s:.10g}",
                    f"alter {source} = [ 0 {vdd:g} {begin_s:.10g} {vdd:g} $&ta 0 $&tb 0 $&tc {vdd:g} ]",
                    "else",
                    f"let ta = {begin_s:.10g} + ({ramp_s:.10g} + pulse) / 2",
                    f"let va = {vdd / 2:g} - {vdd:g} * pulse / (2 * {ramp_s:.10g})",
                    f"let tc = {begin_s:.10g} + pulse + {ramp_s:.10g}",
                    f"alter {source} = [ 0 {vdd:g} {begin_s:.10g} {vdd:g} $&ta $&va $&tc {vdd:g} ]",
                    "end",
                    f"tran {step_ns * 1e-9:.4g} $until 0 {step_ns * 1e-9:.4g}",
                    f'echo "{names["width"]} = $width"',
                ]
                lines += [f"meas tran {names[output]} find v({output.lower()}) at=$finish" for output in outputs]
                lines += [f"if {names[rising[0]]} > {middle:.6g}", 'set hi = "$width"', "else", 'set lo = "$width"', "end",
                          "destroy all"]
                expected += names.values()
                trials.append(names)
            plan["pulses"].append({"pin": pin, "slew": slew_index, "output": rising[0], "top_ns": top, "trials": trials})
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", expected, plan


def latch_leakage(cell: str, plan: dict, values: dict, vdd: float) -> list:
    described = library.cell(cell)
    result = []
    for item in plan["leakage"]:
        names = item["names"]
        levels = {node: values[names[node]] for node in described.nodes}
        current = values[names["current"]]
        where = f"{cell} with {library.when(item['inputs'])} holding {library.when(item['nodes'])}"
        check_state(levels, item["nodes"], current, vdd, where)
        outputs = {output: int(library.evaluate(function, item["nodes"])) for output, function in described.functions.items()}
        state = {**item["inputs"], **outputs}
        result.append({"when": library.when(state), "state": state, "nodes": item["nodes"],
                       "current_a": current, "power_w": current * vdd})
    return result


def settled(level: float, high: int, vdd: float, what: str) -> None:
    rail = vdd if high else 0.0
    if abs(level - rail) > SETTLED_PCT / 100 * vdd:
        raise CharacteriseError(f"{what} ends at {level:.4g} V, not within {SETTLED_PCT}% of {rail:g} V")


def latch_tables(cell: str, arcs: list, corner: Corner, settings: dict, plan: dict, values: dict, leakage: list) -> tuple:
    slews, loads = settings["slews_ns"], settings["loads_pf"]
    vdd = corner.vdd
    worst_leakage = max(item["current_a"] for item in leakage)
    results = []
    for arc in arcs:
        edge = arc["output_edge"]
        results.append({key: arc[key] for key in ("input", "output", "sense", "timing_type", "edge", "output_edge")}
                       | {figure: [[None] * len(loads) for _ in slews]
                          for figure in (f"cell_{edge}", f"{edge}_transition", f"{edge}_energy")})

    for step in plan["steps"]:
        names, edge = step["names"], "rise" if step["output_rises"] else "fall"
        arc = results[step["arc"]]
        at = (f"{cell} at {corner.name}, {arc['input']} to {arc['output']}, slew {slews[step['slew']]} ns, "
              f"load {loads[step['load']]} pF")
        settled(values[names["v"]], step["output_rises"], vdd, f"{at}: output")
        for name, level in step["others"].items():
            settled(values[name], level, vdd, f"{at}: the other output")
        transition = values[names["t"]]
        if transition <= 0:
            raise CharacteriseError(f"{at}: transition {transition:.4g} s is not positive")

        # energy drawn from VPWR, less leakage and the charge put on every output that rose
        energy = (-values[names["e"]] * vdd - worst_leakage * vdd * step["window_s"]
                  - step["charged_pf"] * 1e-12 * vdd * vdd)
        arc[f"cell_{edge}"][step["slew"]][step["load"]] = values[names["d"]] * 1e9
        arc[f"{edge}_transition"][step["slew"]][step["load"]] = transition * 1e9
        arc[f"{edge}_energy"][step["slew"]][step["load"]] = energy * 1e12

    for arc in results:
        for figure, table in arc.items():
            if isinstance(table, list) and any(value is None for row in table for value in row):
                raise CharacteriseError(f"{cell} at {corner.name}: table {figure} of {arc['input']} to {arc['output']} has gaps")

    pins = {}
    for item in plan["pins"]:
        key, capacitance = pin_capacitance(values[item["name"]], item["edge"], vdd,
                                           f"{cell} at {corner.name}: pin {item['pin']}")
        pins.setdefault(item["pin"], {})[key] = capacitance
    return results, pins


def latch_idle(cell: str, corner: Corner, settings: dict, plan: dict, values: dict, leakage: list) -> dict:
    """The energy of each input edge that must leave every output where the input's first fall put it."""
    vdd = corner.vdd
    worst_leakage = max(item["current_a"] for item in leakage)
    result = {}
    for item in plan["idle"]:
        edge = "rise" if item["edge"] == "r" else "fall"
        at = f"{cell} at {corner.name}, {item['pin']} {edge} at slew {settings['slews_ns'][item['slew']]} ns"
        for name, level in item["levels"].items():
            settled(values[name], level, vdd, f"{at}: an output")
        energy = -values[item["name"]] * vdd - worst_leakage * vdd * item["window_s"]
        figures = result.setdefault(item["pin"], {key: [None] * len(settings["slews_ns"])
                                                  for key in ("rise_energy", "fall_energy")})
        figures[f"{edge}_energy"][item["slew"]] = energy * 1e12
    for pin, figures in result.items():
        for key, energies in figures.items():
            if None in energies:
                raise CharacteriseError(f"{cell} at {corner.name}: the {key.replace('_', ' ')} of {pin} has gaps")
    return result


def input_share(cell: str, arcs: list, idle: dict) -> list:
    """The arcs with the fall energy of their input, which the input's own group counts, taken off."""
    result = []
    for arc in arcs:
        if arc["input"] not in idle:
            raise CharacteriseError(f"{cell}: input {arc['input']} has no fall energy of its own to take off its arcs")
        falls = idle[arc["input"]]["fall_energy"]
        shared = dict(arc)
        for key in ("rise_energy", "fall_energy"):
            if key in arc:
                if len(arc[key]) != len(falls):
                    raise CharacteriseError(f"{cell}: {arc['input']} to {arc['output']} has {len(arc[key])} rows of "
                                            f"{key.replace('_', ' ')}, and its input has falls at {len(falls)} slews")
                shared[key] = [[value - fall for value in row] for row, fall in zip(arc[key], falls)]
        result.append(shared)
    return result


def sets_latch(levels: dict, output: str, vdd: float, where: str) -> bool:
    """Whether a pulse left its output high and every other output low, or the reverse; anything between is refused."""
    limit = STATE_RAIL_PCT / 100 * vdd
    near = {name: (abs(level - vdd) <= limit, abs(level) <= limit) for name, level in levels.items()}
    if near[output][0] and all(near[name][1] for name in levels if name != output):
        return True
    if near[output][1] and all(near[name][0] for name in levels if name != output):
        return False
    shown = ", ".join(f"{name} = {level:.4g} V" for name, level in levels.items())
    raise CharacteriseError(f"{where}: the outputs end undecided ({shown})")


def least_pulse(trials: list, top: float, steps: int, where: str) -> tuple:
    """The least width that set the latch and the longest that did not, from the trials in the order run."""
    # ngspice prints each width to 6 digits
    if not trials or abs(trials[0][0] - top) > 1e-5 * top or not trials[0][1]:
        raise CharacteriseError(f"{where}: the widest pulse, {top:.4g} ns, did not set the latch")
    setting = [width for width, sets in trials if sets]
    failing = [width for width, sets in trials if not sets]
    if not failing:
        raise CharacteriseError(f"{where}: every pulse set the latch, so the least pulse has no lower bound")
    least, longest = min(setting), max(failing)
    if longest >= least:
        raise CharacteriseError(f"{where}: a pulse of {longest:.4g} ns did not set the latch where one of {least:.4g} ns did")
    # the bracket halves with each trial after the first
    if least - longest > top / 2 ** steps * 1.01 + 1e-5 * least:
        raise CharacteriseError(f"{where}: the bisection ended {least - longest:.4g} ns apart, wider than its steps allow")
    return least, longest


def latch_pulses(cell: str, corner: Corner, settings: dict, plan: dict, values: dict) -> dict:
    result = {}
    for item in plan["pulses"]:
        slew = settings["slews_ns"][item["slew"]]
        where = f"{cell} at {corner.name}, pulse on {item['pin']} at slew {slew} ns"
        trials = []
        for names in item["trials"]:
            width = values[names["width"]] * 1e9
            levels = {output: values[name] for output, name in names.items() if output != "width"}
            trials.append((width, sets_latch(levels, item["output"], corner.vdd, f"{where}, width {width:.4g} ns")))
        least, longest = least_pulse(trials, item["top_ns"], settings["pulse_steps"], where)
        figures = result.setdefault(item["pin"], {key: [None] * len(settings["slews_ns"])
                                                  for key in ("least_ns", "held_ns", "width_ns")})
        figures["least_ns"][item["slew"]] = least
        figures["held_ns"][item["slew"]] = longest
        figures["width_ns"][item["slew"]] = least * (1 + settings["pulse_margin_pct"] / 100)
    return result


def characterise_one(cell: str, corner: Corner, settings: dict, extracted: Path, cdl_dir: Path, folder: Path) -> dict:
    described = library.cell(cell)
    result = {"cell": cell, "corner": corner.name, "role": described.role,
              "leakage": [], "arcs": [], "pins": {}}
    if described.role in ("tap", "fill"):
        return result
    netlist = extracted / f"{cell}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no extracted netlist, run signoff extract first")

    arcs = library.arcs(cell, cdl_dir)
    latch = described.role == "latch"
    text, expected, plan = (latch_deck if latch else deck)(cell, arcs, corner, settings, netlist, cdl_dir)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "characterise.sp"
    path.write_text(text)
    log = spice.run(path, folder, spice.KIT_BEHAVIOUR)
    values = spice.read_values(log, expected, str(folder / "ngspice.log"))

    if latch:
        result["leakage"] = latch_leakage(cell, plan, values, corner.vdd)
        result["arcs"], result["pins"] = latch_tables(cell, arcs, corner, settings, plan, values, result["leakage"])
        result["pulses"] = latch_pulses(cell, corner, settings, plan, values)
        idle = latch_idle(cell, corner, settings, plan, values, result["leakage"])
        result["arcs"] = input_share(cell, result["arcs"], idle)
    else:
        result["leakage"] = leakage_states(plan, values, corner.vdd)
        result["arcs"], result["pins"] = tables(cell, arcs, corner, settings, plan, values, result["leakage"])
        idle = {}
    for pin in library.inputs(cell, cdl_dir):
        if pin not in result["pins"]:
            raise CharacteriseError(f"{cell}: input {pin} moves no output, so its capacitance was not measured")
    for pin, figures in idle.items():
        result["pins"][pin].update(figures)
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def characterise(cells: list, corners: list, settings: dict, extracted: Path, cdl_dir: Path, work: Path, jobs: int) -> dict:
    # a latch takes far longer than a gate, so its runs start first
    tasks = sorted(((cell, corner) for corner in corners for cell in cells),
                   key=lambda task: library.cell(task[0]).role != "latch")
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(tasks)))) as pool:
        futures = {(cell, corner.name): pool.submit(characterise_one, cell, corner, settings, extracted, cdl_dir,
                                                    work / corner.name / cell)
                   for cell, corner in tasks}
        return {key: future.result() for key, future in futures.items()}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m hush.characterise",
        description="Characterise the extracted cells in ngspice and write the Liberty and Verilog views.",
    )
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to characterise, every cell by default")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of the netlists from signoff extract, build/extracted by default")
    parser.add_argument("--cdl-dir", type=Path, default=ROOT / "cdl", help="schematics for the port order, cdl by default")
    parser.add_argument("--lef-dir", type=Path, default=ROOT / "lef", help="LEF for the cell areas, lef by default")
    parser.add_argument("--lib-dir", type=Path, default=ROOT / "lib", help="Liberty output folder, lib by default")
    parser.add_argument("--verilog-dir", type=Path, default=ROOT / "verilog", help="Verilog output folder, verilog by default")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "characterise", help="run folders")
    parser.add_argument("--settings", type=Path, default=SETTINGS, help="cells/characterisation.toml by default")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="corner definitions, signoff/hush.limits.toml by default")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice processes at once")
    args = parser.parse_args(argv)

    cells = args.cells or list(library.CELLS)
    try:
        for cell in cells:
            library.cell(cell)
        settings = load_settings(args.settings)
        corners = load_corners(settings["corners"], args.limits)
        results = characterise(cells, corners, settings, args.extracted, args.cdl_dir, args.work, args.jobs)
        areas = {cell: liberty.area(args.lef_dir / f"{cell}.lef") for cell in cells}
        written = []
        for corner in corners:
            text = liberty.render(corner, settings, [results[cell, corner.name] for cell in cells], areas, args.cdl_dir)
            path = args.lib_dir / liberty.file_name(corner.name)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            written.append(path)
        typical = next(corner for corner in corners if corner.name == settings["typical"])
        for cell in cells:
            path = args.verilog_dir / f"{cell}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(verilog.render(cell, results[cell, typical.name], settings, args.cdl_dir))
            written.append(path)
    except (CharacteriseError, spice.SpiceError, library.LibraryError, liberty.LibertyError) as error:
        sys.exit(f"characterise: {error}")
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
