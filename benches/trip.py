#!/usr/bin/env python3
"""Trip temperatures at codes 0 and 15 by bisection on wake-and-decide runs."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import die, ngspice  # noqa: E402
from measure.bisection import bisect_trip  # noqa: E402
from measure.records import RecordError, crossings, read_wrdata, value_at, worst  # noqa: E402

# code: (programmed threshold, bracket about the aim)
CODES = {0: (50.0, (50.5, 54.5)), 15: (110.0, (108.0, 112.0))}
COOL_CHECKS = (-20.0, 49.5)
RESOLUTION = 0.5

# Starting points near each trip, on the 0.5 C grid of the aim brackets: the trips
# of the clean-clone run of 3b9b9b2 moved by the settled searches and the rs_half
# change of 5785b8d, where the CI run of 5785b8d, stopped before its end, had
# reached each bracket. The search starts from that bracket and, where the trip
# has moved, widens it in steps of 0.5 C that double, so it ends in the grid cell
# that the aim bracket would give, in fewer runs.
LAST_TRIPS = {
    ("tt", 1.2): {0: 52.25, 15: 108.75},
    ("ss_cold", 1.08): {0: 51.75, 15: 110.75},
    ("ss_cold", 1.32): {0: 51.25, 15: 108.75},
    ("ff_hot", 1.32): {0: 53.25, 15: 110.75},
    ("ff_hot", 1.08): {0: 53.75, 15: 111.75},
}
WORKERS = 4
# gmin of a run's tries: ngspice's default (1e-12 S), then 1e-10 S where that fails
GMIN_TRIES = (None, "1e-10")
T_STOP = 3.2e-6
# inner nodes read at the decision: the strobe and the buffered DAC bits
STROBE = "v(xdut.xchannel.strobe)"
RATIO_BITS = [f"v(xdut.xchannel.tr{bit})" for bit in range(7)]
DIE_PREFIX = "xdut.xchannel."
INCLUDES = ["cells/duithermtrip.spice", "benches/lib/ctrl_rtl.spice",
            "benches/lib/reference.spice"]

# ib pin modes and the SoC replica's stretch in each; a partly open pin passes 40% of ib
IB_MODES = {"reference": 1.0, "open": 1.0, "partial": 2.5}
# what the SoC's source may hang on the ib pin, in F, from TRIP_IB_CAP; the codes from TRIP_CODES
IB_CAP = os.environ.get("TRIP_IB_CAP")


class Channel:
    """Writes and runs one wake-and-decide deck for a code and a temperature."""

    def __init__(self, ib="reference", ib_cap=None):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.header = re.sub(r"(?im)^\s*\.temp\b.*$", "", header)
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        self.body = (ROOT / "benches/lib/decide.cir").read_text()
        if ib not in IB_MODES:
            raise ValueError(f"ib mode {ib} is not one of {', '.join(IB_MODES)}")
        self.stretch = IB_MODES[ib]
        if ib == "open":
            # the SoC reference runs into its own load and the pin sees 1 GOhm only
            wired = "vsense_ib ib_pin ib 0\n"
            assert wired in self.body, "decide.cir no longer wires the pin as expected"
            self.body = self.body.replace(wired, "rload ib_pin 0 10k\nvsense_ib ib_float ib 0\nropen ib_float 0 1g\n")
        if ib_cap is not None:
            wired = "vsense_ib ib_pin ib 0\n"
            assert wired in self.body, "decide.cir no longer wires the pin as expected"
            if not re.fullmatch(r"\d+(\.\d+)?[fp]", ib_cap):
                raise ValueError(f"ib pin capacitance {ib_cap} is not a number of fF or pF, such as 1p")
            self.body = self.body.replace(wired, f"{wired}cpin_source ib 0 {ib_cap}\n")
        self.ib_errors = []
        self.probes = die.probes(self.netlist, DIE_PREFIX)
        self.dies = {}

    def deck(self, code, temperature):
        lines = [f"* trip run, code {code}, {temperature} C", self.header, f".temp {temperature}",
                 f".param replica_stretch={self.stretch}", self.netlist,
                 f".include {ngspice.KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
        # inlined, so that $ROOT in the RTL model line is filled in too
        lines += [(ROOT / name).read_text() for name in INCLUDES]
        for bit in range(4):
            level = self.vdd if (code >> bit) & 1 else 0.0
            lines.append(f"vcode{bit} code{bit}_src 0 {level}")
        # after the analyses, since an npn unit's area reads 0 before the first one where the kit leaves it unset
        body = self.body.split(".endc\n")
        if len(body) != 2:
            raise RuntimeError("decide.cir must have exactly one .endc line")
        body = body[0] + "\n".join(die.control_lines(self.probes)) + "\n.endc\n" + body[1]
        text = "\n".join(lines) + "\n" + body
        return text.replace("$ROOT", str(ROOT))

    def measure(self, code, temperature):
        # The transient's operating point can fail on an npn unit, as the run at code 15,
        # 110.5 C, ff_hot and 1.08 V did with keep-alive units in the trim DAC; another gmin
        # takes another path to it. The run's folder keeps the failed log, and the figures
        # come from the second try.
        tries = ngspice.run_until_solved(self.folder / f"code{code}_{temperature:+.2f}C",
                                         self.deck(code, temperature), GMIN_TRIES)
        for (place, _, failures), (_, gmin, _) in zip(tries, tries[1:]):
            print(f"{place.name}: {failures[0].strip()}; run again with gmin {gmin} S", flush=True)
        run, _, errors = tries[-1]
        if errors:
            raise RuntimeError(f"ngspice error in {run}: {errors[0]}")

        result = read_decision(run / "decide.txt", self.vdd)
        self.dies[run] = die.read((run / "run.log").read_text(), self.probes)
        return {**result, "run": run}

    def decide(self, code, temperature):
        result = self.measure(code, temperature)
        if result["fault"]:
            raise RuntimeError(f"{result['run']}: calibration fault, no decision")
        self.ib_errors.append(result["ib_error_pct"])
        print(f"run code {code} at {temperature:.2f} C: flag {int(result['flag'])}, "
              f"valid {result['t_valid'] * 1e6:.3f} us after en, trim {result['trim']}, "
              f"ratio {result['ratio']}", flush=True)
        return result["flag"]

    def die(self):
        """The die that every run so far drew; runs of one sample that drew others fail."""
        if not self.dies:
            raise RuntimeError("no run has been read")
        (first, reference), *others = sorted(self.dies.items())
        for run, values in others:
            differ = die.differences(reference, values)
            if differ:
                raise RuntimeError(f"{run} drew another die than {first}: {', '.join(differ)}")
        return reference


def read_decision(path, vdd):
    """Flag, fault, trim, ratio code, wake time and ib copy error of one wake-and-decide record."""
    names = ["v(en)", "v(valid)", "v(flag)", "v(fault)", "i(vsense_ib)", "i(v.xref.vsense)"]
    names += [f"v(trim{bit})" for bit in range(7)] + [STROBE] + RATIO_BITS
    record = read_wrdata(path, names, t_end=T_STOP)
    time = record["time"]
    level = vdd / 2
    rises = crossings(time, record["v(valid)"], level, "rise")
    if len(rises) != 1:
        raise RecordError(f"{path}: valid rose {len(rises)} times, expected once")
    enable = crossings(time, record["v(en)"], level, "rise")
    if len(enable) != 1:
        raise RecordError(f"{path}: en rose {len(enable)} times, expected once")
    when = rises[0] + 5e-9

    # the decision is the last strobe before valid, and the DAC holds the ratio code through it
    strobes = crossings(time, record[STROBE], level, "rise")
    strobes = strobes[strobes < rises[0]]
    if len(strobes) == 0:
        raise RecordError(f"{path}: no strobe before valid")
    ratio = sum(1 << bit for bit, name in enumerate(RATIO_BITS) if value_at(time, record[name], strobes[-1]) > level)

    replica = value_at(time, record["i(v.xref.vsense)"], rises[0] - 100e-9)
    pin = value_at(time, record["i(vsense_ib)"], rises[0] - 100e-9)
    trim = sum(1 << bit for bit in range(7) if value_at(time, record[f"v(trim{bit})"], when) > level)
    return {
        "flag": value_at(time, record["v(flag)"], when) > level,
        "fault": value_at(time, record["v(fault)"], when) > level,
        "t_valid": rises[0] - enable[0],
        "trim": trim,
        "ratio": ratio,
        "ib_error_pct": 100.0 * (pin - replica) / replica,
        "ib_ua": pin * 1e6,
    }


def starting_brackets(corner, vdd):
    """({code: bracket}, {code: widening step}) for a corner and supply."""
    last = next((trips for (name, level), trips in LAST_TRIPS.items()
                 if name == corner and abs(level - vdd) < 1e-6), None)
    if last is None:
        return {code: bracket for code, (_, bracket) in CODES.items()}, {code: 4.0 for code in CODES}
    half = 0.5 * RESOLUTION
    return ({code: (last[code] - half, last[code] + half) for code in CODES},
            {code: RESOLUTION for code in CODES})


def chosen_codes():
    """The codes of CODES named in TRIP_CODES (comma-separated), or all of them."""
    names = os.environ.get("TRIP_CODES")
    if not names:
        return dict(CODES)
    codes = [int(name) for name in names.split(",")]
    unknown = [code for code in codes if code not in CODES]
    if unknown:
        raise ValueError(f"TRIP_CODES names {unknown}, not among {sorted(CODES)}")
    return {code: CODES[code] for code in codes}


def main():
    channel = Channel(ib_cap=IB_CAP)
    codes = chosen_codes()
    # Four runs at a time, so the cool checks and the bracket ends take two rounds.
    # signoff starts every run of the check at once, and all share the cores.
    workers = max(1, min(WORKERS, len(os.sched_getaffinity(0))))

    brackets, steps = starting_brackets(os.environ["SIGNOFF_CORNER"], channel.vdd)

    # cool checks and bracket ends together
    first = [(code, t) for code in codes for t in COOL_CHECKS]
    first += [(code, t) for code in codes for t in brackets[code]]
    with ThreadPoolExecutor(workers) as pool:
        results = dict(zip(first, pool.map(lambda job: channel.decide(*job), first)))

    def search(code):
        return bisect_trip(lambda t: results[(code, t)] if (code, t) in results else channel.decide(code, t),
                           brackets[code], resolution=RESOLUTION, step=steps[code])

    with ThreadPoolExecutor(len(codes)) as pool:
        trips = dict(zip(codes, pool.map(search, codes)))

    errors = []
    for code, trip in trips.items():
        error = trip.temperature - codes[code][0]
        errors.append(error)
        print(f"trip_code{code}_c = {trip.temperature:.3f}")
        print(f"error_code{code}_c = {error:.3f}")

    false_flags = sum(results[(code, t)] for code in codes for t in COOL_CHECKS)
    if 0 in trips:
        false_flags += int(trips[0].temperature < 50.0)

    print(f"error_c = {worst(errors):.3f}")
    print(f"false_flags = {false_flags}")
    print(f"ib_error_pct = {worst(channel.ib_errors):.4f}")
    for label, value in die.scaled(channel.die()).items():
        print(f"die_{label} = {value:.7g}")


if __name__ == "__main__":
    main()
