import subprocess
from pathlib import Path

import pytest

from hush import characterise, liberty, spice

from decks import extract

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_3v30"
VDD = 3.3
CELLS = ["schmitt_inv_1", "schmitt_buf_1"]
THRESHOLDS = ["a_vth_rise_pct", "a_vth_fall_pct"]
KIT = spice.kit_library()


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Both cells extracted from the committed layouts, as make does."""
    folder = tmp_path_factory.mktemp("schmitt")
    extract(folder, [f"hush__{cell}" for cell in CELLS])
    return folder


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """What signoff sim prints for both DC benches at tt."""
    # the runs go to a tmp folder, since build/signoff is shared with other runs
    folder = tmp_path_factory.mktemp("sim")
    result = subprocess.run(["signoff", "sim", "signoff/hush.toml", *(f"{cell}_dc" for cell in CELLS),
                             "-D", "views=.", "--corner", CORNER, "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff sim exited with {result.returncode}:\n{result.stdout}{result.stderr}"
    return result.stdout


@pytest.fixture(scope="module")
def sweeps(extracted):
    # spice.run uses plain ngspice, whose DC sweep stays on the stable branch of
    # the bistable cell; in signoff's HSPICE mode it did not, so the benches ramp instead.
    # Each cell has an input of its own, held at ground while the other's sweeps:
    # on one shared input the inverter switched where the buffer did, 0.5 mV early.
    half = VDD / 2
    lines = [
        "schmitt_inv_1 and schmitt_buf_1 thresholds of A, plain dc sweeps",
        f".lib {KIT} tt",
        f".include {extracted / 'extracted' / 'hush__schmitt_inv_1.spice'}",
        f".include {extracted / 'extracted' / 'hush__schmitt_buf_1.spice'}",
        ".temp 25",
        ".option gmin=1e-15",
        # At one point of the falling sweep of schmitt_buf_1, dynamic gmin
        # stepping failed before true gmin stepping converged, and the reader
        # refuses that warning, so the sweeps step the sources instead.
        ".option gminsteps=0",
        f"vvpwr vpwr 0 {VDD}",
        "va_inv a_inv 0 0",
        "va_buf a_buf 0 0",
        "xinv vpwr 0 vpwr 0 a_inv y hush__schmitt_inv_1",
        "xbuf vpwr 0 vpwr 0 a_buf x hush__schmitt_buf_1",
        ".control",
        f"dc va_inv 0 {VDD} 1m",
        f"meas dc schmitt_inv_1_rise find v(a_inv) when v(y)={half} fall=1",
        f"dc va_inv {VDD} 0 -1m",
        f"meas dc schmitt_inv_1_fall find v(a_inv) when v(y)={half} rise=1",
        f"dc va_buf 0 {VDD} 1m",
        f"meas dc schmitt_buf_1_rise find v(a_buf) when v(x)={half} rise=1",
        f"dc va_buf {VDD} 0 -1m",
        f"meas dc schmitt_buf_1_fall find v(a_buf) when v(x)={half} fall=1",
        f"echo {spice.DONE}",
        ".endc",
        ".end",
    ]
    names = [f"{cell}_{edge}" for cell in CELLS for edge in ("rise", "fall")]
    return spice.run_lines(extracted, "sweeps", lines, names)


@pytest.mark.parametrize("cell", CELLS)
def test_thresholds_agree_with_plain_dc_sweeps(cell, benches, sweeps):
    bench = spice.sim_figures(benches, f"{cell}_dc", CORNER, THRESHOLDS)
    rise = 100 * sweeps[f"{cell}_rise"] / VDD
    fall = 100 * sweeps[f"{cell}_fall"] / VDD
    print(f"{cell} thresholds % of VDD, bench and dc sweep: rise {bench['a_vth_rise_pct']:.5g} {rise:.5g},"
          f" fall {bench['a_vth_fall_pct']:.5g} {fall:.5g}")
    assert bench["a_vth_rise_pct"] == pytest.approx(rise, rel=0.02)
    assert bench["a_vth_fall_pct"] == pytest.approx(fall, rel=0.02)
    assert bench["a_vth_rise_pct"] > bench["a_vth_fall_pct"]
    assert rise > fall


def test_buffer_leakage_agrees_with_a_lone_operating_point(extracted, benches):
    bench = spice.sim_figures(benches, "schmitt_buf_1_dc", CORNER, ["idd_a_low_pa", "idd_a_high_pa"])
    lines = [
        "schmitt_buf_1 leakage in both input states, one operating point",
        f".lib {KIT} tt",
        f".include {extracted / 'extracted' / 'hush__schmitt_buf_1.spice'}",
        ".temp 25",
        ".option gmin=1e-15",
        f"vvpwr_low vpwr_low 0 {VDD}",
        f"vvpwr_high vpwr_high 0 {VDD}",
        f"va_high a_high 0 {VDD}",
        "xlow vpwr_low 0 vpwr_low 0 0 x_low hush__schmitt_buf_1",
        "xhigh vpwr_high 0 vpwr_high 0 a_high x_high hush__schmitt_buf_1",
        ".control",
        "op",
        "let low = -1e12 * i(vvpwr_low)",
        "let high = -1e12 * i(vvpwr_high)",
        'echo "low = $&low"',
        'echo "high = $&high"',
        f"echo {spice.DONE}",
        ".endc",
        ".end",
    ]
    alone = spice.run_lines(extracted, "leakage", lines, ["low", "high"])
    print(f"schmitt_buf_1 leakage pA, bench and alone: A low {bench['idd_a_low_pa']:.5g} {alone['low']:.5g},"
          f" A high {bench['idd_a_high_pa']:.5g} {alone['high']:.5g}")
    assert bench["idd_a_low_pa"] == pytest.approx(alone["low"], rel=0.02)
    assert bench["idd_a_high_pa"] == pytest.approx(alone["high"], rel=0.02)


def test_slow_slew_table_point_agrees_with_a_fine_step_run(extracted):
    # signoff's arcs check runs this point with a 100 ns largest step and is on
    # signoff/pending, so a run with a 10 ps step stands in for it here
    settings = characterise.load_settings()
    slew_ns, load_pf = 600.0, 0.0005
    row, column = settings["slews_ns"].index(slew_ns), settings["loads_pf"].index(load_pf)
    typical = (ROOT / "lib" / "hush__tt_025C_3v30.lib").read_text()
    delay = liberty.read_table(typical, "hush__schmitt_buf_1", "X", "A", "cell_rise")[row][column]
    transition = liberty.read_table(typical, "hush__schmitt_buf_1", "X", "A", "rise_transition")[row][column]

    ramp_ns = slew_ns / 0.6
    start_ns = 10.0
    lines = [
        "schmitt_buf_1 rising edge at a 600 ns input slew and 0.5 fF, 10 ps step",
        *spice.corner_lines("tt"),
        f".include {extracted / 'extracted' / 'hush__schmitt_buf_1.spice'}",
        ".temp 25",
        ".option gmin=1e-15",
        f"vvpwr vpwr 0 {VDD}",
        f"va a 0 pwl(0 0 {start_ns}n 0 {start_ns + ramp_ns}n {VDD})",
        "xbuf vpwr 0 vpwr 0 a x hush__schmitt_buf_1",
        f"cx x 0 {load_pf}p",
        ".control",
        f"tran 10p {start_ns + ramp_ns * 0.75}n 0 10p",
        f"meas tran delay trig v(a) val={0.5 * VDD} rise=1 targ v(x) val={0.5 * VDD} rise=1",
        f"meas tran transition trig v(x) val={0.2 * VDD} rise=1 targ v(x) val={0.8 * VDD} rise=1",
        f"echo {spice.DONE}",
        ".endc",
        ".end",
    ]
    fine = spice.run_lines(extracted, "slow_slew", lines, ["delay", "transition"], spice.KIT_BEHAVIOUR)
    print(f"schmitt_buf_1 at 600 ns and 0.5 fF, table and 10 ps run: delay {delay:.5g} {fine['delay'] * 1e9:.5g} ns,"
          f" transition {transition:.4g} {fine['transition'] * 1e9:.4g} ns")
    assert delay == pytest.approx(fine["delay"] * 1e9, rel=0.05)
    assert transition == pytest.approx(fine["transition"] * 1e9, rel=0.05)


LINE = "schmitt_inv_1_dc tt_025C_3v30: a_vth_rise_pct=63.308, a_vth_fall_pct=35.497, a_hysteresis_pct=27.811"


def test_figures_read_from_a_clean_line():
    assert spice.sim_figures(LINE, "schmitt_inv_1_dc", CORNER, THRESHOLDS) == {"a_vth_rise_pct": 63.308,
                                                                               "a_vth_fall_pct": 35.497}


@pytest.mark.parametrize("line, message", [
    ("", "0 lines of figures"),
    (LINE.replace(" a_vth_fall_pct=35.497,", ""), "no value for a_vth_fall_pct"),
    (LINE + ", a_vth_rise_pct=63.308", "a_vth_rise_pct is printed twice"),
    (LINE.replace("63.308", "nan"), "a_vth_rise_pct=nan is not a number"),
    (LINE.replace("63.308", "abc"), "a_vth_rise_pct=abc is not a number"),
])
def test_figures_refused(line, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.sim_figures(line, "schmitt_inv_1_dc", CORNER, THRESHOLDS)
