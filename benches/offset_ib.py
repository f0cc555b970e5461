#!/usr/bin/env python3
"""The offset testbench with a capacitance from OFFSET_IB_CAP on the ib pin."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402

INCLUDE = re.compile(r"^\.include \$ROOT/(\S+)$", re.MULTILINE)
SOURCE = "xref vref ib vddref ibref\n"


def deck(cap):
    """benches/offset.sp with its includes inlined and cap from the ib pin to ground."""
    if not re.fullmatch(r"\d+(\.\d+)?[fp]", cap):
        raise ValueError(f"ib pin capacitance {cap} is not a number of fF or pF, such as 1p")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    title, _, body = (ROOT / "benches/offset.sp").read_text().partition("\n")
    includes = INCLUDE.findall(body)
    if not includes or SOURCE not in body:
        raise RuntimeError("benches/offset.sp no longer includes its cells or wires ib as expected")
    body = INCLUDE.sub("", body).replace(SOURCE, f"{SOURCE}cpin_source ib 0 {cap}\n")
    lines = [f"{title}, {cap} on ib", header, netlist,
             f".include {ngspice.KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    lines += [(ROOT / name).read_text() for name in includes]
    return ("\n".join(lines) + "\n" + body).replace("$ROOT", str(ROOT))


def main():
    cap = os.environ.get("OFFSET_IB_CAP")
    if not cap:
        sys.exit("OFFSET_IB_CAP must name the ib pin capacitance, such as 1p")
    folder = Path(os.environ["SIGNOFF_DIR"])
    failures = ngspice.run(folder, deck(cap))
    if failures:
        sys.exit(f"ngspice failed in {folder}: {failures[0]}")
    result = subprocess.run([sys.executable, str(ROOT / "benches/offset_post.py")], cwd=folder)
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
