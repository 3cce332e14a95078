import os
import re
import resource
from pathlib import Path

import numpy as np

from mustel import measure, spice

BLOCKS = ["bias", "buf", "div2", "ring"]
DIVIDER_INPUT = "0.45f"  # div2 clock input, four 2-fin gates
CLOCKS = ["clk0", "clk90", "clk180", "clk270"]
SERIALIZER_LOAD = "4f"
WINDOW = 0.25  # half width of the control window, differential volts
STEPS_PER_CYCLE = 50

# 1 GOhm from every node gives the TSPC divider's dynamic nodes and the bank's off branch nodes a DC path,
# so the operating point exists; it costs 0.7 nA a node. KLU finds that point where the default solver
# stops on a singular matrix (devices with drain and source tied).
OPTIONS = ".options method=trap klu rshunt=1e9"

TIE = {0: "TIELOx1_ASAP7_75t_L", 1: "TIEHIx1_ASAP7_75t_L"}


def osc_wire():
    """Oscillator wire load factor, 1 unless the doubled-wire study sets MUSTEL_OSC_WIRE."""
    return float(os.environ.get("MUSTEL_OSC_WIRE", "1"))


def cpu_seconds():
    """CPU time of this process and of its finished ngspice runs."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# DECKS

def ring_and_buffers():
    """The ring and its eight phase buffers as osc_core connects them, with the divider inputs as capacitors.

    The tuning runs leave the TSPC dividers out: they only load the buffer outputs, and at 50 steps a cycle in
    the lower bands they stop ngspice on a too-small step.
    """
    lines = ["xring vc_p vc_n band0 band1 band2 band3 band4 osc_en osc_start vbp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring"]
    outputs = {0: "clk0", 1: "tap1", 2: "clk90", 3: "tap3", 4: "clk180", 5: "tap5", 6: "clk270", 7: "tap7"}
    for phase, output in outputs.items():
        lines.append(f"xbuf{phase} ph{phase} {output} vdd vss buf")
        lines.append(f"Cw_ph{phase} ph{phase} vss {{1f*cap_scale*osc_wire}}")
    for phase in (1, 3, 5, 7):
        lines.append(f"Cw_tap{phase} tap{phase} vss {{1f*cap_scale*osc_wire}}")
        lines.append(f"Cdiv_tap{phase} tap{phase} vss {DIVIDER_INPUT}")
    return lines


def osc_core(name="osc_core"):
    """The oscillator core level with its divider outputs wired and loaded as in the PLL."""
    return ["xcore vc_p vc_n band0 band1 band2 band3 band4 osc_en osc_start vbp clk0 clk90 clk180 clk270 div2_out",
            f"+ div2_outb vdd vss {name}",
            "Cw_div2_out div2_out vss {1f*cap_scale}",
            "Cdiv_div2_out div2_out vss 0.25f",  # div678 clock input, 4 fins
            "Cw_div2_outb div2_outb vss {1f*cap_scale}"]


def stimulus(band, control_points, core):
    """Supplies, bias, control inputs and serializer loads around an oscillator (lines in core).

    control_points is a list of (time, differential volts) for the PWL control sources. Every control input
    comes from a tie cell through a kit BUFx2, as the logic drives it, and osc_en is high from the start, so
    the ring has to leave its DC operating point by itself.
    """
    vdd = spice.vdd()
    vcm = vdd / 2
    bits = [(band >> index) & 1 for index in range(5)]
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0"]

    # CONTROL INPUTS
    for index, bit in enumerate(bits):
        lines.append(f"xtie_band{index} vss vdd band{index}_tie {TIE[bit]}")
        lines.append(f"xbuf_band{index} vss vdd band{index}_tie band{index} BUFx2_ASAP7_75t_L")
    lines.append(f"xtie_en vss vdd en_tie {TIE[1]}")
    lines.append("xbuf_en vss vdd en_tie osc_en BUFx2_ASAP7_75t_L")
    lines.append(f"xtie_start vss vdd start_tie {TIE[0]}")
    lines.append("xbuf_start vss vdd start_tie osc_start BUFx2_ASAP7_75t_L")
    lines.append("xbuf_bias_en vss vdd en_tie bias_en BUFx2_ASAP7_75t_L")

    # BIAS
    # The pump's reference input, a diode of 39 fins at l=480n, loads ibias.
    lines.append("xbias bias_en ibias vbp vcm vdd vss bias")
    lines.append("Nref ibias ibias vss vss nmos_lvt l=480n nfin=39")
    lines.append("Cw_vbp vbp vss {1f*cap_scale}")

    # CONTROL VOLTAGES
    plus = " ".join(f"{time:.5e} {vcm + volts / 2:.6f}" for time, volts in control_points)
    minus = " ".join(f"{time:.5e} {vcm - volts / 2:.6f}" for time, volts in control_points)
    lines.append(f"vc_p vc_p 0 pwl({plus})")
    lines.append(f"vc_n vc_n 0 pwl({minus})")

    # OSCILLATOR AND SERIALIZER LOAD
    lines += core
    lines += [f"Cser_{clock} {clock} vss {{{SERIALIZER_LOAD}*cap_scale}}" for clock in CLOCKS]
    return lines


def deck(title, body, stop, max_step, vectors, raw):
    """A complete transient deck from the operating point."""
    lines = [title, spice.header().rstrip(), f".param osc_wire={osc_wire():g}", body.rstrip(), OPTIONS,
             ".control", f"tran 1p {stop:.6e} 0 {max_step:.4e}", "set filetype=binary",
             f"write {raw} {' '.join(vectors)}", "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def netlist_files(blocks=BLOCKS):
    """The files that spice.netlist includes, kit cells last."""
    return [Path(line.split(None, 1)[1]) for line in spice.netlist(blocks).splitlines() if line.startswith(".include")]


def simulate(folder, name, text, stop, vectors):
    """Run a deck and return its waveforms, failing when the run ends before stop."""
    spice.run(text, folder, name)
    wave = spice.read_raw(Path(folder) / f"{name}.raw")
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{name}: run ends at {wave['time'][-1]:.4e} s, before {stop:.4e} s")
    for vector in vectors:
        if vector.lower() not in wave:
            raise spice.SimulationError(f"{name}: vector {vector} missing from the raw file")
    return wave


# TUNING RUNS

START = 0.3e-9  # ring start-up from the operating point, plus START_PERIODS
START_PERIODS = 2.0
SETTLE_PERIODS = 1.0
MEASURED_PERIODS = 2.2  # at least two rising edges whatever the phase


def control_levels(points=5):
    return np.linspace(-WINDOW, WINDOW, points)


def clock_frequency(wave, start, stop):
    """Frequency of a tuning run between start and stop, from the edges of the four clocks."""
    clocks = [wave[f"v({clock})"] for clock in CLOCKS]
    return measure.clock_frequency(wave["time"], clocks, spice.vdd() / 2, start, stop)


def tuning_run(folder, band, f_low, f_high, levels):
    """Frequencies of one band at each control level, from one transient.

    f_low and f_high bound the band's frequency over the window; they set the segment lengths and the step.
    Each level holds for SETTLE_PERIODS + MEASURED_PERIODS of the slowest period plus a margin.
    """
    period = 1.05 / f_low
    segment = (SETTLE_PERIODS + MEASURED_PERIODS) * period
    startup = START + START_PERIODS * period
    starts = startup + segment * np.arange(len(levels))
    stop = float(f"{starts[-1] + segment:.5e}")
    points = [(0.0, levels[0])]
    for start, level in zip(starts[1:], levels[1:]):
        points += [(start - 20e-12, points[-1][1]), (start, level)]
    body = spice.netlist(BLOCKS) + "\n".join(stimulus(band, points, ring_and_buffers())) + "\n"
    vectors = [f"v({clock})" for clock in CLOCKS]
    text = deck(f"ring band {band} tuning", body, stop, 1 / (f_high * STEPS_PER_CYCLE), vectors, f"band{band}.raw")
    wave = simulate(folder, f"band{band}", text, stop, vectors)
    frequencies = []
    for start in starts:
        begin = start + SETTLE_PERIODS * period if start > startup else startup
        frequencies.append(clock_frequency(wave, begin, min(start + segment, stop)))
    return np.array(frequencies)


def corner_tag():
    return re.sub(r"\W", "_", spice.corner_name())
