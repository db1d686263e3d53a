Whittlestep coarse bank settling at the MSB step

.include ../spice/coarse_bank.spice

* Tank swing and common mode of the oscillator at each corner (differential
* peak 0.6 V at slow_cold, 0.8 V at tt, 0.85 V at fast_hot, tank common mode
* 55 mV above vdd/2). The period is 43 grid steps of 4 ps.
.param peak = {vdd < 1.14 ? 0.6 : (vdd > 1.26 ? 0.85 : 0.8)}
.param common = {vdd / 2 + 0.055}
.param frequency = {1 / 172p}

vdd vdd 0 {vdd}

* Coarse bits, stepped at 3 ns with 48 ps edges on the grid
vcode_low code_low 0 0
vcode_high code_high 0 {vdd}
vcode_up code_up 0 pwl(0 0 3n 0 3.048n {vdd})
vcode_down code_down 0 pwl(0 {vdd} 3n {vdd} 3.048n 0)

* Bank copies: each switched copy beside one held at its final code from
* time zero on the same grid, so that the grid error cancels in the difference
* rise: code 31 to 32 at the edge
vp_rise p_rise 0 sin({common} {peak/2} {frequency})
vn_rise n_rise 0 sin({common} {-peak/2} {frequency})
r_rise0 code_down c_rise0 50
r_rise1 code_down c_rise1 50
r_rise2 code_down c_rise2 50
r_rise3 code_down c_rise3 50
r_rise4 code_down c_rise4 50
r_rise5 code_up c_rise5 50
x_rise p_rise n_rise c_rise0 c_rise1 c_rise2 c_rise3 c_rise4 c_rise5 vdd 0 coarse_bank

* rise_ref: code 32 from time zero
vp_rise_ref p_rise_ref 0 sin({common} {peak/2} {frequency})
vn_rise_ref n_rise_ref 0 sin({common} {-peak/2} {frequency})
r_rise_ref0 code_low c_rise_ref0 50
r_rise_ref1 code_low c_rise_ref1 50
r_rise_ref2 code_low c_rise_ref2 50
r_rise_ref3 code_low c_rise_ref3 50
r_rise_ref4 code_low c_rise_ref4 50
r_rise_ref5 code_high c_rise_ref5 50
x_rise_ref p_rise_ref n_rise_ref c_rise_ref0 c_rise_ref1 c_rise_ref2 c_rise_ref3 c_rise_ref4 c_rise_ref5 vdd 0 coarse_bank

* fall: code 32 to 31 at the edge
vp_fall p_fall 0 sin({common} {peak/2} {frequency})
vn_fall n_fall 0 sin({common} {-peak/2} {frequency})
r_fall0 code_up c_fall0 50
r_fall1 code_up c_fall1 50
r_fall2 code_up c_fall2 50
r_fall3 code_up c_fall3 50
r_fall4 code_up c_fall4 50
r_fall5 code_down c_fall5 50
x_fall p_fall n_fall c_fall0 c_fall1 c_fall2 c_fall3 c_fall4 c_fall5 vdd 0 coarse_bank

* fall_ref: code 31 from time zero
vp_fall_ref p_fall_ref 0 sin({common} {peak/2} {frequency})
vn_fall_ref n_fall_ref 0 sin({common} {-peak/2} {frequency})
r_fall_ref0 code_high c_fall_ref0 50
r_fall_ref1 code_high c_fall_ref1 50
r_fall_ref2 code_high c_fall_ref2 50
r_fall_ref3 code_high c_fall_ref3 50
r_fall_ref4 code_high c_fall_ref4 50
r_fall_ref5 code_low c_fall_ref5 50
x_fall_ref p_fall_ref n_fall_ref c_fall_ref0 c_fall_ref1 c_fall_ref2 c_fall_ref3 c_fall_ref4 c_fall_ref5 vdd 0 coarse_bank

* zero: code 0 from time zero
vp_zero p_zero 0 sin({common} {peak/2} {frequency})
vn_zero n_zero 0 sin({common} {-peak/2} {frequency})
r_zero0 code_low c_zero0 50
r_zero1 code_low c_zero1 50
r_zero2 code_low c_zero2 50
r_zero3 code_low c_zero3 50
r_zero4 code_low c_zero4 50
r_zero5 code_low c_zero5 50
x_zero p_zero n_zero c_zero0 c_zero1 c_zero2 c_zero3 c_zero4 c_zero5 vdd 0 coarse_bank

* full: code 63 from time zero
vp_full p_full 0 sin({common} {peak/2} {frequency})
vn_full n_full 0 sin({common} {-peak/2} {frequency})
r_full0 code_high c_full0 50
r_full1 code_high c_full1 50
r_full2 code_high c_full2 50
r_full3 code_high c_full3 50
r_full4 code_high c_full4 50
r_full5 code_high c_full5 50
x_full p_full n_full c_full0 c_full1 c_full2 c_full3 c_full4 c_full5 vdd 0 coarse_bank


* Fixed 4 ps grid. trtol is so high that error control never cuts a step.
.option reltol=1e-3 trtol=1e6 chgtol=1e-18
.tran 4p 13.348n 0 4p

.control
set num_threads=1
save i(vp_rise) i(vn_rise) i(vp_rise_ref) i(vn_rise_ref) i(vp_fall) i(vn_fall) i(vp_fall_ref) i(vn_fall_ref) i(vp_zero) i(vn_zero) i(vp_full) i(vn_full) v(p_zero) v(n_zero)
run
rusage accept rejected
let vd = v(p_zero) - v(n_zero)
let i_rise = -(i(vp_rise) - i(vn_rise)) / 2
let i_rise_ref = -(i(vp_rise_ref) - i(vn_rise_ref)) / 2
let i_fall = -(i(vp_fall) - i(vn_fall)) / 2
let i_fall_ref = -(i(vp_fall_ref) - i(vn_fall_ref)) / 2
let i_zero = -(i(vp_zero) - i(vn_zero)) / 2
let i_full = -(i(vp_full) - i(vn_full)) / 2

set wr_singlescale
set wr_vecnames
wrdata bank.txt vd i_rise i_rise_ref i_fall i_fall_ref i_zero i_full
.endc
.end
