v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -900 -160 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -900 -120 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -900 -80 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} -900 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -900 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -600 0 0 0 {name=CN
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
lvs_format="C@name @pinlist @model w=@w l=@l"
}
N -600 -30 -600 -60 {}
C {devices/lab_pin.sym} -600 -60 1 0 {name=l1 sig_type=std_logic lab=in}
N -600 30 -600 60 {}
C {devices/lab_pin.sym} -600 60 3 0 {name=l2 sig_type=std_logic lab=gn}
C {sg13g2_pr/cap_cmim.sym} -500 0 0 0 {name=CP
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
lvs_format="C@name @pinlist @model w=@w l=@l"
}
N -500 -30 -500 -60 {}
C {devices/lab_pin.sym} -500 -60 1 0 {name=l3 sig_type=std_logic lab=in}
N -500 30 -500 60 {}
C {devices/lab_pin.sym} -500 60 3 0 {name=l4 sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=RN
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
C {devices/lab_pin.sym} -400 -60 1 0 {name=l5 sig_type=std_logic lab=out}
N -400 30 -400 60 {}
C {devices/lab_pin.sym} -400 60 3 0 {name=l6 sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=RP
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
N -300 -30 -300 -60 {}
C {devices/lab_pin.sym} -300 -60 1 0 {name=l7 sig_type=std_logic lab=pbias}
N -300 30 -300 60 {}
C {devices/lab_pin.sym} -300 60 3 0 {name=l8 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP
l=0.26u
w=8.2u
ng=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 20 -130 20 -160 {}
C {devices/lab_pin.sym} 20 -160 1 0 {name=l9 sig_type=std_logic lab=vdd}
N 20 -70 20 -40 {}
C {devices/lab_pin.sym} 20 -40 3 0 {name=l10 sig_type=std_logic lab=out}
N -20 -100 -50 -100 {}
C {devices/lab_pin.sym} -50 -100 0 0 {name=l11 sig_type=std_logic lab=gp}
N 20 -100 60 -100 {}
C {devices/lab_pin.sym} 60 -100 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN
l=0.13u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 20 70 20 40 {}
C {devices/lab_pin.sym} 20 40 1 0 {name=l13 sig_type=std_logic lab=out}
N 20 130 20 160 {}
C {devices/lab_pin.sym} 20 160 3 0 {name=l14 sig_type=std_logic lab=vss}
N -20 100 -50 100 {}
C {devices/lab_pin.sym} -50 100 0 0 {name=l15 sig_type=std_logic lab=gn}
N 20 100 60 100 {}
C {devices/lab_pin.sym} 60 100 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -100 0 0 {name=MD
l=0.26u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 270 -130 270 -160 {}
C {devices/lab_pin.sym} 270 -160 1 0 {name=l17 sig_type=std_logic lab=vdd}
N 270 -70 270 -40 {}
C {devices/lab_pin.sym} 270 -40 3 0 {name=l18 sig_type=std_logic lab=pbias}
N 230 -100 200 -100 {}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l19 sig_type=std_logic lab=pbias}
N 270 -100 310 -100 {}
C {devices/lab_pin.sym} 310 -100 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=ML
l=0.5u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 270 70 270 40 {}
C {devices/lab_pin.sym} 270 40 1 0 {name=l21 sig_type=std_logic lab=legd}
N 270 130 270 160 {}
C {devices/lab_pin.sym} 270 160 3 0 {name=l22 sig_type=std_logic lab=vss}
N 230 100 200 100 {}
C {devices/lab_pin.sym} 200 100 0 0 {name=l23 sig_type=std_logic lab=nbias}
N 270 100 310 100 {}
C {devices/lab_pin.sym} 310 100 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MOFF
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 520 70 520 40 {}
C {devices/lab_pin.sym} 520 40 1 0 {name=l25 sig_type=std_logic lab=gn}
N 520 130 520 160 {}
C {devices/lab_pin.sym} 520 160 3 0 {name=l26 sig_type=std_logic lab=vss}
N 480 100 450 100 {}
C {devices/lab_pin.sym} 450 100 0 0 {name=l27 sig_type=std_logic lab=enb}
N 520 100 560 100 {}
C {devices/lab_pin.sym} 560 100 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -100 0 0 {name=MEP
l=0.13u
w=0.6u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 770 -130 770 -160 {}
C {devices/lab_pin.sym} 770 -160 1 0 {name=l29 sig_type=std_logic lab=vdd}
N 770 -70 770 -40 {}
C {devices/lab_pin.sym} 770 -40 3 0 {name=l30 sig_type=std_logic lab=enb}
N 730 -100 700 -100 {}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l31 sig_type=std_logic lab=en}
N 770 -100 810 -100 {}
C {devices/lab_pin.sym} 810 -100 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=MEN
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 770 70 770 40 {}
C {devices/lab_pin.sym} 770 40 1 0 {name=l33 sig_type=std_logic lab=enb}
N 770 130 770 160 {}
C {devices/lab_pin.sym} 770 160 3 0 {name=l34 sig_type=std_logic lab=vss}
N 730 100 700 100 {}
C {devices/lab_pin.sym} 700 100 0 0 {name=l35 sig_type=std_logic lab=en}
N 770 100 810 100 {}
C {devices/lab_pin.sym} 810 100 2 0 {name=l36 sig_type=std_logic lab=vss}
T {buffer: inverter with its PMOS current mirrored from iref} -900 -400 0 0 0.45 0.45 {}
T {Separate couplings bias the gates apart: gn by RN from out,
gp from the mirror diode MD, so the stage current
is iref-set and not the threshold sum} -900 300 0 0 0.3 0.3 {}
T {ML 4u / 0.5u against the 16u / 0.5u bias diode: 25 uA.
MP is 4.1 times MD: about 100 uA. MP's drain sits at the NMOS
gate level, not at MD's, so both take L = 0.26u to stay within 20%} 150 220 0 0 0.3 0.3 {}
T {rppd 20 kOhm with 54 fF: 1 ns bias time constant} -500 -150 0 0 0.3 0.3 {}
T {MOFF holds gn at 0 V while en is low} 450 220 0 0 0.3 0.3 {}
T {Every device carries its own format without m=,
because the kit symbol prints m=1 on a subcircuit call.
R and C keep an m=1 attribute for the kit's value expressions.} -900 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=MPOFF
l=0.13u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 270 -270 270 -240 {}
C {devices/lab_pin.sym} 270 -240 3 0 {name=l101 sig_type=std_logic lab=pbias}
N 230 -300 200 -300 {}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l102 sig_type=std_logic lab=en}
N 270 -330 270 -360 {}
C {devices/lab_pin.sym} 270 -360 1 0 {name=l103 sig_type=std_logic lab=vdd}
N 270 -300 310 -300 {}
C {devices/lab_pin.sym} 310 -300 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {MSW opens the mirror leg while en is low, when nbias stays up,
and MPOFF then lifts pbias to vdd so that MP is off} 150 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -20 0 0 {name=MSW
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 400 -50 400 -80 {}
C {devices/lab_pin.sym} 400 -80 1 0 {name=l201 sig_type=std_logic lab=pbias}
N 360 -20 330 -20 {}
C {devices/lab_pin.sym} 330 -20 0 0 {name=l202 sig_type=std_logic lab=en}
N 400 10 400 40 {}
C {devices/lab_pin.sym} 400 40 3 0 {name=l203 sig_type=std_logic lab=legd}
N 400 -20 440 -20 {}
C {devices/lab_pin.sym} 440 -20 2 0 {name=l204 sig_type=std_logic lab=vss}
