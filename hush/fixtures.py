import argparse
import re
import sys
from pathlib import Path

CHAPTER = "sequential-mos-logic-circuits.md"
HEADING = "#### CMOS Schmitt Trigger DC analysis"
MISREAD = re.compile(r"(?<=\s)1=1u(?=\s|$)")
DEVICES = 6
FIXTURES = Path("tests/fixtures")
DECK = "chapter8_schmitt.sp"


class FixtureError(Exception):
    pass


def chapter_deck(text: str) -> list:
    lines = text.splitlines()
    try:
        start = lines.index(HEADING)
    except ValueError:
        raise FixtureError(f"no heading {HEADING!r}") from None

    fences = [number for number in range(start + 1, len(lines)) if lines[number].strip().startswith("```")]
    if len(fences) < 2:
        raise FixtureError(f"no code block after {HEADING!r}")
    body = [line.rstrip() for line in lines[fences[0] + 1:fences[1]]]
    while body and not body[0]:
        body.pop(0)
    while body and not body[-1]:
        body.pop()

    # the converted text reads 1=1u where the printed deck has l=1u
    corrected, count = [], 0
    for line in body:
        line, changed = MISREAD.subn("l=1u", line)
        corrected.append(line)
        count += changed
    if count != DEVICES:
        raise FixtureError(f"expected {DEVICES} readings of 1=1u, found {count}")
    return corrected


def write_deck(source: Path, folder: Path) -> Path:
    if not source.is_file():
        raise FixtureError(f"{source}: no such reference document")
    body = chapter_deck(source.read_text())

    # the code block starts with a blank title line, so a title is written in its place
    header = [
        "CMOS Schmitt trigger DC analysis",
        "* Taken from Sequential MOS Logic Circuits (Chapter 8), Appendix, Schmitt Trigger",
        "* Circuit, the deck of CMOS Schmitt Trigger DC analysis, by the command",
        "* make fixtures REFERENCES=<folder of the reference documents>.",
        "* Correction: the converted text reads 1=1u on the six device lines, where the",
        "* printed deck has l=1u, and the command wrote l=1u. The blank title line of",
        "* the code block is replaced by the line above, and blank lines at its end and",
        "* trailing spaces are dropped. Nothing else was changed.",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / DECK
    target.write_text("\n".join(header + body) + "\n")
    return target


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hush.fixtures")
    parser.add_argument("references", type=Path, help="folder of the reference documents")
    parser.add_argument("--to", type=Path, default=FIXTURES)
    options = parser.parse_args(argv)
    try:
        target = write_deck(options.references / CHAPTER, options.to)
    except FixtureError as error:
        print(f"fixtures: {error}", file=sys.stderr)
        return 1
    print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
