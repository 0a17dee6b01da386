import argparse
import os
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from hush import block, characterise, datasheet, layout_figure, library, magic, spice
from hush.geometry import LayoutError

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python -m hush.debounce"
DESIGN = "debounce"
RESULTS = ROOT / "build" / "block" / DESIGN / "results" / "hush" / DESIGN / "base"
WORK = ROOT / "build" / "block" / "debounce_extracted"
SUPPLIES = ("VPWR", "VGND")
BOUNCE_CORNERS = ("tt_025C_3v30", "ss_125C_3v00")
SLEEP_CORNERS = ("tt_025C_3v30", "ff_125C_3v60")
SLEEP_AGREEMENT = 0.10
SEED = 20261
BOUNCES = 12
# each bounce interval in us, and the contact's RC edge of 1 us from 100 kohm into 10 pF
INTERVALS_US = (2.0, 8.0)
TRANSIT_US = 20.0
HOLD_US = 40.0
RC_OHMS = 100e3
RC_FARADS = 10e-12
STEP_NS = 20.0
CHANNEL = 0
OBSERVED = ("level[0]", "any_pressed", "irq")

# the levels of the block's inputs while it sleeps: every switch at rest with
# its break contact closed, the interrupt armed, no wake and no reset
REST = {"make_n": 1, "break_n": 0, "wake_rc": 0, "reset_rc_n": 1, "enable": 1}


class DebounceError(Exception):
    pass


def rest_level(port: str) -> int:
    base = port.split("[")[0]
    if base not in REST:
        raise DebounceError(f"input {port} has no level at rest")
    return REST[base]


def extract(gds: Path, folder: Path) -> Path:
    """The routed block extracted by Magic with its parasitic capacitance, as a SPICE netlist."""
    gds = Path(gds)
    if not gds.is_file():
        raise DebounceError(f"{gds}: no routed GDS, make block writes it")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{DESIGN}.spice"
    netlist.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        f"gds read {gds.resolve()}",
        f"load {DESIGN}",
        "select top cell",
        "extract all",
        "ext2spice lvs",
        "ext2spice cthresh 0",
        f"ext2spice -o {netlist}",
        "quit -noprompt",
    ]) + "\n")
    try:
        code, output = magic.run(script, folder, folder / "extract.log", timeout=900)
    except LayoutError as error:
        raise DebounceError(str(error)) from None
    line = magic.reported(output)
    if code != 0 or line or not netlist.is_file():
        raise DebounceError(f"Magic did not extract {gds}{' (' + line + ')' if line else ''}, see {folder / 'extract.log'}")
    ports(netlist)
    return netlist


def ports(netlist: Path) -> list:
    """The ports of the block's subcircuit in the extracted netlist, in order."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise DebounceError(f"{netlist}: no extracted netlist") from None
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", DESIGN]]
    if len(heads) != 1:
        raise DebounceError(f"{netlist}: expected one subcircuit {DESIGN}, found {len(heads)}")
    words = lines[heads[0]].split()[2:]
    for line in lines[heads[0] + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    missing = [supply for supply in SUPPLIES if supply not in words]
    if missing:
        raise DebounceError(f"{netlist}: the subcircuit {DESIGN} has no port {' or '.join(missing)}")
    return words


def node(port: str) -> str:
    return {"VPWR": "vpwr", "VGND": "0"}.get(port, re.sub(r"\W", "_", port.lower()).strip("_"))


def block_lines(netlist: Path, corner, title: str) -> list:
    names = ports(netlist)
    lines = [title]
    lines += spice.corner_lines(corner.process)
    lines += [
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        ".option gmin=1e-15",
        # the jump of a Schmitt output left Newton's default limits to gmin stepping, as in the datasheets
        ".option itl1=5000 itl2=1000",
        f"vvpwr vpwr 0 dc {corner.vdd:g}",
        f"xblock {' '.join(node(name) for name in names)} {DESIGN}",
    ]
    return lines


def inputs(netlist: Path, verilog: Path) -> list:
    """The input ports of the block, from its routed Verilog netlist, in the extracted netlist's order."""
    try:
        routed = block.read(verilog)
    except block.BlockError as error:
        raise DebounceError(str(error)) from None
    names = ports(netlist)
    missing = [port for port in routed.inputs if port not in names]
    if missing:
        raise DebounceError(f"{netlist}: no port for the inputs {', '.join(missing)}")
    return [port for port in names if port in routed.inputs]


def contact(closes_at: float, opens_at: float, rng: random.Random, bounces: int) -> list:
    """Times in us at which a contact closes and opens: a bouncing closure at closes_at, a clean opening at opens_at."""
    events, time = [], closes_at
    for _ in range(bounces):
        events.append((time, 0))
        time += rng.uniform(*INTERVALS_US)
        events.append((time, 1))
        time += rng.uniform(*INTERVALS_US)
    events.append((time, 0))
    if opens_at <= time:
        raise DebounceError(f"the contact still bounces at {time:.1f} us, after it should open at {opens_at:.1f} us")
    events.append((opens_at, 1))
    return events


def press_plan(seed: int = SEED) -> dict:
    """One press and one release of the bouncing channel, break before make, as contact events in us."""
    rng = random.Random(seed)
    press = 10.0
    make_closes = press + TRANSIT_US
    bounce_span = BOUNCES * 2 * INTERVALS_US[1]
    release = make_closes + bounce_span + HOLD_US
    break_closes = release + TRANSIT_US
    stop = break_closes + bounce_span + HOLD_US
    make = [(0.0, 1)] + contact(make_closes, release, rng, BOUNCES)
    # the break contact is closed at rest and opens at the press
    brake = [(0.0, 0), (press, 1)] + contact(break_closes, stop + 1, rng, BOUNCES)[:-1]
    return {"make_n": make, "break_n": brake, "press_us": press, "release_us": release, "stop_us": stop}


def waveform(events: list, vdd: float, stop_us: float) -> str:
    points, level = [], None
    for time, value in events:
        if level is not None and value != level:
            points.append((time, level))
            points.append((time + 0.001, value))
        elif level is None:
            points.append((time, value))
        level = value
    points.append((stop_us, level))
    return " ".join(f"{time:.4f}u {value * vdd:g}" for time, value in points)


def bounce_deck(netlist: Path, verilog: Path, corner, folder: Path) -> tuple:
    plan = press_plan()
    names = inputs(netlist, verilog)
    bouncing = {f"make_n[{CHANNEL}]": "make_n", f"break_n[{CHANNEL}]": "break_n"}
    lines = block_lines(netlist, corner, f"{DESIGN} with channel {CHANNEL} bouncing at {corner.name}, written by {COMMAND}")
    for name in names:
        if name in bouncing:
            contact_node = f"{node(name)}_contact"
            lines += [f"v{node(name)} {contact_node} 0 pwl({waveform(plan[bouncing[name]], corner.vdd, plan['stop_us'])})",
                      f"r{node(name)} {contact_node} {node(name)} {RC_OHMS:g}",
                      f"c{node(name)} {node(name)} 0 {RC_FARADS:g}"]
        else:
            lines.append(f"v{node(name)} {node(name)} 0 dc {rest_level(name) * corner.vdd:g}")
    probes = [*(node(name) for name in bouncing), *(node(name) for name in OBSERVED)]
    data = folder / "bounce.txt"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_NS:g}n {plan['stop_us']:g}u 0 {STEP_NS:g}n",
              f"wrdata {data} {' '.join(f'v({probe})' for probe in probes)}",
              f"echo {spice.DONE}", ".endc", ".end"]
    return lines, data, probes, plan


def crossings(times, levels, half: float) -> list:
    """Each crossing of half the supply, as time and direction."""
    above = numpy.asarray(levels) > half
    return [(float(times[index + 1]), "rise" if above[index + 1] else "fall")
            for index in numpy.nonzero(above[1:] != above[:-1])[0]]


def read_data(path: Path, probes: list) -> tuple:
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DebounceError(f"{path}: the transient wrote no data") from None
    wanted = [f"v({probe})" for probe in probes]
    if not lines or lines[0].split()[1:] != wanted:
        raise DebounceError(f"{path}: columns {lines[0] if lines else 'none'}, expected the time and {' '.join(wanted)}")
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise DebounceError(f"{path}: a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(probes) + 1 or len(data) < 100 or not numpy.isfinite(data).all():
        raise DebounceError(f"{path}: expected rows of {len(probes) + 1} finite numbers")
    return data[:, 0], {probe: data[:, index + 1] for index, probe in enumerate(probes)}


def judge_bounce(times, levels: dict, plan: dict, vdd: float) -> list:
    """Each way in which the outputs fail to change once per press and follow the level, as a line."""
    problems = []
    half = vdd / 2
    edges = {name: crossings(times, levels[node(name)], half) for name in OBSERVED}
    level = edges[OBSERVED[0]]
    if [direction for _, direction in level] != ["rise", "fall"]:
        problems.append(f"{OBSERVED[0]} crosses VDD/2 as {[direction for _, direction in level]}, not once up and once down")
    elif not plan["press_us"] * 1e-6 < level[0][0] < plan["release_us"] * 1e-6 < level[1][0]:
        problems.append(f"{OBSERVED[0]} rises at {level[0][0] * 1e6:.2f} us and falls at {level[1][0] * 1e6:.2f} us, "
                        "outside the press and the release")
    for name in OBSERVED[1:]:
        directions = [direction for _, direction in edges[name]]
        if directions != [direction for _, direction in level]:
            problems.append(f"{name} crosses VDD/2 as {directions}, where {OBSERVED[0]} does {[d for _, d in level]}")
    return problems


def run_bounce(netlist: Path, verilog: Path, corner, folder: Path) -> dict:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines, data, probes, plan = bounce_deck(netlist, verilog, corner, folder)
    data.unlink(missing_ok=True)
    try:
        spice.run_lines(folder, "bounce", lines, [])
    except spice.SpiceError as error:
        raise DebounceError(f"transient of {DESIGN} at {corner.name} failed: {error}") from None
    times, levels = read_data(data, probes)
    return {"times": times, "levels": levels, "plan": plan, "problems": judge_bounce(times, levels, plan, corner.vdd),
            "edges": {name: crossings(times, levels[node(name)], corner.vdd / 2) for name in OBSERVED}}


def sleep_deck(netlist: Path, verilog: Path, corner, options: tuple = ()) -> list:
    lines = block_lines(netlist, corner, f"{DESIGN} asleep at {corner.name}, written by {COMMAND}")
    lines += list(options)
    lines += [f"v{node(name)} {node(name)} 0 dc {rest_level(name) * corner.vdd:g}" for name in inputs(netlist, verilog)]
    lines += [".control", "set num_threads=1", "op", "let idd_block = -i(vvpwr)", 'echo "idd_block = $&idd_block"',
              f"echo {spice.DONE}", ".endc", ".end"]
    return lines


def run_sleep(netlist: Path, verilog: Path, corner, folder: Path, options: tuple = ()) -> float:
    try:
        values = spice.run_lines(folder, f"sleep_{corner.name}", sleep_deck(netlist, verilog, corner, options),
                                 ["idd_block"])
    except spice.SpiceError as error:
        raise DebounceError(f"the operating point of {DESIGN} at {corner.name} did not converge or was not read: "
                            f"{error}") from None
    return values["idd_block"]


def rest_states(verilog: Path) -> dict:
    """Each instance's input levels, and a latch's stored outputs, with the block's inputs at rest."""
    try:
        routed = block.read(verilog)
    except block.BlockError as error:
        raise DebounceError(str(error)) from None
    levels = {port: rest_level(port) for port in routed.inputs}
    levels.update({"1'b0": 0, "1'b1": 1})
    states, pending = {}, dict(routed.instances)
    for _ in range(len(pending) + 1):
        progressed = False
        for name, instance in list(pending.items()):
            described = library.cell(instance.master)
            pins = library.inputs(instance.master)
            if any(instance.pins.get(pin) not in levels for pin in pins):
                continue
            state = {pin: levels[instance.pins[pin]] for pin in pins}
            if described.role == "latch":
                nodes = library.next_state(described, state)
                if nodes is None:
                    raise DebounceError(f"{name}: the latch holds at rest, so its state is not set by its inputs")
                outputs = {output: int(library.evaluate(function, nodes)) for output, function in described.functions.items()}
            else:
                outputs = {output: int(library.evaluate(function, state)) for output, function in described.functions.items()}
            for output, value in outputs.items():
                if instance.pins.get(output) is not None:
                    levels[instance.pins[output]] = value
            states[name] = (instance.master, {**state, **outputs} if described.role == "latch" else state)
            del pending[name]
            progressed = True
        if not progressed:
            break
    if pending:
        raise DebounceError(f"{verilog}: no level at rest for the inputs of {', '.join(sorted(pending))}")
    return states


def cell_currents(masters: set, corner, folder: Path) -> dict:
    """Each cell's supply current in each static state at the corner, from its own extracted netlist."""
    extracted = Path(folder) / "cells"
    command = ["signoff", "extract", "signoff/hush.toml", *sorted(masters), "-D", "views=.", "--to", str(extracted),
               "--out", str(Path(folder) / "cells_extract")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DebounceError(f"{' '.join(command)} exited with {result.returncode}")
    settings = characterise.load_settings()
    currents = {}
    for master in sorted(masters):
        if library.cell(master).role in ("tap", "fill"):
            currents[master] = [{"state": {}, "current_a": 0.0}]
            continue
        try:
            found = datasheet.run_dc(master, corner, settings, extracted / f"{master}.spice", ROOT / "cdl", [],
                                     Path(folder) / corner.name / master)
        except datasheet.DatasheetError as error:
            raise DebounceError(str(error)) from None
        currents[master] = found["leakage"]
    return currents


def shares(states: dict, currents: dict) -> dict:
    """Each instance's supply current in the state it holds."""
    result = {}
    for name, (master, state) in states.items():
        if library.cell(master).role in ("tap", "fill"):
            result[name] = (master, 0.0)
            continue
        matches = [item["current_a"] for item in currents[master] if all(item["state"].get(pin) == level
                                                                          for pin, level in state.items())]
        if len(matches) != 1:
            raise DebounceError(f"{name} ({master}) in {library.when(state) or 'its one state'} matches "
                                f"{len(matches)} measured states")
        result[name] = (master, matches[0])
    return result


def agreement(block_current: float, total: float) -> float:
    if total <= 0:
        raise DebounceError(f"the sum over the instances is {total:.4g} A, not a positive current")
    return (block_current - total) / total


def sleep_problem(block_current: float, total: float):
    """A line when the block's current and the sum over its instances differ by more than the agreement, else None."""
    difference = agreement(block_current, total)
    if abs(difference) <= SLEEP_AGREEMENT:
        return None
    return (f"the block draws {block_current * 1e12:.4g} pA and its instances {total * 1e12:.4g} pA, "
            f"{difference * 100:+.1f}%, more than {SLEEP_AGREEMENT * 100:g}% apart")


def flow_figures(results: Path, folder: Path) -> dict:
    """The block's cell counts, core area, utilisation, routed wire length and worst path at ss_125C_3v00."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    odb, sdc = Path(results) / "6_final.odb", Path(results) / "6_final.sdc"
    for path in (odb, sdc):
        if not path.is_file():
            raise DebounceError(f"{path}: no such file, make block writes it")
    script = folder / "figures.tcl"
    script.write_text("\n".join([
        f"read_db {odb.resolve()}",
        f"read_liberty {ROOT / 'lib' / 'hush__ss_125C_3v00.lib'}",
        f"read_sdc {sdc.resolve()}",
        f"source {ROOT / 'platform' / 'hush' / 'setRC.tcl'}",
        "estimate_parasitics -placement",
        "report_checks -path_delay max -format full -digits 3",
        "set block [ord::get_db_block]",
        "set core [$block getCoreArea]",
        "set dbu [$block getDbUnitsPerMicron]",
        'puts "core_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"',
        "foreach inst [$block getInsts] {",
        "  set master [$inst getMaster]",
        '  puts "instance [$master getName] [expr {double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]"',
        "}",
    ]) + "\n")
    environment = {**os.environ, "FLOW_HOME": os.environ.get("FLOW_HOME", "/opt/orfs/flow")}
    try:
        result = subprocess.run(["openroad", "-exit", "-no_init", str(script)], capture_output=True, text=True,
                                cwd=folder, env=environment, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DebounceError(f"OpenROAD did not run {script}: {error}") from None
    output = result.stdout + result.stderr
    (folder / "figures.log").write_text(output)
    arrival = re.findall(r"^\s*([\d.]+)\s+data arrival time", output, re.MULTILINE)
    start = re.search(r"^Startpoint: (\S+)", output, re.MULTILINE)
    end = re.search(r"^Endpoint: (\S+)", output, re.MULTILINE)
    core = re.search(r"^core_um2 ([\d.]+)$", output, re.MULTILINE)
    instances = re.findall(r"^instance (\S+) ([\d.]+)$", output, re.MULTILINE)
    if result.returncode != 0 or not arrival or not start or not end or not core or not instances:
        raise DebounceError(f"OpenROAD gave no worst path, core area or instances, see {folder / 'figures.log'}")
    counts, placed = {}, 0.0
    for master, area in instances:
        counts[master] = counts.get(master, 0) + 1
        if library.cell(master).role != "fill":
            placed += float(area)
    log = Path(results).parent.parent.parent.parent / "logs" / "hush" / DESIGN / "base" / "5_2_route.log"
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise DebounceError(f"{log}: no detailed routing log") from None
    # the router prints the total after each iteration and once more after it completes
    wire = re.findall(r"^Total wire length = ([\d.]+) um\.", text.partition("Complete detail routing.")[2], re.MULTILINE)
    if len(wire) != 1:
        raise DebounceError(f"{log}: expected one total wire length after the routing completes, found {len(wire)}")
    return {"counts": counts, "core_um2": float(core.group(1)), "utilisation": placed / float(core.group(1)),
            "wire_um": float(wire[0]), "worst_ns": float(arrival[0]), "start": start.group(1), "end": end.group(1)}


def plot(result: dict, corner, path: Path) -> None:
    """The bouncing contacts at the block's pins and the outputs, with fixed metadata and id salt."""
    import matplotlib
    matplotlib.use("svg")
    matplotlib.rcParams["svg.hashsalt"] = "hush"
    matplotlib.rcParams["font.size"] = 7
    from matplotlib import pyplot

    names = [f"make_n[{CHANNEL}]", f"break_n[{CHANNEL}]", *OBSERVED]
    figure, axes = pyplot.subplots(len(names), 1, figsize=(6.0, 4.2), sharex=True)
    for axis, name in zip(axes, names):
        axis.plot(result["times"] * 1e6, result["levels"][node(name)], linewidth=0.7, color="tab:blue")
        axis.axhline(corner.vdd / 2, color="grey", linewidth=0.4, linestyle=":")
        axis.set_ylabel(name, rotation=0, ha="right", va="center")
        axis.set_ylim(-0.3, corner.vdd + 0.3)
        axis.set_yticks([0, corner.vdd])
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    figure.suptitle(f"Extracted {DESIGN} block at {corner.name}, channel {CHANNEL} pressed and released", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, format="svg", metadata={"Date": None, "Creator": COMMAND})
    pyplot.close(figure)
    layout_figure.header(path, COMMAND)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Extract the routed debounce block and simulate it "
                                     "with a bouncing channel and asleep.")
    parser.add_argument("--results", type=Path, default=RESULTS, help="the flow's results folder of the block")
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--plot", type=Path, help="an SVG of the bouncing channel at the first corner")
    args = parser.parse_args(argv)
    try:
        corners = {corner.name: corner for corner in characterise.load_corners(list(BOUNCE_CORNERS + SLEEP_CORNERS))}
        verilog = args.results / "6_final.v"
        states = rest_states(verilog)
        netlist = extract(args.results / "6_final.gds", args.work)
        masters = {master for master, _ in states.values()}
        with ThreadPoolExecutor(max_workers=len(BOUNCE_CORNERS) + 2 * len(SLEEP_CORNERS)) as pool:
            bounces = {name: pool.submit(run_bounce, netlist, verilog, corners[name], args.work / name)
                       for name in BOUNCE_CORNERS}
            sleeps = {name: pool.submit(run_sleep, netlist, verilog, corners[name], args.work / name)
                      for name in SLEEP_CORNERS}
            currents = {name: pool.submit(cell_currents, masters, corners[name], args.work / "cells" / name)
                        for name in SLEEP_CORNERS}
            bounces = {name: run.result() for name, run in bounces.items()}
            sleeps = {name: run.result() for name, run in sleeps.items()}
            currents = {name: run.result() for name, run in currents.items()}
    except (DebounceError, characterise.CharacteriseError, library.LibraryError, spice.SpiceError) as error:
        print(f"debounce: {error}", file=sys.stderr)
        return 1

    try:
        figures = flow_figures(args.results, args.work / "figures")
    except DebounceError as error:
        print(f"debounce: {error}", file=sys.stderr)
        return 1
    print("cells: " + ", ".join(f"{master} {count}" for master, count in sorted(figures["counts"].items())))
    print(f"core {figures['core_um2']:.1f} um2, utilisation without fill {figures['utilisation'] * 100:.1f}%, "
          f"routed wire {figures['wire_um']:g} um")
    print(f"worst path at ss_125C_3v00: {figures['worst_ns']:.3f} ns from {figures['start']} to {figures['end']}")

    failed = False
    for name, result in bounces.items():
        edges = ", ".join(f"{signal} {direction} at {time * 1e6:.2f} us" for signal in OBSERVED
                          for time, direction in result["edges"][signal])
        print(f"{name}: {edges}")
        for problem in result["problems"]:
            print(f"  {problem}")
        failed |= bool(result["problems"])
    if args.plot:
        plot(bounces[BOUNCE_CORNERS[0]], corners[BOUNCE_CORNERS[0]], args.plot)

    for name, measured in sleeps.items():
        try:
            parts = shares(states, currents[name])
        except DebounceError as error:
            print(f"debounce: {error}", file=sys.stderr)
            return 1
        total = sum(current for _, current in parts.values())
        print(f"{name}: block {measured * 1e12:.4g} pA, sum over {len(parts)} instances {total * 1e12:.4g} pA, "
              f"{agreement(measured, total) * 100:+.1f}%")
        by_master = {}
        for master, current in parts.values():
            count, summed = by_master.get(master, (0, 0.0))
            by_master[master] = (count + 1, summed + current)
        for master, (count, summed) in sorted(by_master.items(), key=lambda item: -item[1][1]):
            print(f"  {master:24} {count:4} {summed * 1e12:10.4g} pA {summed / total * 100:6.1f}%")
        problem = sleep_problem(measured, total)
        if problem:
            print(f"  {problem}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
