#!/usr/bin/env python3
"""Input-referred threshold of the core at codes 0 and 15, less the schematic's at the run's corner.

benches/core_threshold.sp is a DC deck of three sweeps, each of which solves its operating point
from the start. The wire pieces of an extraction with resistance, and their order, differ between
any two extractions, and on some of them that solution fails at ff_hot on an npn unit (time step
too small in the last of ngspice's fall-backs): on one extraction with gmin of 1e-12 S, on another
with 1e-10 S. A failed solution leaves the npn units' temperature at NaN for the rest of the run, so
the deck is run whole again with the next gmin (measure.ngspice.run_until_solved). On the extractions that both solve, the figures
agree to 0.1 uV. A run that no gmin solves fails.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402

GMIN_TRIES = ("1e-10", "1e-12")

# thresholds of the schematic less its calibration offset (mV at codes 0 and 15), from
# signoff sim signoff/core.toml core_threshold --corner CORNER --schematic
SCHEMATIC = {
    "tt": (59.904, 71.209),
    "ss_cold": (59.738, 71.031),
    "ff_hot": (60.042, 71.305),
}
NAMES = ("offset_mv", "thr0_mv", "thr15_mv")


def figures(log):
    """The deck's three printed figures, each printed once, or None if one is missing."""
    found = {name: re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE) for name in NAMES}
    if any(len(values) != 1 for values in found.values()):
        return None
    try:
        return {name: float(values[0]) for name, values in found.items()}
    except ValueError:
        return None


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in SCHEMATIC:
        print(f"core_threshold: no schematic figure for corner '{corner}'", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    deck = (ROOT / "benches/core_threshold.sp").read_text().replace("$ROOT", str(ROOT))
    if re.search(r"(?im)^\s*\.?option\b.*\bgmin", deck):
        print("core_threshold: the deck sets gmin itself, over the tries'", file=sys.stderr)
        return 1

    tries = ngspice.run_until_solved(folder, "\n".join([header, netlist, deck]), GMIN_TRIES)
    for place, gmin, failures in tries[:-1]:
        print(f"gmin {gmin} S: no solution ({failures[0].strip()}), see {place}/run.log")
    run, gmin, failures = tries[-1]
    if failures:
        print(f"core_threshold: no gmin of {', '.join(GMIN_TRIES)} S solved the deck at {corner}: "
              f"{failures[0].strip()}, see {run}/run.log", file=sys.stderr)
        return 1
    result = figures((run / "run.log").read_text())
    if result is None:
        print(f"core_threshold: {run}/run.log does not print each of {', '.join(NAMES)} once", file=sys.stderr)
        return 1
    print(f"solved with gmin {gmin} S")
    for name in NAMES:
        print(f"{name} = {result[name]:.4f}")
    shifts = [result["thr0_mv"] - SCHEMATIC[corner][0], result["thr15_mv"] - SCHEMATIC[corner][1]]
    print(f"shift0_mv = {shifts[0]:.4f}")
    print(f"shift15_mv = {shifts[1]:.4f}")
    print(f"shift_mv = {max(shifts, key=abs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
