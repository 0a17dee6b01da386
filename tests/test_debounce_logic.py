import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "block" / "debounce"
BENCH = BLOCK / "debounce_tb.sv"
FINAL = ROOT / "build" / "block" / "debounce" / "results" / "hush" / "debounce" / "base" / "6_final.v"
MODELS = sorted((ROOT / "verilog").glob("hush__*.v"))
CHANNELS = 4

# Each row is one line of the hand-written train on channel 0: time (us),
# make_n, break_n, and the model's level after it. The release starts at
# 1000 us when make_n bounces and the next press at 2000 us when break_n does.
KNOWN = {
    "make_settles_inside_the_press": [
        (100, 1, 1, "0"),
        (300, 0, 1, "1"),
        (350, 1, 1, "1"),
        (420, 0, 1, "1"),
        (480, 1, 1, "1"),
        (999, 0, 1, "1"),
        (1000, 1, 1, "1"),
        (1200, 1, 0, "0"),
    ],
    "make_settles_outside_the_press": [
        (100, 1, 1, "0"),
        (300, 0, 1, "1"),
        (350, 1, 1, "1"),
        (420, 0, 1, "1"),
        (480, 1, 1, "1"),
        (1000, 1, 1, "1"),
        (1001, 0, 1, "1"),
        (1200, 0, 0, "x"),
        (1400, 1, 0, "0"),
    ],
    "break_settles_inside_the_release": [
        (100, 1, 1, "0"),
        (300, 0, 1, "1"),
        (1000, 1, 1, "1"),
        (1200, 1, 0, "0"),
        (1250, 1, 1, "0"),
        (1320, 1, 0, "0"),
        (1380, 1, 1, "0"),
        (1999, 1, 0, "0"),
        (2000, 1, 1, "0"),
        (2200, 0, 1, "1"),
    ],
    "break_settles_outside_the_release": [
        (100, 1, 1, "0"),
        (300, 0, 1, "1"),
        (1000, 1, 1, "1"),
        (1200, 1, 0, "0"),
        (1250, 1, 1, "0"),
        (1320, 1, 0, "0"),
        (1380, 1, 1, "0"),
        (2000, 1, 1, "0"),
        (2001, 1, 0, "0"),
        (2200, 0, 0, "x"),
        (2400, 0, 1, "1"),
    ],
}


def final_netlist():
    if not FINAL.is_file():
        pytest.fail(f"{FINAL.relative_to(ROOT)} is missing: make block writes it, and the gate-level run needs it",
                    pytrace=False)
    return FINAL


def design(netlist):
    return BLOCK / "debounce.sv" if netlist == "rtl" else final_netlist()


def simulate(folder, source, *plusargs):
    # -gspecify keeps the cells' specify delays, which Icarus drops by default
    binary = folder / "debounce.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(binary), str(BENCH), str(source),
                               *map(str, MODELS)], cwd=folder, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr

    edges = []
    models = []
    summary = None
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["edge"]:
            edges.append((float(words[1]), words[2], words[3]))
        elif words[:1] == ["model"]:
            models.append((float(words[1]), dict(word.split("=") for word in words[2:])))
        elif words[:1] == ["summary"]:
            summary = dict(word.split("=") for word in words[1:])
    assert summary is not None, run.stdout[-2000:]
    return edges, models, summary


def per_channel(summary, key):
    return [int(count) for count in summary[key].split(",")]


def sequence(edges, settle_ns):
    # Times are floored to the settling step, so each output edge stays in the
    # step of the input event behind it. Within a step the edges of different
    # signals are ordered by cell delays, which differ between the two runs, so
    # they are sorted by signal; the stable sort keeps each signal's own order.
    steps = [(math.floor(time / settle_ns), signal, value) for time, signal, value in edges]
    return sorted(steps, key=lambda step: step[:2])


@pytest.mark.parametrize("netlist", ["rtl", "final"])
def test_outputs_follow_the_model(tmp_path, netlist):
    edges, _, summary = simulate(tmp_path, design(netlist))
    assert int(summary["mismatches"]) == 0
    assert int(summary["forbidden"]) == 0
    assert int(summary["checks"]) > 1000


@pytest.mark.parametrize("netlist", ["rtl", "final"])
def test_each_press_and_release_moves_its_level_once(tmp_path, netlist):
    _, _, summary = simulate(tmp_path, design(netlist))
    presses = int(summary["presses"])
    assert per_channel(summary, "rising") == [presses] * CHANNELS
    assert per_channel(summary, "falling") == [presses] * CHANNELS


def test_every_output_moves(tmp_path):
    edges, _, _ = simulate(tmp_path, design("rtl"))
    values = {}
    for _, signal, value in edges:
        values.setdefault(signal, []).append(value)
    for signal in [f"level[{channel}]" for channel in range(CHANNELS)] + ["any_pressed", "irq", "wake", "reset"]:
        assert "0" in values[signal][1:] and "1" in values[signal][1:], (signal, values[signal])
    assert values["revision[0]"] == ["0"] and values["revision[1]"] == ["1"]


def test_rtl_and_final_print_the_same_output_sequence(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "final").mkdir()
    rtl, _, summary = simulate(tmp_path / "rtl", design("rtl"))
    final, _, _ = simulate(tmp_path / "final", design("final"))
    settle_ns = int(summary["settle_ns"])
    assert len(rtl) > 50
    assert sequence(final, settle_ns) == sequence(rtl, settle_ns)


@pytest.mark.parametrize("case", KNOWN)
def test_model_known_answers(tmp_path, case):
    rows = KNOWN[case]
    edges = tmp_path / "edges.txt"
    edges.write_text("".join(f"{time} {make} {contact}\n" for time, make, contact, _ in rows))
    _, models, summary = simulate(tmp_path, design("rtl"), f"+edges={edges}")
    settle_ns = int(summary["settle_ns"])
    assert [(time, model["level[0]"]) for time, model in models] == [
        (time * 1000.0 + settle_ns, level) for time, _, _, level in rows]
    assert int(summary["forbidden"]) == sum(level == "x" for *_, level in rows)


def test_exchanged_latch_inputs_fail_the_comparison(tmp_path):
    text = final_netlist().read_text()
    instance = re.search(r"hush__srlatch_n_1\s+(\\\S+|\w+)\s*\((.*?)\);", text, re.DOTALL)
    assert instance, f"no hush__srlatch_n_1 in {FINAL}"

    # exchange the nets on S_N and R_N
    pin = re.compile(r"\.(S_N|R_N)\(([^()]*)\)")
    nets = dict(pin.findall(instance[2]))
    assert set(nets) == {"S_N", "R_N"} and nets["S_N"] != nets["R_N"], instance[0]
    other = {"S_N": "R_N", "R_N": "S_N"}
    body = pin.sub(lambda match: f".{match[1]}({nets[other[match[1]]]})", instance[2])
    exchanged = tmp_path / "6_final_exchanged.v"
    exchanged.write_text(text[:instance.start(2)] + body + text[instance.end(2):])

    _, _, summary = simulate(tmp_path, exchanged)
    assert int(summary["mismatches"]) > 0, f"{instance[1]} with S_N and R_N exchanged still follows the model"
