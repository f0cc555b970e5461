"""Device parameters that show which die a mismatch sample drew in a deck."""
import math
import re

# kit subcircuit: (device letter, device inside it, parameter that holds the draw)
KIT_DEVICES = {
    "npn13g2": ("q", "qnpn13g2", "area"),
    "sg13_lv_nmos": ("n", "nsg13_lv_nmos", "delvto"),
    "sg13_lv_pmos": ("n", "nsg13_lv_pmos", "delvto"),
    "rppd": ("n", "nr1", "nsmm_rsh"),
}

# the front end as the model's block runs and the channel both name it
BLOCKS = {"xbias": "bias", "xptat": "ptat_mirror", "xcore": "core"}

# the SoC's replica in benches/lib/reference.spice, always the first instance of a deck
REPLICA = "@n.xref.xreplica.nr1[nsmm_rsh]"


class DieError(ValueError):
    pass


def subcircuits(netlist):
    """{name: [(instance, subcircuit)]} of every .subckt in a SPICE text, in line order."""
    lines = []
    for raw in netlist.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())

    found, current = {}, None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise DieError(f".subckt {fields[1]} opens inside {current}")
            current = fields[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            if not nodes:
                raise DieError(f"instance without a subcircuit: {line!r}")
            found[current].append((keyword, nodes[-1].lower()))
    if current is not None:
        raise DieError(f".subckt {current} is never closed")
    return found


def kit_devices(netlist, subckt):
    """[(path, kit subcircuit)] of the kit devices under subckt, in expansion order."""
    definitions = subcircuits(netlist)
    if subckt.lower() not in definitions:
        raise DieError(f"no .subckt {subckt} in the netlist")

    def walk(name, path):
        for instance, child in definitions[name]:
            if child in KIT_DEVICES:
                yield f"{path}{instance}", child
            elif child in definitions:
                yield from walk(child, f"{path}{instance}.")

    return list(walk(subckt.lower(), ""))


def probe(path, kit_subckt):
    letter, device, parameter = KIT_DEVICES[kit_subckt]
    return f"@{letter}.{path}.{device}[{parameter}]"


def probes(netlist, prefix=""):
    """{label: ngspice vector} of the few draws that identify a die.

    prefix is the path of the blocks' parent, "" in the model's block runs and
    "xdut.xchannel." in the channel's decks.
    """
    chosen = {"replica_rsh": REPLICA}
    devices = {instance: kit_devices(netlist, subckt) for instance, subckt in BLOCKS.items()}

    def pick(label, instance, kinds):
        matches = [(path, kit) for path, kit in devices[instance] if kit in kinds]
        if not matches:
            raise DieError(f"no {' or '.join(kinds)} under {BLOCKS[instance]}")
        for end, (path, kit) in (("first", matches[0]), ("last", matches[-1])):
            chosen[f"{label}_{end}"] = probe(f"{prefix}{instance}.{path}", kit)

    mos = ("sg13_lv_nmos", "sg13_lv_pmos")
    pick("bias_vt", "xbias", mos)
    pick("ptat_vt", "xptat", mos)
    pick("core_vt", "xcore", mos)
    pick("npn_area", "xcore", ("npn13g2",))
    return chosen


def control_lines(chosen):
    return [f"print {vector}" for vector in chosen.values()]


def read(log, chosen):
    """{label: value} from the print lines of a run's log; each must appear exactly once."""
    values = {}
    for label, vector in chosen.items():
        found = re.findall(rf"^{re.escape(vector)} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise DieError(f"{vector} printed {len(found)} times in the log, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise DieError(f"{vector} = {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise DieError(f"{vector} = {value}")
        values[label] = value
    return values


def printed(label, value):
    """Name and value as a bench prints them: VT shifts in mV, areas and sheet draws as they are."""
    if "_vt_" in label:
        return f"{label}_mv", 1000.0 * value
    return label, value


def scaled(values):
    return dict(printed(label, value) for label, value in values.items())


def differences(reference, other):
    """Labels whose values differ; ngspice prints seven digits, so one die prints the same."""
    if set(reference) != set(other):
        raise DieError(f"different parameters: {sorted(set(reference) ^ set(other))}")
    return [label for label in reference
            if not math.isclose(reference[label], other[label], rel_tol=2e-6, abs_tol=1e-12)]
