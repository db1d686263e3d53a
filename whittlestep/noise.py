# Noise bench: Leeson estimate from .noise at the operating point

import sys

from whittlestep import measure, ngspice, oscillator, stimulus, waves

OFFSET = 1e6
STEP = 5e-12          # swing and frequency of the operating point only
WINDOW = 3.0e-9
CODE = (32, 64)


def noise_deck(header, netlist, vdd, frequency):
    """Return a .noise deck for the differential short-circuit noise current of the tank.

    A 0 V source across the tank stops the core's feedback, so the small-signal
    circuit is stable, and a unity CCVS turns the current through it into the
    output voltage. The inductor's series resistance still adds its noise as
    the tank's loss. The lines are held at fine 64 without the decoder, whose
    outputs are all low at the operating point.
    """
    return (
        ngspice.deck_head("Noise", header, netlist)
        + f".include {ngspice.ROOT / 'benches' / 'include' / 'oscillator.inc'}\n"
        + stimulus.enable(0, vdd)
        + stimulus.word_sources([(0.0, CODE[0])], [(0.0, CODE[1])], vdd)
        + stimulus.static_lines(CODE[1], vdd)
        + "vsense tankp tankn 0\n"
        + "* input for .noise, whose input-referred figure is not used\n"
        + "vreference reference 0 dc 0 ac 1\nrreference reference 0 1k\n"
        + "hsense sense 0 vsense 1\n"
        + ".control\n"
        + f"noise v(sense) vreference lin 1 {frequency:.6e} {frequency:.6e}\n"
        + "setplot noise1\nlet density = onoise_spectrum\nprint density\n.endc\n.end\n"
    )


def figures(frequency, swing, density, inductance):
    """Return the Leeson phase noise at OFFSET from the running tank and its noise current density.

    swing is the differential peak-to-peak tank voltage, so the amplitude is
    half of it; density is in A/rtHz.
    """
    if not density > 0:
        raise ValueError(f"noise current density {density} is not positive")
    capacitance = measure.tank_capacitance(frequency, inductance)
    amplitude = swing / 2
    return {
        "noise_pa_rthz": density * 1e12,
        "tank_ff": capacitance * 1e15,
        "amplitude_v": amplitude,
        "pn_dbc_hz": measure.leeson_dbc_hz(density ** 2, capacitance, amplitude, OFFSET),
    }


def main():
    header, netlist, folder, vdd = ngspice.environment()

    # Frequency and swing of the running oscillator
    frequency, swing, _ = oscillator.swing_state("Noise swing", header, netlist, folder / "swing",
                                                   vdd, WINDOW, STEP, CODE)

    # Short-circuit noise current of core and tank at the operating point
    log = ngspice.run(noise_deck(header, netlist, vdd, frequency), folder / "noise", "noise")
    density = waves.read_prints(log, required=("density",))["density"]
    results = figures(frequency, swing, density, stimulus.tank_inductance())
    print(f"noise: {frequency / 1e9:.4f} GHz, tank {swing:.3f} Vpp, {results['tank_ff']:.1f} fF", file=sys.stderr)
    print(f"noise_pa_rthz = {results['noise_pa_rthz']:.6g}")
    print(f"pn_dbc_hz = {results['pn_dbc_hz']:.6g}")


if __name__ == "__main__":
    ngspice.command("noise", main)
