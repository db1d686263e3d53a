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
N -200 30 -200 0 {}
C {devices/lab_pin.sym} -200 0 1 0 {name=l6 sig_type=std_logic lab=iref}
N -240 60 -270 60 {}
C {devices/lab_pin.sym} -270 60 0 0 {name=l7 sig_type=std_logic lab=iref}
N -200 90 -200 120 {}
C {devices/lab_pin.sym} -200 120 3 0 {name=l8 sig_type=std_logic lab=vss}
N -200 60 -160 60 {}
C {devices/lab_pin.sym} -160 60 2 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 -20 0 0 {name=R1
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
N 0 -50 0 -80 {}
C {devices/lab_pin.sym} 0 -80 1 0 {name=l10 sig_type=std_logic lab=iref}
N 0 10 0 40 {}
C {devices/lab_pin.sym} 0 40 3 0 {name=l11 sig_type=std_logic lab=nbias}
C {sg13g2_pr/cap_cmim.sym} 150 60 0 0 {name=C1
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
lvs_format="C@name @pinlist @model w=@w l=@l"
}
N 150 30 150 0 {}
C {devices/lab_pin.sym} 150 0 1 0 {name=l12 sig_type=std_logic lab=nbias}
N 150 90 150 120 {}
C {devices/lab_pin.sym} 150 120 3 0 {name=l13 sig_type=std_logic lab=vss}
T {bias: tail mirror reference with RC filter} -560 -300 0 0 0.45 0.45 {}
T {R1 about 0.65 kOhm, C1 about 0.22 pF. The tail gate adds about 1.8 pF,
so R1 is kept short for the tail gate to recover from the kick of a swing
change within the 20 ns settling budget. The filter only has to suppress
noise near 2 f0.} -40 -200 0 0 0.3 0.3 {}
T {MD 16u / 0.5u in 4u fingers, mirrored 15 times by the core tail
and by 4u / 0.5u legs in the buffers} -560 200 0 0 0.3 0.3 {}
T {en has no device here. nbias stays up while en is low, because iref alone
would take about 17 ns to charge the tail gate again after enable. The core
and the buffers cut their own current paths instead.} -560 280 0 0 0.3 0.3 {}
T {Every device carries its own format without m=,
because the kit symbol prints m=1 on a subcircuit call.
R and C keep an m=1 attribute for the kit's value expressions.} -560 400 0 0 0.3 0.3 {}
