Design review
=============

The plan was read against the specification before any design work, and again
after the circuit had changed it, each time by a reading that had no part in
the design. Each row gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. "Open" marks a case that is not yet closed,
and each open case stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the tank's common mode both devices of a pair move from depletion to
       inversion together, so the step is twice a plain varactor's
     - fatal
     - The array hangs on its own AC-coupled pair node per side. The map of one
       unit chose a bias of 7/9 of ``vdd`` and swapped the drive polarity
     - ``make unit-map`` (:doc:`unit_map`); rows ``fine_monotonic`` and
       ``fine_step``
   * - R2
     - At slow_cold the threshold sum at L = 0.13 um leaves the core without
       start-up gain
     - fatal
     - Core NMOS at L = 0.35 um and PMOS at L = 0.25 um, buffer at L = 0.3 um
     - Rows ``settle_time``, ``swing_mid`` and ``swing_extremes`` at
       slow_cold. The operating-point run of overdrive and gm is open
   * - R3
     - Array sweeps and fault reruns did not fit the CI time
     - fatal
     - The array bench drives the lines directly at two periods per code, the
       benches start with the bias settled, and :doc:`cpu` gives the measured
       rates
     - :doc:`cpu`; each bench's ``minutes``
   * - R4
     - The overlap budget did not close at its own corner limits
     - serious
     - Budget held as a capacitance ratio
     - ``tuning.overlap_mid`` and ``tuning.overlap_msb`` at every corner;
       ``model.overlap_min`` is open with the model
   * - R5
     - Tank-tied n-wells appeared in no simulation
     - serious
     - The B wells sit on the pair nodes. Each node carries the kit's n-well
       diode (``ddnwpsub``) for a 13 x 13 um well and 1 kOhm of substrate, as
       an estimate
     - ``spice/fine_array.spice`` in every whole-oscillator and array run
   * - R6
     - The step's mismatch grows with device size
     - serious
     - Devices of 0.3/0.13 um, 5.5 to 7.0% sigma from 24 seeds. The minimum
       device gives only about 100 kHz at 10.8%
     - ``make unit-map``; rows ``fine_dnl_mismatch`` and
       ``fine_monotonic_mismatch``
   * - R7
     - A single kick decays before the core has gain
     - serious
     - A seeded gaussian current at the tank's thermal density from enable
       onward
     - ``startup.tank_vpp_10ns``
   * - R8
     - Off-plate pull-ups loaded the tank or the on/off ratio
     - serious
     - rhigh pull-ups of about 120 kOhm to ``sel``, which is low while the bit is
       on, so they carry no current then
     - Rows ``coarse_top`` and ``swing_extremes``
   * - R9
     - Every fine code in the oscillator took 1.3 us per corner
     - serious
     - The tuning bench visits the fine extremes, the row boundaries 15 to 16
       and 63 to 64, the coarse neighbours and the MSB step, 5 ns each
     - Rows ``main_typical`` and ``main_corners``
   * - R10
     - Trapezoidal error and the default charge tolerance swamp a 0.05 LSB DNL
     - minor
     - One grid for every window, code switches on the grid and outside the
       windows, the same breakpoints in every slot, reltol 1e-6 and chgtol
       1e-18
     - ``tests/test_benches.py``: an ideal array reads under 0.02 LSB and one
       unit at 1.5 steps reads +0.49 LSB at exactly its code
   * - R11
     - XSPICE bridges at their default levels never pass a 1.2 V clock
     - minor
     - Thresholds and levels from ``vdd``, 50 ps edges, every delay set
     - ``startup.first_line_ns``; ``benches/decoder_cosim_check.sp``

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Settling judged only after a limiting buffer passes a tank that reaches
       90% at 138 ns
     - serious
     - ``settle_ns`` is the later of the tank envelope and the divider input
     - ``tests/test_benches.py`` (a 10 ns tank behind a limiting buffer reads
       23 ns); row ``settle_time``
   * - S2
     - No row holds settling, fine step or DNL on the extracted array, and CI
       has no time for it
     - serious
     - Open: the array is not drawn yet. Its configuration of kind analog with
       those rows comes with the layout
     - ``signoff/pending``: ``fine_array_layout``,
       ``fine_array_analog_configuration``
   * - S3
     - One compact well per pair node cannot coexist with 8 rows of 16 units
     - serious
     - Open: the well floorplan is not drawn yet. The schematic carries a
       compact-well estimate
     - ``signoff/pending``: ``well_floorplan``

Review of the changed plan
--------------------------

The plan as built (:doc:`design`) was reviewed again against the specification,
with short simulations of one block at one corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The first tuning visit started at the 12.5 ns edge, inside the 12 to
       15 ns start-up window, because the slot index was rounded half to even.
       The search read 5.6617 GHz at coarse 16 and picked code 1 instead of
       about 19, and the MSB visit was measured mostly at fine 127
     - fatal
     - The first slot is the first clock edge after the start-up window. A
       search that lands outside codes 1 to 62 fails instead of clamping
     - ``tests/test_benches.py``: no window overlaps another code's slot, and a
       target beyond the range fails
   * - C2
     - The array benches drove each tank node with half the differential
       peak-to-peak swing as its peak, twice the oscillator's swing (3.43 Vpp
       against 1.716 Vpp at tt). The unit step read 9% low and its mismatch 27%
       low
     - serious
     - Each node is driven with a quarter of the swing as its peak, and the bench
       fails unless the array saw the tank's swing within 2%
     - ``tests/test_benches.py``: the known array passes at its own swing and
       fails at half and at twice it
   * - C3
     - ngspice prints breakpoint steps of about 1e-17 s with the same time
       stamp, and the reader refused such a record, so one mismatch sample failed
     - serious
     - The reader keeps the last of rows with the same time and still refuses a
       time that falls
     - ``tests/test_waves.py``: a record with a repeated time stamp
   * - C4
     - The start-up record ends 75 ns after enable, so an envelope with a 50 ns
       time constant (90% at 115 ns) read 52.9 ns and passed
     - serious
     - The bench fails unless the envelope of the tank and of the divider input
       changes by less than 1% across the final 20 ns
     - ``tests/test_benches.py``: a 50 ns envelope must fail
   * - C5
     - The bypassed divider made the pair-node bias recover with a 23 ns time
       constant, so the frequency stayed 15 LSB off 30 ns after enable
     - serious
     - No bypass capacitor, a stiffer divider of nine 0.65 kOhm segments and
       3 kOhm to each pair node
     - ``tests/test_pairbias.py``: 10 ns or less at tt (8.2 ns)
   * - C6
     - The benches needed about 494 CPU minutes against 60 minutes on 8 cores
     - serious
     - Array at 4 ps, oscillator benches at 3 ps and shorter, measured rates in
       :doc:`cpu`. The mismatch samples still repeat the oscillator run, because
       benches share no results
     - :doc:`cpu`; the time of each bench in one full ``signoff run``
