import tomllib

import pytest

from hush import library


@pytest.mark.parametrize("function, values, expected", [
    ("!A", {"A": 0}, True),
    ("!A", {"A": 1}, False),
    ("!(A & B)", {"A": 1, "B": 1}, False),
    ("!(A & B)", {"A": 1, "B": 0}, True),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, False),
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, True),
    ("!A & B", {"A": 0, "B": 1}, True),
    ("A ^ B | C", {"A": 1, "B": 1, "C": 1}, True),
    ("A | B ^ C", {"A": 1, "B": 1, "C": 1}, True),
    ("A & B ^ C", {"A": 0, "B": 1, "C": 1}, True),
    ("1", {}, True),
    ("0", {}, False),
])
def test_functions_evaluate(function, values, expected):
    assert library.evaluate(function, values) is expected


@pytest.mark.parametrize("function, message", [
    ("A + B", "unexpected '\\+'"),
    ("!(A & B", "unclosed bracket"),
    ("A &", "ends early"),
    ("A B", "unexpected 'B'"),
    ("C", "not an input"),
])
def test_garbled_function_fails(function, message):
    with pytest.raises(library.LibraryError, match=message):
        library.evaluate(function, {"A": 0, "B": 0})


def test_inverter_has_one_negative_arc():
    arcs = library.find_arcs({"Y": "!A"}, ["A"])
    assert arcs == [{"input": "A", "output": "Y", "sense": "negative_unate", "sides": [{}]}]


def test_nand_arcs_need_the_other_input_high():
    arcs = library.find_arcs({"Y": "!(A & B)"}, ["A", "B"])
    assert [(arc["input"], arc["sense"], arc["sides"]) for arc in arcs] == [
        ("A", "negative_unate", [{"B": 1}]),
        ("B", "negative_unate", [{"A": 1}]),
    ]


def test_constant_outputs_have_no_arcs():
    assert library.find_arcs({"HI": "1", "LO": "0"}, []) == []


def test_leakage_states_and_conditions():
    states = library.states(["A", "B"])
    assert states == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert library.when({"A": 0, "B": 1}) == "!A & B"


def test_ports_come_from_the_schematic():
    assert library.ports("hush__inv_1") == ["VPWR", "VGND", "VPB", "VNB", "A", "Y"]
    assert library.inputs("hush__inv_1") == ["A"]
    assert library.inputs("hush__conb_1") == []


def test_unknown_cell_fails():
    with pytest.raises(library.LibraryError, match="unknown cell nokit"):
        library.cell("nokit")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(library.LibraryError, match="no such netlist"):
        library.ports("hush__inv_1", tmp_path)


def test_every_configured_cell_is_described():
    # the Hdl21 modules live in another venv, so the cell list is held equal to the configuration's
    for name in ("hush.toml", "hush_gdstk.toml"):
        configuration = tomllib.loads((library.ROOT / "signoff" / name).read_text())
        assert list(library.CELLS) == configuration["library"]["cells"]
    assert sorted(path.stem for path in (library.ROOT / "cdl").glob("*.cdl")) == sorted(library.CELLS)
