#!/usr/bin/env python3
"""Write the synthesised ctrl as a SPICE subcircuit of kit cells."""
import re
import sys
from pathlib import Path

def kit_ports(spice_library):
    ports = {}
    for line in Path(spice_library).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def node_name(text, buses=()):
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:]
    match = re.fullmatch(r"(.+?)\s*\[(\d+)\]", text)
    if match:
        base, bit = match.groups()
        base = base.strip()
        text = f"{base}{bit}" if base in buses else f"{base}_{bit}"
    if text in ("1'h0", "1'b0"):
        return "vss"
    if text in ("1'h1", "1'b1"):
        return "vdd"
    if re.search(r"'[hbd]", text):
        raise ValueError(f"constant wider than one bit: {text}")
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def module_ports(text):
    """Port names of the first module in port order, buses as name0, name1, ..."""
    header = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", text, re.S)
    if not header:
        raise ValueError("no module header in the netlist")
    widths = {}
    for direction, msb, lsb, name in re.findall(
            r"\b(input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*;", text):
        widths[name] = (int(msb), int(lsb)) if msb else None
    ports, buses = [], set()
    for name in (field.strip() for field in header.group(2).split(",")):
        if name not in widths:
            raise ValueError(f"port without a direction: {name}")
        if widths[name] is None:
            ports.append(name)
        else:
            msb, lsb = widths[name]
            buses.add(name)
            ports += [f"{name}{bit}" for bit in range(min(msb, lsb), max(msb, lsb) + 1)]
    return header.group(1), ports, buses


def parse(verilog):
    text = re.sub(r"/\*.*?\*/", "", verilog, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    module, ports, buses = module_ports(text)
    body = text[text.index(";") + 1:text.rindex("endmodule")]
    instances, aliases = [], []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement or statement.split()[0] in ("input", "output", "wire", "inout"):
            continue
        if statement.startswith("assign "):
            left, right = statement[len("assign "):].split("=", 1)
            aliases.append((node_name(left, buses), node_name(right, buses)))
            continue
        match = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement)
        if not match:
            raise ValueError(f"unparsed statement: {statement}")
        cell, name, pins = match.groups()
        connections = dict(
            (pin, node_name(net, buses))
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*((?:\\\S+\s)?[^()]*?)\s*\)", pins))
        instances.append((cell, name, connections))
    return module, ports, instances, aliases


def main(verilog_path, spice_library, out_path):
    ports = kit_ports(spice_library)
    module, ports_in_order, instances, aliases = parse(Path(verilog_path).read_text())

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
        if b in ports_in_order and a in ports_in_order:
            raise ValueError(f"two ports joined: {a} {b}")
        if a in ports_in_order or a in ("vdd", "vss"):
            parent[b] = a
        else:
            parent[a] = b

    lines = [f"* {module} as kit cells, written by flow/netlist_spice.py from the Yosys netlist",
             f".subckt {module} " + " ".join(ports_in_order) + " vdd vss"]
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
    lines.append(f".ends {module}")
    Path(out_path).write_text("\n".join(lines) + "\n")
    print(f"{len(instances)} cells written to {out_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: netlist_spice.py NETLIST.v KIT.spice OUT.spice")
    main(*sys.argv[1:])
