# Pair-node coupling of the extracted fine array

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "signoff" / "fine_array" / "netlists" / "fine_core.spice"
FINE_ARRAY = ROOT / "spice" / "fine_array.spice"
UNITS = 127
NODES = ("pairp", "pairn")

# Budgets of the drawn pair nodes
WIRING_MAX = 80e-15
WIRING_MATCH = 0.02
KICK_MAX = 3e-3
SPREAD_MAX = 0.1e-15

# The kick is taken at the highest supply with the coupling MIM at its
# smallest corner, and without the device and well capacitance of the node,
# so that it is an upper bound.
VDD_MAX = 1.32
MIM_DENSITY = 1.5e-3      # F/m2, cap_carea of the kit
MIM_CORNER_LOW = 0.9

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def value(text):
    """Return a SPICE number in SI units."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    number, unit = match.groups()
    scale = SUFFIX.get(unit[:1].lower(), None) if unit else 1.0
    if unit.lower().startswith("meg"):
        scale = 1e6
    if scale is None:
        raise ValueError(f"unknown unit in {text!r}")
    return float(number) * scale


def lines(path):
    """Return the logical lines of a netlist, continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no extracted netlist at {path}")
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"{path}: continuation before any line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read(path):
    """Return the net-to-net capacitances and every net name of an extracted fine_core."""
    capacitance = {}
    nets = set()
    inside = ended = False
    for line in lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or words[1] != "fine_core":
                raise ValueError(f"{path}: expected the subcircuit fine_core, got {line[:60]!r}")
            inside = True
            nets.update(words[2:])
            continue
        if keyword == ".ends":
            ended = inside
            continue
        if not inside or ended:
            continue
        if keyword.startswith("c"):
            if len(words) != 4:
                raise ValueError(f"{path}: unreadable capacitor {line!r}")
            first, second = words[1], words[2]
            farad = value(words[3])
            if not 0 <= farad < 1e-9:
                raise ValueError(f"{path}: capacitor {words[0]} of {farad:g} F is no wiring capacitance")
            nets.update((first, second))
            if first != second:
                key = tuple(sorted((first, second)))
                capacitance[key] = capacitance.get(key, 0.0) + farad
        elif keyword.startswith("x"):
            nets.update(word for word in words[1:] if "=" not in word)
    if not inside or not ended:
        raise ValueError(f"{path}: no complete subcircuit fine_core")
    if not capacitance:
        raise ValueError(f"{path}: no capacitor in the extraction")
    return capacitance, nets


def coupling(capacitance, nets, units=UNITS):
    """Return each pair node's total wiring and each unit's thb and thd coupling onto it, in F."""
    for node in NODES:
        if node not in nets:
            raise ValueError(f"the extraction has no net {node}")
    missing = [f"xu{k}_{line}" for k in range(units) for line in ("thb", "thd") if f"xu{k}_{line}" not in nets]
    if missing:
        raise ValueError(f"the extraction lacks {len(missing)} unit nets, first {missing[0]}")
    result = {}
    for node in NODES:
        total = sum(farad for pair, farad in capacitance.items() if node in pair)
        thb = [capacitance.get(tuple(sorted((node, f"xu{k}_thb"))), 0.0) for k in range(units)]
        thd = [capacitance.get(tuple(sorted((node, f"xu{k}_thd"))), 0.0) for k in range(units)]
        result[node] = {"total": total, "thb": thb, "thd": thd}
    return result


def mim_capacitance(path=FINE_ARRAY):
    """Return the smallest corner value of the coupling MIM of pairp in spice/fine_array.spice."""
    for line in lines(path):
        words = line.split()
        if words[0].upper() == "XCCP":
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in sizes or "l" not in sizes or words[-1 - len(sizes)] != "cap_cmim":
                raise ValueError(f"{path}: unreadable coupling MIM {line!r}")
            return MIM_CORNER_LOW * MIM_DENSITY * value(sizes["w"]) * value(sizes["l"])
    raise ValueError(f"{path}: no coupling MIM XCCP")


def figures(result, mim, vdd=VDD_MAX):
    """Return each node's figures: wiring, the kick of all codes, and the spread of the unit shares."""
    if not mim > 0:
        raise ValueError(f"coupling MIM of {mim!r} F")
    out = {}
    for node, data in result.items():
        net = [b - d for b, d in zip(data["thb"], data["thd"])]
        # th high takes thb to vss and thd to vdd
        kick = vdd * -sum(net) / (mim + data["total"])
        out[node] = {"total": data["total"], "net": net, "kick": kick, "spread": max(net) - min(net)}
    return out


def failures(figure):
    """Return a line for every budget that a node misses."""
    missed = []
    totals = [figure[node]["total"] for node in NODES]
    for node in NODES:
        data = figure[node]
        if data["total"] > WIRING_MAX:
            missed.append(f"{node} wiring {data['total'] * 1e15:.2f} fF over {WIRING_MAX * 1e15:.0f} fF")
        if abs(data["kick"]) > KICK_MAX:
            missed.append(f"{node} kick {data['kick'] * 1e3:.2f} mV over {KICK_MAX * 1e3:.0f} mV")
        if data["spread"] > SPREAD_MAX:
            missed.append(f"{node} unit shares spread {data['spread'] * 1e15:.3f} fF over {SPREAD_MAX * 1e15:.1f} fF")
    mismatch = abs(totals[0] - totals[1]) / (sum(totals) / 2)
    if mismatch > WIRING_MATCH:
        missed.append(f"pairp and pairn wiring differ by {mismatch * 100:.2f}% over {WIRING_MATCH * 100:.0f}%")
    return missed


def report(figure, result, out=None):
    out = out or sys.stdout
    print("unit  pairp thb  pairp thd  pairp net  pairn thb  pairn thd  pairn net   (fF)", file=out)
    units = len(result["pairp"]["thb"])
    for k in range(units):
        row = []
        for node in NODES:
            row += [result[node]["thb"][k], result[node]["thd"][k], figure[node]["net"][k]]
        print(f"{k:4d} " + " ".join(f"{c * 1e15:10.4f}" for c in row), file=out)
    for node in NODES:
        data = figure[node]
        print(f"{node}: wiring {data['total'] * 1e15:.2f} fF, thb {sum(result[node]['thb']) * 1e15:.2f} fF, "
              f"thd {sum(result[node]['thd']) * 1e15:.2f} fF, kick of all codes {data['kick'] * 1e3:+.2f} mV, "
              f"unit net {min(data['net']) * 1e15:.3f} to {max(data['net']) * 1e15:.3f} fF", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pair-node coupling of the extracted fine array")
    parser.add_argument("netlist", nargs="?", default=EXTRACTED, type=Path)
    parser.add_argument("--units", type=int, default=UNITS)
    parser.add_argument("--mim-ff", type=float, help="coupling MIM per node, default from spice/fine_array.spice")
    args = parser.parse_args(argv)

    print(f"pair_coupling: reading {args.netlist}", file=sys.stderr)
    capacitance, nets = read(args.netlist)
    result = coupling(capacitance, nets, args.units)
    mim = args.mim_ff * 1e-15 if args.mim_ff is not None else mim_capacitance()
    figure = figures(result, mim)
    print(f"pair_coupling: {len(capacitance)} net pairs, coupling MIM {mim * 1e15:.0f} fF, kick at {VDD_MAX} V",
          file=sys.stderr)
    report(figure, result)
    missed = failures(figure)
    for line in missed:
        print(f"FAIL: {line}")
    if not missed:
        print("PASS: every pair-node budget met")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"pair_coupling: {error}", file=sys.stderr)
        sys.exit(2)
