#!/usr/bin/env python3
"""Write the synthesised ctrl as a SPICE subcircuit of kit cells."""
import re
import sys
from pathlib import Path

# the channel's port order for ctrl, shared with the RTL stand-in
PORTS = (["clk", "en", "rst_n"] + [f"code{i}" for i in range(4)] + ["tmode", "dec", "ib_ok", "pd", "cal", "thr_on"]
         + [f"code_q{i}" for i in range(4)] + [f"trim{i}" for i in range(7)]
         + ["half", "strobe", "flag", "valid", "fault"])


def kit_ports(spice_library):
    ports = {}
    for line in Path(spice_library).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def node_name(text):
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:]
    match = re.fullmatch(r"(.+?)\s*\[(\d+)\]", text)
    if match:
        base, bit = match.groups()
        base = base.strip()
        text = f"{base}{bit}" if base in ("code", "code_q", "trim") else f"{base}_{bit}"
    if text in ("1'h0", "1'b0"):
        return "vss"
    if text in ("1'h1", "1'b1"):
        return "vdd"
    if re.search(r"'[hbd]", text):
        raise ValueError(f"constant wider than one bit: {text}")
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def parse(verilog):
    text = re.sub(r"/\*.*?\*/", "", verilog, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    body = text[text.index(";") + 1:text.rindex("endmodule")]
    instances, aliases = [], []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement or statement.split()[0] in ("input", "output", "wire", "inout"):
            continue
        if statement.startswith("assign "):
            left, right = statement[len("assign "):].split("=", 1)
            aliases.append((node_name(left), node_name(right)))
            continue
        match = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement)
        if not match:
            raise ValueError(f"unparsed statement: {statement}")
        cell, name, pins = match.groups()
        connections = dict(
            (pin, node_name(net)) for pin, net in re.findall(r"\.(\w+)\s*\(\s*((?:\\\S+\s)?[^()]*?)\s*\)", pins))
        instances.append((cell, name, connections))
    return instances, aliases


def main(verilog_path, spice_library, out_path):
    ports = kit_ports(spice_library)
    instances, aliases = parse(Path(verilog_path).read_text())

    # merge assigned nets, keeping port names
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if b in PORTS and a in PORTS:
            raise ValueError(f"two ports joined: {a} {b}")
        if a in PORTS or a in ("vdd", "vss"):
            parent[b] = a
        else:
            parent[a] = b

    lines = ["* ctrl as kit cells, written by flow/netlist_spice.py from the Yosys netlist",
             ".subckt ctrl " + " ".join(PORTS) + " vdd vss"]
    for cell, name, connections in instances:
        if cell not in ports:
            raise ValueError(f"cell not in the kit's SPICE: {cell}")
        nodes = []
        for pin in ports[cell]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin.lower())
            elif pin in connections:
                nodes.append(find(connections[pin]))
            else:
                nodes.append(f"nc_{name.strip('_')}_{pin}")
        lines.append(f"x{re.sub(r'[^A-Za-z0-9_]', '_', name)} " + " ".join(nodes) + f" {cell}")
    lines.append(".ends ctrl")
    Path(out_path).write_text("\n".join(lines) + "\n")
    print(f"{len(instances)} cells written to {out_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: netlist_spice.py NETLIST.v KIT.spice OUT.spice")
    main(*sys.argv[1:])
