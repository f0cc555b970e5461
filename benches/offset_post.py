#!/usr/bin/env python3
"""Raw and residual offset from the offset testbench's record."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.records import RecordError, crossings, read_wrdata, value_at  # noqa: E402
from measure.staircase import StaircaseError, switching_point  # noqa: E402

# the staircase of benches/offset.sp
STAIR_START = 2.2e-6
STAIR_STEP = 100e-9
STAIR_LEVELS = 17
T_STOP = 4.0e-6
LSB_MV = 0.2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = read_wrdata(folder / "offset.txt", ["v(valid)", "v(flag)", "v(fault)", "v(qy,qx_switch)"],
                         t_end=T_STOP)
    time = record["time"]

    rises = crossings(time, record["v(valid)"], vdd / 2, "rise")
    if len(rises) == 0 or rises[0] > STAIR_START:
        raise RecordError("valid did not rise before the staircase started")
    if value_at(time, record["v(fault)"], rises[0] + 5e-9) > vdd / 2:
        raise RecordError("calibration ended in a fault")

    trim = sum((value_at(time, record[f"v(trim{bit})"], rises[0] + 5e-9) > vdd / 2) << bit for bit in range(7))
    print(f"trim = {trim}")
    print(f"raw_mv = {(trim - 63.5) * LSB_MV:.3f}")

    # the flag after each level's second decision
    starts = STAIR_START + STAIR_STEP * np.arange(STAIR_LEVELS)
    levels = np.array([value_at(time, record["v(qy,qx_switch)"], t + 0.9 * STAIR_STEP) for t in starts]) * 1e3
    flags = np.array([value_at(time, record["v(flag)"], t + 1.2 * STAIR_STEP) > vdd / 2 for t in starts])
    try:
        residual, wrong = switching_point(levels, flags.astype(int))
    except StaircaseError as error:
        # report the staircase's end, which fails the limit, rather than nothing
        edge = levels.max() if not flags.any() else levels.min()
        print(f"note: {error}")
        residual, wrong = edge + np.sign(edge) * 0.5 * (levels[1] - levels[0]), 0
    print(f"residual_mv = {residual:.3f}")
    print(f"stray_decisions = {wrong}")


if __name__ == "__main__":
    main()
