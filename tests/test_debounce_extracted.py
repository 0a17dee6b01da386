import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from hush import characterise, debounce, library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VERILOG = debounce.RESULTS / "6_final.v"


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in
            characterise.load_corners(list(debounce.BOUNCE_CORNERS + debounce.SLEEP_CORNERS))}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not VERILOG.is_file():
        pytest.fail(f"{VERILOG} is missing; make block writes it")
    return debounce.extract(debounce.RESULTS / "6_final.gds", tmp_path_factory.mktemp("debounce"))


@pytest.fixture(scope="module")
def runs(extracted, corners, tmp_path_factory):
    """The bouncing channel at its corners, and the block asleep beside the sum over its instances."""
    folder = tmp_path_factory.mktemp("runs")
    states = debounce.rest_states(VERILOG)
    masters = {master for master, _ in states.values()}
    with ThreadPoolExecutor(max_workers=6) as pool:
        bounces = {name: pool.submit(debounce.run_bounce, extracted, VERILOG, corners[name], folder / name)
                   for name in debounce.BOUNCE_CORNERS}
        sleeps = {name: pool.submit(debounce.run_sleep, extracted, VERILOG, corners[name], folder / name)
                  for name in debounce.SLEEP_CORNERS}
        currents = {name: pool.submit(debounce.cell_currents, masters, corners[name], folder / "cells" / name)
                    for name in debounce.SLEEP_CORNERS}
        return {"bounce": {name: run.result() for name, run in bounces.items()},
                "sleep": {name: run.result() for name, run in sleeps.items()},
                "shares": {name: debounce.shares(states, run.result()) for name, run in currents.items()}}


# the bouncing channel after extraction

@pytest.mark.parametrize("corner", debounce.BOUNCE_CORNERS)
def test_level_changes_once_per_press_and_the_outputs_follow(runs, corner):
    result = runs["bounce"][corner]
    assert not result["problems"], "\n".join(result["problems"])
    assert [direction for _, direction in result["edges"]["level[0]"]] == ["rise", "fall"]


def test_level_rises_when_the_rc_edge_crosses_the_falling_threshold(runs, corners):
    # hand calculation: the first closure of the make contact plus the time that the RC edge of 1 us takes to fall to
    # Vth- of S_N, read from the latch's datasheet at tt_025C_3v30
    page = (ROOT / "doc" / "datasheets" / "hush__srlatch_n_1.rst").read_text().splitlines()
    row = page.index("   * - S_N Vth-")
    share = float(re.search(r"([\d.]+)%", page[row + 1]).group(1)) / 100
    plan = runs["bounce"]["tt_025C_3v30"]["plan"]
    first_closure = next(time for time, level in plan["make_n"] if level == 0)
    tau_us = debounce.RC_OHMS * debounce.RC_FARADS * 1e6
    calculated = first_closure + tau_us * math.log(1 / share)
    rise = runs["bounce"]["tt_025C_3v30"]["edges"]["level[0]"][0][0] * 1e6
    assert abs(rise - calculated) < 0.1, f"level[0] rises at {rise:.3f} us, calculated {calculated:.3f} us"


def test_the_press_bounces_at_least_ten_times_break_before_make():
    plan = debounce.press_plan()
    closures = [time for time, level in plan["make_n"] if level == 0]
    assert len(closures) >= 10
    times = sorted({time for time, _ in plan["make_n"] + plan["break_n"]})

    def closed(events, time):
        return [level for at, level in events if at <= time][-1] == 0

    assert not any(closed(plan["make_n"], time) and closed(plan["break_n"], time) for time in times)


# sleep current

@pytest.mark.parametrize("corner", debounce.SLEEP_CORNERS)
def test_sleep_current_equals_the_sum_over_the_instances(runs, corner):
    measured = runs["sleep"][corner]
    total = sum(current for _, current in runs["shares"][corner].values())
    assert debounce.sleep_problem(measured, total) is None, debounce.sleep_problem(measured, total)


def test_every_instance_has_a_share_and_the_plain_cells_are_counted(runs):
    parts = runs["shares"]["ff_125C_3v60"]
    routed = debounce.block.read(VERILOG)
    assert set(parts) == set(routed.instances)
    masters = {master for master, _ in parts.values()}
    assert {"hush__inv_1", "hush__buf_2", "hush__conb_1", "hush__srlatch_n_1"} <= masters


def test_latches_rest_reset():
    states = debounce.rest_states(VERILOG)
    latches = [state for master, state in states.values() if master == "hush__srlatch_n_1"]
    assert len(latches) == 4
    assert all(state == {"S_N": 1, "R_N": 0, "Q": 0, "Q_N": 1} for state in latches)


def test_sleep_agreement_just_past_its_limit_fails_in_both_senses():
    assert debounce.sleep_problem(1.099e-12, 1e-12) is None
    assert debounce.sleep_problem(0.901e-12, 1e-12) is None
    assert "+10.1%" in debounce.sleep_problem(1.101e-12, 1e-12)
    assert "-10.1%" in debounce.sleep_problem(0.899e-12, 1e-12)
    with pytest.raises(debounce.DebounceError, match="not a positive current"):
        debounce.sleep_problem(1e-12, 0.0)


# the judge of the bouncing channel

def levels_case(level, follower):
    times = numpy.linspace(0, 100e-6, 101)
    return times, {debounce.node(name): numpy.array(level if name == "level[0]" else follower, dtype=float)
                   for name in debounce.OBSERVED}


def test_judge_refuses_a_level_that_bounces_and_an_output_that_does_not_follow():
    plan = {"press_us": 10.0, "release_us": 60.0}
    clean = [0.0] * 20 + [3.3] * 50 + [0.0] * 31
    times, levels = levels_case(clean, clean)
    assert debounce.judge_bounce(times, levels, plan, 3.3) == []

    bounced = [0.0] * 20 + [3.3] * 5 + [0.0] * 5 + [3.3] * 40 + [0.0] * 31
    times, levels = levels_case(bounced, bounced)
    assert any("not once up and once down" in line for line in debounce.judge_bounce(times, levels, plan, 3.3))

    stuck = [0.0] * 101
    times, levels = levels_case(clean, stuck)
    assert any("any_pressed crosses VDD/2 as []" in line for line in debounce.judge_bounce(times, levels, plan, 3.3))

    early = [0.0] * 5 + [3.3] * 50 + [0.0] * 46
    times, levels = levels_case(early, early)
    assert any("outside the press" in line for line in debounce.judge_bounce(times, levels, plan, 3.3))


# inputs that must fail

def test_missing_routed_netlist_fails(tmp_path):
    with pytest.raises(debounce.DebounceError, match="no such netlist file"):
        debounce.rest_states(tmp_path / "6_final.v")


def test_extracted_netlist_without_vpwr_fails():
    with pytest.raises(debounce.DebounceError, match="has no port VPWR"):
        debounce.ports(CASES / "debounce_no_vpwr.spice")


def test_operating_point_that_does_not_converge_fails(tmp_path, corners):
    with pytest.raises(debounce.DebounceError, match="did not converge"):
        debounce.run_sleep(CASES / "debounce_no_convergence.spice", CASES / "debounce_small_final.v",
                           corners["tt_025C_3v30"], tmp_path)


def test_small_block_rests_with_its_latches_reset():
    states = debounce.rest_states(CASES / "debounce_small_final.v")
    assert states == {name: ("hush__srlatch_n_1", {"S_N": 1, "R_N": 0, "Q": 0, "Q_N": 1}) for name in ("first", "second")}
    assert library.cell("hush__srlatch_n_1").role == "latch"


def test_core_and_utilisation_agree_with_a_hand_calculation(tmp_path):
    # the rows of the routed DEF and the LEF sizes of the instances of 6_final.v, against OpenROAD's figures
    figures = debounce.flow_figures(debounce.RESULTS, tmp_path)
    rows = re.findall(r"^ROW \S+ hushsite \d+ \d+ \S+ DO (\d+) BY 1 STEP (\d+) 0 ;$",
                      (debounce.RESULTS / "6_final.def").read_text(), re.MULTILINE)
    site_width, site_height = (float(value) for value in
                               re.search(r"SIZE ([\d.]+) BY ([\d.]+)", (ROOT / "lef" / "hushsite.lef").read_text()).groups())
    assert rows and all(int(step) == round(site_width * 1000) for _, step in rows)
    core = sum(int(sites) for sites, _ in rows) * site_width * site_height
    counts = debounce.block.read(VERILOG).counts()
    assert dict(counts) == figures["counts"]
    placed = 0.0
    for master, count in counts.items():
        if master != "hush__fill_1":
            width, height = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", (ROOT / "lef" / f"{master}.lef").read_text()).groups()
            placed += count * float(width) * float(height)
    assert figures["core_um2"] == pytest.approx(core, rel=1e-3)
    assert figures["utilisation"] == pytest.approx(placed / core, rel=1e-3)
