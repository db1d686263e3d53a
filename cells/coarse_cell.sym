v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=tankp dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=tankn dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=sel dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=pullup dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {tankp} -75 -26 0 0 0.15 0.15 {}
T {tankn} -75 -6 0 0 0.15 0.15 {}
T {sel} -75 14 0 0 0.15 0.15 {}
T {pullup} -75 34 0 0 0.15 0.15 {}
T {vdd} 5 -56 0 0 0.15 0.15 {}
T {vss} 5 46 0 0 0.15 0.15 {}
