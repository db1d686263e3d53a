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
 iref ──► bias ──(rppd filter)──► core tail, buffers L = 1.77 nH, Q = 12 (outside)
 en ────► bias, buffers, decoder reset         ┌──────────── inductor ───────────┐
                                               │                                 │
 coarse[5:0] ─► drivers ─► coarse_bank ────────┤ tankp                     tankn ├── core
                                               │ cap_cmim                cap_cmim│
 fine[6:0] ─► decoder (ref_clk) ─► th[126:0] ─► fine_array on pairp / pairn (7/9 vdd)
                                               └── buffer ─► outp     outn ◄─ buffer
                                                                divider loads
```

## Results

The figures below come from one full `bash .ci/run` on a fresh clone of
commit 0044941. The oscillator rows are from the schematic (leaf cells
netlisted from xschem, the levels above as SPICE, estimated well and wiring
loads, the drawn array's schematic). The row `array_unit_step` is from the
drawn array, extracted. The benches changed after that run only where
`doc/cpu.rst` says, and no verdict of the run moved.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Settling after enable (`settle_time`) | at most 100 ns | 30.1 ns | 31.2 ns | 27.4 ns | schematic |
| Divider swing, coarse 32 fine 64 (`swing_mid`) | at least 0.4 Vpp | 1.43 Vpp | 1.19 Vpp | 1.66 Vpp | schematic |
| Divider swing, lowest and highest codes (`swing_extremes`) | at least 0.4 Vpp | 1.46 Vpp | 1.09 Vpp | 1.67 Vpp | schematic |
| Supply current (`supply_current`) | at most 10 mA | 1.79 mA | | | schematic |
| Coarse 0, fine 0 (`coarse_top`) | at least 5.974 GHz | 6.325 GHz | 6.560 GHz | 6.165 GHz | schematic |
| Coarse 63, fine 127 (`coarse_bottom`) | at most 5.626 GHz | 5.418 GHz | 5.493 GHz | 5.383 GHz | schematic |
| Code nearest 5.8 GHz | | 33 | 42 | 26 | schematic |
| Mean fine step of the oscillator (`main_typical`) | 100 to 500 kHz | **refused** | | | schematic |
| Mean fine step from the array (`fine_step`) | 100 to 500 kHz | **refused** | | | schematic |
| Fine range over coarse step (`overlap_mid`), over the MSB step (`overlap_msb`), wrong code steps (`main_corners`) | 1.5, 1.5, 0 | **refused** | **refused** | **refused** | schematic |
| Fine DNL, mismatch off (`fine_dnl`) | at most 0.5 LSB | 0.065 LSB | 0.158 LSB | 0.182 LSB | schematic |
| Fine reversals (`fine_monotonic`) | 0 | 0 | 0 | 0 | schematic |
| Fine DNL, 10 mismatch samples (`fine_dnl_mismatch`) | at most 0.5 LSB | 0.120 to 0.158 LSB | | | schematic |
| Fine reversals, 10 samples (`fine_monotonic_mismatch`) | 0 | 0 in every sample | | | schematic |
| Unit step at the tank (finedac) | | 49.5 aF | 41.9 aF | 56.8 aF | schematic |
| Unit step of the drawn array (`array_unit_step`, own row) | 32.8 to 65.9 aF | **25.8 aF** | **21.5 aF** | **30.1 aF** | extracted |
| Buffer self-bias start, loop ring, swing (own rows) | 30 ns, 0.3, 0.4 Vpp | 15.0 ns, 0.12, 1.16 Vpp | 18.0 ns, 0.05, 1.20 Vpp | 12.6 ns, 0.10, 1.27 Vpp | schematic |
| Coarse cell on and off settling (own rows) | at most 2 ns | 0.34, 0.17 ns | 0.34, 0.17 ns | 0.34, 0.17 ns | schematic |
| Phase noise at 1 MHz, Leeson from .noise (`phase_noise`, stretch) | at most -100 dBc/Hz | -111.9 | -111.7 | -111.1 | schematic |
| Fine step, stretch (`step_stretch`) | at most 150 kHz | refused | | | schematic |
| Decoder self-check and unknown outputs after reset | 0, 0 | 0, 0 | | | RTL |

Bold figures miss their row and stand in `signoff/pending` with their cause.
"Refused" means that the tuning bench gave no figure: its windows still
drift by more than a tenth of a fine step between their halves, because the
AC-coupled pair nodes of the fine array recover from the tank's common-mode
rise and from large fine-code changes with about 9 ns. The windows that were
read in that run put the oscillator step at about 331 kHz at tt. The drawn
array's step is half of the schematic's, for the reasons in
`doc/failures.rst`, and the oscillator benches still simulate the schematic
of the array. The model and the logic's flow are not built yet.

![Drawn fine array core](doc/img/fine_core.png)

The drawn array core (`layout/fine_core.tcl`, `doc/layout.rst`) passes the
kit's KLayout DRC with no error and LVS, and its planted fault is caught by
LVS (`signoff/fine_array.toml`).

One full CI run (that of the table) took 116.7 minutes on 8 cores
(`doc/cpu.rst`), and the CI of the circuit and benches as they stand now took
88.5 minutes, longer than the 60 minutes it must fit.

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

Further targets, outside CI: `make unit-map` maps one fine unit over bias,
swing and corner, `make crossings` runs each block's shortest bench at the
crossings of the ranges (`doc/crossings.rst`), `make oppoint` prints the
core's tail headroom and start-up margin at coarse 0 and 63 at every corner,
`make pushing` prints the supply pushing of the whole oscillator at every corner (`doc/pushing.rst`), `make layout-image`
draws `doc/img/fine_core.png`, and `make arrays` rewrites the array netlists
from `scripts/write_arrays.py`.

## Contents

| Path | Content |
|---|---|
| `cells/` | Leaf cells drawn in xschem: fine_unit, coarse_cell, core, bias, buffer |
| `layout/` | Magic script that draws the fine array core `fine_core` |
| `spice/` | fine_core, fine_array, coarse_bank, dco (written by `scripts/write_arrays.py`), inductor, divider_load |
| `rtl/` | Decoder, its d_cosim wrapper and its testbenches |
| `benches/` | ngspice decks and the included whole-oscillator bench |
| `whittlestep/` | Measurement package and the command benches (tuning, finedac, noise, array_step) |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Design, layout, unit map, supply pushing, crossings, simulation time, design review, design failures |
