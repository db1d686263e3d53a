Supply pushing
==============

The oscillator's frequency falls as ``vdd`` rises. The testbench
``benches/pushing.sp`` runs three oscillators on one time grid at coarse 32:
fine 0 at ``vdd`` - 10 mV and ``vdd`` + 10 mV for the pushing, and fine 127 at
``vdd`` + 10 mV for the mean fine step. Each frequency is read over 20 periods
from 26 ns, with the bias settled from the operating point and the tank
kicked. Run it with ``make pushing`` or with
``signoff sim signoff/whittlestep.toml pushing --corner C``.

Pushing per corner
------------------

.. list-table:: Whole oscillator, coarse 32, fine 0 (schematic, ``benches/pushing.sp``)
   :header-rows: 1

   * - Corner
     - Frequency at vdd + 10 mV (GHz)
     - Pushing (MHz/V)
     - Mean fine step (kHz)
     - Pushing (fine LSB per mV)
     - Swing drift into the window
   * - tt
     - 5.830
     - -414
     - 330.4
     - -1.25
     - -0.05%
   * - slow_cold
     - 5.967
     - -1003
     - 307.1
     - -3.27
     - -0.16%
   * - fast_hot
     - 5.749
     - -144
     - 364.8
     - -0.39
     - -0.02%

These figures and the shares below were read with a stiffer pair-node bias
than the one in the circuit (0.2 kOhm divider segments and 2 kOhm to each pair
node, against 0.65 kOhm and 3 kOhm), which was tried and not taken
(:doc:`failures`). The pushing was the same within 0.5% (-1008 MHz/V at
slow_cold with the circuit's bias), because the divider's impedance sets how
fast the bias recovers, not where it settles.

Share of each source
--------------------

The share decks are development runs and are not yet in the project as a
bench or make target, so the table below cannot be rerun from it
(``signoff/pending``, ``pushing_reduction``). Each share comes from a deck
built from the tt run of ``benches/pushing.sp``,
in which the ``dco`` has one supply port per part. A reference oscillator has
every part at ``vdd`` + 10 mV, and each other oscillator holds one part at
``vdd`` while the rest move. The share is the reference's frequency minus the
other's, over 10 mV. An oscillator with every part held gives the whole
one-sided pushing of the same deck. The decks read from 18 ns, since the
pair-node drift is common to every oscillator of a deck and drops out of the
differences.

.. list-table:: Shares at tt, coarse 32, fine 0 (schematic, share decks from ``benches/pushing.sp``)
   :header-rows: 1

   * - Part held at vdd
     - Share (MHz/V)
     - Share of the whole
   * - Core and tail bias (``core``, ``bias``)
     - -355
     - 86%
   * - Pair-node divider (``XRD1`` to ``XRD9``)
     - -37
     - 9%
   * - Coarse bank drivers and off-plate pull-ups
     - -15
     - 4%
   * - Thermometer drivers of the 127 units
     - -7
     - 2%
   * - Buffers
     - +9
     - -2%
   * - Sum of the parts
     - -405
     - 98%
   * - Every part held (same deck)
     - -408
     - 99%

The shares are relative to the -414 MHz/V of the bench. The reference
oscillator reads 5.829410 GHz in one deck and 5.829360 GHz in the other, so a
share carries about 5 MHz/V of uncertainty from the time grid.

The unit map (:doc:`unit_map`) predicts the divider's share from the unit's
capacitance slope at fine 0: 10.5 aF per 100 mV at tt and 0.4 V swing gives
-28 MHz/V over 127 units, against -37 MHz/V measured in the oscillator. At
fine 127 the sign turns, because the step itself falls by 25 aF per 100 mV.

The core dominates. Its cross-coupled devices make about half of the tank
capacitance, and their capacitance follows the swing and the common mode,
which follow ``vdd`` while the core runs limited by the supply rather than by
its tail.

Changes considered
------------------

No cheap change in the array cuts the pushing by a clear factor. Holding the
divider, the thermometer drivers and the coarse bank on a supply that does not
move at all would remove 59 MHz/V of 414 MHz/V at tt (14%). Feeding the
divider alone from a quiet node would remove 9%, and it would leave the unit
step and the pair-node recovery (set by the resistors to the pair nodes and
the tap's resistance) where they are.

The pushing must be cut at the core. The swing must be set by the tail at
every corner, or the core devices must see a supply that does not follow
``vdd``. Both move the start-up margin and the operating point
(``signoff/pending``, ``core_operating_point_rows``), so neither is a cheap
change, and neither is proposed here with numbers.

Limitations
-----------

The shares were run at tt only. At slow_cold the pushing is 2.4 times that of
tt, and its split is not measured. All figures come from the schematic with
the estimated array well and wiring, not from the extracted array.
