Supply pushing
==============

The oscillator's frequency falls as ``vdd`` rises. The testbench
``benches/pushing.sp`` runs in CI at every corner and prints the pushing in
MHz/V and in fine LSB per mV, with the fine step that it reads itself. Run
it alone with ``signoff sim signoff/whittlestep.toml pushing --corner C``.

Testbench
---------

Two whole oscillators run on one time grid at coarse 32, both enabled from
the operating point and kicked at the start. Oscillator A runs on ``vdd``
and B on ``vdd`` + 20 mV, with their own reference current, enable and
coarse sources on their own supply. The divider loads stay on ``vddload``.
A's fine word goes through the co-simulated decoder, which loads fine 127
at 9 ns. B's thermometer lines are held low through the line drivers'
resistance.

.. list-table:: Windows
   :header-rows: 1

   * - Window
     - A
     - B
     - Figure
   * - 6.5 to 8.5 ns
     - fine 0
     - fine 0
     - ``pushing_mhz_per_v`` = (f_B - f_A) / 20 mV
   * - 11.5 to 13.5 ns
     - fine 127
     - fine 0
     - ``fine_lsb_khz`` = change of f_A - f_B between the windows, over 127

``pushing_lsb_per_mv`` is the pushing over the fine step (1 MHz/V is
1 kHz/mV). The kicked oscillators still drift in these windows, so each
oscillator's own window is held only to the 1 MHz of a drive reading and
1% of envelope change, while the difference of the two, which every figure
uses, is held to the 0.3 MHz of a settled reading. At tt the difference
held within 0.03 MHz from 6 ns after the kick and within 2 ns of the fine
change, while A alone drifted by 2 MHz over the same time. The tanks are
kicked with 3 mA for 100 ps, so that they start near half their swing:
from the 100 uA kick of the other benches the swing built for 9 ns at
slow_cold, and faster on the higher supply, and the first window read a
35% envelope change.

The fine step assumes that the pushing is the same at fine 0 and 127. The
unit map (:doc:`unit_map`) shows the array's share of the pushing turning
sign between these codes, so the step carries an error of a few percent.
On the drawn array the thermometer change also kicks the pair nodes, which
the pair-node loop brings back with about 2 ns.
The figures are printed by the stretch rows ``supply_pushing`` and
``supply_pushing_lsb``, whose bounds only catch a broken reading.

Results
-------

.. list-table:: Whole oscillator, coarse 32, CI run of 1f2e499 (schematic cells, extracted fine array core, 1.56 nH, 5 ps step)
   :header-rows: 1

   * - Corner
     - Frequency of A at fine 0 (GHz)
     - Pushing (MHz/V)
     - Fine step (kHz)
     - Pushing (fine LSB per mV)
   * - tt
     - 5.764
     - -88.6
     - 274.1
     - -0.32
   * - slow_cold
     - no figure
     -
     -
     -
   * - fast_hot
     - 5.737
     - -68.3
     - 310.2
     - -0.22

At slow_cold the bench gives no figure, because A's own frequency moves by
2.40 MHz across its first window, against the 1 MHz bound of a drive
reading. The circuit before the present unit, core and pair-node loop read
-299 MHz/V at tt in the same bench (extracted array, 1.77 nH). Which of
those changes cut the pushing has not been split, because the share decks
below are of an earlier circuit still. A run of the bench takes 391 to 433 s
with other runs on the machine (:doc:`cpu`).

Share of each source
--------------------

The shares below were read on the earlier circuit (schematic fine array,
1.77 nH) with three oscillators and a stiffer pair-node bias than the one
built, by development decks that are not part of the project, so they
cannot be rerun from it. That circuit pushed -414, -1003 and -144 MHz/V at
tt, slow_cold and fast_hot. In each share deck the ``dco`` had one supply
port per part, a reference oscillator had every part at ``vdd`` + 10 mV,
and each other oscillator held one part at ``vdd``.

.. list-table:: Shares at tt, coarse 32, fine 0 (earlier circuit, schematic)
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
   * - Coarse bank drivers and off-plate keepers
     - -15
     - 4%
   * - Thermometer drivers of the 127 units
     - -7
     - 2%
   * - Buffers
     - +9
     - -2%

The core dominates. Its cross-coupled devices make about half of the tank
capacitance, and their capacitance follows the swing and the common mode,
which follow ``vdd`` while the core is limited by the supply rather than by
its tail. No change in the array cuts the pushing by a
clear factor. The swing must be set by the tail at every corner, or the
core must see a supply that does not follow ``vdd``.
