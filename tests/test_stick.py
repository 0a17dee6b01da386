import filecmp
import re
import shutil
from pathlib import Path

import pytest

from hush import geometry as geometries
from hush import magic
from hush import sizes as sizing
from hush import stick
from hush import template as templates

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = ["hush__tap_1", "hush__fill_1", "hush__conb_1", "hush__inv_1", "hush__schmitt_inv_1", "hush__schmitt_buf_1",
         "hush__buf_2", "hush__schmitt_inv_2", "hush__schmitt_nand2_1", "hush__srlatch_n_1"]


def geometry(stick_path, sizes_path=sizing.SIZES):
    return geometries.Geometry(stick.parse(stick_path), sizing.load(sizes_path), templates.load())


def test_garbled_line_names_file_and_line():
    with pytest.raises(stick.StickError, match=r"stick_garbled\.stick:7: strap layer copper"):
        stick.parse(CASES / "stick_garbled.stick")


def test_unknown_device_names_it():
    with pytest.raises(geometries.LayoutError, match=r"stick_unknown_device\.stick:3: device MX of hush__inv_1 has no size"):
        geometry(CASES / "stick_unknown_device.stick")


def test_missing_size_names_cell_and_device():
    with pytest.raises(geometries.LayoutError, match=r"hush__inv_1\.stick:4: device MP of hush__inv_1 has no size"):
        geometry(ROOT / "sticks" / "hush__inv_1.stick", CASES / "stick_missing_size.toml")


def test_missing_stick_file():
    with pytest.raises(stick.StickError, match=r"hush__nokit_1\.stick: no such stick file"):
        stick.parse(CASES / "hush__nokit_1.stick")


def test_rows_of_unequal_length():
    with pytest.raises(stick.StickError, match=r"stick_uneven_rows\.stick:4: rows n and p"):
        stick.parse(CASES / "stick_uneven_rows.stick")


def test_gate_in_a_node_slot():
    with pytest.raises(stick.StickError, match=r"stick_gate_in_node_slot\.stick:3: slot 0"):
        stick.parse(CASES / "stick_gate_in_node_slot.stick")


def test_template_missing_key(tmp_path):
    lines = templates.TEMPLATE.read_text().splitlines()
    broken = tmp_path / "template.toml"
    broken.write_text("\n".join(line for line in lines if not line.startswith("n_base")) + "\n")
    with pytest.raises(templates.TemplateError, match=r"missing key n_base in \[diffusion\]"):
        templates.load(broken)


def test_template_missing_file(tmp_path):
    with pytest.raises(templates.TemplateError, match="no such template file"):
        templates.load(tmp_path / "template.toml")


def test_widths_in_sites():
    sites = {cell: geometry(ROOT / "sticks" / f"{cell}.stick").sites for cell in CELLS}
    assert sites == {"hush__tap_1": 2, "hush__fill_1": 1, "hush__conb_1": 5, "hush__inv_1": 4,
                     "hush__schmitt_inv_1": 10, "hush__schmitt_buf_1": 11, "hush__buf_2": 8,
                     "hush__schmitt_inv_2": 17, "hush__schmitt_nand2_1": 15, "hush__srlatch_n_1": 36}


def test_tap_clearances():
    # The p tap straddles VGND, so the n diffusion and hvntm of both rows
    # must clear it. 0.37 um is difftap.15b, 0.185 um is the hvntm clearance
    # that Magic's rules keep from a p tap, and 0.27 um is difftap.3 between
    # the p taps of two abutted tap cells.
    template = templates.load()
    tap = geometry(ROOT / "sticks" / "hush__tap_1.stick")
    ptap = [shape for shape in tap.shapes if shape[0] == "mvpsd"]
    assert len(ptap) == 1
    _, x1, y1, x2, y2 = ptap[0]
    assert y1 == -y2
    assert template["diffusion"]["n_base"] - y2 >= 0.37
    assert template["masks"]["hvntm_bottom"] - y2 >= 0.185
    assert 2 * x1 >= 0.27 - 1e-9


def test_tap_implants_leave_psdm_along_vpwr():
    # Two taps that touch corner to corner across VPWR must not form a
    # checkerboard of implants, so the tap's nsdm stops short of the rail and
    # psdm of the psdm.2 width (0.38 um) runs along it, as in every other cell.
    template = templates.load()
    tap, height = template["tap"], template["site"]["height"]
    boxes = geometry(ROOT / "sticks" / "hush__tap_1.stick").mask_hints()["PSDM"]
    top = max(boxes, key=lambda box: box[3])
    assert top[3] == pytest.approx(height)
    assert top[3] - top[1] >= 0.38 - 1e-9
    assert tap["ntap_bottom"] - tap["ntap_implant_bottom"] >= 0.125 - 1e-9
    assert tap["ntap_implant_top"] - tap["ntap_top"] >= 0.125 - 1e-9
    assert top[1] == pytest.approx(tap["ntap_implant_top"])


def diffusion_spans(shapes, layer):
    return {round(y2 - y1, 3): (x1, x2) for name, x1, y1, x2, y2 in shapes if name == layer}


def test_wider_device_stops_short_of_the_narrower_gate():
    rules = templates.load()["rules"]
    case = geometry(CASES / "stick_stepped.stick", CASES / "stick_stepped_sizes.toml")
    left, right = case.edges[2]
    assert right - left == pytest.approx(rules["diff_overhang"] + rules["poly_diff_spacing"])

    # n row, the wider device on the right
    n = diffusion_spans(case.shapes, "mvndiff")
    assert n[0.84][0] == pytest.approx(left + rules["poly_diff_spacing"])
    assert n[0.42][1] == pytest.approx(right)

    # p row, the wider device on the left
    p = diffusion_spans(case.shapes, "mvpdiff")
    assert p[0.84][1] == pytest.approx(right - rules["poly_diff_spacing"])
    assert p[0.42][0] == pytest.approx(left)


def test_equal_devices_share_a_plain_contact_node():
    rules = templates.load()["rules"]
    case = geometry(CASES / "stick_stepped.stick", CASES / "stick_stepped_equal_sizes.toml")
    left, right = case.edges[2]
    assert right - left == pytest.approx(2 * rules["licon_gate_spacing"] + rules["licon_size"])


def test_two_builds_are_byte_equal(tmp_path):
    for run in ("first", "second"):
        for cell in CELLS:
            magic.write(stick.layout(cell), tmp_path / run / "mag", tmp_path / run / "lef", tmp_path / run / "work")
    for cell in CELLS:
        first = tmp_path / "first" / "mag" / f"{cell}.mag"
        second = tmp_path / "second" / "mag" / f"{cell}.mag"
        assert first.read_bytes() == second.read_bytes()
        assert b"timestamp 0\n" in first.read_bytes()
        assert b"MASKHINTS_HVI" in first.read_bytes()


def test_pin_inside_the_well_keeps_its_own_port(tmp_path):
    # The pin X of buf_2 lies wholly inside the box of the VPB label, where a
    # bare port command once gave X the well's use and left VPB without one.
    geometry = stick.layout("hush__buf_2")
    [pin] = [label for label in geometry.labels if label[0] == "X"]
    assert pin[3] > templates.load()["nwell"]["edge"]
    magic.write(geometry, tmp_path / "mag", tmp_path / "lef", tmp_path / "work")
    lef = (tmp_path / "lef" / "hush__buf_2.lef").read_text()
    pins = {name: body for name, body in re.findall(r"PIN (\w+)\n(.*?)END \1", lef, re.S)}
    assert list(pins) == ["VPWR", "VGND", "VPB", "VNB", "A", "X"]
    assert "USE POWER" in pins["VPB"] and "DIRECTION INOUT" in pins["VPB"]
    assert "USE SIGNAL" in pins["X"] and "DIRECTION OUTPUT" in pins["X"]


def test_lef_holds_every_mcon_under_obs():
    # the routed check once found a router's mcon half over one of the cell's (ct.1)
    for cell in CELLS:
        geometry = stick.layout(cell)
        cuts = [shape[1:] for shape in geometry.shapes if shape[0] == "viali"]
        text = (ROOT / "lef" / f"{cell}.lef").read_text()
        [obs] = re.findall(r"\n  OBS\n(.*?)\n  END\n", text, re.S)
        listed = re.search(r"LAYER mcon ;\n((?:\s+RECT [^\n]*\n?)*)", obs).group(1)
        rects = [tuple(float(value) for value in line.split()[1:5]) for line in listed.strip().splitlines()]
        assert sorted(rects) == sorted(cuts), cell


def test_finish_lef_refuses_a_file_without_its_macro_end(tmp_path):
    geometry = stick.layout("hush__inv_1")
    cut = tmp_path / "cut.lef"
    cut.write_text("VERSION 5.7 ;\nMACRO hush__inv_1\n")
    with pytest.raises(geometries.LayoutError, match="no single line END hush__inv_1"):
        magic.finish_lef(cut, "test", geometry)


def test_finish_mag_refuses_a_cut_file(tmp_path):
    cut = tmp_path / "cut.mag"
    cut.write_text("magic\ntech sky130A\ntimestamp 12\n<< metal1 >>\nrect 0 0 10 10\n")
    with pytest.raises(geometries.LayoutError, match="no properties section"):
        magic.finish_mag(cut, {"HVI": "0 0 10 10"})


def gate_edges(shapes):
    return sorted({(x1, x2) for layer, x1, y1, x2, y2 in shapes if layer == "poly"})


def test_series_node_takes_the_poly_spacing():
    case = geometry(CASES / "stick_series.stick", CASES / "stick_case_sizes.toml")
    (left_1, right_1), (left_3, right_3) = gate_edges(case.shapes)
    assert right_1 - left_1 == pytest.approx(0.5)
    assert left_3 - right_1 == pytest.approx(templates.load()["rules"]["poly_spacing"])


def test_met1_strap_puts_an_mcon_on_each_contact():
    case = geometry(CASES / "stick_series.stick", CASES / "stick_case_sizes.toml")
    net, x, low, high = case.contacts[("n", 4, "both")]
    mcons = [shape for shape in case.shapes if shape[0] == "viali" and shape[2] > 0.3 and shape[4] < 3.9]
    assert len(mcons) == 2
    assert all(shape[1] == pytest.approx(x - 0.085) for shape in mcons)


def test_break_holds_two_ends_and_the_diffusion_spacing():
    rules = templates.load()["rules"]
    case = geometry(CASES / "stick_break.stick", CASES / "stick_case_sizes.toml")
    left, right = case.edges[2]
    end = rules["licon_gate_spacing"] + rules["licon_size"] + rules["licon_diff_end"]
    assert right - left == pytest.approx(2 * end + rules["diff_spacing"])
    strips = sorted(shape[1:] for shape in case.shapes if shape[0] == "mvndiff")
    assert strips[1][0] - strips[0][2] == pytest.approx(rules["diff_spacing"])


def test_shared_contact_on_gates_of_different_nets():
    with pytest.raises(geometries.LayoutError, match=r"stick_split_nets\.stick:6: gates of column 1"):
        geometry(CASES / "stick_split_nets.stick", CASES / "stick_case_sizes.toml")


def test_fingers_must_match_gate_columns():
    with pytest.raises(geometries.LayoutError, match=r"device MA has 1 gate columns but 2 fingers"):
        geometry(CASES / "stick_series.stick", CASES / "stick_case_fingers.toml")


def test_build_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(geometries.LayoutError, match="PDK_ROOT does not hold"):
        magic.write(stick.layout("hush__fill_1"), tmp_path / "mag", tmp_path / "lef", tmp_path / "work")


def test_strap_onto_another_net():
    with pytest.raises(geometries.LayoutError, match=r"stick_strap_wrong_net\.stick:10: p0 is on net VPWR, not Y"):
        geometry(CASES / "stick_strap_wrong_net.stick")


def test_label_names_an_inner_net_at_its_contact():
    latch = stick.layout("hush__srlatch_n_1")
    names = {net: (x1, y1) for net, layer, x1, y1, x2, y2 in latch.names}
    for net, point in (("sq", ("n", 4, "right")), ("sqn", ("n", 16, "left"))):
        contact, x, low, high = latch.contacts[point]
        assert contact == net
        assert names[net] == (pytest.approx(x), pytest.approx((low + high) / 2))


def test_label_onto_another_net():
    with pytest.raises(geometries.LayoutError, match=r"stick_label_wrong_net\.stick:\d+: n0 is on net VGND, not sz"):
        geometry(CASES / "stick_label_wrong_net.stick")


def test_label_of_a_port():
    with pytest.raises(geometries.LayoutError, match=r"stick_label_port\.stick:\d+: Y is a port"):
        geometry(CASES / "stick_label_port.stick")


def test_label_on_a_track():
    with pytest.raises(stick.StickError, match=r"stick_label_track\.stick:\d+: label takes a net and a node or gate"):
        stick.parse(CASES / "stick_label_track.stick")


# schmitt_buf_1 at fixed sizes, so that these tests do not follow the sizes that the loop adopts
BUFFER_SIZES = {"M1": (1.07, 0.7), "M2": (0.64, 0.55), "M3": (0.64, 0.65), "M4": (0.55, 0.55),
                "M5": (0.55, 0.7), "M6": (0.63, 0.65), "MN7": (0.6, 0.75), "MP7": (1.07, 0.75)}


def buf_sizes(tmp_path, changes):
    # schmitt_buf_1's sizes with some devices changed, as a sizes file
    lines = []
    for device, size in {**BUFFER_SIZES, **changes}.items():
        w, l = size
        lines += [f"[hush__schmitt_buf_1.{device}]", f"w = {w}", f"l = {l}", "fingers = 1", ""]
    path = tmp_path / "sizes.toml"
    path.write_text("\n".join(lines))
    return path


def test_left_aligned_cell_keeps_its_left_devices(tmp_path):
    buf = ROOT / "sticks" / "hush__schmitt_buf_1.stick"
    narrow = geometry(buf, buf_sizes(tmp_path, {"MN7": (0.6, 0.5), "MP7": (1.07, 0.5)}))
    wide = geometry(buf, buf_sizes(tmp_path, {"MN7": (0.6, 1.0), "MP7": (1.07, 1.0)}))
    assert wide.sites > narrow.sites
    assert narrow.edges[:7] == wide.edges[:7]
    assert narrow.edges[0][0] == templates.load()["diffusion"]["side_margin"]


def test_least_column_width_holds_a_short_gate(tmp_path):
    buf = tmp_path / "hush__schmitt_buf_1.stick"
    buf.write_text((ROOT / "sticks" / "hush__schmitt_buf_1.stick").read_text() + "column 3 0.55\n")
    short = geometry(buf, buf_sizes(tmp_path, {"M2": (0.64, 0.5), "M4": (0.55, 0.5)}))
    left, right = short.edges[3]
    assert right - left == pytest.approx(0.55)
    longer = geometry(buf, buf_sizes(tmp_path, {"M2": (0.64, 0.6), "M4": (0.55, 0.6)}))
    assert longer.edges[3][1] - longer.edges[3][0] == pytest.approx(0.6)


def test_shared_gate_of_unequal_lengths_is_refused(tmp_path):
    # M5 and M1 share the poly line of column 5, which would give M5 the longer gate of the two
    buf = ROOT / "sticks" / "hush__schmitt_buf_1.stick"
    with pytest.raises(geometries.LayoutError, match=r"devices M5 and M1 share the gate of column 5 but have "
                                                     r"lengths 0\.65 and 0\.7 um"):
        geometry(buf, buf_sizes(tmp_path, {"M5": (0.55, 0.65)}))
    with pytest.raises(geometries.LayoutError, match=r"devices M5 and M1 share the gate of column 5"):
        geometry(buf, buf_sizes(tmp_path, {"M1": (1.07, 0.65)}))


def test_column_of_a_diffusion_slot():
    with pytest.raises(stick.StickError, match=r"stick_even_column\.stick:6: column takes an odd gate column"):
        stick.parse(CASES / "stick_even_column.stick")


def test_pin_counted_from_the_right_edge(tmp_path):
    buf = ROOT / "sticks" / "hush__schmitt_buf_1.stick"
    for sites, changes in ((11, {}), (12, {"MN7": (0.6, 1.0), "MP7": (1.07, 1.0)})):
        built = geometry(buf, buf_sizes(tmp_path, changes))
        assert built.sites == sites
        name, layer, x1, y1, x2, y2 = next(label for label in built.labels if label[0] == "X")
        assert (x1 + x2) / 2 == pytest.approx(templates.site_centre(built.template, sites - 1))


def test_pin_left_of_the_cell():
    with pytest.raises(geometries.LayoutError, match=r"stick_pin_outside\.stick:12: site column -5 is outside"):
        geometry(CASES / "stick_pin_outside.stick")


def test_met1_landing_on_a_narrow_pfet_keeps_off_the_rail(tmp_path):
    template = templates.load()
    rules = template["rules"]
    end = rules["mcon_size"] / 2 + rules["mcon_met1_end"]
    highest = template["site"]["height"] - template["rails"]["met1_width"] / 2 - rules["met1_spacing"] - end
    buf = ROOT / "sticks" / "hush__schmitt_buf_1.stick"
    narrow = geometry(buf, buf_sizes(tmp_path, {"M1": (0.42, 0.7), "M2": (0.42, 0.55), "M3": (0.42, 0.65)}))
    wide = geometry(buf, buf_sizes(tmp_path, {}))
    for built in (narrow, wide):
        cuts = [shape for shape in built.shapes if shape[0] == "viali" and 0.3 < shape[2] < 3.7]
        assert cuts and max((y1 + y2) / 2 for layer, x1, y1, x2, y2 in cuts) <= highest + 1e-9
    moved = [shape for shape in narrow.shapes if shape[0] == "viali" and (shape[2] + shape[4]) / 2 == highest]
    assert len(moved) == 2


def test_pin_on_a_node_contact_takes_the_nearest_site(tmp_path):
    inverter = ROOT / "sticks" / "hush__schmitt_inv_1.stick"
    table = sizing.load()["hush__schmitt_inv_1"]
    site = templates.load()["site"]["width"]
    for length in (table["M5"]["l"], 1.2):
        lines = []
        for device, entry in table.items():
            l = length if device == "M5" else entry["l"]
            lines += [f"[hush__schmitt_inv_1.{device}]", f"w = {entry['w']}", f"l = {l}",
                      f"fingers = {entry['fingers']}", ""]
        sizes = tmp_path / "sizes.toml"
        sizes.write_text("\n".join(lines))
        built = geometry(inverter, sizes)
        contact = built.contacts[("n", 4, "left")][1]
        name, layer, x1, y1, x2, y2 = next(label for label in built.labels if label[0] == "Y")
        centre = (x1 + x2) / 2
        assert abs(centre - contact) <= site / 2 + 1e-9, length
        assert centre == pytest.approx(templates.site_centre(built.template, round((centre - site / 2) / site)))


def test_pin_on_a_gate_is_refused():
    with pytest.raises(stick.StickError, match=r"stick_pin_on_gate\.stick:12: output takes a net, a site column, a node contact or two contacts"):
        stick.parse(CASES / "stick_pin_on_gate.stick")


@pytest.mark.parametrize("changes", [{}, {"MN7": (0.5, 0.5), "MP7": (0.89, 0.5)},
                                     {"M1": (1.07, 0.5), "M5": (0.55, 0.5), "MN7": (0.84, 0.5), "MP7": (1.66, 0.5)},
                                     {"M1": (1.07, 0.9), "M5": (0.55, 0.9), "MN7": (0.84, 0.95), "MP7": (1.66, 0.95)}])
def test_pin_between_two_contacts_takes_the_site_nearest_their_middle(tmp_path, changes):
    # A of schmitt_buf_1 lies between the sz strap that drops to n4 and the gate contact of the output inverter
    built = geometry(ROOT / "sticks" / "hush__schmitt_buf_1.stick", buf_sizes(tmp_path, changes))
    site = built.template["site"]["width"]
    spacing = built.rules["li_spacing"]
    left = built.contacts[("n", 4, "both")][1]
    right = built.gate_points[(7, "np")][0]
    _, _, x1, y1, x2, y2 = next(label for label in built.labels if label[0] == "A")
    centre = (x1 + x2) / 2
    assert abs(centre - (left + right) / 2) <= site / 2 + 1e-9
    assert centre == pytest.approx(templates.site_centre(built.template, round((centre - site / 2) / site)))
    half = built.rules["li_width"] / 2
    assert x1 - (left + half) >= spacing - 1e-9
    assert (right - half) - x2 >= spacing - 1e-9


def test_pin_between_a_contact_and_a_track_is_refused(tmp_path):
    case = tmp_path / "between.stick"
    case.write_text((CASES / "stick_pin_on_gate.stick").read_text().replace("output Y g1 n2 p2", "output Y n2..t3 n2 p2"))
    with pytest.raises(stick.StickError, match=r"between\.stick:12: output takes a net, a site column"):
        stick.parse(case)


def test_pin_strip_widens_over_the_gate_contact_that_it_names():
    # inv_1's gate of 0.98 um puts its contact between two site columns, which the strip of A must reach
    built = geometry(ROOT / "sticks" / "hush__inv_1.stick")
    _, _, x1, y1, x2, y2 = next(label for label in built.labels if label[0] == "A")
    middle = ((x1 + x2) / 2, (y1 + y2) / 2)
    strip = next(shape for shape in built.shapes if shape[0] == "locali"
                 and shape[1] <= middle[0] <= shape[3] and shape[2] <= middle[1] <= shape[4])
    contact = next(shape for shape in built.shapes if shape[0] == "pc")
    assert strip[1] <= contact[1] and contact[3] <= strip[3]
    assert not x1 <= (contact[1] + contact[3]) / 2 <= x2, "the contact lies under the site column of the pin"
