v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -640 -160 0 0 {name=p1 lab=tankp}
C {devices/iopin.sym} -640 -120 0 0 {name=p2 lab=tankn}
C {devices/ipin.sym} -640 -80 0 0 {name=p3 lab=sel}
C {devices/iopin.sym} -640 -40 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -640 0 0 0 {name=p5 lab=vss}
T {sel is active low} -580 -92 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -240 -140 0 0 {name=CP
model=cap_cmim
w=2.0u
l=2.0u
m=1
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
lvs_format="C@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 240 -140 0 0 {name=CN
model=cap_cmim
w=2.0u
l=2.0u
m=1
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
lvs_format="C@name @pinlist @model w=@w l=@l"
}
N -240 -170 -240 -200 {}
C {devices/lab_pin.sym} -240 -200 1 0 {name=l1 sig_type=std_logic lab=tankp}
N 240 -170 240 -200 {}
C {devices/lab_pin.sym} 240 -200 1 0 {name=l2 sig_type=std_logic lab=tankn}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=MSW
l=0.13u
w=2u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -240 -110 -240 -60 {}
N -240 -60 -120 -60 {}
N -120 -60 0 -60 {}
N 0 -60 0 -30 {}
N 240 -110 240 60 {}
N 240 60 120 60 {}
N 120 60 0 60 {}
N 0 60 0 30 {}
N -40 0 -100 0 {}
C {devices/lab_pin.sym} -100 0 0 0 {name=l3 sig_type=std_logic lab=gate}
N 0 0 70 0 {}
C {devices/lab_pin.sym} 70 0 2 0 {name=l4 sig_type=std_logic lab=vss}
N -120 -60 -120 -80 {}
C {devices/lab_pin.sym} -120 -80 1 0 {name=l5 sig_type=std_logic lab=platep}
N 120 60 120 80 {}
C {devices/lab_pin.sym} 120 80 3 0 {name=l6 sig_type=std_logic lab=platen}
C {sg13g2_pr/rhigh.sym} -360 60 0 0 {name=RP
w=0.5u
l=40u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
C {sg13g2_pr/rhigh.sym} 360 100 0 0 {name=RN
w=0.5u
l=40u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
N -240 -60 -360 -60 {}
N -360 -60 -360 30 {}
N 240 60 360 60 {}
N 360 60 360 70 {}
N -360 90 -360 120 {}
C {devices/lab_pin.sym} -360 120 3 0 {name=l7 sig_type=std_logic lab=sel}
N 360 130 360 160 {}
C {devices/lab_pin.sym} 360 160 3 0 {name=l8 sig_type=std_logic lab=sel}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MIP
l=0.13u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MIN
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 620 -30 620 0 {}
N 620 0 620 30 {}
N 620 0 660 0 {}
C {devices/lab_pin.sym} 660 0 2 0 {name=l9 sig_type=std_logic lab=gate}
N 580 -60 580 0 {}
N 580 0 580 60 {}
N 580 0 540 0 {}
C {devices/lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=sel}
N 620 -90 620 -120 {}
C {devices/lab_pin.sym} 620 -120 1 0 {name=l11 sig_type=std_logic lab=vdd}
N 620 -60 690 -60 {}
C {devices/lab_pin.sym} 690 -60 2 0 {name=l12 sig_type=std_logic lab=vdd}
N 620 90 620 120 {}
C {devices/lab_pin.sym} 620 120 3 0 {name=l13 sig_type=std_logic lab=vss}
N 620 60 690 60 {}
C {devices/lab_pin.sym} 690 60 2 0 {name=l14 sig_type=std_logic lab=vss}
T {coarse_cell: switched MIM pair across the tank} -640 -340 0 0 0.45 0.45 {}
T {rhigh about 120 kOhm pull-ups to sel: off plates at vdd,
no static current when on} -300 180 0 0 0.3 0.3 {}
T {Every device carries its own format without m=,
because the kit symbol prints m=1 on a subcircuit call.
R and C keep an m=1 attribute for the kit's value expressions.} -640 260 0 0 0.3 0.3 {}
