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

COARSE_HEAD = """
.subckt coarse_bank tankp tankn {ports} vdd vss
"""

COARSE_DRIVER = """\
* coarse_bank
* Written by scripts/write_arrays.py; edit the script, not this file.

* Bit driver. sel and pullup are active low. pullup pulses low from the
* rise of sel until its delayed copy arrives, about 1 ns at tt, and lifts
* the plates of the cells that turn off.
.subckt coarse_driver coarse sel pullup vdd vss width=0.3
XDN sel coarse vss vss sg13_lv_nmos w={width*1e-6} l=0.13u ng=1
* The PMOS is three times the usual ratio, because the cells' keepers
* load sel into plates that the pull-downs hold at 0 V until sel rises.
* At the usual ratio sel stuck at 0.46 V at ss, 1.08 V, -20 C with bcs
* resistors, and every cell of the bit stayed lifted.
XDP sel coarse vdd vdd sg13_lv_pmos w={6*width*1e-6} l=0.13u ng=1

* delayed copy of sel
XRL sel slow vss rhigh w=0.5u l=6u b=0
XCL slow vss cap_cmim w=4.5u l=4.5u

* square the RC edge, because a late line that follows the RC tail holds
* the cells' pull-ups weakly on for nanoseconds
XLN0 edge slow vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XLP0 edge slow vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XLN1 edgeb edge vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XLP1 edgeb edge vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XLN2 late edgeb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XLP2 late edgeb vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1

* pullup = not (sel and late)
XPNA pullup sel stack vss sg13_lv_nmos w={2*width*1e-6} l=0.13u ng=1
XPNB stack late vss vss sg13_lv_nmos w={2*width*1e-6} l=0.13u ng=1
XPPA pullup sel vdd vdd sg13_lv_pmos w={width*1e-6} l=0.13u ng=1
XPPB pullup late vdd vdd sg13_lv_pmos w={width*1e-6} l=0.13u ng=1
.ends coarse_driver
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
    lines = [COARSE_DRIVER, COARSE_HEAD.format(ports=ports)]
    for b in range(BITS):
        cells = 2 ** b
        # driver sized to its cells
        width = 0.3 * max(1, cells // 4)
        lines.append(f"\n* bit {b}: {cells} cell{'s' if cells > 1 else ''}\n")
        lines.append(f"XD{b} coarse{b} sel{b} pullup{b} vdd vss coarse_driver width={width:.2f}\n")
        for k in range(cells):
            lines.append(f"XB{b}C{k} tankp tankn sel{b} pullup{b} vdd vss coarse_cell\n")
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
