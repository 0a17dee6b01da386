import itertools
from pathlib import Path

from hush import spice

ROOT = Path(__file__).resolve().parent.parent
VDD = 3.3
STARTS = list(itertools.product((0.0, VDD), repeat=3))


def test_conb_settles_from_every_start(tmp_path):
    # One instance per starting state of tie, HI and LO, at tt and 25 C,
    # simulated with uic so that each starts where its .ic puts it.
    models = spice.kit_library()
    lines = [
        "conb_1 settling from every starting state",
        f".lib {models} tt",
        f".include {ROOT / 'cdl' / 'hush__conb_1.cdl'}",
        ".option gmin=1e-15",
        ".temp 25",
        f"vdd vpwr 0 {VDD}",
    ]
    for index, (tie, high, low) in enumerate(STARTS):
        lines.append(f"x{index} vpwr 0 vpwr 0 hi{index} lo{index} hush__conb_1")
        lines.append(f".ic v(x{index}.tie)={tie} v(hi{index})={high} v(lo{index})={low}")
    lines += [".tran 1n 2u uic", ".control", "run"]
    names = []
    for index in range(len(STARTS)):
        for output in ("hi", "lo"):
            names.append(f"{output}_{index}")
            lines.append(f"meas tran {output}_{index} find v({output}{index}) at=2u")
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    deck = tmp_path / "conb.sp"
    deck.write_text("\n".join(lines) + "\n")
    values = spice.read_values(spice.run(deck, tmp_path / "run"), names, "conb_1 settling")

    for index in range(len(STARTS)):
        assert values[f"hi_{index}"] > 0.9 * VDD, STARTS[index]
        assert values[f"lo_{index}"] < 0.1 * VDD, STARTS[index]
