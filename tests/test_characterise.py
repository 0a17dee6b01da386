from pathlib import Path

import pytest

from hush import characterise

CASES = Path(__file__).resolve().parent / "cases"
CORNER = characterise.Corner("tt_025C_3v30", "tt", 3.3, 25)
SETTINGS = {**characterise.load_settings(), "slews_ns": [0.02, 0.2], "loads_pf": [0.001, 0.01]}
NAND_A = {"input": "A", "output": "Y", "sense": "negative_unate", "sides": [{"B": 1}, {"C": 1}]}


def test_settings_read():
    settings = characterise.load_settings()
    assert settings["typical"] in settings["corners"]
    assert settings["verilog_slew_ns"] in settings["slews_ns"]


@pytest.mark.parametrize("case, message", [
    ("characterisation_missing_key.toml", "missing key settle_ns_per_pf"),
    ("characterisation_off_grid.toml", "verilog_load_pf = 0.006 is not a point"),
    ("characterisation_falling_grid.toml", "loads_pf must be positive and rising"),
    ("characterisation_thresholds.toml", "thresholds must rise"),
    ("characterisation_typical.toml", "typical corner ff_125C_3v60 is not in corners"),
    ("characterisation_garbled.toml", "characterisation_garbled.toml"),
    ("characterisation_absent.toml", "no such settings file"),
])
def test_bad_settings_fail(case, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.load_settings(CASES / case)


def test_corners_come_from_the_limits():
    corners = characterise.load_corners(["tt_025C_3v30", "ss_125C_3v00"])
    assert corners == [characterise.Corner("tt_025C_3v30", "tt", 3.3, 25.0),
                       characterise.Corner("ss_125C_3v00", "ss", 3.0, 125.0)]


def test_unknown_corner_fails():
    settings = characterise.load_settings(CASES / "characterisation_unknown_corner.toml")
    with pytest.raises(characterise.CharacteriseError, match="no \\[\\[corner\\]\\] named nokit"):
        characterise.load_corners(settings["corners"])


def test_ramp_spans_the_whole_swing():
    times = characterise.timing(SETTINGS, 0.6, 0.01)
    assert times["ramp"] == pytest.approx(1.0)
    assert times["fall"] - times["rise"] == pytest.approx(1.0 + SETTINGS["settle_ns"] + SETTINGS["settle_ns_per_pf"] * 0.01)


def test_step_grows_only_with_a_slow_ramp():
    # 20 ps up to a ramp of 100 ns, then a 5000th of the ramp, and between 1 ps and a fortieth of the ramp
    assert characterise.timing(SETTINGS, 0.6, 0.04)["step"] == pytest.approx(0.02)
    assert characterise.timing(SETTINGS, 60.0, 0.0005)["step"] == pytest.approx(0.02)
    assert characterise.timing(SETTINGS, 6000.0, 0.0005)["step"] == pytest.approx(2.0)
    assert characterise.timing(SETTINGS, 0.012, 0.0)["step"] == pytest.approx(0.001)
    assert characterise.timing(SETTINGS, 0.06, 0.0)["step"] == pytest.approx(0.0025)


def steps_and_values(delays: dict, final=None, charge=-3.3e-15):
    """A plan and its measured values for one arc, with a delay per side state."""
    steps, values = [], {}
    for side, delay in delays.items():
        for slew in range(2):
            for load in range(2):
                step = characterise.Step(0, side, slew, load)
                for edge, rises in (("r", False), ("f", True)):
                    names = {figure: step.key(figure, edge) for figure in ("d", "t", "e", "v")}
                    values[names["d"]] = delay * (1 + slew + load) * (1.2 if rises else 1.0)
                    values[names["t"]] = 5e-11
                    values[names["e"]] = -1e-14
                    values[names["v"]] = (3.3 if rises else 0.0) if final is None else final
                    if side == 0 and slew == 1 and load == 0:
                        names["q"] = step.key("q", edge)
                        values[names["q"]] = charge if edge == "r" else -charge
                    steps.append({"arc": 0, "side": side, "slew": slew, "load": load, "edge": edge,
                                  "output_rises": rises, "window_s": 3e-9, "names": names})
    return {"leakage": [], "steps": steps}, values


LEAKAGE = [{"current_a": 1e-12}]


@pytest.mark.parametrize("delays", [{0: 1e-10, 1: 2e-10}, {0: 2e-10, 1: 1e-10}])
def test_slowest_side_state_sets_the_delay(delays):
    plan, values = steps_and_values(delays)
    arcs, pins = characterise.tables("nand", [NAND_A], CORNER, SETTINGS, plan, values, LEAKAGE)
    assert arcs[0]["cell_fall"][0][0] == pytest.approx(0.2)
    assert arcs[0]["cell_rise"][1][1] == pytest.approx(0.2 * 3 * 1.2)
    assert pins["A"] == {"rise_capacitance": pytest.approx(0.001), "fall_capacitance": pytest.approx(0.001)}


def test_energy_leaves_out_the_load_charge_on_a_rising_output():
    plan, values = steps_and_values({0: 1e-10, 1: 1e-10})
    arcs, _ = characterise.tables("nand", [NAND_A], CORNER, SETTINGS, plan, values, LEAKAGE)
    drawn = 1e-14 * 3.3 - 1e-12 * 3.3 * 3e-9
    assert arcs[0]["fall_energy"][0][1] == pytest.approx(drawn * 1e12)
    assert arcs[0]["rise_energy"][0][1] == pytest.approx((drawn - 0.01e-12 * 3.3 ** 2) * 1e12)


def test_output_short_of_its_rail_fails():
    plan, values = steps_and_values({0: 1e-10, 1: 1e-10}, final=1.65)
    with pytest.raises(characterise.CharacteriseError, match="not within 1.0% of"):
        characterise.tables("nand", [NAND_A], CORNER, SETTINGS, plan, values, LEAKAGE)


def test_charge_of_the_wrong_sign_fails():
    plan, values = steps_and_values({0: 1e-10, 1: 1e-10}, charge=3.3e-15)
    with pytest.raises(characterise.CharacteriseError, match="not a positive charge"):
        characterise.tables("nand", [NAND_A], CORNER, SETTINGS, plan, values, LEAKAGE)


def test_missing_entry_fails():
    plan, values = steps_and_values({0: 1e-10, 1: 1e-10})
    plan["steps"] = [step for step in plan["steps"] if not (step["slew"] == 1 and step["load"] == 1)]
    with pytest.raises(characterise.CharacteriseError, match="has gaps"):
        characterise.tables("nand", [NAND_A], CORNER, SETTINGS, plan, values, LEAKAGE)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no extracted netlist"):
        characterise.characterise_one("hush__inv_1", CORNER, SETTINGS, tmp_path, characterise.ROOT / "cdl", tmp_path / "run")


@pytest.mark.parametrize("case, message", [
    ("limits_corner_no_temp.toml", "corner tt_025C_3v30 has no temp"),
    ("limits_corner_garbled_vdd.toml", "not a number"),
])
def test_bad_corner_fails(case, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.load_corners(["tt_025C_3v30"], CASES / case)
