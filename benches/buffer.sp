Whittlestep buffer pair at tank swing

.include ../spice/divider_load.spice

vdd vdd 0 {vdd}
vddload vddload 0 {vdd}

* Reference current as in the oscillator benches
iref 0 iref 100u
rref iref 0 1meg
cref iref 0 1p

* Enable at 1 ns, 50 ps edge through 50 Ohm
ven en_source 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_source en 50
xbias iref en nbias vdd 0 bias

* Buffers on their divider loads
xbufp tankp outp en nbias vdd 0 buffer
xbufn tankn outn en nbias vdd 0 buffer
xloadp outp vddload 0 divider_load
xloadn outn vddload 0 divider_load

* Self-bias kick: 10 uA for 100 ps into the NMOS gate once the bias has settled
ikick 0 xbufp.gn pulse(0 10u 30n 10p 10p 100p 1)

* Tank from 40 ns: 1.4 Vpp differential at 5.9 GHz about a 0.5 V common mode,
* through 50 Ohm per side
vtp tank_sourcep 0 dc 0.5 sin(0.5 0.35 5.9g 40n 0 0)
vtn tank_sourcen 0 dc 0.5 sin(0.5 0.35 5.9g 40n 0 180)
rtp tank_sourcep tankp 50
rtn tank_sourcen tankn 50

.option method=gear reltol=1e-4
.tran 2p 48n 0 5p

.control
set num_threads=1
save v(outp) v(outn) i(vdd) v(xbufp.gn) v(xbufn.gn) @n.xbufp.xmp.nsg13_lv_pmos[ids] @n.xbufn.xmp.nsg13_lv_pmos[ids]
run

* start-up: delay from enable to 90% of the settled NMOS gate bias
let gn = v(xbufp.gn)
meas tran gn_settled find gn at=39.9n
meas tran gn_up when gn={0.9*gn_settled} rise=1 from=1n
let buffer_start_ns = (gn_up - 1n) * 1e9

* self-bias loop: ring after the kick against the unkicked buffer, as a
* fraction of its peak
let kick = v(xbufp.gn) - v(xbufn.gn)
meas tran kick_peak max kick from=30n to=31n
meas tran kick_low min kick from=30.1n to=40n
let buffer_ring = -kick_low / kick_peak

* first-stage current of each buffer, settled and before the tank starts
let stage_p = @n.xbufp.xmp.nsg13_lv_pmos[ids] * 1e6
let stage_n = @n.xbufn.xmp.nsg13_lv_pmos[ids] * 1e6
meas tran stage_p_ua find stage_p at=39.9n
meas tran stage_n_ua find stage_n at=39.9n

* swing at the divider and supply current with the tank running
let vout = v(outp) - v(outn)
meas tran out_max max vout from=44n to=48n
meas tran out_min min vout from=44n to=48n
meas tran idd_avg avg i(vdd) from=44n to=48n
let buffer_vpp = out_max - out_min
let buffer_ma = -idd_avg * 1000

echo "buffer_start_ns = $&buffer_start_ns"
echo "buffer_ring = $&buffer_ring"
echo "buffer_vpp = $&buffer_vpp"
echo "buffer_ma = $&buffer_ma"
echo "buffer_ua = $&stage_p_ua"
echo "buffer_ua = $&stage_n_ua"
.endc
.end
