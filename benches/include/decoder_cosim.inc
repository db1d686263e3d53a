* Fine-word decoder, co-simulated

* Bridge models
* Every XSPICE delay is given because the defaults are 1 ns.
.model decoder_adc adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p
.model decoder_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=50p t_fall=50p

* Load the d_cosim card written by make cosim
.include ../../build/cosim/decoder_cosim.model

* Sample the inputs
adecoder_in [ref_clk en fine0 fine1 fine2 fine3 fine4 fine5 fine6]
+ [decoder_ref_clk decoder_en decoder_fine0 decoder_fine1 decoder_fine2 decoder_fine3
+ decoder_fine4 decoder_fine5 decoder_fine6] decoder_adc

* Run the decoder
* d_cosim takes each vector most significant bit first, and the output
* vectors row0 to row7 in that order, so the pins below run th15..th0,
* th31..th16 and so on up to th126..th112.
adecoder [
+ decoder_fine6 decoder_fine5 decoder_fine4 decoder_fine3 decoder_fine2 decoder_fine1 decoder_fine0 decoder_en decoder_ref_clk
+ ] [
+ decoder_th15 decoder_th14 decoder_th13 decoder_th12 decoder_th11 decoder_th10 decoder_th9 decoder_th8
+ decoder_th7 decoder_th6 decoder_th5 decoder_th4 decoder_th3 decoder_th2 decoder_th1 decoder_th0
+ decoder_th31 decoder_th30 decoder_th29 decoder_th28 decoder_th27 decoder_th26 decoder_th25 decoder_th24
+ decoder_th23 decoder_th22 decoder_th21 decoder_th20 decoder_th19 decoder_th18 decoder_th17 decoder_th16
+ decoder_th47 decoder_th46 decoder_th45 decoder_th44 decoder_th43 decoder_th42 decoder_th41 decoder_th40
+ decoder_th39 decoder_th38 decoder_th37 decoder_th36 decoder_th35 decoder_th34 decoder_th33 decoder_th32
+ decoder_th63 decoder_th62 decoder_th61 decoder_th60 decoder_th59 decoder_th58 decoder_th57 decoder_th56
+ decoder_th55 decoder_th54 decoder_th53 decoder_th52 decoder_th51 decoder_th50 decoder_th49 decoder_th48
+ decoder_th79 decoder_th78 decoder_th77 decoder_th76 decoder_th75 decoder_th74 decoder_th73 decoder_th72
+ decoder_th71 decoder_th70 decoder_th69 decoder_th68 decoder_th67 decoder_th66 decoder_th65 decoder_th64
+ decoder_th95 decoder_th94 decoder_th93 decoder_th92 decoder_th91 decoder_th90 decoder_th89 decoder_th88
+ decoder_th87 decoder_th86 decoder_th85 decoder_th84 decoder_th83 decoder_th82 decoder_th81 decoder_th80
+ decoder_th111 decoder_th110 decoder_th109 decoder_th108 decoder_th107 decoder_th106 decoder_th105 decoder_th104
+ decoder_th103 decoder_th102 decoder_th101 decoder_th100 decoder_th99 decoder_th98 decoder_th97 decoder_th96
+ decoder_th126 decoder_th125 decoder_th124 decoder_th123 decoder_th122 decoder_th121 decoder_th120 decoder_th119
+ decoder_th118 decoder_th117 decoder_th116 decoder_th115 decoder_th114 decoder_th113 decoder_th112
+ ] decoder_cosim

* Drive the lines
* The bridge is an ideal source, so each line goes through the output
* resistance of the cell that drives it in silicon.
adecoder_out [
+ decoder_th0 decoder_th1 decoder_th2 decoder_th3 decoder_th4 decoder_th5 decoder_th6 decoder_th7
+ decoder_th8 decoder_th9 decoder_th10 decoder_th11 decoder_th12 decoder_th13 decoder_th14 decoder_th15
+ decoder_th16 decoder_th17 decoder_th18 decoder_th19 decoder_th20 decoder_th21 decoder_th22 decoder_th23
+ decoder_th24 decoder_th25 decoder_th26 decoder_th27 decoder_th28 decoder_th29 decoder_th30 decoder_th31
+ decoder_th32 decoder_th33 decoder_th34 decoder_th35 decoder_th36 decoder_th37 decoder_th38 decoder_th39
+ decoder_th40 decoder_th41 decoder_th42 decoder_th43 decoder_th44 decoder_th45 decoder_th46 decoder_th47
+ decoder_th48 decoder_th49 decoder_th50 decoder_th51 decoder_th52 decoder_th53 decoder_th54 decoder_th55
+ decoder_th56 decoder_th57 decoder_th58 decoder_th59 decoder_th60 decoder_th61 decoder_th62 decoder_th63
+ decoder_th64 decoder_th65 decoder_th66 decoder_th67 decoder_th68 decoder_th69 decoder_th70 decoder_th71
+ decoder_th72 decoder_th73 decoder_th74 decoder_th75 decoder_th76 decoder_th77 decoder_th78 decoder_th79
+ decoder_th80 decoder_th81 decoder_th82 decoder_th83 decoder_th84 decoder_th85 decoder_th86 decoder_th87
+ decoder_th88 decoder_th89 decoder_th90 decoder_th91 decoder_th92 decoder_th93 decoder_th94 decoder_th95
+ decoder_th96 decoder_th97 decoder_th98 decoder_th99 decoder_th100 decoder_th101 decoder_th102 decoder_th103
+ decoder_th104 decoder_th105 decoder_th106 decoder_th107 decoder_th108 decoder_th109 decoder_th110 decoder_th111
+ decoder_th112 decoder_th113 decoder_th114 decoder_th115 decoder_th116 decoder_th117 decoder_th118 decoder_th119
+ decoder_th120 decoder_th121 decoder_th122 decoder_th123 decoder_th124 decoder_th125 decoder_th126
+ ] [
+ drive_th0 drive_th1 drive_th2 drive_th3 drive_th4 drive_th5 drive_th6 drive_th7
+ drive_th8 drive_th9 drive_th10 drive_th11 drive_th12 drive_th13 drive_th14 drive_th15
+ drive_th16 drive_th17 drive_th18 drive_th19 drive_th20 drive_th21 drive_th22 drive_th23
+ drive_th24 drive_th25 drive_th26 drive_th27 drive_th28 drive_th29 drive_th30 drive_th31
+ drive_th32 drive_th33 drive_th34 drive_th35 drive_th36 drive_th37 drive_th38 drive_th39
+ drive_th40 drive_th41 drive_th42 drive_th43 drive_th44 drive_th45 drive_th46 drive_th47
+ drive_th48 drive_th49 drive_th50 drive_th51 drive_th52 drive_th53 drive_th54 drive_th55
+ drive_th56 drive_th57 drive_th58 drive_th59 drive_th60 drive_th61 drive_th62 drive_th63
+ drive_th64 drive_th65 drive_th66 drive_th67 drive_th68 drive_th69 drive_th70 drive_th71
+ drive_th72 drive_th73 drive_th74 drive_th75 drive_th76 drive_th77 drive_th78 drive_th79
+ drive_th80 drive_th81 drive_th82 drive_th83 drive_th84 drive_th85 drive_th86 drive_th87
+ drive_th88 drive_th89 drive_th90 drive_th91 drive_th92 drive_th93 drive_th94 drive_th95
+ drive_th96 drive_th97 drive_th98 drive_th99 drive_th100 drive_th101 drive_th102 drive_th103
+ drive_th104 drive_th105 drive_th106 drive_th107 drive_th108 drive_th109 drive_th110 drive_th111
+ drive_th112 drive_th113 drive_th114 drive_th115 drive_th116 drive_th117 drive_th118 drive_th119
+ drive_th120 drive_th121 drive_th122 drive_th123 drive_th124 drive_th125 drive_th126
+ ] decoder_dac

* Cell output resistance
.include line_drive.inc
rdrive0 drive_th0 th0 {rdrive}
rdrive1 drive_th1 th1 {rdrive}
rdrive2 drive_th2 th2 {rdrive}
rdrive3 drive_th3 th3 {rdrive}
rdrive4 drive_th4 th4 {rdrive}
rdrive5 drive_th5 th5 {rdrive}
rdrive6 drive_th6 th6 {rdrive}
rdrive7 drive_th7 th7 {rdrive}
rdrive8 drive_th8 th8 {rdrive}
rdrive9 drive_th9 th9 {rdrive}
rdrive10 drive_th10 th10 {rdrive}
rdrive11 drive_th11 th11 {rdrive}
rdrive12 drive_th12 th12 {rdrive}
rdrive13 drive_th13 th13 {rdrive}
rdrive14 drive_th14 th14 {rdrive}
rdrive15 drive_th15 th15 {rdrive}
rdrive16 drive_th16 th16 {rdrive}
rdrive17 drive_th17 th17 {rdrive}
rdrive18 drive_th18 th18 {rdrive}
rdrive19 drive_th19 th19 {rdrive}
rdrive20 drive_th20 th20 {rdrive}
rdrive21 drive_th21 th21 {rdrive}
rdrive22 drive_th22 th22 {rdrive}
rdrive23 drive_th23 th23 {rdrive}
rdrive24 drive_th24 th24 {rdrive}
rdrive25 drive_th25 th25 {rdrive}
rdrive26 drive_th26 th26 {rdrive}
rdrive27 drive_th27 th27 {rdrive}
rdrive28 drive_th28 th28 {rdrive}
rdrive29 drive_th29 th29 {rdrive}
rdrive30 drive_th30 th30 {rdrive}
rdrive31 drive_th31 th31 {rdrive}
rdrive32 drive_th32 th32 {rdrive}
rdrive33 drive_th33 th33 {rdrive}
rdrive34 drive_th34 th34 {rdrive}
rdrive35 drive_th35 th35 {rdrive}
rdrive36 drive_th36 th36 {rdrive}
rdrive37 drive_th37 th37 {rdrive}
rdrive38 drive_th38 th38 {rdrive}
rdrive39 drive_th39 th39 {rdrive}
rdrive40 drive_th40 th40 {rdrive}
rdrive41 drive_th41 th41 {rdrive}
rdrive42 drive_th42 th42 {rdrive}
rdrive43 drive_th43 th43 {rdrive}
rdrive44 drive_th44 th44 {rdrive}
rdrive45 drive_th45 th45 {rdrive}
rdrive46 drive_th46 th46 {rdrive}
rdrive47 drive_th47 th47 {rdrive}
rdrive48 drive_th48 th48 {rdrive}
rdrive49 drive_th49 th49 {rdrive}
rdrive50 drive_th50 th50 {rdrive}
rdrive51 drive_th51 th51 {rdrive}
rdrive52 drive_th52 th52 {rdrive}
rdrive53 drive_th53 th53 {rdrive}
rdrive54 drive_th54 th54 {rdrive}
rdrive55 drive_th55 th55 {rdrive}
rdrive56 drive_th56 th56 {rdrive}
rdrive57 drive_th57 th57 {rdrive}
rdrive58 drive_th58 th58 {rdrive}
rdrive59 drive_th59 th59 {rdrive}
rdrive60 drive_th60 th60 {rdrive}
rdrive61 drive_th61 th61 {rdrive}
rdrive62 drive_th62 th62 {rdrive}
rdrive63 drive_th63 th63 {rdrive}
rdrive64 drive_th64 th64 {rdrive}
rdrive65 drive_th65 th65 {rdrive}
rdrive66 drive_th66 th66 {rdrive}
rdrive67 drive_th67 th67 {rdrive}
rdrive68 drive_th68 th68 {rdrive}
rdrive69 drive_th69 th69 {rdrive}
rdrive70 drive_th70 th70 {rdrive}
rdrive71 drive_th71 th71 {rdrive}
rdrive72 drive_th72 th72 {rdrive}
rdrive73 drive_th73 th73 {rdrive}
rdrive74 drive_th74 th74 {rdrive}
rdrive75 drive_th75 th75 {rdrive}
rdrive76 drive_th76 th76 {rdrive}
rdrive77 drive_th77 th77 {rdrive}
rdrive78 drive_th78 th78 {rdrive}
rdrive79 drive_th79 th79 {rdrive}
rdrive80 drive_th80 th80 {rdrive}
rdrive81 drive_th81 th81 {rdrive}
rdrive82 drive_th82 th82 {rdrive}
rdrive83 drive_th83 th83 {rdrive}
rdrive84 drive_th84 th84 {rdrive}
rdrive85 drive_th85 th85 {rdrive}
rdrive86 drive_th86 th86 {rdrive}
rdrive87 drive_th87 th87 {rdrive}
rdrive88 drive_th88 th88 {rdrive}
rdrive89 drive_th89 th89 {rdrive}
rdrive90 drive_th90 th90 {rdrive}
rdrive91 drive_th91 th91 {rdrive}
rdrive92 drive_th92 th92 {rdrive}
rdrive93 drive_th93 th93 {rdrive}
rdrive94 drive_th94 th94 {rdrive}
rdrive95 drive_th95 th95 {rdrive}
rdrive96 drive_th96 th96 {rdrive}
rdrive97 drive_th97 th97 {rdrive}
rdrive98 drive_th98 th98 {rdrive}
rdrive99 drive_th99 th99 {rdrive}
rdrive100 drive_th100 th100 {rdrive}
rdrive101 drive_th101 th101 {rdrive}
rdrive102 drive_th102 th102 {rdrive}
rdrive103 drive_th103 th103 {rdrive}
rdrive104 drive_th104 th104 {rdrive}
rdrive105 drive_th105 th105 {rdrive}
rdrive106 drive_th106 th106 {rdrive}
rdrive107 drive_th107 th107 {rdrive}
rdrive108 drive_th108 th108 {rdrive}
rdrive109 drive_th109 th109 {rdrive}
rdrive110 drive_th110 th110 {rdrive}
rdrive111 drive_th111 th111 {rdrive}
rdrive112 drive_th112 th112 {rdrive}
rdrive113 drive_th113 th113 {rdrive}
rdrive114 drive_th114 th114 {rdrive}
rdrive115 drive_th115 th115 {rdrive}
rdrive116 drive_th116 th116 {rdrive}
rdrive117 drive_th117 th117 {rdrive}
rdrive118 drive_th118 th118 {rdrive}
rdrive119 drive_th119 th119 {rdrive}
rdrive120 drive_th120 th120 {rdrive}
rdrive121 drive_th121 th121 {rdrive}
rdrive122 drive_th122 th122 {rdrive}
rdrive123 drive_th123 th123 {rdrive}
rdrive124 drive_th124 th124 {rdrive}
rdrive125 drive_th125 th125 {rdrive}
rdrive126 drive_th126 th126 {rdrive}
