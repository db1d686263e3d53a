Design failures
===============

Each failure met while building whittlestep, with its cause and its fix.

Fine step with the wrong sign
-----------------------------

With device A's well on ``thb`` and B's gate on ``thd``, as in the thesis, the
map read -17 to -39 aF per node on the minimum device. The inversion
capacitance of B exceeds the accumulation capacitance of A at 5.8 GHz and tank
swing in this kit. The two inverter outputs were swapped, and the step is now
positive over the whole map (0.65 to 1.1 times ``vdd``).

Fine step too small with the pair nodes at vdd
----------------------------------------------

With the pair nodes tied to ``vdd`` through rppd the unit gave 159 to 185 kHz,
under the 215 kHz floor at every corner, and the minimum device gave about
100 kHz. The pair nodes are now biased at 7/9 of ``vdd`` from an rppd divider
and the devices are 0.3/0.13 um (``make unit-map``).

Array supply disconnected by ngspice
------------------------------------

The first whole-array runs showed no fine step at all (51.251 fF at code 0 and
51.253 fF at code 127). ngspice leaves a subcircuit port unconnected when its
name is also a parameter (``vdd``, which every corner file sets) and it comes
after about the hundredth port. The array's ``vdd`` port was the 130th, so the
drivers and the divider floated at 0 V. The supplies now come first in the
``fine_array`` port list. A deck with 100 plain ports and ``.param vdd`` shows
the fault in under a second (``vdd#branch`` reads 0).

False DNL from the time grid
----------------------------

The known-answer test of the array bench read 0.44 LSB on an array of ideal
equal units. The thermometer edges started 17.2 ps into each slot, off the
2 ps grid, so each breakpoint shifted the grid of the following window by a
different amount. A first slot with no edge also read 0.05 LSB apart from the
rest. The edges now sit on the grid, a tick source puts the same breakpoints
in every slot, and a run-in slot takes the start of the drive. The ideal array
now reads 6e-5 LSB.

Start-up bench past the run limit
---------------------------------

The first start-up run (130 ns at a 3 ps step) had not finished after signoff's
30 minutes. The tank noise source drew a new value every 2 ps, and every value
is a breakpoint. The noise now changes every 10 ps at the same density, and the
benches are shorter (see :doc:`cpu`).

Start-up from one kick
----------------------

A 10 uA, 100 ps kick at enable decayed to 1 nV before the bias was up, and the
tank reached full swing only 25 ns later. The benches inject a seeded gaussian
current at the tank's thermal noise density from enable onward instead.

Core without headroom
---------------------

The first core (NMOS 12/0.35 um, PMOS 24/0.35 um) took only 0.43 mA at tt,
because the stack of both gates left 40 mV for the tail, and gm_n + gm_p was
3.3 mS. The pairs are now 32/0.35 um and 64/0.25 um, which give 1.0 mA and
9.3 mS at tt and 6.0 mS at slow_cold.

Schematic netlists without a subcircuit
---------------------------------------

The first ``make netlists`` wrote every cell with its ``.subckt`` line
commented out, because xschem 3.4.7 reads ``top_is_subckt`` and not
``top_subckt``. The Makefile now sets ``top_is_subckt``.

Decoder output vector too wide for d_cosim
------------------------------------------

A single 127-bit output did not build, because the shim of ``ngspice vlnggen``
reads each bit with an integer shift and has no case for words over 64 bits.
The wrapper now has eight outputs of 16 and 15 bits, whose order the build
checks.

Parameter substituted into a node name
--------------------------------------

A behavioural fixture that read ``v(vdd)`` inside a subcircuit failed with a
singular matrix at node ``{vdd}``, since ngspice replaced the node name by the
parameter. The fixture now divides by the supply value.

Divider swing at slow_cold
--------------------------

At slow_cold the first buffer passed 0.24 to 0.30 Vpp to the divider against
the 0.4 Vpp of the specification. Its first stage was an inverter self-biased
through rppd, whose current hung on the threshold sum: Vtn + |Vtp| is 0.86 V
of the 1.08 V supply there, so it drew 12 uA and had a gain of 0.32 at
5.9 GHz. The buffer is now one inverter whose NMOS and PMOS gates are coupled
to the tank through their own MIMs and biased apart. The PMOS gate comes from
a mirror leg on ``nbias``, so the stage draws 100 uA set by ``iref`` at every
corner, and the NMOS gate self-biases from the output through 20 kOhm. The
buffer alone at a 1.4 Vpp tank now gives 1.16, 1.20 and 1.28 Vpp at tt,
slow_cold and fast_hot (``signoff sim ... buffer``, schematic).

Buffer current below its mirror
-------------------------------

The plain mirror of the buffer gave a stage current of 83, 62 and 103 uA at
tt, slow_cold and fast_hot against the 100 uA meant (DC operating point). Two errors added up.
The quarter-size leg (1/0.5 um) sank only 87, 81 and 93% of its share of
``iref`` against the 4/0.5 um bias diode, from narrow width. The drain of MP
sat at the NMOS gate voltage, 0.35 V above the diode's drain at slow_cold and
0.12 V below it at fast_hot, so no fixed drain voltage in the reference leg
can match it at every corner. Longer PMOS channels (0.2 to 0.5 um at the
same density) raised slow_cold by only 7 uA and cost up to 0.4 Vpp of
buffer swing, so they were not taken. A leg made of four copies of the bias diode in series, with a replica bias
that holds the drain of the reference PMOS at the output's DC level, gave
97.5, 90.7 and 100.8 uA on the buffer bench at the three corners. Its first
loop started at fast_hot only, until a start device gated by ``nbias`` and a
bleed of about 7 uA on each pair load were added. In the full CI run of that
buffer (with the stiffer pair-node bias below) the start-up bench refused its
final window at every corner: the divider envelope still moved by 1.67% and
1.41% over 50 to 70 ns at tt and fast_hot, and the tank envelope by 1.07% at
slow_cold. The replica buffer was not taken, and the plain mirror stays in
the circuit (``signoff/pending``, ``buffer_current``).

Stiffer pair-node bias and longer tuning holds
----------------------------------------------

A divider of nine 0.2 kOhm segments (0.67 mA) and 2 kOhm to each pair node
made the pair nodes recover from a common-mode step with 4.4 ns instead of
8.2 ns (pairbias bench, tt, schematic) and put about 5 kOhm of differential
loss across the tank. A step of all 127 codes moves the pair-node bias by
about 2.7 mV (array alone at tt). The tuning frequency still drifted with a
time constant near 9 ns after the kick and after large code changes, at
about 50 kHz per ns at 28 ns at tt, because the tail-gate filter and the
buffer bias also settle from the swing. The tuning bench was given its first
window at 40 ns and holds of 16 ns after fine changes of more than 16 codes
and after the MSB step.

In the full CI run of that variant every tuning run was still refused. At tt
coarse 32 fine 0 moved by +49.6 kHz while the trend there was about -10 kHz
per ns, and at slow_cold and fast_hot 4 and 2 of the 8 middle windows moved
by 33 to 202 kHz. The frequency of a 1.5 ns half window scatters by 8 to
16 kHz (one sigma) on the simulator's time grid at a fixed code, so the
difference of two halves reaches the 31 kHz bound by chance. The bias was not
taken. A reading whose bound sits well above that scatter, for example a fit
over every cycle of a longer window, must come first (``signoff/pending``).

Coarse visits measured before the plates settle
-----------------------------------------------

In the first full ``signoff run`` the tuning bench measured each coarse code
2 to 5 ns after the code changed. A cell that turned on discharged its plates
from ``vdd`` through the 120 kOhm pull-ups, and its switch conducted only once
they were low, so the capacitance lagged the code by several nanoseconds and
the half-on switch loaded the tank. At slow_cold coarse 32 read 71 MHz above
coarse 31. Each plate now has a minimum NMOS pull-down gated with the switch,
so an on plate is driven low at once. A cell reaches its on capacitance
within two tank periods at every corner and crossing (``coarse_on_ns`` 0.34 ns,
``signoff sim ... coarse_cell``, schematic), and the rows
``coarse_on_settling`` and ``coarse_off_settling`` hold it.

Fine DAC swing run too short at slow_cold
-----------------------------------------

The finedac bench took the tank swing 12 ns after a cold start, when the tank
at slow_cold had reached only 0.73 of its 1.45 Vpp, and at fine 0 because the
decoder had not loaded the word yet. The swing run now starts with en high
from the operating point and a kicked tank, loads fine 64 on the third clock
edge (8.5 ns), and is refused unless the line levels hold fine 64 and the
envelope moves by less than 1% across the window from 14 to 17 ns.

Last fine code
--------------

With mismatch off, the array reads its largest DNL at code 127 at every
corner run so far (0.049 LSB at tt, 0.264 LSB at slow_cold), while the ideal
array of the known-answer test reads under 1e-4 LSB there. Short array runs
at tt ruled out the end of the transient: a run-out slot after code 127
changed nothing, and codes 127 down to 122 still read the step into the
all-on state 3.4% high. A 128th unit held on beside the array gives the same
excess, and one held off does not, so the extra capacitance belongs to the
state in which every unit is on. The device-level cause is not found, and
the row ``fine_dnl`` keeps the figure.

Oscillator readings refused while the pair-node bias recovers
-------------------------------------------------------------

Once every reading refused a window whose frequency moved by more than a
tenth of a fine step between its halves (31 kHz), the benches at tt were
refused up to about 28 ns after a kicked start, and to 33 ns at slow_cold.
As the oscillation builds, the tank common mode rises by about 50 mV, the
AC-coupled pair nodes follow it, and their bias recovers through 3 kOhm with
about 9.4 ns on the schematic. The frequency moves by about 0.25 MHz per mV of
pair-node bias. The oscillator benches that judge frequency opened their
first window at 32 ns. A tuning schedule from 60 ns was tried and not
taken (see the next entry). The finedac and noise benches need only the swing and a
drive frequency, so they open theirs at 14 ns with a 1 MHz bound. A pair bias
that recovers faster, or a smaller common-mode step at start, is the design
fix and is not made yet.

Tuning windows inside the start-up tail
---------------------------------------

Long records of the whole oscillator (schematic, one run of 80 to 100 ns at
each corner, kicked at coarse 34 fine 0 with fine 127 loaded at 44.5 ns,
and at coarse 31 fine 127 with the MSB step and fine 0 at 44.5 ns; these
were development decks built on ``whittlestep.oscillator.deck``, not a
committed bench) showed where the drift of the tuning windows comes from:

- After the kick the frequency at a fixed code settles with about 10 ns for
  60 ns. At tt it still moves by 0.43 MHz from 30 to 60 ns, and a 3 ns
  window's halves differ by 50 to 100 kHz at 32 ns, where the first window
  opened.
- A change of 127 fine codes settles within about 3 ns at every corner.
- The MSB step settles with 2 to 4 ns and needs about 12 ns to come within
  the bound. Its frequency is 5.3 MHz from the final value 2.5 ns after the
  step at tt. The cells that turn off raise their plates through the
  pull-ups, so they settle more slowly than the cell bench's
  ``coarse_off_settling`` suggests.
- At a settled code the halves of a window differ by 8 to 10 kHz (one
  sigma) with tails to 60 kHz. The crossings show steps of about 10 fs in
  phase spread over 1 ns, not white jitter, so a least-squares fit over
  every crossing cuts this only a little (30 to 23 windows in 1,272 above
  31 kHz at 3 ns, 13 in 1,240 at 4 ns). A time grid held near 2 ps by a
  large ``trtol`` left the same steps and saved no CPU time.

The holds after large fine changes were therefore not the cause of the
refusals. A fall of 127 codes is slower than a rise: in the first tuning
runs with the schedule below (``signoff sim ... tuning``, schematic), coarse
31 fine 0 read 5 ns after fine 127 moved by +54.9, +60.0 and +34.8 kHz at
tt, slow_cold and fast_hot, so the tried MSB run visited fine 0 before fine
127, and its only fall of 127 codes came with the MSB step and its longer
hold. The tried visit runs opened their first window at 60 ns, held 1 ns
after a one-code fine change, 5 ns after a larger one, 5 ns after a coarse
change that turns no cell off, 9 ns after one that turns cells off and 13 ns
after one that turns more than 16 off, and read 4 ns windows, with the frequency fitted to every zero crossing. The MSB
run went beside the search, because the search and the visits after it were
the serial tail of the last full run.

With that schedule (``signoff sim signoff/whittlestep.toml tuning`` at each
corner, schematic, commits c3185b2 and a7a5bba) every window at tt was read:
a fine step of 331 kHz at coarse 33, an overlap of 3.09 there and 3.12 at the
MSB step. slow_cold and fast_hot were still refused in 2 of their 8 middle
windows and in one MSB window each:

- slow_cold: coarse 42 fine 0 moved by +41.4 kHz 9 ns after coarse 43 to 42
  turned one cell off, coarse 42 fine 64 by +33.4 kHz 1 ns after a one-code
  change that followed a 47-code change, and coarse 31 fine 0 by +63.4 kHz
  in the first window at 60 ns, still in the start-up tail.
- fast_hot: coarse 27 fine 0 moved by -38.0 kHz 5 ns after coarse 25 to 27,
  coarse 26 fine 16 by -36.8 kHz 1 ns after a one-code change, and coarse 31
  fine 127 by +65.6 kHz 5 ns after a 127-code rise.

Four of the six refusals sit after coarse changes, after a 127-code rise or
in the start-up tail, where the long records show a real drift. The two
after one-code changes may be drift left from the change before or the
scatter of the reading, which reached 50 kHz at 4 ns in the long records.
Holds long enough for every corner would make the tuning runs the tail of
CI again, so the fix belongs in the circuit: plate pull-ups that leave no
tail when a cell turns off, and biases that settle from the swing within a
few nanoseconds (``signoff/pending``).

The full ``.ci/run`` of that schedule (fresh clone of commit 47d99fe, empty
``HOME``) met ``fine_step`` (338.85 kHz) and ``main_typical`` (331.43 kHz) at
tt and read the same refusals at slow_cold and fast_hot, but took 7,603 s,
past the 120 minutes that CI allows. The schedule, the fitted frequency and
their tests were therefore taken out again, and the tuning bench is the one
of the last landing.

Breakpoints inside a measurement window
---------------------------------------

Every source corner is a breakpoint, and each one shifts the simulated tank
phase by about 10 fs. With a 250 MHz reference clock running through a 3 ns
window, its halves differed by up to 150 kHz and the settled-window check
failed at random. The benches now clock the decoder only where it loads a
word, and no source changes inside a window.

Start-up frequency under tank noise
-----------------------------------

The start-up bench carries a seeded tank noise current, which moves the
frequency of a 3 ns half-window by tens of kHz, so its settled window was
refused on frequency 75 ns after enable. Its frequency is now read without
the drift bound, since it judges no row, and the envelope bound stands.

Drawn array step half of the schematic's
----------------------------------------

The first drawn array reads a unit step of 25.8 aF at the tank against
49.4 aF on the schematic at tt, and 21.5 and 30.1 aF at slow_cold and
fast_hot (``signoff run signoff/fine_array.toml``, extracted), under the
32.8 aF floor of the row ``array_unit_step``. Short runs of the array alone
at tt split the loss. Extraction puts about 158 fF of wiring on each pair
node against the 15 fF estimated, 80 fF of it to the ``thb`` tracks, so the
coupling MIM's divider and the pair-node swing fall (0.68 against 0.74 Vpp),
which costs about 8 aF. The larger share, about 16 aF, comes from
``pre_layout=0`` on the extracted devices: the kit's model then shortens the
gate overlap and moves the charge length offset, on the assumption that the
extraction supplies the rest, but the part that it removes depends on bias
and the extracted wiring does not. The same netlist with ``pre_layout=1``
reads 41.0 aF. The shift of the pair-node bias when every unit switches moves
the step by under 1 aF.

A second attempt widened the pair devices to 0.35/0.13 um, moved the pair
bias to 5/9 of ``vdd``, where the extracted step peaks, and grew the coupling
MIM to 50 um square. The row was met (49.7, 36.4 and 58.5 aF), but the pair
nodes then recovered with 23 ns instead of 8 ns, and the oscillator did not
start at slow_cold, coarse 63 (start-up margin 0.98 with 367 Ohm of tank,
``oppoint`` on the extracted array at 1.77 nH). Coarse 0 ran at only 5.65 to
5.94 GHz over the corners there, so the inductance would have to fall to
about 1.5 nH, which lowers the tank resistance further. A 40 um MIM read
46.5, 34.0 and 54.0 aF. The change was not taken, and the row stays open
until the core and the pair bias have room for it.

Drawn array shorts and rules
----------------------------

The first drawings shorted ``vdd`` to ``vss`` through the poly join of the
dummy units, placed the right-hand straps inside the last dummy column, and
joined ``pairp`` to ``pairn`` where a dummy B row shared the track offset of
its neighbour, so its gate head met the neighbour's poly. Generated devices
with one gate contact are not centred on their channel, so the script now
places them by their channel centre. Taps and small pads were moved and
grown for the pSD, contact and minimum-area rules.

Coarse range at a crossing
--------------------------

At ss, 1.08 V and -20 C with bcs passives, coarse 63 fine 127 runs at
5.712 GHz, above the 5.626 GHz that the range must reach
(``make crossings``, schematic). The bcs MIM lowers the tank capacitance
while the slow transistors do not make up for it. The range across every
crossing is 6.097 to 5.712 GHz against the ratio of 1.062 needed, so the
coarse range itself must grow. It is recorded in :doc:`crossings` and not
mended yet.

Core tail in triode at slow_cold
--------------------------------

The first operating-point bench read the tail's Vds below its Vdsat at tt and
slow_cold (-0.077 and -0.128 V at coarse 0) and a start-up margin of 1.57 at
coarse 0 and 1.13 at coarse 63 at slow_cold. With every gate of the pairs on
the tank, the tail node is ``vdd`` less the PMOS Vsg and the NMOS Vgs, and at
slow_cold that stack left 32 mV at rest and only 0.38 mA in the core.

In the first attempt, sweeps of the core alone at slow_cold with pairs two to
three times wider, channels from 0.13 to 0.5 um, a tail up to six times wider
and the PMOS well 0.2 to 0.4 V below ``vdd`` gave at most 0.35 to 0.6 mA with
the tail in saturation and a margin of 1.3 to 1.5.

The second attempt used the core alone with an ideal tank whose capacitance
and loss were fitted to the whole oscillator at slow_cold (development runs).
The first core drew 0.38 mA at rest there, with its pairs already near weak
inversion (gm/Id of 13 to 15 /V), so pairs that carry 1.5 mA inside the same
stack would need about four times the gate area, far more than the roughly 20 fF that the coarse range can spare at
either end. The stack was therefore broken at the NMOS gates, which are now
coupled to the tank through MIMs and biased through rppd, so the tail node
sits one NMOS Vgs below that bias. The other levers were then read in that
core:

.. list-table::
   :header-rows: 1

   * - Change (slow_cold, coarse 63, ideal tank)
     - Margin
     - Tail headroom (V)
     - Result
   * - Coupled gates at 0.6 to 0.8 V, first pairs and tail
     - 1.5 to 1.75
     - -0.11 to -0.04
     - The tail's Vdsat stays at 0.22 V
   * - Tail and diode four times wider, NMOS 0.35 or 0.18 um long
     - 1.6 to 2.1
     - 0.00 to 0.06
     - Vdsat 0.15 V
   * - Tail ratio 20 or 25
     - 2.1 to 2.5
     - -0.04 to 0.02
     - The PMOS Vsg grows with the current and pulls the tank common mode down
   * - PMOS 128 um wide
     - 1.9 to 2.2
     - 0.05 to 0.10
     - Coarse 63 falls about 10% in frequency
   * - Gate bias of 0.95 V
     - 1.4
     - 0.04
     - The NMOS pair enters triode and lowers the tank resistance

With NMOS 32/0.13 um, PMOS 96/0.2 um, a tail of 240/0.5 um and the gates at
5/6 of ``vdd``, the whole oscillator reads the following (``signoff sim ...
oppoint``, schematic, 1.77 nH).

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up margin, coarse 0 / 63
     - Tail headroom, coarse 0 / 63 (V)
     - Coarse 0 / 63 (GHz)
   * - tt
     - 2.89 / 2.41
     - 0.139 / 0.176
     - 6.231 / 5.351
   * - slow_cold
     - 3.01 / 2.34
     - 0.042 / 0.082
     - 6.318 / 5.337
   * - fast_hot
     - 2.73 / 2.39
     - 0.249 / 0.277
     - 6.148 / 5.366

The gate bias leaves the tail about 40 mV of headroom at slow_cold, coarse 0,
where the swing is largest. A gate bias above 5/6 of ``vdd`` gives more
headroom but puts the NMOS pair into triode, whose output conductance lowers
the tank resistance faster than the margin gains. The wider bias diode also
lowers the buffers' current by four, since they mirror ``nbias``, and the
divider swing in that run fell from 1.06 to 1.70 Vpp over the corners to
0.90 to 1.06 Vpp with the buffer of that time.

This core is not in the circuit yet. Coupled NMOS gates change the core of
the plan, which needs the same review as the plan, and the buffer's replica
mirror must be scaled to the wider bias diode first. The tuning, finedac,
noise and startup benches were not run on it beyond startup at tt (24.8 ns,
2.39 mA, 0.945 Vpp).

Points per period rounded up on a fixed grid
--------------------------------------------

``measure.fundamental`` resampled each window at ``ceil(period / step)``
points. On a fixed grid the ratio is a whole number plus rounding noise, so
the count flipped between 43 and 44 from window to window at 4 ps and read
about 0.30 LSB of false DNL. An earlier rejection of the fixed grid rested
on this slip. The count is now rounded down within 1e-9 of a whole number
(``test_fundamental_on_a_fixed_grid_takes_whole_points_per_period``, whose
sine spreads by 1.9e-3 over 60 windows with the old count), and the array
sweep runs on the fixed 4 ps grid.

Ideal array fixture read low on the fixed grid
----------------------------------------------

The known-answer fixture of the array bench was a B source whose current is
``C * ddt(v)``. Its derivative lags by about one and a half time steps, so
on the 4 ps grid it read 0.975 of its capacitance, and the ideal array's
step came out at 48.76 aF instead of 50 aF, outside the 1% bound. A device
capacitor on the same grid reads 1.0018 of its value. The fixture is now a
linear capacitor whose far plate follows the tank scaled by the line, with
its current mirrored into the other node, and the ideal array reads its step
at 50.09 aF with a DNL of 1e-9.

Kicked oscillator held by the tail gate
---------------------------------------

After a kick the tank's common mode and the tail node move as the swing
builds, and ``nbias`` took a few millivolts through the tail device and
recovered through the 5.2 kOhm and 0.94 pF of the bias filter with about
8.6 ns at tt. The frequency followed it and reached 0.3 MHz of its final
value only after 32, 38 and 22 ns at tt, slow_cold and fast_hot
(``make settling``, schematic). The filter is now 0.5/2 um of rppd and a
12 x 12 um MIM, which recover with about 2.6 ns, and the kick reaches
0.3 MHz after 18, 28 and 12 ns. At slow_cold the pair nodes of the fine
array and their divider tap now hold the drift, with 8.5 to 8.9 ns, so the
oscillator benches open their first tuning window at 28 ns
(:doc:`settling`).

Code nearest 5.8 GHz predicted one code off
-------------------------------------------

The tuning bench predicts the coarse code nearest 5.8 GHz from its reading
at coarse 32, fine 0, moving the tank capacitance by the bank's and the
array's differences from their block runs. At slow_cold it predicted coarse
42 (5.80156 GHz), but run B read 5.81125 GHz there, and the bank's step
placed coarse 43 at 5.79558 GHz, which is nearer (``signoff sim
signoff/whittlestep.toml tuning --corner slow_cold``, schematic). The
bank's step and the array read the same within 0.2 fF at the swings of both
runs, and
the windows open where the kicked frequency has settled within 0.3 MHz, so
the tank itself holds about 1.4 fF more between coarse 32 and 42 than the
blocks show, about 0.6 coarse LSB. Over those codes the swing falls from
1.39 to 1.32 Vpp, and the core's large-signal capacitance, which no block
run holds, follows the swing. Run B is now made once more at the neighbour
that its own reading places nearer with run A's bank steps, and the bench
still fails unless the code of its last run B is the nearest with the blocks
at that run's swing. ``prediction_miss`` prints how far
the prediction was off. The model's prediction of the same code will need
the core's capacitance over swing.

Pair nodes kicked by the thermometer lines
------------------------------------------

On the first drawn array every ``thb`` track coupled about 0.45 fF onto each
pair node and every ``thd`` wire about 0.2 fF. When the units switched, the
difference pulled both pair nodes down by 30 to 40 mV for 127 codes, and the
units on the outer tracks of a bundle (rows 0 and 7), which ran 0.63 um from
the pair-node via stacks, pulled three times harder. A sweep of two-period
slots read the kick of each switch as a DNL of -0.77 LSB and a four-code
pattern (extracted, tt). The pair-node lines are now on Metal2 with no via
stack beside the tracks, the tracks on Metal4, and the B-block wires of the
active rows clear of every track. A ``thd`` wire beside each pair-node line in
every unit then matches the remaining ``thb`` pull, with its length fitted
per row and edge column to the extraction. The kick is now 0.1 mV or less and
every unit's net coupling within 0.02 fF of the others
(``python3 -m whittlestep.pair_coupling`` on the extraction of
``signoff run -j 2 signoff/fine_array.toml``). The balance wires add about
30 fF to each pair node, so the wiring stays near 160 to 175 fF, twice its
budget.

Array step read in slots after a code change
--------------------------------------------

The ``array_step`` bench switched one array from code 0 to code 127 in
six-period slots, so its code-127 reading came a few periods after all 127
units had kicked the pair nodes, and read about 4% high on the first drawn
array. The bench now holds one copy of the array at each code from time zero
on one grid, as the tuning bench's block run does, and reads after a 12 ns
run-in.

Coarse turn-off tail
--------------------

In the whole oscillator the cells that turn off at the MSB step left the
frequency 5.3 MHz from its final value 2.5 ns after the step and needed
about 12 ns to come within 0.3 MHz, while the cell bench read 0.17 ns. The
off plates start at 0 V and rise to ``vdd`` through the 120 kOhm keepers,
a time constant of about 1.5 ns with the MIM and the plate's junctions, and
the cell bench judges only 10% of one cell's step. The bank bench, with the
31 and 32 cells of the MSB step switching together, read the capacitance
2.9 and 3.3 aF from its final value 10 ns after the edge (tt, schematic),
at the bound of 3 aF. Each bit's driver now sends a short pulse on
``pullup`` when its cells turn off, and a minimum PMOS in each cell lifts
its plate to ``vdd`` within the pulse. The same bench now reads 0.01 aF at
tt and 0.34 aF at slow_cold.

Pull-up pulse that ended on an RC tail
--------------------------------------

The first pulse generator fed the RC-delayed ``sel`` to one inverter and
then to the NAND gate. As the RC node crept on towards its rail, the NAND
output crept up behind it, so the cells' pull-up PMOS devices stayed weakly
on for nanoseconds. The bank still sat 2.3 aF from its final value 10 ns
after the edge, and the error fell with 2.7 ns, the time constant of the
delay (tt, schematic). Three inverters now square the delayed edge, and the
pulse was shortened to about 1 ns at tt.

Off-state held up by the keepers
--------------------------------

The on/off ratio of a cell was 2.92 at tt against 3. The 0.5 x 40 um rhigh
keeper puts about 2 fF of parasitic capacitance on each plate, against
1.3 fF from the switch and the pull-down together, and an ideal 120 kOhm
resistor in its place read 1.10 fF off instead of 2.16 fF from one tank
node. Because the pulse now lifts the plates, the keepers only have to hold
them, and they are 0.5 x 25 um (about 75 kOhm). The ratio is 3.21 at tt on
the bank bench, at the cost of more loss at code 0 (5.3 kOhm across the
tank at tt against 8.8 kOhm).

Buffer current after the bias diode grew
----------------------------------------

With the bias diode at 16/0.5 um and the buffers' mirror leg at 4/0.5 um,
so that leg and diode share a finger width, the first stage drew 98.6, 74.8
and 121.3 uA at tt, slow_cold and fast_hot against 80 to 120 uA
(``signoff sim ... buffer``, schematic). The drain of ``MP`` sits at the
NMOS gate level and the drain of its reference ``MD`` at ``pbias``, and the
difference changes sign over the corners. Both PMOS devices were lengthened
to 0.26 um at the same W/L, which gave 83.4 to 115.5 uA; a longer channel of
0.5 um gained nothing more. The leg's enable switch then cost about 4%, and
a PMOS ratio of 4.1 puts the stage at 100.7, 82.9 and 116.9 uA.

Standby current through the bias pull-downs
-------------------------------------------

With the enable pull-down of ``bias`` on ``nbias`` alone, ``iref`` still
flowed through ``R1`` into that pull-down, which held ``nbias`` near 14 mV.
The tail and the buffers' mirror legs then conducted, and each buffer's
PMOS mirrored its leg's leakage about five times into its NMOS gate
pull-down. Bias, core and buffers drew 4.4 uA from ``vdd`` at fast_hot with
``en`` low (a transient of these cells alone). A second pull-down on the
diode brought ``nbias`` to the millivolt range, but then ``iref`` alone had
to charge 3 pF of tail gate and reference node after enable. The bias now
leaves ``nbias`` up, the core's NMOS gates fall to ``vss`` with their
divider open, and each buffer opens its mirror leg and lifts ``pbias``. The
same cells draw 0.0036, 0.00003 and 0.25 uA at tt, slow_cold and fast_hot.

Later start at slow_cold
------------------------

With the NMOS gates at ``vss`` while ``en`` is low, the tank sits near
``vdd`` and each coupling MIM holds about 1.1 V. After enable the MIMs must
move to about -0.4 V through the 5 kOhm gate resistors, while the tank's
common mode can fall only through an NMOS pair that is barely on. The tank
starts to grow about 14 ns after enable at tt and 27 ns at slow_cold, and
the start-up bench of 45 ns refused its final window at slow_cold, whose
envelope still fell by 1.3%. The bench now runs 60 ns and reads 16.9 and
30.2 ns of settling at tt and slow_cold (``signoff sim ... startup``,
schematic core, extracted array). Gates held at ``vdd`` instead started
about 6 ns sooner on a linear stand-in tank, but then the tail alone blocks
the pair, and it leaked 3.8 uA at fast_hot. A short pulse after enable
that ties the gates to a stiff tap is the fix not yet tried.

Kicked frequency drift from the NMOS gates
------------------------------------------

Kicked from its operating point at tt, coarse 0, the oscillator with the
coupled-gate core drifted from 5.7614 GHz at 4 ns to 5.7747 GHz at 19 ns,
still rising by about 0.4 MHz per ns, and the ``coarse`` bench refused its
first window (+810 kHz over 14 to 17 ns). A 20 ns copy of that run with the
core's nodes saved shows the cause: the swing pumps the common mode of the
NMOS gates up by about 70 mV through their nonlinear gate capacitance, and
the gates and the divider tap recover through the gate resistors with
about 8 ns, at about 0.26 MHz per mV. The tank's common mode and ``nbias``
hold still. A 2 pF MIM on the tap with 4.5 kOhm gate resistors and 0.73 pF
MIMs (coupling 0.90 at fast_hot) did not shorten it, because the tap itself
then charged from the pumped gates. The core is kept with 5 kOhm and
0.94 pF, and the drift stands against the 20 ns settling budget and the
windows of the kicked benches. A gate bias that settles within a few
nanoseconds, or a pumped shift that the bias already holds at the
operating point, must come before the kicked benches can read this core.

Swept DNL that is no settled error
----------------------------------

With the pair-node kick balanced to 0.1 mV, the finedac sweep of the
extracted array at tt still reads a DNL of 1.00 LSB at its first step and
0.45 to 0.49 LSB on the units of row 3 right of the centre, the same
spatial pattern as the first drawn array. One copy per code held from time
zero reads the steps of codes 0 to 8 within 0.04 aF of each other, so the
sweep's two-period slots read a transient. Each ``thb`` line carries about
45 fF of extracted wiring behind a minimum inverter, a time constant near a
third of a nanosecond, most of it to the neighbouring tracks of other
units. Codes 0 to 12 swept on the same grid read steps of -0.1 to 71 aF with
two-period slots and 47.5 to 49.6 aF with eight-period slots (extracted, tt,
1.438 Vpp at 5.459 GHz), so the transient lasts well under a nanosecond and
is no pair-node recovery (6.5 ns). A switching track couples a glitch onto
its neighbours, whose B devices respond by their own state, which fits a
pattern that follows both place and code. Wider track spacing or a stronger
first inverter would shorten it. The row ``fine_dnl`` fails on the extracted
array until then.

them, and they were cut to 0.5 x 25 um (about 75 kOhm), which read a ratio
of 3.21 at tt on the bank bench.

On/off ratio at the slow-bcs crossing
-------------------------------------

With 0.5 x 25 um keepers the bank read an on/off ratio of 2.96 at ss,
1.08 V, -20 C with bcs passives, and 3.02 at fast_hot, because the bcs MIM
shrinks against the plate's junctions (bank bench at the crossing,
schematic). The keepers are now 0.5 x 20 um (about 60 kOhm) and the MIMs
1.98 x 1.98 um, which keep the LSB at 2.17 fF at tt and raise the ratio to
3.35 at tt. The cost is more loss at code 0: 4.1 kOhm across the tank at
tt, against 8.8 kOhm with the first keepers.

Bit driver held low by the keepers
----------------------------------

At ss, 1.08 V, -20 C with bcs resistors every bank copy that turned bits
off read the capacitance of code 63 from 1.4 ns on (bank bench at the
crossing, schematic). When a bit turns off, its driver raises ``sel``
through the keepers of all its cells into plates that the pull-downs hold
at 0 V until ``sel`` crosses the cells' own inverters. With 60 kOhm keepers
the driver's PMOS lost that contest and ``sel`` stopped at 0.46 V, so the
pull-downs stayed on and the ``pullup`` pulse never ended. The driver's PMOS
is now three times the usual ratio, and ``sel`` reaches ``vdd`` there with
a pulse of 1.0 ns.

Gate bias from a stiff tap
--------------------------

The first attempt on the kicked drift of the coupled NMOS gates kept the
bias passive and made it as fast as the budgets allow: 4.4 kOhm gate
resistors, 22 x 22 um MIMs and a tap of about 250 Ohm from six 300 Ohm
segments (0.67 mA). In a 30 ns kicked run at tt, coarse 32 fine 64 (a copy
of the settling deck with the gate nodes saved, core schematic, extracted
array) the swing still pumped the gates' common mode up by 58 mV at 2 ns,
and it recovered with about 4 to 5 ns. At 9 ns it stood 12 mV high and the
frequency 4.9 MHz low, and the frequency came within 0.3 MHz of its value
at 29 ns only from 23 ns. The smaller MIM also lowers the coupling and the
start-up margin, which was already 1.994 at slow_cold, coarse 63, with the
0.94 pF MIMs (``signoff sim ... oppoint``, core schematic, extracted array).
A passive bias stays near (Rg / 2 + Rtap) x 2 (Cmim + Cgate), and no tap can
take it below Rg Cmim. The gates are now held by a common-mode amplifier
(:doc:`design`, "Core, bias and buffer").

Offset of the gate common-mode amplifier
----------------------------------------

The first cut of the amplifier had a PMOS mirror of 16/0.26 um. Its output
device sees only ``vdd`` / 6 of Vsd, against a Vsg on the diode side, and
the mirror's channel-length modulation held the gates 35 mV below the tap
at tt and 34 mV below it at slow_cold, which cost the tail more than half
of its 51 mV of headroom there. A mirror of 64/0.5 um leaves
25 mV at slow_cold (gates at 0.863 V against 0.888 V with the passive bias)
and a tail headroom of 26 mV. A cascoded mirror would remove the rest.

Start-up margin at slow_cold, coarse 63
---------------------------------------

With the extracted array the margin at slow_cold, coarse 63 read 1.994
against 2 (``signoff sim ... oppoint``, core schematic), because the
array's loss lowers Rp at coarse 63 to 309 Ohm. Gate resistors of 8 kOhm
with 80 kOhm sense resistors gained only 0.015, and a PMOS mirror that
moved the gate bias gained nothing. The tail now mirrors the bias diode 16
times (256/0.5 um), which gives 2.042 at slow_cold, coarse 63 with a tail
headroom of 26 mV.

Kicked drift from the pair nodes
-------------------------------

With the gate amplifier the kicked frequency comes within 0.3 MHz of its
final value after 16 ns at fast_hot but only after 24 ns at tt and 30 ns
at slow_cold (``signoff sim ... settling``, core schematic, extracted
array). At tt the drift is -1.4 MHz at 12 ns and falls with the pair
nodes' 6.6 ns. At
slow_cold the drift after the fine word has loaded is -1.3 MHz at 10 ns,
-2.3 MHz at 14 ns and -1.0 MHz at 20 ns, and it then falls with about
7.5 ns, the time constant of the fine array's pair nodes (peak +78 mV) and
their divider tap (peak +29 mV), which the tank's common-mode rise kicks
through the array's coupling MIMs. ``nbias`` and the tail node hold within
a few millivolts. The core holds no lever on the pair nodes' recovery
except the size of the tank's common-mode rise, about 90 mV at tt, which
the PMOS pair sets as the swing grows. The pair-node bias of the array must
settle faster before this row can be met at slow_cold.

Thermometer drive slower than a sweep slot
------------------------------------------

The transient behind the swept DNL above was the ``thb`` tracks. Each one
carries about 45 fF, of which about 42 fF go to the two tracks beside it in
its bundle, and the first inverter was a minimum one (NMOS 0.15 um, PMOS
0.3 um). A switching track pulled both neighbours by a large part of the
supply, and their own minimum inverters restored them with about a third of
a nanosecond, so the measured period of a two-period slot still saw the
neighbours' B gates and ``thd`` moving. Codes 0 to 12 swept on the
extracted array with the driver widths scaled in the netlist (development
runs, tt, 1.438 Vpp at 5.459 GHz, two-period slots) read the following.

.. list-table::
   :header-rows: 1

   * - First inverter (NMOS / PMOS)
     - Second inverter
     - First step (LSB)
     - Largest DNL, codes 0 to 12 (LSB)
   * - 1x / 1x (as drawn)
     - 1x
     - -1.00
     - 1.00
   * - 8x / 8x
     - 1x
     - -0.09
     - 0.09
   * - 8x / 8x
     - 2x
     - 0.00
     - 0.03
   * - 8x / 4x
     - 2x
     - +0.01
     - 0.04

The first inverter is now drawn with two fingers on each side (NMOS
2 x 0.6 um, PMOS 2 x 0.7 um) and the second inverter at twice the minimum
(0.3 and 0.6 um). The drawn array reads codes 0 to 12 within 0.044 LSB on
the same run, and its ``th`` input adds an estimated 5 fF of gate, about 9 ps behind the
1.74 kOhm of a decoder line.

The finedac bench itself (``signoff sim -j 1 signoff/whittlestep.toml finedac
--corner tt --samples 0``) stops before its sweep, because its swing window
moves by +1.72 MHz across 11 to 14 ns, more than its 1 MHz bound. The
previous drawn array reads +1.71 MHz in the same deck, so the drift belongs
to the kicked core (see the kicked frequency drift above), not to the
drivers. The DNL figures in :doc:`layout` therefore come from the bench's
own sweep code run on the swing, frequency and common mode of its refused
window.

Pair nodes with unequal wiring
------------------------------

With the kick balanced, ``pairp`` carried 174.6 fF of wiring and ``pairn``
158.9 fF, 9.4% apart. The ``pairp`` line runs 0.53 um from the next row's
``vss`` rail (7.6 fF more to ``vss``), and its tracks and balance wires
couple about 5 fF more each way. A Metal3 strip on ``vss`` over every
pair-node line was tried first, to take the ``thb`` pull off both nodes and
the balance wires with it, but the ``thb`` coupling fell by only about 5%,
because it sits in the B devices' own gate and contact wiring. Each
``pairn`` line now carries a 1 um Metal3 strip on ``vdd`` instead, and its
balance wires are a quarter shorter. The nodes read 176.0 and 173.9 fF
(``signoff run -j 1 signoff/fine_array.toml``, then ``python3 -m
whittlestep.pair_coupling``), within 1.3% of each other, with a kick of
0.1 mV or less. Both remain over twice the 80 fF budget.

Pair-node loop offset
---------------------

The first pair-node loop was a plain NMOS pair with a PMOS mirror, as on the
core's gates. It held the pair nodes' mean 3.4 mV below the 5/9 tap at tt
and 6.9 mV below it at slow_cold (``benches/pairbias.sp``, extracted core).
``pbias`` sits at 5/9 of ``vdd`` and the mirror one PMOS Vsg below ``vdd``,
which is 0.11 V lower at slow_cold, and the 0.26 um input devices, biased
near weak inversion, turn that drain difference into current through their
drain-induced barrier lowering. Input devices of 0.5 um, or a 1 um mirror,
cut the offset at slow_cold only to 6.3 and 5.7 mV. NMOS cascodes with their
gates on the 7/9 tap now hold both input drains at one voltage, and the
offset reads -0.8, -1.5 and +0.5 mV at tt, slow_cold and fast_hot.

Kicked frequency held by the pair nodes
---------------------------------------

With the extracted array in every bench, the CI run of 87bd10a refused the
coarse bench's windows at every corner. At coarse 0 the frequency still
moved by +333 kHz across 14 to 17 ns at tt, and after the step to coarse 63
by 0.4 to 1.0 MHz across 27 to 30 ns, so ``coarse_top``, ``coarse_bottom``
and ``swing_extremes`` gave no value. The tuning bench read the kicked
frequency 0.36, 0.75 and 0.11 MHz from its window at 28 ns.

The tank's common mode rises by about 120 mV within 2 ns of the kick, as
the swing builds, and the 40 um coupling MIMs carry most of that step onto
the pair nodes. Their bias resistors from the 5/9 tap then took 5.6 to
7.4 ns to bring them back, and every coarse step kicked them again. The
NMOS gates of the core had the same fault and were already mended by their
common-mode amplifier.

The pair nodes now have a loop of their own in ``fine_array``: a cascoded
NMOS pair compares their mean, sensed through two 11.4 kOhm resistors, with
the 5/9 tap and drives ``pbias``, the far end of both bias resistors, as a
current source. The differential load across the tank is unchanged
(2.93 kOhm against 2.95 kOhm). The settling bench now reads the pair nodes
back with 1.9, 2.1 and 1.3 ns at tt, slow_cold and fast_hot, and the kicked
frequency within 0.3 MHz of its final value after 12 ns at every corner
(``signoff sim signoff/whittlestep.toml settling``, extracted array), where
it took 24, 30 and 16 ns. The tuning windows open at 16 ns instead of
28 ns.

Standby current at fast_hot
---------------------------

The startup bench read 1.336 uA from ``vdd`` with ``en`` low at fast_hot,
over the 1 uA standby budget, where tt and slow_cold read 0.0219 and
0.00086 uA. An operating point of the whole oscillator with ``en`` low and
every block on a supply of its own splits it as in the table (development
deck on the startup bench's netlists, ``.op`` at fast_hot, coarse 32, every
thermometer line low, extracted ``fine_core``, the other cells schematic).
It agrees with the bench to four digits. Apart from the gate amplifier's
mirror (below), every node sits at a rail or at a level that ``en`` leaves
on purpose (``nbias`` at 0.335 V, the tank at 1.283 V on its PMOS pair), so
no DC path is left. All of it is subthreshold leakage of devices that are
off with the full supply across them.

.. list-table:: Supply current with ``en`` low at fast_hot, by block (uA)
   :header-rows: 1

   * - Block
     - Before
     - After
     - Where it flows
   * - Fine array drivers (drawn ``fine_core``)
     - 0.650
     - 0.650
     - In each of the 127 units, the off NMOS of the first inverter
       (2.2 nA) and the off PMOS of the second (2.9 nA)
   * - Fine array pair-node divider
     - 0.017
     - 0.017
     - Its open foot switch ``XSW``
   * - Coarse bank and drivers, code 32
     - 0.278
     - 0.278
     - About 2.5 nA in each cell's minimum devices, the rest in the bit
       drivers (0.244 uA at code 0, 0.316 uA at code 63)
   * - Core
     - 0.377
     - 0.316
     - NMOS pair 0.165, gate divider switch ``MS`` 0.068, gate amplifier
       0.143 before and 0.081 after
   * - Buffers, both
     - 0.014
     - 0.014
     - Their NMOS gate pull-downs and output PMOS
   * - Bias
     - 0
     - 0
     - No device on ``vdd``
   * - Decoder bridges
     - 0
     - 0
     - Ideal XSPICE sources off ``vdd``. The deck holds the lines at 0 V,
       as the bridges do while ``en`` is low
   * - Total
     - 1.336
     - 1.275
     -

The gate amplifier's mirror was left to find its own level. ``MB`` leaks
65 nA with its gate and source near 0 V, the diode ``MPD`` settled 63 mV
below ``vdd`` to carry it, and ``MPO`` copied it into ``vgate`` a second
time (78 nA), where ``MOFF`` sank it. ``MHOLD`` (0.3/0.13 um PMOS, gate on
``en``) now holds the mirror at ``vdd`` while ``en`` is low, and ``MPO``
leaks 16 nA. The operating point with ``en`` high is unchanged to every
printed digit at fast_hot and slow_cold (``signoff sim
signoff/whittlestep.toml oppoint``). The startup bench at fast_hot reads
the figures below (``signoff sim signoff/whittlestep.toml startup --corner
fast_hot``, schematic cells, extracted array).

.. list-table:: Startup bench at fast_hot
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - ``idle_ua``
     - 1.336
     - 1.275
   * - ``settle_ns``
     - 10.77
     - 10.83
   * - ``swing_vpp``
     - 1.258
     - 1.259
   * - ``idd_ma``
     - 3.276
     - 3.276
   * - ``tank_vpp_10ns``
     - 0.158
     - 0.124

Both columns come from the same command on the commits before and after
``MHOLD``. The mirror now starts from ``vdd`` at enable, and the tank is
smaller 10 ns after enable and settles 0.06 ns later.

The rest is not cut, for these reasons:

- The drivers of the drawn array are minimum length and draw 5.1 nA per
  unit. Their supply was switched in ``fine_array`` by an 80/0.26 um PMOS
  (45 Ohm, 0.040 uA when off) with the rail held at ``vss`` while ``en`` is
  low, which took the array to 0.064 uA and the whole oscillator to
  0.672 uA in the startup bench. With ``en`` high, however, every unit that
  switches draws its charge through that switch. The rail dips and kicks
  both pair nodes through the other units' ``thb`` and ``thd`` wiring and
  the ``vdd`` strip over ``pairn``, so the finedac bench at slow_cold
  (``--samples 0``) read a DNL of 1.35 LSB and one reversal against 0.20 LSB
  and none on ``vdd``. The drivers are back on ``vdd``. Their leakage can
  only be cut in the drawn array itself.
- The core's NMOS pair is off with its gates at ``vss``, but the tail stays
  on, because ``nbias`` stays up for start-up. A pull-down on ``nbias``
  does not help either. In this kit a long NMOS leaks more than a short one
  (18 nA/um at 0.5 um, 2.8 nA/um at 0.13 um, ff and 85 C), so the tail
  (256/0.5 um) still passed 158 nA with ``nbias`` pulled to 33 mV.
- ``MS`` at 48/0.26 um keeps its on resistance and leaks 0.024 uA
  instead of 0.068 uA, because a PMOS at 0.26 um leaks 0.50 nA/um against
  3.4 nA/um at 0.13 um for 2.4 times the resistance. Its on resistance
  follows the corners differently, however, and moved the NMOS gate bias
  by 2.9 mV at slow_cold, so it was left as drawn.
- The coarse bank leaks in its 63 cells and six drivers, whose minimum
  devices also set how fast a cell turns on and off.

The bench's 100 uA into ``iref`` comes from ground and appears in no
supply current. While ``en`` is low it still flows through the bias diode
``MD`` into ``vss`` (99.66 uA, the rest in the bench's 1 MOhm), because
``nbias`` stays up. The reference that feeds ``iref`` must therefore be
switched off with ``en`` outside the block.

offset reads -0.7, -1.4 and +0.6 mV at tt, slow_cold and fast_hot
(``signoff sim signoff/whittlestep.toml pairbias``).

Pair-node loop leakage with en low
----------------------------------

The first pair-node loop was switched off only at the sources of its tail
and its reference diode. With ``en`` low its reference resistor then pulled
the tail gate to ``vdd``, the loop's inner nodes floated up to about 1.2 V,
and the array alone drew 781 nA at fast_hot against 667 nA without the loop
(a transient of the array alone with ``en`` low and the extracted core). The
reference is now opened at its top by a minimum PMOS and the tail gate is
held at ``vss``, so two off devices stand in series under the inner nodes,
and the array alone draws 704.6 nA at fast_hot.
Holding ``pbias`` at ``vss`` instead of ``vdd`` was tried and drew 1.69 uA,
because the pair nodes then put the full supply across the gate oxide of
every B device.

Coarse step inside one run
--------------------------

With the pair-node loop in place, the coarse bench still stepped from
coarse 0, fine 0 to coarse 63, fine 127 at 20.5 ns and read the bottom end
from 27 to 30 ns. At slow_cold the frequency there still rose by 1.0 MHz
across the window (``signoff sim signoff/whittlestep.toml coarse --corner
slow_cold``), nearly linearly while the tank's swing had settled, and an
earlier record without the loop rose alike, so the pair nodes do not hold
it. Which node does was not found. The bench now runs each end as its own
kicked oscillator with its codes from time zero, side by side, and reads
both from 14 to 17 ns. At slow_cold they read 6.3133 and 5.3786 GHz with no
window refused. A PLL that steps every coarse bit should allow for this
drift; no row reads it.

Singular matrix at the array sweep's operating point
----------------------------------------------------

In the first CI run with the pair-node loop (1f2e499), finedac gave no
figure at slow_cold: ngspice began the array sweep's operating point with a
singular-matrix warning at an internal node of the loop's reference
divider, then found the point by gmin stepping. The bench refuses any
singular-matrix line, so ``fine_dnl`` and ``fine_monotonic`` had no value
there, and the planted fault that ``fine_dnl`` must catch could not be
judged. The sweep deck now seeds ``pbias`` and the loop's sense node at
5/9 of ``vdd``, and the same operating point starts with no warning. The
whole-oscillator decks, where the loop starts from the core's bias, did not
show the warning.
