v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -820 -120 0 0 {name=p1 lab=pairp}
C {devices/iopin.sym} -820 -80 0 0 {name=p2 lab=pairn}
C {devices/ipin.sym} -820 -40 0 0 {name=p3 lab=th}
C {devices/iopin.sym} -820 0 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -820 40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -60 0 0 {name=MP1
l=0.13u
w=1.4u
ng=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 60 0 0 {name=MN1
l=0.13u
w=1.2u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -540 -30 -540 0 {lab=thb}
N -540 0 -540 30 {lab=thb}
N -540 0 -500 0 {lab=thb}
C {devices/lab_pin.sym} -500 0 2 0 {name=l1 sig_type=std_logic lab=thb}
N -580 -60 -580 0 {lab=th}
N -580 0 -580 60 {lab=th}
N -620 0 -580 0 {lab=th}
C {devices/lab_pin.sym} -620 0 0 0 {name=l2 sig_type=std_logic lab=th}
N -540 -90 -540 -120 {lab=vdd}
C {devices/lab_pin.sym} -540 -120 3 0 {name=l3 sig_type=std_logic lab=vdd}
N -540 -60 -510 -60 {lab=vdd}
C {devices/lab_pin.sym} -510 -60 2 0 {name=l4 sig_type=std_logic lab=vdd}
N -540 90 -540 120 {lab=vss}
C {devices/lab_pin.sym} -540 120 1 0 {name=l5 sig_type=std_logic lab=vss}
N -540 60 -510 60 {lab=vss}
C {devices/lab_pin.sym} -510 60 2 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -60 0 0 {name=MP2
l=0.13u
w=0.6u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 60 0 0 {name=MN2
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -340 -30 -340 0 {lab=thd}
N -340 0 -340 30 {lab=thd}
N -340 0 -300 0 {lab=thd}
C {devices/lab_pin.sym} -300 0 2 0 {name=l7 sig_type=std_logic lab=thd}
N -380 -60 -380 0 {lab=thb}
N -380 0 -380 60 {lab=thb}
N -420 0 -380 0 {lab=thb}
C {devices/lab_pin.sym} -420 0 0 0 {name=l8 sig_type=std_logic lab=thb}
N -340 -90 -340 -120 {lab=vdd}
C {devices/lab_pin.sym} -340 -120 3 0 {name=l9 sig_type=std_logic lab=vdd}
N -340 -60 -310 -60 {lab=vdd}
C {devices/lab_pin.sym} -310 -60 2 0 {name=l10 sig_type=std_logic lab=vdd}
N -340 90 -340 120 {lab=vss}
C {devices/lab_pin.sym} -340 120 1 0 {name=l11 sig_type=std_logic lab=vss}
N -340 60 -310 60 {lab=vss}
C {devices/lab_pin.sym} -310 60 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MAP
l=0.13u
w=0.35u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -20 -60 -60 -60 {lab=pairp}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l13 sig_type=std_logic lab=pairp}
N 20 -90 20 -60 {lab=thd}
N 20 -60 20 -30 {lab=thd}
N 20 -60 60 -60 {lab=thd}
C {devices/lab_pin.sym} 60 -60 2 0 {name=l14 sig_type=std_logic lab=thd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MBP
l=0.13u
w=0.35u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N -20 80 -60 80 {lab=thb}
C {devices/lab_pin.sym} -60 80 0 0 {name=l15 sig_type=std_logic lab=thb}
N 20 50 20 80 {lab=pairp}
N 20 80 20 110 {lab=pairp}
N 20 80 60 80 {lab=pairp}
C {devices/lab_pin.sym} 60 80 2 0 {name=l16 sig_type=std_logic lab=pairp}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MAN
l=0.13u
w=0.35u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 280 -60 240 -60 {lab=pairn}
C {devices/lab_pin.sym} 240 -60 0 0 {name=l17 sig_type=std_logic lab=pairn}
N 320 -90 320 -60 {lab=thd}
N 320 -60 320 -30 {lab=thd}
N 320 -60 360 -60 {lab=thd}
C {devices/lab_pin.sym} 360 -60 2 0 {name=l18 sig_type=std_logic lab=thd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 80 0 0 {name=MBN
l=0.13u
w=0.35u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng"
}
N 280 80 240 80 {lab=thb}
C {devices/lab_pin.sym} 240 80 0 0 {name=l19 sig_type=std_logic lab=thb}
N 320 50 320 80 {lab=pairn}
N 320 80 320 110 {lab=pairn}
N 320 80 360 80 {lab=pairn}
C {devices/lab_pin.sym} 360 80 2 0 {name=l20 sig_type=std_logic lab=pairn}
T {fine_unit: opposed PMOS varactor pair on each pair node} -820 -300 0 0 0.45 0.45 {}
T {Drivers th -> thb -> thd. The first inverter (PMOS 2 x 0.7u, NMOS 2 x 0.6u)
drives about 45 fF of drawn thb track, most of it to the next tracks,
and must settle both its own edge and the glitch that a neighbour's
edge couples onto it within a fraction of a 5.8 GHz period. The second
inverter (PMOS 0.6u, NMOS 0.3u) drives only thd.} -820 180 0 0 0.3 0.3 {}
T {Polarity: A's well is on thd and B's gate on thb, because the map
shows C_inv above C_acc at 5.8 GHz and tank swing.
th = 1: thd = vdd, thb = 0. A is in depletion and B in inversion.
th = 0: A is in accumulation and B in depletion.
The pair-node capacitance rises with th by C_inv - C_acc
with the node biased at 5/9 of vdd (see doc/unit_map.rst).} -820 330 0 0 0.3 0.3 {}
T {A and B identical, W 0.35u L 0.13u ng 1: extraction drops the
bias-dependent overlap that the schematic model carries, so the
drawn step needs more width than the 0.3u of the schematic map.
The step grows faster than W while its mismatch grows with
sqrt(W L), so sigma/mean falls with width (10.8% at 0.15u,
6.1% at 0.3u).} -60 180 0 0 0.3 0.3 {}
T {Every MOS instance carries its own format without m=,
because the kit symbol prints m=1 on a subcircuit call.} -820 510 0 0 0.3 0.3 {}
T {pairp pair} -20 -160 0 0 0.35 0.35 {}
T {pairn pair} 280 -160 0 0 0.35 0.35 {}
