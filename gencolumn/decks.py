"""Runs bench decks whose operating points must be found apart, and prints their figures."""
import os
import re
import sys
from pathlib import Path

from gencolumn import loop_gain
from gencolumn.record import RecordError
from gencolumn.spice import ROOT, SimulationError, run_deck, signoff_includes

# decks that write ac records, with the measure that reads them
RECORDS = {"cmfb_loop": (loop_gain.clear, loop_gain.cmfb_figures)}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def figures(output, deck):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{deck}: figure {name} reads '{text}'") from None
        if value != value:
            raise SimulationError(f"{deck}: figure {name} is not a number")
        found[name] = value
    if not found:
        raise SimulationError(f"{deck}: printed no figure")
    return found


def compose(fragment, prelude):
    text = fragment.read_text()
    if "$PDK_ROOT" in text:
        text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    text = text.replace("$ROOT", str(ROOT))
    return f"* {fragment.stem}\n{prelude}{text}.end\n"


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if len(argv) < 2:
        print("usage: python3 -m gencolumn.decks CELL FRAGMENT...", file=sys.stderr)
        return 2
    cell, fragments = argv[1], [Path(path) for path in argv[2:]]
    try:
        if not fragments:
            raise SimulationError("no deck given")
        prelude = signoff_includes(skip=(cell, "column"))
        results = {}
        for fragment in fragments:
            if fragment.stem in RECORDS:
                clear, measure = RECORDS[fragment.stem]
                clear(folder, fragment.stem)
                run_deck(folder, fragment.stem, compose(ROOT / fragment, prelude))
                results.update(measure(folder, fragment.stem))
            else:
                output = run_deck(folder, fragment.stem, compose(ROOT / fragment, prelude))
                results.update(figures(output, fragment))
    except (SimulationError, RecordError, KeyError, OSError) as error:
        print(f"decks: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
