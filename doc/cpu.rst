Simulation time
===============

The whole oscillator holds about 1,200 PSP devices, of which 1,016 are in the
fine array. ngspice spends nearly all of its time evaluating them, so the CPU
time of a run follows the simulated time and the time step. Every run uses one
ngspice thread, and ``whittlestep.ngspice.run`` prints the wall and CPU time
of each ngspice process it starts (``ngspice: NAME took ... s wall, ... s CPU``
in the bench log).

How the benches start
---------------------

Every bench but startup starts with en high from the operating point, so the
bias is settled at time zero, and kicks the tank with a 100 uA, 100 ps current
pulse. The tank reaches full swing within 4 ns. These benches carry no tank
noise source, because its breakpoints every 10 ps restart the time step.

The first window still opens only at 32 ns. As the oscillation builds, the tank
common mode rises by about 50 mV (0.603 to 0.652 V at tt), the AC-coupled pair
nodes of the fine array follow, and their bias recovers with a time constant
of about 9.4 ns. The frequency moves by about 0.25 MHz per mV of pair-node
bias, so a 3 ns window meets the frequency bound of the settled-window check
from about 28 ns at tt and 33 ns at slow_cold (50 ns runs at coarse 32, fine
64, outside CI). This hold sets most of the oscillator time of coarse, tuning,
finedac and noise. If the pair-node bias is made to recover faster, you can
shorten ``whittlestep.oscillator.START`` and the coarse deck's windows, and the
check will tell you whether the shorter hold is enough.

The decoder is clocked only where it must load a word (three edges at 0.5,
4.5 and 8.5 ns, then one per fine change), and every clock pulse ends before
the next window opens. Each clock edge is a breakpoint that shifts the
simulated tank phase by about 10 fs, which made the two halves of a 3 ns
window differ by up to 150 kHz when a 250 MHz clock ran through it.

Measured rates
--------------

The machine was shared with the runs of other work while these were taken, 6
to 9 ngspice processes on 8 cores, so the rates are higher than on an idle
machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Step
     - CPU seconds per simulated ns
     - Source
   * - Whole oscillator, kicked, alone on an idle machine
     - 3 ps
     - 10 to 11 (estimate: 12 to 13 with the noise source, less 15%)
     - earlier development runs
   * - Whole oscillator, kicked, shared machine
     - 3 ps
     - 16 to 28
     - 16 ns and 50 ns runs at coarse 32, the coarse deck (1,003 s for
       47.5 ns), the noise swing run (694 s for 35 ns) and the tuning search
       (583 s for 20.5 ns), all at tt
   * - Fine array alone, reltol 1e-6, shared machine
     - 4 ps
     - about 45
     - the 128-code sweep at tt, 1,971 s CPU

Simulated time of each bench run
--------------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in one ``signoff run``
     - Simulated time of one run
   * - startup
     - 3
     - 80 ns at 3 ps, tank noise from enable
   * - coarse
     - 3
     - 47.5 ns at 3 ps
   * - tuning
     - 3
     - 20.5 ns search and 84.5 ns of visits at 3 ps, then codes 0 and 127 of
       the array at 4 ps
   * - finedac
     - 13, and 3 more for the planted fault
     - 35 ns of oscillator at 3 ps, then 129 array slots of two periods
       (44.5 ns) at 4 ps in one process
   * - noise
     - 3
     - 35 ns at 3 ps and one .noise point
   * - decoder
     - 1, and 1 more for the planted fault
     - Verilator and Icarus only

The finedac array sweep runs as one process. Its two halves used to run side
by side, which shortened a single ``signoff sim`` but put two processes in each
of the eight slots of a full ``signoff run`` and cost one more run-in slot.

Bench times
-----------

The table below gives what each bench cost at tt in ``signoff sim`` or in the
same code run directly, on the shared machine. The ``minutes`` of each bench
in ``signoff/whittlestep.toml`` leave room for a full run with eight runs at
a time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run at tt
     - CPU time
     - ``minutes``
   * - startup
     - ``signoff sim``, 30.4 minutes wall
     - 1,824 s
     - 50
   * - coarse
     - ``signoff sim``, 16.8 minutes wall
     - 1,003 s
     - 35
   * - tuning
     - search in ``signoff sim`` (9.8 minutes wall), visits run directly
       (32.9 minutes wall), array not reached
     - 583 s for the search, 1,968 s for the visits
     - 75
   * - finedac
     - array sweep run directly with the tank state of the noise run (32.9
       minutes wall); its swing run is the one of noise
     - 1,971 s for the array sweep, about 700 s for the swing run
     - 75
   * - noise
     - run directly, 11.7 minutes wall
     - 694 s for the swing run, 2 s for .noise
     - 30

Scaled to an idle machine (about 11 CPU seconds per ns of kicked oscillator
and 19 CPU-minutes per array sweep), one full run would spend about 52
CPU-minutes on startup, 26 on coarse, 60 on tuning, 410 on finedac and 19 on
noise. That misses the targets of coarse (15), tuning (45), finedac (250) and
noise (6). The 32 ns start hold costs coarse, tuning, finedac and noise about
25 ns of oscillator each, and 16 array sweeps at 19 CPU-minutes each already
exceed the 250 CPU-minutes set for finedac. These figures are estimates from
the runs above, not a full ``signoff run``.
