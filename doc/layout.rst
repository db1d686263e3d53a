Fine array layout
=================

The fine array core ``fine_core`` is drawn by ``layout/fine_core.tcl``, a Magic
script that places the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos`` generators
and draws straight wires between them. It holds the 127 fine units, their B
devices and the dummies. The A and B devices are 0.35/0.13 um (``w_pair`` in
the script, which must match ``cells/fine_unit.sch``). The coupling MIMs, the
rppd pair-node bias, the junctions of the drawn B wells and an estimate of the
MIM bottom plates stay in ``spice/fine_array.spice``, which instantiates one
``fine_core``. You build the GDS and the LVS schematic with ``make layout`` and
the image below with ``make layout-image``.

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
     - 70.16 x 8.62 um, 604.8 um2, perimeter 157.6 um
   * - Whole cell
     - 81.7 x 104.5 um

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
at codes 0 and 127, and takes the unit step at the tank. The bounds of 32.8 and
68.7 aF are the 215 and 450 kHz of the unit step budget with 443 fF of tank at
5.8 GHz.

The full run (``signoff run -j 2 signoff/fine_array.toml``) passes DRC with no
error, LVS, the row at every corner and the planted fault. It takes 4 min 27 s
on two cores and 412 s of CPU.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (fF)
     - Code 127 (fF)
     - Unit step, extracted (aF)
     - Unit step, schematic (aF)
   * - tt
     - 131.16
     - 137.48
     - 49.73
     - 94.04
   * - slow_cold
     - 131.00
     - 135.63
     - 36.43
     - 66.06
   * - fast_hot
     - 131.34
     - 138.77
     - 58.46
     - 111.99

Capacitances are differential at the tank and come from the extracted array.
The schematic column comes from ``signoff sim signoff/fine_array.toml
array_step --schematic``. The row judges the extracted array, and its
schematic reads far higher because the extracted devices carry the kit's
``pre_layout=0`` (see :doc:`design`, Fine unit).

The extraction puts 159 fF of wiring on ``pairp`` and 162 fF on ``pairn``:
80 fF to the ``thb`` lines, most of it at the gate contacts of the B devices,
28 to 31 fF to ``vss``, 20 to 28 fF to the ``thd`` lines and 22 fF between the
two pair nodes. With the B devices, the wells and the MIM bottom plate, each
pair node carries about 270 fF, and the 50 x 50 um coupling MIM is about 14
times that. The pair node swings 0.74 Vpp for 0.8 Vpp at its tank node.

Switching all 127 units at once moves the pair nodes by about 10 to 20 mV,
because ``thb`` couples about four times as much wiring capacitance as ``thd``
and the charge that the two lines put on the pair node no longer cancels. This
shift does not set the step. With each code held from its own operating point,
the 0.3/0.13 um array read 24.81 aF at tt against 25.83 aF in the row, and
with the wiring from the pair nodes to ``thb`` and ``thd`` moved to ``vss`` it
read 24.86 aF (extracted, 7/9 of ``vdd``, 1.5 pF MIM).

Steps between neighbouring codes stay positive. At tt, after the previous
code has been held for a slot, they read 47.3 to 49.3 aF (codes 63 to 65) and
44.8 to 56.2 aF (codes 124 to 126). The first step after the drive starts reads
17 to 39 aF, and the step after a jump of 59 codes reads 121 to 132 aF, because
the pair nodes are still recovering through the 23 ns time constant of the
unbypassed bias (code 63 reads 75 aF lower right after a jump from code 4 than
after code 62). All of these are extracted runs of 12 and 4 codes with the
slots of ``array_step``.

The planted fault ``tests/faults/layout_unit_on_neighbour_line.patch`` labels
the input of the unit of code 40 as line 41. LVS fails on it. A swap of
``pairp`` and ``pairn`` inside one unit is symmetric and would pass, so it is
not used.
