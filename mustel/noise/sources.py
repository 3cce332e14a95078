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
    """Ring frequency (Hz), the ring's mean supply current (A) and mean supply voltage (V) with a source of
    shift volts in series between reg's vr and the ring's vr port, from the operating point."""
    core = [line.replace(" vbp vr ", " vbp vr_ring ", 1) if line.startswith("xring ") else line
            for line in osc.ring_and_buffers()]
    if not any(" vr_ring " in line for line in core):
        raise spice.SimulationError("the ring's instance has no vr port after vbp")
    core.append(f"Vshift vr_ring vr dc {shift:.6f}")
    body = spice.netlist(osc.BLOCKS) + "\n".join(osc.stimulus(band, [(0.0, level)], core)) + "\n"
    period = 1 / estimate
    read = osc.START + osc.START_PERIODS * period + osc.settle_time()
    stop = float(f"{read + REGULATOR_PERIODS * period:.5e}")
    vectors = [f"v({phase})" for phase in osc.PHASES] + ["v(vr_ring)", "i(vshift)"]
    text = osc.deck(f"ring with vr moved {shift * 1e3:+.1f} mV", body, stop, period / osc.STEPS_PER_CYCLE,
                    vectors, f"{name}.raw")
    wave = osc.simulate(folder, name, text, stop, vectors)
    current = abs(measure.mean_level(wave["time"], wave["i(vshift)"], read, stop))
    supply = measure.mean_level(wave["time"], wave["v(vr_ring)"], read, stop)
    return osc.clock_frequency(wave, read, stop), current, supply


def regulator_gain(folder, band, level, estimate):
    """df/dvr (Hz/V) of the ring at a band and control level, from two runs REGULATOR_STEP either side, and
    the ring's load line on vr through those runs' points: (gain, (resistance, source))."""
    low, high = spice.together([(regulator_run, Path(folder), name, band, level, shift, estimate)
                                for name, shift in (("low", -REGULATOR_STEP), ("high", REGULATOR_STEP))])
    if not high[1] > low[1]:
        raise measure.MeasurementError("the ring's current does not rise with vr")
    resistance = (high[2] - low[2]) / (high[1] - low[1])
    return (high[0] - low[0]) / (high[2] - low[2]), (resistance, low[2] - low[1] * resistance)


# TUNING AND SUPPLY NOISE

def tuning_noise(folder, band, level):
    """Output and input-referred noise spectra (V/sqrt(Hz)) of the two follower outputs, with the stopped
    ring, buffers and bias at their operating point and vr held at osc.stopped_supply, default solver.

    Each follower is referred to its own control line. The followers run from vdd, so the held vr leaves
    their noise as it is. The operating point starts from a KLU run's, given as .nodeset, because the default
    solver reaches it only by source stepping at ss. Returns {name: (frequencies, output, input)}.
    """
    folder = Path(folder)
    probes = {"tune_p": ("xring.tune_p", "vc_p"), "tune_n": ("xring.tune_n", "vc_n")}
    supply = osc.stopped_supply(folder, band, level)
    lines = osc.stimulus(band, [(0.0, level)], osc.ring_and_buffers(), ac="vc_p", supply=supply)
    lines = [line + " ac 0" if line.startswith("vc_n ") else line for line in lines]
    body = spice.netlist(osc.BLOCKS) + "\n".join(lines) + "\n"
    nodeset = start_point(folder, "noise_op", body)

    # One plot pair (spectrum, integral) per analysis: noise1, noise3.
    control = []
    for index, (name, (node, source)) in enumerate(probes.items()):
        control += [f"noise v({node}) {source} {SWEEP}", f"setplot noise{2 * index + 1}",
                    f"wrdata noise_{name}.txt onoise_spectrum inoise_spectrum"]
    text = "\n".join(["ring follower noise", osc.header().rstrip(), f".param osc_wire={osc.osc_wire():g}",
                      body.rstrip(), nodeset.rstrip(), ".options method=trap rshunt=1e9", ".control"] + control +
                     ["echo mustel: run complete", ".endc", ".end"]) + "\n"
    spice.run(text, folder, "noise")
    return {name: read_pair(folder / f"noise_{name}.txt") for name in probes}


def start_point(folder, name, body):
    """.nodeset lines from a KLU operating point of body, for a run on the default solver."""
    start = "\n".join([f"operating point for noise", osc.header().rstrip(), f".param osc_wire={osc.osc_wire():g}",
                       body.rstrip(), osc.OPTIONS, ".control", "op", f"write {name}.raw",
                       "echo mustel: run complete", ".endc", ".end"]) + "\n"
    spice.run(start, folder, name)
    return osc.held(osc.final_state(Path(folder) / f"{name}.raw"), body).replace(".ic ", ".nodeset ")


def regulator_noise(folder, load):
    """Output noise spectrum of vr (frequencies, V/sqrt(Hz), V/sqrt(Hz)) and vr (V), with reg and the bias
    block at their operating point, the slow path held at its centre, and the ring replaced by its load line
    (resistance, source) from regulator_gain, as the reg bench takes it. The stopped ring of a .noise deck
    draws no running ring's current, and with reg on it the operating point at ff, -40 C found no solution
    (doc/notes/reg.md)."""
    folder = Path(folder)
    resistance, source = load
    vdd = spice.vdd()
    lines = [f"vdd vdd 0 {vdd} ac 1", "vss vss 0 0"]   # ac names the input; onoise ignores it
    for name, net, bit in (("en", "osc_en", 1), ("start", "osc_start", 0), ("preset", "preset", 0),
                           ("track", "track_en", 0)):
        lines += [f"xtie_{name} vss vdd {name}_tie {osc.TIE[bit]}",
                  f"xbuf_{name} vss vdd {name}_tie {net} BUFx2_ASAP7_75t_L"]
    lines += ["xbuf_bias_en vss vdd en_tie bias_en BUFx2_ASAP7_75t_L", "xbias bias_en ibias vbp vcm vdd vss bias",
              "Nref ibias ibias vss vss nmos_lvt l=480n nfin=39",
              "xreg vbp osc_en osc_start preset track_en vcm vcm vr track_high track_low vdd vss reg",
              f"Rring vr ring_source {resistance:.6g}", f"vring ring_source 0 {source:.6f}"]
    lines += [f"Cw_{net} {net} vss {{1f*cap_scale}}" for net in ("vbp", "vcm", "vr", "osc_en", "osc_start",
                                                                   "preset", "track_en", "track_high", "track_low")]
    body = spice.netlist(osc.BLOCKS) + "\n".join(lines) + "\n"
    nodeset = start_point(folder, "regulator_op", body)
    supply = osc.final_state(folder / "regulator_op.raw").get("vr")
    if supply is None:
        raise measure.MeasurementError("the regulator's operating point holds no vr")
    text = "\n".join(["regulator noise on the ring's load line", osc.header().rstrip(),
                      f".param osc_wire={osc.osc_wire():g}", body.rstrip(), nodeset.rstrip(),
                      ".options rshunt=1e9", ".control", f"noise v(vr) vdd {SWEEP}", "setplot noise1",
                      "wrdata noise_regulator.txt onoise_spectrum inoise_spectrum",
                      "echo mustel: run complete", ".endc", ".end"]) + "\n"
    spice.run(text, folder, "noise")
    return read_pair(folder / "noise_regulator.txt"), supply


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
