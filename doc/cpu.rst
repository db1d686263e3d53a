Simulation time
===============

The whole oscillator holds about 1,200 PSP devices, of which 1,016 are in the
fine array. ngspice spends nearly all of its time evaluating them, so the CPU
time of a run follows the simulated time and the time step. Every run uses one
ngspice thread, and ``whittlestep.ngspice.run`` prints the wall and CPU time
of each ngspice process that a command bench starts (``ngspice: NAME took
... s wall, ... s CPU`` in the bench log).

How the benches start
---------------------

Every bench but startup starts with en high from the operating point, so the
bias is settled at time zero, and kicks the tank with a 100 uA, 100 ps current
pulse. The tank reaches full swing within 4 ns. These benches carry no tank
noise source, because its breakpoints every 10 ps restart the time step.

Windows that judge frequency open only at 32 ns. As the oscillation builds,
the tank common mode rises by about 50 mV (0.603 to 0.652 V at tt), the
AC-coupled pair nodes of the fine array follow, and they and the other biases
settle with about 10 ns (:doc:`failures`). The coarse-range ends, the tuning
search and the swing runs of finedac and noise use a 1 MHz bound instead and
open at 9.5 to 14 ns. If the biases are made to settle faster, you can change
``whittlestep.oscillator.START`` and the check will tell you whether the hold
is enough.

The decoder is clocked only where it must load a word (three edges at 0.5,
4.5 and 8.5 ns, then one per fine change), and every clock pulse ends before
the next window opens. Each clock edge is a breakpoint that shifts the
simulated tank phase by about 10 fs, which made the two halves of a 3 ns
window differ by up to 150 kHz when a 250 MHz clock ran through it.

The finedac array sweep runs as four parts side by side: codes 0 to 31, 31
to 63, 63 to 95 and 95 to 127. Each part holds its first code for one run-in
slot, so its pair-node bias starts settled, while in one continuous sweep the
bias lags the codes by about 0.4 mV (schematic). Every part after the first therefore
measures the last code of the part before it as well, and the parts are
joined on their steps (``whittlestep.array.splice``). The capacitance of each
code is rebuilt from code 0, so every step is the difference of two codes in
one run. The bench log prints the offset between two parts at their shared
code (``finedac: part N reads code ...``). The parts take 135 slots against
129 for one sweep, and they cut the wall time of the planted-fault reruns,
which run after the rest on a machine that is otherwise idle. In a full run
they put up to 32 array processes on 8 cores, so the time limits
(``minutes``) of the oscillator benches leave room for that.

One full run
------------

One ``bash .ci/run`` on a fresh clone (commit 0044941, 8 cores, with
``HOME`` empty) ran ``signoff run signoff/whittlestep.toml`` with eight runs at
a time and ``signoff/fine_array.toml`` beside it on two cores. In that run the
finedac array processes were given a lower scheduling priority, so that the
single-process benches were not starved; this changes the order of the work,
not its sum. The table gives the wall time of each run and the CPU time that
the command benches print.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time of one run
     - Wall time of each run
     - CPU time of one run
   * - startup (3 runs)
     - 70 ns at 3 ps, tank noise from enable
     - 28 to 30 min
     - about the wall time
   * - coarse (3)
     - 30 ns at 3 ps
     - 14 min
     - about the wall time
   * - tuning (3)
     - 20.5 ns search, 94.5 ns of visits at 3 ps; the array was not reached
     - 43 to 45 min
     - 8.0 to 8.6 min search, 33 to 35 min visits
   * - finedac (13 and 3 for the planted fault)
     - 17 ns of oscillator at 3 ps, then four array parts of 33 slots of two
       periods at 4 ps
     - 29 to 39 min
     - 5.7 to 6.4 min swing, 25 to 32 min for the four parts
   * - noise (3)
     - 17 ns at 3 ps and one .noise point
     - 6 to 7 min
     - 5.6 to 6.9 min
   * - oppoint (3)
     - two 20 ns runs and two .ac sweeps
     - about 15 min
     - about the wall time
   * - buffer, coarse_cell, decoder
     - 48 ns and 35 ns of one block; Verilator and Icarus
     - under 2 min
     -
   * - ``signoff/fine_array.toml``
     - DRC, LVS, extraction, two codes of the drawn array at three corners
     - 8 min in all
     -

The CPU time in a full run is higher than in a run alone: the array sweep
that takes about 19 CPU-minutes alone takes 25 to 32 CPU-minutes with 32
array processes on the machine, because the runs then share the memory
bandwidth as well as the cores.

The whole ``.ci/run`` took 116.7 minutes of wall time and 872 CPU-minutes:
5,970 s for the spec check of ``signoff/whittlestep.toml`` and 926 s for its
two planted faults, which run after it, with the build, the unit tests and
the drawn array's configuration before and beside them. That is far over the
60 minutes that one run must fit, and too close to the 120 minutes that CI
allows (see ``signoff/pending``). After it, three changes cut the work of one
run without changing a verdict of it:

- ``benches/oppoint.sp`` holds no row of CI and runs by ``make oppoint``,
  which saves about 45 CPU-minutes and the last 15 minutes of the spec check.
- The finedac and noise swing runs read their window at 11 ns instead of
  14 ns. The records of this run read the same swing within 0.2% there at
  every corner and sample, and meet the envelope and 1 MHz bounds.
- The tuning bench runs its MSB visits and the visits around the code nearest
  5.8 GHz as two runs, and makes the second only when the first is not
  refused. In this run the MSB visits were refused at every corner, so the
  change saves about 16 CPU-minutes a corner.

Together these cut about 110 CPU-minutes of the 872 that the run spent, and
the 15-minute tail of the spec check, an estimate from the times above; the
next full run has not been timed. The largest share stays the 16
array sweeps, about 450 CPU-minutes, of which the ten mismatch samples take
more than half.

Array parts joined on their steps
---------------------------------

The table compares the finedac bench at tt before and after the parts were
joined on their steps. Both runs are ``signoff sim signoff/whittlestep.toml
finedac --corner tt --samples 0`` on the schematic, at commits c8f168e and
57e3ea6. The DNL at codes 32, 64 and 96 was read from the records of the
same runs.

.. list-table::
   :header-rows: 1

   * - Parts joined on
     - DNL at codes 32, 64, 96
     - ``dnl_lsb`` (``worst_code``)
     - ``step_af``
     - CPU time of the four parts
   * - capacitance (c8f168e)
     - +0.028, -0.011, -0.066 LSB
     - 0.066 LSB (96)
     - 49.49 aF
     - 1,716 s
   * - steps (57e3ea6)
     - +0.012, -0.001, -0.004 LSB
     - 0.036 LSB (127)
     - 49.51 aF
     - 1,333 s and 1,672 s in two runs

The offsets at the shared codes 31, 63 and 95 read +0.022, -0.008 and -0.066
LSB, which is the error that the first row carries at codes 32, 64 and 96.
The largest DNL is now the step into code 127 (see :doc:`failures`). The
three overlapped codes add 3 slots to 132, about 2% of the CPU time, and the
longest part grows from 33 to 34 slots. The load of other runs on the 8
cores differed between the three runs, so their CPU times differ by more
than that and do not measure the change.

A tried tuning schedule
-----------------------

A tuning schedule from 60 ns with 4 ns windows ran its MSB visits beside the
search and the visits that follow it (:doc:`failures`). One
``signoff sim signoff/whittlestep.toml tuning`` at each corner, all three at
once with six ngspice processes on the machine (schematic, commit c3185b2),
took these times:

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - CPU time
   * - search
     - 22.5 ns
     - 524 to 566 s
   * - MSB visits
     - 90.5 ns
     - 2,121 to 2,183 s
   * - middle visits
     - 125.5 to 129.5 ns
     - 2,612 to 2,836 s

That is about 22 CPU-seconds per simulated ns, and a serial part of about
57 minutes a corner (search and middle visits).

The full ``.ci/run`` of that schedule on a fresh clone of commit 47d99fe,
with ``HOME`` empty, took 7,603 s and ended SIGNOFF OPEN in both
configurations. Its array sweeps were given a lower scheduling priority from
about an hour into the run, once more than 20 ngspice processes shared the 8
cores. That is past the 120 minutes that CI allows, so the schedule was not
kept.

A tried variant
---------------

The CI of the last landing, with the benches as they are now, took 5,310 s
(88.5 minutes). A full ``.ci/run`` of a variant that was not taken (stiffer
pair-node bias, tuning windows from 40 ns with holds of 16 ns after large
changes, replica buffer bias, :doc:`failures`) took 7,224 s on this machine:
6,303 s for the spec check and 824 s for the planted faults. Its three tuning
benches simulated 46.5 ns of search and 81.5 and 117.5 ns of visits at
slow_cold and fast_hot, at about 20 CPU-seconds per simulated ns beside the
other runs, and set the end of the spec check. Longer holds must therefore
come with a cut elsewhere, for example a search that reuses the visits' start.

