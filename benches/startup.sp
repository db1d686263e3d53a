Whittlestep start-up after enable

.include include/oscillator.inc
.include include/decoder_cosim.inc

* Enable at 5 ns, 50 ps edges through 50 Ohm
ven en_source 0 pwl(0 0 5n 0 5.05n {vdd})
ren en_source en 50

* Reference clock, 100 MHz
vref_clk ref_clk_source 0 pulse(0 {vdd} 2.5n 50p 50p 4.95n 10n)
rref_clk ref_clk_source ref_clk 50

* Codes: coarse 32, fine 64
vcoarse0 coarse0 0 0
vcoarse1 coarse1 0 0
vcoarse2 coarse2 0 0
vcoarse3 coarse3 0 0
vcoarse4 coarse4 0 0
vcoarse5 coarse5_source 0 {vdd}
rcoarse5 coarse5_source coarse5 50
vfine0 fine0 0 0
vfine1 fine1 0 0
vfine2 fine2 0 0
vfine3 fine3 0 0
vfine4 fine4 0 0
vfine5 fine5 0 0
vfine6 fine6_source 0 {vdd}
rfine6 fine6_source fine6 50

* Tank noise from enable onward
* A seeded gaussian current at the thermal density of the loaded tank, about
* 5.5 pA/rtHz for 550 Ohm: sigma = density / sqrt(2 * 30 ps). Each new
* sample is a breakpoint, so 30 ps keeps the noise well above 5.8 GHz with a
* third of the extra time points of 10 ps.
inoise tankp tankn dc 0 trrandom(2 30p 5n 0.71u 0)

.option method=trap reltol=1e-3
.tran 3p 45n 0 3p

.control
set num_threads=1
save v(tankp) v(tankn) v(outp) v(outn) i(vdd) v(en) v(th0) v(th15) v(th16) v(th63) v(th64) v(th126)
* Report progress every 5 ns, for the main job that follows this log
stop when time = 5n
stop when time = 10n
stop when time = 15n
stop when time = 20n
stop when time = 25n
stop when time = 30n
stop when time = 35n
stop when time = 40n
echo "startup: 0 ns of 45 simulated, solving the operating point with en low"
run
echo "startup: 5 ns of 45 simulated, en rises, waiting for the bias and the tank noise to start the oscillation"
resume
echo "startup: 10 ns of 45 simulated, waiting for the tank to grow to full swing"
resume
echo "startup: 15 ns of 45 simulated, waiting for the tank to grow to full swing"
resume
echo "startup: 20 ns of 45 simulated, waiting for the tank to grow to full swing"
resume
echo "startup: 25 ns of 45 simulated, waiting for the tank to grow to full swing"
resume
echo "startup: 30 ns of 45 simulated, waiting for the envelope to settle"
resume
echo "startup: 35 ns of 45 simulated, in the final window, 35 to 45 ns"
resume
echo "startup: 40 ns of 45 simulated, in the final window, 35 to 45 ns"
resume
echo "startup: 45 ns of 45 simulated, writing the record"
let vtank = v(tankp) - v(tankn)
let vout = v(outp) - v(outn)
let idd = -i(vdd)
let ven = v(en)
let vth0 = v(th0)
let th15 = v(th15)
let th16 = v(th16)
let th63 = v(th63)
let th64 = v(th64)
let th126 = v(th126)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vtank vout idd ven vth0 th15 th16 th63 th64 th126
.endc
.end
