v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -200 0 0 {name=p1 lab=tankp}
C {devices/iopin.sym} -900 -160 0 0 {name=p2 lab=tankn}
C {devices/ipin.sym} -900 -120 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} -900 -100 0 0 {name=p6 lab=pullup}
C {devices/iopin.sym} -900 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -900 -40 0 0 {name=p5 lab=vss}
T {sel and pullup are active low} -840 -132 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -600 -100 0 0 {name=CP
model=cap_cmim
w=1.98u
l=1.98u
m=1
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
lvs_format="C@name @pinlist @model w=@w l=@l"
}
N -600 -130 -600 -160 {}
C {devices/lab_pin.sym} -600 -160 1 0 {name=l1 sig_type=std_logic lab=tankp}
N -600 -70 -600 -40 {}
C {devices/lab_pin.sym} -600 -40 3 0 {name=l2 sig_type=std_logic lab=platep}
C {sg13g2_pr/cap_cmim.sym} -500 -100 0 0 {name=CN
model=cap_cmim
w=1.98u
l=1.98u
m=1
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
lvs_format="C@name @pinlist @model w=@w l=@l"
}
N -500 -130 -500 -160 {}
C {devices/lab_pin.sym} -500 -160 1 0 {name=l3 sig_type=std_logic lab=tankn}
N -500 -70 -500 -40 {}
C {devices/lab_pin.sym} -500 -40 3 0 {name=l4 sig_type=std_logic lab=platen}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 0 0 0 {name=MSW
l=0.13u
w=2u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -230 -30 -230 -60 {}
C {devices/lab_pin.sym} -230 -60 1 0 {name=l5 sig_type=std_logic lab=platep}
N -230 30 -230 60 {}
C {devices/lab_pin.sym} -230 60 3 0 {name=l6 sig_type=std_logic lab=platen}
N -270 0 -300 0 {}
C {devices/lab_pin.sym} -300 0 0 0 {name=l7 sig_type=std_logic lab=gate}
N -230 0 -190 0 {}
C {devices/lab_pin.sym} -190 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MDP
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 20 70 20 40 {}
C {devices/lab_pin.sym} 20 40 1 0 {name=l9 sig_type=std_logic lab=platep}
N 20 130 20 160 {}
C {devices/lab_pin.sym} 20 160 3 0 {name=l10 sig_type=std_logic lab=vss}
N -20 100 -50 100 {}
C {devices/lab_pin.sym} -50 100 0 0 {name=l11 sig_type=std_logic lab=gate}
N 20 100 60 100 {}
C {devices/lab_pin.sym} 60 100 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MDN
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 220 70 220 40 {}
C {devices/lab_pin.sym} 220 40 1 0 {name=l13 sig_type=std_logic lab=platen}
N 220 130 220 160 {}
C {devices/lab_pin.sym} 220 160 3 0 {name=l14 sig_type=std_logic lab=vss}
N 180 100 150 100 {}
C {devices/lab_pin.sym} 150 100 0 0 {name=l15 sig_type=std_logic lab=gate}
N 220 100 260 100 {}
C {devices/lab_pin.sym} 260 100 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -600 150 0 0 {name=RP
w=0.5u
l=20u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
N -600 120 -600 90 {}
C {devices/lab_pin.sym} -600 90 1 0 {name=l17 sig_type=std_logic lab=platep}
N -600 180 -600 210 {}
C {devices/lab_pin.sym} -600 210 3 0 {name=l18 sig_type=std_logic lab=sel}
C {sg13g2_pr/rhigh.sym} -500 150 0 0 {name=RN
w=0.5u
l=20u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
N -500 120 -500 90 {}
C {devices/lab_pin.sym} -500 90 1 0 {name=l19 sig_type=std_logic lab=platen}
N -500 180 -500 210 {}
C {devices/lab_pin.sym} -500 210 3 0 {name=l20 sig_type=std_logic lab=sel}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MIP
l=0.13u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 520 -130 520 -160 {}
C {devices/lab_pin.sym} 520 -160 1 0 {name=l21 sig_type=std_logic lab=vdd}
N 520 -70 520 -40 {}
C {devices/lab_pin.sym} 520 -40 3 0 {name=l22 sig_type=std_logic lab=gate}
N 480 -100 450 -100 {}
C {devices/lab_pin.sym} 450 -100 0 0 {name=l23 sig_type=std_logic lab=sel}
N 520 -100 560 -100 {}
C {devices/lab_pin.sym} 560 -100 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MIN
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 520 70 520 40 {}
C {devices/lab_pin.sym} 520 40 1 0 {name=l25 sig_type=std_logic lab=gate}
N 520 130 520 160 {}
C {devices/lab_pin.sym} 520 160 3 0 {name=l26 sig_type=std_logic lab=vss}
N 480 100 450 100 {}
C {devices/lab_pin.sym} 450 100 0 0 {name=l27 sig_type=std_logic lab=sel}
N 520 100 560 100 {}
C {devices/lab_pin.sym} 560 100 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MUP
l=0.13u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 820 -130 820 -160 {}
C {devices/lab_pin.sym} 820 -160 1 0 {name=l29 sig_type=std_logic lab=vdd}
N 820 -70 820 -40 {}
C {devices/lab_pin.sym} 820 -40 3 0 {name=l30 sig_type=std_logic lab=platep}
N 780 -100 750 -100 {}
C {devices/lab_pin.sym} 750 -100 0 0 {name=l31 sig_type=std_logic lab=pullup}
N 820 -100 860 -100 {}
C {devices/lab_pin.sym} 860 -100 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MUN
l=0.13u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 1020 -130 1020 -160 {}
C {devices/lab_pin.sym} 1020 -160 1 0 {name=l33 sig_type=std_logic lab=vdd}
N 1020 -70 1020 -40 {}
C {devices/lab_pin.sym} 1020 -40 3 0 {name=l34 sig_type=std_logic lab=platen}
N 980 -100 950 -100 {}
C {devices/lab_pin.sym} 950 -100 0 0 {name=l35 sig_type=std_logic lab=pullup}
N 1020 -100 1060 -100 {}
C {devices/lab_pin.sym} 1060 -100 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {MUP and MUN lift the off plates to vdd while pullup pulses low
after turn-off, far faster than the keepers. Minimum size keeps
their drain junction off the plates.} 700 60 0 0 0.3 0.3 {}
T {coarse_cell: switched MIM pair across the tank} -840 -400 0 0 0.45 0.45 {}
T {rhigh keepers of about 60 kOhm to sel hold off plates at vdd
with no static current when on. Their parasitic sets the off-state,
so they are kept short and the pullup pulse does the fast lift.} -700 260 0 0 0.3 0.3 {}
T {MDP and MDN pull the plates low with the switch gate,
so the switch is fully on within one tank period.
Minimum width keeps their junction off the off plates.} -100 220 0 0 0.3 0.3 {}
T {Every device carries its own format without m=,
because the kit symbol prints m=1 on a subcircuit call.
R and C keep an m=1 attribute for the kit's value expressions.} -840 380 0 0 0.3 0.3 {}
