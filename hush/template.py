import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "template.toml"

REQUIRED = {
    "site": ["name", "width", "height", "class", "symmetry", "macro_symmetry"],
    "tracks.met1": ["direction", "pitch", "offset", "count"],
    "tracks.met2": ["direction", "pitch", "offset"],
    "rails": ["met1_width", "li1_width"],
    "pins": ["layer", "width"],
    "nwell": ["edge", "overhang", "side_overhang"],
    "diffusion": ["n_base", "p_top", "n_well_space", "p_well_enclosure", "side_margin"],
    "masks": ["hvi_bottom", "hvi_top", "hvi_side", "hvntm_bottom", "hvntm_top", "implant_split", "nsdm_bottom"],
    "tap": ["cell", "sites", "spacing", "ptap_bottom", "ptap_top", "ntap_bottom", "ntap_top", "ptap_width", "ntap_width",
            "ptap_implant_bottom", "ptap_implant_top", "ntap_implant_bottom", "ntap_implant_top"],
    "grid": ["manufacturing"],
    "rules": [
        "licon_size", "licon_spacing", "licon_gate_spacing", "licon_diff_end",
        "licon_diff_side", "licon_tap_end", "licon_poly_ndiff", "licon_poly_pdiff",
        "licon_poly_end", "diff_width", "diff_spacing", "poly_spacing",
        "poly_diff_spacing", "poly_endcap", "diff_overhang", "gate_length_min",
        "device_width_min", "li_width", "li_spacing", "li_licon_end", "mcon_size",
        "mcon_met1_end", "mcon_met1_side", "met1_width", "met1_spacing",
    ],
}


class TemplateError(Exception):
    pass


def load(path=TEMPLATE):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: no such template file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from error

    for section, keys in REQUIRED.items():
        table = data
        for part in section.split("."):
            table = table.get(part) if isinstance(table, dict) else None
            if table is None:
                raise TemplateError(f"{path}: missing table [{section}]")
        for key in keys:
            if key not in table:
                raise TemplateError(f"{path}: missing key {key} in [{section}]")
    return data


def met1_track(template, index):
    tracks = template["tracks"]["met1"]
    if not 0 <= index < tracks["count"]:
        raise TemplateError(f"met1 track {index} is outside 0 to {tracks['count'] - 1}")
    return tracks["offset"] + index * tracks["pitch"]


def site_centre(template, index):
    return (index + 0.5) * template["site"]["width"]
