"""Parallel fingers of an extracted netlist, merged"""
import re
import sys
from collections import OrderedDict

USAGE = "usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice"
DEVICE = re.compile(r"(?i)^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8\S*)\s*(.*)$")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError(f"cannot read the value {text!r}")
    return float(m[1]) * scale.get(m[2] or "", 1)


def parse(params):
    values = OrderedDict()
    for word in params.split():
        key, _, value = word.partition("=")
        if not value:
            raise ValueError(f"cannot read the parameter {word!r}")
        values[key.lower()] = number(value)
    return values


def rail_distance(lines):
    """Channel steps from each net to the rail of its device type: nfet channels counted from VSS,
    pfet channels from VDD (breadth first)."""
    edges = {"n": {}, "p": {}}
    for line in lines:
        m = DEVICE.match(line)
        if m:
            _, d, _, s, _, model, _ = m.groups()
            kind = "p" if "pfet" in model.lower() else "n"
            edges[kind].setdefault(d, set()).add(s)
            edges[kind].setdefault(s, set()).add(d)
    distance = {}
    for kind, rail in (("n", "VSS"), ("p", "VDD")):
        steps, front = {rail: 0}, [rail]
        while front:
            ahead = []
            for net in front:
                for other in edges[kind].get(net, ()):
                    if other not in steps:
                        steps[other] = steps[net] + 1
                        ahead.append(other)
            front = ahead
        distance[kind] = steps
    return distance


def reach(steps, net):
    """A net's channel steps from the rail; the outputs, which reach no rail inside the core (a
    switch between a tail and IOUT), count as the farthest."""
    if net in steps:
        return steps[net]
    return float("inf") if net.upper().startswith("IOUT") else 1e9


def merge(lines):
    """Fingers with the same model, size and four nets become one device with m; the junction
    areas and perimeters are averaged, so their sum is kept. Each device is turned so that its
    source is the terminal nearer its rail (nfet: VSS, pfet: VDD), as a schematic draws it; Magic
    writes either way round. Every other line is kept as it is."""
    distance = rail_distance(lines)
    groups, order, kept = {}, [], []
    for line in lines:
        m = DEVICE.match(line)
        if not m:
            kept.append(("line", line))
            continue
        name, d, g, s, b, model, params = m.groups()
        values = parse(params)
        count = values.pop("m", 1.0)
        steps = distance["p" if "pfet" in model.lower() else "n"]
        if (reach(steps, d), s) < (reach(steps, s), d):
            d, s = s, d
            values = OrderedDict((SWAPPED.get(k, k), v) for k, v in values.items())
        size = tuple((k, round(v, 12)) for k, v in values.items() if k in ("w", "l", "nf"))
        key = (model.lower(), d, g, s, b, size)
        if key not in groups:
            groups[key] = {"name": name, "count": 0.0, "sums": OrderedDict((k, 0.0) for k in values), "values": values}
            kept.append(("device", key))
        group = groups[key]
        group["count"] += count
        for k, v in values.items():
            group["sums"][k] = group["sums"].get(k, 0.0) + v * count
    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        model, d, g, s, b, size = item
        params = []
        count = group["count"]
        for k, total in group["sums"].items():
            if k == "mult":
                continue
            value = group["values"][k] if k in ("w", "l", "nf") else total / count
            params.append(f"{k}={value:.6g}")
        # Scale the mismatch draw as m fingers of their own would average it: the kit divides its
        # threshold and oxide mismatch by sqrt(l w mult), and m alone leaves one finger's draw.
        mult = group["sums"].get("mult", count)
        params.append(f"m={count:g}")
        params.append(f"mult={mult:g}")
        out.append(f"{group['name']} {d} {g} {s} {b} {model} {' '.join(params)}")
    return out, len(groups)


def main(source, target):
    print(f"merging the parallel fingers of {source}")
    text = open(source).read().splitlines()
    devices = sum(bool(DEVICE.match(line)) for line in text)
    if devices == 0:
        raise SystemExit(f"{source}: no kit transistor found")
    merged, count = merge(text)
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"{devices} transistors in {source}, {count} after merging, written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    main(*sys.argv[1:])
