import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hush import platform as platforms
from hush import template as templates

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RESULTS = ROOT / "build" / "block" / "central" / "results" / "hush" / "central" / "base"

# the database and SDC that the step of the flow repairs and checks
STEPS = {
    "placement": ("placement", ["3_3_place_gp.odb", "2_floorplan.sdc"]),
    "global_routing": ("global routing", ["5_1_grt.odb", "5_1_grt.sdc"]),
}

# the limits sit 0.1 % either side of the largest value on the block
JUST_BELOW = 0.999
JUST_ABOVE = 1.001


def platform_variables():
    """The values that platform/hush/config.mk exports, as written."""
    text = (ROOT / "platform" / "hush" / "config.mk").read_text()
    return dict(re.findall(r"^export (\w+) [+?]?= (.*)$", text, re.M))

def options(line):
    words = line.split()
    first = next(index for index, word in enumerate(words) if word.startswith("-"))
    return words[:first], dict(zip(words[first::2], words[first + 1::2]))


def test_tracks_follow_the_template(capsys):
    tracks = templates.load()["tracks"]
    assert platforms.main(["tracks"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [options(line)[0] for line in lines] == [["make_tracks", "met1"], ["make_tracks", "met2"]]
    for line in lines:
        values = {name: float(value) for name, value in options(line)[1].items()}
        assert values == pytest.approx({
            "-x_offset": tracks["met2"]["offset"], "-x_pitch": tracks["met2"]["pitch"],
            "-y_offset": tracks["met1"]["offset"], "-y_pitch": tracks["met1"]["pitch"],
        })


def test_tapcell_places_the_tap_cell(capsys):
    tap = templates.load()["tap"]
    assert platforms.main(["tapcell"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    command, values = options(lines[0])
    assert command == ["tapcell"]
    assert float(values["-distance"]) == pytest.approx(tap["spacing"])
    assert values["-tapcell_master"] == tap["cell"]
    assert values["-endcap_master"] == tap["cell"]


def test_rails_follow_the_template(capsys):
    assert platforms.main(["rails"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    command, values = options(lines[0])
    assert command == ["add_pdn_stripe"]
    assert values["-layer"] == "{met1}"
    assert float(values["-width"].strip("{}")) == pytest.approx(templates.load()["rails"]["met1_width"])
    assert "-followpins" in lines[0]


def test_site_name(capsys):
    assert platforms.main(["site"]) == 0
    assert capsys.readouterr().out == templates.load()["site"]["name"] + "\n"


@pytest.mark.parametrize("command", ["tracks", "tapcell", "rails", "site"])
@pytest.mark.parametrize("case, message", [
    ("platform_missing_key.toml", r"platform_missing_key\.toml: missing key spacing in \[tap\]"),
    ("platform_garbled.toml", r"platform_garbled\.toml: .*line 15"),
    ("platform_absent.toml", r"platform_absent\.toml: no such template file"),
])
def test_broken_template(capsys, command, case, message):
    assert platforms.main([command, "--template", str(CASES / case)]) != 0
    assert re.match(f"platform: .*{message}", capsys.readouterr().err)


@pytest.mark.parametrize("case", ["platform_met1_vertical.toml", "platform_met2_horizontal.toml"])
def test_tracks_refuse_turned_layers(capsys, case):
    assert platforms.main(["tracks", "--template", str(CASES / case)]) != 0
    assert "expects met1 horizontal and met2 vertical" in capsys.readouterr().err


def test_command_line_exit_status():
    site = subprocess.run([sys.executable, "-m", "hush.platform", "site"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert (site.returncode, site.stdout) == (0, templates.load()["site"]["name"] + "\n")
    absent = subprocess.run([sys.executable, "-m", "hush.platform", "site", "--template", str(CASES / "platform_absent.toml")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert absent.returncode == 1
    assert "no such template file" in absent.stderr


def openroad(script, **variables):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    # a variable given as None is left out of the environment
    environment = {**os.environ, "HUSH_ROOT": str(ROOT), **variables}
    environment = {name: value for name, value in environment.items() if value is not None}
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
                         env=environment, capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    if run.returncode not in (0, 1):
        pytest.fail(f"openroad ended with code {run.returncode}\n{output}")
    return run.returncode, output


def design_rules(step, limit, scale, reports):
    for name in STEPS[step][1]:
        if not (RESULTS / name).is_file():
            pytest.fail(f"{RESULTS / name} is missing, so the check can't run")
    code, output = openroad(CASES / "platform_design_rules.tcl", HUSH_RESULTS=str(RESULTS),
                            HUSH_STEP=step, HUSH_LIMIT=limit, HUSH_SCALE=str(scale),
                            DONT_USE_CELLS=platform_variables()["DONT_USE_CELLS"], REPORTS_DIR=str(reports))
    if f"design rules after {STEPS[step][0]}:" not in output:
        pytest.fail(f"the check of {step} did not run\n{output}")
    return code, output


@pytest.mark.parametrize("step, limit, scale", [
    ("placement", "committed", 1.0),
    ("placement", "capacitance", JUST_ABOVE),
    ("placement", "slew", JUST_ABOVE),
    ("global_routing", "committed", 1.0),
])
def test_design_rules_pass(step, limit, scale, tmp_path):
    code, output = design_rules(step, limit, scale, tmp_path)
    assert code == 0, output
    assert re.search(r"^\s+final \|\s+\+0\.0% \|\s+0 \|\s+0 \|", output, re.M), output
    assert f"design rules after {STEPS[step][0]}: 0 slew and 0 capacitance violations" in output
    assert "design rule check passed" in output


@pytest.mark.parametrize("limit", ["slew", "capacitance"])
def test_design_rules_repaired_just_past_the_limit_after_placement(limit, tmp_path):
    # The largest slew and load after placement are on nets that the flow's
    # repair may buffer, so one buffer mends each.
    code, output = design_rules("placement", limit, JUST_BELOW, tmp_path)
    assert code == 0, output
    assert f"Found 1 {limit} violations." in output
    assert "Inserted 1 buffers in 1 nets." in output
    assert "design rules after placement: 0 slew and 0 capacitance violations" in output


# Listed miss: the central block routed with the cells of the sweep at ten
# corners has its largest slew after global routing on the output of a
# schmitt_nand2_1, which the flow's repair mends with one buffer, so no slew
# violation outlasts repair there and the check rightly passes.
SLEW_MENDED = "the largest slew after global routing is on a net that repair buffers"


@pytest.mark.parametrize("step, limit, scale", [
    ("global_routing", "capacitance", JUST_BELOW),
    pytest.param("global_routing", "slew", JUST_BELOW, marks=pytest.mark.xfail(strict=True, reason=SLEW_MENDED)),
])
def test_design_rules_fail_just_past_the_limit(step, limit, scale, tmp_path):
    code, output = design_rules(step, limit, scale, tmp_path)
    assert code == 1, output
    assert re.search(r"Found \d+ (slew|capacitance) violations", output), output
    assert f"{STEPS[step][0]}: design rule violations left after repair" in output
    assert "design rule check passed" not in output


def test_design_rules_repair_the_slew_just_past_the_limit_after_global_routing(tmp_path):
    code, output = design_rules("global_routing", "slew", JUST_BELOW, tmp_path)
    assert code == 0, output
    assert "Found 1 slew violations." in output and "Inserted 1 buffers in 1 nets." in output
    assert "design rules after global routing: 0 slew and 0 capacitance violations" in output


def port_buffers(steps="both", **changes):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the technology LEF can't be read")
    variables = {name: platform_variables()[name] for name in ("HUSH_KEEP_CELLS", "HUSH_SCHMITT_PINS", "HUSH_BUFFER")}
    return openroad(CASES / "platform_port_buffers.tcl", HUSH_STEPS=steps, **{**variables, **changes})


def test_port_buffers_buffer_only_the_plain_inputs_as_the_platform_sets():
    code, output = port_buffers(BUFFER_PORTS_ARGS=platform_variables()["BUFFER_PORTS_ARGS"])
    assert code == 0, output
    assert dict(re.findall(r"^net of port (\S+): (.*)$", output, re.M)) == {
        "schmitt": "hush__schmitt_inv_1/A",
        "shared": "hush__inv_1/A hush__schmitt_nand2_1/A",
        "plain": "hush__buf_2/A",
        # outputs stay on the cells that drive them
        "quiet": "hush__schmitt_inv_1/Y",
        "gated": "hush__schmitt_nand2_1/Y",
        "copy": "hush__inv_1/Y",
        "strap": "hush__conb_1/HI",
    }
    assert "2 of 2 kept instances dont_touch" in output


def test_port_buffers_leave_the_schmitt_ports_alone():
    # with no arguments buffer_ports takes outputs as well
    code, output = port_buffers(BUFFER_PORTS_ARGS=None)
    assert code == 0, output
    assert dict(re.findall(r"^net of port (\S+): (.*)$", output, re.M)) == {
        "schmitt": "hush__schmitt_inv_1/A",
        # one Schmitt pin among plain pins keeps the whole port unbuffered
        "shared": "hush__inv_1/A hush__schmitt_nand2_1/A",
        # the plain B pin of the NAND alone
        "plain": "hush__buf_2/A",
        "quiet": "hush__buf_2/X",
        "gated": "hush__buf_2/X",
        "copy": "hush__buf_2/X",
        # the flow's buffer_ports leaves a constant alone
        "strap": "hush__conb_1/HI",
    }
    assert "dont_touch: 2 nets on Schmitt pins" in output
    assert "2 of 2 kept instances dont_touch" in output


@pytest.mark.parametrize("changes, message", [
    ({"HUSH_SCHMITT_PINS": "hush__schmitt_inv_1.A hush__schmitt_nand2_1/A"},
     "HUSH_SCHMITT_PINS: cannot read hush__schmitt_inv_1.A, which should be master/pin"),
    ({"HUSH_SCHMITT_PINS": "hush__schmitt_inv_1/A hush__schmitt_nand2_1/C"},
     "HUSH_SCHMITT_PINS: hush__schmitt_nand2_1 has no pin C"),
    ({"HUSH_SCHMITT_PINS": "hush__schmitt_inv_1/Y hush__schmitt_nand2_1/A"},
     "HUSH_SCHMITT_PINS: hush__schmitt_inv_1/Y is no input"),
    ({"HUSH_SCHMITT_PINS": "hush__schmitt_inv_1/A hush__schmitt_nor2_1/A"},
     "HUSH_SCHMITT_PINS: no cell hush__schmitt_nor2_1 in the Liberty files"),
    ({"HUSH_SCHMITT_PINS": "hush__schmitt_inv_1/A"},
     "gate: no Schmitt pins are known for hush__schmitt_nand2_1"),
    ({"HUSH_SCHMITT_PINS": None}, "can't read \"::env(HUSH_SCHMITT_PINS)\""),
    ({"HUSH_BUFFER": "hush__inv_1"}, "port buffers: hush__inv_1 is no buffer"),
    ({"HUSH_BUFFER": "hush__buf_9"}, "port buffers: no cell hush__buf_9 in the Liberty files"),
])
def test_port_buffers_refuse_a_broken_setting(changes, message):
    code, output = port_buffers(**changes)
    assert code == 1, output
    assert message in output
    assert "Buffering" not in output


def test_port_buffers_need_the_schmitt_nets_kept():
    code, output = port_buffers("ports")
    assert code == 1, output
    assert re.search(r"port buffers: net \S+ on a Schmitt pin is not dont_touch", output), output
    assert "Buffering" not in output


def test_clock_tree_left_out_without_registers():
    if not (RESULTS / "6_final.odb").is_file():
        pytest.fail(f"{RESULTS / '6_final.odb'} is missing, so the step can't run")
    code, output = openroad(CASES / "platform_clock_tree.tcl", HUSH_DESIGN="block", HUSH_RESULTS=str(RESULTS))
    assert code == 0, output
    assert "0 registers in the design" in output
    assert "clock tree synthesis left out: the block has no registers" in output
    assert "clock tree step returned" in output


def test_clock_tree_fails_on_a_register():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit's cells can't be read")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    for name in ["techlef/sky130_fd_sc_hd__nom.tlef", "lef/sky130_fd_sc_hd.lef", "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"]:
        if not (kit / name).is_file():
            pytest.fail(f"{kit / name} is missing, so the step can't run")
    code, output = openroad(CASES / "platform_clock_tree.tcl", HUSH_DESIGN="register")
    assert "1 registers in the design" in output
    assert code == 1, output
    assert "clock tree synthesis: 1 registers, and the library has no clock buffer" in output
    assert "clock tree step returned" not in output


def latch_paths(timing):
    if not (RESULTS / "6_final.odb").is_file():
        pytest.fail(f"{RESULTS / '6_final.odb'} is missing, so the paths can't be timed")
    code, output = openroad(CASES / "platform_latch_paths.tcl", HUSH_RESULTS=str(RESULTS), HUSH_TIMING=timing)
    assert code == 0, output
    found = re.search(r"^(\d+) latches in the design$", output, re.M)
    if not found:
        pytest.fail(f"the latch paths were not timed\n{output}")
    return int(found.group(1)), output


def test_latch_outputs_are_timed_on_the_platform():
    # write_sdc keeps the setting, so every step after the first reads it again
    assert "set sta_preset_clear_arcs_enabled 1" in (RESULTS / "6_final.sdc").read_text().splitlines()
    latches, output = latch_paths("platform")
    assert latches == 2
    paths = re.findall(r"^switch\[(\d)\]\.debounce/(Q|Q_N): from (\S+) to (\S+), arrival ([\d.]+) ns, slew ([\d.]+) ns$",
                       output, re.M)
    assert len(paths) == 4, output
    for index, pin, start, end, arrival, slew in paths:
        # the slowest arc of each output starts where the latch sets that output high
        assert start == (f"make_n[{index}]" if pin == "Q" else f"break_n[{index}]")
        assert end == (f"contact[{index}]" if pin == "Q" else f"contact_n[{index}]")
        assert float(arrival) > 0.5 and float(slew) > 0.1


def test_latch_outputs_are_untimed_by_default():
    latches, output = latch_paths("default")
    assert latches == 2
    assert len(re.findall(r"^switch\[\d\]\.debounce/(?:Q|Q_N): no path$", output, re.M)) == 4, output
