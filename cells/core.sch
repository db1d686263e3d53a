v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -520 -200 0 0 {name=p1 lab=tankp}
C {devices/iopin.sym} -520 -160 0 0 {name=p2 lab=tankn}
C {devices/ipin.sym} -520 -120 0 0 {name=p3 lab=nbias}
C {devices/iopin.sym} -520 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -520 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -180 0 0 {name=MP1
l=0.25u
w=64u
ng=16
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -180 0 1 {name=MP2
l=0.25u
w=64u
ng=16
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -160 -210 -160 -240 {}
C {devices/lab_pin.sym} -160 -240 1 0 {name=l1 sig_type=std_logic lab=vdd}
N -160 -180 -90 -180 {}
C {devices/lab_pin.sym} -90 -180 2 0 {name=l2 sig_type=std_logic lab=vdd}
N 160 -210 160 -240 {}
C {devices/lab_pin.sym} 160 -240 1 0 {name=l3 sig_type=std_logic lab=vdd}
N 160 -180 90 -180 {}
C {devices/lab_pin.sym} 90 -180 0 0 {name=l4 sig_type=std_logic lab=vdd}
N -200 -180 -230 -180 {}
C {devices/lab_pin.sym} -230 -180 0 0 {name=l5 sig_type=std_logic lab=tankn}
N 200 -180 230 -180 {}
C {devices/lab_pin.sym} 230 -180 2 0 {name=l6 sig_type=std_logic lab=tankp}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -20 0 0 {name=MN1
l=0.35u
w=32u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -20 0 1 {name=MN2
l=0.35u
w=32u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -160 -20 -90 -20 {}
C {devices/lab_pin.sym} -90 -20 2 0 {name=l7 sig_type=std_logic lab=vss}
N 160 -20 90 -20 {}
C {devices/lab_pin.sym} 90 -20 0 0 {name=l8 sig_type=std_logic lab=vss}
N -200 -20 -230 -20 {}
C {devices/lab_pin.sym} -230 -20 0 0 {name=l9 sig_type=std_logic lab=tankn}
N 200 -20 230 -20 {}
C {devices/lab_pin.sym} 230 -20 2 0 {name=l10 sig_type=std_logic lab=tankp}
N -160 -150 -160 -100 {}
N -160 -100 -160 -50 {}
N 160 -150 160 -100 {}
N 160 -100 160 -50 {}
N -160 -100 -240 -100 {}
C {devices/lab_pin.sym} -240 -100 0 0 {name=l11 sig_type=std_logic lab=tankp}
N 160 -100 240 -100 {}
C {devices/lab_pin.sym} 240 -100 2 0 {name=l12 sig_type=std_logic lab=tankn}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=MT
l=0.5u
w=60u
ng=12
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -160 10 -160 50 {}
N -160 50 0 50 {}
N 0 50 160 50 {}
N 160 50 160 10 {}
N 0 50 0 90 {}
N 0 50 0 30 {}
C {devices/lab_pin.sym} 0 30 1 0 {name=l13 sig_type=std_logic lab=tail}
N -40 120 -70 120 {}
C {devices/lab_pin.sym} -70 120 0 0 {name=l14 sig_type=std_logic lab=nbias}
N 0 150 0 180 {}
C {devices/lab_pin.sym} 0 180 3 0 {name=l15 sig_type=std_logic lab=vss}
N 0 120 70 120 {}
C {devices/lab_pin.sym} 70 120 2 0 {name=l16 sig_type=std_logic lab=vss}
T {core: complementary cross-coupled pair with NMOS tail} -520 -400 0 0 0.45 0.45 {}
T {L = 0.25u PMOS: threshold sum under 0.9 V at slow_cold} 300 -230 0 0 0.3 0.3 {}
T {L = 0.35u: lower threshold for headroom at slow_cold} 300 -70 0 0 0.3 0.3 {}
T {Tail is 15 times bias MD (60u / 4u, both L = 0.5u):
1.5 mA from 100 uA iref} 120 100 0 0 0.3 0.3 {}
T {Every device carries its own format without m=,
because the kit symbol prints m=1 on a subcircuit call.} -520 260 0 0 0.3 0.3 {}
