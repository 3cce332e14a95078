from pathlib import Path

import numpy as np

from mustel import measure, spice
from mustel.benches import oscillator as osc
from mustel.noise.ring_noise import read_spectrum

SWEEP = "dec 10 1e4 2e8"


# PUMP AND FILTER

def pump_deck(vdd, level):
    """Bias, pump and filter with both lines held at a lock point, twice: tails dumping, and both tails steered
    into the lines as during the reset pulse.

    A current-controlled source reads the differential current i(Vp) - i(Vn) that the pump and the filter's
    resistors put into the held lines, which is what reaches the lines' impedance.
    """
    vcm = vdd / 2
    lines = ["pump and filter noise", spice.header().rstrip(), f".param osc_wire={osc.osc_wire():g}",
             spice.netlist(["bias", "cp", "lf"]).rstrip(), f"Vdd vdd 0 {vdd}", f"Vbench vddx 0 {vdd}"]
    for name, bit in (("en", 1), ("high", 1), ("low", 0), ("preset", 0), ("presetb", 1)):
        lines += [f"X{name}_tie 0 vddx {name}_tie {osc.TIE[bit]}", f"X{name} 0 vddx {name}_tie {name} BUFx2_ASAP7_75t_L",
                  f"Cw_{name} {name} 0 {{1f*cap_scale}}"]
    for state, steer, dump in (("idle", "low", "high"), ("on", "high", "low")):
        lines += [f"Xbias_{state} en ibias_{state} vbp_{state} vcm_{state} vdd 0 bias",
                  f"Xcp_{state} {steer} {dump} {steer} {dump} p_{state} n_{state} vcm_{state} ibias_{state} en vdd 0 cp",
                  f"Xlf_{state} p_{state} n_{state} z_p_{state} z_n_{state} vcm_{state} preset presetb 0 lf",
                  f"Vp_{state} p_{state} 0 {vcm + level / 2:.6f}", f"Vn_{state} n_{state} 0 {vcm - level / 2:.6f}",
                  f"Hsense_{state} sense_{state} 0 poly(2) Vp_{state} Vn_{state} 0 1 -1",
                  f"Vac_{state} ac_{state} 0 dc 0 ac 1", f"Rac_{state} ac_{state} 0 1k"]
        lines += [f"Cw_{net}_{state} {net}_{state} 0 {{1f*cap_scale}}" for net in ("ibias", "vbp", "vcm", "z_p", "z_n")]
    control = []
    for index, state in enumerate(("idle", "on")):
        control += [f"noise v(sense_{state}) vac_{state} {SWEEP}", f"setplot noise{2 * index + 1}",
                    f"wrdata pump_{state}.txt onoise_spectrum"]
    lines += [".options rshunt=1e10", ".control"] + control + ["echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise(folder, level):
    """Differential noise current spectra (A/sqrt(Hz)) into the held lines: (frequencies, idle, on)."""
    folder = Path(folder)
    spice.run(pump_deck(spice.vdd(), level), folder, "pump_noise")
    idle = read_spectrum(folder / "pump_idle.txt")
    on = read_spectrum(folder / "pump_on.txt")
    if idle[0].shape != on[0].shape or np.any(idle[0] != on[0]):
        raise measure.MeasurementError("the pump's two noise sweeps differ in frequency")
    return idle[0], idle[1], on[1]


def pump_density(idle, on, duty):
    """Mean differential noise current density (A^2/Hz) of a pump whose tails reach the lines for a share duty
    of each reference cycle: white noise gated at the reference rate keeps that share of its density."""
    idle, on = measure._pair(("idle noise", "on noise"), idle, on, 1)
    if not 0 <= duty < 1:
        raise measure.MeasurementError(f"pump duty {duty} outside 0 to 1")
    return idle ** 2 + duty * np.maximum(on ** 2 - idle ** 2, 0.0)


# HEADER GAIN

HEADER_STEP = 5e-3  # V, either way on vbp
HEADER_PERIODS = 12  # read after the followers and the slices settle


def header_run(folder, name, band, level, shift, estimate):
    """Ring frequency (Hz) with vbp moved by shift at the ring's input, from the operating point.

    The header gate follows vbp through the filter, which the operating point has already settled.
    """
    core = [line.replace(" osc_start vbp ", " osc_start vbp_ring ", 1) if line.startswith("xring ") else line
            for line in osc.ring_and_buffers()]
    core.append(f"Vshift vbp_ring vbp dc {shift:.6f}")
    body = spice.netlist(osc.BLOCKS) + "\n".join(osc.stimulus(band, [(0.0, level)], core)) + "\n"
    period = 1 / estimate
    read = osc.START + osc.START_PERIODS * period + osc.settle_time()
    stop = float(f"{read + HEADER_PERIODS * period:.5e}")
    vectors = [f"v({phase})" for phase in osc.PHASES]
    text = osc.deck(f"ring with vbp moved {shift * 1e3:+.1f} mV", body, stop, period / osc.STEPS_PER_CYCLE,
                    vectors, f"{name}.raw")
    wave = osc.simulate(folder, name, text, stop, vectors)
    return osc.clock_frequency(wave, read, stop)


def header_gain(folder, band, level, estimate):
    """df/dvbp (Hz/V) of the ring at a band and control level, from two runs HEADER_STEP either side."""
    low, high = spice.together([(header_run, Path(folder), name, band, level, shift, estimate)
                                for name, shift in (("low", -HEADER_STEP), ("high", HEADER_STEP))])
    return (high - low) / (2 * HEADER_STEP)
