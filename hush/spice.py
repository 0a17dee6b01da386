import math
import os
import re
import subprocess
from pathlib import Path

KIT_LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ERROR_LINE = re.compile(r"\berror\b|\bfailed\b|\babort", re.IGNORECASE)
DONE = "hush_run_complete"

# The kit's ngspice start-up file and signoff evaluate the models in this
# compatibility mode, so the runs compared with them use it too.
KIT_BEHAVIOUR = "hsa"


class SpiceError(Exception):
    pass


def kit_library() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / KIT_LIBRARY
    if not path.is_file():
        raise SpiceError(f"{path}: no such model library")
    return path


def corner_lines(process: str, library=None) -> list:
    library = Path(library) if library else kit_library()
    lines, inside, found = [], False, False
    for number, line in enumerate(library.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".lib" and len(words) == 2 and words[1] == process:
            inside = found = True
            continue
        if not inside:
            continue
        if head == ".endl":
            break
        if head.startswith("*"):
            continue

        # a section must hold only parameters and plain includes, so that every model is loaded once
        if head == ".param":
            lines.append(line.strip())
        elif head == ".include" and len(words) == 2:
            target = (library.parent / words[1].strip("\"'")).resolve()
            if not target.is_file():
                raise SpiceError(f"{library}:{number}: {target} does not exist")
            lines.append(f".include {target}")
        else:
            raise SpiceError(f"{library}:{number}: unexpected line in section {process}: {line.strip()}")
    else:
        if inside:
            raise SpiceError(f"{library}: section {process} has no .endl")
    if not found:
        raise SpiceError(f"{library}: no section {process}")
    return lines


def run(deck: Path, folder: Path, behaviour: str = "") -> str:
    folder.mkdir(parents=True, exist_ok=True)
    settings = ["set num_threads=1"] + ([f"set ngbehavior={behaviour}"] if behaviour else [])
    (folder / ".spiceinit").write_text("\n".join(settings) + "\n")
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], capture_output=True, text=True,
                                cwd=folder, env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    return log


def run_lines(folder: Path, name: str, lines: list, names, behaviour: str = "") -> dict:
    # one deck written from its lines, run, and read by name
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return read_values(run(deck, folder / name, behaviour), names, str(deck))


def read_values(log: str, names, where="ngspice log") -> dict:
    # ngspice exits 0 after a failed measure and its echo prints the name with no
    # value, so every expected name must appear exactly once with one number
    lines = log.splitlines()
    if DONE not in (line.strip() for line in lines):
        raise SpiceError(f"{where}: the log is cut short, no {DONE} line")
    for number, line in enumerate(lines, 1):
        if ERROR_LINE.search(line):
            raise SpiceError(f"{where}:{number}: {line.strip()}")

    wanted = set(names)
    found = {}
    for number, line in enumerate(lines, 1):
        name, equals, rest = line.partition("=")
        name = name.strip()
        if not equals or name not in wanted:
            continue
        words = rest.split()
        if not words or not NUMBER.fullmatch(words[0]):
            raise SpiceError(f"{where}:{number}: {name} has no numeric value: {line.strip()}")
        if name in found:
            raise SpiceError(f"{where}:{number}: {name} is printed twice")
        value = float(words[0])
        if not math.isfinite(value):
            raise SpiceError(f"{where}:{number}: {name} = {words[0]} is not finite")
        found[name] = value

    missing = sorted(wanted - set(found))
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise SpiceError(f"{where}: no value for {shown}")
    return found


def sim_figures(output: str, bench: str, corner: str, names) -> dict:
    # the named figures of one bench at one corner, from the lines that signoff sim prints
    head = f"{bench} {corner}:"
    lines = [line for line in output.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise SpiceError(f"{bench}: {len(lines)} lines of figures at {corner}, not one")

    wanted = set(names)
    found = {}
    for item in lines[0][len(head):].split(","):
        name, _, value = item.strip().partition("=")
        if name not in wanted:
            continue
        if name in found:
            raise SpiceError(f"{bench}: {name} is printed twice")
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise SpiceError(f"{bench}: {name}={value} is not a number")
        found[name] = float(value)

    missing = sorted(wanted - set(found))
    if missing:
        raise SpiceError(f"{bench}: no value for {', '.join(missing)}")
    return found
