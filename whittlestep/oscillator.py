# Whole oscillator runs for command benches

import numpy as np

from whittlestep import measure, ngspice, stimulus, waves


def deck(title, header, netlist, vdd, codes, stop, step, clock=10e-9, coarse_delay=0.0):
    """Return a whole-oscillator deck, enabled from the start, stepping through codes.

    codes is a list of (time, coarse, fine). The deck writes the differential
    tank voltage and the tank common mode to tank.txt.
    """
    return (
        ngspice.deck_head(title, header, netlist)
        + f".include {ngspice.ROOT / 'benches' / 'include' / 'oscillator.inc'}\n"
        + stimulus.enable(0, vdd)
        + stimulus.clock(clock, clock / 2, vdd)
        + stimulus.code_sources(codes, vdd, coarse_delay)
        + stimulus.tank_noise(0)
        + ".option method=gear reltol=1e-4\n"
        + f".tran {step:g} {stop:.4e} 0 {step:g}\n"
        + ".control\nsave v(tankp) v(tankn)\nrun\n"
        + "let vtank = v(tankp) - v(tankn)\nlet vcm = (v(tankp) + v(tankn)) / 2\n"
        + "set wr_singlescale\nset wr_vecnames\nwrdata tank.txt vtank vcm\n.endc\n.end\n"
    )


def state(record, start, stop):
    """Return frequency, differential peak-to-peak swing and common mode of the tank in a window."""
    time = record["time"]
    inside = (time >= start) & (time <= stop)
    return (measure.frequency(time, record["vtank"], start, stop),
            measure.swing_pp(time, record["vtank"], start, stop),
            float(np.mean(record["vcm"][inside])))


def settled_state(title, header, netlist, folder, vdd, settle, window, step, code=(32, 64)):
    """Run the oscillator at one code from the start and return its state over the last window."""
    ngspice.run(deck(title, header, netlist, vdd, [(0.0, *code)], settle, step), folder, "swing")
    record = waves.read_wrdata(folder / "tank.txt", ("vtank", "vcm"))
    return state(record, settle - window, settle)
