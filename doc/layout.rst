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
one device for every grid position, on the column pitch of the unit cells,
with a ring of dummy devices.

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
     - 70.16 x 8.12 um, 569.7 um2, perimeter 156.6 um
   * - Whole cell
     - 81.7 x 103.5 um

Inside a unit cell the two inverters sit at the bottom, with the ``vss`` rail
below them and the ``vdd`` rail and driver well above. The A devices and the
tap of their own ``thd`` well sit above that, 1.8 um from the driver well
(NW.b1), under the free column at the right of the cell.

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

Each column carries eight Metal3 tracks, one per row. The ``thb`` of the unit
in row r is tapped onto track r and runs straight from its B device in row r of
the ``pairn`` block to its B device in row r of the ``pairp`` block. The
distance from the array to row r is r + 1 rows in one block and 8 - r rows in
the other, so every unit carries the same length of ``thb`` wire.

Every A gate rises on a via stack under the free column to a Metal5 line along
its row (``pairp`` and ``pairn``). The lines meet Metal3 straps at the left
(``pairp``) and right (``pairn``) edges, which run to the B blocks. In a B
block the sources and drains of each device join the nearer gap between track
bundles, where the pair node runs down the column, and an outer bar joins the
gaps. The supply rails are Metal1 along the rows, joined by Metal2 straps at
both edges.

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
     - gate contact of the first inverter of each unit

Sign-off
--------

``signoff/fine_array.toml`` checks the drawn block with capacitance-only
extraction. Its row ``array_unit_step`` drives the array alone
(``whittlestep.array_step``) at 5.8 GHz and 1.6 Vpp differential at the tank,
at codes 0 and 127, and takes the unit step at the tank. The lower bound of
32.8 aF is 215 kHz with 443 fF of tank at 5.8 GHz, and the upper bound of
65.9 aF is 450 kHz with the 425 fF that 1.77 nH resonates at 5.8 GHz.

The full run (``signoff run -j 2 signoff/fine_array.toml``) passes DRC with no
error and LVS, and catches the planted fault. It takes 5 min 40 s on two
cores and 525 s of CPU. The row fails at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (fF)
     - Code 127 (fF)
     - Unit step, extracted (aF)
     - Unit step, schematic (aF)
   * - tt
     - 114.57
     - 117.85
     - 25.83
     - 49.38
   * - slow_cold
     - 115.46
     - 118.20
     - 21.52
     - 41.43
   * - fast_hot
     - 113.31
     - 117.13
     - 30.07
     - 57.11

Capacitances are differential at the tank. The schematic column comes from
``signoff sim signoff/fine_array.toml array_step --schematic`` (slow_cold with
24-period slots, which reads 49.29 aF at tt against 49.38 aF with the usual 6).
On the extracted array at tt, 24-period slots read 25.83 aF after 6 periods
and 25.55 aF after 24, so the loss is no settling error of the bench.

The extraction puts 158 fF of wiring on ``pairp`` and 161 fF on ``pairn``:
80 fF to the ``thb`` lines, most of it at the gate contacts of the B devices,
30 fF to ``vss``, 20 to 28 fF to the ``thd`` lines and 22 fF between the two
pair nodes. The schematic carries 15 fF. With that load the pair node swings
0.68 Vpp for 0.8 Vpp at its tank node, and switching all 127 units moves the
pair nodes from 0.93 V to 0.89 and 0.90 V (extracted run at tt). On the
schematic the pair node swings 0.74 Vpp and stays within 2 mV of 0.93 V. In
the schematic the charge that ``thb`` and ``thd`` couple into the pair node
through the B and A gates nearly cancels. In the layout, ``thb`` couples about
four times as much wiring capacitance as ``thd``, so a code change pulls the
pair node down by about 1.2 V x 59 fF / 1.8 pF, or 40 mV.

Short runs of the array alone at tt split the loss further. The extra
wiring and the lower pair-node swing cost about 8 aF (the schematic with
159 fF on each pair node reads 40.97 aF). The larger share, about 16 aF,
comes from ``pre_layout=0`` on the extracted devices, with which the kit's
model leaves out a bias-dependent part of the gate overlap that the
extraction does not replace (the extracted netlist with ``pre_layout=1``
reads 41.01 aF). The attempt that brought the row back into its bounds, and
why it was not taken, is in :doc:`failures`.

The planted fault ``tests/faults/layout_unit_on_neighbour_line.patch`` labels
the input of the unit of code 40 as line 41. LVS fails on it. A swap of
``pairp`` and ``pairn`` inside one unit is symmetric and would pass, so it is
not used.
