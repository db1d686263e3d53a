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

.subckt coarse_bank tankp tankn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 vdd vss

* bit 0: 1 cell
XD0 coarse0 sel0 pullup0 vdd vss coarse_driver width=0.30
XB0C0 tankp tankn sel0 pullup0 vdd vss coarse_cell

* bit 1: 2 cells
XD1 coarse1 sel1 pullup1 vdd vss coarse_driver width=0.30
XB1C0 tankp tankn sel1 pullup1 vdd vss coarse_cell
XB1C1 tankp tankn sel1 pullup1 vdd vss coarse_cell

* bit 2: 4 cells
XD2 coarse2 sel2 pullup2 vdd vss coarse_driver width=0.30
XB2C0 tankp tankn sel2 pullup2 vdd vss coarse_cell
XB2C1 tankp tankn sel2 pullup2 vdd vss coarse_cell
XB2C2 tankp tankn sel2 pullup2 vdd vss coarse_cell
XB2C3 tankp tankn sel2 pullup2 vdd vss coarse_cell

* bit 3: 8 cells
XD3 coarse3 sel3 pullup3 vdd vss coarse_driver width=0.60
XB3C0 tankp tankn sel3 pullup3 vdd vss coarse_cell
XB3C1 tankp tankn sel3 pullup3 vdd vss coarse_cell
XB3C2 tankp tankn sel3 pullup3 vdd vss coarse_cell
XB3C3 tankp tankn sel3 pullup3 vdd vss coarse_cell
XB3C4 tankp tankn sel3 pullup3 vdd vss coarse_cell
XB3C5 tankp tankn sel3 pullup3 vdd vss coarse_cell
XB3C6 tankp tankn sel3 pullup3 vdd vss coarse_cell
XB3C7 tankp tankn sel3 pullup3 vdd vss coarse_cell

* bit 4: 16 cells
XD4 coarse4 sel4 pullup4 vdd vss coarse_driver width=1.20
XB4C0 tankp tankn sel4 pullup4 vdd vss coarse_cell
XB4C1 tankp tankn sel4 pullup4 vdd vss coarse_cell
XB4C2 tankp tankn sel4 pullup4 vdd vss coarse_cell
XB4C3 tankp tankn sel4 pullup4 vdd vss coarse_cell
XB4C4 tankp tankn sel4 pullup4 vdd vss coarse_cell
XB4C5 tankp tankn sel4 pullup4 vdd vss coarse_cell
XB4C6 tankp tankn sel4 pullup4 vdd vss coarse_cell
XB4C7 tankp tankn sel4 pullup4 vdd vss coarse_cell
XB4C8 tankp tankn sel4 pullup4 vdd vss coarse_cell
XB4C9 tankp tankn sel4 pullup4 vdd vss coarse_cell
XB4C10 tankp tankn sel4 pullup4 vdd vss coarse_cell
XB4C11 tankp tankn sel4 pullup4 vdd vss coarse_cell
XB4C12 tankp tankn sel4 pullup4 vdd vss coarse_cell
XB4C13 tankp tankn sel4 pullup4 vdd vss coarse_cell
XB4C14 tankp tankn sel4 pullup4 vdd vss coarse_cell
XB4C15 tankp tankn sel4 pullup4 vdd vss coarse_cell

* bit 5: 32 cells
XD5 coarse5 sel5 pullup5 vdd vss coarse_driver width=2.40
XB5C0 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C1 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C2 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C3 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C4 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C5 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C6 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C7 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C8 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C9 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C10 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C11 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C12 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C13 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C14 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C15 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C16 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C17 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C18 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C19 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C20 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C21 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C22 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C23 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C24 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C25 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C26 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C27 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C28 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C29 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C30 tankp tankn sel5 pullup5 vdd vss coarse_cell
XB5C31 tankp tankn sel5 pullup5 vdd vss coarse_cell
.ends coarse_bank
