Fine array layout
=================

The fine array core ``fine_core`` is drawn by ``layout/fine_core.tcl``, a Magic
script that places the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos`` generators
and draws straight wires between them. It holds the 127 fine units, their B
devices and the dummies. The coupling MIMs, the rppd pair-node bias and the
estimated well junctions stay in ``spice/fine_array.spice``, which instantiates
one ``fine_core``. You build the GDS and the LVS schematic with ``make layout``
and the image below with ``make layout-image``.

.. image:: img/fine_core.png
   :width: 60%

Floorplan
---------

The drivers and the A devices of each unit sit in a unit cell. The cells form
8 rows of 16 with a ring of dummy cells around them. The B devices of each pair
node sit in one n-well of their own, which is the pair node: the ``pairp``
block above the unit array and the ``pairn`` block below it. Both blocks hold
one device for every grid position, on the column pitch of the unit cells and
a row pitch of 0.85 um, with a ring of dummy devices. Every A and B device is
0.35/0.13 um, as in ``cells/fine_unit.sch``.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - Unit cell
     - 4.2 x 8.45 um
   * - Unit array with the dummy ring (18 x 10 cells)
     - 75.6 x 84.5 um
   * - Unit cell n-wells: drivers (one per row, on ``vdd``), A devices (one per unit, on ``thd``)
     - 76.2 x 1.95 um, 1.5 x 2.5 um
   * - B block well (each of ``pairp`` and ``pairn``)
     - 70.16 x 8.57 um, 601.3 um2, perimeter 157.5 um
   * - Whole cell
     - 81.7 x 104.4 um

Inside a unit cell the two inverters sit at the bottom, with the ``vss`` rail
below them and the ``vdd`` rail and driver well above. The A devices and the
tap of their own ``thd`` well sit above that, 1.8 um from the driver well
(NW.b1), under the free column at the right of the cell.

The first inverter has two fingers on each side (NMOS 2 x 0.6 um, PMOS
2 x 0.7 um), with the shared drain between them and both gates joined in poly
to one input contact at the left of the cell, where ``th`` is labelled. It
drives about 45 fF of ``thb`` track, nearly all of it to the two tracks beside
it, so it must settle its own edge and the glitch that a neighbour's edge
couples onto it within a fraction of a 5.8 GHz period. The second inverter
(NMOS 0.3 um, PMOS 0.6 um) drives only ``thd``, about 2 fF of wire and the A
well. The dummy units keep minimum inverters.

.. list-table:: Drivers of one active unit (``cells/fine_unit.sch``)
   :header-rows: 1

   * - Device
     - Size (um)
     - Load
   * - First inverter, NMOS / PMOS
     - 2 x 0.6 / 2 x 0.7, L 0.13
     - ``thb``: its track, two B gates, the second inverter
   * - Second inverter, NMOS / PMOS
     - 0.3 / 0.6, L 0.13
     - ``thd``: two A wells and the balance wires

Code order
----------

The unit of code k is placed by distance from the array centre. Each
position is followed by its point mirror, so codes 0 to 2m-1 always have their
centroid at the centre. The last position (code 127) is the dummy ``d``. The
B blocks use the same map. Row 7 is the top row.

.. code-block:: text

   row 7:   d 123 115 111  99  91  83  75  73  81  89  97 109 113 121 125
   row 6: 119 107  87  71  59  55  43  39  37  41  53  57  69  85 105 117
   row 5: 103  79  63  47  35  27  19  15  13  17  25  33  45  61  77 101
   row 4:  95  67  51  31  23  11   7   3   1   5   9  21  29  49  65  93
   row 3:  92  64  48  28  20   8   4   0   2   6  10  22  30  50  66  94
   row 2: 100  76  60  44  32  24  16  12  14  18  26  34  46  62  78 102
   row 1: 116 104  84  68  56  52  40  36  38  42  54  58  70  86 106 118
   row 0: 124 120 112 108  96  88  80  72  74  82  90  98 110 114 122 126

The script prints this map each time it runs.

Wiring
------

Each column carries eight Metal4 tracks, one per row. The ``thb`` of the unit
in row r is tapped onto track r and runs straight from its B device in row r of
the ``pairn`` block to its B device in row r of the ``pairp`` block. The
distance from the array to row r is r + 1 rows in one block and 8 - r rows in
the other, so every unit carries the same length of ``thb`` wire. The tracks
sit on Metal4, two layers above the pair-node wiring, which cut their
coupling to the pair nodes by about a sixth against Metal3.

Every A gate lands on a Metal2 line along its row (``pairp`` and ``pairn``),
with no via stack beside the outer tracks. The lines meet Metal3 straps at the
left (``pairp``) and right (``pairn``) edges, which run to the B blocks. In a
B block the sources and drains of each device join the gap between track
bundles on the side where the other tracks of the bundle stop short of its
row (left in the ``pairp`` block, right in the ``pairn`` block), so no
pair-node wire of an active row passes under a track. The dummy row that
faces the array lies under every track, and its wire spans the whole bundle,
so every track crosses it once. An outer bar joins the gaps. The supply rails
are Metal1 along the rows, joined by Metal2 straps at both edges.

When a unit switches, its ``thb`` falls and its ``thd`` rises, and the two pull
the pair node in opposite directions through their wiring capacitance. The
``thb`` tracks alone would pull each pair node down by about 20 mV for
127 codes. Each unit therefore carries a short Metal2 wire on ``thd`` beside
each pair-node line, 0.21 um from it, whose length sets the ``thd`` pull. The
lengths (``balance_p`` and ``balance_n`` in the script) are given per row for
column 0, the inner columns and column 15, because the outer tracks of a
bundle and the edge columns couple a little more. They were fitted to the
extraction of the same layout with ``python3 -m whittlestep.pair_coupling``,
which you rerun after any change to the unit cell, the tracks or the B blocks.
A balance wire must be at least 0.305 um long to enclose its via.

Most of the ``thb`` pull sits in the B devices' own gate and contact wiring,
not in the track crossings, so a shield over the lines does not remove it
(:doc:`failures`). Each ``pairn`` line carries
a Metal3 strip on ``vdd``, 1 um wide and tied to the row's ``vdd`` rail in
every column. It adds the load that the ``pairp`` line gets from the next
row's ``vss`` rail 0.53 um away, so the two nodes carry the same wiring, and
it takes about 3.7 fF of ``thb`` pull from ``pairn``, which the ``pairn``
balance wires give back by being a quarter shorter.

Every dummy has all its terminals on one net. The dummy unit's inverters are
tied to ``vss`` and ``vdd``, its A devices and their well to ``vdd``, and the
dummy B devices to their pair node. LVS drops them as shorted devices, so the
schematic (``spice/fine_core.spice``, written by ``make arrays``) holds only the
127 ``fine_unit`` instances.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``vdd``, ``vss``
     - Metal2
     - straps at both edges of the unit array
   * - ``pairp``
     - Metal3
     - strap at the left edge
   * - ``pairn``
     - Metal3
     - strap at the right edge
   * - ``th0`` to ``th126``
     - Metal1
     - input contact of the first inverter of each unit

Sign-off
--------

``signoff/fine_array.toml`` checks the drawn block with capacitance-only
extraction. Its row ``array_unit_step`` drives the array alone
(``whittlestep.array_step``) at 5.8 GHz and 1.6 Vpp differential at the tank,
with one copy of the array held at code 0 and one at code 127 from time zero
on one 4 ps grid, and reads the unit step at the tank after a run-in of
12 ns. The bounds of 32.8 and 65.9 aF are 197 and 396 kHz with the 483 fF
that 1.56 nH resonates at 5.8 GHz.

The full run (``signoff run -j 2 signoff/fine_array.toml``) passes DRC with no
error, LVS and the row at every corner, and catches the planted fault. It took
about 15 minutes on one core.

.. list-table:: Array alone, extracted (``signoff run -j 2 signoff/fine_array.toml``)
   :header-rows: 1

   * - Corner
     - Code 0 (fF)
     - Code 127 (fF)
     - Unit step (aF)
     - 127 steps over the coarse LSB
   * - tt
     - 122.31
     - 128.26
     - 46.87
     - 2.88 (2.07 fF)
   * - slow_cold
     - 122.49
     - 126.86
     - 34.42
     - 1.88 (2.32 fF)
   * - fast_hot
     - 122.10
     - 128.97
     - 54.11
     - 3.78 (1.82 fF)

Capacitances are differential at the tank. The coarse LSB in the last column
is the coarse cell's at its own corner, as the cell bench read it for the first
array (cap_wcs at slow_cold, cap_bcs at fast_hot), so the ratio must be read
again when the coarse bank changes.

Pair-node wiring
----------------

``python3 -m whittlestep.pair_coupling`` reads the extraction that
``signoff run`` writes (``build/signoff/fine_array/netlists/fine_core.spice``)
and prints, for every unit, the ``thb`` and ``thd`` capacitance onto each pair
node and their difference, then each node's totals. The kick of all codes is
the supply times the sum of the differences over the coupling MIM plus the
wiring, at 1.32 V with the MIM at its smallest corner. The command fails when a
budget below is missed.

.. list-table:: Extracted pair-node wiring (``signoff run -j 2 signoff/fine_array.toml``, then ``python3 -m whittlestep.pair_coupling``)
   :header-rows: 1

   * - Quantity
     - Budget
     - ``pairp``
     - ``pairn``
   * - Wiring, total
     - 80 fF or less, within 2% of each other
     - **176.0 fF**
     - **173.9 fF** (1.3% below ``pairp``)
   * - To ``thb`` / ``thd``
     -
     - 57.4 / 57.4 fF
     - 49.0 / 49.2 fF
   * - To ``vss`` / ``vdd`` / the other pair node
     -
     - 41.4 / 8.4 / 10.9 fF
     - 33.9 / 30.5 / 10.9 fF
   * - Kick of all 127 codes
     - 3 mV or less
     - +0.01 mV
     - +0.10 mV
   * - Net coupling of one unit (``thb`` minus ``thd``)
     - within 0.1 fF of the others
     - -0.006 to 0.017 fF
     - -0.022 to 0.016 fF

The first drawn array read 157.7 and 160.8 fF, a kick of 30 to 40 mV and
units in rows 0 and 7 three times the rest. The two nodes now match within
2%, but each carries more than twice the budget of 80 fF. About 57 and 49 fF
of it is the ``thb`` pull of the B devices' own gate and contact wiring,
which no shield reaches, and as much again is the ``thd`` wiring that
balances it. Most of the rest is the ``vss`` coupling of the long Metal2
lines and straps and, on ``pairn``, about 22 fF of its ``vdd`` strip. A node
well under the budget needs a unit whose ``thb`` and ``thd`` pulls cancel
without added wire, for example B gates that see equal ``thd`` metal by
construction, which the floorplan of today does not have.

Pair-node bias
--------------

``spice/fine_array.spice`` couples each pair node to its tank node through a
40 x 40 um ``cap_cmim`` and biases it at 5/9 of ``vdd`` through 1.5 kOhm of
rppd from a divider of about 1.8 kOhm. An NMOS at the foot of the divider,
gated by ``en``, cuts its current while ``en`` is low. The level above the
drawn core also carries what the extraction cannot see: the junction of each
drawn B well (``ddnwpsub`` with the drawn area and perimeter) and 10 fF for
the bottom plate of each coupling MIM.

.. list-table:: Pair node with the extracted core (small signal at 5.8 GHz, and ``benches/pairbias.sp``, extracted)
   :header-rows: 1

   * - Corner
     - Pair node, code 0 / 127 (fF)
     - Coupling MIM (fF)
     - MIM over node
     - Common-mode time constant (ns)
   * - tt
     - 251 / 268
     - 2406
     - 9.0 to 9.6
     - 6.5
   * - slow_cold
     - 246 / 255
     - 2646
     - 10.4 to 10.8
     - 7.6
   * - fast_hot
     - 256 / 274
     - 2167
     - **7.9** to 8.5
     - 5.4

The divider draws 0.69 mA at tt and 0.83 mA at fast_hot with ``en`` high,
and 3 nA at tt and 0.29 uA at fast_hot with ``en`` low (operating point,
schematic core). The two bias resistors load the tank with 3 kOhm
differential.

Swept DNL
---------

The finedac sweep steps one unit per two-period slot, so every ``thb`` and
``thd`` edge, and the glitch that it couples onto the neighbouring tracks,
must settle within about one period. With minimum drivers the extracted
array read a DNL of 1.00 LSB at its first step and one reversal, while one
copy per code held from time zero read every step within 0.04 aF of the
others (:doc:`failures`). With the drivers of today the same sweep reads the
following.

.. list-table:: Array sweep over 128 codes, extracted core, tt
   :header-rows: 1

   * - Run
     - Step (aF)
     - DNL (LSB)
     - Reversals
   * - Minimum drivers (finedac bench)
     - 48.2
     - 1.00
     - 1
   * - Wider drivers, before the ``pairn`` strip
     - 47.97
     - 0.158
     - 0
   * - Layout of today
     - 47.72
     - 0.181
     - 0

The two lower rows are the bench's own sweep (``whittlestep.finedac``,
4 ps grid, two-period slots) run on the swing, frequency and common mode of
the bench's swing window at tt (1.504 Vpp, 5.4034 GHz, 0.713 V). The bench
itself stops before its sweep, because its swing window moves by 1.72 MHz
between 11 and 14 ns, more than its 1 MHz bound, and the array of the first
row reads the same drift in the same deck. The largest errors sit on the
units of row 0, whose track is the outer one of its bundle (0.16 to 0.18 LSB
high), and on the units in column 0 of rows 1 to 3 (0.15 to 0.17 LSB low).
Whether they settle away in longer slots was not run.

The same sweep with the kit's ``mos_tt_mismatch`` models and fixed seeds,
at the nominal run's swing, reads the following. These are development runs,
not the ten samples of the bench.

.. list-table:: Array sweep with mismatch, layout of today, tt
   :header-rows: 1

   * - Seed
     - Step (aF)
     - DNL (LSB)
     - Reversals
   * - 1
     - 47.57
     - 0.179
     - 0
   * - 2
     - 47.56
     - 0.199
     - 0
   * - 3
     - 47.64
     - 0.213
     - 0
   * - 4
     - 47.64
     - 0.209
     - 0

The planted fault ``tests/faults/layout_unit_on_neighbour_line.patch`` labels
the input of the unit of code 40 as line 41. LVS fails on it. A swap of
``pairp`` and ``pairn`` inside one unit is symmetric and would pass, so it is
not used.
