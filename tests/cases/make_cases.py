#!/usr/bin/env python3
"""Writes the synthetic records in tests/cases (run from the project root)."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.2


def ramp(time, start, width, rising=True):
    share = np.clip((time - start) / width, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def write(name, columns, rows):
    with open(HERE / name, "w") as out:
        out.write(" ".join(columns) + "\n")
        for row in rows:
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def main():
    # valid rises through 0.6 V at exactly 1.234 us (ramp from 1.184 us over 100 ns),
    # falls again at 3 us; flag is high from 1.1 us
    time = np.linspace(0.0, 4e-6, 401)
    valid = ramp(time, 1.184e-6, 100e-9) - (VDD - ramp(time, 3.0e-6, 100e-9, rising=False))
    flag = ramp(time, 1.1e-6, 10e-9)
    rows = np.column_stack([time, valid, flag])
    write("wake_record.txt", ["time", "v(valid)", "v(flag)"], rows)

    # the same record cut in the middle of a line
    text = (HERE / "wake_record.txt").read_text()
    (HERE / "wake_truncated.txt").write_text(text[: len(text) // 2 + 7])

    # one number garbled
    lines = text.splitlines()
    fields = lines[150].split()
    fields[1] = "1.2O0000000e+00"
    lines[150] = " ".join(fields)
    (HERE / "wake_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
