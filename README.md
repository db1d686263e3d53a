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

All figures below come from the schematic (leaf cells netlisted from xschem, the
levels above as SPICE, estimated well and wiring loads) in one full
`signoff run signoff/whittlestep.toml` on commit d0c0766. The finedac figures
come from that commit's single array run; later commits split the sweep into
two halves run side by side, which the known-answer tests cover; at tt the split sweep reads 0.057 LSB and 49.69 aF (`signoff sim ... finedac --corner tt --samples 0`).

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Settling after enable (`settle_time`) | at most 100 ns | 25.1 ns | 29.5 ns | 24.7 ns |
| Divider swing, coarse 32 fine 64 (`swing_mid`) | at least 0.4 Vpp | 0.85 Vpp | **0.30 Vpp** | 1.07 Vpp |
| Divider swing, lowest and highest codes (`swing_extremes`) | at least 0.4 Vpp | 0.80 Vpp | **0.24 Vpp** | 0.98 Vpp |
| Supply current (`supply_current`) | at most 10 mA | 1.83 mA | | |
| Coarse 0, fine 0 (`coarse_top`) | at least 5.974 GHz | 6.270 GHz | 6.508 GHz | 6.106 GHz |
| Coarse 63, fine 127 (`coarse_bottom`) | at most 5.626 GHz | 5.367 GHz | 5.444 GHz | 5.328 GHz |
| Code nearest 5.8 GHz | | 30 | 41 | 22 |
| Mean fine step of the oscillator (`main_typical`) | 100 to 500 kHz | 339 kHz | 305 kHz | 385 kHz |
| Mean fine step from the array (`fine_step`) | 100 to 500 kHz | 344 kHz | 287 kHz | 395 kHz |
| Wrong code steps (`main_corners`) | 0 | 0 | **1** | 0 |
| Fine range over coarse step (`overlap_mid`) | at least 1.5 | 1.58 | **0.92** | 3.20 |
| Fine range over the MSB step (`overlap_msb`) | at least 1.5 | 76.5 | **0.50** | 4.93 |
| Fine DNL, mismatch off (`fine_dnl`) | at most 0.5 LSB | 0.049 LSB | 0.264 LSB | 0.175 LSB |
| Fine reversals (`fine_monotonic`) | 0 | 0 | 0 | 0 |
| Fine DNL, 10 mismatch samples (`fine_dnl_mismatch`) | at most 0.5 LSB | 0.122 to 0.152 LSB | | |
| Fine reversals, 10 samples (`fine_monotonic_mismatch`) | 0 | 0 | | |
| Unit step at the tank (array) | | 49.8 aF | 42.0 aF | 57.2 aF |
| Phase noise at 1 MHz, Leeson from .noise (`phase_noise`, stretch) | at most -100 dBc/Hz | -112.0 | -106.1 | -111.3 |
| Fine step, stretch (`step_stretch`) | at most 150 kHz | 344 kHz | 287 kHz | 395 kHz |
| Decoder self-check (`decoder_bench`) | 0 | 0 | | |
| Decoder unknown outputs after reset (`decoder_reset`) | 0 | 0 | | |

Bold figures miss their limit and stand in `signoff/pending` with their cause.
The slow_cold divider swing is the buffer's gain there (see
`doc/failures.rst`). The overlap and wrong-step readings at slow_cold, and the
tt readings of `overlap_mid` and `overlap_msb`, were taken before the coarse
plates settled after a coarse change, so they do not show the settled overlap.
The slow_cold phase noise uses a tank swing taken before the tank settled
(0.73 against 1.45 Vpp), so it reads high.

Figures that the model, the drawn array or the flow would give are not there
yet; `signoff/pending` lists them with their reasons.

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
crossings of the ranges (`doc/crossings.rst`), `make pushing` prints the
supply pushing of the whole oscillator at every corner, `make layout-image`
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
| `doc/` | Design, layout, unit map, crossings, simulation time, design review, design failures |
