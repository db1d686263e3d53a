Design review
=============

The plan was read against the specification before any design work, by
reviewers who had no part in it, and again after the circuit had changed it.
Each row gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it. "Open" marks a case that is not yet closed,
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
