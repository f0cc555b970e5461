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

    decide_record()


def levels(time, changes, bit):
    """A DAC or trim bit from [(time, code)], each change a 10 ns ramp centred on its time."""
    value = np.zeros_like(time)
    for start, code in changes:
        target = VDD * ((code >> bit) & 1)
        share = np.clip((time - (start - 5e-9)) / 10e-9, 0.0, 1.0)
        value = value + share * (target - value)
    return value


def decide_record():
    # One wake on a 10 ns grid to 3.2 us. en and valid cross 0.6 V at 0.1 and 2.4 us,
    # so the wake takes 2.3 us. The strobe rises through 0.6 V at 0.5, 1.0, 1.5, 2.0
    # and 2.3 us and once more after valid at 2.7 us. The DAC steps to 100 at 1.9 us,
    # to the ratio code 89 at 2.15 us and to 5 at 2.5 us, so the decision at 2.3 us
    # reads 89, an earlier strobe 100 and a later one 5. The trim pins show 70 from
    # 1.2 us, flag rises at 2.35 us, fault stays low, and the pin's current is 0.05%
    # above the replica's.
    time = np.round(np.arange(0.0, 3.2e-6 + 1e-12, 10e-9), 12)
    columns = {"time": time}
    columns["v(en)"] = ramp(time, 0.09e-6, 20e-9)
    columns["v(valid)"] = ramp(time, 2.39e-6, 20e-9)
    columns["v(flag)"] = ramp(time, 2.34e-6, 20e-9)
    columns["v(fault)"] = np.zeros_like(time)
    columns["i(vsense_ib)"] = np.full_like(time, 10.005e-6)
    columns["i(v.xref.vsense)"] = np.full_like(time, 10.0e-6)
    for bit in range(7):
        columns[f"v(trim{bit})"] = levels(time, [(1.2e-6, 70)], bit)
    strobe = np.zeros_like(time)
    for rise in (0.5e-6, 1.0e-6, 1.5e-6, 2.0e-6, 2.3e-6, 2.7e-6):
        strobe += ramp(time, rise - 10e-9, 20e-9) - ramp(time, rise + 40e-9, 20e-9)
    columns["v(xdut.xchannel.strobe)"] = strobe
    for bit in range(7):
        columns[f"v(xdut.xchannel.tr{bit})"] = levels(time, [(0.3e-6, 64), (1.9e-6, 100), (2.15e-6, 89), (2.5e-6, 5)], bit)
    write("decide_record.txt", list(columns), np.column_stack(list(columns.values())))


if __name__ == "__main__":
    main()
