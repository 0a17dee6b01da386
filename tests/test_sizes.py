from pathlib import Path

import pytest

from hush import sizes

CASES = Path(__file__).resolve().parent / "cases"
DEVICES = ["MN", "MP"]


def cell_sizes(case):
    return sizes.cell_sizes(sizes.load(CASES / case), "hush__inv_1", DEVICES, case)


def test_real_sizes_read():
    table = sizes.load()
    inv = sizes.cell_sizes(table, "hush__inv_1", DEVICES)
    assert inv["MP"].total_w > 0 and inv["MN"].l >= sizes.MIN_L


def test_missing_device_named():
    with pytest.raises(sizes.SizesError, match=r"hush__inv_1 device MP has no table \[hush__inv_1.MP\]"):
        cell_sizes("sizes_missing_device.toml")


def test_missing_key_named():
    with pytest.raises(sizes.SizesError, match="hush__inv_1 device MP lacks key l"):
        cell_sizes("sizes_missing_key.toml")


def test_short_gate_refused():
    with pytest.raises(sizes.SizesError, match="hush__inv_1 device MN has l = 0.35 um, under the 0.5 um minimum"):
        cell_sizes("sizes_short_l.toml")


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="no such sizes file"):
        sizes.load(tmp_path / "sizes.toml")


def test_narrow_device_refused():
    with pytest.raises(sizes.SizesError, match="hush__inv_1 device MN has w = 0.415 um, under the 0.42 um minimum"):
        cell_sizes("sizes_narrow_w.toml")


def test_width_at_the_minimum_accepted():
    table = sizes.load(CASES / "sizes_narrow_w.toml")
    del table["hush__inv_1"]["MN"]
    assert sizes.cell_sizes(table, "hush__inv_1", ["MP"], "case")["MP"].w == sizes.MIN_W
