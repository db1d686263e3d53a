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

* Reference at 5/9 of vdd, where the extracted step meets its budget at
* every corner. The string is cut at its foot while en is low. Only the
* loop's input reads it, so it carries no kick.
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

* Bias resistor of each pair node, from the loop's output, 1.70 kOhm. With
* the sense resistors in parallel the two load the tank differentially as
* the former 1.48 kOhm to each node did (2.96 against 2.95 kOhm), so the
* tank's loss and the start-up margin stay where they were.
XRBP pbias pairp vss rppd w=0.5u l=3.03u b=0
XRBN pbias pairn vss rppd w=0.5u l=3.03u b=0

* Sense of the pair nodes' mean, 11.4 kOhm each. Half of it against the
* input's gate makes a pole near 0.4 ns (estimate), well outside the loop.
XRSP pairp sense vss rppd w=0.5u l=22u b=0
XRSN pairn sense vss rppd w=0.5u l=22u b=0

* Common-mode amplifier: sense against vbias. It drives pbias like a
* current source, so the pair nodes recover with their common-mode
* capacitance (two 2.4 pF MIMs and the array) over gm, about 2 ns, instead
* of through the bias resistors.
* input pair wide enough for about 2 ns at tt (pairbias bench)
XMA drainp sense ota vss sg13_lv_nmos w=40u l=0.26u ng=8
XMB drainn vbias ota vss sg13_lv_nmos w=40u l=0.26u ng=8

* Cascodes from the 7/9 tap hold both input drains at one voltage. pbias
* sits at 5/9 of vdd and the mirror one PMOS Vsg below vdd, and without
* them that difference read as an offset of up to -6.9 mV at slow_cold.
XMCA pbias tap2 drainp vss sg13_lv_nmos w=40u l=0.26u ng=8
XMCB mirror tap2 drainn vss sg13_lv_nmos w=40u l=0.26u ng=8

* mirror wide enough to leave MCB saturated at slow_cold
XMPD mirror mirror vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16
XMPO pbias mirror vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16

* tail of 12 reference diodes, about 0.4 to 0.8 mA over the corners
XMT ota ref otas vss sg13_lv_nmos w=48u l=0.5u ng=12
XMTE otas en vss vss sg13_lv_nmos w=40u l=0.13u ng=8

* Tail reference, 35 to 64 uA through 15 kOhm from vdd. The array has no
* nbias, and a diode from vdd keeps the loop inside the block that the
* array benches drive alone.
XMRS rtop enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XRR rtop ref vss rppd w=0.5u l=29u b=0
XMR ref ref refs vss sg13_lv_nmos w=4u l=0.5u ng=1
XMRE refs en vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* Open the reference at its top and hold the tail gate at vss while en is
* low. With the tail gate left at vdd the open tail switch alone leaked
* 0.11 uA at fast_hot. A minimum top switch leaks least and drops only a
* few tens of mV of the reference.
XMEP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMEN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRD ref enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* Lift pbias, and the pair nodes with it, to vdd while en is low, where the
* open divider used to leave them. No path draws current then.
XMUP pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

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
