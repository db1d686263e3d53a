v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -300 0 0 {name=p1 lab=tankp}
C {devices/iopin.sym} -900 -260 0 0 {name=p2 lab=tankn}
C {devices/ipin.sym} -900 -220 0 0 {name=p3 lab=nbias}
C {devices/ipin.sym} -900 -180 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -900 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -900 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MP1
l=0.2u
w=96u
ng=24
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -280 -270 -280 -240 {}
C {devices/lab_pin.sym} -280 -240 3 0 {name=l7 sig_type=std_logic lab=tankp}
N -320 -300 -350 -300 {}
C {devices/lab_pin.sym} -350 -300 0 0 {name=l8 sig_type=std_logic lab=tankn}
N -280 -330 -280 -360 {}
C {devices/lab_pin.sym} -280 -360 1 0 {name=l9 sig_type=std_logic lab=vdd}
N -280 -300 -240 -300 {}
C {devices/lab_pin.sym} -240 -300 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP2
l=0.2u
w=96u
ng=24
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 20 -270 20 -240 {}
C {devices/lab_pin.sym} 20 -240 3 0 {name=l11 sig_type=std_logic lab=tankn}
N -20 -300 -50 -300 {}
C {devices/lab_pin.sym} -50 -300 0 0 {name=l12 sig_type=std_logic lab=tankp}
N 20 -330 20 -360 {}
C {devices/lab_pin.sym} 20 -360 1 0 {name=l13 sig_type=std_logic lab=vdd}
N 20 -300 60 -300 {}
C {devices/lab_pin.sym} 60 -300 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=MN1
l=0.13u
w=32u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -280 -130 -280 -160 {}
C {devices/lab_pin.sym} -280 -160 1 0 {name=l15 sig_type=std_logic lab=tankp}
N -320 -100 -350 -100 {}
C {devices/lab_pin.sym} -350 -100 0 0 {name=l16 sig_type=std_logic lab=gtn}
N -280 -70 -280 -40 {}
C {devices/lab_pin.sym} -280 -40 3 0 {name=l17 sig_type=std_logic lab=tail}
N -280 -100 -240 -100 {}
C {devices/lab_pin.sym} -240 -100 2 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN2
l=0.13u
w=32u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 20 -130 20 -160 {}
C {devices/lab_pin.sym} 20 -160 1 0 {name=l19 sig_type=std_logic lab=tankn}
N -20 -100 -50 -100 {}
C {devices/lab_pin.sym} -50 -100 0 0 {name=l20 sig_type=std_logic lab=gtp}
N 20 -70 20 -40 {}
C {devices/lab_pin.sym} 20 -40 3 0 {name=l21 sig_type=std_logic lab=tail}
N 20 -100 60 -100 {}
C {devices/lab_pin.sym} 60 -100 2 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 100 0 0 {name=MT
l=0.5u
w=256u
ng=64
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -130 70 -130 40 {}
C {devices/lab_pin.sym} -130 40 1 0 {name=l23 sig_type=std_logic lab=tail}
N -170 100 -200 100 {}
C {devices/lab_pin.sym} -200 100 0 0 {name=l24 sig_type=std_logic lab=nbias}
N -130 130 -130 160 {}
C {devices/lab_pin.sym} -130 160 3 0 {name=l25 sig_type=std_logic lab=vss}
N -130 100 -90 100 {}
C {devices/lab_pin.sym} -90 100 2 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=CCN
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
lvs_format="C@name @pinlist @model w=@w l=@l"
}
N 300 -330 300 -360 {}
C {devices/lab_pin.sym} 300 -360 1 0 {name=l27 sig_type=std_logic lab=gtn}
N 300 -270 300 -240 {}
C {devices/lab_pin.sym} 300 -240 3 0 {name=l28 sig_type=std_logic lab=tankn}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=CCP
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
lvs_format="C@name @pinlist @model w=@w l=@l"
}
N 400 -330 400 -360 {}
C {devices/lab_pin.sym} 400 -360 1 0 {name=l29 sig_type=std_logic lab=gtp}
N 400 -270 400 -240 {}
C {devices/lab_pin.sym} 400 -240 3 0 {name=l30 sig_type=std_logic lab=tankp}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=RGN
w=0.5u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
N 300 -130 300 -160 {}
C {devices/lab_pin.sym} 300 -160 1 0 {name=l31 sig_type=std_logic lab=vgate}
N 300 -70 300 -40 {}
C {devices/lab_pin.sym} 300 -40 3 0 {name=l32 sig_type=std_logic lab=gtn}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RGP
w=0.5u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
N 400 -130 400 -160 {}
C {devices/lab_pin.sym} 400 -160 1 0 {name=l33 sig_type=std_logic lab=vgate}
N 400 -70 400 -40 {}
C {devices/lab_pin.sym} 400 -40 3 0 {name=l34 sig_type=std_logic lab=gtp}
C {devices/capa.sym} 500 -100 0 0 {name=CWGN
m=1
value=10f
footprint=1206
device="ceramic capacitor"
}
N 500 -130 500 -160 {}
C {devices/lab_pin.sym} 500 -160 1 0 {name=l35 sig_type=std_logic lab=gtn}
N 500 -70 500 -40 {}
C {devices/lab_pin.sym} 500 -40 3 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 -100 0 0 {name=CWGP
m=1
value=10f
footprint=1206
device="ceramic capacitor"
}
N 600 -130 600 -160 {}
C {devices/lab_pin.sym} 600 -160 1 0 {name=l37 sig_type=std_logic lab=gtp}
N 600 -70 600 -40 {}
C {devices/lab_pin.sym} 600 -40 3 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MS
l=0.13u
w=20u
ng=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 820 -370 820 -340 {}
C {devices/lab_pin.sym} 820 -340 3 0 {name=l39 sig_type=std_logic lab=dtop}
N 780 -400 750 -400 {}
C {devices/lab_pin.sym} 750 -400 0 0 {name=l40 sig_type=std_logic lab=enb}
N 820 -430 820 -460 {}
C {devices/lab_pin.sym} 820 -460 1 0 {name=l41 sig_type=std_logic lab=vdd}
N 820 -400 860 -400 {}
C {devices/lab_pin.sym} 860 -400 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 820 -250 0 0 {name=RD1
w=1u
l=5.67u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
N 820 -280 820 -310 {}
C {devices/lab_pin.sym} 820 -310 1 0 {name=l43 sig_type=std_logic lab=dtop}
N 820 -220 820 -190 {}
C {devices/lab_pin.sym} 820 -190 3 0 {name=l44 sig_type=std_logic lab=vref}
C {sg13g2_pr/rppd.sym} 820 -50 0 0 {name=RD2
w=1u
l=5.67u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
N 820 -80 820 -110 {}
C {devices/lab_pin.sym} 820 -110 1 0 {name=l45 sig_type=std_logic lab=vref}
N 820 -20 820 10 {}
C {devices/lab_pin.sym} 820 10 3 0 {name=l46 sig_type=std_logic lab=d2}
C {sg13g2_pr/rppd.sym} 940 -50 0 0 {name=RD3
w=1u
l=5.67u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
N 940 -80 940 -110 {}
C {devices/lab_pin.sym} 940 -110 1 0 {name=l47 sig_type=std_logic lab=d2}
N 940 -20 940 10 {}
C {devices/lab_pin.sym} 940 10 3 0 {name=l48 sig_type=std_logic lab=d3}
C {sg13g2_pr/rppd.sym} 1060 -50 0 0 {name=RD4
w=1u
l=5.67u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
N 1060 -80 1060 -110 {}
C {devices/lab_pin.sym} 1060 -110 1 0 {name=l49 sig_type=std_logic lab=d3}
N 1060 -20 1060 10 {}
C {devices/lab_pin.sym} 1060 10 3 0 {name=l50 sig_type=std_logic lab=d4}
C {sg13g2_pr/rppd.sym} 1180 -50 0 0 {name=RD5
w=1u
l=5.67u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
N 1180 -80 1180 -110 {}
C {devices/lab_pin.sym} 1180 -110 1 0 {name=l51 sig_type=std_logic lab=d4}
N 1180 -20 1180 10 {}
C {devices/lab_pin.sym} 1180 10 3 0 {name=l52 sig_type=std_logic lab=d5}
C {sg13g2_pr/rppd.sym} 1300 -50 0 0 {name=RD6
w=1u
l=5.67u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
N 1300 -80 1300 -110 {}
C {devices/lab_pin.sym} 1300 -110 1 0 {name=l53 sig_type=std_logic lab=d5}
N 1300 -20 1300 10 {}
C {devices/lab_pin.sym} 1300 10 3 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MEP
l=0.13u
w=0.6u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 1520 -270 1520 -240 {}
C {devices/lab_pin.sym} 1520 -240 3 0 {name=l55 sig_type=std_logic lab=enb}
N 1480 -300 1450 -300 {}
C {devices/lab_pin.sym} 1450 -300 0 0 {name=l56 sig_type=std_logic lab=en}
N 1520 -330 1520 -360 {}
C {devices/lab_pin.sym} 1520 -360 1 0 {name=l57 sig_type=std_logic lab=vdd}
N 1520 -300 1560 -300 {}
C {devices/lab_pin.sym} 1560 -300 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=MEN
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 1520 -180 1520 -210 {}
C {devices/lab_pin.sym} 1520 -210 1 0 {name=l59 sig_type=std_logic lab=enb}
N 1480 -150 1450 -150 {}
C {devices/lab_pin.sym} 1450 -150 0 0 {name=l60 sig_type=std_logic lab=en}
N 1520 -120 1520 -90 {}
C {devices/lab_pin.sym} 1520 -90 3 0 {name=l61 sig_type=std_logic lab=vss}
N 1520 -150 1560 -150 {}
C {devices/lab_pin.sym} 1560 -150 2 0 {name=l62 sig_type=std_logic lab=vss}
T {core: complementary cross-coupled pair, NMOS gates coupled to the tank} -900 -560 0 0 0.45 0.45 {}
T {PMOS 96u / 0.2u: lower |Vt| than 0.13u at slow_cold, gmp for a margin of 2 at coarse 63} -300 -480 0 0 0.3 0.3 {}
T {Tail 256u / 0.5u is 16 times the 16u / 0.5u bias diode: 1.6 mA, for a margin of 2 at slow_cold, coarse 63} -300 180 0 0 0.3 0.3 {}
T {MIM coupling of 0.9 or more at 5.8 GHz. The bottom plate sits on the tank,
so its parasitic lands where the bank already holds 500 fF} 300 -520 0 0 0.3 0.3 {}
T {Gate resistors are 10 Rp or more, under a tenth of the tank's loss} 300 40 0 0 0.3 0.3 {}
T {estimate: 10 fF of wiring on each gate} 300 160 0 0 0.3 0.3 {}
T {Six equal rppd segments: 5/6 of vdd at every sheet corner.
MS opens the divider while en is low} 800 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RSN
w=0.5u
l=86u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
N 300 370 300 340 {}
C {devices/lab_pin.sym} 300 340 1 0 {name=lRSNa sig_type=std_logic lab=sense}
N 300 430 300 460 {}
C {devices/lab_pin.sym} 300 460 3 0 {name=lRSNb sig_type=std_logic lab=gtn}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RSP
w=0.5u
l=86u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[@model\\\\] w=@w l=@l b=@b"
}
N 400 370 400 340 {}
C {devices/lab_pin.sym} 400 340 1 0 {name=lRSPa sig_type=std_logic lab=sense}
N 400 430 400 460 {}
C {devices/lab_pin.sym} 400 460 3 0 {name=lRSPb sig_type=std_logic lab=gtp}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MA
l=0.26u
w=20u
ng=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 820 370 820 340 {}
C {devices/lab_pin.sym} 820 340 1 0 {name=lMAd sig_type=std_logic lab=vgate}
N 780 400 750 400 {}
C {devices/lab_pin.sym} 750 400 0 0 {name=lMAg sig_type=std_logic lab=sense}
N 820 430 820 460 {}
C {devices/lab_pin.sym} 820 460 3 0 {name=lMAs sig_type=std_logic lab=ota}
N 820 400 860 400 {}
C {devices/lab_pin.sym} 860 400 2 0 {name=lMAb sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MB
l=0.26u
w=20u
ng=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 1020 370 1020 340 {}
C {devices/lab_pin.sym} 1020 340 1 0 {name=lMBd sig_type=std_logic lab=mirror}
N 980 400 950 400 {}
C {devices/lab_pin.sym} 950 400 0 0 {name=lMBg sig_type=std_logic lab=vref}
N 1020 430 1020 460 {}
C {devices/lab_pin.sym} 1020 460 3 0 {name=lMBs sig_type=std_logic lab=ota}
N 1020 400 1060 400 {}
C {devices/lab_pin.sym} 1060 400 2 0 {name=lMBb sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPD
l=0.5u
w=64u
ng=16
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 1020 170 1020 140 {}
C {devices/lab_pin.sym} 1020 140 1 0 {name=lMPDd sig_type=std_logic lab=vdd}
N 980 200 950 200 {}
C {devices/lab_pin.sym} 950 200 0 0 {name=lMPDg sig_type=std_logic lab=mirror}
N 1020 230 1020 260 {}
C {devices/lab_pin.sym} 1020 260 3 0 {name=lMPDs sig_type=std_logic lab=mirror}
N 1020 200 1060 200 {}
C {devices/lab_pin.sym} 1060 200 2 0 {name=lMPDb sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPO
l=0.5u
w=64u
ng=16
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 820 170 820 140 {}
C {devices/lab_pin.sym} 820 140 1 0 {name=lMPOd sig_type=std_logic lab=vdd}
N 780 200 750 200 {}
C {devices/lab_pin.sym} 750 200 0 0 {name=lMPOg sig_type=std_logic lab=mirror}
N 820 230 820 260 {}
C {devices/lab_pin.sym} 820 260 3 0 {name=lMPOs sig_type=std_logic lab=vgate}
N 820 200 860 200 {}
C {devices/lab_pin.sym} 860 200 2 0 {name=lMPOb sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MOT
l=0.5u
w=32u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 920 570 920 540 {}
C {devices/lab_pin.sym} 920 540 1 0 {name=lMOTd sig_type=std_logic lab=ota}
N 880 600 850 600 {}
C {devices/lab_pin.sym} 850 600 0 0 {name=lMOTg sig_type=std_logic lab=nbias}
N 920 630 920 660 {}
C {devices/lab_pin.sym} 920 660 3 0 {name=lMOTs sig_type=std_logic lab=otas}
N 920 600 960 600 {}
C {devices/lab_pin.sym} 960 600 2 0 {name=lMOTb sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 760 0 0 {name=MOE
l=0.13u
w=20u
ng=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 920 730 920 700 {}
C {devices/lab_pin.sym} 920 700 1 0 {name=lMOEd sig_type=std_logic lab=otas}
N 880 760 850 760 {}
C {devices/lab_pin.sym} 850 760 0 0 {name=lMOEg sig_type=std_logic lab=en}
N 920 790 920 820 {}
C {devices/lab_pin.sym} 920 820 3 0 {name=lMOEs sig_type=std_logic lab=vss}
N 920 760 960 760 {}
C {devices/lab_pin.sym} 960 760 2 0 {name=lMOEb sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MOFF
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 1220 370 1220 340 {}
C {devices/lab_pin.sym} 1220 340 1 0 {name=lMOFFd sig_type=std_logic lab=vgate}
N 1180 400 1150 400 {}
C {devices/lab_pin.sym} 1150 400 0 0 {name=lMOFFg sig_type=std_logic lab=enb}
N 1220 430 1220 460 {}
C {devices/lab_pin.sym} 1220 460 3 0 {name=lMOFFs sig_type=std_logic lab=vss}
N 1220 400 1260 400 {}
C {devices/lab_pin.sym} 1260 400 2 0 {name=lMOFFb sig_type=std_logic lab=vss}
T {Sense resistors, about 45 kOhm each: their loss in parallel with the
gate resistors stays above 10 Rp} 300 520 0 0 0.3 0.3 {}
T {Common-mode amplifier: the gates' mean (sense) against the 5/6 tap (vref).
It drives vgate like a current source, so the gates recover with about
C / gm instead of through the gate resistors. Tail twice the bias diode} 800 100 0 0 0.3 0.3 {}
T {PMOS mirror 64u / 0.5u: vgate leaves it only vdd / 6 of Vsd} 1000 130 0 0 0.3 0.3 {}
T {MOFF holds vgate at vss while en is low} 1200 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MHOLD
l=0.13u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 1420 170 1420 140 {}
C {devices/lab_pin.sym} 1420 140 1 0 {name=lMHOLDs sig_type=std_logic lab=vdd}
N 1380 200 1350 200 {}
C {devices/lab_pin.sym} 1350 200 0 0 {name=lMHOLDg sig_type=std_logic lab=en}
N 1420 230 1420 260 {}
C {devices/lab_pin.sym} 1420 260 3 0 {name=lMHOLDd sig_type=std_logic lab=mirror}
N 1420 200 1460 200 {}
C {devices/lab_pin.sym} 1460 200 2 0 {name=lMHOLDb sig_type=std_logic lab=vdd}
T {MHOLD holds the mirror at vdd while en is low. Left to itself the
mirror settles a few tens of mV below vdd on the leakage of MB, and MPO
copies that leakage into vgate (about 80 nA at fast_hot)} 1400 60 0 0 0.3 0.3 {}
T {Every device carries its own format without m=,
because the kit symbol prints m=1 on a subcircuit call.
R and C keep an m=1 attribute for the kit's value expressions.} -900 300 0 0 0.3 0.3 {}
