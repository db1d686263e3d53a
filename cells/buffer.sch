v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -640 -120 0 0 {name=p1 lab=in}
C {devices/opin.sym} -640 -80 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -640 -40 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -640 0 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -640 40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -500 0 0 0 {name=C1
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
lvs_format="C@name @pinlist @model w=@w l=@l"
}
N -500 -30 -500 -60 {}
C {devices/lab_pin.sym} -500 -60 1 0 {name=l1 sig_type=std_logic lab=in}
N -500 30 -500 60 {}
C {devices/lab_pin.sym} -500 60 3 0 {name=l2 sig_type=std_logic lab=g}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=R1
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
N -400 -30 -400 -60 {}
C {devices/lab_pin.sym} -400 -60 1 0 {name=l3 sig_type=std_logic lab=x}
N -400 30 -400 60 {}
C {devices/lab_pin.sym} -400 60 3 0 {name=l4 sig_type=std_logic lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -60 0 0 {name=MP1
l=0.3u
w=4u
ng=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 60 0 0 {name=MN1
l=0.3u
w=2u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -160 -60 -160 0 {}
N -160 0 -160 60 {}
N -160 0 -200 0 {}
C {devices/lab_pin.sym} -200 0 0 0 {name=l5 sig_type=std_logic lab=g}
N -120 -30 -120 0 {}
N -120 0 -120 30 {}
N -120 -90 -120 -120 {}
C {devices/lab_pin.sym} -120 -120 1 0 {name=l6 sig_type=std_logic lab=vdd}
N -120 -60 -50 -60 {}
C {devices/lab_pin.sym} -50 -60 2 0 {name=l7 sig_type=std_logic lab=vdd}
N -120 90 -120 120 {}
C {devices/lab_pin.sym} -120 120 3 0 {name=l8 sig_type=std_logic lab=vss}
N -120 60 -50 60 {}
C {devices/lab_pin.sym} -50 60 2 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -60 0 0 {name=MP2
l=0.3u
w=8u
ng=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 60 0 0 {name=MN2
l=0.3u
w=4u
ng=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -120 0 -60 0 {}
N -60 0 40 0 {}
N 40 -60 40 0 {}
N 40 0 40 60 {}
N -60 0 -60 -20 {}
C {devices/lab_pin.sym} -60 -20 1 0 {name=l10 sig_type=std_logic lab=x}
N 80 -30 80 0 {}
N 80 0 80 30 {}
N 80 0 140 0 {}
C {devices/lab_pin.sym} 140 0 2 0 {name=l11 sig_type=std_logic lab=out}
N 80 -90 80 -120 {}
C {devices/lab_pin.sym} 80 -120 1 0 {name=l12 sig_type=std_logic lab=vdd}
N 80 -60 150 -60 {}
C {devices/lab_pin.sym} 150 -60 2 0 {name=l13 sig_type=std_logic lab=vdd}
N 80 90 80 120 {}
C {devices/lab_pin.sym} 80 120 3 0 {name=l14 sig_type=std_logic lab=vss}
N 80 60 150 60 {}
C {devices/lab_pin.sym} 150 60 2 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=MOFF
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -280 170 -280 140 {}
C {devices/lab_pin.sym} -280 140 1 0 {name=l16 sig_type=std_logic lab=g}
N -320 200 -350 200 {}
C {devices/lab_pin.sym} -350 200 0 0 {name=l17 sig_type=std_logic lab=enb}
N -280 230 -280 260 {}
C {devices/lab_pin.sym} -280 260 3 0 {name=l18 sig_type=std_logic lab=vss}
N -280 200 -210 200 {}
C {devices/lab_pin.sym} -210 200 2 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MEP
l=0.13u
w=0.6u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MEN
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 320 -30 320 0 {}
N 320 0 320 30 {}
N 320 0 360 0 {}
C {devices/lab_pin.sym} 360 0 2 0 {name=l20 sig_type=std_logic lab=enb}
N 280 -60 280 0 {}
N 280 0 280 60 {}
N 280 0 240 0 {}
C {devices/lab_pin.sym} 240 0 0 0 {name=l21 sig_type=std_logic lab=en}
N 320 -90 320 -120 {}
C {devices/lab_pin.sym} 320 -120 1 0 {name=l22 sig_type=std_logic lab=vdd}
N 320 -60 390 -60 {}
C {devices/lab_pin.sym} 390 -60 2 0 {name=l23 sig_type=std_logic lab=vdd}
N 320 90 320 120 {}
C {devices/lab_pin.sym} 320 120 3 0 {name=l24 sig_type=std_logic lab=vss}
N 320 60 390 60 {}
C {devices/lab_pin.sym} 390 60 2 0 {name=l25 sig_type=std_logic lab=vss}
T {buffer: self-biased inverter pair after AC coupling} -640 -300 0 0 0.45 0.45 {}
T {rppd 20 kOhm self-bias} -460 -130 0 0 0.3 0.3 {}
T {L = 0.3u: 0.1 V overdrive at slow_cold trip point} -160 160 0 0 0.3 0.3 {}
T {MOFF holds g at 0 V while en is low} -200 240 0 0 0.3 0.3 {}
T {Every device carries its own format without m=,
because the kit symbol prints m=1 on a subcircuit call.
R and C keep an m=1 attribute for the kit's value expressions.} -640 320 0 0 0.3 0.3 {}
