Design
======

whittlestep is the tuning core of a 5.8 GHz digitally controlled LC oscillator.
A complementary cross-coupled pair drives a lumped 1.56 nH inductor outside the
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
     - One ``fine_core``, a 2.4 pF coupling MIM per side, a common-mode
       loop that holds the mean of both pair nodes at a 5/9 tap of ``vdd``
       through 1.70 kOhm to each node (:doc:`settling`), and estimated well
       junctions and wiring
   * - ``coarse_cell``
     - ``cells/coarse_cell.sch``
     - A 1.98 x 1.98 um MIM on each tank node, an NMOS switch of 2/0.13 um
       between the plates, rhigh keepers of about 60 kOhm from each plate to ``sel``, a
       0.15/0.13 um pull-down on each plate gated with the switch, and a
       0.15/0.13 um PMOS pull-up on each plate gated by ``pullup``
   * - ``coarse_bank``
     - ``spice/coarse_bank.spice``
     - Bit b is 2^b cells behind one driver, which also sends the
       ``pullup`` pulse when the bit turns off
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
array at its biased pair node adds about 55 fF. The inductance of 1.56 nH was
chosen on the extracted array and gives a coarse range of 6.222 to 5.386 GHz
at tt (CI run of b9b0fc5, extracted array).

Coarse bank
-----------

Each coarse cell is a MIM on each tank node whose bottom plates an NMOS
switch joins when ``sel`` is low. While the cell is on, two minimum NMOS
devices hold the plates at 0 V so that the switch sees its full gate drive.
While it is off, the plates sit at ``vdd``, because a plate at 0 V is pulled
below ground by the coupled swing. The off-state is the MIM in series with
the plate's own capacitance, so every device on the plate lowers the on/off
ratio.

A plate that must rise from 0 V to ``vdd`` through a keeper weak enough not
to load the tank takes nanoseconds (:doc:`failures`). Each bit's driver
therefore sends an active-low pulse on ``pullup`` from the rise of ``sel``
until an RC-delayed copy of it arrives, and a minimum PMOS in each cell lifts
its plate to ``vdd`` within the pulse. The keepers (rhigh, about 60 kOhm to
``sel``) then only hold the plates and absorb the charge that the PMOS
injects as it turns off. The pulse lasts 0.9, 1.5 and 0.5 ns at tt,
slow_cold and fast_hot (bank alone at 0.8 V differential peak, schematic).
The driver's PMOS is three times the usual ratio, because ``sel`` must
rise against the keepers of every cell of the bit while the pull-downs
still hold the plates at 0 V (:doc:`failures`).

.. list-table:: Bit driver ports (``coarse_driver`` in ``spice/coarse_bank.spice``)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``coarse``
     - in
     - Coarse bit, high for the cells on
   * - ``sel``
     - out
     - Active-low cell enable, the inverse of ``coarse``
   * - ``pullup``
     - out
     - Active-low pulse after ``sel`` rises, to every cell of the bit
   * - ``vdd``, ``vss``
     - supply
     -

The bank bench (``benches/bank.sp``) drives the bank alone at the tank swing
(0.8 V differential peak at tt, 0.6 V at slow_cold, 0.85 V at fast_hot,
55 mV above ``vdd``/2, 5.814 GHz) on a fixed 4 ps grid. One copy steps from
coarse 31 to 32 and one from 32 to 31, so 63 cells switch at once, and each
is read against a copy held at its final code from time zero on the same
grid. Copies at codes 0 and 63 give the LSB, the off-state, the ratio and
the loss. The row ``bank_settling`` holds the difference one reference
period after the edge to 3 aF, a tenth of a 30 aF fine step.

.. list-table:: Coarse bank at the tank swing (schematic, ``signoff sim signoff/whittlestep.toml bank --corner C``)
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Error 10 ns after 31 to 32 / 32 to 31 (aF)
     - 0.000 / -0.002
     - 0.21 / 0.07
     - 0.007 / 0.007
   * - Last period outside 3 aF, after the edge (ns)
     - 4.1 / 3.8
     - 6.5 / 5.5
     - 2.1 / 1.7
   * - LSB, differential (fF)
     - 2.174
     - 2.427
     - 1.913
   * - Off-state, code 0 (fF)
     - 58.2
     - 60.4
     - 56.2
   * - On/off ratio, code 63 over code 0
     - 3.35
     - 3.53
     - 3.14
   * - MSB step against the LSB (DNL)
     - 0.000
     - 0.000
     - 0.000
   * - Parallel resistance across the tank, code 0 (kOhm)
     - 4.11
     - 5.44
     - 2.80
   * - Parallel resistance across the tank, code 63 (kOhm)
     - 3.76
     - 2.55
     - 4.62

The table was read before the driver's PMOS was widened, which changes
only how fast ``sel`` rises, and has not been run again at these corners.
The MIM is at its own corner in each column (wcs at slow_cold, bcs at
fast_hot), so the LSB moves with it. The two resistances are the bank's
entries in the tank resistance table. At code 0 the keepers set the loss,
and at code 63 the on-resistance of the switches does. The keepers of
0.5 x 20 um replace the 0.5 x 40 um ones of the first bank, which read
8.8 kOhm at code 0 at tt, because their parasitic capacitance held the
on/off ratio at 2.84 on the same bench. Note that the code-0 loss at
fast_hot (2.8 kOhm) is a quarter of the conductance of a 700 Ohm tank, so
the start-up margin at coarse 0 must be read with this bank.

After the pulse the bank's error falls with about 1 ns at tt and 1.7 ns at
slow_cold, from 20 to 35 aF, so the bound is met with a margin of about
ten at slow_cold. The cell bench (``benches/coarse_cell.sp``) drives one
cell through the bit-0 driver, so ``coarse_off_settling`` includes the
pulse.

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1

   * - Plan
     - As built
     - Reason
   * - Pair nodes biased near ``vdd``
     - Pair nodes at 5/9 of ``vdd``, held there by a common-mode loop
       against an rppd divider
     - The step is under 215 kHz at ``vdd`` at every corner, and the drawn
       array's step meets its budget at 5/9; the loop brings the pair nodes
       back within about 2 ns after the tank's common mode moves
   * - Device near 0.15/0.13 um, sigma 4%
     - 0.3/0.13 um, sigma 5.5 to 7.0%
     - The minimum device gives about 100 kHz
   * - ``fine_array`` ports tankp tankn th[126:0] vdd vss
     - Ports vdd vss tankp tankn th[126:0]
     - ngspice disconnects a port named like a parameter (``vdd``) after about
       the hundredth port
   * - Coarse plates pulled to ``vdd`` through 100 kOhm or more
     - Plates held at ``sel`` (active low) through about 60 kOhm, and lifted
       by a pulsed PMOS when the bit turns off
     - The keeper carries no current while the bit is on, and the pulse
       settles the bank within a reference period (see Coarse bank)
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

Core, bias and buffer
---------------------

The core is a complementary cross-coupled pair whose NMOS gates are not on
the tank. Each NMOS gate is coupled to the opposite tank node through a
25 x 25 um MIM (0.94 pF) and biased through 5 kOhm of rppd from ``vgate``,
which a common-mode amplifier holds so that the mean of the two gates
equals a tap at 5/6 of ``vdd``. The tail node therefore sits one NMOS Vgs
below that tap instead of below the PMOS Vsg and the NMOS Vgs in series. The inductor shorts ``tankp``
to ``tankn`` at DC, so the PMOS pair cannot latch. The tail mirrors the
bias diode 16 times (1.6 mA from the 100 uA of ``iref``), and the buffers
and the gate amplifier mirror the same ``nbias``.

.. list-table:: Core, bias and buffer devices
   :header-rows: 1

   * - Cell
     - Device
     - Size
     - Reason
   * - ``core``
     - ``MP1``, ``MP2``
     - 96/0.2 um
     - gmp for a start-up margin of 2 at coarse 63, slow_cold
   * - ``core``
     - ``MN1``, ``MN2``
     - 32/0.13 um
     - gmn with the least gate capacitance on the coupling MIM
   * - ``core``
     - ``CCN``, ``CCP``
     - cap_cmim 25 x 25 um
     - coupling of 0.92 to 0.94 at resonance; the bottom plate is on the tank
   * - ``core``
     - ``RGN``, ``RGP``
     - rppd 0.5/9.5 um, about 5 kOhm
     - 4.5 kOhm with the sense resistors in parallel, 10 times the largest loaded-tank Rp
   * - ``core``
     - ``RSN``, ``RSP``
     - rppd 0.5/86 um, about 45 kOhm
     - sense the gates' mean at ``sense`` with little added loss
   * - ``core``
     - ``MA``, ``MB``, ``MPD``, ``MPO``
     - NMOS 20/0.26 um, PMOS 64/0.5 um
     - the gate amplifier; the wide, long mirror keeps its offset near 25 mV with ``vdd`` / 6 of Vsd on ``MPO``
   * - ``core``
     - ``MOT``, ``MOE``, ``MOFF``
     - 32/0.5 um, 20/0.13 um, 1/0.13 um
     - amplifier tail of twice the bias diode (200 uA), its ``en`` switch, and the hold of ``vgate`` at ``vss`` while ``en`` is low
   * - ``core``
     - ``RD1`` to ``RD6``, ``MS``
     - six rppd segments of about 1.5 kOhm, PMOS switch 20/0.13 um
     - ``vref`` at 5/6 of ``vdd`` at every sheet corner; ``MS`` opens the divider while ``en`` is low
   * - ``core``
     - ``MT``
     - 256/0.5 um
     - 16 times the bias diode, for a start-up margin of 2 at slow_cold, coarse 63
   * - ``bias``
     - ``MD``, ``R1``, ``C1``
     - 16/0.5 um, rppd 0.5/1 um, cap_cmim 12 x 12 um
     - the tail gate itself holds about 1.8 pF, so ``R1`` is short
   * - ``buffer``
     - ``ML``, ``MD``, ``MP``
     - 4/0.5 um, PMOS 2/0.26 um and 8.2/0.26 um
     - a quarter of the diode's fingers, and a PMOS mirror of 4.1 that puts the stage near 100 uA
   * - ``buffer``
     - ``MSW``, ``MPOFF``
     - 1/0.13 um, 0.3/0.13 um
     - open the mirror leg and lift ``pbias`` while ``en`` is low

The growing swing pumps the gates' common mode through their nonlinear
capacitance, and the tank's common mode, which rises by about 90 mV as the
swing builds, pushes it through the MIMs. Behind passive resistors the
gates recovered with (Rg / 2 + Rtap) x 2 (Cmim + Cgate), about 8 ns, and
the frequency follows them at about 0.26 MHz per mV (:doc:`failures`).
The amplifier therefore senses the gates' mean through ``RSN`` and ``RSP``
and drives ``vgate`` like a current source, so the gates recover with
about 2 (Cmim + Cgate) / gm, near 2 ns, whatever the gate resistors. In a
30 ns kicked run at tt (coarse 32, fine 64, core schematic, extracted
array) the gates' mean stood within 0.1 mV of its final value from 10 ns,
where the passive bias still left 12 mV. Because the amplifier follows the
gates' mean and not ``vgate``, it does not load the differential signal.

Enable
~~~~~~

While ``en`` is low, no bias path of these cells draws current from
``vdd``. The divider of the NMOS gates is open, the amplifier's tail is
opened by ``MOE``, ``MOFF`` holds ``vgate`` at ``vss`` and ``MHOLD`` holds
the amplifier's mirror at ``vdd``, so the gates fall to ``vss`` and the
NMOS pair is off. ``nbias`` stays up, because ``iref`` alone would need
more than 15 ns to charge the 3 pF on the tail gate and the bench's
reference node again after enable. The tail therefore stays on, and the
bias diode keeps sinking ``iref``, so the reference that feeds ``iref``
must be switched off with ``en`` outside the block. Each buffer opens its
mirror leg (``MSW``) and lifts ``pbias`` to ``vdd``, and holds its NMOS
gate at ``vss`` as before. The pair-node divider of the fine array is
switched by the array itself. What remains is subthreshold leakage, which
is split by block in :doc:`failures`.

Operating point
~~~~~~~~~~~~~~~

The bench ``oppoint`` solves the DC point of the whole oscillator at
coarse 0 fine 0 and at coarse 63 fine 127, with every code held still, and
then runs ``.ac`` of the loaded tank at the same point. The real part of the
tank's admittance at resonance is its loss less the pair's negative
conductance (k gmn + gmp) / 2, where k is the coupling onto the NMOS gates,
read from the same ``.ac``. The bench adds that conductance back to get Rp,
so Rp holds the inductor, both banks, the buffers, the core's output
conductance and the gate resistors. The start-up margin is
(k gmn + gmp) Rp / 2, which is a little below (gmn + gmp) Rp / 2. Its log
check (``whittlestep/oppoint.py``) fails the run if ngspice found any point
by its transient fallback or did not converge. A corner takes about 12 s.

.. list-table:: Operating point of the whole oscillator (``signoff sim signoff/whittlestep.toml oppoint``, core schematic, extracted array, earlier circuit at 1.77 nH)
   :header-rows: 1

   * - Corner
     - Start-up margin, coarse 0 / 63
     - Tail headroom (V)
     - Tail current (mA)
     - Rp, coarse 0 / 63 (Ohm)
     - Coupling
     - Resonance at the DC point, coarse 0 / 63 (GHz)
   * - tt
     - 2.46 / 2.13
     - 0.150
     - 1.51
     - 363 / 313
     - 0.928
     - 5.837 / 5.023
   * - slow_cold
     - 2.52 / 2.04
     - 0.026
     - 1.29
     - 381 / 309
     - 0.935
     - 5.844 / 4.967
   * - fast_hot
     - 2.35 / 2.15
     - 0.283
     - 1.71
     - 344 / 315
     - 0.920
     - 5.826 / 5.090

The tail headroom is the same at both codes, because the codes do not move
the DC point. The gate amplifier's offset holds the gates about 25 mV
below the tap at slow_cold, which leaves the tail 26 mV there. The margin
at 1.5 nH was read only on the earlier core with the schematic array. The
resonance at the DC point is not the oscillation frequency, which the
``coarse`` bench reads.

Buffer current
~~~~~~~~~~~~~~

The buffer bench reads the first-stage current of each buffer with the
bias settled and the tank still: 100.7, 82.9 and 116.9 uA at tt, slow_cold
and fast_hot (``signoff sim signoff/whittlestep.toml buffer``, schematic),
against 80 to 120 uA. The same runs give a divider swing of 1.06, 1.21 and
1.05 Vpp, a self-bias start of 4.6, 5.9 and 3.6 ns and a loop ring of 0.12,
0.07 and 0.15.

Start-up and standby
~~~~~~~~~~~~~~~~~~~~

.. list-table:: Start-up bench, coarse 32 fine 64, enable at 5 ns (``signoff sim signoff/whittlestep.toml startup``, core schematic, extracted array, earlier circuit at 1.77 nH)
   :header-rows: 1

   * - Corner
     - Settling (ns)
     - Divider swing (Vpp)
     - Supply current (mA)
     - Supply current with ``en`` low, whole oscillator (uA)
     - The same, bias, core and buffers alone (uA)
   * - tt
     - 16.9
     - 1.45
     - 2.12
     - 210
     - 0.0036
   * - slow_cold, gate amplifier
     - 21.7
     - 1.32
     - 2.46
     - 0.00044
     - 
   * - fast_hot
     - not run
     -
     -
     -
     - 0.25

The whole oscillator's current with ``en`` low is the pair-node divider of
the fine array, which these runs still hold unswitched. The share of bias,
core and buffers comes from a transient of those cells alone with both
divider loads. The tank starts to grow about 14 ns after enable at tt and
27 ns at slow_cold, because the coupling MIMs must recharge through the
gate resistors (:doc:`failures`), so the bench ran 60 ns then. It now runs
45 ns, with its final window from 35 ns. The tt row is
from the core with the passive gate bias. With the gate amplifier, which
drives the gates up faster, slow_cold settles after 21.7 ns, and the
whole oscillator draws 0.00044 uA with ``en`` low, the array's divider now
switched. signoff reports that idle figure as not measured, because it
doubts the unit at so small a value.

After a kick the frequency comes within 0.3 MHz of its final value after
24, 30 and 16 ns at tt, slow_cold and fast_hot, and within 1 MHz after 16,
22 and 10 ns (``signoff sim signoff/whittlestep.toml settling``, core
schematic, extracted array). The gates no longer hold it. What remains
follows the fine array's pair nodes and their divider tap, which recover
with 6.6, 7.4 and 5.6 ns from a kick of 56, 78 and 31 mV (:doc:`failures`),
so the 20 ns of the settling budget are met only at fast_hot. The
``coarse``, ``tuning``, ``finedac`` and ``noise`` benches were not run on
this core.
