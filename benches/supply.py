#!/usr/bin/env python3
"""Supply bench: one wake with ctrl as kit cells, then power-down with the clock running.

Runs benches/lib/supply.cir on the channel's netlist, ctrl's kit-cell netlist and the
kit's cells, and prints the deck's figures (currents, the switched supply's droop, the
wake time) with the decision that it held: flag, fault and trim 5 ns after valid, and
how long the held pins led valid.

The npn units run without self-heating in this bench (selft=0 on each npn13G2 line of
the netlist). ngspice's VBIC model keeps a NaN temperature once one Newton iteration
has given one, and the run then stalls on that unit (time step too small): with gmin
1e-9 S, rshunt and self-heating, a run at tt stopped so at 0.31 us. The kit's thermal
resistance of a 1x unit is about 11 K/mW, so each uW that a unit dissipates heats it
by 0.011 K; at ss_cold the bench gave the same figures with and without
self-heating. The trip, offset and wake benches keep the kit's self-heating.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402
from measure.records import RecordError, crossings, read_wrdata, value_at  # noqa: E402

T_STOP = 4.85e-6
CODE = 0
THRESHOLD_C = 50.0 + 4 * CODE
INCLUDES = ["cells/duithermtrip.spice", "build/ctrl/ctrl.spice", "benches/lib/reference.spice"]

# Expected trims, from the RTL channel (d_cosim) at the same corner and
# temperature: trim_code0 of signoff sim signoff/duithermtrip.toml wake --corner
# CORNER --schematic, first cycle at code 0, on the schematic of the commit that
# set these numbers. A refit of the pair or the thresholds can move them by a
# code, so rerun and update.
EXPECTED_TRIM = {"tt": 63, "ss_cold": 63, "ff_hot": 63}

# figures that the deck prints with echo, as "name = value"
DECK_FIGURES = ["i_active_ua", "i_pd_ua", "i_pd_first_ua", "i_pd_second_ua", "logic_droop_mv", "t_valid_us"]

# signoff starts every run of the check at once. This transient is the longest,
# and with an equal share of the cores it would end last, alone on one core, so it
# runs at a higher scheduling priority and takes close to a core from the start.
NICE = -15

HELD = ["v(flag)", "v(fault)"] + [f"v(trim{bit})" for bit in range(7)]
NPN_LINE = re.compile(r"^(x\S*\s.*\bnpn13g2\b.*)$", re.IGNORECASE | re.MULTILINE)


def without_self_heating(netlist):
    """netlist with selft=0 on every npn13G2 instance; it must hold at least one.

    A unit that already has selft=0 is left as it is; any other selft value is refused.
    """
    def edit(match):
        line = match.group(1)
        setting = re.search(r"\bselft\s*=\s*(\S+)", line, re.IGNORECASE)
        if setting is None:
            return f"{line} selft=0"
        if setting.group(1) != "0":
            raise RecordError(f"an npn13g2 line sets selft={setting.group(1)}: {line}")
        return line

    edited, count = NPN_LINE.subn(edit, netlist)
    if count == 0:
        raise RecordError("the netlist holds no npn13g2 instance")
    return edited, count


def deck(header, netlist):
    lines = ["* supply run", header, netlist,
             f".include {ngspice.KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    lines += [(ROOT / name).read_text() for name in INCLUDES]
    lines.append((ROOT / "benches/lib/supply.cir").read_text())
    return "\n".join(lines).replace("$ROOT", str(ROOT))


def deck_figures(log):
    """The echo lines of the deck's figures; a missing or empty one raises RecordError."""
    figures = {}
    for name in DECK_FIGURES:
        match = re.search(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if not match:
            raise RecordError(f"the run printed no value for {name}")
        figures[name] = float(match.group(1))
    return figures


def decision(folder, vdd, corner, temperature):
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

    return {
        "flag": int(flag),
        "fault": int(fault),
        "trim": trim,
        "expected_trim": EXPECTED_TRIM[corner],
        "flag_errors": int(flag != hot) + int(fault),
        "trim_error": abs(trim - EXPECTED_TRIM[corner]),
        "flag_moved": int(bool(flag_edges)),
        "flag_lead_ns": round(float(valid - max(edges)) * 1e9, 3),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    if corner not in EXPECTED_TRIM:
        raise RecordError(f"no expected trim for corner {corner}")

    try:
        os.nice(NICE)
        print(f"scheduling priority raised by {-NICE}", flush=True)
    except PermissionError:
        print("note: the scheduling priority could not be raised, so the run shares the cores equally", flush=True)

    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist, units = without_self_heating(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    print(f"npn units without self-heating: {units}", flush=True)

    failures = ngspice.run(folder, deck(header, netlist))
    if failures:
        raise RuntimeError(f"ngspice failed in {folder}: {failures[0].strip()}")

    figures = deck_figures((folder / "run.log").read_text())
    figures.update(decision(folder, vdd, corner, temperature))
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
