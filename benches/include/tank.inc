* Tank inductance
* It puts the middle coarse codes near 5.8 GHz with the fixed capacitance of
* the schematic array, and keeps both ends of the coarse range with margin
* at every corner. Every whole-oscillator bench and whittlestep.stimulus
* read it from here.
.param ltank=1.77n
