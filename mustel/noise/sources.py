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


# REGULATOR GAIN

REGULATOR_STEP = 5e-3  # V, either way between reg's vr and the ring's
REGULATOR_PERIODS = 12  # read after the followers and the slices settle


def regulator_run(folder, name, band, level, shift, estimate):
    """Ring frequency (Hz) with a source of shift volts in series between reg's vr and the ring's vr port,
    from the operating point."""
    core = [line.replace(" vbp vr ", " vbp vr_ring ", 1) if line.startswith("xring ") else line
            for line in osc.ring_and_buffers()]
    if not any(" vr_ring " in line for line in core):
        raise spice.SimulationError("the ring's instance has no vr port after vbp")
    core.append(f"Vshift vr_ring vr dc {shift:.6f}")
    body = spice.netlist(osc.BLOCKS) + "\n".join(osc.stimulus(band, [(0.0, level)], core)) + "\n"
    period = 1 / estimate
    read = osc.START + osc.START_PERIODS * period + osc.settle_time()
    stop = float(f"{read + REGULATOR_PERIODS * period:.5e}")
    vectors = [f"v({phase})" for phase in osc.PHASES]
    text = osc.deck(f"ring with vr moved {shift * 1e3:+.1f} mV", body, stop, period / osc.STEPS_PER_CYCLE,
                    vectors, f"{name}.raw")
    wave = osc.simulate(folder, name, text, stop, vectors)
    return osc.clock_frequency(wave, read, stop)


def regulator_gain(folder, band, level, estimate):
    """df/dvr (Hz/V) of the ring at a band and control level, from two runs REGULATOR_STEP either side."""
    low, high = spice.together([(regulator_run, Path(folder), name, band, level, shift, estimate)
                                for name, shift in (("low", -REGULATOR_STEP), ("high", REGULATOR_STEP))])
    return (high - low) / (2 * REGULATOR_STEP)


# TUNING AND SUPPLY NOISE

def tuning_noise(folder, band, level):
    """Output and input-referred noise spectra (V/sqrt(Hz)) of the two follower outputs and of vr, with reg and
    the ring, buffers and bias at their operating point, default solver.

    Each follower is referred to its own control line. vr's output spectrum carries reg's noise (reference,
    amplifier and held slow path) as the ring loads it; its input spectrum has no meaning. The operating point
    starts from a KLU run's, given as .nodeset, because the default solver reaches it only by source stepping
    at ss. Returns {name: (frequencies, output, input)}.
    """
    folder = Path(folder)
    probes = {"tune_p": ("xring.tune_p", "vc_p"), "tune_n": ("xring.tune_n", "vc_n"), "regulator": ("vr", "vc_p")}
    lines = osc.stimulus(band, [(0.0, level)], osc.ring_and_buffers(), ac="vc_p")
    lines = [line + " ac 0" if line.startswith("vc_n ") else line for line in lines]
    body = spice.netlist(osc.BLOCKS) + "\n".join(lines) + "\n"
    start = "\n".join(["ring and regulator operating point for noise", osc.header().rstrip(),
                       f".param osc_wire={osc.osc_wire():g}", body.rstrip(), osc.OPTIONS, ".control", "op",
                       "write noise_op.raw", "echo mustel: run complete", ".endc", ".end"]) + "\n"
    spice.run(start, folder, "noise_op")
    point = osc.final_state(folder / "noise_op.raw")
    if "vr" not in point:
        raise measure.MeasurementError("the noise operating point holds no vr")
    nodeset = osc.held(point, body).replace(".ic ", ".nodeset ")

    # One plot pair (spectrum, integral) per analysis: noise1, noise3, noise5.
    control = []
    for index, (name, (node, source)) in enumerate(probes.items()):
        control += [f"noise v({node}) {source} {SWEEP}", f"setplot noise{2 * index + 1}",
                    f"wrdata noise_{name}.txt onoise_spectrum inoise_spectrum"]
    text = "\n".join(["ring and regulator noise", osc.header().rstrip(), f".param osc_wire={osc.osc_wire():g}",
                      body.rstrip(), nodeset.rstrip(), ".options method=trap rshunt=1e9", ".control"] + control +
                     ["echo mustel: run complete", ".endc", ".end"]) + "\n"
    spice.run(text, folder, "noise")
    found = {name: read_pair(folder / f"noise_{name}.txt") for name in probes}
    found["vr"] = point["vr"]
    return found


def read_pair(path):
    """Frequencies, output and input densities of a wrdata file of onoise_spectrum and inoise_spectrum."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    if table.shape[1] != 4 or table.shape[0] < 10 or not np.all(np.isfinite(table)) or \
            np.any(table[:, 2] != table[:, 0]) or np.any(table[:, [1, 3]] <= 0):
        raise measure.MeasurementError(f"{path}: {table.shape} table")
    return table[:, 0], table[:, 1], table[:, 3]
