Design
======

whittlestep is the tuning core of a 5.8 GHz digitally controlled LC oscillator.
A complementary cross-coupled pair drives a lumped 1.77 nH inductor outside the
IP. A 6-bit binary bank of MIM capacitors sets the coarse frequency, and 127
thermometer-coded opposed PMOS varactor pairs set the fine frequency. Both words
lower the frequency as they rise. This page gives the circuit as built and the
places where it departs from the first plan. Figures here come from the
schematic and name the run that made them.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Source
     - Content
   * - ``fine_unit``
     - ``cells/fine_unit.sch``
     - Two minimum inverters (``th`` to ``thb`` to ``thd``). On each pair node,
       device A (gate on the node, source, drain and well on ``thd``) and
       device B (source, drain and well on the node, gate on ``thb``), both
       ``sg13_lv_pmos`` 0.3/0.13 um
   * - ``fine_core``
     - ``layout/fine_core.tcl``, ``spice/fine_core.spice``
     - The 127 units on ``pairp`` and ``pairn``, drawn as one block with the
       B devices of each pair node in a well of their own (:doc:`layout`)
   * - ``fine_array``
     - ``spice/fine_array.spice``
     - One ``fine_core``, a 1.5 pF coupling MIM per side, a nine-segment rppd
       divider (5.9 kOhm, no bypass) that holds both pair nodes at 7/9 of
       ``vdd`` through 3 kOhm each, and estimated well junctions and wiring
   * - ``coarse_cell``
     - ``cells/coarse_cell.sch``
     - A 2 x 2 um MIM on each tank node, an NMOS switch of 2/0.13 um between the
       plates, rhigh pull-ups of about 120 kOhm from each plate to ``sel``, and
       a 0.15/0.13 um pull-down on each plate gated with the switch
   * - ``coarse_bank``
     - ``spice/coarse_bank.spice``
     - Bit b is 2^b cells behind one inverter driver
   * - ``core``
     - ``cells/core.sch``
     - NMOS pair 32/0.35 um, PMOS pair 64/0.25 um, NMOS tail 60/0.5 um
   * - ``bias``
     - ``cells/bias.sch``
     - Diode NMOS 4/0.5 um (tail ratio 15), a 1.1 kOhm rppd and 0.22 pF MIM
       filter (2.6 ns with the diode and the tail gate, :doc:`settling`), and
       an NMOS that pulls the tail gate low while ``en`` is low
   * - ``buffer``
     - ``cells/buffer.sch``
     - One inverter (NMOS 2/0.13 um, PMOS 4/0.13 um) whose gates are coupled
       to the tank through their own 6 x 6 um MIMs. The PMOS gate is biased
       from a mirror leg on ``nbias``, so the stage draws about 100 uA set by
       ``iref``, and the NMOS gate self-biases from the output through
       20 kOhm of rppd. An NMOS holds that gate low while ``en`` is low
   * - ``dco``
     - ``spice/dco.spice``
     - Top of the analog IP, with estimated tank wiring
   * - ``decoder``
     - ``rtl/decoder.sv``
     - Row-column thermometer decoder, registered on ``ref_clk``

The ``fine_array``, ``coarse_bank`` and ``dco`` netlists are written by
``scripts/write_arrays.py`` (``make arrays``).

Fine unit
---------

The map of one unit (:doc:`unit_map`) chose the operating point. At the pair
node bias of 7/9 of ``vdd`` (0.93 V at tt) the step is 111 to 120 aF on one pair
node, about 48 aF at the tank or 300 to 330 kHz at tt, and 250 to 375 kHz over
the corners. With the node at ``vdd``, as first planned, the step falls below
the 215 kHz floor at every corner, so the pair nodes are biased from a
divider. The divider is a string of nine identical rppd segments, so its ratio
does not depend on the sheet resistance corner, and it tracks ``vdd``.

The capacitance of the drive of the thesis ("A novel varactor pair with small
switchable unit capacitance for a digitally controlled oscillator") fell with
the code in this kit, because the inversion capacitance of B exceeds the
accumulation capacitance of A at 5.8 GHz and tank swing. The inverter outputs
are therefore swapped: ``th`` high puts A in depletion and B in inversion.

The minimum device (0.15/0.13 um) gives only 37 aF per node, about 100 kHz,
with 10.8% mismatch. At 0.3/0.13 um the step is three times larger and the
mismatch sigma is 5.5 to 7.0% (24 seeds at tt). That is above the 4% of the
first budget. The largest DNL over 1,270 unit draws is then about
4.1 x 7.0% + 0.15 = 0.44 LSB against 0.5.

Frequency plan
--------------

The tank capacitance was measured with a large-signal drive of each block at
0.8 V differential peak and tt (development runs in ``runs/``). The core adds
215 fF differential, the coarse bank 62 fF at code 0 and about 1.6 fF per LSB
with the first 1.8 um plates, the buffers 7 fF. The plates were then grown to
2 um for a wider coarse range, which gives 2.07 fF per code at tt, and the fine
array at its biased pair node adds about 55 fF. The inductance of 1.8 nH puts
coarse 30 at 5.8 GHz at tt (41 at slow_cold, 22 at fast_hot), with the coarse
range running from 6.27 to 5.37 GHz at tt (first full ``signoff run``,
schematic). The present buffer loads each tank node with about 10.6 fF, and
the inductance is now 1.77 nH, which gives 6.328 to 5.424 GHz at tt and keeps
about 2.8% of margin at both ends of the range at every corner
(``signoff sim ... coarse``, schematic). The drawn array adds about 158 fF
of wiring to each pair node, so the plan must be chosen again once the
benches simulate its extraction (:doc:`layout`).

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1

   * - Plan
     - As built
     - Reason
   * - Pair nodes biased near ``vdd``
     - Pair nodes at 7/9 of ``vdd`` from an rppd divider
     - The step is under 215 kHz at ``vdd`` at every corner
   * - Device near 0.15/0.13 um, sigma 4%
     - 0.3/0.13 um, sigma 5.5 to 7.0%
     - The minimum device gives about 100 kHz
   * - ``fine_array`` ports tankp tankn th[126:0] vdd vss
     - Ports vdd vss tankp tankn th[126:0]
     - ngspice disconnects a port named like a parameter (``vdd``) after about
       the hundredth port
   * - Coarse plates pulled to ``vdd`` through 100 kOhm or more
     - Plates pulled to ``sel`` (active low) through about 120 kOhm
     - The pull-up then carries no current while the bit is on
   * - Pair-node bias time constant of 10 ns from a bypassed divider
     - Unbypassed stiff divider, 8.2 ns at tt (``tests/test_pairbias.py``)
     - The bypassed divider recovered with 23 ns after enable
   * - Buffer ports in out en vdd vss
     - Ports in out en nbias vdd vss
     - The buffer mirrors its PMOS bias from the tail-bias net, so its current
       no longer hangs on the threshold sum
   * - Tank noise as a seeded current at 2 ps intervals
     - 10 ps intervals at the same density
     - Each new value is a breakpoint, and 2 ps intervals doubled the run time
   * - 3 CPU seconds per simulated ns
     - 8 to 12 CPU seconds per ns for the whole oscillator with trap at
       reltol 1e-3
     - Measured; the benches were shortened (see :doc:`cpu`)
