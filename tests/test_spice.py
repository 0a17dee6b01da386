from pathlib import Path

import pytest

from hush import spice

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["leak_0", "d_0_0_r_0_1", "t_0_0_r_0_1"]


def read(case, names=NAMES):
    return spice.read_values((CASES / case).read_text(), names, case)


def test_clean_log_reads():
    assert read("ngspice_clean.out") == {"leak_0": 3.58723e-12, "d_0_0_r_0_1": 4.522921e-11,
                                         "t_0_0_r_0_1": 3.301829e-11}


@pytest.mark.parametrize("case, names, message", [
    ("ngspice_failed_measure.out", ["vth_rise"], "failed|Error"),
    ("ngspice_empty_value.out", ["vth_rise"], "no numeric value"),
    ("ngspice_cut_short.out", NAMES, "cut short"),
    ("ngspice_missing_name.out", NAMES, "no value for t_0_0_r_0_1"),
    ("ngspice_printed_twice.out", NAMES, "printed twice"),
])
def test_bad_log_fails(case, names, message):
    with pytest.raises(spice.SpiceError, match=message):
        read(case, names)


def test_failed_measure_in_a_real_run(tmp_path):
    # the second sweep stops at 1.5 V, short of the crossing that the first one found
    deck = tmp_path / "two_sweeps.sp"
    deck.write_text("\n".join([
        "two dc sweeps of a divider",
        "vin in 0 0",
        "r1 in out 1k",
        "r2 out 0 1k",
        ".control",
        "dc vin 0 3.3 0.01",
        "meas dc vth_rise when v(out)=1.0 rise=1",
        'echo "vth_rise = $&vth_rise"',
        "dc vin 0 1.5 0.01",
        "meas dc vth_rise when v(out)=1.0 rise=1",
        'echo "vth_rise = $&vth_rise"',
        f"echo {spice.DONE}",
        ".endc",
        ".end",
    ]) + "\n")
    log = spice.run(deck, tmp_path / "run")
    with pytest.raises(spice.SpiceError):
        spice.read_values(log, ["vth_rise"], "two sweeps")


def test_corner_section_expands_to_absolute_includes():
    lines = spice.corner_lines("tt", CASES / "models_sections.spice")
    assert lines == [".param corner_factor=1", f".include {(CASES / 'models_included.spice').resolve()}"]


@pytest.mark.parametrize("process, message", [
    ("nokit", "no section nokit"),
    ("nested", "unexpected line"),
    ("missing", "does not exist"),
    ("open", "has no .endl"),
])
def test_bad_corner_section_fails(process, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.corner_lines(process, CASES / "models_sections.spice")


def test_kit_corners_expand():
    for process in ("tt", "ss", "ff", "sf", "fs"):
        lines = spice.corner_lines(process)
        includes = [line.split()[1] for line in lines if line.startswith(".include")]
        assert includes and all(Path(path).is_file() for path in includes)
        assert any(f"parameters_fet_{process}" in path for path in includes)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.kit_library()
