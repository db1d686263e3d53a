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
l=0.13u
w=4u
ng=2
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
T {buffer: inverter with its PMOS current set by iref through a replica bias} -900 -400 0 0 0.45 0.45 {}
T {Separate couplings bias the gates apart: gn by RN from out,
gp from pbias through RP, so the stage current
is iref-set and not the threshold sum} -900 300 0 0 0.3 0.3 {}
T {rppd 20 kOhm with 54 fF: 1 ns bias time constant} -500 -150 0 0 0.3 0.3 {}
T {MOFF holds gn at 0 V while en is low} 450 220 0 0 0.3 0.3 {}
T {Every device carries its own format without m=,
because the kit symbol prints m=1 on a subcircuit call.
R and C keep an m=1 attribute for the kit's value expressions.} -900 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MD
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 20 570 20 540 {}
C {devices/lab_pin.sym} 20 540 1 0 {name=m1 sig_type=std_logic lab=vdd}
N 20 630 20 660 {}
C {devices/lab_pin.sym} 20 660 3 0 {name=m2 sig_type=std_logic lab=mirror}
N -20 600 -50 600 {}
C {devices/lab_pin.sym} -50 600 0 0 {name=m3 sig_type=std_logic lab=pbias}
N 20 600 60 600 {}
C {devices/lab_pin.sym} 60 600 2 0 {name=m4 sig_type=std_logic lab=vdd}
T {Reference PMOS, a quarter of MP} 100 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MR
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 620 570 620 540 {}
C {devices/lab_pin.sym} 620 540 1 0 {name=m5 sig_type=std_logic lab=vdd}
N 620 630 620 660 {}
C {devices/lab_pin.sym} 620 660 3 0 {name=m6 sig_type=std_logic lab=replica}
N 580 600 550 600 {}
C {devices/lab_pin.sym} 550 600 0 0 {name=m7 sig_type=std_logic lab=pbias}
N 620 600 660 600 {}
C {devices/lab_pin.sym} 660 600 2 0 {name=m8 sig_type=std_logic lab=vdd}
T {Replica PMOS, equal to MD} 700 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNR
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 1220 570 1220 540 {}
C {devices/lab_pin.sym} 1220 540 1 0 {name=m9 sig_type=std_logic lab=replica}
N 1220 630 1220 660 {}
C {devices/lab_pin.sym} 1220 660 3 0 {name=m10 sig_type=std_logic lab=vss}
N 1180 600 1150 600 {}
C {devices/lab_pin.sym} 1150 600 0 0 {name=m11 sig_type=std_logic lab=replica}
N 1220 600 1260 600 {}
C {devices/lab_pin.sym} 1260 600 2 0 {name=m12 sig_type=std_logic lab=vss}
T {Quarter of MN, so replica sits at the DC level of out} 1300 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=ML1
l=0.5u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 20 870 20 840 {}
C {devices/lab_pin.sym} 20 840 1 0 {name=m13 sig_type=std_logic lab=mirror}
N 20 930 20 960 {}
C {devices/lab_pin.sym} 20 960 3 0 {name=m14 sig_type=std_logic lab=mirror1}
N -20 900 -50 900 {}
C {devices/lab_pin.sym} -50 900 0 0 {name=m15 sig_type=std_logic lab=nbias}
N 20 900 60 900 {}
C {devices/lab_pin.sym} 60 900 2 0 {name=m16 sig_type=std_logic lab=vss}
T {ML1 to ML4: bias diode stacked four high, 25 uA.
A single 1u / 0.5u reads 13 to 19% low from narrow width} 100 860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=ML2
l=0.5u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 620 870 620 840 {}
C {devices/lab_pin.sym} 620 840 1 0 {name=m17 sig_type=std_logic lab=mirror1}
N 620 930 620 960 {}
C {devices/lab_pin.sym} 620 960 3 0 {name=m18 sig_type=std_logic lab=mirror2}
N 580 900 550 900 {}
C {devices/lab_pin.sym} 550 900 0 0 {name=m19 sig_type=std_logic lab=nbias}
N 620 900 660 900 {}
C {devices/lab_pin.sym} 660 900 2 0 {name=m20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=ML3
l=0.5u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 1220 870 1220 840 {}
C {devices/lab_pin.sym} 1220 840 1 0 {name=m21 sig_type=std_logic lab=mirror2}
N 1220 930 1220 960 {}
C {devices/lab_pin.sym} 1220 960 3 0 {name=m22 sig_type=std_logic lab=mirror3}
N 1180 900 1150 900 {}
C {devices/lab_pin.sym} 1150 900 0 0 {name=m23 sig_type=std_logic lab=nbias}
N 1220 900 1260 900 {}
C {devices/lab_pin.sym} 1260 900 2 0 {name=m24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=ML4
l=0.5u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 20 1170 20 1140 {}
C {devices/lab_pin.sym} 20 1140 1 0 {name=m25 sig_type=std_logic lab=mirror3}
N 20 1230 20 1260 {}
C {devices/lab_pin.sym} 20 1260 3 0 {name=m26 sig_type=std_logic lab=vss}
N -20 1200 -50 1200 {}
C {devices/lab_pin.sym} -50 1200 0 0 {name=m27 sig_type=std_logic lab=nbias}
N 20 1200 60 1200 {}
C {devices/lab_pin.sym} 60 1200 2 0 {name=m28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MA1
l=0.5u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 620 1170 620 1140 {}
C {devices/lab_pin.sym} 620 1140 1 0 {name=m29 sig_type=std_logic lab=sense}
N 620 1230 620 1260 {}
C {devices/lab_pin.sym} 620 1260 3 0 {name=m30 sig_type=std_logic lab=tail}
N 580 1200 550 1200 {}
C {devices/lab_pin.sym} 550 1200 0 0 {name=m31 sig_type=std_logic lab=mirror}
N 620 1200 660 1200 {}
C {devices/lab_pin.sym} 660 1200 2 0 {name=m32 sig_type=std_logic lab=vss}
T {Pair that holds mirror at replica} 700 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MA2
l=0.5u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 1220 1170 1220 1140 {}
C {devices/lab_pin.sym} 1220 1140 1 0 {name=m33 sig_type=std_logic lab=pbias}
N 1220 1230 1220 1260 {}
C {devices/lab_pin.sym} 1220 1260 3 0 {name=m34 sig_type=std_logic lab=tail}
N 1180 1200 1150 1200 {}
C {devices/lab_pin.sym} 1150 1200 0 0 {name=m35 sig_type=std_logic lab=replica}
N 1220 1200 1260 1200 {}
C {devices/lab_pin.sym} 1260 1200 2 0 {name=m36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPL
l=0.13u
w=0.6u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 20 1470 20 1440 {}
C {devices/lab_pin.sym} 20 1440 1 0 {name=m37 sig_type=std_logic lab=vdd}
N 20 1530 20 1560 {}
C {devices/lab_pin.sym} 20 1560 3 0 {name=m38 sig_type=std_logic lab=pbias}
N -20 1500 -50 1500 {}
C {devices/lab_pin.sym} -50 1500 0 0 {name=m39 sig_type=std_logic lab=pbias}
N 20 1500 60 1500 {}
C {devices/lab_pin.sym} 60 1500 2 0 {name=m40 sig_type=std_logic lab=vdd}
T {Diode load keeps pbias low-impedance. 0.6 um puts the
pair near balance with the bleed at every corner} 100 1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPS
l=0.13u
w=0.6u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 620 1470 620 1440 {}
C {devices/lab_pin.sym} 620 1440 1 0 {name=m41 sig_type=std_logic lab=vdd}
N 620 1530 620 1560 {}
C {devices/lab_pin.sym} 620 1560 3 0 {name=m42 sig_type=std_logic lab=sense}
N 580 1500 550 1500 {}
C {devices/lab_pin.sym} 550 1500 0 0 {name=m43 sig_type=std_logic lab=sense}
N 620 1500 660 1500 {}
C {devices/lab_pin.sym} 660 1500 2 0 {name=m44 sig_type=std_logic lab=vdd}
T {Matches MPL on the sense side} 700 1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MT1
l=0.5u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 1220 1470 1220 1440 {}
C {devices/lab_pin.sym} 1220 1440 1 0 {name=m45 sig_type=std_logic lab=tail}
N 1220 1530 1220 1560 {}
C {devices/lab_pin.sym} 1220 1560 3 0 {name=m46 sig_type=std_logic lab=tail1}
N 1180 1500 1150 1500 {}
C {devices/lab_pin.sym} 1150 1500 0 0 {name=m47 sig_type=std_logic lab=nbias}
N 1220 1500 1260 1500 {}
C {devices/lab_pin.sym} 1260 1500 2 0 {name=m48 sig_type=std_logic lab=vss}
T {MT1 to MT4: pair tail, stacked as ML} 1300 1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MT2
l=0.5u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 20 1770 20 1740 {}
C {devices/lab_pin.sym} 20 1740 1 0 {name=m49 sig_type=std_logic lab=tail1}
N 20 1830 20 1860 {}
C {devices/lab_pin.sym} 20 1860 3 0 {name=m50 sig_type=std_logic lab=tail2}
N -20 1800 -50 1800 {}
C {devices/lab_pin.sym} -50 1800 0 0 {name=m51 sig_type=std_logic lab=nbias}
N 20 1800 60 1800 {}
C {devices/lab_pin.sym} 60 1800 2 0 {name=m52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MT3
l=0.5u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 620 1770 620 1740 {}
C {devices/lab_pin.sym} 620 1740 1 0 {name=m53 sig_type=std_logic lab=tail2}
N 620 1830 620 1860 {}
C {devices/lab_pin.sym} 620 1860 3 0 {name=m54 sig_type=std_logic lab=tail3}
N 580 1800 550 1800 {}
C {devices/lab_pin.sym} 550 1800 0 0 {name=m55 sig_type=std_logic lab=nbias}
N 620 1800 660 1800 {}
C {devices/lab_pin.sym} 660 1800 2 0 {name=m56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MT4
l=0.5u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 1220 1770 1220 1740 {}
C {devices/lab_pin.sym} 1220 1740 1 0 {name=m57 sig_type=std_logic lab=tail3}
N 1220 1830 1220 1860 {}
C {devices/lab_pin.sym} 1220 1860 3 0 {name=m58 sig_type=std_logic lab=vss}
N 1180 1800 1150 1800 {}
C {devices/lab_pin.sym} 1150 1800 0 0 {name=m59 sig_type=std_logic lab=nbias}
N 1220 1800 1260 1800 {}
C {devices/lab_pin.sym} 1260 1800 2 0 {name=m60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MSTART
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 20 2070 20 2040 {}
C {devices/lab_pin.sym} 20 2040 1 0 {name=m61 sig_type=std_logic lab=pbias}
N 20 2130 20 2160 {}
C {devices/lab_pin.sym} 20 2160 3 0 {name=m62 sig_type=std_logic lab=mirror}
N -20 2100 -50 2100 {}
C {devices/lab_pin.sym} -50 2100 0 0 {name=m63 sig_type=std_logic lab=nbias}
N 20 2100 60 2100 {}
C {devices/lab_pin.sym} 60 2100 2 0 {name=m64 sig_type=std_logic lab=vss}
T {Pulls pbias down while mirror is low after enable,
off once mirror rises above nbias} 100 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MBLEED
l=1u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 620 2070 620 2040 {}
C {devices/lab_pin.sym} 620 2040 1 0 {name=m65 sig_type=std_logic lab=pbias}
N 620 2130 620 2160 {}
C {devices/lab_pin.sym} 620 2160 3 0 {name=m66 sig_type=std_logic lab=vss}
N 580 2100 550 2100 {}
C {devices/lab_pin.sym} 550 2100 0 0 {name=m67 sig_type=std_logic lab=nbias}
N 620 2100 660 2100 {}
C {devices/lab_pin.sym} 660 2100 2 0 {name=m68 sig_type=std_logic lab=vss}
T {Bleed, about 7 uA. Without it the loop can
rest with no current, since MA2 needs replica up} 700 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MBLEEDS
l=1u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 1220 2070 1220 2040 {}
C {devices/lab_pin.sym} 1220 2040 1 0 {name=m69 sig_type=std_logic lab=sense}
N 1220 2130 1220 2160 {}
C {devices/lab_pin.sym} 1220 2160 3 0 {name=m70 sig_type=std_logic lab=vss}
N 1180 2100 1150 2100 {}
C {devices/lab_pin.sym} 1150 2100 0 0 {name=m71 sig_type=std_logic lab=nbias}
N 1220 2100 1260 2100 {}
C {devices/lab_pin.sym} 1260 2100 2 0 {name=m72 sig_type=std_logic lab=vss}
T {Matches MBLEED on the sense side} 1300 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CM
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
lvs_format="C@name @pinlist @model w=@w l=@l"
}
N 1800 570 1800 540 {}
C {devices/lab_pin.sym} 1800 540 1 0 {name=m73 sig_type=std_logic lab=mirror}
N 1800 630 1800 660 {}
C {devices/lab_pin.sym} 1800 660 3 0 {name=m74 sig_type=std_logic lab=vss}
T {About 37 fF: dominant pole of the replica loop on mirror} 1900 560 0 0 0.25 0.25 {}
T {MA1 and MA2 drive pbias until MD carries the ML current with its drain
at replica, the DC level of out. MP then sees MD's gate and drain voltages
and carries four times the ML current at every corner} 0 480 0 0 0.25 0.25 {}
