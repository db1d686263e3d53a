Output resistance of the sg13g2_buf_1 cell that drives a thermometer line

* Run outside CI with the kit's PSP model loaded (osdi psp103.osdi in .spiceinit).
* It printed rhigh = 1739 Ohm and rlow = 987 Ohm.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 27
.param vdd=1.2

vdd vdd 0 {vdd}

* One cell held high and one held low, each pulled 20 mV off its rail
xhigh outhigh inhigh vdd 0 sg13g2_buf_1
xlow outlow inlow vdd 0 sg13g2_buf_1
vinhigh inhigh 0 {vdd}
vinlow inlow 0 0
vforcehigh outhigh 0 {vdd}
vforcelow outlow 0 0

.control
set num_threads=1
dc vforcehigh 1.18 1.2 0.02 vforcelow 0 0.02 0.02
let rhigh = 0.02 / abs(i(vforcehigh)[0] - i(vforcehigh)[1])
let rlow = 0.02 / abs(i(vforcelow)[2] - i(vforcelow)[0])
print rhigh rlow
.endc
.end
