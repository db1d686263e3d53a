* coarse_bank
* Written by scripts/write_arrays.py; edit the script, not this file.
.subckt coarse_bank tankp tankn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 vdd vss

* bit 0: 1 cell
XDN0 sel0 coarse0 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XDP0 sel0 coarse0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XB0C0 tankp tankn sel0 vdd vss coarse_cell

* bit 1: 2 cells
XDN1 sel1 coarse1 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XDP1 sel1 coarse1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XB1C0 tankp tankn sel1 vdd vss coarse_cell
XB1C1 tankp tankn sel1 vdd vss coarse_cell

* bit 2: 4 cells
XDN2 sel2 coarse2 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XDP2 sel2 coarse2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XB2C0 tankp tankn sel2 vdd vss coarse_cell
XB2C1 tankp tankn sel2 vdd vss coarse_cell
XB2C2 tankp tankn sel2 vdd vss coarse_cell
XB2C3 tankp tankn sel2 vdd vss coarse_cell

* bit 3: 8 cells
XDN3 sel3 coarse3 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XDP3 sel3 coarse3 vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1
XB3C0 tankp tankn sel3 vdd vss coarse_cell
XB3C1 tankp tankn sel3 vdd vss coarse_cell
XB3C2 tankp tankn sel3 vdd vss coarse_cell
XB3C3 tankp tankn sel3 vdd vss coarse_cell
XB3C4 tankp tankn sel3 vdd vss coarse_cell
XB3C5 tankp tankn sel3 vdd vss coarse_cell
XB3C6 tankp tankn sel3 vdd vss coarse_cell
XB3C7 tankp tankn sel3 vdd vss coarse_cell

* bit 4: 16 cells
XDN4 sel4 coarse4 vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1
XDP4 sel4 coarse4 vdd vdd sg13_lv_pmos w=2.40u l=0.13u ng=1
XB4C0 tankp tankn sel4 vdd vss coarse_cell
XB4C1 tankp tankn sel4 vdd vss coarse_cell
XB4C2 tankp tankn sel4 vdd vss coarse_cell
XB4C3 tankp tankn sel4 vdd vss coarse_cell
XB4C4 tankp tankn sel4 vdd vss coarse_cell
XB4C5 tankp tankn sel4 vdd vss coarse_cell
XB4C6 tankp tankn sel4 vdd vss coarse_cell
XB4C7 tankp tankn sel4 vdd vss coarse_cell
XB4C8 tankp tankn sel4 vdd vss coarse_cell
XB4C9 tankp tankn sel4 vdd vss coarse_cell
XB4C10 tankp tankn sel4 vdd vss coarse_cell
XB4C11 tankp tankn sel4 vdd vss coarse_cell
XB4C12 tankp tankn sel4 vdd vss coarse_cell
XB4C13 tankp tankn sel4 vdd vss coarse_cell
XB4C14 tankp tankn sel4 vdd vss coarse_cell
XB4C15 tankp tankn sel4 vdd vss coarse_cell

* bit 5: 32 cells
XDN5 sel5 coarse5 vss vss sg13_lv_nmos w=2.40u l=0.13u ng=1
XDP5 sel5 coarse5 vdd vdd sg13_lv_pmos w=4.80u l=0.13u ng=1
XB5C0 tankp tankn sel5 vdd vss coarse_cell
XB5C1 tankp tankn sel5 vdd vss coarse_cell
XB5C2 tankp tankn sel5 vdd vss coarse_cell
XB5C3 tankp tankn sel5 vdd vss coarse_cell
XB5C4 tankp tankn sel5 vdd vss coarse_cell
XB5C5 tankp tankn sel5 vdd vss coarse_cell
XB5C6 tankp tankn sel5 vdd vss coarse_cell
XB5C7 tankp tankn sel5 vdd vss coarse_cell
XB5C8 tankp tankn sel5 vdd vss coarse_cell
XB5C9 tankp tankn sel5 vdd vss coarse_cell
XB5C10 tankp tankn sel5 vdd vss coarse_cell
XB5C11 tankp tankn sel5 vdd vss coarse_cell
XB5C12 tankp tankn sel5 vdd vss coarse_cell
XB5C13 tankp tankn sel5 vdd vss coarse_cell
XB5C14 tankp tankn sel5 vdd vss coarse_cell
XB5C15 tankp tankn sel5 vdd vss coarse_cell
XB5C16 tankp tankn sel5 vdd vss coarse_cell
XB5C17 tankp tankn sel5 vdd vss coarse_cell
XB5C18 tankp tankn sel5 vdd vss coarse_cell
XB5C19 tankp tankn sel5 vdd vss coarse_cell
XB5C20 tankp tankn sel5 vdd vss coarse_cell
XB5C21 tankp tankn sel5 vdd vss coarse_cell
XB5C22 tankp tankn sel5 vdd vss coarse_cell
XB5C23 tankp tankn sel5 vdd vss coarse_cell
XB5C24 tankp tankn sel5 vdd vss coarse_cell
XB5C25 tankp tankn sel5 vdd vss coarse_cell
XB5C26 tankp tankn sel5 vdd vss coarse_cell
XB5C27 tankp tankn sel5 vdd vss coarse_cell
XB5C28 tankp tankn sel5 vdd vss coarse_cell
XB5C29 tankp tankn sel5 vdd vss coarse_cell
XB5C30 tankp tankn sel5 vdd vss coarse_cell
XB5C31 tankp tankn sel5 vdd vss coarse_cell
.ends coarse_bank
