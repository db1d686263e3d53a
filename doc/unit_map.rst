Fine unit capacitance map
=========================

The fine unit (``cells/fine_unit.sch``) is one thermometer step of the fine
array. It holds an opposed PMOS varactor pair on each pair node, after the thesis
"A novel varactor pair with small switchable unit capacitance for a digitally
controlled oscillator" (abstract and summary). Two minimum inverters turn the
thermometer line ``th`` into ``thb`` and ``thd``. On each pair node, device A has
its gate on the node and its source, drain and well on ``thd``. Device B has its
source, drain and well on the node and its gate on ``thb``. The two devices are
identical ``sg13_lv_pmos`` at W = 0.3 um, L = 0.13 um, ng = 1.

When ``th`` is high, A sits in depletion and B in inversion. When ``th`` is low,
A sits in accumulation and B in depletion. The pair-node capacitance therefore
rises with the code by the difference between inversion and accumulation
capacitance, provided that the node is biased at the point given below.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``pairp``
     - inout
     - Pair node of the positive tank side, coupled to ``tankp`` through a MIM
   * - ``pairn``
     - inout
     - Pair node of the negative tank side
   * - ``th``
     - input
     - Thermometer line. High adds one step of capacitance to each pair node
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V supply of the drivers

Operating point
---------------

You must bias both pair nodes at 0.775 times ``vdd`` (0.930 V at tt, 0.837 V at
slow_cold, 1.023 V at fast_hot). An rppd divider from ``vdd`` gives this ratio at
every corner. The step falls by about 25 aF per 100 mV of bias at tt, so a 10 mV
bias error moves the step by 2%. With the node tied to ``vdd`` the step is only
159 to 185 kHz, which is below the 215 kHz floor of the budget at every corner.

The bias was chosen from the map as the one whose steps over the three corners
and the three swings sit best inside the 215 to 450 kHz window, measured as the
largest log ratio to the window's geometric centre (311 kHz). A lower bias gives
a larger step with less mismatch. At 0.75 ``vdd`` (run with
``python3 -m whittlestep.unit_map --fraction 0.75``) the sigma at 0.3 V swing
falls from 7.0% to 6.3%, but fast_hot reaches 399 kHz and the margin to 450 kHz
shrinks from 17% to 11%.

The polarity was set by the map. With A's well on ``thb`` and B's gate on
``thd`` the capacitance fell with the code, because at 5.8 GHz and tank swing
the inversion capacitance of B is larger than the accumulation capacitance of A.
The two driver outputs were therefore swapped, and the step is now positive at
every corner, swing and bias of the map (0.65 to 1.1 times ``vdd``).

The device size was chosen between 0.15/0.13, 0.3/0.13 and 0.15/0.26 um. The
step grows faster than the width (37 aF at 0.15 um, 118 aF at 0.3 um), while its
mismatch grows only with the square root of the area. The minimum device gives
100 kHz with 10.8% sigma, too small for the budget. The 0.15/0.26 device has the
same area as 0.3/0.13 but twice the bias slope and 8.7% sigma.

Results
-------

Every figure on this page comes from the schematic and was made by
``make unit-map``, which runs ``python3 -m whittlestep.unit_map``. Each pair node
is driven by a voltage source at the bias plus a 5.8 GHz sine of the given peak
swing, in opposite phase on ``pairp`` and ``pairn``. ``th`` is low for the first
window and high for the second, switched with a 50 ps edge. The capacitance is
Im(I1/V1)/(2 pi f) from the fundamentals over 12 whole periods per window, on a
fixed time step of 1/345 of the period with reltol 1e-6 and chgtol 1e-18.

The step at the tank is the single-node step times k squared over 2, where
k = 10/11 for a coupling MIM of 10 times the pair-node capacitance. It is
converted to frequency with f = 5.8 GHz and 443 fF of differential tank
capacitance, so 47.8 aF at the tank is 313 kHz.

.. list-table:: One unit at 0.775 ``vdd``, W/L = 0.3/0.13 um (schematic, ``make unit-map``)
   :header-rows: 1

   * - Corner
     - Swing (V peak)
     - Bias (V)
     - C, th low (aF)
     - C, th high (aF)
     - Node step (aF)
     - Tank step (aF)
     - Step (kHz)
   * - tt
     - 0.3
     - 0.930
     - 712.7
     - 824.3
     - 111.6
     - 46.1
     - 302
   * - tt
     - 0.4
     - 0.930
     - 712.3
     - 830.5
     - 118.2
     - 48.8
     - 320
   * - tt
     - 0.5
     - 0.930
     - 712.9
     - 833.3
     - 120.4
     - 49.8
     - 326
   * - slow_cold
     - 0.3
     - 0.837
     - 680.4
     - 778.0
     - 97.6
     - 40.3
     - 264
   * - slow_cold
     - 0.4
     - 0.837
     - 680.6
     - 775.9
     - 95.3
     - 39.4
     - 258
   * - slow_cold
     - 0.5
     - 0.837
     - 682.1
     - 775.0
     - 93.0
     - 38.4
     - 252
   * - fast_hot
     - 0.3
     - 1.023
     - 742.4
     - 879.0
     - 136.6
     - 56.5
     - 370
   * - fast_hot
     - 0.4
     - 1.023
     - 742.9
     - 880.7
     - 137.9
     - 57.0
     - 373
   * - fast_hot
     - 0.5
     - 1.023
     - 743.8
     - 881.6
     - 137.9
     - 57.0
     - 373

``pairn`` reads the same as ``pairp`` within 0.004 aF. One unit loads each pair
node with 0.68 to 0.88 fF, so 127 units add 86 to 112 fF per node before the well
and wiring estimates. Size the coupling MIM from that sum.

Plain varactor
--------------

The testbench also drives a minimum plain varactor (one ``sg13_lv_pmos`` at
0.15/0.13 um, gate on the node, source, drain and well on a control line that
follows ``thb``). Its step is the change from depletion to the onset of
accumulation, because the PMOS flat band lies near +0.9 V and a 1.2 V control
line cannot reach deep accumulation.

.. list-table:: Minimum plain varactor against the unit (schematic, ``make unit-map``)
   :header-rows: 1

   * - Corner
     - Swing (V peak)
     - Plain step at 0.775 ``vdd`` (aF)
     - Largest plain step over bias (aF)
     - Unit step over largest plain step
   * - tt
     - 0.3 / 0.4 / 0.5
     - 36.9 / 31.2 / 26.1
     - 55.6 / 54.2 / 52.0
     - 2.01 / 2.18 / 2.31
   * - slow_cold
     - 0.3 / 0.4 / 0.5
     - 40.1 / 35.6 / 30.1
     - 55.0 / 53.6 / 51.4
     - 1.78 / 1.78 / 1.81
   * - fast_hot
     - 0.3 / 0.4 / 0.5
     - 21.0 / 19.1 / 17.0
     - 55.1 / 52.8 / 49.0
     - 2.48 / 2.61 / 2.81

Note that the unit's step is about twice the largest step of a minimum plain
varactor, not a small fraction of it as in the thesis. In this kit at 1.2 V the
plain varactor's own step is small, and the pair is used here for a step whose
sign is fixed and whose size is set by the pair-node bias rather than for its
smallness.

Kit varactor
------------

The testbench also drives the kit's smallest varactor device,
``sg13_hv_svaricap`` at W = 3.74 um, L = 0.3 um and Nx = 1 (the limits of its
model card). Its two gates follow ``pairp`` and ``pairn`` at the same bias and
swing, and its well follows ``thb`` from ``vdd`` to 0, so the step is read on
one gate as it is for the unit.

.. list-table:: Smallest kit varactor against the unit at 0.775 ``vdd`` (schematic, ``whittlestep.unit_map`` at the chosen bias)
   :header-rows: 1

   * - Corner
     - Swing (V peak)
     - Varactor C, well at vdd and at 0 (aF)
     - Varactor step (aF)
     - Unit step (aF)
     - Varactor over unit
     - Varactor as one fine step (kHz)
   * - tt
     - 0.3 / 0.4 / 0.5
     - 5692 to 7371 / 5700 to 7365 / 5708 to 7358
     - 1679 / 1666 / 1650
     - 111.6 / 118.2 / 120.4
     - 15.0 / 14.1 / 13.7
     - 4542 / 4506 / 4464
   * - slow_cold
     - 0.3 / 0.4 / 0.5
     - 5694 to 7193 / 5698 to 7187 / 5702 to 7179
     - 1499 / 1489 / 1476
     - 97.6 / 95.3 / 93.0
     - 15.4 / 15.6 / 15.9
     - 4056 / 4027 / 3993

The smallest kit varactor switches 14 to 16 times the unit's step, about
4 MHz per code, so it cannot serve as a fine unit. At fast_hot the varactor's
well diode stops ngspice at the first time point ("timestep too small"), so
the map leaves the varactor out there.

Bias slope and pushing
----------------------

The map reads each capacitance one bias step (0.025 ``vdd``) either side of
the chosen bias. Because the divider moves the bias by 0.775 of any change of
``vdd``, the slope of the ``th`` low capacitance over 127 units gives the
divider's share of the pushing at fine 0, and that of the ``th`` high
capacitance the share at fine 127.

.. list-table:: Slope to pair-node bias at 0.775 ``vdd`` (schematic, ``whittlestep.unit_map`` at the chosen bias and one step either side)
   :header-rows: 1

   * - Corner
     - Swing (V peak)
     - C, th low (aF per 100 mV)
     - Step (aF per 100 mV)
     - Pushing at fine 0 (MHz/V)
     - Pushing at fine 127 (MHz/V)
   * - tt
     - 0.3 / 0.4 / 0.5
     - 12.3 / 10.5 / 8.5
     - -29.5 / -25.0 / -18.2
     - -33 / -28 / -23
     - 46 / 38 / 26
   * - slow_cold
     - 0.3 / 0.4 / 0.5
     - 17.4 / 14.2 / 10.9
     - -12.1 / -10.3 / -8.9
     - -46 / -38 / -29
     - -14 / -10 / -5
   * - fast_hot
     - 0.3 / 0.4 / 0.5
     - 6.3 / 5.8 / 5.6
     - -32.3 / -26.5 / -22.3
     - -17 / -15 / -15
     - 69 / 55 / 44

The whole oscillator's pushing and the share of each source are in
:doc:`pushing`.

Device size and mismatch
------------------------

.. list-table:: Sizes at tt, 0.930 V bias (schematic, ``make unit-map``)
   :header-rows: 1

   * - W/L (um)
     - Swing (V peak)
     - C, th low (aF)
     - Node step (aF)
     - Step (kHz)
     - Slope (aF per 100 mV)
     - Sigma/mean, 24 seeds
   * - 0.15/0.13
     - 0.4
     - 364.0
     - 36.8
     - 100
     - -7.8
     - 10.8%
   * - 0.3/0.13
     - 0.4
     - 712.3
     - 118.2
     - 320
     - -24.9
     - 6.1%
   * - 0.15/0.26
     - 0.4
     - 615.1
     - 109.1
     - 295
     - -41.5
     - 8.7%

The mismatch run uses the kit's ``mos_tt_mismatch`` section with 24 fixed seeds
(``.option seed=1`` to ``24``). The same seed twice gives the same step to the
last digit, and no two seeds give the same step.

.. list-table:: Mismatch of one unit's step at tt, 0.930 V, 0.3/0.13 um (schematic, ``make unit-map``)
   :header-rows: 1

   * - Swing (V peak)
     - Mean (aF)
     - Sigma (aF)
     - Sigma/mean
     - Range (aF)
   * - 0.3
     - 112.5
     - 7.90
     - 7.0%
     - 102.2 to 127.3
   * - 0.4
     - 119.1
     - 7.28
     - 6.1%
     - 110.2 to 133.5
   * - 0.5
     - 121.4
     - 6.64
     - 5.5%
     - 113.8 to 135.4

The sigma is above the 4% of the array's DNL budget. At 7.0% the largest DNL
over 1,270 unit draws is about 4.1 sigma plus 0.15 LSB of systematic error, or
0.44 LSB against the 0.5 LSB limit. The spread falls as the bias drops (see
Operating point).

.. figure:: img/unit_map.png

   Step at the tank against pair-node bias for the chosen size over corners and
   swings (left), the three sizes at tt (middle), and the minimum plain
   varactor's single-node step with the unit's step faint behind it (right).
   The grey band is the 215 to 450 kHz budget and the vertical line the chosen
   bias at tt. Schematic, ``make unit-map``.

Running the map
---------------

Run ``make unit-map``. It netlists the schematic, writes one ngspice deck per
point into ``runs/unitmap/`` (``map``, ``sizes`` and ``mismatch``), runs three
ngspice processes at a time on one thread each, prints the tables above and
writes ``doc/img/unit_map.png``. ``--jobs`` sets the number of processes (at most
4), ``--fraction`` fixes the bias instead of choosing it, and ``--map-only`` runs
the 171 points of the map alone and prints the tables of the chosen bias, the
kit varactor and the bias slope. The map stops with
an error if the drawn pair size differs from the one it expects, if a run fails,
or if the seeds have no effect.

The map holds 406 runs of 5.5 ns each. One run takes about 1.5 s of CPU time (under
3 s), and the whole map takes about 4 minutes on three cores. It is not part of
CI.

Limitations
-----------

The PSP model has no well junction, so the n-well of B on each pair node adds no
capacitance or loss here. The array netlist adds that junction as an estimate.
The pair nodes are driven by ideal voltage sources, which is acceptable for this
characterisation testbench only. The array bench with its coupling MIM, rppd bias
and well estimate gives the step that the specification judges.
