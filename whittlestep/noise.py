# Noise bench: Leeson estimate from .noise at the operating point

import math
import sys

from whittlestep import measure, ngspice, oscillator, stimulus, waves

OFFSET = 1e6
STEP = 3e-12
SETTLE = 12e-9
WINDOW = 4e-9


def noise_deck(header, netlist, vdd, frequency):
    """Return a .noise deck for the differential short-circuit noise current of the tank.

    A 0 V source across the tank stops the core's feedback, so the small-signal
    circuit is stable, and a unity CCVS turns the current through it into the
    output voltage. The inductor's series resistance still adds its noise as
    the tank's loss.
    """
    return (
        ngspice.deck_head("Noise", header, netlist)
        + f".include {ngspice.ROOT / 'benches' / 'include' / 'oscillator.inc'}\n"
        + stimulus.enable(0, vdd)
        + stimulus.clock(10e-9, 5e-9, vdd)
        + stimulus.code_sources([(0.0, 32, 64)], vdd)
        + "vsense tankp tankn 0\n"
        + "* input for .noise, whose input-referred figure is not used\n"
        + "vreference reference 0 dc 0 ac 1\nrreference reference 0 1k\n"
        + "hsense sense 0 vsense 1\n"
        + ".control\n"
        + f"noise v(sense) vreference lin 1 {frequency:.6e} {frequency:.6e}\n"
        + "setplot noise1\nlet density = onoise_spectrum\nprint density\n.endc\n.end\n"
    )


def main():
    header, netlist, folder, vdd = ngspice.environment()

    # Amplitude and frequency of the running oscillator
    frequency, swing, _ = oscillator.settled_state("Noise swing", header, netlist, folder / "swing",
                                                   vdd, SETTLE, WINDOW, STEP)
    amplitude = swing / 2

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
    ngspice.command("noise", main)
