Whittlestep supply pushing of the whole oscillator

.include include/oscillator.inc
.include include/decoder_cosim.inc

* Oscillator A runs on vdd and oscillator B on vdd + 20 mV, both at coarse 32
* and fine 0, kicked from the operating point on one time grid. A then steps
* to fine 127. B's frequency carries the same settling drift as A's, so the
* differences of the two read the pushing and the fine range early: at tt
* the difference holds within 0.03 MHz from 6 ns after the kick, and within
* 2 ns of the fine change.
vddpush vddpush 0 {vdd + 0.02}

* Enabled from the operating point
ven en_source 0 {vdd}
ren en_source en 50
venb enb_source 0 {vdd + 0.02}
renb enb_source enb 50

* Reference clock edges: the decoder releases en at 0.5 and 4.5 ns and
* loads fine 127 at 9 ns. Its lines stay at fine 0 until then, and no edge
* falls in a window.
vref_clk ref_clk_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 1n {vdd} 1.05n 0 4.5n 0 4.55n {vdd} 5n {vdd} 5.05n 0
+ 9n 0 9.05n {vdd} 9.5n {vdd} 9.55n 0)
rref_clk ref_clk_source ref_clk 50

* Fine word of A, 0 then 127 after the first window
vfine fine_source 0 pwl(0 0 8.55n 0 8.6n {vdd})
rfine0 fine_source fine0 50
rfine1 fine_source fine1 50
rfine2 fine_source fine2 50
rfine3 fine_source fine3 50
rfine4 fine_source fine4 50
rfine5 fine_source fine5 50
rfine6 fine_source fine6 50

* Coarse 32 on both
vcoarse coarse_source 0 {vdd}
rcoarse5 coarse_source coarse5 50
rcoarse0 0 coarse0 50
rcoarse1 0 coarse1 50
rcoarse2 0 coarse2 50
rcoarse3 0 coarse3 50
rcoarse4 0 coarse4 50
vcoarseb coarseb_source 0 {vdd + 0.02}
rcoarseb5 coarseb_source bcoarse5 50
rcoarseb0 0 bcoarse0 50
rcoarseb1 0 bcoarse1 50
rcoarseb2 0 bcoarse2 50
rcoarseb3 0 bcoarse3 50
rcoarseb4 0 bcoarse4 50

* Oscillator B, its lines held low through the line drivers' resistance
irefb 0 irefb 100u
rrefb irefb 0 1meg
crefb irefb 0 1p
xdcob vddpush 0 irefb enb bcoarse0 bcoarse1 bcoarse2 bcoarse3 bcoarse4 bcoarse5
+ bth0 bth1 bth2 bth3 bth4 bth5 bth6 bth7 bth8 bth9 bth10 bth11 bth12 bth13 bth14 bth15
+ bth16 bth17 bth18 bth19 bth20 bth21 bth22 bth23 bth24 bth25 bth26 bth27 bth28 bth29 bth30 bth31
+ bth32 bth33 bth34 bth35 bth36 bth37 bth38 bth39 bth40 bth41 bth42 bth43 bth44 bth45 bth46 bth47
+ bth48 bth49 bth50 bth51 bth52 bth53 bth54 bth55 bth56 bth57 bth58 bth59 bth60 bth61 bth62 bth63
+ bth64 bth65 bth66 bth67 bth68 bth69 bth70 bth71 bth72 bth73 bth74 bth75 bth76 bth77 bth78 bth79
+ bth80 bth81 bth82 bth83 bth84 bth85 bth86 bth87 bth88 bth89 bth90 bth91 bth92 bth93 bth94 bth95
+ bth96 bth97 bth98 bth99 bth100 bth101 bth102 bth103 bth104 bth105 bth106 bth107 bth108 bth109 bth110 bth111
+ bth112 bth113 bth114 bth115 bth116 bth117 bth118 bth119 bth120 bth121 bth122 bth123 bth124 bth125 bth126
+ tankbp tankbn outbp outbn dco
xinductorb tankbp tankbn inductor l={ltank}
xloadbp outbp vddload 0 divider_load
xloadbn outbn vddload 0 divider_load
rbth0 0 bth0 {rdrive}
rbth1 0 bth1 {rdrive}
rbth2 0 bth2 {rdrive}
rbth3 0 bth3 {rdrive}
rbth4 0 bth4 {rdrive}
rbth5 0 bth5 {rdrive}
rbth6 0 bth6 {rdrive}
rbth7 0 bth7 {rdrive}
rbth8 0 bth8 {rdrive}
rbth9 0 bth9 {rdrive}
rbth10 0 bth10 {rdrive}
rbth11 0 bth11 {rdrive}
rbth12 0 bth12 {rdrive}
rbth13 0 bth13 {rdrive}
rbth14 0 bth14 {rdrive}
rbth15 0 bth15 {rdrive}
rbth16 0 bth16 {rdrive}
rbth17 0 bth17 {rdrive}
rbth18 0 bth18 {rdrive}
rbth19 0 bth19 {rdrive}
rbth20 0 bth20 {rdrive}
rbth21 0 bth21 {rdrive}
rbth22 0 bth22 {rdrive}
rbth23 0 bth23 {rdrive}
rbth24 0 bth24 {rdrive}
rbth25 0 bth25 {rdrive}
rbth26 0 bth26 {rdrive}
rbth27 0 bth27 {rdrive}
rbth28 0 bth28 {rdrive}
rbth29 0 bth29 {rdrive}
rbth30 0 bth30 {rdrive}
rbth31 0 bth31 {rdrive}
rbth32 0 bth32 {rdrive}
rbth33 0 bth33 {rdrive}
rbth34 0 bth34 {rdrive}
rbth35 0 bth35 {rdrive}
rbth36 0 bth36 {rdrive}
rbth37 0 bth37 {rdrive}
rbth38 0 bth38 {rdrive}
rbth39 0 bth39 {rdrive}
rbth40 0 bth40 {rdrive}
rbth41 0 bth41 {rdrive}
rbth42 0 bth42 {rdrive}
rbth43 0 bth43 {rdrive}
rbth44 0 bth44 {rdrive}
rbth45 0 bth45 {rdrive}
rbth46 0 bth46 {rdrive}
rbth47 0 bth47 {rdrive}
rbth48 0 bth48 {rdrive}
rbth49 0 bth49 {rdrive}
rbth50 0 bth50 {rdrive}
rbth51 0 bth51 {rdrive}
rbth52 0 bth52 {rdrive}
rbth53 0 bth53 {rdrive}
rbth54 0 bth54 {rdrive}
rbth55 0 bth55 {rdrive}
rbth56 0 bth56 {rdrive}
rbth57 0 bth57 {rdrive}
rbth58 0 bth58 {rdrive}
rbth59 0 bth59 {rdrive}
rbth60 0 bth60 {rdrive}
rbth61 0 bth61 {rdrive}
rbth62 0 bth62 {rdrive}
rbth63 0 bth63 {rdrive}
rbth64 0 bth64 {rdrive}
rbth65 0 bth65 {rdrive}
rbth66 0 bth66 {rdrive}
rbth67 0 bth67 {rdrive}
rbth68 0 bth68 {rdrive}
rbth69 0 bth69 {rdrive}
rbth70 0 bth70 {rdrive}
rbth71 0 bth71 {rdrive}
rbth72 0 bth72 {rdrive}
rbth73 0 bth73 {rdrive}
rbth74 0 bth74 {rdrive}
rbth75 0 bth75 {rdrive}
rbth76 0 bth76 {rdrive}
rbth77 0 bth77 {rdrive}
rbth78 0 bth78 {rdrive}
rbth79 0 bth79 {rdrive}
rbth80 0 bth80 {rdrive}
rbth81 0 bth81 {rdrive}
rbth82 0 bth82 {rdrive}
rbth83 0 bth83 {rdrive}
rbth84 0 bth84 {rdrive}
rbth85 0 bth85 {rdrive}
rbth86 0 bth86 {rdrive}
rbth87 0 bth87 {rdrive}
rbth88 0 bth88 {rdrive}
rbth89 0 bth89 {rdrive}
rbth90 0 bth90 {rdrive}
rbth91 0 bth91 {rdrive}
rbth92 0 bth92 {rdrive}
rbth93 0 bth93 {rdrive}
rbth94 0 bth94 {rdrive}
rbth95 0 bth95 {rdrive}
rbth96 0 bth96 {rdrive}
rbth97 0 bth97 {rdrive}
rbth98 0 bth98 {rdrive}
rbth99 0 bth99 {rdrive}
rbth100 0 bth100 {rdrive}
rbth101 0 bth101 {rdrive}
rbth102 0 bth102 {rdrive}
rbth103 0 bth103 {rdrive}
rbth104 0 bth104 {rdrive}
rbth105 0 bth105 {rdrive}
rbth106 0 bth106 {rdrive}
rbth107 0 bth107 {rdrive}
rbth108 0 bth108 {rdrive}
rbth109 0 bth109 {rdrive}
rbth110 0 bth110 {rdrive}
rbth111 0 bth111 {rdrive}
rbth112 0 bth112 {rdrive}
rbth113 0 bth113 {rdrive}
rbth114 0 bth114 {rdrive}
rbth115 0 bth115 {rdrive}
rbth116 0 bth116 {rdrive}
rbth117 0 bth117 {rdrive}
rbth118 0 bth118 {rdrive}
rbth119 0 bth119 {rdrive}
rbth120 0 bth120 {rdrive}
rbth121 0 bth121 {rdrive}
rbth122 0 bth122 {rdrive}
rbth123 0 bth123 {rdrive}
rbth124 0 bth124 {rdrive}
rbth125 0 bth125 {rdrive}
rbth126 0 bth126 {rdrive}

* Kick both tanks, 3 mA for 100 ps
* The kick starts the tanks near half their swing. From the 100 uA kick of
* the other benches the swing builds for 9 ns at slow_cold, and faster on
* the higher supply, so the two would not drift alike in the first window.
ikick tankp tankn pwl(0 0 10p 3m 110p 3m 120p 0)
ikickb tankbp tankbn pwl(0 0 10p 3m 110p 3m 120p 0)

* Every figure is a difference of the two tanks, which share the step and so
* the trap rule's small frequency bias, so a 5 ps step serves.
.option method=trap reltol=1e-3
.tran 5p 13.5n 0 5p

.control
set num_threads=1
save v(tankp) v(tankn) v(tankbp) v(tankbn) v(th0) v(th63) v(th126)
run
rusage cputime
let vtank = v(tankp) - v(tankn)
let vtankb = v(tankbp) - v(tankbn)
let th0 = v(th0)
let th63 = v(th63)
let th126 = v(th126)
set wr_singlescale
set wr_vecnames
wrdata pushing.txt vtank vtankb th0 th63 th126
.endc
.end
