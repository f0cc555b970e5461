#!/usr/bin/env python3
"""Flow bench: ctrl_core through the stock ORFS flow, its routing checks and sign-off timing."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ORFS = ROOT / "flow/orfs"
DESIGN = "ihp-sg13g2/ctrl_core/base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CHECK_SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) \d+ .*$", re.MULTILINE)


class FlowError(Exception):
    pass


def one_number(pattern, text, what, last=False):
    """The number of the first (or last) match, or FlowError if there is none."""
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise FlowError(f"no {what} found")
    return float(matches[-1] if last else matches[0])


def route_violations(log, report):
    """DRC count of the detailed router: its last log line, checked against its report."""
    count = int(one_number(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log,
                           "violation count in the detailed route log", last=True))
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the route log gives {count} violations and its report lists {listed}")
    return count


def antenna_violations(log):
    """Nets that break an antenna rule, from the last check_antennas in a log."""
    return int(one_number(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log,
                          "antenna net count", last=True))


def timing(log, corner):
    """Setup and hold slack in ns from one corner's STA log, or FlowError for a constraint hole."""
    if f"sta corner = {corner}" not in log:
        raise FlowError(f"the STA log is not of the {corner} corner")
    holes = CHECK_SETUP_WARNING.findall(log)
    if holes:
        raise FlowError(f"check_setup at {corner}: " + "; ".join(holes))
    setup = one_number(r"^sta setup_slack_ns = (\S+)\s*$", log, f"setup slack at {corner}")
    hold = one_number(r"^sta hold_slack_ns = (\S+)\s*$", log, f"hold slack at {corner}")
    return setup, hold


def electrical_violations(log):
    """Pins over Liberty's or the SDC's slew, capacitance or fanout limits in one STA log."""
    match = re.search(r"^sta electrical begin$(.*?)^sta electrical end$", log, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError("no electrical check in the STA log")
    return len(re.findall(r"\(VIOLATED\)", match.group(1)))


def gds_items(lyrdb):
    """Items of the platform's KLayout DRC as (local, density), as density is judged on the chip."""
    descriptions = dict(re.findall(
        r"<category>\s*<name>(.*?)</name>\s*<description>(.*?)</description>", lyrdb, re.S))
    if "<items>" not in lyrdb:
        raise FlowError("the KLayout DRC report has no item list")
    local = density = 0
    for category in re.findall(r"<item>.*?<category>'?(.*?)'?</category>", lyrdb, re.S):
        if category not in descriptions:
            raise FlowError(f"the KLayout DRC report lists an unknown rule {category}")
        if re.search(r"density|coverage", descriptions[category], re.IGNORECASE):
            density += 1
        else:
            local += 1
    return local, density


def openroad(script, log_path, **environment):
    result = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
        env={**os.environ, **environment}, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad {script.name} exited {result.returncode}, see {log_path}")
    return result.stdout


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def main():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME must point at the ORFS flow folder")
    folder = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"
    start = time.monotonic()
    subprocess.run(["bash", str(ROOT / "flow/run_orfs.sh"), str(folder)], check=True)
    minutes = (time.monotonic() - start) / 60

    results = folder / "results" / DESIGN
    reports = folder / "reports" / DESIGN
    logs = folder / "logs" / DESIGN
    platform = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2"

    # routing DRC and antennas
    route_log = read(logs / "5_2_route.log")
    drc = route_violations(route_log, read(reports / "5_route_drc.rpt"))
    read(reports / "drt_antennas.log")
    antenna_violations(route_log)

    # Fill comes after routing, so the antennas are counted again on the final database.
    antennas = antenna_violations(openroad(ORFS / "antennas.tcl", folder / "antennas.log",
                                           CHECK_ODB=str(results / "6_final.odb")))

    # KLayout DRC of the final GDS
    local, density = gds_items(read(reports / "6_drc.lyrdb"))

    # timing, one corner a session
    slacks, electrical = {}, {}
    for corner, liberty in LIBERTY.items():
        log = openroad(ORFS / "sta.tcl", folder / f"sta_{corner}.log",
                       STA_CORNER=corner,
                       STA_LIBERTY=str(platform / "lib" / liberty),
                       STA_ODB=str(results / "6_final.odb"),
                       STA_SPEF=str(results / "6_final.spef"),
                       STA_SDC=str(ORFS / "constraint.sdc"))
        slacks[corner] = timing(log, corner)
        electrical[corner] = electrical_violations(log)

    print(f"routing_drc = {drc}")
    print(f"antenna_nets = {antennas}")
    print(f"violations = {drc + antennas}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup}")
        print(f"hold_slack_{corner}_ns = {hold}")
    print(f"setup_slack_ns = {min(setup for setup, hold in slacks.values())}")
    print(f"hold_slack_ns = {min(hold for setup, hold in slacks.values())}")
    print(f"electrical_violations = {sum(electrical.values())}")
    print(f"gds_drc_local = {local}")
    print(f"gds_drc_density = {density}")
    print(f"run_minutes = {minutes:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, subprocess.CalledProcessError) as error:
        sys.exit(f"flow bench: {error}")
