Simulation time
===============

The whole oscillator holds about 1,200 PSP devices, of which 1,016 are in the
fine array. ngspice spends nearly all of its time evaluating them, so the CPU
time of a run follows the simulated time and the time step. The rates below
were measured on this machine, one ngspice thread per run.

.. list-table:: Measured rates
   :header-rows: 1

   * - Run
     - Step
     - CPU seconds per simulated ns
     - Source
   * - Whole oscillator, one run alone
     - 3 ps
     - 12 to 13
     - ``runs/speed`` development runs, 5 ns from enable
   * - Whole oscillator, eight runs at once
     - 2 to 3 ps
     - 21 to 26
     - finedac and tuning runs of ``signoff sim`` at tt
   * - Fine array alone, reltol 1e-6
     - 4 ps
     - about 19
     - ``runs/speed`` development runs, 13 code slots
   * - Fine array alone, reltol 1e-6
     - 2 ps
     - about 40
     - the same, at 2 ps

The array bench uses a 4 ps step. At 2 ps and at 4 ps the same twelve codes of
the nominal array read the same unit step (50.07 and 50.12 aF) and a DNL
within 0.02 LSB, while reltol 1e-5 already reads 0.08 LSB. The known-answer
tests run at the bench's own settings.

.. list-table:: Simulated time of each bench run
   :header-rows: 1

   * - Bench
     - Runs in one ``signoff run``
     - Simulated time of one run
   * - startup
     - 3
     - 80 ns at 3 ps
   * - coarse
     - 3
     - 36 ns at 3 ps
   * - tuning
     - 3
     - 22.5 ns search, 67.5 ns of visits at 3 ps, 2.5 ns of array at 2 ps
   * - finedac
     - 13, and 3 more for the planted fault
     - 12 ns of oscillator at 3 ps, then two array runs of 65 code slots
       (23 ns) at 4 ps side by side
   * - noise
     - 3
     - 12 ns at 3 ps and one .noise point
   * - decoder
     - 1, and 1 more for the planted fault
     - Verilator and Icarus only

Bench times in one full run
---------------------------

The first full ``signoff run`` (commit d0c0766, on a fresh clone with eight
runs at a time on 8 cores) took 4,622 s for the spec check and 1,763 s for the
two planted faults, 106 minutes in all. Each run took the wall time below,
rounded.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - ``minutes``
   * - startup
     - 23 min
     - 21 min
     - 22 min
     - 45
   * - coarse
     - 11 min
     - 10 min
     - 11 min
     - 30
   * - tuning
     - 33 min
     - 28 min
     - 32 min
     - 45
   * - finedac
     - 27 min (26 to 28 min for each mismatch sample)
     - 21 min
     - 29 min
     - 45
   * - noise
     - 4 min
     - 3 min
     - 4 min
     - 15
   * - decoder
     - 9 s
     -
     -
     - 5

The finedac runs have since split the array sweep into two halves run side by
side, which shortens each run but not its CPU time. This is over the 30
minutes that the plan aims at for CI. The mismatch samples dominate, because
each repeats the whole-oscillator swing run, and the tuning bench sits close to
its limit of 45 minutes.
