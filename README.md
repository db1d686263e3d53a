# whittlestep

whittlestep is the fine-tuning core of a 5.8 GHz digitally controlled LC
oscillator (DCO) for the all-digital PLL of a 5.8 GHz transceiver in IHP
SG13G2. Its fine bank is an array of 127 thermometer-coded opposed PMOS varactor
pairs, after the thesis "A novel varactor pair with small switchable unit
capacitance for a digitally controlled oscillator". Each pair switches the small
difference between inversion and accumulation capacitance, so one fine code
moves the frequency by a few hundred kilohertz. A complementary cross-coupled
core drives a lumped inductor outside the IP, a 6-bit binary MIM bank sets the
coarse frequency, and two AC-coupled inverters drive the divider. Both words
lower the frequency as they rise, and a row-column decoder registers the fine
word on the reference clock.

```
 iref ──► bias ──(rppd filter)──► core tail, buffers L = 1.56 nH, Q = 12 (outside)
 en ────► bias, buffers, decoder reset         ┌──────────── inductor ───────────┐
                                               │                                 │
 coarse[5:0] ─► drivers ─► coarse_bank ────────┤ tankp                     tankn ├── core
                                               │ cap_cmim                cap_cmim│
 fine[6:0] ─► decoder (ref_clk) ─► th[126:0] ─► fine_array on pairp / pairn (5/9 vdd, CM loop)
                                               └── buffer ─► outp     outn ◄─ buffer
                                                                divider loads
```

## Results

The figures below come from one full `bash .ci/run` on a fresh clone of
commit b9b0fc5 with an empty `HOME`, on 8 cores. Every bench that holds the
fine array simulates the capacitance-only extraction of the drawn
`fine_core` (marked extracted array); the other cells are their schematics,
netlisted from xschem, with estimated well and wiring loads. The fine step,
DNL and overlaps come from the array and the coarse bank driven alone on a
fixed grid at the swing, common mode and frequency that the whole oscillator
reads at the same corner. The whole oscillator reads the coarse range,
start-up, swing, current, settling, and the fine range and coarse steps,
held to 0.3 MHz. The table is printed by `python3 scripts/results_table.py`
from that run's values.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Settling to 90% of the final swing at the divider after enable (`settle_time`) | at most 100 | 15.24 ns | 21.69 ns | 11.62 ns | extracted array |
| Differential peak-to-peak swing at the divider input, middle codes (`swing_mid`) | at least 0.4 | 1.249 V | 1.273 V | 1.26 V | extracted array |
| Differential peak-to-peak swing at the divider input, lowest and highest codes (`swing_extremes`) | at least 0.4 | 1.227 to 1.272 V | 1.25 to 1.302 V | 1.202 to 1.317 V | extracted array |
| Supply current of core, drivers and buffer (`supply_current`) | at most 10 | 3.409 mA |  |  | extracted array |
| Highest frequency (coarse 0, fine 0) is 3% above 5.8 GHz or more (`coarse_top`) | at least 5.974 | 6.222 GHz | 6.313 GHz | 6.138 GHz | extracted array |
| Lowest frequency (coarse 63, fine 127) is 3% below 5.8 GHz or more (`coarse_bottom`) | at most 5.626 | 5.386 GHz | 5.379 GHz | 5.392 GHz | extracted array |
| Fine range over the larger adjacent coarse step, at the coarse code nearest 5.8 GHz (`overlap_mid`) | at least 1.5 | 2.757 steps | 1.822 steps | 3.601 steps | extracted array |
| Fine range at coarse 31 over the coarse step from 31 to 32 (`overlap_msb`) | at least 1.5 | 2.762 steps | 1.822 steps | 3.603 steps | extracted array |
| Mean fine step at the coarse code nearest 5.8 GHz, from the array's large-signal capacitance (`fine_step`) | at least 100 and at most 500 | 284.5 kHz |  |  | extracted array |
| Mean fine step of the whole oscillator, fine 0 to 127 at the coarse code nearest 5.8 GHz (`main_typical`) | at least 100 and at most 500 | 282 kHz |  |  | extracted array |
| Code steps of the whole oscillator where frequency did not fall or oscillation stopped (`main_corners`) | at most 0 | 0 steps | 0 steps | 0 steps | extracted array |
| Mean fine step, stretch (`step_stretch`) | at most 150 (stretch) | 284.5 kHz | 209.5 kHz | 326.6 kHz | extracted array |
| Largest fine DNL magnitude over all 128 codes (`fine_dnl`) | at most 0.5 | 0.2195 LSB | 0.1663 LSB | 0.09018 LSB | extracted array |
| Fine codes whose step does not add capacitance (`fine_monotonic`) | at most 0 | 0 codes | 0 codes | 0 codes | extracted array |
| Largest fine DNL magnitude, 10 mismatch samples (`fine_dnl_mismatch`) | at most 0.5 | 0.2244 to 0.2991 LSB |  |  | extracted array |
| Fine codes whose step does not add capacitance, 10 mismatch samples (`fine_monotonic_mismatch`) | at most 0 | 0 codes |  |  | extracted array |
| Phase noise at 1 MHz offset, Leeson estimate from .noise (`phase_noise`) | at most -100 (stretch) | -111 dBc/Hz | -111.2 dBc/Hz | -110.3 dBc/Hz | extracted array |
| Model fine step against the transistors at the same corner (`model_agreement`) | at most 10 | not measured |  |  |  |
| Least fine range over adjacent coarse step in the model, over all 64 coarse codes (`model_overlap`) | at least 1.5 | not measured |  |  |  |
| Self-checking decoder bench against its reference model (`decoder_bench`) | at most 0 | 0 mismatches |  |  | RTL |
| Unknown decoder outputs after reset, Icarus (`decoder_reset`) | at most 0 | 0 outputs |  |  | RTL |
| Worst setup slack, slow and fast corners, 5% derate (`flow_setup`) | at least 0 | not measured |  |  |  |
| Worst hold slack, slow and fast corners, 5% derate (`flow_hold`) | at least 0 | not measured |  |  |  |
| Routing violations after detailed routing (`flow_route`) | at most 0 | not measured |  |  |  |
| Kicked oscillator at coarse 32, fine 0: offset of the 2 ns window from 20 ns after the kick from its final frequency, extrapolated from windows at 20, 22 and 24 ns (`kick_settling`) | at most 0.3 | 0.00886 MHz | 0.06796 MHz | 0.02299 MHz | extracted array |
| Coarse 31 after fine 0 to 127: offset of the 2 ns window from 5 ns after the load edge from its final frequency, extrapolated from windows at 5, 8.5 and 12 ns (`fine_code_settling`) | at most 0.3 | 0.03995 MHz | 0.009351 MHz | 0.01282 MHz | extracted array |
| Buffer self-bias reaches 90% of its gate bias after enable, well inside the 100 ns settling row (`buffer_start`) | at most 30 | 4.565 ns | 5.886 ns | 3.602 ns | schematic |
| Undershoot of the buffer's self-bias loop after a kick, over its peak (0.3 is a damping ratio of about 0.36) (`buffer_loop_ring`) | at most 0.3 | 0.119 ratio | 0.06859 ratio | 0.1464 ratio | schematic |
| Divider swing of the buffer pair alone, driven at 1.4 Vpp (`buffer_swing`) | at least 0.4 | 1.062 V | 1.208 V | 1.048 V | schematic |
| First-stage current of each buffer, mirrored from the 100 uA of iref, within 20% (`buffer_current`) | at least 80 and at most 120 | 100.7 uA | 82.91 to 82.92 uA | 116.9 uA | schematic |
| Core tail Vds less its Vdsat at the DC point, coarse 0 fine 0; no code moves the DC point, so it equals tail_headroom_bottom (`tail_headroom_top`) | at least 0 | 0.1503 V | 0.02617 V | 0.2832 V | extracted array |
| Core tail Vds less its Vdsat at the DC point, coarse 63 fine 127; no code moves the DC point, so it equals tail_headroom_top (`tail_headroom_bottom`) | at least 0 | 0.1503 V | 0.02617 V | 0.2832 V | extracted array |
| Start-up margin (k gmn + gmp) Rp / 2 at the DC point, coarse 0 fine 0, with the gate coupling k and the loaded tank's Rp from .ac (`startup_margin_top`) | at least 2 | 2.414 ratio | 2.481 ratio | 2.282 ratio | extracted array |
| Start-up margin (k gmn + gmp) Rp / 2 at the DC point, coarse 63 fine 127, with the gate coupling k and the loaded tank's Rp from .ac (`startup_margin_bottom`) | at least 2 | 2.114 ratio | 2.025 ratio | 2.136 ratio | extracted array |
| Supply current of the whole oscillator with en low, from the transient before enable (`idle_current`) | at most 1 | 0.02132 uA | 0.000864 uA | 1.312 uA | extracted array |
| A coarse cell that turns on reaches its on capacitance, a fifth of a reference period (`coarse_on_settling`) | at most 2 | 0.3448 ns | 0.6897 ns | 0.3448 ns | schematic |
| A coarse cell that turns off reaches its off capacitance, a fifth of a reference period (`coarse_off_settling`) | at most 2 | 0.8621 ns | 0.1724 ns | 0.5172 ns | schematic |
| Coarse bank alone at the tank swing, capacitance one reference period after the MSB step (31 to 32 and 32 to 31) against a copy held at the final code; 3 aF is a tenth of a 30 aF fine step, the least unit step of the frequency plan (`bank_settling`) | at most 3 | 0.0003631 to 0.0003973 aF | 0.0089 to 0.01695 aF | 0.007876 to 0.008037 aF | schematic |
| Coarse LSB, differential, from codes 0 and 63 of the bank at the tank swing (`bank_lsb`) | at least 2.11 | 2.174 fF |  |  | schematic |
| Capacitance of the coarse bank at code 63 over code 0, at the tank swing (`bank_on_off_ratio`) | at least 3 | 3.354 ratio | 3.531 ratio | 3.144 ratio | schematic |
| Supply pushing of the whole oscillator at coarse 32, fine 0, printed for the datasheet; the specification sets no limit, and the bounds only catch a broken reading (`supply_pushing`) | at least -2000 and at most 2000 (stretch) | not measured |  |  |  |
| Supply pushing in fine steps per mV, with the fine step that the same run reads over 127 codes; printed for the datasheet, the bounds only catch a broken reading (`supply_pushing_lsb`) | at least -10 and at most 10 (stretch) | not measured |  |  |  |
| Overshoot of the pair-node common-mode loop past its rest value after a 10 mV step of the tank's common mode, over the step's peak (as buffer_loop_ring) (`pair_loop_ring`) | at most 0.3 | 8.987e-06 ratio | -7.3e-06 ratio | 0.002453 ratio | schematic |
| Time for the pair nodes' common-mode error to fall to 1/e of its peak after the same step (`pair_loop_time`) | at most 3 | 2.059 ns | 2.607 ns | 1.787 ns | schematic |
| Pair nodes' mean less the 5/9 tap at rest, so that the unit step and the frequency plan stay where the tap puts them (`pair_loop_offset`) | at least -3 and at most 3 | -0.71 mV | -1.442 mV | 0.6195 mV | schematic |
| Unit step of the drawn array at the tank, 5.8 GHz and 1.6 Vpp differential; 197 to 396 kHz with the 483 fF that 1.56 nH resonates at 5.8 GHz (`array_unit_step`) | at least 32.8 and at most 65.9 | 46.85 aF | 34.41 aF | 54.05 aF | extracted array |

Rows that miss and stand in `signoff/pending` with their cause: the supply
current with `en` low at fast_hot (subthreshold leakage, 0.65 uA of it in the
drawn array's minimum-length drivers). The stretch row of the fine step is
missed at every corner, because a 150 kHz step cannot be had with 127 units
and 63 coarse steps that overlap 1.5 times. The pushing bench gives no figure
at slow_cold, where its first window still moves (`doc/pushing.rst`). The
Verilog-A model and the logic's OpenROAD flow are not built yet, so their rows
are not measured.

After a kick, the oscillator's frequency comes within 0.3 MHz of its final
value in 12 ns at tt and fast_hot and 18 ns at slow_cold (`make settling`,
extracted array, `doc/settling.rst`), against 24, 30 and 16 ns before a
common-mode loop held the pair nodes of the fine array. The tuning windows
open at 16 ns.

![Drawn fine array core](doc/img/fine_core.png)

The drawn array core (`layout/fine_core.tcl`, `doc/layout.rst`) passes the
kit's KLayout DRC with no error and LVS, and its planted fault is caught by
LVS (`signoff/fine_array.toml`).

The CI run of the table took 1 h 8 min 11 s of wall time and 448 CPU-minutes on 8
cores, over the 45 minutes and 320 CPU-minutes that a run may take
(`ci_time` in `signoff/pending`, `doc/cpu.rst`). A later run of commit
4371af7, with the same benches, took 50 min 34 s and 331 CPU-minutes.

## Running it

You need the machine's tools on PATH: ngspice, xschem, Magic, Netgen, KLayout,
Verilator, Icarus Verilog, make, Python 3 with pip, the IHP SG13G2 kit under
`PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off
command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Run the whole oscillator at the typical corner and print its start-up figures:

```
make main
```

It prints the simulated time every 5 ns and what the run waits for. On a
fresh clone with an empty `HOME` it took 10 min 56 s on this machine, of
which 10 min 40 s are the 45 ns of start-up on one ngspice thread.

Build everything, run the unit tests and every sign-off check of both
configurations at every corner:

```
make test
```

Both targets install the Python packages that the benches import (numpy,
scipy, pytest), netlist the schematics with xschem, draw the fine array core
with Magic and build the decoder's co-simulation library with Verilator.
`signoff/fine_array.toml` signs off the drawn array (DRC, LVS, extraction and
its unit step) and `signoff/whittlestep.toml` the whole oscillator. CI runs
`.ci/run`, which calls `make test` and then prints `signoff/pending`.

Further targets, outside CI:

| Target | What it runs |
|---|---|
| `make settling` | A kicked oscillator for 60 ns at every corner, and its settling to 1, 0.3 and 0.1 MHz (`doc/settling.rst`) |
| `make array-control` | Codes 0 to 32 of the array on the 4 ps grid against a 1 ps control (`doc/cpu.rst`) |
| `make blocks-run-in`, `make blocks-reading` | The tuning bench's block run after run-ins of 1 to 16 ns, and one block run at tt |
| `make unit-map` | One fine unit over bias, swing and corner (`doc/unit_map.rst`) |
| `make crossings` | Each block's shortest bench at the crossings of the ranges (`doc/crossings.rst`) |
| `make oppoint` | The core's tail headroom and start-up margin at coarse 0 and 63 at every corner |
| `make pushing` | The supply pushing of the whole oscillator at every corner (`doc/pushing.rst`) |
| `make layout-image` | `doc/img/fine_core.png` |
| `make arrays` | The array netlists, from `scripts/write_arrays.py` |

## Contents

| Path | Content |
|---|---|
| `cells/` | Leaf cells drawn in xschem: fine_unit, coarse_cell, core, bias, buffer |
| `layout/` | Magic script that draws the fine array core `fine_core` |
| `spice/` | fine_core, fine_array, coarse_bank, dco (written by `scripts/write_arrays.py`), inductor, divider_load |
| `rtl/` | Decoder, its d_cosim wrapper and its testbenches |
| `benches/` | ngspice decks and the included whole-oscillator bench |
| `whittlestep/` | Measurement package, block runs and the command benches (tuning, finedac, noise, settling, array_step) |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Design, layout, unit map, settling, supply pushing, crossings, simulation time, design review, design failures |
