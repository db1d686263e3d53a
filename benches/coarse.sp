Whittlestep coarse range extremes

.include include/oscillator.inc
.include include/decoder_cosim.inc

* Enabled from the operating point, so the bias is settled from the start
ven en_source 0 {vdd}
ren en_source en 50

* Reference clock pulses on a 250 MHz grid
* The decoder releases en on the edges at 0.5 and 4.5 ns and loads on 8.5 ns
* and 20.5 ns. Every clock edge is a breakpoint that shifts the simulated
* tank phase, so the clock runs only where the decoder must load.
vref_clk ref_clk_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 1n {vdd} 1.05n 0 4.5n 0 4.55n {vdd} 5n {vdd} 5.05n 0
+ 8.5n 0 8.55n {vdd} 9n {vdd} 9.05n 0 20.5n 0 20.55n {vdd} 21n {vdd} 21.05n 0)
rref_clk ref_clk_source ref_clk 50

* Codes: coarse 0 fine 0, then coarse 63 fine 127 on the 20.5 ns clock edge
* The fine bits change as the top window ends, because a breakpoint inside a
* window shifts the simulated tank phase.
vfine fine_source 0 pwl(0 0 17.05n 0 17.1n {vdd})
rfine0 fine_source fine0 50
rfine1 fine_source fine1 50
rfine2 fine_source fine2 50
rfine3 fine_source fine3 50
rfine4 fine_source fine4 50
rfine5 fine_source fine5 50
rfine6 fine_source fine6 50
vcoarse coarse_source 0 pwl(0 0 20.5n 0 20.55n {vdd})
rcoarse0 coarse_source coarse0 50
rcoarse1 coarse_source coarse1 50
rcoarse2 coarse_source coarse2 50
rcoarse3 coarse_source coarse3 50
rcoarse4 coarse_source coarse4 50
rcoarse5 coarse_source coarse5 50

* Kick the tank, 100 uA for 100 ps
ikick tankp tankn pwl(0 0 10p 100u 110p 100u 120p 0)

.option method=trap reltol=1e-3
.tran 3p 30n 0 3p

.control
set num_threads=1
save v(tankp) v(tankn) v(outp) v(outn) v(th0) v(th15) v(th16) v(th63) v(th64) v(th126)
run
let vtank = v(tankp) - v(tankn)
let vout = v(outp) - v(outn)
let th0 = v(th0)
let th15 = v(th15)
let th16 = v(th16)
let th63 = v(th63)
let th64 = v(th64)
let th126 = v(th126)
set wr_singlescale
set wr_vecnames
wrdata coarse.txt vtank vout th0 th15 th16 th63 th64 th126
.endc
.end
