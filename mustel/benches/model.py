import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mustel import measure, spice
from mustel.benches import oscillator as osc
from mustel.benches import pfdcp
from mustel.benches import reg
from mustel.model import LoopParameters, ModelError, crossover_hz, phase_margin_deg, slow_crossover_hz

F_REF = 250e6
RATIOS = (12, 14, 16)
SELECT = {12: (0, 0), 14: (1, 0), 16: (0, 1)}  # N -> (sel0, sel1)
LAST_BAND = 31

# The loop can hold any control voltage up to the edge comparators' thresholds (80 % of the +-0.25 V window)
# before the band steps, so every lock point in that reach counts.
REACH = 0.2
LEVELS = np.linspace(-REACH, REACH, 5)  # control levels of the ring, pump and line runs
POINTS = np.linspace(-REACH, REACH, 9)  # control levels of the lock points
BAND_TRIES = 6  # walk steps to bracket a target from the first guess

TIE = {0: "TIELOx1_ASAP7_75t_L", 1: "TIEHIx1_ASAP7_75t_L"}


class BenchError(RuntimeError):
    pass


# TUNING

def first_guess(target, centres):
    """Band whose centre should lie nearest target, with 1/f linear in the code between measured bands.

    centres maps codes to measured centre frequencies (Hz) and must hold code 0 and the last code. The
    nearest band belongs to the bracketing pair whichever side of target it falls, so the pair is usually
    the guess and one of its two neighbours.
    """
    codes = np.array(sorted(centres))
    if codes[0] != 0 or codes[-1] != LAST_BAND:
        raise measure.MeasurementError("band 0 and the last band are needed for a first guess")
    inverse = np.array([1 / centres[code] for code in codes])
    if np.any(np.diff(inverse) <= 0):
        raise measure.MeasurementError("band centres do not fall from code to code")
    if not inverse[0] < 1 / target < inverse[-1]:
        raise measure.MeasurementError(f"{target / 1e9:.3f} GHz lies outside the bank's centres")
    return int(round(float(np.interp(1 / target, inverse, codes))))


def tuning_gains(levels, frequencies, points):
    """Frequency (Hz) and Kvco (Hz/V) at each of points, from a cubic least-squares fit of f(v).

    levels must increase, hold at least five values, so the fit has a residual, and span the points.
    """
    levels, frequencies = measure._pair(("control levels", "frequencies"), levels, frequencies, 5)
    points = measure._series("points", points)
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasurementError("control levels do not increase")
    if points.min() < levels[0] - 1e-9 or points.max() > levels[-1] + 1e-9:
        raise measure.MeasurementError("points lie outside the measured levels")
    curve = np.polynomial.Polynomial.fit(levels, frequencies, 3)
    gains = curve.deriv()(points)
    if np.any(gains <= 0):
        raise measure.MeasurementError("Kvco is not positive over the reach")
    return curve(points), gains


def bracketing_pair(centre, target, guess, last=LAST_BAND, tries=BAND_TRIES):
    """Bands (c, c + 1) whose centre frequencies bracket target: centre(c) > target >= centre(c + 1).

    centre(band) gives a band's frequency at the window centre, and a band bit of 1 lowers it. The walk
    starts from guess and moves one code a step, so a guess that is off by a few codes costs a few reads.
    """
    band = guess
    for _ in range(tries):
        if not 0 <= band <= last:
            break
        if centre(band) > target:
            if band == last:
                break
            if centre(band + 1) <= target:
                return band, band + 1
            band += 1
        else:
            if band == 0:
                break
            if centre(band - 1) > target:
                return band - 1, band
            band -= 1
    raise measure.MeasurementError(f"no two adjacent band centres bracket {target / 1e9:.3f} GHz")


# One run at the window centre reads band 0 and band 31 for the first guesses. Band 0 lies between 4.4 GHz
# (ss) and 6.5 GHz (ff) there, so its read windows come from the lower bound here and the maximum step from
# the upper one. That run is not settled, because only the guesses use it.
TOP_RANGE = (4e9, 6.5e9)  # Hz, band 0 at the window centre
BOTTOM_LOW = 1.8e9  # Hz, below band 31 at the window centre (2.0 GHz at ss)
SEARCH_MARGIN = 0.97  # estimates interpolated in 1/f lie at or below the band
LEVEL_MARGIN = 0.95  # one timeline for every level, still two periods a read at -0.2 V
# The level runs step at 50 a cycle of 0.95 x 3.5 GHz, about the median of the six bands, whichever ratios a
# bench reads. At the N = 16 pair's own median the jitter bench's control level at 4.0 GHz moved by 4 mV at
# ss, and with it the pump's noise by 6 % and the jitter by 3.7 %.
LEVEL_STEP = 1 / (LEVEL_MARGIN * float(np.median(RATIOS)) * F_REF * osc.STEPS_PER_CYCLE)


def timeline(estimates, settle):
    """Step, read and end times of each band of one run, and its stop time (s).

    The first band holds from the operating point through the ring's start and then for settle; every later
    band holds for BAND_SETTLE_PERIODS after its step. Each read lasts BAND_MEASURED_PERIODS of 1.05 / estimate,
    so an estimate up to 7 % above the band still leaves two edges of every train in the read.
    """
    estimates = measure._series("estimates", estimates, 1)
    if np.any(estimates <= 0) or settle < 0:
        raise measure.MeasurementError("estimates must be positive and the settle time not negative")
    periods = 1.05 / estimates
    starts = [0.0]
    reads = [osc.START + osc.START_PERIODS * periods[0] + settle]
    ends = [reads[0] + osc.BAND_MEASURED_PERIODS * periods[0]]
    for period in periods[1:]:
        starts.append(ends[-1])
        reads.append(ends[-1] + osc.BAND_SETTLE_PERIODS * period)
        ends.append(reads[-1] + osc.BAND_MEASURED_PERIODS * period)
    return np.array(starts), np.array(reads), np.array(ends), float(f"{ends[-1]:.5e}")


def band_run(folder, name, level, bands, estimates, settle=None, max_step=None):
    """Frequencies (Hz) of bands, in the order given, at one control level, from one transient.

    The control holds its level from the operating point on, so the followers settle once, before the first
    read. settle defaults to oscillator.settle_time() and the maximum step to 50 steps a cycle of the
    estimates' median, as in oscillator.level_runs.
    """
    bands = [int(band) for band in bands]
    starts, reads, ends, stop = timeline(estimates, osc.settle_time() if settle is None else settle)
    if len(bands) != len(reads):
        raise measure.MeasurementError(f"{len(bands)} bands and {len(reads)} estimates")
    if max_step is None:
        max_step = 1 / (np.median(estimates) * osc.STEPS_PER_CYCLE)
    vectors = [f"v({phase})" for phase in osc.PHASES] + ["v(vr)"]
    steps = list(zip(starts, bands)) if len(bands) > 1 else bands[0]
    body = spice.netlist(osc.BLOCKS) + "\n".join(osc.stimulus(steps, [(0.0, level)], osc.ring_and_buffers()))
    body += "\n.save " + " ".join(vectors) + "\n"
    title = f"model bench ring at {level:+.3f} V, bands {' '.join(map(str, bands))}"
    text = osc.deck(title, body, stop, max_step, vectors, f"{name}.raw")
    wave = osc.simulate(folder, name, text, stop, vectors)
    return np.array([osc.clock_frequency(wave, read, min(end, stop)) for read, end in zip(reads, ends)])


def running_supply(folder, name):
    """Mean vr (V) that reg holds under the running ring over the read windows of a band_run, from its raw
    file: from the first read to the end of the run."""
    wave = spice.read_raw(Path(folder) / f"{name}.raw")
    if "v(vr)" not in wave:
        raise measure.MeasurementError(f"{name}: no v(vr) in the raw file")
    time = wave["time"]
    return measure.mean_level(time, wave["v(vr)"], time[-1] / 2, time[-1])


def bracketed(centres, target):
    """Whether two adjacent bands among the measured centres bracket target."""
    return any(band + 1 in centres and centres[band] > target >= centres[band + 1] for band in centres)


def tuning_curves(folder, run=band_run, ratios=RATIOS):
    """f(LEVELS) of the two bands that the band search can leave for each of ratios.

    The search keeps the band whose count at the window centre lies nearest the target, so the loop can
    run in either band of the pair whose centres bracket it. Returns {N: [(band, frequencies), ...]}.
    Band 0 and band 31 give a first guess for every ratio, and one run at the window centre reads each guess
    and its two neighbours. Where that misses, a second run reads around new guesses from every band read so
    far, and the walk of bracketing_pair reads further bands only after that. The chosen bands are then
    stepped through in one run a level, always in the same order and on the same timeline, so the small
    remainder of each band step is alike at every level and cancels in Kvco. The level runs go at once.
    """
    ends = run(folder, "ends", 0.0, [0, LAST_BAND], [TOP_RANGE[0], BOTTOM_LOW], settle=0.0,
               max_step=1 / (TOP_RANGE[1] * osc.STEPS_PER_CYCLE))
    centres = {0: ends[0], LAST_BAND: ends[1]}
    searches = []

    def search(bands):
        bands = sorted({band for band in bands if 0 <= band <= LAST_BAND and band not in centres})
        if not bands:
            return
        codes = sorted(centres)
        estimates = SEARCH_MARGIN / np.interp(bands, codes, [1 / centres[code] for code in codes])
        found = run(folder, f"search{len(searches)}", 0.0, bands, estimates)
        searches.append(bands)
        centres.update(zip(bands, found))

    def centre(band):
        if band not in centres:
            search([band - 1, band, band + 1])
        return centres[band]

    # BAND PAIRS
    for _ in range(2):
        missing = [ratio * F_REF for ratio in ratios if not bracketed(centres, ratio * F_REF)]
        search([first_guess(target, centres) + shift for target in missing for shift in (-1, 0, 1)])
    chosen = {ratio: bracketing_pair(centre, ratio * F_REF, first_guess(ratio * F_REF, centres))
              for ratio in ratios}

    # LEVELS
    bands = sorted({band for pair in chosen.values() for band in pair})
    estimates = LEVEL_MARGIN * np.array([centres[band] for band in bands])
    curves = np.array(spice.together([(run, folder, f"level{index}", level, bands, estimates, None, LEVEL_STEP)
                                      for index, level in enumerate(LEVELS)])).T
    for band, frequencies in zip(bands, curves):
        if np.any(np.diff(frequencies) <= 0):
            raise measure.MeasurementError(f"band {band}: frequency does not rise with vc_p - vc_n")
    return {ratio: [(band, curves[bands.index(band)]) for band in chosen[ratio]] for ratio in ratios}


# PUMP CURRENT

def pump_deck(vdd):
    """Bias and pump at each control level, twice: tails dumping, and both tails steered into the lines.

    Each line sits on a source at vdd/2 +- level/2, so a tail's current is the difference of its line
    source's current between the two copies.
    """
    vcm = vdd / 2
    lines = ["model bench pump current", spice.header().rstrip(), f".param osc_wire={osc.osc_wire():g}",
             spice.netlist(["bias", "cp"]).rstrip(), f"Vdd vdd 0 {vdd}", f"Vbench vddx 0 {vdd}",
             f"Xen_tie 0 vddx en_tie {TIE[1]}", "Xen 0 vddx en_tie en BUFx2_ASAP7_75t_L",
             f"Xhigh_tie 0 vddx high_tie {TIE[1]}", "Xhigh 0 vddx high_tie high BUFx2_ASAP7_75t_L",
             f"Xlow_tie 0 vddx low_tie {TIE[0]}", "Xlow 0 vddx low_tie low BUFx2_ASAP7_75t_L"]
    probes = []
    for index, level in enumerate(LEVELS):
        for state, steer, dump in (("idle", "low", "high"), ("on", "high", "low")):
            name = f"{state}{index}"
            lines += [f"Xbias_{name} en ibias_{name} vbp_{name} vcm_{name} vdd 0 bias",
                      f"Xcp_{name} {steer} {dump} {steer} {dump} p_{name} n_{name} vcm_{name} ibias_{name} en vdd 0 cp",
                      f"Vp_{name} p_{name} 0 {vcm + level / 2:.6f}", f"Vn_{name} n_{name} 0 {vcm - level / 2:.6f}",
                      f"Cw_ibias_{name} ibias_{name} 0 {{1f*cap_scale}}", f"Cw_vbp_{name} vbp_{name} 0 {{1f*cap_scale}}",
                      f"Cw_vcm_{name} vcm_{name} 0 {{1f*cap_scale}}"]
            probes += [f"i(vp_{name})", f"i(vn_{name})"]
    lines += [".options rshunt=1e10", ".control", "op", f"print {' '.join(probes)} > pump.txt",
              "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_currents(folder):
    """Icp (A) at each of LEVELS, the mean of the UP tail (from cp_n) and the DN tail (from cp_p)."""
    spice.run(pump_deck(spice.vdd()), folder, "pump")
    found = {match[1].lower(): float(match[2]) for match in
             re.finditer(r"^(i\(\w+\))\s*=\s*(\S+)", (Path(folder) / "pump.txt").read_text(), re.M)}
    currents = []
    for index in range(len(LEVELS)):
        try:
            up = found[f"i(vn_idle{index})"] - found[f"i(vn_on{index})"]
            down = found[f"i(vp_idle{index})"] - found[f"i(vp_on{index})"]
        except KeyError as missing:
            raise measure.MeasurementError(f"pump current {missing} missing") from None
        if up <= 0 or down <= 0:
            raise measure.MeasurementError(f"tail current not positive at {LEVELS[index]:+.2f} V")
        currents.append((up + down) / 2)
    return np.array(currents)


# LINE IMPEDANCE

HOLD = 1e6  # H, holds each line's DC level and is open at every frequency of the sweep
SWEEP = "dec 10 1e4 1e9"
LOAD_BAND = (10e6, 100e6)  # Hz, where the crossover and the C2 pole lie


def tie(name, bit):
    """A static input from a tie cell through a kit BUFx2, as the logic drives it, with its wire."""
    return [f"Xtie_{name} 0 vddx {name}_tie {TIE[bit]}", f"Xbuf_{name} 0 vddx {name}_tie {name} BUFx2_ASAP7_75t_L",
            f"Cw_{name} {name} 0 {{1f*cap_scale}}"]


def line_deck(bands, vdd, supply):
    """.ac of the filter alone (a) and, for each band, of the filter with the pump's outputs and the ring's
    tuning inputs on it.

    A 1 A AC current from vc_n into vc_p gives vc_p - vc_n = 2 Z(s). The pump is disabled: with no pulses
    to balance, its common-mode loop would rail and put the sources' full current on held lines. The .ac
    linearises each ring copy at its stopped operating point, where it draws no running ring's current, so
    the copies sit on a source at `supply`, the vr that reg holds under the running ring (running_supply).
    With reg itself on the stopped copies, the operating point at ff, -40 C found no solution within 400 s
    for bands 7 and 8 (doc/notes/model.md); with the source it takes 22 s for six copies.
    """
    vcm = vdd / 2
    lines = ["model bench line impedance", spice.header().rstrip(), f".param osc_wire={osc.osc_wire():g}",
             spice.netlist(["bias", "cp", "lf", "reg", "ring"]).rstrip(), f"Vdd vdd 0 {vdd}", f"Vbench vddx 0 {vdd}"]
    levels = dict(en=1, osc_en=1, osc_start=0, preset=0, presetb=1, track_en=0, cp_en=0, up=0, upb=1, dn=0, dnb=1)
    for name, bit in levels.items():
        lines += tie(name, bit)
    lines += ["Xbias en ibias vbp vcm vdd 0 bias", f"Vhold_p hold_p 0 {vcm}", f"Vhold_n hold_n 0 {vcm}"]
    lines += [f"Vr vr 0 {supply:.6f}"]
    lines += [f"Cw_{net} {net} 0 {{1f*cap_scale}}" for net in ("ibias", "vbp", "vcm", "vr")]
    copies = ["a"] + [f"b{band}" for band in bands]
    for copy in copies:
        lines += [f"Xlf_{copy} {copy}_p {copy}_n {copy}_zp {copy}_zn vcm preset presetb 0 lf",
                  f"Lhold_{copy}p hold_p {copy}_p {HOLD:g}", f"Lhold_{copy}n hold_n {copy}_n {HOLD:g}",
                  f"Iac_{copy} {copy}_n {copy}_p dc 0 ac 1"]
    for band in bands:
        codes = " ".join(f"band{index}_{band}" for index in range(5))
        for index in range(5):
            lines += tie(f"band{index}_{band}", (band >> index) & 1)
        lines += [f"Xcp_{band} up upb dn dnb b{band}_p b{band}_n vcm ibias cp_en vdd 0 cp",
                  f"Xring_{band} b{band}_p b{band}_n {codes} osc_en osc_start vbp vr " +
                  " ".join(f"ph{phase}_{band}" for phase in range(8)) + " vdd 0 ring"]
        lines += [f"Cw_b{band}{net} b{band}_{net} 0 {{1f*cap_scale}}" for net in ("p", "n", "zp", "zn")]
    probes = " ".join(f"v({copy}_p)-v({copy}_n)" for copy in copies)
    lines += [".options klu rshunt=1e9", ".control", "set filetype=ascii", "op"]
    for index, level in enumerate(LEVELS):
        lines += [f"alter vhold_p dc = {vcm + level / 2:.6f}", f"alter vhold_n dc = {vcm - level / 2:.6f}",
                  f"ac {SWEEP}", f"wrdata line{index}.txt {probes}"]
    lines += ["echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_impedances(path, copies):
    """Frequencies and the line impedances Z = (vc_p - vc_n) / 2 of `copies` vectors in one wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    if table.shape[1] != 3 * copies or table.shape[0] < 20 or not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path}: not a sweep of {copies} complex vectors")
    if np.any(table[:, 3::3] != table[:, :1]):
        raise measure.MeasurementError(f"{path}: the frequency columns differ")
    return table[:, 0], [(table[:, 3 * copy + 1] + 1j * table[:, 3 * copy + 2]) / 2 for copy in range(copies)]


def filter_values(frequency, z, band=(1e5, 1e9)):
    """R, C1, C2 (and a shunt G) of Z(s) = 1 / (G + s C2 + 1 / (R + 1 / (s C1))), fitted over band.

    Multiplied out, Y (1 + s R C1) = G + s (G R C1 + C1 + C2) + s^2 R C1 C2, which is linear in
    a = R C1, b0 = G, b1 and b2; each equation is divided by |Y| so that every frequency counts alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    z = np.asarray(z, dtype=complex)
    if frequency.shape != z.shape or not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(z)):
        raise measure.MeasurementError("impedance sweep is garbled")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 8 or np.any(z[inside] == 0):
        raise measure.MeasurementError("too few points of the impedance sweep in the fit band")
    s = 2j * np.pi * frequency[inside]
    y = 1 / z[inside]
    columns = np.column_stack([-s * y, np.ones_like(s), s, s**2]) / np.abs(y)[:, None]
    scale = np.max(np.abs(columns), axis=0)
    rows = np.vstack([(columns / scale).real, (columns / scale).imag])
    rhs = np.concatenate([(y / np.abs(y)).real, (y / np.abs(y)).imag])
    a, g, b1, b2 = np.linalg.lstsq(rows, rhs, rcond=None)[0] / scale
    c2 = b2 / a
    c1 = b1 - g * a - c2
    r = a / c1
    values = {"r": r, "c1": c1, "c2": c2, "g": g}
    if not all(np.isfinite(value) for value in values.values()) or min(r, c1, c2) <= 0:
        raise measure.MeasurementError(f"filter fit failed: {values}")
    fitted = 1 / (g + s * c2 + 1 / (r + 1 / (s * c1)))
    miss = np.max(np.abs(fitted / z[inside] - 1))
    if miss > 0.01:
        raise measure.MeasurementError(f"filter fit misses the sweep by {miss * 100:.1f} %")
    return values


def load_capacitance(frequency, z_filter, z_loaded, band=LOAD_BAND):
    """Capacitance (F) that the load adds to the line: least squares of Im(Y_loaded - Y_filter) = w C."""
    frequency = np.asarray(frequency, dtype=float)
    z_filter = np.asarray(z_filter, dtype=complex)
    z_loaded = np.asarray(z_loaded, dtype=complex)
    if not (frequency.shape == z_filter.shape == z_loaded.shape) or not all(
            np.all(np.isfinite(values)) for values in (frequency, z_filter, z_loaded)):
        raise measure.MeasurementError("impedance sweeps are garbled")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3 or np.any(z_filter[inside] == 0) or np.any(z_loaded[inside] == 0):
        raise measure.MeasurementError("too few points of the impedance sweep in the load band")
    w = 2 * np.pi * frequency[inside]
    added = (1 / z_loaded[inside] - 1 / z_filter[inside]).imag
    capacitance = float(np.sum(w * added) / np.sum(w * w))
    if not capacitance >= 0:
        raise measure.MeasurementError(f"line load of {capacitance * 1e15:.2f} fF")
    return capacitance


def line_loads(folder, bands, supply):
    """Filter values and the line load (F) of each band at each of LEVELS, from one deck with the ring copies
    on vr = supply (V)."""
    spice.run(line_deck(bands, spice.vdd(), supply), folder, "line")
    values, loads = None, {band: [] for band in bands}
    for index in range(len(LEVELS)):
        frequency, (z_filter, *z_loaded) = read_impedances(Path(folder) / f"line{index}.txt", 1 + len(bands))
        fitted = filter_values(frequency, z_filter)
        if values is None:
            values = fitted
        elif any(abs(fitted[key] / values[key] - 1) > 1e-3 for key in ("r", "c1", "c2")):
            raise measure.MeasurementError(f"the filter alone fits differently at {LEVELS[index]:+.2f} V")
        for band, z in zip(bands, z_loaded):
            loads[band].append(load_capacitance(frequency, z_filter, z))
    return values, {band: np.array(load) for band, load in loads.items()}


# DELAYS

PFD_STEP = 200e-12  # s, feedback offset of the measured cycles, each sign
PFD_OFFSETS = (0.0, 0.0, PFD_STEP, -PFD_STEP, PFD_STEP, -PFD_STEP)


def following(edges, after, within):
    """The first of edges after each of after, which must come within `within` seconds."""
    edges = measure._edge_times("following", edges)
    after = measure._series("times", after)
    index = np.searchsorted(edges, after, side="right")
    if np.any(index >= edges.size):
        raise measure.MeasurementError("an input edge has no output edge after it")
    found = edges[index]
    if np.any(found - after > within):
        raise measure.MeasurementError(f"an output edge comes more than {within * 1e12:.0f} ps after its input")
    return found


def pfd_edge_delay(ref_edges, fb_edges, up_rises, down_rises, within=0.5e-9):
    """Mean delay (s) from the PFD's input edges to its outputs: ref to UP rising and fb to DN rising.

    Both outputs rise in every cycle, the later one for the reset pulse only, so each input edge has its
    own output edge whatever the offset.
    """
    ref_edges = measure._edge_times("reference", ref_edges)
    fb_edges = measure._edge_times("feedback", fb_edges)
    if ref_edges.size != fb_edges.size:
        raise measure.MeasurementError(f"{ref_edges.size} reference and {fb_edges.size} feedback edges")
    up = following(up_rises, ref_edges, within) - ref_edges
    down = following(down_rises, fb_edges, within) - fb_edges
    return float(np.mean(np.concatenate([up, down])))


def pfd_delay(folder):
    """PFD delay from a short run of bias, PFD, pump and filter, the outputs loaded by the pump's switches, with
    the reset pulse width (s) and the supply power (W) of bias, PFD and pump.

    The pump's switches add a few ps more before the charge flows (about 5 ps at tt from the charge's
    centroid), which is left out: the centroid reads the tails' reset-pulse mismatch as delay.
    """
    vdd = spice.vdd()
    waves, reference, feedback = pfdcp.transient(folder, "pfd", "", dict(pfdcp.MISMATCHED), list(PFD_OFFSETS),
                                                 {"line": vdd / 2, "vgp": vdd / 2})
    level = vdd / 2
    up = measure.crossings(waves["time"], waves["v(up)"], level, "rise")
    down = measure.crossings(waves["time"], waves["v(dn)"], level, "rise")
    pulse = measure.reset_pulse_width(waves["time"], waves["v(up)"], waves["v(dn)"], level, len(PFD_OFFSETS) - 1)
    power = measure.supply_power(waves["time"], waves["i(vdd)"], vdd, reference[0])
    return pfd_edge_delay(reference, feedback, up, down), pulse, power


DIVIDER_RATIO = 16
DIVIDER_STOP = 7.5e-9
DIVIDER_SETTLE = 1e-9  # s, start of the stand-in clock and of div2

# At 5 ps (50 steps a cycle) the ff run stopped on a too-small step at the tie cell's output 0.17 ns in;
# 3 ps passed.
DIVIDER_STEP = 2.5e-12


def divider_deck(vdd):
    """Phase buffer, div2 and div678 at N = 16, from a ring-node stand-in at 4.0 GHz.

    Two kit inverters stand in for the ring's node, and a kit INVx1 (0.75 fF) for the PFD's fb input. The
    delay is the same at every ratio, because the output always rises on the count from 3 to 4.
    """
    period = 1 / (DIVIDER_RATIO * F_REF)
    sel0, sel1 = ("high" if bit else "low" for bit in SELECT[DIVIDER_RATIO])
    lines = ["model bench divider delay", spice.header().rstrip(), f".param osc_wire={osc.osc_wire():g}",
             spice.netlist(["buf", "div2", "div678"]).rstrip(), f"Vdd vdd 0 {vdd}", f"Vbench vddx 0 {vdd}",
             f"Xhigh_tie 0 vddx high_tie {TIE[1]}", "Xhigh 0 vddx high_tie high BUFx2_ASAP7_75t_L",
             f"Xlow_tie 0 vddx low_tie {TIE[0]}", "Xlow 0 vddx low_tie low BUFx2_ASAP7_75t_L",
             f"Vosc osc 0 pulse(0 {vdd} {period / 2:.5e} {0.2 * period:.5e} {0.2 * period:.5e} {0.3 * period:.5e} "
             f"{period:.5e})",
             "Xdrive_a 0 vddx osc oscb INVx2_ASAP7_75t_L", "Xdrive_b 0 vddx oscb ph INVx2_ASAP7_75t_L",
             "Xbuf ph tap vdd 0 buf", "Xdiv2 tap half halfb vdd 0 div2", f"Xdiv half {sel0} {sel1} fb vdd 0 div678",
             "Xpfd 0 vddx fb pfd INVx1_ASAP7_75t_L"]
    lines += [f"Cw_{net} {net} 0 {{1f*cap_scale}}" for net in ("half", "halfb", "fb", "high", "low")]
    lines += [f"Cw_{net} {net} 0 {{1f*cap_scale*osc_wire}}" for net in ("ph", "tap")]

    # The counter starts at 0, as in the divider bench, where the operating point otherwise fails.
    counter = [f"v(xdiv.{node}{bit})={level}" for bit in range(3)
               for node, level in (("m", 0), ("mb", vdd), ("qb", vdd), ("q", 0))]
    step = DIVIDER_STEP
    lines += [".nodeset " + " ".join(counter), ".options method=trap klu rshunt=1e9", ".control",
              f"tran {step:.4e} {DIVIDER_STOP:.4e} 0 {step:.4e}", "set filetype=binary",
              "write divider.raw v(ph) v(half) v(fb) i(vdd)", "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def divider_delay(folder):
    """Ring node to fb delay (s), mean over the feedback edges after DIVIDER_SETTLE, and the supply power (W) of
    the phase buffer and dividers over the same time."""
    spice.run(divider_deck(spice.vdd()), folder, "divider")
    wave = spice.read_raw(Path(folder) / "divider.raw")
    if wave["time"][-1] < DIVIDER_STOP * (1 - 1e-6):
        raise spice.SimulationError(f"divider run ends at {wave['time'][-1]:.4e} s")
    level = spice.vdd() / 2
    edges = {net: measure.crossings(wave["time"], wave[f"v({net})"], level, "rise") for net in ("ph", "half", "fb")}
    fb = edges["fb"][edges["fb"] > DIVIDER_SETTLE]
    if fb.size < 2:
        raise measure.MeasurementError(f"{fb.size} feedback edges after the start")
    if np.any(np.abs(np.diff(fb) * F_REF - 1) > 0.01):
        raise measure.MeasurementError(f"feedback period is not {1e9 / F_REF:.1f} ns")
    clock = measure.preceding(edges["half"], fb)
    power = measure.supply_power(wave["time"], wave["i(vdd)"], spice.vdd(), DIVIDER_SETTLE)
    return float(np.mean(fb - measure.preceding(edges["ph"], clock))), power


# FOLLOWER POLE

def follower_pole(folder):
    """Lowest pole (Hz) of the level-shift followers, from the ring's own measurement."""
    measure_poles = getattr(osc, "follower_poles", None)
    if measure_poles is None:
        raise BenchError("mustel.benches.oscillator has no follower_poles(folder), so the followers' pole is "
                         "not measured and the model is not run")
    found = measure_poles(folder)
    values = list(found.values()) if isinstance(found, dict) else \
        list(found) if isinstance(found, (list, tuple, np.ndarray)) else [found]
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise measure.MeasurementError(f"follower poles {found!r} are not numbers") from None
    if not values or not all(np.isfinite(value) and value > 0 for value in values):
        raise measure.MeasurementError(f"follower poles {found!r} are not positive")
    return min(values)


# SLOW PATH

PRESET_RATIO = 16
PRESET_TARGET = PRESET_RATIO * F_REF
# The fit runs from below the leak to 3 MHz, over a decade above the slow crossover, where the regulator's pole
# shows. Above it reg lags further (5 degrees beyond one pole at 10 MHz at ss), which the fit leaves out: the
# slow path carries under 0.5 % of the loop gain at the crossover, so that moves the margin by under 0.03 degree.
SLOW_FIT_BAND = (100.0, 3e6)  # Hz
SLOW_FIT_MISS = 0.05


def preset_point(pairs, target=PRESET_TARGET, ratio=PRESET_RATIO):
    """Band, control level (V) and frequency curve of the preset: the band of the ratio's pair nearest target at
    the window centre, at the level where its fitted curve reaches target."""
    band, _ = nearest_of_pair(pairs[ratio], target, len(LEVELS) // 2)
    frequencies = dict(pairs[ratio])[band]
    grid = np.linspace(LEVELS[0], LEVELS[-1], 401)
    fitted, _ = tuning_gains(LEVELS, frequencies, grid)
    if not fitted[0] <= target <= fitted[-1]:
        raise measure.MeasurementError(f"band {band} does not reach {target / 1e9:.3f} GHz within the levels")
    return band, float(np.interp(target, fitted, grid))


def supply_gain(folder, band, level, supply, f_guess):
    """The ring's load line (resistance in Ohm to a source in V) and df/dvr (Hz/V) at a band and control level,
    from two runs on a forced vr: supply and supply + 10 mV."""
    volts = (supply, supply + reg.FORCE_STEP)
    (f_low, i_low), (f_high, i_high) = spice.together(
        [(reg.forced, Path(folder) / f"force{index}", band, level, "top", f_guess, value)
         for index, value in enumerate(volts)])
    resistance = reg.FORCE_STEP / (i_high - i_low)
    if not resistance > 0:
        raise measure.MeasurementError("the ring's current does not rise with vr")
    gain = (f_high - f_low) / reg.FORCE_STEP
    if not gain > 0:
        raise measure.MeasurementError("the ring's frequency does not rise with vr")
    return resistance, volts[0] - i_low * resistance, gain, f_low


def slow_fit(frequency, response, band=SLOW_FIT_BAND):
    """Rate (1/s), leak pole and closed-loop pole (Hz) of vr / (z_p - z_n) = rate / ((s + w_leak) (1 + s / w_pole)).

    1 / H = a0 + a1 s + a2 s^2 is fitted by least squares relative to |1 / H| over band, and its roots are
    -w_leak and -w_pole.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or not np.all(np.isfinite(frequency)) or \
            not np.all(np.isfinite(response)) or np.any(response == 0):
        raise measure.MeasurementError("slow path sweep is garbled")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 6:
        raise measure.MeasurementError("too few points of the slow path sweep in the fit band")
    s = 2j * np.pi * frequency[inside]
    target = 1 / response[inside]
    weight = 1 / np.abs(target)
    rows = np.stack([np.ones_like(s), s, s * s], axis=1) * weight[:, None]
    a0, a1, a2 = np.linalg.lstsq(np.concatenate([rows.real, rows.imag]),
                                 np.concatenate([(target * weight).real, (target * weight).imag]), rcond=None)[0]
    roots = np.roots([a2, a1, a0])
    if a2 <= 0 or np.any(np.abs(roots.imag) > 1e-9 * np.abs(roots)) or np.any(roots.real >= 0):
        raise measure.MeasurementError(f"slow path fit has no two real poles: {a0:.3g}, {a1:.3g}, {a2:.3g}")
    leak, pole = sorted(-roots.real)
    rate = 1 / (a2 * pole)
    fitted = rate / ((s + leak) * (1 + s / pole))
    miss = float(np.max(np.abs(fitted * target - 1)))
    if miss > SLOW_FIT_MISS:
        raise measure.MeasurementError(f"slow path fit misses the sweep by {miss * 100:.1f} %")
    return {"rate": float(rate), "leak_hz": float(leak / (2 * np.pi)), "pole_hz": float(pole / (2 * np.pi)),
            "miss": miss}


def slow_case(resistance, source, vdiff):
    """reg's case lines on the ring's load line, tracking, with z_p - z_n at vdiff and an AC difference of 1 V."""
    vcm = spice.vdd() / 2
    lines = []
    for line in reg.load_case("top", resistance, source, False):
        if line.startswith("vz_p "):
            line = f"vz_p z_p 0 dc {vcm + vdiff / 2:.6f} ac 0.5"
        elif line.startswith("vz_n "):
            line = f"vz_n z_n 0 dc {vcm - vdiff / 2:.6f} ac -0.5"
        lines.append(line)
    if sum(line.startswith(("vz_p ", "vz_n ")) for line in lines) != 2:
        raise spice.SimulationError("reg's load case has no single source on each of z_p and z_n")
    return lines


def slow_path(folder, resistance, source, vdiff):
    """The slow path from z_p - z_n to vr, with reg on the ring's load line (resistance in Ohm to source in V),
    track_en high and z_p - z_n at vdiff (V): {"rate": 1/s, "leak_hz", "pole_hz"} from an .ac of
    benches/reg_slow.sp."""
    folder = Path(folder)
    reg.write_case(folder, slow_case(resistance, source, vdiff))
    reg.run_deck(folder, "reg_slow")
    table = reg.read_columns(folder / "slow_ac.txt", 4)
    found = slow_fit(table[:, 0], table[:, 1] + 1j * table[:, 3])
    return {key: found[key] for key in ("rate", "leak_hz", "pole_hz")}


def preset_slow_path(folder, pairs, supply):
    """The slow path at the preset and at the centre of the control (z_p = z_n), with the preset's load line and
    df/dvr.

    The lock points take the larger of the two rates. The transconductor's gain peaks at z_p = z_n, and the
    loop always ends its tracking there, so the centre's rate is the one that the margin must carry.
    """
    folder = Path(folder)
    band, level = preset_point(pairs)
    resistance, source, gain, frequency = supply_gain(folder, band, level, supply, PRESET_TARGET)
    preset, centre = spice.together([(slow_path, folder / "preset", resistance, source, level),
                                     (slow_path, folder / "centre", resistance, source, 0.0)])
    used = max(preset, centre, key=lambda found: found["rate"])
    return {"band": band, "level": level, "resistance": resistance, "source": source, "dfdvr": gain,
            "frequency": frequency, "preset": preset, "centre": centre,
            "model": dict(used, dfdvr_per_f=gain / frequency)}


# LOCK POINTS

def lock_points(pairs, icp, filter_fit, loads, pole, delay, slow=None):
    """Crossover and margin of every lock point: each ratio of pairs, each band of its pair, each of POINTS, with
    the point's LoopParameters under "parameters".

    Kvco comes from the band's tuning curve at the point; Icp and the line load are interpolated between
    the measured LEVELS. slow, when given, holds the slow path: "rate" (1/s), "leak_hz", "pole_hz" and
    "dfdvr_per_f" (df/dvr over f, 1/V), which scales with each point's frequency.
    """
    points = []
    for ratio in sorted(pairs):
        for band, frequencies in pairs[ratio]:
            fitted, gains = tuning_gains(LEVELS, frequencies, POINTS)
            for level, frequency, gain in zip(POINTS, fitted, gains):
                current = float(np.interp(level, LEVELS, icp))
                load = float(np.interp(level, LEVELS, loads[band]))
                extra = {} if slow is None else {
                    "slow_rate": slow["rate"] * slow["dfdvr_per_f"] * frequency, "slow_leak_hz": slow["leak_hz"],
                    "reg_pole_hz": slow["pole_hz"]}
                p = LoopParameters(icp=current, r=filter_fit["r"], c1=filter_fit["c1"], c2=filter_fit["c2"],
                                   c_line=load, kvco=gain, n=ratio, f_ref=F_REF, pole_hz=pole, delay_s=delay, **extra)
                points.append({"n": ratio, "band": band, "v_diff": level, "f_ghz": frequency / 1e9,
                               "kvco_ghz_per_v": gain / 1e9, "icp_ua": current * 1e6, "c_line_ff": load * 1e15,
                               "bw_mhz": crossover_hz(p) / 1e6, "pm_deg": phase_margin_deg(p),
                               "slow_khz": slow_crossover_hz(p) / 1e3 if slow else 0.0, "parameters": p})
    return points


def extremes(points):
    """The widest, the narrowest and the least-margin lock points."""
    if not points:
        raise measure.MeasurementError("no lock point")
    widest = max(points, key=lambda point: point["bw_mhz"])
    narrowest = min(points, key=lambda point: point["bw_mhz"])
    weakest = min(points, key=lambda point: point["pm_deg"])
    return widest, narrowest, weakest


def nearest_of_pair(pair, target, centre):
    """The band of a bracketing pair whose centre frequency lies nearer target, then the other."""
    (first, upper), (second, lower) = pair
    return (first, second) if upper[centre] - target <= target - lower[centre] else (second, first)


def write_points(path, points):
    with open(path, "w", newline="") as stream:
        fields = [key for key in points[0] if key != "parameters"]
        writer = csv.DictWriter(stream, fieldnames=fields)
        writer.writeheader()
        writer.writerows({key: f"{point[key]:.6g}" for key in fields} for point in points)


def main():
    folder = spice.work_folder(f"build/work/model/{osc.corner_tag()}")

    # BLOCKS AND TUNING
    # The block runs need nothing from the ring's, so they go beside the tuning runs.
    with ThreadPoolExecutor(max_workers=4) as pool:
        blocks = [pool.submit(follower_pole, folder / "follower"), pool.submit(pump_currents, folder / "pump"),
                  pool.submit(pfd_delay, folder / "pfd"), pool.submit(divider_delay, folder / "divider")]
        pairs = tuning_curves(folder / "ring")
        bands = sorted({band for pair in pairs.values() for band, _ in pair})
        line_supply = running_supply(folder / "ring", f"level{len(LEVELS) // 2}")
        slow_job = pool.submit(preset_slow_path, folder / "slow", pairs, line_supply)
        filter_fit, loads = line_loads(folder / "line", bands, line_supply)
        pole, icp, (pfd, pulse, pfd_power), (divider, divider_power) = [job.result() for job in blocks]
        slow = slow_job.result()
    points = lock_points(pairs, icp, filter_fit, loads, pole, pfd + divider, slow["model"])

    # POINTS AND EXTREMES
    write_points(folder / "model_points.csv", points)
    widest, narrowest, weakest = extremes(points)
    for name, point in (("widest", widest), ("narrowest", narrowest), ("least margin", weakest)):
        print(f"{name}: N = {point['n']}, band {point['band']}, {point['v_diff']:+.2f} V, "
              f"{point['bw_mhz']:.2f} MHz, {point['pm_deg']:.1f} deg", file=sys.stderr)

    # FIGURES
    kvco = [point["kvco_ghz_per_v"] for point in points]
    print(f"bw_ratio = {widest['bw_mhz'] / narrowest['bw_mhz']:.4f}")
    print(f"pm_min_deg = {weakest['pm_deg']:.2f}")
    print(f"bw_max_mhz = {widest['bw_mhz']:.3f}")
    print(f"bw_min_mhz = {narrowest['bw_mhz']:.3f}")
    print(f"power_pump_mw = {pfd_power * 1e3:.3f}")
    print(f"power_divider_mw = {divider_power * 1e3:.3f}")
    print(f"reset_pulse_ps = {pulse * 1e12:.1f}")
    print(f"icp_ua = {icp[len(LEVELS) // 2] * 1e6:.1f}")
    print(f"icp_ua_min = {icp.min() * 1e6:.1f}")
    print(f"icp_ua_max = {icp.max() * 1e6:.1f}")
    print(f"r_kohm = {filter_fit['r'] / 1e3:.4f}")
    print(f"c1_pf = {filter_fit['c1'] * 1e12:.4f}")
    print(f"c2_pf = {filter_fit['c2'] * 1e12:.4f}")
    print(f"c_line_ff_min = {min(load.min() for load in loads.values()) * 1e15:.1f}")
    print(f"c_line_ff_max = {max(load.max() for load in loads.values()) * 1e15:.1f}")
    print(f"line_vr_v = {line_supply:.4f}")
    print(f"pole_mhz = {pole / 1e6:.1f}")
    print(f"pfd_delay_ps = {pfd * 1e12:.1f}")
    print(f"divider_delay_ps = {divider * 1e12:.1f}")
    print(f"kvco_ghz_per_v_min = {min(kvco):.4f}")
    print(f"kvco_ghz_per_v_max = {max(kvco):.4f}")

    # SLOW PATH
    # The crossover and separation are the preset's lock point's, with the rate that the lock points take;
    # the separation's minimum is over every lock point.
    preset = min((point for point in points if point["n"] == PRESET_RATIO and point["band"] == slow["band"]),
                 key=lambda point: abs(point["v_diff"] - slow["level"]))
    separations = [point["bw_mhz"] * 1e3 / point["slow_khz"] for point in points]
    print(f"slow_preset_band = {slow['band']}")
    print(f"slow_preset_v = {slow['level']:.4f}")
    print(f"slow_load_ohm = {slow['resistance']:.2f}")
    print(f"slow_load_source_v = {slow['source']:.4f}")
    print(f"dfdvr_ghz_per_v = {slow['dfdvr'] / 1e9:.3f}")
    print(f"slow_rate_per_s = {slow['preset']['rate']:.4g}")
    print(f"slow_leak_hz = {slow['preset']['leak_hz']:.1f}")
    print(f"reg_pole_mhz = {slow['preset']['pole_hz'] / 1e6:.3f}")
    print(f"slow_rate_centre_per_s = {slow['centre']['rate']:.4g}")
    print(f"slow_leak_centre_hz = {slow['centre']['leak_hz']:.1f}")
    print(f"reg_pole_centre_mhz = {slow['centre']['pole_hz'] / 1e6:.3f}")
    print(f"slow_crossover_khz = {preset['slow_khz']:.2f}")
    print(f"slow_separation = {preset['bw_mhz'] * 1e3 / preset['slow_khz']:.1f}")
    print(f"slow_separation_min = {min(separations):.1f}")
    for ratio in RATIOS:
        nearest, other = nearest_of_pair(pairs[ratio], ratio * F_REF, len(LEVELS) // 2)
        print(f"band_n{ratio} = {nearest}")
        print(f"band_n{ratio}_neighbour = {other}")
    print(f"cpu_s = {osc.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ModelError, measure.MeasurementError, spice.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
