* fine_core of three units, hand-made extraction
.subckt fine_core vdd vss pairp pairn th0 th1 th2
X0 xu0_thb th0 vss vss sg13_lv_nmos w=0.15u l=0.13u
X1 xu0_thd xu0_thb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
X2 xu1_thb th1 vss vss sg13_lv_nmos w=0.15u l=0.13u
X3 xu1_thd xu1_thb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
X4 xu2_thb th2 vss vss sg13_lv_nmos w=0.15u l=0.13u
X5 xu2_thd xu2_thb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
C0 pairp vss 40f
C1 pairn vss 3e-14
C2 pairp pairn 10f
C3 pairp xu0_thb 0.5f
C4 pairp xu0_thd 0.2f
C5 pairp xu1_thb 0.4f
C6 xu1_thd pairp 0.4f
C7 pairp xu2_thb 300a
C8 pairn xu0_thb 0.1f
C9 xu0_thd pairn 1e-16
C10 pairn xu1_thb 0.2f
C11 pairn
+ xu2_thd 0.25f
C12 pairp vss 5f
C13 xu0_thb xu0_thd 1f
.ends fine_core
