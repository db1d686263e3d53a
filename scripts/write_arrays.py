#!/usr/bin/env python3
"""Array netlists

Writes spice/fine_array.spice, spice/coarse_bank.spice and spice/dco.spice,
whose instance and port lists are too regular to type by hand. The sizes of
the array-level parts live here.
"""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNITS = 127
BITS = 6

FINE_HEAD = """\
* fine_array
* Written by scripts/write_arrays.py; edit the script, not this file.

* ngspice disconnects a port named like a parameter (vdd) when it comes
* after about the hundredth port, so the supplies come first.
.subckt fine_array vdd vss en tankp tankn\n+ {ports}

* coupling to the tank, 8 times or more the drawn pair node with its well
XCCP tankp pairp cap_cmim w=40u l=40u
XCCN tankn pairn cap_cmim w=40u l=40u

* Pair-node bias at 5/9 of vdd, where the extracted step meets its budget
* at every corner. The string is cut at its foot while en is low.
XRD1 vdd tap1 vss rppd w=2u l=1.2u b=0
XRD2 tap1 tap2 vss rppd w=2u l=1.2u b=0
XRD3 tap2 tap3 vss rppd w=2u l=1.2u b=0
XRD4 tap3 vbias vss rppd w=2u l=1.2u b=0
XRD5 vbias tap5 vss rppd w=2u l=1.2u b=0
XRD6 tap5 tap6 vss rppd w=2u l=1.2u b=0
XRD7 tap6 tap7 vss rppd w=2u l=1.2u b=0
XRD8 tap7 tap8 vss rppd w=2u l=1.2u b=0
XRD9 tap8 foot vss rppd w=2u l=0.65u b=0
XSW foot en vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* Bias resistor of each pair node. Its common-mode time constant with the
* divider and the coupling MIM sets the recovery after a kick, and twice its
* value loads the tank differentially.
XRBP vbias pairp vss rppd w=0.5u l=2.6u b=0
XRBN vbias pairn vss rppd w=0.5u l=2.6u b=0

* Estimate: the junction of each drawn B-device well (layout/fine_core.tcl
* prints its area and perimeter), which PSP and the capacitance extraction
* leave out, with a substrate path of 1 kOhm
XWELLP pairp subp ddnwpsub w=70.16u l=8.57u ab={well_area}p pb={well_perimeter}u
RSUBP subp vss 1k
XWELLN pairn subn ddnwpsub w=70.16u l=8.57u ab={well_area}p pb={well_perimeter}u
RSUBN subn vss 1k

* Estimate: bottom plate of the coupling MIM to the substrate, outside the
* drawn core. The pair-node wiring inside it comes from the extraction.
CPLATEP pairp vss 10f
CPLATEN pairn vss 10f

* thermometer units
"""

# Drawn B-device well of each pair node, as layout/fine_core.tcl prints it
WELL_AREA_UM2 = 601.3
WELL_PERIMETER_UM = 157.5

COARSE_HEAD = """\
* coarse_bank
* Written by scripts/write_arrays.py; edit the script, not this file.
.subckt coarse_bank tankp tankn {ports} vdd vss
"""


def wrapped(names, per_line=16):
    rows = [" ".join(names[i:i + per_line]) for i in range(0, len(names), per_line)]
    return "\n+ ".join(rows)

DCO = """\
* dco
* Written by scripts/write_arrays.py; edit the script, not this file.
.subckt dco vdd vss iref en {coarse}
+ {th}
+ tankp tankn outp outn

* tail bias and core
XBIAS iref en nbias vdd vss bias
XCORE tankp tankn nbias en vdd vss core

* tuning
XCOARSE tankp tankn {coarse} vdd vss coarse_bank
XFINE vdd vss en tankp tankn
+ {th}
+ fine_array

* buffers onto the divider
XBUFP tankp outp en nbias vdd vss buffer
XBUFN tankn outn en nbias vdd vss buffer

* estimate: tank wiring between core, banks and inductor pads
CWIRETP tankp vss 12f
CWIRETN tankn vss 12f
.ends dco
"""


FINE_CORE_HEAD = """\
* fine_core
* Written by scripts/write_arrays.py; edit the script, not this file.
* The drawn array core (layout/fine_core.tcl). Its dummies have every
* terminal on one net and are left out here.
.subckt fine_core vdd vss pairp pairn\n+ {ports}
"""


def fine_array():
    ports = wrapped([f"th{k}" for k in range(UNITS)])
    lines = [FINE_HEAD.format(ports=ports, well_area=WELL_AREA_UM2, well_perimeter=WELL_PERIMETER_UM)]
    lines.append(f"XCORE vdd vss pairp pairn\n+ {ports}\n+ fine_core\n")
    lines.append(".ends fine_array\n")
    return "".join(lines)


def fine_core():
    ports = wrapped([f"th{k}" for k in range(UNITS)])
    lines = [FINE_CORE_HEAD.format(ports=ports)]
    for k in range(UNITS):
        lines.append(f"XU{k} pairp pairn th{k} vdd vss fine_unit\n")
    lines.append(".ends fine_core\n")
    return "".join(lines)


def coarse_bank():
    ports = " ".join(f"coarse{b}" for b in range(BITS))
    lines = [COARSE_HEAD.format(ports=ports)]
    for b in range(BITS):
        cells = 2 ** b
        # driver: sel is active low, one inverter per bit sized to its cells
        width = 0.3 * max(1, cells // 4)
        lines.append(f"\n* bit {b}: {cells} cell{'s' if cells > 1 else ''}\n")
        lines.append(f"XDN{b} sel{b} coarse{b} vss vss sg13_lv_nmos w={width:.2f}u l=0.13u ng=1\n")
        lines.append(f"XDP{b} sel{b} coarse{b} vdd vdd sg13_lv_pmos w={2 * width:.2f}u l=0.13u ng=1\n")
        for k in range(cells):
            lines.append(f"XB{b}C{k} tankp tankn sel{b} vdd vss coarse_cell\n")
    lines.append(".ends coarse_bank\n")
    return "".join(lines)


def dco():
    th = wrapped([f"th{k}" for k in range(UNITS)])
    coarse = " ".join(f"coarse{b}" for b in range(BITS))
    return DCO.format(th=th, coarse=coarse)


def main():
    for name, text in (("fine_array", fine_array()), ("fine_core", fine_core()), ("coarse_bank", coarse_bank()), ("dco", dco())):
        path = ROOT / "spice" / f"{name}.spice"
        path.write_text(text)
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
