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

Review of the first circuit
---------------------------

The first circuit was read and simulated again at slow_cold, with its
benches, measurement code and CPU cost. Each finding is answered below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The self-biased first inverter of the buffer draws 12 uA at slow_cold,
       where Vtn + abs(Vtp) is 0.86 V of 1.08 V, and passes 0.29 Vpp to the
       divider
     - fatal
     - One inverter whose NMOS and PMOS gates are coupled separately and
       biased apart; the PMOS is mirrored from ``iref`` on a new ``nbias``
       port and draws 100 uA at every corner
     - Rows ``buffer_swing``, ``swing_mid`` and ``swing_extremes`` at every
       corner; ``buffer_start`` and ``buffer_loop_ring`` for the self-bias
       loop; :doc:`crossings`
   * - F2
     - The tail sits in triode at slow_cold (tail node 32 mV against a Vdsat
       of 224 mV) and the start-up margin is about 1.4
     - serious
     - Open. Wider pairs, other channel lengths, a wider tail and a lifted
       PMOS well did not close it (:doc:`failures`)
     - ``benches/oppoint.sp`` (``make oppoint``), which prints the tail
       headroom and the start-up margin at coarse 0 and 63; it holds no row
       of CI yet (``signoff/pending``)
   * - F3
     - B wells spread over 8 rows of 16 units add 629 fF to each pair node
     - fatal after layout
     - The 127 B devices of each pair node sit in one 70.16 x 8.12 um well,
       a common-centroid block with dummies, with each ``thb`` on a straight
       track (:doc:`layout`)
     - ``signoff/fine_array.toml``: DRC, LVS, extraction and row
       ``array_unit_step``. The oscillator benches do not yet simulate the
       extraction (``signoff/pending``)
   * - F4
     - The unbypassed pair bias at 7/9 of ``vdd`` carries 0.12 to 0.14 fine
       LSB per mV of supply into the frequency
     - serious
     - Open. The bypass with a fast charge at enable is not built
     - ``benches/pushing.sp`` (``make pushing``); ``signoff/pending``
   * - F5
     - A coarse cell turning on settles through its 120 kOhm pull-ups in
       about 3 ns with its switch half on
     - serious
     - Plate pull-downs gated with the switch; the cell settles within two
       tank periods at every corner and crossing. In the whole oscillator
       the MSB step, which turns 31 cells off, still settles with 2 to 4 ns
       as their plates rise through the pull-ups (open, ``signoff/pending``)
     - Rows ``coarse_on_settling`` and ``coarse_off_settling``
       (``benches/coarse_cell.sp``)
   * - F6
     - finedac and noise read the tank before it settles and at fine 0; the
       tuning and coarse windows straddle code changes
     - fatal
     - Every reading refuses a window whose envelope moves by more than 1% or
       whose frequency moves by more than a tenth of a fine step between its
       halves (0.3 MHz since G5), and checks six thermometer lines against
       the code. The clock
       runs only where the decoder loads
     - ``tests/test_measure.py`` (``test_settled_window_*``,
       ``test_check_lines_*``) and ``tests/test_benches.py``; every
       oscillator row at every corner
   * - F7
     - DNL and overlap ignore the sign of a step
     - serious
     - The required direction is an argument; a falling array reads 127
       reversals and a reversed coarse step gives no overlap
     - ``test_dnl_of_an_array_in_the_wrong_direction``,
       ``test_overlap_reads_no_overlap_for_a_reversal``,
       ``test_a_reversed_coarse_step_gives_no_overlap`` (``tests/test_tuning.py``)
   * - F8
     - Four slips in how the figures are assembled passed every test
     - serious
     - Each bench's figures come from a pure function with a hand-worked
       answer; supply current is a time-weighted mean and swing the smallest
       cycle
     - ``test_fine_step_of_the_design`` (327.31 kHz),
       ``test_figures_of_a_hand_worked_case`` (``tests/test_tuning.py``),
       ``test_coarse_figures_take_each_end_from_its_own_window``,
       ``test_noise_figures_of_a_hand_worked_case`` (-114.03 dBc/Hz),
       ``test_time_mean_weights_by_time``, ``test_swing_is_the_smallest_cycle``.
       Each of the four slips, planted in a copy, fails one of these tests
   * - F9
     - CI takes 106 of its 120 minutes before the layout, model and flow
     - fatal
     - Benches other than startup start kicked from the operating point with
       no noise source, and the array sweep runs in four parts side by side.
       The 60-minute target is not met yet
     - :doc:`cpu`, from one full run; ``signoff/pending``
   * - F10
     - The step moves 25 aF per 100 mV of pair bias, and the map compares it
       with a plain PMOS rather than the kit's varactor
     - serious
     - Open. A bias of 5/9 of ``vdd`` with 0.35 um devices was tried on the
       drawn array and not taken (:doc:`failures`)
     - ``signoff/pending``
   * - F11
     - The whole oscillator pushes -440 MHz/V at tt
     - serious
     - Open. Pushing is printed at every corner; the share of each source is
       not found yet
     - ``benches/pushing.sp`` (``make pushing``)

Review of the changed circuit
-----------------------------

The buffer with its new ``nbias`` port, the coarse cell with gated
pull-downs, the drawn array core and the new bench readings were reviewed
against the specification and the plan by a reading that had no part in
them, with short runs of the buffer, the coarse cell, one array sweep and
single devices on the schematic. Figures marked estimate are arithmetic on
those runs and on the project's own figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C7
     - With the drawn array's 158 fF of pair-node wiring, coarse 0 fine 0 at
       tt falls to about 5.89 GHz at 1.77 nH against 5.974 GHz, and no single
       inductance covers both the ss_cold_bcs and ff_hot_wcs crossings
       (estimate; the extracted array's own run reads 5.456 GHz at coarse 32)
     - fatal
     - Open. Cut the pair-node wiring (80 fF of it is to the ``thb``
       tracks), size the coupling MIM again, grow the coarse range and choose
       the inductance on the extraction
     - ``signoff/pending``: ``extracted_array_in_benches``,
       ``coarse_range_crossing``
   * - C8
     - The well estimate is 13 x 13 um while the drawn B well is
       70.16 x 8.12 um: 30 fF against 85 fF of kit n-well diode at 0.93 V,
       about 6% off the step
     - serious
     - Open. The estimate must be written from the drawn well
     - ``signoff/pending``: ``extracted_array_in_benches``
   * - C9
     - The pair-node bias lags the array sweep (0.37 mV after 40 codes on
       the schematic, 7.4 ns), and each of the four parts of the sweep starts
       settled, so the lag drops at codes 32, 64 and 96 (about 0.08 LSB on the
       schematic, and far more with the drawn array's 40 mV shift, estimate)
     - serious
     - The sweep runs as one process on a fixed grid, so every step is read
       within one run and the lag never drops at a part boundary. The lag
       itself stays until the ``thb`` and ``thd`` coupling is balanced or the
       pair bias is given a lower impedance
     - ``test_array_bench_reads_an_ideal_array_flat``,
       ``test_array_run_keeps_its_fixed_grid``
   * - C10
     - For an exponential drift the error of a window is about 6 times the
       difference between its halves, so a window that passes at 31 kHz can
       still be 0.6 LSB from its settled value; holds after large fine
       changes are too short for the drawn array
     - serious
     - Open. Judge settling against a later window or a fitted residual, and
       make the pair bias recover faster
     - ``signoff/pending``: ``pair_bias_recovery``, ``settling_bound``
   * - C11
     - Four array processes for each finedac run put up to 8 + 3k processes
       on 8 cores, so startup and tuning could pass their time-outs
     - serious
     - The time-outs of the oscillator benches were raised to cover a full
       run; the time of every bench is in :doc:`cpu`
     - One full ``signoff run`` (:doc:`cpu`)
   * - C12
     - The buffer's PMOS carries 52, 78 and 102 uA at slow_cold, tt and
       fast_hot, not 100 uA, because its drain sits 0.35 V below the diode's
     - minor
     - Open. A longer mirror or a matched drain; the swing rows still pass
       with margin
     - ``signoff/pending``: ``buffer_current``
   * - C13
     - The row ``array_unit_step`` took its upper bound from 443 fF of tank,
       while 1.77 nH gives 425 fF; comments of the array were stale; the
       coarse cell's on/off ratio is 2.92 at tt against 3
     - minor
     - The upper bound is now 65.9 aF (450 kHz with 425 fF); the ratio is
       open with the coarse range
     - ``signoff/fine_array.toml``; ``signoff/pending``:
       ``coarse_range_crossing``

Review of the corners work
--------------------------

The landing of the corners work was read and run again: the netlists at
slow_cold, the drawn array's extraction unit by unit, the tuning records and
the CPU cost of the array sweep against a converged control. The changed
plan was then read by a reviewer who had only the specification, the plan
and the records. G5, G6, G7, G10 and G12 were closed by the benches first.
The others changed the fine unit, the frequency plan and the core, and they
were closed with the drawn array in every bench: every bench that holds the
array now simulates its capacitance-only extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The drawn array spans only 1.18 coarse steps at slow_cold (25.8,
       21.5 and 30.1 aF extracted against a 2.07 to 2.32 fF coarse LSB)
     - fatal
     - The unit is 0.35/0.13 um at 5/9 of ``vdd`` with a 40 um coupling MIM.
       The extracted step reads 46.9, 34.4 and 54.1 aF, so 127 steps span
       2.74, 1.80 and 3.59 coarse LSB of the bank bench's 2.17, 2.43 and
       1.91 fF, and the inductance is 1.56 nH
     - ``array_unit_step`` in ``signoff/fine_array.toml``; ``overlap_mid``
       and ``overlap_msb`` on the extracted array at every corner in CI
   * - G2
     - Drawn units see unequal ``thb`` and ``thd`` wiring, and pairp carries
       3 fF less than pairn
     - serious
     - The thb tracks run on Metal4 clear of the B blocks, and a thd balance
       wire beside each pair-node line is fitted per row and edge column.
       pairp and pairn carry 176.0 and 173.9 fF; the 80 fF budget is not
       met (``signoff/pending``: ``pair_node_wiring``)
     - ``python3 -m whittlestep.pair_coupling`` on the extraction
       (``tests/test_pair_coupling.py``); ``fine_dnl`` in CI
   * - G3
     - The 32 cells that turn off at the MSB step leave the frequency 5.3 MHz
       off 2.5 ns later, while the cell's own row passes
     - serious
     - The coarse driver sends a pull-up pulse to the plates of the cells that
       turn off, and the keepers are 60 kOhm. The bank alone settles within
       0.21 aF of final 10 ns after the MSB step at every corner
     - ``bank_settling`` on the bank bench in CI (``tests/test_bank.py``)
   * - G4
     - The core's tail is in triode at slow_cold, coarse 63, and its
       start-up margin is 1.13
     - serious
     - The NMOS gates are coupled through 0.94 pF MIMs and held at 5/6 of
       ``vdd`` by a common-mode amplifier, with a tail ratio of 16 and the
       buffer mirror scaled to the 16/0.5 um diode
     - ``tail_headroom_top``, ``tail_headroom_bottom``, ``buffer_current``
       and ``idle_current`` in CI (``tests/test_oppoint.py``)
   * - G5
     - Oscillator readings were held to a tenth of a fine step, below the
       simulator's own 8 to 10 kHz scatter, and a kicked run drifted for
       34 ns through the tail gate
     - fatal
     - Readings are held to 0.3 MHz and judge only fine ranges and coarse
       steps. The fine step, DNL and overlaps come from block runs at the
       oscillator's swing. Oscillator runs use trap at reltol 1e-3. The tail
       filter is faster (0.5/2 um rppd, 12 x 12 um MIM): a kick reaches
       0.3 MHz in 18, 28 and 12 ns at tt, slow_cold and fast_hot, where
       slow_cold is held by the pair nodes' divider tap (:doc:`settling`).
       The tuning windows open at 28 ns
     - ``test_settled_window_bounds``, ``tests/test_tuning.py``,
       ``tests/test_settling.py``; ``make settling``; the tuning rows at
       every corner in CI
   * - G6
     - The array sweep ran an error-controlled step at reltol 1e-6, seven
       times the cost of a fixed grid, and ``measure.fundamental`` rounded
       the points per period up on a fixed grid
     - fatal for CI
     - The points per period are rounded down within 1e-9 of a whole
       number. The sweep runs in one process on a 4 ps grid with trtol 1e6,
       reltol 1e-3, two-period slots and a one-period run-in, and fails
       unless its own point counts show an uncut grid. Against a 1 ps
       control its worst step differs by 0.0025 LSB (``make
       array-control``, :doc:`cpu`)
     - ``test_fundamental_on_a_fixed_grid_takes_whole_points_per_period``,
       ``test_array_bench_reads_an_ideal_array_flat``,
       ``test_array_bench_finds_one_wide_unit_at_its_code``,
       ``test_array_run_keeps_its_fixed_grid``,
       ``test_array_grid_check_finds_a_cut_slot``
   * - G7
     - Pending rows counted bench failures as design attempts, the README's
       table predated the benches, and two bounds of ``array_unit_step``
       were in use
     - serious
     - Attempts count design changes only, the README's table is made from
       one full run, and 65.9 aF is the one upper bound
     - ``signoff/pending``; the README; ``doc/layout.rst``
   * - G8
     - The coupled-gate core's margin lands near 2 at slow_cold, coarse 63,
       on the extracted array at 1.5 nH (hand calculation)
     - serious
     - The margin is read on the extracted array at 1.56 nH with a tail
       ratio of 16: 2.11, 2.03 and 2.14 at coarse 63 at tt, slow_cold and
       fast_hot (oppoint, CI run of 87bd10a)
     - ``startup_margin_top`` and ``startup_margin_bottom`` in CI
   * - G9
     - A 2.0 fF coarse LSB does not reach both range ends at 1.5 nH with a
       3% corner shift
     - serious
     - The coarse LSB is 2.17 fF at tt (1.98 um MIMs) with an on/off ratio of
       3.35, and 1.56 nH puts coarse 0 and 63 at 6.27 and 5.42 GHz at tt
     - ``bank_lsb`` and ``bank_on_off_ratio`` in CI; ``coarse_top`` and
       ``coarse_bottom`` at every corner; the crossing stays in
       ``signoff/pending``: ``coarse_range_crossing``
   * - G10
     - A bank read in two-period slots reads the cells that turn off before
       they settle, so a real gap could pass
     - fatal
     - The bank is read as seven copies held from time zero (every bit off,
       and each bit on alone) and combined by superposition, and the array
       at codes 0, 64 and 127 as one copy each
     - ``test_slow_bank_reads_the_same_copies_as_a_fast_one``,
       ``test_block_copies_read_an_ideal_bank_and_array``,
       ``test_bank_codes_of_a_hand_worked_case``; the tuning rows in CI
   * - G11
     - A change of 127 fine codes kicks the drawn pair nodes by 30 to 40 mV
     - serious
     - The balance wires bring the kick of 127 codes to 0.10 mV or less on
       each pair node, with every unit within 0.04 fF of the others
     - ``python3 -m whittlestep.pair_coupling``; ``fine_code_settling`` in the
       tuning bench
   * - G12
     - The changed plan's first CPU budget did not close at its own rates
     - serious
     - The budget at measured rates, with the CPU time of every bench from
       one full run in :doc:`cpu` and each bench's ``minutes`` set from it
     - :doc:`cpu`
   * - G13
     - The drawn array reads a DNL of -0.77 LSB with mismatch off, because
       each unit's switch kicks the pair node by its own amount
     - fatal after extraction
     - Balanced coupling, and first inverters of 2 x 0.6 / 2 x 0.7 um so that
       the thb tracks recover within a period from their neighbours'
       glitches
     - ``fine_dnl`` and ``fine_monotonic`` on the extracted array at every
       corner and over the ten samples in CI

Review of the drawn array in the benches
----------------------------------------

The circuit that carries the extracted array (the coupled-gate core with its
common-mode amplifier, the 0.35/0.13 um unit at 5/9 of ``vdd``, the coarse
bank with pulsed pull-ups and 1.56 nH) was reviewed against the
specification and the plan by a reading that had no part in it, with the
records of one full CI run (commit 87bd10a) and short runs of single
benches. The pair-node loop, the standby work and the bench schedules
below answer it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The start-up margin at slow_cold, coarse 63, read 1.98 with a tail
       ratio of 12, under the row's 2
     - serious
     - Tail ratio 16. The CI run of 87bd10a reads 2.11, 2.03 and 2.14 at
       coarse 63
     - ``startup_margin_bottom`` at every corner in CI
   * - H2
     - The coarse bench's windows (14 to 17 ns at coarse 0, 27 to 30 ns at
       coarse 63) were refused for drift at every corner (+333 kHz at tt
       in the first, 0.4 to 1.0 MHz in the second), so ``coarse_top``,
       ``coarse_bottom`` and ``swing_extremes`` gave no value
     - fatal
     - The pair-node common-mode loop in ``fine_array`` brings the kicked
       frequency within 0.3 MHz in 12 to 18 ns (settling bench, extracted
       array), where the pair nodes' bias took 24 to 30 ns. A step of every
       coarse bit still left the frequency moving by 1.0 MHz across 27 to
       30 ns at slow_cold with the loop, so each end is now its own kicked
       oscillator, read from 14 to 17 ns
     - ``coarse_top``, ``coarse_bottom``, ``swing_extremes`` at every
       corner in CI; ``pair_loop_time``, ``pair_loop_ring``
   * - H3
     - At ss, 1.08 V, -20 C with bcs passives, the bank's LSB (1.892 fF)
       puts coarse 63, fine 127 at about 5.613 GHz against 5.626 GHz, a
       margin of 0.23% where the frequency plan asks for 1% (estimate from
       the bank bench and the tt tank)
     - serious
     - Open. The whole oscillator has not been run at the crossings since
       the bank, the core and the inductance changed
     - ``coarse_range_crossing`` in ``signoff/pending``
   * - H4
     - The kick and fine-change settling checks compared a window with a
       reference 8 or 7 ns later, which with 6 to 8 ns of recovery still
       moves, so they read about 63% of the true offset
     - serious
     - Three equally spaced windows, and the offset extrapolated from the
       two changes between them, which reads a pure exponential exactly;
       a second change that does not shrink gives no figure
     - ``test_settled_offset_of_tau_8_ns_fails_the_row``,
       ``test_settled_offset_of_an_exponential``,
       ``test_settled_offset_refuses_no_settling_or_a_garbled_input``;
       ``kick_settling`` and ``fine_code_settling`` in CI
   * - H5
     - The pushing page's table came from the circuit before the extracted
       array (a fine LSB of 137 kHz, where the array now gives about
       280 kHz)
     - minor
     - The table is taken again from the pushing bench of the full CI run
     - :doc:`pushing`; ``supply_pushing`` (printed)
   * - H6
     - ``tail_headroom_top`` and ``tail_headroom_bottom`` read the same DC
       point, because neither code moves the DC point, so the second row
       adds nothing. The tail's headroom under the swing, where the tank's
       common mode rises by about 120 mV at slow_cold, is not read
     - minor
     - Open. The rows stay as the DC check that they are, and their
       ``about`` says so
     - ``tail_headroom_swing`` in ``signoff/pending``
   * - H7
     - The standby current leaves out the 100 uA of the bench's ``iref``,
       which the bench feeds from ground
     - minor
     - With ``en`` low, 99.66 uA still flows through the bias diode to
       ``vss`` at fast_hot, because ``nbias`` is kept up for start-up. The
       reference that feeds ``iref`` must be switched off with ``en``
       outside the IP, as the design page says
     - :doc:`design`, the ``en`` paragraph; ``idle_current`` reads the rest
   * - H8
     - The coarse drivers' pull-up pulse and the ``en`` switching of every
       divider were run for faults
     - none found
     - None needed
     - ``bank`` bench rows; ``idle_current``
