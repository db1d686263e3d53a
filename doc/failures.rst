Design failures
===============

Each failure met while building whittlestep, with its cause and its fix.

Fine step with the wrong sign
-----------------------------

With device A's well on ``thb`` and B's gate on ``thd``, as in the thesis, the
map read -17 to -39 aF per node on the minimum device. The inversion
capacitance of B exceeds the accumulation capacitance of A at 5.8 GHz and tank
swing in this kit. The two inverter outputs were swapped, and the step is now
positive over the whole map (0.65 to 1.1 times ``vdd``).

Fine step too small with the pair nodes at vdd
----------------------------------------------

With the pair nodes tied to ``vdd`` through rppd the unit gave 159 to 185 kHz,
under the 215 kHz floor at every corner, and the minimum device gave about
100 kHz. The pair nodes are now biased at 7/9 of ``vdd`` from an rppd divider
and the devices are 0.3/0.13 um (``make unit-map``).

Array supply disconnected by ngspice
------------------------------------

The first whole-array runs showed no fine step at all (51.251 fF at code 0 and
51.253 fF at code 127). ngspice leaves a subcircuit port unconnected when its
name is also a parameter (``vdd``, which every corner file sets) and it comes
after about the hundredth port. The array's ``vdd`` port was the 130th, so the
drivers and the divider floated at 0 V. The supplies now come first in the
``fine_array`` port list. A deck with 100 plain ports and ``.param vdd`` shows
the fault in under a second (``vdd#branch`` reads 0).

False DNL from the time grid
----------------------------

The known-answer test of the array bench read 0.44 LSB on an array of ideal
equal units. The thermometer edges started 17.2 ps into each slot, off the
2 ps grid, so each breakpoint shifted the grid of the following window by a
different amount. A first slot with no edge also read 0.05 LSB apart from the
rest. The edges now sit on the grid, a tick source puts the same breakpoints
in every slot, and a lead-in slot takes the start of the drive. The ideal array
now reads 6e-5 LSB.

Start-up bench past the run limit
---------------------------------

The first start-up run (130 ns at a 3 ps step) had not finished after signoff's
30 minutes. The tank noise source drew a new value every 2 ps, and every value
is a breakpoint. The noise now changes every 10 ps at the same density, and the
benches are shorter (see :doc:`cpu`).

Start-up from one kick
----------------------

A 10 uA, 100 ps kick at enable decayed to 1 nV before the bias was up, and the
tank reached full swing only 25 ns later. The benches inject a seeded gaussian
current at the tank's thermal noise density from enable onward instead.

Core without headroom
---------------------

The first core (NMOS 12/0.35 um, PMOS 24/0.35 um) took only 0.43 mA at tt,
because the stack of both gates left 40 mV for the tail, and gm_n + gm_p was
3.3 mS. The pairs are now 32/0.35 um and 64/0.25 um, which give 1.0 mA and
9.3 mS at tt and 6.0 mS at slow_cold.

Schematic netlists without a subcircuit
---------------------------------------

The first ``make netlists`` wrote every cell with its ``.subckt`` line
commented out, because xschem 3.4.7 reads ``top_is_subckt`` and not
``top_subckt``. The Makefile now sets ``top_is_subckt``.

Decoder output vector too wide for d_cosim
------------------------------------------

A single 127-bit output did not build, because the shim of ``ngspice vlnggen``
reads each bit with an integer shift and has no case for words over 64 bits.
The wrapper now has eight outputs of 16 and 15 bits, whose order the build
checks.

Parameter substituted into a node name
--------------------------------------

A behavioural fixture that read ``v(vdd)`` inside a subcircuit failed with a
singular matrix at node ``{vdd}``, since ngspice replaced the node name by the
parameter. The fixture now divides by the supply value.
