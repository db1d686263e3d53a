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
1e-3 with a 3 ps step cap, which costs 8 to 9 CPU-s per simulated ns alone
and 10 to 13 with eight runs on eight cores. Trap ran at every corner with no
stop (:doc:`settling`).

A window is read only where the kicked frequency has settled within 0.3 MHz
of its final value. The settling bench reads that at 18, 28 and 12 ns at tt,
slow_cold and fast_hot, so the tuning windows open at 28 ns. The coarse-range
ends and the swing runs of finedac and noise open earlier, at 14 ns and
11 ns, and hold their windows' halves to 0.3 MHz and 1 MHz.

The decoder is clocked only where it must load a word (three edges at 0.5,
4.5 and 8.5 ns, then one per fine change), and every clock pulse ends before
the next window opens, because each clock edge is a breakpoint that shifts
the simulated tank phase by about 10 fs.

Block runs
----------

The array sweep of finedac runs in one process on a fixed 4 ps grid: the
drive period is a whole number of steps, a tick source puts the same
breakpoints in every slot, ``trtol=1e6`` keeps error control from cutting the
grid, and reltol is 1e-3. Each code holds two periods after a run-in of one
period. The deck prints ngspice's accepted and rejected point counts, and the
bench fails unless no point was rejected and every slot holds the same grid.

Against a 1 ps control, codes 0 to 32 of the schematic array at tt (1.43 Vpp,
5.8 GHz, common mode 0.656 V, mismatch off) read every step within 0.0025 LSB
(worst at code 5), with an LSB of 48.47 aF on the 4 ps grid and 48.39 aF on
the control. The 4 ps run took 50 CPU-s and the control 215 CPU-s
(``make array-control ARRAY_CONTROL_COMMON=0.656`` at commit c0e2d1c).

The tuning bench reads the coarse bank as seven copies held from time zero
and the array at codes 0, 64 and 127, one copy each, in one deck on the same
grid. The swing starts at full amplitude at time zero, so the copies are read
after a run-in of 4 ns, where the array range agrees with a 24 ns run-in
within 0.09 fine LSB at every corner and each bank bit within 0.001 LSB
(``make blocks-run-in``). One block run takes 150 to 210 CPU-s.

One full run
------------

One ``bash .ci/run`` on a fresh clone of commit c4e3663, with ``HOME`` empty,
on 8 cores, took 38 min 20 s of wall time and 256 CPU-minutes (255.0 user and
0.9 system). The unit tests (83 s) ran beside ``signoff/fine_array.toml`` on
three cores, then ``signoff run -j 8 signoff/whittlestep.toml`` took 1,817 s
for its rows and 386 s for its two planted faults, which run after them. The
table gives each bench's runs in that run: CPU time from the ``took`` lines
of the command benches, and wall time, which equals the CPU time of one
ngspice thread, from the run folders of the decks.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time of one run
     - CPU time of each run
     - CPU minutes in all
     - ``minutes``
   * - tuning (3)
     - run A 46.5 ns, run B 39 ns (twice at slow_cold), two block runs
     - 1,331 s (fast_hot), 1,439 s (tt), 1,789 s (slow_cold)
     - 76
     - 60
   * - finedac (3 corners and 10 samples)
     - 14 ns of oscillator, then 128 codes of the array on the 4 ps grid
     - 340 to 507 s (swing run 136 to 196 s, sweep 200 to 317 s)
     - 90
     - 20
   * - startup (3)
     - 45 ns at 3 ps, tank noise from enable
     - 815 to 843 s
     - 42
     - 25
   * - coarse (3)
     - 30 ns at 3 ps
     - 332 to 359 s
     - 17
     - 15
   * - noise (3)
     - 14 ns and one .noise point
     - 129 to 151 s
     - 7
     - 10
   * - buffer, coarse_cell, decoder
     - one block; Verilator and Icarus
     - 2 to 4 s each
     - under 1
     - 5
   * - fault ``unit_on_neighbour_line`` (finedac at 3 corners)
     - as finedac
     - 375 to 384 s
     - 19
     -
   * - ``signoff/fine_array.toml``, build and unit tests
     - DRC, LVS, extraction, two codes of the drawn array at three corners
     -
     - about 4
     -

The serial chain of tuning at slow_cold sets the end of the rows: run A
(569 s), its block run (208 s), run B at the predicted coarse 42 (464 s),
run B again at coarse 43 (399 s) and the block run at its swing (154 s), in
all 1,794 s of the 1,817 s. signoff starts the benches in the order of the
locked rows, so startup and coarse take the first six cores and tuning the
last two, which is why the oscillator configuration runs on every core and
the drawn array's configuration before it. Each bench's ``minutes`` is about
twice its longest run here.

A second ``bash .ci/run`` on a fresh clone of commit e09733c, whose block
runs share the array sweep's grid checks and whose benches are otherwise
those of c4e3663, read every figure the same. It took 34 min 38 s of wall
time and 234 CPU-minutes (232.8 user and 0.8 system), with 1,654 s for the
rows and 324 s for the faults. The two runs differ by the load of the other
processes on the machine, not by the work.

The plan's budget was 303 CPU-minutes, and the run of c4e3663 took 256. startup costs
more than its 27 planned minutes, because the seeded tank noise puts a
breakpoint every 10 ps, and tuning more than its 55, because its windows
open at 28 ns rather than 22 ns and slow_cold needs a second run B.
