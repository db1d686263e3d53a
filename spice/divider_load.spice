* divider_load
* First divider inverter and its wire on one buffer output.
.subckt divider_load in vdd vss
XMN out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
CWIRE in vss 10f
.ends divider_load
