from pathlib import Path

import pytest

from hush import cdl

CASES = Path(__file__).resolve().parent / "cases"
SPICE = CASES / "inv_fingers.spice"
HEADER = "Converted from tests/cases/inv_fingers.spice."


def test_conversion_matches_expected():
    assert cdl.convert(SPICE, HEADER) == {"hush__inv_1": (CASES / "inv_fingers.cdl").read_text()}


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("+ Y A VGND VNB ", "+ Y A VGND ", "expected XNAME D G S B MODEL"),
        ("w='1.5' l='0.5'", "w='1.5 l='0.5'", "No closing quotation"),
        ("w='1.5' l='0.5'", "w='1.5u' l='0.5'", "w = 1.5u is not a plain number"),
        ("w='1.5' l='0.5'", "w='1.5' l='0.5' scale", "expected KEY=VALUE"),
        (".ENDS", ".END", "unexpected line"),
    ],
)
def test_garbled_line_fails(old, new, message):
    spice = SPICE.read_text()
    assert old in spice
    with pytest.raises(cdl.CdlError, match=message):
        cdl.spice_to_cdl(spice.replace(old, new, 1), HEADER)


def test_missing_file_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="no such netlist"):
        cdl.convert(tmp_path / "hush__inv_1.spice", HEADER)


def test_short_gate_refused():
    spice = SPICE.read_text().replace("l='0.5'", "l='0.35'", 1)
    with pytest.raises(cdl.CdlError, match="hush__inv_1 MN: l = 0.35 um is under the 0.5 um minimum"):
        cdl.spice_to_cdl(spice, HEADER)


def test_thin_oxide_refused():
    spice = SPICE.read_text().replace("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__nfet_01v8", 1)
    with pytest.raises(cdl.CdlError, match="model sky130_fd_pr__nfet_01v8 is not a thick-oxide device"):
        cdl.spice_to_cdl(spice, HEADER)
