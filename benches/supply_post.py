#!/usr/bin/env python3
"""Decision of the kit-cell supply run: flag, fault and trim at valid, and how long the held pins led valid."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.records import RecordError, crossings, read_wrdata, value_at  # noqa: E402

T_STOP = 4.2e-6
CODE = 0
THRESHOLD_C = 50.0 + 4 * CODE

# Expected trims, from the RTL channel (d_cosim) at the same corner and
# temperature: signoff sim benches/main.toml decide --corner CORNER, with
# DECIDE_CODE=0, on the schematic of the commit that set these numbers. A refit
# of the pair or the thresholds can move them by a code, so rerun and update.
EXPECTED_TRIM = {"tt": 64, "ss_cold": 64, "ff_hot": 64}

HELD = ["v(flag)", "v(fault)"] + [f"v(trim{bit})" for bit in range(7)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    if corner not in EXPECTED_TRIM:
        raise RecordError(f"no expected trim for corner {corner}")

    record = read_wrdata(folder / "supply.txt", ["v(en)", "v(valid)"] + HELD, t_end=T_STOP)
    time = record["time"]
    level = vdd / 2

    enable = crossings(time, record["v(en)"], level, "rise")
    rises = crossings(time, record["v(valid)"], level, "rise")
    if len(enable) != 1 or len(rises) != 1:
        raise RecordError(f"en rose {len(enable)} and valid {len(rises)} times, expected once each")
    valid = rises[0]

    # decision 5 ns after valid
    when = valid + 5e-9
    flag = value_at(time, record["v(flag)"], when) > level
    fault = value_at(time, record["v(fault)"], when) > level
    trim = sum(1 << bit for bit in range(7) if value_at(time, record[f"v(trim{bit})"], when) > level)
    hot = temperature > THRESHOLD_C

    # Last edge of any held pin from en to 20 ns after valid. At 27 and -20 C
    # code 0 cannot flag, so there the edge is a trim pin's, through the same
    # latches; at 110 C it includes flag's own rise.
    edges = [edge for name in HELD for kind in ("rise", "fall")
             for edge in crossings(time, record[name], level, kind) if enable[0] < edge < valid + 20e-9]
    if not edges:
        raise RecordError("no held pin moved in the poll")
    flag_edges = [edge for kind in ("rise", "fall") for edge in crossings(time, record["v(flag)"], level, kind)
                  if enable[0] < edge < valid + 20e-9]

    print(f"flag = {int(flag)}")
    print(f"fault = {int(fault)}")
    print(f"trim = {trim}")
    print(f"expected_trim = {EXPECTED_TRIM[corner]}")
    print(f"flag_errors = {int(flag != hot) + int(fault)}")
    print(f"trim_error = {abs(trim - EXPECTED_TRIM[corner])}")
    print(f"flag_moved = {int(bool(flag_edges))}")
    print(f"flag_lead_ns = {(valid - max(edges)) * 1e9:.3f}")


if __name__ == "__main__":
    main()
