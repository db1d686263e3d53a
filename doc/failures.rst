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
in every slot, and a run-in slot takes the start of the drive. The ideal array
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

Divider swing at slow_cold
--------------------------

At slow_cold the tank swings only 0.73 Vpp differential at coarse 32 (finedac
swing run of the first full ``signoff run``), and the buffer passes 0.24 to
0.30 Vpp to the divider against the 0.4 Vpp of the specification. At
ss, 1.08 V and -20 C its inverters at L = 0.3 um sit near weak inversion, so
their gain at 5.9 GHz is below one. The buffer alone, driven with the
slow_cold tank swing (``runs/buf``, development runs), gives:

.. list-table::
   :header-rows: 1

   * - First stage (Wn/Wp, L)
     - Second stage (Wn/Wp, L)
     - Coupling MIM
     - Divider swing at slow_cold
   * - 2/4 um, 0.3 um
     - 4/8 um, 0.3 um
     - 6 x 6 um
     - 0.150 Vpp (as built)
   * - 4/8 um, 0.2 um
     - 4/8 um, 0.2 um
     - 8 x 8 um
     - 0.366 Vpp
   * - 8/16 um, 0.25 um
     - 8/16 um, 0.25 um
     - 10 x 10 um
     - 0.559 Vpp
   * - 12/24 um, 0.2 um
     - 12/24 um, 0.2 um
     - 12 x 12 um
     - 0.829 Vpp

The wider buffers load each tank node with about 50 to 70 fF more, which
takes the fast_hot top frequency (6.106 GHz) under 5.974 GHz unless the
inductance falls too, and L = 0.2 um leaves 0.065 V of overdrive at slow_cold
against the 0.1 V budget. The change is not made yet, and the rows
``swing_mid`` and ``swing_extremes`` stay open.

Coarse visits measured before the plates settle
-----------------------------------------------

In the first full ``signoff run`` the tuning bench measured each coarse code
2 to 5 ns after the code changed. A cell that turns on discharges its plates
from ``vdd`` through the 120 kOhm pull-ups, and its switch conducts only once
they are low, so the capacitance lags the code by several nanoseconds. At tt
the step from coarse 29 to 30 read 27 MHz, twice the 14 MHz of the next step,
and the MSB step from 31 to 32 read 4 MHz. At slow_cold coarse 32 read 71 MHz
above coarse 31 with the tank dipped to 0.74 Vpp. The rows ``overlap_mid``,
``overlap_msb`` and ``main_corners`` at slow_cold miss on these readings, and
the tt readings of ``overlap_mid`` (1.58) and ``overlap_msb`` (76.5) are not
the settled overlap either. The fix is to hold each coarse visit for several
plate time constants before its window, and to bound the settling of a coarse
step in its own row; it is not made yet.

Fine DAC swing run too short at slow_cold
-----------------------------------------

The finedac bench takes the tank swing 12 ns after a start with the bias
settled. At slow_cold the tank had reached only 0.73 Vpp by then, against
1.45 Vpp 15 ns into the tuning run, so the array was driven at half the
oscillator's swing there. The bench must run longer at slow_cold and refuse a
swing whose envelope still grows, as the start-up bench does.

Last fine code
--------------

With mismatch off, the array reads its largest DNL at code 127 at every corner
run so far (0.049 LSB at tt, 0.264 LSB at slow_cold), while the ideal array of
the known-answer test reads under 1e-4 LSB there. The cause is not found yet.
