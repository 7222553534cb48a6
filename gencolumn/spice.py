"""Running ngspice decks that a command bench writes."""
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILURES = ("Error", "error:", "Timestep too small", "simulation(s) aborted")


class SimulationError(RuntimeError):
    pass


def signoff_includes(skip=()):
    """The corner's header and netlist, then the blocks that the netlist does not hold."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [f".include {header}", f".include {netlist}"]
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        if path.stem not in skip:
            lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def run_deck(directory, name, text, limit=1800):
    directory = Path(directory)
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=directory,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, timeout=limit)
    output = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}")
    for marker in FAILURES:
        if marker in output:
            raise SimulationError(f"ngspice reported '{marker}' in {log}")
    return output
