Decoder co-simulation check

.param vdd=1.2
.csparam vdd={vdd}

* Co-simulated decoder
.include include/decoder_cosim.inc

* Reference clock, 100 MHz, rising at 5 ns + 10 ns k
vref_clk ref_clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rref_clk ref_clk_source ref_clk 50

* Enable, low at start, dropped and raised again mid-run
ven en_source 0 pwl(0 0 22n 0 22.05n {vdd} 141n {vdd} 141.05n 0 161n 0 161.05n {vdd})
ren en_source en 50

* Fine word, changed 5 ns before a clock edge
* Codes from 0 ns: 5, then 15 16 63 64 127 0 1 126 100 every 10 ns from 50 ns,
* 42 at 150 ns, and 64 63 16 15 every 10 ns from 190 ns.
vfine0 fine0_source 0 pwl(0 {vdd} 60n {vdd} 60.05n 0 70n 0 70.05n {vdd} 80n {vdd} 80.05n 0 90n 0 90.05n {vdd}
+ 100n {vdd} 100.05n 0 110n 0 110.05n {vdd} 120n {vdd} 120.05n 0 200n 0 200.05n {vdd} 210n {vdd} 210.05n 0
+ 220n 0 220.05n {vdd})
vfine1 fine1_source 0 pwl(0 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 70n 0 70.05n {vdd} 80n {vdd} 80.05n 0
+ 90n 0 90.05n {vdd} 100n {vdd} 100.05n 0 120n 0 120.05n {vdd} 130n {vdd} 130.05n 0 150n 0 150.05n {vdd}
+ 190n {vdd} 190.05n 0 200n 0 200.05n {vdd} 210n {vdd} 210.05n 0 220n 0 220.05n {vdd})
vfine2 fine2_source 0 pwl(0 {vdd} 60n {vdd} 60.05n 0 70n 0 70.05n {vdd} 80n {vdd} 80.05n 0 90n 0 90.05n {vdd}
+ 100n {vdd} 100.05n 0 120n 0 120.05n {vdd} 150n {vdd} 150.05n 0 200n 0 200.05n {vdd} 210n {vdd} 210.05n 0
+ 220n 0 220.05n {vdd})
vfine3 fine3_source 0 pwl(0 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 70n 0 70.05n {vdd} 80n {vdd} 80.05n 0
+ 90n 0 90.05n {vdd} 100n {vdd} 100.05n 0 120n 0 120.05n {vdd} 130n {vdd} 130.05n 0 150n 0 150.05n {vdd}
+ 190n {vdd} 190.05n 0 200n 0 200.05n {vdd} 210n {vdd} 210.05n 0 220n 0 220.05n {vdd})
vfine4 fine4_source 0 pwl(0 0 60n 0 60.05n {vdd} 80n {vdd} 80.05n 0 90n 0 90.05n {vdd} 100n {vdd} 100.05n 0
+ 120n 0 120.05n {vdd} 130n {vdd} 130.05n 0 200n 0 200.05n {vdd} 220n {vdd} 220.05n 0)
vfine5 fine5_source 0 pwl(0 0 70n 0 70.05n {vdd} 80n {vdd} 80.05n 0 90n 0 90.05n {vdd} 100n {vdd} 100.05n 0
+ 120n 0 120.05n {vdd} 190n {vdd} 190.05n 0 200n 0 200.05n {vdd} 210n {vdd} 210.05n 0)
vfine6 fine6_source 0 pwl(0 0 80n 0 80.05n {vdd} 100n {vdd} 100.05n 0 120n 0 120.05n {vdd} 150n {vdd}
+ 150.05n 0 190n 0 190.05n {vdd} 200n {vdd} 200.05n 0)
rfine0 fine0_source fine0 50
rfine1 fine1_source fine1 50
rfine2 fine2_source fine2 50
rfine3 fine3_source fine3 50
rfine4 fine4_source fine4 50
rfine5 fine5_source fine5 50
rfine6 fine6_source fine6 50

.control
set num_threads=1
tran 10p 230n 0 10p

* Resample onto the 10 ps grid of the tran step
linearize
let half = vdd/2

* Time from en rising to the first line
meas tran first_line_delay trig v(en) val=$&half rise=1 targ v(th0) val=$&half rise=1
let first_line_delay_ns = first_line_delay*1e9

* Compare every line 2 ns after each edge with the expected count of lines
* The count is 0 while en is low and for the two edges after it rises. Matches
* are counted rather than errors, so that a line that can't be read counts
* as wrong.
compose check_ns values 17 37 47 57 67 77 87 97 107 117 127 137 143 157 177 187 197 207 217 227
compose expected values 0 0 5 15 16 63 64 127 0 1 126 100 0 0 0 42 64 63 16 15
let checks = length(check_ns)
let matches = 0
let i = 0
while i < checks
  let index = check_ns[i]*100
  let count = expected[i]
  let k = 0
  while k < 127
    let level = v(th$&k)
    let matches = matches + ((level[$&index] gt half) eq (k lt count))
    let k = k + 1
  end
  let i = i + 1
end
let cosim_errors = checks*127 - matches

print first_line_delay_ns
print cosim_errors
.endc

.end
