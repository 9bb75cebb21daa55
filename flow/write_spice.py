"""Routed sequencer netlist as SPICE"""
import os
import re
import sys

USAGE = "usage: python3 flow/write_spice.py ROUTED.v KIT.spice OUT.spice"
TOP = "nagsteer_seq"
PORTS = {"clk": "CLK", "test_en": "TEST_EN", "pd": "PD"} | {f"t[{i}]": f"T{i}" for i in range(12)}
ORDER = ["VDD", "VSS", "CLK", "TEST_EN", "PD"] + [f"T{i}" for i in range(12)]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
INSTANCE = re.compile(r"^\s*(sky130_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)")


def kit_ports(lines):
    """Port order of every .subckt in the kit's SPICE"""
    ports = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def net_name(name):
    name = name.strip().lstrip("\\").strip()
    if name in PORTS:
        return PORTS[name]
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def instances(text):
    """Cell, instance and pin connections of a flat structural module"""
    body = re.search(rf"module\s+{TOP}\b.*?;(.*?)endmodule", text, re.S)
    if not body:
        raise ValueError(f"no module {TOP} in the netlist")
    if re.search(r"^\s*assign\b", body[1], re.M):
        raise ValueError("the netlist has assign statements, which have no cell")
    found = []
    for cell, name, pins in INSTANCE.findall(body[1]):
        connections = {pin: net.strip() for pin, net in PIN.findall(pins)}
        found.append((cell, name.lstrip("\\").strip(), connections))
    if not found:
        raise ValueError("no cell instances in the netlist")
    return found


def convert(verilog, kit_lines):
    ports = kit_ports(kit_lines)
    out = [f"* {TOP}: routed standard cells", f".subckt {TOP} " + " ".join(ORDER)]
    used = set()
    for cell, name, connections in instances(verilog):
        if cell not in ports:
            raise ValueError(f"cell {cell} is not in the kit's SPICE")
        unknown = set(connections) - set(ports[cell])
        if unknown:
            raise ValueError(f"{name}: pins {sorted(unknown)} are not on {cell}")
        nodes = []
        for pin in ports[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif connections.get(pin):
                nodes.append(net_name(connections[pin]))
            else:
                nodes.append(f"nc_{net_name(name)[2:]}_{pin}")
        instance = "x" + net_name(name)[2:]
        if instance in used:
            raise ValueError(f"two instances map to {instance}")
        used.add(instance)
        out.append(f"{instance} " + " ".join(nodes) + f" {cell}")
    nets = {node for line in out[2:] for node in line.split()[1:-1]}
    missing = [port for port in ORDER if port not in nets]
    if missing:
        raise ValueError(f"ports {missing} reach no cell")
    out.append(f".ends {TOP}")
    return out, len(used)


def main(argv):
    if len(argv) != 4:
        sys.exit(USAGE)
    with open(argv[1]) as handle:
        verilog = handle.read()
    with open(argv[2]) as handle:
        kit = handle.readlines()
    lines, count = convert(verilog, kit)

    # Include the kit's cells here: a deck that instantiates only the sequencer gets none of them
    # from the simulator's set-up, and a second definition of a cell is ignored
    lines[1:1] = [f'.include "{os.path.abspath(argv[2])}"']
    with open(argv[3], "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"write_spice: {count} cells into {argv[3]}")


if __name__ == "__main__":
    main(sys.argv)
