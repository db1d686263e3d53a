# Noise bench: Leeson estimate from .noise at the operating point

import math
import sys

import numpy as np

from whittlestep import measure, ngspice, stimulus, waves

OFFSET = 1e6
STEP = 2e-12
SETTLE = 25e-9
WINDOW = 5e-9


def oscillator_lines(header, netlist, vdd):
    """Return the whole oscillator at coarse 32 fine 64, enabled from the start."""
    return (
        ngspice.deck_head("Noise", header, netlist)
        + f".include {ngspice.ROOT / 'benches' / 'include' / 'oscillator.inc'}\n"
        + stimulus.enable(0, vdd)
        + stimulus.clock(10e-9, 2.5e-9, vdd)
        + stimulus.code_sources([(0.0, 32, 64)], vdd)
    )


def swing_deck(header, netlist, vdd):
    return (
        oscillator_lines(header, netlist, vdd)
        + stimulus.tank_noise(0)
        + ".option method=gear reltol=1e-4\n"
        + f".tran {STEP:g} {SETTLE:.4e} 0 {STEP:g}\n"
        + ".control\nsave v(tankp) v(tankn)\nrun\nlet vtank = v(tankp) - v(tankn)\n"
        + "set wr_singlescale\nset wr_vecnames\nwrdata tank.txt vtank\n.endc\n.end\n"
    )


def noise_deck(header, netlist, vdd, frequency):
    """Return a .noise deck for the differential short-circuit noise current of the tank.

    A 0 V source across the tank stops the core's feedback, so the small-signal
    circuit is stable, and a unity CCVS turns the current through it into the
    output voltage. The inductor's series resistance still adds its noise as
    the tank's loss.
    """
    return (
        oscillator_lines(header, netlist, vdd)
        + "vsense tankp tankn 0\n"
        + "hsense sense 0 vsense 1\n"
        + ".control\n"
        + f"noise v(sense) vdd lin 1 {frequency:.6e} {frequency:.6e}\n"
        + "setplot noise1\nlet density = onoise_spectrum\nprint density\n"
        + "setplot noise2\nprint onoise_total\n.endc\n.end\n"
    )


def main():
    header, netlist, folder, vdd = ngspice.environment()

    # Amplitude and frequency of the running oscillator
    ngspice.run(swing_deck(header, netlist, vdd), folder / "swing", "swing")
    record = waves.read_wrdata(folder / "swing" / "tank.txt", ("vtank",))
    stop = record["time"][-1]
    frequency = measure.frequency(record["time"], record["vtank"], stop - WINDOW, stop)
    amplitude = measure.swing_pp(record["time"], record["vtank"], stop - WINDOW, stop) / 2

    # Short-circuit noise current of core and tank at the operating point
    log = ngspice.run(noise_deck(header, netlist, vdd, frequency), folder / "noise", "noise")
    density = waves.read_prints(log, required=("density",))["density"]
    if not density > 0:
        raise ValueError(f"noise density {density} is not positive")
    inductance = stimulus.tank_inductance()
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
    noise_current = density ** 2
    phase_noise = measure.leeson_dbc_hz(noise_current, capacitance, amplitude, OFFSET)
    print(f"noise: {frequency / 1e9:.4f} GHz, amplitude {amplitude:.3f} V, tank {capacitance * 1e15:.1f} fF, "
          f"{density * 1e12:.2f} pA/rtHz", file=sys.stderr)
    print(f"noise_pa_rthz = {density * 1e12:.6g}")
    print(f"pn_dbc_hz = {phase_noise:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, ngspice.SimulationError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
