* inductor
* Lumped tank inductor outside the IP. The series resistance gives Q = 12
* at 5.8 GHz, so Rp = Q * 2*pi*f*L across the tank.
.subckt inductor p n l=1.56n q=12 f=5.8g
L1 p mid {l}
R1 mid n {2*3.14159265*f*l/q}
.ends inductor
