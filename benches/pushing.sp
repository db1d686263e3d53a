Whittlestep supply pushing of the whole oscillator

.include ../spice/fine_array.spice
.include ../spice/coarse_bank.spice
.include ../spice/dco.spice
.include ../spice/inductor.spice
.include ../spice/divider_load.spice

* Three oscillators on one time grid: fine 0 at vdd - 10 mV and vdd + 10 mV
* for the pushing, and fine 127 at vdd + 10 mV for the mean fine step
vddlow vddlow 0 {vdd-0.01}
vddhigh vddhigh 0 {vdd+0.01}
vddload vddload 0 {vdd}
vhigh codehigh 0 {vdd+0.01}

* Enabled from the start, so the operating point holds a settled bias
ven en_source 0 {vdd}
ren en_source en 50

* Coarse 32
rcoarse5 codehigh coarse5 50
rcoarse0 0 coarse0 50
rcoarse1 0 coarse1 50
rcoarse2 0 coarse2 50
rcoarse3 0 coarse3 50
rcoarse4 0 coarse4 50

* Fine 127 on the lines of oscillator c
rall codehigh allon 50

* Oscillator a
irefa 0 irefa 100u
rrefa irefa 0 1meg
crefa irefa 0 1p
xdcoa vddlow 0 irefa en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ tankap tankan outap outan dco
xinductora tankap tankan inductor l={ltank}
xloadap outap vddload 0 divider_load
xloadan outan vddload 0 divider_load
ikicka 0 tankap pulse(0 100u 0.1n 10p 10p 100p 1)

* Oscillator b
irefb 0 irefb 100u
rrefb irefb 0 1meg
crefb irefb 0 1p
xdcob vddhigh 0 irefb en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ tankbp tankbn outbp outbn dco
xinductorb tankbp tankbn inductor l={ltank}
xloadbp outbp vddload 0 divider_load
xloadbn outbn vddload 0 divider_load
ikickb 0 tankbp pulse(0 100u 0.1n 10p 10p 100p 1)

* Oscillator c
irefc 0 irefc 100u
rrefc irefc 0 1meg
crefc irefc 0 1p
xdcoc vddhigh 0 irefc en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ allon allon allon allon allon allon allon allon allon allon allon allon allon allon allon allon
+ allon allon allon allon allon allon allon allon allon allon allon allon allon allon allon allon
+ allon allon allon allon allon allon allon allon allon allon allon allon allon allon allon allon
+ allon allon allon allon allon allon allon allon allon allon allon allon allon allon allon allon
+ allon allon allon allon allon allon allon allon allon allon allon allon allon allon allon allon
+ allon allon allon allon allon allon allon allon allon allon allon allon allon allon allon allon
+ allon allon allon allon allon allon allon allon allon allon allon allon allon allon allon allon
+ allon allon allon allon allon allon allon allon allon allon allon allon allon allon allon
+ tankcp tankcn outcp outcn dco
xinductorc tankcp tankcn inductor l={ltank}
xloadcp outcp vddload 0 divider_load
xloadcn outcn vddload 0 divider_load
ikickc 0 tankcp pulse(0 100u 0.1n 10p 10p 100p 1)

.include include/tank.inc

.option method=gear reltol=1e-4
.tran 3p 30n 0 3p

.control
set num_threads=1
save v(tankap) v(tankan) v(tankbp) v(tankbn) v(tankcp) v(tankcn)
run

* frequency of each from 20 rising crossings after 26 ns
let va = v(tankap) - v(tankan)
let vb = v(tankbp) - v(tankbn)
let vc = v(tankcp) - v(tankcn)
meas tran a_first when va=0 rise=1 from=26n
meas tran a_last when va=0 rise=21 from=26n
meas tran b_first when vb=0 rise=1 from=26n
meas tran b_last when vb=0 rise=21 from=26n
meas tran c_first when vc=0 rise=1 from=26n
meas tran c_last when vc=0 rise=21 from=26n
let fa = 20 / (a_last - a_first)
let fb = 20 / (b_last - b_first)
let fc = 20 / (c_last - c_first)

* swing drift of the low-supply oscillator into the window, which must be
* small for the reading to stand
meas tran a_early max va from=22n to=25n
meas tran a_late max va from=26n to=29n
let push_swing_drift = (a_late - a_early) / a_late

let pushing_mhz_per_v = (fb - fa) / 0.02 / 1e6
let fine_lsb_khz = (fb - fc) / 127 / 1e3
let pushing_lsb_per_mv = pushing_mhz_per_v / fine_lsb_khz
let push_f_ghz = fb / 1e9
echo "push_f_ghz = $&push_f_ghz"
echo "push_swing_drift = $&push_swing_drift"
echo "fine_lsb_khz = $&fine_lsb_khz"
echo "pushing_mhz_per_v = $&pushing_mhz_per_v"
echo "pushing_lsb_per_mv = $&pushing_lsb_per_mv"
.endc
.end
