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
commit c4e3663 with an empty `HOME`. A second full run of commit e09733c,
whose benches differ only in sharing the array sweep's grid checks with the
block runs, read every figure the same. The oscillator rows are from the
schematic (leaf cells netlisted from xschem, the levels above as SPICE,
estimated well and wiring loads, the schematic of the fine array). The row
`array_unit_step` is from the drawn array, extracted. The fine step, DNL and
overlaps come from the array and the coarse bank driven alone on a fixed
4 ps grid at the swing, common mode and frequency that the whole oscillator
reads at the same corner. The whole oscillator itself reads the coarse
range, start-up, swing, current, and the fine range and coarse steps, held
to 0.3 MHz.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Settling after enable (`settle_time`) | at most 100 ns | 12.5 ns | 17.8 ns | 11.6 ns | schematic |
| Divider swing, coarse 32 fine 64 (`swing_mid`) | at least 0.4 Vpp | 1.46 Vpp | 1.22 Vpp | 1.68 Vpp | schematic |
| Divider swing, lowest and highest codes (`swing_extremes`) | at least 0.4 Vpp | 1.46 Vpp | 1.08 Vpp | 1.67 Vpp | schematic |
| Supply current (`supply_current`) | at most 10 mA | 1.80 mA | | | schematic |
| Coarse 0, fine 0 (`coarse_top`) | at least 5.974 GHz | 6.328 GHz | 6.563 GHz | 6.166 GHz | schematic |
| Coarse 63, fine 127 (`coarse_bottom`) | at most 5.626 GHz | 5.423 GHz | 5.499 GHz | 5.387 GHz | schematic |
| Coarse code nearest 5.8 GHz at fine 64 | | 33 (5.806 GHz) | 43 (5.796 GHz) | 26 (5.803 GHz) | schematic |
| Fine range over the larger coarse step next to it (`overlap_mid`) | at least 1.5 | 3.07 | 2.34 | 4.01 | schematic, blocks |
| Fine range over the MSB step (`overlap_msb`) | at least 1.5 | 3.07 | 2.33 | 4.01 | schematic, blocks |
| The same from the oscillator's frequencies (check, no row) | | 3.08 | 2.39 | 3.98 | schematic |
| Mean fine step from the array (`fine_step`) | 100 to 500 kHz | 338.2 kHz | 287.4 kHz | 387.4 kHz | schematic, blocks |
| Mean fine step of the oscillator (`main_typical`) | 100 to 500 kHz | 330.9 kHz | 283.4 kHz | 378.4 kHz | schematic |
| Wrong code steps and stopped runs (`main_corners`) | 0 | 0 | 0 | 0 | schematic |
| Fine DNL, mismatch off (`fine_dnl`) | at most 0.5 LSB | 0.011 LSB | 0.006 LSB | 0.012 LSB | schematic |
| Fine reversals (`fine_monotonic`) | 0 | 0 | 0 | 0 | schematic |
| Fine DNL, 10 mismatch samples (`fine_dnl_mismatch`) | at most 0.5 LSB | 0.118 to 0.158 LSB | | | schematic |
| Fine reversals, 10 samples (`fine_monotonic_mismatch`) | 0 | 0 in every sample | | | schematic |
| Unit step at the tank (finedac, no row) | | 49.6 aF | 42.1 aF | 56.8 aF | schematic |
| Unit step of the drawn array (`array_unit_step`, own row) | 32.8 to 65.9 aF | **25.9 aF** | **21.6 aF** | **30.1 aF** | extracted |
| Buffer self-bias start, loop ring, swing (own rows) | 30 ns, 0.3, 0.4 Vpp | 7.9 ns, 0.11, 1.16 Vpp | 9.7 ns, 0.04, 1.21 Vpp | 6.8 ns, 0.10, 1.28 Vpp | schematic |
| Coarse cell on and off settling (own rows) | at most 2 ns | 0.34, 0.17 ns | 0.34, 0.17 ns | 0.34, 0.17 ns | schematic |
| Phase noise at 1 MHz, Leeson from .noise (`phase_noise`, stretch) | at most -100 dBc/Hz | -111.8 | -111.7 | -111.1 | schematic |
| Fine step, stretch (`step_stretch`) | at most 150 kHz | 338.2 kHz | 287.4 kHz | 387.4 kHz | schematic |
| Decoder self-check and unknown outputs after reset | 0, 0 | 0, 0 | | | RTL |

Bold figures miss their row and stand in `signoff/pending` with their cause:
the drawn array's step is half of the schematic's, for the reasons in
`doc/failures.rst`, and the oscillator benches still simulate the schematic
of the array. The stretch row of the fine step is missed at every corner,
because a 150 kHz step cannot be had with 127 units and 63 coarse steps
that overlap 1.5 times. The Verilog-A model and the logic's OpenROAD flow are
not built yet.

After a kick, the oscillator's frequency comes within 0.3 MHz of its final
value in 12 ns at tt, slow_cold and fast_hot (`make settling`, extracted
array, `doc/settling.rst`), against 24, 30 and 16 ns before a common-mode
loop held the pair nodes of the fine array. The tuning windows still open
at 28 ns.

![Drawn fine array core](doc/img/fine_core.png)

The drawn array core (`layout/fine_core.tcl`, `doc/layout.rst`) passes the
kit's KLayout DRC with no error and LVS, and its planted fault is caught by
LVS (`signoff/fine_array.toml`).

The CI run of the table took 38 min 20 s of wall time and 256 CPU-minutes
on 8 cores, and that of e09733c 34 min 38 s and 234 CPU-minutes
(`doc/cpu.rst`).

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
