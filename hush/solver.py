import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from hush import sizes, spice

FIXTURE = Path(__file__).resolve().parent.parent / "tests" / "fixtures" / "chapter8_schmitt.sp"
WORK = Path("build/solver")
PHI = 0.6
GMIN = 1e-12
STEP = 0.001
ITERATIONS = 100
SETTLING_STEPS = 200
DAMPING = 1e-4
LIMIT = 0.5
VOLTAGE_TOLERANCE = 1e-9
CURRENT_TOLERANCE = 1e-14
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)

KIT_DEVICES = {1: "sky130_fd_pr__nfet_g5v0d10v5", -1: "sky130_fd_pr__pfet_g5v0d10v5"}
PREFIX = {1: "n", -1: "p"}
CORNER = "tt"
TEMPERATURE = 25
VDD = 3.3
FIT_W = 1.0
FIT_L = 0.5

# The gate drives span the specification's threshold window, 30% to 70% of
# VDD, where the input devices of a Schmitt cell sit when its output flips.
GATE_DRIVES = [round(1.0 + 0.1 * step, 2) for step in range(14)]

# near the thresholds the inner nodes z and y lie within 1.5 V of their rails
BODY_BIASES = [0.0, 0.5, 1.0, 1.5]
EVALUATIONS = 200
CELL = "hush__schmitt_inv_1"
BENCH_CORNER = "tt_025C_3v30"

# the chapter's devices and nodes, with the cell's port names
SCHMITT_DEVICES = {
    "M5": ("z", "a", "0", "0", 1),
    "M4": ("x", "a", "z", "0", 1),
    "M6": ("vpwr", "x", "z", "0", 1),
    "M1": ("y", "a", "vpwr", "vpwr", -1),
    "M2": ("x", "a", "y", "vpwr", -1),
    "M3": ("0", "x", "y", "vpwr", -1),
}


class SolverError(Exception):
    pass


@dataclass(frozen=True)
class Model:
    name: str
    polarity: int
    vto: float
    kp: float
    gamma: float
    phi: float = PHI


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: Model
    w: float
    l: float

    @property
    def beta(self) -> float:
        return self.model.kp * self.w / self.l

    def threshold(self, vbs: float) -> float:
        # vbs in the device's own sense, positive when the junction is forward biased
        return self.model.vto * self.model.polarity + self.model.gamma * (
            math.sqrt(max(self.model.phi - vbs, 0.0)) - math.sqrt(self.model.phi))


@dataclass
class Network:
    devices: list
    fixed: dict
    source: str
    node: str
    output: str
    start: float
    stop: float
    unknowns: list = field(default_factory=list)

    def __post_init__(self):
        if not self.unknowns:
            seen = []
            for device in self.devices:
                for name in (device.drain, device.source):
                    if name not in self.fixed and name not in seen:
                        seen.append(name)
            self.unknowns = seen
        if self.output not in self.unknowns:
            raise SolverError(f"the output node {self.output} is not a node of the devices")

    @property
    def supply(self) -> float:
        return max(abs(value) for name, value in self.fixed.items() if name != self.node)


def number(text: str, where: str) -> float:
    match = VALUE.fullmatch(text)
    if not match:
        raise SolverError(f"{where}: {text!r} is not a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parameters(words: list, where: str) -> dict:
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key:
            raise SolverError(f"{where}: {word!r} is not a parameter")
        found[key.lower()] = number(value, where)
    return found


def read_deck(path: Path) -> Network:
    path = Path(path)
    if not path.is_file():
        raise SolverError(f"{path}: no such deck")
    lines = path.read_text().splitlines()[1:]

    models, devices, sources, sweep, output = {}, [], {}, None, None
    for line_number, line in enumerate(lines, 2):
        where = f"{path}:{line_number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".model":
            if len(words) < 3 or words[2].lower() not in ("nmos", "pmos"):
                raise SolverError(f"{where}: a model must be nmos or pmos: {line.strip()}")
            values = parameters(words[3:], where)
            unknown = set(values) - {"vto", "kp", "gamma", "phi"}
            if unknown or not {"vto", "kp", "gamma"} <= set(values):
                raise SolverError(f"{where}: a level-1 model needs vto, kp and gamma and no other: {line.strip()}")
            polarity = 1 if words[2].lower() == "nmos" else -1
            models[words[1].lower()] = Model(words[1].lower(), polarity, values["vto"], values["kp"],
                                             values["gamma"], values.get("phi", PHI))
        elif head.startswith("m"):
            if len(words) != 8:
                raise SolverError(f"{where}: a device line needs four nodes, a model, l and w: {line.strip()}")
            values = parameters(words[6:], where)
            if set(values) != {"l", "w"}:
                raise SolverError(f"{where}: a device needs l and w and no other: {line.strip()}")
            devices.append((where, head, [node.lower() for node in words[1:5]], words[5].lower(), values))
        elif head.startswith("v"):
            if len(words) != 5 or words[3].lower() != "dc" or words[2] != "0":
                raise SolverError(f"{where}: a source must be 'name node 0 dc value': {line.strip()}")
            sources[head] = (words[1].lower(), number(words[4], where))
        elif head == ".dc":
            if len(words) != 5:
                raise SolverError(f"{where}: a sweep must be '.dc source start stop step': {line.strip()}")
            sweep = (words[1].lower(), number(words[2], where), number(words[3], where))
        elif head == ".print":
            match = re.fullmatch(r"v\((\w+)\)", words[-1].lower()) if len(words) == 3 else None
            if not match:
                raise SolverError(f"{where}: the output must be printed as '.print dc v(node)': {line.strip()}")
            output = match.group(1)
        elif head == ".end":
            break
        else:
            raise SolverError(f"{where}: unexpected line: {line.strip()}")

    if sweep is None or output is None:
        raise SolverError(f"{path}: the deck needs a .dc sweep and a .print of the output")
    if sweep[0] not in sources:
        raise SolverError(f"{path}: the sweep names {sweep[0]}, which is not a source")
    built = []
    for where, name, nodes, model, values in devices:
        if model not in models:
            raise SolverError(f"{where}: no model {model}")
        built.append(Device(name, *nodes, models[model], values["w"], values["l"]))
    if not built:
        raise SolverError(f"{path}: no devices")
    fixed = {"0": 0.0, **{node: value for node, value in sources.values()}}
    return Network(built, fixed, sweep[0], sources[sweep[0]][0], output, sweep[1], sweep[2])


def current(device: Device, voltages: dict):
    # level-1 drain current from drain to source, and its slope with the voltage of each terminal
    sign = device.model.polarity
    drain, gate, source, bulk = (sign * voltages[name] for name in
                                 (device.drain, device.gate, device.source, device.bulk))
    reverse = drain < source
    if reverse:
        drain, source = source, drain
    vgs, vds, vbs = gate - source, drain - source, bulk - source
    vt = device.threshold(vbs)
    root = math.sqrt(max(device.model.phi - vbs, 1e-12))
    slope_vbs = device.model.gamma / (2 * root)
    overdrive = vgs - vt
    beta = device.beta
    if overdrive <= 0:
        value, gm, gds = 0.0, 0.0, 0.0
    elif vds < overdrive:
        value, gm, gds = beta * (overdrive * vds - vds * vds / 2), beta * vds, beta * (overdrive - vds)
    else:
        value, gm, gds = beta / 2 * overdrive ** 2, beta * overdrive, 0.0
    gmb = gm * slope_vbs
    slopes = {"drain": gds, "gate": gm, "bulk": gmb, "source": -(gm + gds + gmb)}
    if reverse:
        value = -value
        slopes = {"drain": -slopes["source"], "gate": -gm, "bulk": -gmb, "source": -gds}
    # the sign of the current follows the polarity, and its slopes keep theirs
    return sign * value, slopes


def residual(network: Network, values: np.ndarray, vin: float):
    voltages = dict(network.fixed)
    voltages[network.node] = vin
    voltages.update(zip(network.unknowns, values))
    index = {name: number for number, name in enumerate(network.unknowns)}
    size = len(network.unknowns)
    leaving = np.zeros(size)
    jacobian = np.zeros((size, size))
    for device in network.devices:
        value, slopes = current(device, voltages)
        bulk = index.get(device.bulk)
        for terminal, sign in (("drain", 1.0), ("source", -1.0)):
            row = index.get(getattr(device, terminal))
            if row is None:
                continue

            # ngspice puts GMIN across each junction, which sets a node whose devices are all cut off
            leaving[row] += sign * value + GMIN * (voltages[getattr(device, terminal)] - voltages[device.bulk])
            jacobian[row, row] += GMIN
            if bulk is not None:
                jacobian[row, bulk] -= GMIN
            for other in ("drain", "gate", "source", "bulk"):
                column = index.get(getattr(device, other))
                if column is not None:
                    jacobian[row, column] += sign * slopes[other]
    return leaving, jacobian


def newton(network: Network, vin: float, guess: np.ndarray, iterations: int, damping: float = 0.0):
    # Newton steps are clipped to LIMIT volts per node, as SPICE limits its junction voltages
    values = np.array(guess, dtype=float)
    anchor = values.copy()
    size = len(values)
    for _ in range(iterations):
        leaving, jacobian = residual(network, values, vin)
        leaving = leaving + damping * (values - anchor)
        jacobian = jacobian + damping * np.eye(size)
        try:
            step = np.linalg.solve(jacobian, -leaving)
        except np.linalg.LinAlgError:
            return None
        largest = np.max(np.abs(step))
        if largest > LIMIT:
            step *= LIMIT / largest
        values = values + step
        if largest < VOLTAGE_TOLERANCE and np.max(np.abs(leaving)) < CURRENT_TOLERANCE:
            return values
    return None


def solve(network: Network, vin: float, guess: np.ndarray, iterations: int = ITERATIONS,
          settling_steps: int = SETTLING_STEPS) -> np.ndarray:
    values = newton(network, vin, guess, iterations)
    if values is not None:
        return values

    # Where Newton fails, at the end of a branch, the nodes are let settle in
    # pseudo-time. Each node holds a conductance to its last value, halved
    # after a step that settles and raised fourfold after one that does not,
    # so the circuit falls to the state that an input step would take it to.
    values, damping = np.array(guess, dtype=float), DAMPING
    for _ in range(settling_steps):
        settled = newton(network, vin, values, iterations, damping)
        if settled is None:
            damping *= 4
            continue
        values = settled
        damping /= 2
        if damping < GMIN:
            values = newton(network, vin, values, iterations)
            if values is not None:
                return values
            break
    raise SolverError(f"no solution at Vin = {vin:.4f} V within {iterations} iterations "
                      f"and {settling_steps} settling steps")


@dataclass
class Sweep:
    inputs: np.ndarray
    nodes: dict

    def output(self, network: Network) -> np.ndarray:
        return self.nodes[network.output]

    def at(self, name: str, vin: float) -> float:
        index = int(np.argmin(np.abs(self.inputs - vin)))
        if abs(self.inputs[index] - vin) > 1e-9:
            raise SolverError(f"the sweep has no point at Vin = {vin} V")
        return float(self.nodes[name][index])


def sweep(network: Network, start: float, stop: float, step: float = STEP,
          iterations: int = ITERATIONS, settling_steps: int = SETTLING_STEPS) -> Sweep:
    count = int(round(abs(stop - start) / step))
    inputs = np.linspace(start, stop, count + 1)
    guess = np.full(len(network.unknowns), network.supply / 2)
    rows = []
    for vin in inputs:
        guess = solve(network, vin, guess, iterations, settling_steps)
        rows.append(guess)
    table = np.array(rows)
    return Sweep(inputs, {name: table[:, number] for number, name in enumerate(network.unknowns)})


def crossing(inputs, outputs, level: float, falling: bool) -> float:
    # the first crossing in the order of the sweep, interpolated between its two points
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if len(inputs) < 2 or len(inputs) != len(outputs):
        raise SolverError("a sweep needs two or more points and one output per input")
    above = outputs > level
    for index in range(1, len(inputs)):
        if above[index] != above[index - 1]:
            if above[index] == falling:
                raise SolverError(f"the output rises through {level} V at Vin = {inputs[index]:.4f} V "
                                  "where it should fall")
            fraction = (level - outputs[index - 1]) / (outputs[index] - outputs[index - 1])
            return float(inputs[index - 1] + fraction * (inputs[index] - inputs[index - 1]))
    raise SolverError(f"the output never crosses {level} V")


def thresholds(rising_inputs, rising_outputs, falling_inputs, falling_outputs, level: float) -> tuple:
    # an inverting Schmitt stage: the output falls while the input rises, and the reverse
    if not np.all(np.diff(rising_inputs) > 0):
        raise SolverError("the rising sweep's input does not rise")
    if not np.all(np.diff(falling_inputs) < 0):
        raise SolverError("the falling sweep's input does not fall")
    upper = crossing(rising_inputs, rising_outputs, level, falling=True)
    lower = crossing(falling_inputs, falling_outputs, level, falling=False)
    if upper <= lower:
        raise SolverError(f"no hysteresis: the rising threshold {upper:.4f} V is not above "
                          f"the falling threshold {lower:.4f} V")
    return upper, lower


def by_name(network: Network) -> dict:
    return {device.name: device for device in network.devices}


def chapter_steps(network: Network) -> dict:
    # Each step solves the chapter's equation under the chapter's region
    # assumptions, and picks the root whose overdrives have the sign of a
    # conducting device, which is the chapter's physically reasonable root.
    devices = by_name(network)
    try:
        m1, m3, m5, m6 = (devices[name] for name in ("m1", "m3", "m5", "m6"))
    except KeyError as missing:
        raise SolverError(f"the chapter's steps need device {missing}") from None
    vdd = network.supply
    vt0n, vt0p = m5.model.vto, m1.model.vto

    def m6_overdrive(vz):
        return vdd - vz - m6.threshold(-vz)

    def m3_overdrive(vy):
        return -vy + m3.threshold(-(vdd - vy))

    def root(function, low, high, what):
        if function(low) * function(high) > 0:
            raise SolverError(f"{what}: the chapter's region assumptions have no root")
        return brentq(function, low, high, xtol=1e-12)

    vz_cut = root(m6_overdrive, 0.0, vdd, "Vz at Vin = 0 V")
    vy_cut = root(lambda vy: -m3_overdrive(vy), 0.0, vdd, "Vy at Vin = 5.0 V")

    def vz_rising(vin):
        # M4 off, M5 in saturation or in the linear region, M6 in saturation
        saturated = lambda vz: m5.beta * (vin - vt0n) ** 2 - m6.beta * m6_overdrive(vz) ** 2
        vz = root(saturated, 0.0, vz_cut, f"Vz at Vin = {vin} V")
        if vz >= vin - vt0n:
            return vz
        linear = lambda vz: m5.beta * (2 * (vin - vt0n) * vz - vz * vz) - m6.beta * m6_overdrive(vz) ** 2
        return root(linear, 0.0, min(vin - vt0n, vz_cut), f"Vz at Vin = {vin} V")

    def vy_falling(vin):
        # M2 off, M1 in saturation or in the linear region, M3 in saturation
        overdrive = vin - vdd - vt0p
        saturated = lambda vy: m1.beta * overdrive ** 2 - m3.beta * m3_overdrive(vy) ** 2
        vy = root(saturated, vy_cut, vdd, f"Vy at Vin = {vin} V")
        if vy - vdd <= overdrive:
            return vy
        linear = lambda vy: (m1.beta * (2 * overdrive * (vy - vdd) - (vy - vdd) ** 2)
                             - m3.beta * m3_overdrive(vy) ** 2)
        return root(linear, max(vy_cut, vdd + overdrive), vdd, f"Vy at Vin = {vin} V")

    # the chapter compares VGS of M4 and of M2 with VT0 alone, without the body effect
    upper = root(lambda vin: vin - vz_rising(vin) - vt0n, vt0n + 1e-6, vdd, "Vth+")
    lower = root(lambda vin: vin - vy_falling(vin) - vt0p, 0.0, vdd + vt0p - 1e-6, "Vth-")
    return {
        "vz_0v0": vz_cut,
        "vz_2v0": vz_rising(2.0),
        "vz_3v5": vz_rising(3.5),
        "vy_5v0": vy_cut,
        "vy_3v0": vy_falling(3.0),
        "vy_1v5": vy_falling(1.5),
        "vth_rise": upper,
        "vth_fall": lower,
    }


@dataclass(frozen=True)
class Figure:
    name: str
    node: str
    rising: bool
    vin: float
    chapter: float
    label: str


FIGURES = [
    Figure("vz_0v0", "z", True, 0.0, 3.5, "Vz at Vin = 0 V, rising"),
    Figure("vz_2v0", "z", True, 2.0, 2.976, "Vz at Vin = 2.0 V, rising"),
    Figure("vz_3v5", "z", True, 3.5, 2.2, "Vz at Vin = 3.5 V, rising"),
    Figure("vy_5v0", "y", False, 5.0, 1.5, "Vy at Vin = 5.0 V, falling"),
    Figure("vy_3v0", "y", False, 3.0, 2.02, "Vy at Vin = 3.0 V, falling"),
    Figure("vy_1v5", "y", False, 1.5, 2.79, "Vy at Vin = 1.5 V, falling"),
    Figure("vth_rise", "x", True, math.nan, 3.5, "Vth+"),
    Figure("vth_fall", "x", False, math.nan, 1.5, "Vth-"),
]


def chapter_nodes(network: Network) -> dict:
    # x is the Schmitt output, z lies between M5 and M4, and y between M1 and M2
    devices = by_name(network)
    try:
        return {"x": network.output, "z": devices["m5"].drain, "y": devices["m1"].drain}
    except KeyError as missing:
        raise SolverError(f"the chapter's nodes need device {missing}") from None


def network_figures(network: Network, step: float = STEP, iterations: int = ITERATIONS) -> dict:
    nodes = chapter_nodes(network)
    rising = sweep(network, network.start, network.stop, step, iterations)
    falling = sweep(network, network.stop, network.start, step, iterations)
    level = network.supply / 2
    upper, lower = thresholds(rising.inputs, rising.output(network), falling.inputs, falling.output(network), level)
    found = {"vth_rise": upper, "vth_fall": lower}
    for figure in FIGURES:
        if figure.name not in found:
            found[figure.name] = (rising if figure.rising else falling).at(nodes[figure.node], figure.vin)
    return found


def spice_deck(fixture: Path, network: Network, step: float = STEP) -> list:
    # the fixture's circuit, with its .dc and .print replaced by both sweeps at the solver's step
    lines = []
    for line in Path(fixture).read_text().splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head in (".dc", ".print", ".end"):
            continue
        lines.append(line)

    nodes = chapter_nodes(network)
    level = network.supply / 2
    source = network.source
    lines += [".control", f"dc {source} {network.start:g} {network.stop:g} {step:g}",
              f"meas dc vth_rise when v({nodes['x']})={level:g} fall=1"]
    lines += [f"meas dc {figure.name} find v({nodes[figure.node]}) at={figure.vin:g}"
              for figure in FIGURES if figure.rising and not math.isnan(figure.vin)]
    lines += [f"dc {source} {network.stop:g} {network.start:g} {-step:g}",
              f"meas dc vth_fall when v({nodes['x']})={level:g} rise=1"]
    lines += [f"meas dc {figure.name} find v({nodes[figure.node]}) at={figure.vin:g}"
              for figure in FIGURES if not figure.rising and not math.isnan(figure.vin)]
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return lines


def spice_figures(fixture: Path, network: Network, work: Path, step: float = STEP) -> dict:
    return spice.run_lines(work, "chapter8_sweeps", spice_deck(fixture, network, step),
                           [figure.name for figure in FIGURES])


def chapter_table(fixture: Path, work: Path) -> list:
    network = read_deck(fixture)
    steps = chapter_steps(network)
    whole = network_figures(network)
    simulated = spice_figures(fixture, network, work)
    return [(figure, steps[figure.name], whole[figure.name], simulated[figure.name]) for figure in FIGURES]



@dataclass(frozen=True)
class Bias:
    gate: float
    drain: float
    body: float


def point_name(polarity: int, bias: Bias) -> str:
    return f"{PREFIX[polarity]}_b{round(bias.body * 100):03d}_g{round(bias.gate * 100):03d}"


def device_lines(polarity: int) -> list:
    # the source is grounded, and the gate, drain and bulk are driven in the device's own sense
    prefix = PREFIX[polarity]
    return [
        f"v{prefix}d {prefix}d 0 {polarity * VDD:g}",
        f"v{prefix}g {prefix}g 0 0",
        f"v{prefix}b {prefix}b 0 0",
        f"x{prefix} {prefix}d {prefix}g 0 {prefix}b {KIT_DEVICES[polarity]} w={FIT_W:g} l={FIT_L:g} nf=1",
    ]


def header(title: str) -> list:
    return [title, *spice.corner_lines(CORNER), f".temp {TEMPERATURE}"]


def sweep_deck() -> tuple:
    lines = header("level-1 fit of the thick-oxide devices, gate sweeps at each body bias")
    names = []
    for polarity in KIT_DEVICES:
        lines += device_lines(polarity)
    lines.append(".control")
    for polarity in KIT_DEVICES:
        prefix = PREFIX[polarity]
        for body in BODY_BIASES:
            lines += [f"alter v{prefix}b dc={-polarity * body:g}",
                      f"dc v{prefix}g 0 {polarity * VDD:g} {polarity * 0.05:g}"]
            for gate in GATE_DRIVES:
                name = point_name(polarity, Bias(gate, VDD, body))
                lines.append(f"meas dc {name} find i(v{prefix}d) at={polarity * gate:g}")
                names.append(name)
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return lines, names


def level1(model: Model, bias: Bias, w: float = FIT_W, l: float = FIT_L) -> float:
    # drain current magnitude in saturation or in the linear region, in the device's own sense
    device = Device("fit", "d", "g", "s", "b", model, w * 1e-6, l * 1e-6)
    overdrive = bias.gate - device.threshold(-bias.body)
    if overdrive <= 0:
        return 0.0
    if bias.drain >= overdrive:
        return device.beta / 2 * overdrive ** 2
    return device.beta * (overdrive * bias.drain - bias.drain ** 2 / 2)


def fit_model(polarity: int, currents: dict, evaluations: int = EVALUATIONS) -> Model:
    # least squares on the root of the current, which weighs the window evenly
    biases = [Bias(gate, VDD, body) for body in BODY_BIASES for gate in GATE_DRIVES]
    measured = []
    for bias in biases:
        # the drain source carries the drain current out of its positive terminal
        value = -polarity * currents[point_name(polarity, bias)]
        if value <= 0:
            raise SolverError(f"{KIT_DEVICES[polarity]}: drain current {value:g} A at {bias} "
                              "flows against the drain voltage")
        measured.append(np.sqrt(value))
    measured = np.array(measured)

    def model(values):
        vto, kp, gamma = values
        return Model(PREFIX[polarity] + "fit", polarity, polarity * float(vto), float(kp), float(gamma), PHI)

    def residuals(values):
        return np.array([np.sqrt(level1(model(values), bias)) for bias in biases]) - measured

    result = least_squares(residuals, x0=[0.7, 1e-4, 0.5], bounds=([0.0, 1e-7, 0.0], [3.0, 1e-2, 3.0]),
                           max_nfev=evaluations, x_scale=[1.0, 1e-4, 1.0])
    if not result.success:
        raise SolverError(f"{KIT_DEVICES[polarity]}: the fit did not converge in {evaluations} evaluations: "
                          f"{result.message}")
    return model(result.x)


def sweep_currents(work: Path) -> dict:
    lines, names = sweep_deck()
    return spice.run_lines(work, "device_sweeps", lines, names)


def fit(work: Path) -> dict:
    currents = sweep_currents(work)
    return {polarity: fit_model(polarity, currents) for polarity in KIT_DEVICES}


def operating_current(polarity: int, bias: Bias, work: Path, name: str = "operating_point") -> float:
    prefix = PREFIX[polarity]
    lines = header(f"{KIT_DEVICES[polarity]} at one bias point")
    lines += device_lines(polarity)
    lines += [".control",
              f"alter v{prefix}d dc={polarity * bias.drain:g}",
              f"alter v{prefix}g dc={polarity * bias.gate:g}",
              f"alter v{prefix}b dc={-polarity * bias.body:g}",
              "op",
              f"let drain_current = {-polarity} * i(v{prefix}d)",
              'echo "drain_current = $&drain_current"',
              f"echo {spice.DONE}", ".endc", ".end"]
    return spice.run_lines(work, name, lines, ["drain_current"])["drain_current"]


def schmitt_network(models: dict, cell: str = CELL, table=None) -> Network:
    table = sizes.load() if table is None else table
    found = sizes.cell_sizes(table, cell, list(SCHMITT_DEVICES))
    devices = []
    for name, (drain, gate, source, bulk, polarity) in SCHMITT_DEVICES.items():
        size = found[name]
        devices.append(Device(name.lower(), drain, gate, source, bulk, models[polarity],
                              float(size.total_w) * 1e-6, float(size.l) * 1e-6))
    return Network(devices, {"0": 0.0, "vpwr": VDD, "a": 0.0}, "vin", "a", "x", 0.0, VDD)


def predict(models: dict, cell: str = CELL) -> tuple:
    network = schmitt_network(models, cell)
    rising = sweep(network, 0.0, VDD)
    falling = sweep(network, VDD, 0.0)
    upper, lower = thresholds(rising.inputs, rising.output(network), falling.inputs, falling.output(network),
                              VDD / 2)
    return 100 * upper / VDD, 100 * lower / VDD


def network_lines(network: Network) -> list:
    # the network as a level-1 deck body, with one source for each fixed node
    models = {device.model.name: device.model for device in network.devices}
    lines = [f".model {model.name} {'nmos' if model.polarity > 0 else 'pmos'} level=1 vto={model.vto:.6g} "
             f"kp={model.kp:.6g} gamma={model.gamma:.6g} phi={model.phi:.6g}" for model in models.values()]
    for node, value in network.fixed.items():
        if node == "0":
            continue
        name = network.source if node == network.node else f"v{node}"
        lines.append(f"{name} {node} 0 dc {value:g}")
    for device in network.devices:
        lines.append(f"m{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model.name} "
                     f"w={device.w:.6g} l={device.l:.6g}")
    return lines


def spice_prediction(models: dict, work: Path, cell: str = CELL, step: float = STEP) -> tuple:
    # the same level-1 network in ngspice, on both sweeps
    network = schmitt_network(models, cell)
    level = VDD / 2
    # With the loop's sizes of schmitt_inv_1, Newton's default 100 iterations
    # left one point of a sweep to gmin stepping, which failed before true gmin
    # stepping converged, and the reader refuses that warning.
    lines = [f"{cell} with level-1 models fitted to the kit", *network_lines(network), ".option itl1=1000",
             ".control",
             f"dc {network.source} 0 {VDD:g} {step:g}",
             f"meas dc vth_rise when v({network.output})={level:g} fall=1",
             f"dc {network.source} {VDD:g} 0 {-step:g}",
             f"meas dc vth_fall when v({network.output})={level:g} rise=1",
             f"echo {spice.DONE}", ".endc", ".end"]
    found = spice.run_lines(work, "prediction", lines, ["vth_rise", "vth_fall"])
    return 100 * found["vth_rise"] / VDD, 100 * found["vth_fall"] / VDD


def bench_figures(work: Path, cell: str = CELL) -> tuple:
    # the cell's DC bench on its extracted layout, as signoff runs it at tt
    bench = f"{cell.removeprefix('hush__')}_dc"
    root = Path(__file__).resolve().parent.parent
    command = ["signoff", "sim", "signoff/hush.toml", bench, "-D", "views=.", "--corner", BENCH_CORNER,
               "--out", str(Path(work).resolve() / "sim")]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise SolverError("signoff is not on the PATH") from None
    if result.returncode != 0:
        raise SolverError(f"{' '.join(command)} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    found = spice.sim_figures(result.stdout, bench, BENCH_CORNER, ["a_vth_rise_pct", "a_vth_fall_pct"])
    return found["a_vth_rise_pct"], found["a_vth_fall_pct"]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hush.solver")
    parser.add_argument("--fixture", type=Path, default=FIXTURE)
    parser.add_argument("--work", type=Path, default=WORK)
    options = parser.parse_args(argv)
    try:
        rows = chapter_table(options.fixture, options.work)
        models = fit(options.work)
        predicted = predict(models)
        level1_spice = spice_prediction(models, options.work)
        bench = bench_figures(options.work)
    except (SolverError, spice.SpiceError, sizes.SizesError) as error:
        print(f"solver: {error}", file=sys.stderr)
        return 1

    print(f"Chapter 8 Schmitt trigger, {options.fixture.name}, in V")
    print(f"{'figure':28} {'chapter':>8} {'steps':>8} {'network':>8} {'ngspice':>8}")
    for figure, step, whole, simulated in rows:
        print(f"{figure.label:28} {figure.chapter:8.3f} {step:8.3f} {whole:8.3f} {simulated:8.3f}")

    print()
    print(f"level-1 fit at L = {FIT_L:g} um, {CORNER}, {TEMPERATURE} C")
    print(f"{'device':30} {'VTO (V)':>8} {'KP (uA/V2)':>11} {'GAMMA':>7}")
    for polarity, model in models.items():
        print(f"{KIT_DEVICES[polarity]:30} {model.vto:8.3f} {model.kp * 1e6:11.2f} {model.gamma:7.3f}")

    print()
    print(f"{CELL} thresholds at {BENCH_CORNER}, in % of VDD, level-1 network and ngspice, and DC bench")
    print(f"{'figure':28} {'network':>8} {'ngspice':>8} {'DC bench':>8}")
    for label, value, in_spice, measured in zip(("Vth+", "Vth-"), predicted, level1_spice, bench):
        print(f"{label:28} {value:8.2f} {in_spice:8.2f} {measured:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
