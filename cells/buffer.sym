v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 100 0 80 0 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=in dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=en dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=nbias dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 85 -65 0 0 0.2 0.2 {}
T {in} -75 -16 0 0 0.15 0.15 {}
T {en} -75 4 0 0 0.15 0.15 {}
T {nbias} -75 24 0 0 0.15 0.15 {}
T {out} 75 -6 0 1 0.15 0.15 {}
T {vdd} 5 -46 0 0 0.15 0.15 {}
T {vss} 5 36 0 0 0.15 0.15 {}
