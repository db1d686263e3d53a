Settling after a kick
=====================

Every oscillator bench except start-up enables the oscillator from its
operating point and kicks the tank with 100 uA for 100 ps. As the swing
builds, the tank's common mode rises by 37 to 55 mV and the mean of the tail
node moves by 25 to 65 mV over the corners. The tail gate (``nbias``) takes
a few millivolts of this through the tail device's gate-drain capacitance,
and the pair nodes of the fine array (``pairp``, ``pairn``) take about 40 mV
through their coupling MIMs. Both then recover through their own bias
networks, and the frequency follows them. The decoder loads the fine word at
8.5 ns, so no settling time below about 10 ns can be read.

Tail filter
-----------

The tail gate is fed from the bias diode through ``R1`` (rppd, 0.5/2 um,
about 1.1 kOhm) and filtered by ``C1`` (cap_cmim, 12 x 12 um, about 0.22 pF)
in ``cells/bias.sch``. The filter only has to suppress noise near 2 f0, so
its corner can sit far above the loop bandwidth. The former filter
(0.5/10 um and 25 x 25 um) recovered with 8.6 ns at tt in the settling bench,
and the present one recovers with 2.6 ns. A shorter resistor was chosen over
a smaller MIM alone, because a smaller MIM takes the same charge from the
tail node on less capacitance and so kicks the tail gate harder. The diode's
own resistance and the tail gate's capacitance are part of the filter, so
still smaller parts gain little.

Running the bench
-----------------

The command bench ``settling`` (``whittlestep/settling.py``) runs one kicked
oscillator at coarse 32, fine 64 for 60 ns through the common oscillator
deck, with trap integration at reltol 1e-3 and a 3 ps step cap. It takes
about 9 CPU-s per simulated ns, so a corner takes 8 to 10 minutes. No row
reads it, and CI does not run it. You run it at every corner with::

    make settling

or at one corner with::

    signoff sim signoff/whittlestep.toml settling --corner tt

It prints the figures below. The log (``command.log`` in the run folder)
also lists every frequency reading against the final value and, for each
saved bias node, its final value, its largest deviation and the time
constant of its recovery.

.. list-table:: Figures of the settling bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``settle_1mhz_ns``
     - Time from the kick after which every reading stays within 1 MHz of the final frequency
   * - ``settle_03mhz_ns``
     - The same within 0.3 MHz
   * - ``settle_01mhz_ns``
     - The same within 0.1 MHz
   * - ``freq_ghz``
     - Final frequency
   * - ``swing_vpp``
     - Smallest whole-cycle differential tank swing in the final window

How the figures are read
------------------------

The frequency is read from the rising zero crossings of the differential
tank voltage in consecutive 2 ns windows from time zero. The final frequency
is the mean over the last 10 ns, which averages the simulator's scatter of
about 10 kHz per window down to a few kHz. That window is refused if its
halves differ by more than 0.1 MHz in frequency or 1% in swing. A settling
time is the start of the first window from which every later reading stays
within its bound, so it is quantised to 2 ns. The bench fails rather than
print a time when a bound is met only inside the final window, or already in
the first window, and when the saved thermometer lines do not hold fine 64
over the settled windows.

Node voltages are averaged over whole tank cycles, so the swing that they
carry does not leak into the mean. After 10 ns the frequency drift is fitted
as the sum of two exponentials with the time constants of ``nbias`` and of
``pairp``, which gives the share of each at 20 and 30 ns. The split fails
when the two time constants are within 20% of each other, as they were with
the former tail filter, and it is printed as not split when a node shows no
decay. Runs before the pair-node loop took the second time constant from
the divider tap, which then recovered with the pair nodes.

Results
-------

All figures come from the schematic (the fine array is not yet extracted in
these benches). The former circuit was run at commit 031bd14, whose bias is
that of 1adf34a, and the present one at commit 471fa43. Trap integration ran
at every corner without a stop.

.. list-table:: Settling after a kick, coarse 32, fine 64 (``signoff sim signoff/whittlestep.toml settling --corner C``, schematic)
   :header-rows: 1

   * - Corner
     - Commit
     - 1 MHz (ns)
     - 0.3 MHz (ns)
     - 0.1 MHz (ns)
     - Frequency (GHz)
     - Swing (Vpp)
     - CPU-s per ns
   * - tt
     - 031bd14
     - 22
     - 32
     - 40
     - 5.8206
     - 1.652
     - 9.5
   * - tt
     - 471fa43
     - 10
     - 18
     - 26
     - 5.8195
     - 1.652
     - 8.7
   * - slow_cold
     - 031bd14
     - 28
     - 38
     - 46
     - 5.9669
     - 1.396
     - 9.3
   * - slow_cold
     - 471fa43
     - 16
     - 28
     - 36
     - 5.9653
     - 1.392
     - 8.2
   * - fast_hot
     - 031bd14
     - 12
     - 22
     - 30
     - 5.7335
     - 1.676
     - 9.0
   * - fast_hot
     - 471fa43
     - 10
     - 12
     - 18
     - 5.7331
     - 1.677
     - 7.9

The CPU time per simulated ns is taken from the ``ngspice: settling.sp took``
line of each run, with other simulations sharing the machine.

.. list-table:: Phase noise at 1 MHz, Leeson estimate (``signoff sim signoff/whittlestep.toml noise --corner C``, schematic)
   :header-rows: 1

   * - Corner
     - 031bd14 (dBc/Hz)
     - 471fa43 (dBc/Hz)
   * - tt
     - -111.86
     - -111.82
   * - slow_cold
     - -111.74
     - -111.67
   * - fast_hot
     - -111.10
     - -111.10

The noise current density of the tank is unchanged at every corner, and the
small changes come from the swing of the short oscillator run. Note that the
estimate is linear at the operating point, so it cannot show noise that the
switching pair folds down from near 2 f0, which is what the tail filter is
there to suppress.

.. list-table:: Start-up at tt, coarse 32, fine 64 (``signoff sim signoff/whittlestep.toml startup --corner tt``, schematic)
   :header-rows: 1

   * - Commit
     - settle_ns
     - swing_vpp
     - idd_ma
   * - 031bd14
     - 30.07
     - 1.435
     - 1.792
   * - 471fa43
     - 12.44
     - 1.463
     - 1.801

Start-up is faster too, because ``nbias`` rises from 0 V at enable through
the same filter: the tank reaches 90% of its swing 10.7 ns after enable,
against 24.3 ns before.

What limits the settling now
----------------------------

With the faster tail filter, the drift that remains follows the pair nodes
of the fine array and their divider tap (``xdco.xfine.pairp``,
``xdco.xfine.pairn`` and ``xdco.xfine.vbias``, in
``spice/fine_array.spice``). Their common mode recovers through the 3 kOhm
resistor of each node and the divider's Thevenin resistance of about
1 kOhm, against the coupling MIM.

.. list-table:: Recovery of the pair nodes and share of the drift at 20 ns (settling bench at 471fa43, schematic)
   :header-rows: 1

   * - Corner
     - Pair-node peak (mV)
     - Pair-node tau (ns)
     - Divider tap tau (ns)
     - Drift at 20 ns from the divider (MHz)
     - From nbias (MHz)
   * - tt
     - +38 to +39
     - 7.9
     - 8.0
     - -0.211
     - -0.009
   * - slow_cold
     - +25 to +26
     - 8.5
     - 8.9
     - -0.634
     - -0.022
   * - fast_hot
     - +28 to +29
     - 6.8
     - 6.8
     - -0.065
     - -0.005

At slow_cold the pair nodes carry 97% of the drift at 20 ns, and the
frequency reaches 0.3 MHz only at 28 ns. From the fitted amplitude, the
pair-node time constant must come down to about 6 ns at slow_cold for
0.3 MHz at 20 ns. A stiffer divider alone does not get there, because the
3 kOhm resistor of each node sets most of the time constant. Smaller
resistors to each pair node as well as a stiffer divider (2 kOhm to each
node and 0.2 kOhm segments recovered with 4.4 ns in the pairbias bench, see
:doc:`failures`) cost about 5 kOhm of differential loss across the tank and
0.67 mA in the divider. A smaller common-mode rise of the tank is the other
way. The pair-node bias is chosen again with the drawn array, and until then
the oscillator benches open their first window where the settling bench
reads 0.3 MHz at every corner.

Extracted array and coupled-gate core
-------------------------------------

With the drawn array extracted, the core's NMOS gates coupled through MIMs
and the pair nodes biased at 5/9 of ``vdd``, the gates first held the drift:
the swing pumps their common mode up by about 70 mV, and through 5 kOhm they
recovered with about 8 ns. A common-mode amplifier that holds the mean of the
gates at the 5/6 tap now brings them back within about 2 ns. The tank's
common mode then rises by about 94 mV as the swing builds, and kicks the pair
nodes by 56, 78 and 31 mV at tt, slow_cold and fast_hot, which recover with
6.6, 7.4 and 5.6 ns and now set the settling time.

.. list-table:: Settling after a kick with the gate amplifier (``signoff sim signoff/whittlestep.toml settling --corner C`` at commit cffe5a4, extracted array, earlier circuit at 1.77 nH)
   :header-rows: 1

   * - Corner
     - 1 MHz (ns)
     - 0.3 MHz (ns)
     - 0.1 MHz (ns)
   * - tt
     - 16
     - 24
     - 32
   * - slow_cold
     - 22
     - 30
     - 38
   * - fast_hot
     - 10
     - 16
     - 22

The settling budget of 20 ns is met at fast_hot only. The tuning bench
prints the offset of a window 20 ns after the kick as ``kick_offset_mhz``
(row ``kick_settling``), and the offset 5 ns after a change of 127 fine codes
as ``fine_offset_mhz`` (row ``fine_code_settling``).

Pair-node loop
--------------

The pair nodes are now biased from a common-mode loop in ``fine_array``
(``scripts/write_arrays.py``) instead of straight from the divider tap. Two
11.4 kOhm rppd resistors sense the mean of ``pairp`` and ``pairn`` at
``sense``. A cascoded NMOS pair with a PMOS mirror compares it with the 5/9
tap (``vbias``) and drives ``pbias``, which feeds each pair node through
1.70 kOhm. Because the amplifier drives ``pbias`` like a current source, the
common-mode error decays with the nodes' common-mode capacitance (the two
2.4 pF coupling MIMs and the array) over the pair's gm, whatever the bias
resistors. The tap now drives only a gate, so it is no longer kicked. The
design follows the gate amplifier in ``cells/core.sch``, with these
differences:

- The bias resistors are 1.70 instead of 1.48 kOhm, so that with the sense
  resistors in parallel the pair nodes see the former 2.95 kOhm
  differentially and the tank keeps its loss.
- Cascodes with their gates on the 7/9 tap hold both input drains at one
  voltage. Without them the loop's offset reached -6.9 mV at slow_cold
  (:doc:`failures`).
- The array has no ``nbias``, so the tail mirrors 12 times a diode fed from
  ``vdd`` through 15 kOhm of rppd. The loop then works inside every bench
  that drives the array alone. The tail carries about 0.4 to 0.8 mA over
  the corners.

While ``en`` is low, the divider's foot and the tail are open, the reference
is opened at its top and the tail gate is held at ``vss`` (the array makes
its own inverse of ``en`` for this), and a PMOS lifts ``pbias`` and with it
the pair nodes to ``vdd``, where the open divider used to leave them. No
path of the loop then conducts, but its devices still leak. The array alone
with ``en`` low draws 11.2 and 704.6 nA at tt and fast_hot, against 10.6 and
667.1 nA without the loop (a 20 ns transient of the array alone with the
extracted core, fine 0 and the tank held at 0.85 ``vdd``, outside the
benches). Most of that is the array's own, and the loop adds 38 nA at
fast_hot (:doc:`failures`).

The sense resistors' thermal noise (5.7 kOhm, about 10 nV/sqrt(Hz)) reaches
the pair nodes' mean inside the loop's bandwidth. At the tt sensitivity of
about -0.11 MHz per mV of pair-node mean (settling bench before the loop,
drift against ``pairp`` from 16 to 24 ns), that is an estimated
-122 dBc/Hz at 1 MHz offset, some 10 dB under the oscillator's own Leeson
estimate. The noise bench does not include this path.

The bench ``pairbias`` (``benches/pairbias.sp``, the array alone with the
extracted core and fine 64) steps the tank's common mode by 10 mV through
50 Ohm and reads the loop's step response. The rows ``pair_loop_ring``,
``pair_loop_time`` and ``pair_loop_offset`` hold it at every corner.

.. list-table:: Step response of the pair-node loop (``signoff sim signoff/whittlestep.toml pairbias --corner C`` at commit 1b1a7c7, extracted core)
   :header-rows: 1

   * - Corner
     - Kick (mV)
     - Time to 1/e (ns)
     - Overshoot
     - Offset from the tap (mV)
     - Mean over ``vdd``
   * - tt
     - 8.32
     - 2.06
     - 0.000
     - -0.71
     - 0.5592
   * - slow_cold
     - 8.49
     - 2.61
     - 0.000
     - -1.44
     - 0.5618
   * - fast_hot
     - 8.16
     - 1.79
     - 0.002
     - +0.62
     - 0.5621

The response overshoots by 0.2% at most, so the loop is well damped. Its
dominant pole is the nodes' common-mode capacitance, and the other poles
(the sense node, the mirror and the cascodes' sources) lie well outside the
loop's bandwidth.

.. list-table:: Settling after a kick, coarse 32, fine 64, before the loop (commit 689b58c) and with it (commit e8d1331), ``signoff sim signoff/whittlestep.toml settling --corner C``, extracted array, 1.56 nH
   :header-rows: 1

   * - Corner
     - Loop
     - 1 MHz (ns)
     - 0.3 MHz (ns)
     - 0.1 MHz (ns)
     - Pair-node peak (mV)
     - Pair-node tau (ns)
     - Frequency (GHz)
   * - tt
     - no
     - 16
     - 24
     - 32
     - +57
     - 6.6
     - 5.7580
   * - tt
     - yes
     - 10
     - 12
     - 16
     - +32
     - 1.9
     - 5.7555
   * - slow_cold
     - no
     - 22
     - 30
     - 38
     - +78
     - 7.4
     - 5.7926
   * - slow_cold
     - yes
     - 10
     - 12
     - 20
     - +55
     - 2.1
     - 5.7900
   * - fast_hot
     - no
     - 10
     - 16
     - 22
     - +32
     - 5.6
     - 5.7271
   * - fast_hot
     - yes
     - 10
     - 12
     - 12
     - +14 and +23
     - 1.3 and 1.6
     - 5.7247

With the loop the frequency is within 0.3 MHz of its final value 12 ns
after the kick at every corner. The readings before 10 ns hold the growing
swing and the decoder's load of the fine word at 8.5 ns, so the bench
cannot show a shorter time. The pair nodes are within 0.1 mV of their final
value from 14 ns at every corner. At slow_cold the frequency still moves by
-0.25 to -0.29 MHz from 14 to 18 ns and reaches 0.1 MHz only at 20 ns.
None of the saved nodes follows it (``tail`` and the buffer gates are
within 0.4 mV from 14 ns), so it belongs to a node that the bench does not
save. At fast_hot the largest deviation of ``pairn`` falls in the first
window, which holds the kick itself, so the two pair nodes read apart.

The loop lowers the final frequency by 2.4 to 2.6 MHz at every corner. The
array alone reads 0.44 fF more at code 0 (122.75 against 122.31 fF,
``signoff sim signoff/fine_array.toml array_step --corner tt``), which is
the sense resistors' capacitance to the substrate, about 1.1 fF on each
pair node seen through the coupling MIM. The unit step is unchanged
(46.85 against 46.87 aF), and so are the start-up margins.

.. list-table:: Operating point before the loop (commit 689b58c) and with it (commit f7ad921), ``signoff sim signoff/whittlestep.toml oppoint --corner C``, core schematic, extracted array
   :header-rows: 1

   * - Corner
     - Loop
     - Start-up margin, coarse 0 / 63
     - Rp, coarse 0 / 63 (Ohm)
     - Resonance at the DC point, coarse 0 / 63 (GHz)
   * - tt
     - no
     - 2.414 / 2.114
     - 355.7 / 311.5
     - 6.2272 / 5.3579
   * - tt
     - yes
     - 2.414 / 2.114
     - 355.7 / 311.5
     - 6.2238 / 5.3557
   * - slow_cold
     - no
     - 2.481 / 2.025
     - 375.3 / 306.4
     - 6.2355 / 5.2998
   * - slow_cold
     - yes
     - 2.481 / 2.025
     - 375.3 / 306.3
     - 6.2321 / 5.2977

The tuning bench at slow_cold on the loop reads ``kick_offset_mhz`` 0.054
and ``fine_offset_mhz`` 0.002 (``signoff sim signoff/whittlestep.toml
tuning --corner slow_cold`` at commit f7ad921), against 0.746 MHz for
``kick_offset_mhz`` in the CI run before the loop. tt and fast_hot were not
run with the tuning bench.

The final loop (commit 1b1a7c7, reference opened at its top) was run again
at slow_cold only. It reads 10, 18 and 20 ns to 1, 0.3 and 0.1 MHz, with the
pair nodes kicked by +56 mV and recovering with 2.0 to 2.2 ns. The pair
nodes behave as at e8d1331, but the unexplained drift at 16 ns reads
-0.307 MHz against -0.290 MHz, just outside 0.3 MHz, so the 15 ns target is
missed there by that window alone.
