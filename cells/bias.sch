v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -120 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -560 -80 0 0 {name=p2 lab=en}
C {devices/opin.sym} -560 -40 0 0 {name=p3 lab=nbias}
C {devices/iopin.sym} -560 0 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -560 40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 60 0 0 {name=MD
l=0.5u
w=16u
ng=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -200 -60 -200 0 {}
N -200 0 -200 30 {}
N -240 60 -240 0 {}
N -240 0 -200 0 {}
N -200 90 -200 120 {}
C {devices/lab_pin.sym} -200 120 3 0 {name=l1 sig_type=std_logic lab=vss}
N -200 60 -130 60 {}
C {devices/lab_pin.sym} -130 60 2 0 {name=l2 sig_type=std_logic lab=vss}
N -200 -60 -140 -60 {}
N -140 -60 -80 -60 {}
N -140 -60 -140 -90 {}
C {devices/lab_pin.sym} -140 -90 1 0 {name=l3 sig_type=std_logic lab=iref}
C {sg13g2_pr/rppd.sym} -80 -20 0 0 {name=R1
w=0.5u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
N -80 -60 -80 -50 {}
C {sg13g2_pr/cap_cmim.sym} -80 100 0 0 {name=C1
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
lvs_format="C@name @pinlist @model w=@w l=@l"
}
N -80 10 -80 40 {}
N -80 40 -80 70 {}
N -80 130 -80 160 {}
C {devices/lab_pin.sym} -80 160 3 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 120 0 0 {name=MOFF
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -80 40 100 40 {}
N 100 40 100 90 {}
N 100 40 180 40 {}
C {devices/lab_pin.sym} 180 40 2 0 {name=l5 sig_type=std_logic lab=nbias}
N 60 120 30 120 {}
C {devices/lab_pin.sym} 30 120 0 0 {name=l6 sig_type=std_logic lab=enb}
N 100 150 100 180 {}
C {devices/lab_pin.sym} 100 180 3 0 {name=l7 sig_type=std_logic lab=vss}
N 100 120 170 120 {}
C {devices/lab_pin.sym} 170 120 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -40 0 0 {name=MIP
l=0.13u
w=0.6u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 80 0 0 {name=MIN
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 440 -10 440 20 {}
N 440 20 440 50 {}
N 440 20 480 20 {}
C {devices/lab_pin.sym} 480 20 2 0 {name=l9 sig_type=std_logic lab=enb}
N 400 -40 400 20 {}
N 400 20 400 80 {}
N 400 20 360 20 {}
C {devices/lab_pin.sym} 360 20 0 0 {name=l10 sig_type=std_logic lab=en}
N 440 -70 440 -100 {}
C {devices/lab_pin.sym} 440 -100 1 0 {name=l11 sig_type=std_logic lab=vdd}
N 440 -40 510 -40 {}
C {devices/lab_pin.sym} 510 -40 2 0 {name=l12 sig_type=std_logic lab=vdd}
N 440 110 440 140 {}
C {devices/lab_pin.sym} 440 140 3 0 {name=l13 sig_type=std_logic lab=vss}
N 440 80 510 80 {}
C {devices/lab_pin.sym} 510 80 2 0 {name=l14 sig_type=std_logic lab=vss}
T {bias: tail mirror reference with RC filter} -560 -300 0 0 0.45 0.45 {}
T {R1 about 0.65 kOhm, C1 about 0.22 pF. The tail gate itself adds
about 1.8 pF, so R1 is kept short for the tail gate to recover from
the kick of a swing change within the 20 ns settling budget.
The filter only has to suppress noise near 2 f0.} -60 -170 0 0 0.3 0.3 {}
T {MD 16u / 0.5u in 4u fingers, mirrored 15 times by the core tail
and by 4u / 0.5u legs in the buffers} -380 200 0 0 0.3 0.3 {}
T {MOFF holds nbias at 0 V while en is low} 40 240 0 0 0.3 0.3 {}
T {Every device carries its own format without m=,
because the kit symbol prints m=1 on a subcircuit call.
R and C keep an m=1 attribute for the kit's value expressions.} -560 260 0 0 0.3 0.3 {}
