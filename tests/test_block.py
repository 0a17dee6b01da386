import re
from collections import Counter
from pathlib import Path

import pytest

from hush import block, library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BASE = ROOT / "build" / "block" / "central" / "results" / "hush" / "central" / "base"
DEBOUNCE = ROOT / "build" / "block" / "debounce" / "results" / "hush" / "debounce" / "base"


def pair(final):
    return block.read(CASES / "block_synth.v"), block.read(CASES / final)


def test_reader_takes_ports_instances_and_aliases():
    synth = block.read(CASES / "block_synth.v")
    assert synth.module == "central"
    assert synth.inputs == ["sense[1]", "sense[0]", "wake_n[1]", "wake_n[0]", "set_n", "reset_n"]
    trigger = synth.instances[r"\channel[0].sense_trigger"]
    assert (trigger.master, trigger.line, trigger.pins) == ("hush__schmitt_buf_1", 34, {"A": "sense[0]", "X": "level[0]"})
    # the assignment after the latch puts its S_N on the port, and Q_N is left open
    assert synth.instances["latch"].pins == {"S_N": "set_n", "R_N": "reset_n", "Q": "q", "Q_N": None}
    assert synth.instances["_2_"].pins == {"HI": "revision[0]", "LO": "revision[1]"}
    # B of the NAND is no Schmitt pin
    assert sorted((each.name, pin, port) for each, pin, port in block.port_pins(synth)) == [
        (r"\channel[0].sense_trigger", "A", "sense[0]"), (r"\channel[0].wake_trigger", "A", "wake_n[0]"),
        (r"\channel[1].sense_trigger", "A", "sense[1]"), (r"\channel[1].wake_trigger", "A", "wake_n[1]"),
        ("latch", "R_N", "reset_n"), ("latch", "S_N", "set_n")]


def test_final_netlist_counts_fill_and_tap():
    final = block.read(CASES / "block_final.v")
    assert final.counts() == {"hush__fill_1": 2, "hush__tap_1": 2, "hush__conb_1": 2, "hush__schmitt_buf_1": 2,
                              "hush__schmitt_inv_1": 1, "hush__schmitt_nand2_1": 1, "hush__srlatch_n_1": 1}
    assert final.instances["FILLER_0_22"].pins == {}


def test_clean_pair_passes():
    synth, final = pair("block_final.v")
    assert block.compare_counts(synth, final) == []
    assert block.unbuffered_inputs(synth, final) == []


def test_buffer_in_front_of_a_schmitt_pin():
    synth, final = pair("block_final_buffered.v")
    assert block.compare_counts(synth, final) == []
    problems = block.unbuffered_inputs(synth, final)
    assert len(problems) == 2
    assert problems[0].startswith(r"\channel[1].sense_trigger (hush__schmitt_buf_1) A on input sense[1]: "
                                  "the final netlist puts the pin on net2")
    assert problems[1].startswith("latch (hush__srlatch_n_1) R_N on input reset_n: the final netlist puts the pin on net4")


def test_schmitt_instance_missing_from_the_final_netlist():
    synth, final = pair("block_final_missing.v")
    assert block.compare_counts(synth, final) == ["hush__schmitt_buf_1: 2 after synthesis, 1 in the final netlist"]
    assert block.unbuffered_inputs(synth, final) == [
        r"\channel[1].sense_trigger (hush__schmitt_buf_1) A on input sense[1]: no such instance in the final netlist"]


def test_schmitt_instance_added_in_the_final_netlist():
    synth, final = pair("block_final_extra.v")
    assert block.compare_counts(synth, final) == ["hush__schmitt_inv_1: 1 after synthesis, 2 in the final netlist"]
    assert block.unbuffered_inputs(synth, final) == []


def test_schmitt_instance_made_a_plain_inverter():
    synth, final = pair("block_final_master.v")
    # inv_1 is no kept cell, so only the Schmitt count differs
    assert block.compare_counts(synth, final) == ["hush__schmitt_inv_1: 1 after synthesis, 0 in the final netlist"]
    assert block.unbuffered_inputs(synth, final) == [
        r"\channel[0].wake_trigger (hush__schmitt_inv_1) A on input wake_n[0]: the final netlist makes it a hush__inv_1"]


def test_kept_cell_without_schmitt_pins_is_reported(tmp_path):
    text = (CASES / "block_synth.v").read_text().replace("hush__schmitt_nand2_1", "hush__schmitt_nor2_1")
    (tmp_path / "synth.v").write_text(text)
    synth, final = block.read(tmp_path / "synth.v"), block.read(CASES / "block_final.v")
    assert block.unbuffered_inputs(synth, final) == [
        r"\channel[1].wake_trigger: no Schmitt pins are known for hush__schmitt_nor2_1"]


def test_garbled_line_names_file_and_line():
    with pytest.raises(block.BlockError, match=r"block_final_garbled\.v:28: syntax error, unexpected '\.'"):
        block.read(CASES / "block_final_garbled.v")


def test_missing_file():
    with pytest.raises(block.BlockError, match=r"block_final_none\.v: no such netlist file"):
        block.read(CASES / "block_final_none.v")


@pytest.mark.parametrize("text, message", [
    ("module m(a);\n input a;\n wire b\nendmodule\n", r":4: syntax error, unexpected TOK_ENDMODULE"),
    ("module m(a);\n input a;\n hush__inv_1 u1 (a, b);\nendmodule\n", r":3: u1 connects its pins by position"),
    ("module m(a);\n input [1:0] a;\n hush__inv_1 u1 (.A(a));\nendmodule\n", r":3: pin A of u1 is connected to 2 bits"),
    pytest.param("module m(a);\n input a;\n assign b = {a, a};\nendmodule\n", r":3: 1 bits are assigned 2",
                 marks=pytest.mark.xfail(strict=True, reason="read_verilog truncates an assignment without a warning")),
    ("module m(a);\n input a;\nendmodule\nmodule n;\nendmodule\n", r": 2 modules, m, n, where the reader takes one"),
    ("module m(a);\n input a;\n /* never closed;\nendmodule\n", r": Yosys cannot read the netlist: syntax error, "
                                                                   r"unexpected end of file"),
    ("module m(a);\n input a;\n", r": Yosys cannot read the netlist: syntax error, unexpected end of file"),
    ("module m(a, y);\n input a;\n output y;\n assign y = ~a;\nendmodule\n",
     r": Yosys reads an expression as a \$not cell"),
    ("// a comment and no module\n", r": no module"),
])
def test_statements_the_reader_refuses(tmp_path, text, message):
    path = tmp_path / "case.v"
    path.write_text(text)
    with pytest.raises(block.BlockError, match=re.escape(str(path)) + message):
        block.read(path)


def test_escaped_names_hold_comment_markers_and_semicolons(tmp_path):
    path = tmp_path / "case.v"
    path.write_text("module m(a);\n input a; // a comment; with a semicolon\n"
                    " hush__schmitt_inv_1 \\u//1;x  (.A(a), .Y(\\y(0) ));\n"
                    " hush__schmitt_inv_1 \\u2  (.A(a));\nendmodule\n")
    netlist = block.read(path)
    assert list(netlist.instances) == [r"\u//1;x", "u2"]
    assert netlist.instances[r"\u//1;x"].pins == {"A": "a", "Y": r"\y(0)"}


def test_keep_list_matches_the_platform():
    config = (ROOT / "platform" / "hush" / "config.mk").read_text()
    found = re.search(r"^export HUSH_KEEP_CELLS = (.*)$", config, re.M)
    assert found and tuple(found.group(1).split()) == block.KEEP


def test_schmitt_pins_match_the_platform():
    config = (ROOT / "platform" / "hush" / "config.mk").read_text()
    found = re.search(r"^export HUSH_SCHMITT_PINS = (.*)$", config, re.M)
    assert found
    pins = {}
    for entry in found.group(1).split():
        master, pin = entry.split("/")
        pins.setdefault(master, []).append(pin)
    assert {master: tuple(names) for master, names in pins.items()} == block.SCHMITT_PINS


def test_command_line(capsys):
    synth = str(CASES / "block_synth.v")
    assert block.main([synth, str(CASES / "block_final.v")]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^hush__schmitt_buf_1 +2 +2  kept$", out, re.M)
    assert re.search(r"^hush__fill_1 +0 +2$", out, re.M)
    assert "6 Schmitt pins on input ports after synthesis, 0 problems" in out
    assert block.main([synth, str(CASES / "block_final_missing.v")]) == 1
    assert "hush__schmitt_buf_1: 2 after synthesis, 1 in the final netlist" in capsys.readouterr().out
    with pytest.raises(SystemExit, match=r"block: .*block_final_none\.v: no such netlist file"):
        block.main([synth, str(CASES / "block_final_none.v")])


def latch_pair(final):
    return block.read(CASES / "block_latch_synth.v"), block.read(CASES / final)


def test_drivers_follow_the_directions_of_the_liberty():
    synth, final = latch_pair("block_latch_final_buffered.v")
    assert block.drivers(synth) == {"sense": [(None, "sense")], "arm": [(None, "arm")], "reset_n": [(None, "reset_n")],
                                    "armed_n": [("gate", "Y")], "q": [("latch", "Q")]}
    assert block.drivers(final)["net2"] == [("rebuffer2", "X")]
    pins = [(each.name, pin, driver) for each, pin, driver in block.cell_pins(synth)]
    assert pins == [("latch", "S_N", ("gate", "Y"))]


def test_latch_pin_on_its_cell_output_passes():
    synth, final = latch_pair("block_latch_final.v")
    # arm feeds only the plain B pin, so its buffer is allowed
    assert block.compare_counts(synth, final) == []
    assert block.unbuffered_inputs(synth, final) == []


def test_buffer_between_a_cell_output_and_a_latch_pin():
    synth, final = latch_pair("block_latch_final_buffered.v")
    assert block.compare_counts(synth, final) == []
    assert block.unbuffered_inputs(synth, final) == [
        "latch (hush__srlatch_n_1) S_N on gate (hush__schmitt_nand2_1) Y: "
        "the final netlist puts the pin on net2, driven by rebuffer2 (hush__buf_2) X"]


@pytest.mark.parametrize("net, driver", [
    ("net1", "input1 (hush__buf_2) X"), ("arm", "input arm"), ("floating", "nothing")])
def test_latch_pin_on_another_driver(tmp_path, net, driver):
    text = (CASES / "block_latch_final.v").read_text().replace(".S_N(armed_n)", f".S_N({net})")
    (tmp_path / "final.v").write_text(text)
    synth, final = block.read(CASES / "block_latch_synth.v"), block.read(tmp_path / "final.v")
    assert block.unbuffered_inputs(synth, final) == [
        f"latch (hush__srlatch_n_1) S_N on gate (hush__schmitt_nand2_1) Y: "
        f"the final netlist puts the pin on {net}, driven by {driver}"]


def test_command_line_reports_a_buffered_latch_pin(capsys):
    synth = str(CASES / "block_latch_synth.v")
    assert block.main([synth, str(CASES / "block_latch_final_buffered.v")]) == 1
    out = capsys.readouterr().out
    assert "1 Schmitt pin on cell outputs and 2 Schmitt pins on input ports after synthesis, 1 problem\n" in out
    assert ("  latch (hush__srlatch_n_1) S_N on gate (hush__schmitt_nand2_1) Y: "
            "the final netlist puts the pin on net2, driven by rebuffer2 (hush__buf_2) X\n") in out
    with pytest.raises(SystemExit, match=r"block: .*block_latch_final_none\.v: no such netlist file"):
        block.main([synth, str(CASES / "block_latch_final_none.v")])


def test_missing_yosys(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(block.BlockError, match=r"block_latch_synth\.v: Yosys, which reads the netlist, is not on "):
        block.read(CASES / "block_latch_synth.v")


def central_block():
    paths = [BASE / "1_2_yosys.v", BASE / "6_final.v"]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not found: run make block first")
    return tuple(block.read(path) for path in paths)


def test_central_block_keeps_its_schmitt_and_latch_cells():
    synth, final = central_block()
    assert block.compare_counts(synth, final) == []
    assert block.unbuffered_inputs(synth, final) == []

    # the instances of central.sv, all of which synthesis must keep
    expected = {"hush__schmitt_buf_1": 4, "hush__schmitt_inv_1": 4, "hush__schmitt_inv_2": 2,
                "hush__schmitt_nand2_1": 2, "hush__srlatch_n_1": 2}
    for netlist in (synth, final):
        counts = netlist.counts()
        assert {master: counts[master] for master in counts if block.kept(master)} == expected

    # every Schmitt pin is on a port, so the check of the inputs covers each A, S_N and R_N
    pins = Counter(pin for _, pin, _ in block.port_pins(synth))
    assert pins == {"A": 12, "S_N": 2, "R_N": 2}
    assert block.cell_pins(synth) == []


def test_central_block_buffers_the_plain_ports():
    synth, final = central_block()
    buffers = [each for each in final.instances.values() if each.master == "hush__buf_2"]

    # arm, which feeds only the plain B pins, is the one buffered input
    inputs = set(final.inputs)
    assert [each.pins["A"] for each in buffers if each.pins["A"] in inputs] == ["arm"]
    armed = next(each.pins["X"] for each in buffers if each.pins["A"] == "arm")
    gates = [each for each in final.instances.values() if each.master == "hush__schmitt_nand2_1"]
    assert [each.pins["B"] for each in gates] == [armed, armed]
    assert all(each.pins["B"] == "arm" for each in synth.instances.values() if each.master == "hush__schmitt_nand2_1")

    # only inputs are buffered, so each output is driven by its own cell
    outputs = {f"{name}[{index}]" for name, width in
               [("level", 4), ("level_n", 4), ("wake", 4), ("contact", 2), ("contact_n", 2), ("alarm", 2), ("alert_n", 2)]
               for index in range(width)}
    drivers = {pin: each.master for each in final.instances.values() for name, pin in each.pins.items()
               if name in ("X", "Y", "Q", "Q_N") and pin in outputs}
    assert set(drivers) == outputs
    assert "hush__buf_2" not in drivers.values()


def debounce_block():
    paths = [DEBOUNCE / "1_2_yosys.v", DEBOUNCE / "6_final.v"]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not found: run make block first")
    return tuple(block.read(path) for path in paths)


def test_debounce_block_keeps_its_schmitt_and_latch_cells():
    synth, final = debounce_block()
    assert block.compare_counts(synth, final) == []
    assert block.unbuffered_inputs(synth, final) == []

    # the instances of debounce.sv, all of which synthesis must keep
    expected = {"hush__schmitt_buf_1": 1, "hush__schmitt_inv_1": 1, "hush__schmitt_inv_2": 1,
                "hush__schmitt_nand2_1": 4, "hush__srlatch_n_1": 4}
    for netlist in (synth, final):
        counts = netlist.counts()
        assert {master: counts[master] for master in counts if block.kept(master)} == expected

    # the latch pins and the two trigger inputs sit on ports, and the five A pins of the NANDs and the
    # irq driver on cell outputs, so the two checks between them cover every Schmitt pin
    assert Counter(pin for _, pin, _ in block.port_pins(synth)) == {"S_N": 4, "R_N": 4, "A": 2}
    assert Counter(pin for _, pin, *_ in block.cell_pins(synth)) == {"A": 5}


def test_debounce_block_uses_every_row_cell_and_buffers_enable_alone():
    synth, final = debounce_block()
    assert set(final.counts()) == set(library.CELLS)
    buffers = [each for each in final.instances.values() if each.master == "hush__buf_2"]
    assert [each.pins["A"] for each in buffers] == ["enable"]
