Whittlestep coarse range extremes

.include include/oscillator.inc

* Enabled from the start, so the operating point holds a settled bias
ven en_source 0 {vdd}
ren en_source en 50

* Reference clock, 100 MHz
vref_clk ref_clk_source 0 pulse(0 {vdd} 2.5n 50p 50p 4.95n 10n)
rref_clk ref_clk_source ref_clk 50

* Codes: coarse 0 fine 0, then coarse 63 fine 127 from 16.5 ns
* The fine word is taken by the decoder at the 22.5 ns clock edge.
vcode code_source 0 pwl(0 0 16.5n 0 16.55n {vdd})
rcoarse0 code_source coarse0 50
rcoarse1 code_source coarse1 50
rcoarse2 code_source coarse2 50
rcoarse3 code_source coarse3 50
rcoarse4 code_source coarse4 50
rcoarse5 code_source coarse5 50
rfine0 code_source fine0 50
rfine1 code_source fine1 50
rfine2 code_source fine2 50
rfine3 code_source fine3 50
rfine4 code_source fine4 50
rfine5 code_source fine5 50
rfine6 code_source fine6 50

* Tank noise from the start, as in the startup bench
inoise tankp tankn dc 0 trrandom(2 10p 0 1.23u 0)

.option method=gear reltol=1e-4
.tran 3p 36n 0 3p

.control
set num_threads=1
save v(tankp) v(tankn) v(outp) v(outn)
run
let vtank = v(tankp) - v(tankn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata coarse.txt vtank vout
.endc
.end
