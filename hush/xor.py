import argparse
import sys
from pathlib import Path

import klayout.db as db

from hush import gds, magic
from hush.geometry import LayoutError
from hush.stick import STICKS


class XorError(Exception):
    pass


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise XorError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise XorError(f"{path}: cannot be read as GDS ({str(error).splitlines()[0]})") from error
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise XorError(f"{path}: top cells {tops}, expected {cell} alone")
    return layout


def contents(layout):
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        texts = sorted((text.string, text.x, text.y) for text in db.Texts(top.begin_shapes_rec(index)).each())
        if region.is_empty() and not texts:
            continue
        found[(info.layer, info.datatype)] = (region.merged(), texts)
    return found


def name(key, names):
    return f"{key[0]}/{key[1]}" + (f" {names[key]}" if key in names else "")


def presence(first, second, names, other):
    """The layers that only one of two layouts holds."""
    lines = [f"{name(key, names)} is in Magic's GDS and missing from {other}" for key in sorted(set(first) - set(second))]
    return lines + [f"{name(key, names)} is in {other} and missing from Magic's GDS"
                    for key in sorted(set(second) - set(first))]


def compare(reference, candidate, names=None, other="the round trip"):
    """The layers of two GDS layouts, and each difference of their XOR as one line."""
    names = names or {}
    first, second = contents(reference), contents(candidate)
    dbu = reference.dbu
    if candidate.dbu != dbu:
        return len(set(first) | set(second)), [f"database units differ: {dbu} um against {candidate.dbu} um"]
    differences = presence(first, second, names, other)
    for key in sorted(set(first) & set(second)):
        (region, texts), (other_region, other_texts) = first[key], second[key]
        xor = region ^ other_region
        if not xor.is_empty():
            box = xor.bbox()
            differences.append(f"{name(key, names)} XOR holds {xor.count()} shapes of "
                               f"{xor.area() * dbu * dbu:.6f} um2 within ({box.left * dbu:.3f}, "
                               f"{box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})")
        if texts != other_texts:
            differences.append(f"{name(key, names)} labels differ: {texts} against {other_texts}")
    return len(set(first) | set(second)), differences


def port_order(path):
    path = Path(path)
    if not path.is_file():
        raise XorError(f"{path}: no such .mag")
    ports, label = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in ("flabel", "rlabel"):
            label = words[-1]
        elif words and words[0] == "port":
            if label is None or len(words) < 2 or not words[1].isdigit():
                raise XorError(f"{path}: port line {line!r} follows no label")
            ports[int(words[1])] = label
            label = None
    if not ports:
        raise XorError(f"{path}: no ports")
    return [ports[index] for index in sorted(ports)]


def run_magic(lines, folder, name, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.tcl"
    script.write_text("\n".join(lines + ["quit -noprompt"]) + "\n")
    log = folder / f"{name}.log"
    try:
        code, output = magic.run(script, folder, log)
    except LayoutError as error:
        raise XorError(str(error)) from error
    line = magic.reported(output)
    if code != 0 or line:
        raise XorError(f"Magic failed on {script} (exit {code}{', ' + line if line else ''}), see {log}")
    for path in outputs:
        if not path.is_file():
            raise XorError(f"Magic wrote no {path}, see {log}")


def round_trip(cells, gds_folder, mag_folder, work):
    """Magic's GDS of each .mag, and each gdstk GDS read into Magic and written back."""
    work = Path(work).resolve()
    own, back = work / "magic", work / "round_trip"
    for cell in cells:
        read(Path(gds_folder) / f"{cell}.gds", cell)
        if not (Path(mag_folder) / f"{cell}.mag").is_file():
            raise XorError(f"{Path(mag_folder) / (cell + '.mag')}: no such .mag")
        for path in (own / f"{cell}.gds", back / f"{cell}.gds", back / f"{cell}.mag"):
            path.unlink(missing_ok=True)

    lines = []
    for cell in cells:
        lines += [f"load {(Path(mag_folder) / cell).resolve()}", f"gds write {own / cell}.gds"]
    run_magic(lines, own, "own", [own / f"{cell}.gds" for cell in cells])

    # The markers and implants of the gdstk GDS come back as mask hints,
    # as those of the generated .mag do.
    lines = ["gds maskhints yes"]
    for cell in cells:
        lines += [f"gds read {(Path(gds_folder) / cell).resolve()}.gds", f"load {cell}",
                  f"gds write {back / cell}.gds", f"save {back / cell}.mag"]
    run_magic(lines, back, "back", [back / f"{cell}.gds" for cell in cells])
    return own, back


def check(cells, gds_folder, mag_folder, work, layers=None):
    names = {number: name for name, number in (layers or {}).items()}
    own, back = round_trip(cells, gds_folder, mag_folder, work)
    results = {}
    for cell in cells:
        reference = read(own / f"{cell}.gds", cell)

        # Magic regrows npc and the implants on the way back, so the layers
        # of the gdstk GDS itself are compared first.
        drawn = contents(read(Path(gds_folder) / f"{cell}.gds", cell))
        differences = presence(contents(reference), drawn, names, "the gdstk GDS")

        count, round_trip_differences = compare(reference, read(back / f"{cell}.gds", cell), names)
        differences += round_trip_differences
        expected, found = port_order(Path(mag_folder) / f"{cell}.mag"), port_order(back / f"{cell}.mag")
        if expected != found:
            differences.append(f"ports come back as {' '.join(found)}, not {' '.join(expected)}")
        results[cell] = (count, differences)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hush.xor")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--mag", default="mag")
    parser.add_argument("--work", default="build/xor")
    arguments = parser.parse_args(argv)
    cells = arguments.cells or sorted(path.stem for path in STICKS.glob("*.stick"))
    try:
        results = check(cells, arguments.gds, arguments.mag, arguments.work, gds.kit_layers())
    except (XorError, LayoutError) as error:
        print(f"xor: {error}", file=sys.stderr)
        return 1
    failed = False
    for cell, (count, differences) in results.items():
        if differences:
            failed = True
            print(f"{cell}: XOR differs")
            for difference in differences:
                print(f"  {difference}")
        else:
            print(f"{cell}: XOR empty on {count} layers, ports in order")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
