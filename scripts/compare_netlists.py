#!/usr/bin/env python3
"""Subcircuit netlist comparison"""
import re
import sys
from collections import Counter

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
COMPARED = ("w", "l", "ng", "b")


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        return text
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    return float(f"{value:.6g}")


def read(path):
    # Join continuation lines and drop comments
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Collect the first subcircuit
    name, ports, devices = None, [], []
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if name is None:
                name, ports = tokens[1].lower(), [t.lower() for t in tokens[2:]]
            continue
        if keyword == ".ends":
            break
        if name is None or keyword.startswith("."):
            continue
        devices.append(tokens)
    if name is None:
        sys.exit(f"{path}: no .subckt found")
    return name, ports, devices


def canonical(tokens, portmap, problems):
    name = tokens[0]
    words = [t for t in tokens[1:] if "=" not in t]
    params = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
    if "m" in params and number(params["m"]) != 1:
        problems.append(f"{name}: m={params['m']}")
    if name[0].upper() != "X":
        return (name[0].upper(), tuple(words), ())

    # Compare channel ends and resistor or capacitor ends unordered, because
    # either way round is the same circuit
    model = words[-1].lower()
    nets = [portmap.get(n.lower(), n.lower()) for n in words[:-1]]
    if model.startswith("sg13_") and len(nets) == 4:
        nets = sorted([nets[0], nets[2]]) + [nets[1], nets[3]]
    elif len(nets) >= 2:
        nets = sorted(nets[:2]) + nets[2:]
    values = tuple((k, number(params[k])) for k in COMPARED if k in params)
    return (model, tuple(nets), values)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: compare_netlists.py NETLIST REFERENCE")
    first, second = (read(path) for path in sys.argv[1:])
    differences = []

    # Check the header
    if first[0] != second[0]:
        differences.append(f"subcircuit name: {first[0]} against {second[0]}")
    if len(first[1]) != len(second[1]):
        differences.append(f"port count: {len(first[1])} against {len(second[1])}")
    if first[1] != second[1]:
        differences.append(f"port order: {' '.join(first[1])} against {' '.join(second[1])}")

    print(f"comparing {first[0]}: {len(first[2])} devices against {len(second[2])}", file=sys.stderr)

    # Map ports by position, internal nets keep their names
    portmaps = ({port: f"<{other}>" for port, other in zip(first[1], second[1])},
                {port: f"<{port}>" for port in second[1]})
    problems = []
    keys = [Counter(canonical(tokens, portmap, problems) for tokens in netlist[2])
            for netlist, portmap in zip((first, second), portmaps)]
    differences += problems

    # Report devices found on one side only
    for key, count in sorted((keys[0] - keys[1]).items()):
        differences.append(f"only in {sys.argv[1]} ({count}x): {key}")
    for key, count in sorted((keys[1] - keys[0]).items()):
        differences.append(f"only in {sys.argv[2]} ({count}x): {key}")

    if differences:
        print("\n".join(differences))
        sys.exit(1)
    print("match")


if __name__ == "__main__":
    main()
