* Output resistance of a thermometer line driver

* The lines are driven by sg13g2_buf_1 cells. Their output resistance, from
* benches/decoder_drive.sp at tt with the output pulled 20 mV off its rail,
* is 1.74 kOhm pulling up and 0.99 kOhm pulling down. The weaker pull-up is
* used for both edges, so no line settles faster than in silicon.
.param rdrive=1.74k
