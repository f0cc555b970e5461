#!/usr/bin/env python3
"""One wake-and-decide at the run's temperature, code from DECIDE_CODE."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from trip import IB_MODES, Channel  # noqa: E402

from measure import die  # noqa: E402


def main():
    code = int(os.environ.get("DECIDE_CODE", "0"))
    if not 0 <= code <= 15:
        sys.exit(f"DECIDE_CODE must be 0 to 15, not {code}")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    ib = os.environ.get("DECIDE_IB", "reference")
    if ib not in IB_MODES:
        sys.exit(f"DECIDE_IB must be one of {', '.join(IB_MODES)}, not {ib}")

    channel = Channel(ib)
    result = channel.measure(code, temperature)
    print(f"ib_open = {int(ib == 'open')}")
    print(f"ib_ua = {result['ib_ua']:.3f}")
    print(f"code = {code}")
    print(f"temp_c = {temperature:g}")
    print(f"flag = {int(result['flag'])}")
    print(f"fault = {int(result['fault'])}")
    print(f"t_valid_us = {result['t_valid'] * 1e6:.3f}")
    print(f"trim = {result['trim']}")
    print(f"ratio = {result['ratio']}")
    for label, value in die.scaled(channel.die()).items():
        print(f"die_{label} = {value:.7g}")


if __name__ == "__main__":
    main()
