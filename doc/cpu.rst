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
     - 12 ns of oscillator at 3 ps, 45.7 ns of array at 4 ps
   * - noise
     - 3
     - 12 ns at 3 ps and one .noise point
   * - pairbias
     - 3
     - 30 ns of the array alone at 10 ps
   * - decoder
     - 1, and 1 more for the planted fault
     - Verilator and Icarus only
