# Fine DAC bench: DNL of the array at the tank swing of its own corner

import sys

from whittlestep import array, measure, ngspice, stimulus, waves

STEP = 2e-12
SETTLE = 15e-9
WINDOW = 4e-9
CODES = list(range(128))
SLOT_PERIODS = 2      # the lines switch early in the first period
MEASURED_PERIODS = 1


def oscillator_deck(header, netlist, vdd):
    """Return the whole oscillator at coarse 32 fine 64, enabled from the start."""
    return (
        ngspice.deck_head("Fine DAC swing", header, netlist)
        + f".include {ngspice.ROOT / 'benches' / 'include' / 'oscillator.inc'}\n"
        + stimulus.enable(0, vdd)
        + stimulus.clock(10e-9, 2.5e-9, vdd)
        + stimulus.code_sources([(0.0, 32, 64)], vdd)
        + stimulus.tank_noise(0)
        + ".option method=gear reltol=1e-4\n"
        + f".tran {STEP:g} {SETTLE:.4e} 0 {STEP:g}\n"
        + ".control\nsave v(tankp) v(tankn)\nrun\n"
        + "let vtank = v(tankp) - v(tankn)\nlet vcm = (v(tankp) + v(tankn)) / 2\n"
        + "set wr_singlescale\nset wr_vecnames\nwrdata tank.txt vtank vcm\n.endc\n.end\n"
    )


def tank_swing(record):
    """Return frequency, differential peak-to-peak swing and common mode of the last window."""
    time = record["time"]
    start, stop = time[-1] - WINDOW, time[-1]
    inside = time >= start
    return (measure.frequency(time, record["vtank"], start, stop),
            measure.swing_pp(time, record["vtank"], start, stop),
            float(record["vcm"][inside].mean()))


def array_figures(record, period, slot):
    """Return the DNL figures of a 128-code array record."""
    result = measure.dnl(array.capacitance(record, period, slot, len(CODES), measured_periods=MEASURED_PERIODS))
    return {
        "dnl_lsb": result.max_abs_dnl,
        "worst_code": result.worst_code,
        "reversals": result.reversals,
        "step_af": result.lsb * 1e18,
    }


def main():
    header, netlist, folder, vdd = ngspice.environment()

    # Tank swing of the whole oscillator at this corner
    ngspice.run(oscillator_deck(header, netlist, vdd), folder / "swing", "swing")
    frequency, swing, common = tank_swing(waves.read_wrdata(folder / "swing" / "tank.txt", ("vtank", "vcm")))
    print(f"finedac: tank {frequency / 1e9:.4f} GHz, {swing:.3f} Vpp, common mode {common:.3f} V", file=sys.stderr)

    # Every code on the array alone at that swing
    deck, period, slot = array.deck("Fine DAC array", header, netlist, frequency, swing, common, CODES, vdd,
                                    slot_periods=SLOT_PERIODS)
    ngspice.run(deck, folder / "array", "array")
    figures = array_figures(waves.read_wrdata(folder / "array" / "array.txt", ("vd", "id")), period, slot)
    print(f"tank_vpp = {swing:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, ngspice.SimulationError) as error:
        print(f"finedac: {error}", file=sys.stderr)
        sys.exit(1)
