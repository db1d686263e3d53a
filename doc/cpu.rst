Simulation time
===============

The whole oscillator holds about 1,200 PSP devices, of which 1,016 are in the
fine array. ngspice spends nearly all of its time evaluating them, so the CPU
time of a run follows the simulated time and the time step. Every run uses one
ngspice thread, and ``whittlestep.ngspice.run`` prints the wall and CPU time
of each ngspice process that a command bench starts (``ngspice: NAME took
... s wall, ... s CPU`` in the bench's ``command.log``).

How the benches run
-------------------

Every oscillator bench but startup starts with ``en`` high from the operating
point, kicks the tank with 100 uA for 100 ps, sets its codes from time zero
and carries no noise source. Oscillator runs use trap integration at reltol
1e-3 with a 3 ps step cap. With the extracted array the whole oscillator
costs 17 to 20 CPU-s per simulated ns, about twice the schematic's, and
nearly all of it is the 1,726 PSP devices of the drawn ``fine_core``
(1,220 PMOS, dummies included, and 506 NMOS). Runs that need only a swing
and a drive frequency (the swing runs of finedac and noise) and the pushing
deck, whose figures are differences of two tanks on one step, use a 5 ps
step, which costs about a quarter less.

A window is read only where the kicked frequency has settled. With the
pair-node loop the settling bench reads 0.3 MHz after 12 ns at every corner,
so the tuning windows open at 16 ns, the kick's three settling windows sit
at 20, 22 and 24 ns, and the coarse ends are read from 14 to 17 ns. Each
coarse end is its own kicked oscillator, run side by side with the other.
The startup bench runs 45 ns with its final window from 35 ns, and its tank
noise draws a new sample every 30 ps, each a breakpoint.

The decoder is clocked only where it must load a word (three edges at 0.5,
4.5 and 8.5 ns, then one per fine change), and every clock pulse ends before
the next window opens, because each clock edge is a breakpoint that shifts
the simulated tank phase by about 10 fs.

Block runs
----------

The array sweep of finedac runs in one process on a fixed 8 ps grid: the
drive period is a whole number of steps, a tick source puts the same
breakpoints in every slot, ``trtol=1e6`` keeps error control from cutting the
grid, and reltol is 1e-3. Each code holds two periods after a run-in of one
period. The deck prints ngspice's accepted and rejected point counts, and the
bench fails unless no point was rejected and every slot holds the same grid.
Against the 4 ps grid, the 128 codes of the extracted array at tt (CI
record of 87bd10a: 5.7565 GHz, 1.554 Vpp, common mode 0.707 V) read every
step within 0.021 LSB and the mean step 0.5% higher on the 8 ps grid, and
the run took 262 CPU-s against 481. A 12 ps grid moved a step by 0.037 LSB
and saved only 43 CPU-s more, and slots of 1.5 periods read 0.83 LSB at
code 1, so neither was taken. These comparisons were development runs of the
bench's own sweep code (``whittlestep.array.deck`` with another ``step``) on
the CI record's netlists, not a committed target; ``make array-control``
still compares the schematic array on the 4 ps grid only.

The tuning bench reads the coarse bank as seven copies held from time zero
and the array at codes 0, 64 and 127, one copy each, on the 4 ps grid, after
a run-in of 4 ns (``make blocks-run-in``). The bank and each array code run
as their own process side by side, because the bench waits for them between
its oscillator runs: the bank takes about 140 CPU-s and each array code about
65. Run A is made as two oscillators side by side, the kick at coarse 32
(26 ns) and the fine range at coarse 31 (32.5 ns), so that the blocks and
run B (27 ns) follow the first while the second still runs.

One full run
------------

One ``bash .ci/run`` on a fresh clone of commit 1f2e499, with ``HOME`` empty,
on 8 cores, took 1 h 5 min 10 s of wall time and 423 CPU-minutes (25,292 s
user and 62 s system). This is over the 45 minutes and 320 CPU-minutes that
a CI run may take (``ci_time`` in ``signoff/pending``). The unit tests ran
beside ``signoff/fine_array.toml``, then ``signoff run -j 8
signoff/whittlestep.toml`` took about 51 minutes for its rows and 510 s for
its two planted faults, which run after them. The table gives each bench's
runs in that run: CPU time from the ``took`` lines of the command benches,
and wall time from the run folders of the decks, with about ten processes on
eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time of one run
     - Time of each run
     - ``minutes``
   * - tuning (3)
     - run A1 26 ns beside run A2 32.5 ns, run B 27 ns (twice at tt), two
       block runs of four processes
     - 2,342 to 2,927 CPU-s, 1,637 to 2,458 s wall
     - 60
   * - finedac (3 corners and 10 samples)
     - 14 ns of oscillator at 5 ps, then 128 codes of the array on the 8 ps
       grid
     - 509 to 540 CPU-s
     - 20
   * - startup (3)
     - 45 ns at 3 ps, tank noise from enable
     - 1,438 to 1,497 s wall
     - 35
   * - coarse (3)
     - two oscillators of 17 ns side by side
     - 737 to 740 CPU-s
     - 15
   * - pushing (3)
     - two oscillators of 13.5 ns in one deck at 5 ps
     - 391 to 433 s wall
     - 15
   * - bank (3)
     - the bank alone, 13.3 ns on a 4 ps grid
     - 275 to 290 s wall
     - 10
   * - noise (3)
     - 14 ns at 5 ps and one .noise point
     - 206 to 215 CPU-s
     - 10
   * - pairbias, oppoint, buffer, coarse_cell, decoder
     - one block, or .op and .ac; Verilator and Icarus
     - 3 to 66 s wall each
     - 5
   * - fault ``unit_on_neighbour_line`` (finedac at 3 corners)
     - as finedac
     - about 520 CPU-s
     -

The drawn array's device count sets this: with the schematic array, the
benches of commit c4e3663 took 256 CPU-minutes. The runs that remain are those of the locked rows at their
corners and samples, and finedac alone, with its ten samples and the fault,
takes 8,300 CPU-s of the 25,300.

A second full run on a fresh clone of b9b0fc5, whose only change to the
benches seeds the sweep's pair-node loop, ended with exit 0 (SIGNOFF OPEN,
every open row pending) after 1 h 8 min 11 s and 448 CPU-minutes
(26,821 s user and 64 s system), with 519 s for the faults. A run on a
fresh clone of 4371af7, with the same benches, beside the locked limits,
ended with exit 0 after 50 min 34 s and 331 CPU-minutes (19,858 s user and
30 s system), with 370 s for the faults.
