* Tank inductance
* It puts the middle coarse codes near 5.8 GHz with the fixed capacitance of
* the extracted array and the coupled-gate core. Coarse 0 fine 0 ran at
* 6.27, 6.35 and 6.19 GHz and coarse 63 fine 127 at 5.42, 5.40 and 5.43 GHz
* at tt, slow_cold and fast_hot, read by hand from the coarse bench's
* records at commit b629268 (extracted array, before the gate amplifier),
* whose own windows were refused for drift. Every whole-oscillator bench
* and whittlestep.stimulus read it from here.
.param ltank=1.56n
