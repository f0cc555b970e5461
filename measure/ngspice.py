"""Running one ngspice deck in batch mode in its own folder, as the kit needs it."""
import os
import re
import subprocess
from pathlib import Path

KIT = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2"))

# what in a log says that a simulation did not run to its end
FAILURE = re.compile(r"^\s*error|simulation interrupted|timestep too small", re.IGNORECASE)


def spiceinit():
    """The kit's compiled Verilog-A models (resistors, MOSFETs) and one thread a run."""
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise FileNotFoundError(f"no compiled models in {KIT}/libs.tech/ngspice/osdi")
    return "".join(f"osdi '{path}'\n" for path in osdi) + "set num_threads=1\n"


def run(folder, deck):
    """Write deck as run.sp in folder, run it, and return what says that it failed.

    That is the log's error lines and, first, ngspice's exit status if it is not
    zero; an empty list means a run to its end that names no error.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    failures = [f"ngspice exited with {result.returncode}"] if result.returncode != 0 else []
    return failures + [line for line in (folder / "run.log").read_text().splitlines() if FAILURE.search(line)]


def with_gmin(deck, gmin):
    """deck with gmin (in S) set by an .option line after its title; None leaves it as it is."""
    if gmin is None:
        return deck
    title, _, rest = deck.partition("\n")
    return f"{title}\n.option gmin={gmin}\n{rest}"


def run_until_solved(folder, deck, gmins):
    """Run deck with each gmin in turn until a run names no failure.

    The first try runs in folder, each later one in folder/gmin_G; None stands for
    ngspice's default. A solution that fails on an npn unit leaves its temperature at
    NaN for the rest of that run, so each try is a run of its own. Returns the tries
    as (folder, gmin, failures); the last has no failures if one was solved.
    """
    folder = Path(folder)
    tries = []
    for index, gmin in enumerate(gmins):
        place = folder if index == 0 else folder / f"gmin_{gmin}"
        failures = run(place, with_gmin(deck, gmin))
        tries.append((place, gmin, failures))
        if not failures:
            break
    return tries
