* fine_core with an unreadable capacitor value
.subckt fine_core vdd vss pairp pairn th0
X0 xu0_thb th0 vss vss sg13_lv_nmos w=0.15u l=0.13u
X1 xu0_thd xu0_thb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
C0 pairp vss 40f
C1 pairp xu0_thb 0.5ff5
.ends fine_core
