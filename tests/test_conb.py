import itertools
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VDD = 3.3
STARTS = list(itertools.product((0.0, VDD), repeat=3))


def test_conb_settles_from_every_start(tmp_path):
    # One instance per starting state of tie, HI and LO, at tt and 25 C,
    # simulated with uic so that each starts where its .ic puts it.
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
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
    lines += [".tran 1n 2u uic", ".control", "set num_threads=1", "run"]
    for index in range(len(STARTS)):
        lines.append(f"meas tran hi_{index} find v(hi{index}) at=2u")
        lines.append(f"meas tran lo_{index} find v(lo{index}) at=2u")
    lines += [".endc", ".end"]
    deck = tmp_path / "conb.sp"
    deck.write_text("\n".join(lines) + "\n")

    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    values = {}
    for name, value in re.findall(r"^((?:hi|lo)_\d+)\s*=\s*(\S+)", log, flags=re.M):
        assert name not in values, f"{name} printed twice"
        values[name] = float(value)
    assert len(values) == 2 * len(STARTS), log

    for index in range(len(STARTS)):
        assert values[f"hi_{index}"] > 0.9 * VDD, STARTS[index]
        assert values[f"lo_{index}"] < 0.1 * VDD, STARTS[index]
