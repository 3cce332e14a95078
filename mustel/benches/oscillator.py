import contextlib
import os
import re
import resource
from pathlib import Path

import numpy as np

from mustel import measure, spice

BLOCKS = ["bias", "buf", "div2", "reg", "ring"]
DIVIDER_INPUT = "0.45f"  # div2 clock input, four 2-fin gates
CLOCKS = ["clk0", "clk90", "clk180", "clk270"]
PHASES = [f"ph{index}" for index in range(8)]
SERIALIZER_LOAD = "4f"
WINDOW = 0.25  # half width of the control window, differential volts
STEPS_PER_CYCLE = 50

# 1 GOhm from every node gives the TSPC divider's dynamic nodes and the bank's off branch nodes a DC path,
# so the operating point exists; it costs 0.7 nA a node. KLU finds that point where the default solver
# stops on a singular matrix (devices with drain and source tied).
OPTIONS = ".options method=trap klu rshunt=1e9"

TIE = {0: "TIELOx1_ASAP7_75t_L", 1: "TIEHIx1_ASAP7_75t_L"}
BAND_EDGE = 20e-12  # edge of a band step at the buffer input
SLOW_DRIVE = 0.25  # z_p - z_n that drives the slow path to an end of its range, V
SLOW_DRIVE_SIGN = {None: 0, "top": 1, "bottom": -1}  # z_p above z_n raises vr


# No analog block is drawn, so every wire load of the oscillator (ring, phase buffers, osc_core) is doubled as
# the layout estimate. MUSTEL_OSC_WIRE=1 gives the bare schematic for the wire-load report.
OSC_WIRE = 2.0


def osc_wire():
    """Oscillator wire load factor: OSC_WIRE unless MUSTEL_OSC_WIRE sets another."""
    return float(os.environ.get("MUSTEL_OSC_WIRE", OSC_WIRE))


def cpu_seconds():
    """CPU time of this process and of its finished ngspice runs."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# CONDITIONS
# The drift runs move temperature and supply away from the corner's, with the same process and passives.

_conditions = {}


@contextlib.contextmanager
def conditions(temp=None, supply=None):
    """Runs inside take this temperature (C) and supply (V) in place of the corner's."""
    saved, saved_vdd = dict(_conditions), os.environ.get("SIGNOFF_VDD")
    if temp is not None:
        _conditions["temp"] = float(temp)
    if supply is not None:
        _conditions["vdd"] = float(supply)
        os.environ["SIGNOFF_VDD"] = f"{float(supply):.6g}"
    try:
        yield
    finally:
        _conditions.clear()
        _conditions.update(saved)
        if saved_vdd is None:
            os.environ.pop("SIGNOFF_VDD", None)
        else:
            os.environ["SIGNOFF_VDD"] = saved_vdd


def header():
    """The corner's header, with the temperature and supply of the active conditions."""
    text = spice.header()
    if not _conditions:
        return text
    if os.environ.get("SIGNOFF_HEADER") and text.startswith(".include"):
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if "temp" in _conditions:
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {_conditions['temp']:g}", text, flags=re.M | re.I)
        if count != 1:
            raise spice.SimulationError("the corner header has no single .temp line")
    if "vdd" in _conditions:
        text, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={_conditions['vdd']:.6g}", text,
                              flags=re.M | re.I)
        if count != 1:
            raise spice.SimulationError("the corner header has no single vdd parameter")
    return text


def temperature():
    """Temperature of the runs, C."""
    if "temp" in _conditions:
        return _conditions["temp"]
    if os.environ.get("SIGNOFF_HEADER"):
        found = re.search(r"^\.temp\s+(\S+)", Path(os.environ["SIGNOFF_HEADER"]).read_text(), re.M | re.I)
        if found:
            return float(found[1])
    return spice.temperature()


# DECKS

def ring_and_buffers():
    """The ring and its eight phase buffers as osc_core connects them, with the divider inputs as capacitors.

    The tuning runs leave the TSPC dividers out: they only load the buffer outputs, and at 50 steps a cycle in
    the lower bands they stop ngspice on a too-small step.
    """
    lines = ["xring vc_p vc_n band0 band1 band2 band3 band4 osc_en osc_start vbp vr ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring"]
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
    return ["xcore vc_p vc_n band0 band1 band2 band3 band4 osc_en osc_start vbp vr clk0 clk90 clk180 clk270 div2_out",
            f"+ div2_outb vdd vss {name}",
            "Cw_div2_out div2_out vss {1f*cap_scale}",
            "Cdiv_div2_out div2_out vss 0.25f",  # div678 clock input, 4 fins
            "Cw_div2_outb div2_outb vss {1f*cap_scale}"]


def band_sources(band):
    """Lines that drive band0 to band4 through kit buffers, from tie cells for a fixed code or from PWL
    sources for a list of (time, code) steps.

    The sources drive the buffers through 2 kOhm, about a logic cell's output. From an ideal source the
    buffer's internal node stopped ff start-up runs on a too-small step when the ring started.
    """
    vdd = spice.vdd()
    lines = []
    if isinstance(band, (int, np.integer)):
        for index in range(5):
            lines.append(f"xtie_band{index} vss vdd band{index}_tie {TIE[(int(band) >> index) & 1]}")
            lines.append(f"xbuf_band{index} vss vdd band{index}_tie band{index} BUFx2_ASAP7_75t_L")
        return lines
    steps = list(band)
    for index in range(5):
        points = [(0.0, (steps[0][1] >> index) & 1)]
        for time, code in steps[1:]:
            bit = (code >> index) & 1
            points += [(time, points[-1][1]), (time + BAND_EDGE, bit)]
        text = " ".join(f"{time:.5e} {vdd * bit:g}" for time, bit in points)
        lines.append(f"vband{index} band{index}_drive vss pwl({text})")
        lines.append(f"Rband{index} band{index}_drive band{index}_src 2k")
        lines.append(f"xbuf_band{index} vss vdd band{index}_src band{index} BUFx2_ASAP7_75t_L")
    return lines


def slow_nodeset(slow, vdd, prefix="xreg"):
    """A .nodeset that starts the operating point with reg's slow node and end flags at the end of the range
    that the slow path is driven to. From every node at 0 V, the operating point at ss, -40 C with the slow
    path at its top found no solution, the kit model going to NaN (doc/notes/reg.md); with this start it
    converges. The solution is the same: a nodeset only starts Newton's iterations."""
    top = SLOW_DRIVE_SIGN[slow] > 0
    high, low = (vdd, 0.0) if top else (0.0, vdd)
    levels = {f"{prefix}.vs": 0.02 if top else vdd - 0.02, "track_high": high, "track_low": low,
              f"{prefix}.xhigh.onb": vdd - high, f"{prefix}.xlow.onb": vdd - low}
    return ".nodeset " + " ".join(f"v({node})={level:g}" for node, level in levels.items())


def stimulus(band, control_points, core, ac=None, offset=0.0, slow=None, supply=None):
    """Supplies, bias, control inputs and serializer loads around an oscillator (lines in core).

    band is a code, or a list of (time, code) steps. control_points is a list of (time, differential volts)
    for the PWL control sources. Every control input comes from a kit BUFx2, as the logic drives it, and
    osc_en is high from the start, so the ring has to leave its DC operating point by itself. ac names the
    control line ("vc_p" or "vc_n") that carries a unit AC source, for the follower analysis, and offset
    moves both lines together from vdd/2. slow None holds the regulator's slow path at its centre; "top" or
    "bottom" lets it track a filter voltage of +SLOW_DRIVE or -SLOW_DRIVE, so the operating point leaves it
    at that end of its range. supply, for the .ac decks of a stopped ring only, puts vr on a source at that
    level in place of reg (stopped_supply).
    """
    if slow not in SLOW_DRIVE_SIGN:
        raise ValueError(f"slow path state {slow!r} is not one of {list(SLOW_DRIVE_SIGN)}")
    vdd = spice.vdd()
    vcm = vdd / 2 + offset
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0"]

    # CONTROL INPUTS
    lines += band_sources(band)
    lines.append(f"xtie_en vss vdd en_tie {TIE[1]}")
    lines.append("xbuf_en vss vdd en_tie osc_en BUFx2_ASAP7_75t_L")
    lines.append(f"xtie_start vss vdd start_tie {TIE[0]}")
    lines.append("xbuf_start vss vdd start_tie osc_start BUFx2_ASAP7_75t_L")
    lines.append("xbuf_bias_en vss vdd en_tie bias_en BUFx2_ASAP7_75t_L")

    # BIAS AND RING SUPPLY
    # The pump's reference input, a diode of 39 fins at l=480n, loads ibias. With no filter here, the slow
    # path's inputs sit at vcm, and it is held (track_en low) and out of preset, as after calibration. To
    # reach an end of its range it tracks a fixed z_p - z_n instead.
    lines.append("xbias bias_en ibias vbp vcm vdd vss bias")
    lines.append("Nref ibias ibias vss vss nmos_lvt l=480n nfin=39")
    lines.append(f"xtie_preset vss vdd preset_tie {TIE[0]}")
    lines.append("xbuf_preset vss vdd preset_tie preset BUFx2_ASAP7_75t_L")
    if supply is not None:
        lines.append(f"vr_held vr vss {supply:.6f}")
    elif slow is None:
        lines.append("xbuf_track vss vdd preset_tie track_en BUFx2_ASAP7_75t_L")
        lines.append("xreg vbp osc_en osc_start preset track_en vcm vcm vr track_high track_low vdd vss reg")
    else:
        drive = SLOW_DRIVE_SIGN[slow] * SLOW_DRIVE / 2
        lines.append(f"xtie_track vss vdd track_tie {TIE[1]}")
        lines.append("xbuf_track vss vdd track_tie track_en BUFx2_ASAP7_75t_L")
        lines.append(f"vz_p z_p 0 {vdd / 2 + drive:.6f}")
        lines.append(f"vz_n z_n 0 {vdd / 2 - drive:.6f}")
        lines.append("xreg vbp osc_en osc_start preset track_en z_p z_n vr track_high track_low vdd vss reg")
        lines.append(slow_nodeset(slow, vdd))
    lines += [f"Cw_{net} {net} vss {{1f*cap_scale}}" for net in ("vbp", "vcm", "vr", "preset", "track_en",
                                                                  "track_high", "track_low")]

    # CONTROL VOLTAGES
    plus = " ".join(f"{time:.5e} {vcm + volts / 2:.6f}" for time, volts in control_points)
    minus = " ".join(f"{time:.5e} {vcm - volts / 2:.6f}" for time, volts in control_points)
    for line, levels in (("vc_p", plus), ("vc_n", minus)):
        small = " ac 1" if ac == line else ""
        lines.append(f"{line} {line} 0{small} pwl({levels})")

    # WIRES BETWEEN BLOCKS
    for net in [f"band{index}" for index in range(5)] + ["osc_en", "osc_start", "bias_en"]:
        lines.append(f"Cw_{net} {net} vss {{1f*cap_scale}}")

    # OSCILLATOR AND SERIALIZER LOAD
    # The operating point holds ph0 low and ph4 high, so the ring leaves its symmetric state at once. On vr
    # near 0.45 V (ff, -40 C) the symmetric state took 3 ns to decay.
    lines += core
    prefix = "" if any(line.startswith("xring ") for line in core) else "xcore."
    lines.append(f".ic v({prefix}ph0)=0 v({prefix}ph4)={0.45 * vdd / 0.7:.4f}")
    lines += [f"Cser_{clock} {clock} vss {{{SERIALIZER_LOAD}*cap_scale}}" for clock in CLOCKS]
    return lines


def deck(title, body, stop, max_step, vectors, raw, options=OPTIONS, state=None):
    """A complete transient deck from the operating point. With a state name it also writes every node
    voltage at every time point to that raw file, for a run that another continues."""
    writes = [f"write {raw} {' '.join(vectors)}"] + ([f"write {state}"] if state else [])
    lines = [title, header().rstrip(), f".param osc_wire={osc_wire():g}", body.rstrip(), options,
             ".control", f"tran 1p {stop:.6e} 0 {max_step:.4e}", "set filetype=binary"] + writes + [
             "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# CONTINUED RUNS
# A run can carry on where another stopped. The first writes every node voltage at its last time point, and
# the second holds them by .ic through its operating point, which then settles only the devices' internal
# nodes. The second run may take another maximum step, and the ring does not start again.

def state_deck(title, body, stop, max_step, raw, options=OPTIONS):
    """A transient deck that keeps only its last time points and writes every node voltage there."""
    lines = [title, header().rstrip(), f".param osc_wire={osc_wire():g}", body.rstrip(), options,
             ".control", f"tran 1p {stop:.6e} {stop - 2 * max_step:.6e} {max_step:.4e}",
             "set filetype=binary", f"write {raw}", "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_voltages(wave, index):
    """Node voltages of wave at one time point, leaving out currents and the devices' own nodes; None when
    there is none or one is not finite."""
    state = {name[2:-1]: float(values[index]) for name, values in wave.items()
             if name.startswith("v(") and "#" not in name}
    if not state or not all(np.isfinite(list(state.values()))):
        return None
    return state


def final_state(path):
    """Node voltages at the last time point of a raw file, leaving out currents and the devices' own nodes."""
    state = node_voltages(spice.read_raw(path), -1)
    if state is None:
        raise spice.SimulationError(f"{path}: no finite node voltages at its end")
    return state


def held(state, body):
    """.ic lines for every node of state that no voltage source in body drives."""
    driven = set()
    for line in body.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0] in "vV":
            driven.add(words[1].lower())
    items = [f"v({node})={level:.9g}" for node, level in sorted(state.items()) if node.lower() not in driven]
    if not items:
        raise spice.SimulationError("no node to hold")
    return "\n".join(".ic " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)) + "\n"


def pwl(initial, steps, offset=0.0, edge=20e-12):
    """PWL text of a level that starts at initial and moves to each (time, level) of steps with a ramp of
    edge, as seen by a run that begins at offset."""
    level, points = float(initial), []
    for time, new in steps:
        if time + edge <= offset:
            level = float(new)
            continue
        if time <= offset:
            raise ValueError(f"a run beginning at {offset:.4e} s would start inside the ramp at {time:.4e} s")
        points += [(time - offset, level), (time - offset + edge, float(new))]
        level = float(new)
    points = [(0.0, points[0][1] if points else level)] + points
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def netlist_files(blocks=BLOCKS):
    """The files that spice.netlist includes, kit cells last."""
    return [Path(line.split(None, 1)[1]) for line in spice.netlist(blocks).splitlines() if line.startswith(".include")]


def simulate(folder, name, text, stop, vectors):
    """Run a deck and return its waveforms, failing when the run ends before stop."""
    spice.run(text, folder, name)
    return finished(folder, name, stop, vectors)


def finished(folder, name, stop, vectors=()):
    """Waveforms of a run's raw file name.raw, failing when the run ends before stop or lacks a vector."""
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
MEASURED_PERIODS = 2.2  # at least two rising edges whatever the phase
BAND_SETTLE_PERIODS = 1.5  # after a band step: the branch gate and the slices coupling (0.4 ns)
BAND_MEASURED_PERIODS = 2.05  # two edges of every train whatever the phase

# Step-response time constant of the slower follower with the bank's full slice load, from the fitted pole
# that the ring bench prints (`ring.follower_tau_ns`), and the slices' R (Cc + Cv) at the corner.
FOLLOWER_TAU = {"tt": 0.45e-9, "ss": 0.66e-9, "ff": 0.50e-9}
SLICE_TAU = 0.4e-9


def control_levels(points=5):
    return np.linspace(-WINDOW, WINDOW, points)


def settle_time():
    """Hold of a control level before its frequency is read: five time constants of the slower of the
    follower and the slices' coupling, at the current corner."""
    corner = spice.corner_name()
    scales = spice.params()
    slice_tau = SLICE_TAU * scales.get("res_scale", 1.0) * scales.get("cap_scale", 1.0)
    return 5 * max(FOLLOWER_TAU.get(corner, max(FOLLOWER_TAU.values())), slice_tau)


def clock_frequency(wave, start, stop):
    """Frequency of a tuning run between start and stop, from both edges of the eight ring phases where the
    run saved them, else of the four clocks.

    The ring's own edges are slow enough for the crossings to be interpolated within a fraction of the time
    step. The buffered clocks switch in about two steps at ff, which puts a few MHz of noise on a short window.
    """
    names = PHASES if all(f"v({phase})" in wave for phase in PHASES) else CLOCKS
    waves = [wave[f"v({name})"] for name in names]
    return measure.clock_frequency(wave["time"], waves, spice.vdd() / 2, start, stop)


def tuning_run(folder, band, f_low, f_high, levels, slow=None):
    """Frequencies of one band at each control level, from one transient.

    f_low and f_high bound the band's frequency over the window; they set the segment lengths and the step.
    The first level holds from the operating point through the ring's start; every later level holds for
    settle_time() before MEASURED_PERIODS of the slowest period are read. slow sets the regulator's slow path
    as in stimulus().
    """
    return tuning_points(folder, band, f_low, f_high, levels, slow)[0]


def tuning_points(folder, band, f_low, f_high, levels, slow=None):
    """tuning_run() with the mean ring supply vr over each read: (frequencies, supplies)."""
    period = 1.05 / f_low
    hold = settle_time()
    measured = MEASURED_PERIODS * period
    first = START + START_PERIODS * period + hold
    starts = first + measured + (hold + measured) * np.arange(len(levels) - 1)
    starts = np.concatenate([[0.0], starts])
    reads = np.concatenate([[first], starts[1:] + hold])
    stop = float(f"{reads[-1] + measured:.5e}")
    points = [(0.0, levels[0])]
    for start, level in zip(starts[1:], levels[1:]):
        points += [(start - 20e-12, points[-1][1]), (start, level)]
    body = spice.netlist(BLOCKS) + "\n".join(stimulus(band, points, ring_and_buffers(), slow=slow)) + "\n"
    vectors = [f"v({phase})" for phase in PHASES] + ["v(vr)"]
    text = deck(f"ring band {band} tuning", body, stop, 1 / (f_high * STEPS_PER_CYCLE), vectors, f"band{band}.raw")
    wave = simulate(folder, f"band{band}", text, stop, vectors)
    frequencies = np.array([clock_frequency(wave, read, min(read + measured, stop)) for read in reads])
    supplies = np.array([measure.mean_level(wave["time"], wave["v(vr)"], read, min(read + measured, stop))
                         for read in reads])
    return frequencies, supplies


def level_runs(folder, level, estimates):
    """Frequencies of every band at one control level, from two transients that step through the bands.

    The control holds its level from the operating point on, so the followers settle only once, before the
    first band is read. Each run takes one half of the codes in Gray order (one branch switches at each step),
    the two at once, and each later band holds for BAND_SETTLE_PERIODS before BAND_MEASURED_PERIODS are read. estimates holds
    each band's frequency at or below this level (Hz); it sets the segment lengths, and the half's median sets
    the maximum step.
    """
    estimates = np.asarray(estimates, dtype=float)
    frequencies = np.zeros(len(estimates))
    order = [code ^ (code >> 1) for code in range(len(estimates))]
    half = len(order) // 2
    parts = [(level_part, folder, level, codes, estimates, part)
             for part, codes in enumerate((order[:half], order[half:]))]
    for codes, found in zip((order[:half], order[half:]), spice.together(parts)):
        frequencies[codes] = found
    return frequencies


def level_part(folder, level, codes, estimates, part):
    """Frequencies of codes, in order, at one control level from one transient (see level_runs)."""
    periods = 1.05 / estimates[codes]
    starts, reads, ends = [0.0], [START + START_PERIODS * periods[0] + settle_time()], []
    for index, period in enumerate(periods):
        if index:
            starts.append(ends[-1])
            reads.append(ends[-1] + BAND_SETTLE_PERIODS * period)
        ends.append(reads[-1] + BAND_MEASURED_PERIODS * period)
    stop = float(f"{ends[-1]:.5e}")
    steps = list(zip(starts, codes))
    body = spice.netlist(BLOCKS) + "\n".join(stimulus(steps, [(0.0, level)], ring_and_buffers())) + "\n"
    vectors = [f"v({phase})" for phase in PHASES]
    name = f"level{level:+.3f}_{part}".replace("+", "p").replace("-", "m")
    max_step = 1 / (np.median(estimates[codes]) * STEPS_PER_CYCLE)
    text = deck(f"ring at {level:+.3f} V, bands {codes[0]} to {codes[-1]}", body, stop, max_step, vectors,
                f"{name}.raw")
    wave = simulate(folder, name, text, stop, vectors)
    return [clock_frequency(wave, read, min(end, stop)) for read, end in zip(reads, ends)]


# TUNING LINEARITY

def linearity(levels, frequencies, reach=0.8 * WINDOW, points=81):
    """Largest over smallest Kvco between -reach and +reach, from a cubic least-squares fit of f(v).

    levels must increase and span the reach; at least five are needed, so the fit has a residual. A gain
    that is not positive over the reach raises.
    """
    levels, frequencies = measure._pair(("control levels", "frequencies"), levels, frequencies, 5)
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasurementError("control levels do not increase")
    if levels[0] > -reach or levels[-1] < reach:
        raise measure.MeasurementError(f"levels {levels[0]:+.3f} to {levels[-1]:+.3f} V do not span +-{reach} V")
    curve = np.polynomial.Polynomial.fit(levels, frequencies, 3).deriv()
    gains = curve(np.linspace(-reach, reach, points))
    if np.any(gains <= 0):
        raise measure.MeasurementError("Kvco is not positive over the reach")
    return float(gains.max() / gains.min())


# FOLLOWERS

SINKS = {"p": ("xring.nsink_p", "tune_p", "nmos_lvt"), "n": ("xring.nsource_n", "tune_n", "pmos_lvt")}
DIP = 0.05  # common-mode dip of the lines during the pump's reset pulse, V
POLE_PROBE = 50e6  # Hz, well below the follower pole


def model_exponent(model):
    """MEXP of a kit model at the current corner, the exponent of BSIM-CMG's Vdseff smoothing."""
    process = spice.process()
    card = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / f"7nm_{process.upper()}.pm"
    text = card.read_text().lower()
    start = text.find(f".model {model} ")
    if start < 0:
        raise spice.SimulationError(f"{card}: no model {model}")
    end = text.find(".model", start + 1)
    found = re.search(r"\bmexp\s*=\s*([-+0-9.e]+)", text[start:end if end > 0 else None])
    if not found:
        raise spice.SimulationError(f"{card}: model {model} has no mexp")
    return float(found[1])


def saturation_margin(vds, vdseff, exponent):
    """Vds - Vdsat in V, with Vdsat recovered from BSIM-CMG's Vdseff = Vds / (1 + (Vds/Vdsat)^m)^(1/m).

    Negative in the linear region. vds and vdseff are magnitudes and must be positive.
    """
    vds, vdseff, exponent = float(vds), float(vdseff), float(exponent)
    if not (vds > 0 and vdseff > 0 and exponent > 0) or not np.isfinite(vds + vdseff + exponent):
        raise measure.MeasurementError(f"vds {vds}, vdseff {vdseff} and exponent {exponent} must be positive")
    if vdseff >= vds:
        raise measure.MeasurementError(f"vdseff {vdseff} is not below vds {vds}")
    vdsat = vds / ((vds / vdseff) ** exponent - 1) ** (1 / exponent)
    return vds - vdsat


def follower_margins(folder):
    """Least saturation margin (V) of each follower's current source at both window edges, with the lines
    at vdd/2 and dipped by DIP, from operating points of the stopped ring and buffers (band 31) with vr held
    at stopped_supply."""
    vdd = spice.vdd()
    supply = stopped_supply(folder, 31, 0.0)
    lines, points = [], []
    for vd in (-WINDOW, WINDOW):
        for offset in (0.0, -DIP):
            points.append((vd, offset))
    margins = {"p": [], "n": []}
    for index, (vd, offset) in enumerate(points):
        body = spice.netlist(BLOCKS) + "\n".join(stimulus(31, [(0.0, vd)], ring_and_buffers(), offset=offset,
                                                           supply=supply)) + "\n"
        probes = []
        for side, (device, node, _) in SINKS.items():
            probes += [f"v(xring.{node})", f"@n.{device}[vdseff]"]
        text = "\n".join([f"ring follower operating point {vd:+.3f} V, {offset:+.3f} V", header().rstrip(),
                          f".param osc_wire={osc_wire():g}", body.rstrip(), OPTIONS, ".control", "op",
                          "print " + " ".join(probes), "echo mustel: run complete", ".endc", ".end"]) + "\n"
        log = spice.run(text, folder, f"follower_op{index}")
        values = {}
        for probe in probes:
            found = re.search(rf"^{re.escape(probe)}\s*=\s*(\S+)", log, re.M | re.I)
            if not found:
                raise spice.SimulationError(f"follower_op{index}: {probe} missing from the log")
            values[probe] = float(found[1])
        for side, (device, node, model) in SINKS.items():
            out = values[f"v(xring.{node})"]
            vds = out if side == "p" else vdd - out
            margins[side].append(saturation_margin(vds, values[f"@n.{device}[vdseff]"], model_exponent(model)))
    return {side: min(values) for side, values in margins.items()}


def equivalent_pole(frequency, phase, probe=POLE_PROBE):
    """Single pole (Hz) that gives the response's phase lag (rad, unwrapped) at probe.

    The follower's gate-source capacitance carries part of the signal straight through, so the magnitude
    never falls far; the loop sees the follower as the delay that the low-frequency phase lag measures.
    """
    frequency = measure._series("frequencies", frequency, 3)
    phase = measure._series("phases", phase, 3)
    if frequency.size != phase.size or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("frequencies must increase and match the phases")
    if not frequency[0] <= probe <= frequency[-1]:
        raise measure.MeasurementError(f"{probe:.3g} Hz lies outside the sweep")
    lag = -float(np.interp(np.log(probe), np.log(frequency), phase))
    if not 0 < lag < np.pi / 2:
        raise measure.MeasurementError(f"phase lag {np.degrees(lag):.2f} deg at {probe:.3g} Hz is not a lag below 90")
    return probe / np.tan(lag)


def fitted_pole(frequency, magnitude, phase, probe=POLE_PROBE):
    """Pole and zero (Hz) of H0 (1 + s/z) / (1 + s/p), from the low-frequency lag at probe and the ratio of the
    high- to the low-frequency gain. Returns (pole, zero); the step response settles with 1 / (2 pi pole)."""
    magnitude = measure._series("magnitudes", magnitude, 3)
    ratio = magnitude[-1] / magnitude[0]
    if not 0 < ratio < 1:
        raise measure.MeasurementError(f"gain ratio {ratio:.3f} between the ends of the sweep is not below 1")
    delay = 1 / (2 * np.pi * equivalent_pole(frequency, phase, probe))
    pole = (1 - ratio) / delay / (2 * np.pi)
    return pole, pole / ratio


def read_ac(path):
    """Frequency, magnitude and unwrapped phase from an ngspice wrdata file of mag() and cph() of one node."""
    try:
        text = Path(path).read_text()
        table = np.loadtxt(text.splitlines(), ndmin=2) if text.strip() else np.zeros((0, 4))
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    if table.shape[1] != 4 or table.shape[0] < 3:
        raise measure.MeasurementError(f"{path}: {table.shape} table, four columns and three rows expected")
    if np.any(table[:, 0] != table[:, 2]):
        raise measure.MeasurementError(f"{path}: the two frequency columns differ")
    return table[:, 0], table[:, 1], table[:, 3]


def stopped_supply(folder, band, level):
    """vr (V) that reg holds at the operating point of a ring deck, where the .ic holds ph0 low and ph4 high.

    The .ac decks linearise the ring in its stopped state, which draws no running ring's current. With reg
    on that state the operating point at ff, -40 C found no solution (doc/notes/reg.md), so those decks hold
    vr on a source at the level that reg gives the held ring, within a few mV of the running ring's. The
    followers run from vdd, and vr only sets the DC level of the stopped ring's nodes there."""
    name = "supply_op"
    body = spice.netlist(BLOCKS) + "\n".join(stimulus(band, [(0.0, level)], ring_and_buffers())) + "\n"
    body += ".save v(vr)\n"
    text = deck(f"ring supply at the operating point, band {band}", body, 2e-12, 1e-12, ["v(vr)"], f"{name}.raw")
    wave = simulate(folder, name, text, 2e-12, ["v(vr)"])
    return float(wave["v(vr)"][0])


def follower_response(folder, band=31, levels=(-WINDOW, 0.0, WINDOW)):
    """Equivalent pole, fitted pole and zero of each follower at each control level, from .ac runs of the
    ring and buffers at the current corner, with vr held at stopped_supply. Returns
    {side: [(level, equivalent, pole, zero), ...]}."""
    folder = Path(folder)
    found = {"p": [], "n": []}
    supply = stopped_supply(folder, band, 0.0)
    for side, (_, node, _) in SINKS.items():
        for index, level in enumerate(levels):
            name = f"follower_ac_{side}{index}"
            body = spice.netlist(BLOCKS) + "\n".join(stimulus(band, [(0.0, level)], ring_and_buffers(),
                                                               ac=f"vc_{side}", supply=supply)) + "\n"
            text = "\n".join([f"ring follower {side} at {level:+.3f} V", header().rstrip(),
                              f".param osc_wire={osc_wire():g}", body.rstrip(), OPTIONS, ".control",
                              "ac dec 20 1e6 1e11",
                              f"wrdata {name}.txt mag(v(xring.{node})) cph(v(xring.{node}))",
                              "echo mustel: run complete", ".endc", ".end"]) + "\n"
            spice.run(text, folder, name)
            frequency, magnitude, phase = read_ac(folder / f"{name}.txt")
            pole, zero = fitted_pole(frequency, magnitude, phase)
            found[side].append((level, equivalent_pole(frequency, phase), pole, zero))
    return found


def follower_poles(folder):
    """Lowest equivalent pole (Hz) of each follower over the window, band 31 (the largest slice load), at the
    current corner: {"p": vc_p's NMOS follower, "n": vc_n's PMOS follower}."""
    response = follower_response(folder)
    return {side: min(row[1] for row in rows) for side, rows in response.items()}


def corner_tag():
    return re.sub(r"\W", "_", spice.corner_name())
