"""Shift of the core's threshold from the schematic's, at the run's corner."""
import os
import re
import sys

# thresholds of the schematic less its calibration offset (mV at codes 0 and 15), from
# signoff sim signoff/core.toml core_threshold --corner CORNER --schematic
SCHEMATIC = {
    "tt": (59.913, 71.233),
    "ss_cold": (59.750, 71.059),
    "ff_hot": (60.056, 71.331),
}


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in SCHEMATIC:
        print(f"core_threshold_post: no schematic figure for corner '{corner}'", file=sys.stderr)
        return 1
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")) as log:
        text = log.read()
    figures = {}
    for name in ("thr0_mv", "thr15_mv"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            print(f"core_threshold_post: {name} printed {len(found)} times", file=sys.stderr)
            return 1
        figures[name] = float(found[0])
    shifts = [figures["thr0_mv"] - SCHEMATIC[corner][0], figures["thr15_mv"] - SCHEMATIC[corner][1]]
    print(f"shift0_mv = {shifts[0]:.4f}")
    print(f"shift15_mv = {shifts[1]:.4f}")
    print(f"shift_mv = {max(shifts, key=abs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
