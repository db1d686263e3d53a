Crossing corners
================

The locked corners pair slow transistors with a low supply, cold and slow
passives (slow_cold), and fast transistors with a high supply, heat and fast
passives (fast_hot). A block can still fail where the ranges cross, so each
block's shortest bench is also run once at the crossings below. These runs
stay outside CI.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - MOS
     - Supply
     - Temperature
     - Resistors, MIM and HBT
   * - ``ss_cold_typ``
     - ss
     - 1.08 V
     - -20 C
     - typical
   * - ``ff_hot_low``
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - ``ss_cold_bcs``
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - ``ff_hot_wcs``
     - ff
     - 1.32 V
     - 85 C
     - wcs

Running
-------

Build the netlists and run every bench at every crossing with::

    make crossings

The script writes each deck with the PDK's corner libraries in front of the
leaf netlists and the bench, runs it in ``build/crossings/BENCH/CROSSING``,
and prints the figures that the deck prints. Set ``CROSSINGS_PROCESSES`` to
run fewer than three ngspice processes at once. A run that prints no figure
is reported and makes the target fail.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Block
     - Figures
   * - ``benches/buffer.sp``
     - buffer pair on its divider loads, driven at 1.4 Vpp and 5.9 GHz
     - ``buffer_vpp`` at the divider, ``buffer_start_ns`` from enable to
       90% of the settled NMOS gate bias, ``buffer_ring`` of the self-bias
       loop after a 1 fC kick, ``buffer_ma``
   * - ``benches/coarse_cell.sp``
     - one coarse cell at 1.4 Vpp and 5.8 GHz, switched on at 5 ns and off
       at 20 ns
     - on and off capacitance and parallel resistance seen from one tank
       node, ``coarse_on_ns`` and ``coarse_off_ns`` from the ``sel`` edge to
       the last period outside 10% of the capacitance step
   * - ``benches/oppoint.sp``
     - whole oscillator at coarse 63 fine 127, then coarse 0 fine 0
     - ``startup_margin``, ``tail_headroom_v``, tank loss, tank and divider
       swing, and frequency at each code

Results
-------

The figures below come from one ``make crossings`` run on the schematic.

.. list-table:: Buffer and coarse cell at the crossings (schematic)
   :header-rows: 1

   * - Crossing
     - ``buffer_vpp`` (V)
     - ``buffer_start_ns``
     - ``buffer_ring``
     - Cell on / off (fF)
     - ``coarse_on_ns``
     - ``coarse_off_ns``
   * - ``ss_cold_typ``
     - 1.19
     - 15.7
     - 0.05
     - 6.30 / 2.18
     - 0.34
     - 0.17
   * - ``ff_hot_low``
     - 1.15
     - 14.5
     - 0.14
     - 6.30 / 2.17
     - 0.34
     - 0.17
   * - ``ss_cold_bcs``
     - 1.17
     - 13.6
     - 0.06
     - 5.71 / 2.10
     - 0.34
     - 0.17
   * - ``ff_hot_wcs``
     - 1.32
     - 16.5
     - 0.07
     - 6.91 / 2.21
     - 0.34
     - 0.17

The settling figures of the coarse cell are at the resolution of the bench,
which reads the capacitance once per tank period (172 ps), so they say only
that the cell settles within two periods.

.. list-table:: Whole oscillator at the crossings, ``benches/oppoint.sp`` (schematic, earlier circuit at 1.77 nH)
   :header-rows: 1

   * - Crossing
     - Coarse 0 fine 0 (GHz)
     - Coarse 63 fine 127 (GHz)
     - Start-up margin at 0 / 63
     - Tail headroom at 0 / 63 (V)
     - Divider swing at 0 / 63 (Vpp)
   * - ``ss_cold_typ``
     - 6.574
     - 5.596
     - 1.56 / 1.18
     - -0.128 / -0.137
     - 1.26 / 1.15
   * - ``ff_hot_low``
     - 6.209
     - 5.333
     - 2.07 / 1.61
     - -0.132 / -0.123
     - 1.25 / 1.22
   * - ``ss_cold_bcs``
     - 6.609
     - 5.712
     - 1.54 / 1.22
     - -0.127 / -0.133
     - 1.23 / 1.17
   * - ``ff_hot_wcs``
     - 6.097
     - 5.183
     - 2.50 / 1.92
     - 0.006 / 0.034
     - 1.78 / 1.75

Misses at the crossings
-----------------------

At ``ss_cold_bcs`` the earlier circuit's lowest code runs at 5.712 GHz,
above the 5.626 GHz that the coarse range must reach. The bcs MIM corner
lowers the tank capacitance, and the slow transistors do not make up for it
there as they do at slow_cold, where the MIM corner is wcs.
Across all crossings its range spans 6.097 GHz (``ff_hot_wcs``) to
5.712 GHz, a ratio of 1.067 against the 1.062 needed, so no inductance would
have met both ends with more than 0.3% margin, and the coarse range itself
had to grow. The inductance is now 1.56 nH, and the whole oscillator has not
been run at the crossings since (``coarse_range_crossing`` in
``signoff/pending``).

The start-up margin is under 2 and the tail runs in triode wherever the
transistors are slow or the supply is 1.08 V. These are the limits of the
core described in the design review and are not mended yet.

Coarse bank at the crossings
----------------------------

The coarse columns of the first table predate the pulsed pull-ups. The
coarse cell and the bank bench (:doc:`design`, Coarse bank) were run again
at the crossings with the cell of 0.5 x 20 um keepers and 1.98 um MIMs, the
bank through ``scripts/crossings.py`` and its post-processor
(``python3 -m whittlestep.bank FOLDER``). The bank is driven at 0.6 V
differential peak where the supply is 1.08 V and at 0.85 V where it is
1.32 V.

.. list-table:: Coarse cell and bank at the crossings (schematic)
   :header-rows: 1

   * - Crossing
     - ``coarse_on_ns`` / ``coarse_off_ns``
     - Bank error 10 ns after 31 to 32 / 32 to 31 (aF)
     - Bank LSB (fF)
     - Bank on/off ratio
     - Bank loss at code 0 / 63 (kOhm)
   * - ``ss_cold_bcs``
     - not run again
     - -0.0003 / -0.0003
     - 1.892
     - 3.08
     - 3.71 / 3.73

The other three crossings were not run with this cell yet.
With the 0.5 x 25 um keepers of the first pulsed bank the ratio at
``ss_cold_bcs`` was 2.96, under the 3 of the row ``bank_on_off_ratio``
(:doc:`failures`).
