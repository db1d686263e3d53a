# Whole oscillator runs for command benches

from whittlestep import measure, ngspice, stimulus, waves

# Thermometer lines saved in every run, at the row boundaries and both ends
LINES = (0, 15, 16, 63, 64, 126)
VECTORS = ("vtank", "vcm", "vout") + tuple(f"th{index}" for index in LINES)

# Integration of every oscillator run. Trap at reltol 1e-3 costs less than
# half of gear at 1e-4 and moves a 64-code difference by 0.02%.
OPTIONS = ".option method=trap reltol=1e-3\n"

# Reference clock edges on a 250 MHz grid, at which the decoder is timed
CLOCK = 4e-9
FIRST_EDGE = 0.5e-9

# The decoder releases en on two clock edges and loads the fine word on the third
LOAD_EDGES = 3


def start_edges():
    """Return the clock edges that release the decoder and make its first load."""
    return [FIRST_EDGE + index * CLOCK for index in range(LOAD_EDGES)]


def deck(title, header, netlist, vdd, coarse, fine, stop, step, edges=None):
    """Return a whole-oscillator deck, enabled from the operating point, stepping through the words.

    coarse and fine are lists of (time, word), and edges the clock edges,
    by default those of start_edges. The tank is kicked at the start
    and carries no noise source. The deck writes the differential tank
    voltage, the tank common mode, the divider input and the saved lines to
    tank.txt.
    """
    saved = " ".join(f"v(th{index})" for index in LINES)
    lines = " ".join(f"th{index}" for index in LINES)
    return (
        ngspice.deck_head(title, header, netlist)
        + f".include {ngspice.ROOT / 'benches' / 'include' / 'oscillator.inc'}\n"
        + f".include {ngspice.ROOT / 'benches' / 'include' / 'decoder_cosim.inc'}\n"
        + stimulus.enable(0, vdd)
        + stimulus.clock_pulses(start_edges() if edges is None else edges, vdd)
        + stimulus.word_sources(coarse, fine, vdd)
        + stimulus.tank_kick()
        + OPTIONS
        + f".tran {step:g} {stop:.4e} 0 {step:g}\n"
        + f".control\nsave v(tankp) v(tankn) v(outp) v(outn) {saved}\nrun\n"
        + "let vtank = v(tankp) - v(tankn)\nlet vcm = (v(tankp) + v(tankn)) / 2\nlet vout = v(outp) - v(outn)\n"
        + "".join(f"let th{index} = v(th{index})\n" for index in LINES)
        + f"set wr_singlescale\nset wr_vecnames\nwrdata tank.txt vtank vcm vout {lines}\n.endc\n.end\n"
    )


def read(folder):
    """Return the record that a deck of this module wrote in folder."""
    return waves.read_wrdata(folder / "tank.txt", VECTORS)


def state(record, start, stop, fine, vdd, frequency_bound=measure.FREQUENCY_DRIFT_HZ):
    """Return frequency, smallest whole-cycle swing and mean common mode of the tank in a settled window.

    The window is refused if the saved lines do not hold the fine code or if
    the envelope or frequency still moves.
    """
    time = record["time"]
    measure.check_lines(time, {index: record[f"th{index}"] for index in LINES}, fine, vdd, start, stop)
    frequency, swing = measure.settled_window(time, record["vtank"], start, stop, frequency_bound=frequency_bound)
    return frequency, swing, measure.time_mean(time, record["vcm"], start, stop)


def load_time():
    """Return the clock edge at which the decoder first loads the fine word."""
    return start_edges()[-1]


# First window of a run that needs only the swing and a drive frequency.
# The envelope settles within about 4 ns of the kick and the word loads at
# 8.5 ns, while the pair-node bias still pulls the frequency for up to 28 ns.
# A frequency 1 MHz off moves the array's large-signal capacitance and the
# Leeson estimate by far less than their resolution. A window at 11 ns
# reads a swing within 0.2% of one at 14 ns at every corner and sample.
SWING_START = 11e-9
DRIVE_DRIFT_HZ = 1e6


def swing_state(title, header, netlist, folder, vdd, window, step, code=(32, 64)):
    """Run the oscillator at one code and return its state over the window from SWING_START.

    The run only sets the array drive or the Leeson amplitude, so its
    frequency is held to DRIVE_DRIFT_HZ.
    """
    stop = SWING_START + window
    ngspice.run(deck(title, header, netlist, vdd, [(0.0, code[0])], [(0.0, code[1])], stop, step), folder, "swing")
    return state(read(folder), SWING_START, stop, code[1], vdd, DRIVE_DRIFT_HZ)
