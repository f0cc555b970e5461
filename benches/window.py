#!/usr/bin/env python3
"""Wake-and-decide on both sides of the trip window at codes 0 and 15."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from trip import Channel  # noqa: E402

from measure import die  # noqa: E402

# (code, junction temperature): the flag expected
# Code 0 must not flag below 50 C and must trip by 55 C; code 15 must trip
# between 105 and 115 C, the last only a bracket above the junction range.
POINTS = {(0, 49.5): False, (0, 55.0): True, (15, 105.0): False, (15, 115.0): True}
WORKERS = 4


def wrong_decisions(results):
    """Runs that faulted or gave another flag than POINTS expects."""
    if set(results) != set(POINTS):
        raise ValueError(f"runs {sorted(results)} are not the window's {sorted(POINTS)}")
    return [point for point, result in results.items() if result["fault"] or result["flag"] != POINTS[point]]


def main():
    channel = Channel()
    workers = max(1, min(WORKERS, len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(workers) as pool:
        results = dict(zip(POINTS, pool.map(lambda point: channel.measure(*point), POINTS)))

    for (code, temperature), result in results.items():
        print(f"run code {code} at {temperature:g} C: flag {int(result['flag'])}, fault {int(result['fault'])}, "
              f"trim {result['trim']}, ratio {result['ratio']}, valid {result['t_valid'] * 1e6:.3f} us after en")

    wrong = wrong_decisions(results)
    print(f"faults = {sum(int(result['fault']) for result in results.values())}")
    print(f"wrong_decisions = {len(wrong)}")
    print(f"t_valid_us = {max(result['t_valid'] for result in results.values()) * 1e6:.3f}")
    for label, value in die.scaled(channel.die()).items():
        print(f"die_{label} = {value:.7g}")


if __name__ == "__main__":
    main()
