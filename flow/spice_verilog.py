#!/usr/bin/env python3
"""Write ctrl's kit-cell SPICE netlist as a gate-level Verilog netlist of kit cells.

The supply bench simulates build/ctrl/ctrl.spice. The logic bench runs this
translation of the same file in Icarus with the kit's Verilog cell models, so a
slip in the kit-cell netlist or in its top-level wiring shows up in seconds.
"""
import argparse
import re
import sys
from pathlib import Path

from netlist_spice import kit_ports as kit_spice_ports

SUPPLIES = {"vdd", "vss", "vdd_logic"}
KEYWORDS = {"always", "assign", "begin", "buf", "case", "default", "end", "for", "if", "initial", "inout",
            "input", "logic", "module", "nand", "nor", "not", "or", "and", "output", "reg", "wire", "xor"}


class NetlistError(ValueError):
    pass


def spice_lines(text):
    """Logical lines, continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with no line before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, [(instance, nodes, cell)])} of every .subckt in text."""
    found, current = {}, None
    for line in spice_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f".subckt {fields[1]} inside .subckt {current}")
            current = fields[1]
            found[current] = (fields[2:], [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(f".ends with no .subckt: {line}")
            current = None
        elif current is None:
            raise NetlistError(f"line outside a subcircuit: {line}")
        elif keyword.startswith("x"):
            found[current][1].append((fields[0], fields[1:-1], fields[-1]))
        elif keyword.startswith("c") and len(fields) == 4:
            continue  # wire capacitance, no logic
        else:
            raise NetlistError(f"unparsed line in {current}: {line}")
    if current:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def kit_verilog_directions(text):
    """{cell: {pin: 'input' or 'output'}} from the kit's Verilog models."""
    directions = {}
    for name, body in re.findall(r"^\s*module\s+(\w+)\s*\(.*?\);(.*?)^\s*endmodule", text, re.S | re.M):
        pins = {}
        for direction, names in re.findall(r"^\s*(input|output)\s+([^;]+);", body, re.M):
            for pin in names.split(","):
                pins[pin.strip()] = direction
        directions[name] = pins
    return directions


def parameter_defaults(rtl_text):
    return dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", rtl_text))


def bus_ports(ports):
    """Ports in order, bits name0..nameN gathered as (name, width); others as (name, 0)."""
    bits = {}
    for port in ports:
        match = re.fullmatch(r"([a-z_]+?)(\d+)", port)
        if match:
            bits.setdefault(match.group(1), []).append(int(match.group(2)))
    grouped, seen = [], set()
    for port in ports:
        match = re.fullmatch(r"([a-z_]+?)(\d+)", port)
        if match and sorted(bits[match.group(1)]) == list(range(len(bits[match.group(1)]))) \
                and match.group(1) not in ports:
            base = match.group(1)
            if base not in seen:
                seen.add(base)
                grouped.append((base, len(bits[base])))
        else:
            grouped.append((port, 0))
    return grouped


def translate(netlist, kit_ports, kit_pins, parameters, top):
    circuits = subcircuits(netlist)
    if top not in circuits:
        raise NetlistError(f"no .subckt {top} in the netlist")

    def escaped(name):
        return name if re.fullmatch(r"[A-Za-z_]\w*", name) and name not in KEYWORDS else f"\\{name} "

    # port directions, parts first
    directions = {}

    def module_directions(name, stack=()):
        if name in directions:
            return directions[name]
        if name in stack:
            raise NetlistError(f"{name} contains itself")
        ports, instances = circuits[name]
        driven = set()
        for instance, nodes, cell in instances:
            if cell in circuits:
                pins = dict(zip(circuits[cell][0], module_directions(cell, stack + (name,))))
                pin_names = circuits[cell][0]
            elif cell in kit_ports:
                pins = kit_pins.get(cell)
                if pins is None:
                    raise NetlistError(f"{cell} has no Verilog model in the kit")
                pin_names = kit_ports[cell]
            else:
                raise NetlistError(f"{instance} in {name}: unknown cell {cell}")
            if len(nodes) != len(pin_names):
                raise NetlistError(f"{instance} in {name}: {len(nodes)} nodes for {len(pin_names)} pins of {cell}")
            for pin, node in zip(pin_names, nodes):
                if pins.get(pin) == "output":
                    driven.add(node)
        directions[name] = ["output" if port in driven else "input" for port in ports]
        return directions[name]

    out = [f"// {top} as kit cells, written by flow/spice_verilog.py from its SPICE netlist; do not edit",
           "`timescale 1ns/1ps", ""]
    for name in circuits:
        ports, instances = circuits[name]
        kinds = module_directions(name)
        logic_ports = [(port, kind) for port, kind in zip(ports, kinds) if port not in SUPPLIES]
        body = []
        wires = set()
        for instance, nodes, cell in instances:
            if cell in circuits:
                pin_names, skip = circuits[cell][0], SUPPLIES
            else:
                pin_names, skip = kit_ports[cell], {"VDD", "VSS"}
            connections = []
            for pin, node in zip(pin_names, nodes):
                if pin in skip:
                    if node not in SUPPLIES:
                        raise NetlistError(f"{instance} in {name}: supply pin {pin} on {node}")
                    continue
                if node in SUPPLIES:
                    raise NetlistError(f"{instance} in {name}: pin {pin} on supply {node}")
                wires.add(node)
                connections.append(f".{pin}({escaped(node)})")
            body.append(f"    {cell} {escaped(instance)} ({', '.join(connections)});")
        wires -= {port for port, _ in logic_ports}

        if name == top:
            out += top_module(name, logic_ports, parameters)
        else:
            out.append(f"module {name} (")
            out.append(",\n".join(f"    {kind} wire {escaped(port)}" for port, kind in logic_ports))
            out.append(");")
        out += [f"    wire {escaped(wire)};" for wire in sorted(wires)]
        out += body
        out += ["endmodule", ""]
    return "\n".join(out)


def top_module(name, logic_ports, parameters):
    """The top with the RTL's bus ports, each bit given its SPICE name inside."""
    kinds = dict(logic_ports)
    grouped = bus_ports([port for port, _ in logic_ports])
    if parameters:
        lines = [f"module {name} #("]
        lines.append(",\n".join(f"    parameter int {key} = {value}" for key, value in parameters.items()))
        lines.append(") (")
    else:
        lines = [f"module {name} ("]
    declarations = []
    for port, width in grouped:
        kind = kinds[f"{port}0"] if width else kinds[port]
        if width and any(kinds[f"{port}{bit}"] != kind for bit in range(width)):
            raise NetlistError(f"bits of {port} differ in direction")
        declarations.append(f"    {kind} wire {f'[{width - 1}:0] ' if width else ''}{port}")
    lines.append(",\n".join(declarations))
    lines.append(");")
    for port, width in grouped:
        for bit in range(width):
            if kinds[f"{port}{bit}"] == "input":
                lines.append(f"    wire {port}{bit} = {port}[{bit}];")
            else:
                lines.append(f"    wire {port}{bit};")
                lines.append(f"    assign {port}[{bit}] = {port}{bit};")

    # the netlist was synthesised with the RTL's defaults and holds no other value
    for key, value in parameters.items():
        lines.append(f"    initial if ({key} != {value}) "
                     f"$fatal(1, \"{name}: the kit-cell netlist has {key} = {value}\");")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("kit_verilog")
    parser.add_argument("output")
    parser.add_argument("--top", default="ctrl")
    parser.add_argument("--parameters-from", help="RTL file whose parameter defaults the netlist was synthesised with")
    args = parser.parse_args(argv)

    parameters = parameter_defaults(Path(args.parameters_from).read_text()) if args.parameters_from else {}
    try:
        text = translate(Path(args.netlist).read_text(), kit_spice_ports(args.kit_spice),
                         kit_verilog_directions(Path(args.kit_verilog).read_text()), parameters, args.top)
    except NetlistError as error:
        sys.exit(f"{args.netlist}: {error}")
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
