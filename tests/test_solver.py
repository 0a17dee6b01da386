import math
from pathlib import Path

import numpy as np
import pytest

from hush import fixtures, solver, spice

CASES = Path(__file__).resolve().parent / "cases"
FIXTURE = solver.FIXTURE


def deck_with(tmp_path, old, new):
    text = FIXTURE.read_text()
    assert old in text
    path = tmp_path / "deck.sp"
    path.write_text(text.replace(old, new))
    return path


def test_cutter_corrects_the_misread_length(tmp_path):
    target = fixtures.write_deck(CASES / "converted_deck.md", tmp_path)
    lines = target.read_text().splitlines()
    devices = [line for line in lines if line.startswith("m")]
    assert len(devices) == 6 and all(" l=1u " in line for line in devices)
    assert "1=1u" not in "\n".join(devices)
    assert lines[0] == "CMOS Schmitt trigger DC analysis"
    assert lines[-1] == ".end" and not any(line.startswith("m7") for line in lines)


@pytest.mark.parametrize("case, message", [
    ("converted_deck_five.md", "expected 6 readings of 1=1u, found 5"),
    ("converted_deck_no_heading.md", "no heading"),
    ("no_such_document.md", "no such reference document"),
])
def test_cutter_refuses(tmp_path, case, message):
    with pytest.raises(fixtures.FixtureError, match=message):
        fixtures.write_deck(CASES / case, tmp_path)


def test_fixture_names_its_source_and_correction():
    lines = FIXTURE.read_text().splitlines()
    assert lines[0] == "CMOS Schmitt trigger DC analysis"
    head = " ".join(lines[1:8])
    assert "Sequential MOS Logic Circuits (Chapter 8), Appendix" in head
    assert "make fixtures" in head and "1=1u" in head
    assert sum(" l=1u " in line for line in lines) == 6


def test_deck_reads_the_chapter_circuit():
    network = solver.read_deck(FIXTURE)
    assert network.unknowns == ["2", "3", "4"]
    assert (network.output, network.node, network.start, network.stop, network.supply) == ("3", "1", 0, 5, 5)
    devices = solver.by_name(network)
    assert devices["m6"].w == pytest.approx(3e-6) and devices["m6"].l == pytest.approx(1e-6)
    assert devices["m3"].model.vto == -1 and devices["m3"].model.kp == pytest.approx(1e-5)


@pytest.mark.parametrize("old, new, message", [
    ("m4 3 1 2 0 mn l=1u", "m4 3 1 2 0 mn 1=1u", "a device needs l and w"),
    ("m4 3 1 2 0 mn l=1u", "m4 3 1 0 mn l=1u", "four nodes"),
    ("m6 5 3 2 0 mn l=1u w=3u", "m6 5 3 2 0 mn l=1u w=u3", "'u3' is not a number"),
    ("m1 4 1 5 5 mp", "m1 4 1 5 5 mq", "no model mq"),
    (".model mn nmos vto=1", ".model mn nmos level=2 vto=1", "a level-1 model needs"),
    (".print dc v(3)", "", "a .print of the output"),
])
def test_garbled_deck_fails(tmp_path, old, new, message):
    with pytest.raises(solver.SolverError, match=message):
        solver.read_deck(deck_with(tmp_path, old, new))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(solver.SolverError, match="no such deck"):
        solver.read_deck(tmp_path / "chapter8_schmitt.sp")


def test_chapter_steps_match_closed_forms():
    # With s = sqrt(0.6 + Vz) the chapter's equations are quadratics in s:
    # step i, 5 - Vz - VT6 = 0, and step iii, 5 - Vz - VT6 = 1/sqrt(3).
    # Vy = -VT3 of the falling step i is the same quadratic with s = sqrt(5.6 - Vy).
    def root(drive):
        constant = 4.6 + 0.4 * math.sqrt(0.6) - drive
        return ((-0.4 + math.sqrt(0.16 + 4 * constant)) / 2) ** 2 - 0.6

    steps = solver.chapter_steps(solver.read_deck(FIXTURE))
    assert steps["vz_0v0"] == pytest.approx(root(0.0), abs=1e-9)
    assert steps["vz_2v0"] == pytest.approx(root(1 / math.sqrt(3)), abs=1e-9)
    assert steps["vy_5v0"] == pytest.approx(5 - root(0.0), abs=1e-9)
    assert steps["vz_2v0"] == pytest.approx(2.976, abs=5e-4)


def test_point_just_out_of_iterations_fails():
    network = solver.read_deck(FIXTURE)
    least = next(count for count in range(1, solver.ITERATIONS + 1)
                 if solver.newton(network, 0.0, [2.5, 2.5, 2.5], count) is not None)
    solver.sweep(network, 0.0, 0.0, iterations=least, settling_steps=0)
    with pytest.raises(solver.SolverError, match=rf"no solution at Vin = 0\.0000 V within {least - 1} iterations"):
        solver.sweep(network, 0.0, 0.0, iterations=least - 1, settling_steps=0)


def test_branch_end_without_settling_fails():
    # Newton alone finds no solution from the last point of the rising branch
    network = solver.read_deck(FIXTURE)
    branch = solver.sweep(network, 0.0, 3.563)
    last = [branch.nodes[name][-1] for name in network.unknowns]
    assert solver.solve(network, 3.564, last)[network.unknowns.index("3")] < 0.1
    with pytest.raises(solver.SolverError, match=r"no solution at Vin = 3\.5640 V"):
        solver.solve(network, 3.564, last, settling_steps=0)


def step_sweep(start, stop, before, after, edge):
    inputs = np.linspace(start, stop, 501)
    outputs = np.where(inputs < edge, before, after) if start < stop else np.where(inputs > edge, before, after)
    return inputs, outputs


@pytest.mark.parametrize("upper, lower", [(3.5, 1.5), (2.8, 2.2)])
def test_thresholds_picked_on_both_sweeps(upper, lower):
    rising = step_sweep(0.0, 5.0, 5.0, 0.0, upper)
    falling = step_sweep(5.0, 0.0, 0.0, 5.0, lower)
    found = solver.thresholds(*rising, *falling, 2.5)
    assert found == pytest.approx((upper, lower), abs=0.01)


def test_thresholds_refuse_exchanged_sweeps():
    rising = step_sweep(0.0, 5.0, 5.0, 0.0, 3.5)
    falling = step_sweep(5.0, 0.0, 0.0, 5.0, 1.5)
    with pytest.raises(solver.SolverError, match="rising sweep's input does not rise"):
        solver.thresholds(*falling, *rising, 2.5)


def test_thresholds_refuse_a_lower_rising_threshold():
    rising = step_sweep(0.0, 5.0, 5.0, 0.0, 1.5)
    falling = step_sweep(5.0, 0.0, 0.0, 5.0, 3.5)
    with pytest.raises(solver.SolverError, match="no hysteresis"):
        solver.thresholds(*rising, *falling, 2.5)


@pytest.mark.parametrize("start, stop, first", [(0.0, 5.0, 2.0), (5.0, 0.0, 4.0)])
def test_first_crossing_in_sweep_order(start, stop, first):
    inputs = np.linspace(start, stop, 501)
    outputs = np.where((inputs > 2.0) & (inputs < 4.0), 0.0, 5.0)
    assert solver.crossing(inputs, outputs, 2.5, falling=True) == pytest.approx(first, abs=0.01)


def test_crossing_in_the_wrong_sense_fails():
    inputs, outputs = step_sweep(0.0, 5.0, 0.0, 5.0, 3.5)
    with pytest.raises(solver.SolverError, match="rises through 2.5 V"):
        solver.crossing(inputs, outputs, 2.5, falling=True)


def test_flat_output_fails():
    with pytest.raises(solver.SolverError, match="never crosses"):
        solver.crossing(np.linspace(0, 5, 11), np.full(11, 5.0), 2.5, falling=True)


@pytest.fixture(scope="module")
def chapter(tmp_path_factory):
    network = solver.read_deck(FIXTURE)
    work = tmp_path_factory.mktemp("solver")
    return solver.network_figures(network), solver.spice_figures(FIXTURE, network, work)


@pytest.mark.parametrize("figure", solver.FIGURES, ids=lambda figure: figure.name)
def test_network_agrees_with_ngspice(chapter, figure):
    # 10 mV: the node figures lie 0.5 V or more apart and the thresholds 2.2 V
    whole, simulated = chapter
    print(f"{figure.label}: network {whole[figure.name]:.4f} V, ngspice {simulated[figure.name]:.4f} V")
    assert whole[figure.name] == pytest.approx(simulated[figure.name], abs=0.01)


def test_rising_threshold_above_falling(chapter):
    whole, _ = chapter
    assert whole["vth_rise"] > whole["vth_fall"]


def test_sweep_short_of_the_crossing_fails(tmp_path):
    # the rising sweep stops at 3.0 V, short of Vth+, so its measure fails
    network = solver.read_deck(deck_with(tmp_path, ".dc vin 0 5 0.1", ".dc vin 0 3 0.1"))
    with pytest.raises(spice.SpiceError):
        solver.spice_figures(FIXTURE, network, tmp_path / "run")


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    return solver.sweep_currents(tmp_path_factory.mktemp("fit"))


@pytest.fixture(scope="module")
def models(currents):
    return {polarity: solver.fit_model(polarity, currents) for polarity in solver.KIT_DEVICES}


@pytest.mark.parametrize("polarity", [1, -1])
def test_fit_holds_at_a_direct_operating_point(models, polarity, tmp_path):
    bias = solver.Bias(gate=1.8, drain=3.3, body=0.5)
    direct = solver.operating_current(polarity, bias, tmp_path)
    fitted = solver.level1(models[polarity], bias)
    print(f"{solver.KIT_DEVICES[polarity]} at {bias}: ngspice {direct * 1e6:.2f} uA, level-1 {fitted * 1e6:.2f} uA")
    assert fitted == pytest.approx(direct, rel=0.15)


def test_fit_out_of_evaluations_fails(currents):
    with pytest.raises(solver.SolverError, match="did not converge in 2 evaluations"):
        solver.fit_model(1, currents, evaluations=2)


def test_fit_refuses_a_current_against_the_drain(currents):
    name = solver.point_name(-1, solver.Bias(1.5, 3.3, 0.5))
    with pytest.raises(solver.SolverError, match="flows against the drain voltage"):
        solver.fit_model(-1, {**currents, name: -currents[name]})


def test_prediction_agrees_with_ngspice(models, tmp_path):
    # 0.3% of VDD is 10 mV, and the thresholds lie 27 points apart
    predicted = solver.predict(models)
    simulated = solver.spice_prediction(models, tmp_path)
    print(f"schmitt_inv_1 thresholds, % of VDD: network {predicted}, ngspice level 1 {simulated}")
    assert predicted == pytest.approx(simulated, abs=0.3)
    assert predicted[0] > predicted[1]


def test_exchanged_sweeps_break_the_tolerance(chapter):
    # the inner figures read on the other sweep's branch lie far outside 10 mV
    network = solver.read_deck(FIXTURE)
    nodes = solver.chapter_nodes(network)
    rising = solver.sweep(network, 0.0, 5.0)
    falling = solver.sweep(network, 5.0, 0.0)
    _, simulated = chapter
    for figure in solver.FIGURES:
        if math.isnan(figure.vin) or figure.vin in (0.0, 5.0):
            continue
        other = (falling if figure.rising else rising).at(nodes[figure.node], figure.vin)
        assert abs(other - simulated[figure.name]) > 0.1, figure.name
