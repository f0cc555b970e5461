#!/usr/bin/env python3
"""Input-referred threshold of the core at codes 0 and 15, less the schematic's at the run's corner.

benches/core_threshold.sp is a DC deck of three sweeps, each of which solves its operating point
from the start. The wire pieces of an extraction with resistance, and their order, differ between
any two extractions, and on some of them that solution fails at ff_hot on an npn unit (time step
too small in the last of ngspice's fall-backs): on one extraction with gmin of 1e-12 S, on another
with 1e-10 S. A failed solution leaves the npn units' temperature at NaN for the rest of the run, so
the deck is run whole again with the next gmin. On the extractions that both solve, the figures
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
    "tt": (59.907, 71.222),
    "ss_cold": (59.745, 71.050),
    "ff_hot": (60.031, 71.301),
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
    if "gmin={gmin}" not in deck:
        print("core_threshold: the deck no longer sets gmin={gmin}", file=sys.stderr)
        return 1

    for gmin in GMIN_TRIES:
        run = folder / f"gmin_{gmin}"
        errors = ngspice.run(run, "\n".join([header, netlist, deck.replace("{gmin}", gmin)]))
        result = None if errors else figures((run / "run.log").read_text())
        if result is None:
            print(f"gmin {gmin} S: no solution ({errors[0].strip() if errors else 'figures missing'}), see {run}/run.log")
            continue
        print(f"solved with gmin {gmin} S")
        for name in NAMES:
            print(f"{name} = {result[name]:.4f}")
        shifts = [result["thr0_mv"] - SCHEMATIC[corner][0], result["thr15_mv"] - SCHEMATIC[corner][1]]
        print(f"shift0_mv = {shifts[0]:.4f}")
        print(f"shift15_mv = {shifts[1]:.4f}")
        print(f"shift_mv = {max(shifts, key=abs):.4f}")
        return 0
    print(f"core_threshold: no gmin of {', '.join(GMIN_TRIES)} S solved the deck at {corner}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
