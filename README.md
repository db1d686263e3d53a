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
 iref ──► bias ──(rppd filter)──► core tail          L = 1.8 nH, Q = 12 (outside)
 en ────► bias, buffers, decoder reset         ┌──────────── inductor ───────────┐
                                               │                                 │
 coarse[5:0] ─► drivers ─► coarse_bank ────────┤ tankp                     tankn ├── core
                                               │ cap_cmim                cap_cmim│
 fine[6:0] ─► decoder (ref_clk) ─► th[126:0] ─► fine_array on pairp / pairn (7/9 vdd)
                                               └── buffer ─► outp     outn ◄─ buffer
                                                                divider loads
```

## Results

RESULTS_TABLE

Figures that the model, the drawn array or the flow would give are not there
yet; `signoff/pending` lists them with their reasons.

## Running it

You need the machine's tools on PATH: ngspice, xschem, Verilator, Icarus
Verilog, make, Python 3 with pip, the IHP SG13G2 kit under `PDK_ROOT`
(default `/opt/pdk`), and `signoff`, the project's sign-off command. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means that every failing item stands in `signoff/pending`.

Run the whole oscillator at the typical corner and print its start-up figures:

```
make main
```

Build everything, run the unit tests and every sign-off check at every corner:

```
make test
```

Both targets install the Python packages that the benches import (numpy,
scipy, pytest), netlist the schematics with xschem and build the decoder's
co-simulation library with Verilator. `make test` takes about an hour on 8
cores (:doc `doc/cpu.rst`). CI runs `.ci/run`, which calls `make test` and then
prints `signoff/pending`.

Further targets: `make unit-map` maps one fine unit over bias, swing and corner
(a few minutes, outside CI), and `make arrays` rewrites the array netlists from
`scripts/write_arrays.py`.

## Contents

| Path | Content |
|---|---|
| `cells/` | Leaf cells drawn in xschem: fine_unit, coarse_cell, core, bias, buffer |
| `spice/` | fine_array, coarse_bank, dco (written by `scripts/write_arrays.py`), inductor, divider_load |
| `rtl/` | Decoder, its d_cosim wrapper and its testbenches |
| `benches/` | ngspice decks and the included whole-oscillator bench |
| `whittlestep/` | Measurement package and the command benches (tuning, finedac, noise) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Design, unit map, simulation time, design review, design failures |
